"""Corner definitions, read from the locked limits file."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "moorclock.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"

# Crossings run outside CI: the extremes the specification's ranges allow
# that the three CI corners do not reach.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": -40,
     "params": {"rscale": 1.2, "cscale": 1.2}},
    {"name": "ff_hot_low", "process": "ff", "vdd": 0.665, "temp": 125,
     "params": {"rscale": 0.8, "cscale": 0.8}},
    {"name": "ss_hot_fastpass", "process": "ss", "vdd": 0.665, "temp": 125,
     "params": {"rscale": 0.8, "cscale": 0.8}},
    {"name": "ff_cold_slowpass", "process": "ff", "vdd": 0.735, "temp": -40,
     "params": {"rscale": 1.2, "cscale": 1.2}},
    # Supply and temperature against each other at tt, for the band's drift
    # between calibration and lock.
    {"name": "tt_hot_low", "process": "tt", "vdd": 0.665, "temp": 125,
     "params": {"rscale": 1.0, "cscale": 1.0}},
    {"name": "tt_cold_high", "process": "tt", "vdd": 0.735, "temp": -40,
     "params": {"rscale": 1.0, "cscale": 1.0}},
]


def ci_corners():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def corner(name):
    """Return the corner named `name`, CI corners first, then crossings."""
    ci = ci_corners()
    base = {key: value for key, value in ci[0]["params"].items()}
    for entry in ci:
        if entry["name"] == name:
            return entry
    for entry in CROSSINGS:
        if entry["name"] == name:
            params = dict(base)
            params.update(entry["params"])
            return dict(entry, params=params)
    known = [entry["name"] for entry in ci] + [entry["name"] for entry in CROSSINGS]
    raise KeyError(f"unknown corner {name!r}; known corners: {', '.join(known)}")


def header(name, seed=1):
    """SPICE header for a corner, in the same shape as the sign-off header."""
    entry = corner(name)
    model = MODELS / f"7nm_{entry['process'].upper()}.pm"
    lines = [
        f"* {entry['name']}",
        f".include {model}",
        f".option seed={seed}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"
