Charge pump, PFD and loop filter
================================

Pump
----

The pump follows "A charge pump with matched delay paths for reduced timing
mismatch in current-steering charge pumps" (sections 2.2 and 2.3). UP steers a
40 uA NMOS tail through an NMOS switch pair into a PMOS mirror, and DOWN steers
a 40 uA PMOS tail through a PMOS switch pair into an NMOS mirror, so each
current passes exactly one switch stage and one mirror. The steered-off branch
of each pair ends on a full-size replica of its own cascoded diode, so the tail
node does not swing with vctrl.

The 8 uA that the bias block sinks from ib_cp flows through a cascoded PMOS
diode. The DOWN tail copies it five times, and a second five-times copy feeds
the cascoded NMOS diode of the UP tail. Every current-setting group (input
diode, tails, the copy, the NMOS diode, both mirrors) is built of ten repeated
unit devices at l = 20 nm. All mirror and tail devices sit about 0.1 V from
their rail behind cascodes whose gates come from two weak rvt diodes (vcasp,
vcasn). Both sides of every mirror are cascoded at the same current density,
so they see the same drain voltage.

The output side of each mirror has a regulated cascode. A five-transistor
amplifier with a cascoded load compares the mirror drain (uout, dout) with a
static replica of the input side (uref, dref: one tenth of the input devices
at the same current). The amplifier inputs use the sram threshold, which
leaves them about 0.25 V of drain voltage with the output near 0.35 V, and
their tails carry 40 uA so that the cascode gate follows a 40 ps pulse. A
0.4 fF capacitor from upb (dn) to the cascode gate kicks it the right way at
each edge.

When a switch turns off, a single-fin clamp pulls that mirror's gate to its
rail, so no current tail follows the pulse. hold = 1 turns on a second, larger
clamp on each mirror gate, and both tails then flow from the rail through the
clamps instead of into vctrl. The NMOS mirror turns on about 4 ps faster than
the PMOS mirror, so its gate carries a 16-fin dummy load that brings the two
turn-on times within 3 ps.

The pump has 132 devices.

PFD and filter
--------------

The PFD has two precharged single-phase flip-flops with D tied high and an
asynchronous reset. Keepers hold both dynamic nodes for the whole reference
period. Each output pair comes out of one inverter and a pass gate against two
inverters, with small cross-coupled inverters to line up the complementary
edges.

Every keeper hangs from a node that the reset cuts off. The precharge keeper
(Npuk) is fed from ua1, under the PMOS that the reset turns off, and the
evaluate keeper (Nnukb) sinks into ub1, over the NMOS whose gate ua is the
first node to fall in a reset. The reset therefore never fights a keeper. We
do this because rail-fed keepers made the detector gain depend on the phase
difference. A flip-flop set only a few ps before the reset arrived still had
its keepers half on and cleared sooner than one set long before, so the
leading pulse grew 0.96 ps per ps of phase difference while the lagging one
shrank, and UP and DOWN ended up to 4.8 ps apart. Near lock the PFD and pump
then delivered 1.6 times the pump's DC current as small-signal charge, and
the loop bandwidth was about 1.5 times what the model assumed.

The reset comes from a NOR of the inverted outputs with a single-fin stacked
pull-up, followed by two inverters that drive the four reset gates. Together
they set the UP/DOWN overlap, 41.7 ps at tt, which must stay longer than the
pump's full turn-on at the slow corner so that there is no dead zone. With the
keepers gated and the old reset path (two-fin pull-up driving the reset
directly) the overlap fell to 25 ps at tt and the gain near lock dropped to
0.73 times the pump current, which is why the delay was added back.

The PFD has 54 devices.

The filter is R1 = 7.5 kOhm in series with C1 = 5.9 pF, and C2 = 0.49 pF,
all scaled by rscale and cscale. Its preset switches tie both filter nodes to
vmid while preset is high, as the filter note describes.

Results
-------

The pump testbench (``benches/cp.py``) measures the currents with their
switches held on over vctrl = 0.2 to 0.45 V, the fb delay that gives zero net
charge per 250 MHz cycle through the real PFD at 0.2, 0.325 and 0.45 V, the
detector gain at vmid, the 50 % turn-on and turn-off times of each current
from a 300 ps drive pulse, and the 250 MHz ripple on vctrl with the real
filter at the 6 GHz lock point. In the ripple run vctrl drives the real vco,
running in the band and at the control voltage of the 6 GHz lock point, and
the bias block's ib_vco sink feeds the vco's own input diode.

