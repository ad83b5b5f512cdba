#!/usr/bin/env python3
"""Pulse measurements from transient wrdata files"""

import argparse
import math
import re
import sys

import numpy as np

import wrdata

BASELINE_SPAN = 20e-9
CHARGE_LEAD = 5e-9

# A pulse must stand five times the spread of its baseline and more than
# 1 uV above it, so a flat record with solver noise is never taken for a pulse.
NOISE_FACTOR = 5.0
MIN_AMPLITUDE = 1e-6

DEFAULT_FULL_SCALE = 100e-15
DEFAULT_STRETCH = 150e-15
CHARGE_SLACK = 1e-9

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
QUANTITY = re.compile(
    r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?([sc]?)$")


class MeasureError(Exception):
    pass


def parse_quantity(text):
    match = QUANTITY.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a number with an optional SPICE suffix: {text!r}")
    number, suffix, _unit = match.groups()
    value = float(number) * (SUFFIXES[suffix] if suffix else 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not finite: {text!r}")
    return value


def parse_list(text):
    return [parse_quantity(item) for item in text.split(",") if item.strip()]


def check_span(t, start, stop, what):
    if start < t[0] or stop > t[-1]:
        raise MeasureError(
            f"{what} from {start * 1e9:.4g} ns to {stop * 1e9:.4g} ns lies outside "
            f"the record ({t[0] * 1e9:.4g} ns to {t[-1] * 1e9:.4g} ns)")


def integrate(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)))


def window_mean(t, y, start, stop):
    return integrate(t, y, start, stop) / (stop - start)


def baseline(t, v, t0):
    start = t0 - BASELINE_SPAN
    check_span(t, start, t0, "baseline window")
    level = window_mean(t, v, start, t0)
    samples = v[(t >= start) & (t <= t0)]
    spread = float(np.std(samples)) if samples.size > 1 else 0.0
    return level, spread


def positive_pulse(t, v, t0, stop=None):
    """Return baseline, amplitude and peak index of a positive pulse after t0."""
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(
            f"edge time {t0 * 1e9:.4g} ns lies outside the record "
            f"({t[0] * 1e9:.4g} ns to {t[-1] * 1e9:.4g} ns)")
    level, spread = baseline(t, v, t0)

    # find the extremes after the edge
    stop = t[-1] if stop is None else stop
    candidates = np.flatnonzero((t > t0) & (t <= stop))
    if candidates.size == 0:
        raise MeasureError(f"no samples after the edge at {t0 * 1e9:.4g} ns")
    peak = int(candidates[np.argmax(v[candidates])])
    amplitude = float(v[peak] - level)
    dip = float(level - np.min(v[candidates]))

    # check the polarity and size
    floor = max(NOISE_FACTOR * spread, MIN_AMPLITUDE)
    if amplitude <= floor:
        raise MeasureError(
            f"no positive pulse after {t0 * 1e9:.4g} ns: peak is {amplitude * 1e3:.4g} mV "
            f"above baseline, needs more than {floor * 1e3:.4g} mV")
    if dip >= amplitude:
        raise MeasureError(
            f"pulse after {t0 * 1e9:.4g} ns is negative-going: it falls {dip * 1e3:.4g} mV "
            f"below baseline and rises only {amplitude * 1e3:.4g} mV above it")
    return level, amplitude, peak


def upward_crossing(times, values, level):
    above = np.flatnonzero(values >= level)
    if above.size == 0 or above[0] == 0:
        return None
    index = int(above[0])
    t1, t2 = times[index - 1], times[index]
    y1, y2 = values[index - 1], values[index]
    return float(t1 + (level - y1) * (t2 - t1) / (y2 - y1))


