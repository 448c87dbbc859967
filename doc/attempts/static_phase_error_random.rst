static_phase_error_random
=========================

Row: static phase error from pump mismatch under a 15 mV sigma threshold
offset, mean plus three sigma over seeds 1 to 20 at tt. The specification's
stretch limit is 8 ps.

Best figure: 22.3 ps (schematic, ``python3 benches/cp_mc.py --corner tt``,
runs/cp_mc/tt). Each seed's error is its worst mismatch over 0.2 to 0.45 V
times the 42 ps UP/DOWN overlap that the cp testbench measures at tt.

Attempt 1
---------

The pump as it stands, with groups of ten unit devices (see
pump_mismatch_random.rst). The figure was 22.3 ps.

Why it is out of reach
----------------------

The error is the random current mismatch times the overlap. The overlap cannot
shrink much below 40 ps, because the pump's full turn-on at the slow corner is
42 ps. Meeting 8 ps would need a 3-sigma mismatch near 19 %, about a third of
today's, or ten times the device count in every current-setting group.

After the bias rework
---------------------

The bias block was rebuilt from repeated, degenerated units so that the pump's reference current holds under mismatch (ib_cp sigma 6.8 % against 61.5 % before, doc/attempts/bias_mismatch.rst). The pump itself did not change. ``python3 benches/cp_mc.py --corner tt`` then gave 103 % for mismatch_3sigma_pct and 43.3 ps for spe_3sigma_ps. ngspice draws the offsets in order from one seeded stream, and the new bias block draws 147 of them ahead of the pump instead of 29, so every pump device gets another draw. With the bias block's own offsets left out, both the old and the new block give about 56 %, which shows the pump's own spread is unchanged and that 20 seeds sample it coarsely.
