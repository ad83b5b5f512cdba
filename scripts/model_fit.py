#!/usr/bin/env python3
"""Channel model parameters from the block runs"""

import math

import numpy as np

import pulse

BOLTZMANN_OVER_Q = 8.617333262e-5
ELECTRON = 1.602176634e-19

# The drain law is fitted where Mf works, between 5 mV and the top of the
# sweep, and its knee voltage is searched over this span.
DRAIN_FIT_FLOOR = 5e-3
KNEE_SPAN = (5e-3, 0.2)

# The array is fitted from the units' own zero near 150 kHz to past the
# bus pole, which the dummies hold near 2 MHz at every N.
ARRAY_BAND = (1e5, 2e8)
ARRAY_MIN_POINTS = 5
ARRAY_PASSES = 6
ALL_UNITS = 40

# The unit capacitance is read at the highest frequency of the unit run,
# and its conductance from the DC sweep.
MIN_SWEEP_POINTS = 5


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + 273.15)


def finite(what, *arrays):
    for values in arrays:
        if not np.all(np.isfinite(values)):
            raise FitError(f"{what}: record holds a value that is not finite")


def require(values, names, what):
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{what}: no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise FitError(f"{what}: figure {', '.join(bad)} is not finite")


def array_records(run, what):
    if not isinstance(run, dict):
        raise FitError(f"{what}: no records")
    missing = [name for name in ("op", "freq", "transfer", "bus") if name not in run]
    if missing:
        raise FitError(f"{what}: no record {', '.join(missing)}")
    require(run["op"], ("load_ohm",), what)


# Amplifier: gain and rise

def shape_rise(tau_rise, tau_decay):
    """10-90% rise of a unit step through one pole and a decay, to its own peak."""
    t_end = tau_rise * math.log(tau_decay / tau_rise) / (1.0 - tau_rise / tau_decay)
    time = np.linspace(0.0, t_end, 4001)
    shape = np.exp(-time / tau_decay) - np.exp(-time / tau_rise)
    shape /= shape[-1]
    return float(np.interp(0.9, shape, time) - np.interp(0.1, shape, time))


def rise_pole(rise, tau_decay=math.inf):
    """Time constant of the pole that gives the measured 10-90% rise with the decay."""
    if rise <= 0:
        raise FitError(f"rise time must be positive, got {rise:.4g} s")
    guess = rise / math.log(9.0)
    if math.isinf(tau_decay):
        return guess
    if tau_decay <= 10 * rise:
        raise FitError(f"decay ({tau_decay:.4g} s) is too close to the rise ({rise:.4g} s)")

    # the rise grows with the pole, so bisect on it
    low, high = 0.5 * guess, 2.0 * guess
    for _ in range(60):
        middle = 0.5 * (low + high)
        if shape_rise(middle, tau_decay) < rise:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def step_peak_share(tau_rise, tau_decay):
    """Peak of a unit step through one pole and a decay, as a share of the step."""
    if tau_decay <= tau_rise:
        raise FitError(
            f"decay ({tau_decay:.4g} s) must be slower than the rise ({tau_rise:.4g} s)")
    ratio = tau_rise / tau_decay
    t_peak = tau_rise * math.log(1.0 / ratio) / (1.0 - ratio)
    return (math.exp(-t_peak / tau_decay) - math.exp(-t_peak / tau_rise)) / (1.0 - ratio)


def amplifier(time, out, t0, charge):
    """Rise, step amplitude and baseline of out after a charge at t0."""
    if charge <= 0:
        raise FitError(f"injected charge must be positive, got {charge:.4g} C")
    finite("out", time, out)
    try:
        edge = pulse.rise_time(time, out, t0)
    except pulse.MeasureError as error:
        raise FitError(f"out: {error}") from error
    return {"rise": edge["rise"], "amplitude": edge["amplitude"], "baseline": edge["baseline"]}


