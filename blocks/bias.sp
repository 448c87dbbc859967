* bias: beta-multiplier reference, current sinks and vmid buffer
.subckt bias vdd vss pd ib_cp ib_vco vmid

* power-down inverter
Npdinv pdb pd vss vss nmos_lvt l=20n nfin=1 $ logic only
Nppdinv pdb pd vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cpdb pdb vss {cwire}

* beta multiplier
Nn1 a a vss vss nmos_lvt l=40n nfin=4 $ 1 uA a fin, gm/ID 21 at l=40n
Nn2 b a r vss nmos_lvt l=40n nfin=32 $ ratio 8 to Nn1, about 55 mV across R1
Np1 a b vdd vdd pmos_lvt l=40n nfin=4 $ 1 uA a fin, gm/ID 19
Np2 b b vdd vdd pmos_lvt l=40n nfin=4 $ 1 uA a fin, gm/ID 19
R1 r vss {16k*rscale}
Ca a vss {cwire}
Cb b vss {cwire}
Cr r vss {cwire}

* hold the core off in power-down
Napd a pd vss vss nmos_lvt l=20n nfin=1 $ switch
Npbpd b pdb vdd vdd pmos_lvt l=20n nfin=1 $ switch

* start-up, x is high only while the core is off
* The long pull-up sits at the supply with its gate on vss and a small switch
* takes pd, because a long device switched by pd couples x far below ground
* and ngspice then stops at pd release. The kick is one slow fin for the same
* reason: two fins at 20 nm pulled b down too hard.
Npsu s1 vss vdd vdd pmos_rvt l=800n nfin=1 $ weak pull-up, 1.3 uA at tt
Npsw x pd s1 vdd pmos_lvt l=20n nfin=1 $ switch
Nsense x a vss vss nmos_lvt l=20n nfin=4 $ overpowers the pull-up once a is up
Nxpd x pd vss vss nmos_lvt l=20n nfin=1 $ switch
Nkick b x vss vss nmos_rvt l=40n nfin=1 $ soft kick, low leakage when off
Cs1 s1 vss {cwire}
Cx x vss {cwire}

* cascode bias
Np3 vcas b vdd vdd pmos_lvt l=40n nfin=2 $ 2 uA
Ncasd vcas vcas vss vss nmos_rvt l=40n nfin=2 $ rvt diode sets about 0.1 V on the sinks
Cvcas vcas vss {cwire}

* pump sink, 8 uA
Ncp1 mcp a vss vss nmos_lvt l=40n nfin=8 $ 2x N1
Ncp2 ib_cp vcas mcp vss nmos_lvt l=40n nfin=16 $ cascode, gm/gds 77 at l=40n
Cmcp mcp vss {cwire}

* oscillator sink, 10 uA
Nvco1 mvco a vss vss nmos_lvt l=40n nfin=10 $ 2.5x N1
Nvco2 ib_vco vcas mvco vss nmos_lvt l=40n nfin=20 $ cascode, gm/gds 77 at l=40n
Cmvco mvco vss {cwire}

* vmid reference, 0.4643 of vdd
* One fin on the switch on purpose. With four fins the top node charged in a
* few ps and ngspice stopped at pd release. One fin costs about 1 mV at vref.
Nphdr top pd vdd vdd pmos_lvt l=20n nfin=1 $ switch, 0.35 uA
Rtop top vref {1.0714meg*rscale}
Rbot vref vss {0.9286meg*rscale}
Ctop top vss {cwire}
Cvref vref vss {cwire}

* buffer amplifier
Ntail tail a vss vss nmos_lvt l=40n nfin=8 $ 8 uA, sets the slew of g
Nina d1 vref tail vss nmos_slvt l=40n nfin=8 $ gm/ID 27, low VGS for the 0.33 V input
Ninb g vmid tail vss nmos_slvt l=40n nfin=8 $ gm/ID 27
Npld1 d1 d1 vdd vdd pmos_lvt l=40n nfin=4 $ 1 uA a fin
Npld2 g d1 vdd vdd pmos_lvt l=40n nfin=4 $ 1 uA a fin
Cc g vss {0.2p*cscale}
Ngpd g pd vss vss nmos_lvt l=20n nfin=1 $ switch
Ctail tail vss {cwire}
Cd1 d1 vss {cwire}
Cg g vss {cwire}

* follower output
Nfol vdd g vmid vss nmos_slvt l=20n nfin=32 $ 0.3 uA a fin at rest, VGS 0.15 V; sources 45 uA into the filter
Nfbias vmid a vss vss nmos_lvt l=40n nfin=10 $ 10 uA quiescent
Nvpd vmid pd vss vss nmos_lvt l=20n nfin=2 $ switch, vmid rests at vss in power-down

.ends
