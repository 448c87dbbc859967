bypass_switch_time
==================

The row asks for at most 8 cycles of the new clock from a change of ``sel`` to
the first full pulse on ``clk_out``, in both directions and after a stopped
bypass clock. Every case is met except bypass to ring, where the new clock is
the 6 GHz ring and the wait is set by the 1 GHz bypass clock.

Why it is out of reach
----------------------

A glitch-free mux must stop the old clock while that clock is low, so the
bypass side has to see ``sel`` in its own domain first. With two flip-flops on
the bypass falling edge, its enable falls at the second bypass falling edge
after ``sel`` moves, which is 1 to 2 bypass periods later (6 to 12 ring
cycles). Only then can the ring side see the bypass enable low. It needs its own
two falling edges and the next rising edge, another 2.5 to 3.5 ring cycles. The
total is 8.5 to 15.5 ring cycles, so even the luckiest phase misses 8. A bypass
clock slower than 1 GHz only makes it longer.

Attempts
--------

Each attempt changed only ``blocks/outmux.sp`` in a copy of the project and ran
``python3 benches/mux.py --corner tt`` with the final testbench (schematic). The
testbench moves ``sel`` once just after a bypass falling edge and once just
after a bypass rising edge, and the figure is the worse of the two.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Bypass to ring (ring cycles)
     - switch_cycles
   * - 1
     - design as built, two flip-flops on the falling edge on each side
     - 15 and 12
     - 15
   * - 2
     - first bypass flip-flop on the rising edge, second on the falling edge
     - 9 and 12
     - 12
   * - 3
     - two flip-flops on each side, the first on the rising edge
     - 9 and 12
     - 12
   * - 4
     - a single bypass flip-flop on the falling edge (no synchronizer)
     - 9 and 6
     - 9
   * - 5
     - attempt 4 with the first ring flip-flop on the rising edge
     - 9 and 6
     - 9

Attempts 2 and 3 only move the slow phase from one bypass edge to the other.
Attempts 4 and 5 drop the bypass synchronizer, so ``sel``, which is not related
to the bypass clock, can leave the bypass enable metastable and cut a pulse,
and they still miss the row. The design keeps attempt 1, which follows the
architecture. ``min_pulse_ps`` was 81.7 to 81.8 ps in every attempt.

Best figure: 15 ring cycles (attempt 1 at tt, the same at ss_hot, ff_cold and
the four crossings). With the same synchronizers the row would need a bypass
clock of at least about 2.7 GHz (two bypass periods plus 3.5 ring cycles within
8 ring cycles). Counted in bypass cycles, the same switch takes 2.5.
