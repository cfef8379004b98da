"""ngspice in pipe mode, so that one process keeps its mismatch draw across trim codes."""

import math
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from okeref.trim import LevelOutOfRange, TrimError, trim  # noqa: E402

# I_op in the mirror's input branch, two units in parallel
IOP = ("@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids]", "@n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]")
IOP_RANGE_UA = (16.0, 24.0)

MARK = "@@ready"
VALUE = re.compile(r"^(\S+) = (\S+)$")
TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
FAILURE = re.compile(r"\berror\b|aborted|interrupted|transient op started|no convergence|timestep too small", re.IGNORECASE)

# the last aid that ngspice announces before an operating point converges
AIDS = (("source", "Starting source stepping"), ("gmin", "gmin stepping"))
GMIN_FACTOR = 3

# the held start of benches/held.inc
RELEASE = "vrelease"
RELEASE_END = 11


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set, so this bench must run under signoff")
    return value


def write_deck(name, title, lines, saves=("v(vout)", *IOP), whole=True):
    """A deck of the corner's models and cells, with the whole reference on its pins unless whole is false."""
    deck = Path(environment("SIGNOFF_DIR")) / f"{name}.sp"
    text = [
        title,
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        # ngspice finds dut.inc's own ../cells/okeref.spice relative to dut.inc, wherever the deck lies
        *([f".include {ROOT / 'benches' / 'dut.inc'}", f".include {ROOT / 'benches' / 'held.inc'}"] if whole else []),
        *lines,
        f".save {' '.join(saves)}",
        ".end",
        "",
    ]
    deck.write_text("\n".join(text))
    return deck


def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{name} = {text!r} is no number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{name} = {text} is not finite")
    return value


