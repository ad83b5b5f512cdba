#!/usr/bin/env python3
"""ENC estimate from output noise and transimpedance"""

import argparse
import math
import os
import sys

import numpy as np

import wrdata

ELECTRON_CHARGE = 1.602176634e-19
MIN_POINTS = 10

# The grid must reach this factor below the slower shaper corner and above
# the faster one. At 50 ns it asks for about 10.6 kHz to 955 MHz, and the
# truncated tails of white current or white output noise stay below 0.5 %.
BAND_MARGIN = 300.0

# Frequencies written by wrdata carry nine significant digits, so the ends
# of two grids from the same sweep are compared with this relative slack.
GRID_SLACK = 1e-6

# Each interval of the transimpedance grid is cut into this many for the
# inverse transform, and the peak is looked for within this many times the
# slower shaper constant.
SUBDIVISIONS = 8
PEAK_SPAN = 20.0
PEAK_SCAN_POINTS = 201
TIME_CHUNK = 64

# Part of the peak that the response may reach before the charge arrives
CAUSALITY_LIMIT = 0.01


class EncError(Exception):
    pass


def load(fetch, check, label):
    try:
        freq, (values,) = fetch()
    except wrdata.WrdataError as error:
        raise EncError(str(error)) from None
    check(freq, values, label)
    return freq, values


def parse_spectrum(text, label):
    return load(lambda: wrdata.parse(text, 1, label=label, min_points=MIN_POINTS),
                check_spectrum, label)


def read_spectrum(path, label=None):
    return load(lambda: wrdata.read(os.path.abspath(path), 1, min_points=MIN_POINTS),
                check_spectrum, label or path)


def parse_transimpedance(text, label):
    return load(lambda: wrdata.parse(text, 1, complex_values=True, label=label,
                                     min_points=MIN_POINTS),
                check_transimpedance, label)


def read_transimpedance(path, label=None):
    return load(lambda: wrdata.read(os.path.abspath(path), 1, complex_values=True,
                                    min_points=MIN_POINTS),
                check_transimpedance, label or path)


def check_grid(freq, values, label):
    if freq.ndim != 1 or freq.shape != values.shape:
        raise EncError(f"{label}: frequency and value arrays differ in shape")
    if freq.size < MIN_POINTS:
        raise EncError(
            f"{label}: {freq.size} points, at least {MIN_POINTS} are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise EncError(f"{label}: non-finite data")
    if np.any(freq <= 0.0):
        raise EncError(f"{label}: non-positive frequency")
    if np.any(np.diff(freq) <= 0.0):
        index = int(np.argmax(np.diff(freq) <= 0.0)) + 1
        raise EncError(
            f"{label}: frequency does not increase at point {index + 1} "
            f"({freq[index - 1]:.6g} Hz then {freq[index]:.6g} Hz)")


def check_spectrum(freq, values, label):
    if np.iscomplexobj(values):
        raise EncError(f"{label}: complex values where a real density is expected")
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    check_grid(freq, values, label)
    if np.any(values <= 0.0):
        index = int(np.argmax(values <= 0.0))
        raise EncError(
            f"{label}: non-positive value {values[index]:.6g} "
            f"at {freq[index]:.6g} Hz")


def check_transimpedance(freq, values, label):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex)
    check_grid(freq, values, label)
    if np.any(values == 0.0):
        index = int(np.argmax(values == 0.0))
        raise EncError(f"{label}: zero transimpedance at {freq[index]:.6g} Hz")


def check_constants(tau_cr, tau_rc):
    for name, tau in (("tau_cr", tau_cr), ("tau_rc", tau_rc)):
        if not (math.isfinite(tau) and tau > 0.0):
            raise EncError(f"{name} must be a positive time, got {tau!r}")


def shaper_gain_squared(freq, tau_cr, tau_rc):
    omega = 2.0 * math.pi * np.asarray(freq, dtype=float)
    return tau_cr**2 / ((1.0 + (omega * tau_cr)**2) * (1.0 + (omega * tau_rc)**2))


def shaper_step(time, tau_cr, tau_rc):
    # Use the expm1 form so that equal or nearly equal constants stay exact
    # instead of cancelling in tau_cr / (tau_cr - tau_rc).
    time = np.asarray(time, dtype=float)
    rate_cr = 1.0 / tau_cr
    rate_rc = 1.0 / tau_rc
    spread = (rate_rc - rate_cr) * time
    safe = np.where(spread == 0.0, 1.0, spread)
    ratio = np.where(spread == 0.0, 1.0, -np.expm1(-safe) / safe)
    return rate_rc * time * np.exp(-rate_cr * time) * ratio


