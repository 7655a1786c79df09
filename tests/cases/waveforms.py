"""Synthetic ngspice raw files for the measurement tests

These waveforms are written by this module when a test runs; none is stored.
"""

from pathlib import Path

import numpy as np

LO_HZ = 915e6


def write_raw(path, columns, binary=True, title="synthetic case", plotname="Transient Analysis"):
    """Write {name: array} as an ngspice raw file, time first."""
    names = list(columns)
    table = np.column_stack([np.atleast_1d(np.asarray(columns[name], dtype=float)) for name in names])
    lines = [f"Title: {title}", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    path = Path(path)
    if binary:
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())
    else:
        rows = []
        for index, row in enumerate(table):
            rows.append(f" {index}\t" + "\n\t".join(f"{value:.15e}" for value in row))
        path.write_text("\n".join(lines) + "\nValues:\n" + "\n".join(rows) + "\n")
    return path


def baseband(path, i_amplitude, q_amplitude, q_lead_deg=90.0, frequency=5e6, stop=300e-9, points=6001,
             common_mode=0.5, binary=True):
    """Differential I and Q outputs holding one IF tone each, with LO ripple on top."""
    time = np.linspace(0.0, stop, points)
    lo = 2e-3 * np.sin(2 * np.pi * LO_HZ * time)
    i_wave = i_amplitude * np.cos(2 * np.pi * frequency * time + 0.3)
    q_wave = q_amplitude * np.cos(2 * np.pi * frequency * time + 0.3 + np.radians(q_lead_deg))
    return write_raw(path, {
        "time": time,
        "v(out_ip)": common_mode + i_wave / 2 + lo, "v(out_in)": common_mode - i_wave / 2 + lo,
        "v(out_qp)": common_mode + q_wave / 2 - lo, "v(out_qn)": common_mode - q_wave / 2 - lo,
    }, binary=binary)


def two_tone(low, high, low_amplitude, im3_amplitude, stop=1e-6, points=20001):
    """A two-tone waveform with third-order products of a known amplitude on both sides."""
    time = np.linspace(0.0, stop, points)
    wave = (low_amplitude * np.cos(2 * np.pi * low * time) + low_amplitude * np.cos(2 * np.pi * high * time + 1.0)
            + im3_amplitude * np.cos(2 * np.pi * (2 * low - high) * time + 0.2)
            + 0.5 * im3_amplitude * np.cos(2 * np.pi * (2 * high - low) * time + 0.7))
    return time, wave


def step(time, at, edge, supply):
    """A logic edge of about the given rise time."""
    return supply * 0.5 * (1 + np.tanh((time - at) / edge))


WAKE_TAPS = {f"tap_n{k}": 0.80 + 0.012 * (k - 2.5) for k in range(1, 5)}
WAKE_TAPS |= {f"tap_p{k}": 0.85 + 0.012 * (k - 2.5) for k in range(1, 5)}


def wake_operating_point(path, offset_mv=0.0, fast_settle=0.0, supply=1.8):
    """The settled operating point of a wake-up run: every gate on its tap's final value plus an offset."""
    columns = {"en": supply, "fast_settle": fast_settle, "fine_settle": supply, "lo_en": supply}
    for name, value in WAKE_TAPS.items():
        columns["gate_" + name[4:]] = value + offset_mv * 1e-3
    return write_raw(path, columns, plotname="Operating Point")


def wake(path, tail_mv=0.0, tail_tau=400e-9, stop=400e-9, lo_start=105e-9, lo_running=True, ready_at=207e-9,
         tap_tail_mv=0.0, tap_tail_tau=400e-9, kick_mv=0.0, kick_at=130e-9, supply=1.8):
    """A wake-up run: gates settled near 60 ns, common modes near 80 ns, and optional slow tails and a release kick."""
    time = np.arange(0.0, stop, 10e-12)
    en_edge = 10e-9
    en = step(time, en_edge, 20e-12, supply)
    after = np.clip(time - en_edge, 0.0, None)
    columns = {"time": time, "en": en}
    for name, value in WAKE_TAPS.items():
        columns[name] = value + tap_tail_mv * 1e-3 * np.exp(-after / tap_tail_tau)
        gate = "gate_" + name[4:]
        kicked = np.clip(time - kick_at, 0.0, None)
        kick = np.where(time >= kick_at, kick_mv * 1e-3 * np.exp(-kicked / 20e-9), 0.0)
        columns[gate] = columns[name] - value * np.exp(-after / 12e-9) + kick
    for name, value in (("bb_icm", 0.25), ("bb_qcm", 0.25), ("out_icm", 0.5), ("out_qcm", 0.5)):
        fast = -0.05 * np.exp(-after / 30e-9)
        slow = tail_mv * 1e-3 * np.exp(-after / tail_tau)
        columns[name] = value + fast + slow + 1e-4 * np.sin(2 * np.pi * LO_HZ * time)
    period = 1.0 / LO_HZ
    for index, name in enumerate(("phi_ip", "phi_qp", "phi_in", "phi_qn")):
        phase = ((time - lo_start) / period - index / 4.0) % 1.0
        running = (time >= lo_start) if lo_running else np.zeros_like(time, dtype=bool)
        columns[name] = np.where(running & (phase < 0.22), supply, 0.0)
    columns["ready"] = step(time, en_edge + ready_at, 50e-12, supply)
    return write_raw(path, columns)
