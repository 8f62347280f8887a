#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py: waveform plots of a bench's runs
# ---------------------------------------------------------------------------
"""Usage: python3 benches/plot.py BENCH RUNFOLDER OUT.png"""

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
}


def main(bench, folder, out):
    names = VECTORS[bench]
    runs = sorted(pathlib.Path(folder).glob("spec/*/*/waves.txt"))
    if not runs:
        raise SystemExit(f"plot.py: no waves.txt under {folder}")
    figure, axes = plot.subplots(len(runs), 1, figsize=(7, 2.6 * len(runs)), squeeze=False)
    for axis, path in zip(axes[:, 0], runs):
        time, vectors = measure.read_waves(path, len(names))
        for name, values in zip(names, vectors):
            if name != "vddio":
                axis.plot([t * 1e9 for t in time], values, label=name, linewidth=0.8)
        axis.set_title(f"{bench}, {path.parent.name}", fontsize=9)
        axis.set_xlabel("time (ns)")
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