def shaper_peak(tau_cr, tau_rc):
    check_constants(tau_cr, tau_rc)

    # scan coarsely
    time = np.linspace(0.0, 20.0 * max(tau_cr, tau_rc), 20001)
    response = shaper_step(time, tau_cr, tau_rc)
    index = int(np.argmax(response))
    low = time[max(index - 1, 0)]
    high = time[min(index + 1, time.size - 1)]

    # refine by golden section
    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(100):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if shaper_step(left, tau_cr, tau_rc) < shaper_step(right, tau_cr, tau_rc):
            low = left
        else:
            high = right
    peak_time = 0.5 * (low + high)
    return peak_time, float(shaper_step(peak_time, tau_cr, tau_rc))


def band_limits(tau_cr, tau_rc):
    check_constants(tau_cr, tau_rc)
    low = 1.0 / (2.0 * math.pi * max(tau_cr, tau_rc) * BAND_MARGIN)
    high = BAND_MARGIN / (2.0 * math.pi * min(tau_cr, tau_rc))
    return low, high


def integrate_loglog(freq, values):
    # Integrate each interval as a power law, which is exact for the slopes
    # of noise spectra and needs no dense grid.
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    span = np.log(freq[1:] / freq[:-1])
    exponent = np.log(values[1:] / values[:-1]) / span + 1.0
    growth = exponent * span
    safe = np.where(growth == 0.0, 1.0, growth)
    ratio = np.where(growth == 0.0, 1.0, np.expm1(safe) / safe)
    return float(np.sum(values[:-1] * freq[:-1] * span * ratio))


def oscillation_weights(theta):
    # Return the integrals of exp(j theta x) and x exp(j theta x) over x from
    # 0 to 1. Below theta = 0.1 the closed forms cancel badly, so a short
    # series is used there instead.
    theta = np.asarray(theta, dtype=float)
    constant = np.empty(theta.shape, dtype=complex)
    linear = np.empty(theta.shape, dtype=complex)
    small = np.abs(theta) < 0.1

    large = theta[~small]
    rotation = np.exp(1j * large)
    constant[~small] = (rotation - 1.0) / (1j * large)
    linear[~small] = rotation / (1j * large) + (rotation - 1.0) / large**2

    little = theta[small]
    term = np.ones(little.shape, dtype=complex)
    series_constant = np.zeros(little.shape, dtype=complex)
    series_linear = np.zeros(little.shape, dtype=complex)
    for order in range(10):
        series_constant += term / (order + 1)
        series_linear += term / (order + 2)
        term = term * 1j * little / (order + 1)
    constant[small] = series_constant
    linear[small] = series_linear
    return constant, linear


def charge_response(zt_freq, zt, tau_cr, tau_rc):
    # Split the charge gain j omega Zt into a real constant and a remainder.
    # The constant goes through the shaper in closed form, so an ideal
    # integrator is exact and only the remainder is integrated numerically.
    zt_freq = np.asarray(zt_freq, dtype=float)
    gain = 2j * math.pi * zt_freq * np.asarray(zt, dtype=complex)
    centre = 1.0 / (2.0 * math.pi * math.sqrt(tau_cr * tau_rc))
    log_freq = np.log(zt_freq)
    reference = float(np.interp(math.log(centre), log_freq, gain.real))

    # resample the remainder on a finer log grid
    steps = np.arange((zt_freq.size - 1) * SUBDIVISIONS + 1) / SUBDIVISIONS
    fine_log = np.interp(steps, np.arange(zt_freq.size), log_freq)
    fine_gain = (np.interp(fine_log, log_freq, gain.real)
                 + 1j * np.interp(fine_log, log_freq, gain.imag))
    omega = 2.0 * math.pi * np.exp(fine_log)
    step_spectrum = tau_cr / ((1.0 + 1j * omega * tau_cr) * (1.0 + 1j * omega * tau_rc))
    remainder = (fine_gain - reference) * step_spectrum
    return reference, omega, remainder


