regulated_ring
==============

Rows: band_drift (vco.drift_margin_pct, at least 0), supply_pushing
(vco.supply_pushing_pct, at most 0.03 %, stretch 0.013 %) and
regulator_headroom (vco.regulator_headroom_mv, at least 0), all rows of the
project's own configuration, and the jitter budget's line for all noise at
vring (about 5 nV/rtHz from 1 to 125 MHz, 3 nV/rtHz for the first three
attempts).

The vco block still has the header ring, whose current comes from vdd through
a PMOS header and a V-to-I mirror. On it the vco bench gives a drift margin of
-16.4 % and a supply pushing of 1.74 % at tt (by hand, schematic), and there is
no pass device to measure. The figures of every CI corner are in signoff/pending.

The ring needs a supply of its own: a PMOS pass device from vdd to vring and
an error amplifier that holds vring to a reference set by the V-to-I stage.
Four such regulators were built and simulated. None went into the block,
because each left supply rejection or the noise line short, and the loop,
pump and model benches have not been rerun on any of them.

Attempt 1
---------

Pass device pmos_lvt, 3072 fins, an NMOS-pair error amplifier, and vring
following vctrl as its reference, with the loop filter reset for the higher
gain (R1 1.06 kOhm, C1 54 pF, C2 4.48 pF). At tt the vco bench passed (band
overlap 107 %, reach 63 %, drift margin 47.1 %, pushing 0.0158 %, pass device
margin 17.9 mV, 2775 s of CPU). The pump bench's band map and the model bench
then stopped with "timestep too small" at the rstb source of the ring's load,
whose edge was 20 ps, after 6310 s of CPU in the model bench, three times its
limit. The files of this attempt were lost with its working tree before they
were committed, so only these figures remain. The bench edges are now 100 ps.

Attempt 2
---------

The reference is the V-to-I current of vctrl (one slvt fin at l = 320 nm, plus
an offset device on vring) into a replica of a ring stage (NMOS and PMOS
diodes, 2 fins each), run from vring so that supply ripple reaches it only
through the regulator. The amplifier is an NMOS pair whose vring input has an
eighth of the fins and a higher threshold than its vref input, so it balances
with vring 0.19 V above vref, on 128-fin slvt mirror loads. The pass device is
pmos_lvt, 3072 fins at l = 20 nm. vring carries 300 pF in series with 10 Ohm
and 20 pF beside them, and a skewed inverter on vring pulls the pass gate down
at start-up. vring runs from 0.43 V at vctrl = 0.2 V to 0.505 to 0.525 V at
0.45 V.

The regulator on its own (its bench, Middlebrook injection at the pass gate, the
ring's current as a DC sink, schematic, by hand):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Crossover (MHz)
     - Rejection at 10 MHz (dB)
     - Start-up (ns)
     - Pass margin (mV)
     - Noise at vring, 10 MHz (nV/rtHz)
   * - tt
     - 70.5
     - 75.7
     - 32.3
     - 9.6
     - 108.8
     - 66.0
   * - ss_hot
     - 95.2
     - 25.1
     - 31.6
     - 12.2
     - 36.8
     - 92.8
   * - ff_cold
     - 68.5
     - 150.8
     - 34.3
     - 6.2
     - 164.3
     - 44.7

With the ring on it, the vco bench's figures at tt were a drift margin of
+13.5 % (worst at N = 24, band 2, held at 0.665 V and -40 C), a supply pushing
of 0.106 % at 10 MHz (0.095 % and 0.033 % for the 50 and 125 MHz tones scaled
to 10 MHz) and a pass device margin of 37.6 mV at 0.665 V and 125 C (36.7 at
ss_hot, 39.3 at ff_cold). Each figure came from its own run by hand on a
frozen copy of the netlist. The drift check alone took 1078 s of CPU.

The noise budget at tt, band 5 at 0.334 V, put about 71 nV/rtHz on vring from
the reference devices and about 30 nV/rtHz from the amplifier, which gives
about 22 ps of jitter against the 4 ps row.

Three things kept it out of the block:

- The pushing is 3.5 times the row. Rejection at 10 MHz is the loop gain
  left there, about 32 dB, where the row needs 42 to 47 dB at a vring
  sensitivity of 3 to 7 % per 10 mV.
- The reference runs at a few uA in single-fin devices, so its noise voltage
  is 20 to 30 times the line.
- vring falls only as fast as the ring discharges 320 pF, so a 0.05 V step of
  vctrl takes about 15 ns to settle and a step from band 15 at 0.45 V to band
  0 at 0.2 V more than that. The vco bench's band map would take about
  3700 s of CPU a corner at those settling times.

Attempt 3
---------

Attempt 2 with the reference chain at four times its current (diode and mirror
128 fins, replica 8 fins a side, Nvn 8 fins and Noff 3, so that Nvn sets the
tuning gain), and an amplifier whose vring input is a 256-fin rvt device
against a 768-fin slvt vref input, on 384-fin loads with a 36-fin tail. Both
inputs run in weak inversion. The pass device, the output capacitors and the
start-up are unchanged. The regulator on its own (same bench, schematic, by
hand, 79 to 85 s of CPU a run):

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin (deg)
     - Crossover (MHz)
     - Rejection at 10 MHz (dB)
     - Start-up (ns)
     - Pass margin (mV)
     - Noise at vring, 10 MHz (nV/rtHz)
     - Own current (uA)
   * - tt
     - 69.3
     - 347
     - 49.5
     - 2.8
     - 112.9
     - 14.8
     - 255
   * - ss_hot
     - 94.3
     - 128
     - 43.6
     - 9.3
     - 57.1
     - 21.6
     - 183
   * - ff_cold
     - 61.7
     - 745
     - 53.9
     - 1.6
     - 160.5
     - 10.3
     - 377

Rejection now reaches the 42 to 47 dB that the pushing row needs at tt and
ff_cold, and falls just short at ss_hot, where the tail follows vref and the
loop gain at 10 MHz is only 17 dB. The noise fell by four to five but is still
3 to 7 times the line. It is the channel noise of the reference chain (at tt
Nmir 8.3, Nd1 7.0 and Nrepn 5.4 nV/rtHz) and then of the amplifier, and each
falls only as the square root of its current, so 3 nV/rtHz would take about
0.5 mA a side in the amplifier's inputs. The reference cannot be filtered
because it carries the tuning. The ring was not run on this regulator, so its
pushing, drift and band map are not measured.

On the way, a larger rvt vring input with the reference at four times its
current halved dvring/dvctrl, from 0.437 to 0.239. The small lvt input had
run in moderate inversion, so the pair's offset grew with the tail current and
added to the tuning gain. Giving Nvn twice the fins of the chain and trimming
the offset with the rvt input's fins restored it.

Attempt 4
---------

The fourth regulator follows the revised plan and is kept as its own
subcircuit, blocks/vco_regulator.sp, with its own testbench
(``make bench-regulator CORNER=X``, benches/regulator.py). It is not in the vco
block yet.

- The error amplifier has two stages on fixed tails from ib_vco. The first is
  an NMOS pair whose loads are PMOS diodes carrying a quarter of each half,
  beside fixed bleed sources and a cross-coupled pair, for a gain of about 8.
  Its vring input is rvt and its vref input slvt, so it balances with vring
  about 0.14 V above vref.
- The second stage is an NMOS pair that steers its tail between two PMOS
  diodes. The pass device (pmos_lvt, 8192 fins at l = 80 nm) mirrors one of
  them 16 times, so its gate sits on a diode to vdd and the pair's tail
  cancels the ripple on the drains. The pair's gates follow vdd with the
  first stage's loads, so the tail is cascoded (a long, wide slvt cascode on
  a replica bias). The 200 pF output capacitor sets the dominant pole with no
  series resistor.
