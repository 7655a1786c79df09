#!/usr/bin/env python3
"""Largest noise contributors from the noise bench's raw file"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_raw  # noqa: E402

# Groups in the order they are printed: figure name and the instance prefix that selects them
GROUPS = [
    ("source", r"^rsrc$"),
    ("board", r"^xboard\."),
    ("bank_transistors", r"^xbank\..*#m$"),
    ("bank_resistors", r"^xbank\..*#r$"),
    ("gate_settle", r"^xsettle\."),
    ("mixer", r"^xmixer\."),
    ("ladders", r"^(xlad[np]|xamp[np])\."),
    ("bias", r"^xbias\."),
]


class NoiseError(Exception):
    """A noise plot that can't be split into its devices."""


def devices(plot):
    """Output noise power of every device at the plot's one frequency, keyed 'path#m' or 'path#r'."""
    if "onoise_spectrum" not in plot:
        raise NoiseError("the plot holds no onoise_spectrum, so it is not ngspice's noise summary")
    powers = {}
    for name, values in plot.items():
        if len(values) != 1:
            raise NoiseError(f"{name} holds {len(values)} points, not the one frequency of a noise summary")
        mosfet = re.fullmatch(r"onoise\.m\.(.+)\.msky130_fd_pr__[np]fet_01v8", name)
        if mosfet:
            key = f"{mosfet[1]}#m"
        elif name.startswith("onoise_r") and not name.endswith(("_thermal", "_1overf")):
            # ngspice names a resistor rsrc at the top and r.x1.r2 inside subcircuits, and splits a
            # kit resistor into its body and heads
            path = re.sub(r"\.(rbody|rhead)$", "", name[len("onoise_"):])
            path = re.sub(r"^r\.", "", path)
            key = f"{path}#r"
        else:
            continue
        powers[key] = powers.get(key, 0.0) + float(abs(values[0])) ** 2
    if not powers:
        raise NoiseError("the plot names no device, so 'pts_per_summary' was not set in the noise analysis")
    return powers


def contributors(plot, tolerance=0.01):
    """Share of the output noise power of each group, with 'other' for the rest."""
    powers = devices(plot)
    total = float(abs(plot["onoise_spectrum"][0])) ** 2
    if not total > 0:
        raise NoiseError("the total output noise is zero")
    found = sum(powers.values())
    if abs(found - total) > tolerance * total:
        raise NoiseError(f"the devices add up to {100 * found / total:.1f} % of the output noise, not 100 %")
    shares = {name: 0.0 for name, _ in GROUPS}
    shares["other"] = 0.0
    for key, power in powers.items():
        path = key.split("#")[0]
        for name, pattern in GROUPS:
            if re.search(pattern, key if name.startswith("bank") else path):
                shares[name] += power / total
                break
        else:
            shares["other"] += power / total
    return shares


def main(argv=None):
    path = spice_raw.raw_argument(__doc__, "noise.raw", argv)

    print(f"reading {path}", file=sys.stderr)
    try:
        shares = contributors(spice_raw.read(path))
    except (spice_raw.RawError, NoiseError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        print(f"noise_{name}_pct = {100 * share:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
