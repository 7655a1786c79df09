#!/usr/bin/env python3
"""Wake-up time from the wake_up bench's raw files"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import spice_raw  # noqa: E402

LO_HZ = 915e6
GATES = [f"gate_{side}{slice}" for side in "np" for slice in range(1, 5)]
COMMON_MODES = ["bb_icm", "bb_qcm", "out_icm", "out_qcm"]
PHASES = ["phi_ip", "phi_qp", "phi_in", "phi_qn"]
CONTROLS = {"en": True, "fast_settle": False, "fine_settle": True, "lo_en": True}


class WakeError(Exception):
    """The run can't give a wake-up time."""


def vector(plot, name, path):
    # ngspice writes a vector copied from a node voltage as v(name)
    if name not in plot and f"v({name})" in plot:
        name = f"v({name})"
    return spice_raw.trace(plot, name, path)


def settled_gates(operating_point, supply, path="operating point"):
    """Each slice gate in the settled operating point, after checking that it holds the final control state."""
    if "time" in operating_point:
        raise WakeError(f"{path} holds a transient, not an operating point")
    lengths = {len(values) for values in operating_point.values()}
    if lengths != {1}:
        raise WakeError(f"{path} holds {max(lengths)} points, not the one of an operating point")
    levels = {name: float(vector(operating_point, name, path)[0]) for name in CONTROLS}
    for name, high in CONTROLS.items():
        if (levels[name] < 0.9 * supply) if high else (levels[name] > 0.1 * supply):
            state = "high" if high else "low"
            raise WakeError(f"{name} is {levels[name]:.3f} V in {path}, not {state} as after the wake-up")
    return {gate: float(vector(operating_point, gate, path)[0]) for gate in GATES}


def wake_up(plot, operating_point, band=5e-3, drift_limit=0.5e-3, least_run=400e-9, path="raw file",
            operating_path="operating point"):
    """Figures of one wake-up run; raises WakeError where the run gives no valid time."""

    def wave(name):
        return vector(plot, name, path)

    time = wave("time")
    end = time[-1]
    if end < least_run * 0.999:
        raise WakeError(f"the run ends at {end * 1e9:.1f} ns, before {least_run * 1e9:.0f} ns")
    en = wave("en")
    supply = float(np.max(en))
    rises = measure.edges(time, en, supply / 2)
    if not len(rises):
        raise WakeError("en never rises")
    start = float(rises[0])
    period = 1.0 / LO_HZ

    # Take each gate's final value from the settled operating point
    finals = settled_gates(operating_point, supply, operating_path)

    # Smooth every node over one LO period
    smoothed = {}
    for name in GATES + COMMON_MODES:
        smoothed[name] = measure.smooth(time, wave(name), period)

    # Refuse a run whose common modes still drift
    drifts = {}
    for name in COMMON_MODES:
        grid, mean = smoothed[name]
        finals[name] = measure.mean_over(grid, mean, end - 20e-9, end - period)
        early = measure.mean_over(grid, mean, end - 100e-9, end - 80e-9)
        drifts[name] = abs(finals[name] - early)
    drifting = {name: value for name, value in drifts.items() if value > drift_limit}
    if drifting:
        worst = max(drifting, key=drifting.get)
        raise WakeError(f"{len(drifting)} nodes drift by more than {drift_limit * 1e3:.1f} mV over the last 100 ns "
                        f"(worst {worst}, {drifting[worst] * 1e3:.2f} mV), so their final values are unknown")

    exits = {}
    for gate in GATES:
        grid, mean = smoothed[gate]
        exits[gate] = measure.last_exit(grid, mean, finals[gate], band, start)
    for name in COMMON_MODES:
        grid, mean = smoothed[name]
        exits[name] = measure.last_exit(grid, mean, finals[name], band, start)
    late = [name for name, value in exits.items() if not np.isfinite(value)]
    if late:
        raise WakeError(f"{', '.join(late)} still lie outside the {band * 1e3:.0f} mV band at the end of the run")
    gates_settled = max(exits[name] for name in GATES)
    settled = max(exits.values())

    # Require a running LO, started only after the bias
    first_pulses = []
    for name in PHASES:
        phase = wave(name)
        edges = measure.edges(time, phase, supply / 2)
        edges = edges[edges > start]
        recent = edges[edges > end - 20e-9]
        if len(recent) < 5:
            raise WakeError(f"{name} does not toggle over the last 20 ns, so the LO never started")
        measured = float(np.median(np.diff(recent)))
        if abs(measured - period) > 0.01 * period:
            raise WakeError(f"{name} runs at {1e-6 / measured:.1f} MHz, not {LO_HZ * 1e-6:.0f} MHz")
        first_pulses.append(float(edges[0]))
    first_pulse = min(first_pulses)

    # Every slice bias must already lie in its band over the last 5 ns before the first LO pulse
    unsettled = []
    for gate in GATES:
        grid, mean = smoothed[gate]
        before = (grid >= first_pulse - 5e-9) & (grid <= first_pulse)
        if not np.any(before) or np.any(np.abs(mean[before] - finals[gate]) > band):
            unsettled.append(gate)
    if unsettled:
        raise WakeError(f"the first LO pulse comes {(first_pulse - start) * 1e9:.1f} ns after en, before the slice biases "
                        f"settle ({', '.join(unsettled)} still outside the {band * 1e3:.0f} mV band)")
    ready = wave("ready")
    if ready[-1] < supply / 2:
        raise WakeError("ready is low at the end of the run")
    ready_rises = measure.edges(time, ready, supply / 2)

    return {
        "settle_ns": (settled - start) * 1e9,
        "gate_settle_ns": (gates_settled - start) * 1e9,
        "first_lo_ns": (first_pulse - start) * 1e9,
        "ready_ns": (float(ready_rises[-1]) - start) * 1e9 if len(ready_rises) else float("nan"),
        "worst_drift_mv": max(drifts.values()) * 1e3,
        "gate_end_offset_mv": max(abs(smoothed[gate][1][-1] - finals[gate]) for gate in GATES) * 1e3,
        "slowest_node": max(exits, key=exits.get),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file of the run (default: wake_up.raw in $SIGNOFF_DIR)")
    parser.add_argument("--operating-point", help="raw file of the settled operating point (default: wake_up_op.raw beside the run)")
    arguments = parser.parse_args(argv)
    path = Path(arguments.raw or Path(os.environ.get("SIGNOFF_DIR", ".")) / "wake_up.raw")
    operating_path = Path(arguments.operating_point or path.with_name("wake_up_op.raw"))

    print(f"reading {path} and {operating_path}", file=sys.stderr)
    try:
        figures = wake_up(spice_raw.read(path), spice_raw.read(operating_path), path=path, operating_path=operating_path)
    except (spice_raw.RawError, measure.MeasureError, WakeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"slowest node: {figures.pop('slowest_node')}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