- The reference is a replica of a ring stage at a quarter of its size, fed
  twice the current of a PMOS diode that sums the V-to-I current and a fixed
  current. The fixed current comes from the ib_vco bias through a 100 kOhm,
  20 pF filter (80 kHz). The diode, the mirror and the V-to-I run from vring
  (the block's vsense input), so no mirror from vdd feeds the reference.
- The tail and cascode gates sit behind 20 kOhm and 20 pF (400 kHz). The
  block has no preset input, so a timer bypasses all three filters for about
  200 ns after pd falls, and the bias diode runs at nine times its current
  meanwhile so that the filters' capacitors reach their final voltages.

The bench is in the sign-off with four rows of the project's own
configuration: regulator_pass_margin (at least 0 mV), regulator_loop_gain
(at least 20 dB at 10 MHz, unmet and listed in signoff/pending),
regulator_phase_margin (at least 45 deg) and regulator_start (at most
200 ns). A second sign-off bench, regulator_mc (the same bench with
``--mismatch``), runs the mismatch below and holds the least margin over its
seeds at 0 mV or more (row regulator_mc_margin). The planted fault
regulator_pass_typical sizes the pass device at
the typical corner only (1024 fins, 70 mV of margin at tt, -16.5 mV at
ss_hot) and fails the first.

Figures from the regulator bench by hand on the schematic (vctrl at 0.2 and
0.45 V, a 700 Ohm load for the ring, ib_vco from an ideal 10 uA sink; loop
gain with the loop broken at vsense, which opens the amplifier input and the
reference's supply together; worst of the two ends; about 5 s of CPU a
corner):

.. list-table::
   :header-rows: 1

   * - Corner
     - vring (V)
     - Loop gain at 10 MHz (dB)
     - Crossover (MHz)
     - Phase margin (deg)
     - Rejection at 1 / 10 / 50 / 125 MHz (dB)
     - Headroom (mV)
     - Noise at vring (nV/rtHz)
     - Start-up (ns)
     - Own current (uA)
   * - tt
     - 0.433 to 0.481
     - 19.9
     - 98.1
     - 67.8
     - 45.9 / 48.3 / 44.9 / 40.9
     - 126.9
     - 7.11
     - 58.8
     - 870
   * - ss_hot
     - 0.422 to 0.471
     - 13.2
     - 45.6
     - 83.4
     - 40.4 / 42.8 / 41.9 / 41.5
     - 68.5
     - 6.45
     - 38.8
     - 772
   * - ff_cold
     - 0.438 to 0.484
     - 23.9
     - 154.5
     - 64.1
     - 49.3 / 52.9 / 47.5 / 41.3
     - 181.5
     - 5.64
     - 35.6
     - 967

The rejection is least at the top of the control range, where the pass
device has the least room. At the bottom it is 53 to 66 dB at 10 MHz.

The ring was then run on it by hand: a deck of this regulator feeding the
vco block's ring, band bank and output buffer (cut from blocks/vco.sp, with
the buffer on a clean supply and 2 fF on ck), ib_vco from an ideal 10 uA
sink, and a 10 mV, 10 MHz tone on the regulator's supply, over 105 ns after
20 ns of start. The same line-and-tone fit as the vco bench's gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Band
     - vctrl (V)
     - Carrier (GHz)
     - Pushing at 10 MHz (%)
   * - tt
     - 5
     - 0.2
     - 3.813
     - 0.0041
   * - tt
     - 5
     - 0.45
     - 4.993
     - 0.0179
   * - tt
     - 0
     - 0.45
     - 8.736
     - 0.0158
   * - ss_hot
     - 5
     - 0.2
     - 2.892
     - 0.0093
   * - ss_hot
     - 5
     - 0.45
     - 3.628
     - 0.0165
   * - ss_hot
     - 0
     - 0.45
     - 7.235
     - 0.0128
   * - ff_cold
     - 5
     - 0.2
     - 5.227
     - 0.0039
   * - ff_cold
     - 5
     - 0.45
     - 6.929
     - 0.0161
   * - ff_cold
     - 15
     - 0.2
     - 2.944
     - 0.0039

Every point is under the row's 0.03 %, and the stretch figure of 0.013 % is
met at the bottom of the range only. The fastest band reaches 7.24 GHz at
ss_hot and the slowest starts at 2.94 GHz at ff_cold, so the targets stay
inside the bank. The 50 and 125 MHz tones were not run.

Against the rest of the plan:

- Loop gain at 10 MHz is 13.2 to 23.9 dB against at least 20 dB (R-16),
  short at ss_hot and at the top of the range at tt.
