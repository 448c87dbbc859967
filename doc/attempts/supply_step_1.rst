supply_step, attempt 1: the fourth regulator with plain bias mirrors
====================================================================

The row supply_step steps the vco block's supply by 35 mV down and back up
with a 1 ns edge, with the loop open and vctrl held at 0.2 V and at 0.45 V,
and compares the ring's frequency 200 ns after each edge with its frequency
over the 20 ns before it. The limit is 0.03 %. The ring runs from vring, so
the figure is set by how far vring moves when vdd moves, and 0.03 % of the
ring for a 35 mV step needs about 58 dB of line regulation.

Design
------

This attempt is the fourth regulator of doc/attempts/regulated_ring.rst as
it stood at commit 3c47e84. Its amplifier tails, bleeds and the reference's
fixed current were mirrored from the ib_vco diode to vdd without a cascode,
so a step of vdd reached the tails and the reference directly (design review
R-27).

Results
-------

Supply-step runs of the vco bench on the schematic at the three CI corners
(runs/bench/stepD_X, at a 5 ps time step, 3.5 ps at ff_cold where the
solver stopped at 5 ps; at tt the same run at 2.5 ps,
runs/bench/stepD_tt_2p5ps, gives 0.1324 %). The code of commit 6f392a8,
which loads ck with div4's input capacitance in place of div4 and the mux
inverters, gives the same figures at tt within 0.0002 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V, step down (%)
     - 0.2 V, step up (%)
     - 0.45 V, step down (%)
     - 0.45 V, step up (%)
     - supply_step (%)
   * - tt
     - -0.0728
     - +0.0045
     - -0.1320
     - +0.0899
     - 0.132
   * - ss_hot
     - -0.0446
     - -0.0144
     - -0.1473
     - +0.0851
     - 0.147
   * - ff_cold
     - -0.0796
     - +0.0228
     - -0.1104
     - +0.0808
     - 0.110

The line regulation at DC of the same regulator, from two operating points
at vdd +/- 17.5 mV, is:

.. list-table::
   :header-rows: 1

   * - Corner
     - At vctrl = 0.2 V (dB)
     - At vctrl = 0.45 V (dB)
   * - tt
     - 32.7
     - 34.3
   * - ss_hot
     - 25.2
     - 25.9
   * - ff_cold
     - 38.1
     - 40.2

The row is missed by a factor of 3.7 to 4.9, and the worst case at every
corner is the step down at vctrl = 0.45 V. The line regulation is 18 to 33 dB
short of the 58 dB needed, which matches the size of the errors. With the
mirrors' vdd path in the tails and in the fixed current, the regulator
follows the supply at DC, and the 400 kHz and 80 kHz filters on the bias add
a slow tail after the edge at vctrl = 0.2 V.
