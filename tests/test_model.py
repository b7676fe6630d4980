# ----------------------------------------------------------------------------
# test_model.py    arithmetic of the gain, IIP3 and noise model
# ----------------------------------------------------------------------------

import json
import math
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))
import clover_model as model  # noqa: E402
import fft  # noqa: E402

LINEAR = 12e-3
CUBIC  = -0.25
TERMS  = dict(gm=12e-3, rl=2000.0, vov=0.12, vlo=0.54, input_factor=0.9, tail_factor=0.97,
              load_factor=0.88, buffer_factor=0.9)


def intercept_dbm(linear, cubic):
    return model.dbm_100_ohm(math.sqrt(4 * abs(linear) / (3 * abs(cubic))))


# ----------------------------------------------------------------------------
# Intercept from a fitted polynomial
# ----------------------------------------------------------------------------

def test_fit_reads_known_intercept():
    x = np.linspace(-0.1, 0.1, 81)
    y = 1e-3 + LINEAR * x + CUBIC * x ** 3 + 2.0 * x ** 5
    linear, cubic = model.odd_fit(x, y, 0.05)
    found = model.dbm_100_ohm(model.intercept_peak(cubic / linear))
    assert found == pytest.approx(intercept_dbm(LINEAR, CUBIC), abs=0.1)


def test_fit_catches_factor_of_two_in_cubic():
    x = np.linspace(-0.05, 0.05, 41)
    linear, cubic = model.odd_fit(x, LINEAR * x + 2 * CUBIC * x ** 3, 0.05)
    found = model.dbm_100_ohm(model.intercept_peak(cubic / linear))
    assert abs(found - intercept_dbm(LINEAR, CUBIC)) > 2.9


def test_fit_refuses_too_few_points():
    with pytest.raises(model.ModelError):
        model.odd_fit([-0.1, 0.0, 0.1], [0, 0, 0], 0.05)


# ----------------------------------------------------------------------------
# Intercept from complex two-tone products
# ----------------------------------------------------------------------------

def synthetic_ratio(cubic, delay=0.0):
    time = np.linspace(0, model.TONE_SETTLE + model.TONE_WINDOW, 35001)
    tone = 0.01
    drive = tone * (np.cos(2 * math.pi * model.TONE_LOW * time)
                    + np.cos(2 * math.pi * model.TONE_HIGH * time + 0.7))
    output = LINEAR * drive + cubic * drive ** 3
    shifted = np.interp(time - delay, time, output)
    columns = {"time": time, "vg": drive, "iq": shifted}
    return model.static_two_tone([(1.0, columns)])


@pytest.mark.parametrize("cubic", [CUBIC, -CUBIC])
def test_two_tone_reads_known_intercept_and_sign(cubic):
    peak, ratio = synthetic_ratio(cubic, delay=20e-12)
    assert peak == pytest.approx(0.01, rel=1e-3)
    assert math.copysign(1, ratio) == math.copysign(1, cubic)
    found = model.dbm_100_ohm(model.intercept_peak(ratio))
    assert found == pytest.approx(intercept_dbm(LINEAR, cubic), abs=0.1)


def test_two_tone_catches_factor_of_two():
    _, ratio = synthetic_ratio(2 * CUBIC)
    found = model.dbm_100_ohm(model.intercept_peak(ratio))
    assert abs(found - intercept_dbm(LINEAR, CUBIC)) > 2.9


def test_cascade_matches_composed_polynomial():
    front = (LINEAR, CUBIC)
    back = (1500.0, -4e7)
    x = np.linspace(-0.02, 0.02, 81)
    u = front[0] * x + front[1] * x ** 3
    y = back[0] * u + back[1] * u ** 3
    linear, cubic = model.odd_fit(x, y, 0.02, order=7)
    expected = model.cascade_ratio(front[1] / front[0], back[1] / back[0], front[0])
    assert cubic / linear == pytest.approx(expected, rel=0.02)


# ----------------------------------------------------------------------------
# Conversion gain
# ----------------------------------------------------------------------------

