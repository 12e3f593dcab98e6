.subckt demux dp dn ckp ckn evp evn odp odn te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 vbn_dac vdd vss

* ODD PATH
XL1 dp dn o1p o1n ckp ckn vdd vss cml_latch k=6 $ odd sampler
XL2 o1p o1n odp odn ckn ckp vdd vss cml_latch k=4 $ odd retiming

* EVEN PATH
* L3 samples at the rising crossing of ckp, half a clock period before L1, and
* L4 delays its bit so that L5 changes on the same edge as L2. The even bit on
* evp is therefore the earlier of the two in every output cycle.
XL3 dp dn e1p e1n ckn ckp vdd vss cml_latch k=6 $ even sampler
XL4 e1p e1n e2p e2n ckp ckn vdd vss cml_latch k=4 $ half-period delay
XL5 e2p e2n evp evn ckn ckp vdd vss cml_latch k=4 $ even retiming

* OFFSET TRIMS
* Raising a code steers current into the positive output of its sampling
* latch, which raises the decision threshold at the data input. With m=2
* the end codes overpower the reading pair, so the working range lies
* between codes 8 and 56.
XTE e1p e1n te0 te1 te2 te3 te4 te5 vbn_dac vdd vss current_dac m=2 $ even trim
XTO o1p o1n to0 to1 to2 to3 to4 to5 vbn_dac vdd vss current_dac m=2 $ odd trim

* TRIM COMMON-MODE RETURN
* L2 and L4 keep their input common mode, and so their reading-pair headroom.
XTR o1p o1n e1p e1n vbn_dac vdd vss trim_return

* WIRE LOAD
Cw_o1p o1p vss {cwire}
Cw_o1n o1n vss {cwire}
Cw_e1p e1p vss {cwire}
Cw_e1n e1n vss {cwire}
Cw_e2p e2p vss {cwire}
Cw_e2n e2n vss {cwire}
.ends demux
