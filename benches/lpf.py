#!/usr/bin/env python3
"""Loop filter testbench: impedance into vctrl, its zero, pole and phase lead."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import spice

VMID = 0.325
AC_SWEEP = "dec 100 10k 10g"


def phase_lead(freq, impedance):
    """Zero, pole (Hz) and the largest phase lead over an integrator (deg) of a filter's impedance.

    A second-order filter reads -90 deg at both ends and comes nearest 0 at
    the geometric mean of its zero and pole, where the lead is
    atan(sqrt(b)) - atan(1/sqrt(b)) with b the pole over the zero.
    """
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != impedance.shape or freq.size < 10:
        raise ValueError("need a frequency sweep and an impedance of the same length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(impedance))) or np.any(np.diff(freq) <= 0):
        raise ValueError("the sweep holds a value that is not finite, or frequencies out of order")
    lead = np.degrees(np.angle(impedance)) + 90.0
    peak = int(np.argmax(lead))
    if peak in (0, freq.size - 1) or lead[0] > 5 or lead[-1] > 5:
        raise ValueError("the phase lead does not rise and fall inside the sweep")
    best = float(lead[peak])
    ratio = (np.tan(np.radians(45 + best / 2))) ** 2
    centre = float(freq[peak])
    return centre / np.sqrt(ratio), centre * np.sqrt(ratio), best


def main():
    ctx = spice.Context("lpf", ["lpf"])
    body = "\n".join(["Vdd vdd 0 {vdd}",
                      f"Vmid vmid 0 {VMID}",
                      "Vpreset preset 0 0",
                      "Iin 0 vctrl dc 0 ac 1",
                      f".nodeset v(vctrl)={VMID}",
                      "Xlpf vdd 0 vctrl vmid preset lpf",
                      f".ac {AC_SWEEP}"])
    out = ctx.run("impedance", body, vectors=["real(v(vctrl))", "imag(v(vctrl))"])
    for key in ("frequency", "real(v(vctrl))", "imag(v(vctrl))"):
        if key not in out:
            raise spice.SimulationError(f"impedance: the run saved no {key}")
    zero, pole, lead = phase_lead(out["frequency"], out["real(v(vctrl))"] + 1j * out["imag(v(vctrl))"])
    spice.emit("zero_mhz", zero / 1e6)
    spice.emit("pole_mhz", pole / 1e6)
    spice.emit("pole_zero_ratio", pole / zero)
    spice.emit("phase_lead_deg", lead)


if __name__ == "__main__":
    spice.main(main)