def gate_coupling(time, out, vgf, t0):
    """Share of out's step that the unit gates carry onto vgf, at out's peak."""
    finite("core run", time, out, vgf)
    try:
        level, amplitude, peak = pulse.positive_pulse(time, out, t0)
        gate_level, _ = pulse.baseline(time, vgf, t0)
    except pulse.MeasureError as error:
        raise FitError(f"core run: {error}") from error
    return float((vgf[peak] - gate_level) / amplitude)


# Mf and the pole-zero unit

def log_slope(x, current, what):
    finite(what, x, current)
    if x.size < MIN_SWEEP_POINTS:
        raise FitError(f"{what}: {x.size} points, needs {MIN_SWEEP_POINTS}")
    if np.any(current <= 0):
        raise FitError(f"{what}: current must flow from out into the drain")
    slope, _ = np.polyfit(x, np.log(current), 1)
    return float(slope)


def gate_law(vgf, unit_current, vgf_op):
    """Subthreshold slope (n UT, in V) and the unit's current at the servo's vgf."""
    slope = log_slope(vgf, unit_current, "gate sweep")

    # The current grows as vgf falls, because the unit is a PMOS on out.
    if slope >= 0:
        raise FitError("gate sweep: the unit's current rises with vgf, so the sign is swapped")
    current = float(np.exp(np.interp(vgf_op, vgf, np.log(unit_current))))
    return -1.0 / slope, current


def drain_law(vsd, current):
    """Saturation current and knee voltage of I = Isat (1 - exp(-Vsd / Vknee))."""
    finite("drain sweep", vsd, current)
    keep = vsd >= DRAIN_FIT_FLOOR
    vsd, current = vsd[keep], current[keep]
    if vsd.size < MIN_SWEEP_POINTS:
        raise FitError(f"drain sweep: {vsd.size} points above {DRAIN_FIT_FLOOR * 1e3:g} mV")
    if np.any(current <= 0):
        raise FitError("drain sweep: current must flow from out into the drain")

    # search the knee, the saturation current is linear for each knee
    best = None
    for knee in np.geomspace(*KNEE_SPAN, 400):
        shape = 1.0 - np.exp(-vsd / knee)
        saturation = float(np.dot(shape, current) / np.dot(shape, shape))
        error = float(np.sum((saturation * shape - current) ** 2))
        if best is None or error < best[0]:
            best = (error, saturation, float(knee))
    _, saturation, knee = best
    if knee in KNEE_SPAN:
        raise FitError(f"drain sweep: knee runs to the end of its span ({knee * 1e3:.3g} mV)")
    return saturation, knee


def unit_capacitance(freq, current):
    """Capacitance from out to the unit's drain, from the drain current for 1 V at out."""
    finite("unit AC run", freq, current)
    if freq.size < 1 or np.any(freq <= 0):
        raise FitError("unit AC run: frequencies must be positive")
    admittance = current[-1]
    capacitance = float(admittance.imag / (2 * math.pi * freq[-1]))
    if capacitance <= 0:
        raise FitError(f"unit AC run: capacitance is {capacitance:.4g} F, the sign is swapped")
    return capacitance


# Array into its load

def solve_scaled(matrix, target):
    """Least squares with every column scaled to unit norm first.

    The columns differ by up to 16 decades (ohms against farads), and
    lstsq would drop the smaller one as rank-deficient.
    """
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise FitError("array AC run: a fit column is all zero")
    solution, *_ = np.linalg.lstsq(matrix / norms, target, rcond=None)
    return solution / norms


