moorclock datasheet
===================

moorclock multiplies a 250 MHz reference by 16, 20 or 24 to give a 4.0, 5.0 or 6.0 GHz core clock. It is a type-II charge-pump PLL on the ASAP7 FinFET PDK at 0.7 V (+-5 %), -40 to 125 C, with a small controller (moorclock_ctrl) that starts the loop, picks the ring's band, watches lock and the reference, and moves the output to a bypass clock when the reference is lost. This release is a pre-layout design: every analog block is a transistor schematic, resistors and capacitors are ideal and spread by +-20 % over corners, and every local net carries an estimated wire load of 0.15 fF. The controller is SystemVerilog RTL.

Every figure names the run that made it. "Schematic" means the transistor netlists in ``blocks/`` simulated in ngspice 45 with the PDK's BSIM-CMG models. "Model" means the behavioural loop in ngspice (an OpenVAF oscillator, a behavioural pump, PFD and filter, and the RTL through d_cosim), whose parameters are measured on the schematic at the same corner in the same run. No figure here comes from an extracted layout.

Analog block pins
-----------------

==========================  =========  ===============================================================
Pin                         Direction  Function
==========================  =========  ===============================================================
ref                         in         250 MHz reference
byp                         in         bypass clock, up to 1 GHz
pd                          in         power-down, high stops the bias and the ring
band3..band0                in         band code of the ring, 0 is the fastest band
nsel1, nsel0                in         00, 01, 10 for N = 16, 20, 24
hold                        in         high steers both pump currents away from the filter
preset                      in         high ties the control voltage to vmid
sel                         in         0 selects the ring, 1 the bypass clock
rstb                        in         low clears both sides of the output mux
clk_out                     out        core clock into a 50 fF clock-tree load
fb                          out        feedback clock to the logic, 250 MHz at lock
on_byp                      out        high while the bypass side drives clk_out
vdd, vss                               0.7 V supply
==========================  =========  ===============================================================

Controller pins
---------------

==========================  =========  ===============================================================
Pin                         Direction  Function
==========================  =========  ===============================================================
ref                         in         reference clock, also the register port's clock
fb                          in         feedback clock from the analog block
rst_n                       in         asynchronous reset, low active
on_byp                      in         from the output mux
reg_addr[2:0]               in         register address
reg_wdata[7:0]              in         write data, taken on a rising ref edge with reg_we high
reg_we                      in         write enable
reg_rdata[7:0]              out        read data, straight from the flip-flops, so it needs no clock
band[3:0], nsel[1:0]        out        to the analog block
hold, preset, sel, rstb, pd out        to the analog block
==========================  =========  ===============================================================

Registers
---------

=======  ========  ==============================================================================
Address  Register  Bits
=======  ========  ==============================================================================
0        CTRL      [0] enable, [2:1] nsel (0, 1, 2 for N = 16, 20, 24), [3] force_bypass, [4] auto_relock, [5] manual_band; resets to enable = 1, nsel = 0
1        BAND      [3:0] band, written in manual mode, reads back the band in use
2        STATUS    [0] locked, [1] cal_done, [2] cal_fail, [3] ref_lost, [4] lock_lost (sticky), [5] on_bypass; read only
3        CLEAR     write 1 to clear lock_lost
=======  ========  ==============================================================================

Writes need the reference. STATUS can be read while the reference is gone. A driver that needs two status bits to agree reads STATUS twice.

Operation
---------

After reset release the controller moves the output to the bypass clock and waits for on_byp, or for 16 reference cycles with rstb held low when the bypass clock is stopped. It then applies nsel, releases pd, holds preset and hold for 75 reference cycles while the bias and the filter settle at vmid, and searches the band from the most significant bit, counting feedback edges over 64 reference cycles a trial. It counts the neighbour of the last trial too and keeps the code whose count is nearer 64. A count more than 8 away sets cal_fail and the output stays on bypass. Otherwise preset and hold are released, the lock detector's free-running counters start, and lock is declared when their sampled difference stays the same over four 32-cycle windows. The output then moves to the ring unless force_bypass is set. The results table gives the cold-start time from reset release to lock, from the model at each CI corner.

Writing CTRL with a new nsel restarts the whole sequence from bypass, also during a search, so the band always matches the new ratio. Writing enable = 0 moves the output to bypass and then powers the analog block down.

