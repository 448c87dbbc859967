* vco_regulator: supply of the ring, inside the vco block (fourth attempt)
.subckt vco_regulator vdd vss pd vctrl ib_vco vring vsense

* power-down
Npdbn pdb pd vss vss nmos_lvt l=20n nfin=2 $ logic, drives three gates
Npdbp pdb pd vdd vdd pmos_lvt l=20n nfin=2
Ngpoff gp pdb vdd vdd pmos_lvt l=20n nfin=8 $ holds the pass device off
Nvbnoff vbn pd vss vss nmos_lvt l=20n nfin=4 $ switch
Cpdb pdb vss {cwire}
Cgp gp vss {cwire}

* start-up
* The reference runs from vring, so with vring at 0 the amplifier holds
* itself off. The sensor pulls vref up until it passes about 0.25 V.
Nsup kg vss vdd vdd pmos_rvt l=200n nfin=1 $ weak, under a uA once vref is up
Nsen kg vref vss vss nmos_lvt l=20n nfin=4
Nsupd kg pd vss vss nmos_lvt l=20n nfin=1 $ switch
Nkick vdd kg vref vss nmos_lvt l=20n nfin=2 $ follower, stops near 0.3 V
Ckg kg vss {cwire}

* bias
Nib ib_vco ib_vco vdd vdd pmos_lvt l=40n nfin=3 $ diode for the bias block's 10 uA sink
Cib ib_vco vdd {1p*cscale} $ holds the mirror gates to vdd when the bypass branch switches off
Nbp1 vbn ib_vco vdd vdd pmos_lvt l=40n nfin=24 $ 80 uA
Nbn1 vbn vbn vss vss nmos_lvt l=80n nfin=16 $ diode, 5 uA a fin
Cvbn vbn vss {cwire}

* fixed-reference filter, 80 kHz
* While the bypass holds, the diode runs at nine times its current so that
* Cbf reaches its final voltage within the 200 ns.
Rbf vbn vbf {100k*rscale}
Cbf vbf vss {20p*cscale}
Nbyp vbn byp vbf vss nmos_lvt l=20n nfin=8 $ bypass switch
Nbp2 vbq ib_vco vdd vdd pmos_lvt l=40n nfin=192 $ eight times Nbp1
Nbq vbn bypq vbq vdd pmos_lvt l=20n nfin=128 $ switch, 10 mV drop at 0.64 mA
Rbq bypb bypq {20k*rscale}
Cbq bypq vss {0.2p*cscale}
Nbn2 vbs vbn vss vss nmos_lvt l=80n nfin=128 $ eight times Nbn1
Nbs vbn byp vbs vss nmos_lvt l=20n nfin=64 $ switch in the drain, so the two diodes match
Cvbf vbf vss {cwire}
Cvbq vbq vss {cwire}
Cvbs vbs vss {cwire}

* bypass timer
* The block has no preset input, so the bypass is held for about 200 ns
* after pd falls, inside the logic's start-up wait.
Ndlyc dly pdb vdd vdd pmos_lvt l=20n nfin=2 $ charges dly while pd is high
Rdly dly vss {200k*rscale}
Cdly dly vss {1p*cscale}
Nbypp bypb dly vdd vdd pmos_lvt l=20n nfin=1
Nbypn bypb dly vss vss nmos_lvt l=20n nfin=1
Nbyp2p byp bypb vdd vdd pmos_lvt l=20n nfin=2
Nbyp2n byp bypb vss vss nmos_lvt l=20n nfin=2
Cdly2 dly vss {cwire}
Cbypb bypb vss {cwire}
Cbyp byp vss {cwire}

* tail bias
* The tails' gates sit behind a 400 kHz filter, which the timer bypasses
* after pd, because the bias diode's current carries vdd through Nbp1.
Rbt vbn vbt {20k*rscale}
Cbt vbt vss {20p*cscale}
Nbypt vbn byp vbt vss nmos_lvt l=20n nfin=8 $ bypass switch

