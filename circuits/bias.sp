.subckt bias ibias vcm_rx vcm_cml vbn_cs vbn_dac vck_cm vdd vss

* INPUT MIRROR
Nin ibias ibias vss vss nmos_lvt l=20n nfin=8 delvtrand={mmsig*agauss(0,1,1)} $ input diode, 6.25 uA/fin
Nsink ref ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA divider sink

* SWING REFERENCE
* The drop below vdd is about 0.16 vdd plus 40 mV times rscale, so the low supply and
* high resistors of the slow corners cancel, and so do those of the fast corner.
Rtop vdd ref {3574*rscale} $ sets 0.15 V drop
Rbot ref vss {18667*rscale} $ sets vdd share
Rcml ref vcm_cml {20000*rscale} $ clock feedthrough filter
Ccml vcm_cml vdd {1p*cscale} $ clock feedthrough filter

* TAIL REPLICA
Rcs vdd cs_load {1500*rscale} $ unit load R_u
Ncs_in cs_load ref cs_tail vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ steered unit, 6.25 uA/fin
Ncs_tail cs_tail vbn_cs vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ unit tail
Ncs_bias cs_ota_tail ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA tail
Ncs_ref cs_mirror ref cs_ota_tail vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Ncs_sense cs_ota_out cs_load cs_ota_tail vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Ncs_diode cs_mirror cs_mirror vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 3.1 uA/fin
Ncs_load cs_ota_out cs_mirror vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ mirror load
Ncs_drive vbn_cs cs_ota_out vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ density of mirror diode
Ncs_pull vbn_cs ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA sink
Ccs_hold vbn_cs vss {2p*cscale} $ dominant pole

* CLOCK COMMON-MODE REPLICA
Rck vdd ck_load {1500*rscale} $ unit load R_u
Nck_read ck_load vcm_cml ck_source vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ latch reading device
Nck_clock ck_source vck_cm vss vss nmos_lvt l=20n nfin=16 delvtrand={mmsig*agauss(0,1,1)} $ latch clock unit
Nck_bias ck_ota_tail ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA tail
Nck_ref ck_mirror ref ck_ota_tail vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Nck_sense ck_ota_out ck_load ck_ota_tail vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Nck_diode ck_mirror ck_mirror vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 3.1 uA/fin
Nck_load ck_ota_out ck_mirror vdd vdd pmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ mirror load
Nck_drive vck_cm ck_ota_out vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ density of mirror diode
Nck_pull vck_cm ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA sink
Cck_hold vck_cm vss {1p*cscale} $ dominant pole

* DAC UNIT REPLICA
* The units and their source resistor copy a DAC bit, so vbn_dac carries the same
* 0.15 V of degeneration to every DAC. The amplifier's pair and mirror are split
* into single-fin devices with a draw each, because their offset over the 0.15 V
* drop scales every DAC current of the die.
Rdac vdd dac_load {6000*rscale} $ four R_u for 25 uA
Ndac_switch dac_load vdd dac_source vss nmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ closed DAC switch
Ndac_unit0 dac_source vbn_dac dac_degen vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ one DAC unit, a draw of its own
Ndac_unit1 dac_source vbn_dac dac_degen vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ one DAC unit, a draw of its own
Ndac_unit2 dac_source vbn_dac dac_degen vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ one DAC unit, a draw of its own
Ndac_unit3 dac_source vbn_dac dac_degen vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ one DAC unit, a draw of its own
Rdac_degen dac_degen vss {6000*rscale} $ 0.15 V at four units, as in the DAC
Ndac_bias dac_ota_tail ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA tail
Ndac_ref0 dac_mirror ref dac_ota_tail vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Ndac_ref1 dac_mirror ref dac_ota_tail vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Ndac_sense0 dac_ota_out dac_load dac_ota_tail vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Ndac_sense1 dac_ota_out dac_load dac_ota_tail vss nmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ 6.25 uA/fin, 0.5 J_pfT
Ndac_diode0 dac_mirror dac_mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ 3.1 uA/fin
Ndac_diode1 dac_mirror dac_mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ 3.1 uA/fin
Ndac_load0 dac_ota_out dac_mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ mirror load
Ndac_load1 dac_ota_out dac_mirror vdd vdd pmos_lvt l=20n nfin=1 delvtrand={mmsig*agauss(0,1,1)} $ mirror load
Ndac_drive vbn_dac dac_ota_out vdd vdd pmos_lvt l=20n nfin=4 delvtrand={mmsig*agauss(0,1,1)} $ density of mirror diode
Ndac_pull vbn_dac ibias vss vss nmos_lvt l=20n nfin=2 delvtrand={mmsig*agauss(0,1,1)} $ 12.5 uA sink
Cdac_hold vbn_dac vss {1p*cscale} $ dominant pole

* RECEIVER COMMON MODE
Rrx_top vdd vcm_rx {467*rscale} $ 0.8 vdd, 0.3 mA
Rrx_bot vcm_rx vss {1867*rscale} $ 0.8 vdd, 0.3 mA
Crx vcm_rx vss {5p*cscale} $ termination kicks

* WIRE LOAD
Cw_ref ref vss {cwire}
Cw_cs_load cs_load vss {cwire}
Cw_cs_tail cs_tail vss {cwire}
Cw_cs_ota_tail cs_ota_tail vss {cwire}
Cw_cs_mirror cs_mirror vss {cwire}
Cw_cs_ota_out cs_ota_out vss {cwire}
Cw_ck_load ck_load vss {cwire}
Cw_ck_source ck_source vss {cwire}
Cw_ck_ota_tail ck_ota_tail vss {cwire}
Cw_ck_mirror ck_mirror vss {cwire}
Cw_ck_ota_out ck_ota_out vss {cwire}
Cw_dac_load dac_load vss {cwire}
Cw_dac_source dac_source vss {cwire}
Cw_dac_degen dac_degen vss {cwire}
Cw_dac_ota_tail dac_ota_tail vss {cwire}
Cw_dac_mirror dac_mirror vss {cwire}
Cw_dac_ota_out dac_ota_out vss {cwire}
.ends bias
