* lpf: second-order loop filter with preset switches to vmid
.subckt lpf vdd vss vctrl vmid preset

* filter
* On the regulated ring 4.25k, 13.5p and 1.12p gave a crossover of 5.8 to
* 7.8 MHz at tt and 4.0 ps of jitter at ss_hot. R1 is raised by 1.76 and both
* capacitors lowered by 2.3, which raises the crossover by 1.76 and the zero
* and the pole by 1.3. The pole stays 13 times the zero.
R1 vctrl zero {7.5k*rscale}
C1 zero vss {5.9p*cscale}
C2 vctrl vss {0.49p*cscale}

* preset inverter
Nnpi presetb preset vss vss nmos_lvt l=20n nfin=2 $ drives 20 PMOS fins
Nppi presetb preset vdd vdd pmos_lvt l=20n nfin=2 $ drives 20 PMOS fins

* preset switches on both filter nodes
* lvt because rvt gates are 19 kOhm a fin at ss_hot with vmid mid-rail. Off,
* each gate sees a negative VGS over the whole control range and leaks well
* under 0.1 nA a fin at ff and 125 C.
Nnsv vctrl preset vmid vss nmos_lvt l=20n nfin=4 $ 2.7 kOhm with Npsv at ss_hot, 1.6 ns on C2
Npsv vctrl presetb vmid vdd pmos_lvt l=20n nfin=4
Nnsz zero preset vmid vss nmos_lvt l=20n nfin=16 $ 0.7 kOhm with Npsz at ss_hot, 5.0 ns on C1
Npsz zero presetb vmid vdd pmos_lvt l=20n nfin=16

* wire loads
Czero zero vss {cwire}
Cpresetb presetb vss {cwire}
.ends
