Loop bench at every corner
==========================

The loop bench closes the loop at N = 24 from a preset band and control voltage and applies a phase step of 200 ps, once with fb leading (the reference edge 200 ps after the fb edge) and once with fb lagging. The behavioural model runs the same step, and the bench compares the two cycle by cycle. This note covers how the step is started, which runs the bench makes at each corner, and the results of the runs made so far.

Starting the step
-----------------

Both loops must start the same way, or the comparison measures the start and not the model. The bench now does the following in every loop deck (transistor loop, settling run and ten-cycle run) and in the model's deck:

- The supply ramps from zero and pd parks the ring for 4 ns, as before. The step's fb edge is the first one at least 4 ns after pd falls, well clear of the bias block's restart (under 0.8 ns at every corner). The align run checks that the pump's bias voltage (ib_cp) moves by less than 2 mV after hold falls.
- The reference runs before the step with the pump held off, so the PFD is reset when hold falls. A leading reference starts at 1 ns. A lagging reference starts after the first fb edge, because a lone edge of the lagging input would leave a pulse standing in the PFD. The main run fails unless UP and DOWN are both low at hold release.
- Hold falls 1 ns before the earlier of the step's two edges, so the pump delivers the whole first pulse whichever input leads.
- The reference source is placed so that its edge at the PFD input, after the two-inverter driver, lands at the step. The driver delay is measured in the align run (6.4 ps at tt, 7.7 ps at ss_hot).
- The model takes the step that the transistor PFD saw, that is the first phase error measured at the PFD inputs. When it differs from the planned step by more than 0.05 ps, the model is rerun on the measured step.

Placing the step needs the fb edges, so each deck first runs to just past the step with hold high (the align run). The pump in hold still switches a little charge into vctrl, by an amount that depends on the PFD's pulse widths, so fb moves with the reference phase. At ss_hot an align run with a reference of arbitrary phase put the step 36 ps off (164 ps seen instead of 200 ps). Since commit b84023b a second align run uses the main run's own reference, and the step is placed from its edges.

A step of either sign passes the start check, which compares the first phase error with the step by magnitude (the old check took 0.25 times the signed step, so a negative step always failed).

Runs at each corner
-------------------

The specification allows two runs in place of the whole transistor loop where that loop takes over 30 minutes of CPU at a corner. With both step signs it does at every CI corner (1530, 1831 and 1620 s for one step at tt, ss_hot and ff_cold in the sign-off run of c8d709c), so the bench takes the two-run form at every corner. The whole transistor loop at tt alone, one step, would take 1,500 to 2,400 s, a sixth to a quarter of the sign-off's 10,000 s, so it is not part of CI: ``make loop-whole CORNER=...`` runs it at both steps, and its results are recorded below.

.. list-table:: Runs of the loop bench by corner
   :header-rows: 1

   * - Corner
     - Form
     - Runs
   * - tt, ss_hot, ff_cold
     - two-run
     - ``loop_settle_leading``, ``loop_settle_lagging``, ``loop_ten_cycle``

The settling run keeps the bias block, PFD, pump and filter as transistors (blocks/pll.sp with the other instances removed) and replaces the ring and both dividers with the compiled oscillator (model/vco_phase.va). Its band table and divider delay come from the vco and div benches at the same corner, through ``measure_blocks(ctx, band_map=6e9, ratios=(24,), settling=False)``. The bias block keeps the ring's own diode on ib_vco. The oscillator's output edges are sharpened to about 7 ps (sharpness 200), because the transistor PFD switches well above vdd/2, and at the model's own sharpness fb took 280 ps from 10 to 90 % and read as a 70 ps static phase error at tt. The settling run gives locked, the static phase error (the worse of the two steps) and the model comparison at its corner.

The ten-cycle run puts every block back as transistors and starts in lock: the band and vctrl are those of the settling run's lock point (fb leading run), the C1 node starts at the same voltage, and the reference is placed 100 ps after an fb edge from one align run (the check needs the sign of the error, not its size, and a reference of the align run's own phase moves fb by up to 36 ps). It runs ten reference cycles and checks that fb makes exactly 10 edges in them and the ring exactly 24 edges in each of the 10 fb periods from the step (240 in all), and that vctrl moves down across the first PFD pulse. vctrl is read from 10 ps before that pulse, not from hold release, because vctrl still drifts while hold is high (0.7 mV over the 4 ns before the step at ss_hot), which is about the size of the pulse's own step. ``loop.locked`` is 1 only when both settling runs and the ten-cycle run pass. The power row (tt, locked at 6 GHz) reads every block's supply power in the ten-cycle run, from its first to its tenth reference edge.

