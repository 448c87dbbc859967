Oscillator
==========

Design
------

The oscillator is a three-stage inverter ring on a regulated supply node,
vring. The regulator (subcircuit vco_regulator in blocks/vco_regulator.sp,
instance Xreg) holds vring to a reference, and vctrl tunes the ring by
moving that reference. Every ring device is 192 fins at l = 80 nm, four
times the minimum length, against flicker noise.

The regulator (its fifth attempt) has an lvt PMOS pass device (8192 fins
at l = 40 nm) from vdd to vring and 192 pF at vring with no series
resistor. Its error amplifier has two stages on tails copied from ib_vco
through a cascoded mirror, and every bias device runs in weak inversion
with at least 50 mV of drain room. The pass device mirrors the second
stage's diode 16 times, so its gate follows vdd. The reference is a replica
of a ring stage at half its size, fed twice the sum of a fixed current
(from ib_vco through an 80 kHz filter) and the V-to-I current of vctrl (an
NMOS and a PMOS whose gm move in opposite directions over the range). The
reference and the V-to-I run from vring through the vsense input, so no
mirror from vdd carries the supply's ripple into it. A timer holds the
filters' transmission-gate bypass for 90 to 210 ns after pd falls, since
the block has no preset input. The attempts note "regulated_ring" gives the
reasons for each choice.

Matched devices are written as repeated units (device lines with the same
terminals, model and size), and a bench that reads one names the first
unit. Runs without mismatch merge each group into its first unit, which
keeps the ring transients' CPU where the fourth regulator had it, and the
mismatch run keeps every unit, so each draws its own offset.

The band bank puts binary ideal capacitors (6.3 fF a unit, scaled by
cscale) on each ring node through NMOS switches to vss, 9 fins a unit. The
base load is mostly the ring's own devices, so the fastest band does not
move with cscale and the ring reaches 6 GHz at the slow corner with margin.

The ring's high level is vring (0.42 to 0.49 V), so the first buffer stage
has a weak rvt PMOS that stays off there and an NMOS four times its width.
Two more inverters give ck full swing. pd turns the pass device off and
parks node a at vss.

+---------+--------------------------------------------------------+
| Port    | Use                                                    |
+=========+========================================================+
| vctrl   | fine tuning, 0.2 to 0.45 V, frequency rises with vctrl |
+---------+--------------------------------------------------------+
| band3:0 | band code, 0 is the fastest, band0 is one unit         |
+---------+--------------------------------------------------------+
| pd      | 1 stops the ring; 9.6 to 28.3 uA of leakage remains    |
|         | (tt, ff_cold, ss_hot), most of it the pass device's    |
+---------+--------------------------------------------------------+
| ib_vco  | PMOS diode (32 fins) for the bias block's 10 uA sink,  |
|         | copied into the regulator's tails and fixed current    |
+---------+--------------------------------------------------------+
| ck      | full-swing output, duty cycle 46 to 56 %, into div4    |
|         | and the outmux                                         |
+---------+--------------------------------------------------------+

Results
-------

Schematic figures by hand from ``build/venv/bin/python benches/vco.py --corner X``
on the block of commit e58dee0, the fifth regulator with its wide tuning
switch (runs/lead/vco7_X;
16 codes, four control voltages from 0.2 to 0.45 V in the band map, ck into
div4 and the outmux's ring inverters, ib_vco sunk at the bias block's own
current, repeated units merged). The sign-off run's figures are in the
README.

+---------+-----------------+------------------+------------+------------+------------------+---------------------+---------+
| Corner  | Overlap min (%) | Reach margin (%) | fmin (GHz) | fmax (GHz) | Local gain (1/V) | Power at 6 GHz (mW) | CPU (s) |
+=========+=================+==================+============+============+==================+=====================+=========+
| tt      | 14.2            | 12.0             | 2.36       | 8.89       | 0.87 to 1.39     | 1.02                | 1005    |
+---------+-----------------+------------------+------------+------------+------------------+---------------------+---------+
| ss_hot  | 8.2             | 6.6              | 1.71       | 7.46       | 0.76 to 1.14     | 0.86                | 959     |
+---------+-----------------+------------------+------------+------------+------------------+---------------------+---------+
| ff_cold | 17.9            | 11.5             | 3.54       | 10.68      | 0.89 to 1.52     | 1.28                | 1034    |
+---------+-----------------+------------------+------------+------------+------------------+---------------------+---------+

The least overlap is between bands 0 and 1 at every corner, where the
binary step is largest. The power includes the regulator's own 1.00 to
1.03 mA. At the four crossings (doc/crossings.rst) overlap, reach, pushing
and headroom hold where the bench ran, and at ff_hot_low the drift check
first stopped on the time step's beat with ck's edges, which the 12-cycle windows of commit e58dee0 average out (doc/crossings.rst).