The lock band is the one whose frequency at vmid is nearest 6 GHz, as the
calibration picks it. The testbench takes the periods of codes 0 and 15 at
vctrl = 0.2 and 0.45 V from one run of the vco testbench's probe, and guesses
every band at vmid from them, with the period linear in the code (within 3 %
against the vco testbench's band map at tt, ``runs/vco/new_tt``) and the
frequency linear in vctrl. It then measures only the guessed band and its two
neighbours. Since the frequency falls with the code, a band nearer 6 GHz than
both neighbours is the nearest of all; otherwise the window moves and is
measured again. The chosen band is then swept over six control voltages for
the oscillator gain, with the ring loaded by div4 and the outmux.

The same four probed periods size the windows of the band search and of the
six-level sweep, so neither runs a probe of its own. At tt this took the
testbench from 216 to 194 s of CPU (``runs/cpu2_helper/cp_tt_before`` at
commit 83c4b88 against ``runs/cpu2_helper/cp_tt_probe``), and the vco
probe's shorter wait after its vctrl step (commit f763405) took it to 177 s
(``runs/cpu2_helper/cp_tt_final``). Every pump figure stayed the same to six
digits and band_6ghz stayed at 3. From the first run to the last,
vctrl_6ghz moved from 0.3389 to 0.3394 V, kvco_ghz_per_v from 7.03 to 6.89
and ref_spur_dbc from -88.99 to -89.11. The gain moves because each window
holds three or four cycles, and div4 loads alternate cycles differently.
Against four cycles a three-cycle window reads up to 0.1 % high or low,
depending on where it starts, which is 2.5 % of a gain taken over 0.05 V.
The four-cycle frequencies of the six levels agreed between the first two
runs within 0.03 %.

With both changes the testbench ran at ss_hot and ff_cold as below (schematic,
``build/venv/bin/python benches/cp.py --corner X --dir runs/cpu2_helper/cp_X``
at commit f763405), and every row holds at both.

=========================  =======  =======
Figure                     ss_hot   ff_cold
=========================  =======  =======
mismatch_pct               1.23     0.16
phase_offset_ps            4.85     1.56
timing_mismatch_ps         1.97     3.17
ref_spur_dbc               -61.1    -82.2
band_6ghz                  1        7
kvco_ghz_per_v             5.12     8.00
CPU time, s                170      190
=========================  =======  =======

Detector gain
-------------

The loop gain depends on the net charge per reference cycle per unit of phase
difference, which is the pump current only for an ideal PFD and pump. The
testbench measures it with the real PFD driving the real pump, the bias block
on ib_cp and vctrl held at vmid (0.325 V). After a settling cycle with fb
aligned, fb follows ref by -20, -1, 0, 1 and 20 ps in successive cycles, and
the current into vctrl is integrated over each cycle. detector_gain_ua is the
least-squares slope of that charge against the lead of ref over +-1 ps,
detector_gain_20ps_ua the slope over all five cycles, and detector_gain_ratio
the first over the mean of the UP and DOWN DC currents at vmid. A positive
gain puts charge into vctrl when ref leads. In the full testbench these cycles
are part of the offset run, and ``detector_gain(ctx)`` runs them alone for
the model testbench. Run alone that way by the model testbench
(``runs/model/final_tt`` and ``runs/model/final_ss_hot``), they gave 37.9
and 37.4 uA near lock, within 0.2 % of the figures below.

A gain of 1.6 against 1.2 times 40 uA is 128 against 96 aC over the 2 ps
step, and the measurement resolves far less than that. Cycles repeated at
one delay gave the same charge within 0.1 aC (four rounds at tt, run
``runs/pump/gain_base_tt``), and breakpoint rows 2 ps apart gave the same
gain as rows 1 ps apart within 0.1 % at tt.

=========================  ============  =======  =======  =======
Figure                     tt, old PFD   tt       ss_hot   ff_cold
=========================  ============  =======  =======  =======
detector_gain_ua           65.1          37.9     37.4     43.6
detector_gain_20ps_ua      54.4          42.1     38.9     49.1
pump DC current, uA        40.7          40.7     38.0     47.3
detector_gain_ratio        1.60          0.93     0.99     0.92
overlap_ps                 42.2          41.7     57.0     31.9
=========================  ============  =======  =======  =======

The old PFD column is from ``runs/pump/gain_base_tt`` (the PFD before the
keepers were gated, four rounds of the five delays, 1 ps rows), and its
overlap from the earlier sign-off. The other
columns are from the sign-off runs below. With the gated keepers the PFD
itself is close to ideal at tt: between -1 and 1 ps the pulse ends move
apart by 0.05 ps per ps, against 0.62 before (the same cycles with the PFD's
nodes saved, on a trial copy at tt). What is left is the pump. A
42 ps pulse ends before the mirror has reached its full current, so a pulse
1 ps longer carries about 0.9 of the DC current more charge, while at 20 ps
of phase difference the leading pulse is long enough to reach it. The model
testbench scales the pump current by detector_gain_ratio for the loop gain.

Sign-off figures
----------------

The figures below are from the schematic, with the bias block driving ib_cp,
from one run of ``build/venv/bin/python benches/cp.py --corner X --dir
runs/pump/cp_X`` at each CI corner, at commit 75e891a (PFD of a0e51dd).

=========================  =======  =======  =======  =================
Figure                     tt       ss_hot   ff_cold  Limit
=========================  =======  =======  =======  =================
mismatch_pct               0.51     1.23     0.16     2
phase_offset_ps            1.11     4.85     1.56     8
timing_mismatch_ps         2.33     1.97     3.17     5 (stretch)
ref_spur_dbc               -94.6    -65.3    -88.1    -32 (stretch -35)
UP 90 % turn-on, ps        36.3     43.3     32.1
band_6ghz                  3        1        8
vctrl_6ghz, V              0.323    0.369    0.316
kvco_ghz_per_v             8.84     7.21     9.26
ripple_uv                  1.05     37.6     2.12
CPU time, s                355      305      358
=========================  =======  =======  =======  =================

The zero-charge offsets grew from 0.89, 3.47 and 0.93 ps with the old PFD.
The charge out of balance at alignment is about the same at tt (-42.3 aC,
against -44.0 aC with the old PFD), but the old PFD's excess gain turned it
into less phase. Between 0 and 20 ps it gave 55 uA per unit of phase, against
43 uA now between 1 and 20 ps, so the old figures read low.

The spur is far inside its row because the pulses at lock nearly cancel. At
ss_hot the overlap is 57 ps and the pump's slower edges leave more ripple.
The ripple run takes no breakpoint rows, only its 1.5 ps step cap, and reads
high against finer steps. At tt the same deck gave 0.55 uV (-100.2 dBc) with
a 0.75 ps cap (a trial run, not kept) and 0.41 uV (-102.8 dBc) with 1 ps rows
(``runs/pump/cp_tt_first``), against 1.05 uV here.

The CPU time is the testbench's own count at the end of the run (bench_cpu_s
in later runs), on a machine shared by several jobs, so it moves with the
load. About 100 s goes to the pump runs, 120 to 150 s to the band search and
sweep, and the rest to the ripple run. With the
new PFD and the earlier testbench, run ``runs/pump/cp_tt_first`` took 656 s
at tt: 185 s in the offset run with rows 1 ps apart, 227 s in the map of all
16 bands and 208 s in the ripple run with rows.

