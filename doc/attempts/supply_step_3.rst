supply_step, attempt 3: the tuning switch carries vdd into the reference
=========================================================================

The second attempt left the row missed at vctrl = 0.45 V only, where the DC
line regulation is 44.5 to 50.7 dB. This attempt splits that figure into its
paths from vdd, finds that the largest one is the reference's tuning
switch, and widens that switch on a scratch copy of the block's regulator.
With it the row is met at the three CI corners in the supply-step runs, and
the change is in the block since commit 4e52c94 (see the end).

Where the line regulation goes
------------------------------

Each path was measured on its own. In a copy of the regulator every vdd
terminal (drain, source or bulk) of the devices outside one group was moved
to a second supply held at 0.7 V, and vdd alone was swept by +/- 17.5 mV in
two operating points of the regulator bench's deck. The change of vring over
the 35 mV is then that group's share. The groups are the bias mirrors (Nib,
Nbp1, Nbc1, Npcb), the first stage's loads, cross-coupled pair, bleeds and
bleed bias, the diode Nd3, the diode Nd4 together with the pass device, the
pd inverter's PMOS Npdbp, the pass gate's pd switch Ngpoff, and the
reference's PMOS bulks. At 0.45 V the shares add up to the whole within 7 %
at every corner, so the paths are close to linear there. At 0.2 V they do so
within 10 % except at ss_hot, where they add up to half the whole.

Shares of the block's regulator as committed, at vctrl = 0.45 V, as the
change of vring in uV for 35 mV of vdd (``build/venv/bin/python
runs/line/split.py X``, runs/line/split_block_X):

