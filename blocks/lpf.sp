* lpf: second-order loop filter with a preset switch to vmid
.subckt lpf vdd vss vctrl vmid preset

* filter
R1 vctrl zero {8.5k*rscale}
C1 zero vss {6.75p*cscale}
C2 vctrl vss {0.56p*cscale}

* preset switch, ties vctrl to vmid while preset is high
Nnpi presetb preset vss vss nmos_lvt l=20n nfin=1 $ logic
Nppi presetb preset vdd vdd pmos_lvt l=20n nfin=1 $ logic
Nnsw vctrl preset vmid vss nmos_rvt l=20n nfin=4 $ rvt keeps the off leakage on vctrl low
Npsw vctrl presetb vmid vdd pmos_rvt l=20n nfin=4 $ rvt keeps the off leakage on vctrl low

* wire loads
Czero zero vss {cwire}
Cpresetb presetb vss {cwire}
.ends