def test_gain_formula_value():
    gain = model.conversion_gain(**TERMS)
    switching = 1 - math.sqrt(2) * 0.12 / (math.pi * 0.54)
    expected = (2 / math.pi) * 12e-3 * 2000 * switching * 0.9 * 0.97 * 0.88 * 0.9
    assert gain == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("term", ["gm", "rl", "input_factor", "tail_factor", "load_factor",
                                  "buffer_factor"])
def test_gain_catches_factor_of_two(term):
    doubled = dict(TERMS, **{term: 2 * TERMS[term]})
    change = model.db20(model.conversion_gain(**doubled)) - model.db20(
        model.conversion_gain(**TERMS))
    assert change == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_gain_catches_doubled_overdrive():
    doubled = dict(TERMS, vov=2 * TERMS["vov"])
    change = model.db20(model.conversion_gain(**TERMS)) - model.db20(
        model.conversion_gain(**doubled))
    assert change > 0.5


def test_switching_refuses_lo_too_small():
    with pytest.raises(model.ModelError):
        model.switching_factor(0.5, 0.2)


# ----------------------------------------------------------------------------
# Noise figure and worst corner
# ----------------------------------------------------------------------------

def test_noise_figure_known_and_factor_of_two():
    assert model.noise_figure_dsb(1.0, 1.0) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert model.noise_figure_dsb(1.0, 2.0) - model.noise_figure_dsb(1.0, 1.0) > 1.7
    with pytest.raises(model.ModelError):
        model.noise_figure_dsb(0.0, 1.0)


@pytest.mark.parametrize("order", [["ss_hot", "tt"], ["tt", "ss_hot"]])
def test_worst_found_in_both_orders(order):
    gains = {"ss_hot": 18.6, "tt": 19.7}
    noise = {"ss_hot": 10.2, "tt": 8.3}
    assert model.worst({name: gains[name] for name in order}, True) == ("ss_hot", 18.6)
    assert model.worst({name: noise[name] for name in order}, False) == ("ss_hot", 10.2)


def test_summary_finds_worst_in_both_orders(tmp_path, capsys):
    records = []
    for corner, gain, iip3, nf in (("tt", 19.7, -5.0, 8.3), ("ss_hot", 18.6, -6.1, 10.2)):
        path = tmp_path / f"{corner}.json"
        path.write_text(json.dumps({"corner": corner, "cg_db": gain, "iip3_dbm": iip3,
                                    "nf_dsb_db": nf}))
        records.append(str(path))
    for paths in (records, records[::-1]):
        assert model.main(["summary", *paths]) == 0
        printed = capsys.readouterr().out
        assert "cg_db: worst 18.600 at ss_hot" in printed
        assert "iip3_dbm: worst -6.100 at ss_hot" in printed
        assert "nf_dsb_db: worst 10.200 at ss_hot" in printed


# ----------------------------------------------------------------------------
# Block-run files
# ----------------------------------------------------------------------------

def test_missing_block_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_columns(tmp_path / "gm.txt", ["vd"])


def test_garbled_block_file_fails(cases):
    with pytest.raises(model.ModelError):
        model.read_columns(cases / "model_block_garbled.txt", ["vif"])


def test_block_file_without_column_fails(tmp_path):
    path = tmp_path / "if.txt"
    path.write_text("i-sweep vout\n-1 -1\n0 0\n1 1\n")
    with pytest.raises(model.ModelError):
        model.read_columns(path, ["vif"])


def test_garbled_figure_fails(cases):
    with pytest.raises(model.ModelError):
        model.read_figures((cases / "model_figures_garbled.txt").read_text(), ["rl", "vlo"])


def test_missing_figure_fails():
    with pytest.raises(model.ModelError):
        model.read_figures("mdl rl = 2000\n", ["rl", "vlo"])


def test_noise_block_without_total_fails(cases):
    with pytest.raises(model.ModelError):
        model.read_noise((cases / "model_noise_no_total.txt").read_text())


def test_summary_of_garbled_record_fails(cases, tmp_path):
    path = tmp_path / "tt.json"
    path.write_text('{"corner": "tt", "cg_db": 19.5')
    assert model.main(["summary", str(path)]) == 1


def test_model_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["model"]) == 1


# ----------------------------------------------------------------------------
# Noise generators and groups
# ----------------------------------------------------------------------------

