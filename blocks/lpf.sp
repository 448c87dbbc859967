* lpf: second-order loop filter with preset switches to vmid
.subckt lpf vdd vss vctrl vmid preset

* filter
* The regulated ring tunes more slowly than the header ring did, and with
* 4.25k, 13.5p and 1.12p the crossover fell to 5.8 to 7.8 MHz at tt. R1 is
* raised by 1.35 and both capacitors lowered by as much, which keeps the
* zero and the pole where they were.
R1 vctrl zero {5.75k*rscale}
C1 zero vss {10p*cscale}
C2 vctrl vss {0.83p*cscale}

* preset inverter
Nnpi presetb preset vss vss nmos_lvt l=20n nfin=2 $ drives 20 PMOS fins
Nppi presetb preset vdd vdd pmos_lvt l=20n nfin=2 $ drives 20 PMOS fins

* preset switches on both filter nodes
* lvt because rvt gates are 19 kOhm a fin at ss_hot with vmid mid-rail. Off,
* each gate sees a negative VGS over the whole control range and leaks well
* under 0.1 nA a fin at ff and 125 C.
Nnsv vctrl preset vmid vss nmos_lvt l=20n nfin=4 $ 2.7 kOhm with Npsv at ss_hot, 2.7 ns on C2
Npsv vctrl presetb vmid vdd pmos_lvt l=20n nfin=4
Nnsz zero preset vmid vss nmos_lvt l=20n nfin=16 $ 0.7 kOhm with Npsz at ss_hot, 8.4 ns on C1
Npsz zero presetb vmid vdd pmos_lvt l=20n nfin=16

* wire loads
Czero zero vss {cwire}
Cpresetb presetb vss {cwire}
.ends
