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
sys.path.insert(0, str(ROOT / "tests"))
spec = importlib.util.spec_from_file_location("enc", SCRIPT)
enc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(enc)

from script_output import assert_failed  # noqa: E402

CHARGE = 1.602176634e-19
TAU = 50e-9
FEEDBACK_CAP = 100e-15
AMPLIFIER_POLE = 500e6
SERVO_CORNER = 10e3
DECAY = 200e-9
SHAPER_PAIRS = [(TAU, TAU), (20e-9, 80e-9), (80e-9, 20e-9)]


def noise_grid(points_per_decade=20):
    return np.logspace(2, 10, 8 * points_per_decade + 1)


def zt_grid():
    return np.logspace(1, 10.5, 238)


def csa_zt(freq):
    return integrator_zt(freq) / (1.0 + 1j * freq / AMPLIFIER_POLE)


def servo_zt(freq):
    # A DC servo takes the gain away below its corner.
    ratio = 1j * freq / SERVO_CORNER
    return csa_zt(freq) * ratio / (1.0 + ratio)


def integrator_zt(freq):
    return 1.0 / (2j * math.pi * freq * FEEDBACK_CAP)


def decay_zt(freq, decay=DECAY):
    resistance = decay / FEEDBACK_CAP
    return resistance / (1.0 + 2j * math.pi * freq * decay)


def decay_response(time, decay, tau_cr, tau_rc):
    # Shaped output for a unit charge on Cf that decays with the given time
    # constant, from the residues of its poles. Equal shaper constants make
    # a double pole and take their own form.
    if tau_cr == tau_rc:
        rate_decay, rate = 1.0 / decay, 1.0 / tau_cr
        spread = rate - rate_decay
        return rate / FEEDBACK_CAP * (
            rate_decay / spread**2 * (np.exp(-rate * time) - np.exp(-rate_decay * time))
            + rate / spread * time * np.exp(-rate * time))
    poles = (1.0 / decay, 1.0 / tau_cr, 1.0 / tau_rc)
    total = np.zeros_like(time)
    for index, pole in enumerate(poles):
        first, second = (other for place, other in enumerate(poles) if place != index)
        total = total - pole * np.exp(-pole * time) / ((first - pole) * (second - pole))
    return total / (FEEDBACK_CAP * tau_rc)


def decay_peak(decay, tau_cr, tau_rc):
    time = np.linspace(0.0, 2e-6, 400001)
    response = decay_response(time, decay, tau_cr, tau_rc)
    index = int(np.argmax(response))
    return time[index], response[index]


def white_current_enc(current_density, tau):
    return math.sqrt(math.e**2 * current_density * tau / 8.0) / CHARGE


def write_spectrum(path, freq, values):
    with open(path, "w") as stream:
        for point, value in zip(freq, values):
            stream.write(f" {point:.8e}  {value:.8e} \n")


def write_transimpedance(path, freq, values):
    with open(path, "w") as stream:
        for point, value in zip(freq, values):
            stream.write(f" {point:.8e}  {value.real:.8e}  {value.imag:.8e} \n")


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
    onoise = np.sqrt(density) * np.abs(csa_zt(freq))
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
    # A servo corner acts on the integrator like a decay with the corner's
    # time constant, so the same output noise may only grow by the loss of
    # that decay's shaped peak.
    freq = noise_grid()
    density = 2.0 * CHARGE * 35e-9
    onoise = np.sqrt(density) * np.abs(csa_zt(freq))
    plain = enc.enc_electrons(freq, onoise, zt_grid(), csa_zt(zt_grid()))
    served = enc.enc_electrons(freq, onoise, zt_grid(), servo_zt(zt_grid()))
    servo_decay = 1.0 / (2.0 * math.pi * SERVO_CORNER)
    loss = enc.shaper_peak(TAU, TAU)[1] / FEEDBACK_CAP / decay_peak(servo_decay, TAU, TAU)[1]
    print(f"with and without servo: {served:.3f} e, {plain:.3f} e, "
          f"expected ratio {loss:.5f}")
    assert served / plain == approx(loss, rel=2e-4)
    assert loss < 1.01


def test_shot_noise_35na():
    freq = noise_grid()
    density = 2.0 * CHARGE * 35e-9
    onoise = np.sqrt(density) * np.abs(csa_zt(freq))
    result = enc.enc_electrons(freq, onoise, zt_grid(), csa_zt(zt_grid()))
    print(f"35 nA shot noise: {result:.2f} e")
    assert result == approx(142.0, rel=0.02)


