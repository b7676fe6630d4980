# ----------------------------------------------------------------------------
# test_curves.py    numbers behind the datasheet plots
# ----------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

import curves

TONE_LOW   = 10e6
TONE_HIGH  = 11e6
TONE_AMP   = 0.18
THIRD_AMP  = 1.0e-3
OFFSET     = 2.5e-3
RF_AMP     = 0.4e-3
SUPPLY     = 3.49e-3
RIPPLE     = 1.5e-3
WAKE_STEP  = 1 / (curves.LO_HZ * 40)

EXTRACTED = "* The cells of bench x\n* clover_core, extracted by Magic\n.subckt clover_core\n"


def db(ratio):
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------

def uneven_time(first, last, seed=5):
    # Steps of 4 to 16 ps mimic the varying ngspice step near its 10 ps limit.
    generator = np.random.default_rng(seed)
    steps = generator.uniform(4e-12, 16e-12, size=int((last - first) / 4e-12))
    time = first + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= last]


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns.values()]), fmt="% .10e")


def write_run(folder, corner="tt", params=None, figures=None, post=None, cells=EXTRACTED,
              source=""):
    folder.mkdir(parents=True)
    deck = [f"* run at {corner}, 1.8 V, 27 C", ".param vdd=1.8"]
    deck += [f".param {name}={value}" for name, value in (params or {}).items()]
    deck += [source, ".end"]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / "run.log").write_text("".join(f"{name} = {value}\n"
                                            for name, value in (figures or {}).items()))
    if post is not None:
        (folder / "post.log.cmd").write_text("python3 post\n")
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in post.items()))
    (folder / "cells.spice").write_text(cells)
    return folder


def gain_run(root, bench, rf_mhz, param, value, printed_offset_db=0.0, gain_db=19.5):
    folder = root / "spec" / bench / f"tt_{param}_{value}"
    time = np.arange(60501) * 10e-12
    vrf = RF_AMP * np.sin(2 * np.pi * rf_mhz * 1e6 * time)
    vif = RF_AMP * 10 ** (gain_db / 20) * np.sin(2 * np.pi * curves.IF_HZ * time + 0.2)
    write_run(folder, params={param: value}, post={"cg_db": gain_db + printed_offset_db})
    write_wrdata(folder / "gain.txt", time, {"vif": vif, "vrf": vrf})
    return folder


@pytest.fixture
def rf_runs(tmp_path):
    for mhz in (2400, 2440, 2460, 2485):
        gain_run(tmp_path, "gain_rf", mhz, "rf_mhz", f"{mhz}.0", gain_db=19 + mhz / 1e4)
    return tmp_path


def two_tone_signal(time, scale=1.0):
    return (TONE_AMP * scale * (np.sin(2 * np.pi * TONE_LOW * time + 0.4)
                                + np.sin(2 * np.pi * TONE_HIGH * time - 1.1))
            + THIRD_AMP * scale * np.sin(2 * np.pi * (2 * TONE_LOW - TONE_HIGH) * time)
            + OFFSET + 2e-3 * np.sin(2 * np.pi * 2.45e9 * time))


def two_tone_run(root, tone_out_mv=TONE_AMP * 1e3, im3_out_mv=THIRD_AMP * 1e3, rows=None):
    folder = root / "spec" / "two_tone" / "tt_tone_mv_20.0"
    write_run(folder, params={"tone_mv": "20.0"},
              post={"tone_out_mv": tone_out_mv, "im3_out_mv": im3_out_mv, "iip3_dbm": -4.9})
    time = uneven_time(390e-9, 1405e-9)
    write_wrdata(folder / "two_tone.txt", time, {"vif": two_tone_signal(time)})
    return root


def wake_samples(end=300e-9, enable=20e-9):
    time = np.arange(round(end / WAKE_STEP) + 1) * WAKE_STEP
    settled = 1 - np.exp(-np.maximum(time - enable, 0) / 30e-9)
    supply = SUPPLY * settled + RIPPLE * np.sin(2 * np.pi * 2 * curves.LO_HZ * time)
    if_cm = 0.9 * settled + 0.05 * np.sin(2 * np.pi * curves.LO_HZ * time)
    return time, supply, if_cm


