"""Pulse measurement tests"""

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

import pulse  # noqa: E402
import wrdata  # noqa: E402

from script_output import assert_failed, figures  # noqa: E402

# Charges and times in SI units are far below pytest's default absolute
# tolerance of 1e-12, so every comparison here is relative unless it says.
approx = functools.partial(pytest.approx, abs=0)

BASE = 0.6


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as stream:
        for index, point in enumerate(scale):
            fields = []
            for vector in vectors:
                fields += [f"{point:.8e}", f"{vector[index]:.8e}"]
            stream.write(" " + "  ".join(fields) + " \n")
    return str(path)


def run_pulse(*args, cwd=ROOT):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "pulse.py"), *args],
                          cwd=cwd, env=env, capture_output=True, text=True, timeout=60)


def grid(stop, step):
    return np.arange(int(round(stop / step)) + 1) * step


# Shapes with known answers
def exponential_rise(t, t0, tau, height):
    return BASE + height * np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)


def ramp_and_hold(t, t0, ramp, height):
    return BASE + height * np.clip((t - t0) / ramp, 0.0, 1.0)


def ramp_and_decay(t, t0, ramp, height, residue=0.0, decay=50e-9):
    after = t - t0
    falling = residue + (1 - residue) * np.exp(-np.maximum(after - ramp, 0.0) / decay)
    return BASE + height * np.where(after <= ramp, np.clip(after / ramp, 0.0, 1.0), falling)


# Quantities on the command line
@pytest.mark.parametrize("text, value", [
    ("100n", 100e-9), ("1.1u", 1.1e-6), ("50f", 50e-15), ("5fC", 5e-15),
    ("2m", 2e-3), ("1meg", 1e6), ("1e-7", 1e-7), ("0.25", 0.25), ("20ns", 20e-9),
])
def test_quantity(text, value):
    assert pulse.parse_quantity(text) == approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "1x", "n5", "1..2", "inf", "nan"])
def test_quantity_rejects(text):
    with pytest.raises(ValueError):
        pulse.parse_quantity(text)


# Rise time
def test_rise_exponential(tmp_path):
    t = grid(2e-6, 0.05e-9)
    v = exponential_rise(t, 100e-9, 5e-9, 0.05)
    result = pulse.rise_time(t, v, 100e-9)
    assert result["rise"] == approx(5e-9 * math.log(9), rel=2e-3)
    assert result["amplitude"] == approx(0.05, rel=1e-6)

    path = write_wrdata(tmp_path / "out.dat", t, v)
    values = figures(run_pulse("rise", "--file", path, "--t0", "100n"))
    assert set(values) == {"rise_ns", "peak_mv"}
    assert values["rise_ns"] == approx(5 * math.log(9), rel=2e-3)
    assert values["peak_mv"] == approx(50, rel=1e-5)


def test_rise_takes_edge_not_fall():
    t = grid(3e-6, 0.1e-9)
    v = ramp_and_decay(t, 200e-9, 8e-9, 0.03, decay=500e-9)
    result = pulse.rise_time(t, v, 200e-9)
    assert result["rise"] == approx(0.8 * 8e-9, rel=1e-3)
    assert result["t10"] == approx(200.8e-9, abs=0.05e-9)


def test_rise_on_uneven_steps():
    t = np.unique(np.concatenate((grid(1e-6, 7e-9), grid(1e-6, 0.3e-9)[300:400])))
    v = ramp_and_hold(t, 100e-9, 10e-9, 0.05)
    assert pulse.rise_time(t, v, 100e-9)["rise"] == approx(8e-9, rel=1e-4)


def test_rise_negative_pulse_fails(tmp_path):
    t = grid(2e-6, 0.1e-9)
    v = 2 * BASE - ramp_and_decay(t, 100e-9, 8e-9, 0.05, residue=-0.1)
    with pytest.raises(pulse.MeasureError, match="negative-going"):
        pulse.rise_time(t, v, 100e-9)

    path = write_wrdata(tmp_path / "out.dat", t, v)
    assert_failed(run_pulse("rise", "--file", path, "--t0", "100n"), "negative-going")


