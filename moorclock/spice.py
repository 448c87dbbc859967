"""Bench plumbing: corner header, cell netlist, ngspice runs and figures.

Under signoff the header, netlist and run folder come from SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. Run by hand, a bench takes --corner and
writes its own header and netlist into runs/BENCH/CORNER.
"""

import argparse
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

from moorclock import corners

ROOT = corners.ROOT
BLOCKS = ROOT / "blocks"
PROGRESS_SECONDS = 60
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
REFERENCE = re.compile(rb"Reference value\s*:\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*\r")


class SimulationError(RuntimeError):
    pass


class RunFolderError(ValueError):
    pass


def run_folder(path):
    """The bench's run folder, made if it is missing; a file or a folder that cannot be made fails."""
    folder = Path(path).resolve()
    existing = next(part for part in (folder, *folder.parents) if part.exists())
    if existing == folder and not folder.is_dir():
        raise RunFolderError(f"--dir {folder} is a file, not a folder")
    if not existing.is_dir():
        raise RunFolderError(f"--dir {folder} cannot be made: {existing} is a file")
    try:
        folder.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise RunFolderError(f"--dir {folder} cannot be made: {error.strerror} ({error.filename})") from None
    return folder


class Context:
    def __init__(self, bench, cells, argv=None):
        self.bench = bench
        corners.check_kit()
        if os.environ.get("SIGNOFF_HEADER"):
            self.dir = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "unknown")
            self.args = argparse.Namespace(corner=self.corner, dir=str(self.dir))
        else:
            parser = argparse.ArgumentParser(prog=bench)
            parser.add_argument("--corner", default="tt")
            parser.add_argument("--dir", default=None)
            self.args, _ = parser.parse_known_args(argv)
            self.corner = self.args.corner
            corners.corner(self.corner)
            self.dir = run_folder(self.args.dir or ROOT / "runs" / bench / self.corner)
            self.header = self.dir / "header.spice"
            self.netlist = self.dir / "cells.spice"
            try:
                self.header.write_text(corners.header(self.corner))
                self.netlist.write_text(
                    f"* The cells of bench {bench}\n"
                    + "".join(f'.include "{BLOCKS / cell}.sp"\n' for cell in cells))
            except OSError as error:
                raise RunFolderError(f"--dir {self.dir}: cannot write {error.filename} ({error.strerror})") from None
        self.params = read_params(self.header.read_text())

        # Runs without mismatch take a copy with the repeated units merged,
        # which is the same circuit and costs far less in every transient.
        self.source_netlist = self.netlist
        self.netlist = merged_netlist(self.source_netlist, self.dir)

    def __getitem__(self, key):
        return self.params[key]

    def run(self, name, body, tstop=None, vectors=(), includes=(), netlist=None):
        """Run one deck and return its saved vectors and measures.

        `body` holds sources, instances and the analysis line. `vectors` are
        written with wrdata. A transient must reach `tstop`, because ngspice
        can stop early on a time-step failure and still exit 0.
        """
        deck = self.dir / f"{name}.sp"
        data = self.dir / f"{name}.dat"
        log = self.dir / f"{name}.log"
        for stale in (data, log):
            if stale.exists():
                stale.unlink()
        lines = [f"* moorclock {self.bench} {name}",
                 f'.include "{self.header}"',
                 f'.include "{netlist or self.netlist}"\n']
        lines += [f'.include "{path}"' for path in includes]
        lines += [body.strip(), ".control", "set num_threads=1",
                  f"pre_osdi {corners.OSDI}", "run"]
        if vectors:
            lines += ["set wr_singlescale", "set wr_vecnames",
                      f"wrdata {data} " + " ".join(vectors)]
        if tstop is not None:
            lines += ["let moorclock_tend = time[length(time)-1]",
                      'echo "moorclock_tend = $&moorclock_tend"']
        lines += [".endc", ".end", ""]
        deck.write_text("\n".join(lines))
        returncode, stdout, stderr = run_ngspice(deck, self.dir, name, tstop or stop_time(body))
        text = stdout + stderr
        log.write_text(text)
        if returncode != 0:
            raise SimulationError(f"{name}: ngspice exited {returncode}, see {log}")
        fatal = [line for line in text.splitlines()
                 if re.search(r"^\s*(Error|error):|Timestep too small|"
                              r"simulation\(s\) aborted|doAnalyses: TRAN", line)]
        if fatal:
            raise SimulationError(f"{name}: {fatal[0].strip()} (see {log})")
        failed = [line for line in text.splitlines() if re.search(r"\bmeas\w*\b.*fail", line, re.I)
                  or re.search(r"^\s*\w+\s*=\s*failed", line)]
        if failed:
            raise SimulationError(f"{name}: measure failed: {failed[0].strip()} (see {log})")
        values = read_values(text)
        if tstop is not None:
            tend = values.get("moorclock_tend")
            if tend is None or tend < tstop * (1 - 1e-6):
                raise SimulationError(f"{name}: transient stopped at {tend} s, before {tstop} s (see {log})")
        out = {"log": text, "values": values}
        if vectors:
            if not data.exists():
                raise SimulationError(f"{name}: no data written (see {log})")
            out.update(read_wrdata(data))
        return out

    def mismatch_netlist(self, tag="mc"):
        """Copy of the cell netlist with a random threshold offset on every device.

        agauss is evaluated once per expanded instance, so repeated subcircuit
        instances each draw their own offset. The sigma is the corner's sigma_vt.
        """
        out = self.dir / f"cells_{tag}.spice"
        out.write_text(flatten_with_mismatch(self.source_netlist))
        return out


