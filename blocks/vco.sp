* vco: three-stage starved ring, 4-bit band bank, V-to-I fine tuning
.subckt vco vdd vss pd vctrl ib_vco band3 band2 band1 band0 ck

* power-down
Npdbn pdb pd vss vss nmos_lvt l=20n nfin=2 $ logic, drives three gates
Npdbp pdb pd vdd vdd pmos_lvt l=20n nfin=2
Nenn en pdb vss vss nmos_lvt l=20n nfin=4 $ holds the header and replica gates at vss
Nenp en pdb vdd vdd pmos_lvt l=20n nfin=2 $ turns header and replica off in power-down
Cpdb pdb vss {cwire}
Cen en vss {cwire}

* header
Nhead vring en vdd vdd pmos_lvt l=40n nfin=22 $ about 190 uA at 0.22 V drop, 60 % of the ring current at mid range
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
* A unit is 8.4 fF on each node, about 0.17 of the device load, so the
* bank spans 2.1 to 9.8 GHz at tt with a 13 % step between bands 0 and 1.
Cband0a a sw0a {8.4f*cscale}
Cband0b b sw0b {8.4f*cscale}
Cband0c c sw0c {8.4f*cscale}
Cband1a a sw1a {16.8f*cscale}
Cband1b b sw1b {16.8f*cscale}
Cband1c c sw1c {16.8f*cscale}
Cband2a a sw2a {33.6f*cscale}
Cband2b b sw2b {33.6f*cscale}
Cband2c c sw2c {33.6f*cscale}
Cband3a a sw3a {67.2f*cscale}
Cband3b b sw3b {67.2f*cscale}
Cband3c c sw3c {67.2f*cscale}
Nsw0a sw0a band0 vss vss nmos_lvt l=20n nfin=12 $ 12 fins a unit, omega R C about 0.2 at 10 GHz
Nsw0b sw0b band0 vss vss nmos_lvt l=20n nfin=12
Nsw0c sw0c band0 vss vss nmos_lvt l=20n nfin=12
Nsw1a sw1a band1 vss vss nmos_lvt l=20n nfin=24
Nsw1b sw1b band1 vss vss nmos_lvt l=20n nfin=24
Nsw1c sw1c band1 vss vss nmos_lvt l=20n nfin=24
Nsw2a sw2a band2 vss vss nmos_lvt l=20n nfin=48
Nsw2b sw2b band2 vss vss nmos_lvt l=20n nfin=48
Nsw2c sw2c band2 vss vss nmos_lvt l=20n nfin=48
Nsw3a sw3a band3 vss vss nmos_lvt l=20n nfin=96
Nsw3b sw3b band3 vss vss nmos_lvt l=20n nfin=96
Nsw3c sw3c band3 vss vss nmos_lvt l=20n nfin=96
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

* V-to-I
* The NMOS and PMOS gm move in opposite directions over 0.2 to 0.45 V, so
* their sum varies by less than 2x at every corner. The diode current is
* offset + In - Ip and must stay positive at vctrl = 0.2 V.
Nvn na vctrl tn vss nmos_slvt l=40n nfin=8 $ gm/ID 28 to 6 over the range, 0.6 to 16 uA a fin
Nvnen tn pdb vss vss nmos_lvt l=20n nfin=32 $ switch, under 10 mV drop
Nvp na vctrl vdd vdd pmos_lvt l=40n nfin=4 $ gm/ID 6 to 27 over the range, half the NMOS fins
Nd1 na na vdd vdd pmos_lvt l=80n nfin=128 $ diode, 0.1 to 0.6 uA a fin keeps the mirror saturated at 0.13 V
Nmir vring na vdd vdd pmos_lvt l=80n nfin=384 $ mirror, gain 3, 30 to 240 uA into the ring at tt
Nnaoff na pdb vdd vdd pmos_lvt l=20n nfin=2 $ switch
Cna na vss {cwire}
Ctn tn vss {cwire}

* offset
* A replica of the tuning PMOS at full drive sets the offset, so it tracks
* the PMOS current it has to cover. A bias current from ib_vco rises with
* temperature instead and cut the tuning range at 125 C by a third.
Nrep nr en vdd vdd pmos_lvt l=40n nfin=4 $ replica of the tuning PMOS at full drive, 22 uA a fin
Nrd nr nr vss vss nmos_lvt l=40n nfin=24 $ diode, 3.7 uA a fin
Nrs na nr vss vss nmos_lvt l=40n nfin=14 $ mirror, 0.58 of the replica current
Cnr nr vss {cwire}

* bias input
* The ring takes no current from ib_vco. The diode keeps the bias block's
* sink in its compliance range.
Nib ib_vco ib_vco vdd vdd pmos_lvt l=40n nfin=3 $ diode, 3.3 uA a fin, pin at 0.33 V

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
