.subckt clock_path cki_p cki_n ckq_p ckq_n u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 si sq ckdp ckdn ckep cken ckcp ckcn vcm_cml vck_cm vbn_cs vdd vss

* INPUT BUFFERS
Xbuf_i cki_p cki_n pii_p pii_n vcm_cml vbn_cs vdd vss clock_buffer k=6 load=1 fins=8
Xbuf_q ckq_p ckq_n piq_p piq_n vcm_cml vbn_cs vdd vss clock_buffer k=6 load=1 fins=8

* INTERPOLATOR
Xpi pii_p pii_n piq_p piq_n pio_p pio_n u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 u15 si sq vbn_cs vdd vss phase_interpolator

* LATCH AND CONVERTER CLOCKS
Xbuf_data pio_p pio_n ckdp ckdn vck_cm vbn_cs vdd vss clock_buffer
Xbuf_error pio_p pio_n ckep cken vck_cm vbn_cs vdd vss clock_buffer
Xbuf_cmos pio_p pio_n ckcp ckcn vcm_cml vbn_cs vdd vss clock_buffer k=6

* WIRE LOAD
Cw_pii_p pii_p vss {cwire}
Cw_pii_n pii_n vss {cwire}
Cw_piq_p piq_p vss {cwire}
Cw_piq_n piq_n vss {cwire}
Cw_pio_p pio_p vss {cwire}
Cw_pio_n pio_n vss {cwire}
.ends clock_path