- The noise at vring is 5.6 to 7.1 nV/rtHz against 5, led by the reference
  mirror's diode and mirror and the fixed-current sink (at tt 3.9, 3.1 and
  2.8 nV/rtHz). It is a flat average over 1 to 125 MHz from .noise, flicker
  included, and has not been carried through the loop into jitter.
- Headroom at ss_hot is 68.5 mV at 0.7 mA of load, with single matched
  devices. The bench's mismatch run (20 fixed seeds, a 15 mV threshold
  offset on every device, operating point at vctrl = 0.45 V) moved vring by
  50.4, 46.9 and 59.3 mV one sigma at tt, ss_hot and ff_cold, and at tt one
  seed of the 20 landed at 0.31 V, 175 mV low, with the amplifier near its
  rail. The least margin over the seeds was 59.7, 4.0 and 112.2 mV. R-17's repeated instances are not built, and three sigma of that
  offset is about twice the pass device's margin.
- vring spans 46 to 49 mV over the control range. On the ring that is a
  local gain near the header ring's, but the band map, the drift check and
  the loop have not been run on it.

The regulator then went into the vco block as it stands, with its matched
devices still single instances. In the block, by hand on the schematic
(doc/blocks/vco.rst has the whole table):

- the band map needed a smaller bank unit (6.3 fF), since each band tunes
  by 21 to 28 % on the regulated ring, and then overlapped by 6.7 % at
  ss_hot;
- pushing was 0.0074 to 0.0172 % at every CI corner and both ends of the
  control range, against 0.03 %;
- the pass device kept 72 to 88 mV at 0.665 V and 125 C with the ring at
  band 0 and vctrl = 0.45 V;
- the drift margin was -7.1 to -8.7 %, set by vring's fall with
  temperature (doc/attempts/band_drift_1.rst);
- the noise budget put 1.05 to 1.57 ps on the amplifier and pass device
  and 2.12 to 2.71 ps on the reference, within 2.61 to 3.61 ps in all
  with the loop filter scaled by 1.35 (runs/v2/model_X), and 4.05 ps at
  ss_hot with the filter as it was.

Doubling the whole reference chain's current lowered the noise at vring
from 7.1 to 5.4 nV/rtHz at tt, but the rejection at 10 MHz fell by 4 to
5 dB at every CI corner (regulator bench, a scratch copy), which the
pushing row could not spare at tt, so it was not kept.

The netlist of attempt 3, between the band bank and the bias input of the vco
block, replacing the header, the V-to-I and the offset:

.. code-block:: spice

   * reference
   * The reference runs from vring, so supply ripple reaches it only through
   * the regulator. The V-to-I current flows into a replica of a ring stage at
   * full drive, an NMOS diode beside a PMOS diode. Noff adds a current that
   * rises with vring, which holds the bottom of the tuning range near 0.42 V.
   * Its loop gain must stay below one, or vring latches at vdd, so resize it
   * only with a corner sweep. The whole chain runs at four times
   * the current of a 1-fin V-to-I (about 100 uA at tt) to keep its noise at
   * vring down, and Nvn has twice the fins of the rest so that it, not the
   * amplifier's offset, sets the tuning gain.
   Nvn na vctrl tn vss nmos_slvt l=320n nfin=8 $ tuning, long against drain modulation
   Noff na vring tn vss nmos_slvt l=140n nfin=3 $ offset
   Nvnen tn pdb vss vss nmos_lvt l=20n nfin=128 $ switch
   Nd1 na na vring vdd pmos_slvt l=160n nfin=128 $ diode
   Nmir vref na vring vdd pmos_slvt l=160n nfin=128 $ mirror 1:1
   Nnaoff na pdb vring vdd pmos_lvt l=20n nfin=8 $ switch
   Nrepn vref vref vss vss nmos_slvt l=90n nfin=8 $ replica of a ring stage
   Nrepp vss vss vref vdd pmos_slvt l=90n nfin=8 $ as Nrepn
   Cna na vss {cwire}
   Ctn tn vss {cwire}
   Cvref vref vss {cwire}

   * error amplifier
   * The vring input is rvt with a third of the fins of the slvt vref input,
   * so the amplifier balances with vring about 0.17 V above vref, the drain
   * room of the reference mirror. Both inputs sit in weak inversion, where
   * the vring side's gm sets the loop gain and the offset hardly moves with
   * the tail current.
   Ntail tail vref vss vss nmos_slvt l=80n nfin=36 $ 106 to 222 uA at vctrl = 0.45 V
   Nina d1 vring tail vss nmos_rvt l=80n nfin=256 $ input pair, offset by flavour and size
   Ninb vgp vref tail vss nmos_slvt l=80n nfin=768
   Nld1 d1 d1 vdd vdd pmos_slvt l=80n nfin=384 $ mirror load, slvt so the output can sit near vdd
   Nld2 vgp d1 vdd vdd pmos_slvt l=80n nfin=384
   Nvgpoff vgp pdb vdd vdd pmos_lvt l=20n nfin=4 $ holds the pass device off in power-down
   Ctail tail vss {cwire}
   Cd1 d1 vss {cwire}
   Cvgp vgp vss {cwire}

   * start-up
   * With vring at 0 the reference and the amplifier have no current. A skewed
   * inverter senses vring and pulls vgp down until vring passes about 0.25 V.
   Nsusw su pd vdd vdd pmos_lvt l=20n nfin=1 $ switch, cuts the sensor in power-down
   Nsup kick vring su vdd pmos_lvt l=200n nfin=1 $ weak, tens of nA once vring is up
   Nsun kick vring vss vss nmos_lvt l=20n nfin=4
   Nsupd kick pd vss vss nmos_lvt l=20n nfin=1 $ switch
   Nkick vgp kick vss vss nmos_lvt l=40n nfin=2 $ pulls the pass gate down
   Csu su vss {cwire}
   Ckick kick vss {cwire}

   * pass device
   Npass vring vgp vdd vdd pmos_lvt l=20n nfin=3072 $ 37 mV from saturation with 0.15 V across it, ss, 125 C
   * The output capacitor sets the dominant pole. Resr adds a zero near the
   * crossover, and Cringhf carries the ring's cycle currents past Resr.
   Cring vring esr {300p*cscale}
   Resr esr vss {10*rscale}
   Cringhf vring vss {20p*cscale}
   Cesr esr vss {cwire}