* first stage
* The vring input is rvt and the vref input slvt, so the stage balances with
* vring about 0.14 V above vref, the drain room of the reference mirror.
Nt1 t1 vbt vss vss nmos_lvt l=80n nfin=96 $ 0.3 to 0.5 mA, fixed
Ni1 o1a vsense t1 vss nmos_rvt l=80n nfin=256 $ weak inversion, offset by flavour
Ni2 o1b vref t1 vss nmos_slvt l=80n nfin=256
Nl1 o1a o1a vdd vdd pmos_lvt l=40n nfin=32 $ diode carries about a quarter of each half
Nb1 o1a ib_vco vdd vdd pmos_lvt l=40n nfin=42 $ bleed, 140 uA
Nl2 o1b o1b vdd vdd pmos_lvt l=40n nfin=32
Nb2 o1b ib_vco vdd vdd pmos_lvt l=40n nfin=42
Nx1 o1a o1b vdd vdd pmos_lvt l=40n nfin=12 $ cross-coupled, 0.4 of the diode gm, gain about 8
Nx2 o1b o1a vdd vdd pmos_lvt l=40n nfin=12
Ct1 t1 vss {cwire}
Co1a o1a vss {cwire}
Co1b o1b vss {cwire}

* second stage
* A differential pair steers its tail between two PMOS diodes, and the pass
* device mirrors one of them 16 times. The gate then sits on a diode to
* vdd, so it follows vdd, and the pair's tail cancels the drains' ripple.
* The pair's gates follow vdd with the first stage's loads, so the tail is
* cascoded, or its current would follow them.
Nt2 t2c vbt vss vss nmos_lvt l=160n nfin=64 $ about 150 uA
Nt2c t2 vcb t2c vss nmos_slvt l=160n nfin=512 $ cascode, long and wide for gm ro near 30 in 0.12 V
N21 gp o1a t2 vss nmos_slvt l=80n nfin=512 $ weak inversion, keeps t2 high enough for the cascode
N22 d3 o1b t2 vss nmos_slvt l=80n nfin=512
Nd3 d3 d3 vdd vdd pmos_lvt l=80n nfin=512
Nd4 gp gp vdd vdd pmos_lvt l=80n nfin=512
Ct2 t2 vss {cwire}
Ct2c t2c vss {cwire}
Cd3 d3 vss {cwire}

* cascode bias
* A replica of the tail branch whose cascode runs at a higher current
* density, so that Nt2 keeps about 0.1 V of drain. Filtered like the tails.
Npcb vcbd ib_vco vdd vdd pmos_lvt l=40n nfin=4 $ 13 uA
Nrcb vcbd vcbd xcb vss nmos_slvt l=40n nfin=6
Nrtb xcb vbt vss vss nmos_lvt l=160n nfin=6 $ Nt2's current density
Rcb vcbd vcb {20k*rscale}
Ccb vcb vss {20p*cscale}
Nbypc vcbd byp vcb vss nmos_lvt l=20n nfin=4 $ bypass switch
Cvcbd vcbd vss {cwire}
Cxcb xcb vss {cwire}

* pass device
* l = 80 nm for a low output conductance in the 0.12 to 0.2 V across it.
* The output capacitor sets the dominant pole, with no series resistor.
Npass vring gp vdd vdd pmos_lvt l=80n nfin=8192 $ mirror of Nd4, 16 times
Cout vring vss {200p*cscale}

* reference
* It runs from vring (through vsense, so that a break there opens every
* path back from vring), so supply ripple reaches it only through the
* regulator. The fixed current and the V-to-I current meet in Nd1 and are
* copied twice into a replica of a ring stage at a quarter of its size.
Nfix na vbf vss vss nmos_lvt l=80n nfin=8 $ fixed share, from the filtered bias
Nvn na vctrl tn vss nmos_slvt l=40n nfin=4 $ tuning
Nvnen tn pdb vss vss nmos_lvt l=20n nfin=32 $ switch
Nvp na vctrl vsense vdd pmos_lvt l=40n nfin=2 $ flattens the tuning gain at the low end
Nd1 na na vsense vdd pmos_lvt l=40n nfin=128
Nmir vref na vsense vdd pmos_lvt l=40n nfin=256 $ mirror, gain 2
Nrepn vref vref vss vss nmos_lvt l=80n nfin=48 $ replica pull-down at full drive
Nrepp vss vss vref vdd pmos_lvt l=80n nfin=48 $ replica pull-up at full drive
Cna na vss {cwire}
Ctn tn vss {cwire}
Cvref vref vss {cwire}

.ends
