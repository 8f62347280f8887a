# ---------------------------------------------------------------------------
# startup.py: cold-start time to power-good
# ---------------------------------------------------------------------------
"""t_cold = t_en + t_osc + t_start + integral from V_take to V_th of C_out dV / I_net(V) + t_det

t_en is the time the native footer's gate takes to reach en, t_osc the
tank's growth from noise, and t_start the time the pump takes from rest to
V_take through its start path on the starting tank's clocks. Above V_take
I_net(V) = I_pump(V) - I_load - I_internal(V) with the oscillator's running
clocks, and the integral is infinite when I_net reaches zero anywhere below
V_th."""

import math


def charge_time(C_out, V_th, I_net, steps=4000, start=0.0):
    """Integral of C_out dV / I_net(V) from start to V_th, in s (Simpson's rule).

    I_net is a function of V in A. Returns inf when I_net is zero or
    negative at any point of the grid, and 0 when start is at or above V_th.
    """
    if V_th <= 0:
        raise ValueError(f"threshold {V_th} V is not above 0 V")
    if start >= V_th:
        return 0.0
    if steps % 2:
        steps += 1
    h = (V_th - start) / steps
    total = 0.0
    for k in range(steps + 1):
        I = I_net(start + k * h)
        if I <= 0:
            return math.inf
        weight = 1 if k in (0, steps) else (4 if k % 2 else 2)
        total += weight / I
    return C_out * total * h / 3


def cold_start_time(t_en, t_osc, t_start, t_charge, t_det):
    """Sum of the five phases, in s; inf when any phase is."""
    return t_en + t_osc + t_start + t_charge + t_det


def operating_point(I_net, V_high, tolerance=1e-6, steps=400):
    """Highest output voltage where I_net(V) falls through zero, on [0, V_high].

    The grid is searched down from V_high for the first point with a
    positive I_net, and the crossing above it is bisected. Returns V_high
    when I_net is positive there and 0 when it is positive nowhere.
    """
    if I_net(V_high) > 0:
        return V_high
    h = V_high / steps
    below = next((V_high - k * h for k in range(1, steps + 1) if I_net(V_high - k * h) > 0), None)
    if below is None:
        return 0.0
    low, high = below, below + h
    while high - low > tolerance:
        middle = (low + high) / 2
        if I_net(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
