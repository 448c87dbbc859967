"""Plots for the datasheet, drawn from the CSV files the benches write in their run folders."""

import argparse
import csv
import math
import os
import re
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TARGETS_GHZ = (4.0, 5.0, 6.0)
REFERENCE_HZ = 250e6


class PlotError(ValueError):
    pass


def read_text(path):
    """Lines of a text file, numbered from 1; a missing or binary file fails, naming it."""
    try:
        raw = Path(path).read_bytes()
    except FileNotFoundError:
        raise PlotError(f"{path}: no such file") from None
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError:
        text = None
    if text is None or "\0" in text:
        raise PlotError(f"{path}: not a text file")
    return list(enumerate(text.splitlines(), start=1))


def read_csv(path, columns):
    """Columns of a bench's CSV file as arrays; '#' lines are comments and every value must be a finite number."""
    lines = [(number, line) for number, line in read_text(path) if line.strip() and not line.startswith("#")]
    if not lines:
        raise PlotError(f"{path}: empty file")
    header = [name.strip() for name in next(csv.reader([lines[0][1]]))]
    if len(lines) < 2:
        raise PlotError(f"{path}: no rows")
    missing = [name for name in columns if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)} (columns: {', '.join(header)})")
    data = {name: [] for name in header}
    for number, line in lines[1:]:
        cells = next(csv.reader([line]))
        if len(cells) != len(header):
            raise PlotError(f"{path}: line {number} has {len(cells)} values for {len(header)} columns")
        for name, cell in zip(header, cells):
            try:
                value = float(cell)
            except ValueError:
                raise PlotError(f"{path}: line {number}, column {name}: {cell.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}: line {number}, column {name}: {cell.strip()} is not finite")
            data[name].append(value)
    return {name: np.array(values) for name, values in data.items()}


def titled(axis, title, width=90):
    axis.set_title("\n".join(textwrap.wrap(title, width)), fontsize=9)


def save(fig, target, **options):
    try:
        fig.savefig(target, **options)
    finally:
        plt.close(fig)


# tuning curves

def tuning_figure(data, title):
    """Frequency against vctrl, one colour and one legend entry per band, the targets labelled."""
    codes = np.unique(data["band"]).astype(int)
    colours = plt.cm.turbo(np.linspace(0.05, 0.95, max(len(codes), 2)))
    fig, axis = plt.subplots(figsize=(7, 4.8), dpi=100)
    for code, colour in zip(codes, colours):
        pick = data["band"] == code
        order = np.argsort(data["vctrl"][pick])
        axis.plot(data["vctrl"][pick][order], data["freq_hz"][pick][order] / 1e9, marker=".", markersize=4,
                  color=colour, label=f"band {code}")
    for target in TARGETS_GHZ:
        axis.axhline(target, color="black", linewidth=0.7, linestyle="--")
        axis.annotate(f"{target:g} GHz", (0, target), xycoords=("axes fraction", "data"), xytext=(3, 2),
                      textcoords="offset points", fontsize=8, va="bottom")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    titled(axis, title)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    return fig


TUNING_COLUMNS = ("band", "vctrl", "freq_hz")


def tuning(source, target, title):
    save(tuning_figure(read_csv(source, TUNING_COLUMNS), title), target)


# lock transient

def lock_figure(vctrl, phase, title):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.5, 5), dpi=100, sharex=True)
    top.plot(vctrl["time_s"] * 1e9, vctrl["vctrl_v"] * 1e3)
    top.set_ylabel("vctrl (mV)")
    titled(top, title)
    top.grid(alpha=0.3)
    bottom.plot(phase["ref_edge_s"] * 1e9, phase["phase_error_s"] * 1e12, marker=".")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_yscale("symlog", linthresh=10)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    return fig


VCTRL_COLUMNS = ("time_s", "vctrl_v")
PHASE_COLUMNS = ("ref_edge_s", "phase_error_s")


def lock(vctrl_csv, phase_csv, target, title):
    vctrl = read_csv(vctrl_csv, VCTRL_COLUMNS)
    phase = read_csv(phase_csv, PHASE_COLUMNS)
    save(lock_figure(vctrl, phase, title), target)


# model against the loop

