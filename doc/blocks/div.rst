Feedback dividers
=================

The feedback path divides the ring clock by N = 16, 20 or 24 in two blocks.
div4 takes the ring output ``ck`` at up to 14 GHz and divides it by four in
two TSPC toggle stages. div456 counts the result (``ck4``, 1.0 to 1.5 GHz at
lock) by 4, 5 or 6 with three static flip-flops and gives the feedback clock
``fb`` at 250 MHz. Neither block has a reset, so both must start counting
from whatever state they power up in.

Ports
-----

======  ==========================  =============================================
Block   Port                        Meaning
======  ==========================  =============================================
div4    ``ck``                      ring output, full swing
div4    ``ck4``                     ``ck`` / 4, static inverter output
div456  ``ck4``                     clock, one inverter load
div456  ``nsel1 nsel0``             00, 01, 10 for divide by 4, 5, 6 (N = 16, 20, 24)
div456  ``fb``                      feedback clock, one rising edge per cycle
======  ==========================  =============================================

div4
----

Each stage is the usual nine-transistor TSPC flip-flop with its output fed
back to its input. The first stage is clocked by ``ck``. Its output ``q1``
floats while ``ck`` is low, so we do not clock the second stage from it
directly. A static inverter makes ``q1b`` from it, and the second stage
toggles on the falling edge of ``q1``. In both stages the clocked NMOS of the
output stack sits next to the output, so the floating output shares no
charge with the stack node when the precharge turns the lower device on.
The second stage output goes through one more inverter to ``ck4``, so ``ck4``
is always driven. A TSPC toggle stage has no state outside its cycle and
starts within a couple of input cycles.

div456
------

The three flip-flops (``q2 q1 q0``) form a shift register,
``q1 <= q0`` and ``q2 <= q1``, and one AOI22 gate computes the next ``q0``:

* divide by 4: ``q0 <= not q1`` (two-bit Johnson counter, 00 01 11 10)
* divide by 5: ``q0 <= not (q1 or q2)``
* divide by 6: ``q0 <= not (q2 or (q1 and not q0))``

The divide-by-6 term ``q1 and not q0`` is what a plain three-bit Johnson
counter lacks. Without it, states 010 and 101 form a second cycle of two
states, and a divider powering up in either one would divide ck4 by 2. The
sequences, with ``fb`` taken from ``q1``:

======  ===========================================  ===================  =========
N       Cycle (q2 q1 q0)                             Unused states        fb high
======  ===========================================  ===================  =========
16      00 01 11 10 in q1 q0, q2 follows q1          none                 2 of 4
20      000 001 011 110 100                          010, 101, 111        2 of 5
24      000 001 011 111 110 100                      010, 101             3 of 6
======  ===========================================  ===================  =========

Every unused state reaches the cycle within two ``ck4`` cycles. For N = 20,
010 goes to 100, 101 to 010 and 111 to 110. For N = 24, 101 goes to 010 and
010 to 100. nsel = 11 is not used and behaves as N = 24. ``q1`` rises once per
cycle at every N, so ``fb`` is a buffered copy of it. The PFD uses its rising
edge only, and the duty cycle of 40 to 50 % does not matter.

The flip-flops are transmission-gate master-slave latches with clocked
inverter keepers, so the state holds at any clock rate and with the ring
stopped. Both clock phases come from two inverters (``ckb``, ``ckd``) that
every flip-flop shares. Note that this leaves little hold margin. At the
rising edge of ``ck4`` the next master stays partly open through its PMOS
until ``ckd`` rises, one inverter delay after ``ckb`` falls, while ``q0``
takes a transmission gate and an inverter to change. The margin is about
one gate delay, and it held at every corner that was run.

Power is tiny. At 6 GHz and N = 24 both blocks together draw 7.3 uW at tt
against a budget of 1.3 mW.

Testbench
---------

``benches/div.py`` measures the ring's highest frequency and then searches
for the highest input frequency that the chain still counts exactly.

1. The real vco and bias run with band code 0000 and ``vctrl`` tied to the
   supply, with the chain (N = 24) and a mux-input inverter on ``ck``. The
   frequency over the last 24 cycles of an 8 GHz ring must agree with its
   first half within 1 %, and ``ck4`` must count exactly a quarter of the
   ring's cycles.
2. For the search, a sine from its minimum drives two 4-fin inverters, the
   size of the ring's output buffer, into ``ck``. After 16 start-up cycles,
   ``fb`` must show exactly three clean rising edges in 3N input cycles, N
   cycles apart. An edge is clean when it comes from below 20 % and reaches
   80 % of the supply with one crossing of the midpoint in between, so a
   runt fails the count. Loads are 1 fF and an inverter on ``fb`` (the PFD
   input) and the wire load on ``ck``, ``ck4``, ``fb`` and the selects.
