Loop filter and loop gain
=========================

Design
------

The filter is the usual second-order passive network on vctrl: R1 in series
with C1 to vss, and C2 from vctrl to vss. The parts are ideal and scaled by the
corner's rscale and cscale.

=====  ==========  =====================================
Part   Value       At tt
=====  ==========  =====================================
R1     7.5 kOhm    zero at 3.60 MHz
C1     5.9 pF
C2     0.49 pF     pole at 47.0 MHz (C1/C2 = 12)
=====  ==========  =====================================

The plan put the unity-gain frequency at 10 MHz for a ring gain of 4 GHz/V.
The header ring measured 5.1 to 9.3 GHz/V at the lock points, and with the
first values (8.5 kOhm, 6.75 pF, 0.56 pF) the crossover sat at 13 to 19 MHz,
so R1 was halved and both capacitors doubled (4.25 kOhm, 13.5 pF, 1.12 pF).
The regulated ring tunes more slowly, and with those values the crossover
fell to 5.8 to 7.8 MHz at tt and the jitter at ss_hot reached 4.05 ps. R1 is
now 1.76 times and both capacitors 1/2.3 of those, which raises the
crossover by 1.76 and the zero and the pole by 1.3, and keeps the pole 13
times the zero. In the sign-off run of commit ad18870 the model bench gives
9.7 to 13.8 MHz of crossover and 52.7 to 58.4 deg of phase margin over the CI
corners. The pump current stays at 40 uA, so the pump's operating points do
not move.

The filter bench (``make bench-lpf``, benches/lpf.py) drives an AC current
into vctrl with preset low and reads the zero, the pole and the largest phase
lead of the impedance over an integrator, 59.0 deg for a ratio of 13.0. Row
filter_phase_lead holds it at 50 deg or more at every corner, and the planted
fault lpf_c2_decimal_slip (C2 entered ten times too large, 22 deg) aims at
it, so the fault reruns a bench of about a second instead of the model bench.

While preset is high, transmission gates tie both vctrl and the C1 node
(zero) to vmid, and preset's inverter is inside the block. Because C1 is held
as well, no R1 C1 tail follows the preset. The gates are lvt, since rvt gates
are 19 kOhm a fin at ss_hot with vmid near mid-rail. When they are open, each
device sees a negative VGS over the whole control range, and a fin leaks
under 0.1 nA at ff and 125 C.

=============  =====  =========================  ===========================
Gate           Fins   On resistance at ss_hot    Time constant at ss_hot
=============  =====  =========================  ===========================
vctrl to vmid  4 + 4  2.7 kOhm                   1.6 ns with C2
zero to vmid   16+16  0.7 kOhm                   5.0 ns with C1
=============  =====  =========================  ===========================

The bias bench pulls the real block from either end of the control range, and
its settling figures are in the bias generator note. The behavioural filter
has the same parts and two switches with these on resistances.

========  =========  ==============================================
Port      Direction  Function
========  =========  ==============================================
vctrl     inout      pump output and ring control
vmid      in         preset level from the bias block
preset    in         1 ties vctrl and the C1 node to vmid
========  =========  ==============================================

Loop gain
---------

``moorclock/loopgain.py`` computes the open-loop gain

    G(s) = Icp / (2 pi) * Z(s) * 2 pi Kvco / (N s),
    Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))

with R1, C1 and C2 read from the filter netlist and scaled by the corner. Kvco
is the local slope of the vco bench's tuning table at each band's lock point,
taken between the two table points around it. The band search ends on the
pair of bands around the target at vmid and keeps the one whose count is
nearer 64, so those are the bands that matter. Every other band that reaches
the target between 0.2 and 0.45 V is listed in the worst case too.

For example, the command

    build/venv/bin/python -m moorclock.loopgain --tuning runs/vco/tt/tuning.csv --icp-ua 40.7 --corner tt

prints one line for every N and every band that reaches N times 250 MHz, then
the band steps and the calibration tolerance.

The table below is from the schematic. The tuning tables come from one vco
bench run at each corner, with ck loaded by 2 fF (the bench's load before it
took div4 and the outmux). Icp is the mean of the cp bench's i_up_ua and
i_dn_ua at the same corner (40.7, 38.0 and 47.3 uA), and the search level is
the bias bench's vmid_v (0.322, 0.306 and 0.338 V). Count is the band's
unquantised count at vmid over a 64-cycle window. A later vco run at tt with
ck loaded by div4 and the outmux moved no crossover by more than 0.16 MHz.

=======  ===  ======  ========  =====  =========  ======
Corner   N    Band    Kvco      Count  Crossover  Margin
                      (GHz/V)          (MHz)      (deg)
=======  ===  ======  ========  =====  =========  ======
tt       16   7       6.20      66.4   9.87       59.1
tt       16   8       6.16      61.4   9.82       59.1
tt       20   4       7.62      69.0   9.73       59.0
tt       20   5       7.60      62.8   9.70       59.0
tt       24   2       7.02      71.4   7.73       58.2
tt       24   3       8.91      63.9   9.50       59.0
ss_hot   16   3       5.80      65.4   9.80       57.6
ss_hot   16   4       5.23      57.4   8.97       58.2
ss_hot   20   1       5.73      70.7   8.00       58.8
ss_hot   20   2       6.88      60.2   9.38       57.9
ss_hot   24   0       6.27      69.8   7.38       59.0
ss_hot   24   1       7.21      58.9   8.33       58.6
ff_cold  16   15      6.45      70.3   10.18      56.7
ff_cold  20   12      7.74      64.3   9.84       56.4
ff_cold  20   13      7.09      61.4   9.15       55.5
ff_cold  24   8       9.27      66.2   9.83       56.3
ff_cold  24   9       8.40      62.6   9.05       55.3
=======  ===  ======  ========  =====  =========  ======

Over every band that reaches its target, the crossover stays within 7.4 to
10.5 MHz and the margin is at least 52.6 deg (ff_cold, N = 24, band 11 at
0.435 V). The first values gave 13.3 to 19.2 MHz and 49.3 deg. At ff_cold,
N = 16, band 15 is the slowest band and still runs 10 % fast at vmid, so the
search can only keep it.

Calibration tolerance
---------------------

The search's tolerance T is half the largest step between the two bands
around a target at vmid, in counts of a 64-cycle window, rounded up, plus one
count for the window's quantisation. The step is taken over the mean of the
pair, so half of it in counts is exactly the farthest the nearer band can sit
from 64. Where the target lies beyond the end of the bank, the end band's own
offset counts instead.

=======  ===========  ===========  ===========  ====================  ==
Corner   4 GHz        5 GHz        6 GHz        Largest, in counts    T
=======  ===========  ===========  ===========  ====================  ==
tt       7.85 %       9.34 %       11.11 %      3.56                  5
ss_hot   12.96 %      15.95 %      16.99 %      5.44                  7
ff_cold  band 15      4.61 %       5.63 %       6.33 (band 15 alone)  8
=======  ===========  ===========  ===========  ====================  ==

T = 8 covers the three corners, and it is set by the end of the bank at
ff_cold rather than by a step. Without that case the largest step (ss_hot,
6 GHz) would give T = 7. The crossings were not run with this table, and a
step above 21.9 % or an end band more than 7 counts off would need T = 9.