Supply and temperature
----------------------

The drift check calibrates a band as the search would at each of the four
extremes of supply (0.665, 0.735 V) and temperature (-40, 125 C), at the
corner's process and passives, and holds it at the other three. A case is
judged at the end of the 0.2 to 0.45 V range that binds, and the bench runs
only the end that the points already taken at the held extreme point to,
unless they cannot show that the other end does not bind. Each round of
points is one transient at each extreme.

The pushing runs put 10 mV tones at 10, 50 and 125 MHz on the vco's supply
at once, in the band that holds 5 GHz best, once at each end of the control
range. A fit over one 10 MHz period separates them, since it also holds each
tone's harmonics and the sums and differences of each pair. The headroom run
reads the pass device's drain-source voltage less its saturation voltage at
0.665 V, 125 C, band 0 and vctrl = 0.45 V, with the ring running.

+---------+------------------+---------------------------+----------------------------+---------------+
| Corner  | Drift margin (%) | Pushing, vctrl 0.2 V (%)  | Pushing, vctrl 0.45 V (%)  | Headroom (mV) |
+=========+==================+===========================+============================+===============+
| tt      | -7.06            | 0.0089                    | 0.0172                     | 80.8          |
+---------+------------------+---------------------------+----------------------------+---------------+
| ss_hot  | -8.70            | 0.0098                    | 0.0161                     | 72.2          |
+---------+------------------+---------------------------+----------------------------+---------------+
| ff_cold | -7.63            | 0.0074                    | 0.0138                     | 87.7          |
+---------+------------------+---------------------------+----------------------------+---------------+

Pushing is the worst of the three tones, each scaled to 10 MHz, and meets
0.03 % at every corner (the header ring gave 1.6 to 1.7 %). The supply no
longer moves a calibrated band: between 0.665 and 0.735 V at one
temperature the margin is 9 to 14 %. Temperature still does, because vring
falls by 20 to 39 mV from -40 to 125 C, so the drift row is unmet. The
attempts note "band_drift_1" has the analysis and the trials so far.

Regulator
---------

