Behavioural loop model
======================

The model is one ngspice deck at the ports of ``blocks/pll.sp``. It stands in
for the transistor loop wherever a run is too long for transistors: cold start
with the band search, the loop's transfer function, and the logic bench's cases.
Every number in it is measured at the run's own corner, in the same command,
by short runs of the block benches (``measure_blocks`` in ``moorclock/model.py``).
Nothing is typed in from an earlier run.

How the deck is built
---------------------

Oscillator and divider
~~~~~~~~~~~~~~~~~~~~~~

``model/vco_phase.va`` is compiled by OpenVAF (``make build-model``) and loaded
with ``pre_osdi``. It integrates two phases, the ring's and the divided one,
both in cycles. The frequency is a table of 16 bands by six control voltages
(0.2 to 0.45 V), linear between the points and held at the end values outside
them, so a control voltage past either end behaves like vctrl sitting at its
limit. The band inputs and nsel are thresholded at vdd/2, and nsel = 0, 1, 2
gives N = 16, 20, 24 (nsel1 alone selects 24). The divided phase has its own
integrator, so a change of N does not make the phase jump. ``pd`` stops both.

``ck`` and ``fb`` are tanh of sin of their phases. The divider's delay is
subtracted from the divided phase as ``freq * delay / N``, which is the fitted
delay at any frequency. The ``fscale`` port multiplies the frequency; the
deck ties it to 1 V unless a case drives it, for example with a step of the
ring's frequency or a shifted band map.

We avoid every event function (cross, timer, transition, idtmod, absdelay)
because OpenVAF compiles them into wrong code. To keep the PFD accurate
anyway, the oscillator calls ``$bound_step`` so that the step shrinks to
0.5 ps around every ``fb`` edge. The XSPICE bridge then sees ``fb`` within
0.5 ps of its true crossing instead of within one full step.

PFD and pump
~~~~~~~~~~~~

The PFD is two XSPICE flip-flops and an AND gate whose delay sets the measured
UP/DOWN overlap. Each side's current switch follows its PFD output by the
measured turn-on and turn-off delays (a ``d_buffer`` with unequal rise and fall
delays), and a 10 ps ramp centred on the measured edge. The transistor
pulses are not symmetric about their half-current points (at tt the UP pulse
carries the charge of a pulse 4.6 ps wider than its half-current width, the
DOWN pulse 2.8 ps), so each side's two edges are moved apart by that excess,
half on each edge. The UP and DOWN currents are separate tables of vctrl, so
the pump's mismatch is in the model.
``hold`` gates both sides before the delays. The static phase error of the model
is therefore set by the same charges as the transistor pump's. For example,
with 40 uA each way, 40 ps of overlap and UP turning on 4 ps later than DOWN,
the loop settles with fb 4 ps late (``test_loop_settles_at_the_charge_balance``).

The transistor PFD delivers more charge per unit of phase near lock than its
DC current suggests, because the pulse of the input that leads widens by more
than the lead itself. We measure this small-signal gain with the pump bench's
``detector_gain()``: the real PFD drives the real pump into vctrl held at vmid,
fb is stepped by +-1 ps and +-20 ps around ref over several cycles, and the gain
is the slope of the net charge per cycle against the phase difference, in A.
Its ratio to the mean DC current at vmid scales both of the model's current
tables, so the model's PFD has the measured gain. A common factor leaves the
charge balance as it was, and with it the static phase error. For example,
with a ratio of 1.6 a 100 ps lead moves vctrl 1.6 times as far in the first
cycle as it does at the DC current (``test_first_cycle_charge_follows_the_detector_gain``).

Every XSPICE delay is given explicitly, because the defaults are 1 ns. Note
that ``d_dff`` adds its own rise and fall delays to its clock and reset delays.

Filter and vmid
~~~~~~~~~~~~~~~

R1, C1 and C2 are read from the ``lpf`` subcircuit and scaled by the corner's
rscale and cscale. While ``preset`` is high, two 1 kOhm switches tie both vctrl
and the C1 node to vmid. vmid replays the bias bench's start-up run against
the time since ``pd`` last fell, so a power-down restarts the replay. A run
that does not start from power-up has vmid settled at time zero.