Attempt 5
---------

The fifth regulator keeps the fourth one's plan (a two-stage amplifier on
fixed tails, a pass device mirrored from a PMOS diode, a reference run from
vring with a timed filter bypass) and rebuilds its bias so that every bias
device keeps at least 50 mV of vds above vdsat. The design review found the
fourth one's first-stage tail in triode and its bleeds carrying 89 % of each
half (R-24), its second-stage cascode at 21 mV (R-25), NMOS bypass switches
that ended the bypass 11 mV short (R-26) and bias mirrors that carried vdd
into the tails and the reference (R-27).

What changed:

- Every bias device runs in weak inversion at 0.3 uA a fin or less, where
  the model's vdsat is 55 to 110 mV from -40 to 125 C and hardly falls with
  density, and the tails are l = 20 nm, which gives the lowest vdsat.
- The bias current (160 uA) comes from two rvt mirrors of the ib_vco diode
  under an slvt cascode whose gate is the diode's own gate. The cascode's vgs
  is small, so the mirror keeps 79 to 106 mV of drain room, and the tails and
  the fixed current no longer follow vdd.
- The first stage's inputs and the reference mirror's diode and mirror are
  built of 8 units a side; the loads, cross-coupled pair, bleeds, the
  second-stage pair, the diode that the pass device mirrors and the replica
  of 4; the fixed-current chain of 2 to 4. Each unit is a device line of its
  own, so each draws its own offset in the mismatch run.
- The bleeds get their gate from a diode fed by the filtered tail bias, and
  carry 56 to 65 % of each half. The loads are slvt, the cross-coupled pair
  carries 0.6 to 0.75 of the diode's current, and the first stage's gain is
  9 to 18.
- The first stage's vring input is rvt at three times the density of its
  slvt vref input, and the replica has twice the fins of the fourth one's, so
  vref sits 0.155 to 0.18 V below vring, which is the drain room of the
  reference mirror. vring stays within 2.1 mV of the fourth attempt's at
  tt, 7.1 mV at ss_hot, 4.4 mV at ss_cold and 5.6 mV at ff_cold, at both
  ends of the control range.
- The second stage's pair is slvt at l = 20 nm, its vring side six times
  narrower than the other so that it balances at the pass device's share, and
  its tail carries 255 to 289 uA. The tail's cascode gets its gate from a
  self-cascode (an lvt device under an slvt device at 1/16 of its density, on
  one gate), whose midpoint follows temperature as the tails' vdsat does.
- The pass device and its diodes are slvt at l = 40 nm, which lifts the pass
  gate and gives the second stage's pair room, and moves the pass gate's
  pole above the crossover at ff_cold. The output capacitor is 192 pF.
- The filter bypass switches are transmission gates of 64 fins a side. The
  fast-charge branch of the fourth attempt is gone: its turn-off disturbed
  vbn and ib_vco after the filters had been released, so the bias branch's
  160 uA now charges the three filter capacitors (20, 10 and 10 pF) within
  the bypass on its own.
- The start-up sensor is slvt, so it holds the kick off at the lowest vref.
- The pd switch on vbn has 2 fins at l = 80 nm and the pass gate's pd
  switch 64 fins. Both, and the 0.2 pF Cib, came from start-up runs that
  stopped on a time step too small at ib_vco as pd fell (doc/failures.rst).

The regulator bench on the netlist below (schematic, by hand, the bench of
commit 98254da with its bias-device list set to this netlist's names, run
folders runs/reg/a5_X; line regulation from two operating points at vdd
+/- 17.5 mV of the same deck, worst of the two control ends, by hand):

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 10 MHz (dB)
     - Phase margin (deg)
     - Rejection at 10 MHz (dB)
     - Start-up (ns)
     - Pass margin (mV)
     - Least bias margin (mV)
     - Line regulation at 0.2 / 0.45 V (dB)
     - Noise at vring (nV/rtHz)
   * - tt
     - 26.1
     - 56.6
     - 49.1
     - 30.9
     - 137.2
     - 63.5 (Nt1)
     - 58.3 / 48.7
     - 6.79
   * - ss_hot
     - 20.3
     - 69.6
     - 45.7
     - 45.9
     - 74.7
     - 61.9 (Nmir)
     - 56.9 / 45.0
     - 8.21
   * - ff_cold
     - 30.3
     - 45.9
     - 50.9
     - 25.1
     - 191.3
     - 63.2 (Nrtb)
     - 57.7 / 50.8
     - 5.49
   * - ss_cold
     - 27.4
     - 56.3
     - 51.0
     - 34.6
     - 100.1
     - 55.0 (Nt2c)
     - 65.5 / 50.5
     - 5.89
   * - ff_hot_low
     - 21.6
     - 65.6
     - 44.1
     - 27.3
     - 100.9
     - 52.7 (Nrtb)
     - 51.6 / 43.8
     - 7.52
   * - ss_hot_fastpass
     - 23.8
     - 60.7
     - 45.5
     - 30.7
     - 74.7
     - 61.9 (Nmir)
     - 56.9 / 45.0
     - 8.80
   * - ff_cold_slowpass
     - 26.9
     - 57.4
     - 51.2
     - 33.1
     - 191.3
     - 63.2 (Nrtb)
     - 57.7 / 50.7
     - 5.42

At the end of the bypass the ring is within 0.006 % of its settled frequency
at every corner and crossing, against 0.1 %. The fourth attempt's line
regulation on the same deck is 32.7 / 34.3 dB at tt, 25.2 / 25.9 dB at
ss_hot and 38.1 / 40.2 dB at ff_cold, so the cascoded bias and the filtered
bleed bias gain 11 to 32 dB. At vctrl = 0.2 V the 58 dB that 0.03 % of the
ring needs for a 35 mV step is met at tt and ss_cold and missed by 0.3 to
6.4 dB elsewhere. At 0.45 V it is missed by 7 to 14 dB, where the pass
device has the least room and its output conductance and the loop's gain
at 100 kHz (39.2 to 46.4 dB) set the figure. The regulator draws 0.92 to
1.13 mA of its own over the corners and crossings, against 0.77 to 0.97 mA
at the CI corners before. Its noise at vring is lower at tt and ff_cold but
higher at ss_hot (8.2 against 6.5 nV/rtHz), led by the fixed-current
source, which now runs in weak inversion.

