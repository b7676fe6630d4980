# ----------------------------------------------------------------------------
# test_gmid.py    gm/ID extraction, table reading and lookup checks
# ----------------------------------------------------------------------------

import os
import shutil

import numpy as np
import pytest

import gmid

THERMAL = 0.025852
SLOPE_N = 1.3
VT      = 0.45


def grid(first=0.0, last=1.8, step=0.005):
    return np.round(np.arange(first, last + step / 2, step), 6)


def block_from(vgs, current, vds=0.4, width=10.0):
    gm, gm_id = gmid.gm_id_from_iv(vgs, current)
    return {"vds": np.full(vgs.size, vds), "vgs": vgs, "id": current,
            "id_w": current / width, "gm": gm, "gm_id": gm_id,
            "gds": 0.05 * current, "cgg": np.full(vgs.size, 1e-14)}


# ----------------------------------------------------------------------------
# gm/ID from ID
# ----------------------------------------------------------------------------

def test_square_law():
    vgs = grid(0.5, 1.8)
    _, gm_id = gmid.gm_id_from_iv(vgs, 2e-4 * (vgs - VT) ** 2)
    strong = vgs - VT >= 0.2
    expected = 2 / (vgs[strong] - VT)
    assert np.all(np.abs(gm_id[strong] / expected - 1) < 0.01)


def test_exponential():
    vgs = grid(0.0, 0.4)
    _, gm_id = gmid.gm_id_from_iv(vgs, 1e-12 * np.exp(vgs / (SLOPE_N * THERMAL)))
    assert np.all(np.abs(gm_id * SLOPE_N * THERMAL - 1) < 0.01)


def test_double_current_keeps_gm_id():
    vgs = grid(0.5, 1.8)
    current = 2e-4 * (vgs - VT) ** 2
    gm, gm_id = gmid.gm_id_from_iv(vgs, current)
    gm_double, gm_id_double = gmid.gm_id_from_iv(vgs, 2 * current)
    np.testing.assert_allclose(gm_id_double, gm_id, rtol=1e-12)
    np.testing.assert_allclose(gm_double, 2 * gm, rtol=1e-12)


def test_double_slope_doubles_gm_id():
    vgs = grid(0.0, 0.2)
    _, gm_id = gmid.gm_id_from_iv(vgs, 1e-12 * np.exp(vgs / (SLOPE_N * THERMAL)))
    _, gm_id_steep = gmid.gm_id_from_iv(vgs, 1e-12 * np.exp(2 * vgs / (SLOPE_N * THERMAL)))
    assert np.all(np.abs(gm_id_steep * SLOPE_N * THERMAL / 2 - 1) < 0.01)
    np.testing.assert_allclose(gm_id_steep / gm_id, 2, rtol=0.01)


def test_non_uniform_grid():
    vgs = np.sort(np.concatenate((grid(0.6, 1.8, 0.01), grid(0.605, 1.0, 0.01))))
    _, gm_id = gmid.gm_id_from_iv(vgs, 2e-4 * (vgs - VT) ** 2)
    np.testing.assert_allclose(gm_id, 2 / (vgs - VT), rtol=0.01)


@pytest.mark.parametrize("case", ["decreasing", "short", "zero", "nan"])
def test_bad_iv_fails(case):
    vgs = grid(0.5, 1.0)
    current = 2e-4 * (vgs - VT) ** 2
    if case == "decreasing":
        vgs = vgs.copy()
        vgs[[10, 11]] = vgs[[11, 10]]
    elif case == "short":
        vgs, current = vgs[:5], current[:5]
    elif case == "zero":
        current = current.copy()
        current[3] = 0.0
    else:
        current = current.copy()
        current[3] = np.nan
    with pytest.raises(gmid.GmidError):
        gmid.gm_id_from_iv(vgs, current)


# ----------------------------------------------------------------------------
# Sweep and table files
# ----------------------------------------------------------------------------

CGG = "@m.xm1.msky130_fd_pr__nfet_01v8[cgg]"


def test_sweep_missing_file(tmp_path):
    with pytest.raises(gmid.GmidError, match="cannot read"):
        gmid.read_sweep(tmp_path / "absent.txt", ["i(vds)"])


