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
period. The NOR of the inverted outputs drives the reset directly, and its
stacked pull-up is the reset delay. Each output pair comes out of one inverter
and a pass gate against two inverters, with small cross-coupled inverters to
line up the complementary edges.

The filter is R1 = 4.25 kOhm in series with C1 = 13.5 pF, and C2 = 1.12 pF,
all scaled by rscale and cscale. Its preset switches tie both filter nodes to
vmid while preset is high, as the filter note describes.

Results
-------

The pump testbench (``benches/cp.py``) measures the currents with their
switches held on over vctrl = 0.2 to 0.45 V, the fb delay that gives zero net
charge per 250 MHz cycle through the real PFD at 0.2, 0.325 and 0.45 V, the
50 % turn-on and turn-off times of each current from a 300 ps drive pulse, and
the 250 MHz ripple on vctrl with the real filter at the 6 GHz lock point. The
oscillator gain comes from the vco testbench's ``tuning`` in the same command,
with the ring loaded by div4 and the outmux. In the ripple run vctrl drives
the real vco, running in the band and at the control voltage of the 6 GHz lock
point, and the bias block's ib_vco sink feeds the vco's own input diode.

The figures below are from the schematic, with the bias block driving ib_cp,
from one run of ``python3 benches/cp.py --corner tt``. The other corners have
not been run since the ripple run took the real vco.

=========================  =======  =================
Figure                     tt       Limit
=========================  =======  =================
mismatch_pct               0.51     2
phase_offset_ps            0.89     8
timing_mismatch_ps         2.33     5 (stretch)
ref_spur_dbc               -87.9    -32 (stretch -35)
overlap_ps                 42.2
UP 90 % turn-on, ps        36.3
band_6ghz                  3
vctrl_6ghz, V              0.323
kvco_ghz_per_v             8.96
ripple_uv                  2.26
CPU time, s                375
=========================  =======  =================

The spur is far inside its row because the pulses at lock are only about
42 ps long at tt and nearly cancel. What is left of the ripple is mostly the
sawtooth of the small net charge per cycle (drift_uv, 3.0 uV over the three
cycles). The earlier figure of -82.0 dBc at tt came with the earlier filter,
whose C2 was half today's. The same deck with one NMOS gate in place of the
vco, rerun with today's filter, gave 2.24 uV against 2.26 uV with the real
vco, so the load itself changes the ripple by about 1 %. Most of the CPU
time goes to the band map, whose ring now drives div4 and the outmux.

The mismatch testbench (``benches/cp_mc.py``) draws a 15 mV threshold offset
on every device of the pump and the bias block for seeds 1 to 20. In the same
command it drives the pump from the real PFD with fb aligned and 20 ps either
side of ref, and takes the UP and DOWN charge of one cycle and their overlap
(42.2 ps at tt). Each seed counts with its sign at the control voltage where
its mismatch is largest, and its phase error is the fb delay at which its
scaled charges cancel. Both figures are |mean| + 3 sigma of the signed values.
The worst seed's reference spur uses a ring gain of 35 GHz/V, above the
ring's gain in any band. The figures are from one run of
``python3 benches/cp_mc.py --corner X`` at each corner (about 34 s of CPU
each).

===========================  =======  =======  =======  ===========
Figure                       tt       ss_hot   ff_cold  Limit
===========================  =======  =======  =======  ===========
mismatch_3sigma_pct          95.5     84.4     107.3    2 (stretch)
spe_3sigma_ps                20.2     33.0     18.3     8 (stretch)
mismatch_worst_seed_pct      70.0     54.5     82.6
ref_spur_worst_dbc           -63.2    -47.2    -62.1    -32
===========================  =======  =======  =======  ===========

The mismatch under random offsets is dominated by the pump's own groups of ten
units (about 6 % sigma each at gm/ID 13 to 17) and by the amplifiers' input
offsets, which move the mirror drains. In these runs no seed put the pump
current below half its nominal value.

Both random rows are out of reach with this device count, as the attempts
note "pump_mismatch_random" records.

Planted fault
-------------

tests/faults/cp_extra_down_mirror.patch puts back the conventional DOWN path:
an NMOS switch pair into a PMOS mirror that feeds the NMOS output mirror. In
a tt run made with an earlier netlist, and not repeated since, it moved the
zero-charge offset from 0.88 ps to 13.6 ps (row pump_offset fails) and the
current mismatch from 0.50 % to 2.47 % (row pump_mismatch fails). The DOWN
turn-on grew from 29 to 50 ps and the timing mismatch from 2.3 to 18.4 ps.
The spur moved from -82 to -67 dBc, with one NMOS gate standing in for the
vco, and still passed.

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
   PFD edge. Fix: the testbench places rows of breakpoints 1 ps apart around
   every clock edge and lets the step grow to 50 ps between them.

Seed ignored
   Symptom: every mismatch seed gave the same currents. Cause: ngspice keeps
   the first seed option it reads, and the corner header already sets one.
   Fix: the mismatch testbench includes a copy of the header without it.
