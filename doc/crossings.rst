Crossings
=========

The CI corners do not reach every combination that the specification's ranges allow. Each block's bench was therefore run once by hand at four crossings, with ``make crossings`` (``build/venv/bin/python benches/NAME.py --corner X``, schematic). The loop bench was also run at ff_hot_low, where leakage on vctrl is worst.

==================  =======  ======  =====  ==============
Crossing            Process  Supply  Temp   Passives
==================  =======  ======  =====  ==============
ss_cold             ss       0.665   -40    +20 %
ff_hot_low          ff       0.665   125    -20 %
ss_hot_fastpass     ss       0.665   125    -20 %
ff_cold_slowpass    ff       0.735   -40    +20 %
==================  =======  ======  =====  ==============

Results
-------

The vco rows of the first table come from the ring of commit 85ee806. The
sections "Ring regulator" and "Oscillator on the regulated ring" below give
the vco and regulator benches on the block as it is now.

.. list-table:: By-hand bench runs at the crossings (schematic, ``make crossings`` on commit 85ee806 with the pump bench's cleared PFD)
   :header-rows: 1

   * - Figure
     - Bench
     - ss_cold
     - ff_hot_low
     - ss_hot_fastpass
     - ff_cold_slowpass
   * - band overlap (%)
     - vco
     - 15.4
     - 15.8
     - 16.6
     - 16.0
   * - band reach margin (%)
     - vco
     - 12.9
     - 11.5
     - 11.1
     - 13.7
   * - divider headroom (%)
     - div
     - 339
     - 496
     - 404
     - 404
   * - pump mismatch (%)
     - cp
     - 0.35
     - 1.53
     - 0.88
     - 0.13
   * - pump offset (ps)
     - cp
     - 0.70
     - 1.15
     - 1.33
     - 1.51
   * - reference spur (dBc)
     - cp
     - -94.5
     - -59.7
     - -59.8
     - -75.2
   * - pump timing mismatch (ps)
     - cp
     - 1.73
     - 2.45
     - 3.15
     - 3.02
   * - shortest pulse (ps)
     - mux
     - 81.8
     - 81.5
     - 82.0
     - 81.7
   * - switch cycles
     - mux
     - 15
     - 15
     - 15
     - 15
   * - filter settling (ns)
     - bias
     - 81.4
     - 29.7
     - 39.7
     - 50.2
   * - pump reference (uA)
     - bias
     - 6.19
     - 11.41
     - 11.36
     - 6.20
   * - bias start-up
     - bias
     - 1
     - 1
     - 1
     - 1
   * - CPU of the five benches (s)
     - all
     - 794
     - 703
     - 730
     - 747

Every row that the benches measure holds at every crossing except bypass_switch_time, which misses at every corner for the reason given in the attempts note "bypass_switch_time". The divider headroom is the div bench's own search, which climbs until N = 16 miscounts. The ring in these runs is the header ring of that commit, with div4 and the outmux on its output. The five benches took 2974 s of CPU over the four crossings.

The loop bench at ff_hot_low, where leakage on vctrl is worst, locked at 6 GHz in band 4 with a static phase error of 1.52 ps and a vctrl drift of 0.2 uV over its last cycles (``build/venv/bin/python benches/loop.py --corner ff_hot_low`` on the same commit, schematic, 1368 s of CPU), so leakage costs little. Its model agreement was 23.1 % against the 20 % row. The loop bench was run there again on commit c62e8d8, with the gated PFD, the detector gain in the model and the new start (``build/venv/bin/python benches/loop.py --corner ff_hot_low``, two-run form, 2,286 s of CPU by hand). It locked (10 fb edges and 240 ring edges in the ten-cycle run, with a correction of the right sign), the settling runs read a static phase error of 2.43 ps with fb leading and 2.46 ps with fb lagging, and the model agreed within 2.73 % (fb leading) and 3.60 % (fb lagging), so the row holds there. This fits the finding that the earlier error came mostly from how the bench started the step.

Pump bench at ss_cold
---------------------

The pump bench's offset run at ss_cold used to stop with "timestep too small" 0.63 ns into the run, before the first clock edge. ngspice named the bias block's pdb node, but that is only the first node of the matrix, and pd is tied low in this run. Moving the bias instance after the pump moved the blame to ib_vco.

The cause was the PFD. With both clocks low nothing sets its two flip-flops, and at ss_cold the operating point (reached by gmin stepping) left both keeper latches at their metastable midpoint, with ub and uq near 0.33 V. At tt the operating point lands in the cleared state. In the transient the latches regenerate within a few ps, far inside the 50 ps step that the bench allows between edges, so the trapezoidal steps swing with growing size until Newton fails. The offset and spur runs now start both flip-flops cleared with ``.ic v(xpfd.uq)=0 v(xpfd.dq)=0``, as the mismatch bench's pulse run already did. No block changed.

.. list-table:: cp bench after the mend, by hand on commit 85ee806 with the new initial state (schematic)
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot_low
     - ss_hot_fastpass
     - ff_cold_slowpass
     - tt
   * - pump mismatch (%)
     - 0.35
     - 1.53
     - 0.88
     - 0.13
     - 0.51
   * - pump offset (ps)
     - 0.70
     - 1.15
     - 1.33
     - 1.51
     - 0.89
   * - reference spur (dBc)
     - -94.5
     - -59.7
     - -59.8
     - -75.2
     - -87.9
   * - pump timing mismatch (ps)
     - 1.73
     - 2.45
     - 3.15
     - 3.02
     - 2.33
   * - CPU (s)
     - 299
     - 256
     - 265
     - 270
     - 264

Every pump row holds at every crossing with the mend.

Ring regulator
--------------

The ring's regulator (blocks/vco_regulator.sp, the fifth attempt with the
wide tuning switch, commit 4e52c94) was run at the four crossings with its own bench
(``build/venv/bin/python -m moorclock.crossings run regulator X
runs/crossings/regulator/X``, the rule of ``make crossings``, schematic, a
700 Ohm load for the ring, worst of vctrl = 0.2 and 0.45 V, 9 to 13 s of CPU
each):