def test_sweep_garbled(cases):
    with pytest.raises(gmid.GmidError, match="not a number"):
        gmid.read_sweep(cases / "sweep_garbled.txt", ["i(vds)", CGG])


def test_sweep_non_monotonic(cases):
    with pytest.raises(gmid.GmidError, match="not strictly increasing"):
        gmid.read_sweep(cases / "sweep_nonmonotonic.txt", ["i(vds)", CGG])


def test_sweep_too_few_points(cases):
    with pytest.raises(gmid.GmidError, match="need at least"):
        gmid.read_sweep(cases / "sweep_short.txt", ["i(vds)", CGG])


def test_sweep_missing_column(cases, tmp_path):
    good = tmp_path / "good.txt"
    lines = (cases / "sweep_nonmonotonic.txt").read_text().splitlines()
    rows = sorted(lines[1:], key=lambda line: float(line.split()[0]))
    good.write_text("\n".join([lines[0], *rows]) + "\n")
    sweep, columns = gmid.read_sweep(good, ["i(vds)", CGG], rows=30)
    assert sweep.size == 30 and columns["i(vds)"][0] < 0
    with pytest.raises(gmid.GmidError, match="no column"):
        gmid.read_sweep(good, ["i(vds)", "@m.xm1.msky130_fd_pr__nfet_01v8[gds]"])
    with pytest.raises(gmid.GmidError, match="expected 361"):
        gmid.read_sweep(good, ["i(vds)"], rows=361)


def test_table_garbled(cases):
    with pytest.raises(gmid.GmidError, match="not a number"):
        gmid.read_table(cases / "table_garbled.csv")


def test_table_round_trip(tmp_path):
    vgs = grid(0.0, 0.4)
    blocks = [block_from(vgs, 1e-12 * np.exp(vgs / (SLOPE_N * THERMAL)), vds)
              for vds in (0.4, 0.9)]
    path = tmp_path / "nfet_01v8_L0.15.csv"
    gmid.write_table(path, blocks)
    table = gmid.read_table(path)
    assert sorted(table) == [0.4, 0.9]
    np.testing.assert_allclose(table[0.9]["gm_id"], blocks[1]["gm_id"], rtol=1e-8)


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def humped_block(low_peak, high_peak):
    """gm/ID with a low-vgs hump and a high-vgs branch of unequal tops."""
    vgs = grid(0.0, 1.8)
    bump = low_peak * np.exp(-((vgs - 0.2) / 0.08) ** 2)
    rise = np.clip((vgs - 0.45) / 0.15, 0, 1) * high_peak
    fall = high_peak / (1 + ((vgs - 0.6) / 0.15) ** 2)
    branch = np.where(vgs < 0.6, rise, fall)
    gm_id = np.maximum(bump, branch) + 0.5
    current = 1e-12 * np.exp(np.concatenate(([0.0], np.cumsum(
        0.5 * (gm_id[1:] + gm_id[:-1]) * np.diff(vgs)))))
    return block_from(vgs, current)


@pytest.mark.parametrize("low_peak, high_peak", [(25.0, 18.0), (10.0, 30.0)])
def test_lookup_uses_high_vgs_branch(low_peak, high_peak):
    block = humped_block(low_peak, high_peak)
    top = gmid.branch_top(block)
    assert top == pytest.approx(high_peak + 0.5, rel=0.02)
    target = min(low_peak, high_peak) - 2
    point = gmid.lookup_gm_id(block, target)
    assert point["vgs"] > 0.6
    assert point["gm_id"] == pytest.approx(target, rel=1e-9)
    if low_peak > high_peak:
        with pytest.raises(gmid.GmidError, match="outside"):
            gmid.lookup_gm_id(block, (low_peak + high_peak) / 2)


def test_lookup_gm_id_on_square_law():
    vgs = grid(0.5, 1.8)
    point = gmid.lookup_gm_id(block_from(vgs, 2e-4 * (vgs - VT) ** 2), 5.0)
    assert point["vgs"] == pytest.approx(VT + 2 / 5.0, abs=2e-3)
    assert point["gds_id"] == pytest.approx(0.05, rel=1e-6)