``make bench-regulator CORNER=X`` runs the regulator on its own, at both ends
of the control range with a 700 Ohm resistor for the ring, and prints vring,
loop gain at 10 MHz, crossover and phase margin, supply rejection at 1, 10,
50 and 125 MHz, the pass device's headroom, the noise at vring with its
largest devices, and the start-up time from pd, in about 8 s of CPU. The
vsense input carries every path back from vring (the amplifier's input and
the reference's supply), so the bench breaks the loop there. The sign-off
runs it at every CI corner with rows of its own, and a second bench
(regulator_mc) runs 20 seeds of threshold mismatch. By hand on the block
of commit 0fe23a1 (schematic, units merged, worst of the two ends,
runs/reg2/reg_X):

+---------+--------------------------+-------------------------+--------------------+---------------+-------------------------+
| Corner  | Loop gain, 10 MHz (dB)   | Phase margin (deg)      | Rejection, 10 MHz  | Headroom (mV) | Noise at vring (nV/rtHz)|
|         |                          |                         | (dB)               |               |                         |
+=========+==========================+=========================+====================+===============+=========================+
| tt      | 26.1                     | 56.7                    | 48.9               | 136.7         | 6.79                    |
+---------+--------------------------+-------------------------+--------------------+---------------+-------------------------+
| ss_hot  | 21.0                     | 68.1                    | 45.2               | 74.2          | 8.35                    |
+---------+--------------------------+-------------------------+--------------------+---------------+-------------------------+
| ff_cold | 30.3                     | 46.1                    | 50.8               | 191.0         | 5.49                    |
+---------+--------------------------+-------------------------+--------------------+---------------+-------------------------+

Start-up takes 24.5 to 45.5 ns, and every bias device keeps at least
61.5 mV above vdsat (Nmira at ss_hot). With mismatch (runs/reg2/regmc_X)
vring moves by 17.0 to 20.6 mV one sigma, every seed stays live, and the
pass margin less three sigma is 73.2, 6.3 and 131.9 mV at tt, ss_hot and
ff_cold. The line regulation at vctrl = 0.45 V is 44.5 to 50.7 dB, short
of the 58 dB that the supply-step row needs, so that row stays unmet. The noise budget carries
the regulator's and the reference's devices into jitter (doc/noise.rst).

Testbench
---------

The ring's output ``ck`` drives the real div4 and the outmux's ring side as
ck sees it: the outmux's inverter whose gates are on ck (making ckn) and the
inverter that ckn drives into ckp, copied by the bench from the outmux in the
cell netlist, with ckp loaded by 1 fF, the flip-flop and gate inputs it
drives in the mux. The rest of the mux sits behind those two inverters on
the loads' own supply. The whole outmux on ck (``rstb`` released at 0.3 ns,
``sel`` low, ``byp`` quiet, so the mux passed the ring) read the same band
map at tt within 0.004 %, with 1 or 2 fF on ckp (runs of the band map by
hand, 2026-12-23), and took 2.1 times the CPU in every ring run: 246 against
118 s for the band map, 572 against 238 s for the whole bench at tt, with
every figure of the bench the same to four digits. ``make vco-whole-mux
CORNER=tt`` at commit 641fcec repeated the whole bench with the whole outmux:
its band map lay within 0.0031 % of the sign-off run of commit 76cb652, every
figure agreed to four digits, and it took 551 s of CPU against that run's 227 s.
The loads sit on their own
supply, so the vco's supply current stays its own, and they power up from a
100 ps ramp. The sweep holds vctrl and steps through the codes, up at one
level and down at the next, because vring follows a step of vctrl only at
the regulator's closed-loop bandwidth while a band change moves it little.
Each run of control levels with up to 32 points is one transient whose time
step gives 50 steps to the fastest cycle in it, but never more than 2.5 ps.
A run settles 12 ns from its operating point, 1 ns after a band change and
12 ns after a 0.05 V step of vctrl, plus 3.5 ns times the log of a larger
step's ratio to 0.05 V. The bench's own map takes four control levels
(0.2, 0.283, 0.367 and 0.45 V) since the sign-off run of commit ad18870,
which took six, and other benches call ``tuning()`` with their own. The edges of ck into the loads take 5 to 6.5 ps
(tt), and with longer steps ngspice strode over one soon after start-up and
stopped with "timestep too small". A run that still stops that way is
repeated at half its step, twice at most, and the bench fails after that.
The ring takes no current from ib_vco, so the transients sink the bias
block's current there from a DC source, set from an operating point of the
bias block and the vco together (10.1 uA at tt). The bias block would
double the cost of every time step and change no figure.
One probe run sizes the settle times and windows. It visits codes 0 and 15
at both ends of the control range and raises vctrl but never lowers it,
because after a step from the fastest corner to the slowest the ring still
read 25 % fast 15 ns later. Every window then holds 4.5 cycles of its own
point, with frequency taken as linear in vctrl between the probe's ends.
The probe waits 10 ns after its step of vctrl (20 ns before). A ring that is
still rising there reads slow, which only lengthens the windows, and the
probe needs its periods within 5 %. The ss_hot step response above (0.2 %
of a 0.05 V step left after 10 ns), scaled to the probe's 0.25 V step, gives
about 1 %. The probe run went from 47 to 37 ns and from 26 to
21 s of CPU at tt, and the bench from 518 to 497 s
(``runs/cpu2_helper/vco_tt_before`` at commit 83c4b88 against
``runs/cpu2_helper/vco_tt_probe``). overlap_min_pct moved from 12.394 to
12.390, reach_margin_pct from 11.443 to 11.448 and drift_margin_pct from
-7.0591 to -7.0589, and the pushing and headroom figures stayed the same to
six digits. At ff_cold the bench before and after the change
(``runs/cpu2_helper/vco_ff_cold_before`` and ``runs/cpu2_helper/vco_ff_cold``)
took 592 and 512 s, but most of that difference came from the drift runs.
The earlier run repeated three of them with their settling doubled and the
later run one, since a window at 665mv_m40c or 735mv_m40c can read 0.11 %
of drift even with its settling doubled. overlap_min_pct moved from 15.134 to 15.101,
reach_margin_pct from 7.539 to 7.538 and drift_margin_pct from -7.633 to
-7.635, and pushing and headroom stayed the same. At ss_hot the bench took
452 s (``runs/cpu2_helper/vco_ss_hot``, commit f763405) and gave 6.73 %
overlap, 7.20 % reach, -8.70 % drift margin, 0.0141 % pushing and 72.2 mV
headroom. Sizing each drift run's step by its points' own control levels
instead of each band's top was also tried, and it was dropped because one
window at 735mv_m40c then failed the 0.1 % check, as the comment in
``drift_run`` records. The 2.5 ps cap also holds the pushing figure. The
deck of the 0.2 V pushing run at tt, rerun by hand with a 3.3 and a 4 ps
cap, read 0.00671 and 0.00687 % at 10 MHz against 0.00624 %.
Every window must hold at
least three whole cycles, and
its last two cycles must agree with its first two within 0.6 %, or the bench
fails. Pairs are compared because div4's first stage loads alternate cycles
differently, so neighbouring periods differ by up to 0.65 % (tt_cold_high)
even when the ring has settled. With the earlier 2 fF load on ck, a run with
twice the windows and steps moved the figures by less than 0.1 % (tt). A
second run takes the operating point with pd asserted for the power-down
current. Other benches get the band map from ``tuning(ctx, codes, vctrls)``,
so every bench that calls it needs div4 and outmux in its cells, and it
fails without them, or when the outmux has no inverter pair from ck to ckn
and from ckn to ckp.

