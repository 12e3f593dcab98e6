.subckt lane rxp rxn vdd vss cki_p cki_n ckq_p ckq_n ibias c0 c1 c2 fe0 fe1 fe2 fe3 fe4 fe5 tde0 tde1 tde2 tde3 tde4 tde5 tdo0 tdo1 tdo2 tdo3 tdo4 tdo5 tee0 tee1 tee2 tee3 tee4 tee5 teo0 teo1 teo2 teo3 teo4 teo5 dl0 dl1 dl2 dl3 dl4 dl5 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 si sq cal d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk_2g

* BIAS AND SUPPLY
Xbias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd vss bias
Xdecap vdd vss decap

* FRONT END
Xfront rxp rxn cal c0 c1 c2 fe0 fe1 fe2 fe3 fe4 fe5 dl0 dl1 dl2 dl3 dl4 dl5 dinp dinn einp einn vcm_rx vbn_cs vbn_dac vdd vss frontend

* CLOCKS
Xclock cki_p cki_n ckq_p ckq_n u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 si sq ckdp ckdn ckep cken ckcp ckcn vcm_cml vck_cm vbn_cs vdd vss clock_path

* SAMPLERS
Xdemux_data dinp dinn ckdp ckdn devp devn dodp dodn tde0 tde1 tde2 tde3 tde4 tde5 tdo0 tdo1 tdo2 tdo3 tdo4 tdo5 vbn_dac vdd vss demux
Xdemux_error einp einn ckep cken eevp eevn eodp eodn tee0 tee1 tee2 tee3 tee4 tee5 teo0 teo1 teo2 teo3 teo4 teo5 vbn_dac vdd vss demux

* CML TO CMOS
Xcmos_de devp devn de vbn_cs vdd vss cml_to_cmos
Xcmos_do dodp dodn do vbn_cs vdd vss cml_to_cmos
Xcmos_ee eevp eevn ee vbn_cs vdd vss cml_to_cmos
Xcmos_eo eodp eodn eo vbn_cs vdd vss cml_to_cmos
Xcmos_ck ckcp ckcn ck8 vbn_cs vdd vss cml_to_cmos

* DIVIDER AND DESERIALISERS
* data[0] is the earliest bit of a word and comes from the even latches.
Xdivider ck8 ck4 clk_2g vdd vss clock_divider
Xdes_de de ck8 clk_2g d0 d2 d4 d6 vdd vss deserialiser
Xdes_do do ck8 clk_2g d1 d3 d5 d7 vdd vss deserialiser
Xdes_ee ee ck8 clk_2g e0 e2 e4 e6 vdd vss deserialiser
Xdes_eo eo ck8 clk_2g e1 e3 e5 e7 vdd vss deserialiser

* WIRE LOAD
Cw_vcm_rx vcm_rx vss {cwire}
Cw_vcm_cml vcm_cml vss {cwire}
Cw_vbn_cs vbn_cs vss {cwire}
Cw_vbn_dac vbn_dac vss {cwire}
Cw_vck_cm vck_cm vss {cwire}
Cw_dinp dinp vss {cwire}
Cw_dinn dinn vss {cwire}
Cw_einp einp vss {cwire}
Cw_einn einn vss {cwire}
Cw_ckdp ckdp vss {cwire}
Cw_ckdn ckdn vss {cwire}
Cw_ckep ckep vss {cwire}
Cw_cken cken vss {cwire}
Cw_ckcp ckcp vss {cwire}
Cw_ckcn ckcn vss {cwire}
Cw_devp devp vss {cwire}
Cw_devn devn vss {cwire}
Cw_dodp dodp vss {cwire}
Cw_dodn dodn vss {cwire}
Cw_eevp eevp vss {cwire}
Cw_eevn eevn vss {cwire}
Cw_eodp eodp vss {cwire}
Cw_eodn eodn vss {cwire}
Cw_de de vss {cwire}
Cw_do do vss {cwire}
Cw_ee ee vss {cwire}
Cw_eo eo vss {cwire}
Cw_ck8 ck8 vss {cwire}
Cw_ck4 ck4 vss {cwire}
.ends lane
