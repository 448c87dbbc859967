Control logic
=============

Design
------

The control logic (``moorclock_ctrl``, SystemVerilog in ``rtl/``) starts the
loop, picks the ring's band, watches for lock and parks the loop when the
reference goes away. It has two clocks and no other: the reference ``ref`` and
the feedback divider output ``fb``. The registers, the sequencer, the band
search and the decision half of the lock detector run on ``ref``. The fb domain
counts feedback edges for the search and the lock detector, and it watches the
reference, because once ``ref`` stops nothing in the ref domain can act. Every
flip-flop has the asynchronous reset ``rst_n``, so all outputs are known after
reset even with both clocks stopped.

.. list-table:: Modules
   :header-rows: 1

   * - Module
     - Clock
     - Contents
   * - moorclock_ctrl
     - both
     - top level, output merging of the two domains
   * - moorclock_regs
     - ref
     - CTRL, sticky lock_lost, read multiplexer
   * - moorclock_seq
     - ref
     - sequencer, band search, BAND register, analog controls
   * - moorclock_window
     - fb
     - feedback edge count inside the search window
   * - moorclock_lock
     - both
     - free-running edge counters and the lock rule
   * - moorclock_refloss
     - both
     - loss-of-reference detector and its power-down sequence
   * - moorclock_sync
     - receiving
     - two-flop synchronizer

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``ref``, ``fb``
     - in
     - reference and divided ring clock
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``on_byp``
     - in
     - high while the mux's bypass side drives the output
   * - ``reg_addr[2:0]``, ``reg_wdata[7:0]``, ``reg_we``
     - in
     - register port, written on ``ref`` rising edges
   * - ``reg_rdata[7:0]``
     - out
     - read data, combinational from the addressed flip-flops
   * - ``band[3:0]``, ``nsel[1:0]``
     - out
     - band code (higher is slower) and divider select (16, 20, 24)
   * - ``hold``, ``preset``
     - out
     - pump steered off, and filter tied to vmid
   * - ``sel``, ``rstb``, ``pd``
     - out
     - mux select (1 is bypass), mux clear (active low), power-down

``TOL`` (default 7) is the calibration tolerance in counts of a 64-cycle window
and ``WAIT`` (default 100) is the settling wait in reference cycles. Both are
parameters, set with ``-G`` at build time (``make build-logic LOGIC_TOL=7
LOGIC_WAIT=100``). Without those settings ``make build-logic`` builds TOL = 8
and WAIT = 75, and so do the model, the logic bench and the flow
(``flow/config.mk``); the Icarus testbench runs the defaults.

Start-up sequence
-----------------

The sequencer starts at reset release, since ``enable`` resets to 1. It starts
again from the top when a CTRL write changes ``nsel`` or sets ``enable``, even
in the middle of a search. Every start first moves the output to bypass.

.. list-table:: Sequencer states
   :header-rows: 1

   * - State
     - Controls
     - Leaves when
   * - START
     - ``sel`` = 1, ``preset`` = ``hold`` = 1, ``pd`` unchanged
     - ``on_byp`` seen, or 16 cycles (then ``rstb`` is held low); a bypass
       clock below about 40 MHz may not answer in time (see below)
   * - SETTLE
     - ``nsel`` applied, ``pd`` = 0, first trial band
     - WAIT cycles have passed
   * - TRIAL, COUNT, ACK
     - band = trial code, ``preset`` = ``hold`` = 1
     - the search is over (see below)
   * - RUN
     - ``preset`` = ``hold`` = 0, lock counters running
     - restart, disable or loss of reference
   * - FAIL
     - ``sel`` = 1, ``preset`` = ``hold`` = 1, ring running
     - restart, disable or loss of reference
   * - STOP
     - ``sel`` = 1, ``preset`` = ``hold`` = 1
     - ``on_byp`` seen, or 16 cycles (then ``rstb`` is held low), as in START
   * - OFF
     - ``pd`` = 1
     - restart