Output mux
~~~~~~~~~~

Each side asks to start only while the other side's enable is low, and the
request reaches its own enable through two flip-flops on that side's falling
edge. ``rstb`` = 0 clears both sides. ``on_byp`` is the bypass side's enable,
so it follows ``sel`` through two flip-flops on the bypass clock's falling edge
and stays where it was while the bypass clock is stopped.

With the output clock wanted (``output=True``) the ring side is clocked by
``ck`` and the step is held to 20 ps, which a 6 GHz edge needs. Note that the
ring side's ``clk_out`` edges then carry up to one step of jitter from the
bridge. Without it, the ring side is clocked by ``fb`` and the step may grow
to 50 ps. The ring side then switches in fb cycles rather than ck cycles,
which the logic does not see because it samples ``on_byp`` on ref.

Logic
~~~~~

``moorclock_ctrl`` runs through ``d_cosim`` from the Verilator library
``build/logic/moorclock_cosim.so`` (``make build-logic``), with one 16-bit input
and one 19-bit output vector. Each run loads its own copy of the library. The
logic's inputs and outputs pass through bridges with 1 ps delays, and its
digital nodes have names of their own, because a digital node with two drivers
resolves to unknown without any message. ``d_cosim`` runs the logic only on an
input event, so ``rst_n`` starts high and falls 2 ps into the run to apply
the reset at power-up. Any later fall would let the unreset outputs run the
ring and clock the mux's ring side for a moment, and the ring side would then
wake up with a stale request when the ring restarts.

The register port is driven by sources. A write holds reg_we, the address and
the data for one reference period centred on the reference edge that takes it.
Between writes reg_addr is held at 2, so reg_rdata shows STATUS. STATUS is
read only from 0.1 ns after the address is back at 2, because reg_rdata
follows the address through the bridges.

Parameters and their sources
----------------------------

Each parameter below is measured by ``measure_blocks(ctx)`` at the context's
corner and written to ``model_params.json`` in the run folder. The model bench
prints the main ones as figures, after a note that names the runs.

====================  =========================================  ==================================
Parameter             Source                                     Runs
====================  =========================================  ==================================
band map              vco bench ``sweep()``, 16 bands by six     ``probe``, ``tuning_*``,
                      control voltages (see below)               ``curves_*``
UP and DOWN current   cp bench ``mismatch()``, DC sweep of       ``mismatch``
                      vctrl from 0.2 to 0.45 V
detector gain         cp bench ``detector_gain()``, PFD          ``gain``
                      driving the pump, fb stepped around ref
turn-on, turn-off     cp bench ``timing()``, each side alone,    ``timing``
                      widened to the pulse's charge
overlap               PFD driving the pump, ref and fb aligned,  ``overlap``
                      three cycles, every PFD node saved
divider delay         div bench ``run_driven()`` at each N and   ``divdelay_n16``, ``_n20``, ``_n24``
                      its own target frequency, one fb edge
                      after 16 start cycles, every node saved
vmid settling         the bias bench's start-up deck, pd         ``startup``
                      falling once, preset closed on a
                      discharged filter, 400 ns
R1, C1, C2            ``blocks/lpf.sp``, with rscale and cscale  none
====================  =========================================  ==================================

What each caller measures
~~~~~~~~~~~~~~~~~~~~~~~~~

The band map is the costly part, so ``measure_blocks`` measures only what its
caller uses. The model bench locks only on bands that the search can keep,
so with ``band_map=SEARCH_MAP`` every code is swept at the two grid levels
around vmid (0.3 and 0.35 V), and the rest of the grid is swept only for the
codes whose count at vmid lies within the logic's tolerance plus two counts of
64 at some N, and for codes 0 and 15, which hold the map's ends. The other
codes hold their two measured values outside those levels. At tt these are
codes 1 and 11 to 14, 20 of the 96 points. The count at vmid, the band steps,
every lock point and its segment, and the map's ends are measured as on the
full map. One probe sizes both sweeps. With ``band_map`` set to a frequency it
sweeps the 16 codes at vmid and the whole curve of the band nearest that
frequency there. The other
bands are then flat at their vmid frequency, so the model's search reads
them right, and a loop closed on one of them does not lock. Without the
settling run, vmid is the bias block's operating point (run ``vmid``) and
stands settled from time zero. Without the detector gain the model's pump
runs at its DC current. A deck at an N whose divider delay was not measured
fails.

