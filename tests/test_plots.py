"""doc/plots.py on a small tree of run folders in the format that the benches write."""

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot", "slow_cold_fast_passives")
PLOTS = ("tc", "trim", "noise", "psrr", "stability", "startup_10u", "startup_1m", "wake")
IOP = "@n.xdut.xmirror.xcascode_in1.nsg13_hv_pmos[ids] @n.xdut.xmirror.xcascode_in2.nsg13_hv_pmos[ids]"

CELLS = """* The cells of bench {bench}
* okeref_cgen, extracted by the project
.subckt okeref_cgen k iop vcn avss
.ends okeref_cgen
* okeref_rref, extracted by Magic
.subckt okeref_rref bot avss
.ends okeref_rref
* okeref_buffer: two-stage Miller buffer
.subckt okeref_buffer inp fb vout bias avdd avss
.ends okeref_buffer
"""

TABLES = {
    "tc": ("sweep.txt", f"temp-sweep v(vout) {IOP} v(avdd)", [
        "8.5e+01 1.000283e+00 9.886e-06 9.886e-06 3.3e+00",
        "2.0e+01 1.000012e+00 9.912e-06 9.912e-06 3.3e+00",
        "-4.0e+01 9.999420e-01 9.931e-06 9.931e-06 3.3e+00",
    ]),
    "noise": ("noise_density.txt", "frequency noise1.onoise_spectrum", [
        "1.0e+01 2.307e-06", "1.0e+03 3.105e-07", "1.0e+05 4.012e-08",
    ]),
    "psrr": ("supply_rejection.txt", "frequency mag(v(vout)) mag(v(xdut.inp))", [
        "1.0e+01 8.847e-05 2.113e-05", "1.0e+03 1.405e-03 4.786e-04", "1.0e+07 2.511e-01 8.913e-04",
    ]),
    "stability": ("loop_gain.txt", "frequency loop_magnitude loop_phase", [
        "1.0e+01 8.898e+04 -5.605e+01", "1.0e+06 1.291e+00 -6.502e+01", "1.0e+09 1.012e-03 -2.403e+02",
    ]),
    "startup": ("startup.txt", "time v(vout) v(avdd)", [
        "0.0e+00 0.0e+00 0.0e+00", "5.0e-06 4.102e-01 1.65e+00", "6.0e-05 9.956e-01 3.3e+00",
    ]),
    "standby": ("standby.txt", "time v(vout) v(avdd) v(stby) iop", [
        "1.0e-04 9.953e-01 3.3e+00 0.0e+00 1.98e-05", "2.0e-04 1.0e-05 3.3e+00 3.3e+00 1.0e-09",
        "4.5e-04 9.953e-01 3.3e+00 0.0e+00 1.98e-05",
    ]),
}


def folders():
    for corner in CORNERS:
        yield "noise", corner
        yield "psrr", corner
        yield "trim", corner
        for load in ("5p", "50p"):
            yield "stability", f"{corner}_cload_{load}"
        for ramp in ("10u", "1m"):
            yield "startup", f"{corner}_tramp_{ramp}"
    for corner in (*CORNERS, "sf_cold"):
        yield "standby", f"{corner}_sequence_1"
    for corner in CORNERS[:3]:
        yield "tc", corner


@pytest.fixture
def runs(tmp_path):
    for bench, point in folders():
        folder = tmp_path / "okeref/spec" / bench / point
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(CELLS.format(bench=bench))
        if bench == "trim":
            (folder / "trim_output.txt").write_text("".join(f" {code:.8e}  {0.955 + 1.45e-3 * code:.8e} \n" for code in range(64)))
            continue
        name, header, rows = TABLES[bench]
        (folder / name).write_text("\n".join([header, *rows, ""]))
        if bench == "tc":
            (folder / "command.log").write_text("aid_gmin = 3\ntc_ppm = 4.909\ncode = 35\n")
    (tmp_path / "out").mkdir()
    return tmp_path


def plots(tmp_path):
    return subprocess.run([sys.executable, str(ROOT / "doc/plots.py"), str(tmp_path / "okeref"), "--out", str(tmp_path / "out")],
                          capture_output=True, text=True)


def test_every_plot_is_written(runs):
    done = plots(runs)
    assert done.returncode == 0, done.stderr
    for name in PLOTS:
        data = (runs / "out" / f"plot_{name}.png").read_bytes()
        assert data[:8] == b"\x89PNG\r\n\x1a\n"
        assert struct.unpack(">II", data[16:24]) == (640, 400)
        assert len(data) < 100_000


@pytest.mark.parametrize("where, change, said", [
    ("noise/fast_hot/noise_density.txt", "delete", "is missing"),
    ("stability/tt_cload_50p", "delete", "is missing"),
    ("startup/tt_tramp_1m/startup.txt", "time v(vout) v(avdd)=>time v(vout)", "lacks the vector v(avdd)"),
    ("psrr/slow_cold/supply_rejection.txt", "1.405e-03=>1.405e-O3", "is no number"),
    ("psrr/tt/supply_rejection.txt", " mag(v(xdut.inp))=>", "lacks the vector mag(v(xdut.inp))"),
    ("trim/tt/trim_output.txt", "9.55000000e-01=>nan", "is not finite"),
    ("tc/tt/command.log", "code = 35=>code = 3x5", "is no number"),
    ("standby/sf_cold_sequence_1", "delete", "is missing"),
])
def test_broken_runs_fail(runs, where, change, said):
    path = runs / "okeref/spec" / where
    if change == "delete" and path.is_dir():
        shutil.rmtree(path)
    elif change == "delete":
        path.unlink()
    else:
        old, new = change.split("=>")
        path.write_text(path.read_text().replace(old, new, 1))
    done = plots(runs)
    assert done.returncode != 0
    assert said in done.stderr
    assert not list((runs / "out").iterdir())
