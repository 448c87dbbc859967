* vco_regulator: supply of the ring, inside the vco block (fifth attempt)
.subckt vco_regulator vdd vss pd vctrl ib_vco vring vsense

* power-down
Npdbn pdb pd vss vss nmos_lvt l=20n nfin=2 $ logic, drives three gates
Npdbp pdb pd vdd vdd pmos_lvt l=20n nfin=2
Ngpoff gp pdb vdd vdd pmos_lvt l=20n nfin=64 $ holds the pass device off
Nvbnoff vbn pd vss vss nmos_lvt l=80n nfin=2 $ switch, weak: it only has to hold vbn once the bias block has stopped
Cpdb pdb vss {cwire}
Cgp gp vss {cwire}

* start-up
* The reference runs from vring, so with vring at 0 the amplifier holds
* itself off. The sensor pulls vref up until Nsen turns the kick off.
Nsup kg vss vdd vdd pmos_rvt l=200n nfin=1 $ weak, under a uA once vref is up
Nsen kg vref vss vss nmos_slvt l=20n nfin=16 $ slvt, so it holds the kick off at the lowest vref (0.25 V)
Nsupd kg pd vss vss nmos_lvt l=20n nfin=1 $ switch
Nkick vdd kg vref vss nmos_lvt l=20n nfin=2 $ follower, stops near 0.3 V
Ckg kg vss {cwire}

* bias
Nib ib_vco ib_vco vdd vdd pmos_rvt l=40n nfin=32 $ diode for the bias block's 10 uA sink; rvt, so Nbp1 keeps 79 to 106 mV under the cascode
* A larger Cib stopped the start-up run at ss_hot on a time step too small
* at ib_vco as pd fell, so it is kept small.
Cib ib_vco vdd {0.2p*cscale}
Nbp1a pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=64 $ 150 to 157 uA, 16 times Nib
Nbp1b pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=64
Nbp1c pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=64
Nbp1d pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=64
Nbp1e pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=64
Nbp1f pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=64
Nbp1g pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=64
Nbp1h pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=64
Nbc1 vbn ib_vco pc1 vdd pmos_slvt l=20n nfin=2048 $ cascode on Nib's gate; slvt at 0.07 uA a fin, so its small vgs leaves Nbp1 its drain room
Nbn1a vbn vbn vss vss nmos_lvt l=20n nfin=64 $ diode, 0.3 uA a fin, so the tails and Nfix need little drain room
Nbn1b vbn vbn vss vss nmos_lvt l=20n nfin=64
Nbn1c vbn vbn vss vss nmos_lvt l=20n nfin=64
Nbn1d vbn vbn vss vss nmos_lvt l=20n nfin=64
Nbn1e vbn vbn vss vss nmos_lvt l=20n nfin=64
Nbn1f vbn vbn vss vss nmos_lvt l=20n nfin=64
Nbn1g vbn vbn vss vss nmos_lvt l=20n nfin=64
Nbn1h vbn vbn vss vss nmos_lvt l=20n nfin=64
Cvbn vbn vss {cwire}
Cpc1 pc1 vss {cwire}

* fixed-reference filter, 80 kHz
* The bias branch charges the three filter capacitors within the bypass, and
* the transmission gates leave no drop, so the filters start settled.
Rbf vbn vbf {100k*rscale}
Cbf vbf vss {20p*cscale}
Nbyp vbn byp vbf vss nmos_lvt l=20n nfin=64 $ bypass switch, with Nbypf as a transmission gate
Nbypf vbn bypb vbf vdd pmos_lvt l=20n nfin=64
Cvbf vbf vss {cwire}

* bypass timer
* The block has no preset input, so the bypass is held for 90 to 210 ns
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
Rbt vbn vbt {40k*rscale}
Cbt vbt vss {10p*cscale}
Nbypt vbn byp vbt vss nmos_lvt l=20n nfin=64 $ bypass switch, with Nbyptp
Nbyptp vbn bypb vbt vdd pmos_lvt l=20n nfin=64

