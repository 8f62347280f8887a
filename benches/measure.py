#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# measure.py: figures of the transient benches
# ---------------------------------------------------------------------------
"""Figures that ngspice's .meas can't give safely, read from wrdata files.

Usage: python3 benches/measure.py BENCH [FOLDER]
FOLDER defaults to $SIGNOFF_DIR. Figures are printed as "name = value".
"""

import bisect
import math
import os
import pathlib
import sys


class MeasureError(Exception):
    pass


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def read_waves(path, count):
    """Time and `count` vectors from a wrdata file (time and value in pairs)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    time, vectors = [], [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().split("\n"), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * count:
            raise MeasureError(f"{path}:{number} has {len(words)} columns, not {2 * count}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number} is not numeric") from None
        if any(not math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number} holds a value that is not finite")
        if any(values[2 * index] != values[0] for index in range(count)):
            raise MeasureError(f"{path}:{number} has vectors on different time points")
        if time and values[0] < time[-1]:
            raise MeasureError(f"{path}:{number} goes back in time")
        time.append(values[0])
        for index in range(count):
            vectors[index].append(values[2 * index + 1])
    if len(time) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    return time, vectors


# ---------------------------------------------------------------------------
# Window statistics
# ---------------------------------------------------------------------------

def _window(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    points = [(t, v) for t, v in zip(time, values) if start < t < stop]
    return [(start, interpolate(time, values, start)), *points, (stop, interpolate(time, values, stop))]


def interpolate(time, values, at):
    for index in range(1, len(time)):
        if time[index] >= at:
            span = time[index] - time[index - 1]
            if span == 0:
                return values[index]
            share = (at - time[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{at:g} s lies after the run")


def mean(time, values, start, stop):
    """Time-weighted mean over [start, stop]."""
    points = _window(time, values, start, stop)
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def slope(time, values, start, stop):
    """Least-squares slope over [start, stop], weighted by time step, in units per second."""
    points = _window(time, values, start, stop)
    weights = []
    for index, (t, v) in enumerate(points):
        left = points[index - 1][0] if index else t
        right = points[index + 1][0] if index + 1 < len(points) else t
        weights.append(((right - left) / 2, t, v))
    total = sum(weight for weight, _, _ in weights)
    t_mean = sum(weight * t for weight, t, _ in weights) / total
    v_mean = sum(weight * v for weight, _, v in weights) / total
    spread = sum(weight * (t - t_mean) ** 2 for weight, t, _ in weights)
    if spread == 0:
        raise MeasureError("the window holds no time span")
    return sum(weight * (t - t_mean) * (v - v_mean) for weight, t, v in weights) / spread


# ---------------------------------------------------------------------------
# Logic levels
# ---------------------------------------------------------------------------

def is_high(signal, supply, floor=0.2):
    """A logic output is high above half its supply, once the supply is above the floor."""
    return supply > floor and signal > supply / 2


def first_assertion(time, signal, supply, start_share=0.1):
    """Time of the first rise of a logic output after t = 0.

    The output must start below start_share of its supply, so that an output
    already high at the start can't read as a zero delay. Returns None when it
    never rises.
    """
    if signal[0] >= start_share * supply[0]:
        raise MeasureError(f"the output starts at {signal[0]:.3g} V, not below {start_share:g} of its supply ({supply[0]:.3g} V)")
    for index in range(1, len(time)):
        if time[index] > 0 and is_high(signal[index], supply[index]) and not is_high(signal[index - 1], supply[index - 1]):
            return _crossing(time, signal, supply, index)
    return None


def _crossing(time, signal, supply, index):
    before = signal[index - 1] - supply[index - 1] / 2
    after = signal[index] - supply[index] / 2
    share = before / (before - after) if before != after else 1.0
    return time[index - 1] + share * (time[index] - time[index - 1])


def thresholds(supply, signal):
    """Supply level at the first rise of the output, and at its first fall after that."""
    rise = fall = None
    for index in range(1, len(supply)):
        was, now = is_high(signal[index - 1], supply[index - 1]), is_high(signal[index], supply[index])
        if rise is None and now and not was:
            rise = supply[index]
        elif rise is not None and was and not now:
            fall = supply[index - 1]
            break
    return rise, fall


def highest_false_high(supply, signal, below):
    """The highest supply level under `below` at which the output is high, or 0."""
    levels = [level for level, value in zip(supply, signal) if level < below and is_high(value, level)]
    return max(levels, default=0.0)


def peak_to_peak(time, values, start, stop):
    points = _window(time, values, start, stop)
    return max(v for _, v in points) - min(v for _, v in points)


def frequency(time, values, start, stop, level):
    """Rising crossings of a differential signal through +level, after it was below -level, per second."""
    rising, armed = [], False
    for t, v in _window(time, values, start, stop):
        if v < -level:
            armed = True
        elif v > level and armed:
            rising.append(t)
            armed = False
    if len(rising) < 2:
        return 0.0
    return (len(rising) - 1) / (rising[-1] - rising[0])


def clock_pair(time, clk, clkb, start, stop):
    """Mean peak-to-peak swing of two clocks in antiphase (V) and their
    frequency (Hz), with crossings armed at a quarter of that swing; clocks
    that swing under 1 mV give a frequency of 0."""
    swing = (peak_to_peak(time, clk, start, stop) + peak_to_peak(time, clkb, start, stop)) / 2
    if swing <= 1e-3:
        return swing, 0.0
    difference = [a - b for a, b in zip(clk, clkb)]
    return swing, frequency(time, difference, start, stop, swing / 4)


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

# lowest rising threshold that the specification allows
LOWEST_THRESHOLD_V = 0.88


def held_start(folder, count):
    """Rising threshold of the deck's ramp run, and the `count` vectors of
    its waves, which must start with vout 50 mV below that threshold."""
    _, (ramp, detector) = read_waves(folder / "threshold.txt", 2)
    threshold, _ = thresholds(ramp, detector)
    if threshold is None or threshold < LOWEST_THRESHOLD_V:
        raise MeasureError(f"the detector's rising threshold on the ramp from 0 V is {threshold}, "
                           f"below {LOWEST_THRESHOLD_V} V, so the start point is not 50 mV below a threshold")
    time, vectors = read_waves(folder / "waves.txt", count)
    vout = vectors[0]
    if abs(vout[0] - (threshold - 0.05)) > 0.01:
        raise MeasureError(f"vout starts at {vout[0]:.3f} V, not 50 mV below the threshold of {threshold:.3f} V")
    return threshold, time, vectors


def startup(folder):
    threshold, time, (vout, pg, pg_t, vddio) = held_start(folder, 4)
    figures = {"vth_ramp_v": threshold}
    # the waves begin where the macro is let go
    t_pg = first_assertion(time, pg, vout)
    t_pgt = first_assertion(time, pg_t, vddio)
    if t_pg is not None:
        figures["t_pg_ns"] = (t_pg - time[0]) * 1e9
    if t_pgt is not None:
        figures["t_pgt_ns"] = (t_pgt - time[0]) * 1e9
    figures["vout_start_v"] = vout[0]
    return figures


def running(folder):
    threshold, time, (vout, pg, en, fg, hold, gb, ng) = held_start(folder, 7)
    if time[-1] - time[0] < RUNNING_LENGTH_S * (1 - 1e-6):
        raise MeasureError(f"the waves span {(time[-1] - time[0]) * 1e6:.3f} us, not {RUNNING_LENGTH_S * 1e6:g} us from the release")
    t_pg = first_assertion(time, pg, vout)
    figures = {"vth_ramp_v": threshold}
    if t_pg is None:
        return figures
    figures["t_pg_ns"] = (t_pg - time[0]) * 1e9
    # pg must stay high from its rise to the end of the run
    figures["pg_low_ns"] = 1e9 * sum(t1 - t0 for t0, t1, p, v in zip(time, time[1:], pg, vout)
                                     if t0 > t_pg and not is_high(p, v))
    # vout in 10 ns means, about ten oscillator periods, so the pump's ripple
    # doesn't count; from 200 ns after pg, so the detector's delay and an
    # early trip on the rising edge don't count either
    settled = t_pg + 200e-9
    if settled + RUNNING_MEAN_S > time[-1]:
        raise MeasureError(f"the run ends {(time[-1] - t_pg) * 1e9:.0f} ns after power-good, too soon to judge")
    lowest = min(window_means(time, vout, settled, time[-1], RUNNING_MEAN_S))
    figures["vout_margin_mv"] = (lowest - threshold) * 1e3
    start, stop = time[-1] - 100e-9, time[-1]
    figures["vout_peak_v"] = max(vout)
    figures["vout_end_v"] = mean(time, vout, start, stop)
    figures["en_end_v"] = mean(time, en, start, stop)
    figures["fg_gap_end_mv"] = (mean(time, vout, start, stop) - mean(time, fg, start, stop)) * 1e3
    figures["hold_end_v"] = mean(time, hold, start, stop)
    figures["gb_end_v"] = mean(time, gb, start, stop)
    figures["ng_end_v"] = mean(time, ng, start, stop)
    return figures


RUNNING_MEAN_S = 10e-9
# how long the macro runs after the release
RUNNING_LENGTH_S = 6e-6


def window_means(time, values, start, stop, width):
    """Time-weighted means over consecutive windows of `width` from `start`,
    the last one ending at or before `stop`."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    area = [0.0]
    for index in range(1, len(time)):
        area.append(area[-1] + (time[index] - time[index - 1]) * (values[index] + values[index - 1]) / 2)

    def integral(at):
        index = max(1, bisect.bisect_left(time, at))
        span = time[index] - time[index - 1]
        share = (at - time[index - 1]) / span if span else 1.0
        value = values[index - 1] + share * (values[index] - values[index - 1])
        return area[index - 1] + (at - time[index - 1]) * (values[index - 1] + value) / 2

    count = int((stop - start) / width + 1e-9)
    if count < 1:
        raise MeasureError(f"no window of {width:g} s fits between {start:g} and {stop:g} s")
    return [(integral(start + (k + 1) * width) - integral(start + k * width)) / width for k in range(count)]