def test_unequal_constants():
    freq = np.logspace(1, 11, 401)
    density = 1e-26
    onoise = np.sqrt(density) * np.abs(integrator_zt(freq))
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


def test_ideal_integrator_as_before():
    # The charge gain of an ideal integrator is the constant 1/Cf, so the
    # shaped peak and the ENC must match the centre-frequency method exactly.
    freq = noise_grid()
    onoise = 1e-13 * np.abs(csa_zt(freq))
    for tau_cr, tau_rc in SHAPER_PAIRS:
        peak_time, peak = enc.shaped_peak(freq, integrator_zt(freq), tau_cr, tau_rc)
        closed_time, closed = enc.shaper_peak(tau_cr, tau_rc)
        print(f"ideal integrator, {tau_cr:g} s / {tau_rc:g} s: "
              f"{peak * FEEDBACK_CAP:.9f} at {peak_time:.4g} s")
        assert peak * FEEDBACK_CAP == approx(closed, rel=1e-9)
        assert peak_time == approx(closed_time, rel=1e-4)

        weighted = (onoise**2 * (2.0 * math.pi * freq)**2
                    * enc.shaper_gain_squared(freq, tau_cr, tau_rc))
        before = math.sqrt(enc.integrate_loglog(freq, weighted)) * FEEDBACK_CAP / closed
        result = enc.enc_coulomb(freq, onoise, freq, integrator_zt(freq), tau_cr, tau_rc)
        assert result == approx(before, rel=1e-9)


@pytest.mark.parametrize("tau_cr, tau_rc", SHAPER_PAIRS)
def test_finite_decay_peak(tau_cr, tau_rc):
    freq = zt_grid()
    expected_time, expected = decay_peak(DECAY, tau_cr, tau_rc)
    peak_time, peak = enc.shaped_peak(freq, decay_zt(freq), tau_cr, tau_rc)
    print(f"decay {DECAY:g} s, {tau_cr:g} s / {tau_rc:g} s: {peak:.6g} V/C at "
          f"{peak_time:.4g} s, expected {expected:.6g} V/C at {expected_time:.4g} s")
    assert peak == approx(expected, rel=1e-3)
    assert peak_time == approx(expected_time, rel=1e-3)

    # show that the tolerance separates the usual slips
    ideal = enc.shaper_peak(tau_cr, tau_rc)[1] / FEEDBACK_CAP
    assert expected != approx(ideal, rel=0.05)
    if tau_cr != tau_rc:
        swapped = decay_peak(DECAY, tau_rc, tau_cr)[1]
        assert expected != approx(swapped, rel=0.5)


def test_finite_decay_enc():
    freq = noise_grid()
    voltage_density = 5e-9
    onoise = np.full_like(freq, voltage_density)
    result = enc.enc_electrons(freq, onoise, zt_grid(), decay_zt(zt_grid()))
    expected = math.sqrt(voltage_density**2 / (8.0 * TAU)) / decay_peak(DECAY, TAU, TAU)[1] / CHARGE
    print(f"white output noise on a {DECAY:g} s decay: {result:.4f} e, "
          f"expected {expected:.4f} e")
    assert result == approx(expected, rel=0.01)


def test_swapped_imaginary_part_refused():
    freq = zt_grid()
    with pytest.raises(enc.EncError, match="imaginary part"):
        enc.shaped_peak(freq, np.conj(decay_zt(freq)))


def test_magnitude_only_refused():
    # A magnitude read as a real transimpedance has no phase and gives an
    # even response, which must not pass as a shaped pulse.
    freq = zt_grid()
    with pytest.raises(enc.EncError, match="before the charge arrives"):
        enc.shaped_peak(freq, np.abs(decay_zt(freq)))


# command line

