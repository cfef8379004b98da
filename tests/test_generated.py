"""The committed generated netlists equal what their generators write now."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

GENERATED = [
    ("cells/cgen.py", "cells/okeref_cgen.spice"),
    ("cells/rref.py", "cells/okeref_rref.spice"),
    ("cells/tree.py", "cells/okeref_tree.spice"),
    ("benches/hazards.py", "benches/hazards.inc"),
    ("benches/probe.py", "benches/okeref_probed.inc"),
]


@pytest.mark.parametrize("script, output", GENERATED)
def test_committed_output_is_current(tmp_path, script, output):
    fresh = tmp_path / Path(output).name
    subprocess.run([sys.executable, str(ROOT / script), str(fresh)], check=True, cwd=ROOT)
    assert fresh.read_text() == (ROOT / output).read_text(), f"{output} is stale: run {script}"


def test_ladder_counts():
    text = (ROOT / "cells/okeref_rref.spice").read_text()
    assert text.count("\nxmain") == 163
    assert text.count("\nxseg") == 63 * 4
    for segment in range(1, 64):
        assert text.count(f"\nxseg{segment}_") == 4


def test_current_generator_counts():
    text = (ROOT / "cells/okeref_cgen.spice").read_text()
    assert text.count("\nxsense") == 8
    assert text.count("\nxgroup") == 40
