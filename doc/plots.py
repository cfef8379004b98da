"""Writes doc/plot_*.png, the datasheet's curves, from the run folders of signoff run signoff/okeref.toml."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
COMMAND = "signoff run signoff/okeref.toml"
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_cold_fast_passives")
TC_CORNERS = ("tt", "slow_cold", "fast_hot")
LOADS = ("5p", "50p")
RAMPS = {"10u": ("10 us", 1e6, "us"), "1m": ("1 ms", 1e3, "ms")}
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red", "slow_cold_fast_passives": "tab:green", "sf_cold": "tab:purple"}
WAKE_CORNERS = (*CORNERS, "sf_cold")
SEQUENCE = "1"
SIZE_INCHES = (6.4, 4.0)
DPI = 100
LIMIT_BYTES = 100_000


class PlotError(RuntimeError):
    pass


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path} line {line}: {text!r} is no number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path} line {line}: {text} is not finite")
    return value


def table(folder, name, vectors, rows=None):
    """The columns of a wrdata table by name, the scale first. Without vectors the table has no header."""
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    lines = [(index, line.split()) for index, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if vectors:
        if not lines:
            raise PlotError(f"{path} is empty")
        header = lines.pop(0)[1]
        missing = [vector for vector in vectors if vector not in header]
        if missing:
            raise PlotError(f"{path} lacks the vector {', '.join(missing)} (it holds {' '.join(header)})")
        if header[0] != vectors[0]:
            raise PlotError(f"{path} has the scale {header[0]}, not {vectors[0]}")
        places = [header.index(vector) for vector in vectors]
        width = len(header)
    else:
        places, width = [0, 1], 2
    if rows is not None and len(lines) != rows:
        raise PlotError(f"{path} holds {len(lines)} rows, not {rows}")
    if len(lines) < 2:
        raise PlotError(f"{path} holds {len(lines)} rows, too few for a curve")
    values = []
    for index, words in lines:
        if len(words) != width:
            raise PlotError(f"{path} line {index} holds {len(words)} numbers, not {width}")
        values.append([number(path, index, words[place]) for place in places])
    return [list(column) for column in zip(*values)]


def printed(folder, name, figures):
    """Figures that a command bench printed as 'name = number' in its log."""
    path = folder / name
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    found = {}
    for index, line in enumerate(path.read_text().splitlines(), 1):
        if match := re.fullmatch(r"\s*(\w+) = (\S+)\s*", line):
            found[match[1]] = (index, match[2])
    missing = [figure for figure in figures if figure not in found]
    if missing:
        raise PlotError(f"{path} prints no {', '.join(missing)}")
    return [number(path, *found[figure]) for figure in figures]


def netlist(folder):
    """The blocks a run simulated from extracted netlists, from the cells.spice that signoff wrote for it."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    text = path.read_text()
    cells = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if not cells:
        raise PlotError(f"{path} defines no cell")
    extracted = sorted(set(re.findall(r"(?m)^\* (\S+), extracted by ", text)) & set(cells))
    return tuple(extracted), len(cells)


class Bench:
    """The run folders of one bench at its corners, and at each value of one condition where it has one."""

    def __init__(self, root, name, corners, condition="", values=()):
        self.name, self.corners, self.condition, self.values = name, corners, condition, values
        self.folders = {}
        for corner in corners:
            for value in values or [None]:
                point = f"{corner}_{condition}_{value}" if condition else corner
                folder = root / "spec" / name / point
                if not folder.is_dir():
                    raise PlotError(f"{folder} is missing: the plot of bench {name} needs the point {point}")
                self.folders[corner, value] = folder
        kinds = {netlist(folder) for folder in self.folders.values()}
        if len(kinds) != 1:
            raise PlotError(f"the points of bench {name} simulated different netlists")
        self.extracted, self.count = kinds.pop()

    def folder(self, corner, value=None):
        return self.folders[corner, value]

    def footnote(self, what=""):
        if not self.extracted:
            source = "every block from its schematic"
        elif len(self.extracted) == self.count:
            source = "every block from its extracted netlist"
        else:
            names = " and ".join([", ".join(self.extracted[:-1]), self.extracted[-1]] if len(self.extracted) > 1 else self.extracted)
            others = self.count - len(self.extracted)
            source = f"{names} extracted (capacitance only), " + ("the other block from its schematic" if others == 1 else f"the other {others} blocks from their schematics")
        points = f"corners {', '.join(self.corners)}"
        if self.condition:
            points += f" at {self.condition} = {' and '.join(self.values)}"
        return f"{COMMAND}, bench {self.name}, {points}{what}\n{source}"


def figure(rows=1):
    chart, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return chart, [row[0] for row in axes]


def legend(axes, **options):
    axes.legend(fontsize=7, frameon=False, **options)


