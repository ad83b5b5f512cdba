#!/usr/bin/env python3
"""Channel model records: linearity, count rate and pile-up"""

import argparse
import os
import subprocess
import sys

import numpy as np

import model_bench
import pulse
import wrdata

ROOT = model_bench.ROOT
UNITS = 10
DARK = 35e-9
CHARGE = 50e-15
SEED = 20261223
# 50 fC is a 511 keV event, and 5.8 fC a 60 keV X-ray on the same scale
TRAINS = ((1e5, 50e-15), (1e6, 50e-15), (3e6, 50e-15), (1e7, 50e-15), (1e7, 5.8e-15))
CHECK_RATE = 1e6
SERVO_CHECKED = 200e-9
TRAIN_SPAN = 100e-6
CHECK_SPAN = 12e-6
SPACINGS = (2000e-9, 1000e-9, 500e-9, 200e-9, 100e-9, 50e-9, 20e-9, 10e-9)
CHECK_SPACING = 100e-9
FIRST_PULSE = 200e-9


class RecordError(Exception):
    pass


def read_parameters(path):
    arguments = []
    with open(path, encoding="ascii") as stream:
        for number, line in enumerate(stream, start=1):
            line = line.strip()
            if not line.startswith("+") or "=" not in line:
                raise RecordError(f"{path}: line {number} is not a +name=value plusarg: {line!r}")
            arguments.append(line)
    if not arguments:
        raise RecordError(f"{path}: no parameters")
    return arguments


class Model:
    """The records testbench, compiled once and run once for each record."""

    def __init__(self, folder, arguments):
        self.folder = folder
        self.arguments = arguments
        self.image = os.path.join(folder, "gercap_records_tb.vvp")
        sources = [os.path.join(ROOT, path) for path in
                   ("rtl/pz_decoder.sv", "model/gercap_model.sv", "tb/gercap_records_tb.sv")]
        print("records: compiling the model", file=sys.stderr)
        result = subprocess.run(["iverilog", "-g2012", "-o", self.image] + sources,
                                capture_output=True, text=True)
        if result.returncode != 0:
            raise RecordError(f"iverilog: {result.stderr.strip()}")

    def run(self, record, extra=()):
        result = subprocess.run(["vvp", "-n", self.image, f"+record={record}", f"+code={UNITS}"]
                                + self.arguments + list(extra),
                                cwd=self.folder, capture_output=True, text=True)
        if result.returncode != 0 or "error" in result.stdout:
            raise RecordError(f"model record {record}: {result.stdout.strip()} {result.stderr.strip()}")
        return result.stdout

    def pulses(self, name, times, charges, stop):
        list_path = os.path.join(self.folder, f"{name}.list")
        wave_path = os.path.join(self.folder, f"{name}.dat")
        with open(list_path, "w", encoding="ascii") as stream:
            for time, charge in zip(times, charges):
                stream.write(f"{time * 1e9:.4f} {charge:.6e}\n")
            stream.write(f"{-stop * 1e9:.4f} 0\n")
        print(f"records: model {name}, {len(times)} pulses", file=sys.stderr)
        self.run("pulses", [f"+list={list_path}", f"+wave={wave_path}", "+every=0.5"])
        record = np.loadtxt(wave_path)
        if record.ndim != 2 or record.shape[1] != 4:
            raise RecordError(f"{wave_path}: expected four columns")
        return record[:, 0], record[:, 1], record[:, 2], record[:, 3]


# transistor checks

def transistor_pulses(env, name, times, charges, stop):
    """Whole channel for the same pulses, through the one injection capacitor."""
    points = ["0 0"]
    level = 0.0
    for time, charge in zip(times, charges):
        points.append(f"{time:.6e} {level:.6e}")
        level -= charge / 1e-12
        points.append(f"{time + 1e-9:.6e} {level:.6e}")
    values = {"npz": UNITS, "idark": DARK, "vdd": float(env["SIGNOFF_VDD"]),
              "steps": " ".join(points), "stop": f"{stop:.6e}", "max_step": "2n"}
    folder, _ = model_bench.simulate(name, "model/pulses.sp", values, env)
    time, (out, pz, vgf) = wrdata.read(os.path.join(folder, "pulses.dat"), 3)
    return time, out, pz, vgf