def test_rise_flat_record_fails():
    t = grid(1e-6, 1e-9)
    v = BASE + 1e-12 * np.sin(t * 1e9)
    with pytest.raises(pulse.MeasureError, match="no positive pulse"):
        pulse.rise_time(t, v, 100e-9)


def test_rise_late_edge_fails():
    t = grid(1e-6, 0.1e-9)
    v = ramp_and_hold(t, 100e-9, 10e-9, 0.05)
    with pytest.raises(pulse.MeasureError, match="edge time is late"):
        pulse.rise_time(t, v, 103e-9)


def test_rise_baseline_outside_record_fails():
    t = grid(1e-6, 0.1e-9)
    v = exponential_rise(t, 10e-9, 5e-9, 0.05)
    with pytest.raises(pulse.MeasureError, match="outside the record"):
        pulse.rise_time(t, v, 10e-9)


# Pole-zero residual
@pytest.mark.parametrize("residue", [0.02, -0.015])
def test_residual_both_signs(tmp_path, residue):
    t = grid(3e-6, 0.5e-9)
    v = ramp_and_decay(t, 100e-9, 10e-9, 0.04, residue=residue)
    result = pulse.residual(t, v, 100e-9, 1e-6)
    assert result["signed"] == approx(100 * residue, rel=1e-6)
    assert result["magnitude"] == approx(100 * abs(residue), rel=1e-6)

    path = write_wrdata(tmp_path / "pz.dat", t, v)
    values = figures(run_pulse("residual", "--file", path, "--t0", "100n", "--after", "1u"))
    assert set(values) == {"residual_pct", "residual_signed_pct", "peak_mv"}
    assert values["residual_signed_pct"] == approx(100 * residue, rel=1e-4)
    assert values["residual_pct"] == approx(100 * abs(residue), rel=1e-4)
    assert values["peak_mv"] == approx(40, rel=1e-5)


def test_residual_uses_delay_from_edge():
    t = grid(3e-6, 0.5e-9)
    v = ramp_and_decay(t, 100e-9, 10e-9, 0.04, decay=400e-9)
    expected = 100 * math.exp(-(1e-6 - 10e-9) / 400e-9)
    assert pulse.residual(t, v, 100e-9, 1e-6)["signed"] == approx(expected, rel=1e-4)


def test_residual_short_record_fails():
    t = grid(1e-6, 0.5e-9)
    v = ramp_and_decay(t, 100e-9, 10e-9, 0.04)
    with pytest.raises(pulse.MeasureError, match="before the residual point"):
        pulse.residual(t, v, 100e-9, 1e-6)


# Delivered charge
def test_charge_with_dark_current(tmp_path):
    t = grid(2e-6, 0.2e-9)
    dark = 35e-9
    charge = 0.95 * 10 * 50e-15
    after = np.maximum(t - 100e-9, 0.0)
    current = dark + charge / 18e-9 * (np.exp(-after / 20e-9) - np.exp(-after / 2e-9))
    assert pulse.delivered_charge(t, current, 100e-9, 1e-6) == approx(charge, rel=2e-3)

    path = write_wrdata(tmp_path / "ipz.dat", t, current)
    values = figures(run_pulse("charge", "--file", path, "--t0", "100n", "--window", "1u",
                               "--units", "10", "--charge", "50f"))
    assert set(values) == {"charge_ratio", "charge_fc"}
    assert values["charge_ratio"] == approx(0.95, rel=2e-3)
    assert values["charge_fc"] == approx(475, rel=2e-3)


def test_charge_on_drifting_baseline(tmp_path):
    # A baseline falling by 0.08 uA/us biases a flat baseline by -40 fC over
    # 1 us, which the fitted slope removes.
    t = grid(3e-6, 0.5e-9)
    charge = 40 * 50e-15
    after = np.maximum(t - 1.2e-6, 0.0)
    drift = 2.3e-6 - 0.08 * (t - 1.2e-6)
    current = drift + charge / 78e-9 * (np.exp(-after / 80e-9) - np.exp(-after / 2e-9))
    flat = pulse.delivered_charge(t, current, 1.2e-6, 1e-6)
    sloped = pulse.delivered_charge(t, current, 1.2e-6, 1e-6, drift_span=200e-9)
    assert flat == approx(charge - 40e-15, rel=3e-3)
    assert sloped == approx(charge, rel=2e-3)

    path = write_wrdata(tmp_path / "ipz.dat", t, current)
    values = figures(run_pulse("charge", "--file", path, "--t0", "1.2u", "--window", "1u",
                               "--units", "40.0", "--charge", "50f", "--drift", "200n"))
    assert values["charge_ratio"] == approx(1.0, rel=2e-3)


