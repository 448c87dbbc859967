* lpf, behavioural
.subckt lpf vdd vss vctrl vmid preset
R1 vctrl zero {4.25k*rscale}
C1 zero vss {13.5p*cscale}
C2 vctrl vss {1.12p*cscale}
Spresetv vctrl vmid preset vss lpf_switch
Spresetz zero vmid preset vss lpf_switch_zero
.model lpf_switch sw(vt={vdd/2} vh=0 ron=2.7k roff=1e12)
.model lpf_switch_zero sw(vt={vdd/2} vh=0 ron=0.7k roff=1e12)
.ends
