# ---------------------------------------------------------------------------
# pump.py: cross-coupled charge pump equations
# ---------------------------------------------------------------------------
"""An N-stage cross-coupled pump from clocks of swing Vc (peak to peak):

    I = G (a Vc - (V - vin) / N)        V = vin + N a Vc - N I / G

a is the coupling ratio C / (C + Cp) of a flying capacitor C against its
node's parasitic Cp, a Vc - (V - vin) / N the headroom of one stage, and G
the stage conductance. Where the flying capacitors limit, G = 1 / (1 / (2 f C)
+ R_out / N) with R_out the switches' resistance in series with the chain.
Where the boosted switches limit, G follows their gate drive, which is the
clock swing plus a DC step taken from the chain.

On the macro the clock swing follows vout, because the oscillator's gate
bias and running footer come from it. Vc, f, vin and G are therefore curves
against the output voltage, piecewise linear through block runs at a set of
outputs and held beyond the last one. Below the lowest output at which the
oscillator ran, the pump has no clocks and gives no current."""

import math

STAGES = 6


# ---------------------------------------------------------------------------
# Stage
# ---------------------------------------------------------------------------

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


def headroom(step, a, Vc):
    """Step that a stage could still gain at no load, in V."""
    return a * Vc - step


def stage_conductance(current, step, a, Vc):
    """G of a stage that delivers `current` (A) at `step` (V) from clocks of swing Vc, in S."""
    room = headroom(step, a, Vc)
    if room <= 0:
        raise ValueError(f"a stage at {step:.4g} V a step has no headroom from {a:.4g} x {Vc:.4g} V of clocks")
    return current / room


def capacitor_conductance(f, C, R_out=0.0, N=STAGES):
    """G where the flying capacitors and a series R_out limit, in S."""
    return 1.0 / (1.0 / (2 * f * C) + R_out / N)


# ---------------------------------------------------------------------------
# Pump with fixed clocks
# ---------------------------------------------------------------------------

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


# ---------------------------------------------------------------------------
# Pump on clocks that follow the output
# ---------------------------------------------------------------------------

def along(V, outputs, values):
    """Piecewise-linear value at V through (outputs, values), held beyond both ends."""
    if len(outputs) != len(values) or not outputs:
        raise ValueError(f"{len(outputs)} outputs against {len(values)} values")
    if any(high <= low for low, high in zip(outputs, outputs[1:])):
        raise ValueError("the outputs of a curve must rise")
    if V <= outputs[0]:
        return values[0]
    for k in range(1, len(outputs)):
        if V <= outputs[k]:
            share = (V - outputs[k - 1]) / (outputs[k] - outputs[k - 1])
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def following_current(V, curve, a, N=STAGES):
    """Output current at V (A) from a curve of vout against vin, Vc and G.

    curve holds the lists "vout", "vin", "Vc" and "G". Below its lowest
    output the clocks are still, so the current is zero.
    """
    if V < curve["vout"][0]:
        return 0.0
    vin, Vc, G = (along(V, curve["vout"], curve[key]) for key in ("vin", "Vc", "G"))
    return G * headroom((V - vin) / N, a, Vc)


def ripple(I, f, C_out):
    """Peak-to-peak ripple on C_out from an output current I, in V."""
    return I / (2 * f * C_out)


def error_pct(I_model, I_transistor):
    """Model error against the transistors, in % of the transistor current."""
    if I_transistor <= 0:
        return math.inf
    return 100 * abs(I_model - I_transistor) / I_transistor
