#!/usr/bin/env python3
"""Charge pump mismatch testbench: UP/DOWN current spread under random threshold offsets."""

import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import measure, spice

CELLS = ["cp", "bias"]
SEEDS = range(1, 21)
SWEEP = np.round(np.linspace(0.2, 0.45, 11), 4)
ICP = 40e-6

# UP/DOWN overlap at lock, as the cp bench measures it through the PFD at tt.
# The static phase error of a seed is this overlap times its worst mismatch,
# which is the delay that balances the charge of unequal currents.
OVERLAP = 42e-12


def run_seed(ctx, netlist, seed):
    """UP and DOWN currents of one pump drawn with this seed, vctrl swept.

    One pump serves both currents, so each sees its own devices' offsets: the
    outer sweep of vmode turns UP on (vmode high) and then DOWN on (vmode low).
    """
    vdd = ctx["vdd"]
    start, stop = SWEEP[0], SWEEP[-1]
    step = SWEEP[1] - SWEEP[0]
    body = f"""
.option seed={seed}
Vdd vdd 0 {{vdd}}
Vlo lo 0 0
Vmode mode 0 {vdd}
Emodeb modeb 0 vdd mode 1
Vsweep vctrl 0 0.325
Xbias vdd 0 lo ib_cp ib_vco vmid bias
Nvcoin ib_vco ib_vco vdd vdd pmos_lvt l=40n nfin=10
Xcp vdd 0 mode modeb modeb mode lo ib_cp vctrl cp
Cib_cp ib_cp 0 {{cwire}}
Cib_vco ib_vco 0 {{cwire}}
Cvmid vmid 0 {{cwire}}
.dc Vsweep {start} {stop + step / 2} {step} Vmode 0 {vdd} {vdd}
"""
    out = ctx.run(f"seed{seed}", body, vectors=["i(vsweep)"], netlist=netlist)
    current = out["i(vsweep)"]
    points = SWEEP.size
    if current.size != 2 * points or not np.allclose(out["v-sweep"][:points], SWEEP):
        raise spice.SimulationError(f"seed {seed}: sweep did not cover 0.2 to 0.45 V in both modes")
    down, up = -current[:points], current[points:]
    # The bias block draws its own offsets, so the pump current itself may
    # move a long way and still count. Only a pump that has stopped is an error.
    if np.any(up < 0.01 * ICP) or np.any(down < 0.01 * ICP):
        raise spice.SimulationError(f"seed {seed}: a pump current is below 1 % of nominal")
    return up, down


def main():
    ctx = spice.Context("cp_mc", CELLS)
    netlist = ctx.mismatch_netlist()

    # ngspice keeps the first seed option it reads, so the header's own seed
    # would override the one each deck sets; run from a copy without it
    header = ctx.dir / "header_mc.spice"
    header.write_text(re.sub(r"^\s*\.options?\s+seed\s*=.*$", "", ctx.header.read_text(),
                             flags=re.M | re.I))
    ctx.header = header

    rows, worst, middle, level = [], [], [], []
    for seed in SEEDS:
        up, down = run_seed(ctx, netlist, seed)
        pct = measure.mismatch_pct(up, down)
        worst.append(measure.worst(pct))
        middle.append(float(np.interp(0.325, SWEEP, pct)))
        level.append(float(np.mean(up + down) / 2))
        rows += [(seed, v, u, d, p) for v, u, d, p in zip(SWEEP, up, down, pct)]

    # a seed that does not change the draw would give equal sweeps
    if len({round(value, 9) for value in worst}) < len(worst):
        raise spice.SimulationError("two seeds gave the same mismatch; the seed does not reach agauss")

    with open(ctx.dir / "mismatch_mc.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "vctrl", "i_up", "i_dn", "pct"])
        for seed, v, u, d, p in rows:
            writer.writerow([seed, f"{v:.4f}", f"{u:.6e}", f"{d:.6e}", f"{p:.4f}"])

    # Both figures are mean plus three sigma over the seeds of the magnitude
    # of the worst mismatch over 0.2 to 0.45 V.
    magnitude = np.abs(worst)
    spe = magnitude / 100.0 * OVERLAP
    spice.emit("mismatch_3sigma_pct", float(magnitude.mean() + 3 * magnitude.std(ddof=1)))
    spice.emit("spe_3sigma_ps", float(spe.mean() + 3 * spe.std(ddof=1)) * 1e12)
    spice.emit("mismatch_mid_mean_pct", float(np.mean(middle)))
    spice.emit("mismatch_mid_sigma_pct", float(np.std(middle, ddof=1)))
    spice.emit("mismatch_worst_seed_pct", float(magnitude.max()))
    spice.emit("current_low_seeds", sum(value < 0.5 * ICP for value in level))


if __name__ == "__main__":
    spice.main(main)