* first stage
* The bias ratios run in weak inversion, where 15 mV of offset moves a
* current by half, so the tails, bleeds, mirrors and the pass device are
* built of units. With a single tail and bleed bias, mismatch seeds starved
* the first stage below its bleeds and left both outputs at vdd.
* The vring input is rvt at three times the vref input's density, so the
* stage balances with vring 0.155 to 0.18 V above vref, the drain room of Nmir.
Nt1a t1 vbt vss vss nmos_lvt l=20n nfin=96 $ 203 to 238 uA, 63 to 114 mV above vdsat
Nt1b t1 vbt vss vss nmos_lvt l=20n nfin=96
Nt1c t1 vbt vss vss nmos_lvt l=20n nfin=96
Nt1d t1 vbt vss vss nmos_lvt l=20n nfin=96
Nt1e t1 vbt vss vss nmos_lvt l=20n nfin=96
Nt1f t1 vbt vss vss nmos_lvt l=20n nfin=96
Nt1g t1 vbt vss vss nmos_lvt l=20n nfin=96
Nt1h t1 vbt vss vss nmos_lvt l=20n nfin=96
Ni1a o1a vsense t1 vss nmos_rvt l=40n nfin=60 $ weak inversion, offset by flavour and density
Ni1b o1a vsense t1 vss nmos_rvt l=40n nfin=60
Ni1c o1a vsense t1 vss nmos_rvt l=40n nfin=60
Ni1d o1a vsense t1 vss nmos_rvt l=40n nfin=60
Ni1e o1a vsense t1 vss nmos_rvt l=40n nfin=60
Ni1f o1a vsense t1 vss nmos_rvt l=40n nfin=60
Ni1g o1a vsense t1 vss nmos_rvt l=40n nfin=60
Ni1h o1a vsense t1 vss nmos_rvt l=40n nfin=60
Ni2a o1b vref t1 vss nmos_slvt l=40n nfin=192
Ni2b o1b vref t1 vss nmos_slvt l=40n nfin=192
Ni2c o1b vref t1 vss nmos_slvt l=40n nfin=192
Ni2d o1b vref t1 vss nmos_slvt l=40n nfin=192
Ni2e o1b vref t1 vss nmos_slvt l=40n nfin=192
Ni2f o1b vref t1 vss nmos_slvt l=40n nfin=192
Ni2g o1b vref t1 vss nmos_slvt l=40n nfin=192
Ni2h o1b vref t1 vss nmos_slvt l=40n nfin=192
Nl1a o1a o1a vdd vdd pmos_slvt l=40n nfin=9 $ diode, a fifth to a quarter of each half
Nl1b o1a o1a vdd vdd pmos_slvt l=40n nfin=9
Nl1c o1a o1a vdd vdd pmos_slvt l=40n nfin=9
Nl1d o1a o1a vdd vdd pmos_slvt l=40n nfin=9
Nl2a o1b o1b vdd vdd pmos_slvt l=40n nfin=9
Nl2b o1b o1b vdd vdd pmos_slvt l=40n nfin=9
Nl2c o1b o1b vdd vdd pmos_slvt l=40n nfin=9
Nl2d o1b o1b vdd vdd pmos_slvt l=40n nfin=9
Nx1a o1a o1b vdd vdd pmos_slvt l=40n nfin=6 $ cross-coupled, 0.6 to 0.75 of the diode's current, gain 9 to 18
Nx1b o1a o1b vdd vdd pmos_slvt l=40n nfin=6
Nx1c o1a o1b vdd vdd pmos_slvt l=40n nfin=6
Nx1d o1a o1b vdd vdd pmos_slvt l=40n nfin=6
Nx2a o1b o1a vdd vdd pmos_slvt l=40n nfin=6
Nx2b o1b o1a vdd vdd pmos_slvt l=40n nfin=6
Nx2c o1b o1a vdd vdd pmos_slvt l=40n nfin=6
Nx2d o1b o1a vdd vdd pmos_slvt l=40n nfin=6
Nb1a o1a vbp vdd vdd pmos_lvt l=20n nfin=130 $ bleed, 56 to 65 % of each half
Nb1b o1a vbp vdd vdd pmos_lvt l=20n nfin=130
Nb1c o1a vbp vdd vdd pmos_lvt l=20n nfin=130
Nb1d o1a vbp vdd vdd pmos_lvt l=20n nfin=130
Nb1e o1a vbp vdd vdd pmos_lvt l=20n nfin=130
Nb1f o1a vbp vdd vdd pmos_lvt l=20n nfin=130
Nb1g o1a vbp vdd vdd pmos_lvt l=20n nfin=130
Nb1h o1a vbp vdd vdd pmos_lvt l=20n nfin=130
Nb2a o1b vbp vdd vdd pmos_lvt l=20n nfin=130
Nb2b o1b vbp vdd vdd pmos_lvt l=20n nfin=130
Nb2c o1b vbp vdd vdd pmos_lvt l=20n nfin=130
Nb2d o1b vbp vdd vdd pmos_lvt l=20n nfin=130
Nb2e o1b vbp vdd vdd pmos_lvt l=20n nfin=130
Nb2f o1b vbp vdd vdd pmos_lvt l=20n nfin=130
Nb2g o1b vbp vdd vdd pmos_lvt l=20n nfin=130
Nb2h o1b vbp vdd vdd pmos_lvt l=20n nfin=130
Nsba vbp vbt vss vss nmos_lvt l=20n nfin=4 $ bleed bias from the filtered tail bias, so the bleeds do not follow vdd
Nsbb vbp vbt vss vss nmos_lvt l=20n nfin=4
Nsbc vbp vbt vss vss nmos_lvt l=20n nfin=4
Nsbd vbp vbt vss vss nmos_lvt l=20n nfin=4
Nsbe vbp vbt vss vss nmos_lvt l=20n nfin=4
Nsbf vbp vbt vss vss nmos_lvt l=20n nfin=4
Nsbg vbp vbt vss vss nmos_lvt l=20n nfin=4
Nsbh vbp vbt vss vss nmos_lvt l=20n nfin=4
Npba vbp vbp vdd vdd pmos_lvt l=40n nfin=50 $ bleed bias diode
Npbb vbp vbp vdd vdd pmos_lvt l=40n nfin=50
Npbc vbp vbp vdd vdd pmos_lvt l=40n nfin=50
Npbd vbp vbp vdd vdd pmos_lvt l=40n nfin=50
Npbe vbp vbp vdd vdd pmos_lvt l=40n nfin=50
Npbf vbp vbp vdd vdd pmos_lvt l=40n nfin=50
Npbg vbp vbp vdd vdd pmos_lvt l=40n nfin=50
Npbh vbp vbp vdd vdd pmos_lvt l=40n nfin=50
Ct1 t1 vss {cwire}
Co1a o1a vss {cwire}
Co1b o1b vss {cwire}
Cvbp vbp vss {cwire}

