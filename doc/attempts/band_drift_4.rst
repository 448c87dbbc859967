band_drift, attempt 4: the fixed share from a PTAT core
=======================================================

Attempt 2 found the shares with an ideal source. Here the fixed share is
built of transistors, and the tuning share stays ideal, so that we learn
what a PTAT core costs in noise, start-up and tracking over process before
the tuning stage is redesigned.

Circuit
-------

The built fixed current comes from ib_vco, whose bias block is itself a
beta multiplier, so it already rises by 1.24 times from -40 to 125 C at tt
(32.9, 35.6 and 40.8 uA at -40, 25 and 125 C). Attempt 2 multiplied that by
a share of 0.89, which gives 26.5, 35.6 and 52.9 uA, a rise of 2.0 times. A
plain PTAT core rises by only 1.75 times, so the scratch copy subtracts a
copy of the bias current from it:

- A PTAT core of two lvt NMOS at a density ratio of 8 (one device of 4 fins
  against eight repeated ones) over 17 kOhm, with a PMOS mirror and a
  start-up like vref's, gives 3.7, 4.7 and 6.5 uA at -40, 25 and 125 C (tt,
  0.665 V, on its own).
- A PMOS of 96 fins copies twelve times that into an NMOS diode, and an
  NMOS of 4 fins on vbn takes about 20 uA of bias current off the same node.
- The diode (7 fins) has its gate filtered at 80 kHz (400 kOhm and 5 pF)
  with a bypass switch on byp, like the fixed filter, and an NMOS of 8 fins
  on the filtered node sinks the fixed current from na in place of Nfix.

At tt and vctrl = 0.325 V this gives 27.4, 38.0 and 53.8 uA (operating
points with the bias block, runs/drift_helper/opfix_tran6), within 7 % of
attempt 2's currents. The tuning share is the ideal source of attempt 2 on
the tuning current alone (share_fixed = 0, share_tune = 1.56, pivot 25 C).

Band 4 at tt and 0.70 V, cold over hot frequency minus 1 (temp_probe.py,
as in attempt 2):

.. list-table::
   :header-rows: 1

   * - Fixed current
     - At 0.2 V (%)
     - At 0.325 V (%)
     - At 0.45 V (%)
   * - Ideal share of 0.89 (attempt 2)
     - +0.88
     - -0.67
     - +0.64
   * - PTAT core, 7 times, with 4.4 uA from vbf kept
     - +6.05
     - +2.73
     - +2.94
   * - PTAT core, 11 times, less 15 uA of bias current
     - +2.32
     - +0.35
     - +1.33
   * - PTAT core, 12 times, less 20 uA of bias current
     - +1.56
     - -0.27
     - +0.83

The first row of the core shows why the subtraction is needed. Sized for
the same share on its own current, the core missed the bias current's own
rise, and a band drifted by 6 % at the bottom of its range.

Runs
----

``build/venv/bin/python runs/drift_helper/drift_bench.py --blocks
runs/drift_helper/tran6 --corner X --dir runs/drift_helper/a4_X --param
share_fixed=0 --param share_tune=1.56 --param pivot=25 --headroom``
(schematic, by hand), and the bandwidth from
``runs/drift_helper/model_bandwidth.py`` with the same arguments
(runs/drift_helper/a4_model_X). At ff_cold the drift check stopped on a
window at 0.735 V and -40 C (band 6, 0.2 V, 0.14 % of drift after the
settling was doubled twice), and the figure below is from a rerun with
windows judged settled within 0.25 % (runs/drift_helper/a4s_ff_cold), which
the vco bench does not allow.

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
     - +6.92
     - N = 20, band 6 calibrated at 0.735 V and 125 C, held at 0.665 V and -40 C, top end
     - 11.68
     - 10.59
     - 0.79 to 1.25
     - 1.41
     - 8.38 to 13.05
     - 56.6
     - 49.4
     - 544 + 267
   * - ss_hot
     - +4.99
     - N = 16, band 6 calibrated at 0.735 V and 125 C, held at 0.665 V and -40 C, top end
     - 9.56
     - 5.87
     - 0.79 to 1.20
     - 1.23
     - 10.62 to 13.11
     - 57.3
     - 39.4
     - 447 + 248
   * - ff_cold
     - +8.25 (windows within 0.25 %)
     - N = 16, band 14 calibrated at 0.665 V and -40 C, held at 0.735 V and 125 C, both ends
     - 11.94
     - 10.00
     - 0.65 to 1.19
     - 1.59
     - 8.75 to 12.74
     - 50.5
     - 57.3
     - about 590 (stopped) + 497 + 311