If four feedback cycles pass without a reference edge, ref_lost is set, the pump is held at once and the output moves to bypass with no short pulse. pd follows only once on_byp shows the bypass side driving the output. When the reference returns, a write to CTRL restarts the sequence, or the controller restarts it by itself when auto_relock is set. A loss of lock (the sampled difference moving by two) clears locked and sets the sticky lock_lost, and the output stays where it is.

.. image:: plots/lock_tt.png

The model follows the transistor loop on the same 200 ps phase step at N = 24 (loop bench at tt, schematic against the model fitted at tt by the same bench).

.. image:: plots/model_vs_transistor_tt.png

The ring covers 2.1 to 9.8 GHz at tt in 16 bands, each tuning about +-14 % over a control range of 0.2 to 0.45 V.

.. image:: plots/tuning_tt.png

Performance
-----------

The table is written by ``make results`` from the figures of one sign-off run. The last column names the bench and whether its figures come from the schematic or the model.

.. results table: start
..

Generated by ``make results`` (moorclock/results.py) from the sign-off run of commit c880122 (.ci/run on a clean clone, 2026-12-22); edit the generator, not this table.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Run
   * - band_overlap
     - vco.overlap_min_pct
     - at least 5 %
     - 16.86
     - 11.98
     - 19.12
     - vco bench, schematic
   * - band_reach
     - vco.reach_margin_pct
     - at least 0 %
     - 14.07
     - 8.829
     - 10.76
     - vco bench, schematic
   * - divider_headroom
     - div.fmax_margin_pct
     - at least 10 %
     - 404.2
     - 404.2
     - 404.2
     - div bench, schematic
   * - pump_mismatch
     - cp.mismatch_pct
     - at most 2 %
     - 0.5094
     - 1.233
     - 0.162
     - cp bench, schematic
   * - pump_mismatch_random (stretch)
     - cp_mc.mismatch_3sigma_pct
     - at most 2 %
     - 95.48 (unmet)
     -
     -
     - cp_mc bench, schematic
   * - pump_offset
     - cp.phase_offset_ps
     - at most 8 ps
     - 0.8911
     - 3.47
     - 0.9294
     - cp bench, schematic
   * - pump_timing (stretch)
     - cp.timing_mismatch_ps
     - at most 5 ps
     - 2.328
     - 1.962
     - 3.171
     - cp bench, schematic
   * - static_phase_error_random (stretch)
     - cp_mc.spe_3sigma_ps
     - at most 8 ps
     - 20.19 (unmet)
     -
     -
     - cp_mc bench, schematic
   * - ref_spur
     - cp.ref_spur_dbc
     - at most -32 dBc
     - -87.88
     - -63.79
     - -80.51
     - cp bench, schematic
   * - ref_spur_stretch (stretch)
     - cp.ref_spur_dbc
     - at most -35 dBc
     - -87.88
     - -63.79
     - -80.51
     - cp bench, schematic
   * - bypass_runt
     - mux.min_pulse_ps
     - at least 70 ps
     - 81.8
     - 82.05
     - 81.75
     - mux bench, schematic
   * - bypass_switch_time
     - mux.switch_cycles
     - at most 8 cycles
     - 15 (unmet)
     - 15 (unmet)
     - 15 (unmet)
     - mux bench, schematic
   * - lock_typical
     - loop.locked
     - at least 1
     - 1
     -
     -
     - loop bench, schematic
   * - lock_corners
     - loop.locked
     - at least 1
     - 1
     - 1
     - 1
     - loop bench, schematic
   * - static_phase_error
     - loop.static_phase_error_ps
     - at most 8 ps
     - 0.3055
     - 4.046
     - 0.1166
     - loop bench, schematic
   * - power
     - loop.power_mw
     - at most 20 mW
     - 0.9812
     -
     -
     - loop bench, schematic
   * - model_agreement
     - loop.model_error_pct
     - at most 20 %
     - 7.609
     - 8.445
     - 7.319
     - loop bench, model against schematic
   * - cold_start
     - model.lock_time_us
     - at most 4 us
     - 2.494
     - 2.514
     - 2.494
     - model bench, model
   * - jitter
     - model.jitter_rms_ps
     - at most 4 ps
     - pending
     - pending
     - pending
     - model bench, model
   * - jitter_stretch (stretch)
     - model.jitter_rms_ps
     - at most 3 ps
     - pending
     - pending
     - pending
     - model bench, model
   * - loop_bandwidth_low
     - model.bandwidth_min_mhz
     - at least 5 MHz
     - 7.68
     - 7.304
     - 7.565
     - model bench, model
   * - loop_bandwidth_high
     - model.bandwidth_max_mhz
     - at most 20 MHz
     - 9.845
     - 9.804
     - 10.33
     - model bench, model
   * - phase_margin
     - model.phase_margin_deg
     - at least 45 deg
     - 58.17
     - 57.58
     - 52.57
     - model bench, model
   * - logic_bench
     - logic.failures
     - at most 0
     - 0
     -
     -
     - logic bench, logic in the model
   * - logic_cases
     - logic.cases
     - at least 8
     - 21
     -
     -
     - logic bench, logic in the model
   * - logic_reset
     - logic.reset_unknowns
     - at most 0
     - 0
     -
     -
     - logic bench, logic in the model
   * - logic_setup_slack
     - flow.setup_slack_ns
     - at least 0 ns
     - pending
     -
     -
     - flow bench, routed logic
   * - logic_hold_slack
     - flow.hold_slack_ns
     - at least 0 ns
     - pending
     -
     -
     - flow bench, routed logic
   * - logic_route
     - flow.route_violations
     - at most 0
     - pending
     -
     -
     - flow bench, routed logic
   * - calibration_tolerance
     - model.tolerance_needed_counts
     - at most 8 counts
     - 5
     - 7
     - 8
     - model bench, model
   * - filter_settle
     - bias.filter_settle_ns
     - at most 200 ns
     - 46.04
     - 70.19
     - 27.48
     - bias bench, schematic
   * - calibration_midway
     - logic.midway_failures
     - at most 0
     - 0
     -
     -
     - logic bench, logic in the model
   * - lock_frequency_error
     - logic.drift_failures
     - at most 0
     - 0
     -
     -
     - logic bench, logic in the model
   * - nsel_write_restart
     - logic.nsel_write_failures
     - at most 0
     - 0
     -
     -
     - logic bench, logic in the model
   * - bypass_clock_stopped
     - logic.bypass_stopped_failures
     - at most 0
     - 0
     -
     -
     - logic bench, logic in the model