The mismatch run (20 seeds, vctrl = 0.45 V, runs/reg/a5mc_X) gives vring
66.1 mV one sigma at tt with a seed 243 mV low, 27.3 mV at ss_hot with a
least pass margin of 21.9 mV and -13.0 mV at the mean less three sigma, and
at ff_cold one seed lands in the dead state, so the run stops. The low and
high outliers are the amplifier latched with one first-stage output near
vdd (doc/failures.rst).

The vco bench on the vco block with this regulator (the bench of commit
f763405, schematic, by hand, runs/reg/vco5_tt and runs/reg/vco5_ss_hot;
runs/reg/vco_base_tt is the same bench on the fourth attempt):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, fourth attempt
     - tt
     - ss_hot
   * - Band overlap (%)
     - 12.39
     - 13.17
     - 7.25
   * - Reach margin (%)
     - 11.45
     - 10.97
     - 6.28
   * - Kvco ratio
     - 1.409
     - 1.395
     - 1.271
   * - Least tuning range (%)
     - 10.96
     - 11.40
     - 9.65
   * - Local gain (/V)
     - 0.81 to 1.30
     - 0.85 to 1.33
     - 0.73 to 1.08
   * - Drift margin (%)
     - -7.06
     - -4.78
     - -4.49
   * - Supply pushing (%)
     - 0.0172
     - 0.0162
     - 0.0161
   * - Pass device margin (mV)
     - 80.8
     - 85.4
     - 77.9
   * - Power (mW)
     - 0.924
     - 1.015
     - 0.862
   * - Power-down current (uA)
     - 9.2
     - 13.5
     - 111.8
   * - CPU (s)
     - 534
     - 996
     - 1005

ff_cold was not run on the vco bench. The rows of the vco bench hold at tt
and ss_hot (band_drift stays unmet), but the bench takes 86 % more CPU at
tt. The vco bench's ring transients run at a 2.5 ps step set by the ring,
so the cost follows the device count: the block itself has 25 transistors
besides the regulator, which grew from 50 to 121, and the bench's probe run
alone took 44.3 s of user time against 26.5 s with the fourth attempt
(runs/reg/cpu, the decks of runs/reg/vco5_tt and runs/reg/vco_base_tt). The sign-off has about 1,000 s to
spare, and the pump, model and loop benches run the same ring transients,
so this regulator was not put into the block. Besides the CPU, three things
are open: the mismatch run's latched seeds, the power-down leakage of the
slvt pass device at 125 C, and the line regulation at the top of the
control range. A next attempt should keep the second stage's tail node from
following a first-stage output to the rail (a clamp or a common-mode
feedback on the first stage). Within 10 % of the vco bench's CPU the
regulator can have only about 55 device lines, which leaves no room for 4 to
8 units a side, so either the units are split out only for the mismatch run
(for example by a unit count on the device line that the mismatch flattening
expands) or the ring transients use a regulator of single devices.

The netlist of the fifth attempt:

