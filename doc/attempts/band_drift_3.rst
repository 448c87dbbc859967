band_drift, attempt 3: the same shares, pivoted at 125 C
========================================================

Attempt 2 held a band over temperature at every CI corner, but with its
currents pivoted at 25 C it raised vring at 125 C and took about 30 mV from
the pass device's margin at 0.665 V. Here the shares are kept and the
currents are pinned to their built values at 125 C instead, so the hot
operating point, where the headroom binds, is exactly the built one. The
currents then only fall as the die cools. Again the source is ideal and the
result a study.

Circuit
-------

The scratch copy of attempt 2, with the B-source normalised to 1 at the pivot

.. code-block:: spice

   Bshare na vss I=((1+share_fixed*(temper-25)/300)/(1+share_fixed*(pivot-25)/300)-1)*i(vsfix)
   +               +((1+share_tune*(temper-25)/300)/(1+share_tune*(pivot-25)/300)-1)*(i(vstn)-i(vsvp))

with share_fixed = 0.89, share_tune = 1.56 and pivot = 125. Each current
keeps attempt 2's ratio from -40 to 125 C, but at 25 C the fixed current is
0.77 and the tuning current 0.66 of the built ones, and at -40 C 0.62 and
0.44.

Runs
----

``build/venv/bin/python runs/drift_helper/drift_bench.py --blocks
runs/drift_helper/ideal3 --corner X --dir runs/drift_helper/a3_X --param
share_fixed=0.89 --param share_tune=1.56 --param pivot=125 --headroom``
(schematic, by hand), and the bandwidth from
``runs/drift_helper/model_bandwidth.py`` with the same arguments
(runs/drift_helper/a3_model_X), as in attempt 2.

At ss_hot the drift check stopped. In its held run at 0.735 V and -40 C,
band 1 at vctrl = 0.45 V never settled. Its frequency swings by ±0.07 % with
a period of 9.5 ns (about 105 MHz) and keeps that amplitude after the
settling time is doubled twice, so each window reads 0.12 % of drift against
the bench's 0.1 %. At tt and ff_cold the same swing cost a repeat at 0.735 V
and -40 C and then passed. The ss_hot figure below is from a rerun with the
windows judged settled within 0.25 % (``--drift-settled 0.0025``,
runs/drift_helper/a3s_ss_hot), which the vco bench does not allow.

At 125 C the circuit is the built one, so the ss_hot band map, the headroom
at 0.665 V and 125 C and the ss_hot model figures are the built ones. The
band map was rerun and agrees with the sign-off run of commit a4a9463 within
0.03 % (overlap 6.724 against 6.726 %). The headroom at ss_hot and the ss_hot model bench were not
rerun, and their figures are the sign-off run's.

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift margin (%)
     - Worst case
     - Overlap (%)
     - Reach (%)
     - Local gain (1/V)
     - kvco_ratio
     - Bandwidth (MHz)
     - Phase margin (deg)
     - Headroom (mV)
     - CPU (s)
   * - tt
     - +6.57
     - N = 24, band 2 calibrated at 0.665 V and 125 C, held at 0.735 V and -40 C, both ends
     - 9.85
     - 10.31
     - 0.71 to 1.18
     - 1.48
     - 7.47 to 11.90
     - 55.2
     - 80.8
     - 450 + 233
   * - ss_hot
     - +4.97 (windows within 0.25 %)
     - N = 20, band 2 calibrated at 125 C, held at 0.735 V and -40 C, both ends
     - 6.72
     - 7.20
     - 0.74 to 1.08
     - 1.30
     - 10.02 to 11.16
     - 58.5
     - 72.2
     - about 440 (stopped) + 407
   * - ff_cold
     - +4.54
     - N = 24, band 5 calibrated at 0.735 V and -40 C, held at 0.665 V and 125 C, top end
     - 10.22
     - 8.36
     - 0.59 to 1.11
     - 1.63
     - 6.79 to 11.56
     - 45.1
     - 87.7
     - 513 + 272

The CPU of the stopped run is its wall time, because the bench stopped
before printing its own. The second figure is the rerun's or the bandwidth
run's.

What it showed
--------------

Pinning the hot end keeps the headroom and the hot band map exactly as
built, and the drift margin stays positive at every corner. The cost moves
to the cold side, in three ways.

- The reference current at -40 C is 0.44 to 0.62 of the built one, and
  after a step of vctrl the regulator rings at about 105 MHz at 0.735 V. The
  frequency swing is small, but it does not die out within the bench's
  settling, and the vco bench stops on it at ss_hot. Started at its
  operating point with no step, the same point (ss, 0.735 V, -40 C, band 1,
  0.45 V, runs/drift_helper/wob2_ideal3_ss) swings by ±0.025 % over 40 ns,
  and the built block by ±0.037 % (runs/drift_helper/wob2_base_ss), so the
  step excites a lightly damped mode rather than a steady oscillation. A
  likely cause is the reference's own pole. The reference runs from vring,
  so it sits inside the regulator's loop, and its replica's pole moves down
  with its current. The regulator bench was not run on this copy, so its
  phase margin there was not measured.
- Every band tunes less when cold, because the tuning current falls further
  than the fixed one. The overlap falls from 15.1 to 10.2 % at ff_cold and
  from 12.4 to 9.9 % at tt, and the least local gain at ff_cold is 0.59 /V
  against 0.67 /V in attempt 2.
- The lowest bandwidth falls to 6.79 MHz at ff_cold (N = 20, band 6 locked at
  0.207 V), and the phase margin there to 45.1 deg, just above its limit of
  45.

Next
----

Pivot between the two (or keep 25 C and find the headroom in the
regulator), and build the fixed share from transistors, with its noise
measured. The tuning share stays ideal for now, because the V-to-I's own
current falls with temperature at the top of the range, so a share of 1.56
there needs a tuning stage whose current is set by a PTAT source, not by
vctrl on a bare device (attempt 4).
