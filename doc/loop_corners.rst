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

Sign-off
~~~~~~~~

The figures below come from the sign-off run of commit ad18870 (.ci/run on a clean clone, 2026-12-23), with the ring on its regulator, each from the run the bench names in its log. Transistor figures are from the schematic, and a figure from a settling run comes from transistor bias, PFD, pump and filter with the behavioural oscillator and dividers.

.. list-table:: Loop bench figures in the sign-off run of commit ad18870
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
     - 0.48 / 0.32
     - 5.33 / 5.77
     - 0.45 / 0.45
   * - static_phase_error_ps (the worse step)
     - 0.48
     - 5.77
     - 0.45
   * - model error, fb leading / lagging (%)
     - 5.25 / 3.05
     - 4.78 / 2.83
     - 4.79 / 5.61
   * - model_error_pct (the worse step)
     - 5.25
     - 4.78
     - 5.61
   * - ten-cycle run: first and last error (ps), vctrl across the first pulse (mV)
     - -93.4, 57.9, -7.22
     - -65.4, -88.0, -3.54
     - -99.7, 125.2, -10.81
   * - power_mw (loop_ten_cycle, row at tt)
     - 1.218
     - 0.991
     - 1.674
   * - CPU (s): parameters and model / settling runs, leading and lagging, with their align runs / ten-cycle run / bench
     - 199 / 211, 222 / 311 / 944
     - 208 / 240, 268 / 313 / 1031
     - 224 / 436, 198 / 352 / 1212

The settling runs lasted 284 and 304 ns at tt, 349 and 417 ns at ss_hot and 375 and 304 ns at ff_cold. At ff_cold the fb-leading run was still moving by 0.32 ps after 250 ns and was repeated 1.5 times longer. The ten-cycle runs counted 10 fb edges and 240 ring edges at every corner, with a correction of the right sign. Their last errors (58, -88 and 125 ps) are far larger than with the header ring (5 to 17 ps): the run starts the regulator from its operating point with pd low, about 9 ns before the step, which points to a ring not yet settled at the step and a loop still pulling in when the ten cycles end. The run judges counts and the sign of the first correction, which hold. The power now includes the regulator's own 0.77 to 0.97 mA.

Whole-loop runs
~~~~~~~~~~~~~~~

``make loop-whole CORNER=X`` runs the whole transistor loop, every block on the schematic, at both step signs, each against the model on the same step. The runs below were made by hand at commit 641fcec, whose whole transistor loop, model and parameters are those of 76cb652, in runs/loop_whole/CORNER.

.. list-table:: Whole transistor loop at both step signs (make loop-whole, commit 641fcec, by hand)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - locked, fb leading / lagging
     - 1 / 1
     - 1 / 1
     - 1 / 1
   * - static phase error, fb leading / lagging (ps)
     - 0.66 / 0.52
     - 6.00 / 6.29
     - 0.28 / 0.11
   * - model error, fb leading / lagging (%)
     - 3.72 / 6.36
     - 5.22 / 7.69
     - 6.24 / 10.12
   * - power at lock, fb leading run (mW)
     - 0.981
     - 0.749
     - 1.514
   * - run length, fb leading / lagging (ns)
     - 322 / 331
     - 428 / 465
     - 313 / 354
   * - CPU (s): fb leading / lagging / bench
     - 1441 / 1544 / 3093
     - 1946 / 1958 / 4011
     - 1460 / 1679 / 3258

Every row that the loop bench judges holds in the whole transistor loop at every corner, at both step signs. Against the settling run of the sign-off, the whole loop reads a static phase error up to 0.7 ps larger at ss_hot (6.29 against 5.75 ps, both under the 8 ps row), and a model error up to 4.5 points larger at ff_cold with fb lagging (10.1 against 5.7 %, against the 20 % row): the settling run's fitted oscillator and dividers follow the model's own, so the model agrees with it more closely than with the transistor ring and dividers. The whole loop at both signs took 3,093 to 4,011 s of CPU a corner, which is why sign-off takes the two-run form.