.. code-block:: spice

   * vco_regulator: supply of the ring, inside the vco block (fifth attempt)
   .subckt vco_regulator vdd vss pd vctrl ib_vco vring vsense

   * power-down
   Npdbn pdb pd vss vss nmos_lvt l=20n nfin=2 $ logic, drives three gates
   Npdbp pdb pd vdd vdd pmos_lvt l=20n nfin=2
   Ngpoff gp pdb vdd vdd pmos_lvt l=20n nfin=64 $ holds the pass device off
   Nvbnoff vbn pd vss vss nmos_lvt l=80n nfin=2 $ switch, weak: it only has to hold vbn once the bias block has stopped
   Cpdb pdb vss {cwire}
   Cgp gp vss {cwire}

   * start-up
   * The reference runs from vring, so with vring at 0 the amplifier holds
   * itself off. The sensor pulls vref up until Nsen turns the kick off.
   Nsup kg vss vdd vdd pmos_rvt l=200n nfin=1 $ weak, under a uA once vref is up
   Nsen kg vref vss vss nmos_slvt l=20n nfin=16 $ slvt, so it holds the kick off at the lowest vref (0.25 V)
   Nsupd kg pd vss vss nmos_lvt l=20n nfin=1 $ switch
   Nkick vdd kg vref vss nmos_lvt l=20n nfin=2 $ follower, stops near 0.3 V
   Ckg kg vss {cwire}

   * bias
   Niba ib_vco ib_vco vdd vdd pmos_rvt l=40n nfin=16 $ diode for the bias block's 10 uA sink; rvt, so Nbp1 keeps 79 to 106 mV under the cascode
   Nibb ib_vco ib_vco vdd vdd pmos_rvt l=40n nfin=16
   * A larger Cib stopped the start-up run at ss_hot on a time step too small
   * at ib_vco as pd fell, so it is kept small.
   Cib ib_vco vdd {0.2p*cscale}
   Nbp1a pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=256 $ 150 to 157 uA, 16 times Nib
   Nbp1b pc1 ib_vco vdd vdd pmos_rvt l=40n nfin=256
   Nbc1 vbn ib_vco pc1 vdd pmos_slvt l=20n nfin=2048 $ cascode on Nib's gate; slvt at 0.07 uA a fin, so its small vgs leaves Nbp1 its drain room
   Nbn1a vbn vbn vss vss nmos_lvt l=20n nfin=128 $ diode, 0.3 uA a fin, so the tails and Nfix need little drain room
   Nbn1b vbn vbn vss vss nmos_lvt l=20n nfin=128
   Nbn1c vbn vbn vss vss nmos_lvt l=20n nfin=128
   Nbn1d vbn vbn vss vss nmos_lvt l=20n nfin=128
   Cvbn vbn vss {cwire}
   Cpc1 pc1 vss {cwire}

   * fixed-reference filter, 80 kHz
   * The bias branch charges the three filter capacitors within the bypass, and
   * the transmission gates leave no drop, so the filters start settled.
   Rbf vbn vbf {100k*rscale}
   Cbf vbf vss {20p*cscale}
   Nbyp vbn byp vbf vss nmos_lvt l=20n nfin=64 $ bypass switch, with Nbypf as a transmission gate
   Nbypf vbn bypb vbf vdd pmos_lvt l=20n nfin=64
   Cvbf vbf vss {cwire}

   * bypass timer
   * The block has no preset input, so the bypass is held for 90 to 210 ns
   * after pd falls, inside the logic's start-up wait.
   Ndlyc dly pdb vdd vdd pmos_lvt l=20n nfin=2 $ charges dly while pd is high
   Rdly dly vss {200k*rscale}
   Cdly dly vss {1p*cscale}
   Nbypp bypb dly vdd vdd pmos_lvt l=20n nfin=1
   Nbypn bypb dly vss vss nmos_lvt l=20n nfin=1
   Nbyp2p byp bypb vdd vdd pmos_lvt l=20n nfin=2
   Nbyp2n byp bypb vss vss nmos_lvt l=20n nfin=2
   Cdly2 dly vss {cwire}
   Cbypb bypb vss {cwire}
   Cbyp byp vss {cwire}

   * tail bias
   Rbt vbn vbt {40k*rscale}
   Cbt vbt vss {10p*cscale}
   Nbypt vbn byp vbt vss nmos_lvt l=20n nfin=64 $ bypass switch, with Nbyptp
   Nbyptp vbn bypb vbt vdd pmos_lvt l=20n nfin=64

   * first stage
   * The vring input is rvt at three times the vref input's density, so the
   * stage balances with vring 0.155 to 0.18 V above vref, the drain room of Nmir.
   Nt1 t1 vbt vss vss nmos_lvt l=20n nfin=768 $ 203 to 238 uA, 63 to 114 mV above vdsat
   Ni1a o1a vsense t1 vss nmos_rvt l=40n nfin=60 $ weak inversion, offset by flavour and density
   Ni1b o1a vsense t1 vss nmos_rvt l=40n nfin=60
   Ni1c o1a vsense t1 vss nmos_rvt l=40n nfin=60
   Ni1d o1a vsense t1 vss nmos_rvt l=40n nfin=60
   Ni1e o1a vsense t1 vss nmos_rvt l=40n nfin=60
   Ni1f o1a vsense t1 vss nmos_rvt l=40n nfin=60
   Ni1g o1a vsense t1 vss nmos_rvt l=40n nfin=60
   Ni1h o1a vsense t1 vss nmos_rvt l=40n nfin=60
   Ni2a o1b vref t1 vss nmos_slvt l=40n nfin=192
   Ni2b o1b vref t1 vss nmos_slvt l=40n nfin=192
   Ni2c o1b vref t1 vss nmos_slvt l=40n nfin=192
   Ni2d o1b vref t1 vss nmos_slvt l=40n nfin=192
   Ni2e o1b vref t1 vss nmos_slvt l=40n nfin=192
   Ni2f o1b vref t1 vss nmos_slvt l=40n nfin=192
   Ni2g o1b vref t1 vss nmos_slvt l=40n nfin=192
   Ni2h o1b vref t1 vss nmos_slvt l=40n nfin=192
   Nl1a o1a o1a vdd vdd pmos_slvt l=40n nfin=9 $ diode, a fifth to a quarter of each half
   Nl1b o1a o1a vdd vdd pmos_slvt l=40n nfin=9
   Nl1c o1a o1a vdd vdd pmos_slvt l=40n nfin=9
   Nl1d o1a o1a vdd vdd pmos_slvt l=40n nfin=9
   Nl2a o1b o1b vdd vdd pmos_slvt l=40n nfin=9
   Nl2b o1b o1b vdd vdd pmos_slvt l=40n nfin=9
   Nl2c o1b o1b vdd vdd pmos_slvt l=40n nfin=9
   Nl2d o1b o1b vdd vdd pmos_slvt l=40n nfin=9
   Nx1a o1a o1b vdd vdd pmos_slvt l=40n nfin=6 $ cross-coupled, 0.6 to 0.75 of the diode's current, gain 9 to 18
   Nx1b o1a o1b vdd vdd pmos_slvt l=40n nfin=6
   Nx1c o1a o1b vdd vdd pmos_slvt l=40n nfin=6
   Nx1d o1a o1b vdd vdd pmos_slvt l=40n nfin=6
   Nx2a o1b o1a vdd vdd pmos_slvt l=40n nfin=6
   Nx2b o1b o1a vdd vdd pmos_slvt l=40n nfin=6
   Nx2c o1b o1a vdd vdd pmos_slvt l=40n nfin=6
   Nx2d o1b o1a vdd vdd pmos_slvt l=40n nfin=6
   Nb1a o1a vbp vdd vdd pmos_lvt l=20n nfin=260 $ bleed, 56 to 65 % of each half
   Nb1b o1a vbp vdd vdd pmos_lvt l=20n nfin=260
   Nb1c o1a vbp vdd vdd pmos_lvt l=20n nfin=260
   Nb1d o1a vbp vdd vdd pmos_lvt l=20n nfin=260
   Nb2a o1b vbp vdd vdd pmos_lvt l=20n nfin=260
   Nb2b o1b vbp vdd vdd pmos_lvt l=20n nfin=260
   Nb2c o1b vbp vdd vdd pmos_lvt l=20n nfin=260
   Nb2d o1b vbp vdd vdd pmos_lvt l=20n nfin=260
   Nsb vbp vbt vss vss nmos_lvt l=20n nfin=32 $ bleed bias from the filtered tail bias, so the bleeds do not follow vdd
   Npb vbp vbp vdd vdd pmos_lvt l=40n nfin=400 $ bleed bias diode
   Ct1 t1 vss {cwire}
   Co1a o1a vss {cwire}
   Co1b o1b vss {cwire}
   Cvbp vbp vss {cwire}

   * second stage
   * The pair steers its tail between two PMOS diodes, and the pass device
   * mirrors one of them, so its gate sits on a diode to vdd. The tail is
   * cascoded because the pair's gates follow vdd with the first stage's loads.
   Nt2 t2c vbt vss vss nmos_lvt l=20n nfin=960 $ 255 to 289 uA
   Nt2c t2 vcb t2c vss nmos_slvt l=20n nfin=10350 $ cascode at Nrcb's density, so Nt2's drain sits at xcb
   N21a gp o1a t2 vss nmos_slvt l=20n nfin=128 $ weak inversion
   N21b gp o1a t2 vss nmos_slvt l=20n nfin=128
   N21c gp o1a t2 vss nmos_slvt l=20n nfin=128
   N21d gp o1a t2 vss nmos_slvt l=20n nfin=128
   N22a d3 o1b t2 vss nmos_slvt l=20n nfin=768 $ six times N21, so the pair balances at the pass device's share
   N22b d3 o1b t2 vss nmos_slvt l=20n nfin=768
   N22c d3 o1b t2 vss nmos_slvt l=20n nfin=768
   N22d d3 o1b t2 vss nmos_slvt l=20n nfin=768
   Nd3 d3 d3 vdd vdd pmos_slvt l=40n nfin=512
   Nd4a gp gp vdd vdd pmos_slvt l=40n nfin=128 $ diode, mirrored 16 times by Npass
   Nd4b gp gp vdd vdd pmos_slvt l=40n nfin=128
   Nd4c gp gp vdd vdd pmos_slvt l=40n nfin=128
   Nd4d gp gp vdd vdd pmos_slvt l=40n nfin=128
   Ct2 t2 vss {cwire}
   Ct2c t2c vss {cwire}
   Cd3 d3 vss {cwire}

   * cascode bias
   * A self-cascode: Nrtb and Nrcb share a gate, and Nrcb runs at 1/16 of Nrtb's
   * density in a lower flavour, so xcb follows temperature as the tails' vdsat does.
   Npcb vcbd ib_vco vdd vdd pmos_rvt l=40n nfin=44 $ 14.5 uA
   Nrcb vcbd vcbd xcb vss nmos_slvt l=20n nfin=544 $ xcb is the difference of the two vgs, 123 to 155 mV
   Nrtb xcb vcbd vss vss nmos_lvt l=20n nfin=34
   Rcb vcbd vcb {40k*rscale}
   Ccb vcb vss {10p*cscale}
   Nbypc vcbd byp vcb vss nmos_lvt l=20n nfin=64 $ bypass switch, with Nbypcp
   Nbypcp vcbd bypb vcb vdd pmos_lvt l=20n nfin=64
   Cvcbd vcbd vss {cwire}
   Cxcb xcb vss {cwire}

   * pass device
   * The output capacitor sets the dominant pole, with no series resistor.
   Npass vring gp vdd vdd pmos_slvt l=40n nfin=8192 $ mirror of Nd4, 16 times; l = 40 nm keeps the gate's pole above the crossover at ff_cold
   Cout vring vss {192p*cscale}

   * reference
   * It runs from vring (through vsense, so that a break there opens every
   * path back from vring), so supply ripple reaches it only through the
   * regulator. The fixed current and the V-to-I current meet in Nd1 and are
   * copied twice into a replica of a ring stage at half its size.
   Nfixa na vbf vss vss nmos_lvt l=80n nfin=92 $ fixed share, 30 to 35 uA
   Nfixb na vbf vss vss nmos_lvt l=80n nfin=92
   Nfixc na vbf vss vss nmos_lvt l=80n nfin=92
   Nfixd na vbf vss vss nmos_lvt l=80n nfin=92
   Nvn na vctrl tn vss nmos_slvt l=40n nfin=5 $ tuning
   Nvnen tn pdb vss vss nmos_lvt l=20n nfin=32 $ switch
   Nvp na vctrl vsense vdd pmos_lvt l=40n nfin=2 $ flattens the tuning gain at the low end
   Nd1a na na vsense vdd pmos_lvt l=40n nfin=100 $ diode, 0.04 to 0.16 uA a fin, weak inversion
   Nd1b na na vsense vdd pmos_lvt l=40n nfin=100
   Nd1c na na vsense vdd pmos_lvt l=40n nfin=100
   Nd1d na na vsense vdd pmos_lvt l=40n nfin=100
   Nd1e na na vsense vdd pmos_lvt l=40n nfin=100
   Nd1f na na vsense vdd pmos_lvt l=40n nfin=100
   Nd1g na na vsense vdd pmos_lvt l=40n nfin=100
   Nd1h na na vsense vdd pmos_lvt l=40n nfin=100
   Nmira vref na vsense vdd pmos_lvt l=40n nfin=200 $ mirror, gain 2, keeps 62 to 95 mV above vdsat
   Nmirb vref na vsense vdd pmos_lvt l=40n nfin=200
   Nmirc vref na vsense vdd pmos_lvt l=40n nfin=200
   Nmird vref na vsense vdd pmos_lvt l=40n nfin=200
   Nmire vref na vsense vdd pmos_lvt l=40n nfin=200
   Nmirf vref na vsense vdd pmos_lvt l=40n nfin=200
   Nmirg vref na vsense vdd pmos_lvt l=40n nfin=200
   Nmirh vref na vsense vdd pmos_lvt l=40n nfin=200
   Nrepna vref vref vss vss nmos_lvt l=80n nfin=24 $ replica pull-down at full drive
   Nrepnb vref vref vss vss nmos_lvt l=80n nfin=24
   Nrepnc vref vref vss vss nmos_lvt l=80n nfin=24
   Nrepnd vref vref vss vss nmos_lvt l=80n nfin=24
   Nreppa vss vss vref vdd pmos_lvt l=80n nfin=24 $ replica pull-up at full drive
   Nreppb vss vss vref vdd pmos_lvt l=80n nfin=24
   Nreppc vss vss vref vdd pmos_lvt l=80n nfin=24
   Nreppd vss vss vref vdd pmos_lvt l=80n nfin=24
   Cna na vss {cwire}
   Ctn tn vss {cwire}
   Cvref vref vss {cwire}

   .ends

