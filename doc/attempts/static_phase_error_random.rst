static_phase_error_random
=========================

Row: static phase error from pump mismatch under a 15 mV sigma threshold
offset, mean plus three sigma over seeds 1 to 20 at tt. The specification's
stretch limit is 8 ps.

Best figure: 20.2 ps at tt, 33.0 ps at ss_hot and 18.3 ps at ff_cold
(schematic, ``python3 benches/cp_mc.py --corner X``, one run at each CI
corner, with the balance of each seed's own charges described below), with
the PFD before its keepers were gated by the reset. With the gated PFD the
sign-off runs read 27.3 ps at tt (cp_mc runs at tt alone there): the same
charge out of balance turns into more phase, since the detector's gain fell
from 1.6 to 0.93 times the pump current (doc/blocks/cp.rst).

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

Balance of each seed's charges
------------------------------

The bench no longer multiplies a fixed overlap by the mismatch. In the same
command it drives the pump from the real PFD at vctrl = 0.325 V with fb
aligned to ref and then 20 ps either side, and takes the UP and DOWN charge
of one cycle from the channel currents of the two output cascodes. The
overlap of UP and DOWN comes from the same run (42.2 ps at tt). Each seed
scales the UP and DOWN charges by its own currents over the nominal pump's,
at the control voltage where its mismatch is largest, and its static phase
error is the fb delay at which the two cancel. The figure is the far end of
the mean plus or minus three sigma of the signed errors, so |mean| + 3
sigma. The worst seed's reference spur is estimated from the fundamental of
its cycle current into the filter's impedance at 250 MHz, with a ring gain of
35 GHz/V, which lies above the ring's gain in any band.

.. list-table:: cp_mc bench, schematic, seeds 1 to 20, one run at each corner
   :header-rows: 1

   * - Corner
     - spe_3sigma_ps
     - Mean (ps)
     - Sigma (ps)
     - Worst seed's spur (dBc)
   * - tt
     - 20.2
     - -2.16
     - 6.01
     - -63.2
   * - ss_hot
     - 33.0
     - -7.01
     - 8.66
     - -47.2
   * - ff_cold
     - 18.3
     - -1.87
     - 5.48
     - -62.1

The worst seed's spur stays well inside the locked limit of -32 dBc at every
CI corner. No change of the pump aimed at this row has been tried since the
method changed. A shorter UP/DOWN overlap scales the error down only where
the pump still turns fully on, and at ss_hot its turn-on already takes most
of the 42 ps.
