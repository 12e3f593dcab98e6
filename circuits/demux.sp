.subckt demux dp dn ckp ckn evp evn odp odn te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 vbn_dac vdd vss

* EVEN PATH
XL1 dp dn e1p e1n ckp ckn vdd vss cml_latch k=6 $ samples at the falling crossing of ckp
XL2 e1p e1n evp evn ckn ckp vdd vss cml_latch k=4 $ retimes on ckn

* ODD PATH
* L3 samples one UI after L1, and L4 delays its bit by half a clock period
* so that L5 launches both outputs on the same edge as L2.
XL3 dp dn o1p o1n ckn ckp vdd vss cml_latch k=6 $ samples at the rising crossing of ckp
XL4 o1p o1n o2p o2n ckp ckn vdd vss cml_latch k=4 $ half-period delay
XL5 o2p o2n odp odn ckn ckp vdd vss cml_latch k=4 $ retimes on ckn

* OFFSET TRIMS
* Raising a code steers current into the positive output of its sampling
* latch, which moves the decision threshold up at the data input.
XTE e1p e1n te0 te1 te2 te3 te4 te5 vbn_dac vdd vss current_dac m=1 $ even trim
XTO o1p o1n to0 to1 to2 to3 to4 to5 vbn_dac vdd vss current_dac m=1 $ odd trim

* WIRE LOAD
Cw_e1p e1p vss {cwire}
Cw_e1n e1n vss {cwire}
Cw_o1p o1p vss {cwire}
Cw_o1n o1n vss {cwire}
Cw_o2p o2p vss {cwire}
Cw_o2n o2n vss {cwire}
.ends demux
