* lpf, behavioural
.subckt lpf vdd vss vctrl vmid preset
R1 vctrl zero {7.5k*rscale}
C1 zero vss {5.9p*cscale}
C2 vctrl vss {0.49p*cscale}
Spresetv vctrl vmid preset vss lpf_switch
Spresetz zero vmid preset vss lpf_switch_zero
.model lpf_switch sw(vt={vdd/2} vh=0 ron=2.7k roff=1e12)
.model lpf_switch_zero sw(vt={vdd/2} vh=0 ron=0.7k roff=1e12)
.ends
