* lpf, behavioural
.subckt lpf vdd vss vctrl vmid preset
R1 vctrl zero {8.5k*rscale}
C1 zero vss {6.75p*cscale}
C2 vctrl vss {0.56p*cscale}
Spreset vctrl vmid preset vss lpf_switch
.model lpf_switch sw(vt={vdd/2} vh=0 ron=2k roff=1e12)
.ends
