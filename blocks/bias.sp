* bias: beta-multiplier reference, current sinks and vmid buffer
.subckt bias vdd vss pd ib_cp ib_vco vmid

* power-down inverter
Npdinv pdb pd vss vss nmos_lvt l=20n nfin=1 $ logic only
Nppdinv pdb pd vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Cpdb pdb vss {cwire}

* beta multiplier
* N1 is rvt and N2 slvt, so the two-flavour threshold step (about 130 mV at
* every corner) adds to the 55 mV that the 8:1 fin ratio gives. The 11.5k
* part of R1 then sees about 0.19 V and a 15 mV offset moves the current far
* less. R1 also carries 3.75k to match Rsa. Every group is 24 single units,
* because the offsets only average over separate devices.
Nn1_1 a a sa vss nmos_rvt l=40n nfin=1 $ 0.7 uA a unit, gm/ID about 27
Nn1_2 a a sa vss nmos_rvt l=40n nfin=1
Nn1_3 a a sa vss nmos_rvt l=40n nfin=1
Nn1_4 a a sa vss nmos_rvt l=40n nfin=1
Nn1_5 a a sa vss nmos_rvt l=40n nfin=1
Nn1_6 a a sa vss nmos_rvt l=40n nfin=1
Nn1_7 a a sa vss nmos_rvt l=40n nfin=1
Nn1_8 a a sa vss nmos_rvt l=40n nfin=1
Nn1_9 a a sa vss nmos_rvt l=40n nfin=1
Nn1_10 a a sa vss nmos_rvt l=40n nfin=1
Nn1_11 a a sa vss nmos_rvt l=40n nfin=1
Nn1_12 a a sa vss nmos_rvt l=40n nfin=1
Nn1_13 a a sa vss nmos_rvt l=40n nfin=1
Nn1_14 a a sa vss nmos_rvt l=40n nfin=1
Nn1_15 a a sa vss nmos_rvt l=40n nfin=1
Nn1_16 a a sa vss nmos_rvt l=40n nfin=1
Nn1_17 a a sa vss nmos_rvt l=40n nfin=1
Nn1_18 a a sa vss nmos_rvt l=40n nfin=1
Nn1_19 a a sa vss nmos_rvt l=40n nfin=1
Nn1_20 a a sa vss nmos_rvt l=40n nfin=1
Nn1_21 a a sa vss nmos_rvt l=40n nfin=1
Nn1_22 a a sa vss nmos_rvt l=40n nfin=1
Nn1_23 a a sa vss nmos_rvt l=40n nfin=1
Nn1_24 a a sa vss nmos_rvt l=40n nfin=1
Rsa sa vss {3.75k*rscale}

Nn2_1 b a r vss nmos_slvt l=40n nfin=8 $ ratio 8 to N1
Nn2_2 b a r vss nmos_slvt l=40n nfin=8
Nn2_3 b a r vss nmos_slvt l=40n nfin=8
Nn2_4 b a r vss nmos_slvt l=40n nfin=8
Nn2_5 b a r vss nmos_slvt l=40n nfin=8
Nn2_6 b a r vss nmos_slvt l=40n nfin=8
Nn2_7 b a r vss nmos_slvt l=40n nfin=8
Nn2_8 b a r vss nmos_slvt l=40n nfin=8
Nn2_9 b a r vss nmos_slvt l=40n nfin=8
Nn2_10 b a r vss nmos_slvt l=40n nfin=8
Nn2_11 b a r vss nmos_slvt l=40n nfin=8
Nn2_12 b a r vss nmos_slvt l=40n nfin=8
Nn2_13 b a r vss nmos_slvt l=40n nfin=8
Nn2_14 b a r vss nmos_slvt l=40n nfin=8
Nn2_15 b a r vss nmos_slvt l=40n nfin=8
Nn2_16 b a r vss nmos_slvt l=40n nfin=8
Nn2_17 b a r vss nmos_slvt l=40n nfin=8
Nn2_18 b a r vss nmos_slvt l=40n nfin=8
Nn2_19 b a r vss nmos_slvt l=40n nfin=8
Nn2_20 b a r vss nmos_slvt l=40n nfin=8
Nn2_21 b a r vss nmos_slvt l=40n nfin=8
Nn2_22 b a r vss nmos_slvt l=40n nfin=8
Nn2_23 b a r vss nmos_slvt l=40n nfin=8
Nn2_24 b a r vss nmos_slvt l=40n nfin=8
R1 r vss {15.25k*rscale}

