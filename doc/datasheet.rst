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
byp                         in         bypass clock, about 40 MHz to 1 GHz; a slower one is treated as stopped (Operation)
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

After reset release the controller moves the output to the bypass clock and waits for on_byp, or for 16 reference cycles with rstb held low when the bypass clock is stopped or slower than about 40 MHz (see the bypass clock's range below). It then applies nsel, releases pd, holds preset and hold for 100 reference cycles (WAIT, 400 ns) while the bias and the filter settle at vmid, and searches the band from the most significant bit, counting feedback edges over 64 reference cycles a trial after 8 cycles of wait. It counts the neighbour of the last trial too and keeps the code whose count is nearer 64. A count more than 7 away (TOL) sets cal_fail and the output stays on bypass. Otherwise preset and hold are released, the lock detector's free-running counters start, and lock is declared when their sampled difference stays the same over four 32-cycle windows. The output then moves to the ring unless force_bypass is set.

WAIT and TOL are parameters of the controller's RTL, and 100 and 7 are their defaults. The model, the logic bench and the routed logic are built with WAIT = 75 and TOL = 8 (the Makefile's LOGIC_WAIT and LOGIC_TOL, and the flow's settings in flow/config.mk), so the cold-start time from reset release to lock that the results table gives, from the model at each CI corner, is for those values. With the defaults the settling wait is 25 reference cycles (100 ns) longer, and a kept count 8 away from 64 sets cal_fail. Both follow from the RTL; no bench was run with the defaults in the loop.

Writing CTRL with a new nsel restarts the whole sequence from bypass, also during a search, so the band always matches the new ratio. Writing enable = 0 moves the output to bypass and then powers the analog block down.

If four feedback cycles pass without a reference edge, ref_lost is set on the fifth feedback edge counted after the reference's last edge (4 to 5 feedback cycles, 4.5 on a locked loop), the pump is held at once and the output moves to bypass with no short pulse. A reference that misses three edges is not flagged. The loop then loses some phase, relocks by itself and sets the sticky lock_lost. pd follows once on_byp shows the bypass side driving the output, or after 16 feedback cycles with rstb held low when the bypass clock is stopped or slower than about 40 MHz. When the reference returns, a write to CTRL restarts the sequence, or the controller restarts it by itself when auto_relock is set. A loss of lock (the sampled difference moving by two) clears locked and sets the sticky lock_lost, and the output stays where it is.

The bypass clock's range follows from these waits. The bypass side of the output mux takes over on its second falling edge after sel rises, so up to two bypass periods later, and on_byp then passes a two-flop synchronizer in the controller. Of each 16-cycle wait (16 reference cycles at a start or a stop, 16 feedback cycles after a reference loss, each about 4 ns) that leaves about 14 cycles, 56 ns, for two bypass periods: a bypass clock of 36 MHz or more takes over in time, and the pin table gives about 40 MHz to leave room for the gate delays. Below about 18 MHz (one period in 56 ns) it never does, and in between it depends on where its edges fall. A bypass clock that misses the wait is treated as stopped: rstb is held low and clears both sides of the mux, so clk_out is parked low instead of running on byp wherever the output is meant to be on bypass, that is during start-up until the move to the ring at lock, after cal_fail, with force_bypass set, after enable = 0, and after a reference loss, where pd also stops the ring, until a restart after the reference returns reaches lock. This bound is the arithmetic of the 16-cycle wait and the mux's takeover, not a measured figure: the benches run the bypass clock at 1 GHz only.

The lock transient below is the whole transistor loop at tt on the schematic, every block included and the ring on its regulator, started from its operating point at a preset band and control voltage with fb 200 ps early at N = 24 (``make loop`` at commit 15e54bd, runs/loop/tt, by hand). It locked with a static phase error of 0.65 ps and drew 1.320 mW.

.. image:: plots/lock_tt.png

In the same run the model, fitted at tt by the same bench, follows the schematic within 10.2 % of the step with fb leading. The step with fb lagging ran on the settling run (transistor bias, PFD, pump and filter with the fitted oscillator and dividers), where the model came within 5.24 %. Sign-off takes the settling run in place of the whole loop at every corner (doc/loop_corners.rst), and its model agreement row takes the worse of the two step signs.

.. image:: plots/model_vs_transistor_tt.png

The ring covers 2.36 to 8.89 GHz at tt in 16 bands (1.71 to 7.46 GHz at ss_hot and 3.54 to 10.68 GHz at ff_cold), from the vco bench on the schematic in the sign-off run of commit 0cd6be5, which also drew the tuning plot below. Over the control range of 0.2 to 0.45 V every band tunes by at least +-11.9 % at tt (+-10.1 % at ss_hot and +-12.4 % at ff_cold).

.. image:: plots/tuning_tt.png

Performance
-----------

The table is written by ``make results`` from the figures of one sign-off run. The last column names the bench and whether its figures come from the schematic or the model.

A row marked (stretch) is a goal beyond the specification. Its figure is printed with the others, but it gates nothing. A figure marked (unmet) misses its limit. A pending item is one on the pending list (``signoff/pending``), which gives its reason and its best figure so far. Every unmet row is pending, and a cell reads "pending" when the row's bench is not built yet, so the run has no figure for it.

.. results table: start
..

Generated by ``make results`` (moorclock/results.py) from the sign-off run of commit 0cd6be5 (.ci/run on a clean clone, 2026-12-24); edit the generator, not this table.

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
     - 14.17
     - 8.232
     - 17.95
     - vco bench, schematic
   * - band_reach
     - vco.reach_margin_pct
     - at least 0 %
     - 12.05
     - 6.625
     - 11.52
     - vco bench, schematic
   * - divider_headroom
     - div.fmax_margin_pct
     - at least 10 %
     - 448.2
     - 404.2
     - 496
     - div bench, schematic
   * - pump_mismatch
     - cp.mismatch_pct
     - at most 2 %
     - 0.5095
     - 1.234
     - 0.1619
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
     - 1.107
     - 4.852
     - 1.562
     - cp bench, schematic
   * - pump_timing (stretch)
     - cp.timing_mismatch_ps
     - at most 5 ps
     - 2.329
     - 1.968
     - 3.162
     - cp bench, schematic
   * - static_phase_error_random (stretch)
     - cp_mc.spe_3sigma_ps
     - at most 8 ps
     - 27.31 (unmet)
     -
     -
     - cp_mc bench, schematic
   * - ref_spur
     - cp.ref_spur_dbc
     - at most -32 dBc
     - -88.41
     - -60.19
     - -81.85
     - cp bench, schematic
   * - ref_spur_stretch (stretch)
     - cp.ref_spur_dbc
     - at most -35 dBc
     - -88.41
     - -60.19
     - -81.85
     - cp bench, schematic
   * - bypass_runt
     - mux.min_pulse_ps
     - at least 70 ps
     - 81.85
     - 82.04
     - 81.7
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
     - loop bench, the settling run (transistor bias, PFD, pump and filter, fitted oscillator and dividers) at both step signs, and ten reference cycles on the schematic started in lock
   * - lock_corners
     - loop.locked
     - at least 1
     - 1
     - 1
     - 1
     - loop bench, the settling run (transistor bias, PFD, pump and filter, fitted oscillator and dividers) at both step signs, and ten reference cycles on the schematic started in lock
   * - static_phase_error
     - loop.static_phase_error_ps
     - at most 8 ps
     - 0.4693
     - 5.781
     - 0.4504
     - loop bench, the settling run (transistor bias, PFD, pump and filter, fitted oscillator and dividers), the worse step sign
   * - power
     - loop.power_mw
     - at most 20 mW
     - 1.405
     -
     -
     - loop bench, ten reference cycles on the schematic, started in lock at 6 GHz
   * - model_agreement
     - loop.model_error_pct
     - at most 20 %
     - 5.194
     - 12
     - 6.372
     - loop bench, model against the settling run (transistor bias, PFD, pump and filter, fitted oscillator and dividers), the worse of fb leading and fb lagging
   * - cold_start
     - model.lock_time_us
     - at most 4 us
     - 2.494
     - 2.502
     - 2.49
     - model bench, model
   * - jitter
     - model.jitter_rms_ps
     - at most 4 ps
     - 2.411
     - 3.066
     - 2.041
     - model bench, model
   * - jitter_stretch (stretch)
     - model.jitter_rms_ps
     - at most 3 ps
     - 2.411
     - 3.066 (unmet)
     - 2.041
     - model bench, model
   * - loop_bandwidth_low
     - model.bandwidth_min_mhz
     - at least 5 MHz
     - 10.52
     - 11.2
     - 11.23
     - model bench, model
   * - loop_bandwidth_high
     - model.bandwidth_max_mhz
     - at most 20 MHz
     - 13.85
     - 12.09
     - 15.9
     - model bench, model
   * - phase_margin
     - model.phase_margin_deg
     - at least 45 deg
     - 58.48
     - 57.97
     - 54.71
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
     - 22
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
     - 0.103
     -
     -
     - flow bench, routed logic
   * - logic_hold_slack
     - flow.hold_slack_ns
     - at least 0 ns
     - 0.0223
     -
     -
     - flow bench, routed logic
   * - logic_route
     - flow.route_violations
     - at most 0
     - 0
     -
     -
     - flow bench, routed logic
   * - ten_cycle_frequency
     - loop.ten_cycle_freq_error_pct
     - at most 0.2 %
     - 0.04256
     - 0.05474
     - 0.08299
     - loop bench, schematic
   * - band_drift
     - vco.drift_margin_pct
     - at least 0 %
     - -3.981 (unmet)
     - -4.454 (unmet)
     - -2.255 (unmet)
     - vco bench, schematic
   * - supply_pushing
     - vco.supply_pushing_pct
     - at most 0.03 %
     - 0.0144
     - 0.01416
     - 0.01269
     - vco bench, schematic
   * - supply_pushing_stretch (stretch)
     - vco.supply_pushing_pct
     - at most 0.013 %
     - 0.0144 (unmet)
     - 0.01416 (unmet)
     - 0.01269
     - vco bench, schematic
   * - supply_step
     - vco.supply_step_pct
     - at most 0.03 %
     - 0.02519
     - 0.02481
     - 0.02736
     - vco bench, schematic
   * - regulator_headroom
     - vco.regulator_headroom_mv
     - at least 0 mV
     - 82.08
     - 74.65
     - 86.93
     - vco bench, schematic
   * - regulator_pass_margin
     - regulator.headroom_mv
     - at least 0 mV
     - 134.1
     - 71.33
     - 188.5
     - regulator bench, schematic
   * - regulator_mc_margin
     - regulator_mc.headroom_mc_worst_mv
     - at least 0 mV
     - 93.65
     - 27.46
     - 150.1
     - regulator_mc bench, schematic
   * - regulator_mc_margin_3sigma
     - regulator_mc.headroom_mc_3sigma_mv
     - at least 0 mV
     - 70.87
     - 3.654
     - 129.7
     - regulator_mc bench, schematic
   * - regulator_loop_gain
     - regulator.loop_gain_10mhz_db
     - at least 20 dB
     - 26.06
     - 20.97
     - 30.26
     - regulator bench, schematic
   * - regulator_phase_margin
     - regulator.phase_margin_deg
     - at least 45 deg
     - 56.68
     - 68.12
     - 46.06
     - regulator bench, schematic
   * - regulator_start
     - regulator.startup_ns
     - at most 200 ns
     - 31.03
     - 45.34
     - 24.52
     - regulator bench, schematic
   * - regulator_bias_margin
     - regulator.bias_margin_min_mv
     - at least 50 mV
     - 63.46
     - 60.9
     - 63.24
     - regulator bench, schematic
   * - calibration_tolerance
     - model.tolerance_needed_counts
     - at most 8 counts
     - 4
     - 6
     - 5
     - model bench, model
   * - filter_phase_lead
     - lpf.phase_lead_deg
     - at least 50 deg
     - 59.04
     - 59.04
     - 59.04
     - lpf bench, schematic
   * - filter_settle
     - bias.filter_settle_ns
     - at most 200 ns
     - 29.24
     - 43.64
     - 22.08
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
   * - reference_stop
     - logic.ref_stop_failures
     - at most 0
     - 0
     -
     -
     - logic bench, logic in the model
   * - reference_gap
     - logic.ref_gap_failures
     - at most 0
     - 0
     -
     -
     - logic bench, logic in the model
   * - pump_offset_typical
     - cp.phase_offset_ps
     - at most 8 ps
     - 1.107
     -
     -
     - cp bench, schematic
   * - phase_margin_typical
     - model.phase_margin_deg
     - at least 45 deg
     - 58.48
     -
     -
     - model bench, model
   * - bypass_runt_typical
     - mux.min_pulse_ps
     - at least 70 ps
     - 81.85
     -
     -
     - mux bench, schematic

.. results table: end

Phase detector gain
-------------------

The loop gain uses the small-signal charge per reference cycle that the real PFD delivers through the real pump near lock, not the pump's DC current. The pump bench steps fb against ref by -20, -1, 0, +1 and +20 ps at vctrl = 0.325 V and fits the net charge per cycle against the phase difference. The model scales its pump currents by the ratio, and the model bench computes bandwidth and phase margin from it.

.. list-table:: Detector gain (pump bench on the schematic, sign-off run of commit 0cd6be5)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - gain over +-1 ps (uA)
     - 37.9
     - 37.4
     - 43.6
   * - gain over +-20 ps (uA)
     - 42.1
     - 38.9
     - 49.1
   * - ratio to the DC current at vmid
     - 0.93
     - 0.99
     - 0.92
   * - UP/DOWN overlap (ps)
     - 41.7
     - 57.0
     - 31.9

Before the PFD's keepers were gated with its reset, the same measurement gave 65 uA over +-1 ps at tt, 1.6 times the DC current, because the keepers fought the reset in a flip-flop that had only just been set.

Jitter budget
-------------

The random jitter is an estimate from simulated sensitivities and device
noise, integrated from 1 to 125 MHz at the worst N, made by the model bench
in the sign-off run of commit 0cd6be5 from ``.noise`` of each block on the
schematic, the ring's impulse sensitivity function and the loop's transfer
functions (doc/noise.rst). Supply ripple is kept apart as deterministic
jitter, for 10 mV at 10 MHz on the vco's supply.

.. list-table:: Jitter by source, ps rms (model bench, sign-off run of commit 0cd6be5)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - ring, thermal
     - 0.85
     - 1.24
     - 0.63
   * - ring, flicker
     - 0.047
     - 0.064
     - 0.032
   * - regulator (amplifier and pass device)
     - 1.02
     - 1.20
     - 0.88
   * - regulator reference and V-to-I
     - 1.75
     - 2.26
     - 1.50
   * - pump
     - 0.55
     - 0.66
     - 0.46
   * - bias
     - 0.0073
     - 0.0010
     - 0.0032
   * - R1
     - 0.76
     - 0.77
     - 0.69
   * - dividers and PFD
     - 0.35
     - 0.56
     - 0.25
   * - total (jitter_rms_ps)
     - 2.41
     - 3.07
     - 2.04
   * - supply ripple, deterministic
     - 0.83
     - 0.83
     - 0.82

The plot gives the output phase noise by source at tt and N = 16 (a 4 GHz carrier) from 1 to 125 MHz, the band over which the jitter is integrated, from the same sign-off run (drawn by ``make plots`` from the model bench's run folder). Its sources carry the names of the table above.

.. image:: plots/phase_noise_tt.png

Open items
----------

The rows that are not met and the parts that are not built are listed in ``signoff/pending`` with their reasons and best figures. In short: the bypass switch takes up to 15 ring cycles against 8 and is marked out of reach (doc/attempts/bypass_switch_time_1.rst to _3.rst); the random-mismatch stretch rows of the pump are far from their goals; the ring's regulator holds the supply's pushing to 0.013 to 0.015 % and a 35 mV supply step to 0.025 to 0.028 % at the CI corners, but vring still falls with temperature, so a band calibrated hot cannot hold lock cold (band_drift, -2.3 to -4.5 %, doc/attempts/band_drift_1.rst to _4.rst); at the crossings the regulator's second-stage cascode has no room at ss_cold and the supply step misses at three of the four (doc/crossings.rst); the 3 ps jitter stretch misses by 0.07 ps at ss_hot; the model differs from the loop by up to 40.5 % on a reference frequency step, a figure that is printed and holds no row; the bring-up code and the doubled-wire-load study are not built yet. The CPU time of the whole sign-off, against its budget of 10,000 s, is given by bench and corner in doc/cpu_time.rst for the latest sign-off run. While a run is over the budget, the pending list carries it under cpu_budget with that run's figure.