In RUN the output moves to the ring (``sel`` = 0, ``rstb`` = 1) at the first
lock, unless ``force_bypass`` is set. From then on ``sel`` follows
``force_bypass``. A later loss of lock sets ``lock_lost`` but leaves the output
and the sequencer alone, and the detector may declare lock again. With
``manual_band`` set, SETTLE goes straight to RUN with the BAND register, and
``cal_done`` stays 0.

``rstb`` stays low from a bypass timeout until the next start or the move to
the ring. We hold it low because the bypass clock may be stopped, and a mux
side whose clock stops while it is enabled never lets go. For the same reason
we watch the move to the ring. If ``on_byp`` is still high 64 cycles after
``sel`` fell, ``rstb`` is pulsed low for one cycle. On this move back to the
ring alone, the 64 cycles give a bypass side that is still clocked two of its
falling edges to let go by itself, as long as its clock runs at 8 MHz or more;
the range of bypass clocks that can take over is set by the 16-cycle waits
below.

The 16-cycle waits bound the bypass clock from below. The mux's bypass side
takes over on its second falling edge after ``sel`` rises, so up to two
bypass periods later, and ``on_byp`` then passes two flip-flops. Of the 16
reference cycles in START and STOP, and of the 16 fb cycles after a reference
loss, that leaves about 14 cycles (56 ns at 250 MHz) for two bypass periods.
A bypass clock of 36 MHz or more takes over in time; we give about 40 MHz to
leave room for the gate delays. Below about 18 MHz (one period in 56 ns) it
never does, and in between it depends on where its edges fall. A bypass clock
that misses the wait is treated as stopped: ``rstb`` is held low and clears
both sides of the mux, so ``clk_out`` is parked low instead of running on
``byp`` during start-up until the move to the ring, in FAIL, with
``force_bypass`` set, in OFF, and after a reference loss, where ``pd`` also
stops the ring. This is the arithmetic of the waits and the mux's takeover,
not a measured bound; the benches run the bypass clock at 1 GHz only.

``on_byp`` is trusted only from the third cycle after ``sel`` rises. A value
taken earlier left the synchronizer before ``sel`` moved, and can show a bypass
side that is just handing over to the ring. Without this, ``pd`` was asserted
while the ring still drove the output when ``enable`` was cleared a few cycles
after lock.

Writing ``enable`` = 0 goes through STOP to OFF, so ``pd`` rises only after the
bypass side has taken over or ``rstb`` has parked the output. A CTRL write with
``enable`` = 1 also restarts from OFF and from FAIL, which is how software
retries a failed calibration or restarts after a loss of reference.

Band search
-----------

The search is a successive approximation from the most significant bit. Each
trial sets the band, waits 8 cycles with vctrl at vmid, and counts feedback
edges over a 64-cycle window, so the target is 64 counts. A count above 64
means the ring is too fast, so the bit stays set (more capacitance).

After the four trials the target lies between the final code c and c + 1, and
only one of them has been counted. The search counts the other one and keeps
the code whose count is nearer 64 (on a tie, the first one counted). Code 15
has no neighbour above and is kept alone. ``cal_fail`` is set when the kept
count is more than ``TOL`` from 64. The output then stays on bypass with preset
and hold asserted. ``cal_done`` is set at the end of every search, passed or
failed, and the kept code is written to BAND.

For example, the testbench's nominal ring at N = 16 must run at 4 GHz. The
trials count 66 at code 8, 53 at 12, 59 at 10 and 62 at 9, which leaves c = 8.
Code 8 is counted again as the neighbour (67 this time), and 9 is kept because
it is 2 counts from 64 against 3.

Each count crosses the domains by handshake. The ref domain raises ``window``
on a falling edge for exactly 64 cycles. The fb domain takes it through two
flip-flops, counts every fb edge while it is high (saturating at 127, so a very
fast ring never wraps to a slow reading), freezes the count when it falls and
raises ``ack`` on a falling edge. The ref domain reads the count only after it
has seen ``ack`` low during the window and high again after it. A missing
acknowledge within 16 cycles counts as zero, so a dead ring reads as too slow.

One trial takes 77 to 78 reference cycles with the ring near the reference (8
of wait, 64 of window and 5 to 6 of acknowledge), and a search of five trials
about 385.

Lock detection
--------------