def test_cli_good_files(tmp_path):
    freq = noise_grid(10)
    density = 2.0 * CHARGE * 35e-9
    write_spectrum(tmp_path / "onoise.dat", freq, np.sqrt(density) * np.abs(csa_zt(freq)))
    write_transimpedance(tmp_path / "zt.dat", zt_grid(), csa_zt(zt_grid()))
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
    write_spectrum(tmp_path / "onoise.dat", freq, 1e-13 * np.abs(csa_zt(freq)))
    write_transimpedance(tmp_path / "zt.dat", freq, csa_zt(freq))
    result = run_cli(cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    print(result.stderr)
    assert result.returncode == 0
    assert len(figure_lines(result.stdout)) == 1


def test_cli_missing_file(tmp_path):
    freq = noise_grid(10)
    write_transimpedance(tmp_path / "zt.dat", freq, csa_zt(freq))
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


def test_cli_garbled_transimpedance(tmp_path):
    noise = tmp_path / "onoise.dat"
    write_spectrum(noise, noise_grid(10), np.full(81, 5e-9))
    result = run_cli("--noise", str(noise), "--zt", str(CASES / "enc_garbled_zt.dat"))
    print(result.stderr)
    assert_failed(result, "line 51 is not numeric")

    # repair the broken part, which leaves the short line after it
    repaired = tmp_path / "zt.dat"
    lines = (CASES / "enc_garbled_zt.dat").read_text().splitlines()
    lines[50] = lines[50].replace("l", "1")
    repaired.write_text("\n".join(lines) + "\n")
    result = run_cli("--noise", str(noise), "--zt", str(repaired))
    print(result.stderr)
    assert_failed(result, "line 52 has 2 columns, expected 3")

    # repair the short line too
    lines[51] = (CASES / "enc_zt.dat").read_text().splitlines()[51]
    repaired.write_text("\n".join(lines) + "\n")
    result = run_cli("--noise", str(noise), "--zt", str(repaired))
    assert result.returncode == 0, result.stderr
    assert len(figure_lines(result.stdout)) == 1


def test_cli_magnitude_file_refused(tmp_path):
    # The magnitude file of the earlier bench lacks the imaginary column.
    noise = tmp_path / "onoise.dat"
    write_spectrum(noise, noise_grid(10), np.full(81, 5e-9))
    result = run_cli("--noise", str(noise), "--zt", str(CASES / "enc_zt_magnitude.dat"))
    print(result.stderr)
    assert_failed(result, "line 1 has 2 columns, expected 3")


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


def complex_text(freq=None, value=-1e5 - 2e5j):
    freq = noise_grid(10) if freq is None else freq
    return "".join(f" {point:.8e}  {value.real:.8e}  {value.imag:.8e} \n" for point in freq)


def test_good_transimpedance_read():
    freq, values = enc.parse_transimpedance(complex_text(), "zt")
    assert freq.size == 81
    assert values[0] == -1e5 - 2e5j


@pytest.mark.parametrize("text, message", [
    ("", "no data lines"),
    (good_text(), "columns"),
    (complex_text().replace("-2.00000000e+05", "", 1), "columns"),
    (complex_text().replace("-2.00000000e+05", "-2.0O000000e+05", 1), "not numeric"),
    (complex_text().replace("-2.00000000e+05", "nan", 1), "not finite"),
    (complex_text(noise_grid(1)), "points"),
    (complex_text() + " 1.00000000e+03  1.0e+05  1.0e+05 \n", "does not increase"),
    (complex_text(value=0j), "zero transimpedance"),
])
def test_bad_transimpedance_refused(text, message):
    with pytest.raises(enc.EncError, match=message):
        enc.parse_transimpedance(text, "zt")


def test_empty_file_refused(tmp_path):
    path = tmp_path / "onoise.dat"
    path.write_text("\n  \n")
    with pytest.raises(enc.EncError, match="empty"):
        enc.read_spectrum(str(path))


def test_noise_outside_zt_refused():
    freq = noise_grid()
    zt_freq = np.logspace(3, 10, 141)
    with pytest.raises(enc.EncError, match="outside"):
        enc.enc_electrons(freq, 1e-13 * np.abs(csa_zt(freq)), zt_freq, csa_zt(zt_freq))


@pytest.mark.parametrize("low, high", [(5.0, 8.0), (4.5, 9.0)])
def test_narrow_grid_refused(low, high):
    freq = np.logspace(low, high, 61)
    with pytest.raises(enc.EncError, match="shaper band"):
        enc.enc_electrons(freq, 1e-13 * np.abs(csa_zt(freq)), freq, csa_zt(freq))


def test_band_bound_at_50ns():
    low, high = enc.band_limits(TAU, TAU)
    assert 10e3 < low < 11e3
    assert 0.9e9 < high < 1e9
    freq = np.logspace(4, 9, 101)
    assert enc.enc_electrons(freq, 1e-13 * np.abs(csa_zt(freq)), freq, csa_zt(freq)) > 0.0
