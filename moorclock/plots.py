"""Plots for the datasheet, drawn from the CSV files the benches write in their run folders."""

import argparse
import csv
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

TARGETS_GHZ = (4.0, 5.0, 6.0)


def read_csv(path, columns):
    """Columns of a bench's CSV file as arrays; '#' lines are comments."""
    with open(path) as handle:
        rows = list(csv.reader(line for line in handle if not line.startswith("#") and line.strip()))
    if not rows:
        raise ValueError(f"{path}: empty file")
    header, body = [name.strip() for name in rows[0]], rows[1:]
    if not body:
        raise ValueError(f"{path}: no rows")
    missing = [name for name in columns if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (columns: {', '.join(header)})")
    data = {}
    for name in header:
        index = header.index(name)
        try:
            data[name] = np.array([float(row[index]) for row in body])
        except (IndexError, ValueError):
            raise ValueError(f"{path}: column {name} has a short row or a value that is not a number") from None
    return data


def titled(axis, title, width=90):
    axis.set_title("\n".join(textwrap.wrap(title, width)), fontsize=9)


def save(fig, target):
    fig.savefig(target)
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


def tuning(source, target, title):
    save(tuning_figure(read_csv(source, ("band", "vctrl", "freq_hz")), title), target)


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


def lock(vctrl_csv, phase_csv, target, title):
    vctrl = read_csv(vctrl_csv, ("time_s", "vctrl_v"))
    phase = read_csv(phase_csv, ("ref_edge_s", "phase_error_s"))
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
    columns = ("ref_edge_s", "phase_error_s")
    save(model_figure(read_csv(model_csv, columns), read_csv(loop_csv, columns), title, loop_label), target)


# phase noise

def noise_figure(data, title):
    """Output phase noise by source, the total in black, the legend beside the axes."""
    fig, axis = plt.subplots(figsize=(8, 5), dpi=100)
    sources = [name for name in data if name not in ("freq_hz", "total")]
    for name in sources:
        axis.semilogx(data["freq_hz"], data[name], linewidth=1.2, label=name.replace("_", " "))
    axis.semilogx(data["freq_hz"], data["total"], "k-", linewidth=2, label="total")
    values = np.concatenate([data[name] for name in sources + ["total"]])
    top = float(np.max(data["total"]))
    axis.set_ylim(max(float(np.min(values)), top - 60) - 2, top + 5)
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    titled(axis, title)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)
    fig.tight_layout()
    return fig


def phase_noise(source, target, title):
    save(noise_figure(read_csv(source, ("freq_hz", "total")), title), target)


def main(argv=None):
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


if __name__ == "__main__":
    sys.exit(main())
