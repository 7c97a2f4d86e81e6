import numbers

import numpy as np


class ModelError(ValueError):
    """An input that the model cannot use."""


def number(value, name, positive=False, allow_zero=True):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} must be a number, not {type(value).__name__}")
    value = float(value)
    if not np.isfinite(value):
        raise ModelError(f"{name} is not finite")
    if positive and (value < 0 or (value == 0 and not allow_zero)):
        raise ModelError(f"{name} must be positive, got {value}")
    return value


def integer(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise ModelError(f"{name} must be an integer, not {type(value).__name__}")
    if not low <= int(value) <= high:
        raise ModelError(f"{name} {value} is outside {low} to {high}")
    return int(value)


def array(value, name, size=None, complex_ok=False, increasing=False, positive=False, minimum=2):
    if value is None or isinstance(value, (str, bytes, dict)):
        raise ModelError(f"{name} is missing or not an array")
    try:
        values = np.asarray(value, dtype=complex if complex_ok else float)
    except (TypeError, ValueError) as error:
        raise ModelError(f"{name} is not numeric: {error}") from error
    if values.ndim != 1 or values.size < minimum:
        raise ModelError(f"{name} must be a 1-D array of at least {minimum} values")
    if size is not None and values.size != size:
        raise ModelError(f"{name} has {values.size} values, expected {size}")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name} holds a value that is not finite")
    if increasing and np.any(np.diff(values) <= 0):
        raise ModelError(f"{name} must be strictly increasing")
    if positive and np.any(values.real <= 0):
        raise ModelError(f"{name} must be positive")
    return values