==================  ==========  ==========  ==========  ============  ==========  ============  ==========
Crossing            Pass        Loop gain   Phase       Rejection at  Start-up    Least bias    Noise
                    margin      at 10 MHz   margin      10 MHz (dB)   (ns)        margin (mV)   (nV/rtHz)
                    (mV)        (dB)        (deg)
==================  ==========  ==========  ==========  ============  ==========  ============  ==========
ss_cold             97.3        27.4        56.4        57.0          35.3        -4.3 (Nc2)    5.89
ff_hot_low          97.6        23.0        63.7        47.8          26.9        52.7 (Nrtb)   7.72
ss_hot_fastpass     71.3        24.4        58.8        49.9          30.2        60.9 (Nmira)  8.86
ff_cold_slowpass    188.5       26.8        57.5        55.0          33.8        63.2 (Nrtb)   5.42
==================  ==========  ==========  ==========  ============  ==========  ============  ==========

Every regulator row holds at every crossing but one: at ss_cold and vctrl =
0.45 V the second stage's cascode Nc2 keeps -4.3 mV of vds above vdsat
against the 50 mV that regulator_bias_margin asks at the CI corners. The
start-up figure is the time until the ring, read from vring, stays within
0.1 % of its settled frequency. The miss is listed in signoff/pending
(crossing_bias_margin_ss_cold).

Oscillator on the regulated ring
--------------------------------

The vco bench was run at the four crossings on the vco block with the fifth
regulator and its wide tuning switch, ``build/venv/bin/python -m
moorclock.crossings run vco X runs/crossings/vco/X`` (the rule of ``make
crossings``), on commit 4e52c94, and at ff_hot_low on commit e58dee0, whose
drift windows hold 12 cycles (schematic, four control levels in the band
map, units merged):

==================  ========  ========  =========  ===============  ===============  ===========  ========  =======
Crossing            Overlap   Reach     Drift      Pushing, 0.2 V   Pushing, 0.45 V  Supply step  Headroom  CPU
                    (%)       (%)       (%)        (%)              (%)              (%)          (mV)      (s)
==================  ========  ========  =========  ===============  ===============  ===========  ========  =======
ss_cold             12.4      10.4      -4.44      0.0163           0.0120           0.0325       74.6      909
ff_hot_low          12.4      8.3       -2.25      0.0120           0.0109           not judged   86.9      984
ss_hot_fastpass     7.8       6.2       -6.34      0.0151           0.0088           0.0390       58.0      823
ff_cold_slowpass    20.4      16.4      -0.87      0.0161           0.0149           0.0500       98.9      936
==================  ========  ========  =========  ===============  ===============  ===========  ========  =======

