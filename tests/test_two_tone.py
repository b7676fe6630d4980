# ----------------------------------------------------------------------------
# test_two_tone.py    third-order intercept checks
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import two_tone

RF_TONES = (200e6, 201e6)
IF_TONES = (10e6, 11e6)
START    = 100e-9
STOP     = 1100e-9
TONE     = 5e-3
LINEAR   = 10.0
CUBIC    = -400.0


def intercept_expected(linear, cubic):
    """Input intercept of y = a1 u + a3 u^3, dBm into 100 Ohm."""
    volts_squared = 4 * abs(linear) / (3 * abs(cubic))
    return 10 * math.log10(volts_squared / 200 / 1e-3)


# ----------------------------------------------------------------------------
# Synthetic two-tone transient
# ----------------------------------------------------------------------------

def write_case(path, tone=TONE, linear=LINEAR, cubic=CUBIC, tilt=(1.0, 1.0), columns=None):
    time = np.linspace(90e-9, 1110e-9, 40801)
    drive = sum(tone * np.cos(2 * np.pi * freq * time) for freq in IF_TONES)
    vif = linear * drive + cubic * drive**3
    # Tilt scales each third-order product on its own, to test the worst pick.
    low, high = two_tone.products(*IF_TONES)
    third = 0.75 * cubic * tone**3
    vif += (tilt[0] - 1) * third * np.cos(2 * np.pi * low * time)
    vif += (tilt[1] - 1) * third * np.cos(2 * np.pi * high * time)
    vrf = sum(tone * np.cos(2 * np.pi * freq * time) for freq in RF_TONES)
    data = {"vif": vif, "vrf": vrf} if columns is None else columns(vif, vrf)
    names = ["time", *data]
    table = np.column_stack([time, *data.values()])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def figures(run_tool, path, *extra):
    result = run_tool("two_tone.py", path, "--start", START, "--stop", STOP, "--in", "vrf",
                      "--out", "vif", "--rf", "200e6,201e6", "--if", "10e6,11e6", *extra)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_cubic_intercept_within_a_tenth_of_a_db(tmp_path, run_tool):
    found = figures(run_tool, write_case(tmp_path / "case.txt"))
    assert found["iip3_dbm"] == pytest.approx(intercept_expected(LINEAR, CUBIC), abs=0.1)
    assert found["tone_in_mv"] == pytest.approx(TONE * 1e3, rel=1e-3)
    assert found["im3_out_mv"] == pytest.approx(0.75 * abs(CUBIC) * TONE**3 * 1e3, rel=1e-3)


def test_intercept_does_not_depend_on_level(tmp_path, run_tool):
    small = figures(run_tool, write_case(tmp_path / "small.txt", tone=TONE))
    large = figures(run_tool, write_case(tmp_path / "large.txt", tone=2 * TONE))
    assert large["im3_dbc"] == pytest.approx(small["im3_dbc"] - 12.04, abs=0.1)
    assert large["iip3_dbm"] == pytest.approx(small["iip3_dbm"], abs=0.1)


def test_stage_ratio_printed(tmp_path, run_tool):
    path = write_case(tmp_path / "stage.txt",
                      columns=lambda vif, vrf: {"vif": vif, "vrf": vrf, "vload": 0.5 * vif})
    found = figures(run_tool, path, "--stage", "vload")
    assert found["vload_dbc"] == pytest.approx(found["im3_dbc"], abs=1e-6)


# ----------------------------------------------------------------------------
# Factor of 2
# ----------------------------------------------------------------------------

def test_doubled_cubic_term_is_caught(tmp_path, run_tool):
    base = figures(run_tool, write_case(tmp_path / "base.txt"))
    double = figures(run_tool, write_case(tmp_path / "double.txt", cubic=2 * CUBIC))
    assert double["iip3_dbm"] == pytest.approx(base["iip3_dbm"] - 3.01, abs=0.05)


def test_doubled_input_reading_is_caught(tmp_path, run_tool):
    base = figures(run_tool, write_case(tmp_path / "base.txt"))
    path = write_case(tmp_path / "input.txt",
                      columns=lambda vif, vrf: {"vif": vif, "vrf": 2 * vrf})
    assert figures(run_tool, path)["iip3_dbm"] == pytest.approx(base["iip3_dbm"] + 6.02, abs=0.05)


# ----------------------------------------------------------------------------
# Worst product, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tilt", [(3.0, 1.0), (1.0, 3.0)])
def test_larger_product_is_used(tmp_path, run_tool, tilt):
    found = figures(run_tool, write_case(tmp_path / "tilt.txt", tilt=tilt))
    larger = 3 * 0.75 * abs(CUBIC) * TONE**3
    assert found["im3_out_mv"] == pytest.approx(larger * 1e3, rel=1e-3)
    assert found["iip3_dbm"] == pytest.approx(intercept_expected(LINEAR, CUBIC) - 4.77, abs=0.1)


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path, run_tool):
    result = run_tool("two_tone.py", tmp_path / "none.txt", "--start", START, "--stop", STOP,
                      "--in", "vrf", "--out", "vif", "--rf", "200e6,201e6", "--if", "10e6,11e6")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_column_fails(tmp_path, run_tool):
    path = write_case(tmp_path / "nocol.txt", columns=lambda vif, vrf: {"vif": vif})
    result = run_tool("two_tone.py", path, "--start", START, "--stop", STOP, "--in", "vrf",
                      "--out", "vif", "--rf", "200e6,201e6", "--if", "10e6,11e6")
    assert result.returncode != 0
    assert "no column 'vrf'" in result.stderr


