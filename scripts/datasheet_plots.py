#!/usr/bin/env python3
"""Plots of the datasheet: on-resistance and frequency response from the
model records, and one throw change from a change bench run."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold_3v0", "ss_cold_5v5", "ff_cold_5v5", "ff_hot_5v5"]


def read_columns(path, header):
    rows = []
    names = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if header and names is None:
                names = fields
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                sys.exit(f"datasheet_plots: {path}: not a number in: {line.strip()}")
    if not rows:
        sys.exit(f"datasheet_plots: {path}: no data")
    width = len(names) if names else len(rows[0])
    if any(len(row) != width for row in rows):
        sys.exit(f"datasheet_plots: {path}: ragged columns")
    columns = list(zip(*rows))
    if names:
        return dict(zip(names, columns))
    return columns


def small_figure():
    figure, axes = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axes.grid(True, color="0.85")
    return figure, axes


def plot_ron(records, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        signal, ron = read_columns(os.path.join(records, corner, "ron.txt"), False)
        axes.plot(signal, ron, label=corner)
    axes.axhline(1200, color="0.3", linestyle="--", linewidth=0.8)
    axes.text(0.25, 1150, "limit 1200 ohm", fontsize=8, va="top")
    axes.set_xlabel("Signal (V)")
    axes.set_ylabel("On-resistance, IN to PAD (ohm)")
    axes.set_ylim(0, 1300)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "ron.png"))


def plot_frequency(records, out):
    figure, axes = small_figure()
    for corner in CORNERS:
        columns = read_columns(os.path.join(records, corner, "frequency.txt"), True)
        for name in ("frequency_hz", "insertion_db", "isolation_db"):
            if name not in columns:
                sys.exit(f"datasheet_plots: {corner}: no column {name}")
        frequency = [value / 1e6 for value in columns["frequency_hz"]]
        line, = axes.semilogx(frequency, [-value for value in columns["isolation_db"]], label=corner)
        axes.semilogx(frequency, columns["insertion_db"], color=line.get_color(), linestyle=":")
    axes.axhline(-60, color="0.3", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (MHz)")
    axes.set_ylabel("Gain to PAD (dB)")
    axes.set_ylim(-160, 5)
    axes.set_title("closed throw (dotted) and open throw, model", fontsize=9)
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "frequency.png"))


def plot_change(transitions, start, stop, out):
    columns = read_columns(transitions, True)
    for name in ("time", "pad", "gn_a", "gn_b", "sh_p", "gp2_b"):
        if name not in columns:
            sys.exit(f"datasheet_plots: {transitions}: no column {name}")
    keep = [i for i, time in enumerate(columns["time"]) if start <= time <= stop]
    if len(keep) < 10:
        sys.exit(f"datasheet_plots: {transitions}: no data from {start} to {stop} s")
    time = [(columns["time"][i] - start) * 1e9 for i in keep]
    figure, axes = small_figure()
    for name, label in (("pad", "PAD"), ("gn_a", "gn_a"), ("gn_b", "gn_b"), ("sh_p", "sh_p")):
        axes.plot(time, [columns[name][i] for i in keep], label=label,
                  linewidth=1.6 if name == "pad" else 0.9)
    axes.set_xlabel(f"Time from the STATE edge (ns)")
    axes.set_ylabel("Voltage (V)")
    axes.legend(fontsize=7, loc="center right")
    figure.tight_layout()
    figure.savefig(os.path.join(out, "change.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--records", required=True, help="model records folder (make model-records)")
    parser.add_argument("--transitions", required=True, help="transitions.txt of a change bench run")
    parser.add_argument("--window", default="2.027e-6,3.2e-6", help="start,stop of the change plotted (s)")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    start, stop = (float(value) for value in arguments.window.split(","))
    plot_ron(arguments.records, arguments.out)
    plot_frequency(arguments.records, arguments.out)
    plot_change(arguments.transitions, start, stop, arguments.out)


if __name__ == "__main__":
    main()
