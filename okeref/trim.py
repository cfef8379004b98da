"""Production trim of the output level, one insertion at 27 C and 3.3 V."""

import math
import numbers
import re
from dataclasses import dataclass

TARGET_V = 1.000
TOLERANCE_V = 0.002
MEASURE_CODE = 32
LOWEST_CODE = 0
HIGHEST_CODE = 63

# R_main is 163 units and a ladder segment is 4 units in parallel
MAIN_UNITS = 163
SEGMENT_UNITS = 1 / 4
LADDER_OFFSET = MAIN_UNITS / SEGMENT_UNITS

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
UNIT = re.compile(r"\s*[vV]?")


class TrimError(Exception):
    """A reading or a code that the trim can't use."""


class MissingReading(TrimError):
    pass


class GarbledReading(TrimError):
    pass


class OutOfRange(TrimError):
    pass


class CodeOutOfRange(OutOfRange):
    def __init__(self, message, vout_code32, exact_code):
        super().__init__(message)
        self.vout_code32 = vout_code32
        self.exact_code = exact_code


class LevelOutOfRange(OutOfRange):
    def __init__(self, message, result):
        super().__init__(message)
        self.result = result


@dataclass(frozen=True)
class TrimResult:
    code: int
    vout: float
    vout_code32: float


def reading(value):
    """Return a tester reading in volts as a float, from a number or the text a tester prints."""
    if value is None:
        raise MissingReading("no reading")
    if isinstance(value, bytes):
        value = value.decode("ascii", errors="replace")
    if isinstance(value, str):
        text = value.strip()
        if not text:
            raise MissingReading("empty reading")
        match = NUMBER.match(text)
        if not match or not UNIT.fullmatch(text[match.end():]):
            raise GarbledReading(f"reading {value!r} is no voltage")
        number = float(match.group())
    elif isinstance(value, numbers.Real) and not isinstance(value, bool):
        number = float(value)
    else:
        raise GarbledReading(f"reading {value!r} is no voltage")
    if not math.isfinite(number):
        raise GarbledReading(f"reading {value!r} is not finite")
    return number


def code_for(vout_code32, offset=0.0):
    """Return the code that brings the output to 1.000 V, from the reading at code 32."""
    if not math.isfinite(offset) or offset >= TARGET_V:
        raise TrimError(f"offset {offset!r} V must be finite and below {TARGET_V} V")
    span = vout_code32 - offset
    if span <= 0:
        raise CodeOutOfRange(f"reading {vout_code32:.6f} V at code {MEASURE_CODE} lies at or below the offset", vout_code32, math.nan)

    exact = (LADDER_OFFSET + MEASURE_CODE) * (TARGET_V - offset) / span - LADDER_OFFSET
    code = math.floor(exact + 0.5)
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise CodeOutOfRange(
            f"reading {vout_code32:.6f} V at code {MEASURE_CODE} needs code {exact:.1f}, "
            f"outside {LOWEST_CODE} to {HIGHEST_CODE}",
            vout_code32,
            exact,
        )
    return code


def trim(measure, apply, offset=0.0, tolerance=TOLERANCE_V):
    """Trim one part through the tester's measure() and apply(code), and return the code and both readings.

    A final reading more than tolerance from 1.000 V raises LevelOutOfRange with the result attached,
    so that a tester bins the part and a bench can still report it. tolerance=None leaves that check out.
    """
    apply(MEASURE_CODE)
    vout_code32 = reading(measure())
    code = code_for(vout_code32, offset)

    apply(code)
    result = TrimResult(code, reading(measure()), vout_code32)
    if tolerance is not None and abs(result.vout - TARGET_V) > tolerance:
        raise LevelOutOfRange(
            f"output {result.vout:.6f} V at code {code} is more than {tolerance * 1e3:g} mV from {TARGET_V} V",
            result,
        )
    return result
