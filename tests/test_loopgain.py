"""Loop gain measurement tests"""

import functools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import loopgain  # noqa: E402

from script_output import assert_failed, figures  # noqa: E402

# Charges and times in SI units are far below pytest's default absolute
# tolerance of 1e-12, so every comparison here is relative unless it says.
approx = functools.partial(pytest.approx, abs=0)


# Ideal loop broken at one point
# A driver of gain -gain (sensing the load side) with output resistance
# output_r drives the load impedance; vi sits between the driver (a) and the
# load (b), and ii injects into a. Both runs are solved by nodal analysis.
def tian_runs(gain, output_r, load):
    v_b = 1 / (1 + gain + output_r / load)
    v_a = v_b - 1
    node = 1 / ((gain + 1) / output_r + 1 / load)
    i_vi = -node / load
    return v_a, v_b, i_vi


def write_complex(path, freq, *vectors):
    with open(path, "w") as stream:
        for index, point in enumerate(freq):
            fields = []
            for vector in vectors:
                value = vector[index]
                fields += [f"{point:.8e}", f"{value.real:.8e}", f"{value.imag:.8e}"]
            stream.write(" " + "  ".join(fields) + " \n")
    return str(path)


def write_runs(folder, freq, gain, output_r=1e3, load=10e3):
    v_a, v_b, i_vi = tian_runs(gain, output_r, load)
    voltage = write_complex(Path(folder) / "tian_v.dat", freq, v_a, v_b)
    current = write_complex(Path(folder) / "tian_i.dat", freq, i_vi)
    return voltage, current


def run_loopgain(*args, folder=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "loopgain.py"), *args],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)


def two_pole(freq, dc_gain, first, second):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def driver_for(loop, output_r=1e3, load=10e3):
    return loop * (output_r + load) / load


# Divider loop against its closed form
def divider_loop(freq):
    s = 2j * np.pi * freq
    shunt = 1 / (1 / 10e3 + s * 10e-12)
    expected = 100 * shunt / (1e3 + 10e3 + shunt)
    return 100 * shunt / (10e3 + shunt), 10e3 + shunt, expected


def test_divider_loop_at_1mhz():
    freq = np.array([1e6])
    gain, load, expected = divider_loop(freq)
    measured = loopgain.tian_loop_gain(*tian_runs(gain, 1e3, load))
    assert measured[0] == approx(expected[0], rel=1e-9)

    # check the loading correction matters
    v_a, v_b, _ = tian_runs(gain, 1e3, load)
    assert abs(-v_a[0] / v_b[0] - expected[0]) > 0.05 * abs(expected[0])


def test_divider_loop_cli(tmp_path):
    freq = np.logspace(3, 9, 241)
    gain, load, _expected = divider_loop(freq)
    v_a, v_b, i_vi = tian_runs(gain, 1e3, load)
    write_complex(tmp_path / "tian_v.dat", freq, v_a, v_b)
    write_complex(tmp_path / "tian_i.dat", freq, i_vi)

    # single pole at 21/11 of the divider corner
    dc_gain = 100 * 10e3 / 21e3
    pole = 21 / (11 * 2 * math.pi * 10e3 * 10e-12)
    crossover = pole * math.sqrt(dc_gain**2 - 1)
    margin = 180 - math.degrees(math.atan(crossover / pole))

    values = figures(run_loopgain(folder=tmp_path))
    assert set(values) == {"pm_deg", "fc_mhz", "gain_db"}
    assert values["pm_deg"] == approx(margin, abs=0.05)
    assert values["fc_mhz"] == approx(crossover / 1e6, rel=5e-3)
    assert values["gain_db"] == approx(20 * math.log10(dc_gain), abs=1e-3)


# Two-pole loop with a known margin
def two_pole_answer(dc_gain, first, second):
    a = 1 / (first**2 * second**2)
    b = 1 / first**2 + 1 / second**2
    square = (-b + math.sqrt(b * b - 4 * a * (1 - dc_gain**2))) / (2 * a)
    crossover = math.sqrt(square)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


@pytest.mark.parametrize("second", [30e6, 8e6])
def test_two_pole_margin(tmp_path, second):
    freq = np.logspace(2, 10, 401)
    loop = two_pole(freq, 1000, 10e3, second)
    voltage, current = write_runs(tmp_path, freq, driver_for(loop))
    crossover, margin = two_pole_answer(1000, 10e3, second)

    values = figures(run_loopgain("--voltage", voltage, "--current", current))
    assert values["pm_deg"] == approx(margin, abs=0.2)
    assert values["fc_mhz"] == approx(crossover / 1e6, rel=1e-2)
    assert values["gain_db"] == approx(60, abs=1e-2)


def test_margin_past_minus_180_is_negative():
    freq = np.logspace(2, 10, 801)
    s = 2j * np.pi * freq
    loop = 1000 / ((1 + s / (2 * np.pi * 10e3)) * (1 + s / (2 * np.pi * 2e6)) ** 2)
    result = loopgain.margin(freq, loopgain.tian_loop_gain(*tian_runs(driver_for(loop), 1e3, 10e3)))

    # find the crossover by bisection
    low, high = 1e5, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = 1000 / (math.hypot(1, middle / 10e3) * (1 + (middle / 2e6) ** 2))
        low, high = (middle, high) if size > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 10e3) + 2 * math.atan(low / 2e6))
    assert expected < 0
    assert result["pm"] == approx(expected, abs=0.2)
    assert result["fc"] == approx(low, rel=1e-2)


