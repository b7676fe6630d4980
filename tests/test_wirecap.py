# ----------------------------------------------------------------------------
# test_wirecap.py    tail node wiring capacitance checks
# ----------------------------------------------------------------------------

import pytest

import wirecap

CP_FF       = 42.0    # GP, P-Q, VSS and TA capacitors of the case
CQ_FF       = 41.5
MISMATCH    = 0.5 / 41.75 * 100
DOUBLED_CP  = 50.0    # Cw5 (P to TA) at twice its value
DOUBLED_PCT = 8.5 / 45.75 * 100


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def assert_fails(result, message):
    assert result.returncode != 0
    assert "_ff =" not in result.stdout
    assert message in result.stderr


def edited(cases, tmp_path, old, new):
    text = (cases / "wirecap_extracted.spice").read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

def test_known_sums(run_tool, cases):
    result = run_tool("wirecap.py", cases / "wirecap_extracted.spice")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["cp_wire_ff", "cq_wire_ff", "wire_mismatch_pct"]
    assert values["cp_wire_ff"] == pytest.approx(CP_FF, rel=1e-9)
    assert values["cq_wire_ff"] == pytest.approx(CQ_FF, rel=1e-9)
    assert values["wire_mismatch_pct"] == pytest.approx(MISMATCH, rel=1e-5)


def test_other_nets_and_cells_left_out(cases):
    found = wirecap.capacitors(cases / "wirecap_extracted.spice")
    assert len(found) == 9
    assert wirecap.at_net(found, "TA") == pytest.approx(11e-15, rel=1e-9)
    assert wirecap.at_net(found, "OP") == pytest.approx(5e-15, rel=1e-9)


def test_doubled_capacitor_caught(run_tool, cases, tmp_path):
    path = edited(cases, tmp_path, "Cw5 P TA 8e-15", "Cw5 P TA 16e-15")
    values = figures(run_tool("wirecap.py", path).stdout)
    assert values["cp_wire_ff"] == pytest.approx(DOUBLED_CP, rel=1e-9)
    assert values["wire_mismatch_pct"] == pytest.approx(DOUBLED_PCT, rel=1e-5)
    assert values["wire_mismatch_pct"] > 2


def test_swapped_nodes_same_mismatch(run_tool, cases, tmp_path):
    text = (cases / "wirecap_extracted.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(" P ", " R ").replace(" Q ", " P ").replace(" R ", " Q "))
    values = figures(run_tool("wirecap.py", path).stdout)
    assert values["cp_wire_ff"] == pytest.approx(CQ_FF, rel=1e-9)
    assert values["cq_wire_ff"] == pytest.approx(CP_FF, rel=1e-9)
    assert values["wire_mismatch_pct"] == pytest.approx(MISMATCH, rel=1e-5)


def test_scale_suffix():
    assert wirecap.value("0.89749f", "case") == pytest.approx(0.89749e-15, rel=1e-12)
    assert wirecap.value("1.5P", "case") == pytest.approx(1.5e-12, rel=1e-12)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_core_fails(run_tool, cases):
    assert_fails(run_tool("wirecap.py", cases / "wirecap_no_core.spice"), "no subcircuit clover_core")


def test_schematic_core_fails(run_tool, cases):
    assert_fails(run_tool("wirecap.py", cases / "wirecap_schematic.spice"), "no wiring capacitors")


def test_garbled_value_fails(run_tool, cases):
    assert_fails(run_tool("wirecap.py", cases / "wirecap_garbled.spice"), "not a capacitance '8e-1S'")


def test_missing_file_fails(run_tool, tmp_path):
    assert_fails(run_tool("wirecap.py", tmp_path / "absent.spice"), "cannot read")


def test_short_line_fails(run_tool, cases, tmp_path):
    path = edited(cases, tmp_path, "Cw7 TA TB 3e-15", "Cw7 TA 3e-15")
    assert_fails(run_tool("wirecap.py", path), "3 fields")


def test_resistor_fails(run_tool, cases, tmp_path):
    path = edited(cases, tmp_path, "Cw8 OP ON 5e-15", "Cw8 OP ON 5e-15\nR0 P P__1 12.5")
    assert_fails(run_tool("wirecap.py", path), "unexpected line")


def test_no_capacitor_at_node_fails(run_tool, cases, tmp_path):
    text = (cases / "wirecap_extracted.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(line for line in text.splitlines()
                              if not (line.startswith("Cw") and " Q " in f"{line} ")))
    assert_fails(run_tool("wirecap.py", path), "no wiring capacitor at Q")
