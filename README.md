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

The table below is written by `make results` from the figures of one sign-off run (`signoff run signoff/moorclock.toml`, spec/values.csv), so every figure in it comes from that run. Figures from the block benches and the loop bench are from the schematic (pre-layout, ideal passives scaled by the corner, 0.15 fF of wire load on every local net); the model bench's and the logic bench's come from the behavioural model, whose parameters the bench measures on the schematic at the same corner. The corners are tt (0.70 V, 25 C), ss_hot (0.665 V, 125 C, passives +20 %) and ff_cold (0.735 V, -40 C, passives -20 %).

<!-- results table: start -->
<!-- results table: end -->

Rows that are not met yet, and parts of the specification that are not built yet, are listed with their reasons and best figures in `signoff/pending`, which CI prints.

## Commands

The main job runs the closed loop at the typical corner with every analog block as transistors, runs the behavioural model on the same phase step, prints the loop's figures (lock, static phase error, power, model agreement) and writes a lock-transient plot to `runs/loop/tt/lock_transient.png` and the model against the transistors to `runs/loop/tt/model_vs_transistor.png`:

    make loop

The tests (pytest, for the measurement code, the bench plumbing and the logic's Icarus reset and behavioural tests):

    make test

Both commands first do the set-up themselves (`make build`): the Python packages of requirements.txt, the sizing tables, the oscillator model compiled by OpenVAF (build/model/vco_phase.osdi) and the logic's Verilator library for d_cosim (build/logic/moorclock_cosim.so, after a Verilator lint and a Yosys read).

`make bench-NAME CORNER=X` runs one bench (vco, div, cp, cp_mc, mux, bias, model, logic, loop) at one corner, `make lint` checks the logic, `make tables` regenerates the sizing tables, `make swap` repeats the bring-up from the behavioural loop, `make crossings` runs the block benches at the corner crossings, `make drift` measures a band's drift over supply and temperature, `make plots` redraws the committed plots, and `make results RESULTS_RUN='...'` writes the results tables of this file and the datasheet from a sign-off run.

## Tools

The project needs these on the machine: ngspice 45 with XSPICE, d_cosim and its `vlnggen` script, OpenVAF, Verilator, Icarus Verilog, Yosys with read_slang, a C++ compiler, Python 3.11, the ASAP7 PDK under `$PDK_ROOT`, and the `signoff` command. `.ci/run` checks each one and fails if any is missing.

## Sign-off

The project needs the `signoff` command, which is installed on the development machines and in CI (`signoff help`). `signoff run signoff/moorclock.toml` runs every bench at every corner, checks each figure against the specification's rows in `signoff/moorclock.limits.toml` (a copy of the locked file), reruns the planted faults and compares the rebuilt sizing tables with the committed ones. Its last line is the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list in `signoff/pending`, so the design is not signed off.

`.ci/run` installs what the project uses, rebuilds the tables, runs the tests and the whole sign-off, and prints `signoff/pending`.

## Layout of the repository

| Path | Contents |
|---|---|
| blocks/ | one subcircuit per block, and the top netlist pll |
| benches/ | the benches, Python drivers of plain ngspice decks |
| rtl/ | the control logic moorclock_ctrl in SystemVerilog, one module a file |
| model/ | the behavioural loop model: the Verilog-A oscillator, the logic's d_cosim wrapper (model/logic) and the bring-up stand-ins (model/behavioural) |
| moorclock/ | bench plumbing, measurements, the model's deck builder, loop-gain arithmetic, sizing-table and results-table generators, plots |
| tables/ | generated gm/ID and inverter-delay tables (generated by moorclock/tables.py) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | pytest tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | block notes, design review, failures, attempts, datasheet and plots |
