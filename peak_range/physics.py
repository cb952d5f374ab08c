"""Physical constants and the thermal voltage. SI units throughout."""

from __future__ import annotations

import math

BOLTZMANN_J_PER_K = 1.380649e-23   # exact, SI 2019
ELECTRON_CHARGE_C = 1.602176634e-19  # exact, SI 2019
ZERO_CELSIUS_K = 273.15


def ut(temp_k: float) -> float:
    """Thermal voltage kT/q in volts at temp_k kelvin."""
    if not isinstance(temp_k, (int, float)) or not math.isfinite(temp_k) or temp_k <= 0:
        raise ValueError(f"temperature must be a positive number of kelvin, got {temp_k!r}")
    return BOLTZMANN_J_PER_K * temp_k / ELECTRON_CHARGE_C


def kelvin(temp_c: float) -> float:
    """Celsius to kelvin."""
    return temp_c + ZERO_CELSIUS_K
