# ---------------------------------------------------------------------------
# oscillator.py: tank capacitance and start-up growth
# ---------------------------------------------------------------------------
"""The tank oscillates at f = 1 / (2 pi sqrt(L C)) with L one spiral and C
one side's capacitance. From rest it grows from the tank's thermal noise
sqrt(k T / C) at the envelope rate sigma taken at the cold DC point, and
never starts when sigma is zero or negative."""

import math

BOLTZMANN = 1.380649e-23


def tank_capacitance(f, L):
    """Capacitance of one side of the tank, in F, from its frequency f (Hz) and spiral L (H)."""
    return 1.0 / ((2 * math.pi * f) ** 2 * L)


def noise_amplitude(C, T):
    """RMS thermal noise voltage on a capacitance C (F) at T (K), in V."""
    return math.sqrt(BOLTZMANN * T / C)


def growth_time(sigma, V_full, V_noise):
    """Time for an envelope growing as exp(sigma t) to rise from V_noise to V_full, in s.

    Infinite when sigma <= 0, because the oscillator then does not start.
    """
    if sigma <= 0:
        return math.inf
    return math.log(V_full / V_noise) / sigma
