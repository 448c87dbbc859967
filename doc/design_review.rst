Design review
=============

The plan was reviewed before any circuit work, from the requirements and the plan alone, in three passes that each hunted one kind of failure (ordinary operation, limits and mode changes, budgets). Every finding below was recomputed on its failing case before the plan was changed. No requirement was eased. The last column names the run that covers the finding today, or says plainly that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - tt, N = 24, ring 3.5 % slower than the band map: the search keeps a band whose lowest frequency is 6.02 GHz and vctrl rails at 0.2 V. With the ring 20 % slow the search ends on code 0, which was never counted, and sets cal_fail.
     - Serious
     - Count the neighbouring code that was not counted, keep the code whose count is nearer 64, and set cal_fail only when that count is more than 4 away.
     - Logic bench cases with the band map shifted by half a step each way, a target midway between two bands and a ring too slow for any band (shifted_failures, midway_failures, too_slow_failures), and cold_start in the model bench at every CI corner with the band map measured there. The tolerance was later raised to 8 counts (R-5).
   * - DR-2
     - ss at -40 C with passives +20 % cannot reach 6 GHz. ff at 125 C with passives -20 % cannot reach 4 or 5 GHz. At ss_hot bands 0 and 1 overlap by only 3.4 %.
     - Serious
     - The ring's main current flows through a header that depends on no ideal passive. The bank covers at least 2.9 to 8.3 GHz at tt, and each band tunes at least +-10 % at every corner.
     - Rows band_reach, band_overlap and divider_headroom (benches vco and div) at tt, ss_hot and ff_cold in every CI run. The crossings are run by ``make crossings`` and recorded in doc/crossings.rst.
   * - DR-3
     - ss_hot, vctrl = 0.2 V: a steered-off branch left at vctrl swings 0.2 V on about 1 fF, giving 0.2 fC or 4 ps of static phase error.
     - Serious
     - Each steered-off branch ends on a replica of its own mirror's diode voltage.
     - Row pump_offset (bench cp, transient zero-charge offset, worst over 0.2 to 0.45 V) at every CI corner, and static_phase_error in the loop run.
   * - DR-4
     - tt, mid range, gm/ID = 15: 0.15 to 0.25 V of drain difference between diode and output sides gives 3 to 6 % UP/DOWN mismatch.
     - Serious
     - Cascode both sides of each mirror to the same drain voltage, the output side by a regulated cascode.
     - Row pump_mismatch (bench cp, swept over vctrl = 0.2 to 0.45 V) at every CI corner.
   * - DR-5
     - The output sits on bypass and the bypass clock stops, or pd stops the ring while it is selected. clk_out then never recovers. The runt row passed a mux that never switched.
     - Serious
     - rstb clears both sides at once, pd is asserted only after on_byp, and the row bypass_switch_time bounds the switch at 8 cycles of the new clock.
     - Rows bypass_runt and bypass_switch_time (bench mux, which stops and restarts the bypass clock) at every CI corner. The logic bench checks that pd follows on_byp, or the 16-cycle timeout with rstb low, after a lost reference (ref_stop_failures).
   * - DR-6
     - A 100 uA resistor-referenced bias current into the ring gives about 4.1 ps of jitter at 6 GHz on its own.
     - Serious
     - No resistor-referenced current sets the ring's speed. The bias that the ring takes is filtered below about 100 kHz, and the noise budget carries a bias and V-to-I source.
     - No resistor-referenced current sets the ring's speed today, since the ring takes no current from ib_vco. The noise budget in the model bench (doc/noise.rst) carries the header and V-to-I as its reference source and the bias behind the pump, and prints their jitter beside jitter_rms_ps at every CI corner. The ring's reference filter comes with the regulated ring and is open in signoff/pending.
   * - DR-7
     - With 15 mV of threshold mismatch per device, a mirror pair at gm/ID = 10 has a current sigma near 20 %, which over a 60 ps overlap gives about 12.7 ps of phase error sigma.
     - Serious
     - About 40 ps of overlap, current-setting devices built of repeated instances, and a seeded mismatch run that reports the three-sigma static phase error.
     - Bench cp_mc (20 fixed seeds, delvtrand on every device) at tt, stretch rows pump_mismatch_random and static_phase_error_random, printed in every CI run.
   * - DR-8
     - About 400 devices and 450 ns of settling at the slow corner could take 40 minutes a corner.
     - Moderate
     - Measure the loop's CPU time on the first transistor lock and use the two-run form at any corner over 30 minutes.
     - The loop bench writes its CPU time to its log and prints it as loop.cpu_s. doc/failures.rst records the times.
   * - DR-9
     - During band search fb is unrelated to ref, so a count sampled mid-carry can read as anything.
     - Moderate
     - A window-and-acknowledge handshake with a timeout.
     - The logic bench runs the search with the ring at many frequencies unrelated to the reference (cold starts, shifted maps, a ring too slow for any band), and the Icarus testbench tests/rtl/ctrl_tb.sv covers a stopped fb, which must read as a count of zero.
   * - DR-10
     - Preset was asserted only during trials and vmid came from a weak bias, so the filter was not at vmid before the first trial.
     - Moderate
     - Preset and hold from reset release, and a buffered vmid.
     - cold_start in the model bench, whose vmid follows the bias bench's settling after pd falls, and the row filter_settle (bench bias) at every CI corner. The logic holds preset and hold from every start until the search ends.
   * - DR-11
     - Leakage on vctrl is worst at ff and 125 C, which no CI corner has.
     - Moderate
     - Budget the leakage there and include ff at 125 C in the crossings.
     - The loop bench at ff_hot_low, run by hand with the crossings (doc/crossings.rst): locked, 1.06 ps of static phase error.
   * - DR-12
     - ff_cold, lock near 0.22 V: unity gain about 2.5 MHz and phase margin about 30 deg.
     - Moderate
     - V-to-I gain within a factor of 2 over 0.2 to 0.45 V, and the model computes bandwidth and margin from the local Kvco at the lock point.
     - Rows loop_bandwidth_low, loop_bandwidth_high and phase_margin (bench model) at every CI corner, from the local Kvco at the lock point of every band the search can keep, at every N.
   * - DR-13
     - lpf wanted presetb and outmux wanted rstb, which nothing drove. The model's oscillator put out the feedback phase while dividers followed it.
     - Moderate
     - lpf inverts preset inside, the logic drives rstb, and the model's oscillator takes nsel and replaces the dividers.
     - The loop run, whose top netlist wires every port (blocks/pll.sp). The model's oscillator is not built yet.
   * - DR-14
     - At the largest step a 5 % overlap needed +-7.7 % of tuning and the plan gave +-8 %.
     - Moderate
     - +-10 % at every corner, as in DR-2.
     - Row band_overlap at every CI corner.

