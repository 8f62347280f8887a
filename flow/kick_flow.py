#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# kick_flow.py: ORFS run of kick_test and its figures
# ---------------------------------------------------------------------------
"""Usage: python3 flow/kick_flow.py [WORK]

WORK defaults to build/ctrl_flow. Figures are printed as "name = value".
"""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT   = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC    = ROOT / "flow" / "kick_test.sdc"
STA    = ROOT / "flow" / "kick_sta.tcl"

CORES        = 2
FLOW_SECONDS = 900
STA_SECONDS  = 120
STAGES       = ("logs", "objects", "reports", "results")
PROCESS      = {"slow": "__ss_", "fast": "__ff_"}
VIOLATIONS   = "detailedroute__route__drc_errors"


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_setting(text, name):
    """Value of NAME from the lines that ORFS's print-NAME target writes."""
    found = re.findall(rf"^{re.escape(name)}: *(.*?) *$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"setting {name}: printed {len(found)} times")
    if not found[0]:
        raise FlowError(f"setting {name}: empty")
    return found[0]


def read_violations(path):
    """Violations left after detailed routing, from the route step's metrics."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict) or VIOLATIONS not in metrics:
        raise FlowError(f"{path}: no {VIOLATIONS}")
    value = metrics[VIOLATIONS]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{path}: {VIOLATIONS} is {value!r}, not a count")
    return value


def read_slacks(text):
    """Setup and hold worst slack in ns from one corner's OpenSTA log."""
    slacks = {}
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} +(\S+) *$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"worst slack {check}: printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst slack {check}: '{found[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst slack {check}: {found[0]}, no constrained path")
        slacks[check] = value
    return slacks["max"], slacks["min"]


def corner_library(text, corner):
    """The one Liberty file of a corner, which must be of that corner's process."""
    library = read_setting(text, f"{corner.upper()}_LIB_FILES")
    if len(library.split()) != 1 or PROCESS[corner] not in pathlib.Path(library).name:
        raise FlowError(f"{corner}: '{library}' is not one {PROCESS[corner].strip('_')} Liberty file")
    return library


def corner_figures(corner, text):
    setup, hold = read_slacks(text)
    return {f"setup_slack_{corner}_ns": setup, f"hold_slack_{corner}_ns": hold}


# ---------------------------------------------------------------------------
# Running
# ---------------------------------------------------------------------------

def run(command, log, cwd, seconds, env=None):
    try:
        with open(log, "w") as out:
            result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                    timeout=seconds, env=env)
    except FileNotFoundError:
        raise FlowError(f"{command[0]}: not found") from None
    except subprocess.TimeoutExpired:
        raise FlowError(f"{pathlib.Path(log).name}: no end after {seconds} s") from None
    if result.returncode:
        raise FlowError(f"{command[0]} exited {result.returncode}, log in {log}")
    return pathlib.Path(log).read_text(errors="replace")


def flow_make(work):
    home = os.environ.get("FLOW_HOME")
    if not home or not pathlib.Path(home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS Makefile")
    return ["make", "-f", f"{home}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}"]


def main(argv):
    work = pathlib.Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "ctrl_flow"
    work = work.resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        for stage in STAGES:
            if (work / stage).exists():
                shutil.rmtree(work / stage)

        began = time.monotonic()
        make = flow_make(work)
        run(make, work / "make.log", work, FLOW_SECONDS)
        seconds = time.monotonic() - began

        names = ("CORNERS", "RESULTS_DIR", "LOG_DIR")
        printed = run(make + [f"print-{name}" for name in names], work / "settings.log", work, 60)
        settings = {name: read_setting(printed, name) for name in names}
        corners = settings["CORNERS"].split()
        if sorted(corners) != ["fast", "slow"]:
            raise FlowError(f"CORNERS is '{settings['CORNERS']}', not slow and fast")
        libraries = run(make + [f"print-{corner.upper()}_LIB_FILES" for corner in corners],
                        work / "libraries.log", work, 60)

        results = pathlib.Path(settings["RESULTS_DIR"])
        figures = {"route_violations": read_violations(pathlib.Path(settings["LOG_DIR"]) / "5_2_route.json")}
        for corner in ("slow", "fast"):
            library = corner_library(libraries, corner)
            env = dict(os.environ, KICK_ODB=str(results / "6_final.odb"), KICK_LIB=library,
                       KICK_SDC=str(SDC), KICK_SPEF=str(results / "6_final.spef"))
            for name in ("KICK_ODB", "KICK_LIB", "KICK_SPEF"):
                if not pathlib.Path(env[name]).is_file():
                    raise FlowError(f"{env[name]}: missing")
            log = run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(STA)],
                      work / f"sta_{corner}.log", work, STA_SECONDS, env)
            figures.update(corner_figures(corner, log))
    except (FlowError, OSError) as error:
        print(f"kick_flow: {error}", file=sys.stderr)
        return 1

    print(f"kick_flow: flow ran in {seconds:.0f} s")
    print(f"route_violations = {figures['route_violations']}")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