def shaped_response(time, zt_freq, zt, tau_cr=50e-9, tau_rc=50e-9):
    # Shaper output in V/C for a charge impulse into in, from
    # s(t) = (1/pi) Re integral over omega of Zt H exp(j omega t).
    check_constants(tau_cr, tau_rc)
    time = np.atleast_1d(np.asarray(time, dtype=float))
    reference, omega, remainder = charge_response(zt_freq, zt, tau_cr, tau_rc)
    width = np.diff(omega)

    response = np.empty(time.shape)
    for start in range(0, time.size, TIME_CHUNK):
        moment = time[start:start + TIME_CHUNK, np.newaxis]

        # integrate each interval with the remainder linear in omega
        constant, linear = oscillation_weights(width * moment)
        phase = np.exp(1j * omega[:-1] * moment)
        inside = np.sum(width * phase * (remainder[:-1] * (constant - linear)
                                         + remainder[1:] * linear), axis=1)

        # hold the remainder at its first value down to DC
        below, _ = oscillation_weights(omega[0] * moment[:, 0])
        inside += omega[0] * remainder[0] * below

        # The tail above the grid is left out. The band check puts the top
        # at least 300 shaper corners up, where the remainder falls as
        # 1/omega^2 and oscillates, and it moves the peak by less than 1e-4.
        response[start:start + TIME_CHUNK] = inside.real / math.pi

    closed = np.where(time > 0.0, shaper_step(np.maximum(time, 0.0), tau_cr, tau_rc), 0.0)
    return reference * closed + response


def shaped_peak(zt_freq, zt, tau_cr=50e-9, tau_rc=50e-9):
    check_constants(tau_cr, tau_rc)
    span = PEAK_SPAN * max(tau_cr, tau_rc)

    # scan coarsely
    time = np.linspace(0.0, span, PEAK_SCAN_POINTS)
    magnitude = np.abs(shaped_response(time, zt_freq, zt, tau_cr, tau_rc))
    index = int(np.argmax(magnitude))
    if index == time.size - 1:
        raise EncError(
            f"shaped response still grows at {span:.4g} s, no peak found")
    low = time[max(index - 1, 0)]
    high = time[index + 1]

    # refine by golden section
    def level(moment):
        return abs(float(shaped_response(moment, zt_freq, zt, tau_cr, tau_rc)[0]))

    golden = (math.sqrt(5.0) - 1.0) / 2.0
    for _ in range(40):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if level(left) < level(right):
            low = left
        else:
            high = right
    peak_time = 0.5 * (low + high)
    peak = level(peak_time)

    # check causality
    # A transimpedance with the sign of its imaginary part swapped gives the
    # response mirrored in time, and its small tail after zero would pass as
    # a tiny peak and a huge ENC.
    if not (math.isfinite(peak) and peak > 0.0):
        raise EncError(f"shaped peak evaluates to {peak!r}")
    before = float(np.max(np.abs(shaped_response(-time[1:], zt_freq, zt, tau_cr, tau_rc))))
    if before > CAUSALITY_LIMIT * peak:
        raise EncError(
            f"shaped response reaches {before / peak:.3g} of its peak before "
            "the charge arrives (is the sign of the imaginary part of Zt swapped?)")
    return peak_time, peak