============  ==============================================================  ===========================================
Caller        Uses                                                            Call
============  ==============================================================  ===========================================
model bench   the bands the search can keep over vctrl and every band         ``measure_blocks(ctx, band_map=SEARCH_MAP,``
              around vmid, N = 16, 20, 24, detector gain, vmid settling       ``tolerance=TOL)``
              from power-up
loop bench    the preset band's curve, the 16 codes at vmid, the pump and     ``measure_blocks(ctx, band_map=6e9,``
              its gain, N = 24, vmid                                          ``ratios=(24,), settling=False)``
logic bench   searches and locks at every N from power-up, bands other than   ``measure_blocks(ctx)``
              the search's choice, a shifted band map
============  ==============================================================  ===========================================

Model bench
-----------

``benches/model.py`` measures the parameters, then runs a cold start at every
N with the logic in the deck, and computes the loop's crossover and phase
margin. It prints these figures, all from the model.

========================  ====================================================
Figure                    Meaning
========================  ====================================================
``lock_time_us``          worst over N of reset release to the lock flag
``lock_time_nN_us``       the same at one N
``band_nN``, ``cal_fail_nN``  band and cal_fail at the end of the cold start
``bandwidth_min_mhz``     lowest unity-gain frequency
``bandwidth_max_mhz``     highest unity-gain frequency
``phase_margin_deg``      lowest phase margin
``cpu_s``                 CPU time of the whole bench
========================  ====================================================

A cold start begins at power-up with an empty filter and the bias off. N = 16
is the reset value of nsel, and any other N is written to CTRL on the first
reference edge after reset release, which restarts the sequence. The run
lasts 4.5 us, a little over the 4 us that the lock row allows. A lock flag counts only if, over the 16 reference cycles before
it, every phase error at the PFD is within 5 ps and fb made exactly one edge
a cycle. A missing flag, a flag before settling or cal_fail fails the bench.

Bandwidth and margin use ``crossover()`` and ``lock_points()`` of
``moorclock/loopgain.py`` at every N and every band the search can keep, that
is, every band that reaches N times 250 MHz inside 0.2 to 0.45 V and whose
count at vmid is within the logic library's tolerance (TOL, read from the
``build/logic/tolN_waitM`` folder that holds the same library) of 64. Kvco is
the slope of the band map's segment that holds the lock point. The loop gain
takes the detector gain at the lock point, which is the mean of the UP and DOWN
DC currents there times the measured ratio, and the bench prints both for
every row.

Runs for the loop bench
-----------------------

``phase_step(ctx, params, code, vctrl, n, phase_error_s, tstop_s)`` starts the
loop from a preset band and vctrl, with the controls from sources and the
first reference edge ``phase_error_s`` after the first fb edge. It returns the
reference edges, the phase errors (fb minus ref, as
``moorclock.measure.phase_errors``) and the vctrl trace. A short alignment run
without the reference finds the first fb edge.

``run(ctx, params, name, tstop, ...)`` serves any other case. It takes source
text for ref, byp, fscale, rst_n and any register bit, a list of register
writes, and either the logic or control sources. It returns the waveforms of
the controls, reg_rdata, ref, fb, vctrl, on_byp and, with ``output=True``,
clk_out, and STATUS's bits by name.

Step and accuracy
-----------------

=======================  ===========  =============================================
Setting                  Value        Reason
=======================  ===========  =============================================
step near fb edges       0.5 ps       PFD timing, from ``$bound_step``
longest step             50 ps        fb and the filter, no output clock
longest step, clk_out    20 ps        a 6 GHz edge on the mux
reference edge           1 ps ramp    the bridge sees it within 0.5 ps
XSPICE delays            1 ps         common to both PFD inputs
integration              trap
=======================  ===========  =============================================

Results
-------

These figures are from the model, made by ``benches/model.py --corner C`` by
hand on the shared working tree just after commit 1beae89 (the pump bench's detector gain and
the PFD with its keepers gated by the reset, as committed in 75e891a and
a0e51dd), run folders ``runs/model/final_tt``, ``final_ss_hot`` and
``final_ff_cold``, with the logic library built with TOL = 8 and WAIT = 75.