def last_50ns(time):
    return time[-1] - 50e-9, time[-1]


def loaded(folder):
    time, (vout, iin, tail, clk, clkb, gb, en) = read_waves(folder / "waves.txt", 7)
    start, stop = last_50ns(time)
    # gb and en start at their running levels; how far they moved shows it
    first = (time[0], time[0] + 50e-9)
    _, hertz = clock_pair(time, clk, clkb, start, stop)
    # ngspice counts the current that the generator delivers as negative
    return {
        "vout_v": mean(time, vout, start, stop),
        "iin_ma": -mean(time, iin, start, stop) * 1e3,
        "footer_drop_mv": mean(time, tail, start, stop) * 1e3,
        "vout_slope_mv_per_us": slope(time, vout, start, stop) * 1e3 / 1e6,
        "freq_ghz": hertz / 1e9,
        "gb_v": mean(time, gb, start, stop),
        "gb_change_mv": (mean(time, gb, start, stop) - mean(time, gb, *first)) * 1e3,
        "en_v": mean(time, en, start, stop),
        "en_change_mv": (mean(time, en, start, stop) - mean(time, en, *first)) * 1e3,
    }


def noload(folder):
    time, (vout,) = read_waves(folder / "waves.txt", 1)
    start, stop = last_50ns(time)
    return {
        "vout_max_v": max(v for _, v in _window(time, vout, start, stop)),
        "vout_slope_mv_per_us": slope(time, vout, start, stop) * 1e3 / 1e6,
    }


