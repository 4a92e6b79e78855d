"""Worst corner pick."""

import math


def worst(values, sense):
    """Return (index, value) of the worst sample.

    sense "max": a larger value is worse. sense "min": a smaller value is worse.
    Ties go to the first sample.
    """
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', got {sense!r}")
    numbers = [float(value) for value in values]
    if not numbers:
        raise ValueError("no values to pick from")
    if any(math.isnan(value) for value in numbers):
        raise ValueError("nan among the values")

    pick = max if sense == "max" else min
    index = pick(range(len(numbers)), key=numbers.__getitem__)
    return index, numbers[index]
