#!/usr/bin/env python3
"""Loop gain by double injection"""

import argparse
import math
import sys

import numpy as np

import wrdata

MIN_POINTS = 5

# Frequencies of the two runs come from the same sweep and are printed with
# nine significant digits.
GRID_SLACK = 1e-7


class LoopError(Exception):
    pass


def tian_loop_gain(v_a, v_b, i_vi):
    with np.errstate(divide="ignore", invalid="ignore"):
        voltage_ratio = -v_a / v_b
        load_current = -i_vi
        current_ratio = (1 - load_current) / load_current
        gain = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    if not np.all(np.isfinite(gain)):
        bad = int(np.argmin(np.isfinite(gain)))
        raise LoopError(f"loop gain is not finite at point {bad + 1}; check the injection sources")
    return gain


def crossings(magnitude):
    above = magnitude >= 1
    return np.flatnonzero(above[:-1] != above[1:])


def margin(freq, gain):
    magnitude = np.abs(gain)
    changes = crossings(magnitude)
    falls = [int(k) for k in changes if magnitude[k] >= 1]
    if not falls:
        if magnitude[-1] >= 1:
            raise LoopError(
                f"|T| stays above 1 up to {freq[-1]:.4g} Hz; extend the sweep")
        raise LoopError(
            f"|T| never falls through 1 between {freq[0]:.4g} Hz and {freq[-1]:.4g} Hz")
    index = falls[0]
    notes = []

    # A DC servo inside the loop holds the low-frequency gain below 1, so the
    # gain may first rise through 1; that rising edge is reported only.
    rises = [int(k) for k in changes if magnitude[k] < 1 and k < index]
    if rises:
        notes.append(f"|T| rises through 1 near {freq[rises[0]]:.4g} Hz before the crossover")
    if len(falls) > 1:
        places = ", ".join(f"{freq[k]:.4g} Hz" for k in falls[1:])
        notes.append(f"|T| falls through 1 again near {places}; the first fall is used")

    # unwrap the phase from the peak of |T| below the crossover
    # A plain wrap into (-180, 180] would turn a loop 10 degrees past -180
    # into a margin of 350 degrees, so the phase is followed continuously
    # from where the loop gain is largest and its phase is unambiguous.
    anchor = int(np.argmax(magnitude[:index + 1]))
    start = math.degrees(np.angle(gain[anchor]))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase += start - phase[anchor]

    # interpolate the crossover on log frequency and dB
    level = 20 * np.log10(magnitude)
    share = level[index] / (level[index] - level[index + 1])
    log_freq = np.log10(freq)
    crossover = 10 ** (log_freq[index] + share * (log_freq[index + 1] - log_freq[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return {"pm": 180.0 + crossing_phase, "fc": float(crossover),
            "gain_db": float(level[0]), "notes": notes}


def load(voltage_path, current_path):
    freq, (v_a, v_b) = wrdata.read(voltage_path, 2, complex_values=True, min_points=MIN_POINTS)
    freq_i, (i_vi,) = wrdata.read(current_path, 1, complex_values=True, min_points=MIN_POINTS)
    if freq.size != freq_i.size or np.any(np.abs(freq - freq_i) > GRID_SLACK * freq):
        raise LoopError(
            f"{voltage_path} and {current_path} do not share one frequency grid "
            f"({freq.size} and {freq_i.size} points)")
    if freq[0] <= 0:
        raise LoopError(f"{voltage_path}: frequencies must be positive")
    print(f"loop: {freq.size} points, {freq[0]:.4g} to {freq[-1]:.4g} Hz", file=sys.stderr)
    return freq, v_a, v_b, i_vi


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop gain and phase margin by double injection")
    parser.add_argument("--voltage", default="tian_v.dat")
    parser.add_argument("--current", default="tian_i.dat")
    args = parser.parse_args(argv)

    try:
        freq, v_a, v_b, i_vi = load(args.voltage, args.current)
        result = margin(freq, tian_loop_gain(v_a, v_b, i_vi))
        figures = {"pm_deg": result["pm"], "fc_mhz": result["fc"] / 1e6,
                   "gain_db": result["gain_db"]}
        if not all(math.isfinite(value) for value in figures.values()):
            raise LoopError("a figure is not finite")
    except (LoopError, wrdata.WrdataError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    for note in result["notes"]:
        print(f"loopgain: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
