band_drift, attempt 2: ideal temperature shares in both reference currents
==========================================================================

The first attempt left vring falling by 20 to 39 mV from -40 to 125 C, and
a band calibrated hot ran 15 to 22 % fast when held cold. Here we keep the
regulator of commit 3c47e84 as it is and give both currents of its reference
a temperature share of their own, with an ideal source, to find the shares
that hold a band's frequency over temperature and to see what they cost in
overlap, gain, bandwidth and headroom. The result is a study, not a block.

Circuit
-------

Three 0 V sources were added in a scratch copy of blocks/vco_regulator.sp to
sense the fixed current (in the source of Nfix), the V-to-I current (in the
source of Nvnen) and the current of Nvp (in its drain). One B-source then
sinks from na

.. code-block:: spice

   Bshare na vss I=(temper-pivot)/300*(share_fixed*i(vsfix)+share_tune*(i(vstn)-i(vsvp)))

so each current is scaled by 1 + share (T - pivot)/300 K. With the pivot at
25 C the circuit at tt is exactly the built one, and a share of 1 is close to
a current proportional to absolute temperature. The source adds no noise, and
no path from vdd.

Finding the shares
------------------

The ring's frequency was measured in band 4 at tt and 0.70 V, at vctrl =
0.2, 0.325 and 0.45 V, at -40 and 125 C (a short driver on the vco bench's
run functions, runs/drift_helper/temp_probe.py, about 65 s of CPU each).
The figure is the cold frequency over the hot one, minus 1.

.. list-table::
   :header-rows: 1

   * - Fixed share
     - Tuning share
     - At 0.2 V (%)
     - At 0.325 V (%)
     - At 0.45 V (%)
   * - 0
     - 0
     - +15.27
     - +17.90
     - +22.41
   * - 1.07
     - 1.07
     - -1.34
     - +0.52
     - +4.10
   * - 1.07
     - 1.50
     - -1.65
     - -1.96
     - +0.12
   * - 1.40
     - 1.07
     - -5.72
     - -2.43
     - +2.06

The fixed share works mostly at the bottom of the range and the tuning share
at the top, so between them they flatten the whole range. A share of 1.07 on
both (the whole reference current scaled alike) already takes the drift from
15 to 22 % down to -1.3 to +4.1 %. What is left grows with vctrl, where the
tuning current is a larger part of the total, so a fixed share alone would
have to differ at each control level. A linear fit of the
four rows that balances the three control levels gives a fixed share of 0.89
and a tuning share of 1.56 (about ±0.7 % left, curvature in vctrl). Those
are the shares run below.

Runs
----

``build/venv/bin/python runs/drift_helper/drift_bench.py --blocks
runs/drift_helper/ideal --corner X --dir runs/drift_helper/a2_X --param
share_fixed=0.89 --param share_tune=1.56 --param pivot=25 --headroom``
(schematic, by hand). The driver imports benches/vco.py and runs its band
map, drift check and headroom run on the scratch blocks, so every figure is
the vco bench's own. Supply pushing was not run. The bandwidth columns come
from ``runs/drift_helper/model_bandwidth.py`` with the same blocks and
parameters (runs/drift_helper/a2_model_X), which runs the model bench's
block measurements and its loop table but no cold start and no jitter
budget. At tt the added current is exactly zero, so its band map repeats the
sign-off run's within 1 ppm and the model was not rerun there. The tt
bandwidth is the sign-off run's of commit a4a9463.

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
     - Headroom (mV)
     - CPU (s)
   * - tt
     - +6.35
     - N = 20, band 6 calibrated at 0.735 V and 125 C, held at 0.665 V and -40 C, top end
     - 12.39
     - 11.45
     - 0.81 to 1.30
     - 1.41
     - 9.60 to 13.22
     - 50.4
     - 433
   * - ss_hot
     - +1.51
     - N = 24, band 1 calibrated at 0.665 V and 125 C, held at 0.735 V and -40 C, bottom end
     - 10.02
     - 6.46
     - 0.78 to 1.23
     - 1.23
     - 10.77 to 13.95
     - 41.1
     - 392 + 248
   * - ff_cold
     - +8.25
     - N = 16, band 14 calibrated at -40 C (either supply), held at 0.735 V and 125 C, both ends
     - 12.36
     - 9.62
     - 0.67 to 1.21
     - 1.58
     - 7.70 to 12.70
     - 58.1
     - 477 + 310

The built design gave -7.06, -8.70 and -7.63 %. The model's phase margin was
56.7 deg at ss_hot and 47.9 deg at ff_cold (at least 45), and the
calibration tolerance it needs 5 and 3 counts. The second CPU figure is the
bandwidth run's.

What it showed
--------------

With both shares, band_drift holds at every CI corner, and band_overlap,
band_reach and the bandwidth window hold with it. The overlap at ss_hot even
rises from 6.7 to 10.0 %, because at 125 C the tuning current gains more than
the fixed one, so each band tunes further. The least drift margin is at
ss_hot in band 1, next to the largest band step. Held at 0.735 V and 125 C
the same band keeps 4.8 %, and at 0.665 V and -40 C 2.7 %, so the supply and
what is left of the temperature drift each take part of it. The lowest
bandwidth moves to ff_cold (7.70 MHz in band 12 locked at 0.228 V, against
9.93 MHz built), where the ring is slower and a low band locks near the
bottom of its range.

The cost is headroom. With the pivot at 25 C the fixed current rises by 30 %
and the tuning current by 52 % at 125 C, vring rises with them, and the pass device's margin at 0.665 V
and 125 C falls by about 30 mV at every corner (80.8, 72.2 and 87.7 mV
built). The regulator's mismatch bench kept only 4.0 mV at ss_hot in the
sign-off run of commit a4a9463, so a hot operating point that moves up this
far would leave that row short unless the regulator gains room. The
regulator's mismatch bench was not run on this copy.

The regulator bench as committed at 98254da (copied to
runs/drift_helper/regulator_head.py) was run on the same circuit with the
shares written in as numbers (runs/drift_helper/reg_a2_X, about 8 s of CPU
a corner). At tt every figure is the built block's. At ss_hot the pass
margin falls from 68.5 to 37.9 mV, the rejection at 10 MHz from 42.8 to
36.7 dB, the loop gain at 10 MHz from 13.2 to 12.9 dB, and noise_vring_nv
rises from 6.45 to 6.68 nV/rtHz. At ff_cold the phase margin falls from
64.1 to 59.2 deg and the noise rises from 5.64 to 5.96 nV/rtHz. Start-up
reads as on the built block in that bench (0.66 % off after 4 us at ss_hot,
1565 ns at ff_cold against 1727 ns), so the shares add no start-up failure
of their own.

Next
----

Keep the shares, but pivot them at 125 C, so that the hot operating point,
where the headroom binds, stays exactly as built and the currents only fall
as the die cools (attempt 3).