Two 8-bit counters run from the moment preset and hold are released: one of
reference edges, and one of feedback edges in the fb domain. They are never
cleared while the loop runs. The fb count crosses in Gray code, launched on
fb's falling edge and taken through two flip-flops, so a sample is off by at
most one and is exact at lock, where the rising edges of the two clocks
coincide.

Every 32 reference cycles we sample the difference of the two counts. Lock is
declared when five samples in a row are equal, that is the difference is
unchanged over 128 cycles. A ring 1 % off slips one count every 100 cycles, so
it can never show five equal samples. Lock is lost when the difference moves by
two or more from its value at lock, which a 1 % error does within about 250
cycles. ``lock_lost`` is sticky and is cleared through CLEAR.

Loss of reference
-----------------

The fb domain counts its own edges since the last edge of the reference, and
the reference clears the count itself. While ``ref`` is high, a shift register
of four flip-flops shifts in a one on every fb falling edge, and ``ref`` low
holds it clear. While ``ref`` is low, a second one does the same on fb rising
edges, and ``ref`` high holds it clear. The edge after the fourth sets
``ref_lost``. The rule is:

    The reference is declared lost on the fifth fb edge after its last edge,
    counting fb falling edges after a rising reference edge and fb rising
    edges after a falling one.

Both edges of the reference count. There is no synchronizer in the count, so
no latency is added to it, and ``ref_lost``, ``hold`` and ``sel`` rise on the
fifth counted edge itself. That is more than four and at most five fb cycles
after the last reference edge, that is once four whole fb cycles have passed
without one. The cycles are the ring's own, which slows as soon as the pump
runs DOWN in the gap. On a locked loop every reference edge lies half an fb
cycle before the next edge counted, so hold rises 4.5 fb cycles after the last
reference edge. A last edge at another phase moves that within the same cycle,
and the four reference stops of the logic bench read 4.22 to 4.80.

Five counted edges fit into one half cycle of the reference only when fb runs
more than 8 times the reference, so below that the detector never fires on a
running reference. The ring never comes near it. On the band map measured at
tt, the search trials run fb at 0.64 to 1.35 times the reference. The fastest
trial is band 4 at N = 16, since band 8 reads slow there, and the slowest is
band 8 at N = 24. The trials on the scaled maps the logic bench drives go down
to 0.35 (the ring too slow for any band). The fastest point of the map,
9.84 GHz, gives 2.46 times at N = 16, and 3.03 times on the largest frequency
scale the bench applies (1.23, in the drift case). The fastest ring of any
corner in the oscillator note (12.47 GHz at ff_cold) gives 3.1 times. This covers the search,
acquisition and the few cycles after an nsel write, when the old band may run
at the new N. A slow ring only takes longer to flag a stop, and a stopped ring
never flags one.

A gap in the reference is flagged when it holds five counted fb edges. The
pump runs DOWN through any gap, so the ring slows and fits fewer edges than at
lock. A reference that misses three rising edges stays low for 3.5 cycles and
is never flagged, and four missed edges (4.5 cycles) are not flagged either.
The loop then slips and finds the reference again by itself, and the lock
detector sees the slipped edges (see the results below). Five missed edges
(5.5 cycles) are flagged as long as the ring's period grows by less than a
quarter on average over the gap. In the bench case with three missed edges
the third fb edge in the gap came 0.30 cycles late.

The reference reaches the fb domain only as the asynchronous clear of the two
shift registers. Asserting a clear needs no timing. On release, only the first
flip-flop can meet its recovery window, and its D is already 1 while the D of
every later flip-flop is still 0, so the first one has a whole fb cycle to
settle before the second takes it. This is the two-flop reset synchronizer,
and it replaces the falling-edge launch of the other crossings. The flag
flip-flop takes the last stage, which the reference can clear at any moment.
It can only be caught undecided when the reference comes back within a
flip-flop's aperture of the fifth edge, and the pd timer and the launch into
the ref domain take it half a cycle and a whole cycle later. A runt on ``ref``
shorter than the flip-flops' minimum clear pulse is outside this argument.