The CPU of the stopped run is its wall time. The others are the benches'
own, the second and third being the rerun's and the bandwidth run's.

Regulator
---------

The regulator bench as committed at 98254da (copied to
runs/drift_helper/regulator_head.py and run on a copy of these blocks with
the tuning share written in as numbers and the fixed sink named Nfix, so
that the bench's bias check finds it, runs/drift_helper/reg_t6_X), against
the built block in the same bench (runs/drift_helper/reg_base_X):

.. list-table::
   :header-rows: 1

   * - Corner
     - noise_vring_nv
     - Headroom (mV)
     - Rejection at 10 MHz (dB)
     - Loop gain at 10 MHz (dB)
     - Phase margin (deg)
     - Start-up
   * - tt
     - 6.92 (built 7.11)
     - 124.6 (126.9)
     - 48.0 (48.3)
     - 19.8 (19.9)
     - 69.3 (67.8)
     - 908 ns (171 ns)
   * - ss_hot
     - 6.55 (6.45)
     - 38.2 (68.5)
     - 36.7 (42.8)
     - 12.8 (13.2)
     - 82.8 (83.4)
     - 0.42 % off after 4 us (0.64 %)
   * - ff_cold
     - 5.60 (5.64)
     - 194.1 (181.5)
     - 55.4 (52.9)
     - 24.3 (23.9)
     - 64.6 (64.1)
     - solver stopped at 3.3 ns (1727 ns)

What it showed
--------------

The core gives the share that attempt 2 asked for, and the drift margin
holds at every corner. It is +6.9 % at tt and +5.0 % at ss_hot, where
attempt 2 had +1.5 % with band 1 at the bottom end as its worst case. At
ff_cold it is the same +8.25 %, set by the same case (band 14 held at
0.735 V and 125 C). Overlap, reach and local gain stay close to attempt 2's, with the
reach at ss_hot down from 6.5 to 5.9 %. The bandwidth stays within 8.38 to
13.11 MHz and the phase margin at 50.5 deg or more, against attempt 2's
7.70 MHz and 47.9 deg at ff_cold.

The core costs no noise that the bench can see. Its copy and the
subtracted bias current reach na only through the 80 kHz filter, the
largest contributors stay those of the built block (nd1, nmir, then the
fixed sink), and noise_vring_nv moves by 0.2 nV/rtHz at most.

Three things fail.

- Start-up. The new filter has the 2 us time constant of the fixed one but
  no fast-charge branch, so at tt the ring takes 908 ns to come within 0.1 %
  against the built 171 ns, and at ff_cold the solver stops at 3.3 ns, just
  after pd falls, on node ib_vco. A first cut with 100 kOhm and 20 pF was
  still 5.2 % off after 4 us at tt (runs/drift_helper/reg_t4_tt). At the end
  of the bypass the filtered node sits 0.6 mV below the diode at tt and then
  follows it at 2 us. A PMOS beside the bypass switch made it worse (2222 ns
  at tt, runs/drift_helper/reg_t7_tt), so the switch's drop is not the whole
  cause, and the solver still stopped at ff_cold.
- Headroom at ss_hot. As in attempt 2, vring rises at 125 C, and the pass
  device keeps 38 mV in the regulator bench (68.5 built) and 39.4 mV in the
  vco bench (72.2 built). Rejection at 10 MHz falls by 6 dB there with it.
- Settling at 0.735 V and -40 C. The vco bench's drift check stops on a
  window at ff_cold, as attempt 3's did at ss_hot. Started at its operating
  point with no step, band 6 at 0.2 V there swings by ±0.037 % over 40 ns,
  exactly as on the built block (runs/drift_helper/wob_t6_ff and
  wob_base_ff), so the extra drift in the bench's window most likely
  follows its steps.

Next
----

The tuning share is the part still ideal. The V-to-I's own device (slvt,
4 fins, on its own at 0.45 V) carries 64.4 uA at 25 C and 61.2 uA at
125 C, so it has to come from a stage whose current is set by a PTAT
source and steered by vctrl. An operating-point trial of an slvt pair with
an ideal tail rising 1.4 times per 300 K, its other gate on a diode, rose
by only 1.8 times from -40 to 125 C at the top of the range, against the
2.2 needed, so that tail needs the subtraction used here as well. The
fixed share's filter needs the fast-charge branch of the built one, and the
headroom at 125 C must be found in the regulator or by a pivot above 25 C,
which attempt 3 showed is limited by the cold side.