def shaped_exponential(charge, decay, tau, lag):
    # closed form of an exponential current through the CR-RC shaper
    rate = 1 / tau - 1 / decay
    return math.e * charge / (decay * tau) * np.exp(-lag / tau) * (
        np.expm1(rate * lag) - rate * lag) / rate**2


def exponential_current(t, start, charge, decay):
    after = np.maximum(t - start, 0.0)
    return np.where(t > start, charge / decay * np.exp(-after / decay), 0.0)


def test_shaped_fast_pulse_peaks_at_tau(tmp_path):
    # A pulse of 0.5 ns rise and 2 ns fall is nearly an impulse to a 50 ns
    # shaper. It starts from zero and is sampled every 50 ps, so the record
    # itself loses no charge.
    t = grid(2e-6, 0.05e-9)
    charge = 25 * 50e-15
    slow, fast = 2e-9, 0.5e-9
    current = 1e-6 + (slow * exponential_current(t, 102e-9, charge, slow)
                      - fast * exponential_current(t, 102e-9, charge, fast)) / (slow - fast)
    lag = np.linspace(0, 1e-6, 200001)
    exact = (slow * shaped_exponential(charge, slow, 50e-9, lag)
             - fast * shaped_exponential(charge, fast, 50e-9, lag)) / (slow - fast)
    peak, peaking = pulse.shaped_peak(t, current, 100e-9, 1e-6, 50e-9)
    assert exact.max() == approx(charge, rel=2e-3)
    assert peak == approx(exact.max(), rel=2e-3)
    assert peaking == approx(2e-9 + lag[np.argmax(exact)], abs=0.5e-9)

    path = write_wrdata(tmp_path / "ipz.dat", t, current)
    values = figures(run_pulse("charge", "--file", path, "--t0", "100n", "--window", "1u",
                               "--units", "25", "--charge", "50f", "--shaper", "50n"))
    assert values["shaped_ratio"] == approx(exact.max() / charge, rel=2e-3)
    assert values["peaking_ns"] == approx(1e9 * (2e-9 + lag[np.argmax(exact)]), abs=0.5)


def test_shaped_exponential_against_closed_form():
    # An 80 ns exponential current peaks well below an impulse of equal charge.
    t = grid(3e-6, 0.2e-9)
    tau, decay, charge = 50e-9, 80e-9, 40 * 50e-15
    current = exponential_current(t, 102e-9, charge, decay)
    peak, peaking = pulse.shaped_peak(t, current, 100e-9, 1.5e-6, tau)
    lag = np.linspace(0, 1e-6, 200001)
    exact = shaped_exponential(charge, decay, tau, lag)
    assert peak == approx(exact.max(), rel=2e-3)
    assert peaking == approx(2e-9 + lag[np.argmax(exact)], abs=1e-9)
    assert peak < 0.75 * charge
    assert pulse.shaped_peak(t, current, 100e-9, 1.5e-6, 25e-9)[0] < 0.9 * peak


def test_shaped_window_too_short_fails():
    t = grid(1e-6, 0.5e-9)
    current = np.where(t > 100e-9, 1e-6, 0.0)
    with pytest.raises(pulse.MeasureError, match="shorter than 4 tau"):
        pulse.shaped_peak(t, current, 100e-9, 150e-9, 50e-9)


def test_charge_units_must_be_whole(tmp_path):
    t = grid(2e-6, 0.5e-9)
    path = write_wrdata(tmp_path / "ipz.dat", t, np.where(t > 100e-9, 1e-6, 0.0))
    assert_failed(run_pulse("charge", "--file", path, "--t0", "100n", "--window", "1u",
                            "--units", "25.5", "--charge", "50f"))