def rise_time(t, v, t0):
    level, amplitude, peak = positive_pulse(t, v, t0)

    # normalise the edge from t0 to the peak
    after = np.flatnonzero(t > t0)
    edge = after[after <= peak]
    times = np.concatenate(([t0], t[edge]))
    values = (np.concatenate(([np.interp(t0, t, v)], v[edge])) - level) / amplitude
    if values[0] >= 0.1:
        raise MeasureError(
            f"output is already at {values[0] * 100:.3g} % of the pulse at "
            f"{t0 * 1e9:.4g} ns, so the edge time is late")

    # interpolate the 10 and 90 % crossings
    low = upward_crossing(times, values, 0.1)
    high = upward_crossing(times, values, 0.9)
    if low is None or high is None:
        raise MeasureError("rising edge never crosses 10 % and 90 % of the pulse")
    return {"rise": high - low, "t10": low, "t90": high,
            "amplitude": amplitude, "baseline": level, "t_peak": float(t[peak])}


def residual(t, v, t0, after):
    if after <= 0:
        raise MeasureError(f"residual delay must be positive, got {after!r}")
    when = t0 + after
    if when > t[-1]:
        raise MeasureError(
            f"record ends at {t[-1] * 1e6:.4g} us, before the residual point "
            f"{when * 1e6:.4g} us")
    level, amplitude, peak = positive_pulse(t, v, t0)
    signed = 100.0 * (float(np.interp(when, t, v)) - level) / amplitude
    return {"signed": signed, "magnitude": abs(signed),
            "amplitude": amplitude, "baseline": level, "t_peak": float(t[peak])}


def drifting_baseline(t, v, t0, span):
    # Fit a straight line to the record before the pulse. Time weights keep
    # the solver's dense steps near edges from pulling the fit.
    start = t0 - span
    check_span(t, start, t0, "drift window")
    inside = (t >= start) & (t <= t0)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"drift window of {span * 1e9:.4g} ns holds fewer than 3 points")
    times = t[inside]
    weights = np.gradient(times)
    slope, level = np.polyfit(times - t0, v[inside], 1, w=np.sqrt(weights))
    return float(level), float(slope)


def current_window(t, current, t0, window, drift_span, what):
    # Take the baseline as a flat mean, or as a fitted line when it drifts.
    if window <= 0:
        raise MeasureError(f"{what} must be positive, got {window!r}")
    if drift_span is None:
        level, _spread = baseline(t, current, t0)
        slope = 0.0
    else:
        level, slope = drifting_baseline(t, current, t0, drift_span)
    start = t0 - CHARGE_LEAD
    stop = t0 + window
    check_span(t, start, stop, what)
    return level, slope, start, stop


def delivered_charge(t, current, t0, window, drift_span=None):
    level, slope, start, stop = current_window(t, current, t0, window, drift_span,
                                               "integration window")
    charge = integrate(t, current - level - slope * (t - t0), start, stop)
    if charge <= 0:
        raise MeasureError(
            f"delivered charge is {charge * 1e15:.4g} fC; the current out of the "
            f"output must be positive")
    return charge


def shaped_peak(t, current, t0, window, tau, drift_span=None, step=0.02e-9):
    # Pass the baseline-free output current through a CR-RC shaper whose
    # response to a charge q is q (t / tau) exp(-t / tau), peaking at q/e.
    if tau <= 0:
        raise MeasureError(f"shaping time must be positive, got {tau!r}")
    level, slope, start, stop = current_window(t, current, t0, window, drift_span,
                                               "shaping window")
    if window < 4 * tau:
        raise MeasureError(f"shaping window {window * 1e9:.4g} ns is shorter than 4 tau")
    grid = np.arange(start, stop, step)
    signal = np.interp(grid, t, current) - level - slope * (grid - t0)
    lag = np.arange(grid.size) * step
    response = lag / tau * np.exp(-lag / tau)
    size = 1 << int(np.ceil(np.log2(2 * grid.size)))
    shaped = np.fft.irfft(np.fft.rfft(signal, size) * np.fft.rfft(response, size), size)
    shaped = shaped[:grid.size] * step
    index = int(np.argmax(shaped))
    if shaped[index] <= 0 or index == grid.size - 1:
        raise MeasureError("the shaped output has no positive peak inside the window")
    return float(shaped[index] * math.e), float(grid[index] - t0)


