#!/usr/bin/env python3
"""Trimmed output level through the production trim procedure."""

import sys

from ngspice_pipe import Ngspice, SimulationError, check_iop, environment, trim_part, write_deck
from okeref.trim import CodeOutOfRange, TrimError


def main():
    temperature = environment("SIGNOFF_TEMP")
    deck = write_deck("level", "Okeref trimmed level", [".option klu", "vavdd avdd 0 {vdd}"])
    with Ngspice(deck) as spice:
        result, currents, failure = trim_part(spice, temperature)
        spice.print_aids()

    # figures first, then the verdict on the run
    if result:
        print(f"vout_v = {result.vout:.6f}")
        print(f"code = {result.code}")
        print(f"vout_code32_v = {result.vout_code32:.6f}")
    elif isinstance(failure, CodeOutOfRange):
        print(f"vout_code32_v = {failure.vout_code32:.6f}")
    if currents:
        print(f"iop_ua = {currents[-1]:.4f}")

    check_iop(currents)
    if failure:
        raise failure


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError) as error:
        sys.exit(f"level: {error}")
