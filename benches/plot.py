#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py: waveform plots of a bench's runs
# ---------------------------------------------------------------------------
"""Usage: python3 benches/plot.py BENCH RUNFOLDER OUT.png

BENCH mismatch plots the detector's thresholds over the seeds of a
pgood run with samples (its spec/values.csv)."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import measure  # noqa: E402

# vectors written by each bench, in order
VECTORS = {
    "startup": ["vout", "pg", "pg_t", "vddio"],
    "cold": ["vout", "pg", "clk", "clkb"],
    "running": ["vout", "pg", "en", "fg", "hold", "gb", "ng"],
}


def read_mismatch(path):
    """Rising and falling thresholds (V) of each seed, keyed by temperature."""
    rise = {}
    hysteresis = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] == "pg_threshold_mismatch":
                rise[row["where"]] = float(row["value"])
            elif row["row"] == "pg_hysteresis_mismatch":
                hysteresis[row["where"]] = float(row["value"]) * 1e-3
    if not rise or set(rise) != set(hysteresis):
        raise SystemExit(f"plot.py: {path} lacks matching threshold and hysteresis seeds")
    points = {}
    for where, value in rise.items():
        temperature = where.split("temp=")[1].split()[0]
        points.setdefault(temperature, []).append((value, value - hysteresis[where]))
    return points


def plot_mismatch(folder, out):
    points = read_mismatch(pathlib.Path(folder) / "spec" / "values.csv")
    figure, axis = plot.subplots(figsize=(6, 3.2))
    for index, temperature in enumerate(sorted(points, key=float)):
        color = f"C{index}"
        rises = [rise for rise, _ in points[temperature]]
        falls = [fall for _, fall in points[temperature]]
        axis.hist(rises, bins=12, alpha=0.6, color=color, label=f"rising, {temperature} C")
        axis.hist(falls, bins=12, histtype="step", linewidth=1.2, color=color, label=f"falling, {temperature} C")
    for limit in (0.88, 1.12):
        axis.axvline(limit, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("threshold (V)")
    axis.set_ylabel("seeds")
    axis.legend(fontsize=7, ncol=2)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot written to {out}")


def main(bench, folder, out):
    if bench == "mismatch":
        plot_mismatch(folder, out)
        return
    names = VECTORS[bench]
    runs = sorted(pathlib.Path(folder).glob("spec/*/*/waves.txt"))
    if not runs:
        raise SystemExit(f"plot.py: no waves.txt under {folder}")
    figure, axes = plot.subplots(len(runs), 1, figsize=(7, 2.6 * len(runs)), squeeze=False)
    for axis, path in zip(axes[:, 0], runs):
        time, vectors = measure.read_waves(path, len(names))
        for name, values in zip(names, vectors):
            if name != "vddio":
                axis.plot([(t - time[0]) * 1e9 for t in time], values, label=name, linewidth=0.8)
        axis.set_title(f"{bench}, {path.parent.name}", fontsize=9)
        # the whole-circuit decks save their waves from the release of the hold
        axis.set_xlabel("time from the first saved point (ns)")
        axis.set_ylabel("V")
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="best")
    figure.tight_layout()
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)
    print(f"plot written to {out}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