def test_garbled_file_fails(tmp_path, run_tool, cases):
    result = run_tool("two_tone.py", cases / "wrdata_garbled.txt", "--start", START, "--stop", STOP,
                      "--in", "vrf", "--out", "vif", "--rf", "200e6,201e6", "--if", "10e6,11e6")
    assert result.returncode != 0
    assert "two_tone.py: error" in result.stderr


def test_product_free_output_fails(tmp_path, run_tool):
    path = write_case(tmp_path / "linear.txt", cubic=0.0)
    result = run_tool("two_tone.py", path, "--start", START, "--stop", STOP, "--in", "vrf",
                      "--out", "vif", "--rf", "200e6,201e6", "--if", "10e6,11e6")
    assert result.returncode != 0


def test_frequency_pair_needs_order():
    with pytest.raises(Exception):
        two_tone.parse_pair("11e6,10e6")


def test_single_input_tone_fails(tmp_path, run_tool):
    # A deck with two sin() on one source line drives only the first tone.
    single = lambda vif, vrf: {"vif": vif, "vrf": np.cos(2 * np.pi * RF_TONES[0] * np.linspace(90e-9, 1110e-9, 40801))}
    result = run_tool("two_tone.py", write_case(tmp_path / "single.txt", columns=single), "--start", START,
                      "--stop", STOP, "--in", "vrf", "--out", "vif", "--rf", "200e6,201e6", "--if", "10e6,11e6")
    assert result.returncode != 0
    assert "lacks one of its two tones" in result.stderr


# ----------------------------------------------------------------------------
# The plan of benches/iip3.sp: tones 5 MHz apart, 200 ns after 100 ns
# ----------------------------------------------------------------------------

PLAN_RF    = (2.460e9, 2.465e9)
PLAN_IF    = (10e6, 15e6)
PLAN_START = 100e-9
PLAN_STOP  = 300e-9


def write_plan(path, cubic=CUBIC, tones=(1.0, 1.0), third=(1.0, 1.0)):
    """IF a cubic of the two IF tones on a 10 ps grid, as ngspice writes it; third
    scales each product, 0 removes it."""
    time = np.arange(90e-9, 310e-9 + 5e-12, 10e-12)
    levels = [TONE * level for level in tones]
    drive = sum(level * np.cos(2 * np.pi * freq * time) for level, freq in zip(levels, PLAN_IF))
    vif = LINEAR * drive + cubic * drive**3
    for scale, freq in zip(third, two_tone.products(*PLAN_IF)):
        product = 0.75 * cubic * TONE**3 * np.cos(2 * np.pi * freq * time)
        vif += (scale - 1) * product
    vrf = sum(level * np.cos(2 * np.pi * freq * time) for level, freq in zip(levels, PLAN_RF))
    vpq = 3 * vrf + 0.5 * cubic * vrf**3
    table = np.column_stack([time, vif, vrf, vpq])
    with open(path, "w", encoding="ascii") as handle:
        handle.write("time vif vrf vpq\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def plan_run(run_tool, path, *extra):
    return run_tool("two_tone.py", path, "--start", PLAN_START, "--stop", PLAN_STOP, "--in", "vrf",
                    "--out", "vif", "--rf", "2.460e9,2.465e9", "--if", "10e6,15e6", *extra)


def test_plan_reads_known_intercept_within_a_tenth_of_a_db(tmp_path, run_tool):
    result = plan_run(run_tool, write_plan(tmp_path / "plan.txt"))
    assert result.returncode == 0, result.stderr
    found = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(found["iip3_dbm"]) == pytest.approx(intercept_expected(LINEAR, CUBIC), abs=0.1)


def test_plan_rf_stage_reads_its_own_ratio(tmp_path, run_tool):
    result = plan_run(run_tool, write_plan(tmp_path / "plan.txt"), "--rf-stage", "vpq")
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in
             (line.split(" = ") for line in result.stdout.splitlines())}
    # vpq = 3 u + (c / 2) u^3 of the RF tones: tone over product 3 / (0.75 * |c| / 2 * A^2)
    expected = 20 * math.log10(3 / (0.375 * abs(CUBIC) * TONE**2))
    assert found["vpq_dbc"] == pytest.approx(expected, abs=0.1)
    # the tone carries (9/4) c3 A^3 from both tones; 10 ps of linear interpolation reads 0.2% low
    assert found["vpq_tone"] == pytest.approx(3 * TONE + 2.25 * 0.5 * CUBIC * TONE**3, rel=3e-3)


@pytest.mark.parametrize("third", [(0.0, 0.0)])
def test_plan_without_products_fails(tmp_path, run_tool, third):
    result = plan_run(run_tool, write_plan(tmp_path / "plan.txt", third=third))
    assert result.returncode != 0
    assert "no third-order product" in result.stderr


@pytest.mark.parametrize("tones", [(1.0, 0.0), (0.0, 1.0)])
def test_plan_without_a_tone_fails(tmp_path, run_tool, tones):
    result = plan_run(run_tool, write_plan(tmp_path / "plan.txt", tones=tones))
    assert result.returncode != 0
    assert "lacks one of its two tones" in result.stderr
