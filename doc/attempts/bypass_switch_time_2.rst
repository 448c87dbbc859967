bypass_switch_time, attempt 2: first synchronizer stage on the rising edge
==========================================================================

The slow phase of attempt 1 comes from ``sel`` moving just after a bypass
falling edge, so that the first flip-flop waits a whole bypass period. This
attempt clocks the first flip-flop of the bypass synchronizer on the rising
edge, keeping the second on the falling edge, so the two stages take half a
period less at that phase.

Structure
---------

Two variants were run, each a change of ``blocks/outmux.sp`` alone in a copy
of the project.

* 2a: first bypass flip-flop on the rising edge, second on the falling edge,
  the ring side as in attempt 1.
* 2b: the same change on both sides, the first flip-flop of each synchronizer
  on its clock's rising edge.

Analysis
--------

Moving the first stage to the other edge only moves the slow phase from one
bypass edge to the other. ``sel`` is not related to the bypass clock, so one of
the two phases the bench drives still waits most of a bypass period before the
first stage takes it, and the second stage adds half a period more. The bypass
side still needs 1.5 to 2 bypass periods in the worst phase (9 to 12 ring
cycles) before the ring side may start, and the ring side's own synchronizer
adds 2.5 to 3.5 ring cycles. The best case improves, the worst case does not
reach 8.

Run
---

``python3 benches/mux.py --corner tt`` with the final testbench (schematic),
the worse of the two ``sel`` phases as the figure.

.. list-table::
   :header-rows: 1

   * - Variant
     - Bypass to ring (ring cycles)
     - switch_cycles
   * - 2a
     - 9 and 12
     - 12
   * - 2b
     - 9 and 12
     - 12

The shortest output pulse was 81.7 to 81.8 ps in every attempt.

Best figure of this attempt: 12 ring cycles at tt. It was not kept, because
it gives the same worst case as attempt 1 less one bypass half period and
still misses the row.
