.subckt frontend rxp rxn cal c0 c1 c2 fe0 fe1 fe2 fe3 fe4 fe5 dl0 dl1 dl2 dl3 dl4 dl5 dinp dinn einp einn vcm_rx vbn_cs vbn_dac vdd vss

* PAD TO CTLE
Xterm rxp rxn vcm_rx vss termination
Xcal rxp rxn cp cn vcm_rx cal vdd vss cal_switch
Xctle cp cn mp mn c0 c1 c2 vbn_cs vdd vss ctle

* DATA AND ERROR BUFFERS
Xbuf_data mp mn dinp dinn vbn_cs vdd vss cml_buffer
Xbuf_error mp mn einp einn vbn_cs vdd vss cml_buffer k=6 m=3
Xtrim_fe dinp dinn fe0 fe1 fe2 fe3 fe4 fe5 vbn_dac vdd vss current_dac m=2 $ fe_trim
Xdlev einp einn dl0 dl1 dl2 dl3 dl4 dl5 vbn_dac vdd vss current_dac m=3 $ error threshold

* WIRE LOAD
Cw_cp cp vss {cwire}
Cw_cn cn vss {cwire}
Cw_mp mp vss {cwire}
Cw_mn mn vss {cwire}
.ends frontend
