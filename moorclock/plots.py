"""Plots for the datasheet: tuning curves, the lock transient and the model against the loop."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_csv(path):
    with open(path) as handle:
        rows = [row for row in csv.reader(line for line in handle if not line.startswith("#"))]
    header, body = rows[0], rows[1:]
    if not body:
        raise ValueError(f"{path}: no rows")
    return {name: np.array([float(row[index]) for row in body]) for index, name in enumerate(header)}


def tuning(source, target, title):
    data = read_csv(source)
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for code in np.unique(data["band"]):
        pick = data["band"] == code
        axis.plot(data["vctrl"][pick], data["freq_hz"][pick] / 1e9, marker=".", label=f"{int(code)}")
    for target_ghz in (4.0, 5.0, 6.0):
        axis.axhline(target_ghz, color="grey", linewidth=0.6, linestyle="--")
    axis.set_xlabel("vctrl (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title(title, fontsize=9)
    axis.legend(title="band", fontsize=6, ncol=2, loc="upper left")
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def lock(vctrl_csv, phase_csv, target, title):
    vctrl = read_csv(vctrl_csv)
    phase = read_csv(phase_csv)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    top.plot(vctrl["time_s"] * 1e9, vctrl["vctrl_v"] * 1e3)
    top.set_ylabel("vctrl (mV)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    bottom.plot(phase["ref_edge_s"] * 1e9, phase["phase_error_s"] * 1e12, marker=".")
    bottom.set_ylabel("fb - ref (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.set_yscale("symlog", linthresh=10)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def model_against_loop(model_csv, loop_csv, target, title, loop_label="transistors"):
    """Phase error of the model and of the loop against time after the step, on one axis."""
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for path, label, style in ((loop_csv, loop_label, "-"), (model_csv, "model", "--")):
        phase = read_csv(path)
        after = (phase["ref_edge_s"] - phase["ref_edge_s"][0]) * 1e9
        axis.plot(after, phase["phase_error_s"] * 1e12, style, marker=".", markersize=3, label=label)
    axis.set_xlabel("time after the step (ns)")
    axis.set_ylabel("fb - ref (ps)")
    axis.set_yscale("symlog", linthresh=10)
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def main():
    parser = argparse.ArgumentParser(prog="plots")
    parser.add_argument("kind", choices=["tuning", "lock", "model"])
    parser.add_argument("inputs", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    if args.kind == "tuning":
        tuning(args.inputs[0], args.out, args.title)
    elif args.kind == "model":
        if len(args.inputs) != 2:
            parser.error("model takes the model's and the loop's phase-error CSV files")
        model_against_loop(args.inputs[0], args.inputs[1], args.out, args.title)
    else:
        if len(args.inputs) != 2:
            parser.error("lock takes the vctrl and phase-error CSV files")
        lock(args.inputs[0], args.inputs[1], args.out, args.title)


if __name__ == "__main__":
    main()
