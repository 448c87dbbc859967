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

Every row that the benches measure holds at every crossing except bypass_switch_time, which misses at every corner for the reason given in doc/attempts/bypass_switch_time.rst. The pump bench's offset run at ss_cold stops with "timestep too small" at the bias block's power-down node 0.63 ns into the run, after the mismatch and timing runs had passed (mismatch 0.35 %, timing mismatch 1.72 ps). It is not mended yet and is listed in signoff/pending. The bias block itself starts at ss_cold in the bias bench. The vco, div and mux runs were made before the bias block's last rework, and the cp and bias runs after it. The loop bench at ff_hot_low (before the bias rework) locked with a static phase error of 1.06 ps in 1114 s of CPU, so leakage on vctrl at ff and 125 C costs little.