def wake_runs(root, printed_ma=SUPPLY * 1e3):
    source = "VEN en  0 pulse(0 {vdd} 20n 100p 100p 1 2)"
    time, supply, if_cm = wake_samples()
    for corner in curves.WAKE_CORNERS:
        folder = write_run(root / "spec" / "wake" / corner, corner=corner, source=source,
                           figures={"idd_final_ma": printed_ma, "t_wake_ns": 150})
        np.savetxt(folder / "wake.txt", np.column_stack([time, supply, time, if_cm]), fmt="%.12e")
    return root


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def synthetic_spectrum():
    time = uneven_time(390e-9, 1405e-9)
    return time, curves.spectrum(time, two_tone_signal(time), 400e-9, 1400e-9, 25e6)


def test_spectrum_reads_each_tone_within_0p1_db(synthetic_spectrum):
    _, (frequencies, amplitudes) = synthetic_spectrum
    assert frequencies.size == 26
    assert frequencies[-1] == pytest.approx(25e6)
    for frequency, expected in ((TONE_LOW, TONE_AMP), (TONE_HIGH, TONE_AMP),
                                (2 * TONE_LOW - TONE_HIGH, THIRD_AMP), (0.0, OFFSET)):
        found = curves.amplitude_at(frequencies, amplitudes, frequency)
        assert abs(db(found / expected)) < 0.1


def test_spectrum_empty_bins_stay_low(synthetic_spectrum):
    _, (frequencies, amplitudes) = synthetic_spectrum
    empty = curves.amplitude_at(frequencies, amplitudes, 17e6)
    assert db(empty / TONE_AMP) < -80


def test_spectrum_of_double_signal_reads_6_db_higher(synthetic_spectrum):
    time, (_, single) = synthetic_spectrum
    frequencies, double = curves.spectrum(time, two_tone_signal(time, 2.0), 400e-9, 1400e-9, 25e6)
    found = curves.amplitude_at(frequencies, double, TONE_LOW)
    assert db(found / TONE_AMP) == pytest.approx(6.0206, abs=0.1)
    assert db(found / curves.amplitude_at(frequencies, single, TONE_LOW)) == pytest.approx(6.0206, abs=1e-6)


def test_two_tone_run_agrees_with_printed_figures(tmp_path):
    result = curves.two_tone_spectrum(two_tone_run(tmp_path))
    assert result["core"] == "extracted core"
    assert result["corner"] == "tt"


@pytest.mark.parametrize("figure", ["tone_out_mv", "im3_out_mv"])
def test_two_tone_factor_of_two_is_caught(tmp_path, figure):
    printed = {"tone_out_mv": TONE_AMP * 1e3, "im3_out_mv": THIRD_AMP * 1e3}
    printed[figure] *= 2
    with pytest.raises(curves.CurveError, match=figure):
        curves.two_tone_spectrum(two_tone_run(tmp_path, **printed))


def test_two_tone_needs_the_20_mv_run(tmp_path):
    root = two_tone_run(tmp_path)
    folder = root / "spec" / "two_tone" / "tt_tone_mv_10.0"
    (root / "spec" / "two_tone" / "tt_tone_mv_20.0").rename(folder)
    (folder / "run.sp").write_text((folder / "run.sp").read_text().replace("tone_mv=20.0", "tone_mv=10.0"))
    with pytest.raises(curves.CurveError, match="expected one"):
        curves.two_tone_spectrum(root)


def test_folder_name_must_match_parameter(tmp_path):
    root = two_tone_run(tmp_path)
    run_sp = root / "spec" / "two_tone" / "tt_tone_mv_20.0" / "run.sp"
    run_sp.write_text(run_sp.read_text().replace("tone_mv=20.0", "tone_mv=10.0"))
    with pytest.raises(curves.CurveError, match="does not match"):
        curves.two_tone_spectrum(root)


# ----------------------------------------------------------------------------
# Gain sweeps
# ----------------------------------------------------------------------------

