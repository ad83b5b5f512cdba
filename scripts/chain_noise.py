#!/usr/bin/env python3
"""Chain ENC at so from integrated noise and a charge pulse"""

import argparse
import math
import sys

import pulse
import wrdata

ELECTRON_CHARGE = 1.602176634e-19
TOTAL = "onoise_total"
PREFIX = "onoise_total_"

# The elementary sources must add up to ngspice's own total; a wider gap
# means the file lost lines.
SUM_TOLERANCE = 0.01


class NoiseError(Exception):
    pass


def read_contributions(path):
    """ngspice's integrated noise vectors as (name, volts) pairs, in order."""
    try:
        with open(wrdata.resolve(path), encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error.strerror}") from None
    pairs = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, separator, value = line.rpartition(" = ")
        try:
            volts = float(value)
        except ValueError:
            volts = math.nan
        if not separator or not math.isfinite(volts) or volts < 0:
            raise NoiseError(f"{path}:{number}: not a noise figure: {line!r}")
        pairs.append((name.strip(), volts))
    return pairs


def device_path(name):
    # onoise_total_n.xshaper.xint.xmi.nsg13_lv_nmos_idid -> xshaper.xint.xmi
    body = name[len(PREFIX):]
    if body.startswith("n."):
        body = body[2:]
    parts = body.split(".")
    return ".".join(parts[:-1]) if len(parts) > 1 else parts[0]


def contributions(pairs):
    """Total output noise and the noise power of each device path."""
    totals = [volts for name, volts in pairs if name == TOTAL]
    if len(totals) != 1:
        raise NoiseError(f"expected one {TOTAL}, found {len(totals)}")
    total = totals[0]
    if total <= 0:
        raise NoiseError(f"{TOTAL} is {total!r}")

    # A device's own total is the prefix of its sources, so it is left out.
    # Every part of a name before one of its underscores is such a total.
    parents = set()
    for name, _ in pairs:
        if name.startswith(PREFIX):
            parents.update(name[:at] for at, char in enumerate(name) if char == "_")
    elementary = [(name, volts) for name, volts in pairs
                  if name.startswith(PREFIX) and name not in parents]
    if not elementary:
        raise NoiseError("no noise sources in the file")
    power = {}
    for name, volts in elementary:
        path = device_path(name)
        power[path] = power.get(path, 0.0) + volts**2
    summed = math.sqrt(sum(power.values()))
    if abs(summed / total - 1.0) > SUM_TOLERANCE:
        raise NoiseError(
            f"sources add up to {summed:.6g} V against a total of {total:.6g} V")
    return total, power


def share(power, prefix):
    total = sum(power.values())
    return 100.0 * sum(value for path, value in power.items()
                       if belongs(path, prefix)) / total


def belongs(path, prefix):
    return path == prefix or path.startswith(prefix + ".")


def group_noise(power, groups):
    """Noise voltage of each named group of device paths, and of the rest."""
    grouped = {}
    claimed = set()
    for name, prefixes in groups:
        paths = [path for path in power if any(belongs(path, prefix) for prefix in prefixes)]
        if not paths:
            raise NoiseError(f"group {name} ({'+'.join(prefixes)}) has no noise source")
        overlap = claimed.intersection(paths)
        if overlap:
            raise NoiseError(f"group {name} takes {sorted(overlap)[0]} from another group")
        claimed.update(paths)
        grouped[name] = math.sqrt(sum(power[path] for path in paths))
    rest = math.sqrt(sum(value for path, value in power.items() if path not in claimed))
    return grouped, rest


def group_argument(text):
    name, separator, prefixes = text.partition("=")
    parts = [part for part in prefixes.split("+") if part]
    if not separator or not name.isidentifier() or not parts:
        raise argparse.ArgumentTypeError(f"expected NAME=PREFIX[+PREFIX...], got {text!r}")
    return name, parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Chain ENC from integrated noise at so")
    parser.add_argument("--noise", required=True, help="ngspice 'print all' of the noise2 plot")
    parser.add_argument("--pulse", required=True, help="so for the test charge")
    parser.add_argument("--t0", type=pulse.quantity, required=True)
    parser.add_argument("--charge", type=pulse.quantity, required=True)
    parser.add_argument("--block", default="xshaper", help="instance whose share is printed")
    parser.add_argument("--group", type=group_argument, action="append", default=[],
                        help="NAME=PREFIX[+PREFIX]: noise of these instances, printed as NAME_uv")
    parser.add_argument("--top", type=int, default=5)
    args = parser.parse_args(argv)
    try:
        if args.charge <= 0:
            raise NoiseError("test charge must be positive")
        total, power = contributions(read_contributions(args.noise))
        t, v = pulse.load_single(args.pulse)
        _level, amplitude, _peak = pulse.positive_pulse(t, v, args.t0)
        gain = amplitude / args.charge
        enc = total / gain / ELECTRON_CHARGE

        # list the largest devices
        ranked = sorted(power.items(), key=lambda item: item[1], reverse=True)
        whole = sum(power.values())
        for path, value in ranked[:args.top]:
            print(f"chain_noise: {path} carries {100 * value / whole:.1f} % of the noise power",
                  file=sys.stderr)
        grouped, rest = group_noise(power, args.group)
        block = math.sqrt(sum(value for path, value in power.items()
                              if belongs(path, args.block)))
        lines = [pulse.report("enc_e", enc),
                 pulse.report("shaper_share_pct", share(power, args.block)),
                 pulse.report("shaper_noise_uv", block * 1e6),
                 pulse.report("noise_uv", total * 1e6),
                 pulse.report("gain_mv_fc", gain * 1e-12)]
        lines += [pulse.report(f"{name}_uv", volts * 1e6) for name, volts in grouped.items()]
        if args.group:
            lines.append(pulse.report("ungrouped_uv", rest * 1e6))
    except (NoiseError, pulse.MeasureError, wrdata.WrdataError) as error:
        print(f"chain_noise: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
