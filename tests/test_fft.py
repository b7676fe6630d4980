# ----------------------------------------------------------------------------
# test_fft.py    tone amplitude and gain figure checks
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import fft

IF_FREQ = 10e6
RF_FREQ = 2.46e9
IF_AMP  = 3.7e-3
RF_AMP  = 1.0e-3
IF_LEAK = 0.5e-3
RF_LEAK = 0.2e-3
START   = 400e-9
STOP    = 600e-9


def db(ratio):
    return 20 * math.log10(ratio)


# ----------------------------------------------------------------------------
# Synthetic transient
# ----------------------------------------------------------------------------

def uneven_time(first=395e-9, last=605e-9, seed=7):
    # Steps of 0.5 to 3 ps mimic the varying ngspice step at 2.46 GHz.
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5e-12, 3e-12, size=int((last - first) / 0.5e-12))
    time = first + np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= last]


def signals(time):
    vif = (IF_AMP * np.sin(2 * np.pi * IF_FREQ * time + 0.3)
           + IF_LEAK * np.sin(2 * np.pi * RF_FREQ * time) + 0.9)
    vrf = (RF_AMP * np.cos(2 * np.pi * RF_FREQ * time)
           + RF_LEAK * np.sin(2 * np.pi * IF_FREQ * time) - 0.05)
    return vif, vrf


def write_wrdata(path, time, columns):
    names = ["time", *columns]
    data = np.column_stack([time, *columns.values()])
    with open(path, "w", encoding="ascii") as handle:
        handle.write(" " + " ".join(f"{name:<15}" for name in names) + "\n")
        np.savetxt(handle, data, fmt="% .10e")
    return path


@pytest.fixture(scope="module")
def transient():
    time = uneven_time()
    vif, vrf = signals(time)
    return time, vif, vrf


@pytest.fixture(scope="module")
def gain_file(tmp_path_factory, transient):
    time, vif, vrf = transient
    folder = tmp_path_factory.mktemp("fft")
    return write_wrdata(folder / "gain.txt", time, {"vif": vif, "vrf": vrf})


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def test_if_tone_amplitude(transient):
    time, vif, _ = transient
    amplitude = abs(fft.tone(time, vif, IF_FREQ, START, STOP))
    assert abs(db(amplitude / IF_AMP)) < 0.1
    assert amplitude == pytest.approx(IF_AMP, rel=1e-3)


def test_rf_tone_amplitude(transient):
    time, _, vrf = transient
    amplitude = abs(fft.tone(time, vrf, RF_FREQ, START, STOP))
    assert abs(db(amplitude / RF_AMP)) < 0.1


def test_double_amplitude_reads_6db_high(transient):
    time, vif, _ = transient
    single = abs(fft.tone(time, vif, IF_FREQ, START, STOP))
    double = abs(fft.tone(time, 2 * vif, IF_FREQ, START, STOP))
    assert db(double / IF_AMP) == pytest.approx(6.0206, abs=0.1)
    assert db(double / single) == pytest.approx(6.0206, abs=1e-6)


def test_swapped_frequencies_read_other_tone(transient):
    time, vif, vrf = transient
    vif_at_rf = abs(fft.tone(time, vif, RF_FREQ, START, STOP))
    vrf_at_if = abs(fft.tone(time, vrf, IF_FREQ, START, STOP))
    assert vif_at_rf == pytest.approx(IF_LEAK, rel=0.02)
    assert vrf_at_if == pytest.approx(RF_LEAK, rel=0.02)
    assert db(IF_AMP / vif_at_rf) > 10
    assert db(RF_AMP / vrf_at_if) > 10


def test_negated_sine_negates_amplitude(transient):
    time, vif, _ = transient
    positive = fft.tone(time, vif, IF_FREQ, START, STOP)
    negative = fft.tone(time, -vif, IF_FREQ, START, STOP)
    assert abs(negative + positive) < 1e-9 * abs(positive)
    assert abs(negative - positive) == pytest.approx(2 * IF_AMP, rel=1e-3)


def test_phase_of_sine_and_cosine():
    time = np.linspace(0, 200e-9, 4001)
    sine = fft.tone(time, np.sin(2 * np.pi * IF_FREQ * time), IF_FREQ, 0, 200e-9)
    cosine = fft.tone(time, np.cos(2 * np.pi * IF_FREQ * time), IF_FREQ, 0, 200e-9)
    assert sine == pytest.approx(-1j, abs=1e-4)
    assert cosine == pytest.approx(1, abs=1e-4)


def test_exact_on_piecewise_linear_signal():
    # Coarse samples give segments on both sides of the series limit.
    generator = np.random.default_rng(11)
    time = np.sort(np.concatenate(([0.0, 100e-9], generator.uniform(0, 100e-9, 400))))
    values = generator.normal(size=time.size)
    frequency = 500e6
    fine = np.linspace(0, 100e-9, 2_000_001)
    reference = 2 / 100e-9 * np.trapezoid(
        np.interp(fine, time, values) * np.exp(-2j * np.pi * frequency * fine), fine)
    widths = np.diff(time) * 2 * np.pi * frequency
    assert widths.min() < fft.SERIES_LIMIT < widths.max()
    assert fft.tone(time, values, frequency, 0, 100e-9) == pytest.approx(reference, abs=1e-6)


