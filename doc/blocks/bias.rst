Bias generator
==============

Design
------

The reference is a beta multiplier built for the specification's random
mismatch, in which every device line draws its own 15 mV threshold offset
whatever its size. Offsets therefore only average over separate devices, and
every group that sets the current is made of repeated one-line units.

N1 is 24 rvt units of one fin and N2 is 24 slvt units of eight fins, both at
l = 40 nm. The PMOS mirror Np1/Np2 holds them at equal currents, so R1 sees the
8 to 1 fin ratio's 55 mV plus the step between the two threshold flavours,
which the gm/ID tables put near 130 mV at tt, ss_hot and ff_cold alike.
About 0.19 V appears across the 11.5 kOhm part of R1 (both values times
rscale), and the core carries 16.9 uA a branch at tt. One flavour alone would
give only the 55 mV, against four offsets of 15 mV each.

The R1 branch current is set by that voltage, and the N1 branch gets it
through the PMOS mirror, so the mirror's ratio error goes to the outputs one
for one. Np1 and Np2 are 24 slvt units each, with about 0.1 V on their source
resistors (Rpa, Rpb), which brings their offset gain from gm/ID near 30 to
about 7.

Both outputs are cascoded NMOS sinks made of N1's unit. N1 sits on 63 mV of
source degeneration (Rsa), and every sink group sits on the same drop, so the
sinks copy N1 exactly and their own offset gain falls from gm/ID 27 to about
10. The pump sink is 12 units and the oscillator sink 15. R1 contains 3.75 kOhm
equal to Rsa, because N2's source has to see the same drop. The cascode gate
comes from a long rvt diode fed by two PMOS mirror units (1.4 uA), which puts
vcas near 0.45 V and the sinks' drains near 0.19 V. The amplifier tail and the
follower bias are single rvt devices on the same degeneration.

Because most of the voltage across R1 is the flavour step, the current goes
roughly as 1/R, with a smaller PTAT part. Icp times R1 moves from 0.92
(ss_cold) to 1.13 (ff_hot_low) of its typical value.

vmid is 0.4643 of vdd, taken from a 2 MOhm divider (0.35 uA) and buffered by a
five-transistor amplifier with slvt inputs driving a class-AB output stage.
We chose the ratio over a fixed 0.325 V because a fixed reference would need a
bandgap-grade circuit that does not fit under 0.665 V, and the ratio moves vmid
by only 16 mV at the supply limits, well inside the 0.2 to 0.45 V control
range. The ideal resistors' ratio does not depend on rscale.

The output stage has to pull the whole filter (C1 and C2 together, 17.5 pF at
ss_hot) to vmid from either end of the control range while preset is high.
An slvt NMOS follower (Nfol, 32 fins, 10 uA of bias) sources, and an slvt PMOS
follower (Npsink, 16 fins) sinks. Npsink's gate (gs) is g shifted down by an
rvt follower (Nshift) that runs at the same current density as Nfol, so gs
sits one rvt VGS below g and Npsink gets the rvt to slvt threshold step, about
0.13 V, as its VSG at rest. When vmid is above its target the amplifier pulls
g down, gs follows to vss, and Npsink turns hard on.

The stage's currents from the operating point, with vmid left free or forced
by a source:

==========================  =======  =======  =======
Current                     tt       ss_hot   ff_cold
==========================  =======  =======  =======
Npsink at rest              1.8 uA   6.3 uA   0.3 uA
Npsink, vmid at 0.45 V      280 uA   208 uA   374 uA
Nfol, vmid at 0.2 V         0.88 mA  0.56 mA  1.36 mA
==========================  =======  =======  =======

The stage sits inside the amplifier's loop, and the only compensation is
0.2 pF on the amplifier output. With preset high the filter hangs on vmid
through the preset gates, whose resistance limits the phase lag of the load.
A pull from 0.45 V undershoots while g recovers from its slew to vss.

The start-up circuit is a weak NOR of pd and the core's gate node: a long rvt
pull-up (1.3 uA at tt) drives node x high whenever pd is low and the core is
off, and x turns on Nkick, which pulls the PMOS gate line down. Once the core
runs, Nsense holds x near ground and Nkick is off. Nkick is 100 nm long, since
the degenerated PMOS diode gives way far more easily than a plain one. The core
restarts in under 0.8 ns after pd falls at every corner.

Power-down (pd = 1) pulls the NMOS gate line to vss and the PMOS gate line to
vdd, pulls vcas to vdd, opens the divider, holds the amplifier output, gs and
vmid at vss, and forces x low, so nothing in the block draws current but leakage.

