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

The run takes 100 time steps a cycle, because the phase step comes from fits
over several edges. With the same block parameters at tt, 200 steps a cycle
gave the same ring thermal jitter within 1 % at every N (0.870, 0.824 and
0.893 ps against 0.864, 0.824 and 0.902 ps at N = 16, 20 and 24) and the
same total within 0.2 %, at twice the CPU (runs/cpu_helper/model_tt_before
against runs/cpu_helper/noise_100, by hand). q_max is read at single
instants and moved by up to 7 %, so the printed Gamma carries that
difference. Kicks 6.6 cycles apart instead of 8.6 moved the ring's jitter by
6 % at N = 16, and were not kept. At ff_cold the run at N = 16 stopped with
"timestep too small" at ib_vco while the ring started, so a stopped run is
repeated with twice the steps a cycle, and its log is kept as
``isf_nN_stopped_100.log``.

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
out here. The budget reads the vco block and the subcircuits it instantiates
(the regulator, Xreg in ``blocks/vco.sp``), and groups every device by the
heading it sits under. The amplifier's stages, tail and cascode bias, the
pass device, the start-up, the power-down and the bypass timer make the
regulator source. The reference, the V-to-I, the fixed-reference filter and
the bias make the reference source. The output buffer is left out, and the
run fails if it ever carries more than 1 % of the noise at vring. A heading
in neither list, a device in the noise output that the netlist does not
have, or an Npass with no device under a regulator heading fails the budget.
At the worst N the model bench prints the five devices that add most to the
two sources (at tt the reference mirror's diode and mirror, the fixed-current
source, the replica's NMOS and the V-to-I's NMOS, in runs/h_noise/model_tt).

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
one whole tone period after 10 ns. ``ring_tone_deviation_pct`` is the peak deviation over
the mean frequency. ``jitter_supply_det_ps`` is the rms of the resulting
phase at each N, through the loop's high pass at 10 MHz, worst N. For
example, 0.03 % at 6 GHz is 1.8 MHz peak, 0.18 rad peak and about 3.4 ps rms
when the loop passes it whole.

Results
-------

From the sign-off run of commit ad18870 (.ci/run on a clean clone, model
bench at each CI corner, schematic noise in the model, ring on its
regulator). N = 16 is the worst N at every corner.

.. list-table:: Jitter in ps rms, 1 to 125 MHz, worst N, model with schematic noise
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - Ring, thermal
     - 0.87
     - 1.26
     - 0.69
   * - Ring, flicker
     - 0.05
     - 0.07
     - 0.04
   * - Regulator (amplifier, pass device)
     - 1.10
     - 1.27
     - 0.91
   * - Reference and V-to-I
     - 2.05
     - 2.20
     - 1.83
   * - Pump
     - 0.53
     - 0.64
     - 0.43
   * - Bias
     - 0.007
     - 0.001
     - 0.003
   * - R1
     - 0.74
     - 0.74
     - 0.62
   * - Dividers and PFD
     - 0.34
     - 0.54
     - 0.23
   * - Total (``jitter_rms_ps``)
     - 2.67
     - 3.05
     - 2.30
   * - Supply tone, deterministic
     - 0.63
     - 0.59
     - 0.86

The row's 4 ps holds at every corner, and the 3 ps stretch row misses at
ss_hot by 0.05 ps. The reference leads at every corner. Its five largest
devices at N = 16 are the same at every corner: the reference mirror's
diode and mirror (Nd1 and Nmir, together 44 to 48 % of the regulator's and
reference's variance), the fixed-current source Nfix, the replica's NMOS and
the V-to-I's NMOS (or the amplifier's vring input at ss_hot). The reference
chain runs at a few tens of uA a device, so its current noise turns into a
large voltage on the replica. Doubling the chain's current lowered the noise
at vring from 7.1 to 5.4 nV/rtHz on the regulator bench at tt, but cost 4 to
5 dB of supply rejection (doc/attempts/regulated_ring.rst).

The loop filter was scaled twice for the regulated ring (blocks/lpf.sp).
With the first scaling by hand the totals were 3.00, 3.61 and 2.61 ps, and
with the header ring's filter 3.38 ps at tt and 4.05 ps at ss_hot
(runs/h_noise/model_tt and runs/exp/bank/model_ss_hot, by hand). The supply
tone moves the regulated ring by 0.005 to 0.008 % (run ``tone_n24``), where
the header ring moved 1.6 to 1.7 %.

CPU time
--------

The budget took 253 s (tt), 231 s (ss_hot) and 301 s (ff_cold) of the model
bench's CPU in the sign-off run of commit ad18870 (``model.noise_cpu_s``),
mostly the three ISF runs and the supply tone on the regulated ring. With
the header ring it took 158 to 189 s. With the ISF runs at 100 steps a cycle
it took 142 s at tt, 134 s at ss_hot and 196 s at ff_cold, where the run at
N = 16 was repeated at 200 steps (run folders
``runs/cpu_helper/model_tt_after2``, ``model_ss_hot_after`` and
``model_ff_cold_after2``, by hand, on a machine shared with other runs),
against 208 s at tt before (``runs/cpu_helper/model_tt_before``).
