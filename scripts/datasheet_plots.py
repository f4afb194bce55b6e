"""Datasheet plots from the tables that scripts/datasheet_curves.tcl writes.

usage: python scripts/datasheet_plots.py TABLE_FOLDER OUT_FOLDER RUN_NAME
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402


def read_table(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} has no rows")
    return rows


def butterfly(tables, out, run):
    rows = read_table(tables / "butterfly.csv")
    squares = read_table(tables / "butterfly_squares.csv")
    figure, axes = plt.subplots(figsize=(4.2, 4.2), dpi=110)
    for curve, label in (("Q_forced", "Q forced, QB read"), ("QB_forced", "QB forced, Q read")):
        points = [(float(r["q_v"]), float(r["qb_v"])) for r in rows if r["curve"] == curve]
        axes.plot([p[0] for p in points], [p[1] for p in points], label=label)
    for square in squares:
        side = float(square["side_v"])
        axes.add_patch(Rectangle((float(square["q_v"]), float(square["qb_v"])), side, side,
                                 fill=False, linestyle="--", color="black"))
    smaller = min(float(s["side_v"]) for s in squares)
    axes.set_title(f"Hold butterfly, extracted cell, sf, -40 C, 1.62 V\nlargest squares, SNM {1000 * smaller:.0f} mV",
                   fontsize=9)
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.set_aspect("equal")
    axes.legend(fontsize=7, loc="upper right")
    axes.text(0.01, 0.01, run, transform=axes.transAxes, fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(out / "butterfly.png")


def spot_sweep(tables, out, run):
    rows = read_table(tables / "spot_sweep.csv")
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=110)
    for cell, label in (("8T", "8T, hold"), ("6T", "6T, read-selected")):
        points = [(float(r["current_a"]), float(r["snm_v"])) for r in rows if r["cell"] == cell]
        fresh = points[0][1]
        swept = [p for p in points[1:]]
        line, = axes.semilogx([1e6 * p[0] for p in swept], [1000 * p[1] for p in swept], marker=".", label=label)
        axes.axhline(500 * fresh, color=line.get_color(), linestyle=":", linewidth=0.8)
    axes.axvline(10, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("spot current at VDD, n-source (uA)")
    axes.set_ylabel("SNM (mV)")
    axes.set_title("SNM against breakdown spot current, ss, -40 C, 1.62 V\n"
                   "dotted: half of each spot-free SNM, dashed: 10 uA", fontsize=9)
    axes.set_ylim(bottom=0)
    axes.legend(fontsize=7)
    axes.text(0.01, 0.01, run, transform=axes.transAxes, fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(out / "spot_sweep.png")


def read_waveform(tables, out, run):
    rows = read_table(tables / "read_waveform.csv")
    time = [1e9 * float(r["time_s"]) for r in rows]
    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=110)
    for key, label in (("rwl_v", "RWL, far-end cell"), ("rbl_v", "RBL at the sense"),
                       ("se_v", "SE, far column"), ("q_v", "Q pin")):
        axes.plot(time, [float(r[key]) for r in rows], label=label)
    axes.set_xlim(0.5, 9.0)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title("Read of a 1 at the far-end cell, ss, -40 C, 1.62 V\n"
                   "extracted core and leaves, control schematic", fontsize=9)
    axes.legend(fontsize=7, loc="center right")
    axes.text(0.01, 0.01, run, transform=axes.transAxes, fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(out / "read_waveform.png")


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    tables, out, run = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    butterfly(tables, out, run)
    spot_sweep(tables, out, run)
    read_waveform(tables, out, run)


if __name__ == "__main__":
    main()
