#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# table.py: model table and load plot from bench runs
# ---------------------------------------------------------------------------
"""Usage: python3 model/table.py RUNS OUT [PLOT.png]

RUNS holds the folders that `make model` fills: CORNER/ (signoff sim of
bench model), pgood.CORNER/ (bench pgood with samples) and loaded.tt/ (bench
loaded). OUT receives table.md and table.csv; the plot is drawn at tt.
"""

import csv
import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from model import detector, pump, startup  # noqa: E402

INPUTS_V = (0.25, 0.3, 0.4, 0.6)
LOADS_A  = (0.0, 1e-6, 2e-6, 5e-6)
CORNERS  = ("tt", "ss_cold", "ff_hot")
PLOTTED  = (0.25, 0.3, 0.6)


class TableError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

PARAMETERS = ("corner", "vdd", "a", "C_out", "V_th", "t_en", "t_osc", "t_det", "curve", "V_low",
              "load_v", "I_internal")
CURVE = ("vout", "vin", "Vc", "f", "G")


def read_parameters(path):
    """One bench run's parameters.json, with every key that the table uses."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON: {error}") from None
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise TableError(f"{path} lacks {', '.join(missing)}")
    if len(parameters["load_v"]) != len(parameters["I_internal"]) or len(parameters["load_v"]) < 2:
        raise TableError(f"{path} holds no usable load line")
    curve = parameters["curve"]
    if not isinstance(curve, dict) or any(key not in curve for key in CURVE):
        raise TableError(f"{path} holds no curve with {', '.join(CURVE)}")
    if len({len(curve[key]) for key in CURVE}) != 1 or not curve["vout"]:
        raise TableError(f"{path} holds a curve with lists of different lengths")
    return parameters


def read_values(path, row):
    """Values of one row in a signoff values.csv, as (where, value) pairs."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        pairs = []
        for line in reader:
            if line["row"] != row:
                continue
            try:
                pairs.append((line["where"], float(line["value"])))
            except (TypeError, ValueError):
                raise TableError(f"{path}: {row} at {line['where']} reads '{line['value']}'") from None
    return pairs


# ---------------------------------------------------------------------------
# Model at one input and load
# ---------------------------------------------------------------------------

def internal_load(parameters):
    xs, ys = parameters["load_v"], parameters["I_internal"]

    def value(V):
        if V <= xs[0]:
            return ys[0]
        if V >= xs[-1]:
            return ys[-1]
        low, high = 0, len(xs) - 1
        while high - low > 1:
            middle = (low + high) // 2
            if xs[middle] <= V:
                low = middle
            else:
                high = middle
        share = (V - xs[low]) / (xs[high] - xs[low])
        return ys[low] + share * (ys[high] - ys[low])
    return value


def pump_current(parameters):
    def value(V):
        return pump.following_current(V, parameters["curve"], parameters["a"])
    return value


def figures(parameters, I_load):
    """Output voltage (V), start-up times (s) and ripple (V) at one load."""
    I_pump, I_internal = pump_current(parameters), internal_load(parameters)

    def I_net(V):
        return I_pump(V) - I_load - I_internal(V)

    curve = parameters["curve"]
    V_out = startup.operating_point(I_net, parameters["load_v"][-1])
    t_pump = (startup.charge_time(parameters["C_out"], parameters["V_th"], I_net, start=parameters["V_low"])
              + parameters["t_det"])
    # The start from rest is the 1 uA run of the model bench at every load.
    t_cold = startup.cold_start_time(parameters["t_en"], parameters["t_osc"], parameters["t_start"],
                                     t_pump - parameters["t_det"], parameters["t_det"])
    ripple = pump.ripple(I_load + I_internal(V_out), pump.along(V_out, curve["vout"], curve["f"]), parameters["C_out"])
    return {"V_out": V_out, "t_pump": t_pump, "t_cold": t_cold, "ripple": ripple}


def spread_3sigma(pairs):
    _, deviation = detector.spread(value for _, value in pairs)
    return 3 * deviation


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def nanoseconds(t):
    return "none" if math.isinf(t) else f"{t * 1e9:.0f}"


