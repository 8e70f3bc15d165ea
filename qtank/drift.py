import math
from typing import NamedTuple

import numpy as np

from . import measure

# sweep limits beyond the operating range of -20 to 85 C, so that the cold and
# hot corners still show a change on both sides
SWEEP_LOW_C = -40
SWEEP_HIGH_C = 125
LOW_C = -20
HIGH_C = 85
STEP_K = 5
CODES_ABOVE = 5


class Drift(NamedTuple):
    """Temperature change from calibration, in kelvin, at which a mode first
    loses its damping at the calibrated code. None where the sweep never
    reaches zero damping on that side."""
    rise: float
    fall: float
    rise_mode: str
    fall_mode: str


def _first_zero(temperatures, damping, reference, direction):
    """Nearest temperature from the reference, going one way, at which the
    damping reaches zero or below, interpolated linearly between samples."""
    order = np.argsort(temperatures)
    temperatures = np.asarray(temperatures, dtype=float)[order]
    damping = np.asarray(damping, dtype=float)[order]
    if direction > 0:
        side = temperatures >= reference
    else:
        side = temperatures <= reference
        temperatures, damping = temperatures[::-1], damping[::-1]
        side = side[::-1]
    temperatures, damping = temperatures[side], damping[side]
    if temperatures.size == 0:
        return None
    if damping[0] <= 0:
        return float(temperatures[0])
    for index in range(1, temperatures.size):
        if damping[index] <= 0:
            before, after = damping[index - 1], damping[index]
            fraction = before / (before - after)
            return float(temperatures[index - 1] + fraction * (temperatures[index] - temperatures[index - 1]))
    return None


def drift_limits(temperatures, dampings, reference):
    """Temperature rise and fall from the reference at which the first of the
    modes (a dict of mode name to net conductance at the calibrated code, one
    value for each temperature) reaches zero damping."""
    temperatures = np.asarray(temperatures, dtype=float)
    if temperatures.ndim != 1 or temperatures.size < 2:
        raise ValueError("temperatures: need at least 2 points")
    if np.unique(temperatures).size != temperatures.size:
        raise ValueError("temperatures: a temperature repeats")
    if not np.all(np.isfinite(temperatures)):
        raise ValueError("temperatures: NaN or infinite value")
    reference = float(reference)
    if not temperatures.min() <= reference <= temperatures.max():
        raise ValueError(f"reference {reference:g} C lies outside the sweep")
    if not dampings:
        raise ValueError("no mode given")
    for mode, damping in dampings.items():
        damping = np.asarray(damping, dtype=float)
        if damping.shape != temperatures.shape:
            raise ValueError(f"{mode}: {damping.size} values for {temperatures.size} temperatures")
        if not np.all(np.isfinite(damping)):
            raise ValueError(f"{mode}: NaN or infinite value")
        at_reference = float(np.interp(reference, np.sort(temperatures), damping[np.argsort(temperatures)]))
        if at_reference <= 0:
            raise ValueError(f"{mode}: no damping at the calibration temperature")

    found = {}
    for direction in (1, -1):
        best, best_mode = None, None
        for mode, damping in dampings.items():
            temperature = _first_zero(temperatures, damping, reference, direction)
            if temperature is None:
                continue
            distance = abs(temperature - reference)
            if best is None or distance < best:
                best, best_mode = distance, mode
        found[direction] = (best, best_mode)
    return Drift(found[1][0], found[-1][0], found[1][1], found[-1][1])


def crossing_code(codes, damping):
    """Zero-damping code over a window of codes, or -inf or +inf when the
    zero lies below or above the window."""
    if damping[0] <= 0:
        return -math.inf
    try:
        return measure.zero_crossing(codes, damping)
    except ValueError:
        return math.inf


def temperatures(reference, low=SWEEP_LOW_C, high=SWEEP_HIGH_C, step=STEP_K):
    """Whole-degree temperatures on a grid through the reference, within the sweep limits."""
    reference = float(reference)
    if reference != round(reference):
        raise ValueError(f"reference {reference:g} C is not a whole degree")
    reference = int(round(reference))
    below = range(reference, low - 1, -step)
    above = range(reference + step, high + 1, step)
    return sorted(below) + list(above)


def code_text(codes, damping):
    zero = crossing_code(codes, damping)
    if zero == -math.inf:
        return f"below {codes[0]}"
    if zero == math.inf:
        return f"above {codes[-1]}"
    return f"{zero:.2f}"