def test_lookup_id_w_on_exponential():
    vgs = grid(0.0, 0.4)
    current = 1e-12 * np.exp(vgs / (SLOPE_N * THERMAL))
    point = gmid.lookup_id_w(block_from(vgs, current), 1e-11)
    assert point["id_w"] == pytest.approx(1e-11, rel=1e-9)
    assert point["vgs"] == pytest.approx(SLOPE_N * THERMAL * np.log(100), abs=1e-4)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.lookup_id_w(block_from(vgs, current), 1.0)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_cli_lookup_garbled_table(run_tool, cases, tmp_path):
    shutil.copy(cases / "table_garbled.csv", tmp_path / "nfet_01v8_L0.15.csv")
    result = run_tool("gmid.py", "lookup", "nfet_01v8", "0.15", "--gm-id", "10",
                      "--dir", tmp_path)
    assert result.returncode != 0
    assert "vgs" not in result.stdout and "not a number" in result.stderr


def test_cli_lookup_missing_table(run_tool, tmp_path):
    result = run_tool("gmid.py", "table", "nfet_01v8", "0.5", "--dir", tmp_path)
    assert result.returncode != 0
    assert result.stdout == "" and "cannot read" in result.stderr


def test_cli_wrong_device(run_tool, tmp_path):
    result = run_tool("gmid.py", "build", "--device", "nofet", "--out", tmp_path)
    assert result.returncode != 0 and "unknown device" in result.stderr
    assert not list(tmp_path.iterdir())


def test_cli_wrong_length(run_tool, tmp_path):
    result = run_tool("gmid.py", "build", "--device", "nfet_01v8", "--length", "0.35",
                      "--out", tmp_path)
    assert result.returncode != 0 and "no table" in result.stderr


def test_cli_wrong_kit(run_tool, tmp_path):
    result = run_tool("gmid.py", "build", "--device", "nfet_01v8", "--length", "0.15",
                      "--kit", "nokit", "--out", tmp_path)
    assert result.returncode != 0 and "no model library" in result.stderr
    assert not list(tmp_path.glob("*.csv"))


# ----------------------------------------------------------------------------
# Kit sweep through ngspice
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built_table(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    library = gmid.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / gmid.KIT / gmid.LIBRARY
    path = gmid.build_one("nfet_01v8", 0.15, library, folder)
    return folder, path


def test_build_one_device(built_table):
    _, path = built_table
    table = gmid.read_table(path)
    assert sorted(table) == [0.4, 0.9]
    for block in table.values():
        assert block["vgs"].size == 361
        assert block["vgs"][0] == 0 and block["vgs"][-1] == pytest.approx(1.8)
        assert np.all(block["gds"] > 0) and np.all(block["cgg"] > 0)
    point = gmid.lookup_id_w(table[0.4], 18.75e-6)
    assert 0.6 < point["vgs"] < 1.0
    assert 6 < point["gm_id"] < 16
    assert 1 < point["gm"] / point["gds"] < 50
    # Gate capacitance of a 10 x 0.15 um device in strong inversion
    assert 5e-15 < table[0.4]["cgg"][-1] < 50e-15
    assert 20 < gmid.branch_top(table[0.4]) < 40


def test_build_cli_table(run_tool, built_table):
    folder, _ = built_table
    result = run_tool("gmid.py", "table", "nfet_01v8", "0.15", "--dir", folder)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in result.stdout.splitlines()[3:]]
    assert [int(row[0]) for row in rows[:3]] == [2, 4, 6]
    assert all(float(a[1]) > float(b[1]) for a, b in zip(rows, rows[1:]))


def test_build_cli_lookup(run_tool, built_table):
    folder, _ = built_table
    result = run_tool("gmid.py", "lookup", "nfet_01v8", "0.15", "--gm-id", "12",
                      "--vds", "0.9", "--dir", folder)
    assert result.returncode == 0, result.stderr
    fields = dict(map(str.strip, line.split(" = ")) for line in result.stdout.splitlines())
    assert fields["gm_id"].split()[0] == "12.000"
    assert fields["vds"] == "0.9 V"
