# ----------------------------------------------------------------------------
# test_stress.py    device terminal voltage checks
# ----------------------------------------------------------------------------

import numpy as np

STEP   = 1e-9
POINTS = 11
WINDOW = ["--window", "all:0:10e-9", "--window", "late:5e-9:10e-9"]


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def notes(stdout):
    return [line for line in stdout.splitlines() if " = " not in line]


def waves(tmp_path, columns, name="stress.txt"):
    """wrdata file with the given node voltages, constant unless a list."""
    time = np.arange(POINTS) * STEP
    header = ["time"] + [f"v({net})" for net in columns]
    rows = [time] + [np.broadcast_to(np.asarray(value, dtype=float), time.shape) for value in columns.values()]
    path = tmp_path / name
    np.savetxt(path, np.column_stack(rows), header=" ".join(header), comments="")
    return path


def run(run_tool, cases, wave, deck="stress_deck.sp", *extra):
    return run_tool("stress.py", wave, "--netlist", cases / "stress_cells.spice",
                    "--deck", cases / deck, "--block", "stress_block", *WINDOW, *extra)


def spike(value, at):
    trace = np.zeros(POINTS)
    trace[at] = value
    return trace


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer(run_tool, cases, tmp_path):
    # XN1 drain a at 1.9 V against its source on ground at 2 ns
    wave = waves(tmp_path, {"vdd": 1.8, "a": spike(1.9, 2), "b": 0.0, "xblock.mid": 1.8})
    result = run(run_tool, cases, wave)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["stress_all_mv"] == 1900.0
    assert values["stress_all_v"] == 1.9
    assert values["stress_devices"] == 2
    assert "xblock.xn1" in notes(result.stdout)[0]
    # the late window misses the spike and reads XP1 across the rails
    assert values["stress_late_mv"] == 1800.0
    assert "xblock.xp1" in notes(result.stdout)[1]


def test_factor_of_two_caught(run_tool, cases, tmp_path):
    low = run(run_tool, cases, waves(tmp_path, {"vdd": 0.9, "a": 0.0, "b": 0.0, "xblock.mid": 0.0}, "low.txt"))
    high = run(run_tool, cases, waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0}, "high.txt"))
    assert figures(low.stdout)["stress_v"] == 0.9
    assert figures(high.stdout)["stress_v"] == 1.8


def test_negative_excursion_counts(run_tool, cases, tmp_path):
    # b below ground puts more than the supply across XP1's gate and source
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": spike(-0.25, 7), "xblock.mid": 0.0})
    values = figures(run(run_tool, cases, wave).stdout)
    assert values["stress_mv"] == 2050.0


def test_worst_device_in_both_orders(run_tool, cases, tmp_path):
    first = waves(tmp_path, {"vdd": 1.0, "a": 1.5, "b": 0.0, "xblock.mid": 0.0}, "first.txt")
    second = waves(tmp_path, {"vdd": 1.5, "a": 1.0, "b": 0.0, "xblock.mid": 0.0}, "second.txt")
    one = run(run_tool, cases, first)
    two = run(run_tool, cases, second)
    assert "xblock.xn1" in notes(one.stdout)[0]
    assert "xblock.xp1" in notes(two.stdout)[0]
    assert figures(one.stdout)["stress_all_mv"] == figures(two.stdout)["stress_all_mv"] == 1500.0


def test_limit_step_rounds_half_up(run_tool, cases, tmp_path):
    under = run(run_tool, cases, waves(tmp_path, {"vdd": 1.9849, "a": 0.0, "b": 0.0, "xblock.mid": 0.0}, "under.txt"))
    at = run(run_tool, cases, waves(tmp_path, {"vdd": 1.9851, "a": 0.0, "b": 0.0, "xblock.mid": 0.0}, "at.txt"))
    assert figures(under.stdout)["stress_v"] == 1.98
    assert figures(at.stdout)["stress_v"] == 1.99


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def assert_fails(result, message):
    assert result.returncode != 0
    assert "stress_v =" not in result.stdout
    assert message in result.stderr


def test_missing_net_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0})
    assert_fails(run(run_tool, cases, wave), "xblock.mid")


def test_garbled_wave_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    text = wave.read_text().splitlines()
    text[4] = text[4].replace(text[4].split()[2], "1.2.3")
    wave.write_text("\n".join(text) + "\n")
    assert_fails(run(run_tool, cases, wave), "unparsed value")


def test_missing_wave_file_fails(run_tool, cases, tmp_path):
    assert_fails(run(run_tool, cases, tmp_path / "absent.txt"), "cannot read")


def test_missing_instance_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    assert_fails(run(run_tool, cases, wave, "stress_no_instance.sp"), "no top-level instance")


def test_missing_block_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    result = run_tool("stress.py", wave, "--netlist", cases / "stress_cells.spice",
                      "--deck", cases / "stress_deck.sp", "--block", "stress_block",
                      "--block", "other_block", *WINDOW)
    assert_fails(result, "other_block")


def test_empty_window_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    result = run_tool("stress.py", wave, "--netlist", cases / "stress_cells.spice",
                      "--deck", cases / "stress_deck.sp", "--block", "stress_block",
                      "--window", "gone:20e-9:30e-9")
    assert_fails(result, "fewer than two points")


# ----------------------------------------------------------------------------
# Windows from the deck
# ----------------------------------------------------------------------------

NAMES = "all,late"


def run_windows(run_tool, cases, wave, windows, *extra):
    return run_tool("stress.py", wave, "--netlist", cases / "stress_cells.spice",
                    "--deck", cases / "stress_deck.sp", "--block", "stress_block",
                    "--windows", windows, *extra)


def test_windows_file_reads_as_flags(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": spike(1.9, 2), "b": 0.0, "xblock.mid": 1.8})
    from_file = run_windows(run_tool, cases, wave, cases / "stress_windows.txt", "--names", NAMES)
    assert from_file.returncode == 0, from_file.stderr
    assert from_file.stdout == run(run_tool, cases, wave).stdout
    values = figures(from_file.stdout)
    assert values["stress_all_mv"] == 1900.0
    assert values["stress_late_mv"] == 1800.0


def test_windows_missing_file_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    result = run_windows(run_tool, cases, wave, tmp_path / "absent.txt", "--names", NAMES)
    assert_fails(result, "cannot read")


def test_windows_missing_window_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    result = run_windows(run_tool, cases, wave, cases / "stress_windows_missing.txt", "--names", NAMES)
    assert_fails(result, "no window late")


def test_windows_garbled_time_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    result = run_windows(run_tool, cases, wave, cases / "stress_windows_garbled.txt", "--names", NAMES)
    assert_fails(result, "line 2: unparsed time")


def test_windows_short_line_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    windows = tmp_path / "short.txt"
    windows.write_text("all 0 10e-9\nlate 5e-9\n")
    result = run_windows(run_tool, cases, wave, windows, "--names", NAMES)
    assert_fails(result, "line 2: not NAME START STOP")


def test_windows_outside_waves_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    result = run_windows(run_tool, cases, wave, cases / "stress_windows_outside.txt", "--names", NAMES)
    assert_fails(result, "window late, 5e-09 to 1.2e-08 s, lies outside the waveforms")
    assert "stress_all_v" not in result.stdout


def test_windows_without_names_fails(run_tool, cases, tmp_path):
    wave = waves(tmp_path, {"vdd": 1.8, "a": 0.0, "b": 0.0, "xblock.mid": 0.0})
    assert_fails(run_windows(run_tool, cases, wave, cases / "stress_windows.txt"), "--names")
