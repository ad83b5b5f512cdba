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
SERIES = 200.0
C_PZ = 0.2e-12
LOAD = 2000.0
FREQ = np.geomspace(1e5, 3e8, 36)


def step_record(amplitude=44e-3, tau_rise=2.5e-9, tau_decay=1e-6, t0=100e-9, couple=0.0):
    time = np.linspace(0, 400e-9, 4001)
    after = np.clip(time - t0, 0, None)
    shape = (np.exp(-after / tau_decay) - np.exp(-after / tau_rise)) / (1 - tau_rise / tau_decay)
    out = 0.33 + amplitude * shape
    vgf = 0.15 + couple * amplitude * shape
    return time, out, vgf


def array_transfer(alpha, c_bus, freq, series=SERIES, c_pz=C_PZ, load=LOAD, g_unit=G_UNIT):
    """v(pz) / v(out) and v(bus) / v(out) of the array model."""
    s = 2j * math.pi * freq
    admittance = 1 / (series + load / (1 + s * load * c_pz))
    bus = alpha * (s * C_UNIT + g_unit) / load / (s * alpha * C_UNIT / load + s * c_bus + admittance)
    return bus / (1 + series / load + s * series * c_pz), bus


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

def test_load_response_known_answer():
    pz, bus = array_transfer(2.0e4, 30e-12, FREQ)
    series, c_pz = model_fit.load_response(FREQ, pz / bus, LOAD)
    assert series == approx(SERIES, rel=1e-9)
    assert c_pz == approx(C_PZ, rel=1e-9)


def test_load_response_rejects_pz_above_the_bus():
    pz, bus = array_transfer(2.0e4, 30e-12, FREQ)
    with pytest.raises(model_fit.FitError, match="series resistance"):
        model_fit.load_response(FREQ, bus / pz, LOAD)


def test_load_response_rejects_a_load_that_is_not_positive():
    pz, bus = array_transfer(2.0e4, 30e-12, FREQ)
    with pytest.raises(model_fit.FitError, match="must be positive"):
        model_fit.load_response(FREQ, pz / bus, -LOAD)


@pytest.mark.parametrize("alpha, c_bus", [(2.0e4, 30e-12), (8.0e4, 1.5e-12)])
def test_array_response_known_answer(alpha, c_bus):
    # a heavy bus (N = 10 with 30 dummies) and a light one (every unit on)
    pz, bus = array_transfer(alpha, c_bus, FREQ)
    fitted = model_fit.array_response(FREQ, pz, bus, C_UNIT, G_UNIT, LOAD)
    assert fitted["alpha"] == approx(alpha, rel=1e-6)
    assert fitted["c_bus"] == approx(c_bus, rel=1e-6)
    assert fitted["series"] == approx(SERIES, rel=1e-9)
    assert fitted["c_pz"] == approx(C_PZ, rel=1e-9)
    assert fitted["misfit"] < 1e-6


def test_array_response_tells_a_bus_twice_as_heavy():
    pz, bus = array_transfer(2.0e4, 60e-12, FREQ)
    fitted = model_fit.array_response(FREQ, pz, bus, C_UNIT, G_UNIT, LOAD)
    assert fitted["c_bus"] == approx(60e-12, rel=1e-6)
    assert fitted["alpha"] == approx(2.0e4, rel=1e-6)


def test_array_response_reports_a_unit_it_cannot_follow():
    # the units' zero at twice the frequency that the fit is told
    pz, bus = array_transfer(2.0e4, 30e-12, FREQ, g_unit=2 * G_UNIT)
    fitted = model_fit.array_response(FREQ, pz, bus, C_UNIT, G_UNIT, LOAD)
    assert fitted["misfit"] > 0.05


def test_array_response_rejects_a_swapped_sign():
    pz, bus = array_transfer(2.0e4, 30e-12, FREQ)
    with pytest.raises(model_fit.FitError, match="sign is swapped"):
        model_fit.array_response(FREQ, -pz, -bus, C_UNIT, G_UNIT, LOAD)


