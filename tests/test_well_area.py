# ----------------------------------------------------------------------------
# test_well_area.py    drawn well areas and the power-down testbench
# ----------------------------------------------------------------------------

import re

import gdstk
import pytest

from conftest import ROOT

NWELL  = {"layer": 64, "datatype": 20}
DNWELL = {"layer": 64, "datatype": 18}
MET1   = {"layer": 68, "datatype": 20}


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def write_block(folder, name, shapes, child_shapes=()):
    """GDS of one block, some shapes placed through a child cell."""
    library = gdstk.Library()
    top = library.new_cell(name)
    for shape in shapes:
        top.add(shape)
    if child_shapes:
        child = library.new_cell(f"{name}_unit")
        for shape in child_shapes:
            child.add(shape)
        top.add(gdstk.Reference(child, (0, 0)))
    library.write_gds(str(folder / f"{name}.gds"))


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_overlapping_squares_merge(run_tool, tmp_path):
    # 10 um squares 5 um apart in x and y, one of them in a child cell
    write_block(tmp_path, "block", [gdstk.rectangle((0, 0), (10, 10), **NWELL)],
                [gdstk.rectangle((5, 5), (15, 15), **NWELL)])
    result = run_tool("well_area.py", tmp_path, "--block", "block")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["block_nwell_area_um2"] == pytest.approx(175.0)
    assert values["block_nwell_perim_um"] == pytest.approx(60.0)
    assert values["block_dnwell_area_um2"] == 0.0
    assert values["nwell_area_um2"] == pytest.approx(175.0)


def test_ring_counts_its_inner_edge(run_tool, tmp_path):
    # 10 um ring 2 um wide from four bars, over a deep n-well
    bars = [gdstk.rectangle((0, 0), (10, 2), **NWELL), gdstk.rectangle((0, 8), (10, 10), **NWELL),
            gdstk.rectangle((0, 0), (2, 10), **NWELL), gdstk.rectangle((8, 0), (10, 10), **NWELL)]
    write_block(tmp_path, "ring", bars + [gdstk.rectangle((1, 1), (9, 9), **DNWELL)])
    values = figures(run_tool("well_area.py", tmp_path, "--block", "ring").stdout)
    assert values["ring_nwell_area_um2"] == pytest.approx(64.0)
    assert values["ring_nwell_perim_um"] == pytest.approx(64.0)
    assert values["ring_dnwell_area_um2"] == pytest.approx(64.0)
    assert values["ring_dnwell_perim_um"] == pytest.approx(32.0)


def test_blocks_add_up(run_tool, tmp_path):
    write_block(tmp_path, "one", [gdstk.rectangle((0, 0), (10, 10), **NWELL)])
    write_block(tmp_path, "two", [gdstk.rectangle((0, 0), (4, 5), **NWELL),
                                  gdstk.rectangle((0, 0), (3, 3), **DNWELL)])
    values = figures(run_tool("well_area.py", tmp_path, "--block", "one", "--block", "two").stdout)
    assert values["nwell_area_um2"] == pytest.approx(120.0)
    assert values["nwell_perim_um"] == pytest.approx(58.0)
    assert values["dnwell_area_um2"] == pytest.approx(9.0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(run_tool, tmp_path):
    write_block(tmp_path, "one", [gdstk.rectangle((0, 0), (10, 10), **NWELL)])
    result = run_tool("well_area.py", tmp_path, "--block", "one", "--block", "absent")
    assert result.returncode != 0
    assert "no layout" in result.stderr
    assert "area_um2" not in result.stdout


def test_block_without_well_fails(run_tool, tmp_path):
    write_block(tmp_path, "bare", [gdstk.rectangle((0, 0), (10, 10), **MET1)])
    result = run_tool("well_area.py", tmp_path, "--block", "bare")
    assert result.returncode != 0
    assert "no n-well" in result.stderr


# ----------------------------------------------------------------------------
# Power-down testbench against the drawn blocks
# ----------------------------------------------------------------------------

def deck_params(path):
    params = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*([\d.eE+-]+)", path.read_text(), re.M))
    return {name: float(value) for name, value in params.items()}


def test_pd_wells_match_drawn_blocks(run_tool):
    # needs build/gds from make extract, which make test runs first
    gds = ROOT / "build" / "gds"
    result = run_tool("well_area.py", gds)
    assert result.returncode == 0, result.stderr
    drawn = figures(result.stdout)
    typed = deck_params(ROOT / "benches" / "pd.sp")
    for name in ("nwell_area", "nwell_perim", "dnwell_area", "dnwell_perim"):
        unit = "um2" if name.endswith("area") else "um"
        assert name in typed, f"pd.sp has no .param {name}"
        assert typed[name] == pytest.approx(drawn[f"{name}_{unit}"], rel=0.05), name
