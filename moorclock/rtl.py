"""Icarus tests of moorclock_ctrl and the d_cosim smoke run of its library."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from moorclock.corners import ROOT

RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "rtl"
LIBRARY = ROOT / "build" / "logic" / "moorclock_cosim.so"


class RtlError(RuntimeError):
    pass


def sources(rtl=RTL):
    files = sorted(Path(rtl).glob("*.sv"))
    if not files:
        raise RtlError(f"no SystemVerilog sources in {rtl}")
    return files


def simulate(testbench, folder, defines=(), rtl=RTL):
    """Compile `testbench` with the RTL in Icarus, run it in `folder`, return its output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / (Path(testbench).stem + ".vvp")
    if binary.exists():
        binary.unlink()
    command = ["iverilog", "-g2012", "-o", str(binary), f"-I{rtl}"]
    command += [f"-D{define}" for define in defines]
    command += [str(testbench)] + [str(path) for path in sources(rtl)]
    compiled = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not binary.exists():
        raise RtlError(f"iverilog failed on {testbench}: {(compiled.stdout + compiled.stderr).strip()[:2000]}")
    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    (folder / (binary.stem + ".log")).write_text(text)
    if ran.returncode != 0:
        raise RtlError(f"vvp exited {ran.returncode} on {testbench}, see {folder}")
    return text


def figure(text, name):
    """The integer printed as `name = N`, exactly once."""
    found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise RtlError(f"expected one line '{name} = N', found {len(found)}")
    return int(found[0])


def reset_unknowns(folder, rtl=RTL):
    """Outputs of moorclock_ctrl that are X or Z after reset, clocks running and stopped."""
    text = simulate(TESTS / "reset_tb.sv", folder, rtl=rtl)
    if "reset_tb done" not in text:
        raise RtlError("reset_tb did not finish")
    return figure(text, "reset_unknowns")


def ctrl_bench(folder, defines=(), rtl=RTL):
    """Run the behavioural self-checking testbench and return its figures."""
    text = simulate(TESTS / "ctrl_tb.sv", folder, defines, rtl)
    if "ctrl_tb done" not in text:
        raise RtlError("ctrl_tb did not finish")
    names = ("failures", "cases", "cold_start_cycles")
    return {name: figure(text, name) for name in names} | {"log": text}


SMOKE_DECK = """\
* moorclock logic library smoke run
vref ref 0 pulse(0 0.7 0 20p 20p 1.98n 4n)
vfb fb 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vrst rst_n 0 pwl(0 0 10n 0 10.02n 0.7)
vlow low 0 0
abridge [ref fb rst_n low low low low low low low low low low low low low]
+ [i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0] adc
acosim [i15 i14 i13 i12 i11 i10 i9 i8 i7 i6 i5 i4 i3 i2 i1 i0]
+ [o18 o17 o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] logic
adac [o4 o3 o2 o1 o0] [hold preset sel rstb pd] dac
.model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p)
.model logic d_cosim(simulation="{library}" delay=10p)
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=20p t_fall=20p)
.tran 20p 200n
.meas tran pd_before find v(pd) at=40n
.meas tran pd_after find v(pd) at=190n
.meas tran preset_after find v(preset) at=190n
.control
set num_threads=1
run
let smoke_tend = time[length(time)-1]
echo "smoke_tend = $&smoke_tend"
.endc
.end
"""


def cosim_smoke(folder, library=LIBRARY):
    """Load the library through d_cosim and check that pd falls after the bypass wait.

    With on_byp held low the start waits 16 reference cycles, then releases pd
    while preset stays asserted.
    """
    library = Path(library).resolve()
    if not library.exists():
        raise RtlError(f"{library} does not exist (make build-logic)")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "smoke.sp"
    deck.write_text(SMOKE_DECK.format(library=library))
    ran = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    (folder / "smoke.log").write_text(text)
    if ran.returncode != 0:
        raise RtlError(f"ngspice exited {ran.returncode} on the smoke deck, see {folder}")
    if "d_cosim failed to load" in text or "cannot open" in text.lower():
        raise RtlError(f"d_cosim failed to load {library}")
    values = {}
    for name in ("pd_before", "pd_after", "preset_after", "smoke_tend"):
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise RtlError(f"smoke run printed no {name}, see {folder}")
        values[name] = float(match.group(1))
    if values["smoke_tend"] < 200e-9 * (1 - 1e-6):
        raise RtlError(f"smoke run stopped at {values['smoke_tend']} s")
    values["pd_toggled"] = values["pd_before"] > 0.6 and values["pd_after"] < 0.1
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="moorclock.rtl")
    parser.add_argument("what", choices=["reset", "ctrl", "smoke"])
    parser.add_argument("--dir", default=None)
    args = parser.parse_args(argv)
    folder = Path(args.dir or ROOT / "runs" / "rtl" / args.what)
    try:
        if args.what == "reset":
            print(f"reset_unknowns = {reset_unknowns(folder)}")
        elif args.what == "ctrl":
            result = ctrl_bench(folder)
            for name in ("failures", "cases", "cold_start_cycles"):
                print(f"{name} = {result[name]}")
            if result["failures"]:
                for line in result["log"].splitlines():
                    if line.startswith("FAIL"):
                        print(line, file=sys.stderr)
                print(f"ctrl bench: {result['failures']} of {result['cases']} cases failed", file=sys.stderr)
                return 1
        else:
            values = cosim_smoke(folder)
            for name, value in values.items():
                print(f"{name} = {value}")
    except RtlError as error:
        print(f"rtl error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