def test_array_response_needs_points_in_its_band():
    freq = np.geomspace(1e3, 0.9e5, 36)
    pz, bus = array_transfer(2.0e4, 30e-12, freq)
    with pytest.raises(model_fit.FitError, match="points between"):
        model_fit.array_response(freq, pz, bus, C_UNIT, G_UNIT, LOAD)


@pytest.mark.parametrize("record", [0, 1])
def test_array_response_rejects_a_garbled_value(record):
    transfers = list(array_transfer(2.0e4, 30e-12, FREQ))
    transfers[record][10] = complex("nan")
    with pytest.raises(model_fit.FitError, match="not finite"):
        model_fit.array_response(FREQ, *transfers, C_UNIT, G_UNIT, LOAD)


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

    # N = 10 with 30 dummies of 1.1 pF, and every unit on
    pz, bus = array_transfer(2e4, 1.5e-12 + 30 * 1.1e-12, freq, g_unit=g_unit)
    pz_full, bus_full = array_transfer(8e4, 1.5e-12, freq, g_unit=g_unit)
    full = {"op": {"load_ohm": LOAD}, "freq": freq, "transfer": pz_full, "bus": bus_full}
    array = {"op": {"load_ohm": LOAD}, "freq": freq, "transfer": pz, "bus": bus,
             "vgf_share": 0.3, "full": full}
    return core, unit, array, {"fc_mhz": 0.03}, {"enc_e": 384.0}


def test_fit_recovers_the_array():
    parameters = model_fit.fit(*blocks(), temp_c=27.0, charge=50e-15, units=10)
    assert parameters["unit_share"] == approx(1.0, rel=1e-6)
    assert parameters["series_ohm"] == approx(SERIES, rel=1e-9)
    assert parameters["pz_c_f"] == approx(C_PZ, rel=1e-9)
    assert parameters["bus_c_f"] == approx(1.5e-12, rel=1e-5)
    assert parameters["dummy_c_f"] == approx(1.1e-12, rel=1e-6)
    assert parameters["slope_v"] == approx(SLOPE, rel=1e-9)
    assert parameters["enc_c"] == approx(384.0 * 1.602176634e-19, rel=1e-12)


def test_fit_rejects_a_missing_figure():
    core, unit, array, servo, noise = blocks()
    del core["op"]["vgf_v"]
    with pytest.raises(model_fit.FitError, match="no figure vgf_v"):
        model_fit.fit(core, unit, array, servo, noise, temp_c=27.0, charge=50e-15, units=10)


@pytest.mark.parametrize("record", ["bus", "full"])
def test_fit_rejects_a_missing_array_record(record):
    core, unit, array, servo, noise = blocks()
    del array[record]
    with pytest.raises(model_fit.FitError, match="no record"):
        model_fit.fit(core, unit, array, servo, noise, temp_c=27.0, charge=50e-15, units=10)


def test_fit_rejects_the_array_runs_swapped():
    core, unit, array, servo, noise = blocks()
    full = array.pop("full")
    swapped = dict(full, vgf_share=array["vgf_share"], full=array)
    with pytest.raises(model_fit.FitError, match="holds less"):
        model_fit.fit(core, unit, swapped, servo, noise, temp_c=27.0, charge=50e-15, units=10)


@pytest.mark.parametrize("spoiled", ["array", "full"])
def test_fit_reports_the_worse_array_misfit(spoiled):
    core, unit, array, servo, noise = blocks()
    run = array if spoiled == "array" else array["full"]
    run["transfer"] = run["transfer"].copy()
    run["bus"] = run["bus"].copy()
    run["transfer"][20] *= 1.03
    run["bus"][20] *= 1.03
    parameters = model_fit.fit(core, unit, array, servo, noise,
                               temp_c=27.0, charge=50e-15, units=10)
    g_unit = 45e-9 / SLOPE * 0.7
    worse = model_fit.array_response(run["freq"], run["transfer"], run["bus"],
                                     C_UNIT, g_unit, LOAD)["misfit"]
    assert worse > 0.02
    assert parameters["array_misfit"] == approx(worse, rel=1e-9)


def test_fit_needs_units_left_off():
    with pytest.raises(model_fit.FitError, match="below 40"):
        model_fit.fit(*blocks(), temp_c=27.0, charge=50e-15, units=40)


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