The mismatch testbench (``benches/cp_mc.py``) draws a 15 mV threshold offset
on every device of the pump and the bias block for seeds 1 to 20. In the same
command it drives the pump from the real PFD with fb aligned and 20 ps either
side of ref, and takes the UP and DOWN charge of one cycle and their overlap
(41.7 ps at tt). Each seed counts with its sign at the control voltage where
its mismatch is largest, and its phase error is the fb delay at which its
scaled charges cancel. Both figures are |mean| + 3 sigma of the signed values.
The worst seed's reference spur uses a ring gain of 35 GHz/V, above the
ring's gain in any band. The old PFD columns are from one run of
``build/venv/bin/python benches/cp_mc.py --corner X`` at each corner (about 34 s of CPU
each). The new PFD column is from one run at tt, ``runs/pump/cp_mc_tt``
(77 s of CPU on the shared machine); ss_hot and ff_cold have not been rerun
with the new PFD.

===========================  =======  =======  =======  =======  ===========
Figure                       tt       tt       ss_hot   ff_cold  Limit
PFD                          new      old      old      old
===========================  =======  =======  =======  =======  ===========
mismatch_3sigma_pct          95.5     95.5     84.4     107.3    2 (stretch)
spe_3sigma_ps                27.3     20.2     33.0     18.3     8 (stretch)
mismatch_worst_seed_pct      70.0     70.0     54.5     82.6
ref_spur_worst_dbc           -62.3    -63.2    -47.2    -62.1    -32
===========================  =======  =======  =======  =======  ===========

