"""The project's own measurement of LU.b and the wide-metal spacing rules."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout/rules.py"
TECHNOLOGY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

EXPECTED = {
    "lu_far": {"LU.b"},
    "lu_near": set(),
    "lu_long_strip": {"LU.b"},
    "lu_in_nwell": set(),
    "lu_tie_on_other_net": {"LU.b"},
    "lu_hbt_ring_bare": {"LU.b"},
    "lu_hbt_ring_tied": set(),
    "lu_hbt_ring_on_other_net": {"LU.b"},
    "m1_wide_close": {"M1.e"},
    "m1_wide_close_mirrored": {"M1.e"},
    "m1_wide_spaced": set(),
    "m1_wide_short_run": set(),
    "m1_narrow_close": set(),
    "m1_huge_close": {"M1.f"},
    "m1_huge_spaced": set(),
    "m1_huge_short_run": set(),
    "m2_wide_close": {"M2.e"},
    "m2_wide_spaced": set(),
    "m2_narrow_close": set(),
    "m3_huge_close": {"M3.f"},
    "m5_wide_close_mirrored": {"M5.e"},
    "tm2_wide_close": {"TM2.bR"},
    "tm2_wide_spaced": set(),
    "tm2_wide_short_run": set(),
}


def measure(gds, top=None):
    command = [sys.executable, str(RULES), str(gds)] + ([top] if top else [])
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT)


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rule_cases")
    environment = {**os.environ, "KLAYOUT_PATH": str(TECHNOLOGY)}
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "tests/cases/rule_layouts.py"), "-rd", f"out={folder}"],
                   check=True, env=environment, cwd=ROOT)
    return folder


def test_every_case_has_an_expectation(cases):
    assert {path.stem for path in cases.glob("*.gds")} == set(EXPECTED)


@pytest.mark.parametrize("case, rules", sorted(EXPECTED.items()))
def test_case(cases, case, rules):
    result = measure(cases / f"{case}.gds")
    lines = result.stdout.strip().splitlines()
    assert {line.split()[0] for line in lines[:-1]} == rules, result.stdout
    assert lines[-1] == f"{len(lines) - 1} violations in case"
    assert result.returncode == (1 if rules else 0)


def test_missing_file(tmp_path):
    result = measure(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "can't read" in result.stdout


def test_garbled_file(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream")
    result = measure(garbled)
    assert result.returncode == 2
    assert "can't read" in result.stdout


def test_unknown_top_cell(cases):
    result = measure(cases / "lu_near.gds", "okeref_comp")
    assert result.returncode == 2
    assert "no cell okeref_comp" in result.stdout


@pytest.mark.parametrize("name", ["comp", "cgen", "rref"])
def test_drawn_cell(name):
    script = ROOT / f"layout/{name}.py"
    gds = ROOT / f"build/gds/okeref_{name}.gds"
    if not script.exists():
        pytest.skip(f"okeref_{name} is not drawn yet")
    assert gds.exists(), f"{gds.relative_to(ROOT)} is missing: run layout/{name}.py first"
    result = measure(gds, f"okeref_{name}")
    assert result.returncode == 0, result.stdout