========  =========  ==================================================
Port      Direction  Function
========  =========  ==================================================
pd        in         1 powers the block down, full swing
ib_cp     sink       8 uA into the pump's PMOS diode
ib_vco    sink       10 uA into the oscillator's PMOS diode
vmid      out        0.4643 vdd, held at vss in power-down
========  =========  ==================================================

Results
-------

Schematic, from one run of ``build/venv/bin/python benches/bias.py`` at each corner. The
sink currents are measured with the pin held at vdd - 0.35 V, and their
change over vdd - 0.25 to vdd - 0.5 V. All settling figures use a 5 mV band
and the real filter block, with the ring's V-to-I gate on vctrl.

The power-up run releases pd with preset already high and the filter
discharged. vmid_settle_ns is vmid's own settling after pd falls, and
cold_settle_ns the later of vctrl and the C1 node reaching vmid in the same
run. The relock runs let the bias run for 140 ns with preset low and both
filter nodes held at 0.45 V or at 0.2 V, then close preset. filter_settle_ns
is the worst of vctrl and the C1 node from both starts, timed from preset
rising to within 5 mV of vmid.

Each settling window is 400 ns long, from pd falling in the power-up run and
from preset rising in the relock runs. That is twice the 200 ns limit on
filter_settle_ns, so a node that settles within the limit still leaves the
50 ns and the flat 20 ns tail that the settling check needs before its
window ends. The windows were 800 and 600 ns before. At tt the shorter ones
gave every figure of the testbench the same to six digits (filter_settle_ns
29.24 ns, vmid_settle_ns 34.45 ns) and took it from 75 to 49 s of CPU
(``runs/cpu2_helper/bias_tt_before`` at commit 970e1cb against
``runs/cpu2_helper/bias_tt_after``). With the 400 ns windows at commit
bf02224, ss_hot gave filter_settle_ns 43.6 ns, vmid_settle_ns 48.1 ns and
startup_ok 1 in 46 s of CPU, and ff_cold 22.1 ns, 29.9 ns and 1 in 50 s
(``runs/cpu2_helper/bias_X``).

=======================  =====  ======  =======  =======  ==========
Figure                   tt     ss_hot  ff_cold  ss_cold  ff_hot_low
=======================  =====  ======  =======  =======  ==========
icp_ref_ua               8.12   7.60    9.42     6.19     11.41
icp change (%)           1.17   6.31    0.23     1.47     6.23
ivco_ref_ua              10.15  9.49    11.78    7.74     14.26
vmid_v                   0.322  0.306   0.338    0.305    0.306
vmid error (mV)          -3.0   -3.0    -2.9     -3.8     -2.3
vmid_settle_ns           44     64      27       59       28
cold_settle_ns           46     62      28       58       29
vctrl from 0.45 V (ns)   43     66      26       76       28
C1 node from 0.45 V      46     70      27       81       30
vctrl from 0.2 V         28     21      17       20       17
C1 node from 0.2 V       17     28      10       29       12
filter_settle_ns         46     70      27       81       30
startup_ns               0.56   0.62    0.39     0.74     0.40
power_uw                 53.6   50.0    65.1     37.9     75.6
=======================  =====  ======  =======  =======  ==========

The vmid error is measured against 0.4643 vdd and comes mostly from the
amplifier's systematic offset. From 0.45 V the C1 node undershoots vmid by
14 to 18 mV before it settles, and from 0.2 V the two nodes overshoot by at
most 6 mV.

The logic's start-up wait must cover the worst filter_settle_ns, 81 ns at
ss_cold. We recommend 75 reference cycles (300 ns), which leaves 219 ns of
margin there and also covers the power-up case.

The sink currents change by 6.3 % over the full pin sweep at 125 C, almost all
of it between vdd - 0.45 and vdd - 0.5 V, where the cascode leaves saturation.
The degeneration costs 63 mV of that headroom. Over the pump's real diode range
(0.3 to 0.45 V below vdd) the change stays under 2.2 %.

Mismatch
--------

The spread is measured with the block alone, both pins held at vdd - 0.35 V
and pd low, at one DC point for each of seeds 1 to 20 at tt, with the
offsets applied as cp_mc applies them. The first sizing, with one device line
for each device of the core and the sinks, is shown for comparison.

