moorclock datasheet
===================

moorclock multiplies a 250 MHz reference by 16, 20 or 24 to give a 4.0, 5.0 or 6.0 GHz core clock. It is a type-II charge-pump PLL on the ASAP7 FinFET PDK at 0.7 V (+-5 %), -40 to 125 C. This release is a pre-layout design: every analog block is a transistor schematic, resistors and capacitors are ideal and spread by +-20 % over corners, and every local net carries an estimated wire load of 0.15 fF. The control logic and the behavioural model are not built yet, so the control pins are driven directly in the figures below.

Every figure names the run that made it. "Schematic" means the transistor netlists in ``blocks/`` simulated in ngspice 45 with the PDK's BSIM-CMG models. No figure here comes from the model or from an extracted layout.

Pins
----

==========================  =========  ===============================================================
Pin                         Direction  Function
==========================  =========  ===============================================================
ref                         in         250 MHz reference
byp                         in         bypass clock, up to 1 GHz
pd                          in         power-down, high stops the bias and the ring
band3..band0                in         band code of the ring, 0 is the fastest band
nsel1, nsel0                in         00, 01, 10 for N = 16, 20, 24
hold                        in         high steers both pump currents away from the filter
preset                      in         high ties the control voltage to vmid
sel                         in         0 selects the ring, 1 the bypass clock
rstb                        in         low clears both sides of the output mux
clk_out                     out        core clock into a 50 fF clock-tree load
fb                          out        feedback clock to the logic, 250 MHz at lock
on_byp                      out        high while the bypass side drives clk_out
vdd, vss                               0.7 V supply
==========================  =========  ===============================================================

Operation
---------

After power-up the logic holds pd until the bias has settled, presets the filter to vmid, picks a band and the ratio, and releases preset and hold. The loop then pulls the ring onto N times the reference. A loop started from the preset band and control voltage with a 200 ps phase error settles in about 200 ns (figure below). The output mux moves between the ring and the bypass clock without a short pulse, and rstb clears both of its sides, so a stopped clock can never hold it.

.. image:: plots/lock_tt.png

The ring covers 2.1 to 9.8 GHz at tt in 16 bands, each tuning about +-14 % over a control range of 0.2 to 0.45 V.

.. image:: plots/tuning_tt.png

Performance
-----------

.. list-table:: Schematic, by-hand bench runs (``python3 benches/NAME.py --corner X``)
   :header-rows: 1

   * - Quantity
     - Specification
     - tt
     - ss_hot
     - ff_cold
     - Bench
   * - Output frequencies
     - 4.0, 5.0, 6.0 GHz
     - reached
     - reached
     - reached
     - vco
   * - Least margin of a target inside its band
     - at least 0 %
     - 14.0 %
     - 8.9 %
     - 10.8 %
     - vco
   * - Least overlap of adjacent bands
     - at least 5 %
     - 16.9 %
     - 12.1 %
     - 19.2 %
     - vco
   * - Ring range, all bands
     - 2.9 to 8.3 GHz at tt
     - 2.10 to 9.85 GHz
     - 1.30 to 7.64 GHz
     - 3.57 to 12.47 GHz
     - vco
   * - Divider headroom above the ring's highest frequency
     - at least 10 %
     - 394 %
     - 394 %
     - 394 %
     - div
   * - UP/DOWN mismatch, vctrl 0.2 to 0.45 V, untrimmed
     - at most 2 %
     - 0.51 %
     - 1.23 %
     - 0.16 %
     - cp
   * - Pump zero-charge offset, worst over vctrl
     - at most 8 ps
     - 0.89 ps
     - 3.47 ps
     - 0.93 ps
     - cp
   * - Pump timing mismatch (stretch)
     - at most 5 ps
     - 2.33 ps
     - 1.96 ps
     - 3.18 ps
     - cp
   * - Reference spur at 6 GHz, measured Kvco
     - at most -32 dBc
     - -82.0 dBc
     - -57.7 dBc
     - -74.6 dBc
     - cp
   * - Random pump mismatch, mean plus 3 sigma, 20 seeds (stretch)
     - at most 2 %
     - 103 %
     -
     -
     - cp_mc
   * - Shortest clk_out pulse through bypass switches
     - at least 70 ps
     - 81.8 ps
     - 82.0 ps
     - 81.7 ps
     - mux
   * - Bypass switch time, worst direction
     - at most 8 cycles
     - 15 (unmet)
     - 15 (unmet)
     - 15 (unmet)
     - mux
   * - Lock at N = 24 on transistors
     - locks
     - locked
     - locked
     - locked
     - loop
   * - Static phase error, untrimmed
     - at most 8 ps
     - 0.78 ps
     - 5.07 ps
     - 0.15 ps
     - loop
   * - Supply power at 6 GHz
     - at most 20 mW at tt
     - 0.98 mW
     - 0.74 mW
     - 1.43 mW
     - loop

The cp, cp_mc and loop figures come from runs of this release. The vco, div and mux figures come from runs made before the bias block's last rework, which changed no device in those blocks. Cold start, jitter, loop bandwidth, phase margin and model agreement need the model, which is not built, so no figure is given for them.

Open items
----------

The rows that are not met and the parts that are not built are listed in ``signoff/pending`` with their reasons and best figures. In short: the bypass switch takes up to 15 ring cycles against 8 (doc/attempts/bypass_switch_time.rst), the random-mismatch stretch rows of the pump are far from their goals, and cold start, jitter, bandwidth, phase margin, model agreement and the logic rows wait for the model and the logic.
