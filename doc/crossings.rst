Crossings
=========

The CI corners do not reach every combination that the specification's ranges allow. Each block's bench was therefore run once by hand at four crossings, with ``make crossings`` (``python3 benches/NAME.py --corner X``, schematic). The loop bench was also run at ff_hot_low, where leakage on vctrl is worst.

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

.. list-table:: By-hand bench runs at the crossings (schematic)
   :header-rows: 1

   * - Figure
     - Bench
     - ss_cold
     - ff_hot_low
     - ss_hot_fastpass
     - ff_cold_slowpass
   * - band overlap (%)
     - vco
     - 15.3
     - 15.7
     - 16.6
     - 15.9
   * - band reach margin (%)
     - vco
     - 12.8
     - 11.4
     - 11.1
     - 13.7
   * - divider headroom (%)
     - div
     - 340
     - 477
     - 394
     - 394
   * - pump mismatch (%)
     - cp
     - run stopped
     - 1.71
     - 1.47
     - 0.18
   * - pump offset (ps)
     - cp
     - run stopped
     - 0.65
     - 0.92
     - 1.48
   * - reference spur (dBc)
     - cp
     - run stopped
     - -54.0
     - -54.1
     - -76.1
   * - pump timing mismatch (ps)
     - cp
     - run stopped
     - 2.90
     - 3.54
     - 2.80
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

Every row that the benches measure holds at every crossing except bypass_switch_time, which misses at every corner for the reason given in the attempts note "bypass_switch_time". The pump bench's offset run at ss_cold stops with "timestep too small" at the bias block's power-down node 0.63 ns into the run, after the mismatch and timing runs had passed (mismatch 0.35 %, timing mismatch 1.72 ps). It is not mended yet and is listed in signoff/pending. The bias block itself starts at ss_cold in the bias bench. The vco, div and mux runs were made before the bias block's last rework, and the cp and bias runs after it. The divider headroom row comes from the div bench's earlier search, which bisected a fixed range, so its 477 % at ff_hot_low is the top of that range and not a measurement. The vco and cp rows were made with a 2 fF load on the ring's output and one NMOS gate on vctrl in the spur run, before both benches took their real next stages. None of these crossings has been rerun since. The loop bench at ff_hot_low (before the bias rework) locked with a static phase error of 1.06 ps in 1114 s of CPU, so leakage on vctrl at ff and 125 C costs little.

Band drift over supply and temperature
--------------------------------------

The ring's current comes from vdd through its header, so its frequency follows supply and temperature, and a band chosen by the calibration at one extreme may not hold the target at the other. We ran the vco bench at two more crossings at the tt process with nominal passives: tt_hot_low (0.665 V, 125 C) and tt_cold_high (0.735 V, -40 C), each with ``python3 benches/vco.py --corner X --dir runs/benches/vco_X`` (schematic, ring loaded by div4 and the outmux). For each N the calibrated band is the one whose frequency at vctrl = 0.325 V is nearest the target at one crossing. The shortfall is how far the target lies outside that band's 0.2 to 0.45 V range at the other crossing, in % of the target. A negative figure would be margin left inside the band. ``python3 benches/vco.py --drift HOT/tuning.csv COLD/tuning.csv`` prints these figures from the two tuning tables.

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

No band holds its target across the two crossings in either direction. Calibrated cold at the high supply, the ring is 13 to 16 % too slow once it is hot at the low supply, and the loop rails vctrl at 0.45 V. The other way it is 6 to 11 % too fast. To hold lock, the fine range would have to reach 16 % past the band's own span. This case stays listed with these shortfalls.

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
