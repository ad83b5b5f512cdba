#!/usr/bin/env python3
"""Channel model against the transistors"""

import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np

import model_fit
import pulse
import wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHARGE = 50e-15
UNITS = 10
DARK = 35e-9
INJECT_AT = 100e-9
STOP_AT = 400e-9
SIMULATION_TIMEOUT = 600

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")

# ngspice prints these for a deck that did not run as written
FATAL = re.compile(r"^\s*(error|fatal|.*simulation\(s\) aborted|.*no such vector)", re.I)


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}; run it through signoff")
    return {name: os.environ[name] for name in names}


def read_figures(text, strict=None):
    """Figures printed as name = number; with strict, every line must be one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
        elif strict:
            raise BenchError(f"{strict}: stray output line {line!r}")
    return figures


def compose(deck, values, env):
    """Deck text with the corner's header, the cells and the values written in."""
    with open(os.path.join(ROOT, "benches", deck), encoding="ascii") as stream:
        lines = stream.read().replace("$ROOT", ROOT).splitlines()
    body = "\n".join(lines[1:])
    for name, value in values.items():
        body = body.replace("{" + name + "}", value if isinstance(value, str) else f"{value:.9g}")
    leftover = re.findall(r"\{(\w+)\}", body)
    if leftover:
        raise BenchError(f"{deck}: no value for {', '.join(sorted(set(leftover)))}")

    # included pieces read the same values as parameters
    parameters = " ".join(f"{name}={value:.9g}" for name, value in values.items()
                          if name != "vdd" and not isinstance(value, str))
    return "\n".join([lines[0], f".include {env['SIGNOFF_HEADER']}",
                      f".include {env['SIGNOFF_NETLIST']}", f".param {parameters}", body, ""])


def simulate(name, deck, values, env):
    """Run one deck in its own folder and return its printed figures."""
    folder = os.path.join(env["SIGNOFF_DIR"], name)
    os.makedirs(folder, exist_ok=True)
    for entry in os.listdir(folder):
        if entry.endswith(".dat"):
            os.remove(os.path.join(folder, entry))
    spiceinit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                             "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    text = compose(deck, values, env)

    # fill in the project's path where ngspice does not read the environment
    # ngspice expands $ROOT in an include path but not in a d_cosim model's
    # sim_args, so an included file that names it gets a local copy.
    for path in re.findall(r"^\.include\s+(\S+)", text, flags=re.M):
        if not os.path.isfile(path):
            continue
        with open(path, encoding="ascii") as stream:
            included = stream.read()
        if "$ROOT" in included:
            local = os.path.join(folder, os.path.basename(path))
            with open(local, "w", encoding="ascii") as stream:
                stream.write(included.replace("$ROOT", ROOT))
            text = text.replace(f".include {path}\n", f".include {local}\n")
    with open(os.path.join(folder, "run.sp"), "w", encoding="ascii") as stream:
        stream.write(text)

    print(f"model: running {name} ({deck})", file=sys.stderr)
    run_env = dict(os.environ, PDK="ihp-sg13g2", ROOT=ROOT)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=run_env,
                                capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{name}: ngspice ran past {SIMULATION_TIMEOUT} s") from error
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w", encoding="utf-8") as stream:
        stream.write(log)
    fatal = [line for line in log.splitlines() if FATAL.match(line)]
    if result.returncode != 0 or fatal:
        detail = fatal[0].strip() if fatal else f"exit status {result.returncode}"
        raise BenchError(f"{name}: ngspice failed ({detail}); see {folder}/run.log")

    return folder, read_figures(result.stdout)