def test_window_edges_between_samples(transient):
    time, vif, _ = transient
    inside = (time > START) & (time < STOP)
    assert not np.any(np.isclose(time, START, rtol=0, atol=1e-18))
    assert np.count_nonzero(inside) < time.size
    amplitude = abs(fft.tone(time, vif, IF_FREQ, START, STOP))
    assert amplitude == pytest.approx(IF_AMP, rel=1e-3)


def test_library_rejects_bad_window(transient):
    time, vif, _ = transient
    with pytest.raises(fft.ToneError, match="not a whole number"):
        fft.tone(time, vif, IF_FREQ, START, STOP - 0.25e-9)
    with pytest.raises(fft.ToneError, match="outside the data"):
        fft.tone(time, vif, IF_FREQ, 300e-9, 500e-9)
    with pytest.raises(fft.ToneError, match="not before"):
        fft.tone(time, vif, IF_FREQ, STOP, START)


def test_period_tolerance():
    assert fft.whole_periods(IF_FREQ, START, STOP) == 2
    assert fft.whole_periods(RF_FREQ, START, STOP) == 492
    assert fft.whole_periods(IF_FREQ, 0, 200e-9 + 1e-7 / IF_FREQ) == 2
    with pytest.raises(fft.ToneError):
        fft.whole_periods(IF_FREQ, 0, 200e-9 + 1e-5 / IF_FREQ)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


def test_gain_mode(run_tool, gain_file):
    result = run_tool("fft.py", gain_file, "--start", START, "--stop", STOP,
                      "--out", f"vif@{IF_FREQ}", "--in", f"vrf@{RF_FREQ}", "--name", "cg_db",
                      "--out-amp", "if_amp_mv", "--in-amp", "rf_amp_mv")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["cg_db", "if_amp_mv", "rf_amp_mv"]
    assert values["cg_db"] == pytest.approx(db(IF_AMP / RF_AMP), abs=0.1)
    assert values["if_amp_mv"] == pytest.approx(3.7, rel=1e-3)
    assert values["rf_amp_mv"] == pytest.approx(1.0, rel=1e-2)


def test_gain_mode_prints_one_line(run_tool, gain_file):
    result = run_tool("fft.py", gain_file, "--start", START, "--stop", STOP,
                      "--out", f"vif@{IF_FREQ}", "--in", f"vrf@{RF_FREQ}", "--name", "cg_db")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("cg_db = ")
    assert len(result.stdout.splitlines()) == 1


def test_single_tone_mode(run_tool, gain_file):
    result = run_tool("fft.py", gain_file, "--start", START, "--stop", STOP,
                      "--out", f"vif@{IF_FREQ}", "--name", "if_amp_mv")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["if_amp_mv"] == pytest.approx(3.7, rel=1e-3)


def gain_arguments(path, start=START, stop=STOP, input_vector="vrf"):
    return (path, "--start", start, "--stop", stop, "--out", f"vif@{IF_FREQ}",
            "--in", f"{input_vector}@{RF_FREQ}", "--name", "cg_db")


def assert_fails(result, message):
    assert result.returncode != 0
    assert "cg_db =" not in result.stdout
    assert message in result.stderr


def test_missing_file_fails(run_tool, tmp_path):
    assert_fails(run_tool("fft.py", *gain_arguments(tmp_path / "absent.txt")), "cannot read")


def test_empty_file_fails(run_tool, tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert_fails(run_tool("fft.py", *gain_arguments(empty)), "is empty")


def test_header_only_fails(run_tool, tmp_path):
    header = tmp_path / "header.txt"
    header.write_text(" time vif vrf\n")
    assert_fails(run_tool("fft.py", *gain_arguments(header)), "data rows")


def test_garbled_number_fails(run_tool, cases):
    result = run_tool("fft.py", *gain_arguments(cases / "wrdata_garbled.txt", 0, 200e-9))
    assert_fails(result, "not a number")


def test_missing_column_fails(run_tool, cases):
    result = run_tool("fft.py", *gain_arguments(cases / "wrdata_no_vrf.txt", 0, 200e-9))
    assert_fails(result, "no column 'vrf'")


def test_non_whole_window_fails(run_tool, gain_file):
    result = run_tool("fft.py", *gain_arguments(gain_file, START, STOP - 1e-9))
    assert_fails(result, "not a whole number")


def test_window_outside_data_fails(run_tool, gain_file):
    result = run_tool("fft.py", *gain_arguments(gain_file, 500e-9, 700e-9))
    assert_fails(result, "outside the data")


def test_zero_input_fails(run_tool, tmp_path, transient):
    time, vif, _ = transient
    path = write_wrdata(tmp_path / "flat.txt", time, {"vif": vif, "vrf": np.full(time.size, 0.6)})
    assert_fails(run_tool("fft.py", *gain_arguments(path)), "is zero")


def test_non_finite_data_fails(run_tool, tmp_path, transient):
    time, vif, vrf = transient
    vif = vif.copy()
    vif[1000] = np.nan
    path = write_wrdata(tmp_path / "nan.txt", time, {"vif": vif, "vrf": vrf})
    assert_fails(run_tool("fft.py", *gain_arguments(path)), "non-finite")


def test_bad_probe_fails(run_tool, gain_file):
    result = run_tool("fft.py", gain_file, "--start", START, "--stop", STOP,
                      "--out", "vif", "--in", f"vrf@{RF_FREQ}", "--name", "cg_db")
    assert_fails(result, "VECTOR@FREQ")
