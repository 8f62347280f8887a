# ---------------------------------------------------------------------------
# pump.py: cross-coupled charge pump equations
# ---------------------------------------------------------------------------
"""An N-stage cross-coupled pump from clocks of swing Vc (peak to peak) at f:

    V = vin + N a Vc - N I / (2 f C) - I R_out

a is the coupling ratio C / (C + Cp) of a flying capacitor C against its
node's parasitic Cp, and R_out the switches' resistance in series with the
chain. One stage held at two output offsets gives its intercept a Vc and its
slope 1 / (2 f C) + R_out / N."""

import math

STAGES = 6


def stage_line(step_1, current_1, step_2, current_2):
    """Intercept (V) and slope (ohm) of a stage's step against its output current."""
    if current_1 == current_2:
        raise ValueError("the two stage runs give the same current, so the slope is undefined")
    slope = (step_2 - step_1) / (current_1 - current_2)
    intercept = step_1 + slope * current_1
    return intercept, slope


def coupling_ratio(intercept, Vc):
    """a, the share of the clock swing that a stage gains with no load."""
    return intercept / Vc


def parasitic_capacitance(C, a):
    """Cp from a = C / (C + Cp), in F."""
    return C * (1 - a) / a


def stage_resistance(slope, f, C):
    """Switch resistance of one stage beyond the 1 / (2 f C) of its capacitors, in ohm.

    Zero when the slope is no larger than the capacitors alone give.
    """
    return max(slope - 1.0 / (2 * f * C), 0.0)


def open_circuit_voltage(vin, a, Vc, N=STAGES):
    return vin + N * a * Vc


def output_resistance(f, C, R_out, N=STAGES):
    """Slope of V against I, in ohm."""
    return N / (2 * f * C) + R_out


def voltage(I, vin, a, Vc, f, C, R_out, N=STAGES):
    """Output voltage at an output current I, in V."""
    return vin + N * a * Vc - N * I / (2 * f * C) - I * R_out


def current(V, vin, a, Vc, f, C, R_out, N=STAGES):
    """Output current at an output voltage V, in A (negative above the open-circuit voltage)."""
    return (open_circuit_voltage(vin, a, Vc, N) - V) / output_resistance(f, C, R_out, N)


def ripple(I, f, C_out):
    """Peak-to-peak ripple on C_out from an output current I, in V."""
    return I / (2 * f * C_out)


def error_pct(I_model, I_transistor):
    """Model error against the transistors, in % of the transistor current."""
    if I_transistor <= 0:
        return math.inf
    return 100 * abs(I_model - I_transistor) / I_transistor
