# ----------------------------------------------------------------------------
# test_model.py    arithmetic of the gain, IIP3 and noise model
# ----------------------------------------------------------------------------

import json
import math
import re
import subprocess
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

def synthetic_tail(cubic, delay=0.0, phase=0.0, tones=(1.0, 1.0), linear=LINEAR):
    """Columns of a tail run: RF tones at the gates, the quad's IF current a cubic of
    the gates' tones moved down by fLO, with a delay and an extra phase on the products."""
    start, stop = model.TONE_WINDOW
    time = np.linspace(start - 10e-9, stop, 84001)
    tone = 0.01
    first, second = (tone * level for level in tones)
    gate = (first * np.cos(2 * math.pi * model.TONE_LOW * time)
            + second * np.cos(2 * math.pi * model.TONE_HIGH * time + 0.7))
    if_low, if_high = model.TONE_LOW - model.F_LO, model.TONE_HIGH - model.F_LO
    moved = (first * np.cos(2 * math.pi * if_low * (time - delay))
             + second * np.cos(2 * math.pi * if_high * (time - delay) + 0.7))
    current = linear * moved + cubic * moved ** 3
    if phase:
        # the products alone turned by phase, as a stage with memory turns them
        low, high = 2 * if_low - if_high, 2 * if_high - if_low
        for freq, angle in ((low, -0.7), (high, 1.4)):
            part = 0.75 * cubic * tone ** 3
            current += part * (np.cos(2 * math.pi * freq * (time - delay) + angle + phase)
                               - np.cos(2 * math.pi * freq * (time - delay) + angle))
    return {"time": time, "vg": gate, "iq": current}


@pytest.mark.parametrize("cubic", [CUBIC, -CUBIC])
def test_tail_two_tone_reads_known_intercept_and_sign(cubic):
    peak, ratios, gain = model.tail_two_tone(synthetic_tail(cubic, delay=20e-9))
    assert peak == pytest.approx(0.01, rel=1e-3)
    # each fundamental carries (9/4) c3 A^2 from the two tones' cubic
    assert gain == pytest.approx(LINEAR + 2.25 * cubic * 0.01 ** 2, rel=1e-3)
    for ratio in ratios:
        assert abs(ratio.imag) < 0.01 * abs(ratio.real)
        assert math.copysign(1, ratio.real) == math.copysign(1, cubic)
        found = model.dbm_100_ohm(model.intercept_peak(ratio))
        assert found == pytest.approx(intercept_dbm(LINEAR, cubic), abs=0.1)


def test_tail_two_tone_keeps_the_phase_of_a_stage_with_memory():
    _, ratios, _ = model.tail_two_tone(synthetic_tail(CUBIC, phase=math.pi / 2))
    for ratio in ratios:
        assert abs(ratio.real) < 0.01 * abs(ratio.imag)
        found = model.dbm_100_ohm(model.intercept_peak(ratio))
        assert found == pytest.approx(intercept_dbm(LINEAR, CUBIC), abs=0.1)


def test_tail_two_tone_catches_factor_of_two():
    _, ratios, _ = model.tail_two_tone(synthetic_tail(2 * CUBIC))
    found = model.dbm_100_ohm(model.intercept_peak(model.larger(ratios)))
    assert abs(found - intercept_dbm(LINEAR, CUBIC)) > 2.9


def test_tail_two_tone_without_products_fails():
    with pytest.raises(model.ModelError):
        model.tail_two_tone(synthetic_tail(0.0))


def test_tail_two_tone_without_a_tone_fails():
    with pytest.raises(model.ModelError):
        model.tail_two_tone(synthetic_tail(CUBIC, tones=(1.0, 0.0)))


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

T_290_C = model.T_NOISE_REF - 273.15


def test_noise_figure_known_and_factor_of_two():
    assert model.noise_figure_dsb(1.0, 1.0, T_290_C) == pytest.approx(10 * math.log10(2),
                                                                     abs=1e-12)
    assert (model.noise_figure_dsb(1.0, 2.0, T_290_C)
            - model.noise_figure_dsb(1.0, 1.0, T_290_C)) > 1.7
    with pytest.raises(model.ModelError):
        model.noise_figure_dsb(0.0, 1.0, T_290_C)


@pytest.mark.parametrize("temp_c", [105.0, 27.0, T_290_C, -40.0])
def test_noiseless_network_reads_0_db_at_every_temperature(temp_c):
    # the input termination is at 290 K by definition, so a network that adds
    # nothing reads F = 1 whatever the source's density at T
    found = model.noise_figure_dsb(4e-18 * (temp_c + 273.15) / 300, 0.0, temp_c)
    assert found == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("temp_c", [105.0, 27.0, -40.0])