Once ``ref_lost`` is set, the fb domain asserts ``hold`` and ``sel`` at once,
straight to the outputs. It asserts ``pd`` once ``on_byp`` shows that the
bypass side drives the output, or after 16 fb cycles with ``rstb`` held low when
the bypass clock is stopped or below about 40 MHz (see Start-up sequence).
``pd`` stops the ring and with it ``fb``, so the fb
domain freezes in that state. The ref domain clears it asynchronously for two
cycles at the beginning of the next start.

When the reference returns, the ref domain sees ``ref_lost``, goes through STOP
to OFF and sets ``lock_lost`` if it was locked. With ``auto_relock`` set it then
restarts by itself. Otherwise it waits for a CTRL write with ``enable`` = 1.
``ref_lost`` is not sticky. It stays set until that restart. Note that the
detector needs a running ring, so it cannot see a reference that stops while
the ring is powered down.

Registers
---------

Writes are taken on ``ref`` rising edges while ``reg_we`` is 1. Reads are
combinational from the flip-flops of either domain, so STATUS can be read
while the reference is gone. Bits 7:6 of every register read 0 and are
ignored on writes.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Reset
   * - 0
     - CTRL
     - [0] enable, [2:1] nsel, [3] force_bypass, [4] auto_relock, [5] manual_band
     - 0x01
   * - 1
     - BAND
     - [3:0] band code, written only while manual_band is set, and loaded with
       the kept code at the end of a search
     - 0x00
   * - 2
     - STATUS (read only)
     - [0] locked, [1] cal_done, [2] cal_fail, [3] ref_lost, [4] lock_lost
       (sticky), [5] on_bypass
     - 0x00
   * - 3
     - CLEAR (write only)
     - write 1 to bit 4 to clear lock_lost
     - reads 0

While ``ref_lost`` is set, ``locked`` reads 0, ``lock_lost`` reads 1 if the loop
was locked, and ``on_bypass`` comes from the fb domain's copy of ``on_byp``.

Crossings
---------

Every signal between the domains is launched on the sending clock's falling
edge and taken through two flip-flops on the receiving clock's rising edge,
except the three listed last. The flow must bound these paths and keep them
out of hold checks, and keep ``ref`` at the clear pins of the edge counts out
of recovery and removal checks.

.. list-table::
   :header-rows: 1

   * - Signal
     - From, to
     - How
   * - ``window``
     - ref to fb
     - falling-edge launch, two flip-flops
   * - ``ack``
     - fb to ref
     - falling-edge launch, two flip-flops
   * - lock counter run enable
     - ref to fb
     - falling-edge launch, two flip-flops
   * - fb edge count (8 bits)
     - fb to ref
     - Gray code, falling-edge launch, two flip-flops
   * - ``ref_lost``
     - fb to ref
     - falling-edge launch, two flip-flops
   * - ``on_byp``
     - mux to ref and to fb
     - two flip-flops in each domain
   * - window count (7 bits)
     - fb to ref
     - held by the handshake, read only after ``ack``
   * - loss clear
     - ref to fb
     - falling-edge launch, asynchronous clear of the loss state
   * - ``ref`` itself
     - ref to fb
     - asynchronous clear of the fb edge counts, released through two
       flip-flops as in a reset synchronizer (see Loss of reference)

The STATUS read path and the output gates that merge ``hold``, ``sel``, ``pd``
and ``rstb`` from both domains end at ports, not at flip-flops.

Verification
------------

``tests/rtl/reset_tb.sv`` resets two copies of the logic in Icarus, one with
both clocks stopped and one with them running. It counts the outputs that have
any X or Z bit, in reset and after release, reading ``reg_rdata`` at all eight
addresses, and prints ``reset_unknowns``. ``tests/rtl/ctrl_tb.sv`` runs the
logic against a behavioural ring whose frequency follows the band code, N and a
fine tuning with a limited range, a loop stand-in that honours preset and hold,
and the bypass side of the mux. When the stand-in reaches the target it puts
the ring's edges exactly on the reference edges. Both run with ``make test``
(``tests/test_rtl.py``), or by hand with ``build/venv/bin/python -m moorclock.rtl reset`` and
``build/venv/bin/python -m moorclock.rtl ctrl``.