def estimate(freq, onoise, zt_freq, zt, tau_cr=50e-9, tau_rc=50e-9):
    check_constants(tau_cr, tau_rc)
    freq = np.asarray(freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    zt_freq = np.asarray(zt_freq, dtype=float)
    zt = np.asarray(zt, dtype=complex)
    check_spectrum(freq, onoise, "output noise")
    check_transimpedance(zt_freq, zt, "transimpedance")

    # check grid coverage
    if (freq[0] < zt_freq[0] * (1.0 - GRID_SLACK)
            or freq[-1] > zt_freq[-1] * (1.0 + GRID_SLACK)):
        raise EncError(
            f"noise grid {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz lies outside "
            f"the transimpedance grid {zt_freq[0]:.6g} Hz to {zt_freq[-1]:.6g} Hz")
    low, high = band_limits(tau_cr, tau_rc)
    if freq[0] > low or freq[-1] < high:
        raise EncError(
            f"noise grid {freq[0]:.6g} Hz to {freq[-1]:.6g} Hz does not cover "
            f"the shaper band, which needs {low:.4g} Hz to {high:.4g} Hz")

    # shape the noise
    # The noise is divided by one peak, never by Zt point by point, so the
    # servo's loss of gain far below the band cannot inflate the figure.
    omega = 2.0 * math.pi * freq
    weighted = onoise**2 * omega**2 * shaper_gain_squared(freq, tau_cr, tau_rc)
    variance = integrate_loglog(freq, weighted)

    # shape a unit charge
    peak_time, peak = shaped_peak(zt_freq, zt, tau_cr, tau_rc)
    enc = math.sqrt(variance) / peak
    if not (math.isfinite(enc) and enc > 0.0):
        raise EncError(f"ENC evaluates to {enc!r}")
    return enc, peak_time, peak


def enc_coulomb(freq, onoise, zt_freq, zt, tau_cr=50e-9, tau_rc=50e-9):
    return estimate(freq, onoise, zt_freq, zt, tau_cr, tau_rc)[0]


def enc_electrons(freq, onoise, zt_freq, zt, tau_cr=50e-9, tau_rc=50e-9):
    return enc_coulomb(freq, onoise, zt_freq, zt, tau_cr, tau_rc) / ELECTRON_CHARGE


def positive_time(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not (math.isfinite(value) and value > 0.0):
        raise argparse.ArgumentTypeError(f"not a positive time: {text!r}")
    return value


def parse_arguments(argv):
    parser = argparse.ArgumentParser(
        description=(
            "Estimate the equivalent noise charge of the CSA channel. The "
            "output noise density is weighted with a CR-RC shaper, and its "
            "rms is divided by the peak of the shaped output for a unit "
            "charge impulse into in, taken from the complex transimpedance "
            "by an inverse Fourier transform. The figure is an estimate from "
            "small-signal noise, not a measured or transient result. Prints "
            "'enc_e = <electrons rms>' on stdout."),
        epilog=(
            "Both files are written by ngspice wrdata. The noise file holds "
            "frequency in Hz and a real density, the transimpedance file "
            "frequency in Hz and the real and imaginary parts. The noise grid "
            "must lie inside the transimpedance grid and reach a factor of "
            f"{BAND_MARGIN:g} below the slower shaper corner and above the "
            "faster one (about 10.6 kHz to 955 MHz at 50 ns)."))
    parser.add_argument(
        "--dir", default=os.environ.get("SIGNOFF_DIR") or ".",
        help="folder of the noise run (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument(
        "--noise", default="onoise.dat",
        help="output noise density in V/sqrt(Hz), relative to --dir (default: onoise.dat)")
    parser.add_argument(
        "--zt", default="zt.dat",
        help=("complex transimpedance v(out) per unit test current in ohm, as "
              "real and imaginary columns, relative to --dir (default: zt.dat)"))
    parser.add_argument(
        "--tau-cr", type=positive_time, default=50e-9,
        help="CR differentiator time constant in s (default: 50e-9)")
    parser.add_argument(
        "--tau-rc", type=positive_time, default=50e-9,
        help="RC integrator time constant in s (default: 50e-9)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    noise_path = os.path.join(arguments.dir, arguments.noise)
    zt_path = os.path.join(arguments.dir, arguments.zt)

    try:
        # read the spectra
        freq, onoise = read_spectrum(noise_path)
        print(f"enc: {noise_path}: {freq.size} points, "
              f"{freq[0]:.4g} Hz to {freq[-1]:.4g} Hz", file=sys.stderr)
        zt_freq, zt = read_transimpedance(zt_path)
        print(f"enc: {zt_path}: {zt_freq.size} points, "
              f"{zt_freq[0]:.4g} Hz to {zt_freq[-1]:.4g} Hz", file=sys.stderr)

        # shape the noise and a unit charge
        print(f"enc: CR-RC shaper, tau_cr {arguments.tau_cr:.4g} s, "
              f"tau_rc {arguments.tau_rc:.4g} s", file=sys.stderr)
        enc, peak_time, peak = estimate(freq, onoise, zt_freq, zt,
                                        arguments.tau_cr, arguments.tau_rc)
        print(f"enc: shaped peak {peak * 1e-12:.4g} mV/fC "
              f"at {peak_time * 1e9:.4g} ns", file=sys.stderr)
    except EncError as error:
        print(f"enc: error: {error}", file=sys.stderr)
        return 1

    # report the estimate
    print("enc: estimate only, from small-signal noise with an ideal CR-RC shaper",
          file=sys.stderr)
    print(f"enc_e = {enc / ELECTRON_CHARGE:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