def pgood(folder):
    _, (vout, pg) = read_waves(folder / "waves.txt", 2)
    rise, fall = thresholds(vout, pg)
    figures = {}
    if rise is not None:
        figures["vth_rise_v"] = rise
    if fall is not None:
        figures["vth_fall_v"] = fall
    if rise is not None and fall is not None:
        figures["hysteresis_mv"] = (rise - fall) * 1e3
    return figures


def pgstart(folder):
    _, (vout, pg) = read_waves(folder / "waves.txt", 2)
    return {"false_pg_v": highest_false_high(vout, pg, LOWEST_THRESHOLD_V)}


def oscstart(folder):
    time, (supply, clk, clkb) = read_waves(folder / "waves.txt", 3)
    stop = time[-1]
    start = stop - 20e-9
    swing = min(peak_to_peak(time, clk, start, stop), peak_to_peak(time, clkb, start, stop))
    difference = [a - b for a, b in zip(clk, clkb)]
    # tank noise alone must read as no oscillation
    level = supply[0] / 4
    return {"swing_ratio": swing / supply[0], "freq_ghz": frequency(time, difference, start, stop, level) / 1e9}


BENCHES = {"oscstart": oscstart, "startup": startup, "loaded": loaded, "noload": noload, "pgood": pgood, "pgstart": pgstart,
           "running": running}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure.py: no folder given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](pathlib.Path(folder))
    except MeasureError as error:
        print(f"measure.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