The cases are a cold start, an nsel write while locked, a reference stop and
return with auto_relock, a 1 % frequency error after lock and from the start, a
stopped bypass clock at start-up, a bypass side left enabled with its clock
stopped, band maps shifted by -25, -20, -3.5, +3.5, +20 and +25 % at N = 24, a
ring too slow for any band, a dead ring, disable and enable, a reference stop
without auto_relock with the bypass clock stopped, manual band, force_bypass,
a reference that misses three rising edges (not flagged, lock lost and found
again) and five (flagged, then auto_relock), and a single band held at 0.45,
0.5, 0.55, 1.0, 1.6, 1.65, 2.0, 3.2 and 7.0 times the reference. Monitors
check throughout that ``pd`` never rises while the ring drives the output,
that the band moves during a search only with preset and hold asserted, that
the output moves to the ring only when locked, that no loss of reference is
declared while the reference runs, and that ``ref_lost`` rises on exactly the
fifth counted fb edge after the last reference edge.

.. list-table:: Results (Icarus 13, behavioural ring)
   :header-rows: 1

   * - Test
     - Figure
   * - reset_tb
     - reset_unknowns = 0
   * - ctrl_tb
     - 30 cases, 0 failures
   * - cold start, reset release to locked
     - 650 reference cycles
   * - 1 % drift after lock, to lock_lost
     - 124 reference cycles

The cold start is made of 3 cycles for the bypass (``on_byp`` was already high),
100 of WAIT, 386 of search and 160 from the release of preset and hold to lock.

``tests/faults/lock_detect_clears_difference.patch`` makes the lock detector
take the change of the difference over each window instead of the running
difference. With it, the 1 % drift after lock reads locked in all 4000 cycles
watched and never sets ``lock_lost``, and single bands at 0.5 and 2.0 times the
reference read locked. A copy of the detector that flags on the fourth counted
edge fails 5 checks, among them the three missed edges.

The logic is clean under ``verilator --lint-only -Wall`` and is read by Yosys
through ``read_slang`` (``make lint``). Yosys's generic synthesis gives 816
cells, 164 of them flip-flops.

Bench around the model
----------------------

``benches/logic.py`` runs the logic as built (the Verilator library from
``make build-logic``, through d_cosim) inside the behavioural loop of the
model, so the band search and the lock detector close their loops around a
ring, pump and filter measured at tt. It measures the blocks once with
``measure_blocks``, runs the Icarus reset test, and then makes one model run
for each case below with its own register writes and sources. The checks read
the waveforms afterwards. A failed check prints a line starting with
``FAILED`` on stderr and counts in ``failures``. The bench exits non-zero only
when a run cannot be made, for example when ngspice crashes, the library does
not load or a transient stops early. Run by hand, it writes its decks and
waveforms to ``runs/logic/tt``.

The model's frequency scale (``fscale``) multiplies the whole band map. We use
it to shift the map, to starve the ring and to make it drift. A case that acts
on a locked loop takes the lock time from the cold start at the same N, since
the deck is the same up to the event, and acts 100 reference cycles later. It
first checks that the loop really was locked then.

