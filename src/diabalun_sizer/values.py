"""Model value checks"""

import math

import numpy as np


class PredictionError(ValueError):
    pass


def check(named, positive=()):
    """Every value a finite number, not negative, and above zero where its name is in positive."""
    for name, value in named:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise PredictionError(f"{name} must be a number, not {value!r}")
        if not math.isfinite(value):
            raise PredictionError(f"{name} must be finite, not {value!r}")
        if name in positive and value <= 0:
            raise PredictionError(f"{name} must be positive, not {value!r}")
        if value < 0:
            raise PredictionError(f"{name} must not be negative, not {value!r}")
