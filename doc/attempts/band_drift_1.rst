band_drift, attempt 1: the regulated ring with a replica reference
==================================================================

This is the design as built: the ring on its regulator (blocks/vco_regulator.sp,
fourth regulator attempt) inside the vco block, with a 6.3 fF bank unit. The
row holds a band calibrated at one extreme of supply (0.665, 0.735 V) and
temperature (-40, 125 C) at every other extreme, and asks for a margin of at
least 0 % inside vctrl = 0.2 to 0.45 V.

Runs
----

``build/venv/bin/python benches/vco.py --corner X`` on the committed vco
block (schematic, by hand, runs/exp/bank/vco_X; the loop filter is not in this
bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - Drift margin (%)
     - Worst case
     - Pushing, worst of both ends (%)
     - Headroom (mV)
   * - ss_hot
     - -8.70
     - N = 20, band 2 calibrated at 125 C (either supply), held at 0.735 V and -40 C, bottom end
     - 0.0141
     - 72.2
   * - ff_cold
     - -7.63
     - N = 20, band 7 calibrated at 0.665 V and 125 C, held at 0.735 V and -40 C, bottom end
     - 0.0138
     - 87.7

The header ring missed by 14.2 to 18.2 %. The supply no longer matters: a band
calibrated at 0.665 V and held at 0.735 V at the same temperature keeps 9 to
14 % of margin. Temperature does. At ss_hot the same band and vctrl run 17 to
21 % faster at -40 C than at 125 C, where each band tunes by 21 to 28 %.

Analysis
--------

The ring itself is close to its zero-temperature-coefficient point: on an
ideal vring of 0.45 V, band 4 at tt ran at 4.66, 4.63, 4.63 and 4.69 GHz at 0,
25, 50 and 125 C. The drift comes from vring. The regulator's reference is a
replica of a ring stage (lvt, 48 fins a side) fed a fixed current and the
V-to-I current, and at about 0.3 V it runs well below its own
zero-temperature-coefficient point, so for a given current its voltage falls
as the temperature rises. With the amplifier's fixed offset on top, vring at
tt fell by 39, 21 and 20 mV from -40 to 125 C at vctrl = 0.2, 0.325 and 0.45 V
(operating points of the regulator with a 700 Ohm load). At 3.4 to 7.9 % per
10 mV that is the whole tuning range of a band.

Trials on the regulator alone
-----------------------------

Operating points of the regulator over temperature, and its bench at the
three CI corners (scratch copies, not committed):

- An slvt replica, 16 fins a side, runs nearer its own zero-temperature point
  at the same current. vring moved by only -16, -8 and -5 mV over -40 to
  125 C at tt, but the replica's higher impedance raised the noise at vring
  to 7.0 to 10.3 nV/rtHz (5.6 to 7.1 before), and with process tracking
  vring at ff_cold fell to 0.41 V at the bottom of the range, where the first
  stage's tail runs out of room: 32 deg of phase margin and 20 dB of
  rejection there.
- A vring input with an eighth of the vref input's fins adds an offset that
  rises with temperature (kT/q times the log of the density ratio). An lvt
  input of 32 fins gave -2, +10 and +16 mV over -40 to 125 C at tt, but
  lifted vring by about 60 mV, which the pass device's headroom (72 mV at
  ss_hot) cannot give.

Next
----

Combine the two halves of the trials: a replica nearer its
zero-temperature point with a larger reference current for its noise, and a
first stage whose tail keeps room at 0.41 V, so that vring can move with
process while its temperature coefficient stays within about 10 mV over the
range.
