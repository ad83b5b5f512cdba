"""Shaped pulse measurement tests"""

import functools
import math

import numpy as np
import pytest

from test_pulse import BASE, grid, run_pulse, write_wrdata
from script_output import assert_failed, figures

approx = functools.partial(pytest.approx, abs=0)

T0 = 100e-9
TAU = 25e-9
CHARGE = 50e-15


def semi_gaussian(t, height, undershoot=0.0):
    # CR-RC^2 peaks at 2 tau with the given height; the optional tail settles
    # at -undershoot times the height over 200 ns.
    x = np.maximum(t - T0, 0.0) / TAU
    pulse = height * (x**2 / 4.0) * np.exp(2.0 - x)
    tail = -undershoot * height * (1.0 - np.exp(-np.maximum(t - T0, 0.0) / 200e-9))
    return BASE + pulse + tail


def wrong_sign_step(t, depth):
    # A dip of the given depth 2 ns after the charge, gone by 6 ns
    return -depth * np.exp(-((t - T0 - 2e-9) / 1e-9) ** 2)


def write_pulses(tmp_path, gains, undershoots=None, dips=None):
    t = grid(1.2e-6, 0.2e-9)
    arguments = []
    for index, (count, gain) in enumerate(gains.items()):
        undershoot = (undershoots or {}).get(count, 0.0)
        height = gain * count * CHARGE
        dip = (dips or {}).get(count, 0.0) * height
        path = write_wrdata(tmp_path / f"so_{count}.dat", t,
                            semi_gaussian(t, height, undershoot) + wrong_sign_step(t, dip))
        arguments += ["--pulse", f"{path}:{count}"]
    return arguments


def shape(*arguments):
    return run_pulse("shape", "--t0", "100n", "--charge", "50f", *arguments)


def test_shape_known_answer(tmp_path):
    # 80, 81.6 and 78.4 uV/fC per unit: 4 % apart, 2.04 mV/fC at N = 25
    gains = {10: 8.0e10, 25: 8.16e10, 40: 7.84e10}
    values = figures(shape(*write_pulses(tmp_path, gains)))
    assert values["peaking_ns"] == approx(50.0, abs=0.05)
    assert values["gain_mv_fc"] == approx(2.04, rel=1e-3)
    assert values["unit_gain_mv_fc"] == approx(0.08, rel=1e-3)
    assert values["flatness_pct"] == approx(4.0, rel=1e-3)
    assert values["undershoot_pct"] == 0.0
    assert values["wrong_sign_pct"] == 0.0
    # CR-RC^2 at 10 tau: (100 / 4) exp(-8) of the peak
    assert values["return_pct"] == approx(100 * 25 * math.exp(-8), rel=1e-2)


def test_shape_worst_in_both_orders(tmp_path):
    gains = {10: 8.0e10, 25: 8.0e10, 40: 8.0e10}
    undershoots = {10: 0.0, 25: 0.005, 40: 0.0}
    arguments = write_pulses(tmp_path, gains, undershoots)
    forward = figures(shape(*arguments))
    pairs = [arguments[i:i + 2] for i in range(0, len(arguments), 2)]
    backward = figures(shape(*[item for pair in reversed(pairs) for item in pair]))
    assert forward["undershoot_pct"] == approx(backward["undershoot_pct"], rel=1e-9)
    # The tail reaches 0.5 % of the height, less what it already took at the
    # peak, over a peak lowered by the same tail.
    assert forward["undershoot_pct"] == approx(0.5, rel=0.05)
    assert forward["flatness_pct"] > 0.1


def test_shape_wrong_sign_step_in_both_orders(tmp_path):
    # 3 % of the peak at N = 10 and 0.5 % at N = 40; the worst is 3 %
    gains = {10: 8.0e10, 25: 8.0e10, 40: 8.0e10}
    dips = {10: 0.03, 25: 0.0, 40: 0.005}
    arguments = write_pulses(tmp_path, gains, dips=dips)
    forward = figures(shape(*arguments))
    pairs = [arguments[i:i + 2] for i in range(0, len(arguments), 2)]
    backward = figures(shape(*[item for pair in reversed(pairs) for item in pair]))
    # The pulse has already risen a little under the dip, so the expected
    # depth is read from the same waveform sampled finely.
    t = np.linspace(T0, T0 + 10e-9, 20001)
    height = 8.0e10 * 10 * CHARGE
    level = semi_gaussian(t, height) + wrong_sign_step(t, 0.03 * height) - BASE
    expected = -100 * float(np.min(level)) / height
    assert expected > 1.5
    assert forward["wrong_sign_pct"] == approx(expected, rel=0.02)
    assert backward["wrong_sign_pct"] == approx(forward["wrong_sign_pct"], rel=1e-9)
    assert forward["undershoot_pct"] == 0.0


