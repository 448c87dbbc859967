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
