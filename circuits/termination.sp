.subckt termination rxp rxn vcm_rx vss
Rp rxp vcm_rx {50*rscale} $ half of 100 ohm differential
Rn rxn vcm_rx {50*rscale} $ half of 100 ohm differential
Cp rxp vss {150f*cscale} $ pad and ESD
Cn rxn vss {150f*cscale} $ pad and ESD
.ends termination