In the block
~~~~~~~~~~~~

The fifth regulator went into the vco block at commit 0fe23a1, with four
changes to the netlist above.

- Every matched group is written as repeated units, and runs without
  mismatch merge the units of a group into their first unit, so the vco
  bench's CPU no longer follows the unit count. The mismatch run keeps every
  unit. A bench that reads a device of a group names its first unit, and the
  pass device's first unit keeps the name Npass.
- The first-stage tail, the bleeds and their bias devices (Nsb, Npb), the
  bias mirror Nbp1 and its diode Nbn1, the second-stage tail and the pass
  device are 8 units each, and Nd3 is 4 units like Nd4. The second-stage
  cascode is renamed Nc2, since Nt2's third unit takes the name Nt2c.
- The second-stage pair, its diodes Nd3 and Nd4 and the pass device are lvt.
  The lvt pass device leaks far less in power-down when hot, and the lvt
  pair keeps its drain room under the lvt diodes (N21 105 to 143 mV and N22
  28 to 112 mV above vdsat at the three CI corners). With an slvt pair under
  lvt diodes, N22 ran 29 mV into triode at ss_hot.
- The ib_vco diode is a single device Nib of 32 fins, because the loop
  bench's settling deck copies that one line into its top level.

The mismatch run latched because the bias ratios run in weak inversion,
where an offset of 15 mV moves a current by about half. With a single tail
and a single bleed bias, a seed that set the first-stage tail low against
its bleeds left both first-stage outputs at vdd, and a seed that set the
pass device low against Nd4 left the second stage unable to carry the load
current (doc/failures.rst). With the units, every one of the 20 seeds stays
live at the three CI corners. A PMOS clamp from each first-stage output to vss,
gated by gp or d3, was tried on a scratch copy and left the latched seeds
where they were.