class Plot:
    """One file: its bench, its title, the curves read from the run folders and how to draw them."""

    def __init__(self, name, bench, title, draw, curves, what="", rows=1):
        self.name, self.bench, self.title, self.draw, self.curves, self.what, self.rows = name, bench, title, draw, curves, what, rows

    def write(self, folder):
        chart, axes = figure(self.rows)
        self.draw(axes, self.curves)
        footnote = self.bench.footnote(self.what)
        chart.suptitle(self.title, fontsize=10)
        chart.text(0.01, 0.01, footnote, fontsize=6.5, color="0.3", va="bottom")
        chart.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.2, hspace=0.12)
        for each in chart.axes:
            each.grid(True, which="both", color="0.88", linewidth=0.5)
            each.tick_params(labelsize=8)
        path = folder / f"plot_{self.name}.png"
        metadata = {"Software": "doc/plots.py", "Source": footnote.replace("\n", ", ")}
        chart.savefig(path, dpi=DPI, metadata=metadata)
        plt.close(chart)
        size = path.stat().st_size
        if size > LIMIT_BYTES:
            raise PlotError(f"{path} is {size} bytes, over {LIMIT_BYTES}")
        return path


def temperature(root):
    bench = Bench(root, "tc", TC_CORNERS)
    curves = []
    for corner in TC_CORNERS:
        temperatures, vout = table(bench.folder(corner), "sweep.txt", ["temp-sweep", "v(vout)"])
        tc_ppm, code = printed(bench.folder(corner), "command.log", ["tc_ppm", "code"])
        curves.append((corner, f"{corner}, code {code:.0f}, {tc_ppm:.1f} ppm/C", temperatures, vout))
    return Plot("tc", bench, "Output against temperature after trim at 27 C and 3.3 V", draw_temperature, curves, ", nominal devices")


def draw_temperature(axes, curves):
    for corner, label, temperatures, vout in curves:
        axes[0].plot(temperatures, vout, color=COLOURS[corner], label=label)
    axes[0].set_xlabel("Temperature (C)", fontsize=8)
    axes[0].set_ylabel("Output (V)", fontsize=8)
    axes[0].ticklabel_format(axis="y", useOffset=False)
    legend(axes[0])


def trim(root):
    bench = Bench(root, "trim", CORNERS)
    curves = []
    for corner in CORNERS:
        # The trim deck sets no wr_vecnames, so its table is code and output without a header.
        codes, vout = table(bench.folder(corner), "trim_output.txt", None, rows=64)
        if codes != [float(code) for code in range(64)]:
            raise PlotError(f"{bench.folder(corner) / 'trim_output.txt'} does not hold the codes 0 to 63 in order")
        curves.append((corner, codes, vout))
    return Plot("trim", bench, "Output at every trim code, at the corner's supply and temperature", draw_trim, curves)


def draw_trim(axes, curves):
    for corner, codes, vout in curves:
        axes[0].plot(codes, vout, color=COLOURS[corner], marker=".", markersize=3, linewidth=0.8, label=corner)
    axes[0].set_xlabel("Trim code", fontsize=8)
    axes[0].set_ylabel("Output (V)", fontsize=8)
    axes[0].set_xlim(0, 63)
    legend(axes[0])


def noise(root):
    bench = Bench(root, "noise", CORNERS)
    curves = []
    for corner in CORNERS:
        frequency, density = table(bench.folder(corner), "noise_density.txt", ["frequency", "noise1.onoise_spectrum"])
        curves.append((corner, frequency, [value * 1e9 for value in density]))
    return Plot("noise", bench, "Output noise density at code 32 into 20 pF", draw_noise, curves)


def draw_noise(axes, curves):
    for corner, frequency, density in curves:
        axes[0].loglog(frequency, density, color=COLOURS[corner], label=corner)
    axes[0].set_xlabel("Frequency (Hz)", fontsize=8)
    axes[0].set_ylabel("Output noise (nV/rtHz)", fontsize=8)
    legend(axes[0])


def psrr(root):
    bench = Bench(root, "psrr", CORNERS)
    curves = []
    for corner in CORNERS:
        path = bench.folder(corner) / "supply_rejection.txt"
        frequency, vout, inp = table(bench.folder(corner), "supply_rejection.txt", ["frequency", "mag(v(vout))", "mag(v(xdut.inp))"])
        if min(vout + inp) <= 0:
            raise PlotError(f"{path} holds a gain of zero or less")
        curves.append((corner, frequency, [-20 * math.log10(value) for value in vout], [-20 * math.log10(value) for value in inp]))
    return Plot("psrr", bench, "Supply rejection at code 32 into 20 pF, vout solid, buffer input dashed", draw_psrr, curves)