Findings from the first-cut blocks
----------------------------------

Two faults in the plan showed up once the blocks were simulated. They are recorded here with the same columns and carried into the next piece of work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - The start-up wait of 32 reference cycles (128 ns) is shorter than the time the filter needs to reach vmid. C1 charges through R1 (57 ns at tt), so from 0 V the filter is within 5 mV of vmid only after 197 to 446 ns over the corners (bias bench, vmid_settle_ns). vctrl itself is within 5 mV after 93 to 174 ns.
     - Moderate
     - Fixed. The vmid buffer now sinks as well as sources (R-2), and the start-up wait is 75 reference cycles (300 ns), set from the bias bench's worst filter settling of 81 ns (ss_cold crossing, 70 ns at ss_hot).
     - Row filter_settle (bench bias, at most 200 ns) at every CI corner, and cold_start in the model bench.
   * - DR-16
     - The ring's tuning gain is about 1.5 f per volt at tt (0.74 to 1.85 over bands and corners) against the plan's 0.8, because each band must still tune +-10 % at ff_hot_low. With 40 uA and 8.5 kOhm the unity-gain frequency at N = 24 is near 20 MHz by hand estimate.
     - Moderate
     - Fixed. R1 was halved and both capacitors doubled (4.25 kOhm, 13.5 pF, 1.12 pF), which keeps the zero and pole and brings the unity-gain frequency to about 9.7 MHz at tt, N = 20. Hand calculation from the vco and cp benches at the three CI corners gave 7.4 to 10.5 MHz and at least 52.6 deg over every band that reaches a target.
     - Rows loop_bandwidth_low, loop_bandwidth_high and phase_margin (bench model) at every CI corner.

Review of the first loop
------------------------