3. N = 16 climbs from the ring's frequency in steps of 1.25 until it
   miscounts, and the last step is then bisected three times in log
   frequency. N = 20 and 24 are checked at the result, and should one of them
   fail there, all three bisect again below it. fmax is the highest
   frequency that passed at every N, and the lowest failure above it is at
   most 2.8 % higher. The climb stops at 35.5 times the ring, and if the
   chain still counts there the bench fails, because the limit was not
   found. A miscount is only taken as the chain's when the driver gave every
   edge of the window at full swing, and otherwise the bench fails.
4. The power run starts div456 in state 101 from a steady supply and runs at
   6 GHz and N = 24. The supply current of both blocks is averaged over one
   output cycle, and the count must hold there too.
5. ``ck4`` must count exactly at 1 GHz, below the slowest band at every
   corner (1.3 GHz at ss_hot), where the TSPC nodes float longest.

The bench prints ``fmax_margin_pct`` = 100 (fmax / ring fmax - 1), together
with ``fmax_ghz``, ``fail_ghz`` (the lowest failure above fmax),
``ring_fmax_ghz`` and ``div_power_uw``, and writes every tested point to
``counts.csv``.

Results
-------

Schematic, from ``build/venv/bin/python benches/div.py --corner tt`` with the search
above. The CPU time is that of ngspice for the whole bench, on one thread.

==========  ============  ===========  ===========  =============  ============  ========
Corner      Margin (%)    fmax (GHz)   Fail (GHz)   Ring (GHz)     Power (uW)    CPU (s)
==========  ============  ===========  ===========  =============  ============  ========
tt          404           56.0         57.6         11.11          7.3           119
==========  ============  ===========  ===========  =============  ============  ========

The specification's limit on the margin is 10 %. The other corners have not
been run with this search yet. The earlier search, in runs made before the
bias block's last rework, bisected over 0.5 to 6 times the ring and gave
394 % at ss_hot and ff_cold and 340 % at ss_cold. At ff_hot_low every point
of it passed, so its 477 % was the top of the search and not a measurement.

Just above fmax the first TSPC stage fails. In a run at tt and 57.1 GHz,
``ck`` still swings fully, but ``q1`` swings only from 0.05 to 0.48 V and
the stages miscount. The margin is large because a TSPC stage is about
four times as fast as a three-stage ring loaded by its band bank.

Design failures met on the way
------------------------------

Operating point of the chain
   Symptom: the first chain deck stopped with "Transient op failed". Cause:
   the TSPC outputs float while their clock is low and the static latches
   are bistable, so the operating point is metastable, and ``ck4`` sat at
   mid-rail. Fix: every chain deck starts from a supply ramp of 100 ps, a
   real power-up with an arbitrary state. A top-level deck that holds the
   dividers will need the same, or ``.ic`` on the divider nodes.

Timestep too small at the bench driver
   Symptom: runs stopped at node ``ckb`` with a timestep of about 1e-23 s,
   first at the corners of a PULSE source and then, with a sine, at steps of
   3 to 7 ps, mostly at ff_cold, ss_cold and ff_hot_low. Cause: the device
   models do not converge at such steps on a few nodes, as the kit notes
   warn. Fix: a sine source, which adds no breakpoints, steps of at most
   2 ps, and a repeat at half the step (twice at most) when ngspice gives up.

div4 divided by two at slow inputs
   Symptom: at 1.5 GHz and ff_hot_low ``fb`` came twice per N cycles. Cause:
   ``q1`` drooped to 0.54 V by charge sharing with its stack node while
   ``ck`` was low, and it clocked the second stage directly. Its precharge
   PMOS, gated at 0.54 V on a 0.665 V supply, leaked the second stage out of
   its state at 125 C. Fix: the clocked NMOS moved next to each output, and a
   static inverter clocks the second stage. The chain now counts down to
   0.4 GHz at ff_hot_low. The bench checks 1 GHz at every corner.

Forced start state
   Symptom: the power run, started in state 101 from an operating point with
   ``.ic``, failed to converge at ff_cold and ss_cold. Started instead with
   ``uic``, the state was lost at once. Cause: with every other node at 0 V
   both clock phases started low, so master and slave were open together,
   and the precharged TSPC nodes clocked the stages on their way up. Fix:
   ``.ic`` also on the bench driver, both clock phases, the TSPC outputs and
   precharged nodes and the slave keepers, and a check that the state holds
   until the clock starts.

Headroom read from the top of the search
   Symptom: the headroom came out as 394 % at three corners and 477 % at
   ff_hot_low. Cause: the search bisected a fixed range, so its result could
   only take a few grid values, and where every point passed it returned
   the top of the range. Fix: the search climbs until the chain fails,
   bisects the last step, and fails when no miscount is found.
