Output mux and buffer
=====================

Design
------

The output mux (``outmux``) picks the ring clock ``ck`` or the bypass clock
``byp`` without ever putting a short pulse on ``ckm``. Each clock gets its own
side, built the same way: two inverters give the local clock phases, a NOR gate
forms the request, two static master-slave flip-flops on the falling edge take
the request into that clock's domain, and a NAND gate lets the clock through
while the second flip-flop's output (the enable) is high. A final NAND merges
the two gated clocks into ``ckm``.

The ring side asks to start when ``sel`` is low and the bypass enable is low.
The bypass side asks when ``sel`` is high and the ring enable is low. Because
each enable moves just after a falling edge of its own clock, a gate opens or
closes only while its clock is low, and a side can only start after the other
one has stopped. The enable has to settle within the low half period, which is
83 ps at 6 GHz. The flip-flops run at 9 GHz at ss_hot in a trial with the
testbench's ring clock raised, so the margin is about 50 %.

All four flip-flops are cleared at once by ``rstb`` (low), through a NAND in
each master and a NOR in each slave. This is what gets the mux out of a stopped
clock. If the bypass clock stops while it is selected, its enable stays high,
and the ring side waits for it forever. A short ``rstb`` pulse clears the
bypass enable without any bypass edge, and the side that ``sel`` names then
starts on its own clock.

``on_byp`` is the bypass enable through two inverters. It goes high at the
falling edge where the bypass side takes over and low where it stops, or at
once on ``rstb``.

The output buffer (``outbuf``) is four inverters of 2, 6, 16 and 40 fins (n and
p equal) into the 50 fF clock tree. Equal fins keep rise and fall close at
every corner, so the duty cycle at ``clk_out`` stays near 51 %.

.. list-table:: Ports
   :header-rows: 1

   * - Block
     - Port
     - Meaning
   * - outmux
     - ``ck``
     - ring clock, selected when ``sel`` = 0
   * - outmux
     - ``byp``
     - bypass clock, about 40 MHz to 1 GHz, selected when ``sel`` = 1. A
       slower clock may miss the controller's 16-cycle wait for ``on_byp``
       and is then treated as stopped, with ``clk_out`` parked low (control
       logic note, Start-up sequence)
   * - outmux
     - ``sel``
     - clock select from the logic
   * - outmux
     - ``rstb``
     - asynchronous clear of both sides, active low
   * - outmux
     - ``ckm``
     - gated clock to the buffer
   * - outmux
     - ``on_byp``
     - high while the bypass side drives ``ckm``
   * - outbuf
     - ``ckm``, ``clk_out``
     - buffer input and output, 50 fF load

Testbench
---------

``benches/mux.py`` runs one transient of 35.5 ns with the ring at 6 GHz and the
bypass clock at 1 GHz, each from a pulse source through 1 kOhm and two
inverters. ``sel`` and ``rstb`` come through an inverter each, ``on_byp`` drives
an inverter as the logic's input, and every net between the blocks carries
``cwire``. The bypass edges sit inside the ring's low half. With the edges of
the two clocks lined up, a mux that lets both through at once merges their
pulses and shows no runt.

The transient steps 2 ps at most, 83 steps a cycle of the ring clock. With
the earlier fixed 1 ps step the testbench took 58 s of CPU at tt
(``runs/cpu2_helper/mux_tt_before``, commit 970e1cb), and with 2 ps it took
35 s (``runs/cpu2_helper/mux_tt_after``). min_pulse_ps moved from 81.80 to
81.85, duty_pct from 50.92 to 50.88 and power_uw from 190.95 to 191.21, and
every cycle count, held_edges and on_byp_errors stayed the same. The planted
fault below still gave 38.3 ps at tt with the 2 ps step. At commit 1905b9b
ss_hot gave min_pulse_ps 82.0 and switch_cycles 15 in 34 s of CPU, and
ff_cold 81.7 and 15 in 33 s (``runs/cpu2_helper/mux_X``).

