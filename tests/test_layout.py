"""What the capacitance-only extraction can't show, from the figures each layout script writes beside its GDS."""

import json
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ["okeref_cgen", "okeref_comp", "okeref_rref"]
CENTROID_UM = 0.1
LINK_SHARE = 1e-3


def report(cell):
    path = ROOT / "build/gds" / f"{cell}.json"
    assert path.exists(), f"{path} is missing: run make layout"
    found = json.loads(path.read_text())
    assert found["cell"] == cell
    return found


def centroid(devices):
    return sum(device["x"] for device in devices) / len(devices), sum(device["y"] for device in devices) / len(devices)


def centroid_spread(devices, groups):
    """Largest distance between the centroids of the given groups, in um."""
    points = []
    for group in groups:
        members = [device for device in devices if device["group"] == group]
        assert members, f"group {group} has no device"
        points.append(centroid(members))
    return max(((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5 for ax, ay in points for bx, by in points)


def unguarded(devices, groups):
    """Active devices of the given groups that lack a device or dummy beside them on one of four sides."""
    cells = defaultdict(set)
    for device in devices:
        cells[device["array"]].add((device["column"], device["row"]))
    missing = []
    for device in devices:
        if device["group"] not in groups:
            continue
        column, row = device["column"], device["row"]
        sides = [(column - 1, row), (column + 1, row), (column, row - 1), (column, row + 1)]
        if not all(side in cells[device["array"]] for side in sides):
            missing.append(device["name"])
    return missing


@pytest.mark.parametrize("cell", DRAWN)
def test_matched_sets_share_one_centroid(cell):
    found = report(cell)
    for groups in found["matched"]:
        spread = centroid_spread(found["devices"], groups)
        assert spread <= CENTROID_UM, f"{cell}: centroids of {groups} lie {spread:.3f} um apart"


@pytest.mark.parametrize("cell", DRAWN)
def test_every_matched_device_is_surrounded(cell):
    found = report(cell)
    groups = {group for matched in found["matched"] for group in matched}
    groups |= set(found["chains"])
    missing = unguarded(found["devices"], groups)
    assert not missing, f"{cell}: {', '.join(missing[:5])} lack a neighbour on some side"


@pytest.mark.parametrize("cell", DRAWN)
def test_chain_links_stay_under_a_thousandth(cell):
    found = report(cell)
    for name, chain in found["chains"].items():
        assert chain["ohms"] > 0 and chain["link_ohms"] >= 0, f"{cell}: chain {name} has no resistance figures"
        assert chain["link_ohms"] < LINK_SHARE * chain["ohms"], (
            f"{cell}: links of {name} are {chain['link_ohms']:.2f} ohm, over 0.1% of {chain['ohms']:.0f} ohm")


# the measures themselves, on small placements with known answers
def unit(name, group, column, row, pitch=(2.0, 3.0), array="a"):
    return {"name": name, "group": group, "array": array, "column": column, "row": row,
            "x": column * pitch[0], "y": row * pitch[1]}


def ring(active):
    """A 4 x 4 array whose centre 2 x 2 holds the given groups in order and the rest dummies."""
    centre = {(1, 1): 0, (2, 1): 1, (1, 2): 2, (2, 2): 3}
    devices = []
    for column in range(4):
        for row in range(4):
            place = centre.get((column, row))
            group = active[place] if place is not None else "dummy"
            devices.append(unit(f"d{column}{row}", group, column, row))
    return devices


def test_common_centroid_found_in_either_order():
    crossed = ring(["a", "b", "b", "a"])
    assert centroid_spread(crossed, ["a", "b"]) == pytest.approx(0.0)
    assert centroid_spread(crossed, ["b", "a"]) == pytest.approx(0.0)


def test_side_by_side_pair_has_its_offset():
    paired = ring(["a", "b", "a", "b"])
    assert centroid_spread(paired, ["a", "b"]) == pytest.approx(2.0)
    assert centroid_spread(paired, ["b", "a"]) == pytest.approx(2.0)


def test_active_devices_at_the_edge_lack_a_neighbour():
    devices = ring(["a", "b", "b", "a"])
    assert unguarded(devices, {"a", "b"}) == []
    edge = [device for device in devices if not (device["column"] == 0 and device["row"] == 1)]
    assert unguarded(edge, {"a", "b"}) == ["d11"]


def test_missing_report_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    with pytest.raises(AssertionError, match="missing"):
        report("okeref_comp")
