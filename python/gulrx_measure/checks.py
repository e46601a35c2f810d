"""Input checks."""

import numpy as np


def as_finite(values, name):
    if np.iscomplexobj(values):
        raise ValueError(f"{name} is complex, so pass its magnitude or real part")
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def as_trace(x, y, x_name, y_name):
    x = as_finite(x, x_name)
    y = as_finite(y, y_name)
    if x.size != y.size:
        raise ValueError(f"{x_name} has {x.size} points but {y_name} has {y.size}")
    if x.size < 2:
        raise ValueError(f"{x_name} needs at least two points")
    if np.any(np.diff(x) < 0):
        raise ValueError(f"{x_name} is not in ascending order")
    return x, y


def positive(value, name):
    value = float(value)
    if not np.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value
