"""ENC estimate tests"""

import functools
import importlib.util
import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

# Charges and times in SI units are far below pytest's default absolute
# tolerance of 1e-12, so every comparison here is relative unless it says.
approx = functools.partial(pytest.approx, abs=0)

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "enc.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("enc", SCRIPT)
enc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(enc)

CHARGE = 1.602176634e-19
TAU = 50e-9
FEEDBACK_CAP = 100e-15
AMPLIFIER_POLE = 500e6
SERVO_CORNER = 10e3


def noise_grid(points_per_decade=20):
    return np.logspace(2, 10, 8 * points_per_decade + 1)


def zt_grid():
    return np.logspace(1, 10.5, 238)


def csa_zt(freq):
    return integrator_zt(freq) / np.sqrt(1.0 + (freq / AMPLIFIER_POLE)**2)


def servo_zt(freq):
    # A DC servo takes the gain away below its corner.
    ratio = freq / SERVO_CORNER
    return csa_zt(freq) * ratio / np.sqrt(1.0 + ratio**2)


def integrator_zt(freq):
    return 1.0 / (2.0 * math.pi * freq * FEEDBACK_CAP)


def white_current_enc(current_density, tau):
    return math.sqrt(math.e**2 * current_density * tau / 8.0) / CHARGE


def write_spectrum(path, freq, values):
    with open(path, "w") as stream:
        for point, value in zip(freq, values):
            stream.write(f" {point:.8e}  {value:.8e} \n")


def run_cli(*arguments, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=cwd,
                          env=env, capture_output=True, text=True, timeout=60)


def figure_lines(stdout):
    return [line for line in stdout.splitlines() if line.startswith("enc_e")]


def time_domain_enc(current_density, tau_cr, tau_rc):
    # Use Parseval on the step response, so the frequency weighting and the
    # peak search in the script are both checked against a separate route.
    time = np.linspace(0.0, 40.0 * max(tau_cr, tau_rc), 400001)
    step = tau_cr / (tau_cr - tau_rc) * (np.exp(-time / tau_cr) - np.exp(-time / tau_rc))
    energy = np.sum((step[1:]**2 + step[:-1]**2) / 2.0 * np.diff(time))
    peak_time = tau_cr * tau_rc / (tau_cr - tau_rc) * math.log(tau_cr / tau_rc)
    peak = tau_cr / (tau_cr - tau_rc) * (
        math.exp(-peak_time / tau_cr) - math.exp(-peak_time / tau_rc))
    return math.sqrt(current_density * 0.5 * energy) / peak / CHARGE


# known answers

def test_white_current_noise():
    freq = noise_grid()
    density = 1e-26
    onoise = np.sqrt(density) * csa_zt(freq)
    result = enc.enc_electrons(freq, onoise, zt_grid(), csa_zt(zt_grid()))
    expected = white_current_enc(density, TAU)
    print(f"white current noise: {result:.4f} e, expected {expected:.4f} e")
    assert result == approx(expected, rel=0.01)


def test_white_output_voltage_noise():
    freq = noise_grid()
    voltage_density = 5e-9
    onoise = np.full_like(freq, voltage_density)
    result = enc.enc_electrons(freq, onoise, freq, integrator_zt(freq))
    expected = math.sqrt(math.e**2 * FEEDBACK_CAP**2 * voltage_density**2
                         / (8.0 * TAU)) / CHARGE
    print(f"white output noise: {result:.4f} e, expected {expected:.4f} e")
    assert result == approx(expected, rel=0.01)


def test_servo_leaves_band_alone():
    # The servo only changes the transimpedance far below the shaper band,
    # so the same output noise must give the same ENC.
    freq = noise_grid()
    density = 2.0 * CHARGE * 35e-9
    onoise = np.sqrt(density) * csa_zt(freq)
    plain = enc.enc_electrons(freq, onoise, zt_grid(), csa_zt(zt_grid()))
    served = enc.enc_electrons(freq, onoise, zt_grid(), servo_zt(zt_grid()))
    print(f"with and without servo: {served:.3f} e, {plain:.3f} e")
    assert served == approx(plain, rel=0.002)


def test_shot_noise_35na():
    freq = noise_grid()
    density = 2.0 * CHARGE * 35e-9
    onoise = np.sqrt(density) * csa_zt(freq)
    result = enc.enc_electrons(freq, onoise, zt_grid(), csa_zt(zt_grid()))
    print(f"35 nA shot noise: {result:.2f} e")
    assert result == approx(142.0, rel=0.02)


def test_unequal_constants():
    freq = np.logspace(1, 11, 401)
    density = 1e-26
    onoise = np.sqrt(density) * integrator_zt(freq)
    result = enc.enc_electrons(freq, onoise, freq, integrator_zt(freq),
                               tau_cr=20e-9, tau_rc=80e-9)
    expected = time_domain_enc(density, 20e-9, 80e-9)
    print(f"20 ns / 80 ns: {result:.4f} e, expected {expected:.4f} e")
    assert result == approx(expected, rel=0.01)
    assert expected != approx(white_current_enc(density, TAU), rel=0.05)