Overlap, reach, pushing and headroom hold at every crossing. The headroom
run is at 0.665 V and 125 C at the crossing's process and passives, so
ss_cold reads as ss_hot. Pushing at ss_cold, 0.0789 % with the fourth
regulator, is now 0.0120 to 0.0163 %, so that miss is closed. band_drift
misses as it does at the CI corners (signoff/pending).

The supply step, met at the three CI corners, misses at three crossings
(0.0325 to 0.0500 % against 0.03 %), most at ff_cold_slowpass, whose
passives are 20 % larger. At ff_hot_low it was not judged: the ring moved
by 0.0077 and then 0.0094 % in the 20 ns before the step down at vctrl =
0.2 V, against the bench's 0.003 %, so the bench left the figure out. These
are listed in signoff/pending (crossing_supply_step).

At ff_hot_low the first run, with drift windows of 4.5 cycles, stopped in
its drift check on band 6 at vctrl = 0.325 V (0.11 % of drift across its
window at 0.735 V and -40 C). The ring was steady there. vring held within
3.5 nV rms, and the reading was the beat of the 2.36 ps time step with
ck's 5 ps edges, which two-cycle spans read as drift (doc/failures.rst).
With 12 cycles a window the check settles at every extreme.

Band drift over supply and temperature
--------------------------------------

The ring's current comes from vdd through its header, so its frequency follows supply and temperature, and a band chosen by the calibration at one extreme may not hold the target at the other. We ran the vco bench at two more crossings at the tt process with nominal passives: tt_hot_low (0.665 V, 125 C) and tt_cold_high (0.735 V, -40 C), each with ``build/venv/bin/python benches/vco.py --corner X --dir runs/benches/vco_X`` (schematic, ring loaded by div4 and the outmux). For each N the calibrated band is the one whose frequency at vctrl = 0.325 V is nearest the target at one crossing. The shortfall is how far the target lies outside that band's 0.2 to 0.45 V range at the other crossing, in % of the target. A negative figure would be margin left inside the band. ``build/venv/bin/python benches/vco.py --drift HOT/tuning.csv COLD/tuning.csv`` prints these figures from the two tuning tables.

.. list-table:: Band calibrated at one crossing and held at the other (vco bench, schematic)
   :header-rows: 1

   * - N
     - Target (GHz)
     - Calibrated at tt_hot_low
     - Range at tt_cold_high (GHz)
     - Shortfall (%)
     - Calibrated at tt_cold_high
     - Range at tt_hot_low (GHz)
     - Shortfall (%)
   * - 16
     - 4.0
     - band 6
     - 4.38 to 6.26
     - 9.4
     - band 10
     - 2.50 to 3.48
     - 13.1
   * - 20
     - 5.0
     - band 4
     - 5.29 to 7.48
     - 5.8
     - band 7
     - 3.10 to 4.27
     - 14.6
   * - 24
     - 6.0
     - band 2
     - 6.65 to 9.22
     - 10.8
     - band 5
     - 3.67 to 5.02
     - 16.4

No band holds its target across the two crossings in either direction. Calibrated cold at the high supply, the ring is 13 to 16 % too slow once it is hot at the low supply, and the loop rails vctrl at 0.45 V. The other way it is 6 to 11 % too fast. To hold lock, the fine range would have to reach 16 % past the band's own span. The vco bench now makes this check itself at every CI corner, calibrating at each of the four supply and temperature extremes of its process and holding the band at the other three (row band_drift). At tt it gives -16.4 % on the header ring, and the row stays listed in signoff/pending until the ring has its regulated supply.

The bench's other figures at the two crossings, from the same runs:

.. list-table:: vco bench at the band-drift crossings (schematic)
   :header-rows: 1

   * - Figure
     - tt_hot_low
     - tt_cold_high
   * - band overlap (%)
     - 14.3
     - 17.5
   * - band reach margin (%)
     - 10.1
     - 13.8
   * - fmin to fmax (GHz)
     - 1.90 to 8.45
     - 2.44 to 11.59
   * - power at 6 GHz (mW)
     - 0.49
     - 0.79
   * - CPU (s)
     - 376
     - 473