def test_charge_wrong_sign_fails(tmp_path):
    t = grid(2e-6, 0.2e-9)
    current = 35e-9 - np.where(t > 100e-9, 25e-6 * np.exp(-(t - 100e-9) / 20e-9), 0.0)
    path = write_wrdata(tmp_path / "ipz.dat", t, current)
    assert_failed(run_pulse("charge", "--file", path, "--t0", "100n", "--window", "1u",
                            "--units", "10", "--charge", "50f"), "must be positive")


def test_charge_window_outside_record_fails():
    t = grid(1e-6, 0.2e-9)
    current = np.where(t > 100e-9, 1e-6, 0.0)
    with pytest.raises(pulse.MeasureError, match="outside the record"):
        pulse.delivered_charge(t, current, 100e-9, 1e-6)


# Settling after start-up
def start_up(t, tau, final, sign=1):
    return final - sign * final * np.exp(-t / tau)


def test_settle_single():
    t = grid(40e-6, 10e-9)
    time, level = pulse.settle_time(t, start_up(t, 1e-6, 0.6), 2e-3, 5e-6)
    assert level == approx(0.6, abs=1e-9)
    assert time == approx(1e-6 * math.log(300), rel=2e-3)


def test_settle_from_above():
    t = grid(40e-6, 10e-9)
    time, _level = pulse.settle_time(t, start_up(t, 1e-6, 0.6, sign=-1), 2e-3, 5e-6)
    assert time == approx(1e-6 * math.log(300), rel=2e-3)


def test_settle_never_outside():
    t = grid(40e-6, 10e-9)
    time, _level = pulse.settle_time(t, 0.6 + 1e-4 * np.sin(t * 1e6), 2e-3, 5e-6)
    assert time == 0.0


@pytest.mark.parametrize("order", [("fast", "slow"), ("slow", "fast")])
def test_settle_worst_of_two(tmp_path, order):
    t = grid(40e-6, 10e-9)
    paths = {"fast": write_wrdata(tmp_path / "fast.dat", t, start_up(t, 1e-6, 0.6)),
             "slow": write_wrdata(tmp_path / "slow.dat", t, start_up(t, 2e-6, 0.45))}
    args = ["settle", "--tol", "2m", "--final-window", "5u"]
    for name in order:
        args += ["--file", paths[name]]
    values = figures(run_pulse(*args))
    assert set(values) == {"settle_us"}
    assert values["settle_us"] == approx(2 * math.log(225), rel=2e-3)


@pytest.mark.parametrize("slow_first", [True, False])
def test_settle_after_each_edge(tmp_path, slow_first):
    # Each piece falls from 20 mV to the 2 mV band in tau ln(10) after its edge
    t = grid(120e-6, 10e-9)
    taus = (4e-6, 2e-6) if slow_first else (2e-6, 4e-6)
    v = np.full_like(t, 0.4)
    for edge, tau, stop in ((10e-6, taus[0], 60e-6), (60e-6, taus[1], 120e-6)):
        piece = (t > edge) & (t <= stop)
        v[piece] += 0.02 * np.exp(-(t[piece] - edge) / tau)
    path = write_wrdata(tmp_path / "so.dat", t, v)
    values = figures(run_pulse("settle", "--file", path, "--tol", "2m", "--final-window", "5u",
                               "--edge", "10u", "--edge", "60u"))
    assert values["settle_us"] == approx(4 * math.log(10), rel=2e-3)


def test_settle_piece_never_outside_is_zero(tmp_path):
    # The second piece never leaves the band, so the worst is the first's
    t = grid(120e-6, 10e-9)
    v = np.full_like(t, 0.4)
    piece = (t > 10e-6) & (t <= 60e-6)
    v[piece] += 0.02 * np.exp(-(t[piece] - 10e-6) / 1e-6)
    path = write_wrdata(tmp_path / "so.dat", t, v)
    both = figures(run_pulse("settle", "--file", path, "--tol", "2m", "--edge", "10u",
                             "--edge", "60u"))
    assert both["settle_us"] == approx(math.log(10), rel=2e-3)
    quiet = write_wrdata(tmp_path / "quiet.dat", t, np.full_like(t, 0.4))
    none = figures(run_pulse("settle", "--file", quiet, "--tol", "2m", "--edge", "10u",
                             "--edge", "60u"))
    assert none["settle_us"] == 0.0


