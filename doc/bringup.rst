Loop bring-up
=============

The loop was first closed with every block as a behavioural stand-in at exactly the ports of the transistor block (``model/behavioural/``: XSPICE flip-flops for the PFD, controlled current sources for the pump, the same ideal R and C for the filter, a table oscillator, XSPICE dividers and mux). Then the blocks were swapped for their transistor netlists one at a time, and the loop had to lock after each swap. ``make swap`` repeats the sequence at tt, and ``benches/loop.py --behavioural LIST`` runs any mix.

Each step starts from the same conditions as the transistor loop bench: N = 24, the supply ramped from zero, pd held for 4 ns, the band and control voltage preset (band 3 and 0.325 V for the table oscillator, which is set to 6 GHz there), and the first reference edge 200 ps after the first feedback edge. The loop bench has since changed its start (doc/failures.rst, model error set by the start), and ``make swap`` now runs both step signs on the same partly behavioural loop; the steps below were run with the start described here. Each run is 250 ns long, and "locked" means exact edge counts on fb and clk_out, a phase error that stays within 5 ps and a control voltage that drifts by less than 2 mV over the last 16 reference cycles.

.. list-table:: ``make swap`` at tt (schematic for the swapped blocks, behavioural for the rest)
   :header-rows: 1

   * - Step
     - Transistor blocks
     - Locked
     - Static phase error (ps)
     - CPU (s)
   * - 1
     - none
     - yes
     - 1.88
     - 30
   * - 2
     - bias
     - yes
     - 2.01
     - 103
   * - 3
     - bias, lpf
     - yes
     - 1.47
     - 121
   * - 4
     - bias, pfd, lpf
     - yes
     - 0.11
     - 170
   * - 5
     - bias, pfd, cp, lpf
     - yes
     - 0.48
     - 550
   * - 6
     - bias, pfd, cp, lpf, outbuf
     - yes
     - 0.77
     - 526
   * - 7
     - bias, pfd, cp, lpf, outmux, outbuf
     - yes
     - 0.73
     - 852
   * - 8
     - bias, pfd, cp, lpf, div456, outmux, outbuf
     - yes
     - 0.60
     - 1385
   * - 9
     - bias, pfd, cp, lpf, div4, div456, outmux, outbuf
     - yes
     - 1.25
     - 1506
   * - 10
     - all (loop bench)
     - yes
     - 0.78
     - 1078

The last step is the loop bench itself (``build/venv/bin/python benches/loop.py --corner tt``), with every block as transistors. Steps 1 to 9 ran on the bias block as it stood before its mismatch rework (the commit before "Bias: repeated and degenerated core"), and step 10 on this release. The static phase error of the behavioural steps includes the XSPICE edge timing, so it is no measure of the transistor blocks.

The behavioural stand-ins are kept as the seed of the model. They are not fitted to the block benches yet, so no figure of the model is claimed here.