The settling run steps up to 10 ps, with Gear's second order and a charge tolerance of 1e-16 C, and its static controls come straight from their sources (doc/failures.rst, "Settling run too slow for the CI budget"). If the solver still stops with a time step too small, the run is repeated at half the step, twice at most, and the bench prints a note naming the stopped run's log. At tt these settings read the same lock as trapezoidal steps of 3 ps (static phase error 0.46 against 0.36 ps, model error 4.65 against 5.01 %, fb leading) in half the CPU: 194 against 413 s for the run, by hand.

``make loop-whole CORNER=...`` runs the whole transistor loop at both steps at any corner (about an hour of CPU), and ``make loop-two-run CORNER=...`` runs the two-run form.

Results
-------

The runs below were made by hand with ``build/venv/bin/python benches/loop.py --corner CORNER --dir runs/loop/CORNER_COMMIT`` at the commit named, with the PFD whose keepers hang from nodes the reset cuts off (a0e51dd) and the model that carries the detector gain (1beae89). The model's parameters were measured in the same run folder, except at ff_cold, where they come from ``runs/loop/ff_cold_f7a5b21`` (same netlists, measured 10 minutes earlier). Transistor figures are from the schematic, and a figure from a settling run comes from transistor bias, PFD, pump and filter with the behavioural oscillator and dividers.

.. list-table:: Loop bench figures, each with the run it comes from
   :header-rows: 1

   * - Figure
     - tt (3d1fec1)
     - ss_hot (b84023b)
     - ff_cold (92229ab)
   * - locked
     - 1 (loop_transistor)
     - 1 (both settling runs and loop_ten_cycle)
     - 1 (both settling runs and loop_ten_cycle)
   * - static_phase_error_ps
     - 0.66 (loop_transistor)
     - 6.08 (loop_settle_lagging, the worse step)
     - 0.22 (loop_settle_leading, the worse step)
   * - power_mw
     - 0.981 (loop_transistor)
     -
     -
   * - model_error_leading_pct
     - 3.66 (loop_transistor, 191.9 ps step)
     - 4.46 (loop_settle_leading, 200.0 ps step)
     - 5.01 (loop_settle_leading, 200.0 ps step)
   * - model_error_lagging_pct
     - 3.15 (loop_settle_lagging, -204.6 ps step)
     - 2.92 (loop_settle_lagging, -199.8 ps step)
     - 5.39 (loop_settle_lagging, -199.8 ps step)
   * - model_error_pct
     - 3.66
     - 4.46
     - 5.39
   * - ten_cycle_count_ok, ten_cycle_correction_ok
     -
     - 1, 1 (first error -49.9 ps, last 1.7 ps, vctrl -1.31 mV across the first pulse)
     - 1, 1 (first error -49.9 ps, last 6.4 ps, vctrl -2.40 mV across the first pulse)
   * - bench CPU (s)
     - 2362
     - 1741
     - 1734, and about 250 for the parameters in ``runs/loop/ff_cold_f7a5b21``

The run at tt placed the step from one align run with a reference of arbitrary phase, so the PFD saw 191.9 and -204.6 ps. The model ran on the step the PFD saw in every case. An earlier run at ss_hot with one align run (3d1fec1, ``runs/loop/ss_hot_3d1fec1``) saw 164.4 and -235.6 ps and gave locked 1, static phase error 6.09 ps, model errors 5.16 and 2.47 %, both ten-cycle checks 1, in 1481 s. The settling runs at tt and ss_hot took 5 ps steps, and the one at ff_cold 3 ps.

.. list-table:: CPU seconds by run
   :header-rows: 1

   * - Run
     - tt (3d1fec1)
     - ss_hot (b84023b)
     - ff_cold (92229ab)
   * - model parameters and model runs
     - 237
     - 246
     - 6, and about 250 for the parameters
   * - transistor loop, fb leading, with its align run
     - 1760 (322 ns)
     -
     -
   * - settling run, fb leading, with its align runs
     -
     - 503 (431 ns)
     - 727 (358 ns)
   * - settling run, fb lagging, with its align runs
     - 363 (334 ns)
     - 522 (459 ns)
     - 610 (348 ns)
   * - ten-cycle run with its align runs
     -
     - 467 (51 ns)
     - 388 (51 ns)

At tt the bench fits its 2,500 s. At ss_hot it takes 1741 s and at ff_cold about 1990 s, each against 400 s. The settling runs alone take over twice that budget, so the two-run form does not yet meet the CPU target at the hot and cold corners, though it costs less than the whole transistor loop at both steps there (over 3,600 s).

Whole-loop runs
---------------

.. list-table:: Whole transistor loop runs
   :header-rows: 1

   * - Corner, step
     - Commit, run folder
     - Result
   * - tt, fb leading (191.9 ps seen)
     - 3d1fec1, ``runs/loop/tt_3d1fec1``
     - locked, static phase error 0.66 ps, 0.981 mW, model error 3.66 %, 1760 s of CPU for 322 ns

A whole-loop run at tt with the earlier PFD was stopped at 150 ns when the PFD changed. No whole transistor loop has been run at ss_hot or ff_cold with the current design.
