"""Corner definitions, read from the locked limits file."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "moorclock.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
PROCESSES = ("tt", "ss", "ff")


class UnknownCorner(KeyError):
    # A KeyError prints its message as a repr, in quotes, so this one prints it as given.
    def __str__(self):
        return str(self.args[0])


class MissingKit(ValueError):
    pass


def kit_files(root):
    models = root / "asap7" / "models" / "ngspice"
    return [models / f"7nm_{process.upper()}.pm" for process in PROCESSES] + [
        root / "asap7" / "models" / "osdi" / "bsimcmg.osdi"]


def check_kit(root=None):
    """Fail, naming PDK_ROOT and the first missing folder or file, unless every model of the kit is there."""
    root = Path(root) if root is not None else PDK_ROOT
    setting = f"PDK_ROOT={root}" + ("" if "PDK_ROOT" in os.environ else " (the default)")
    for path in kit_files(root):
        if path.is_file():
            continue
        missing = path
        while not missing.parent.exists() and missing.parent != missing:
            missing = missing.parent
        what = "folder" if missing != path else "file"
        raise MissingKit(f"{setting} does not hold the ASAP7 models: {what} {missing} is missing "
                         f"(set PDK_ROOT to the folder that contains asap7/models)")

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
    raise UnknownCorner(f"unknown corner {name}; the corners are {', '.join(names())}")


def names():
    return [entry["name"] for entry in ci_corners()] + [entry["name"] for entry in CROSSINGS]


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
