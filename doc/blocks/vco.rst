Oscillator
==========

Design
------

The oscillator is a three-stage inverter ring on a starved supply node,
vring. Two sources feed vring in parallel. A PMOS header with its gate at
vss carries the fixed share, about 60 % of the ring current at mid range,
and depends on no resistor or capacitor. A voltage-to-current stage driven
by vctrl adds the tuning share through a PMOS mirror of gain 3. Every ring
device is 192 fins at l = 80 nm, four times the minimum length, against
flicker noise.

The V-to-I stage sums an NMOS (slvt, gate at vctrl) and a PMOS (lvt, gate
at vctrl) into one diode. Over 0.2 to 0.45 V the NMOS gm rises while the
PMOS gm falls, so the local gain of the ring varies by about 1.5x at most
over the range (1.54 at tt_cold_high), where an NMOS alone would vary by 3
to 7x. The
diode current is offset + In - Ip, and the offset comes from a replica of
the tuning PMOS at full drive, mirrored at 0.58. It tracks the PMOS current
it has to cover over process and temperature.

The band bank puts binary ideal capacitors (8.4 fF a unit, scaled by
cscale) on each ring node through NMOS switches to vss, 12 fins a unit. The
base load is mostly the ring's own devices, so the fastest band does not
move with cscale and the ring reaches 6 GHz at the slow corner with margin.
The unit is about 0.17 of the base load, which gives a step of 13 % between
bands 0 and 1 at tt and mid control.

The ring's high level is vring (0.42 to 0.55 V), so the first buffer stage
has a weak rvt PMOS that stays off there and an NMOS four times its width.
Two more inverters give ck full swing. pd turns the header, the replica and
the V-to-I off, pulls the mirror gate to vdd and parks node a at vss. The
ring restarts within a quarter of a nanosecond after pd falls.

+---------+--------------------------------------------------------+
| Port    | Use                                                    |
+=========+========================================================+
| vctrl   | fine tuning, 0.2 to 0.45 V, frequency rises with vctrl |
+---------+--------------------------------------------------------+
| band3:0 | band code, 0 is the fastest, band0 is one unit         |
+---------+--------------------------------------------------------+
| pd      | 1 stops the ring, supply current below 1.2 uA          |
+---------+--------------------------------------------------------+
| ib_vco  | PMOS diode (3 fins) for the bias block's 10 uA sink    |
+---------+--------------------------------------------------------+
| ck      | full-swing output, duty cycle 47 to 55 %, into div4    |
|         | and the outmux                                         |
+---------+--------------------------------------------------------+

The ring takes no current from ib_vco. We tried a bias-referenced offset
first (see below), and a bias current rises with temperature where the
offset has to fall. The diode stays because the bias block sinks 10 uA
there, so there is no bias filter in the block and no start-up short to
time. The header and the replica see the full supply, so the ring's
frequency follows vdd closely (see "Supply and temperature" below).

Results
-------