def run_ngspice(deck, folder, name, tstop=None, every=PROGRESS_SECONDS, command=("ngspice", "-b")):
    """Run one deck in batch mode and return its exit code, stdout and stderr.

    During a transient ngspice writes "Reference value : T" with a carriage
    return to stdout several times a second. We read it as it comes and
    print how far the run has got about every `every` seconds of wall time,
    so a long transient shows progress and a short one prints nothing.
    """
    process = subprocess.Popen([*command, str(deck)], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    errors = []
    reader = threading.Thread(target=lambda: errors.append(process.stderr.read()), daemon=True)
    reader.start()
    chunks = []
    tail = b""
    start = last = time.monotonic()
    try:
        while chunk := process.stdout.read1(1 << 16):
            chunks.append(chunk)
            if tstop is None:
                continue
            tail = (tail + chunk)[-256:]
            now = time.monotonic()
            if now - last < every:
                continue
            reached = REFERENCE.findall(tail)
            if reached:
                print(progress(name, float(reached[-1]), tstop, now - start), flush=True)
                last = now
    except BaseException:
        # an interrupted bench must not leave its simulator running
        process.kill()
        process.wait()
        raise
    returncode = process.wait()
    reader.join()
    return returncode, as_text(b"".join(chunks)), as_text(b"".join(errors))


def as_text(data):
    """Decoded output with every line end made a newline, as a text-mode pipe gives it."""
    return data.decode("utf-8", errors="replace").replace("\r\n", "\n").replace("\r", "\n")


def stop_time(body):
    """Stop time of the deck's .tran line in seconds, or None if it has none that reads as a number."""
    match = re.search(r"^\s*\.tran\s+\S+\s+([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)s?(?:\s|$)",
                      body, re.M | re.I)
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def progress(name, reached, tstop, seconds):
    """One progress line, as 'loop_transistor: 120 of 336 ns after 9 min'."""
    scale, unit = (1e9, "ns") if tstop < 10e-6 else (1e6, "us")
    return f"{name}: {reached * scale:.0f} of {tstop * scale:.0f} {unit} after {seconds / 60:.0f} min"


def read_params(text):
    params = {}
    for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)", text, re.M):
        params[match.group(1)] = float(match.group(2))
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M)
    if temp:
        params["temp"] = float(temp.group(1))
    return params


