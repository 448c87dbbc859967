Loop bench at every corner
==========================

The loop bench closes the loop at N = 24 from a preset band and control voltage and applies a phase step of 200 ps, once with fb leading (the reference edge 200 ps after the fb edge) and once with fb lagging. The behavioural model runs the same step, and the bench compares the two cycle by cycle. At tt it also steps the reference frequency by +0.5 % in lock and compares the model on that step.

Starting the step
-----------------

Both loops must start the same way, or the comparison measures the start and not the model. Every transistor deck of the bench (whole transistor loop, settling run and ten-cycle run) starts as follows, and the model places its step the same way:

- The run starts from its operating point, without ``uic``, with the supply at its final value, pd low and hold high. Every capacitor, Cib on ib_vco and the regulator's filters included, therefore starts where the circuit holds it.
- The loop's operating point does not converge by itself, because the dividers' dynamic nodes float while their clock holds and a three-stage ring has no stable point. A few nodes are held by ``.ic`` while it is found and are free from the first time step: vctrl and the filter's C1 node at the lock point, the PFD's flip-flops reset, ring node a at 0.35 V (below vring at every corner, so the ring starts at once) and div456 in state 000 with div4's dynamic nodes set to match a low ck. At ff_cold the dividers' floating nodes still leak too little for it to converge, so every deck with the dividers gives each node 1 GOhm to ground (under 0.4 nA on vctrl, about 0.04 ps of static phase error).
- The step's fb edge is the first one at or after 12 ns, or 24 ns in a deck with the transistor ring at a corner other than tt. The regulated ring settles from the operating point with the regulator's own time constant: at tt it is within 0.05 % of its final frequency after 4 ns, while at ss_hot it was 0.38 % fast of the fitted oscillator after 10 ns and came within 0.2 % only after about 18 ns. The settling run has no regulator and keeps 12 ns, because over a 24 ns hold at ss_hot fb moved so far with the reference phase that the second align run no longer placed the step (the PFD saw 121 and -255 ps).
- The reference runs on the step's grid from the partner of the first fb edge, so no fb edge is ever alone at the PFD. Every pair of edges before the step must come within a quarter of a cycle of the step's phase, or the bench stops.
- Hold falls 1 ns before the earlier of the step's two edges, so the pump delivers the whole first pulse whichever input leads. The main run fails unless UP and DOWN are both low at hold release.
- The reference source is placed so that its edge at the PFD input, after the two-inverter driver, lands at the step. The driver delay is measured in the align runs (6.0 ps at tt, 7.4 ps at ss_hot).
- The model takes the step that the transistor PFD saw, that is the first phase error measured at the PFD inputs. When it differs from the planned step by more than 0.05 ps, the model is rerun on the measured step.

Placing the step needs the fb edges, so each deck first runs to just past the step with hold high (the align run). The pump in hold still switches charge into vctrl, by an amount that depends on the PFD's pulse widths, so fb moves with the reference phase. At ss_hot a first align run with a reference of arbitrary phase put the step 104 to 166 ps away from where the step's own reference put it. A second align run therefore uses the main run's reference, the step is placed from its edges, and the pump's bias voltage (ib_cp) must move by less than 2 mV over the 2 ns before the step's cycle there.

Before hold release the ten-cycle run and the whole transistor loop check the ring against the fitted oscillator at the same band and vctrl, over the 2 ns before hold release (an even number of periods, because div4 loads alternate cycles differently). The ring must be within 0.2 % of the fitted frequency and vctrl within 2 mV of its lock point, or the bench fails with a one-line reason. The pump still switches some charge into vctrl in hold, and with the step's own reference vctrl moved by up to 1.3 mV at ss_hot, so 2 mV (at most 0.37 % of the ring's frequency at the largest Kvco/f of 1.85 /V) leaves room for that and still catches the 11 mV that a lone fb edge caused. The ten-cycle run prints the frequency error as ``ten_cycle_freq_error_pct``, which the row ten_cycle_frequency holds to 0.2 % at every CI corner, and the whole loop prints it as ``freq_error_leading_pct``.

Why the start changed
~~~~~~~~~~~~~~~~~~~~~

The decks used to start under ``uic`` with only vctrl, the C1 node and the regulator's slow nodes given. Under ``uic`` a node without ``.ic`` starts at 0 V, so Cib (1 pF from ib_vco to vdd) started ib_vco at vdd and the regulator's mirrors were off for about 40 ns. In the sign-off run of commit ad18870 the ten-cycle run's ring ran 1.28, 2.06 and 0.88 % faster than the fitted oscillator (tt, ss_hot, ff_cold), its last errors walked off to 58, -88 and 125 ps, and the power row read 1.218 mW with the mirrors starved. The align run also ignored fb edges in the first 4 ns, so the reference started after a lone fb edge and at ss_hot a DOWN pulse stood in the PFD for about 4 ns and pulled vctrl 11 mV below its lock point before the step. The checks before hold release now catch both faults.