def heights(time, pz, starts):
    """Peak of pz after each pulse above its level just before it."""
    found = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else time[-1]
        level = float(np.interp(start, time, pz))
        inside = (time > start) & (time <= stop)

        # pulses closer than the record's grid see only the level at the next one
        highest = max(np.max(pz[inside], initial=-np.inf), float(np.interp(stop, time, pz)))
        found.append(highest - level)
    return np.array(found)


# records

def linearity(model, env):
    print("records: linearity from 1 to 150 fC", file=sys.stderr)
    lines = model.run("linearity").splitlines()
    charges, peaks = [], []
    for line in lines:
        fields = line.split()
        if len(fields) == 3 and fields[0] == "peak":
            charges.append(float(fields[1]) * 1e-15)
            peaks.append(float(fields[2]))
    if len(charges) != 150:
        raise RecordError(f"linearity: {len(charges)} peaks, expected 150")
    charges, peaks = np.array(charges), np.array(peaks)
    main = pulse.inl(charges[charges >= 5e-15], peaks[charges >= 5e-15], 100e-15, 150e-15)
    whole = pulse.line_inl(charges, peaks, 150e-15)

    # check 150 fC on the transistors
    time, _, pz, _ = transistor_pulses(env, "linearity_check", [FIRST_PULSE], [150e-15], 600e-9)
    transistor = heights(time, pz, [FIRST_PULSE])[0]
    return {"charges": charges, "peaks": peaks, "inl_main": main["inl"],
            "inl_stretch": main["inl_stretch"], "inl_whole": whole,
            "check_model": peaks[-1], "check_transistor": transistor}


def arrivals(rate, span, rng):
    times = []
    time = FIRST_PULSE
    while True:
        time += rng.exponential(1.0 / rate)
        if time > span:
            return np.array(times)
        times.append(time)


