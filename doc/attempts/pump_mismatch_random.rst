pump_mismatch_random
====================

Row: UP/DOWN current mismatch with a 15 mV sigma threshold offset on every
device, mean plus three sigma over seeds 1 to 20 at tt. The specification's
stretch limit is 2 %.

Best figure: 53.0 % (schematic, ``python3 benches/cp_mc.py --corner tt``,
runs/cp_mc/tt). The sigma of the mid-range mismatch is 21.6 %.

Attempt 1
---------

The pump as it stands: every current-setting group (input diode, both tails,
the 40 uA copy, the NMOS diode, both mirrors) is ten unit devices at gm/ID 13
to 17, and the regulated cascodes hold the output drains at replicas of the
input side. The figure was 53.0 % (worst seed 47 %). Three seeds ran the
whole pump below half its nominal current because the bias block's own
offsets moved its 8 uA sink.

Why it is out of reach
----------------------

Eight independent groups set the UP/DOWN ratio. With 15 mV on each unit and
gm/ID near 15, one unit carries about 22 % current sigma, a group of ten about
7 %, and the eight groups about 20 %, which the run confirms. Offsets of the
two cascode amplifiers add to this, because the mirrors sit 0.1 V from their
rails, where 1 mV of drain error is 0.3 % of current. A 3-sigma figure of 2 %
needs a sigma near 0.7 %, about 30 times lower, or about 900 times the device
count. That does not fit the loop's device and CPU budget.

After the bias rework
---------------------

The bias block was rebuilt from repeated, degenerated units so that the pump's reference current holds under mismatch (ib_cp sigma 6.8 % against 61.5 % before, doc/attempts/bias_mismatch.rst). The pump itself did not change. ``python3 benches/cp_mc.py --corner tt`` then gave 103 % for mismatch_3sigma_pct and 43.3 ps for spe_3sigma_ps. ngspice draws the offsets in order from one seeded stream, and the new bias block draws 147 of them ahead of the pump instead of 29, so every pump device gets another draw. With the bias block's own offsets left out, both the old and the new block give about 56 %, which shows the pump's own spread is unchanged and that 20 seeds sample it coarsely.
