bypass_switch_time, attempt 3: a single bypass flip-flop
========================================================

Attempts 1 and 2 spend most of the switch in the bypass synchronizer. This
attempt drops it and keeps a single flip-flop on the bypass falling edge
between ``sel`` and the bypass enable, to see how close the row can come at
all.

Structure
---------

Two variants were run, each a change of ``blocks/outmux.sp`` alone in a copy
of the project.

* 3a: one flip-flop on the bypass falling edge, no synchronizer, the ring side
  as in attempt 1.
* 3b: 3a with the first ring flip-flop on the rising edge.

Analysis
--------

One bypass flip-flop still waits up to a full bypass period (6 ring cycles)
for its falling edge, and the ring side needs its own 2.5 to 3.5 ring cycles,
so the worst case is about 9 ring cycles. It still misses 8, and it leaves the
bypass enable open to metastability, because ``sel`` is not related to the
bypass clock and a flip-flop that resolves late can cut an output pulse. No
mux structure that stops the bypass clock on its own low phase can switch in
fewer than about 8.5 ring cycles at every phase with a 1 GHz bypass clock.

Run
---

``python3 benches/mux.py --corner tt`` with the final testbench (schematic),
the worse of the two ``sel`` phases as the figure.

.. list-table::
   :header-rows: 1

   * - Variant
     - Bypass to ring (ring cycles)
     - switch_cycles
   * - 3a
     - 9 and 6
     - 9
   * - 3b
     - 9 and 6
     - 9

The shortest output pulse was 81.7 to 81.8 ps in every attempt.

Best figure of this attempt: 9 ring cycles at tt, with a synchronizer
removed. It was not kept, since it trades a metastability hazard on the
output clock for a row it still misses.