The phase error under random offsets grew at tt for the same reason as the
zero-charge offset. A seed's charge out of balance is the same, and the
detector now turns it into phase at 0.93 times the pump current rather than
1.6 times.

The mismatch under random offsets is dominated by the pump's own groups of ten
units (about 6 % sigma each at gm/ID 13 to 17) and by the amplifiers' input
offsets, which move the mirror drains. In these runs no seed put the pump
current below half its nominal value.

Both random rows are out of reach with this device count, as the attempts
note "pump_mismatch_random" records.

Planted fault
-------------

tests/faults/cp_extra_down_mirror.patch puts back the conventional DOWN path:
an NMOS switch pair into a PMOS mirror that feeds the NMOS output mirror. We
applied it to a copy of the project at commit 75e891a and ran the pump
testbench at tt there (run folder ``/tmp/pump/runs/fault_cp_tt``, not kept,
290 s of CPU). The zero-charge offset moved from 1.11 ps to -16.7 ps (row
pump_offset fails) and the current mismatch from 0.51 % to 2.47 % (row
pump_mismatch fails). The DOWN turn-on grew from 29 to 50 ps and the timing
mismatch from 2.3 to 18.2 ps. The detector gain fell to 33.2 uA. The spur
read -91.2 dBc and still passed.

Design failures
---------------

Longer channels did not help
   Symptom: l = 40 to 80 nm mirrors had the same or higher output conductance
   than l = 20 nm. Cause: the kit's models show no channel-length benefit in
   gds at these currents. Fix: every pump device is l = 20 nm, which also
   halves the gate charge of the mirrors.

DOWN tail 8 % low
   Symptom: the DOWN current was 36.5 uA against 39.9 uA for UP. Cause: the
   PMOS switches had only 0.4 V of gate drive and dropped 0.14 V, which left
   the PMOS tail's drain far from its diode's. Fix: slvt switches of 12 fins,
   and cascoded tails and diodes at one current density.

Cascode amplifier offset
   Symptom: the output mirror drains sat 8 to 10 mV from the input side, worth
   3 % of current at 0.1 V of drain. Cause: a pseudo-differential amplifier
   with strongly inverted inputs had a gain near 3. Fix: a five-transistor
   amplifier with a cascoded load and sram-threshold inputs.

Turn-on of 55 ps
   Symptom: the currents reached half value 55 ps after the switch edge,
   longer than the overlap. Cause: a switch parked the cascode gate at a
   voltage far from its operating point, and the amplifier took 50 ps to slew
   it back. Fix: no parking switch, 40 uA amplifier tails and the 0.4 fF kick
   capacitor, which gives 31 ps at tt.

NaN operating point in the PFD at ff_cold
   Symptom: the transient operating point failed with NaN on every PFD node.
   Cause: the l = 40 nm rvt keepers. Fix: l = 20 nm keepers.

Time step too small into an edge
   Symptom: transients with a maximum step above 5 ps stopped at the first
   PFD edge. Fix: the testbench places rows of breakpoints around every clock
   edge (2 ps apart in the charge and timing runs, 1 ps in the decks that
   other testbenches build) and lets the step grow to 50 ps between them. The
   ripple run, whose step is capped at 1.5 ps for the ring, needs no rows.

Detector gain 1.6 times the pump current
   Symptom: near lock the net charge per cycle grew by 65 uA per unit of
   phase difference at tt, against 40.7 uA of DC current, and by 54 uA over
   +-20 ps. Cause: rail-fed keepers fought the reset, and a flip-flop set just
   before the reset cleared sooner. Fix: every keeper hangs from a node that
   the reset cuts off.

Dead zone after gating the keepers
   Symptom: with the keepers gated the overlap fell to 25 ps at tt and the
   gain within 1 ps of lock to 0.73 times the pump current. Cause: the keeper
   fight had been part of the reset delay. Fix: a single-fin NOR pull-up and
   two inverters in the reset path, back to 41.7 ps of overlap.

Seed ignored
   Symptom: every mismatch seed gave the same currents. Cause: ngspice keeps
   the first seed option it reads, and the corner header already sets one.
   Fix: the mismatch testbench includes a copy of the header without it.