# Crossings
def test_no_crossing_fails(tmp_path):
    freq = np.logspace(2, 10, 81)
    low = two_pole(freq, 0.5, 10e3, 30e6)
    voltage, current = write_runs(tmp_path, freq, driver_for(low))
    assert_failed(run_loopgain("--voltage", voltage, "--current", current), "never falls")


def test_short_sweep_fails(tmp_path):
    freq = np.logspace(2, 5, 31)
    loop = two_pole(freq, 1000, 10e3, 30e6)
    voltage, current = write_runs(tmp_path, freq, driver_for(loop))
    assert_failed(run_loopgain("--voltage", voltage, "--current", current), "stays above 1")


def test_second_crossing_uses_first(tmp_path):
    freq = np.logspace(3, 9, 7)
    size = np.array([10, 3, 0.5, 2, 0.5, 0.2, 0.1])
    phase = np.radians([-10, -60, -100, -120, -150, -170, -175])
    loop = size * np.exp(1j * phase)
    result = loopgain.margin(freq, loop)
    share = math.log(3) / math.log(6)
    assert result["fc"] == approx(10 ** (4 + share), rel=1e-9)
    assert result["pm"] == approx(180 - 60 - 40 * share, abs=1e-9)
    assert result["notes"]

    voltage, current = write_runs(tmp_path, freq, driver_for(loop))
    outcome = run_loopgain("--voltage", voltage, "--current", current)
    assert figures(outcome)["pm_deg"] == approx(180 - 60 - 40 * share, abs=1e-3)
    assert "falls through 1 again" in outcome.stderr


def test_servo_held_low_end(tmp_path):
    # A DC servo takes the gain below 1 at low frequency. The margin is read
    # where |T| falls through 1, with the same answer as without the servo.
    freq = np.logspace(2, 10, 161)
    loop = two_pole(freq, 1000, 10e3, 30e6)
    s = 2j * np.pi * freq
    served = loop * ((s / (2 * np.pi * 1e5)) / (1 + s / (2 * np.pi * 1e5))) ** 2
    plain = loopgain.margin(freq, loop)
    assert abs(served[0]) < 1
    voltage, current = write_runs(tmp_path, freq, driver_for(served))
    outcome = run_loopgain("--voltage", voltage, "--current", current)
    expected = loopgain.margin(freq, served)
    assert figures(outcome)["pm_deg"] == approx(expected["pm"], abs=1e-3)
    assert expected["fc"] == approx(plain["fc"], rel=0.05)
    assert "rises through 1" in outcome.stderr


# Input failures
def good_runs(folder):
    freq = np.logspace(3, 9, 61)
    return write_runs(folder, freq, driver_for(two_pole(freq, 1000, 10e3, 30e6)))


def test_missing_voltage_fails(tmp_path):
    _voltage, current = good_runs(tmp_path)
    result = run_loopgain("--voltage", str(tmp_path / "absent.dat"), "--current", current)
    assert_failed(result, "file not found")


def test_missing_current_fails(tmp_path):
    voltage, _current = good_runs(tmp_path)
    result = run_loopgain("--voltage", voltage, "--current", str(tmp_path / "absent.dat"))
    assert_failed(result, "file not found")


def test_missing_default_files_fail(tmp_path):
    assert_failed(run_loopgain(folder=tmp_path), "file not found")


@pytest.mark.parametrize("case, reason", [
    ("loop_garbled.dat", "not numeric"),
    ("loop_scale_mismatch.dat", "repeats the scale"),
    ("loop_real.dat", "columns"),
])
def test_garbled_voltage_fails(tmp_path, case, reason):
    _voltage, current = good_runs(tmp_path)
    result = run_loopgain("--voltage", str(CASES / case), "--current", current)
    assert_failed(result, reason)


def test_garbled_current_fails(tmp_path):
    voltage, _current = good_runs(tmp_path)
    for case, reason in (("loop_real.dat", "columns"), ("loop_garbled.dat", "columns")):
        result = run_loopgain("--voltage", voltage, "--current", str(CASES / case))
        assert_failed(result, reason)


def test_frequency_grids_must_agree(tmp_path):
    freq = np.logspace(3, 9, 61)
    loop = two_pole(freq, 1000, 10e3, 30e6)
    v_a, v_b, i_vi = tian_runs(driver_for(loop), 1e3, 10e3)
    voltage = write_complex(tmp_path / "v.dat", freq, v_a, v_b)
    current = write_complex(tmp_path / "i.dat", freq * 1.001, i_vi)
    assert_failed(run_loopgain("--voltage", voltage, "--current", current), "frequency grid")
    current = write_complex(tmp_path / "i.dat", freq[:-1], i_vi[:-1])
    assert_failed(run_loopgain("--voltage", voltage, "--current", current), "frequency grid")


def test_zero_drive_fails(tmp_path):
    freq = np.logspace(3, 9, 61)
    loop = two_pole(freq, 1000, 10e3, 30e6)
    v_a, v_b, i_vi = tian_runs(driver_for(loop), 1e3, 10e3)
    v_b[10] = 0
    voltage = write_complex(tmp_path / "v.dat", freq, v_a, v_b)
    current = write_complex(tmp_path / "i.dat", freq, i_vi)
    assert_failed(run_loopgain("--voltage", voltage, "--current", current), "not finite")


def test_decreasing_frequency_fails(tmp_path):
    freq = np.logspace(3, 9, 61)[::-1]
    voltage, current = write_runs(tmp_path, freq, driver_for(two_pole(freq, 1000, 10e3, 30e6)))
    assert_failed(run_loopgain("--voltage", voltage, "--current", current), "does not increase")