def settle_time(t, v, tol, final_window):
    if tol <= 0 or final_window <= 0:
        raise MeasureError("tolerance and final window must be positive")
    start = t[-1] - final_window
    if start <= t[0]:
        raise MeasureError(
            f"record of {(t[-1] - t[0]) * 1e6:.4g} us is not longer than the final "
            f"window of {final_window * 1e6:.4g} us")
    settled = window_mean(t, v, start, t[-1])

    # check the tail is flat
    tail = np.concatenate(([np.interp(start, t, v)], v[t > start]))
    spread = float(np.max(tail) - np.min(tail))
    if spread > tol:
        raise MeasureError(
            f"still moving at the end: spread {spread * 1e3:.4g} mV over the last "
            f"{final_window * 1e6:.4g} us exceeds {tol * 1e3:.4g} mV")

    # find the last exit from the band
    outside = np.flatnonzero(np.abs(v - settled) > tol)
    if outside.size == 0:
        return float(t[0]), settled
    index = int(outside[-1])
    edge = settled + math.copysign(tol, v[index] - settled)
    fraction = (edge - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index])), settled


def refined_peak(t, v, peak):
    # Fit a parabola through the peak sample and its neighbours.
    if peak == 0 or peak == t.size - 1:
        return float(t[peak]), float(v[peak])
    times = t[peak - 1:peak + 2]
    values = v[peak - 1:peak + 2]
    a, b, c = np.polyfit(times - times[1], values, 2)
    if a >= 0:
        return float(t[peak]), float(v[peak])
    offset = min(max(-b / (2 * a), times[0] - times[1]), times[2] - times[1])
    return float(times[1] + offset), float(a * offset**2 + b * offset + c)


def shaped_pulse(t, v, t0, after):
    """Peak, peaking time, undershoot and late level of a shaped pulse."""
    level, _amplitude, peak = positive_pulse(t, v, t0)
    if t0 + after > t[-1]:
        raise MeasureError(
            f"record ends at {t[-1] * 1e9:.4g} ns, before the return point "
            f"{(t0 + after) * 1e9:.4g} ns")
    peak_time, top = refined_peak(t, v, peak)
    amplitude = top - level
    later = v[t > peak_time]
    if later.size == 0:
        raise MeasureError("so still rises at the end of the record, so it has no peak")
    lowest = float(np.min(later))

    # find the wrong-sign step between the charge and the peak
    before = v[(t > t0) & (t < peak_time)]
    first_low = float(np.min(before)) if before.size else level
    return {"amplitude": amplitude, "peaking": peak_time - t0,
            "undershoot": 100.0 * max(level - lowest, 0.0) / amplitude,
            "wrong_sign": 100.0 * max(level - first_low, 0.0) / amplitude,
            "late": 100.0 * abs(float(np.interp(t0 + after, t, v)) - level) / amplitude,
            "baseline": level}


def flatness(gains):
    gains = np.asarray(gains, dtype=float)
    if gains.size < 2 or np.any(gains <= 0):
        raise MeasureError("flatness needs at least two positive gains")
    return 100.0 * float((np.max(gains) - np.min(gains)) / np.mean(gains))


def pulse_heights(t, v, starts):
    heights = []
    for index, t0 in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else t[-1]
        _level, amplitude, _peak = positive_pulse(t, v, t0, stop)
        heights.append(amplitude)
    return np.array(heights)


def line_inl(charges, heights, reference):
    slope, intercept = np.polyfit(charges, heights, 1)
    deviation = np.max(np.abs(heights - (slope * charges + intercept)))
    scale = slope * reference + intercept
    if scale <= 0:
        raise MeasureError(f"fitted height at {reference * 1e15:.4g} fC is not positive")
    return 100.0 * float(deviation / scale)