def test_settle_edges_out_of_order_fail(tmp_path):
    t = grid(120e-6, 10e-9)
    path = write_wrdata(tmp_path / "so.dat", t, np.full_like(t, 0.4))
    assert_failed(run_pulse("settle", "--file", path, "--tol", "2m",
                            "--edge", "60u", "--edge", "10u"), "increasing")
    assert_failed(run_pulse("settle", "--file", path, "--tol", "2m", "--edge", "130u"),
                  "inside the record")


def test_settle_still_moving_fails(tmp_path):
    t = grid(40e-6, 10e-9)
    good = write_wrdata(tmp_path / "good.dat", t, start_up(t, 1e-6, 0.6))
    moving = write_wrdata(tmp_path / "moving.dat", t, start_up(t, 10e-6, 0.6))
    for files in ((good, moving), (moving, good)):
        args = ["settle", "--tol", "2m"]
        for path in files:
            args += ["--file", path]
        assert_failed(run_pulse(*args), "still moving")


# Integral nonlinearity
def pulse_train(starts, heights, step=0.5e-9):
    t = grid(starts[-1] + 2e-6, step)
    v = np.full_like(t, BASE)
    for start, height in zip(starts, heights):
        v += ramp_and_decay(t, start, 10e-9, height, decay=100e-9) - BASE
    return t, v


def quadratic_inl(charges, slope, curve, reference):
    # Equally spaced charges make the fitted line of the square term flat.
    charges = np.asarray(charges)
    middle = charges.mean()
    spread = (charges - middle) ** 2
    deviation = abs(curve) * np.max(np.abs(spread - spread.mean()))
    fit = (slope + 2 * curve * middle) * reference - curve * middle**2 + curve * spread.mean()
    return 100 * deviation / fit


def test_inl_quadratic(tmp_path):
    charges = [30e-15, 60e-15, 90e-15, 120e-15, 150e-15]
    slope = 1e12
    curve = -0.5e24
    heights = [slope * q + curve * q * q for q in charges]
    starts = [100e-9 + 2e-6 * index for index in range(len(charges))]
    t, v = pulse_train(starts, heights)

    measured = pulse.pulse_heights(t, v, starts)
    assert measured == approx(heights, rel=1e-8)
    result = pulse.inl(charges, measured, 100e-15, 150e-15)
    assert result["inl"] == approx(quadratic_inl(charges[:3], slope, curve, 100e-15),
                                          rel=1e-6)
    assert result["inl_stretch"] == approx(quadratic_inl(charges, slope, curve, 150e-15),
                                                  rel=1e-6)

    path = write_wrdata(tmp_path / "pz.dat", t, v)
    values = figures(run_pulse(
        "inl", "--file", path, "--t0", ",".join(f"{s * 1e9:g}n" for s in starts),
        "--charge", "30f,60f,90f,120f,150f"))
    assert values["inl_pct"] == approx(result["inl"], rel=1e-4)
    assert values["inl150_pct"] == approx(result["inl_stretch"], rel=1e-4)
    for q, height in zip(charges, heights):
        assert values[f"height_{q * 1e15:.0f}fc_mv"] == approx(height * 1e3, rel=1e-6)


def test_inl_without_stretch_pulses(tmp_path):
    charges = [5e-15, 25e-15, 50e-15, 75e-15, 100e-15]
    heights = [1e12 * q * (1 + 2e12 * q) for q in charges]
    starts = [100e-9 + 2e-6 * index for index in range(len(charges))]
    t, v = pulse_train(starts, heights)
    path = write_wrdata(tmp_path / "pz.dat", t, v)
    values = figures(run_pulse(
        "inl", "--file", path, "--t0", ",".join(f"{s * 1e6:g}u" for s in starts),
        "--charge", "5f,25f,50f,75f,100f"))
    assert "inl150_pct" not in values
    assert values["height_5fc_mv"] == approx(5.05, rel=1e-6)
    assert values["inl_pct"] > 0.5


def test_inl_straight_line_is_zero():
    charges = np.array([10e-15, 40e-15, 70e-15, 100e-15])
    result = pulse.inl(charges, 0.9e12 * charges + 2e-3, 100e-15, 150e-15)
    assert result["inl"] == approx(0.0, abs=1e-9)
    assert "inl_stretch" not in result


