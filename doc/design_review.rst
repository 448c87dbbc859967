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
     - Not covered yet. The logic and the model are not built, so the logic bench cases with shifted band maps and cold_start are open in signoff/pending.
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
     - Rows bypass_runt and bypass_switch_time (bench mux, which stops and restarts the bypass clock) at every CI corner. The pd sequencing case belongs to the logic bench, which is not built yet.
   * - DR-6
     - A 100 uA resistor-referenced bias current into the ring gives about 4.1 ps of jitter at 6 GHz on its own.
     - Serious
     - No resistor-referenced current sets the ring's speed. The bias that the ring takes is filtered below about 100 kHz, and the noise budget carries a bias and V-to-I source.
     - Not covered yet. The noise budget and the jitter row come with the model, open in signoff/pending. The filter itself is in the vco block.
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
     - Not covered yet. The logic is not built.
   * - DR-10
     - Preset was asserted only during trials and vmid came from a weak bias, so the filter was not at vmid before the first trial.
     - Moderate
     - Preset and hold from reset release, and a buffered vmid.
     - The bias bench prints vmid_settle_ns into a filter-sized load. The cold-start case in the model is not built yet.
   * - DR-11
     - Leakage on vctrl is worst at ff and 125 C, which no CI corner has.
     - Moderate
     - Budget the leakage there and include ff at 125 C in the crossings.
     - The loop bench at ff_hot_low, run by hand with the crossings (doc/crossings.rst): locked, 1.06 ps of static phase error.
   * - DR-12
     - ff_cold, lock near 0.22 V: unity gain about 2.5 MHz and phase margin about 30 deg.
     - Moderate
     - V-to-I gain within a factor of 2 over 0.2 to 0.45 V, and the model computes bandwidth and margin from the local Kvco at the lock point.
     - The vco bench prints the ratio of largest to smallest local gain (vco.kvco_ratio). The bandwidth and margin rows come with the model and are open.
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
     - Not fixed yet. The logic must hold preset for at least 128 cycles, or the first band trial must start later. This belongs to the logic, which is not built.
     - The bias bench's vmid_settle_ns and vctrl_settle_ns at every corner. The cold-start run in the model will cover the sequence.
   * - DR-16
     - The ring's tuning gain is about 1.5 f per volt at tt (0.74 to 1.85 over bands and corners) against the plan's 0.8, because each band must still tune +-10 % at ff_hot_low. With 40 uA and 8.5 kOhm the unity-gain frequency at N = 24 is near 20 MHz by hand estimate.
     - Moderate
     - Not fixed yet. The pump current or R1 must be scaled with the measured gain when the model computes bandwidth and phase margin from the local gain.
     - Rows loop_bandwidth_low, loop_bandwidth_high and phase_margin, open with the model bench.
