# ---------------------------------------------------------------------------
# detector.py: threshold spread over mismatch samples
# ---------------------------------------------------------------------------

import math


def spread(thresholds):
    """Mean and sample standard deviation of the rising thresholds, in V."""
    values = list(thresholds)
    if len(values) < 2:
        raise ValueError(f"{len(values)} threshold samples, at least two are needed for a spread")
    mean = sum(values) / len(values)
    deviation = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return mean, deviation
