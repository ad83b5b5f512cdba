#!/usr/bin/env python3
"""Peaking-time trim search at one corner"""

import os
import sys

import model_bench
import pulse

TARGET = 50e-9
MID_CODE = 3
CODES = range(8)
INJECT_AT = 100e-9
CHARGE = 20e-15

# A code step moves the peaking time by about this share, which gives the
# first guess after the mid code.
STEP_SHARE = 0.05


def peaking(code, mode, env, cache):
    """Peaking time of so at one trim code, simulated once."""
    if code not in cache:
        values = {"tpcode": float(code), "mode": float(mode), "charge": CHARGE,
                  "vdd": float(env["SIGNOFF_VDD"])}
        folder, _ = model_bench.simulate(f"code{code}", "trim/frontend.sp", values, env)
        t, v = pulse.load_single(os.path.join(folder, "so.dat"))
        result = pulse.shaped_pulse(t, v, INJECT_AT, 150e-9)
        cache[code] = result["peaking"]
        print(f"trim: code {code} peaks at {cache[code] * 1e9:.3f} ns", file=sys.stderr)
    return cache[code]


def search(mode, env):
    """Code whose peaking time lies nearest the target, and that time."""
    cache = {}
    middle = peaking(MID_CODE, mode, env, cache)
    guess = MID_CODE + round((TARGET / middle - 1.0) / STEP_SHARE)
    code = min(max(guess, CODES[0]), CODES[-1])

    # walk toward the target while it improves
    while True:
        here = abs(peaking(code, mode, env, cache) - TARGET)
        step = 1 if cache[code] < TARGET else -1
        neighbour = code + step
        if neighbour not in CODES:
            break
        if abs(peaking(neighbour, mode, env, cache) - TARGET) >= here:
            break
        code = neighbour
    return code, cache[code], middle


def main():
    try:
        env = model_bench.environment()
        mode = float(os.environ.get("SIGNOFF_MODE", "0"))
        if mode not in (0.0, 1.0):
            raise model_bench.BenchError(f"mode must be 0 or 1, got {mode!r}")
        code, trimmed, middle = search(mode, env)
    except (model_bench.BenchError, pulse.MeasureError, pulse.wrdata.WrdataError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(pulse.report("tp_code", code))
    print(pulse.report("peaking_trimmed_ns", trimmed * 1e9))
    print(pulse.report("peaking_mid_ns", middle * 1e9))
    return 0


if __name__ == "__main__":
    sys.exit(main())
