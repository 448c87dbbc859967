pump_mismatch_random
====================

Row: UP/DOWN current mismatch with a 15 mV sigma threshold offset on every
device, mean plus three sigma over seeds 1 to 20 at tt. The specification's
stretch limit is 2 %.

Best figure: 72.6 % with the pump's devices split into single-fin units
(attempt 4 below), and 95.5 % for the pump as it stands. Both come from
``python3 benches/cp_mc.py --corner tt`` on the schematic, the first on a
copy of the block netlists.

How the bench measures it
-------------------------

Each seed's pump and bias block get their own offsets, and the DC currents
are swept over 0.2 to 0.45 V with the UP switches on and then the DOWN
switches on. A seed counts with its sign at the control voltage where its
mismatch is largest. The figure is the far end of the mean plus or minus
three sigma over the seeds, so |mean| + 3 sigma. Up to attempt 3 the bench
took the mean plus three sigma of the magnitudes, which for a spread centred
on zero reads about 13 % under three sigma.

.. list-table:: cp_mc bench at tt, schematic, seeds 1 to 20
   :header-rows: 1

   * - Attempt
     - Change
     - mismatch_3sigma_pct
     - Sigma at 0.325 V (%)
   * - 1
     - pump of ten-unit groups, magnitudes
     - 53.0
     - 21.6
   * - 2
     - bias block of repeated units, magnitudes
     - 103.1
     - 41.7
   * - 3
     - vmid buffer that sinks, magnitudes
     - 86.6
     - 27.3
   * - 3, signed
     - same draw, read with the signed statistic
     - 95.5
     - 27.3
   * - 4
     - single-fin units in the pump
     - 72.6
     - 20.3

Attempt 1
---------

The pump as it stands: every current-setting group (input diode, both tails,
the 40 uA copy, the NMOS diode, both mirrors) is ten unit devices at gm/ID 13
to 17, and the regulated cascodes hold the output drains at replicas of the
input side. The figure was 53.0 % (worst seed 47 %). Three seeds ran the
whole pump below half its nominal current because the bias block's own
offsets moved its 8 uA sink.

Attempts 2 and 3, the bias block's reworks
------------------------------------------

The bias block was rebuilt from repeated, degenerated units so that the
pump's reference current holds under mismatch (ib_cp sigma 6.8 % against
61.5 % before, see the attempts note "bias_mismatch"). The pump itself did
not change, yet the figure went to 103 %. ngspice draws the offsets in order
from one seeded stream, and the new bias block draws 147 of them ahead of the
pump instead of 29, so every pump device gets another draw. With the bias
block's own offsets left out, both the old and the new block give about 56 %,
which shows the pump's own spread is unchanged and that 20 seeds sample it
coarsely. The vmid buffer rework drew four more offsets ahead of the pump and
gave 86.6 % for the same reason.

The same draw read with the signed statistic gives 95.5 %. The spread of the
seeds is not normal. Ten of them lie within 9 % and nine beyond 20 %, with the
worst at 70 %.

Where the spread comes from
---------------------------

We offset one pump device at a time by +15 mV and read the change of the
mismatch at 0.325 V. Added in quadrature over all devices, these give a
sigma of 26.7 %, close to the 27.3 % of the seeds. The largest shares:

.. list-table:: One-sigma mismatch of each device group at 0.325 V, tt, schematic
   :header-rows: 1

   * - Group
     - Units
     - Sigma (%)
   * - DOWN mirror input (Nnmi)
     - 10
     - 9.8
   * - DOWN mirror output (Nnmo)
     - 10
     - 9.7
   * - UP tail (Nntl)
     - 10
     - 8.8
   * - NMOS diode of the 40 uA copy (Nnib)
     - 10
     - 7.1
   * - UP mirror output (Npmo)
     - 10
     - 6.8
   * - UP mirror input (Npmi)
     - 10
     - 6.8
   * - UP cascode amplifier input (Nnap)
     - 1
     - 6.0
   * - DOWN tail (Nptl)
     - 10
     - 6.0
   * - UP reference sink (Nnrs)
     - 1
     - 5.8
   * - UP cascode amplifier load (Nplo)
     - 1
     - 5.3
   * - 40 uA copy (Npcp)
     - 10
     - 5.2

The single devices of the two regulated cascodes (amplifier inputs and loads,
the input cascodes and the reference branches) add up to about 15 %. An
offset there moves the output mirror's drain away from the input mirror's,
and 0.1 V from the rail 1 mV of drain is about 0.3 % of current.

Attempt 4: single-fin units
---------------------------

Every multi-fin device that sets current or a mirror drain was split into
single-fin units with the same total fins: the four mirrors (twenty units of
one fin instead of ten of two), the input cascodes Npci and Nnci, the
amplifier inputs Nnap, Nnan, Npap and Npan and their loads Nplr, Nplo, Nnlr
and Nnlo. Currents and operating points are unchanged (40.62 and 40.79 uA
nominal, as before), and the pump grows from 132 to 236 devices. The linear
sum falls to 20.8 % and the seeds give 20.3 % at 0.325 V and 72.6 % for the
row.

The specification puts 15 mV on every device whatever its size, so a split
lowers the modelled spread without any change of area. An offset that scales
with gate area, as in silicon, would not fall. The tails and diodes are
already single-fin units at 4 uA, so they can only gain from more current or
more area. They now carry a little under half of the remaining spread.

Why it is out of reach
----------------------

A 3-sigma figure of 2 % needs a sigma near 0.7 %, about 30 times below
today's. Averaging alone would take about 900 times the unit count in every
group, which fits neither the loop's device budget nor its CPU time. Lower
gm/ID would help each unit, but the mirrors sit 0.1 V from their rails at
0.665 V and leave no room for more overdrive.