def load_response(freq, load_transfer, load):
    """Series resistance and pz capacitance from v(pz) / v(bus) into RL.

    The bus reaches pz through Rs, and pz carries RL in parallel with Cpz,
    so v(bus) / v(pz) - 1 = Rs / RL + s Rs Cpz.
    """
    finite("array AC run", freq, load_transfer)
    if not load > 0:
        raise FitError(f"array run: load is {load:.4g} Ohm, must be positive")
    s = 2j * math.pi * freq
    excess = 1.0 / load_transfer - 1.0

    # solve Rs / RL + s Rs Cpz = excess in relative least squares
    weight = 1.0 / np.maximum(np.abs(excess), 1e-300)
    columns = np.column_stack((np.full(freq.size, 1.0 / load), s)) * weight[:, None]
    matrix = np.vstack((columns.real, columns.imag))
    target = np.concatenate(((excess * weight).real, (excess * weight).imag))
    series, series_tau = solve_scaled(matrix, target)
    if series <= 0:
        raise FitError(
            f"array AC run: series resistance is {series:.4g} Ohm, pz must lie behind it")
    if series_tau < 0:
        raise FitError(f"array AC run: pz capacitance comes out negative ({series_tau:.4g} s)")
    return float(series), float(series_tau / series)


def array_response(freq, transfer, bus_transfer, c_unit, g_unit, load):
    """Fit the units, the bus and the load to v(pz) / v(out) and v(bus) / v(out).

    Each unit passes k (s Cu (out - bus) + gu out) onto the bus, which holds
    Cbus to vss and reaches the load through Rs, so with alpha = N k RL and
    Y = 1 / (Rs + RL / (1 + s RL Cpz)) the bus follows
    B (s alpha Cu / RL + s Cbus + Y) = alpha (s Cu + gu) / RL.
    """
    finite("array AC run", freq, transfer, bus_transfer)
    keep = (freq >= ARRAY_BAND[0]) & (freq <= ARRAY_BAND[1])
    if np.count_nonzero(keep) < ARRAY_MIN_POINTS:
        raise FitError(
            f"array AC run: {np.count_nonzero(keep)} points between "
            f"{ARRAY_BAND[0]:.3g} and {ARRAY_BAND[1]:.3g} Hz, needs {ARRAY_MIN_POINTS}")
    s = 2j * math.pi * freq[keep]
    h = transfer[keep]
    bus = bus_transfer[keep]
    series, c_pz = load_response(freq[keep], h / bus, load)
    admittance = 1.0 / (series + load / (1 + s * load * c_pz))

    # solve alpha (s Cu + gu - B s Cu) - RL Cbus s B = B RL Y in relative least squares
    # Each pass weighs the equation by the last solution's denominator, so the
    # error it minimizes is the relative error of B. Weighing by B alone lets
    # the capacitive share absorb the load pole when the bus is heavy.
    columns = np.column_stack((s * c_unit + g_unit - bus * s * c_unit, -s * bus * load))
    target = bus * load * admittance
    weight = 1.0 / np.abs(target)
    for _ in range(ARRAY_PASSES):
        weighted = columns * weight[:, None]
        matrix = np.vstack((weighted.real, weighted.imag))
        alpha, c_bus = solve_scaled(
            matrix, np.concatenate(((target * weight).real, (target * weight).imag)))
        weight = 1.0 / np.abs(bus * (s * alpha * c_unit + s * c_bus * load + load * admittance))
    if alpha <= 0:
        raise FitError(f"array AC run: alpha is {alpha:.4g} Ohm, the sign is swapped")
    if c_bus < 0:
        raise FitError(f"array AC run: bus capacitance comes out negative ({c_bus:.4g} F)")

    # compare the whole transfer from out to pz
    model_bus = alpha * (s * c_unit + g_unit) / load / (
        s * alpha * c_unit / load + s * c_bus + admittance)
    model = model_bus / (1 + series / load + s * series * c_pz)
    misfit = float(np.max(np.abs(model - h) / np.abs(h)))
    return {"alpha": float(alpha), "c_bus": float(c_bus), "series": series,
            "c_pz": c_pz, "misfit": misfit}


# Servo

def servo_rate(crossover, g_gate, g_feedback):
    """Integrator rate K of dvgf/dt = -K (Vsd - target) for the measured crossover.

    With Mf's gate gain gm and its conductance gf seen from out, the loop
    is K gm / (gf s) below Mf's own pole, so K = 2 pi fc gf / gm.
    """
    if crossover <= 0:
        raise FitError(f"servo crossover must be positive, got {crossover:.4g} Hz")
    return 2 * math.pi * crossover * g_feedback / g_gate


