# ---------------------------------------------------------------------------
# startup.py: cold-start time to power-good
# ---------------------------------------------------------------------------
"""t_cold = t_en + t_osc + integral from 0 to V_th of C_out dV / I_net(V) + t_det

with I_net(V) = I_pump(V) - I_load - I_internal(V). The integral is infinite
when I_net reaches zero anywhere below V_th."""

import math


def charge_time(C_out, V_th, I_net, steps=4000):
    """Integral of C_out dV / I_net(V) from 0 to V_th, in s (Simpson's rule).

    I_net is a function of V in A. Returns inf when I_net is zero or
    negative at any point of the grid.
    """
    if V_th <= 0:
        raise ValueError(f"threshold {V_th} V is not above 0 V")
    if steps % 2:
        steps += 1
    h = V_th / steps
    total = 0.0
    for k in range(steps + 1):
        I = I_net(k * h)
        if I <= 0:
            return math.inf
        weight = 1 if k in (0, steps) else (4 if k % 2 else 2)
        total += weight / I
    return C_out * total * h / 3


def cold_start_time(t_en, t_osc, t_charge, t_det):
    """Sum of the four phases, in s; inf when any phase is."""
    return t_en + t_osc + t_charge + t_det


def operating_point(I_net, V_high, tolerance=1e-6):
    """Output voltage where I_net(V) falls to zero, by bisection on [0, V_high].

    Returns 0 when I_net(0) <= 0 (nothing to charge with) and V_high when
    I_net stays positive up to V_high.
    """
    if I_net(0.0) <= 0:
        return 0.0
    if I_net(V_high) > 0:
        return V_high
    low, high = 0.0, V_high
    while high - low > tolerance:
        middle = (low + high) / 2
        if I_net(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2