.. list-table:: Cases
   :header-rows: 1

   * - Case
     - Runs
     - Checks
   * - cold_start
     - N = 16, 20, 24
     - vctrl at vmid when the first search window opens, preset and hold
       asserted through the search and released with cal_done, the nearest
       band kept, no cal_fail, nsel applied, settled when locked rises, the
       output moved to the ring, and no loss of lock afterwards
   * - shifted
     - N = 20, map scaled up and down by half the band step around 64 counts
     - as for a cold start, with the nearest band taken from the scaled map
   * - midway
     - N = 24, 64 counts midway between bands 2 and 3 (R-5)
     - either band kept, no cal_fail, locked and settled
   * - too_slow
     - N = 24, fastest point of the map 10 % below 6 GHz
     - cal_done and cal_fail together, the nearest band kept, sel and on_byp
       high throughout, preset and hold never released, never locked
   * - dead_ring
     - N = 20, scale 0, so fb never toggles (DR-9)
     - as for too_slow, through the acknowledge timeout
   * - drift
     - N = 20, after lock, and a manual band from the start (R-14)
     - after lock, locked falls and never reads 1 again, and lock_lost is set
       and held; from the start, locked never reads 1
   * - nsel_write
     - N = 16 to 24 while locked, 16 to 20 during the search
     - sel, then on_byp, then the new nsel within 20 cycles, a new search from
       code 8 (an unfinished one never sets cal_done), then lock at the new N
       as in a cold start
   * - bypass_stopped
     - bypass clock stopped from power-up, and stopped before an nsel write
       (R-10)
     - on_byp never rises, rstb falls after the 16-cycle timeout and before
       the new nsel, clk_out parked low until the move to the ring, then lock
       and N ring edges a reference cycle on clk_out
   * - ref_stop
     - N = 16, reference stopping high on time and 0.3 cycles late, low after
       a pulse of 0.2 cycles, and low with the bypass clock stopped too
     - hold and sel more than 4 and at most 6 fb cycles after the last
       reference edge, on_byp before pd (or rstb low before pd), clk_out
       following the bypass clock, STATUS showing ref_lost and lock_lost
       without locked
   * - ref_gap
     - N = 16, reference missing three rising edges while locked, low in the
       gap
     - fewer than five fb rising edges in the gap, so the rule does not flag
       it, and hold, sel, pd and preset stay low, band and cal_done kept, the
       loop settled and locked at the end; when two or more fb edges slipped
       against the reference, locked falls and lock_lost is set. The search
       trials and the band map stay under 8 times the reference
   * - relock
     - N = 20, reference gone for 100 cycles, auto_relock set and clear
     - relock by itself, or parked with pd high until a CTRL write and then
       relock, with lock_lost kept and ref_lost cleared
   * - register
     - N = 20, manual band next to the search's choice
     - CTRL, BAND and an unused address read back, also with the reference
       gone, STATUS read with the reference gone, CLEAR clears lock_lost, and
       lock in the written band without cal_done

Four rules are checked through every run. ``pd`` rises only while ``on_byp``
is high or ``rstb`` is low (``rstb`` is sampled 0.1 ns after the ``pd`` edge,
because after a bypass timeout both leave on the same clock edge). The band
moves only while preset and hold are asserted. ``sel`` falls only while STATUS
shows locked. ``ref_lost`` rises only after the reference has stopped.

The numbers behind the checks are these. The expected band is the code whose
count at vmid, from the measured band map and the scale, is nearest 64. Any
code within 2 counts of that one is accepted, because each count is off by
less than one. The loop counts as settled when, over the 16 reference cycles
before locked rises, every phase error is within 5 ps and fb makes exactly one
edge a cycle. vctrl must be within 5 mV of vmid WAIT + 8 cycles after pd
falls. Hold is timed in the fb cycles the detector counts, falling edges after
a rising reference edge and rising edges after a falling one, each cycle its
own length, since the ring slows once the pump runs DOWN. The rule puts hold
more than 4 and at most 5 of them after the last reference edge, and the bound
of 6 adds one cycle of margin. With the bypass
clock stopped, rstb must fall 15 to 20 reference cycles after the start. No
pulse on clk_out may be shorter than 70 ps. In the drift case locked must fall
within 400 cycles of the end of the ramp, and it is watched for 800.

The drift after lock is a ramp of the scale over 500 reference cycles, not a
step. For band 5 at N = 20 the scale must rise by 23 %, and a step that size
makes the loop slip several counts in one window, which trips any lock
detector, a faulty one included. With the ramp the loop tracks until vctrl
passes the end of the table at 0.2 V, and only then does the ring run 1 %
fast, as it would after a slow temperature drift.

The runt cases run at N = 16. The model's mux takes the ring's clock through a
bridge that puts each edge on the next time step, up to 20 ps late. In a run
of the reference stop at N = 24 the ring's own pulses on clk_out read 65 to
73 ps. At 4 GHz they read 105 ps or more, so a shorter pulse can only come
from the switch. The 70 ps row at 6 GHz belongs to the mux bench, on
transistors.