==========================  ==================  ==================  ==================
Figure                      tt                  ss_hot              ff_cold
==========================  ==================  ==================  ==================
detector gain, +-1 ps       37.9 uA             37.4 uA             43.4 uA
detector gain, +-20 ps      42.1 uA             38.9 uA             49.1 uA
DC current at vmid          40.7 uA             38.0 uA             47.3 uA
ratio                       0.930               0.985               0.917
lock time, N = 16           2.490 us (band 8)   2.494 us (band 3)   2.174 us (band 15)
lock time, N = 20           2.494 us (band 5)   2.502 us (band 2)   2.486 us (band 12)
lock time, N = 24           2.494 us (band 3)   2.514 us (band 1)   2.494 us (band 9)
phase error at the flag     0.29 ps at most     1.55 ps at most     2.44 ps at most
unity-gain frequency        7.21 to 9.25 MHz    7.20 to 9.68 MHz    7.14 to 9.54 MHz
phase margin                57.7 deg at least   57.7 deg at least   51.5 deg at least
tolerance needed            5 counts            7 counts            8 counts
jitter (estimate)           1.80 ps             2.34 ps             1.41 ps
bench CPU time              768 s               891 s               661 s
==========================  ==================  ==================  ==================

cal_fail stayed low in every run. With the gated keepers the PFD's gain near
lock is a little under the DC current, so the bandwidth moved down by about
6 % from the figures taken with the DC current (7.68 to 9.85 MHz at tt). The
earlier PFD gave 1.6 times the DC current, which would have put the
bandwidth at about 11.6 to 15.7 MHz. Every row holds either way, and the
filter was left as it is.

With the planted fault (C2 entered as 11.2 pF, on a copy of the same tree at
tt) the bench reads a phase margin of 21.8 deg and a bandwidth of 4.08 to
4.87 MHz, and the lock flag rises before the loop settles at N = 16 and 20.

The C2 slip now aims at the filter bench's phase lead, and the planted fault
``lpf_r1_decade_low`` aims at this bench's row ``phase_margin_typical``. It
enters R1 as 750 Ohm instead of 7.5 kOhm, so the zero and the pole move up
tenfold together and the loop crosses over well below the zero. On a patched
copy of the working tree at commit 6a52779 the bench read a phase margin of
8.48 deg and a bandwidth of 5.82 to 6.96 MHz at tt, and the lock flag rose
before the loop settled at every N, so no lock time was given
(``runs/cpu_helper/fault_model_tt``, by hand). The filter bench on the same
copy read the unpatched phase lead of 59.04 deg. The bias bench's filter
settling and the loop bench were not run on the copy.

CPU time
~~~~~~~~