def test_added_noise_counts_at_t_against_the_source_at_290_k(temp_c):
    # F = 1 + (added / source) (T + 273.15) / 290
    found = model.noise_figure_dsb(1.0, 1.0, temp_c)
    assert found == pytest.approx(10 * math.log10(1 + (temp_c + 273.15) / 290), abs=1e-12)


RESISTOR_NETWORK = """clover-mix test: resistor-only network
* 100 Ohm source (RRFP, RRFN) and RSER, a 100 Ohm series resistor of the
* network, into a noiseless load: the network adds as much as the source at T
VRFP1 rfp 0 dc 0 ac 1
RRFP rfp a 50
RRFN a b 50
RSER b in 100
RLOAD in 0 1k noisy=0
.options temp={temp}
.control
set num_threads=1
echo "mdl noise rf"
noise v(in) VRFP1 lin 1 2.46e9 2.46e9 1
print all
.endc
.end
"""


# F = 1 + (T + 273.15) / 290, the matched 6 dB pad's 1 + (L - 1) T / 290 with L = 2
@pytest.mark.parametrize("temp_c, expected_db", [(105.0, 3.625), (27.0, 3.086),
                                                 (T_290_C, 3.010)])
def test_resistor_only_network_through_ngspice(tmp_path, temp_c, expected_db):
    deck = tmp_path / "network.sp"
    deck.write_text(RESISTOR_NETWORK.format(temp=temp_c))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    densities = model.device_densities(model.read_noise(result.stdout)["rf"])
    added = densities.pop("rser")
    groups = model.grouped(densities, model.core_roles(NETLIST))
    assert set(groups) == {"source"}
    assert added == pytest.approx(groups["source"], rel=1e-6)
    found = model.noise_figure_dsb(groups["source"], added, temp_c)
    assert found == pytest.approx(expected_db, abs=0.0005)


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