def run_script(name, folder, argv):
    """Run a measurement script in a block's folder and return its figures."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", name)] + argv,
                            cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=folder))
    if result.returncode != 0:
        raise BenchError(f"{name} in {folder}: {result.stderr.strip()}")
    return read_figures(result.stdout, strict=name)


def block_runs(env):
    """Simulate the blocks and read what the fit needs."""
    common = {"npz": UNITS, "idark": DARK, "charge": CHARGE, "vdd": float(env["SIGNOFF_VDD"])}

    # amplifier with its bias, servo and load
    folder, op = simulate("core", "model/core.sp", common, env)
    time, (out, vgf) = wrdata.read(os.path.join(folder, "out.dat"), 2)
    core = {"op": op, "time": time, "out": out, "vgf": vgf, "t0": INJECT_AT}
    model_fit.require(op, ("out_v", "in_v", "vgf_v", "pz_v"), "core run")
    couple = model_fit.gate_coupling(time, out, vgf, INJECT_AT)

    # Mf and one unit at the core's operating point
    unit_values = dict(common, out_v=op["out_v"], in_v=op["in_v"], vgf_v=op["vgf_v"],
                       pz_v=op["pz_v"], gate_low=op["vgf_v"] - 0.03,
                       gate_high=op["vgf_v"] + 0.03, drain_low=op["out_v"] - 0.15,
                       couple=couple)
    folder, _ = simulate("unit", "model/unit.sp", unit_values, env)
    vgf, (feedback_gate, unit_gate) = wrdata.read(os.path.join(folder, "gate_sweep.dat"), 2)
    vin, (feedback_drain,) = wrdata.read(os.path.join(folder, "drain_sweep.dat"), 1)
    freq, (ac_current,) = wrdata.read(os.path.join(folder, "unit_ac.dat"), 1,
                                      complex_values=True, min_points=1)
    order = np.argsort(op["out_v"] - vin)
    unit = {"vgf": vgf, "unit_current": unit_gate, "vsd": (op["out_v"] - vin)[order],
            "feedback_current": feedback_drain[order], "freq": freq, "ac_current": ac_current}

    # array into its load at N, and with every unit on for the dummies
    runs = []
    for name, units in (("array", UNITS), ("array_full", model_fit.ALL_UNITS)):
        folder, array_op = simulate(name, "model/array.sp", dict(unit_values, npz=units), env)
        freq, (transfer, bus) = wrdata.read(os.path.join(folder, "array_ac.dat"), 2,
                                            complex_values=True)
        runs.append({"op": array_op, "freq": freq, "transfer": transfer, "bus": bus})
    array = dict(runs[0], vgf_share=couple, full=runs[1])

    # servo loop and noise, each as its own bench runs it
    folder, _ = simulate("servo", "servo.sp", common, env)
    servo = run_script("loopgain.py", folder, [])
    folder, _ = simulate("noise", "noise.sp", common, env)
    noise = run_script("enc.py", folder, [])
    return core, unit, array, servo, noise


def run_model(parameters, env, code, charge, dark):
    """Compile and run the model for one pulse, return its figures."""
    folder = os.path.join(env["SIGNOFF_DIR"], "model")
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "gercap_model_tb.vvp")
    sources = [os.path.join(ROOT, path) for path in
               ("rtl/pz_decoder.sv", "model/gercap_model.sv", "tb/gercap_model_tb.sv")]
    print("model: compiling the model in Icarus", file=sys.stderr)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog: {compiled.stderr.strip()}")

    # ngspice's devices are silent in a transient, so the noise term is off
    values = dict(plusargs(parameters, dark), enc=0.0)
    arguments = [f"+{name}={value:.9g}" for name, value in values.items()]
    arguments += [f"+code={code}", f"+charge={charge:.9g}",
                  f"+inject_at={INJECT_AT * 1e9:g}", f"+stop_at={STOP_AT * 1e9:g}",
                  "+wave=model_wave.dat"]
    print("model: running the model", file=sys.stderr)
    result = subprocess.run(["vvp", "-n", image] + arguments, cwd=folder,
                            capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
    if result.returncode != 0:
        raise BenchError(f"vvp: {result.stderr.strip() or result.stdout.strip()}")
    figures = read_figures(result.stdout)
    model_fit.require(figures, ("model_peak_mv", "model_charge_fc"), "model run")
    return figures


def plusargs(parameters, dark):
    """Model plusargs from the fitted parameters."""
    names = {
        "gain": "gain_v_per_c", "rise_tau": "rise_tau_s", "in_level": "in_v",
        "vsd_target": "vsd_target_v", "slope": "slope_v", "knee": "knee_v",
        "feedback_sat": "feedback_sat_a", "unit_current": "unit_current_a",
        "vgf_level": "vgf_v", "c_unit": "c_unit_f", "couple": "vgf_couple",
        "share": "unit_share", "load": "load_ohm", "series": "series_ohm",
        "c_pz": "pz_c_f", "c_bus": "bus_c_f", "c_dummy": "dummy_c_f",
        "servo_rate": "servo_rate_per_s", "enc": "enc_c",
    }
    values = {argument: parameters[key] for argument, key in names.items()}
    values["dark"] = dark
    return values


def channel_peak(env):
    """pz peak of the whole channel with its decoder, above its baseline."""
    values = {"npz": UNITS, "idark": DARK, "charge": CHARGE, "vdd": float(env["SIGNOFF_VDD"])}
    folder, _ = simulate("channel", "model/channel.sp", values, env)
    time, (pz,) = wrdata.read(os.path.join(folder, "pz.dat"), 1)
    try:
        _, amplitude, _ = pulse.positive_pulse(time, pz, INJECT_AT)
    except pulse.MeasureError as error:
        raise BenchError(f"channel: {error}") from error
    return amplitude


def peak_error(model_peak, channel_peak):
    if channel_peak <= 0:
        raise BenchError(f"channel peak is {channel_peak:.4g} V, not a pulse")
    return abs(model_peak - channel_peak) / channel_peak * 100


def main():
    try:
        env = environment()
        core, unit, array, servo, noise = block_runs(env)
        parameters = model_fit.fit(core, unit, array, servo, noise,
                                   float(env["SIGNOFF_TEMP"]), CHARGE, UNITS)
        with open(os.path.join(env["SIGNOFF_DIR"], "model_parameters.txt"), "w",
                  encoding="ascii") as stream:
            for name, value in plusargs(parameters, DARK).items():
                stream.write(f"+{name}={value:.9g}\n")
        for name, value in parameters.items():
            print(f"model: {name} = {value:.6g}", file=sys.stderr)
        model = run_model(parameters, env, UNITS, CHARGE, DARK)
        transistors = channel_peak(env)
        error = peak_error(model["model_peak_mv"] * 1e-3, transistors)
    except (BenchError, model_fit.FitError, wrdata.WrdataError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model_peak_mv = {model['model_peak_mv']:.6g}")
    print(f"channel_peak_mv = {transistors * 1e3:.6g}")
    print(f"peak_error_pct = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