NETLIST = """.subckt clover_core GP GN LP LN OP ON P Q TA TB VDD VSS
X0 P Q TA TA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X1 P GP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
X2 OP LP P VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.25
.ends
"""


def test_whole_devices_are_counted_once():
    generators = {"spectrum": 3.0, "m.xcore.x1.msky130_fd_pr__nfet_01v8": 2.0,
                  "m.xcore.x1.msky130_fd_pr__nfet_01v8.id": 1.9,
                  "m.xcore.x1.msky130_fd_pr__nfet_01v8.1overf": 0.6,
                  "r.xload.xrl1.rbody": 1.0, "r.xload.xrl1.rbody_thermal": 1.0}
    densities = model.device_densities(generators)
    assert densities == {"m.xcore.x1.msky130_fd_pr__nfet_01v8": 4.0, "r.xload.xrl1.rbody": 1.0}


def test_core_devices_are_grouped_by_gate():
    roles = model.core_roles(NETLIST)
    assert roles == {"x0": "MP1, MP2", "x1": "M1, M2", "x2": "quad", "x3": "core dummies"}
    assert model.group_of("m.xcore.x2.msky130_fd_pr__nfet_01v8", roles) == "quad"
    assert model.group_of("r.xload.xrl2.rhead", roles) == "RL"
    assert model.group_of("rrfn", roles) == "source"


def test_unknown_generator_fails():
    roles = model.core_roles(NETLIST)
    with pytest.raises(model.ModelError):
        model.group_of("m.xcore.x9.msky130_fd_pr__nfet_01v8", roles)
    with pytest.raises(model.ModelError):
        model.group_of("r.xextra.r1", roles)


def test_tone_reader_is_shared():
    assert model.fft is fft


def noise_case(z_if):
    roles = model.core_roles(NETLIST)
    quiet = {"spectrum": 0.0}
    noise = {"rf": {"spectrum": 1.0, "rrfp": 3e-11, "m.xcore.x1.msky130_fd_pr__nfet_01v8": 4e-11},
             "rf3": dict(quiet)}
    for index in range(model.LO_PHASES):
        noise[f"phase{index}"] = {"spectrum": 1.0, "m.xcore.x2.msky130_fd_pr__nfet_01v8": 2e-11}
    blocks = {"roles": roles, "figures": {"z_if": z_if},
              "if_noise": {"spectrum": 1.0, "r.xload.xrl1.rbody": 2e-11 * 1500.0}}
    terms = {"two_over_pi": 2 / math.pi, "switching": 0.9}
    return model.noise_terms(blocks, noise, terms)


def test_noise_terms_refer_each_side_to_the_quad_current():
    weight = (2 / math.pi * 0.9) ** 2
    source = 2 * weight * 9e-22
    added = 2 * weight * 16e-22 + 4e-22 + 4e-22
    nf, shares = noise_case(1500.0)
    assert nf == pytest.approx(10 * math.log10(1 + added / source), abs=1e-9)
    assert dict(shares)["RL"] == pytest.approx(100 * 4e-22 / added, rel=1e-9)


def test_noise_terms_catch_factor_of_two_in_if_referral():
    _, right = noise_case(1500.0)
    _, wrong = noise_case(3000.0)
    assert dict(right)["RL"] > 3 * dict(wrong)["RL"]


def test_blocks_deck_runs_the_static_two_tone_only_for_the_model():
    with_tones = model.blocks_deck("header.spice", "cells.spice")
    without = model.blocks_deck("header.spice", "cells.spice", tones=False)
    step = f"tran {model.TONE_STEP * 1e12:g}p"
    assert with_tones.count(step) == model.TONE_PHASES
    assert with_tones.count("wrdata tones") == model.TONE_PHASES
    assert "tran " not in without
    assert "wrdata gm.txt" in without and "wrdata if.txt" in without


def test_agree_reads_the_gain_bench_window_it_was_written_for():
    bench = (ROOT / "benches" / "gain.sp").read_text()
    start, stop = model.GAIN_WINDOW
    assert f"tran 10p {stop * 1e9:g}n" in bench
    assert f"from={start * 1e9:g}n to={stop * 1e9:g}n" in bench
