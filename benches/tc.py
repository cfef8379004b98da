#!/usr/bin/env python3
"""Box-method temperature coefficient after trim at 27 C and 3.3 V."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ngspice_pipe import IOP, Ngspice, SimulationError, environment, iop_outside, iop_ua, number, write_deck  # noqa: E402
from okeref.tcbox import TcBoxError, box_tc  # noqa: E402
from okeref.trim import LevelOutOfRange, TrimError, trim  # noqa: E402

TRIM_TEMPERATURE = 27
TRIM_SUPPLY = 3.3
SWEEP = (85, -40, -5)


def main():
    supply = number("SIGNOFF_VDD", environment("SIGNOFF_VDD"))
    lines = [f".param supply={TRIM_SUPPLY}", "vavdd avdd 0 {supply}"]
    deck = write_deck("tc", "Okeref temperature coefficient", lines, saves=("v(vout)", IOP, "v(avdd)"))
    currents = []

    with Ngspice(deck) as spice:

        def measure():
            vout, iop = spice.operating_point(TRIM_TEMPERATURE, "v(vout)", IOP)
            currents.append(iop_ua(iop))
            return vout

        try:
            result = trim(measure, spice.apply)
        except LevelOutOfRange as caught:
            result = caught.result
        except TrimError:
            outside = iop_outside(currents)
            if outside:
                raise SimulationError(f"I_op of {outside[0]:.2f} uA at the trim lies outside 20 uA +-20%") from None
            raise

        # Sweep from hot to cold. A sweep's first point starts from nothing, and that start
        # failed at -40 C where it converges at 85 C.
        spice.send(f"alter vavdd dc={supply}")
        temperatures, vout, iop, avdd = spice.temperature_sweep(*SWEEP, "v(vout)", IOP, "v(avdd)")
    if any(abs(value - supply) > 1e-6 for value in avdd):
        raise SimulationError(f"the sweep ran at {avdd[0]} V, not at the corner's {supply} V")

    temperatures, vout, iop = temperatures[::-1], vout[::-1], [value * 1e6 for value in iop[::-1]]
    print(f"tc_ppm = {box_tc(temperatures, vout):.3f}")
    print(f"code = {result.code}")
    print(f"vout_min_v = {min(vout):.6f}")
    print(f"vout_max_v = {max(vout):.6f}")
    print(f"iop_min_ua = {min(iop):.4f}")
    print(f"iop_max_ua = {max(iop):.4f}")

    outside = iop_outside(currents + iop)
    if outside:
        raise SimulationError(f"I_op of {outside[0]:.2f} uA lies outside 20 uA +-20%, so the loop is on a wrong operating point")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, TrimError, TcBoxError) as error:
        sys.exit(f"tc: {error}")