def draw_psrr(axes, curves):
    for corner, frequency, vout, inp in curves:
        axes[0].semilogx(frequency, vout, color=COLOURS[corner], label=corner)
        axes[0].semilogx(frequency, inp, "--", color=COLOURS[corner], linewidth=0.7)
    axes[0].axvspan(10e3, 250e3, color="0.94", zorder=0)
    axes[0].set_xlabel("Frequency (Hz), the row band shaded", fontsize=8)
    axes[0].set_ylabel("Supply rejection (dB)", fontsize=8)
    legend(axes[0])


def loop(root):
    bench = Bench(root, "stability", CORNERS, "cload", LOADS)
    curves = []
    for corner in CORNERS:
        for load in LOADS:
            folder = bench.folder(corner, load)
            frequency, magnitude, phase = table(folder, "loop_gain.txt", ["frequency", "loop_magnitude", "loop_phase"])
            if min(magnitude) <= 0:
                raise PlotError(f"{folder / 'loop_gain.txt'} holds a magnitude of zero or less")
            curves.append((corner, load, frequency, [20 * math.log10(value) for value in magnitude], phase))
    return Plot("stability", bench, "Buffer loop gain at code 32, 5 pF solid, 50 pF dashed", draw_loop, curves, rows=2)


def draw_loop(axes, curves):
    gain_axes, phase_axes = axes
    for corner, load, frequency, gain, phase in curves:
        style = "-" if load == LOADS[0] else "--"
        label = corner if load == LOADS[0] else None
        gain_axes.semilogx(frequency, gain, style, color=COLOURS[corner], linewidth=0.9, label=label)
        phase_axes.semilogx(frequency, phase, style, color=COLOURS[corner], linewidth=0.9)
    gain_axes.axhline(0, color="0.5", linewidth=0.6)
    gain_axes.set_ylabel("Loop gain (dB)", fontsize=8)
    phase_axes.set_ylabel("Phase (deg)", fontsize=8)
    phase_axes.set_xlabel("Frequency (Hz)", fontsize=8)
    legend(gain_axes, ncol=2)


def startup(root, ramp):
    words, scale, unit = RAMPS[ramp]
    bench = Bench(root, "startup", CORNERS, "tramp", (ramp,))
    curves = []
    for corner in CORNERS:
        time, vout, avdd = table(bench.folder(corner, ramp), "startup.txt", ["time", "v(vout)", "v(avdd)"])
        curves.append((corner, unit, [value * scale for value in time], vout, avdd))
    return Plot(f"startup_{ramp}", bench, f"Start-up with a {words} supply ramp from 0 V, code 32 into 20 pF", draw_startup, curves)


def draw_startup(axes, curves):
    for corner, unit, time, vout, avdd in curves:
        axes[0].plot(time, vout, color=COLOURS[corner], linewidth=1, label=corner)
        axes[0].plot(time, avdd, "--", color=COLOURS[corner], linewidth=0.7)
    axes[0].set_xlabel(f"Time ({unit})", fontsize=8)
    axes[0].set_ylabel("Output solid, avdd dashed (V)", fontsize=8)
    legend(axes[0])


def wake(root):
    bench = Bench(root, "standby", WAKE_CORNERS, "sequence", (SEQUENCE,))
    curves = []
    for corner in WAKE_CORNERS:
        time, vout, stby = table(bench.folder(corner, SEQUENCE), "standby.txt", ["time", "v(vout)", "v(stby)"])
        curves.append((corner, [value * 1e6 for value in time], vout, stby))
    return Plot("wake", bench, "Entry into standby, a wake after 200 us and a 2 us standby pulse, code 32 into 20 pF", draw_wake, curves)


def draw_wake(axes, curves):
    for corner, time, vout, stby in curves:
        axes[0].plot(time, vout, color=COLOURS[corner], linewidth=1, label=corner)
        axes[0].plot(time, [value / 4 for value in stby], ":", color=COLOURS[corner], linewidth=0.7)
    axes[0].set_xlabel("Time (us)", fontsize=8)
    axes[0].set_ylabel("Output solid, stby / 4 dotted (V)", fontsize=8)
    legend(axes[0])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", type=Path, default=ROOT / "build/signoff/okeref",
                        help="run folder root of signoff run signoff/okeref.toml (default build/signoff/okeref)")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNG files (default doc)")
    arguments = parser.parse_args()
    if not (arguments.root / "spec").is_dir():
        raise PlotError(f"{arguments.root / 'spec'} is missing, and {COMMAND} writes it")
    if not arguments.out.is_dir():
        raise PlotError(f"{arguments.out} is no folder")

    # Every table is read before the first file is written, so a failed run leaves no partial set.
    plots = [temperature(arguments.root), trim(arguments.root), noise(arguments.root), psrr(arguments.root), loop(arguments.root)]
    plots += [startup(arguments.root, ramp) for ramp in RAMPS]
    plots.append(wake(arguments.root))
    for plot in plots:
        print(f"wrote {plot.write(arguments.out)}")


if __name__ == "__main__":
    try:
        main()
    except PlotError as error:
        sys.exit(f"plots.py: {error}")
