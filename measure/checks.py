"""Input checks shared by the measurements."""

import math

import numpy as np

from .errors import DataError


def finite_scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise DataError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise DataError(f"{name} is not finite: {number}")
    return number


def finite_array(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise DataError(f"{name} does not hold numbers") from None
    if array.ndim != 1:
        raise DataError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise DataError(f"{name} is empty")
    bad = ~np.isfinite(array)
    if bad.any():
        index = int(np.flatnonzero(bad)[0])
        raise DataError(f"{name} holds {array[index]} at index {index}")
    return array


def increasing_axis(name, values, minimum_points=2):
    axis = finite_array(name, values)
    if axis.size < minimum_points:
        raise DataError(f"{name} has {axis.size} points, at least {minimum_points} are needed")
    steps = np.diff(axis)
    if (steps <= 0).any():
        index = int(np.flatnonzero(steps <= 0)[0])
        raise DataError(
            f"{name} is not strictly increasing at index {index + 1} "
            f"({axis[index]} then {axis[index + 1]})"
        )
    return axis


def matched_pair(axis_name, axis, values_name, values):
    if len(values) != len(axis):
        raise DataError(f"{values_name} has {len(values)} points but {axis_name} has {len(axis)}")


def inside(name, value, axis, axis_name):
    if value < axis[0] or value > axis[-1]:
        raise DataError(
            f"{name} = {value:g} lies outside {axis_name} [{axis[0]:g}, {axis[-1]:g}]"
        )


def interpolate(axis, values, point):
    """Linear interpolation of real or complex values at one point inside the axis."""
    if len(axis) == 1:
        return values[0]
    index = int(np.searchsorted(axis, point, side="right")) - 1
    index = min(max(index, 0), len(axis) - 2)
    lower, upper = axis[index], axis[index + 1]
    weight = (point - lower) / (upper - lower)
    return values[index] + weight * (values[index + 1] - values[index])
