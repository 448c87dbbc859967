* vco: three-stage ring on a regulated supply, 4-bit band bank, tuned through vring
.subckt vco vdd vss pd vctrl ib_vco band3 band2 band1 band0 ck

* regulated supply
* vring comes from the regulator (blocks/vco_regulator.sp), whose reference
* carries the V-to-I tuning current, so vctrl tunes the ring through vring.
Xreg vdd vss pd vctrl ib_vco vring vring vco_regulator
Cvring vring vss {cwire}

* ring
Nrpa b a vring vdd pmos_lvt l=80n nfin=192 $ 4x minimum length against flicker noise, sets 0.6 mW at 6 GHz
Nrna b a vss vss nmos_lvt l=80n nfin=192 $ as Nrpa
Nrpb c b vring vdd pmos_lvt l=80n nfin=192
Nrnb c b vss vss nmos_lvt l=80n nfin=192
Nrpc a c vring vdd pmos_lvt l=80n nfin=192
Nrnc a c vss vss nmos_lvt l=80n nfin=192
Ca a vss {cwire}
Cb b vss {cwire}
Cc c vss {cwire}
Nstop a pd vss vss nmos_lvt l=20n nfin=4 $ parks the ring in power-down

* band bank
* A unit is 6.3 fF on each node. On the regulated supply each band tunes
* by 21 to 28 %, so the step between bands 0 and 1 (17.8 % at ss_hot with
* 8.4 fF) must stay well below that. Band 15 still reaches 4 GHz at ff_cold.
Cband0a a sw0a {6.3f*cscale}
Cband0b b sw0b {6.3f*cscale}
Cband0c c sw0c {6.3f*cscale}
Cband1a a sw1a {12.6f*cscale}
Cband1b b sw1b {12.6f*cscale}
Cband1c c sw1c {12.6f*cscale}
Cband2a a sw2a {25.2f*cscale}
Cband2b b sw2b {25.2f*cscale}
Cband2c c sw2c {25.2f*cscale}
Cband3a a sw3a {50.4f*cscale}
Cband3b b sw3b {50.4f*cscale}
Cband3c c sw3c {50.4f*cscale}
Nsw0a sw0a band0 vss vss nmos_lvt l=20n nfin=9 $ 9 fins a unit, omega R C about 0.2 at 10 GHz
Nsw0b sw0b band0 vss vss nmos_lvt l=20n nfin=9
Nsw0c sw0c band0 vss vss nmos_lvt l=20n nfin=9
Nsw1a sw1a band1 vss vss nmos_lvt l=20n nfin=18
Nsw1b sw1b band1 vss vss nmos_lvt l=20n nfin=18
Nsw1c sw1c band1 vss vss nmos_lvt l=20n nfin=18
Nsw2a sw2a band2 vss vss nmos_lvt l=20n nfin=36
Nsw2b sw2b band2 vss vss nmos_lvt l=20n nfin=36
Nsw2c sw2c band2 vss vss nmos_lvt l=20n nfin=36
Nsw3a sw3a band3 vss vss nmos_lvt l=20n nfin=72
Nsw3b sw3b band3 vss vss nmos_lvt l=20n nfin=72
Nsw3c sw3c band3 vss vss nmos_lvt l=20n nfin=72
Csw0a sw0a vss {cwire}
Csw0b sw0b vss {cwire}
Csw0c sw0c vss {cwire}
Csw1a sw1a vss {cwire}
Csw1b sw1b vss {cwire}
Csw1c sw1c vss {cwire}
Csw2a sw2a vss {cwire}
Csw2b sw2b vss {cwire}
Csw2c sw2c vss {cwire}
Csw3a sw3a vss {cwire}
Csw3b sw3b vss {cwire}
Csw3c sw3c vss {cwire}

* output buffer
* The ring swings from vss to vring (0.42 to 0.55 V). The first stage has
* a weak rvt PMOS that stays off at the ring's high level and a strong
* NMOS that sets its threshold near mid-swing for a 47 to 55 % duty cycle.
Nb1n o1 c vss vss nmos_lvt l=20n nfin=8 $ level restorer, threshold near mid-swing
Nb1p o1 c vdd vdd pmos_rvt l=20n nfin=2 $ level restorer, rvt stays off at the ring's high level
Nb2n o2 o1 vss vss nmos_lvt l=20n nfin=4 $ buffer
Nb2p o2 o1 vdd vdd pmos_lvt l=20n nfin=4
Nb3n ck o2 vss vss nmos_lvt l=20n nfin=4 $ drives about 2 fF
Nb3p ck o2 vdd vdd pmos_lvt l=20n nfin=4
Co1 o1 vss {cwire}
Co2 o2 vss {cwire}

.ends