.. list-table:: Results (``benches/logic.py --corner tt --dir runs/logic/logic_tt``, by hand, model at tt, logic built with TOL = 8 and WAIT = 75, commit 5067f48)
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - cases
     - 22
   * - reset_unknowns
     - 0
   * - failures in every case group
     - 0
   * - cold start, reset release to locked
     - 623 to 625 reference cycles
   * - drift, end of the ramp to the fall of locked
     - 167 reference cycles
   * - last reference edge to hold (rule: more than 4, at most 5; bound 6)
     - 4.50 (stop high), 4.22 (high late), 4.80 (low short), 4.50 (bypass
       stopped) counted fb cycles
   * - three missed edges
     - 3 fb rising edges in the gap, not flagged, vctrl 0.349 V down to
       0.189 V, 2 fb edges slipped, locked fell 26 cycles after the return
       and rose again 154 cycles after it, lock_lost set, output kept on the
       ring, no restart
   * - fb over the reference
     - 0.35 to 1.35 in the search trials, at most 3.03 on the band map,
       against 8 for the detector
   * - shortest clk_out pulse in the runt cases
     - 105.4 ps
   * - CPU time on one thread
     - 956 s, 562 s of it in measure_blocks (on a machine shared with five
       other jobs)

With ``tests/faults/lock_detect_clears_difference.patch`` applied to a copy of
the project and the library rebuilt, the bench reports ``failures = 1`` (run
by hand on the bench of commit d40b99f, 1230 s of CPU). In ``drift_n20``
locked never falls with the ring 1 % fast. Every other case passes with the
fault, the three missed edges included, because it hides only a slow drift
after lock.

Place and route
---------------

The logic goes through the kit's stock OpenROAD flow on asap7 with
``make flow``, and the sign-off runs the same script as its ``flow`` bench
(``flow/flow.py``). The script runs the flow from the project into a folder of
its own under ``build/`` (``build/flow`` by hand, the bench's run folder under
signoff), which it empties first, so a changed constraint is never met by an
old database. It stops after the final report and writes no GDS, because no
figure reads it. Then it opens ``6_final.odb`` with the extracted parasitics in
an OpenROAD session of its own (``flow/slack.tcl``) and reads the worst setup
and hold slack at each corner with ``report_checks -scenes``.

