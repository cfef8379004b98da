#!/usr/bin/env python3
"""Trimmed output level through the production trim procedure."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ngspice_pipe import IOP, Ngspice, SimulationError, environment, iop_outside, iop_ua, write_deck  # noqa: E402
from okeref.trim import CodeOutOfRange, LevelOutOfRange, TrimError, trim  # noqa: E402


def main():
    temperature = environment("SIGNOFF_TEMP")
    deck = write_deck("level", "Okeref trimmed level", ["vavdd avdd 0 {vdd}"])
    currents = []
    result = failure = None

    with Ngspice(deck) as spice:

        def measure():
            vout, iop = spice.operating_point(temperature, "v(vout)", IOP)
            currents.append(iop_ua(iop))
            return vout

        try:
            result = trim(measure, spice.apply)
        except LevelOutOfRange as caught:
            result = caught.result
        except TrimError as caught:
            failure = caught

    # figures first, then the verdict on the run
    if result:
        print(f"vout_v = {result.vout:.6f}")
        print(f"code = {result.code}")
        print(f"vout_code32_v = {result.vout_code32:.6f}")
    elif isinstance(failure, CodeOutOfRange):
        print(f"vout_code32_v = {failure.vout_code32:.6f}")
    if currents:
        print(f"iop_ua = {currents[-1]:.4f}")

    outside = iop_outside(currents)
    if outside:
        raise SimulationError(f"I_op of {outside[0]:.2f} uA lies outside 20 uA +-20%, so the loop is on a wrong operating point")
    if failure:
        raise failure


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError) as error:
        sys.exit(f"level: {error}")