.. results table: end

Jitter budget
-------------

The random jitter is an estimate from simulated sensitivities and device
noise, integrated from 1 to 125 MHz at the worst N, made by the model bench
in the sign-off run of commit d93c806 from ``.noise`` of each block on the
schematic, the ring's impulse sensitivity function and the loop's transfer
functions (doc/noise.rst). Supply ripple is kept apart as deterministic
jitter, for 10 mV at 10 MHz on the header ring.

.. list-table:: Jitter by source, ps rms (model bench, sign-off run of commit d93c806)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - ring, thermal
     - 0.64
     - 1.06
     - 0.41
   * - ring, flicker
     - 0.03
     - 0.04
     - 0.02
   * - header and V-to-I
     - 1.31
     - 1.70
     - 1.04
   * - pump
     - 0.43
     - 0.58
     - 0.35
   * - bias
     - 0.006
     - 0.001
     - 0.002
   * - R1
     - 0.79
     - 0.91
     - 0.66
   * - dividers and PFD
     - 0.29
     - 0.49
     - 0.19
   * - total (jitter_rms_ps)
     - 1.74
     - 2.33
     - 1.36
   * - supply ripple, deterministic
     - 196
     - 198
     - 194

The plot gives the output phase noise by source at tt and N = 16, from the same budget run by hand on the same netlists (``python3 benches/model.py --corner tt``).

.. image:: plots/phase_noise_tt.png

Open items
----------

The rows that are not met and the parts that are not built are listed in ``signoff/pending`` with their reasons and best figures. In short: the bypass switch takes up to 15 ring cycles against 8 and is marked out of reach (doc/attempts/bypass_switch_time.rst), the random-mismatch stretch rows of the pump are far from their goals, the ring has no regulated supply yet, so a band calibrated at one extreme of supply and temperature cannot hold lock at another (band_drift), a 10 mV supply tone moves the ring far more than the row allows (supply_pushing) and the regulator's headroom has nothing to measure, and the logic's layout flow, the bring-up code and the doubled-wire-load study are not built yet. The two regulated rings tried so far are described in doc/attempts/regulated_ring.rst.
