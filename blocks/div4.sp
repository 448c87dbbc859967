* div4: ring clock divided by four in two TSPC toggle stages
.subckt div4 vdd vss ck ck4

* first stage, clocked by the ring
Np1d s1a q1 vdd vdd pmos_lvt l=20n nfin=3 $ two PMOS in series charge x inside half a 12 GHz cycle (invdelay tables)
Np1c s1x ck s1a vdd pmos_lvt l=20n nfin=3 $ same stack as Np1d
Nn1d s1x q1 vss vss nmos_lvt l=20n nfin=1 $ x only needs to fall while ck is high, minimum
Np1y s1y ck vdd vdd pmos_lvt l=20n nfin=2 $ precharges y in the low phase
Nn1x s1y s1x s1b vss nmos_lvt l=20n nfin=2 $ evaluates y through a stack of two
Nn1c s1b ck vss vss nmos_lvt l=20n nfin=2 $ same stack as Nn1x
Np1q q1 s1y vdd vdd pmos_lvt l=20n nfin=2 $ drives q1 into its own input and one inverter
Nn1k q1 ck s1c vss nmos_lvt l=20n nfin=2 $ clocked device next to q1, so that q1 shares no charge with s1c while it floats
Nn1y s1c s1y vss vss nmos_lvt l=20n nfin=2 $ same stack as Nn1k

* static copy of q1 clocks the second stage
Np1b q1b q1 vdd vdd pmos_lvt l=20n nfin=2 $ full-swing clock for the second stage, about 7 ps (invdelay tables)
Nn1b q1b q1 vss vss nmos_lvt l=20n nfin=2 $ same as Np1b

* second stage, toggles on the falling edge of q1
Np2d s2a q2 vdd vdd pmos_lvt l=20n nfin=2 $ half the first stage speed is enough
Np2c s2x q1b s2a vdd pmos_lvt l=20n nfin=2 $ same stack as Np2d
Nn2d s2x q2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Np2y s2y q1b vdd vdd pmos_lvt l=20n nfin=1 $ minimum precharge
Nn2x s2y s2x s2b vss nmos_lvt l=20n nfin=1 $ minimum stack
Nn2c s2b q1b vss vss nmos_lvt l=20n nfin=1
Np2q q2 s2y vdd vdd pmos_lvt l=20n nfin=1 $ loads are its own input and one inverter
Nn2k q2 q1b s2c vss nmos_lvt l=20n nfin=1 $ clocked device next to q2, as in the first stage
Nn2y s2c s2y vss vss nmos_lvt l=20n nfin=1 $ minimum stack

* output buffer, static so that ck4 never floats
Np3 ck4 q2 vdd vdd pmos_lvt l=20n nfin=2 $ drives the div456 clock inverter and the wire, about 7 ps (invdelay tables)
Nn3 ck4 q2 vss vss nmos_lvt l=20n nfin=2 $ same as Np3

* wire load
Cs1a s1a vss {cwire}
Cs1x s1x vss {cwire}
Cs1b s1b vss {cwire}
Cs1y s1y vss {cwire}
Cs1c s1c vss {cwire}
Cq1 q1 vss {cwire}
Cq1b q1b vss {cwire}
Cs2a s2a vss {cwire}
Cs2x s2x vss {cwire}
Cs2b s2b vss {cwire}
Cs2y s2y vss {cwire}
Cs2c s2c vss {cwire}
Cq2 q2 vss {cwire}
.ends