.. list-table::
   :header-rows: 1

   * - Path
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
   * - Whole regulator
     - +130.9
     - +208.3
     - +102.5
     - +111.0
   * - Npdbp (the tuning switch's gate)
     - +72.7
     - +130.3
     - +46.7
     - +76.3
   * - Ngpoff
     - -0.5
     - -22.4
     - 0.0
     - -0.5
   * - Nd4 and the pass device
     - +122.5
     - +208.6
     - +103.3
     - +90.9
   * - Nd3
     - -89.5
     - -193.3
     - -64.5
     - -50.1
   * - First stage's loads and bleeds
     - +4.8
     - +45.1
     - +6.1
     - -14.2
   * - Bias mirrors
     - +12.8
     - +19.5
     - +10.2
     - +9.8
   * - Reference's PMOS bulks
     - 0.0
     - 0.0
     - 0.0
     - 0.0

The largest single path is one the cascoded bias did not touch. The pd
inverter drives pdb to vdd, and pdb is the gate of Nvnen, the switch under
the tuning device Nvn. At vctrl = 0.45 V Nvnen carries 73 uA with 12 mV
across it (tt), so it degenerates Nvn, and its on-resistance follows its
gate, which is vdd. A higher vdd lowers that resistance, raises the tuning
current and lifts vref. The whole of this share shows up in vref (+73.8 of
+87.4 uV at tt), and it grows with vctrl, since the tuning current does. At
0.2 V it is under 2 uV at tt, ff_cold and ss_cold, and 3.3 uV at ss_hot with
Ngpoff's share, which is why the second attempt saw the problem at the top
of the control range only. Ngpoff's share at ss_hot is the same inverter
seen from the other side (its gate moved against its source in the split)
and cancels part of Npdbp's there.

The pass device with Nd4 and the diode Nd3 are the two sides of the second
stage, and they mostly cancel, leaving +15 to +41 uV. What is left is the
pass device's output conductance against the loop's DC gain. It shows as the
amplifier's input moving by 26 to 74 uV at 0.45 V (vring against vref), and
it is the next limit once the switch is mended.

Change
------

Nvnen goes from 32 to 256 fins, which cuts its drop at 0.45 V from 12 mV to
about 1.5 mV, so its on-resistance no longer moves the tuning current. The
gate and its drive are unchanged, and in power-down Nvnen is off in series
with Nvn as before. The scratch copy is runs/line/s_en256.sp, the block's
netlist as committed (unchanged since commit 0fe23a1) with that one line
changed.

Because the switch no longer degenerates Nvn, vring at vctrl = 0.45 V rises
by 1.9 to 2.7 mV (0.4825 against 0.4801 V at tt), and the pass device loses
2.1 to 3.4 mV of room. vring at 0.2 V moves by less than 0.1 mV.

Line regulation at DC
~~~~~~~~~~~~~~~~~~~~~

Same operating-point pairs (runs/line/split_en256_X, against
runs/line/split_block_X for the landed block):

.. list-table::
   :header-rows: 1

   * - Corner
     - Landed, 0.2 / 0.45 V (dB)
     - Nvnen of 256 fins, 0.2 / 0.45 V (dB)
   * - tt
     - 57.9 / 48.5
     - 58.1 / 54.1
   * - ss_hot
     - 55.9 / 44.5
     - 56.6 / 49.5
   * - ff_cold
     - 57.5 / 50.7
     - 57.5 / 54.9
   * - ss_cold
     - 62.9 / 50.0
     - 62.9 / 57.3

The switch's share at 0.45 V falls to 10.2 uV at tt, 36.0 uV at ss_hot
(13.8 uV with Ngpoff's), 6.3 uV at ff_cold and 10.4 uV at ss_cold. A
128-fin switch gave 53.0 dB at tt and 48.5 dB at ss_hot.

Regulator bench
~~~~~~~~~~~~~~~

The regulator bench on the scratch copy (schematic, units merged,
``runs/line/b.sh regulator X runs/line/reg_en256_X runs/line/s_en256.sp``,
which runs ``benches/regulator.py`` on that netlist), with the landed
block's figure in brackets (doc/attempts/regulated_ring.rst for the CI
corners, runs/crossings/regulator/X for the crossings):

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 10 MHz (dB)
     - Phase margin (deg)
     - Rejection at 10 MHz (dB)
     - Start-up (ns)
     - Pass margin (mV)
     - Least bias margin (mV)
     - Noise at vring (nV/rtHz)
     - CPU (s)
   * - tt
     - 26.1 (26.1)
     - 56.7 (56.7)
     - 54.1 (48.9)
     - 31.0 (31.1)
     - 134.1 (136.7)
     - 63.5, Nt1a (63.4)
     - 6.79 (6.79)
     - 12.3
   * - ss_hot
     - 21.0 (21.0)
     - 68.1 (68.1)
     - 50.2 (45.2)
     - 45.3 (45.5)
     - 71.3 (74.2)
     - 60.9, Nmira (61.5)
     - 8.34 (8.35)
     - 8.9
   * - ff_cold
     - 30.3 (30.3)
     - 46.1 (46.1)
     - 54.6 (50.8)
     - 24.5 (24.5)
     - 188.5 (191.0)
     - 63.2, Nrtb (63.2)
     - 5.48 (5.49)
     - 10.2
   * - ss_cold
     - 27.4 (27.4)
     - 56.4 (56.4)
     - 57.0 (50.2)
     - 35.3 (35.2)
     - 97.3 (99.4)
     - -4.3, Nc2 (-4.1)
     - 5.89 (5.89)
     - 10.4
   * - ff_hot_low
     - 23.0 (22.9)
     - 63.7 (63.7)
     - 47.8 (43.9)
     - 26.9 (27.0)
     - 97.6 (101.0)
     - 52.7, Nrtb (52.7)
     - 7.72 (7.73)
     - 7.9
   * - ss_hot_fastpass
     - 24.4 (24.4)
     - 58.8 (58.8)
     - 49.9 (45.0)
     - 30.2 (30.3)
     - 71.3 (74.2)
     - 60.9, Nmira (61.5)
     - 8.86 (8.87)
     - 8.4
   * - ff_cold_slowpass
     - 26.8 (26.8)
     - 57.5 (57.5)
     - 55.0 (51.0)
     - 33.8 (33.8)
     - 188.5 (191.0)
     - 63.2, Nrtb (63.2)
     - 5.42 (5.42)
     - 8.4

The loop, start-up and noise are unchanged, and the start-up run completes
at every corner and crossing. The rejection at 10 MHz rises by 3.8 to 6.8
dB, because the switch's gate follows vdd at every frequency. The pass
margin falls by the rise of vring.

At the ss_cold crossing the second-stage cascode Nc2 keeps -4.3 mV at
vctrl = 0.45 V, against -4.1 mV in the landed block. The change moves it by
0.2 mV the wrong way, through the higher vring, and does not mend it.

The mismatch run (``--mismatch``, 20 seeds, vctrl = 0.45 V,
runs/line/regmc_en256_X) completes at the three CI corners with every seed
live:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean shift of vring (mV)
     - Sigma (mV)
     - Worst seed (mV)
     - Least pass margin (mV)
     - Pass margin less three sigma (mV)
     - CPU (s)
   * - tt
     - +0.22
     - 18.98
     - -32.9
     - 93.6 (95.7)
     - 70.9 (73.2)
     - 14.9
   * - ss_hot
     - -1.04
     - 20.53
     - -40.3
     - 27.5 (29.9)
     - 3.7 (6.3)
     - 16.5
   * - ff_cold
     - +2.24
     - 16.98
     - +32.2
     - 150.1 (151.9)
     - 129.7 (131.9)
     - 20.5

Supply-step runs
~~~~~~~~~~~~~~~~

The vco bench's supply_step() on the vco block with the scratch regulator,
on a band map made fresh in the same run (schematic, units merged, 5 ps
step, ``runs/line/b.sh step_only X runs/line/step_en256_X blocks/vco.sp
runs/line/s_en256.sp blocks/bias.sp blocks/div4.sp blocks/outmux.sp``,
where runs/line/step_only.py imports benches/vco.py, unchanged since
commit 0fe23a1):

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.2 V, step down (%)
     - 0.2 V, step up (%)
     - 0.45 V, step down (%)
     - 0.45 V, step up (%)
     - supply_step (%)
     - CPU (s)
   * - tt
     - -0.0042
     - +0.0008
     - -0.0252
     - +0.0232
     - 0.0252
     - 492
   * - ss_hot
     - +0.0160
     - -0.0109
     - -0.0205
     - +0.0248
     - 0.0248
     - 524
   * - ff_cold
     - -0.0139
     - +0.0121
     - -0.0274
     - +0.0267
     - 0.0274
     - 533

Against the second attempt's 0.0572, 0.0617 and 0.0512 %, the errors at
0.45 V fall by a factor of 1.9 to 2.5 and the row is met at the three CI
corners, with 0.0026 % to spare at ff_cold. The errors at 0.2 V stay within
0.002 % of the second attempt's.

A second trial
~~~~~~~~~~~~~~

To take the loop's share down as well, the cross-coupled pair of the first
stage was given 7 fins a unit in place of 6 on top of the wider switch,
which raises its share of the diode's current and the stage's gain. The line
regulation at 0.45 V rose to 56.6, 51.3 and 57.7 dB at tt, ss_hot and
ff_cold, but the loop gain at 10 MHz rose with it and the phase margin fell
to 45.7 deg at tt and 34.7 deg at ff_cold (regulator bench,
runs/line/reg_en256x7_X), so it was dropped. The first stage's pole is not
the dominant one, so more DC gain there costs phase margin unless the
compensation is moved with it.

Full vco bench
~~~~~~~~~~~~~~

The whole vco bench at tt on the vco block with the scratch regulator
(schematic, units merged, ``runs/line/b.sh vco tt runs/line/vco_en256_tt
blocks/vco.sp runs/line/s_en256.sp blocks/bias.sp blocks/div4.sp
blocks/outmux.sp``, 899 s of CPU), against the block as committed
(runs/reg2/vco/vco_tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - As committed
     - Nvnen of 256 fins
   * - Band overlap (%)
     - 13.34
     - 14.17
   * - Reach margin (%)
     - 10.90
     - 12.05
   * - Kvco ratio
     - 1.390
     - 1.415
   * - Least tuning range (%)
     - 11.42
     - 11.94
   * - Local gain (/V)
     - 0.86 to 1.33
     - 0.87 to 1.39
   * - Drift margin (%)
     - -5.01
     - -3.94
   * - Supply pushing (%)
     - 0.0179
     - 0.0144
   * - Supply step (%)
     - 0.0572
     - 0.0252
   * - Pass device margin (mV)
     - 85.2
     - 82.1
   * - Power (mW)
     - 1.015
     - 1.015
   * - Power-down current (uA)
     - 9.57
     - 9.57

The supply-step figures are those of the supply-step run above to the last
digit. The fastest band's top reaches 1.1 % further (8.889 against 8.793 GHz)
and the narrowest band tunes 0.5 points more, since vring at 0.45 V is
higher, which widens the overlap and the reach. Pushing improves with
the rejection, though not to the 0.013 % of its stretch row. band_drift is
still missed.

Status
------

The wider switch meets supply_step at tt, ss_hot and ff_cold in the
supply-step runs, holds band_overlap, band_reach, supply_pushing and
regulator_headroom in the full vco bench at tt, and holds every regulator
row at the three CI corners, the mismatch run, and the start-up run at
every crossing. The bias margin of Nc2 at the ss_cold crossing stays
short (-4.3 mV against 50 mV, -4.1 mV with the 32-fin switch), a miss that
the switch does not cause and that is listed on its own. The switch went
into the block at commit 4e52c94, and the sign-off run judges the vco
bench at every CI corner with it. The crossings were rerun on that commit
(doc/crossings.rst).
