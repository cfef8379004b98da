"""Production trim of the output level, one insertion at 27 C and 3.3 V."""

import argparse
import math
import numbers
import re
import sys
from dataclasses import dataclass

TARGET_V = 1.000
TOLERANCE_V = 0.002
MEASURE_CODE = 32
LOWEST_CODE = 0
HIGHEST_CODE = 63
TRIM_PINS = 6

# R_main is 163 units and a ladder segment is 4 units in parallel
MAIN_UNITS = 163
SEGMENT_UNITS = 1 / 4
LADDER_OFFSET = MAIN_UNITS / SEGMENT_UNITS

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
UNIT = re.compile(r"\s*[vV]?")
CODE = re.compile(r"[+-]?[0-9]+")

# exit status of the command line
PASSED = 0
REFUSED = 3
FAILED = 4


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


def off_target(vout, tolerance=TOLERANCE_V):
    """Tell whether a reading lies more than tolerance from 1.000 V."""
    # Round to nanovolts so that a reading of exactly 1.002 V is not failed by binary rounding.
    return round(abs(vout - TARGET_V), 9) > tolerance


def pin_levels(code):
    """Return the levels of trim0 to trim5 for a code, 1 for avdd and 0 for avss."""
    return [(code >> pin) & 1 for pin in range(TRIM_PINS)]


def code_given(value):
    """Return the code given on the command line, refusing anything but a whole number from 0 to 63."""
    if value is None or not value.strip():
        raise MissingReading("no code")
    if not CODE.fullmatch(value.strip()):
        raise GarbledReading(f"code {value!r} is no whole number")
    code = int(value)
    if not LOWEST_CODE <= code <= HIGHEST_CODE:
        raise OutOfRange(f"code {code} lies outside {LOWEST_CODE} to {HIGHEST_CODE}")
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
    if tolerance is not None and off_target(result.vout, tolerance):
        raise LevelOutOfRange(
            f"output {result.vout:.6f} V at code {code} is more than {tolerance * 1e3:g} mV from {TARGET_V} V",
            result,
        )
    return result


def reading_given(value):
    """Return the reading given on the command line, where - reads it from standard input."""
    if value == "-":
        value = sys.stdin.read() if sys.stdin else None
    return reading(value)


def offset_given(value):
    try:
        return reading(value)
    except TrimError:
        raise GarbledReading(f"offset {value!r} is no voltage") from None


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m okeref.trim",
        description="Trim one part at 27 C and 3.3 V. Apply code 32, run 'code', apply the code it prints, then run 'verify'.",
        epilog=f"Exit status {PASSED} for a code or a pass, {REFUSED} for a refused reading or code, {FAILED} for a part that fails the verify.",
    )
    commands = parser.add_subparsers(dest="command", required=True)
    code_command = commands.add_parser("code", help="print the code and the trim pin levels from the reading at code 32")
    code_command.add_argument("reading", nargs="?", help="output at code 32 in volts, or - to read it from standard input")
    code_command.add_argument("--offset", default="0", help="V_off of the trim formula in volts (default 0)")
    verify_command = commands.add_parser("verify", help=f"check the output at the applied code against {TARGET_V:.3f} V +-{TOLERANCE_V * 1e3:g} mV")
    verify_command.add_argument("code", nargs="?", help="the applied code")
    verify_command.add_argument("reading", nargs="?", help="output at that code in volts, or - to read it from standard input")
    options = parser.parse_args(arguments)

    try:
        if options.command == "code":
            code = code_for(reading_given(options.reading), offset_given(options.offset))
        else:
            code = code_given(options.code)
            vout = reading_given(options.reading)
    except TrimError as caught:
        print(f"trim refused: {caught}", file=sys.stderr)
        return REFUSED

    print(f"code = {code}")
    if options.command == "code":
        for pin, level in enumerate(pin_levels(code)):
            print(f"trim{pin} = {level}")
        return PASSED

    print(f"vout = {vout:.6f}")
    if off_target(vout):
        print("result = fail")
        print(f"trim failed: output {vout:.6f} V at code {code} is more than {TOLERANCE_V * 1e3:g} mV from {TARGET_V:.3f} V", file=sys.stderr)
        return FAILED
    print("result = pass")
    return PASSED


if __name__ == "__main__":
    sys.exit(main())
