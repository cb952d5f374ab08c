"""Least and greatest picks that refuse a value that is not a finite number.

Python's min() and max() skip or keep a NaN depending on where it sits in the
list, so a corner whose figure could not be computed can pass for the best or
hide the worst. Every worst, least or greatest pick of the sizing, the study
and the characterisation goes through here instead: a value that is not a
finite number (or a tuple of them) raises PickError naming its item.
Equal values go to the first listed.
"""

from __future__ import annotations

import math
import numbers
from typing import Callable, Iterable, TypeVar

T = TypeVar("T")


class PickError(ValueError):
    """Nothing to pick from, or a value that is not a finite number."""


def _checked(value, label: str, what: str):
    parts = value if isinstance(value, tuple) else (value,)
    for part in parts:
        if isinstance(part, bool) or not isinstance(part, numbers.Real) or not math.isfinite(part):
            raise PickError(f"{what} of {label} is {value!r}, not a finite number: nothing can be picked")
    return value


def _pick(items: Iterable[T], key: Callable, name: Callable, what: str, better) -> T:
    best, best_value = None, None
    count = 0
    for item in items:
        value = _checked(key(item), str(name(item)), what)
        if count == 0 or better(value, best_value):
            best, best_value = item, value
        count += 1
    if count == 0:
        raise PickError(f"no {what} to pick from")
    return best


def least(items: Iterable[T], key: Callable = lambda item: item, name: Callable = str,
          what: str = "value") -> T:
    """The item whose key is least; the first listed among equals."""
    return _pick(items, key, name, what, lambda value, best: value < best)


def greatest(items: Iterable[T], key: Callable = lambda item: item, name: Callable = str,
             what: str = "value") -> T:
    """The item whose key is greatest; the first listed among equals."""
    return _pick(items, key, name, what, lambda value, best: value > best)
