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