==============  ============  ============  ==========  ==========
Figure          this design   first sizing  3 sigma     target
==============  ============  ============  ==========  ==========
ib_cp mean      8.25 uA       9.84 uA
ib_cp sigma     0.56 uA       6.05 uA       21 %        about 25 %
ib_cp range     7.43-9.41 uA  0.80-22.9 uA
ib_vco mean     10.36 uA      12.06 uA
ib_vco sigma    0.87 uA       8.25 uA       26 %
==============  ============  ============  ==========  ==========

The 3-sigma column is three sigma over the nominal current. Taking one group
at a time, the shares of the ib_cp sigma are N1 4.6 %, the pump sink 3.5 %,
Np2 3.5 %, Np1 3.3 %, N2 1.6 % and the cascode bias 0.9 %. N1 counts twice,
because its offset moves the core and the sink mirror the same way. The
attempts are recorded in the bias mismatch attempt note.

Note that the pump's cp_mc figure moved from 53.0 % to 103.1 % with this
block, although the pump is the same. ngspice draws the offsets in order
from one stream, and the bias block now draws 147 of them ahead of the pump
instead of 29, so the pump is a new sample. With the bias block's own
offsets left out, cp_mc gives 56.3 % with either block.

Design problems met
-------------------

Operating point failed in power-down
   Symptom: with pd driven by an inverter, the DC operating point failed
   (gmin and source stepping both failed). Cause: the start-up pull-up was
   three long PMOS in series, all gated by pd, so their two inner nodes
   floated in power-down with only leakage to define them. Fix: a single long
   pull-up with its gate on vss at the supply side and a small pd switch next
   to x, so no node floats.

Transient stopped at pd release
   Symptom: "timestep too small" within 50 ps of pd falling, reported at
   unrelated nodes. Causes, found one at a time: a two-fin, 20 nm kick
   device slammed the PMOS gate line down; a long pull-up gated by pd coupled
   x about 0.1 V below ground; a four-fin divider switch charged its node in a
   few ps. Each made ngspice give up. Fix: a one-fin, 40 nm kick device, the
   pull-up rearranged as above, and a one-fin divider switch on a 2 MOhm
   divider. The block passed pd release at all five corners with the
   lumped load then used, the filter, and no load.

Start-up device leaked at ff_cold
   Symptom: the sink currents read 10.9 uA instead of 8 uA at ff_cold. Cause:
   the first sense device (two fins) could not hold x below 0.3 V against the
   pull-up, so Nkick stayed partly on and added current to the core. Fix:
   four sense fins and a weaker pull-up (one rvt fin, 800 nm long). x now rests below 20 mV at every corner.

Slow first edge of vmid
   Symptom: settling 15 to 30 ns over the RC floor, with vmid held near 0 V
   for the first 25 ns. Cause: the amplifier output starts at vss in
   power-down and slews at tail current over 0.2 pF, and 4 uA gave only
   20 mV/ns. Fix: 8 uA tail, which halves the delay and keeps the step
   response free of overshoot with no load, the lumped load and the filter.

Weak cascode at 125 C
   Symptom: 4.7 % sink change over the pin sweep at ss_hot. Cause: the
   20 nm cascode had low output resistance. Fix: a 40 nm cascode with twice
   the fins, which gives 3.8 %.

Operating point failed in power-down at the cold corners
   Symptom: with the degenerated sinks, the DC operating point with pd high
   failed at ss_cold and ff_cold. Cause: vcas and the cascode sources were
   left to leakage once the vcas diode became long and weak. Fix: a one-fin
   PMOS switch pulls vcas to vdd in power-down.

Transient stopped at pd release at ff_cold
   Symptom: "timestep too small" 0.2 ns after pd fell, at ff_cold only.
   Cause: most likely the 40 nm kick device pulling b down too fast against
   the degenerated PMOS diode, since a longer kick, 2 fF on b or a weaker
   sense device each cleared it. Fix: a 100 nm kick, which passes at all five
   corners with both loads.

Note that without Nkick the core still starts from leakage, in about 6 ns at
tt. startup_ok therefore passes with a broken kick at tt, and startup_ns is the
figure that shows the start-up circuit working.

Filter slow to come down from the top of the range
   Symptom: after preset closed on a filter left at 0.45 V, vctrl took 173 ns
   and the C1 node 271 ns to come within 5 mV of vmid at tt. Cause: the
   output was an NMOS follower with a 10 uA pull-down, so it could source
   but sink only 10 uA, and preset held vctrl alone, leaving C1 to follow
   through R1. Fix: the PMOS sinking follower behind the rvt level shift, and
   preset gates on both filter nodes. The C1 node now settles in 46 ns at tt
   and 81 ns at ss_cold.