* PMOS mirror
* The core current is the R1 branch copied through this mirror, so its ratio
* error goes straight to the sinks. About 0.1 V of degeneration cuts that error
* by about four and still leaves N2 0.16 V of drain at tt.
Np1_1 a b pa vdd pmos_slvt l=40n nfin=2 $ 0.7 uA a unit
Np1_2 a b pa vdd pmos_slvt l=40n nfin=2
Np1_3 a b pa vdd pmos_slvt l=40n nfin=2
Np1_4 a b pa vdd pmos_slvt l=40n nfin=2
Np1_5 a b pa vdd pmos_slvt l=40n nfin=2
Np1_6 a b pa vdd pmos_slvt l=40n nfin=2
Np1_7 a b pa vdd pmos_slvt l=40n nfin=2
Np1_8 a b pa vdd pmos_slvt l=40n nfin=2
Np1_9 a b pa vdd pmos_slvt l=40n nfin=2
Np1_10 a b pa vdd pmos_slvt l=40n nfin=2
Np1_11 a b pa vdd pmos_slvt l=40n nfin=2
Np1_12 a b pa vdd pmos_slvt l=40n nfin=2
Np1_13 a b pa vdd pmos_slvt l=40n nfin=2
Np1_14 a b pa vdd pmos_slvt l=40n nfin=2
Np1_15 a b pa vdd pmos_slvt l=40n nfin=2
Np1_16 a b pa vdd pmos_slvt l=40n nfin=2
Np1_17 a b pa vdd pmos_slvt l=40n nfin=2
Np1_18 a b pa vdd pmos_slvt l=40n nfin=2
Np1_19 a b pa vdd pmos_slvt l=40n nfin=2
Np1_20 a b pa vdd pmos_slvt l=40n nfin=2
Np1_21 a b pa vdd pmos_slvt l=40n nfin=2
Np1_22 a b pa vdd pmos_slvt l=40n nfin=2
Np1_23 a b pa vdd pmos_slvt l=40n nfin=2
Np1_24 a b pa vdd pmos_slvt l=40n nfin=2
Np2_1 b b pb vdd pmos_slvt l=40n nfin=2 $ diode, 0.7 uA a unit
Np2_2 b b pb vdd pmos_slvt l=40n nfin=2
Np2_3 b b pb vdd pmos_slvt l=40n nfin=2
Np2_4 b b pb vdd pmos_slvt l=40n nfin=2
Np2_5 b b pb vdd pmos_slvt l=40n nfin=2
Np2_6 b b pb vdd pmos_slvt l=40n nfin=2
Np2_7 b b pb vdd pmos_slvt l=40n nfin=2
Np2_8 b b pb vdd pmos_slvt l=40n nfin=2
Np2_9 b b pb vdd pmos_slvt l=40n nfin=2
Np2_10 b b pb vdd pmos_slvt l=40n nfin=2
Np2_11 b b pb vdd pmos_slvt l=40n nfin=2
Np2_12 b b pb vdd pmos_slvt l=40n nfin=2
Np2_13 b b pb vdd pmos_slvt l=40n nfin=2
Np2_14 b b pb vdd pmos_slvt l=40n nfin=2
Np2_15 b b pb vdd pmos_slvt l=40n nfin=2
Np2_16 b b pb vdd pmos_slvt l=40n nfin=2
Np2_17 b b pb vdd pmos_slvt l=40n nfin=2
Np2_18 b b pb vdd pmos_slvt l=40n nfin=2
Np2_19 b b pb vdd pmos_slvt l=40n nfin=2
Np2_20 b b pb vdd pmos_slvt l=40n nfin=2
Np2_21 b b pb vdd pmos_slvt l=40n nfin=2
Np2_22 b b pb vdd pmos_slvt l=40n nfin=2
Np2_23 b b pb vdd pmos_slvt l=40n nfin=2
Np2_24 b b pb vdd pmos_slvt l=40n nfin=2
Rpa vdd pa {5.5k*rscale}
Rpb vdd pb {5.5k*rscale}
Ca a vss {cwire}
Cpa pa vss {cwire}
Cpb pb vss {cwire}
Cb b vss {cwire}
Csa sa vss {cwire}
Cr r vss {cwire}

* hold the core off in power-down
Napd a pd vss vss nmos_lvt l=20n nfin=1 $ switch
Npbpd b pdb vdd vdd pmos_lvt l=20n nfin=1 $ switch

* start-up, x is high only while the core is off
* The long pull-up sits at the supply with its gate on vss and a small switch
* takes pd, because a long device switched by pd couples x far below ground
* and ngspice then stops at pd release. The kick is one slow fin for the same
* reason. At 40 nm it stopped ngspice at ff_cold against the degenerated diode.
Npsu s1 vss vdd vdd pmos_rvt l=800n nfin=1 $ weak pull-up, 1.3 uA at tt
Npsw x pd s1 vdd pmos_lvt l=20n nfin=1 $ switch
Nsense x a vss vss nmos_lvt l=20n nfin=4 $ overpowers the pull-up once a is up
Nxpd x pd vss vss nmos_lvt l=20n nfin=1 $ switch
Nkick b x vss vss nmos_rvt l=100n nfin=1 $ soft kick, the degenerated diode gives way easily
Cs1 s1 vss {cwire}
Cx x vss {cwire}