class Ngspice:
    def __init__(self, deck, osdi=None):
        self.deck = Path(deck)
        self.log = open(self.deck.with_suffix(".log"), "w")
        # a compiled model must be loaded before the circuit is read
        self.process = subprocess.Popen(
            ["ngspice", "-p", *([] if osdi else [self.deck.name])],
            cwd=self.deck.parent,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        self.code = None
        self.aids = Counter({"direct": 0, "gmin": 0, "source": 0, "cold_start": 0, "retry": 0, "held": 0, "unheld": 0})
        # write_deck includes the held start in every whole-circuit deck that wants it
        self.held = "held.inc" in self.deck.read_text()

        # A failed operating point would fall back on a transient one, which can leave the
        # self-biased loop anywhere. optran with a zero step turns that fallback off.
        self.send("set num_threads=1", "set wr_singlescale", "set wr_vecnames")
        if osdi:
            self.send(f"osdi {osdi}", f"source {self.deck.name}")
        self.send("optran 1 1 1 0 0 0")

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def send(self, *commands):
        """Run commands and return ngspice's output lines, failing on any error it reports."""
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {MARK}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice ended early, see {self.log.name}") from None

        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line.rstrip("\n"))
        self.log.flush()

        failed = [line.strip() for line in lines if FAILURE.search(line)]
        if failed:
            raise SimulationError(f"ngspice failed on {' / '.join(commands)}: {failed[0]}")
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice ended early, see {self.log.name}")
        return lines

    def solve(self, *commands):
        """Run an analysis from a fresh plot and count the aid its operating point needed."""
        lines = self.send("destroy all", *commands)
        text = "\n".join(lines)
        self.aids[next((aid for aid, note in AIDS if note in text), "direct")] += 1
        return lines

    def apply(self, code):
        if code != self.code:
            self.send(f"alter vcode dc={code}")
            self.code = code

    def operating_point(self, temperature, *vectors):
        """Return the text of each vector at an operating point, from a held start where the deck has one."""
        if self.held:
            try:
                point = self.held_point(temperature, vectors)
                self.aids["held"] += 1
                return point
            except SimulationError:
                self.aids["unheld"] += 1
        return self.unheld_point(temperature, vectors)

    def held_point(self, temperature, vectors):
        """The last point of the held start's release sweep, where no tie is left."""
        table = self.deck.with_name("held.txt")
        table.unlink(missing_ok=True)
        lines = self.solve(
            f"option temp={temperature}", f"dc {RELEASE} 0 {RELEASE_END} 1", f"wrdata {table.name} {' '.join(vectors)}"
        )
        self.check_temperature(lines, temperature)
        rows = [line.split() for line in table.read_text().splitlines() if line.strip()] if table.exists() else []
        if not rows or rows[0] != ["v-sweep", *vectors] or len(rows) != RELEASE_END + 2:
            raise SimulationError(f"{table.name} does not hold the {RELEASE_END + 1} points of the release")
        release, *values = rows[-1]
        if number(RELEASE, release) != RELEASE_END:
            raise SimulationError(f"the release ended at {release}, not at {RELEASE_END}")
        return values

    def unheld_point(self, temperature, vectors):
        """An operating point from nothing.

        Gmin stepping by a factor of 3, the options' setting, failed at one mismatch sample at ss, -40 C, where
        ngspice's default of 10 failed too and 2 passed, so a failed point is solved once more at each of 10
        and 2, counted by aid_retry, and the options' factor is set back.
        """
        analysis = (f"option temp={temperature}", "op", f"print {' '.join(vectors)}")
        for factor in (None, 10, 2):
            try:
                if factor is None:
                    lines = self.solve(*analysis)
                else:
                    self.aids["retry"] += 1
                    lines = self.solve(f"option gminfactor={factor}", *analysis)
                break
            except SimulationError:
                if factor == 2:
                    raise
            finally:
                if factor is not None:
                    self.send(f"option gminfactor={GMIN_FACTOR}")
        self.check_temperature(lines, temperature)
        values = dict(match.groups() for line in lines if (match := VALUE.match(line.strip())))
        missing = [vector for vector in vectors if vector not in values]
        if missing:
            raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
        return [values[vector] for vector in vectors]

    @staticmethod
    def check_temperature(lines, temperature):
        simulated = [float(match.group(1)) for line in lines if (match := TEMPERATURE.search(line))]
        if not simulated or abs(simulated[-1] - float(temperature)) > 1e-6:
            raise SimulationError(f"the analysis ran at {simulated} C, not {temperature} C")

    def temperature_sweep(self, start, stop, step, *vectors, name="sweep.txt"):
        """Return the temperatures and each vector of a DC temperature sweep as lists of floats."""
        points = round((stop - start) / step) + 1
        return self.table(f"dc temp {start} {stop} {step}", "temp-sweep", points, vectors, name)

    def temperature_rising(self, cold, hot, step, vectors, name, outer="", blocks=1):
        """A DC temperature sweep, inner to an optional outer sweep, returned from cold to hot in each block.

        The sweep runs from hot to cold. Where the deck has the held start, it begins one step above hot with
        the ties on, drops them at hot and keeps the points from hot down. Otherwise, or where that fails, its
        first point starts from nothing, which is about twice as fast at 85 C as at -40 C. On sf transistors
        that start at 85 C fails at about a quarter of the trim codes and never at -40 C, so a failed sweep
        runs once more from the cold end, and aid_cold_start counts it. All of them find the same solutions.
        """
        inner = round((hot - cold) / step) + 1
        if self.held and not outer:
            try:
                self.send(f"alter {RELEASE} dc={RELEASE_END + 1}")
                columns = self.table(f"dc temp {hot + step} {cold} {-step}", "temp-sweep", inner + 1, vectors, name)
                self.aids["held"] += 1
                return [column[1:][::-1] for column in columns]
            except SimulationError:
                self.aids["unheld"] += 1
            finally:
                self.send(f"alter {RELEASE} dc={RELEASE_END}")
        try:
            columns = self.table(f"dc temp {hot} {cold} {-step}{outer}", "temp-sweep", inner * blocks, vectors, name)
        except SimulationError:
            self.aids["cold_start"] += 1
            return self.table(f"dc temp {cold} {hot} {step}{outer}", "temp-sweep", inner * blocks, vectors, name)
        return [[value for block in range(blocks) for value in column[block * inner:(block + 1) * inner][::-1]] for column in columns]

    def table(self, analysis, scale, points, vectors, name):
        """Run an analysis and return its scale and each vector, as written by wrdata, as lists of floats."""
        table = self.deck.with_name(name)
        table.unlink(missing_ok=True)
        self.solve(analysis, f"wrdata {table.name} {' '.join(vectors)}")
        if not table.exists():
            raise SimulationError(f"ngspice wrote no table for {analysis}")

        rows = [line.split() for line in table.read_text().splitlines() if line.strip()]
        if not rows or rows[0] != [scale, *vectors]:
            raise SimulationError(f"{name} starts with {rows[:1]}, not the vectors asked for")
        if len(rows) - 1 != points or any(len(row) != len(vectors) + 1 for row in rows[1:]):
            raise SimulationError(f"{name} holds {len(rows) - 1} rows, not {points}")
        columns = list(zip(*rows[1:]))
        names = [scale, *vectors]
        return [[number(name, text) for text in column] for name, column in zip(names, columns)]

    def values(self, *vectors):
        """Print vectors of the current plot and return them as floats."""
        lines = self.send(f"print {' '.join(vectors)}")
        found = dict(match.groups() for line in lines if (match := VALUE.match(line.strip())))
        missing = [vector for vector in vectors if vector not in found]
        if missing:
            raise SimulationError(f"ngspice printed no value for {', '.join(missing)}")
        return [number(vector, found[vector]) for vector in vectors]

    def print_aids(self):
        for aid, count in self.aids.items():
            print(f"aid_{aid} = {count}")


def iop_ua(*texts):
    return sum(number(name, text) for name, text in zip(IOP, texts)) * 1e6


def iop_outside(values_ua):
    low, high = IOP_RANGE_UA
    return [value for value in values_ua if not low <= value <= high]


def check_iop(values_ua, where=""):
    outside = iop_outside(values_ua)
    if outside:
        raise SimulationError(f"I_op of {outside[0]:.2f} uA{where} lies outside 20 uA +-20%, so the loop is on a wrong operating point")


def trim_part(spice, temperature):
    """Production trim through ngspice at one temperature.

    Returns the trim result (None where no code could be found), every I_op read on the way, and the
    trim's own failure, so that a bench prints its figures before it judges the run.
    """
    currents = []

    def measure():
        vout, *iop = spice.operating_point(temperature, "v(vout)", *IOP)
        currents.append(iop_ua(*iop))
        return vout

    try:
        return trim(measure, spice.apply), currents, None
    except LevelOutOfRange as caught:
        return caught.result, currents, None
    except TrimError as caught:
        return None, currents, caught