def rows(runs, spreads):
    table = []
    for corner in CORNERS:
        for vdd in INPUTS_V:
            parameters = runs.get((corner, vdd))
            if parameters is None:
                continue
            for I_load in LOADS_A:
                values = figures(parameters, I_load)
                table.append({
                    "corner": corner,
                    "vin_mv": f"{vdd * 1e3:.0f}",
                    "load_ua": f"{I_load * 1e6:g}",
                    "vout_v": f"{values['V_out']:.3f}",
                    "t_cold_ns": nanoseconds(values["t_cold"]),
                    "t_pump_ns": nanoseconds(values["t_pump"]),
                    "ripple_mv": f"{values['ripple'] * 1e3:.2f}",
                    "vth_3sigma_mv": f"{spreads[corner] * 1e3:.1f}" if corner in spreads else "not run",
                })
    return table


HEADINGS = {
    "corner": "Corner", "vin_mv": "Input (mV)", "load_ua": "Load (uA)", "vout_v": "Output (V)",
    "t_cold_ns": "Cold start (ns)", "t_pump_ns": "From the lowest running output (ns)",
    "ripple_mv": "Ripple (mV)", "vth_3sigma_mv": "Threshold 3 sigma (mV)",
}


def write_table(table, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / "table.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(HEADINGS))
        writer.writeheader()
        writer.writerows(table)
    lines = ["Generated by model/table.py from the runs of make model.", "",
             "| " + " | ".join(HEADINGS.values()) + " |",
             "|" + "---|" * len(HEADINGS)]
    lines += ["| " + " | ".join(row[key] for key in HEADINGS) + " |" for row in table]
    (folder / "table.md").write_text("\n".join(lines) + "\n")


def plot(runs, points, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    # Every output at which the pump carries the load is drawn, including
    # the branch below the current peak, where the clocks grow with vout and
    # a constant load would not hold still.
    figure, axis = pyplot.subplots(figsize=(6, 3.6))
    for vdd in PLOTTED:
        parameters = runs.get(("tt", vdd))
        if parameters is None:
            continue
        I_pump, I_internal = pump_current(parameters), internal_load(parameters)
        low, high = parameters["V_low"], parameters["load_v"][-1]
        branch = [(I_pump(V) - I_internal(V), V) for V in (low + (high - low) * k / 400 for k in range(401))]
        branch = [(I, V) for I, V in branch if I >= 0]
        axis.plot([I * 1e6 for I, _ in branch], [V for _, V in branch], label=f"model, {vdd * 1e3:.0f} mV",
                  linewidth=1.2)
    for current, voltage, label in points:
        axis.plot(current * 1e6, voltage, "o", markersize=5, label=label)
    axis.set_xlabel("load (uA)")
    axis.set_ylabel("output (V)")
    axis.set_title("Output against load, tt, 27 C", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="best")
    figure.text(0.99, 0.01, "generated by model/table.py", fontsize=6, ha="right", color="gray")
    figure.tight_layout()
    pathlib.Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=90)


def transistor_points(runs, loaded_pairs):
    """Load and output of the transistor runs at 300 mV, tt."""
    points = []
    parameters = runs.get(("tt", 0.3))
    if parameters is not None:
        I_internal = internal_load(parameters)
        for current, voltage, name in ((parameters["I_transistor"], parameters["V_compare"], "comparison run"),
                                       (parameters["I_run"], parameters["V_run"], "oscillator run")):
            points.append((current - I_internal(voltage), voltage, f"transistors at 300 mV, {name}"))
    for where, voltage in loaded_pairs:
        if "temp=27" in where or "temp" not in where:
            points.append((2e-6, voltage, "transistors at 300 mV, bench loaded"))
    return points


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    try:
        runs = {}
        for path in sorted(folder.glob("*/spec/model/*/parameters.json")):
            parameters = read_parameters(path)
            runs[(parameters["corner"], round(parameters["vdd"], 3))] = parameters
        if not runs:
            raise TableError(f"no parameters.json under {folder}/*/spec/model")
        spreads = {}
        for corner in CORNERS:
            path = folder / f"pgood.{corner}" / "spec" / "values.csv"
            if path.is_file():
                spreads[corner] = spread_3sigma(read_values(path, "pg_threshold_mismatch"))
        write_table(rows(runs, spreads), argv[2])
        if len(argv) == 4:
            loaded = folder / "loaded.tt" / "spec" / "values.csv"
            pairs = read_values(loaded, "vout_300mV_2uA") if loaded.is_file() else []
            plot(runs, transistor_points(runs, pairs), argv[3])
    except (TableError, ValueError) as error:
        print(f"table.py: {error}", file=sys.stderr)
        return 1
    print(f"table written to {argv[2]}/table.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
