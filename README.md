# moorclock

moorclock is a 4.0 to 6.0 GHz integer-N clock multiplier for the core clusters of a many-core accelerator. It is a type-II charge-pump PLL that multiplies a 250 MHz reference by N = 16, 20 or 24, built at transistor level on the ASAP7 FinFET PDK at 0.7 V and simulated in ngspice. Every analog block is a hand-written SPICE subcircuit sized from gm/ID and inverter-delay tables generated from the PDK's models.

What sets the design apart is the charge pump. Its DOWN input is a PMOS switch stage, so the UP and DOWN currents each pass through one switch stage and one mirror before the output. Their edges line up, and the ripple that timing mismatch would put on the control node stays far below the spur limit.

```
            +-----+  up/dn  +----+        +-----+ vctrl +------------------+  ck   +--------+  ckm  +--------+
  ref ----->| pfd |-------->| cp |------->| lpf |------>| vco: ring, band  |------>| outmux |------>| outbuf |---> clk_out
            +-----+         +----+        +-----+       | bank, V-to-I     |   +-->+--------+       +--------+
               ^              ^ hold        ^ preset    +------------------+   |     ^ sel, rstb
               |  fb   +--------+  ck4  +------+  ck        |  band[3:0]       |  byp
               +-------| div456 |<------| div4 |<-----------+                  |
                       +--------+       +------+                               |
   bias: ib_cp, ib_vco, vmid      control (band, nsel, hold, preset, sel, rstb, pd) from the logic
```

## Results

All figures are from the schematic (pre-layout, ideal passives scaled by the corner, 0.15 fF of wire load on every local net), run by `signoff run signoff/moorclock.toml` through the bench named in the table. The corners are tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C, passives +20 %) and ff_cold (0.735 V, -40 C, passives -20 %).

| Row | Figure | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|---|
| band_overlap | vco.overlap_min_pct | at least 5 % | 16.9 | 12.1 | 19.2 | vco bench |
| band_reach | vco.reach_margin_pct | at least 0 % | 14.0 | 8.9 | 10.8 | vco bench |
| divider_headroom | div.fmax_margin_pct | at least 10 % | 394 | 394 | 394 | div bench |
| pump_mismatch | cp.mismatch_pct | at most 2 % | 0.51 | 1.23 | 0.16 | cp bench |
| pump_offset | cp.phase_offset_ps | at most 8 ps | 0.89 | 3.47 | 0.93 | cp bench |
| pump_timing (stretch) | cp.timing_mismatch_ps | at most 5 ps | 2.33 | 1.96 | 3.18 | cp bench |
| ref_spur | cp.ref_spur_dbc | at most -32 dBc (stretch -35) | -82.0 | -57.7 | -74.6 | cp bench |
| pump_mismatch_random (stretch) | cp_mc.mismatch_3sigma_pct | at most 2 % | 103 | | | cp_mc bench, 20 seeds |
| static_phase_error_random (stretch) | cp_mc.spe_3sigma_ps | at most 8 ps | 43.3 | | | cp_mc bench, 20 seeds |
| bypass_runt | mux.min_pulse_ps | at least 70 ps | 81.8 | 82.0 | 81.7 | mux bench |
| bypass_switch_time | mux.switch_cycles | at most 8 | 15 (unmet) | 15 (unmet) | 15 (unmet) | mux bench |
| lock_typical, lock_corners | loop.locked | 1 | 1 | 1 | 1 | loop bench |
| static_phase_error | loop.static_phase_error_ps | at most 8 ps | 0.78 | 5.07 | 0.15 | loop bench |
| power | loop.power_mw | at most 20 mW (tt) | 0.98 | | | loop bench |
| model_agreement, cold_start, jitter, loop_bandwidth_low/high, phase_margin | model | | not built | | | |
| logic_bench, logic_cases, logic_reset, logic_setup/hold_slack, logic_route | logic and flow | | not built | | | |

The figures were made by running each bench by hand at each corner (`python3 benches/NAME.py --corner X`, which builds the same header and netlist as the sign-off run), and every CI run measures them again. The cp, cp_mc and loop figures come from runs of this release. The vco, div and mux figures come from runs made before the bias block's last rework, which changed no device in those blocks (the ring takes no current from the bias block). The loop bench's CPU time on one thread was 1078 s at tt, 1077 s at ss_hot and 1091 s at ff_cold (250 ns of simulated time each, with the machine shared by other runs), so every corner runs the whole transistor loop and none needs the two-run form.

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their reasons in `signoff/pending`, which CI prints.

## Commands

The main job runs the closed loop at the typical corner with every analog block as transistors, prints its figures and writes a lock-transient plot to `runs/loop/tt/lock_transient.png`:

    make loop

The tests (pytest, for the measurement code and the bench plumbing):

    make test

`make bench-NAME CORNER=X` runs one bench (vco, div, cp, cp_mc, mux, loop) at one corner, `make tables` regenerates the sizing tables, `make swap` repeats the bring-up from the behavioural loop, `make crossings` runs the block benches at the corner crossings, and `make plots` redraws the committed plots.

## Sign-off

The project needs the `signoff` command, which is installed on the development machines and in CI (`signoff help`). `signoff run signoff/moorclock.toml` runs every bench at every corner, checks each figure against the specification's rows in `signoff/moorclock.limits.toml` (a copy of the locked file), reruns the planted faults and compares the rebuilt sizing tables with the committed ones. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, so the design is not signed off.

`.ci/run` installs what the project uses, rebuilds the tables, runs the tests and the whole sign-off, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| blocks/ | one subcircuit per block, and the top netlist pll |
| benches/ | the benches, Python drivers of plain ngspice decks |
| model/behavioural/ | behavioural stand-ins with the same ports, used by the loop bring-up |
| moorclock/ | bench plumbing, measurements, sizing-table generator, plots |
| tables/ | generated gm/ID and inverter-delay tables (generated by moorclock/tables.py) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | block notes, design review, failures, attempts, datasheet and plots |
