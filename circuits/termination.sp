.subckt termination rxp rxn vcm_rx vss
Rp rxp vcm_rx {50*rscale}
Rn rxn vcm_rx {50*rscale}
Cp rxp vss {150f*cscale}
Cn rxn vss {150f*cscale}
N1 vss vss vss vss nmos_lvt l=20n nfin=1
.ends termination