def model_figure(model, loop, title, loop_label="transistors"):
    """Phase error of both runs against time after the step, the model cut to the loop run's span.

    The model runs well past the transistor run, and its long flat tail
    would squeeze the part that can be compared into a corner.
    """
    fig, axis = plt.subplots(figsize=(6.5, 4.2), dpi=100)
    span = loop["ref_edge_s"][-1] - loop["ref_edge_s"][0]
    for phase, label, style in ((loop, loop_label, "-"), (model, "model", "--")):
        after = phase["ref_edge_s"] - phase["ref_edge_s"][0]
        keep = after <= span * (1 + 1e-9)
        axis.plot(after[keep] * 1e9, phase["phase_error_s"][keep] * 1e12, style, marker=".", markersize=3,
                  label=label)
    axis.set_xlim(0, span * 1e9)
    axis.set_xlabel("time after the step (ns)")
    axis.set_ylabel("fb - ref (ps)")
    axis.set_yscale("symlog", linthresh=10)
    titled(axis, title)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    return fig


def model_against_loop(model_csv, loop_csv, target, title, loop_label="transistors"):
    save(model_figure(read_csv(model_csv, PHASE_COLUMNS), read_csv(loop_csv, PHASE_COLUMNS), title, loop_label),
         target)


# phase noise

def read_noise(path, expected=None):
    """Spectra of a phase_noise_nN.csv with the ratio N of its first line, every source one the budget names."""
    from moorclock import noise

    data = read_csv(path, ("freq_hz", "total"))
    ratio = None
    for _, line in read_text(path):
        match = re.match(r"#\s*N\s*=\s*(\d+)\b", line)
        if match:
            ratio = int(match.group(1))
            break
    if ratio is None:
        raise PlotError(f"{path}: no '# N = ...' line, so the carrier is not known")
    if expected is not None and ratio != expected:
        raise PlotError(f"{path}: spectra at N = {ratio}, not N = {expected}")
    unknown = [name for name in data if name not in ("freq_hz", "total") and name not in noise.LABELS]
    if unknown:
        raise PlotError(f"{path}: column {', '.join(unknown)} is no source of the jitter budget")
    low, high = noise.BAND
    if not (math.isclose(data["freq_hz"][0], low, rel_tol=1e-3) and math.isclose(data["freq_hz"][-1], high,
                                                                                  rel_tol=1e-3)):
        raise PlotError(f"{path}: offsets run from {data['freq_hz'][0]:g} to {data['freq_hz'][-1]:g} Hz, not over "
                        f"the integration band of {low:g} to {high:g} Hz")
    return data, ratio