.. list-table:: Flow settings (``flow/config.mk``)
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``SYNTH_HDL_FRONTEND``
     - slang
     - the RTL is SystemVerilog
   * - ``VERILOG_TOP_PARAMS``
     - TOL 8, WAIT 75
     - as ``make build-logic`` builds the logic for the bench
   * - ``CORNER``
     - WC
     - synthesis at the slow corner (the kit's default is the fast one)
   * - ``CORNERS``
     - slow (SS, 0.63 V, 100 C), fast (FF, 0.77 V, 25 C)
     - repair and timing at both corners
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 40 %, 0.46
     - cells spread evenly over the core
   * - ``HOLD_SLACK_MARGIN``
     - 20 ps
     - hold repair with some margin at the fast corner
   * - ``NUM_CORES``
     - 2
     - set by the script

At the kit's density of 0.60 the cells crowd into part of the core, and the
detailed router needed about a third more CPU time for the same result.

Constraints
~~~~~~~~~~~

``flow/constraint.sdc`` is in ps, as asap7's Liberty is. Both clocks have a
period of 4000 ps. ``fb`` runs at the reference rate only in lock, so the two
clocks are asynchronous and every path between them is a crossing. A derate of
0.95 on early and 1.05 on late paths stands for on-chip variation at both
corners. It survives into ``6_final.sdc``, so our own session times with it
too.

.. list-table:: Constraints
   :header-rows: 1

   * - Paths
     - Constraint
   * - register port inputs (``reg_addr``, ``reg_wdata``, ``reg_we``)
     - input delay of 800 ps (20 %) on ``ref``
   * - ``reg_rdata``
     - output delay of 800 ps on ``ref``
   * - analog controls (``band``, ``nsel``, ``hold``, ``preset``, ``sel``,
       ``rstb``, ``pd``)
     - output delay of 0 on ``ref``
   * - ``rst_n``, ``on_byp``
     - 1000 ps from the port, no hold or removal check
   * - ``ref`` to ``fb`` and ``fb`` to ``ref``
     - 1000 ps without the clock trees (``set_max_delay
       -ignore_clock_latency``), no hold check
   * - ``fb`` to ``reg_rdata``
     - 1800 ps without the clock trees, so 1000 ps after the output delay
   * - ``ref`` through the gated clears of the edge counts
       (``high_clear_n``, ``low_clear_n``)
     - 1000 ps, no removal check

Every crossing is launched on a falling edge, so in lock the data has about
half a period before the other clock samples it. A bound of a quarter period
(1000 ps) leaves the rest for the skew between the two trees and for the
duty cycle of ``fb``, which is 40 % at N = 20. We bound the crossings
rather than declare the clocks asynchronous with ``set_clock_groups``, because
that would drop the bound too. The window count is frozen by its handshake at
least two reference cycles before it is read, so it could take a much looser
bound, but one bound for every crossing keeps the SDC short, and it holds.

The STATUS read takes ``ref_lost`` straight from the fb domain, so
``fb`` to ``reg_rdata`` gets the crossing bound on top of the port's output
delay.

The gated clears of the reference monitor carry ``ref`` itself into the fb
domain. The tree builder treats them as clock sinks and buffers them, and at
the slow corner the release reaches the edge counts 343 ps after the ``ref``
edge. In lock the next fb edge it counts is half an fb period later, so the
release gets the 1000 ps bound on its own, through those two nets, and no
removal check. As for the other crossings, it is a bound on the delay and not
a recovery check against an ``fb`` edge, which would have no meaning at an
arbitrary phase.

Figures
~~~~~~~

The bench prints ``route_violations`` from ``5_2_route.json``
(``detailedroute__route__drc_errors``), and ``setup_slack_ns`` and
``hold_slack_ns`` as the worst over both corners from its own session, with
each corner's figure besides. The flow's own worst slack in ``6_report.json``
must agree with ours within 1 ps, or the bench fails. So does any failed flow
step, with the step's name and its first error line, any report that cannot be
read, and any name in the SDC that matches nothing in the netlist (OpenSTA
only warns and drops the exception). Its rows are ``logic_route`` (no violation) and
``logic_setup_slack`` and ``logic_hold_slack`` (no negative slack).

.. list-table:: Results (``make flow``, commit 9748718, ``build/flow``, routed layout with extracted parasitics)
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - setup slack
     - 0.1030 ns
     - 0.5953 ns
   * - hold slack
     - 0.0503 ns
     - 0.0223 ns
   * - route violations
     - 0
     -
   * - cells after synthesis
     - 931, 164 of them flip-flops
     -
   * - die
     - 418 µm² (about 20.4 µm square), core 338 µm²
     -
   * - CPU time of the bench, flow included
     - 291 s (3.3 minutes on two cores)
     -

The worst setup path is the window count into the sequencer
(``window_counter.count[2]`` to ``sequencer.timer[5]``), 869 ps against the
crossing bound less the setup time, at the slow corner. The worst hold path is
in the Gray count's synchronizer at the fast corner. Run through
``signoff sim signoff/moorclock.toml flow`` at commit b67cd16, the bench gave
the same figures, met all three rows and took 274 s of CPU. At the kit's
density of 0.60 (commit ea8e29f) it gave 0.1006 ns setup and 0.0233 ns hold,
no violation, and took 351 s.

.. figure:: ../plots/routed_logic.png
   :width: 60 %

   Routed logic from the run above (the flow's own routing picture, scaled
   down).

Layout fault
~~~~~~~~~~~~

``tests/faults/flow_fb_period_in_ns.patch`` enters the period of ``fb`` as 4,
in ns, where the SDC is in ps. Every path inside the fb domain then has 4 ps
for a whole cycle. The flow still routes without a violation, but its setup
slack goes negative and ``logic_setup_slack`` fails. On a copy of commit
9748718 with the patch applied, run by hand, the bench printed
``setup_slack_ns = -0.4842`` (slow, -0.2211 ns fast), ``hold_slack_ns =
0.0222`` and ``route_violations = 0``, and took 302 s of CPU. The fault reruns
the whole flow, so the sign-off pays its CPU twice.
