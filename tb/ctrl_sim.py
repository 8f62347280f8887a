#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# ctrl_sim.py: Icarus runs of the kick_test benches
# ---------------------------------------------------------------------------
"""Usage: python3 tb/ctrl_sim.py [FOLDER]

FOLDER defaults to $SIGNOFF_DIR, else build/ctrl_sim. Figures are printed as
"name = value".
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL  = ROOT / "rtl" / "kick_test.sv"
TB   = ROOT / "tb"

IVERILOG = "iverilog"
VVP      = "vvp"
SECONDS  = 300

# bench, its figure, and the prefix of each line that the figure counts
BENCHES = (("kick_test_tb",       "failures",        "FAIL "),
           ("kick_test_reset_tb", "unknown_outputs", "UNKNOWN "))


class SimError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_figure(text, name, prefix):
    """The count printed as 'name = N', which must agree with its listed lines."""
    found = re.findall(rf"^{re.escape(name)} *= *(.*?) *$", text, re.M)
    if len(found) != 1:
        raise SimError(f"{name}: printed {len(found)} times")
    if not re.fullmatch(r"[0-9]+", found[0]):
        raise SimError(f"{name}: '{found[0]}' is not a count")
    value = int(found[0])
    listed = sum(1 for line in text.splitlines() if line.startswith(prefix))
    if listed != value:
        raise SimError(f"{name}: {value} printed, {listed} lines listed")
    return value


def listed_lines(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def run(command, seconds):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, timeout=seconds)
    except FileNotFoundError:
        raise SimError(f"{command[0]}: not found") from None
    except subprocess.TimeoutExpired:
        raise SimError(f"{command[0]}: no end after {seconds} s") from None
    if result.returncode:
        tail = "\n".join(result.stdout.splitlines()[-10:])
        raise SimError(f"{command[0]} exited {result.returncode}\n{tail}")
    return result.stdout


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    run([IVERILOG, "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
         str(TB / f"{bench}.sv"), str(RTL)], SECONDS)
    text = run([VVP, "-n", str(image)], SECONDS)
    (folder / f"{bench}.log").write_text(text)
    return text


def main(argv):
    if len(argv) > 1:
        folder = pathlib.Path(argv[1])
    else:
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ctrl_sim")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    try:
        for bench, name, prefix in BENCHES:
            text = simulate(bench, folder)
            figures[name] = read_figure(text, name, prefix)
            for line in listed_lines(text, prefix):
                print(f"{bench}: {line}")
    except (SimError, OSError) as error:
        print(f"ctrl_sim: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
