Jitter budget
=============

The jitter row is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so we build the output phase noise from
three things that it can simulate: each block's device noise from ``.noise``
at its bias points, the ring's impulse sensitivity function (ISF) from small
charge kicks in one transient, and the loop's transfer functions from the
model's own parameters at the same corner. The budget is
``moorclock/noise.py``. The model bench calls it after the loop table, so
every figure below comes from the same command that measured the blocks, and
each one is an estimate from simulated sensitivities and device noise.

The theory is that of "A general theory of phase noise in electrical
oscillators" (Hajimiri and Lee, the sections on the impulse sensitivity
function and on cyclostationary noise sources) and "Jitter and phase noise in
ring oscillators" (Hajimiri, Limotyrakis and Lee, the section on the ISF of
ring oscillators, whose normalisation by the maximum charge swing we follow).

Sources and their paths
-----------------------

Each source gives a single-sided PSD at its own point, which a transfer
function of the loop at that N's lock point carries to the output phase. The
loop is G = Kd/(2 pi) Z(s) 2 pi Kvco/(N s), with the detector gain Kd and the
local Kvco of the lock point (``loop_table`` in the model bench, see the model
note on how Kd is measured) and R1, C1 and C2 of the filter
at the corner's rscale and cscale. The lock point at each N is that of the
band whose search count is nearest 64, which is the band the search keeps.

.. list-table:: Sources of the budget
   :header-rows: 1

   * - Source
     - Figure
     - How it is found
     - Path to the output
   * - Ring, thermal and flicker
     - ``jitter_ring_thermal_ps``, ``jitter_ring_flicker_ps``
     - ISF on node a, noise currents of the ring's devices at 16 instants of a cycle
     - 1/(1+G), high pass
   * - Regulator (amplifier, pass device, start-up)
     - ``jitter_regulator_ps``
     - ``.noise`` at ``xvco.vring`` with the ring's nodes held at each instant
     - Kvco / (dvring/dvctrl), then 1/(1+G)
   * - Reference and V-to-I (every other vco device off the ring)
     - ``jitter_reference_ps``
     - as the regulator
     - as the regulator
   * - Pump, and the bias block behind it
     - ``jitter_pump_ps``, ``jitter_bias_ps``
     - ``.noise`` of the current into vctrl, held at the lock point, both switches on, times the overlap's share of a reference cycle
     - 2 pi/Kd N G/(1+G), low pass
   * - R1
     - ``jitter_filter_ps``
     - 4kT R1 at the corner's temperature
     - C1/(C1 + C2 + s R1 C1 C2) onto vctrl, then (2 pi Kvco/s)/(1+G)
   * - Dividers and PFD
     - ``jitter_dividers_ps``
     - edge jitter estimated from ``.noise`` at each output's switching point
     - sampled once a reference cycle, then N G/(1+G)

The output PSDs are added, integrated from 1 to 125 MHz and divided by
2 pi times the carrier. ``jitter_rms_ps`` is the worst N, and the per-source
figures are those of that N. The sources are independent, so their squares
add.

The ring
~~~~~~~~

The ISF run (``isf_nN``) holds vctrl at the lock point and the band bits at the
chosen band and kicks node a 24 times with 1 fC triangles 2 ps wide, 8.618
cycles apart after 3 ns of settling. The fraction of the spacing is the golden
ratio's, so the kicks land at phases spread over the cycle whatever the exact
period. For each kick a parabola is fitted to the rising edges of node a
before it and another to those after it (skipping 1.5 cycles while the swing
recovers), and the phase step is the difference of the two fits at the kick.
The parabolas take out the slow drift of the period while the regulator and
the bank's floating switch nodes settle. A kick whose fits leave residuals
eight times the median is dropped, and at least 20 must remain. We report
Gamma normalised by q_max, the node capacitance (kick charge over the step it
makes) times the swing. The phase noise itself needs only the phase per
charge, so q_max does not enter the jitter.