The regulator bench on the block as committed (schematic, units merged,
``build/venv/bin/python benches/regulator.py --corner X --dir runs/reg2/reg_X``;
line regulation by hand from two operating points at vdd +/- 17.5 mV,
runs/reg2/line_X):

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop gain at 10 MHz (dB)
     - Phase margin (deg)
     - Rejection at 10 MHz (dB)
     - Start-up (ns)
     - Pass margin (mV)
     - Least bias margin (mV)
     - Line regulation at 0.2 / 0.45 V (dB)
     - Noise at vring (nV/rtHz)
     - CPU (s)
   * - tt
     - 26.1
     - 56.7
     - 48.9
     - 31.1
     - 136.7
     - 63.4 (Nt1a)
     - 57.9 / 48.5
     - 6.79
     - 10.0
   * - ss_hot
     - 21.0
     - 68.1
     - 45.2
     - 45.5
     - 74.2
     - 61.5 (Nmira)
     - 55.9 / 44.5
     - 8.35
     - 9.2
   * - ff_cold
     - 30.3
     - 46.1
     - 50.8
     - 24.5
     - 191.0
     - 63.2 (Nrtb)
     - 57.5 / 50.7
     - 5.49
     - 10.8

At the end of the bypass the ring is within 0.004 % of its settled
frequency at the three corners. At the four crossings only the start-up run
was repeated on the merged netlist (by hand), and it completes at each.

The mismatch run (``--mismatch``, 20 seeds, vctrl = 0.45 V, runs/reg2/regmc_X):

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
     - +0.19
     - 19.03
     - -32.5
     - 95.7
     - 73.2
     - 21.8
   * - ss_hot
     - -1.09
     - 20.61
     - -40.0
     - 29.9
     - 6.3
     - 15.6
   * - ff_cold
     - +2.24
     - 17.03
     - +31.6
     - 151.9
     - 131.9
     - 24.7

The vco bench on the block (``build/venv/bin/python benches/vco.py --corner X
--dir runs/reg2/vco/vco_X``, schematic, units merged; the tt and ss_hot runs
were started from the block before its comments were final and its Nib
units were joined into one line, which leaves the merged netlist the same).
The ff_cold run is on the block as committed. The fourth attempt's column
is runs/bench/vco_tt, the same bench at tt:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, fourth attempt
     - tt
     - ss_hot
     - ff_cold
   * - Band overlap (%)
     - 12.39
     - 13.34
     - 7.28
     - 17.12
   * - Reach margin (%)
     - 11.45
     - 10.90
     - 6.67
     - 11.53
   * - Kvco ratio
     - 1.409
     - 1.390
     - 1.262
     - 1.515
   * - Least tuning range (%)
     - 10.96
     - 11.42
     - 9.67
     - 11.84
   * - Local gain (/V)
     - 0.81 to 1.30
     - 0.86 to 1.33
     - 0.73 to 1.08
     - 0.86 to 1.46
   * - Drift margin (%)
     - -7.06
     - -5.01
     - -4.44
     - -3.34
   * - Supply pushing (%)
     - 0.0172
     - 0.0179
     - 0.0170
     - 0.0158
   * - Supply step (%)
     - 0.132
     - 0.057
     - 0.062
     - 0.051
   * - Pass device margin (mV)
     - 85.4
     - 85.2
     - 77.6
     - 90.1
   * - Power (mW)
     - 0.924
     - 1.015
     - 0.863
     - 1.275
   * - Power-down current (uA)
     - 9.2
     - 9.6
     - 28.3
     - 15.2
   * - CPU (s)
     - 902
     - 909
     - 913
     - 1034

With its units merged, the fifth regulator costs the vco bench about the
same CPU as the fourth. The lvt pass device brings the power-down current
back to 9.6 uA at tt, 28.3 uA at ss_hot and 15.2 uA at ff_cold, against
13.5 and 111.8 uA at tt and ss_hot with the slvt one. The supply step is
0.051 to 0.062 % at vctrl = 0.45 V, less
than half of the fourth attempt's but still above 0.03 %, and the drift
margin stays negative, so both rows remain unmet.

A split of the line regulation at vctrl = 0.45 V by path then found that the
largest share came from the tuning switch Nvnen, whose gate pdb sits at vdd
(73 of 131 uV of vring for 35 mV at tt), not from the pass device. At 256
fins in place of 32 it drops under 2 mV, the supply step reads 0.025 to
0.027 % at the CI corners, and every regulator row still holds
(doc/attempts/supply_step_3.rst). The switch went into the block at commit
4e52c94.