* cascode bias
* vcas is pulled to vdd in power-down. Left to leakage, vcas and the cascode
* sources floated and the operating point failed at the cold corners.
Np3 vcas b pc vdd pmos_slvt l=40n nfin=4 $ two mirror units, 1.4 uA
Rpc vdd pc {66k*rscale}
Cpc pc vss {cwire}
Ncasd vcas vcas vss vss nmos_rvt l=200n nfin=1 $ long rvt diode, vcas near 0.45 V
Ncaspu vcas pdb vdd vdd pmos_lvt l=20n nfin=1 $ switch
Cvcas vcas vss {cwire}

* pump sink, 8 uA
* The sinks are copies of N1's unit over the same 63 mV of degeneration,
* which takes their offset gain from gm/ID 27 down to about 10. Their
* drains sit near 0.19 V, under the cascodes.
Ncp1 mcp a scp vss nmos_rvt l=40n nfin=1 $ 12 units of N1
Ncp2 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp3 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp4 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp5 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp6 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp7 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp8 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp9 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp10 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp11 mcp a scp vss nmos_rvt l=40n nfin=1
Ncp12 mcp a scp vss nmos_rvt l=40n nfin=1
Rcp scp vss {7.5k*rscale}
Ncpc ib_cp vcas mcp vss nmos_lvt l=40n nfin=16 $ cascode, gm/gds 77 at l=40n
Cmcp mcp vss {cwire}
Cscp scp vss {cwire}

* oscillator sink, 10 uA
Nvco1 mvco a svco vss nmos_rvt l=40n nfin=1 $ 15 units of N1
Nvco2 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco3 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco4 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco5 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco6 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco7 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco8 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco9 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco10 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco11 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco12 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco13 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco14 mvco a svco vss nmos_rvt l=40n nfin=1
Nvco15 mvco a svco vss nmos_rvt l=40n nfin=1
Rvco svco vss {6k*rscale}
Nvcoc ib_vco vcas mvco vss nmos_lvt l=40n nfin=20 $ cascode, gm/gds 77 at l=40n
Cmvco mvco vss {cwire}
Csvco svco vss {cwire}

* vmid reference, 0.4643 of vdd
* One fin on the switch on purpose. With four fins the top node charged in a
* few ps and ngspice stopped at pd release. One fin costs about 1 mV at vref.
Nphdr top pd vdd vdd pmos_lvt l=20n nfin=1 $ switch, 0.35 uA
Rtop top vref {1.0714meg*rscale}
Rbot vref vss {0.9286meg*rscale}
Ctop top vss {cwire}
Cvref vref vss {cwire}

* buffer amplifier
Ntail tail a stail vss nmos_rvt l=40n nfin=12 $ 8 uA, degenerated like the sinks
Rtail stail vss {7.5k*rscale}
Nina d1 vref tail vss nmos_slvt l=40n nfin=8 $ gm/ID 27, low VGS for the 0.33 V input
Ninb g vmid tail vss nmos_slvt l=40n nfin=8 $ gm/ID 27
Npld1 d1 d1 vdd vdd pmos_lvt l=40n nfin=4 $ 1 uA a fin
Npld2 g d1 vdd vdd pmos_lvt l=40n nfin=4 $ 1 uA a fin
Cc g vss {0.2p*cscale}
Ngpd g pd vss vss nmos_lvt l=20n nfin=1 $ switch
Ctail tail vss {cwire}
Cstail stail vss {cwire}
Cd1 d1 vss {cwire}
Cg g vss {cwire}

* output stage
* Nfol sources and Npsink sinks, so the filter comes to vmid from either end
* of the control range. Nshift drops g by an rvt VGS, about 0.13 V more than
* the slvt VGS of Nfol, so Npsink idles at a few uA and turns hard on as soon
* as the amplifier pulls g down.
Nfol vdd g vmid vss nmos_slvt l=20n nfin=32 $ 0.3 uA a fin at rest, VGS 0.15 V
Nfbias vmid a sfb vss nmos_rvt l=40n nfin=15 $ 10 uA quiescent, degenerated like the sinks
Rfb sfb vss {6k*rscale}
Nshift vdd g gs vss nmos_rvt l=20n nfin=4 $ same current density as Nfol
Nsbias gs a ssb vss nmos_rvt l=40n nfin=2 $ 1.4 uA, two units of N1
Rsb ssb vss {45k*rscale}
Npsink vss gs vmid vdd pmos_slvt l=20n nfin=16 $ sinks 280 uA from 0.45 V at tt
Ngspd gs pd vss vss nmos_lvt l=20n nfin=1 $ switch
Nvpd vmid pd vss vss nmos_lvt l=20n nfin=2 $ switch, vmid rests at vss in power-down
Csfb sfb vss {cwire}
Cgs gs vss {cwire}
Cssb ssb vss {cwire}

.ends
