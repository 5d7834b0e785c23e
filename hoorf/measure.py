# ============================================================================
# measure.py   Bench figures computed from ngspice data files
# ============================================================================
"""Figures that a bench's post step computes from what its deck wrote.

    python -m hoorf.measure phase-margin loop_*.txt     (in the run folder)
    python -m hoorf.measure stress stress.txt --start T [--limiter limiter.txt]
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    """Data that can't give the figure asked for."""


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_columns(path: Path, columns: int) -> np.ndarray:
    """Numbers of a wrdata file, with or without its header line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, read {len(values)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    return data


def read_loop(path: Path):
    """Frequency and complex loop gain T from columns f, re(T), im(T)."""
    data = read_columns(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


# ----------------------------------------------------------------------------
# Loop stability
# ----------------------------------------------------------------------------

def phase_margin(frequency, loop_gain) -> tuple[float, float]:
    """Phase margin in degrees and crossover frequency, at the first fall of |T| through 1.

    T is the loop gain with the feedback sign taken out (closed loop 1/(1 + T)),
    so it is positive at DC and the margin is 180 + arg(T), unwrapped from DC.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.size < 2:
        raise MeasureError("frequency and loop gain differ in length")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("frequency is not increasing")

    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, below 1")
    if loop_gain[0].real <= 0 or abs(math.degrees(np.angle(loop_gain[0]))) > 45:
        raise MeasureError("loop gain is not positive at the lowest frequency, so its sign is taken the wrong way")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop gain never falls to 1 in the swept range")

    upper = below[0]
    lower = upper - 1
    log_f = np.log10(frequency[[lower, upper]])
    log_m = np.log10(magnitude[[lower, upper]])
    share = (0 - log_m[0]) / (log_m[1] - log_m[0])
    phase = np.unwrap(np.angle(loop_gain[: upper + 1]))
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    crossover = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    margin = 180.0 + math.degrees(phase_at)
    return float(margin), float(crossover)


def worst_phase_margin(paths) -> tuple[float, str]:
    """Smallest margin over several loop files, with the file that gave it."""
    if not paths:
        raise MeasureError("no loop data files given")
    results = []
    for path in paths:
        frequency, loop_gain = read_loop(path)
        margin, _ = phase_margin(frequency, loop_gain)
        results.append((margin, str(path)))
    return min(results)


# ----------------------------------------------------------------------------
# Rectifier device stress
# ----------------------------------------------------------------------------

def stage_nodes(stages: int = 8):
    """Input, coupled and output node names of each rectifier stage."""
    nodes = []
    for stage in range(1, stages + 1):
        inner = "gnd" if stage == 1 else f"n{stage - 1}"
        outer = "out" if stage == stages else f"n{stage}"
        nodes.append((inner, f"a{stage}", f"b{stage}", outer))
    return nodes


def rectifier_stress(voltages: dict, stages: int = 8) -> dict:
    """Largest |Vgs|, |Vgd| (gate) and |Vds| over the four devices of every stage.

    In a stage the NMOS pair runs from the input to the coupled nodes a and b
    and the PMOS pair from a and b to the output, each gated by the other
    coupled node, with every body on its source (so |Vgb| = |Vgs|).
    """
    gate = (0.0, "")
    drain = (0.0, "")
    for inner, node_a, node_b, outer in stage_nodes(stages):
        wave = {}
        for name in (inner, node_a, node_b, outer):
            if name == "gnd":
                continue
            if name not in voltages:
                raise MeasureError(f"no waveform for rectifier node {name}")
            wave[name] = np.asarray(voltages[name], dtype=float)
        length = len(wave[node_a])
        wave.setdefault("gnd", np.zeros(length))

        channel = [(node_a, inner), (node_b, inner), (node_a, outer), (node_b, outer)]
        for first, second in channel:
            value = float(np.max(np.abs(wave[first] - wave[second])))
            drain = max(drain, (value, f"{first}-{second}"))
        for first, second in channel + [(node_a, node_b)]:
            value = float(np.max(np.abs(wave[first] - wave[second])))
            gate = max(gate, (value, f"{first}-{second}"))
    return {"gate": gate, "drain": drain}


