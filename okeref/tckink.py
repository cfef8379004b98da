"""Largest kink of a temperature sweep, the distance of a point from the line through its neighbours."""

import math

from okeref.tcbox import TcBoxError, values


class TcKinkError(ValueError):
    pass


def column(sequence, name):
    if sequence is None:
        raise TcKinkError(f"no {name} column")
    if isinstance(sequence, (str, bytes)):
        raise TcKinkError(f"{name} column {sequence!r} is text, not numbers")
    try:
        return values(sequence, name)
    except TcBoxError as error:
        raise TcKinkError(str(error)) from None


def kinks_uv(temperatures, voltages):
    """Return each inner point's temperature and its distance in uV from the line through its two neighbours.

    The sweep may run either way and in unequal steps, but strictly one way.
    """
    temperatures = column(temperatures, "temperature")
    voltages = column(voltages, "voltage")
    if len(temperatures) != len(voltages):
        raise TcKinkError(f"{len(temperatures)} temperatures against {len(voltages)} voltages")
    if len(temperatures) < 3:
        raise TcKinkError(f"a kink needs at least three points, not {len(temperatures)}")
    direction = math.copysign(1.0, temperatures[1] - temperatures[0])
    for first, second in zip(temperatures, temperatures[1:]):
        if (second - first) * direction <= 0:
            raise TcKinkError(f"temperatures must run strictly one way, but {second} C follows {first} C")

    found = []
    for index in range(1, len(temperatures) - 1):
        low, middle, high = temperatures[index - 1 : index + 2]
        share = (middle - low) / (high - low)
        line = voltages[index - 1] + share * (voltages[index + 1] - voltages[index - 1])
        found.append((middle, (voltages[index] - line) * 1e6))
    return found


def kink_uv(temperatures, voltages):
    """Return the largest kink in uV and the temperature where it lies."""
    temperature, kink = max(kinks_uv(temperatures, voltages), key=lambda point: abs(point[1]))
    return abs(kink), temperature
