ctle peaking over codes and front-end gain at 8 GHz
.include circuits/ctle.sp
.include circuits/demux.sp
.param mmsig=0

* SUPPLY
Vsup vdd 0 {vdd}

* BIAS
Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd 0 bias
Iib vdd ibias 50u
Rib vdd ibias 1Meg

* DRIVER
Vdp dps 0 dc {0.8*vdd} ac 0.5
Vdn dns 0 dc {0.8*vdd} ac 0.5 180
Rdp dps rxp 50
Rdn dns rxn 50

* PAD TO CTLE
Xterm rxp rxn vcm_rx 0 termination
Xcal rxp rxn cp cn vcm_rx cal vdd 0 cal_switch
Vcal cals 0 0
Rcal cals cal 1k

* CTLE
Xctle cp cn outp outn c0 c1 c2 vbn_cs vdd 0 ctle
Vc0 c0s 0 0
Vc1 c1s 0 0
Vc2 c2s 0 0
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k

* BUFFERS WITH THEIR DACS AT MID CODE
Xbd outp outn dinp dinn vbn_cs vdd 0 cml_buffer k=10 m=2
Xfe dinp dinn lo lo lo lo lo hi vbn_dac vdd 0 current_dac m=2
Xbe outp outn einp einn vbn_cs vdd 0 cml_buffer k=6 m=3
Xdl einp einn lo lo lo lo lo hi vbn_dac vdd 0 current_dac m=3
Vhi his 0 {vdd}
Rhi his hi 1k
Rlo lo 0 1k

* SAMPLING LATCHES
* Both demultiplexers load their buffers, with the clocks held at their common mode
* so that every clock pair conducts as it does at a crossing.
Xdemux_data dinp dinn vck_cm vck_cm devp devn dodp dodn lo lo lo lo lo hi lo lo lo lo lo hi vbn_dac vdd 0 demux
Xdemux_error einp einn vck_cm vck_cm eevp eevn eodp eodn lo lo lo lo lo hi lo lo lo lo lo hi vbn_dac vdd 0 demux

* WIRE LOAD
Cw_cp cp 0 {cwire}
Cw_cn cn 0 {cwire}
Cw_outp outp 0 {cwire}
Cw_outn outn 0 {cwire}
Cw_dinp dinp 0 {cwire}
Cw_dinn dinn 0 {cwire}
Cw_einp einp 0 {cwire}
Cw_einn einn 0 {cwire}

.control
set num_threads=1
op
let supply = v(vdd)
set vsup = "$&supply"
set peak_min = 1000
set peak_max = -1000

* CODE SWEEP
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let level0 = bit0*$vsup
  let level1 = bit1*$vsup
  let level2 = bit2*$vsup
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  ac lin 3 1e6 8e9
  let ctle_gain = mag((v(outp)-v(outn))/(v(cp)-v(cn)))
  let front_gain = mag((v(dinp)-v(dinn))/(v(rxp)-v(rxn)))
  let ctle_dc = ctle_gain[0]
  let front_8g = front_gain[2]
  let peaking = db(ctle_gain[2]/ctle_gain[0])
  echo "code $code: peaking $&peaking dB, ctle dc gain $&ctle_dc, pad to data latch at 8 GHz $&front_8g"
  if peaking < $peak_min
    set peak_min = "$&peaking"
  end
  if peaking > $peak_max
    set peak_max = "$&peaking"
  end
  if $code = 7
    set gain_top = "$&front_8g"
  end
  destroy
end

echo "peaking_min_db = $peak_min"
echo "peaking_max_db = $peak_max"
echo "gain_8g_top = $gain_top"

* CPU FOR THE CI TABLE
rusage time
.endc
.end