def noise_figure(data, title, ratio):
    """Output phase noise by source, the total in black, the legend beside the axes.

    A second title line names the carrier and the integration band, which the offsets span.
    """
    from moorclock import noise

    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    sources = [name for name in data if name not in ("freq_hz", "total")]
    for name in sources:
        axis.semilogx(data["freq_hz"], data[name], linewidth=1.2, label=noise.LABELS[name])
    axis.semilogx(data["freq_hz"], data["total"], "k-", linewidth=2, label="total")
    values = np.concatenate([data[name] for name in sources + ["total"]])
    top = float(np.max(data["total"]))
    axis.set_ylim(max(float(np.min(values)), top - 60) - 2, top + 5)
    axis.set_xlim(noise.BAND)
    low, high = (edge / 1e6 for edge in noise.BAND)
    content = (f"Phase noise by source at the {ratio * REFERENCE_HZ / 1e9:g} GHz carrier (N = {ratio}), "
               f"jitter integrated from {low:g} to {high:g} MHz")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("\n".join(textwrap.wrap(title, 90) + textwrap.wrap(content, 90)), fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    fig.tight_layout()
    return fig


def phase_noise(source, target, title):
    data, ratio = read_noise(source)
    save(noise_figure(data, title, ratio), target)


# the committed plots

def committed(vco_run, loop_run, model_run, noise_ratio):
    """Each committed plot by kind: its file, its inputs with how each is read, and how it is drawn."""
    vco, loop, model = Path(vco_run), Path(loop_run), Path(model_run)
    tuning_title = f"vco bench, tt, schematic ({vco_run}): frequency against vctrl in each band"
    lock_title = f"loop bench, tt, schematic ({loop_run}): N = 24 from preset band and vctrl"
    model_title = (f"loop bench, tt ({loop_run}): phase step of about 200 ps with fb leading at N = 24, "
                   "model against schematic")
    noise_title = f"model bench, tt ({model_run}), model with schematic noise"
    return {
        "tuning": ("tuning_tt.png", "VCO_RUN", "make bench-vco",
                   [(vco / "tuning.csv", lambda path: read_csv(path, TUNING_COLUMNS))],
                   lambda data: tuning_figure(data, tuning_title)),
        "lock": ("lock_tt.png", "LOOP_RUN", "make loop",
                 [(loop / "vctrl_transistor.csv", lambda path: read_csv(path, VCTRL_COLUMNS)),
                  (loop / "phase_error_transistor.csv", lambda path: read_csv(path, PHASE_COLUMNS))],
                 lambda vctrl, phase: lock_figure(vctrl, phase, lock_title)),
        "model": ("model_vs_transistor_tt.png", "LOOP_RUN", "make loop",
                  [(loop / "phase_error_model.csv", lambda path: read_csv(path, PHASE_COLUMNS)),
                   (loop / "phase_error_transistor.csv", lambda path: read_csv(path, PHASE_COLUMNS))],
                  lambda model_phase, loop_phase: model_figure(model_phase, loop_phase, model_title)),
        "noise": ("phase_noise_tt.png", "MODEL_RUN", "make bench-model",
                  [(model / f"phase_noise_n{noise_ratio}.csv", lambda path: read_noise(path, noise_ratio))],
                  lambda spectra: noise_figure(spectra[0], noise_title, spectra[1])),
    }


def draw_committed(kinds, out_dir, vco_run, loop_run, model_run, noise_ratio):
    """Draw the chosen plots into out_dir, replacing none of them unless every input reads and every plot draws."""
    plans = committed(vco_run, loop_run, model_run, noise_ratio)

    # every input read and checked
    inputs = {}
    for kind in kinds:
        _, setting, command, readers, _ = plans[kind]
        for path, read in readers:
            if not path.exists():
                raise PlotError(f"{path} is missing: run {command}, name another run folder with {setting}, "
                                f"or leave the {kind} plot out of PLOTS")
            inputs[kind] = inputs.get(kind, []) + [read(path)]

    # drawn beside the committed plots, then moved over them
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    drafts = {}
    try:
        for kind in kinds:
            drafts[kind] = out_dir / f".{plans[kind][0]}.draft"
            save(plans[kind][4](*inputs[kind]), drafts[kind], format="png")
    except BaseException:
        for draft in drafts.values():
            draft.unlink(missing_ok=True)
        raise
    for kind, draft in drafts.items():
        os.replace(draft, out_dir / plans[kind][0])
        print(f"plots: {out_dir / plans[kind][0]}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["committed"]:
        return main_committed(argv[1:])
    parser = argparse.ArgumentParser(prog="moorclock.plots")
    parser.add_argument("kind", choices=["tuning", "lock", "model", "noise"])
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    wanted = {"tuning": 1, "lock": 2, "model": 2, "noise": 1}[args.kind]
    if len(args.inputs) != wanted:
        parser.error({"tuning": "tuning takes the vco bench's tuning.csv",
                      "lock": "lock takes the vctrl and phase-error CSV files",
                      "model": "model takes the model's and the loop's phase-error CSV files",
                      "noise": "noise takes a phase_noise_nN.csv from the model bench"}[args.kind])
    try:
        if args.kind == "tuning":
            tuning(args.inputs[0], args.out, args.title)
        elif args.kind == "lock":
            lock(args.inputs[0], args.inputs[1], args.out, args.title)
        elif args.kind == "model":
            model_against_loop(args.inputs[0], args.inputs[1], args.out, args.title)
        else:
            phase_noise(args.inputs[0], args.out, args.title)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


def main_committed(argv):
    parser = argparse.ArgumentParser(prog="moorclock.plots committed")
    parser.add_argument("kinds", nargs="*", help="tuning, lock, model or noise (default: all four)")
    parser.add_argument("--out-dir", required=True)
    parser.add_argument("--vco-run", required=True)
    parser.add_argument("--loop-run", required=True)
    parser.add_argument("--model-run", required=True)
    parser.add_argument("--noise-n", type=int, default=16)
    args = parser.parse_args(argv)
    kinds = list(dict.fromkeys(args.kinds)) or ["tuning", "lock", "model", "noise"]
    unknown = [kind for kind in kinds if kind not in ("tuning", "lock", "model", "noise")]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}, the plots are tuning, lock, model and noise")
    try:
        draw_committed(kinds, args.out_dir, args.vco_run, args.loop_run, args.model_run,
                       args.noise_n)
    except (OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
