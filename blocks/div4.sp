* div4
.subckt div4 vdd vss ck ck4
Nn ck4 ck vss vss nmos_lvt l=20n nfin=2
Np ck4 ck vdd vdd pmos_lvt l=20n nfin=2
.ends
