#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py: block runs and figures of the macro model
# ---------------------------------------------------------------------------
"""Usage: python3 benches/model.py

A command bench of signoff/seskickstart.toml. It reads SIGNOFF_DIR,
SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP, runs its decks
in SIGNOFF_DIR, prints figures as "name = value" and writes the model's
parameters to parameters.json there.
"""

import json
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
# The package model/ must come before this file's own folder.
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import measure  # noqa: E402
from model import oscillator, pump, startup  # noqa: E402


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

V_RUN      = 1.4      # oscillator run for the coupling ratio, V
V_COMPARE  = 1.0      # output held in the comparison run, V
STEPS      = (0.20, 0.30)   # stage output offsets, V

# Oscillator and stage runs along the output, with pg low as below the
# threshold, so the native pair runs beside the lvt pair. The comparison
# point, 1.0 V, is left out, so that no parameter comes from it, and the
# runs next to it sit 25 mV either side. The lowest run is the take-over
# level, where the start from rest hands over to the running curve.
V_CURVE    = (0.50, 0.75, 0.95, 0.975, 1.025, 1.40)
WINDOW     = 50e-9    # current readings at the end of a run, s
I_LOAD     = 1e-6     # load of the cold-start row, A
C_OUTSIDE  = 5e-12    # load capacitance on vout, F
L_SPIRAL   = 10e-9    # one spiral, H
I_KICK     = 100e-6   # tank kick, 100 ps long, about 13 mV across the tank
START_STOP = 150e-9   # tank growth run at the cold DC point, s
REST_STOP  = 1e-6     # pump from rest, s
ENABLE_LAG = 0.02     # ng counts as enabled within this of en, V
GROWN      = 0.3      # share of the rest swing that ends the growth fit
AC_FREQ    = 100e3    # capacitance readings, Hz
RAMP       = "0 0 16u 0.8 51u 1.15 68u 2.0"
RAMP_STOP  = "68u"
SWITCHING  = (0.005, 0.010)   # span of the detector's switching around V_th, V
TIMEOUT_S  = 900

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# log lines that void a run
FAILURE = re.compile(r"^\s*error|aborted|timestep too small|singular matrix|transient op started|"
                     r"no such vector|could not find|unknown subckt|measure.*failed",
                     re.IGNORECASE | re.MULTILINE)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def subcircuit(netlist_text, name):
    """Head and body lines of one .subckt of a netlist, continuation lines joined."""
    lines = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    start = next((k for k, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", name]), None)
    if start is None:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    for stop in range(start + 1, len(lines)):
        if lines[stop].split()[:1] in ([".ends"], [".ENDS"]):
            return lines[start], lines[start + 1:stop]
    raise BenchError(f"subcircuit {name} has no .ends")


def held_pump(netlist_text):
    """The pump with its inner stage outputs as ports, so that a run can hold them."""
    head, body = subcircuit(netlist_text, "pump")
    if head.split()[2:] != ["vin", "clk", "clkb", "vout", "vss"]:
        raise BenchError(f"the pump's ports are {head.split()[2:]}, not vin clk clkb vout vss")
    text = "\n".join(body)
    for node in ("node1", "node2", "node3", "node4", "node5", "topgate"):
        if not re.search(rf"\s{node}(\s|$)", text, re.MULTILINE):
            raise BenchError(f"the pump holds no net {node}")
    ports = "vin clk clkb vout vss node1 node2 node3 node4 node5 topgate"
    return f".subckt pumpheld {ports}\n{text}\n.ends pumpheld\n"


def flying_capacitor(netlist_text):
    """Width and length (um) of the first stage's flying MIM in the pump."""
    _, body = subcircuit(netlist_text, "pump")
    for line in body:
        words = line.split()
        if (len(words) >= 4 and words[0][0].upper() == "X" and "xs1_flying_a" in words[1:3]
                and "clk" in words[1:3] and "cap_mim_m3_1" in words[3]):
            sizes = dict(word.split("=", 1) for word in words[4:] if "=" in word)
            try:
                return float(sizes["w"]), float(sizes["l"])
            except (KeyError, ValueError):
                raise BenchError(f"flying capacitor without a readable w and l: {line}") from None
    raise BenchError("the pump holds no MIM from xs1_flying_a to clk")


def instance(netlist_text, cell, name, nets):
    """An instance line of `cell` with its ports taken from the netlist and wired by `nets`."""
    head, _ = subcircuit(netlist_text, cell)
    ports = head.split()[2:]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BenchError(f"no net given for the ports {missing} of {cell}")
    return f"{name:<8} " + " ".join(f"{nets[port]:<8}" for port in ports) + f" {cell}"


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    """A SPICE value such as 2.5e-15, 12.6 or 30f."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise BenchError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def wire_capacitance(netlist_text, name, net):
    """Sum of the extracted capacitors of a subcircuit that touch one net, in F."""
    _, body = subcircuit(netlist_text, name)
    total = 0.0
    for line in body:
        words = line.split()
        if len(words) >= 4 and words[0][0].upper() == "C" and net in words[1:3]:
            total += spice_number(words[3])
    return total


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def start_swing(vdd):
    """Clock swing (V) for which every pump run starts its boost nodes.

    The boost nodes settle over microseconds, so the current that a 150 ns
    run reads depends on where they start. Every run starts them as the
    whole-circuit benches do, for clocks of 2 vin - 0.03 V.
    """
    return 2 * vdd - 0.03


def pump_levels(prefix, vin, vout, clock_pp, held=False):
    """.ic lines that start every pump node at its running level.

    Stage k's output starts at vin + k (vout - vin) / 6, its flying nodes
    halfway up, each boost node half its swing beyond its clamp level and
    topgate one stage above vout. With held, the stage outputs are ports and
    take no .ic.
    """
    step = (vout - vin) / pump.STAGES
    boost = 0.45 * clock_pp
    lines = []
    if not held:
        nodes = " ".join(f"v({prefix}node{k})={vin + k * step:.6g}" for k in range(1, 6))
        lines.append(f".ic {nodes} v({prefix}topgate)={vin + 7 * step:.6g}")
    for stage in range(1, 8):
        base = vin + (stage - 1) * step
        values = {
            "flying": base + 0.5 * step,
            "ngate": base + 2 * step + boost,
            "pgate": base - boost,
            "well": base + step,
        }
        if stage == 7:
            values["ngate"] = base + step + boost
        words = [f"v({prefix}xs{stage}_{node}_{side})={value:.6g}"
                 for node, value in values.items() for side in "ab"]
        lines.append(".ic " + " ".join(words))
    return "\n".join(lines)


def preamble(title, context, *extra):
    includes = [context["header"], context["netlist"], *extra]
    return "\n".join([title, *(f".include {path}" for path in includes)])


def tank(context, harvester=None, spirals=True, pg="0"):
    """Harvester, strap, spirals, oscillator and cold-start cell; pg low unless given."""
    vdd = context["vdd"]
    source = harvester or f"{vdd:.6g}"
    loads = ("xl1      vin      clk      spiral10n\nxl2      vin      clkb     spiral10n" if spirals else
             "vl1      vin      clk      0\nvl2      vin      clkb     0")
    nets = {"vin": "vin", "en": "en", "vout": "vout", "pg": pg, "gb": "gb", "clk": "clk", "clkb": "clkb", "vss": "0"}
    return f"""vgen     gen      0        {source}
rgen     gen      vin      10
rstrap   vin      en       150k
{loads}
{instance(context["netlist_text"], "osc", "xosc", nets)}
{instance(context["netlist_text"], "gbfast", "xgbfast", nets)}
{instance(context["netlist_text"], "coldstart", "xcold", nets)}"""


def output_loads():
    """Clamp, detector, shifter and test path on vout, vddio and test low."""
    return """xclamp   vout     0        clamp
xpgood   vout     pg       0        pgood
vio      io       0        0
rio      io       vddio    50
xlshift  vout     pg       vddio    pg_t     0        lshift
vtst     tst      0        0
rtst     tst      test     50
xtest    vout     vddio    test     atest    0        testpath
ratest   atest    0        1g
catest   atest    0        10p
cwire    vout     0        30f"""


def running_deck(context, name, v_hold):
    """Oscillator, spirals and pump with the output held at v_hold."""
    vdd = context["vdd"]
    return f"""{preamble(f"model {name}: oscillator and pump, output held at {v_hold} V", context, context["spiral"])}
{tank(context)}
vsense   pumpout  vout     0
xpump    vin      clk      clkb     pumpout  0        pump
xstart   vin      clk      clkb     pumpout  0        pumpstart
vhold    hold     0        {v_hold}
rhold    hold     vout     10

* the tank starts 10 mV off balance, as in the whole-circuit benches
.ic v(clk)={0.97 * vdd + 0.01:.6g} v(clkb)={0.97 * vdd - 0.01:.6g}
{pump_levels("xpump.", vdd, v_hold, start_swing(vdd))}

.control
save v(clk) v(clkb) v(vin) i(vsense)
tran 25p 150n 0 25p
wrdata {name}.txt v(clk) v(clkb) v(vin) i(vsense)
.endc
.end
"""


def start_deck(context):
    """Cold DC point (vout at 0 V, en through the strap, pg low) and a small kick across the tank.

    The run goes on until the tank has reached the swing that it holds at
    rest with the pump attached, the clocks of the start from rest.
    """
    return f"""{preamble("model start: tank kicked at the cold DC point", context, context["spiral"])}
{tank(context)}
xpump    vin      clk      clkb     vout     0        pump
xstart   vin      clk      clkb     vout     0        pumpstart
vcold    vout     0        0
ikick    clk      clkb     pulse(0 {I_KICK:.6g} 0.2n 10p 10p 100p 1)

* the growth is read from a few uV up, so the tolerances are tight
.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
save v(clk) v(clkb)
tran 10p {START_STOP:.6g} 0 10p
wrdata start.txt v(clk) v(clkb)
.endc
.end
"""


def pump_drive(vdd, clock_pp, f, supply_node):
    """Supply behind 10 ohm and sine clocks at vdd behind 5 ohm.

    The tank drives the pump from a low impedance. Behind 50 ohm the pump's
    clock load took 12% of the swing, so the clocks come through 5 ohm.
    """
    return f"""vsupply  supply   0        {vdd:.6g}
rsupply  supply   {supply_node:<8} 10
vclk     clksrc   0        sin({vdd:.6g} {clock_pp / 2:.6g} {f:.6g} 0 0 0)
rclk     clksrc   clk      5
vclkb    clkbsrc  0        sin({vdd:.6g} {clock_pp / 2:.6g} {f:.6g} 0 0 180)
rclkb    clkbsrc  clkb     5"""


def rest_deck(context, clock_pp, f):
    """Pump alone from rest (every node at 0 V) on the starting tank's clocks, 1 uA and the output loads."""
    vdd = context["vdd"]
    return f"""{preamble("model rest: pump from rest on the starting tank's clocks", context)}
{pump_drive(vdd, clock_pp, f, "vin")}
xpump    vin      clk      clkb     vout     0        pump
xstart   vin      clk      clkb     vout     0        pumpstart

* 1 uA at 1 V; a current source would pull vout below ground at rest
cload    vout     0        {C_OUTSIDE:.6g}
rload    vout     0        1meg
{output_loads()}

.control
save v(vout)
tran 20p {REST_STOP:.6g} 0 50p uic
wrdata rest.txt v(vout)
.endc
.end
"""


def stage_deck(context, name, step, clock_pp, f, supply, stop):
    """Pump with every stage output held on a line of `step` a stage from `supply`, clocks as measured."""
    vdd = supply
    holds = []
    for k, node in enumerate(("n1", "n2", "n3", "n4", "n5", "n6", "n7"), 1):
        level = vdd + k * step
        holds.append(f"vh{k}       h{k}       0        {level:.6g}")
        holds.append(f"rh{k}       h{k}       {node}       10")
    return f"""{preamble(f"model {name}: pump stage at {step} V a stage", context, context["held_pump"])}
{pump_drive(vdd, clock_pp, f, "in")}
xpump    in       clk      clkb     n6       0        n1       n2       n3       n4       n5       n7       pumpheld
xstart   in       clk      clkb     n6       0        pumpstart
{chr(10).join(holds)}

.ic v(n1)={vdd + step:.6g} v(n2)={vdd + 2 * step:.6g} v(n3)={vdd + 3 * step:.6g} v(n4)={vdd + 4 * step:.6g}
.ic v(n5)={vdd + 5 * step:.6g} v(n6)={vdd + 6 * step:.6g} v(n7)={vdd + 7 * step:.6g}
{pump_levels("xpump.", vdd, vdd + 6 * step, start_swing(context["vdd"]), held=True)}

.control
save i(vsupply) v(in) v(n1) v(clk) v(clkb)
tran 25p {stop:.6g} 0 25p
wrdata {name}.txt i(vsupply) v(in) v(n1) v(clk) v(clkb)
.endc
.end
"""


def enable_deck(context):
    """Harvester stepped at t = 0 with every node at 0 V: en and the native footer's gate ng.

    No noise is placed on the tank, so it stays still and the run shows the
    enable path alone.
    """
    return f"""{preamble("model enable: en and ng from rest", context, context["spiral"])}
{tank(context)}
xpump    vin      clk      clkb     vout     0        pump
xstart   vin      clk      clkb     vout     0        pumpstart
cload    vout     0        {C_OUTSIDE:.6g}

.control
save v(en) v(xcold.ng)
tran 0.1n 300n 0 0.1n uic
wrdata enable.txt v(en) v(xcold.ng)
.endc
.end
"""


def loads_deck(context, width, length):
    """Output-side loads on a slow vout ramp, after their capacitance at 0.5 V."""
    return f"""{preamble("model loads: loads and capacitance on vout", context)}
* The spirals are replaced by their DC shorts. At 600 mV the tank started on
* the ramp, and the run then resolved every cycle for 68 us.
{tank(context, spirals=False, pg="pg")}
{output_loads()}

* 50 mV/us, and 10 mV/us across the detector's thresholds as in bench pgood
vvout    vout     0        dc 0.5 ac 1 pwl({RAMP})

* one flying capacitor alone
vcap     capnode  0        dc 0 ac 1
xcfly    capnode  0        sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}

.control
save i(vvout) v(vout) v(pg) i(vcap)
ac lin 1 {AC_FREQ:g} {AC_FREQ:g}
let c_internal = imag(-i(vvout)) / (2 * pi * {AC_FREQ:g})
let c_flying = imag(-i(vcap)) / (2 * pi * {AC_FREQ:g})
echo "c_internal_f = $&c_internal"
echo "c_flying_f = $&c_flying"
tran 20n {RAMP_STOP} 0 20n
wrdata loads.txt v(vout) i(vvout) v(pg)
.endc
.end
"""


def delay_deck(context, v_th, rate):
    """Detector and shifter on a ramp from 50 mV below V_th at `rate` (V/s)."""
    v_start, v_stop = v_th - 0.05, v_th + 0.10
    t_ramp = (v_stop - v_start) / rate
    t_stop = 10e-9 + t_ramp + 300e-9
    return f"""{preamble("model delay: detector on the model's ramp", context)}
vvout    vsrc     0        pwl(0 {v_start:.6g} 10n {v_start:.6g} {10e-9 + t_ramp:.6g} {v_stop:.6g})
rvout    vsrc     vout     1k
vio      io       0        0
rio      io       vddio    50
xdet     vout     pg       0        pgood
xshift   vout     pg       vddio    pg_t     0        lshift

* inside the hysteresis band either state solves the operating point
.ic v(pg)=0

.control
save v(vout) v(pg)
tran 0.5n {t_stop:.6g} 0 1n
wrdata delay.txt v(vout) v(pg)
.endc
.end
"""


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def run(folder, name, deck):
    """Run one deck with ngspice in `folder`; raise when the run failed."""
    (folder / f"{name}.sp").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"run {name} took longer than {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(name, result.returncode, log)
    return log


def check_log(name, returncode, log):
    if returncode != 0:
        raise BenchError(f"run {name}: ngspice exited {returncode}")
    failure = FAILURE.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise BenchError(f"run {name}: {line.strip()}")


def read_echoes(log, names):
    """Values of `name = number` lines in a log; every name must appear exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{name} appears {len(found)} times in the log, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{name} reads '{found[0]}', not a number") from None
        if not math.isfinite(value):
            raise BenchError(f"{name} reads {found[0]}")
        values[name] = value
    return values


# ---------------------------------------------------------------------------
# Readings
# ---------------------------------------------------------------------------

def clocks(time, clk, clkb, window, must_run=True):
    """Mean peak-to-peak swing of the two clocks (V) and their frequency (Hz) over the window.

    Still clocks fail, or with must_run false give a frequency of 0.
    """
    start, stop = time[-1] - window, time[-1]
    swing, f = measure.clock_pair(time, clk, clkb, start, stop)
    if f <= 0 and must_run:
        raise BenchError("the clocks do not oscillate in the reading window")
    return swing, f


def envelope_rate(time, signal, start, stop, floor):
    """Growth rate (1/s) of a ringing signal's envelope, from its peaks in [start, stop].

    The peaks are the local maxima of |signal|, and the rate is the
    least-squares slope of their logarithm against time. Peaks below floor
    are left out, because there the simulator's tolerance sets the value.
    """
    points = [(t, abs(v)) for t, v in zip(time, signal) if start <= t <= stop]
    peaks = [(points[k][0], points[k][1]) for k in range(1, len(points) - 1)
             if points[k][1] >= points[k - 1][1] and points[k][1] > points[k + 1][1] and points[k][1] > floor]
    if len(peaks) < 4:
        raise BenchError(f"{len(peaks)} envelope peaks above {floor:g} between {start:g} and {stop:g} s, "
                         "at least four are needed")
    t_mean = sum(t for t, _ in peaks) / len(peaks)
    y_mean = sum(math.log(v) for _, v in peaks) / len(peaks)
    spread = sum((t - t_mean) ** 2 for t, _ in peaks)
    return sum((t - t_mean) * (math.log(v) - y_mean) for t, v in peaks) / spread


def crossing_time(time, values, level):
    """First time at which values rise through level."""
    for k in range(1, len(time)):
        if values[k - 1] < level <= values[k]:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            return time[k - 1] + share * (time[k] - time[k - 1])
    raise BenchError(f"the signal never rises through {level:g}")


def follow_time(time, follower, leader, margin):
    """Time from which follower stays within margin below leader to the end, or inf when it ends further off."""
    lags = [lead - follow for lead, follow in zip(leader, follower)]
    if lags[-1] > margin:
        return math.inf
    late = next((k for k in range(len(lags) - 1, -1, -1) if lags[k] > margin), None)
    return 0.0 if late is None else time[late + 1]


def growth_end(time, signal, share):
    """First time at which |signal| reaches `share` of its largest value in the last 20 ns."""
    last = max(abs(v) for t, v in zip(time, signal) if t >= time[-1] - 20e-9)
    if last <= 0:
        raise BenchError("the signal is still at the end of the run")
    return next(t for t, v in zip(time, signal) if abs(v) >= share * last)


def load_line(time, ramp, source_current, C_internal):
    """Load current on vout against vout, from a rising ramp, less the ramp's C dV/dt.

    ngspice counts the current that a source delivers as negative.
    """
    voltages, currents = [], []
    for k in range(1, len(time) - 1):
        slope = (ramp[k + 1] - ramp[k - 1]) / (time[k + 1] - time[k - 1])
        if voltages and ramp[k] <= voltages[-1]:
            continue
        voltages.append(ramp[k])
        currents.append(-source_current[k] - C_internal * slope)
    if len(voltages) < 2:
        raise BenchError("the vout ramp does not rise")
    return voltages, currents


def interpolator(xs, ys):
    """Piecewise-linear function through (xs, ys), held flat beyond the ends."""
    def value(x):
        if x <= xs[0]:
            return ys[0]
        if x >= xs[-1]:
            return ys[-1]
        return measure.interpolate(xs, ys, x)
    return value


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def environment():
    names = {"dir": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "vdd": "SIGNOFF_VDD", "temp": "SIGNOFF_TEMP"}
    context = {}
    for key, name in names.items():
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        context[key] = value
    try:
        context["vdd"] = float(context["vdd"])
        context["temp"] = float(context["temp"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None
    context["dir"] = pathlib.Path(context["dir"])
    context["corner"] = os.environ.get("SIGNOFF_CORNER", "")
    context["spiral"] = str(ROOT / "spice" / "spiral10n.spice")
    return context


def curve_name(V):
    """Suffix of the runs and figures at output V, in millivolts (osc975)."""
    return f"{round(V * 1000)}"


def stage_reading(folder, name):
    """Step (V), current (A) and clock swing (V) at the end of a stage run."""
    time, (i_supply, v_in, v_n1, s_clk, s_clkb) = measure.read_waves(folder / f"{name}.txt", 5)
    start, stop = time[-1] - min(WINDOW, time[-1] / 2), time[-1]
    current = -measure.mean(time, i_supply, start, stop)
    step = measure.mean(time, v_n1, start, stop) - measure.mean(time, v_in, start, stop)
    swing, _ = clocks(time, s_clk, s_clkb, 20e-9)
    return step, current, swing


def bench(context):
    if V_RUN not in V_CURVE or V_COMPARE in V_CURVE:
        raise BenchError(f"the curve {V_CURVE} must hold {V_RUN} V and leave out {V_COMPARE} V")
    folder = context["dir"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    netlist_text = pathlib.Path(context["netlist"]).read_text()
    context["netlist_text"] = netlist_text
    (folder / "pumpheld.spice").write_text(held_pump(netlist_text))
    context["held_pump"] = str(folder / "pumpheld.spice")
    width, length = flying_capacitor(netlist_text)
    N = pump.STAGES

    # oscillator runs along the output
    logs, points = {}, []
    for V in V_CURVE:
        name = f"osc{curve_name(V)}"
        logs[name] = run(folder, name, running_deck(context, name, V))
        time, (clk, clkb, vin_pin, i_run) = measure.read_waves(folder / f"{name}.txt", 4)
        Vc, f = clocks(time, clk, clkb, 20e-9, must_run=V == V_RUN)
        start = time[-1] - WINDOW
        points.append({"vout": V, "Vc": Vc, "f": f, "vin": measure.mean(time, vin_pin, start, time[-1]),
                       "I": measure.mean(time, i_run, start, time[-1])})
    at_run = next(point for point in points if point["vout"] == V_RUN)
    Vc, f, vin, I_run = at_run["Vc"], at_run["f"], at_run["vin"], at_run["I"]

    # coupling ratio from two stage runs on the clocks of V_RUN
    stage_points = []
    for k, step in enumerate(STEPS, 1):
        logs[f"stage{k}"] = run(folder, f"stage{k}", stage_deck(context, f"stage{k}", step, Vc, f, vin, 60e-9))
        stage_points.append(stage_reading(folder, f"stage{k}"))
    intercept, slope = pump.stage_line(stage_points[0][0], stage_points[0][1], stage_points[1][0], stage_points[1][1])
    Vc_stage = sum(point[2] for point in stage_points) / len(stage_points)
    a = pump.coupling_ratio(intercept, Vc_stage)

    # Stage conductance along the output, on the clocks that the oscillator
    # gives there. A point with still clocks, or clocks that leave a stage no
    # headroom, gives no current and stays out of the curve.
    running = []
    for point in points:
        step = (point["vout"] - point["vin"]) / N
        if point["f"] <= 0 or pump.headroom(step, a, point["Vc"]) <= 0:
            continue
        name = f"stage{curve_name(point['vout'])}"
        logs[name] = run(folder, name, stage_deck(context, name, step, point["Vc"], point["f"], point["vin"], 150e-9))
        point["step"], point["I_stage"], point["Vc_stage"] = stage_reading(folder, name)
        if pump.headroom(point["step"], a, point["Vc_stage"]) > 0 and point["I_stage"] > 0:
            point["G"] = pump.stage_conductance(point["I_stage"], point["step"], a, point["Vc_stage"])
            running.append(point)
    if not running:
        raise BenchError(f"the pump has no headroom at any of the outputs {V_CURVE} V")
    curve = {key: [point[key] for point in running] for key in ("vout", "vin", "Vc", "f", "G")}
    V_low = curve["vout"][0]

    # comparison, start, enable and loads
    logs["compare"] = run(folder, "compare", running_deck(context, "compare", V_COMPARE))
    logs["start"] = run(folder, "start", start_deck(context))
    logs["enable"] = run(folder, "enable", enable_deck(context))
    logs["loads"] = run(folder, "loads", loads_deck(context, width, length))

    # capacitances and loads
    capacitances = read_echoes(logs["loads"], ["c_internal_f", "c_flying_f"])
    C = capacitances["c_flying_f"]
    C_wiring = wire_capacitance(netlist_text, "pump", "vout")
    C_out = C_OUTSIDE + capacitances["c_internal_f"] + C_wiring
    R_out = N * pump.stage_resistance(slope, f, C)
    Cp = pump.parasitic_capacitance(C, a)
    time, (ramp, i_ramp, pg) = measure.read_waves(folder / "loads.txt", 3)
    V_th, _ = measure.thresholds(ramp, pg)
    if V_th is None:
        raise BenchError("pg never rises on the vout ramp")
    load_v, load_i = load_line(time, ramp, i_ramp, capacitances["c_internal_f"])

    # The detector's switching current at V_th is left out, because the
    # integral and the ramp rate at V_th need the pg-low branch.
    kept = [(v, i) for v, i in zip(load_v, load_i) if not V_th - SWITCHING[0] < v < V_th + SWITCHING[1]]
    load_v, load_i = [v for v, _ in kept], [i for _, i in kept]
    I_internal = interpolator(load_v, load_i)

    def I_pump(V):
        return pump.following_current(V, curve, a)

    # comparison with the transistors
    time, (c_clk, c_clkb, _, i_sense) = measure.read_waves(folder / "compare.txt", 4)
    I_transistor = measure.mean(time, i_sense, time[-1] - WINDOW, time[-1])
    I_early = measure.mean(time, i_sense, time[-1] - 2 * WINDOW, time[-1] - WINDOW)
    # At 250 mV and ss_cold the oscillator stops with vout held at 1.0 V,
    # which is a result of the comparison, not a failed run.
    Vc_compare, f_compare = clocks(time, c_clk, c_clkb, 20e-9, must_run=False)
    I_model = I_pump(V_COMPARE)

    # Tank growth at the cold DC point, read until the envelope reaches a
    # share of the rest swing, and the rest swing itself.
    time, (s_clk, s_clkb) = measure.read_waves(folder / "start.txt", 2)
    difference = [p - q for p, q in zip(s_clk, s_clkb)]
    kick = max(abs(v) for t, v in zip(time, difference) if t < 2e-9)
    Vc_rest, f_rest = clocks(time, s_clk, s_clkb, 20e-9, must_run=False)
    grown = growth_end(time, difference, GROWN) if Vc_rest > 0.01 else time[-1]
    sigma = envelope_rate(time, difference, 1e-9, max(grown, 5e-9), 1e-4 * kick)
    C_tank = oscillator.tank_capacitance(f_rest or f, L_SPIRAL)
    V_noise = oscillator.noise_amplitude(C_tank, context["temp"] + 273.15)
    t_osc = oscillator.growth_time(sigma, Vc_rest / 2, V_noise) if Vc_rest > 0.01 else math.inf

    # pump from rest up to the take-over level, on the rest clocks
    t_start = math.inf
    if math.isfinite(t_osc):
        logs["rest"] = run(folder, "rest", rest_deck(context, Vc_rest, f_rest))
        time, (r_vout,) = measure.read_waves(folder / "rest.txt", 1)
        if max(r_vout) >= V_low:
            t_start = crossing_time(time, r_vout, V_low)
        vout_rest_end = r_vout[-1]
    else:
        vout_rest_end = 0.0

    # native footer's gate against en from rest
    time, (en, ng) = measure.read_waves(folder / "enable.txt", 2)
    t_en = follow_time(time, ng, en, ENABLE_LAG)

    # charge and detector, from 0 V cold and from V_low with the oscillator running
    def I_net(V):
        return I_pump(V) - I_LOAD - I_internal(V)

    t_charge = startup.charge_time(C_out, V_th, I_net, start=V_low)
    rate = I_net(V_th) / C_out
    figures_det = {}
    if math.isfinite(t_charge) and rate > 0:
        run(folder, "delay", delay_deck(context, V_th, rate))
        time, (d_vout, d_pg) = measure.read_waves(folder / "delay.txt", 2)
        t_pg = measure.first_assertion(time, d_pg, d_vout)
        if t_pg is None:
            raise BenchError("pg does not rise in the delay run")
        t_det = t_pg - crossing_time(time, d_vout, V_th)
        figures_det["t_det_ns"] = t_det * 1e9
    else:
        t_det = math.inf
    t_pump = t_charge + t_det
    t_cold = startup.cold_start_time(t_en, t_osc, t_start, t_charge, t_det)

    figures = {
        "t_cold_ns": t_cold * 1e9,
        "pump_error_pct": pump.error_pct(I_model, I_transistor),
        "osc_growth_per_us": sigma * 1e-6,
        "t_pump_ns": t_pump * 1e9,
        "t_en_ns": t_en * 1e9,
        "t_osc_ns": t_osc * 1e9,
        "t_start_ns": t_start * 1e9,
        "t_charge_ns": t_charge * 1e9,
        "clock_rest_pp_v": Vc_rest,
        "clock_rest_ghz": f_rest * 1e-9,
        "vout_rest_end_v": vout_rest_end,
        **figures_det,
        "i_model_ua": I_model * 1e6,
        "i_transistor_ua": I_transistor * 1e6,
        "i_transistor_early_ua": I_early * 1e6,
        "clock_pp_model_v": pump.along(V_COMPARE, curve["vout"], curve["Vc"]),
        "conductance_model_us": pump.along(V_COMPARE, curve["vout"], curve["G"]) * 1e6,
        "clock_pp_compare_v": Vc_compare,
        "clock_compare_ghz": f_compare * 1e-9,
        "i_model_run_ua": I_pump(V_RUN) * 1e6,
        "i_transistor_run_ua": I_run * 1e6,
        "pump_error_run_pct": pump.error_pct(I_pump(V_RUN), I_run),
        "v_clocks_low_v": V_low,
        "vin_pin_v": vin,
        "clock_pp_v": Vc,
        "clock_ghz": f * 1e-9,
        "coupling_ratio": a,
        "stage_intercept_v": intercept,
        "stage_slope_kohm": slope * 1e-3,
        "c_flying_ff": C * 1e15,
        "c_parasitic_ff": Cp * 1e15,
        "r_out_kohm": R_out * 1e-3,
        "v_open_v": pump.open_circuit_voltage(vin, a, Vc),
        "c_out_pf": C_out * 1e12,
        "c_internal_ff": capacitances["c_internal_f"] * 1e15,
        "c_pump_wiring_ff": C_wiring * 1e15,
        "vth_v": V_th,
        "i_internal_vth_ua": I_internal(V_th) * 1e6,
        "ripple_compare_mv": pump.ripple(I_transistor, f_compare or f, C_out) * 1e3,
    }
    for k, (step, current, swing) in enumerate(stage_points, 1):
        figures[f"stage{k}_step_v"] = step
        figures[f"stage{k}_current_ua"] = current * 1e6
    for point in points:
        suffix = curve_name(point["vout"])
        figures[f"clock_pp_{suffix}_v"] = point["Vc"]
        figures[f"i_transistor_{suffix}_ua"] = point["I"] * 1e6
        if "G" in point:
            figures[f"i_stage_{suffix}_ua"] = point["I_stage"] * 1e6
            figures[f"conductance_{suffix}_us"] = point["G"] * 1e6

    parameters = {
        "corner": context["corner"], "vdd": context["vdd"], "temp": context["temp"],
        "vin": vin, "Vc": Vc, "f": f, "a": a, "C": C, "Cp": Cp, "R_out": R_out, "C_out": C_out,
        "V_th": V_th, "sigma": sigma, "t_en": t_en, "t_osc": t_osc, "t_start": t_start, "t_det": t_det,
        "Vc_rest": Vc_rest, "f_rest": f_rest,
        "I_transistor": I_transistor, "V_compare": V_COMPARE, "I_run": I_run, "V_run": V_RUN,
        "curve": curve, "V_low": V_low, "load_v": load_v, "I_internal": load_i,
    }
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1, allow_nan=True))
    return figures


def main():
    try:
        figures = bench(environment())
    except (BenchError, measure.MeasureError, ValueError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
