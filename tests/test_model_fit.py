"""Channel model fit tests"""

import functools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_fit  # noqa: E402
import wrdata  # noqa: E402

approx = functools.partial(pytest.approx, abs=0)

UT = 0.0257
SLOPE = 1.3 * UT
KNEE = 0.027
C_UNIT = 1.0e-12
G_UNIT = 1.2e-6


def step_record(amplitude=44e-3, tau_rise=2.5e-9, tau_decay=1e-6, t0=100e-9, couple=0.0):
    time = np.linspace(0, 400e-9, 4001)
    after = np.clip(time - t0, 0, None)
    shape = (np.exp(-after / tau_decay) - np.exp(-after / tau_rise)) / (1 - tau_rise / tau_decay)
    out = 0.33 + amplitude * shape
    vgf = 0.15 + couple * amplitude * shape
    return time, out, vgf


def array_transfer(alpha, beta, freq):
    s = 2j * math.pi * freq
    return alpha * (s * C_UNIT + G_UNIT) / (1 + s * beta + s * alpha * C_UNIT)


# amplifier

def test_step_peak_share_known_answer():
    # one pole at 1 and a decay at 10 peak at t = ln(10) / 0.9
    t_peak = math.log(10) / 0.9
    want = (math.exp(-t_peak / 10) - math.exp(-t_peak)) / 0.9
    assert model_fit.step_peak_share(1.0, 10.0) == approx(want, rel=1e-12)
    assert model_fit.step_peak_share(1e-12, 1.0) == approx(1.0, rel=1e-9)


def test_amplifier_gain_and_rise_from_a_known_step():
    tau_rise = 2.5e-9
    time, out, _ = step_record(tau_rise=tau_rise)
    step = model_fit.amplifier(time, out, 100e-9, 50e-15)
    assert model_fit.rise_pole(step["rise"], 1e-6) == approx(tau_rise, rel=1e-2)
    assert step["amplitude"] == approx(44e-3 * model_fit.step_peak_share(tau_rise, 1e-6), rel=1e-3)


def test_rise_pole_without_decay_is_the_single_pole():
    assert model_fit.rise_pole(2.2e-9) == approx(2.2e-9 / math.log(9), rel=1e-12)
    assert model_fit.shape_rise(1e-9, 1e-3) == approx(math.log(9) * 1e-9, rel=1e-3)


def test_amplifier_rejects_a_falling_step():
    time, out, _ = step_record(amplitude=-44e-3)
    with pytest.raises(model_fit.FitError, match="negative-going|no positive pulse"):
        model_fit.amplifier(time, out, 100e-9, 50e-15)


def test_amplifier_rejects_a_negative_charge():
    time, out, _ = step_record()
    with pytest.raises(model_fit.FitError, match="charge must be positive"):
        model_fit.amplifier(time, out, 100e-9, -50e-15)


def test_gate_coupling_known_answer():
    time, out, vgf = step_record(couple=0.3)
    assert model_fit.gate_coupling(time, out, vgf, 100e-9) == approx(0.3, rel=1e-6)


# Mf and the unit

def test_gate_law_known_answer():
    vgf = np.linspace(0.12, 0.18, 31)
    current = 40e-9 * np.exp(-(vgf - 0.15) / SLOPE)
    slope, at_op = model_fit.gate_law(vgf, current, 0.15)
    assert slope == approx(SLOPE, rel=1e-9)
    assert at_op == approx(40e-9, rel=1e-9)


def test_gate_law_rejects_a_swapped_sign():
    vgf = np.linspace(0.12, 0.18, 31)
    current = 40e-9 * np.exp((vgf - 0.15) / SLOPE)
    with pytest.raises(model_fit.FitError, match="sign is swapped"):
        model_fit.gate_law(vgf, current, 0.15)


def test_gate_law_rejects_reversed_current():
    vgf = np.linspace(0.12, 0.18, 31)
    with pytest.raises(model_fit.FitError, match="current must flow"):
        model_fit.gate_law(vgf, -40e-9 * np.ones_like(vgf), 0.15)


def test_drain_law_known_answer():
    vsd = np.linspace(0, 0.15, 76)
    current = 43e-9 * (1 - np.exp(-vsd / KNEE))
    saturation, knee = model_fit.drain_law(vsd, current)
    assert saturation == approx(43e-9, rel=5e-3)
    assert knee == approx(KNEE, rel=5e-3)


def test_drain_law_tells_a_knee_twice_as_wide():
    vsd = np.linspace(0, 0.15, 76)
    _, knee = model_fit.drain_law(vsd, 43e-9 * (1 - np.exp(-vsd / (2 * KNEE))))
    assert knee == approx(2 * KNEE, rel=5e-3)


def test_unit_capacitance_known_answer_and_sign():
    freq = np.array([1e6, 10e6])
    current = 1.5e-6 + 2j * math.pi * freq * C_UNIT
    assert model_fit.unit_capacitance(freq, current) == approx(C_UNIT, rel=1e-12)
    with pytest.raises(model_fit.FitError, match="sign is swapped"):
        model_fit.unit_capacitance(freq, -current)