* second stage
* The pair steers its tail between two PMOS diodes, and the pass device
* mirrors one of them, so its gate sits on a diode to vdd. The tail is
* cascoded because the pair's gates follow vdd with the first stage's loads.
* The pair is lvt like the diodes, since gp and d3 sit an lvt vgs below
* vdd. An slvt pair left N22 in triode at ss_hot.
Nt2a t2c vbt vss vss nmos_lvt l=20n nfin=120 $ 255 to 289 uA, 68 to 75 mV above vdsat
Nt2b t2c vbt vss vss nmos_lvt l=20n nfin=120
Nt2c t2c vbt vss vss nmos_lvt l=20n nfin=120
Nt2d t2c vbt vss vss nmos_lvt l=20n nfin=120
Nt2e t2c vbt vss vss nmos_lvt l=20n nfin=120
Nt2f t2c vbt vss vss nmos_lvt l=20n nfin=120
Nt2g t2c vbt vss vss nmos_lvt l=20n nfin=120
Nt2h t2c vbt vss vss nmos_lvt l=20n nfin=120
Nc2 t2 vcb t2c vss nmos_slvt l=20n nfin=10350 $ cascode at Nrcb's density, so Nt2's drain sits at xcb
N21a gp o1a t2 vss nmos_lvt l=20n nfin=128 $ weak inversion, 105 to 143 mV above vdsat
N21b gp o1a t2 vss nmos_lvt l=20n nfin=128
N21c gp o1a t2 vss nmos_lvt l=20n nfin=128
N21d gp o1a t2 vss nmos_lvt l=20n nfin=128
N22a d3 o1b t2 vss nmos_lvt l=20n nfin=768 $ six times N21, so the pair balances at the pass device's share; 28 to 112 mV above vdsat
N22b d3 o1b t2 vss nmos_lvt l=20n nfin=768
N22c d3 o1b t2 vss nmos_lvt l=20n nfin=768
N22d d3 o1b t2 vss nmos_lvt l=20n nfin=768
Nd3a d3 d3 vdd vdd pmos_lvt l=40n nfin=128
Nd3b d3 d3 vdd vdd pmos_lvt l=40n nfin=128
Nd3c d3 d3 vdd vdd pmos_lvt l=40n nfin=128
Nd3d d3 d3 vdd vdd pmos_lvt l=40n nfin=128
Nd4a gp gp vdd vdd pmos_lvt l=40n nfin=128 $ diode, mirrored 16 times by Npass
Nd4b gp gp vdd vdd pmos_lvt l=40n nfin=128
Nd4c gp gp vdd vdd pmos_lvt l=40n nfin=128
Nd4d gp gp vdd vdd pmos_lvt l=40n nfin=128
Ct2 t2 vss {cwire}
Ct2c t2c vss {cwire}
Cd3 d3 vss {cwire}

