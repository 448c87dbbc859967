bypass_switch_time, attempt 1: two falling-edge synchronizers
==============================================================

This is the design as built. The row asks for at most 8 cycles of the new
clock from a change of ``sel`` to the first full pulse on ``clk_out``, in both
directions and after a stopped bypass clock. Every case is met except bypass
to ring, where the new clock is the 6 GHz ring and the wait is set by the
1 GHz bypass clock.

Structure
---------

``sel`` is taken into each clock's domain by two flip-flops on that clock's
falling edge, and each side enables only after the other side's enable has
fallen, also through two falling-edge flip-flops.

Analysis
--------

A glitch-free mux must stop the old clock while that clock is low, so the
bypass side has to see ``sel`` in its own domain first. With two flip-flops on
the bypass falling edge, its enable falls at the second bypass falling edge
after ``sel`` moves, which is 1 to 2 bypass periods later (6 to 12 ring
cycles). Only then can the ring side see the bypass enable low. It needs its
own two falling edges and the next rising edge, another 2.5 to 3.5 ring
cycles. The total is 8.5 to 15.5 ring cycles, so even the luckiest phase
misses 8. A bypass clock slower than 1 GHz only makes it longer. With these
synchronizers the row would need a bypass clock of at least about 2.7 GHz (two
bypass periods plus 3.5 ring cycles within 8 ring cycles). Counted in bypass
cycles, the same switch takes 2.5.

Run
---

``python3 benches/mux.py --corner tt`` on ``blocks/outmux.sp`` as built
(schematic). The testbench moves ``sel`` once just after a bypass falling edge
and once just after a bypass rising edge, and the figure is the worse of the
two.

.. list-table::
   :header-rows: 1

   * - Bypass to ring (ring cycles)
     - switch_cycles
   * - 15 and 12
     - 15

The shortest output pulse was 81.7 to 81.8 ps in every attempt.
The same 15 ring cycles were read at ss_hot, ff_cold and the four crossings.
This is the best figure of the three attempts that keep a synchronizer, and
the design keeps it.
