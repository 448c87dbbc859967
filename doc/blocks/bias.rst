Bias generator
==============

Design
------

The reference is a beta multiplier. Nn1 (4 fins) and Nn2 (32 fins, ratio 8)
run at equal currents set by the PMOS mirror Np1/Np2, so about 55 mV appears
across R1 (16 kOhm times rscale) and the core carries 4 uA at tt. All core
devices use l = 40 nm for output resistance. Because the devices sit in weak
to moderate inversion, the current goes roughly as T/R, and Icp times R1 moves
from 0.77 (ss_cold) to 1.34 (ff_hot_low) of its typical value.

Both outputs are NMOS sinks mirrored from Nn1's gate and cascoded. The cascode
gate comes from an rvt diode fed with 2 uA, which leaves about 0.1 V on the
bottom devices. The pump sees 2 times and the oscillator 2.5 times the core
current.

vmid is 0.4643 of vdd, taken from a 2 MOhm divider (0.35 uA) and buffered by a
five-transistor amplifier with slvt inputs driving an slvt source follower.
The follower sits inside the loop, so the output is low-impedance by itself and
the only compensation is 0.2 pF on the amplifier output. We chose the ratio
over a fixed 0.325 V because a fixed reference would need a bandgap-grade
circuit that does not fit under 0.665 V, and the ratio moves vmid by only
16 mV at the supply limits, well inside the 0.2 to 0.45 V control range. The
ideal resistors' ratio does not depend on rscale.

The start-up circuit is a weak NOR of pd and the core's gate node: a long rvt
pull-up (1.3 uA at tt) drives node x high whenever pd is low and the core is
off, and x turns on Nkick, which pulls the PMOS gate line down. Once the core
runs, Nsense holds x near ground and Nkick is off. The core restarts in under
0.3 ns after pd falls at every corner.

Power-down (pd = 1) pulls the NMOS gate line to vss and the PMOS gate line to
vdd, opens the divider, holds the amplifier output and vmid at vss, and forces
x low, so nothing in the block draws current but leakage.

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

Schematic, from benches/bias.py. The sink currents are measured with the pin
held at vdd - 0.35 V, and their change over vdd - 0.25 to vdd - 0.5 V. The
settling figures are counted from pd falling: vmid_settle_ns at the far end of
7.3 pF through 10 kOhm (both scaled by the corner), vctrl_settle_ns at the C2
node of the filter behind a 1 kOhm preset gate. Both use a 5 mV band.

==================  =====  ======  =======  =======  ==========
Figure              tt     ss_hot  ff_cold  ss_cold  ff_hot_low
==================  =====  ======  =======  =======  ==========
icp_ref_ua          8.02   8.87    8.05     5.11     13.46
icp change (%)      1.00   3.81    0.51     0.85     3.84
ivco_ref_ua         10.02  11.09   10.06    6.39     16.83
vmid_v              0.322  0.305   0.339    0.305    0.306
vmid error (mV)     -3.1   -3.7    -2.8     -3.8     -2.8
vmid_settle_ns      313    440     204      446      197
vctrl_settle_ns     134    171     99       174      93
startup_ns          0.14   0.22    0.19     0.20     0.13
power_uw            35.9   37.3    38.8     21.6     56.9
==================  =====  ======  =======  =======  ==========

The vmid error is measured against 0.4643 vdd and comes mostly from the
amplifier's systematic offset.

Unmet: settling into the lumped load
------------------------------------

The specification asks for vmid within 5 mV after 128 ns into 7.3 pF through
10 kOhm. That cannot be met by any buffer whose output stays at vmid: the load
alone has a time constant of 73 ns at tt, and 0.322 V decays to 5 mV only after
ln(0.322 / 0.005) = 4.2 time constants, or 304 ns. The corresponding floor is
432 ns at ss_hot and ss_cold and 197 ns at ff_cold. The buffer adds 5 to 15 ns
to that floor at every corner. Only overdriving vmid above its target could go
faster, and we do not do that.

The real filter is kinder, because its large capacitor sits behind R1. With a
1 kOhm preset gate, vctrl is within 5 mV of vmid at 134 ns at tt and 174 ns at
ss_cold. At the end of the 128 ns wait it is 5 to 8 mV short, and it is within
5 mV before the first band trial's 8-cycle wait ends (160 ns) at tt and
ff_cold, and 10 to 15 ns after that at the slow corners.

The sink currents change by 3.8 % over the full pin sweep at 125 C, almost all
of it between vdd - 0.45 and vdd - 0.5 V, where the cascode leaves saturation.
Over the pump's real diode range (0.3 to 0.45 V below vdd) the change stays
under 1.5 %.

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
   divider. The block now passes pd release at all five corners with the
   lumped load, the filter, and no load.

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

Note that without Nkick the core still starts from leakage, in about 54 ns at
tt. startup_ok therefore passes with a broken kick at tt, and startup_ns is the
figure that shows the start-up circuit working.