def inl(charges, heights, full_scale, stretch):
    charges = np.asarray(charges, dtype=float)
    heights = np.asarray(heights, dtype=float)
    result = {}

    # fit up to full scale
    main = charges <= full_scale * (1 + CHARGE_SLACK)
    if np.count_nonzero(main) < 3:
        raise MeasureError(
            f"{np.count_nonzero(main)} pulses at or below full scale "
            f"{full_scale * 1e15:.4g} fC, at least 3 needed for a line fit")
    result["inl"] = line_inl(charges[main], heights[main], full_scale)

    # repeat the fit up to the stretch charge
    wide = charges <= stretch * (1 + CHARGE_SLACK)
    if stretch > full_scale and np.any(wide & ~main):
        result["inl_stretch"] = line_inl(charges[wide], heights[wide], stretch)
    return result


def charge_label(charge):
    return f"{charge * 1e15:.6g}".replace(".", "p")


def report(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def load_single(path):
    t, (v,) = wrdata.read(path, 1, min_points=3)
    print(f"{path}: {t.size} points, {t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns",
          file=sys.stderr)
    return t, v


def command_rise(args):
    t, v = load_single(args.file)
    result = rise_time(t, v, args.t0)
    print(f"rise: 10 % at {result['t10'] * 1e9:.4g} ns, 90 % at {result['t90'] * 1e9:.4g} ns, "
          f"peak at {result['t_peak'] * 1e9:.4g} ns", file=sys.stderr)
    return [report("rise_ns", result["rise"] * 1e9),
            report("peak_mv", result["amplitude"] * 1e3)]


def command_residual(args):
    t, v = load_single(args.file)
    result = residual(t, v, args.t0, args.after)
    print(f"residual: baseline {result['baseline']:.6g} V, peak at "
          f"{result['t_peak'] * 1e9:.4g} ns", file=sys.stderr)
    return [report("residual_pct", result["magnitude"]),
            report("residual_signed_pct", result["signed"]),
            report("peak_mv", result["amplitude"] * 1e3)]


def command_charge(args):
    if args.units <= 0 or args.charge <= 0:
        raise MeasureError("unit count and injected charge must be positive")
    t, current = load_single(args.file)
    charge = delivered_charge(t, current, args.t0, args.window, args.drift)
    figures = [report("charge_ratio", charge / (args.units * args.charge)),
               report("charge_fc", charge * 1e15)]
    if args.shaper is not None:
        # the peak is given as the charge an ideal impulse would need for it
        peak, peaking = shaped_peak(t, current, args.t0, args.window, args.shaper, args.drift)
        figures += [report("shaped_ratio", peak / (args.units * args.charge)),
                    report("peaking_ns", peaking * 1e9)]
    return figures


def segments(t, v, edges):
    """Pieces of a record from each edge to the next, times from their edge."""
    if not edges:
        return [(0.0, t, v)]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("edges must be given in increasing order")
    if edges[0] <= t[0] or edges[-1] >= t[-1]:
        raise MeasureError(
            f"edges must lie inside the record ({t[0] * 1e6:.4g} to {t[-1] * 1e6:.4g} us)")
    pieces = []
    for index, edge in enumerate(edges):
        stop = edges[index + 1] if index + 1 < len(edges) else t[-1]
        inside = (t > edge) & (t < stop)
        times = np.concatenate(([edge], t[inside], [stop]))
        values = np.concatenate(([np.interp(edge, t, v)], v[inside], [np.interp(stop, t, v)]))
        pieces.append((edge, times, values))
    return pieces


def command_settle(args):
    worst = None
    for path in args.file:
        t, v = load_single(path)
        for edge, times, values in segments(t, v, args.edge):
            time, level = settle_time(times, values, args.tol, args.final_window)
            time -= edge
            print(f"{path}: settles to {level:.6g} V {time * 1e6:.4g} us after "
                  f"{edge * 1e6:.4g} us", file=sys.stderr)
            worst = time if worst is None else max(worst, time)
    return [report("settle_us", worst * 1e6)]


def command_inl(args):
    starts = args.t0
    charges = args.charge
    if len(starts) != len(charges):
        raise MeasureError(f"{len(starts)} edge times but {len(charges)} charges")
    if any(charge <= 0 for charge in charges):
        raise MeasureError("every charge must be positive")
    if any(later <= earlier for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("edge times must increase")
    labels = [charge_label(charge) for charge in charges]
    if len(set(labels)) != len(labels):
        raise MeasureError("charges repeat, so the height names would clash")
    beyond = [label for label, charge in zip(labels, charges)
              if charge > args.stretch * (1 + CHARGE_SLACK)]
    if beyond:
        print(f"inl: pulses above the stretch charge are left out of the fits: "
              f"{', '.join(beyond)} fC", file=sys.stderr)

    t, v = load_single(args.file)
    heights = pulse_heights(t, v, starts)
    result = inl(charges, heights, args.full_scale, args.stretch)

    lines = [report("inl_pct", result["inl"])]
    if "inl_stretch" in result:
        lines.append(report("inl150_pct", result["inl_stretch"]))
    for label, height in zip(labels, heights):
        lines.append(report(f"height_{label}fc_mv", height * 1e3))
    return lines


def command_shape(args):
    if args.charge <= 0:
        raise MeasureError("injected charge must be positive")
    units = [count for _path, count in args.pulse]
    if len(set(units)) != len(units):
        raise MeasureError("each unit count may be given once")
    if args.reference not in units:
        raise MeasureError(f"reference N = {args.reference} is not among the pulses")

    results = {}
    for path, count in args.pulse:
        t, v = load_single(path)
        result = shaped_pulse(t, v, args.t0, args.after)
        print(f"{path}: N = {count}, peak {result['amplitude'] * 1e3:.4g} mV at "
              f"{result['peaking'] * 1e9:.4g} ns, baseline {result['baseline']:.6g} V",
              file=sys.stderr)
        results[count] = result

    # gain per unit of N Q at each N
    gains = [results[count]["amplitude"] / (count * args.charge) for count in units]
    reference = results[args.reference]
    lines = [report("peaking_ns", reference["peaking"] * 1e9),
             report("gain_mv_fc", reference["amplitude"] / args.charge * 1e-12),
             report("unit_gain_mv_fc", float(np.mean(gains)) * 1e-12),
             report("flatness_pct", flatness(gains)),
             report("undershoot_pct", max(r["undershoot"] for r in results.values())),
             report("wrong_sign_pct", max(r["wrong_sign"] for r in results.values())),
             report("return_pct", max(r["late"] for r in results.values()))]
    for count in units:
        lines.append(report(f"peak_n{count}_mv", results[count]["amplitude"] * 1e3))
    return lines


def command_inl_runs(args):
    charges = [charge for _path, charge in args.pulse]
    if any(charge <= 0 for charge in charges):
        raise MeasureError("every charge must be positive")
    labels = [charge_label(charge) for charge in charges]
    if len(set(labels)) != len(labels):
        raise MeasureError("charges repeat, so the height names would clash")
    heights = []
    for path, charge in args.pulse:
        t, v = load_single(path)
        _level, amplitude, _peak = positive_pulse(t, v, args.t0)
        heights.append(amplitude)
    result = inl(charges, heights, args.full_scale, args.full_scale)
    lines = [report("inl_pct", result["inl"])]
    for label, height in zip(labels, heights):
        lines.append(report(f"height_{label}fc_mv", height * 1e3))
    return lines


def quantity(text):
    try:
        return parse_quantity(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def quantity_list(text):
    try:
        values = parse_list(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    if not values:
        raise argparse.ArgumentTypeError(f"empty list: {text!r}")
    return values


def build_parser():
    parser = argparse.ArgumentParser(description="Pulse figures from ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True)

    rise = commands.add_parser("rise", help="10-90 %% rise time and peak")
    rise.add_argument("--file", required=True)
    rise.add_argument("--t0", type=quantity, required=True)
    rise.set_defaults(handler=command_rise)

    tail = commands.add_parser("residual", help="pole-zero residual after the pulse")
    tail.add_argument("--file", required=True)
    tail.add_argument("--t0", type=quantity, required=True)
    tail.add_argument("--after", type=quantity, default=1e-6)
    tail.set_defaults(handler=command_residual)

    charge = commands.add_parser("charge", help="charge delivered by the output current")
    charge.add_argument("--file", required=True)
    charge.add_argument("--t0", type=quantity, required=True)
    charge.add_argument("--window", type=quantity, required=True)
    charge.add_argument("--units", type=unit_count, required=True)
    charge.add_argument("--charge", type=quantity, required=True)
    charge.add_argument("--drift", type=quantity, default=None,
                        help="fit a sloped baseline over this span before t0")
    charge.add_argument("--shaper", type=quantity, default=None,
                        help="also report the peak after a CR-RC shaper of this time constant")
    charge.set_defaults(handler=command_charge)

    settle = commands.add_parser("settle", help="latest settling time over several files")
    settle.add_argument("--file", action="append", required=True)
    settle.add_argument("--tol", type=quantity, required=True)
    settle.add_argument("--final-window", type=quantity, default=5e-6)
    settle.add_argument("--edge", type=quantity, action="append", default=[],
                        help="a change at this time: each piece from it to the next settles anew")
    settle.set_defaults(handler=command_settle)

    linearity = commands.add_parser("inl", help="integral nonlinearity of pulse heights")
    linearity.add_argument("--file", required=True)
    linearity.add_argument("--t0", type=quantity_list, required=True)
    linearity.add_argument("--charge", type=quantity_list, required=True)
    linearity.add_argument("--full-scale", type=quantity, default=DEFAULT_FULL_SCALE)
    linearity.add_argument("--stretch", type=quantity, default=DEFAULT_STRETCH)
    linearity.set_defaults(handler=command_inl)

    shape = commands.add_parser("shape", help="shaped pulses at several N")
    shape.add_argument("--pulse", type=pulse_file, action="append", required=True,
                       help="FILE:N, a record of so for N units")
    shape.add_argument("--t0", type=quantity, required=True)
    shape.add_argument("--charge", type=quantity, required=True)
    shape.add_argument("--reference", type=unit_count, default=25)
    shape.add_argument("--after", type=quantity, default=250e-9)
    shape.set_defaults(handler=command_shape)

    runs = commands.add_parser("inl-runs", help="integral nonlinearity, one pulse a record")
    runs.add_argument("--pulse", type=charge_file, action="append", required=True,
                      help="FILE:CHARGE, a record of one pulse")
    runs.add_argument("--t0", type=quantity, required=True)
    runs.add_argument("--full-scale", type=quantity, required=True)
    runs.set_defaults(handler=command_inl_runs)
    return parser


def unit_count(text):
    # Sign-off passes N as a float such as 25.0, so a whole float is taken.
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None
    if not value.is_integer():
        raise argparse.ArgumentTypeError(f"not a whole unit count: {text!r}")
    return int(value)


def pulse_file(text):
    path, separator, count = text.rpartition(":")
    if not separator or not path:
        raise argparse.ArgumentTypeError(f"expected FILE:N, got {text!r}")
    return path, unit_count(count)


def charge_file(text):
    path, separator, charge = text.rpartition(":")
    if not separator or not path:
        raise argparse.ArgumentTypeError(f"expected FILE:CHARGE, got {text!r}")
    return path, quantity(charge)


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        lines = args.handler(args)
    except (MeasureError, wrdata.WrdataError) as error:
        print(f"pulse {args.command}: {error}", file=sys.stderr)
        return 1

    # print figures only once all are known
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