def test_rf_sweep_reads_printed_gains_in_order(rf_runs):
    sweep = curves.rf_sweep(rf_runs)
    assert list(sweep["values"]) == [2400, 2440, 2460, 2485]
    assert sweep["cg_db"] == pytest.approx([19.24, 19.244, 19.246, 19.2485])
    assert sweep["core"] == "extracted core"


def test_rf_sweep_factor_of_two_is_caught(tmp_path):
    for mhz in (2400, 2460):
        gain_run(tmp_path, "gain_rf", mhz, "rf_mhz", f"{mhz}.0")
    gain_run(tmp_path, "gain_rf", 2485, "rf_mhz", "2485.0", printed_offset_db=db(2))
    with pytest.raises(curves.CurveError, match="cg_db"):
        curves.rf_sweep(tmp_path)


def test_rf_sweep_must_span_the_band(tmp_path):
    for mhz in (2400, 2460, 2480):
        gain_run(tmp_path, "gain_rf", mhz, "rf_mhz", f"{mhz}.0")
    with pytest.raises(curves.CurveError, match="span the band"):
        curves.rf_sweep(tmp_path)


def test_lo_sweep_needs_three_points(tmp_path):
    for millivolts in (400, 600):
        gain_run(tmp_path, "gain_lo", 2460, "lo_mv", f"{millivolts}.0")
    with pytest.raises(curves.CurveError, match="LO points"):
        curves.lo_sweep(tmp_path)


def test_schematic_core_is_named(tmp_path):
    folder = gain_run(tmp_path, "gain_lo", 2460, "lo_mv", "600.0")
    (folder / "cells.spice").write_text("* clover_core\n.subckt clover_core\n")
    for millivolts in (400, 800):
        other = gain_run(tmp_path, "gain_lo", 2460, "lo_mv", f"{millivolts}.0")
        (other / "cells.spice").write_text("* clover_core\n.subckt clover_core\n")
    assert curves.lo_sweep(tmp_path)["core"] == "schematic core"


def test_mixed_cores_fail(rf_runs):
    folder = rf_runs / "spec" / "gain_rf" / "tt_rf_mhz_2440.0"
    (folder / "cells.spice").write_text("* clover_core\n")
    with pytest.raises(curves.CurveError, match="mix"):
        curves.rf_sweep(rf_runs)


def test_missing_post_log_fails(rf_runs):
    (rf_runs / "spec" / "gain_rf" / "tt_rf_mhz_2460.0" / "post.log").unlink()
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.rf_sweep(rf_runs)


def test_post_log_without_figure_fails(rf_runs):
    (rf_runs / "spec" / "gain_rf" / "tt_rf_mhz_2460.0" / "post.log").write_text(
        "fft.py: error: window holds 496.7 periods\n")
    with pytest.raises(curves.CurveError, match="printed no 'cg_db'"):
        curves.rf_sweep(rf_runs)


def test_garbled_gain_file_fails(rf_runs, cases):
    garbled = (cases / "wrdata_garbled.txt").read_text()
    (rf_runs / "spec" / "gain_rf" / "tt_rf_mhz_2400.0" / "gain.txt").write_text(garbled)
    with pytest.raises(curves.ToneError):
        curves.rf_sweep(rf_runs)


def test_no_runs_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="no runs"):
        curves.rf_sweep(tmp_path)


# ----------------------------------------------------------------------------
# Wake-up
# ----------------------------------------------------------------------------

def test_period_average_removes_lo_ripple():
    time = np.arange(4001) * WAKE_STEP
    values = SUPPLY + RIPPLE * np.sin(2 * np.pi * curves.LO_HZ * time + 0.3)
    ends, mean = curves.period_average(time, values, curves.LO_HZ)
    assert ends[0] == pytest.approx(time[40])
    assert mean == pytest.approx(np.full(mean.size, SUPPLY), rel=1e-4)


def test_period_average_needs_whole_periods():
    time = np.arange(4001) * WAKE_STEP * 1.1
    with pytest.raises(curves.CurveError, match="whole number"):
        curves.period_average(time, np.ones(time.size), curves.LO_HZ)


