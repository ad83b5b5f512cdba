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


class EncError(Exception):
    pass


def parse_spectrum(text, label):
    try:
        freq, (values,) = wrdata.parse(text, 1, label=label, min_points=MIN_POINTS)
    except wrdata.WrdataError as error:
        raise EncError(str(error)) from None
    check_spectrum(freq, values, label)
    return freq, values


def read_spectrum(path, label=None):
    try:
        freq, (values,) = wrdata.read(os.path.abspath(path), 1, min_points=MIN_POINTS)
    except wrdata.WrdataError as error:
        raise EncError(str(error)) from None
    check_spectrum(freq, values, label or path)
    return freq, values


def check_spectrum(freq, values, label):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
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
    if np.any(values <= 0.0):
        index = int(np.argmax(values <= 0.0))
        raise EncError(
            f"{label}: non-positive value {values[index]:.6g} "
            f"at {freq[index]:.6g} Hz")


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


def interpolate_loglog(freq, grid_freq, grid_values):
    return np.exp(np.interp(np.log(freq), np.log(grid_freq), np.log(grid_values)))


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


def enc_coulomb(freq, onoise, zt_freq, zt_mag, tau_cr=50e-9, tau_rc=50e-9):
    check_constants(tau_cr, tau_rc)
    freq = np.asarray(freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    zt_freq = np.asarray(zt_freq, dtype=float)
    zt_mag = np.asarray(zt_mag, dtype=float)
    check_spectrum(freq, onoise, "output noise")
    check_spectrum(zt_freq, zt_mag, "transimpedance")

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

    # charge gain in the shaper band
    # The transimpedance is read only at the shaper's centre frequency. A DC
    # servo lowers it far below the band, and dividing the noise by it point
    # by point there would count noise that the shaper never passes.
    centre = 1.0 / (2.0 * math.pi * math.sqrt(tau_cr * tau_rc))
    zt_centre = float(interpolate_loglog(np.array([centre]), zt_freq, zt_mag)[0])
    charge_gain = zt_centre * 2.0 * math.pi * centre

    # weight with the shaper
    omega = 2.0 * math.pi * freq
    weighted = onoise**2 * omega**2 * shaper_gain_squared(freq, tau_cr, tau_rc)
    variance = integrate_loglog(freq, weighted) / charge_gain**2
    _, peak = shaper_peak(tau_cr, tau_rc)
    enc = math.sqrt(variance) / peak
    if not (math.isfinite(enc) and enc > 0.0):
        raise EncError(f"ENC evaluates to {enc!r}")
    return enc


def enc_electrons(freq, onoise, zt_freq, zt_mag, tau_cr=50e-9, tau_rc=50e-9):
    return enc_coulomb(freq, onoise, zt_freq, zt_mag, tau_cr, tau_rc) / ELECTRON_CHARGE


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
            "output noise density is weighted with a CR-RC shaper and divided "
            "by the charge gain, the transimpedance times 2 pi f at the "
            "shaper's centre frequency, and the result is normalised to the "
            "shaper peak for a charge impulse. The figure "
            "is an estimate from small-signal noise, not a measured or "
            "transient result. Prints 'enc_e = <electrons rms>' on stdout."),
        epilog=(
            "Both files hold two columns, frequency in Hz and a real value, as "
            "written by ngspice wrdata. The noise grid must lie inside the "
            f"transimpedance grid and reach a factor of {BAND_MARGIN:g} below "
            "the slower shaper corner and above the faster one (about "
            "10.6 kHz to 955 MHz at 50 ns)."))
    parser.add_argument(
        "--dir", default=os.environ.get("SIGNOFF_DIR") or ".",
        help="folder of the noise run (default: $SIGNOFF_DIR, else the current folder)")
    parser.add_argument(
        "--noise", default="onoise.dat",
        help="output noise density in V/sqrt(Hz), relative to --dir (default: onoise.dat)")
    parser.add_argument(
        "--zt", default="zt.dat",
        help="transimpedance magnitude in ohm, relative to --dir (default: zt.dat)")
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
        zt_freq, zt_mag = read_spectrum(zt_path)
        print(f"enc: {zt_path}: {zt_freq.size} points, "
              f"{zt_freq[0]:.4g} Hz to {zt_freq[-1]:.4g} Hz", file=sys.stderr)

        # weight and integrate
        print(f"enc: CR-RC shaper, tau_cr {arguments.tau_cr:.4g} s, "
              f"tau_rc {arguments.tau_rc:.4g} s", file=sys.stderr)
        enc = enc_electrons(freq, onoise, zt_freq, zt_mag,
                            arguments.tau_cr, arguments.tau_rc)
    except EncError as error:
        print(f"enc: error: {error}", file=sys.stderr)
        return 1

    # report the estimate
    print("enc: estimate only, from small-signal noise with an ideal CR-RC shaper",
          file=sys.stderr)
    print(f"enc_e = {enc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