def test_inl_height_between_edges():
    starts = [100e-9, 2.1e-6, 4.1e-6]
    heights = [0.01, 0.05, 0.02]
    t, v = pulse_train(starts, heights)
    assert pulse.pulse_heights(t, v, starts) == approx(heights, rel=1e-8)


def test_inl_negative_pulse_fails():
    starts = [100e-9, 2.1e-6, 4.1e-6]
    t, v = pulse_train(starts, [0.01, -0.05, 0.02])
    with pytest.raises(pulse.MeasureError):
        pulse.pulse_heights(t, v, starts)


def test_inl_argument_checks(tmp_path):
    t, v = pulse_train([100e-9, 2.1e-6, 4.1e-6], [0.01, 0.05, 0.1])
    path = write_wrdata(tmp_path / "pz.dat", t, v)
    assert_failed(run_pulse("inl", "--file", path, "--t0", "100n,2.1u,4.1u",
                            "--charge", "10f,50f"), "charges")
    assert_failed(run_pulse("inl", "--file", path, "--t0", "100n,2.1u,4.1u",
                            "--charge", "10f,50f,-5f"), "positive")
    assert_failed(run_pulse("inl", "--file", path, "--t0", "100n,2.1u",
                            "--charge", "10f,50f"), "at least 3")


# Reader and command-line failures
def test_reader_layout():
    scale, (first, second) = wrdata.parse(
        " 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n", 2)
    assert scale.tolist() == [0.0, 1e-9]
    assert first.tolist() == [1.0, 1.5]
    assert second.tolist() == [2.0, 2.5]
    with pytest.raises(wrdata.WrdataError, match="repeats the scale"):
        wrdata.parse(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 2e-9 2.5\n", 2)


COMMANDS = {
    "rise": ["--t0", "100n"],
    "residual": ["--t0", "100n", "--after", "200n"],
    "charge": ["--t0", "100n", "--window", "200n", "--units", "10", "--charge", "50f"],
    "settle": ["--tol", "2m", "--final-window", "50n"],
    "inl": ["--t0", "100n,200n,300n", "--charge", "10f,50f,100f"],
}


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_missing_file_fails(tmp_path, command):
    result = run_pulse(command, "--file", str(tmp_path / "absent.dat"), *COMMANDS[command])
    assert_failed(result, "file not found")


@pytest.mark.parametrize("command", sorted(COMMANDS))
def test_empty_file_fails(tmp_path, command):
    path = tmp_path / "empty.dat"
    path.write_text("\n  \n")
    assert_failed(run_pulse(command, "--file", str(path), *COMMANDS[command]), "empty")


@pytest.mark.parametrize("command", sorted(COMMANDS))
@pytest.mark.parametrize("case, reason", [
    ("pulse_garbled.dat", "not numeric"),
    ("pulse_truncated.dat", "columns"),
    ("pulse_backwards.dat", "does not increase"),
    ("pulse_nan.dat", "not finite"),
])
def test_garbled_file_fails(command, case, reason):
    result = run_pulse(command, "--file", str(CASES / case), *COMMANDS[command])
    assert_failed(result, reason)


def test_garbled_second_file_fails(tmp_path):
    t = grid(40e-6, 10e-9)
    good = write_wrdata(tmp_path / "good.dat", t, start_up(t, 1e-6, 0.6))
    result = run_pulse("settle", "--tol", "2m", "--file", good,
                       "--file", str(CASES / "pulse_garbled.dat"))
    assert_failed(result, "not numeric")


def test_two_vector_file_fails(tmp_path):
    t = grid(1e-6, 1e-9)
    path = write_wrdata(tmp_path / "two.dat", t, exponential_rise(t, 100e-9, 5e-9, 0.05), t)
    assert_failed(run_pulse("rise", "--file", path, "--t0", "100n"), "columns")


def test_signoff_folder(tmp_path):
    t = grid(1e-6, 0.05e-9)
    write_wrdata(tmp_path / "out.dat", t, exponential_rise(t, 100e-9, 5e-9, 0.05))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "pulse.py"), "rise",
                             "--file", "out.dat", "--t0", "100n"],
                            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert figures(result)["rise_ns"] == approx(5 * math.log(9), rel=2e-3)
