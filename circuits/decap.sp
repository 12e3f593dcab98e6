.subckt decap vdd vss
R1 vdd bank {0.2*rscale} $ bank series loss
C1 bank vss {200p*cscale} $ covers the 2 GHz load step
Cw_bank bank vss {cwire}
.ends decap