Runs at each corner
-------------------

The specification allows two runs in place of the whole transistor loop where that loop takes over 30 minutes of CPU at a corner. With both step signs it does at every CI corner, so the bench takes the two-run form at every corner. ``make loop`` runs the whole transistor loop at tt with fb leading and prints each figure against its row, and ``make loop-whole CORNER=...`` runs it at both step signs at any corner.

.. list-table:: Runs of the loop bench by corner in sign-off
   :header-rows: 1

   * - Corner
     - Form
     - Runs
   * - tt
     - two-run
     - ``loop_settle_leading``, ``loop_settle_lagging``, ``loop_ten_cycle``, ``loop_settle_frequency_step``
   * - ss_hot, ff_cold
     - two-run
     - ``loop_settle_leading``, ``loop_settle_lagging``, ``loop_ten_cycle``

The settling run keeps the bias block, PFD, pump and filter as transistors (blocks/pll.sp with the other instances removed) and replaces the ring and both dividers with the compiled oscillator (model/vco_phase.va). Its band table and divider delay come from the vco and div benches at the same corner, through ``measure_blocks(ctx, band_map=6e9, ratios=(24,), settling=False)``. The bias block keeps the ring's own diode on ib_vco. The oscillator's output edges are sharpened to about 7 ps (sharpness 200), because the transistor PFD switches well above vdd/2, and at the model's own sharpness fb took 280 ps from 10 to 90 % and read as a 70 ps static phase error at tt. The settling run gives locked, the static phase error (the worse of the two steps) and the model comparison at its corner.

The ten-cycle run puts every block back as transistors and starts in lock: the band and vctrl are those of the settling run's lock point (fb leading run), and the reference is placed with fb 100 ps early at the step. At ss_hot fb still moves with the reference phase after the second align run, and the PFD saw 51 ps, which serves because the run judges the sign of the first correction. It runs ten reference cycles and checks that fb makes exactly 10 edges in them and the ring exactly 24 edges in each of the 10 fb periods from the step (240 in all), and that vctrl moves down across the first PFD pulse. vctrl is read from 10 ps before that pulse, because vctrl still drifts while hold is high. ``loop.locked`` is 1 only when both settling runs and the ten-cycle run pass. The power row (tt, locked at 6 GHz) reads every block's supply power in the ten-cycle run, from its first to its tenth reference edge.

The settling run steps up to 10 ps, with Gear's second order and a charge tolerance of 1e-16 C, and its static controls come straight from their sources (doc/failures.rst, "Settling run too slow for the CI budget"). If the solver still stops with a time step too small, the run is repeated at half the step, twice at most, and the bench prints a note naming the stopped run's log.

Frequency step
~~~~~~~~~~~~~~

The frequency step starts like a phase step of 1 ps with fb leading, so the loop is within a picosecond of lock when hold falls, and from the step's own reference edge on the reference runs 0.5 % faster (a period of 3.980 ns). The model runs the same reference. Its error is the largest difference between the two phase error traces, cycle by cycle, as a share of the loop's own peak error, and the bench prints it as ``model_error_frequency_step_pct`` beside the phase step's ``model_error_pct``. The row model_agreement keeps the phase step. Sign-off runs the frequency step at tt only, and ``make loop-frequency-step CORNER=...`` runs it alone at any corner.

Results
-------

Sign-off form
~~~~~~~~~~~~~

The bench ran by hand in its sign-off form, at tt at commit 8c87212 (runs/loop_helper/final_tt) and at ss_hot and ff_cold at commit d11f641 (runs/loop_helper/final2_X), each with ``build/venv/bin/python benches/loop.py --corner X --dir ...`` on one thread and other runs sharing the machine. The two commits run the same decks at tt. At ff_cold the bench took the model parameters that the run of commit 8c87212 had measured at the same corner (``--params``), so the parameter CPU given there is that run's. At ss_hot and ff_cold it also ran the frequency step (``--frequency-step yes``), whose CPU is listed apart. Transistor figures are from the schematic, and a figure from a settling run comes from transistor bias, PFD, pump and filter with the fitted oscillator and dividers.