# Whole fit

def fit(core, unit, array, servo, noise, temp_c, charge, units):
    """Model parameters from the figures and records of the six block runs."""
    require(core["op"], ("out_v", "in_v", "vgf_v", "pz_v"), "core run")
    require(servo, ("fc_mhz",), "servo run")
    require(noise, ("enc_e",), "noise run")
    if units < 1:
        raise FitError(f"unit count must be at least 1, got {units}")
    ut = thermal_voltage(temp_c)
    op = core["op"]
    vsd = op["out_v"] - op["in_v"]
    if vsd <= 0:
        raise FitError(f"core run: out ({op['out_v']:.4g} V) is not above in ({op['in_v']:.4g} V)")

    # Mf and the unit
    slope, unit_current = gate_law(unit["vgf"], unit["unit_current"], op["vgf_v"])
    saturation, knee = drain_law(unit["vsd"], unit["feedback_current"])
    c_unit = unit_capacitance(unit["freq"], unit["ac_current"])
    feedback_current = saturation * (1 - math.exp(-vsd / knee))
    g_gate = feedback_current / slope
    g_drain = saturation * math.exp(-vsd / knee) / knee
    g_unit = unit_current / slope

    # the share of out that reaches vgf through the unit gates
    couple = float(abs(array["vgf_share"]))
    if not 0 <= couple < 1:
        raise FitError(f"array run: vgf follows out by {couple:.3g}, outside 0 to 1")

    # amplifier, with the decay that Mf gives it
    step = amplifier(core["time"], core["out"], core["t0"], charge)
    tau_rise = rise_pole(step["rise"])
    gain = step["amplitude"] / charge
    for _ in range(3):
        tau_decay = 1.0 / (gain * (g_gate * (1 - couple) + g_drain))
        tau_rise = rise_pole(step["rise"], tau_decay)
        gain = step["amplitude"] / (charge * step_peak_share(tau_rise, tau_decay))

    # array into its load, at N and with every unit on
    if units >= ALL_UNITS:
        raise FitError(f"unit count must be below {ALL_UNITS} to see the dummies, got {units}")
    array_records(array, "array run")
    array_records(array.get("full"), "array run with every unit on")
    load = array["op"]["load_ohm"]
    fitted = array_response(array["freq"], array["transfer"], array["bus"],
                            c_unit, g_unit * (1 - couple), load)
    full = array["full"]
    every = array_response(full["freq"], full["transfer"], full["bus"],
                           c_unit, g_unit * (1 - couple), full["op"]["load_ohm"])
    share = fitted["alpha"] / (units * load)

    # take each dummy from what the bus loses with every unit on
    dummy = (fitted["c_bus"] - every["c_bus"]) / (ALL_UNITS - units)
    if dummy < 0:
        raise FitError(
            f"array runs: the bus holds less with {units} units on than with "
            f"{ALL_UNITS} ({fitted['c_bus']:.4g} F against {every['c_bus']:.4g} F)")

    return {
        "gain_v_per_c": gain,
        "rise_tau_s": tau_rise,
        "decay_tau_s": tau_decay,
        "in_v": op["in_v"],
        "vsd_target_v": vsd,
        "vgf_v": op["vgf_v"],
        "slope_v": slope,
        "knee_v": knee,
        "feedback_sat_a": saturation,
        "unit_current_a": unit_current,
        "c_unit_f": c_unit,
        "vgf_couple": couple,
        "unit_share": share,
        "load_ohm": load,
        "series_ohm": fitted["series"],
        "pz_c_f": fitted["c_pz"],
        "bus_c_f": every["c_bus"],
        "dummy_c_f": dummy,
        "array_misfit": max(fitted["misfit"], every["misfit"]),
        "servo_rate_per_s": servo_rate(servo["fc_mhz"] * 1e6, g_gate, g_gate + g_drain),
        "enc_c": noise["enc_e"] * ELECTRON,
    }