At 16 instants spread over one settled cycle of the same run, the noise run
(``noise_nN``) holds a, b and c at their values and senses the current into a
through a 1 Ohm current-controlled source. ngspice's per-device spectra
(``.noise`` with a summary count of 1) separate thermal from flicker
(BSIM-CMG's ``1overf`` generator). Each device is an independent source whose
noise is modulated over the cycle. Its white part takes the rms of its
effective ISF, Gamma(x) times its own amplitude, and its flicker part the dc
value of the same. The NMOS and PMOS of a stage are therefore kept apart. If
they were added first, their flicker would cancel under an ISF that changes
sign, which it does not. The stages are alike, so node a's sum counts three
times. Node a is the stage without the output buffer on it, whose ISF is the
larger.

The ck output carries only its wire load in these runs. With div4 and the
mux on ck the run costs 4.5 times as much, and at tt (band 3, 0.323 V) the ISF
came out the same within 0.01 % (runs ``dev_ld`` against ``dev_nl``), because
the buffer's two stages separate the ring's nodes from its load.

Regulator and reference
~~~~~~~~~~~~~~~~~~~~~~~

The same noise run also takes ``.noise`` at ``xvco.vring``, with vctrl as the
input, so each device's noise at vring comes with the gain from vctrl to
vring. Dividing by that gain at 1 kHz refers the noise to vctrl, where the
measured Kvco applies. Devices with a drain or source on a ring node, or on a
node that a bank capacitor ties to one, are counted with the ring and left
out here. The other vco devices are grouped by the heading they sit under in
``blocks/vco.sp``: error amplifier, pass device, start-up and regulator make
the regulator, and every other heading the reference and V-to-I. The budget
fails if the vco block has no vring node, or has Npass but no device under a
regulator heading.

Pump, filter, dividers and PFD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At lock both pump switches are on only for the UP/DOWN overlap. The noise of
the pump with both switches on (run ``pump_noise_nN``) is therefore scaled by
the measured overlap over the reference period, about 1 %, which holds for
white noise and is taken for flicker as well.

For the dividers and the PFD we estimate the jitter of one edge. A transient
gives every node of the block at the instant the output crosses half the
supply. We take it from runs that ``measure_blocks`` makes anyway and that
save every node of the block: ``divdelay_n24`` for the dividers and
``overlap`` (the PFD driving the pump with aligned inputs) for the PFD. With every node
held there, ``.noise`` gives the white noise current into the output and the
operating point its drive current. The charge of that noise over the
transition (supply over slope) divided by the drive is the edge's jitter.
Every node that switches between the clock edge and the output edge counts
as one stage as noisy as the output. Both PFD edges count, and the sum is
sampled once a reference cycle.

Supply ripple
-------------

Supply ripple is deterministic and is kept apart from the random figure. A
transient (``tone_n24``) puts a 10 mV tone at 10 MHz on the vco block's
supply, at the N = 24 lock point, and fits a tone to the ring's frequency over
one whole tone period after 10 ns, since the header-fed ring follows its
supply within a few ns. ``ring_tone_deviation_pct`` is the peak deviation over
the mean frequency. ``jitter_supply_det_ps`` is the rms of the resulting
phase at each N, through the loop's high pass at 10 MHz, worst N. For
example, 0.03 % at 6 GHz is 1.8 MHz peak, 0.18 rad peak and about 3.4 ps rms
when the loop passes it whole.

Results
-------

The committed ring (header and V-to-I, no regulator) was run by hand at each
CI corner (``runs/h3/old_ring_*``, committed ring of 85ee806 with every other
block as in the working tree, schematic, block parameters measured in the
same run). N = 16 is the worst N at every corner.

.. list-table:: Jitter in ps rms, 1 to 125 MHz, worst N, model with schematic noise
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - Ring, thermal
     - 0.65
     - 1.06
     - 0.41
   * - Ring, flicker
     - 0.03
     - 0.04
     - 0.02
   * - Header and V-to-I
     - 1.30
     - 1.70
     - 1.04
   * - Pump
     - 0.43
     - 0.58
     - 0.35
   * - Bias
     - 0.006
     - 0.001
     - 0.002
   * - R1
     - 0.79
     - 0.91
     - 0.66
   * - Dividers and PFD
     - 0.29
     - 0.49
     - 0.19
   * - Total (``jitter_rms_ps``)
     - 1.74
     - 2.33
     - 1.36
   * - Supply tone, deterministic
     - 195
     - 197
     - 194

With the loop on the measured detector gain (model note, run folders
``runs/model/final_*``) the totals read 1.80, 2.34 and 1.41 ps at tt, ss_hot
and ff_cold, and N = 16 stays the worst.

The ring's ISF on that ring has Gamma_rms of 1.03 to 1.10 and Gamma_dc of
0.52 to 0.55 at tt. The large dc term comes from its slow rising edge, but the
80 nm devices keep the flicker small. The supply term is the 1.6 to 1.7 % per
10 mV of the header-fed ring, far over the 3.5 ps allowed.

The regulated ring was still being changed during this work and its vco
bench did not finish, so the model bench could not run on it. A run by hand
at tt (``runs/h3/new_ring_tt``, the working tree's ``blocks/vco.sp`` copied
beside it, band 5 at 0.334 V, where it ran at 4.4 GHz, with the committed
ring's Kvco of 7.6 GHz/V at N = 20) gives the ring 0.88 ps thermal and
0.06 ps flicker, but puts about 71 nV/rtHz of the reference's noise (mirror,
diode, replica and offset devices) and about 30 nV/rtHz of the amplifier's on
vring from 1 to 10 MHz, against the 3 nV/rtHz that the budget allows. With
0.39 V of vring per volt of vctrl these give about 20 and 8 ps. The reference
chain must carry far more current, or its noise must be filtered ahead of
the amplifier, before this ring can meet the row. The same ring moves by
0.128 % for the 10 mV tone (run ``tone_n20`` there), which is about 15 ps of
deterministic jitter against 3.5 ps, though it is twelve times better than
the header.

CPU time
--------

The budget added 158 s (tt), 168 s (ss_hot) and 189 s (ff_cold) of CPU to the
model bench (``model.noise_cpu_s``, run folders ``runs/model/final_*`` of the
model note, with the machine shared), mostly the three ISF runs (32 to 39 s
each at tt) and the supply tone (33 s). The same budget took 296 s at tt
under the same load before the tone was cut to one period and the edge
estimates took their transients from the model's own runs.