def test_swapped_constants():
    # The ENC itself is unchanged by a swap because the step response only
    # scales by tau_rc / tau_cr, so the swap is caught in the peak and in the
    # noise weighting, each checked against closed forms.
    fast, slow = 20e-9, 80e-9
    peak_time = fast * slow / (slow - fast) * math.log(slow / fast)
    for tau_cr, tau_rc in ((fast, slow), (slow, fast)):
        found_time, found_peak = enc.shaper_peak(tau_cr, tau_rc)
        expected_peak = tau_cr / (tau_cr - tau_rc) * (
            math.exp(-peak_time / tau_cr) - math.exp(-peak_time / tau_rc))
        print(f"peak for tau_cr {tau_cr:g}: {found_peak:.6f} at {found_time:.4g} s")
        assert found_time == approx(peak_time, rel=1e-4)
        assert found_peak == approx(expected_peak, rel=1e-6)

        freq = np.logspace(1, 11, 2001)
        weight = enc.integrate_loglog(freq, enc.shaper_gain_squared(freq, tau_cr, tau_rc))
        expected_weight = tau_cr**2 / (4.0 * (tau_cr + tau_rc))
        assert weight == approx(expected_weight, rel=1e-3)

    assert enc.shaper_peak(fast, slow)[1] != approx(
        enc.shaper_peak(slow, fast)[1], rel=0.1)


def test_equal_constants_peak():
    time, peak = enc.shaper_peak(TAU, TAU)
    assert time == approx(TAU, rel=1e-4)
    assert peak == approx(1.0 / math.e, rel=1e-9)


# command line

def test_cli_good_files(tmp_path):
    freq = noise_grid(10)
    density = 2.0 * CHARGE * 35e-9
    write_spectrum(tmp_path / "onoise.dat", freq, np.sqrt(density) * csa_zt(freq))
    write_spectrum(tmp_path / "zt.dat", zt_grid(), csa_zt(zt_grid()))
    result = run_cli("--dir", str(tmp_path))
    print(result.stderr)
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    name, value = lines[0].split(" = ")
    assert name == "enc_e"
    assert float(value) == approx(white_current_enc(density, TAU), rel=0.01)


def test_cli_reads_signoff_dir(tmp_path):
    freq = noise_grid(10)
    write_spectrum(tmp_path / "onoise.dat", freq, 1e-13 * csa_zt(freq))
    write_spectrum(tmp_path / "zt.dat", freq, csa_zt(freq))
    result = run_cli(cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode == 0
    assert len(figure_lines(result.stdout)) == 1


def test_cli_missing_file(tmp_path):
    freq = noise_grid(10)
    write_spectrum(tmp_path / "zt.dat", freq, csa_zt(freq))
    result = run_cli("--dir", str(tmp_path))
    print(result.stderr)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "not found" in result.stderr


def test_cli_garbled_file(tmp_path):
    garbled = CASES / "enc_garbled_onoise.dat"
    result = run_cli("--noise", str(garbled), "--zt", str(CASES / "enc_zt.dat"))
    print(result.stderr)
    assert result.returncode != 0
    assert figure_lines(result.stdout) == []
    assert "line 41" in result.stderr

    # repair the garbled lines to show the rest of the case is valid
    repaired = tmp_path / "onoise.dat"
    lines = garbled.read_text().splitlines()
    lines[40] = " 1.00000000e+06  5.00000000e-09"
    lines[41] = " 1.25892541e+06  5.00000000e-09"
    repaired.write_text("\n".join(lines) + "\n")
    result = run_cli("--noise", str(repaired), "--zt", str(CASES / "enc_zt.dat"))
    assert result.returncode == 0
    assert len(figure_lines(result.stdout)) == 1


# refused input

def good_text(freq=None, value=1e-8):
    freq = noise_grid(10) if freq is None else freq
    return "".join(f" {point:.8e}  {value:.8e} \n" for point in freq)


def test_good_text_read():
    freq, values = enc.parse_spectrum(good_text(), "noise")
    assert freq.size == 81
    assert values[0] == 1e-8


@pytest.mark.parametrize("text, message", [
    ("", "no data lines"),
    (" frequency  onoise_spectrum \n" + good_text(), "not numeric"),
    (good_text().replace("1.00000000e-08", "nan", 1), "not finite"),
    (good_text().replace("1.00000000e-08", "inf", 1), "not finite"),
    (good_text(noise_grid(1)), "points"),
    (good_text() + " 1.00000000e+03  1.00000000e-08 \n", "does not increase"),
    (good_text().replace("1.00000000e-08", "-1.00000000e-08", 1), "non-positive"),
    (good_text().replace("1.00000000e-08", "0.00000000e+00", 1), "non-positive"),
    (good_text().replace("1.00000000e-08", "1.0e-08 2.0e-08", 1), "columns"),
    (good_text() + "frequency onoise\n", "not numeric"),
])
def test_bad_spectrum_refused(text, message):
    with pytest.raises(enc.EncError, match=message):
        enc.parse_spectrum(text, "noise")


def test_empty_file_refused(tmp_path):
    path = tmp_path / "onoise.dat"
    path.write_text("\n  \n")
    with pytest.raises(enc.EncError, match="empty"):
        enc.read_spectrum(str(path))


def test_noise_outside_zt_refused():
    freq = noise_grid()
    zt_freq = np.logspace(3, 10, 141)
    with pytest.raises(enc.EncError, match="outside"):
        enc.enc_electrons(freq, 1e-13 * csa_zt(freq), zt_freq, csa_zt(zt_freq))


@pytest.mark.parametrize("low, high", [(5.0, 8.0), (4.5, 9.0)])
def test_narrow_grid_refused(low, high):
    freq = np.logspace(low, high, 61)
    with pytest.raises(enc.EncError, match="shaper band"):
        enc.enc_electrons(freq, 1e-13 * csa_zt(freq), freq, csa_zt(freq))


def test_band_bound_at_50ns():
    low, high = enc.band_limits(TAU, TAU)
    assert 10e3 < low < 11e3
    assert 0.9e9 < high < 1e9
    freq = np.logspace(4, 9, 101)
    assert enc.enc_electrons(freq, 1e-13 * csa_zt(freq), freq, csa_zt(freq)) > 0.0