The CPU times above were taken while five other engineers ran ngspice on the
same eight cores, and read about twice what the same runs take on a quiet
machine. The same bench before these changes took 1158 s at tt under the same
load (``runs/model/base_tt``). Most of the cut comes from the shorter bias
start-up (74 to 19 s), supply tone (94 to 33 s) and cold starts (95 to 45 s
for three), and from the noise budget taking its PFD and divider edges from
the overlap and divider-delay runs (39 s). The detector gain adds about 34 s.
The band map (the vco bench's ``tuning()``, 425 s at tt) is now over half of
the bench.

On the regulated ring the bench took 545 s at tt (commit 6a52779, run folder
``runs/cpu_helper/model_tt_before``, by hand). Of that, the band map took
206 s (probe 26 s, three sweeps 180 s), the noise budget 208 s (three ISF runs
130 s, the supply tone 45 s), the pump runs 47 s, the divider delays 31 s, the
cold starts 37 s and the bias start-up 11 s. Four changes cut it to 410 s
(commit 2f8b6d3, ``runs/cpu_helper/model_tt_after2``, on a busier machine):
the search map (sweeps 131 s against 180 s), the ISF runs at 100 steps a
cycle (noise budget 142 s), one fb edge for each divider delay (19 s) and the
PFD overlap on 2 ps breakpoint rows (8 s against 14 s). The last two reach the
logic and loop benches too, and took the logic bench from 603 s to 550 s at
tt with the same figures (``runs/cpu_helper/logic_tt_before`` and
``logic_tt_after1``). Every figure of the model bench stayed within its
measurement accuracy:

===========================  ==========  ==========
Figure                       before      after
===========================  ==========  ==========
``lock_time_us``             2.490       2.490
``bandwidth_min_mhz``        9.704       9.539
``bandwidth_max_mhz``        13.19       13.25
``phase_margin_deg``         57.97       57.85
``tolerance_needed_counts``  4           4
``jitter_rms_ps``            2.670       2.674
``jitter_ring_thermal_ps``   0.870       0.859
``jitter_supply_det_ps``     0.629       0.623
``model_overlap_ps``         41.72       41.74
===========================  ==========  ==========

The pump, detector, vmid and divider figures did not move, the band map's
ends and band 0 and 15 at vmid moved by less than 0.1 %, and the bands and
cal_fail at the end of each cold start are the same. The bandwidth moves
because a point of the band map measured in another run moves by up to
0.13 %, which is within the sweep's own settling limit of 0.6 %. A shift of
0.1 % at one end of a 50 mV segment moves its Kvco by about 2 %. The lowest
bandwidth comes from band 4 at N = 24, whose segment from 0.4 to 0.45 V read
2.0 % less Kvco.

With these changes, and the ISF run at ff_cold repeated at 200 steps a
cycle (doc/noise.rst), the bench read these figures at the other corners (run
folders ``runs/cpu_helper/model_ss_hot_after`` and ``model_ff_cold_after2``,
by hand). Every row of the bench holds there.

===========================  ==========  ==========
Figure                       ss_hot      ff_cold
===========================  ==========  ==========
``lock_time_us``             2.502       2.490
``bandwidth_min_mhz``        10.05       9.930
``bandwidth_max_mhz``        11.18       13.76
``phase_margin_deg``         58.46       52.78
``tolerance_needed_counts``  6           7
``jitter_rms_ps``            3.043       2.289
bench CPU time               377 s       506 s
===========================  ==========  ==========

At ss_hot the search can keep bands 0 to 5 alone, so their curves and that of
code 15 took one sweep. At ff_cold it can keep bands 6 to 15, and at tt bands
2 to 10.

Agreement with the transistors
------------------------------

The loop bench runs the model and the transistor loop from the same preset
band and control voltage with the same 200 ps phase step at N = 24, and pairs
their phase errors at the PFD cycle by cycle from the step on. The figure
model_error_pct is the largest difference between the two at the same
reference cycle, over the cycles both runs have, as a percentage of the step.
In the sign-off run of commit c8d709c it was 7.6 % at tt, 8.4 % at ss_hot and
7.3 % at ff_cold (limit 20 %). With both loops started alike and both step
signs, the sign-off run of commit 76cb652 read 4.57 % at tt, 4.35 % at ss_hot
and 5.66 % at ff_cold against the settling run, and the whole transistor loop
at tt (``make loop-whole``, commit 641fcec, by hand) 3.72 % with fb leading
and 6.36 % with fb lagging; doc/plots/model_vs_transistor_tt.png shows the
fb-leading traces of that whole-loop run.

At the ff_hot_low crossing, where that figure read 23.1 % with the earlier
PFD, the model bench on the current PFD (``runs/model/ff_hot_low``, by hand,
schematic block runs) measures a detector gain of 58.9 uA against 57.6 uA
DC (ratio 1.02), a bandwidth of 8.52 to 10.66 MHz and a margin of at least
54.5 deg, and locks in 2.498 us at worst. The model's gain there is within
2 % of the DC current that the earlier model used, so the gain alone does not
explain the 23.1 %. The loop bench has not been rerun there with the new PFD
and model.

At tt the model settles with fb 0.50 ps late after a 200 ps step at N = 24,
band 3 (a 1.2 us ``phase_step`` run from the tt parameters), against a
zero-charge offset of 0.81 ps from the pump bench's ``offsets()`` at 0.325 V
(run folder ``runs/model/probe_tt``). With the edges taken at their
half-current points, without the excess charge, the same run settled at 1.81 ps.
