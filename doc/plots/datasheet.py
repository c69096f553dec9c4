#!/usr/bin/env python3
import datetime
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from records import RecordError, field_range, field_runs, generated_on, netlists, read_raw, read_trace, sensitivity_runs, stage_curves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DOC = os.path.join(ROOT, "doc")
CORNERS = ["ss_cold", "tt", "ff_hot"]
COLOURS = {"ss_cold": "tab:blue", "tt": "tab:green", "ff_hot": "tab:red"}


def read(path):
    with open(path) as stream:
        return stream.read()


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, ha="left", va="bottom", wrap=True)


# PLOTS
def plot_sensitivity(out):
    text = read(os.path.join(DOC, "sensitivity.md"))
    runs = sensitivity_runs(text)
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        if corner not in runs:
            continue
        powers, alive, balance = zip(*runs[corner])
        axes.plot(powers, balance, "-", color=COLOURS[corner], label=corner)
        for power, live, value in runs[corner]:
            axes.plot(power, value, "o", color=COLOURS[corner], fillstyle="full" if live else "none")
    axes.axhline(0, color="black", linewidth=0.8)
    axes.set_xlabel("available source power (dBm)")
    axes.set_ylabel("held rail balance (uA)")
    axes.grid(True, linewidth=0.3)
    axes.legend(title="filled: alive")
    figure.subplots_adjust(bottom=0.24)
    source = {"extracted": "Extracted", "schematic": "Schematic"}[netlists(text)]
    caption(figure, f"{source} multiplier and limiter, whole macro through the held L-network at 915 MHz, "
            f"2 uA load. make sensitivity, {generated_on(text)} UTC.")
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_field_range(out):
    text = read(os.path.join(DOC, "power_sweep.md"))
    runs = field_range(text)
    figure, (rail_axes, vreg_axes) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        points = [point for point in runs.get(corner, []) if point[2] is not None]
        if not points:
            continue
        powers, alive, rails, vregs = zip(*points)
        rail_axes.plot(powers, rails, "-", color=COLOURS[corner], label=corner)
        vreg_axes.plot(powers, vregs, "-", color=COLOURS[corner], label=corner)
        for power, live, rail, vreg in points:
            fill = "full" if live else "none"
            rail_axes.plot(power, rail, "o", color=COLOURS[corner], fillstyle=fill)
            vreg_axes.plot(power, vreg, "o", color=COLOURS[corner], fillstyle=fill)
    for level in (1.40, 1.95):
        rail_axes.axhline(level, color="black", linewidth=0.8, linestyle=":")
    for level in (1.14, 1.26):
        vreg_axes.axhline(level, color="black", linewidth=0.8, linestyle=":")
    rail_axes.set_ylabel("settled rail (V)")
    vreg_axes.set_ylabel("lowest vreg (V)")
    vreg_axes.set_xlabel("available source power (dBm)")
    for axes in (rail_axes, vreg_axes):
        axes.grid(True, linewidth=0.3)
    rail_axes.legend(title="filled: alive")
    figure.subplots_adjust(bottom=0.16)
    caption(figure, f"Extracted multiplier and limiter, whole macro awake with the 2 uA load through the held "
            f"L-network at 915 MHz, settled rail. make power-sweep, runs {', '.join(field_runs(text))} (UTC, commit).")
    figure.savefig(out, dpi=100)
    plt.close(figure)


def plot_stages(out):
    text = read(os.path.join(DOC, "stages.md"))
    curves = stage_curves(text)
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, points in curves.items():
        if not points:
            continue
        counts, powers = zip(*points)
        if "transistors" in name:
            axes.plot(counts, powers, "s", color="black", label=f"tt, transistors ({netlists(text)})")
        else:
            axes.plot(counts, powers, "-o", color=COLOURS.get(name, "gray"), markersize=3, label=f"{name}, model")
    axes.set_xlabel("stage count N")
    axes.set_ylabel("pin power at 1.40 V and 3 uA (dBm)")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.subplots_adjust(bottom=0.22)
    caption(figure, "Class-C solver on each corner's diode fit (model) against the "
            f"{netlists(text)} multiplier at tt (transistors). make stages, {generated_on(text)}.")
    figure.savefig(out, dpi=100)
    plt.close(figure)


def run_date(path):
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return stamp.strftime("%Y-%m-%d")


def find_trace(pattern):
    paths = sorted(glob.glob(os.path.join(ROOT, pattern)))
    if len(paths) != 1:
        raise RecordError(f"expected one trace for {pattern}, found {len(paths)}")
    return paths[0]


def plot_field(out, pattern, marks, note):
    path = find_trace(pattern)
    trace = read_raw(path) if path.endswith(".raw") else read_trace(path)
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for name, label, style in marks:
        axes.plot(trace["time"], trace[name], style, label=label, linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right", fontsize=8)
    figure.subplots_adjust(bottom=0.22)
    caption(figure, f"{note}, {run_date(path)}.")
    figure.savefig(out, dpi=100)
    plt.close(figure)


def main():
    failed = False
    wanted = [
        ("sensitivity.png", plot_sensitivity, ()),
        ("wake.png", plot_field, (
            "build/runs/wake-tt/spec/wake/tt*/wake.raw",
            [("vreg", "vreg", "-"), ("rst_n", "rst_n", "-"), ("xdut.boost", "boost", "--"), ("pd", "pd", ":")],
            "Wake bench at tt, rail forced to 1.5 V through 10 Ohm, from a settled power-down, pd falls at 2 us: "
            "schematic reference, LDO, POR and wake_ctrl, extracted limiter, no carrier. make wake-waveform")),
        ("stages.png", plot_stages, ()),
        ("field_range.png", plot_field_range, ()),
        ("wake_field.png", plot_field, (
            "build/runs/field-wake-tt/spec/field_wake/*/trace.csv",
            [("vrect", "vrect", "-"), ("vreg", "vreg", "-"), ("rst_n", "rst_n", "-"),
             ("xdut.boost", "boost", "--"), ("pd", "pd", ":")],
            "Wake on the carrier at -10 dBm, tt: extracted multiplier and limiter, rail released at 2.5 us, "
            "pd falls at 3 us. make field-wake")),
        ("carrier_gap.png", plot_field, (
            "build/runs/carrier-gap-tt/spec/carrier_gap/*/trace.csv",
            [("vrect", "vrect", "-"), ("vreg", "vreg", "-"), ("rst_n", "rst_n", "--")],
            "Carrier gap of 13 us at -10 dBm from 4 us to 17 us, tt: extracted multiplier and limiter. "
            "make carrier-gap")),
    ]
    only = sys.argv[1:]
    for name, plot, arguments in wanted:
        if only and name not in only:
            continue
        try:
            plot(os.path.join(DOC, name), *arguments)
            print(f"wrote doc/{name}")
        except (RecordError, OSError, KeyError, ValueError) as error:
            print(f"doc/{name}: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