# array into its load

def test_array_response_known_answer():
    freq = np.geomspace(1e5, 3e8, 36)
    alpha, beta, misfit = model_fit.array_response(
        freq, array_transfer(2.0e4, 3.0e-9, freq), C_UNIT, G_UNIT)
    assert alpha == approx(2.0e4, rel=1e-9)
    assert beta == approx(3.0e-9, rel=1e-9)
    assert misfit < 1e-9


def test_array_response_rejects_a_swapped_sign():
    freq = np.geomspace(1e5, 3e8, 36)
    with pytest.raises(model_fit.FitError, match="sign is swapped"):
        model_fit.array_response(freq, -array_transfer(2.0e4, 3.0e-9, freq), C_UNIT, G_UNIT)


def test_array_response_needs_points_in_its_band():
    freq = np.geomspace(1e3, 1e5, 36)
    with pytest.raises(model_fit.FitError, match="points between"):
        model_fit.array_response(freq, array_transfer(2.0e4, 3.0e-9, freq), C_UNIT, G_UNIT)


def test_array_response_rejects_a_garbled_value():
    freq = np.geomspace(1e5, 3e8, 36)
    transfer = array_transfer(2.0e4, 3.0e-9, freq)
    transfer[10] = complex("nan")
    with pytest.raises(model_fit.FitError, match="not finite"):
        model_fit.array_response(freq, transfer, C_UNIT, G_UNIT)


# servo and the whole fit

def test_servo_rate_known_answer():
    # a 10 kHz crossover with gf = 1.3 gm
    assert model_fit.servo_rate(1e4, 1e-6, 1.3e-6) == approx(2 * math.pi * 1e4 * 1.3, rel=1e-12)
    with pytest.raises(model_fit.FitError, match="must be positive"):
        model_fit.servo_rate(-1e4, 1e-6, 1.3e-6)


def blocks():
    time, out, vgf = step_record(couple=0.3)
    vsd = np.linspace(0, 0.15, 76)
    gate = np.linspace(0.12, 0.18, 31)
    freq = np.geomspace(1e5, 3e8, 36)
    core = {"op": {"out_v": 0.33, "in_v": 0.285, "vgf_v": 0.15, "pz_v": 1e-3},
            "time": time, "out": out, "t0": 100e-9}
    unit = {"vgf": gate, "unit_current": 45e-9 * np.exp(-(gate - 0.15) / SLOPE),
            "vsd": vsd, "feedback_current": 43e-9 * (1 - np.exp(-vsd / KNEE)),
            "freq": np.array([1e6, 10e6]),
            "ac_current": 2j * math.pi * np.array([1e6, 10e6]) * C_UNIT}
    g_unit = 45e-9 / SLOPE * 0.7
    s = 2j * math.pi * freq
    transfer = 2e4 * (s * C_UNIT + g_unit) / (1 + s * 3e-9 + s * 2e4 * C_UNIT)
    array = {"op": {"load_ohm": 2000.0}, "freq": freq, "transfer": transfer, "vgf_share": 0.3}
    return core, unit, array, {"fc_mhz": 0.03}, {"enc_e": 384.0}


def test_fit_recovers_the_array():
    parameters = model_fit.fit(*blocks(), temp_c=27.0, charge=50e-15, units=10)
    assert parameters["unit_share"] == approx(1.0, rel=1e-6)
    assert parameters["pz_c_f"] == approx(1.5e-12, rel=1e-6)
    assert parameters["slope_v"] == approx(SLOPE, rel=1e-9)
    assert parameters["enc_c"] == approx(384.0 * 1.602176634e-19, rel=1e-12)


def test_fit_rejects_a_missing_figure():
    core, unit, array, servo, noise = blocks()
    del core["op"]["vgf_v"]
    with pytest.raises(model_fit.FitError, match="no figure vgf_v"):
        model_fit.fit(core, unit, array, servo, noise, temp_c=27.0, charge=50e-15, units=10)


def test_fit_rejects_out_below_in():
    core, unit, array, servo, noise = blocks()
    core["op"]["in_v"] = 0.34
    with pytest.raises(model_fit.FitError, match="not above in"):
        model_fit.fit(core, unit, array, servo, noise, temp_c=27.0, charge=50e-15, units=10)


def test_garbled_record_fails_to_load():
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(str(CASES / "pulse_garbled.dat"), 1)


# comparison

def test_peak_error_is_the_same_on_either_side():
    assert model_bench.peak_error(0.0315, 0.030) == approx(5.0, rel=1e-9)
    assert model_bench.peak_error(0.0285, 0.030) == approx(5.0, rel=1e-9)
    with pytest.raises(model_bench.BenchError):
        model_bench.peak_error(0.03, -0.03)


def test_bench_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(model_bench.BenchError, match="SIGNOFF_DIR"):
        model_bench.environment()
