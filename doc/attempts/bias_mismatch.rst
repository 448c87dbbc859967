bias_mismatch
=============

Goal: hold the pump's bias current under the specification's random
mismatch (an independent 15 mV sigma threshold offset on every device) to a
3-sigma spread of about 25 % of its 8 uA at tt, within 0.2 mW, with every
nominal figure of the bias block kept.

The spread is measured with the block alone, ib_cp and ib_vco held at
vdd - 0.35 V, pd low, one DC point for each of seeds 1 to 20. The deck is the
one cp_mc uses (corner header without its seed option, ``.option seed=N``,
netlist from ``flatten_with_mismatch``). A variant of the same script keeps
the offsets on one group of devices only, which gives each group's share.

Best figure: ib_cp 8.25 uA mean and 0.56 uA sigma (6.8 %, 3 sigma 21 % of
8 uA), from 9.84 uA mean and 6.05 uA sigma (61.5 %) before. ib_vco went from
12.06 uA and 8.25 uA sigma to 10.36 uA and 0.87 uA (8.4 %).

================  ==========  ==========  =======  ========  ========
Version           ib_cp (uA)  sigma (uA)  sigma %  min (uA)  max (uA)
================  ==========  ==========  =======  ========  ========
before            9.84        6.05        61.5     0.80      22.93
attempt 1         4.44        0.63        14.3     3.23      5.67
attempt 2         8.97        1.28        14.2     6.94      11.16
attempt 3         8.29        0.58        7.0      7.33      9.22
attempt 4 (kept)  8.25        0.56        6.8      7.43      9.41
================  ==========  ==========  =======  ========  ========

Before
------

Every current-setting device was one device line, so each carried the full
15 mV. The core's 55 mV across R1 against four such offsets gave most of the
spread, and the single-device sinks at gm/ID 21 added about 30 % each.

Attempt 1: units and degeneration
---------------------------------

Every group became 24 single device lines: N1 (two fins a unit), N2 (16 to 1
in fins), the PMOS mirror (slvt, l = 120 nm) and the sinks (one fin a unit,
half of N1's unit). N1, the sinks, the amplifier tail and the follower bias
got source resistors with equal drops (about 40 mV), so the sinks still copy
N1. Sigma fell to 14.3 %, but the current came out at 4.4 uA because the sink
resistors were not scaled with the unit current. The per-group runs showed the
PMOS mirror as the largest share (7.7 % and 8.4 %), then N1 (7.6 %, because
its offset moves both the core and the sink mirror the same way), N2 and the
sinks (3.6 % each).

Attempt 2: two threshold flavours in the core
---------------------------------------------

A larger fin ratio buys little voltage, since the PTAT part grows only as
the logarithm of the ratio (about 100 mV at 32 to 1). Instead N1 became rvt
and N2 slvt. The two-flavour step is close to 130 mV at tt, ss_hot and
ff_cold alike (read from the gm/ID tables), so with an 8 to 1 ratio about
0.19 V appears across R1. The first run gave 16.5 %, because the cascode bias
left the sinks' bottom devices 35 mV of drain. A long one-fin rvt diode and a
larger feed raised vcas to 0.45 V, and the spread was 14.2 %.

The per-group runs then showed N1 4.3 %, N2 1.6 %, the sinks 3.3 % and the
cascode bias 1.3 %, but the PMOS mirror 10.9 % and 11.6 %. With most of the
voltage across R1 fixed, the R1 branch current is well defined and the N1
branch gets it through the PMOS mirror, so the mirror's ratio error passes to
the sinks one for one.

Attempt 3: PMOS degeneration
----------------------------

Np1 and Np2 got 5.5 kOhm source resistors (about 0.1 V), which takes their
offset gain from gm/ID near 30 to about 7. Sigma fell to 7.1 %. The
undegenerated cascode feed Np3 then ran at more current and pushed vcas to
0.62 V, with the cascodes in triode, so Np3 became two mirror units' worth
with the same drop on its own resistor. Sigma 7.0 %, nominal 8.12 uA.

Attempt 4: power-down and pd release (kept)
-------------------------------------------

The bias bench found two problems that the DC runs could not. At ss_cold and
ff_cold the operating point with pd high failed (gmin and source stepping
both). vcas and the cascode sources were left to leakage, and the longer,
weaker vcas diode no longer held them. A one-fin PMOS switch now pulls vcas
to vdd in power-down. Then the transient stopped at pd release at ff_cold
("timestep too small" 0.2 ns after pd fell). Any of three small changes
cleared it (2 fF on b, two sense fins instead of four, a longer kick), which
points at the kick, unchanged at one rvt fin and 40 nm, pulling b against a
diode that now gives way more easily. We kept a 100 nm kick. It passes at all
five corners with both loads, and start-up takes 0.4 to 0.74 ns. The spread is 6.8 % (3 sigma 21 %), and
the mean sits 0.13 uA above the nominal 8.12 uA because the current is not
linear in the offsets.

Tried and dropped: vcas 45 mV lower (two fins on its diode) gave 6.3 %, but
left the sinks' bottom devices 87 mV of drain and pulled the nominal to
7.88 uA, close to the 2 % limit, for little gain in the sink change at 125 C.

Checks of the kept version
--------------------------

``python3 benches/bias.py --corner X`` passes at tt, ss_hot, ff_cold, ss_cold
and ff_hot_low with startup_ok = 1. The figures are in the bias generator's
block note. ``python3 benches/cp.py --corner tt`` moves by no more than the
1.3 % rise of the bias current itself. mismatch_pct is 0.51 % (0.50 %
before), phase_offset_ps 0.89 (0.88) and ref_spur_dbc -82.0 dBc (-82.1).

``python3 benches/cp_mc.py --corner tt`` gives mismatch_3sigma_pct 103.1 %
(53.0 % before) and mismatch_mid_sigma_pct 41.7 % (21.6 %). The pump's own
UP/DOWN mismatch does not depend on the bias block. With the bias block's
offsets left out, cp_mc gives 56.3 % with the old block and 56.0 % with the
new one. The figure moves because ngspice draws the offsets in order from one
seeded stream, so once the bias block draws 147 offsets instead of 29, every
pump device gets a different number. The old block with 118 idle device lines
added at its end, so that it draws as many offsets as the new one, gives
99.7 % and 40.3 %, which confirms it. No seed now runs the pump below half its
current (three before).

Limits of what is left
----------------------

Per group, the kept version's shares are N1 4.6 %, N2 1.6 %, Np1 3.3 %,
Np2 3.5 %, the pump sink 3.5 % and the cascode bias 0.9 %. Halving the spread again would
need about four times the units in every group, or more drop on the
degeneration resistors, which the 0.665 V supply does not leave.