def test_wake_runs_agree_with_printed_current(tmp_path):
    wake = curves.wake_curves(wake_runs(tmp_path))
    assert [curve["corner"] for curve in wake["curves"]] == list(curves.WAKE_CORNERS)
    first = wake["curves"][0]
    assert first["after_ns"][0] == pytest.approx(40 * WAKE_STEP * 1e9 - 20, abs=1e-6)
    assert first["supply_ma"][-1] == pytest.approx(SUPPLY * 1e3, rel=1e-3)


def test_wake_factor_of_two_is_caught(tmp_path):
    with pytest.raises(curves.CurveError, match="final supply"):
        curves.wake_curves(wake_runs(tmp_path, printed_ma=2 * SUPPLY * 1e3))


def test_wake_needs_both_corners(tmp_path):
    root = wake_runs(tmp_path)
    for path in (root / "spec" / "wake" / "ss_cold").iterdir():
        path.unlink()
    (root / "spec" / "wake" / "ss_cold").rmdir()
    with pytest.raises(curves.CurveError, match="ss_cold"):
        curves.wake_curves(root)


@pytest.mark.parametrize("text, message", [
    ("1e-9 2e-3 1e-9\n", "3 fields"),
    ("1e-9 2e-3 1e-9 0.9\n2e-9 2e-3 2.5e-9 0.9\n", "time columns differ"),
    ("1e-9 2e-3 1e-9 0.9\n2e-9 x 2e-9 0.9\n", "not a number"),
    ("", "0 data rows"),
])
def test_garbled_wake_file_fails(tmp_path, text, message):
    path = tmp_path / "wake.txt"
    path.write_text(text)
    with pytest.raises(curves.CurveError, match=message):
        curves.read_wake_file(path)


def test_spice_numbers():
    assert curves.spice_number("20n") == pytest.approx(20e-9)
    assert curves.spice_number("1meg") == pytest.approx(1e6)
    assert curves.spice_number("2.45e9") == pytest.approx(2.45e9)
    with pytest.raises(curves.CurveError):
        curves.spice_number("{vdd}")


# ----------------------------------------------------------------------------
# Model noise contributors
# ----------------------------------------------------------------------------

def model_case(cases):
    return json.loads((cases / "model_tt.json").read_text())


def test_model_case_reads(cases):
    model = curves.read_model(cases / "model_tt.json")
    assert model["corner"] == "tt"
    assert model["shares"].sum() == pytest.approx(100, abs=curves.SHARE_SLACK)
    assert list(model["shares"]) == sorted(model["shares"], reverse=True)


@pytest.mark.parametrize("change, message", [
    (lambda model: model["noise_contributors"].append({"name": "source", "share_pct": 0.0}), "source"),
    (lambda model: model["noise_contributors"].reverse(), "descending"),
    (lambda model: model["noise_contributors"].pop(0), "add up"),
    (lambda model: model.pop("nf_dsb_db"), "nf_dsb_db"),
    (lambda model: model.pop("nf_temp_c"), "nf_temp_c"),
    (lambda model: model["noise_contributors"][0].update(share_pct="48"), "numeric share_pct"),
    (lambda model: model.update(noise_contributors=[]), "missing or empty"),
])
def test_bad_model_fails(tmp_path, cases, change, message):
    model = model_case(cases)
    change(model)
    path = tmp_path / "model.json"
    path.write_text(json.dumps(model))
    with pytest.raises(curves.CurveError, match=message):
        curves.read_model(path)


def test_truncated_model_fails(tmp_path, cases):
    path = tmp_path / "model.json"
    path.write_text((cases / "model_tt.json").read_text()[:120])
    with pytest.raises(curves.CurveError, match="not JSON"):
        curves.read_model(path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.read_model(tmp_path / "model.json")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_missing_input_draws_nothing(tmp_path, run_tool, cases):
    image = tmp_path / "img"
    result = run_tool("curves.py", "--img", image,
                      "--noise", cases / "model_tt.json", "case",
                      "--wake", tmp_path / "absent", "signoff sim x wake")
    assert result.returncode == 1
    assert "no runs of bench 'wake'" in result.stderr
    assert not image.exists()