def noise_case(z_if, temp_c=T_290_C):
    roles = model.core_roles(NETLIST)
    quiet = {"spectrum": 0.0}
    noise = {"rf": {"spectrum": 1.0, "rrfp": 3e-11, "m.xcore.x1.msky130_fd_pr__nfet_01v8": 4e-11},
             "rf3": dict(quiet)}
    for index in range(model.LO_PHASES):
        noise[f"phase{index}"] = {"spectrum": 1.0, "m.xcore.x2.msky130_fd_pr__nfet_01v8": 2e-11}
    blocks = {"roles": roles, "figures": {"z_if": z_if}, "temp": temp_c,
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


def test_noise_terms_refer_the_source_to_290_k():
    # the same densities at 105 C: the added part grows by 378.15 / 290 against the source
    hot, _ = noise_case(1500.0, temp_c=105.0)
    room, _ = noise_case(1500.0)
    assert 10 ** (hot / 10) - 1 == pytest.approx((10 ** (room / 10) - 1) * 378.15 / 290,
                                                  rel=1e-9)


def test_source_at_3_flo_referred_to_290_k():
    roles = model.core_roles(NETLIST)
    terms = {"two_over_pi": 2 / math.pi, "switching": 0.9}
    shares = {}
    for temp_c in (T_290_C, 105.0):
        noise = {"rf": {"spectrum": 1.0, "rrfp": 3e-11},
                 "rf3": {"spectrum": 1.0, "rrfp": 3e-11}}
        for index in range(model.LO_PHASES):
            noise[f"phase{index}"] = {"spectrum": 1.0, "m.xcore.x2.msky130_fd_pr__nfet_01v8": 2e-11}
        blocks = {"roles": roles, "figures": {"z_if": 1500.0}, "temp": temp_c,
                  "if_noise": {"spectrum": 1.0, "r.xload.xrl1.rbody": 2e-11 * 1500.0}}
        nf, listed = model.noise_terms(blocks, noise, terms)
        weight1 = (2 / math.pi * 0.9) ** 2
        source = 2 * weight1 * 9e-22
        to_290 = 290 / (temp_c + 273.15)
        added = 2 * weight1 / 9 * 9e-22 * to_290 + 4e-22 + 4e-22
        assert nf == pytest.approx(10 * math.log10(1 + added / (source * to_290)), abs=1e-9)
        shares[temp_c] = dict(listed)["source at 3 fLO"]
    assert shares[105.0] < shares[T_290_C]


def test_noise_terms_catch_factor_of_two_in_if_referral():
    _, right = noise_case(1500.0)
    _, wrong = noise_case(3000.0)
    assert dict(right)["RL"] > 3 * dict(wrong)["RL"]


FIGURES = {"v_op0": 1.1, "z_side": 1500.0, "r_cm": 60.0, "l_cm": 4e-6,
           "c_load_cm": 0.34e-12, "c_load_dm": 0.55e-12}


def test_blocks_deck_runs_no_transient():
    deck = model.blocks_deck("header.spice", "cells.spice")
    assert "tran " not in deck
    assert "wrdata gm.txt" in deck and "wrdata if.txt" in deck


def test_tail_deck_runs_the_tones_of_the_transistor_bench():
    deck = model.tail_deck("header.spice", "cells.spice", FIGURES)
    start, stop = model.TONE_WINDOW
    assert len(re.findall(r"^tran ", deck, re.MULTILINE)) == 1
    assert f"tran {model.TONE_STEP * 1e12:g}p {stop * 1e9:g}n" in deck
    assert f"from={start * 1e9:g}n to={stop * 1e9:g}n" in deck
    assert f"{model.TONE_LOW:g}" in deck and f"{model.TONE_HIGH:g}" in deck
    assert f"sin(0 {model.TONE_MV / 2 * 1e-3:g}" in deck


def test_load_copy_gives_each_drain_the_measured_load():
    copy = model.load_copy(FIGURES)
    # differential per side: the resistor between the drains, halved
    assert copy["r_between"] / 2 == pytest.approx(1500.0)
    # common mode per side: L (1 - k); differential: L (1 + k), open at the IF
    assert copy["l_big"] * (1 - copy["k_cm"]) == pytest.approx(4e-6)
    assert 2 * math.pi * 5e6 * copy["l_big"] * (1 + copy["k_cm"]) > 40 * 1500.0
    # capacitance per side: c_load_cm in common mode, c_load_dm differentially
    assert copy["c_load_cm"] == pytest.approx(0.34e-12)
    assert copy["c_load_cm"] + 2 * copy["c_between"] == pytest.approx(0.55e-12)


@pytest.mark.parametrize("name, value", [("l_cm", 0.0), ("l_cm", 2e-3), ("c_load_cm", 0.0),
                                         ("c_load_dm", 0.1e-12), ("z_side", -1.0)])
def test_load_copy_refuses_what_it_cannot_build(name, value):
    with pytest.raises(model.ModelError):
        model.load_copy(dict(FIGURES, **{name: value}))


def iip3_case(tail_ratio):
    blocks = {"gm_ratio": -3.5, "if_ratio": -9e4}
    tail = {"composite_ratio": (complex(-3.5 + tail_ratio), complex(-3.5 + tail_ratio)),
            "gate_to_if": 6.5e-3}
    peak, stages = model.iip3_terms(blocks, tail, {"input": 0.9})
    return model.dbm_100_ohm(peak), {name: model.dbm_100_ohm(value)
                                     for name, value in stages.items()}


def test_iip3_terms_read_the_tail_term_back():
    total, stages = iip3_case(-20.0)
    assert stages["tail_and_quad"] == pytest.approx(intercept_dbm(1.0, -20.0)
                                                    - 20 * math.log10(0.9), abs=1e-9)
    expected = model.dbm_100_ohm(model.intercept_peak(-3.5 - 20.0 - 9e4 * 6.5e-3 ** 2) / 0.9)
    assert total == pytest.approx(expected, abs=1e-9)


def test_iip3_terms_catch_factor_of_two_in_the_tail_term():
    right, _ = iip3_case(-20.0)
    wrong, _ = iip3_case(-40.0)
    assert right - wrong > 1.5


def test_iip3_terms_add_a_turned_tail_term_with_its_phase():
    blocks = {"gm_ratio": 0.0, "if_ratio": -9e4}
    turned = {"composite_ratio": (-20j, -20j), "gate_to_if": 6.5e-3}
    peak, _ = model.iip3_terms(blocks, turned, {"input": 1.0})
    expected = model.intercept_peak(abs(complex(-9e4 * 6.5e-3 ** 2, -20.0)))
    assert peak == pytest.approx(expected, rel=1e-9)


def test_agree_reads_the_iip3_bench_it_was_written_for():
    bench = model.TONE_BENCH.read_text()
    start, stop = model.TONE_WINDOW
    assert f"tran 10p {stop * 1e9:g}n" in bench
    assert f"from={start * 1e9:g}n to={stop * 1e9:g}n" in bench
    assert f".param tone_mv = {model.TONE_MV:g}" in bench
    assert f"{model.TONE_LOW / 1e9:.3f}e9" in bench and f"{model.TONE_HIGH / 1e9:.3f}e9" in bench