def read_values(text):
    values = {}
    for match in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?![\w.])", text, re.M):
        values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path):
    with open(path) as handle:
        names = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if rows.size == 0:
        raise SimulationError(f"{path}: no rows")
    return {name: rows[:, index] for index, name in enumerate(names)}


def flatten(netlist):
    """Text of `netlist` with every .include inlined."""
    text = []
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r'^\.include\s+"?([^"\s]+)"?', line, re.I)
        text.append(flatten(match.group(1)) if match else line)
    return "\n".join(text)


DEVICE = re.compile(r"^\s*(N\w*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\w+=\S+)*)\s*(\$.*)?$", re.I)


def merge_units(text):
    """`text` with each subcircuit's parallel repeated units merged into their first unit.

    Units are device lines of one subcircuit with the same four terminals,
    model and parameters but for an integer nfin. The first unit keeps its
    name, place and comment and takes the sum of the fins. BSIM-CMG scales
    with nfin, so one 256-fin device and eight 32-fin units carry the same
    drain current within 10 ppm.
    """
    out, first, fins = [], {}, {}
    scope = ""
    for line in re.split(r"\n(?!\+)", text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            scope, first = words[1].lower() if len(words) > 1 else "", {}
        elif words and words[0].lower() == ".ends":
            scope, first = "", {}
        match = DEVICE.match(line) if "\n" not in line else None
        params = dict(item.split("=", 1) for item in match.group(7).split()) if match else {}
        count = params.pop("nfin", "")
        if not (match and count.isdigit()):
            out.append(line)
            continue
        key = (scope, *(node.lower() for node in match.group(2, 3, 4, 5, 6)),
               tuple(sorted((name.lower(), value) for name, value in params.items())))
        if key in first:
            fins[first[key]] += int(count)
            continue
        first[key] = len(out)
        fins[len(out)] = int(count)
        out.append(line)
    for index, total in fins.items():
        out[index] = re.sub(r"(\bnfin=)\d+", rf"\g<1>{total}", out[index], count=1, flags=re.I)
    return "\n".join(out) + "\n"


def merged_netlist(netlist, folder):
    """Copy of a cells netlist that includes merged copies of its blocks under the same names."""
    blocks = Path(folder) / "merged"
    blocks.mkdir(exist_ok=True)
    lines = []
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r'^\.include\s+"?([^"\s]+)"?', line.strip(), re.I)
        if match:
            source = Path(match.group(1))
            copy = blocks / source.name
            copy.write_text(merge_units(flatten(source)))
            line = f'.include "{copy}"'
        lines.append(line)
    path = Path(folder) / "cells_merged.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def flatten_with_mismatch(netlist):
    """Inline every .include of `netlist` and add delvtrand to each N device."""
    statements = re.split(r"\n(?!\+)", flatten(netlist))
    out = []
    for statement in statements:
        if re.match(r"^\s*[Nn]\w*\s", statement):
            cut = re.search(r"\s\$\s|;", statement)
            body, comment = (statement[:cut.start()], statement[cut.start():]) if cut else (statement, "")
            statement = body.rstrip() + " delvtrand={agauss(0,sigma_vt,1)}" + comment
        out.append(statement)
    return "\n".join(out) + "\n"


def cpu_seconds():
    """CPU time of this process and the simulators it ran, on every thread."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def emit(name, value, fmt="{:.6g}"):
    """Print one figure for signoff, as `name = number`."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value ({value})")
    print(f"{name} = {fmt.format(value)}", flush=True)


def main(function):
    """Run a bench's main function and exit non-zero on any failure."""
    try:
        function()
    except (SimulationError, ValueError, KeyError) as error:
        print(f"bench error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)

    # whole bench, its simulators included, for the CPU record
    emit("bench_cpu_s", cpu_seconds(), "{:.1f}")
