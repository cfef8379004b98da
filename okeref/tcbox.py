"""Box-method temperature coefficient of the output."""

import math
import numbers

NOMINAL_TEMPERATURE = 27.0


class TcBoxError(ValueError):
    pass


def values(sequence, name):
    found = []
    for value in sequence:
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise TcBoxError(f"{name} {value!r} is no number")
        if not math.isfinite(value):
            raise TcBoxError(f"{name} {value!r} is not finite")
        found.append(float(value))
    return found


def nominal_level(temperatures, voltages, nominal=NOMINAL_TEMPERATURE):
    """Output at the nominal temperature, linear between the two points around it."""
    for index in range(len(temperatures) - 1):
        low, high = temperatures[index], temperatures[index + 1]
        if low <= nominal <= high:
            share = (nominal - low) / (high - low)
            return voltages[index] + share * (voltages[index + 1] - voltages[index])
    raise TcBoxError(f"the sweep from {temperatures[0]} to {temperatures[-1]} C does not reach {nominal} C")


def box_tc(temperatures, voltages, nominal=NOMINAL_TEMPERATURE):
    """Return (V_max - V_min) / (V_nom (T_max - T_min)) in ppm/C over a temperature sweep."""
    temperatures = values(temperatures, "temperature")
    voltages = values(voltages, "voltage")
    if len(temperatures) != len(voltages):
        raise TcBoxError(f"{len(temperatures)} temperatures against {len(voltages)} voltages")
    if len(temperatures) < 2:
        raise TcBoxError("the box method needs at least two points")
    for low, high in zip(temperatures, temperatures[1:]):
        if high <= low:
            raise TcBoxError(f"temperatures must rise strictly, but {high} C follows {low} C")

    level = nominal_level(temperatures, voltages, nominal)
    if level <= 0:
        raise TcBoxError(f"output {level} V at {nominal} C is not positive")
    return (max(voltages) - min(voltages)) / (level * (temperatures[-1] - temperatures[0])) * 1e6