def read_stress_file(path: Path, start: float, stages: int = 8) -> dict:
    """Node waveforms from a wrdata file of time and the stage nodes in order."""
    names = [name for stage in stage_nodes(stages) for name in stage[1:3]]
    names += [f"n{stage}" for stage in range(1, stages)] + ["out"]
    data = read_columns(path, 1 + len(names))
    window = data[:, 0] >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"{path}: no samples after {start:g} s")
    return {name: data[window, index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Limiter device stress
# ----------------------------------------------------------------------------
# Drain, gate, source and body of every sg13_lv device of the limiter. The
# amplifier output ctrl is joined to the shunt gate at the instance, and the
# pair's bodies sit on the substrate.
LIMITER_LV_DEVICES = (
    ("XMip", "ctrl", "tap", "tail", "gnd"),
    ("XMin", "md", "vref", "tail", "gnd"),
    ("XMd1", "tap", "tap", "sense", "sense"),
    ("XMd2", "d2", "d2", "tap", "tap"),
    ("XMd3", "gnd", "gnd", "d2", "d2"),
)
LIMITER_NODES = ("sense", "tap", "d2", "vref", "tail", "ctrl", "md")


def device_stress(devices, voltages: dict) -> dict:
    """Largest |Vgs|, |Vgd| or |Vgb| (gate) and |Vds| (drain) over the devices.

    Each device is (name, drain, gate, source, body), and gnd needs no waveform.
    """
    gate = (0.0, "")
    drain = (0.0, "")
    for name, *terminals in devices:
        wave = {}
        for node in terminals:
            if node == "gnd":
                continue
            if node not in voltages:
                raise MeasureError(f"no waveform for node {node} of {name}")
            wave[node] = np.asarray(voltages[node], dtype=float)
        length = len(next(iter(wave.values())))
        wave["gnd"] = np.zeros(length)
        node_d, node_g, node_s, node_b = terminals

        value = float(np.max(np.abs(wave[node_d] - wave[node_s])))
        drain = max(drain, (value, f"{name} ds"))
        for label, other in (("gs", node_s), ("gd", node_d), ("gb", node_b)):
            value = float(np.max(np.abs(wave[node_g] - wave[other])))
            gate = max(gate, (value, f"{name} {label}"))
    return {"gate": gate, "drain": drain}


def read_limiter_file(path: Path, start: float) -> dict:
    """Limiter node waveforms from a wrdata file of time and LIMITER_NODES in order."""
    data = read_columns(path, 1 + len(LIMITER_NODES))
    window = data[:, 0] >= start
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"{path}: no samples after {start:g} s")
    return {name: data[window, index + 1] for index, name in enumerate(LIMITER_NODES)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    commands = parser.add_subparsers(dest="command", required=True)
    margin = commands.add_parser("phase-margin")
    margin.add_argument("files", nargs="+")
    stress = commands.add_parser("stress")
    stress.add_argument("file")
    stress.add_argument("--start", type=float, required=True)
    stress.add_argument("--limiter", default="limiter.txt")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        if args.command == "phase-margin":
            paths = [folder / name for name in args.files]
            value, source = worst_phase_margin(paths)
            print(f"phase_margin_deg = {value:.4g}")
            print(f"* worst loop: {Path(source).name}")
        elif args.command == "stress":
            result = rectifier_stress(read_stress_file(folder / args.file, args.start))
            limiter = device_stress(LIMITER_LV_DEVICES, read_limiter_file(folder / args.limiter, args.start))
            print(f"lv_gate_stress_v = {result['gate'][0]:.4g}")
            print(f"lv_ds_stress_v = {result['drain'][0]:.4g}")
            print(f"* largest gate stress across {result['gate'][1]}, drain across {result['drain'][1]}")
            print(f"limiter_lv_gate_stress_v = {limiter['gate'][0]:.4g}")
            print(f"limiter_lv_ds_stress_v = {limiter['drain'][0]:.4g}")
            print(f"* limiter: largest gate stress at {limiter['gate'][1]}, drain at {limiter['drain'][1]}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