def test_shape_flat_is_zero(tmp_path):
    values = figures(shape(*write_pulses(tmp_path, {10: 8.0e10, 40: 8.0e10}), "--reference", "10"))
    assert values["flatness_pct"] == approx(0.0, abs=1e-6)


def test_shape_reference_missing(tmp_path):
    result = shape(*write_pulses(tmp_path, {10: 8.0e10, 40: 8.0e10}))
    assert_failed(result, "reference N = 25")


def test_shape_missing_file(tmp_path):
    assert_failed(shape("--pulse", f"{tmp_path / 'none.dat'}:25"))


def test_shape_garbled_file(tmp_path):
    path = tmp_path / "so_25.dat"
    path.write_text("0 0.4\nnot a number\n")
    assert_failed(shape("--pulse", f"{path}:25"))


def test_shape_negative_pulse(tmp_path):
    t = grid(1.2e-6, 0.2e-9)
    path = write_wrdata(tmp_path / "so_25.dat", t, 2 * BASE - semi_gaussian(t, 0.1))
    assert_failed(shape("--pulse", f"{path}:25"), "no positive pulse")


def test_shape_short_record(tmp_path):
    t = grid(300e-9, 0.2e-9)
    path = write_wrdata(tmp_path / "so_25.dat", t, semi_gaussian(t, 0.1))
    assert_failed(shape("--pulse", f"{path}:25", "--after", "250n"), "before the return point")


# Linearity from one record a charge
def write_runs(tmp_path, heights):
    t = grid(400e-9, 0.2e-9)
    arguments = []
    for charge, height in heights.items():
        path = write_wrdata(tmp_path / f"so_{charge}.dat", t, semi_gaussian(t, height))
        arguments += ["--pulse", f"{path}:{charge}"]
    return arguments


def inl_runs(*arguments):
    return run_pulse("inl-runs", "--t0", "100n", "--full-scale", "100f", *arguments)


def test_inl_runs_straight_line(tmp_path):
    heights = {"5f": 0.01, "10f": 0.02, "20f": 0.04, "50f": 0.1, "100f": 0.2}
    values = figures(inl_runs(*write_runs(tmp_path, heights)))
    assert values["inl_pct"] == approx(0.0, abs=1e-3)
    assert values["height_100fc_mv"] == approx(200.0, rel=1e-3)


def test_inl_runs_known_bump(tmp_path):
    # A 2 mV bump at 50 fC on a 200 mV full scale, against the fitted line
    heights = {"5f": 0.01, "10f": 0.02, "20f": 0.04, "50f": 0.102, "100f": 0.2}
    arguments = write_runs(tmp_path, heights)
    charges = np.array([5, 10, 20, 50, 100]) * 1e-15
    values = np.array(list(heights.values()))
    slope, intercept = np.polyfit(charges, values, 1)
    expected = 100 * np.max(np.abs(values - slope * charges - intercept)) / (slope * 1e-13 + intercept)
    forward = figures(inl_runs(*arguments))
    pairs = [arguments[i:i + 2] for i in range(0, len(arguments), 2)]
    backward = figures(inl_runs(*[item for pair in reversed(pairs) for item in pair]))
    assert forward["inl_pct"] == approx(expected, rel=1e-2)
    assert backward["inl_pct"] == approx(forward["inl_pct"], rel=1e-9)
    assert forward["inl_pct"] > 0.5


def test_inl_runs_missing_file(tmp_path):
    assert_failed(inl_runs("--pulse", f"{tmp_path / 'none.dat'}:5f",
                           "--pulse", f"{tmp_path / 'none2.dat'}:10f"))


def test_inl_runs_bad_pair(tmp_path):
    assert run_pulse("inl-runs", "--t0", "100n", "--full-scale", "100f",
                     "--pulse", "so.dat").returncode != 0


def test_shape_rising_to_the_end(tmp_path):
    t = grid(1.2e-6, 0.2e-9)
    ramp = BASE + 0.1 * np.maximum(t - T0, 0.0) / 1e-6
    path = write_wrdata(tmp_path / "so_25.dat", t, ramp)
    assert_failed(shape("--pulse", f"{path}:25"), "no peak")