def train_figures(time, out, pz, vgf, starts):
    """Baselines, servo shift and peak spread over the second half of a train."""
    before = np.interp(np.array(starts) - 1e-9, time, out)
    late = np.array(starts) > starts[-1] / 2 if len(starts) else np.array([])
    rest = float(np.interp(FIRST_PULSE - 1e-9, time, out))
    tall = heights(time, pz, starts)
    second = slice(len(starts) // 2, None)
    return {
        "pulses": len(starts),
        "out_shift_mv": (float(np.mean(before[late])) - rest) * 1e3 if np.any(late) else 0.0,
        "vgf_shift_mv": (float(np.mean(vgf[time > time[-1] / 2]))
                         - float(np.interp(FIRST_PULSE - 1e-9, time, vgf))) * 1e3,
        "pz_base_mv": (float(np.mean(np.interp(np.array(starts)[second] - 1e-9, time, pz)))
                       - float(np.interp(FIRST_PULSE - 1e-9, time, pz))) * 1e3,
        "peak_mean_mv": float(np.mean(tall[second])) * 1e3,
        "peak_spread_pct": float(np.std(tall[second]) / np.mean(tall[second]) * 100),
        "peaks": tall,
    }


def count_rate(model, env, rng):
    results = []
    for rate, charge in TRAINS:
        starts = arrivals(rate, TRAIN_SPAN, rng)
        record = model.pulses(f"train_{rate:.0e}_{charge * 1e15:.1f}fC", starts,
                              [charge] * len(starts), TRAIN_SPAN + 1e-6)
        results.append((rate, charge, train_figures(*record, starts)))

    # check the first 12 us of a 1 Mcps train of 50 fC on the transistors
    rng = np.random.default_rng(SEED)
    starts = arrivals(CHECK_RATE, CHECK_SPAN, rng)
    model_record = model.pulses("train_check", starts, [CHARGE] * len(starts), CHECK_SPAN)
    transistor_record = transistor_pulses(env, "train_check", starts, [CHARGE] * len(starts),
                                          CHECK_SPAN)
    model_peaks = heights(model_record[0], model_record[2], starts)
    transistor_peaks = heights(transistor_record[0], transistor_record[2], starts)
    model_out = float(np.interp(CHECK_SPAN, model_record[0], model_record[1]))
    transistor_out = float(np.interp(CHECK_SPAN, transistor_record[0], transistor_record[1]))
    check = {"pulses": len(starts),
             "peak_error_pct": float(np.max(np.abs(model_peaks / transistor_peaks - 1)) * 100),
             "out_model_mv": model_out * 1e3, "out_transistor_mv": transistor_out * 1e3}
    return results, check


def pile_up(model, env):
    single = None
    results = []
    for spacing in (None,) + SPACINGS:
        starts = [FIRST_PULSE] if spacing is None else [FIRST_PULSE, FIRST_PULSE + spacing]
        name = "single" if spacing is None else f"pair_{spacing * 1e9:.0f}ns"
        time, _, pz, _ = model.pulses(name, starts, [CHARGE] * len(starts), starts[-1] + 1e-6)
        base = float(np.interp(FIRST_PULSE - 1e-9, time, pz))
        if spacing is None:
            single = float(np.max(pz) - base)
            continue
        second = heights(time, pz, starts)[1]
        after = time > starts[1]
        total = float(np.max(pz[after]) - base)
        results.append((spacing, second / single, total / single))

    # check one spacing on the transistors
    starts = [FIRST_PULSE, FIRST_PULSE + CHECK_SPACING]
    time, _, pz, _ = transistor_pulses(env, "pile_up_check", starts, [CHARGE] * 2, starts[-1] + 0.5e-6)
    model_time, _, model_pz, _ = model.pulses("pile_up_check", starts, [CHARGE] * 2,
                                             starts[-1] + 0.5e-6)
    check = {"spacing": CHECK_SPACING, "transistor": heights(time, pz, starts),
             "model": heights(model_time, model_pz, starts)}
    return single, results, check


def write_document(path, run, linear, rates, rate_check, single, pairs, pair_check):
    lines = [
        "<!-- generated by scripts/model_records.py (make records); do not edit -->",
        "# Channel model records",
        "",
        f"Every figure here is a model result, from the real-number model with the parameters "
        f"that the model bench fitted at the typical corner (run folder {run}), with N = {UNITS}, "
        f"{DARK * 1e9:.0f} nA of dark current and pz into the 2 kOhm load. One point of each "
        f"record was checked against a transistor run of the whole channel with its decoder "
        f"(extracted core, typical corner) and is given below its table.",
        "",
        "## Linearity",
        "",
        "The peak of pz above its baseline was taken for every charge from 1 to 150 fC in 1 fC "
        "steps, each from a settled channel.",
        "",
        "| Range | INL, share of the fitted peak at the top of the range |",
        "|---|---|",
        f"| 5 to 100 fC | {linear['inl_main']:.3f}% |",
        f"| 5 to 150 fC | {linear['inl_stretch']:.3f}% |",
        f"| 1 to 150 fC | {linear['inl_whole']:.3f}% |",
        "",
        f"Transistor check at 150 fC: the model's peak is {linear['check_model'] * 1e3:.2f} mV and "
        f"the channel's {linear['check_transistor'] * 1e3:.2f} mV "
        f"({(linear['check_model'] / linear['check_transistor'] - 1) * 100:+.1f}%). The model's "
        f"amplifier is linear, so its nonlinearity comes from Mf's exponential law alone, and "
        f"it reads higher than the inl bench does on the transistors.",
        "",
        "## Count rate",
        "",
        f"Trains of pulses with Poisson arrivals (seed {SEED}) ran for {TRAIN_SPAN * 1e6:.0f} us, "
        "up to the 10 Mcps that a CT channel meets (the thesis on the 1.8 V design, chapter 7). "
        "50 fC stands for a 511 keV event and 5.8 fC for a 60 keV X-ray, on the scale of 57.7 fC "
        "at 600 keV (the same thesis, section 4.2). The shifts are the means over the second half "
        "of each train, against the levels before the first pulse, and the peaks are pz above "
        "its level just before each pulse. Mf carries the dark current and the mean signal "
        "current, which the last column gives.",
        "",
        "| Rate | Charge | Pulses | out baseline shift | vgf shift | pz baseline shift | "
        "Mean pz peak | Peak spread | Mean current in Mf |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for rate, charge, figures in rates:
        mean = DARK + rate * charge
        flag = "" if mean <= SERVO_CHECKED else ", beyond the transistor check"
        lines.append(
            f"| {rate / 1e6:g} Mcps | {charge * 1e15:g} fC | {figures['pulses']} | "
            f"{figures['out_shift_mv']:+.2f} mV | {figures['vgf_shift_mv']:+.2f} mV | "
            f"{figures['pz_base_mv']:+.3f} mV | {figures['peak_mean_mv']:.2f} mV | "
            f"{figures['peak_spread_pct']:.2f}% | {mean * 1e9:.0f} nA{flag} |")
    lines += [
        "",
        f"Transistor check over the first {CHECK_SPAN * 1e6:.0f} us of a 1 Mcps train "
        f"({rate_check['pulses']} pulses): the model's pz peaks are within "
        f"{rate_check['peak_error_pct']:.1f}% of the channel's, and out ends at "
        f"{rate_check['out_model_mv']:.1f} mV in the model and "
        f"{rate_check['out_transistor_mv']:.1f} mV on the transistors. The model holds vgf "
        "without the limits of the servo's output range. On the transistors the servo bench "
        f"held Mf's drop for dark currents up to {SERVO_CHECKED * 1e9:.0f} nA at the four "
        "corners, so a train whose mean current in Mf is above that is marked as beyond the "
        "transistor check.",
        "",
        "## Pile-up",
        "",
        f"Two 50 fC pulses at decreasing spacing. A single pulse peaks at {single * 1e3:.2f} mV. "
        "The second height is the second pulse's peak above pz just before it, and the total is "
        "the highest pz after the second pulse above the baseline before the first, both as a "
        "share of the single peak.",
        "",
        "| Spacing | Second height | Total |",
        "|---|---|---|",
    ]
    for spacing, second, total in pairs:
        lines.append(f"| {spacing * 1e9:.0f} ns | {second:.3f} | {total:.3f} |")
    transistor, model = pair_check["transistor"], pair_check["model"]
    lines += [
        "",
        f"Transistor check at {pair_check['spacing'] * 1e9:.0f} ns: first and second heights are "
        f"{model[0] * 1e3:.2f} and {model[1] * 1e3:.2f} mV in the model, "
        f"{transistor[0] * 1e3:.2f} and {transistor[1] * 1e3:.2f} mV on the transistors.",
        "",
    ]
    with open(path, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Channel model records")
    parser.add_argument("--run", required=True, help="model bench run folder at the typical corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "records"))
    args = parser.parse_args(argv)

    try:
        args.run = os.path.abspath(args.run)
        arguments = read_parameters(os.path.join(args.run, "model_parameters.txt"))
        os.makedirs(args.work, exist_ok=True)
        env = {"SIGNOFF_DIR": args.work,
               "SIGNOFF_HEADER": os.path.join(args.run, "header.spice"),
               "SIGNOFF_NETLIST": os.path.join(args.run, "cells.spice"),
               "SIGNOFF_VDD": "1.2"}
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            if not os.path.isfile(env[name]):
                raise RecordError(f"{env[name]} is missing; run the model bench at tt first")
        model = Model(args.work, arguments)
        rng = np.random.default_rng(SEED)
        linear = linearity(model, env)
        rates, rate_check = count_rate(model, env, rng)
        single, pairs, pair_check = pile_up(model, env)
    except (RecordError, model_bench.BenchError, pulse.MeasureError, wrdata.WrdataError,
            OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    write_document(args.out, os.path.relpath(args.run, ROOT), linear, rates, rate_check,
                   single, pairs, pair_check)
    print(f"records: wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
