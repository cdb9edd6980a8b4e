"""Best straight line through a transfer and the deviation from it."""

import numpy as np


def best_line(inputs, codes):
    """Least-squares line code = gain * input + offset; returns (gain, offset, residues in LSB)."""
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(codes, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ValueError("a best line needs at least three input and code pairs")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("inputs and codes must be finite")
    if np.ptp(x) == 0:
        raise ValueError("inputs must not all be equal")
    gain, offset = np.polyfit(x, y, 1)
    return gain, offset, y - (gain * x + offset)


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values")
    return float(values[np.argmax(np.abs(values))])