The first transistor loop was reviewed by reading its netlists, benches and waveforms and by short runs of single blocks. Figures named "by hand" come from ``build/venv/bin/python benches/NAME.py --corner X`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The static phase error was the absolute mean of the last 16 errors after 250 ns, while the loop's tail still decayed (0.78 ps at tt after 250 ns, 0.35 ps after 400 ns).
     - Moderate
     - The loop bench prints the signed error and calls the loop settled only when a line fitted to the last 16 errors changes by less than 0.3 ps across them. The run length comes from the model's settling on the same step, and an unsettled run is repeated 1.5 times longer, at most twice.
     - Rows lock_typical, lock_corners and static_phase_error (bench loop) at every CI corner, whose locked figure needs the settled test.
   * - R-2
     - The vmid buffer could not sink, so after preset from 0.45 V vctrl reached vmid only after 173 ns and the C1 node after 271 ns, against a 128 ns wait.
     - Moderate
     - A PMOS follower that sinks beside the NMOS one, and preset gates on both filter nodes. By hand the filter now settles within 46 ns at tt, 70 ns at ss_hot, 27 ns at ff_cold and 81 ns at the ss_cold crossing.
     - Row filter_settle (bench bias, both nodes, from 0.45 V and 0.2 V) at every CI corner.
   * - R-3
     - A band calibrated at one extreme of supply and temperature misses the target at the other, because the ring's current comes through a header from vdd.
     - Serious
     - Partly fixed. The ring is on its regulator inside the vco block, so the supply no longer moves a calibrated band (9 to 14 % of margin between 0.665 and 0.735 V at one temperature), but vring falls by 20 to 39 mV from -40 to 125 C and the margin is -7.1, -8.7 and -7.6 % at tt, ss_hot and ff_cold (vco bench by hand, runs/v2/vco_tt, runs/v2/vco_ss_hot, runs/exp/bank/vco_ff_cold; doc/attempts/band_drift_1.rst).
     - Row band_drift (bench vco, drift_margin_pct, calibration at each of the four supply and temperature extremes, held at every other) at every CI corner of the sign-off run. It is unmet and listed in signoff/pending with its figure.
   * - R-4
     - 10 mV of supply ripple at 10 MHz gives about 120 to 190 ps rms of jitter in the loop.
     - Serious
     - Fixed by the regulated ring. By hand a 10 mV tone moves the ring by 0.0074 to 0.0172 % at 10 MHz (or scaled to it) over the CI corners, both ends of the control range and all three tones (runs/v2/vco_tt, runs/v2/vco_ss_hot, runs/exp/bank/vco_ff_cold), and the model bench puts 0.59 to 0.86 ps of deterministic jitter on it in the sign-off run.
     - Row supply_pushing (bench vco, 10 mV vdd tone at 10, 50 and 125 MHz, vctrl = 0.2 and 0.45 V) at every CI corner of the sign-off run, and the model bench's jitter_supply_det_ps, printed apart from the random jitter at every CI corner.
   * - R-5
     - A calibration tolerance of 4 counts rejected bands that lock (ss with capacitors +20 %, band 1 reads 69.1 counts).
     - Moderate
     - The tolerance T is 8 counts, set from the vco bench's band steps at the three CI corners (largest 17.0 % at ss_hot, 5.4 counts) and from the end band at ff_cold for 4 GHz (6.3 counts off), plus one count.
     - Row calibration_tolerance (bench model, the tolerance each corner needs) at every CI corner, and the logic bench's midway case (midway_failures).
   * - R-6
     - The mismatch run multiplies by a fixed tt overlap and takes a statistic that reads low.
     - Moderate
     - The cp_mc bench measures the UP/DOWN overlap and each seed's charge in the same command, through the real PFD, and takes the absolute mean plus three sigma of the signed values. It also prints the reference spur at the worst seed. By hand it gives 20.2 ps at tt, 33.0 ps at ss_hot and 18.3 ps at ff_cold, and a worst-seed spur of -47.2 dBc at ss_hot.
     - Stretch rows pump_mismatch_random and static_phase_error_random (bench cp_mc) at every CI corner, both unmet and listed in signoff/pending.
   * - R-7
     - The divider headroom was the top of the bench's search range.
     - Minor
     - The div bench climbs in steps of 1.25 until N = 16 miscounts, bisects, and fails if nothing fails. By hand at tt the chain counts up to 56.0 GHz and first miscounts at 57.6 GHz.
     - Row divider_headroom (bench div) at every CI corner.
   * - R-8
     - The ring's ck drove 2 fF instead of div4 and outmux, and the spur run loaded vctrl with one device.
     - Minor
     - The vco bench loads ck with the real div4 and outmux, and the spur run drives the real vco at its 6 GHz lock point. By hand at tt the overlap stays 16.9 % and the spur moves from -82.0 to -87.9 dBc, which the doubled C2 explains. For the CI budget the ring's runs now carry the outmux as ck sees it: its two ring-clock inverters copied from the outmux's netlist, with ckp's 1 fF. The whole outmux read the same band map at tt within 0.004 % for twice the CPU (doc/blocks/vco.rst), and ``make vco-whole-mux`` repeats that check.
     - Rows band_overlap, band_reach and ref_spur at every CI corner. The block notes were brought up to date from runs of the current netlists.
   * - R-9
     - The pump bench's offset run stops with "timestep too small" at the ss_cold crossing.
     - Minor
     - Fixed. The cause was the PFD, not the bias block. At ss_cold the operating point left both of its flip-flops' keeper latches at mid-rail, and they regenerated inside one time step. Every deck built by the pump bench's deck builder starts both flip-flops cleared (doc/failures.rst).
     - ``make crossings`` reruns vco, div, cp, mux and bias at the four crossings; every row they measured on the header ring held there except bypass_switch_time, and on the regulated ring the vco bench misses band_drift at every crossing and supply_pushing at ss_cold (doc/crossings.rst).

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-10
     - With the bypass clock stopped, on_byp never rises, so a start or an nsel write waiting for it hangs.
     - Serious
     - The sequencer waits for on_byp or 16 reference cycles, and on the timeout holds rstb low and carries on. The loss-of-reference path does the same on the feedback clock.
     - Logic bench cases with the bypass clock stopped at start-up and at an nsel write (bypass_stopped_failures, a row of signoff/moorclock.toml).
   * - R-11, R-12, R-13
     - The supply rejection was set at the wrong node, cascoded sources do not fit at 0.665 V, and the regulator's own noise was unbudgeted.
     - Serious
     - Fixed in the vco block. Rejection is set at vring by the regulator's loop, the pass device keeps 72 to 88 mV of margin at 0.665 V and 125 C with the ring at band 0 and vctrl = 0.45 V without cascodes at vring (runs/v2/vco_tt, runs/v2/vco_ss_hot, runs/exp/bank/vco_ff_cold), and the regulator's and reference's devices are sources of the noise budget (0.91 to 1.27 and 1.83 to 2.20 ps in the sign-off run).
     - Rows supply_pushing (R-11) and regulator_headroom (R-12, bench vco) at every CI corner, and the model bench's jitter_regulator_ps and jitter_reference_ps under row jitter (R-13), in the sign-off run.
   * - R-14
     - With the difference allowed to move by one over two windows, a ring 1 % fast reads locked most of the time.
     - Serious
     - Free-running counters started after preset and hold are released, and lock only when five samples 32 cycles apart are equal, lost when the difference moves by two.
     - Logic bench case with the ring 1 % fast and vctrl at its limit (drift_failures, a row of signoff/moorclock.toml), and the planted fault tests/faults/lock_detect_clears_difference.patch, which that case catches.

Cases from a second review of the plan
--------------------------------------

Five cases were raised by reading the plan after the first loop. Each was checked against the design by the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - A band chosen at 0.665 V cannot hold lock when the supply rises to 0.735 V, and temperature adds to it. Each CI corner calibrates at its own point, so every row passes.
     - Serious
     - Held for temperature, fixed for supply (R-3).
     - Row band_drift at every CI corner, listed in signoff/pending with its figure.
   * - SR-2
     - A bias filter on the ring's reference cannot settle before the band search, and the model's cold start omits it.
     - Moderate
     - Held for the loop filter, which now settles within 81 ns at the worst corner against a 300 ns wait, and the model's vmid follows the bias bench's measured settling. The regulated ring's reference has an 80 kHz filter on its fixed current, which a timer bypasses for about 200 ns after pd falls (start-up 36 to 59 ns by hand on the regulator bench).
     - Row filter_settle and cold_start in the model bench, and row regulator_start (bench regulator), in the sign-off run.
   * - SR-3
     - A lock detector that restarts its counts every window reads locked forever with a steady 1 % error.
     - Serious
     - Fixed as R-14.
     - As R-14.
   * - SR-4
     - Writing nsel restarts nothing, so the ring stays in the old band and the cores stay on the old frequency.
     - Serious
     - A write that changes nsel moves the output to bypass and restarts the whole sequence, also in the middle of a search.
     - Logic bench cases with an nsel write while locked and during a search (nsel_write_failures, a row of signoff/moorclock.toml).
   * - SR-5
     - A cal_fail limit of 4 counts rejects a good chip whose target lies midway between two bands.
     - Moderate
     - Fixed as R-5.
     - As R-5.

Review of the regulated ring and the third landing
--------------------------------------------------

The record of the three regulated-ring attempts, a rebuild of the third one from its printed netlist with the real ring, the landed netlists and a clean-clone sign-off run were read, and held-out cases were run on the logic and the model. R-15 to R-18 and R-20 bear on the regulated ring, which is now in the vco block. The other findings were mended in the logic, the PFD, the loop bench, the set-up and the sign-off configuration. Figures named "sign-off run" come from the run named in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-15
     - The third regulator passes 15 to 23 nV/rtHz to vring from 1 to 125 MHz at ss_hot, and its reference chain 32 nV/rtHz, against a budget line that split the vring noise wrongly.
     - Serious
     - Fixed. The fourth regulator gave 5.6 to 7.1 nV/rtHz at vring on its own bench, and the noise budget integrates every device of the regulator through the loop, flicker included, at the lock points of N = 16, 20 and 24: 0.91 to 1.27 ps from the amplifier and pass device and 1.83 to 2.20 ps from the reference, within a total of 2.30 to 3.05 ps against 4 ps (sign-off run; doc/noise.rst).
     - Row jitter (bench model) with jitter_regulator_ps and jitter_reference_ps beside it, and ``make bench-regulator`` (noise at vring and its largest devices), in the sign-off run.
   * - R-16
     - Supply rejection of the third regulator fell to 35.7 dB at vctrl = 0.2 V at ss_hot, because its tail followed the reference.
     - Serious
     - Fixed. The fifth regulator has cascoded fixed tails, a first stage whose bleeds carry 56 to 65 % of a half, and an lvt second stage and pass device. By hand (regulator bench, schematic, runs/lead/reg6_X at commit 4e52c94) it keeps 26.1, 21.0 and 30.3 dB of loop gain at 10 MHz at tt, ss_hot and ff_cold, with 56.7, 68.1 and 46.1 deg of phase margin, and 22.9 to 27.4 dB at the four crossings (doc/crossings.rst).
     - Rows supply_pushing (bench vco), regulator_loop_gain and regulator_phase_margin (bench regulator, both ends of the control range) at every CI corner, in the sign-off run.
   * - R-17
     - A 15 mV threshold shift on a single matched device moves vring by up to 32 mV against 57 mV of headroom.
     - Serious
     - Fixed. Every matched group of the fifth regulator's amplifier and reference is built of repeated units (eight for the tails, bleeds, bias mirror and pass device), which the mismatch run keeps apart while the other runs merge them into one line (doc/blocks/vco.rst). By hand (regulator_mc, 20 seeds, vctrl = 0.45 V, runs/lead/reg6mc_X at commit 4e52c94) vring moves by 19.0, 20.5 and 17.0 mV one sigma at tt, ss_hot and ff_cold, every seed stays live, and the pass device keeps 70.9, 3.7 and 129.7 mV at the mean less three sigma.
     - Rows regulator_mc_margin_3sigma and regulator_mc_margin (bench regulator_mc), regulator_headroom (bench vco) and regulator_pass_margin (bench regulator) at every CI corner, in the sign-off run, and the planted fault regulator_pass_typical, which aims at regulator_pass_margin.
   * - R-18
     - Tuning current fed into the amplifier makes Kvco a weak-inversion gm, spread 23 to 42 /V.
     - Moderate
     - Fixed. The tuning current enters the replica reference beside the fixed current, and the amplifier is a follower. The loop filter was scaled for the regulated ring's gain, and the model bench gives 9.7 to 13.8 MHz of bandwidth and 52.7 to 58.4 deg of phase margin over the CI corners in the sign-off run.
     - Rows loop_bandwidth_low, loop_bandwidth_high and phase_margin (bench model) at every CI corner of the sign-off run.
   * - R-19
     - The real PFD driving the real pump gave 65 uA of net charge per cycle over +-1 ps at tt against 40.6 uA DC, because the PFD's keepers fought its reset, so the model's loop gain read 60 % low.
     - Serious
     - Fixed. Every keeper hangs from a node that the reset cuts off, and a single-fin NOR pull-up with two inverters keeps the UP/DOWN overlap near 42 ps at tt. The pump bench measures the small-signal charge per cycle over +-1 ps and +-20 ps on the real PFD and pump, and the model scales its pump currents by the measured ratio and uses the measured gain for bandwidth and phase margin.
     - The pump bench's detector_gain_ua, detector_gain_20ps_ua and detector_gain_ratio at every CI corner of the sign-off run, and rows loop_bandwidth_low, loop_bandwidth_high and phase_margin (bench model, which prints the gain it used).
   * - R-20
     - The revised regulator reached only 23.5 to 39 dB of rejection at 10 MHz, because the reference's PMOS mirrors from vdd pass the ripple.
     - Serious
     - Fixed. The fourth regulator's reference runs from vring and has no mirror from vdd, and reached 42.8 to 52.9 dB at 10 MHz on its own bench; in the vco block the ring moves 0.0074 to 0.0172 % for 10 mV (R-4).
     - Row supply_pushing (bench vco) and ``make bench-regulator`` (rejection at 1, 10, 50 and 125 MHz), in the sign-off run.
   * - TL-1
     - ref_stop_low_short_n16: hold rose 8.1 feedback cycles after the last reference edge against the bench's 8, and a reference that missed three or four edges was not flagged, so vctrl fell to 0.12 to 0.15 V.
     - Serious
     - The reference clears two fb-edge shift registers directly, and the fifth counted fb edge flags it lost, 4 to 5 fb cycles after its last edge. The bench's bound is 6 cycles, the rule plus one. A gap of three missed edges is not flagged by the rule, and the loop relocks by itself.
     - Rows logic_bench, reference_stop and reference_gap (bench logic, tt) in the sign-off run, and the controller's Icarus testbench (make check-ctrl), which checks the fifth edge and gaps of three and five missed edges.
   * - TL-2
     - The loop bench released hold a fixed 200 ps before the first reference edge, the reference's driver delayed the transistor step by about 16 ps against the model, and a step with fb lagging always failed the start check, so model agreement measured the start, not the model.
     - Moderate
     - Both loops start the same way: hold is released 1 ns before the earlier of the two first edges, the step is placed 4 ns clear of pd, and the model's reference is taken at the transistor reference's measured edge at the PFD input. Steps of either sign are allowed, and model_error_pct is the worse of fb leading and fb lagging.
     - Row model_agreement (bench loop) at every CI corner, with model_error_leading_pct and model_error_lagging_pct printed beside it.
   * - TL-3
     - On a distribution whose python3 is externally managed, make test stopped at pip install. A PDK_ROOT without the kit, an unknown bench and an unknown corner gave no clear message.
     - Minor
     - The Python packages live in a virtual environment under build/, made by the Makefile. make tools checks every tool and feature, and the benches stop at once naming PDK_ROOT and the missing folder, the known benches or the known corners.
     - make tools in .ci/run, and tests/test_spice.py.
   * - TL-4
     - The whole sign-off took about 18,600 s of CPU, which does not fit CI's 120 minutes on a 2-core machine, and the vco bench once ran out of its 30 minutes on a loaded machine.
     - Serious
     - The vco bench takes only the binding control end in its drift check and one run for the three supply tones, the model, loop and logic benches measure only what they use, and the planted faults aim at rows held at tt or at the controller's Icarus testbench. The loop takes the two-run form at every corner, since the whole transistor loop at both step signs exceeds 30 minutes at each; its settling run steps up to 10 ps with Gear's second order, and its ten-cycle run places its step from two align runs. Every ring run carries the outmux's two ring-clock inverters in place of the whole mux (the same band map within 0.004 %). Each bench's time-out is at least three times its CPU time in the sign-off run of commit 76cb652, where the whole sign-off took 7,028 s in 31 minutes on 8 cores. With the regulated ring it took 10,002 s in the run of commit ad18870, and each time-out is still at least three times the bench's CPU time there.
     - doc/cpu_time.rst, every bench at every corner from the sign-off run of commit ad18870; the whole transistor loop at every corner by ``make loop-whole`` (doc/loop_corners.rst).

Review of the regulator in the vco block
----------------------------------------

The landed netlists, a clean-clone sign-off run of commit 6a52779 and the regulator's operating points at tt, ss_hot and the ss_cold crossing were read, the main job was run as a new user would, and held-out cases were run on the loop (a 35 mV supply step, a band change and a pd release at ss_cold, a reference of 10 % duty cycle and reference frequency steps of +-0.5 %). The duty-cycle case found no fault. R-24 to R-28 bear on the regulator. The fifth regulator closes R-24 to R-27 at the CI corners, with misses at some crossings listed, and R-28 stays open. Figures named "by hand" come from the bench run named beside them on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-21
     - The loop decks started under uic with no initial condition on Cib (1 pF from ib_vco to vdd), so the regulator's mirrors were off for about 40 ns. The ten-cycle run's ring ran 1.28, 2.06 and 0.88 % faster than the fitted oscillator (tt, ss_hot, ff_cold) and walked off to 58, -88 and 125 ps while its checks passed, power read 1.218 mW with the mirrors starved, and ``make loop`` read 79.8 % of model error with fb leading and exited 0.
     - Serious
     - Fixed. Every transistor deck of the loop bench starts from its operating point without uic, with vdd at its final value, and only the nodes that the operating point needs to converge are held at it. Before hold release the ten-cycle run and the whole loop check the ring against the fitted oscillator (within 0.2 %) and vctrl against its lock point (within 2 mV), and fail on a miss. ``make loop`` prints each figure against its row and exits non-zero on a miss. The other bench with uic (div) was read and has no capacitor to vdd. By hand at tt the ring read 0.048 % off the fitted oscillator in the ten-cycle run and power 1.316 mW (doc/loop_corners.rst).
     - Row ten_cycle_frequency (bench loop, every CI corner) and row power from the settled start, in the sign-off run. ``make loop`` at tt, commit 15e54bd (runs/loop/tt, by hand): locked, 0.65 ps of static phase error, 1.320 mW, model error 10.2 % with fb leading on the whole loop and 5.24 % with fb lagging on the settling run (doc/loop_corners.rst).
   * - R-22
     - At ss_hot a lone fb edge left a DOWN pulse standing in the PFD through the hold, and vctrl fell from 0.3645 to 0.3510 V before the step.
     - Serious
     - Fixed. The reference starts with the partner of the first fb edge, so no fb edge is alone at the PFD, and vctrl must be within 2 mV of its lock point at hold release. By hand at ss_hot vctrl moved 1.25 mV in hold, from the charge that the pump still passes while hold is high.
     - The same check and row ten_cycle_frequency at every CI corner (the run fails when vctrl is off), in the sign-off run.
   * - R-23
     - Since the filter's C2 slip was aimed at the filter bench's phase lead, no planted fault moved a row of the model.
     - Moderate
     - Fixed. The fault lpf_r1_decade_low enters R1 as 750 Ohm in place of 7.5 kOhm, which moves the zero and the loop gain but not the filter's phase lead. By hand on a patched copy at tt the model bench read 8.48 deg of phase margin, and the filter bench still 59.04 deg. The C2 slip keeps its own fault on the filter bench.
     - Fault lpf_r1_decade_low against row phase_margin_typical (bench model, tt), in the sign-off run.
   * - R-24, R-25
     - tt, vctrl = 0.2 V: the first stage's tail Nt1 is in triode and its current follows vctrl, and the bleed carries 133 of 149 uA of a half. ss_cold, vctrl = 0.45 V: the cascode Nt2c has 21 mV across it (gm/gds 0.35), and rejection falls to 35.2 to 35.5 dB.
     - Serious
     - Fixed at the CI corners. The fifth regulator's tails are fixed and cascoded, and the regulator bench prints the margin of every bias device at both control ends. By hand (runs/lead/reg6_X at commit 4e52c94) the least is 63.5 mV (Nt1a) at tt, 60.9 mV (Nmira) at ss_hot and 63.2 mV (Nrtb) at ff_cold, and at least 52.7 mV at three crossings. At the ss_cold crossing the second stage's cascode Nc2 keeps -4.3 mV at vctrl = 0.45 V, listed as crossing_bias_margin_ss_cold. Pushing at that crossing fell from 0.0789 to 0.0163 % (doc/crossings.rst).
     - Row regulator_bias_margin (bench regulator, every CI corner) in the sign-off run, and the crossings by hand (doc/crossings.rst).
   * - R-26
     - ss_cold, vctrl = 0.45 V: the NMOS bypass switches end 11 mV short, and the ring is still 0.17 % slow 200 ns after pd, during the band search.
     - Moderate
     - Fixed. The bypass switches are transmission gates, and the bias branch charges the three filter capacitors within the bypass on its own. regulator_start is now the time until the ring, read from vring at 6.7 % per 10 mV, stays within 0.1 % of its settled frequency at the operating point. By hand it reads 31.0, 45.3 and 24.5 ns at tt, ss_hot and ff_cold and 26.9 to 35.3 ns at the crossings, with the ring within 0.006 % at the end of the bypass.
     - Row regulator_start (bench regulator, every CI corner) in the sign-off run, and the crossings by hand (doc/crossings.rst).
   * - R-27
     - A 35 mV vdd step at tt leaves the ring 0.08 to 0.11 % slow at vctrl = 0.45 V, with a tail of 0.4 to 2 us at 0.2 V.
     - Moderate
     - Fixed. The fifth regulator cascodes its bias mirrors from vdd and filters the bleeds' bias, and its tuning switch Nvnen (256 fins) keeps the vdd on its gate out of the tuning current, which was the largest path left at vctrl = 0.45 V. The vco bench steps vdd by 35 mV both ways at both control ends and judges the ring 200 ns after each edge: 0.132, 0.147 and 0.110 % at tt, ss_hot and ff_cold with the fourth regulator, 0.0572, 0.0617 and 0.0512 % with the fifth and its 32-fin switch, and 0.0252, 0.0248 and 0.0274 % with the wide switch (supply-step runs by hand on a copy, runs/line/step_en256_X), against 0.03 % (doc/attempts/supply_step_1.rst to _3.rst). At the crossings it reads 0.0325 to 0.0500 % at three of them and was not judged at ff_hot_low, listed as crossing_supply_step (doc/crossings.rst).
     - Row supply_step (bench vco, every CI corner) in the sign-off run, and the crossings by hand.
   * - R-28
     - ss_hot, N = 20, band 2 calibrated at 125 C and held at -40 C: drift margin -8.7 %.
     - Serious
     - Open. Three more attempts are recorded (doc/attempts/band_drift_2.rst to _4.rst). Ideal temperature shares in the reference's fixed and tuning currents, pivoted at 25 C, met the row at every CI corner with band_overlap and the bandwidth window held, and a transistor PTAT core gave the fixed share at the cost of start-up time and pass headroom, but the tuning share has no transistor stage yet. With the fifth regulator the drift margin reads -5.01, -4.44 and -3.34 % by hand (runs/reg2/vco/vco_X).
     - Row band_drift (bench vco, every CI corner), unmet and listed in signoff/pending.
   * - R-29
     - tt, reference stepped by +0.5 % in lock: the model and the loop differ by 13.2 % of the peak (7.9 % at -0.5 %), against 5.25 % on the phase step.
     - Moderate
     - Fixed as a printed figure. The loop bench runs the +0.5 % frequency step in the settling run at tt and prints model_error_frequency_step_pct beside the phase step's model_error_pct. By hand it read 13.4 % at tt, 40.5 % at ss_hot and 20.3 % at ff_cold (doc/loop_corners.rst), with the model peaking above the loop at every corner, so no row holds it yet and the miss is listed.
     - The loop bench at tt in the sign-off run, and ``make loop-frequency-step CORNER=...`` at every CI corner (doc/loop_corners.rst). Listed as frequency_step_model in signoff/pending.
   * - R-30
     - ``make results`` with a row missing exited 0 and wrote "pending" over a measured figure; ``make plots`` replaced the tuning plot and then stopped on a garbled file; a bench's --dir that is a file ended in a traceback; an unknown corner ran the whole build first; the datasheet's lock text and both loop plots were the header ring's.
     - Moderate
     - Fixed. ``make results`` and ``make cputime`` fail with one line naming the file, row and corner and write nothing, ``make plots`` reads and checks every input before drawing, the benches check --dir and the Makefile checks the corner before any work, and the loop plots and the datasheet's lock text are redrawn from ``make loop`` at tt on the regulated ring (commit 15e54bd).
     - tests/test_results.py, tests/test_plots.py, tests/test_cputime.py and tests/test_spice.py in ``make test``.
   * - R-31
     - The datasheet gave WAIT 75 and TOL 8, not the RTL's 100 and 7, and no lower bound for byp (about 40 MHz).
     - Minor
     - Datasheet, logic and mux notes corrected.
     - None; the benches run byp at 1 GHz only.