Every step is capped at 2.5 ps, so CPU time follows simulated time. With
the regulator in the block a time point costs about 1.5 times what it did
with the header ring. At tt (runs/v2/vco_tt, 819 s of CPU in all, with the
earlier 20 ns start and 2 ns band settling) the band map took 278 s, the
drift check 369 s in eight runs (one repeated with its settling doubled),
the pushing runs 154 s and the headroom run 18 s. At ss_hot with the
settling above the whole bench took 741 s (runs/v2/vco_ss_hot).

Design failures met
-------------------

Tuning flattened at the top of the range.
   At ss_hot the local gain fell to 0.6 of its peak at vctrl = 0.45 V. The mirror
   output sits only 0.13 V below vdd there and its diode ran at 0.4 V VSG,
   so the mirror left saturation. The diode and mirror went to l = 80 nm
   and 128/384 fins, which brings the overdrive under 0.1 V.

The tuning share had to be larger than planned.
   With the header's gate at vss the header behaves as a resistor and takes
   back about a quarter of any current injected into vring, and the ring's
   frequency only goes as the 0.5 to 0.6 power of its current. A +-10 %
   range needs the V-to-I output to swing about half the ring current. The
   header still carries the larger share at mid range (55 % at ss_hot,
   61 % at tt, 65 % at ff_cold).

Tuning range halved at hot corners with a bias-referenced offset.
   The first offset current came from ib_vco. It rises with temperature
   (6.4 uA at ss_cold, 16.5 uA at ff_hot_low), which raised the fixed part
   of the ring current at 125 C and left ss_hot and ff_hot_low at +-9 %
   while the cold corners tuned +-16 %. At ff_cold_slowpass it fell short
   of the PMOS current at 0.2 V and the local gain ratio reached 2.07. The
   replica offset brings the least tuning of every corner to 11.8 to
   15.8 %.

The slowest band was too fast at ff_cold.
   With the first bank (unit 0.14 of the base), band 15 started at 4.32 GHz
   at ff_cold, so 4 GHz was out of reach. cscale shrinks the band capacitors
   there while the device load stays. The ring was slowed by a weaker header
   and the unit raised to about 0.17, which puts ff_cold's band 15 at
   3.57 GHz and keeps 6 GHz inside band 0 at ss_hot.

Duty cycle of 60 %.
   The first buffer stage had equal NMOS and rvt PMOS, which put its
   threshold above mid-swing of the 0.45 V ring. Eight NMOS fins against two
   PMOS fins give 47 to 55 % at every corner.

Bench over its CPU budget.
   A fixed 2 ps step over all codes took 168 s at ff_cold, and the bias
   block costs half of every time step. The schedule now scales with the
   measured period, each group of codes gets its own step, and a corner
   takes about 65 s.

Timestep too small with the real loads.
   With div4 and the outmux on ck, the slow groups of codes stopped with
   "timestep too small" early in the run, naming node band0, which was only
   the first free node in the deck. Steps of 3.8 ps and more strode over
   ck's 5 to 6.5 ps edges into the mux. Every step is now capped at 2.5 ps
   and the bias block's sink is taken from its operating point, so no group
   needs a retry at tt, ss_hot or ff_cold.

Settling check tripped by the divider load.
   At tt_cold_high the bench stopped with "period still moving" at code 0
   and 0.25 V (109.88 to 109.17 ps). The periods alternated by 0.65 %,
   because div4's first stage toggles on every other cycle and loads them
   differently, while their pairs agreed within 0.1 %. The check now compares
   pairs of cycles, and each window holds 4.5 cycles of the code's slowest
   point, so it has at least three.

Transient reported as stopped early.
   The framework's end-time check compares against a value that ngspice
   echoes with five digits, so a stop time such as 22.4930316 ns failed by
   a few femtoseconds. Stop times are rounded up to a 10 ps grid.

Frequency drift after a band change.
   For about a nanosecond after a bank switch opens, its floating node is
   pumped up through the switch's reverse conduction, and the frequency
   moves by 0.5 %. From the operating point it takes a few nanoseconds.
   The bench settles 2 ns after each code change and 5 ns at the start of
   each run.