.. list-table:: Sequence (times at the sources)
   :header-rows: 1

   * - Time (ns)
     - Event
     - Counted in
   * - 0 to 0.6
     - supplies ramp, ``rstb`` low, ``sel`` = 0
     - ring cycles after ``rstb`` rises
   * - 2 to 5
     - ring only, duty cycle and power
     -
   * - 5.3
     - ``sel`` rises, ring to bypass
     - bypass cycles
   * - 10.69
     - ``sel`` falls 45 ps after a bypass fall (slowest phase)
     - ring cycles
   * - 14.3
     - ``sel`` rises
     - bypass cycles
   * - 19.645
     - bypass clock stops low
     -
   * - 20.5
     - ``sel`` falls, mux must hold (no edge on ``clk_out``)
     -
   * - 23.5 to 23.8
     - ``rstb`` pulse
     - ring cycles after ``rstb`` rises
   * - 26.0
     - ``sel`` rises with the bypass clock stopped
     -
   * - 28.145
     - bypass clock restarts
     - bypass cycles from the restart
   * - 32.18
     - ``sel`` falls 35 ps after a bypass rise
     - ring cycles

A switch is counted as the number of rising edges of the new clock from the
event to the one that launches the first full pulse on ``clk_out`` (a high
pulse within 20 % of that clock's half period). ``switch_cycles`` is the worst
of all seven. ``on_byp`` is checked at nine points against the side that drives
``ckm``, and the edges of ``clk_out`` go to ``clk_out_edges.csv`` in the run
folder.

Results
-------

All figures are from the schematic (cwire on every net, no layout). The tt row
is from a rerun of ``build/venv/bin/python benches/mux.py --corner tt`` with the current
netlist, which gave the same figures as the first tt run. The other rows are
from the first by-hand runs of the same mux netlist and bench, and have not
been repeated.

.. list-table::
   :header-rows: 1

   * - Corner
     - min_pulse_ps
     - switch_cycles
     - duty_pct
     - power_uw
     - CPU (s)
   * - tt
     - 81.8
     - 15
     - 50.9
     - 191
     - 77
   * - ss_hot
     - 82.0
     - 15
     - 50.8
     - 168
     - 71
   * - ff_cold
     - 81.7
     - 15
     - 50.9
     - 217
     - 87
   * - ss_cold
     - 81.8
     - 15
     - 50.9
     - 167
     - 83
   * - ff_hot_low
     - 81.5
     - 15
     - 51.1
     - 179
     - 96
   * - ss_hot_fastpass
     - 82.0
     - 15
     - 50.8
     - 168
     - 86
   * - ff_cold_slowpass
     - 81.7
     - 15
     - 50.9
     - 217
     - 70

Every run holds ``clk_out`` still while the bypass clock is stopped and
``on_byp`` matches at all nine points. Ring to bypass takes 2 to 3 bypass
cycles, the recovery after ``rstb`` 3 ring cycles and the restart 3 bypass
cycles. Bypass to ring takes 15 ring cycles at the slowest phase and 12 at the
other one, which misses the specification's 8 cycles. The bypass side can only
stop at its second falling edge after ``sel`` moves, which is 6 to 12 ring
cycles at 1 GHz before the ring side has even started to count. The attempts
are recorded in the attempts note "bypass_switch_time".

Planted fault
-------------

``tests/faults/mux_ring_enable_no_wait.patch`` takes the ring request from
``sel`` alone, so the ring starts without waiting for the bypass enable to fall.
In its first run at tt, not repeated since, ``min_pulse_ps`` dropped from 81.8
to 38.3 ps (row bypass_runt fails), and the mux no longer held while the bypass
clock was stopped (31 edges instead of none).

Problems met
------------

Operating point at ff
  Symptom: at ff_cold the transient's operating point failed with NaN on
  every node, after gmin and source stepping. Cause: the DC problem of the
  keepers and latches at the fast corner; small changes such as an unloaded
  source or a wire capacitor decided whether it converged. Fix: the testbench
  ramps both supplies from zero over 100 ps, a power-up that settles at once.
  A deck that contains the mux and starts from a DC operating point at ff can
  meet the same failure.

Bypass edges aligned with ring edges
  Symptom: a mux with the ring request not waiting for the bypass enable still
  gave 81 ps as its shortest pulse. Cause: 1 GHz is exactly a sixth of 6 GHz,
  and the bypass edges came within a few ps of ring falling edges, so the two
  clocks merged into longer pulses instead of runts. Fix: the bypass edges were
  moved into the ring's low half, and the same slip now gives 38 ps.