Schematic figures from ``build/venv/bin/python benches/vco.py --corner X --dir runs/vco/X``
at commit dda12d5 (16 codes, six control voltages from 0.2 to 0.45 V, ck into
div4 and the outmux, ib_vco sunk at the bias block's own current). CPU time
is one thread, band map only, on a shared machine.

+--------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| Corner       | Overlap min (%) | Reach margin (%) | fmin (GHz) | fmax (GHz) | Tune min (%) | Local gain (1/V) | Power at 6 GHz (mW) | CPU (s) |
+==============+=================+==================+============+============+==============+==================+=====================+=========+
| tt           | 16.8            | 14.1             | 2.10       | 9.86       | 14.2         | 0.96 to 1.67     | 0.58                | 408     |
+--------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| ss_hot       | 12.0            | 8.9              | 1.30       | 7.65       | 13.8         | 0.90 to 1.61     | 0.40                | 376     |
+--------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| ff_cold      | 19.2            | 10.8             | 3.57       | 12.46      | 13.4         | 0.85 to 1.62     | 0.96                | 291     |
+--------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+

The crossings below come from the bench before commit dda12d5, with the
same loads, and their CPU time is the whole bench, which then ran the band
map alone.

+--------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| Corner       | Overlap min (%) | Reach margin (%) | fmin (GHz) | fmax (GHz) | Tune min (%) | Local gain (1/V) | Power at 6 GHz (mW) | CPU (s) |
+==============+=================+==================+============+============+==============+==================+=====================+=========+
| tt_hot_low   | 14.3            | 10.1             | 1.90       | 8.45       | 12.9         | 0.85 to 1.54     | 0.49                | 376     |
+--------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| tt_cold_high | 17.5            | 13.8             | 2.44       | 11.59      | 14.3         | 0.94 to 1.74     | 0.79                | 473     |
+--------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+

The least overlap is between bands 0 and 1 in every run, where the binary
step is largest. The bench before commit dda12d5 gave 16.80 % overlap and
14.07 % reach at tt (runs/vco/base_tt), against 16.81 % and 14.06 % now,
and the shorter windows at the fast end of each band moved the least local
gain from 0.91 to 0.96 per volt. Against a run of an earlier bench at tt with
2 fF on ck and shorter windows (16.9 % overlap, 14.0 % reach, 0.59 mW),
overlap, reach, range and power moved by less than 1 %. The drift of a
calibrated band between tt_hot_low and tt_cold_high is given in the
crossings note, under "Band drift over supply and temperature". The
crossings other than these two have not been run with the real loads.
The earlier bench, with 2 fF on ck and before the bias block's last rework,
gave these figures:

+------------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| Corner           | Overlap min (%) | Reach margin (%) | fmin (GHz) | fmax (GHz) | Tune min (%) | Local gain (1/V) | Power at 6 GHz (mW) | CPU (s) |
+==================+=================+==================+============+============+==============+==================+=====================+=========+
| ss_hot           | 12.1            | 8.9              | 1.30       | 7.64       | 13.8         | 0.90 to 1.63     | 0.41                | 57      |
+------------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| ff_cold          | 19.2            | 10.8             | 3.57       | 12.47      | 13.4         | 0.88 to 1.63     | 0.96                | 63      |
+------------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| ss_cold          | 15.3            | 12.8             | 1.43       | 9.40       | 15.8         | 1.06 to 1.85     | 0.47                | 62      |
+------------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| ff_hot_low       | 15.7            | 11.4             | 2.77       | 9.11       | 11.8         | 0.74 to 1.42     | 0.64                | 68      |
+------------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| ss_hot_fastpass  | 16.6            | 11.1             | 1.77       | 7.64       | 13.8         | 0.90 to 1.57     | 0.38                | 72      |
+------------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+
| ff_cold_slowpass | 15.9            | 13.7             | 2.69       | 12.46      | 13.4         | 0.88 to 1.69     | 1.03                | 65      |
+------------------+-----------------+------------------+------------+------------+--------------+------------------+---------------------+---------+

In those runs the worst ratio of local gains in one band was 1.49
(ss_cold). The local gain, df/dV over f, is above the 0.8 per volt of the
loop plan. The hot corners and band 0 set the least tuning, and the cold
corners and the slow bands tune about 1.3x more. At tt it is about 1.5 per
volt near mid range in the bands used for 5 and 6 GHz, so the loop must be
designed from the measured local gain (tuning.csv in the run folder).

Supply and temperature
----------------------

Because the header and the V-to-I mirror feed vring straight from vdd, the
ring follows the supply. The vco bench measures this at its corner in two
ways.

The drift check calibrates a band as the search would at each of the four
extremes of supply (0.665, 0.735 V) and temperature (-40, 125 C), at the
corner's process and passives, and holds it at the other three. A case is
judged at the end of the 0.2 to 0.45 V range that binds. A ring that slows
when hot and at low supply binds at the top end there, and at the bottom end
when cold and at high supply. The bench runs only the end that the points
already taken at the held extreme point to. It then shows from the same
points that the other end cannot set the least margin, because frequency
falls with code and rises with vctrl, and runs the other end too wherever
it cannot. The figure fails if any case is left open. For example, at tt
band 5, calibrated for 6 GHz cold at the high supply, is run only at its top
end hot at the low supply, where it stops 16.3 % short of the target.

Each round of points is one transient at each extreme, with a nanosecond of
settling after a step of band or vctrl. In the tt run the ring was within
0.04 % of its settled frequency 1 ns after a band change. The second round
takes its codes from the band map scaled to the extreme's first points. Two
rounds were enough at tt and ss_hot, and ff_cold took a short third round
at three of the extremes.

The pushing run puts 10 mV tones at 10, 50 and 125 MHz on the vco's supply
at once, with the ring at 5 GHz. A fit over one 10 MHz period separates
them, since it also holds each tone's harmonics and the sums and differences
of each pair.

+---------+------------------+---------------------+------------------------+-------------------------+
| Corner  | Drift margin (%) | Pushing, 10 MHz (%) | 50 MHz, scaled (%)     | 125 MHz, scaled (%)     |
+=========+==================+=====================+========================+=========================+
| tt      | -16.33           | 1.730               | 0.347                  | 0.139                   |
+---------+------------------+---------------------+------------------------+-------------------------+
| ss_hot  | -18.19           | 1.628               | 0.329                  | 0.131                   |
+---------+------------------+---------------------+------------------------+-------------------------+
| ff_cold | -14.24           | 1.595               | 0.320                  | 0.128                   |
+---------+------------------+---------------------+------------------------+-------------------------+

Both rows miss at every corner, against 0 % and 0.03 %, so both stay listed
in signoff/pending until the ring has a regulated supply of its own. The
regulators tried so far are described in the attempts note
"regulated_ring". The figures come from ``build/venv/bin/python benches/vco.py --corner X
--dir runs/vco/X`` at commit dda12d5 (schematic, by hand). The bench before
it gave -16.4 % and 1.73 % at tt.

Regulator
---------

The ring's regulated supply is designed on its own bench first, as the
subcircuit vco_regulator in blocks/vco_regulator.sp, and is not yet part of
this block. Its vsense input carries every path back from vring (the
amplifier's input and the reference's supply), so the bench breaks the loop
there, and in the block vsense is tied to vring. ``make bench-regulator CORNER=X``
runs it at both ends of the control range with a 700 Ohm resistor for the
ring and prints vring, loop gain at 10 MHz, crossover and phase margin,
supply rejection at 1, 10, 50 and 125 MHz, the pass device's headroom, the
noise at vring with its largest devices, and the start-up time from pd, in
about 5 s of CPU.

The sign-off runs the bench at every CI corner with four rows of its own
(pass margin, loop gain, phase margin and start-up). By hand
on the fourth attempt (schematic, worst of the two ends):

+---------+--------------------------+-------------------------+--------------------+---------------+-------------------------+
| Corner  | Loop gain, 10 MHz (dB)   | Phase margin (deg)      | Rejection, 10 MHz  | Headroom (mV) | Noise at vring (nV/rtHz)|
|         |                          |                         | (dB)               |               |                         |
+=========+==========================+=========================+====================+===============+=========================+
| tt      | 19.9                     | 67.8                    | 48.3               | 126.9         | 7.11                    |
+---------+--------------------------+-------------------------+--------------------+---------------+-------------------------+
| ss_hot  | 13.2                     | 83.4                    | 42.8               | 68.5          | 6.45                    |
+---------+--------------------------+-------------------------+--------------------+---------------+-------------------------+
| ff_cold | 23.9                     | 64.1                    | 52.9               | 181.5         | 5.64                    |
+---------+--------------------------+-------------------------+--------------------+---------------+-------------------------+

Run by hand with the ring, band bank and buffer of this block on it and a
10 mV tone at 10 MHz on its supply, the ring moved by 0.0039 to 0.0179 %
over the three CI corners, bands 0, 5 and 15 and both ends of the control
range, against the pushing row's 0.03 %. It is not yet part of this block,
so the vco bench still measures the header ring. The attempts note
"regulated_ring" has the design, every figure and what comes next.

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
100 ps ramp. Each group of four codes
is one transient whose time step gives 50 steps to the fastest cycle in it,
but never more than 2.5 ps. The edges of ck into the loads take 5 to 6.5 ps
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
point, with frequency taken as linear in vctrl between the probe's ends, and
settles for one cycle of the code's slowest point. Every window must hold at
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

Every step is capped at 2.5 ps, so CPU time follows simulated time, at 2.5
to 4.5 ms a time point on a shared machine. At tt (runs/vco/tt, 897 s of
CPU in all) the band map took 408 s for 23 ns of probe and 179 ns in four
groups, the drift check 299 s for 153 ns in eight runs, and the pushing run
190 s for 106 ns. The bench before commit dda12d5 ran the probe as four
runs of 33 ns in all, each drift point as a run of its own of 8 ns, and the
tones in two runs of 152 ns, and took about 1,200 s at tt in the sign-off
run. ss_hot took 764 s (runs/vco/ss_hot) and ff_cold 784 s
(runs/vco/ff_cold).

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
