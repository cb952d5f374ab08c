"""Input checks shared by the modules: a clear error for bad input."""

from __future__ import annotations

import math
import numbers


def real(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def positive(name: str, value) -> float:
    number = real(name, value)
    if number <= 0.0:
        raise ValueError(f"{name} must be above zero, got {value!r}")
    return number


def steps(value) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise ValueError(f"max_steps must be a whole number >= 1, got {value!r}")
    return int(value)


def kappa(value) -> float:
    number = real("kappa", value)
    if not 0.0 < number <= 1.0:
        raise ValueError(f"kappa must lie in (0, 1], got {value!r}")
    return number


def cell(text: str, where: str, error=ValueError) -> float:
    """A table's cell as a finite number; otherwise error names where it stands and what it holds."""
    try:
        number = float(text)
    except ValueError:
        raise error(f"{where} {text!r} is not a number") from None
    if not math.isfinite(number):
        raise error(f"{where} {text} is not finite")
    return number
