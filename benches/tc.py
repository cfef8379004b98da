#!/usr/bin/env python3
"""Box-method temperature coefficient after trim at 27 C and 3.3 V."""

import sys

from ngspice_pipe import IOP, Ngspice, SimulationError, check_iop, environment, iop_ua, number, write_deck
from okeref.tcbox import TcBoxError, box_tc
from okeref.tckink import TcKinkError, kink_uv
from okeref.trim import MEASURE_CODE, TrimError, code_for

TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 3.3
SWEEP = (-40, 85, 5)


def main():
    supply = number("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
    lines = [".option klu", f".param supply={TRIM_SUPPLY}", "vavdd avdd 0 {supply}"]
    deck = write_deck("tc", "Okeref temperature coefficient", lines, saves=("v(vout)", *IOP, "v(avdd)"))

    with Ngspice(deck) as spice:
        # The production trim's code from its reading at code 32. Its second reading, the verify,
        # is the level bench's figure and moves nothing here, so it is not solved again.
        spice.apply(MEASURE_CODE)
        vout32, *iop = spice.operating_point(TRIM_TEMPERATURE, "v(vout)", *IOP)
        currents = [iop_ua(*iop)]
        check_iop(currents, " at the trim")
        code = code_for(number("v(vout)", vout32))

        spice.apply(code)
        spice.send(f"alter vavdd dc={supply}")
        temperatures, vout, *iop, avdd = spice.temperature_rising(*SWEEP, ("v(vout)", *IOP, "v(avdd)"), "sweep.txt")
        spice.print_aids()
    if any(abs(value - supply) > 1e-6 for value in avdd):
        raise SimulationError(f"the sweep ran at {avdd[0]} V, not at the corner's {supply} V")

    iop = [(first + second) * 1e6 for first, second in zip(*iop)]
    kink, kink_temperature = kink_uv(temperatures, vout)
    print(f"tc_ppm = {box_tc(temperatures, vout):.3f}")
    print(f"kink_uv = {kink:.3f}")
    print(f"kink_temp_c = {kink_temperature:g}")
    print(f"code = {code}")
    print(f"vout_min_v = {min(vout):.6f}")
    print(f"vout_max_v = {max(vout):.6f}")
    print(f"iop_min_ua = {min(iop):.4f}")
    print(f"iop_max_ua = {max(iop):.4f}")
    check_iop(currents + iop)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, TcBoxError, TcKinkError) as error:
        sys.exit(f"tc: {error}")