* cascode bias
* A self-cascode: Nrtb and Nrcb share a gate, and Nrcb runs at 1/16 of Nrtb's
* density in a lower flavour, so xcb follows temperature as the tails' vdsat does.
Npcb vcbd ib_vco vdd vdd pmos_rvt l=40n nfin=44 $ 14.5 uA
Nrcb vcbd vcbd xcb vss nmos_slvt l=20n nfin=544 $ xcb is the difference of the two vgs, 123 to 155 mV
Nrtb xcb vcbd vss vss nmos_lvt l=20n nfin=34
Rcb vcbd vcb {40k*rscale}
Ccb vcb vss {10p*cscale}
Nbypc vcbd byp vcb vss nmos_lvt l=20n nfin=64 $ bypass switch, with Nbypcp
Nbypcp vcbd bypb vcb vdd pmos_lvt l=20n nfin=64
Cvcbd vcbd vss {cwire}
Cxcb xcb vss {cwire}

* pass device
* The output capacitor sets the dominant pole, with no series resistor. The
* first unit keeps the name Npass, which the benches read.
Npass vring gp vdd vdd pmos_lvt l=40n nfin=1024 $ 0.71 to 1.05 mA, mirror of Nd4, 16 times; lvt for a low leakage in power-down, l = 40 nm keeps the gate's pole above the crossover at ff_cold
Npass2 vring gp vdd vdd pmos_lvt l=40n nfin=1024
Npass3 vring gp vdd vdd pmos_lvt l=40n nfin=1024
Npass4 vring gp vdd vdd pmos_lvt l=40n nfin=1024
Npass5 vring gp vdd vdd pmos_lvt l=40n nfin=1024
Npass6 vring gp vdd vdd pmos_lvt l=40n nfin=1024
Npass7 vring gp vdd vdd pmos_lvt l=40n nfin=1024
Npass8 vring gp vdd vdd pmos_lvt l=40n nfin=1024
Cout vring vss {192p*cscale}

* reference
* It runs from vring (through vsense, so that a break there opens every
* path back from vring), so supply ripple reaches it only through the
* regulator. The fixed current and the V-to-I current meet in Nd1 and are
* copied twice into a replica of a ring stage at half its size.
Nfixa na vbf vss vss nmos_lvt l=80n nfin=92 $ fixed share, 29 to 35 uA
Nfixb na vbf vss vss nmos_lvt l=80n nfin=92
Nfixc na vbf vss vss nmos_lvt l=80n nfin=92
Nfixd na vbf vss vss nmos_lvt l=80n nfin=92
Nvn na vctrl tn vss nmos_slvt l=40n nfin=5 $ tuning
Nvnen tn pdb vss vss nmos_lvt l=20n nfin=256 $ switch, under 2 mV across it, so the vdd on its gate barely moves the tuning current
Nvp na vctrl vsense vdd pmos_lvt l=40n nfin=2 $ flattens the tuning gain at the low end
Nd1a na na vsense vdd pmos_lvt l=40n nfin=100 $ diode, 0.04 to 0.16 uA a fin, weak inversion
Nd1b na na vsense vdd pmos_lvt l=40n nfin=100
Nd1c na na vsense vdd pmos_lvt l=40n nfin=100
Nd1d na na vsense vdd pmos_lvt l=40n nfin=100
Nd1e na na vsense vdd pmos_lvt l=40n nfin=100
Nd1f na na vsense vdd pmos_lvt l=40n nfin=100
Nd1g na na vsense vdd pmos_lvt l=40n nfin=100
Nd1h na na vsense vdd pmos_lvt l=40n nfin=100
Nmira vref na vsense vdd pmos_lvt l=40n nfin=200 $ mirror, gain 2, keeps 62 to 95 mV above vdsat
Nmirb vref na vsense vdd pmos_lvt l=40n nfin=200
Nmirc vref na vsense vdd pmos_lvt l=40n nfin=200
Nmird vref na vsense vdd pmos_lvt l=40n nfin=200
Nmire vref na vsense vdd pmos_lvt l=40n nfin=200
Nmirf vref na vsense vdd pmos_lvt l=40n nfin=200
Nmirg vref na vsense vdd pmos_lvt l=40n nfin=200
Nmirh vref na vsense vdd pmos_lvt l=40n nfin=200
Nrepna vref vref vss vss nmos_lvt l=80n nfin=24 $ replica pull-down at full drive
Nrepnb vref vref vss vss nmos_lvt l=80n nfin=24
Nrepnc vref vref vss vss nmos_lvt l=80n nfin=24
Nrepnd vref vref vss vss nmos_lvt l=80n nfin=24
Nreppa vss vss vref vdd pmos_lvt l=80n nfin=24 $ replica pull-up at full drive
Nreppb vss vss vref vdd pmos_lvt l=80n nfin=24
Nreppc vss vss vref vdd pmos_lvt l=80n nfin=24
Nreppd vss vss vref vdd pmos_lvt l=80n nfin=24
Cna na vss {cwire}
Ctn tn vss {cwire}
Cvref vref vss {cwire}

.ends
