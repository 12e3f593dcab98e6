.subckt clock_bias vref ibias vbn_ck vdd vss

* CLOCK TAIL REPLICA
* The clock input buffers and the interpolator take their tails from vbn_ck, with a unit
* of 32 fins at I_u. A 16-fin unit falls out of saturation under those pairs with slow
* devices, 85 C and resistors 15% low, and a 32-fin unit for every tail on vbn_cs slowed
* the whole-lane transient at ff_cold. vref is the bias block's swing reference after its
* clock feedthrough filter, and it carries no DC current.
Rct vdd ct_load {1500*rscale} $ unit load R_u
Nct_in ct_load vref ct_tail vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ steered unit, 6.25 uA/fin
Nct_tail ct_tail vbn_ck vss vss nmos_lvt l=20n nfin=32 delvtrand={mmsig*agauss(0,1,1)} $ clock-tail unit, half density

* AMPLIFIER
Nct_bias ct_ota_tail ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA tail
Nct_ref ct_mirror vref ct_ota_tail vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Nct_sense ct_ota_out ct_load ct_ota_tail vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Nct_diode ct_mirror ct_mirror vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 3.1 uA/fin
Nct_load ct_ota_out ct_mirror vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ mirror load
Nct_drive vbn_ck ct_ota_out vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ density of mirror diode
Nct_pull vbn_ck ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA sink
Cct_hold vbn_ck vss {2p*cscale} $ dominant pole

* WIRE LOAD
Cw_ct_load ct_load vss {cwire}
Cw_ct_tail ct_tail vss {cwire}
Cw_ct_ota_tail ct_ota_tail vss {cwire}
Cw_ct_mirror ct_mirror vss {cwire}
Cw_ct_ota_out ct_ota_out vss {cwire}
.ends clock_bias
