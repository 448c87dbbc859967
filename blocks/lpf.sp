* lpf: second-order loop filter with preset switches to vmid
.subckt lpf vdd vss vctrl vmid preset

* filter
* The ring measured 5.1 to 9.3 GHz/V at the lock points against 4 GHz/V
* planned, which put the crossover near 18 MHz with 8.5k, 6.75p and 0.56p.
* R1 is halved and both capacitors doubled, which brings it to 9.7 MHz at tt
* (N = 20, mid band) and keeps the zero and the pole where they were.
R1 vctrl zero {4.25k*rscale}
C1 zero vss {13.5p*cscale}
C2 vctrl vss {1.12p*cscale}

* preset inverter
Nnpi presetb preset vss vss nmos_lvt l=20n nfin=2 $ drives 20 PMOS fins
Nppi presetb preset vdd vdd pmos_lvt l=20n nfin=2 $ drives 20 PMOS fins

* preset switches on both filter nodes
* lvt because rvt gates are 19 kOhm a fin at ss_hot with vmid mid-rail. Off,
* each gate sees a negative VGS over the whole control range and leaks well
* under 0.1 nA a fin at ff and 125 C.
Nnsv vctrl preset vmid vss nmos_lvt l=20n nfin=4 $ 2.7 kOhm with Npsv at ss_hot, 3.5 ns on C2
Npsv vctrl presetb vmid vdd pmos_lvt l=20n nfin=4
Nnsz zero preset vmid vss nmos_lvt l=20n nfin=16 $ 0.7 kOhm with Npsz at ss_hot, 11 ns on C1
Npsz zero presetb vmid vdd pmos_lvt l=20n nfin=16

* wire loads
Czero zero vss {cwire}
Cpresetb presetb vss {cwire}
.ends