.. list-table:: Loop bench in its sign-off form, commits 8c87212 (tt) and d11f641, by hand
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - preset band, vctrl (V)
     - 3, 0.3389
     - 1, 0.3645
     - 8, 0.3510
   * - locked (both settling runs and loop_ten_cycle)
     - 1
     - 1
     - 1
   * - static phase error, fb leading / lagging (ps)
     - 0.47 / 0.32
     - 5.36 / 5.63
     - 0.45 / 0.45
   * - model error, fb leading / lagging (%)
     - 4.04 / 5.24
     - 3.03 / 11.29
     - 4.98 / 6.12
   * - ten-cycle run at hold release: ring against the fitted oscillator (%), vctrl against its lock point (mV)
     - 0.048, -0.09
     - 0.179, +1.25
     - 0.025, -0.04
   * - ten-cycle run: first and last error (ps), vctrl across the first pulse (mV)
     - -99.9, 33.2, -8.69
     - -50.9, -16.8, -3.13
     - -100.1, 25.5, -12.15
   * - power_mw (loop_ten_cycle, row at tt)
     - 1.316
     - 1.075
     - 1.764
   * - CPU (s): parameters and model / settling runs, leading and lagging, with their align runs / ten-cycle run
     - 158 / 174, 158 / 339
     - 132 / 172, 453 / 416
     - 171 / 142, 167 / 452
   * - CPU (s): frequency step / bench without it / bench
     - 156 / 831 / 987
     - 182 / 1176 / 1358
     - 141 / 935 / 1076

Every ten-cycle run counted 10 fb edges and 240 ring edges with a correction of the right sign. The ring's start now settles before the step, so the last errors (33, -17 and 25 ps) follow the step response itself and the ring's own offset from the fitted oscillator, where the sign-off run of commit ad18870 read 58, -88 and 125 ps. The power row rose from 1.218 to 1.316 mW at tt, because the regulator's mirrors now run from the start. Against the sign-off run of commit ad18870 (944, 1031 and 1212 s), the bench without the frequency step took 831, 1176 and 935 s, and at tt the frequency step brings it to 987 s. The ten-cycle run's second align run and, at ss_hot and ff_cold, its 24 ns wait cost 50 to 130 s a corner, and at ss_hot the settling run with fb lagging took 453 s against 223 s before, because it was still moving by 0.58 ps after 385 ns and ran again to 578 ns. Those sign-off CPU figures came with eight benches on the machine, these with other runs sharing it. At ss_hot the model error with fb lagging rose from 2.83 % in that run to 11.3 %, under the 20 % row. The PFD saw a step of -217 ps there, and the model ran on that step.

Frequency step
~~~~~~~~~~~~~~

The frequency step ran in the same runs as the table above (``loop_settle_frequency_step``, settling run).

.. list-table:: Reference stepped by +0.5 % in lock, settling run against the model
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - locked after the step
     - 1
     - 1
     - 1
   * - peak phase error, loop / model (ps)
     - 49.1 / 53.5
     - 54.3 / 64.2
     - 46.5 / 53.3
   * - model_error_frequency_step_pct
     - 13.4
     - 40.5
     - 20.3
   * - run length (ns)
     - 292
     - 361
     - 250

The model peaks higher than the loop at every corner, and its error on the frequency step is 2.6 to 3.6 times its error on the phase step (the worse sign). The settling run's oscillator and dividers are the model's own, so the gap lies between the transistor bias, PFD, pump and filter and their behavioural counterparts. The gap exceeds the 20 % of the model agreement row at ss_hot (40.5 %) and ff_cold (20.3 %), so no row is set on this figure.

Whole transistor loop
~~~~~~~~~~~~~~~~~~~~~

``make loop`` at tt ran the whole transistor loop with fb leading at commit 15e54bd (runs/loop/tt, by hand, with other runs sharing the machine). Its lagging step ran on the settling run, as the target does. The figures are from the schematic.

.. list-table:: make loop at tt, commit 15e54bd
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - locked
     - 1
     - ``loop_transistor``
   * - ring against the fitted oscillator before hold release (%)
     - -0.058
     - ``loop_transistor``
   * - vctrl against its lock point at hold release (mV)
     - -0.007
     - ``loop_transistor``
   * - static phase error (ps)
     - 0.65
     - ``loop_transistor``
   * - model error, fb leading (%)
     - 10.2
     - ``loop_transistor``
   * - model error, fb lagging (%)
     - 5.24
     - ``loop_settle_lagging``
   * - power at lock (mW)
     - 1.320
     - ``loop_transistor``
   * - run length (ns)
     - 301
     - ``loop_transistor``
   * - CPU (s): parameters / whole loop with its align runs / settling run / bench
     - 145 / 1245 / 190 / 1587
     -

Every figure met its row. The whole loop's model error with fb leading is twice the settling run's (10.2 against 5.25 % in the sign-off run of commit ad18870) because the settling run's fitted oscillator and dividers follow the model's own. The whole loop at fb lagging was not run after the start changed. The earlier whole-loop runs at every corner (commit 641fcec) were made on the ring of the time, before the regulator, and no longer stand for the design.
