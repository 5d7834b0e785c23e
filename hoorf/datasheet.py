# ============================================================================
# datasheet.py   HOORF datasheet from one sign-off run
# ============================================================================
"""Write doc/datasheet.rst and its plots from one sign-off run, filling the
fields of hoorf/datasheet.rst.in with the run's tables and figures.

    python -m hoorf.datasheet build/signoff --run "signoff run of ... on commit 1234abc" --out doc
"""

from __future__ import annotations

import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

from hoorf import results

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "hoorf/datasheet.py (make datasheet)"
TEMPLATE  = Path(__file__).with_name("datasheet.rst.in")
CONFIGURATIONS = ("hoorf", "rectifier", "skewed")
NETLISTS = ("schematic", "extracted")
# values.csv says "configured" (kind models) or "layout" (kind analog) where the
# extracted netlist of a drawn cell was simulated.
VALUE_NETLISTS = {"schematic": "schematic", "extracted": "extracted", "configured": "extracted", "layout": "extracted"}
CYCLE_FIGURES = ("release_v", "charge_us", "enable_us", "discharge_us")
QUIESCENT_FIGURES = ("iq_na", "limiter_iq_na")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class DatasheetError(RuntimeError):
    """An input that can't give the datasheet."""


# ----------------------------------------------------------------------------
# Checked access
# ----------------------------------------------------------------------------

def need(mapping, key: str, path: Path, where: str = ""):
    label = f"{where}.{key}" if where else key
    if not isinstance(mapping, dict):
        raise DatasheetError(f"{path}: '{where or 'top level'}' is not an object")
    if key not in mapping:
        raise DatasheetError(f"{path}: no key '{label}'")
    return mapping[key]


def number(value, path: Path, label: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{path}: '{label}' is not a finite number ({value!r})")
    return float(value)


def need_number(mapping, key: str, path: Path, where: str = "") -> float:
    return number(need(mapping, key, path, where), path, f"{where}.{key}" if where else key)


def need_list(mapping, key: str, path: Path, where: str = "") -> list:
    value = need(mapping, key, path, where)
    label = f"{where}.{key}" if where else key
    if not isinstance(value, list) or not value:
        raise DatasheetError(f"{path}: '{label}' is not a list with entries")
    return value


def read_json(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


def run_folder(folder: Path, bench: str, corner: str) -> Path:
    path = folder / "hoorf" / "spec" / bench / corner
    if not path.is_dir():
        found = sorted(item.name for item in path.parent.glob("*") if item.is_dir())
        raise DatasheetError(f"{path}: no run folder of bench {bench} at {corner} "
                             f"(found: {', '.join(found) or 'none'})")
    return path


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def read_toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def read_configuration(path: Path, root: Path) -> tuple[dict, list[dict]]:
    """Spec rows by name and the corners, with the included limits file merged."""
    top = read_toml(path)
    parts = [(path, top)]
    if "include" in top:
        included = root / top["include"]
        parts.insert(0, (included, read_toml(included)))

    rows, corners = {}, []
    for source, body in parts:
        for spec in body.get("spec", []):
            for key in ("name", "figure", "about"):
                need(spec, key, source, "spec")
            rows[spec["name"]] = spec
        for corner in body.get("corner", []):
            need(corner, "name", source, "corner")
            need_number(corner, "temp", source, f"corner {corner['name']}")
            corners.append(corner)
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] entries")
    return rows, corners


def read_ports(path: Path, subcircuit: str) -> list[str]:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such netlist")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == subcircuit:
            return [word for word in words[2:] if "=" not in word]
    raise DatasheetError(f"{path}: no .subckt {subcircuit}")


# ----------------------------------------------------------------------------
# values.csv
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    sample: int | None
    at: tuple
    value: float
    unit: str
    netlist: str


def parse_where(where: str, path: Path, line: int) -> tuple[str, int | None, tuple]:
    words = where.split()
    if not words:
        raise DatasheetError(f"{path}, line {line}: empty 'where'")
    corner, rest = words[0], words[1:]
    sample = None
    if len(rest) >= 2 and rest[-2] == "sample" and rest[-1].isdigit():
        sample, rest = int(rest[-1]), rest[:-2]
    at = []
    for word in rest:
        key, equals, setting = word.partition("=")
        if not equals or not key or not setting:
            raise DatasheetError(f"{path}, line {line}: can't read where '{where}'")
        at.append((key, setting))
    return corner, sample, tuple(at)


def read_values(path: Path) -> list[Value]:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != VALUES_HEADER:
            raise DatasheetError(f"{path}: header is {header}, not {','.join(VALUES_HEADER)}")
        values = []
        for line, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUES_HEADER):
                raise DatasheetError(f"{path}, line {line}: {len(fields)} fields, not {len(VALUES_HEADER)}")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: value '{text}' of {row} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {line}: value '{text}' of {row} is not finite")
            if netlist not in VALUE_NETLISTS:
                raise DatasheetError(f"{path}, line {line}: netlist '{netlist}' is not one of "
                                     f"{', '.join(VALUE_NETLISTS)}")
            corner, sample, at = parse_where(where, path, line)
            values.append(Value(row, corner, sample, at, value, unit, VALUE_NETLISTS[netlist]))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def values_of(values: list[Value], row: str) -> list[Value]:
    return [value for value in values if value.row == row]


def nominal(values: list[Value], row: str, corner: str, path: Path) -> float:
    for value in values:
        if value.row == row and value.corner == corner and value.sample is None and not value.at:
            return value.value
    raise DatasheetError(f"{path}: no value of {row} at {corner}")


def samples(values: list[Value], row: str, corner: str) -> dict[int, float]:
    return {value.sample: value.value for value in values
            if value.row == row and value.corner == corner and value.sample is not None}


# ----------------------------------------------------------------------------
# Window yield
# ----------------------------------------------------------------------------

def in_window(value: float, spec: dict) -> bool:
    if "min" in spec and value < spec["min"]:
        return False
    if "max" in spec and value > spec["max"]:
        return False
    return True


def window_yield(values: list[Value], rows: dict, names: tuple[str, ...], corner: str,
                 path: Path) -> tuple[int, int]:
    """Samples at a corner that meet every named row, and the number of samples."""
    by_row = {name: samples(values, name, corner) for name in names}
    numbers = set().union(*(set(found) for found in by_row.values()))
    if not numbers:
        raise DatasheetError(f"{path}: no mismatch samples of {', '.join(names)} at {corner}")
    for name, found in by_row.items():
        missing = sorted(numbers - set(found))
        if missing:
            raise DatasheetError(f"{path}: {name} has no value for {corner} sample {missing[0]}")
    met = sum(1 for sample in numbers
              if all(in_window(by_row[name][sample], rows[name]) for name in names))
    return met, len(numbers)


# ----------------------------------------------------------------------------
# Mismatch seeds
# ----------------------------------------------------------------------------
# signoff draws sample N of a mismatch row with seed N and writes it on the
# .option line of the run's deck. The model_yield testbench writes its own
# samples' seeds the same way, so both sets are read from the decks that ran.

def deck_seed(path: Path) -> int:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such deck")
    found = re.findall(r"^\.options?\b.*\bseed\s*=\s*(\d+)", path.read_text(errors="replace"),
                       flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} .option lines set a seed, not one")
    return int(found[0])


def sample_seeds(folder: Path, bench: str, corner: str, numbers) -> dict[int, int]:
    """Seed of each sample's deck, checked against the sample's number."""
    seeds = {}
    for number in sorted(numbers):
        seed = deck_seed(run_folder(folder, bench, f"{corner}_sample_{number}") / "run.sp")
        if seed != number:
            raise DatasheetError(f"{bench} {corner} sample {number} ran with seed {seed}")
        seeds[number] = seed
    return seeds


def model_seeds(spread: dict, folder: Path, path: Path) -> list[int]:
    """Seeds of the model_yield samples, from its file and its own decks."""
    listed = spread["thresholds"]["mismatch_seeds"]
    ran = [deck_seed(folder / f"thresholds_{seed}.sp") for seed in listed]
    if ran != listed:
        raise DatasheetError(f"{path}: seeds {listed} but the decks ran with {ran}")
    return ran


def span(numbers) -> str:
    """Seeds as a range where they run on without a gap."""
    numbers = sorted(numbers)
    if len(numbers) > 2 and numbers == list(range(numbers[0], numbers[-1] + 1)):
        return f"{numbers[0]} to {numbers[-1]}"
    return words([str(number) for number in numbers])


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def read_points(model: dict, key: str, fields: tuple[str, ...], path: Path) -> list[dict]:
    points = []
    for index, point in enumerate(need_list(model, key, path)):
        where = f"{key}[{index}]"
        points.append({name: need_number(point, name, path, where) for name in fields})
    return points


def read_netlists(model: dict, blocks: tuple[str, ...], path: Path) -> dict:
    netlist = need(model, "netlist", path)
    for block in blocks:
        if need(netlist, block, path, "netlist") not in NETLISTS:
            raise DatasheetError(f"{path}: 'netlist.{block}' is neither schematic nor extracted")
    return dict(netlist)


def read_model(path: Path) -> dict:
    model = read_json(path)
    netlist = read_netlists(model, ("rectifier", "pmu"), path)

    charge = read_points(model, "charge_us", ("pdbm", "empty_us", "cycle_us"), path)
    discharge = []
    for index, point in enumerate(need_list(model, "discharge_us", path)):
        where = f"discharge_us[{index}]"
        pdbm = need(point, "pdbm", path, where)
        discharge.append({"pdbm": None if pdbm is None else number(pdbm, path, f"{where}.pdbm"),
                          "us": need_number(point, "us", path, where),
                          "cycle_us": need_number(point, "cycle_us", path, where)})

    sensitivity = need(model, "sensitivity", path)
    pmu = need(model, "pmu", path)
    area = need(model, "area_um2", path)
    return {
        "corner": str(need(model, "corner", path)),
        "temp": need_number(model, "temp", path),
        "netlist": netlist,
        "rectifier_points": read_points(model, "rectifier_points",
                                        ("pdbm", "vout", "iout_ua", "vrec_v", "rp_kohm", "cp_ff"), path),
        "curve": read_points(model, "curve", ("pdbm", "iout_ua"), path),
        "search": read_points(model, "search", ("pdbm", "iout_ua"), path),
        "sensitivity": {key: need_number(sensitivity, key, path, "sensitivity")
                        for key in ("model_dbm", "transistor_dbm", "error_db")},
        "charge_us": charge,
        "discharge_us": discharge,
        "pmu": {key: need_number(pmu, key, path, "pmu")
                for key in ("iq_na", "offset_mv", "delay_us", "delay_overdrive_mv")},
        "area_um2": {key: need_number(area, key, path, "area_um2")
                     for key in ("rectifier", "storage", "pmu", "limiter", "total")},
    }


def read_yield(path: Path) -> dict:
    spread = read_json(path)
    window = need(spread, "window", path)
    thresholds = need(spread, "thresholds", path)
    noise = need(spread, "noise", path)
    estimate = need(noise, "is_estimate", path, "noise")
    if not isinstance(estimate, bool):
        raise DatasheetError(f"{path}: 'noise.is_estimate' is not true or false")
    seeds = need_list(thresholds, "mismatch_seeds", path, "thresholds")
    if any(isinstance(seed, bool) or not isinstance(seed, int) or seed < 1 for seed in seeds):
        raise DatasheetError(f"{path}: 'thresholds.mismatch_seeds' holds a seed that is not a positive integer")
    count = need_number(thresholds, "samples", path, "thresholds")
    if len(seeds) != count or len(set(seeds)) != len(seeds):
        raise DatasheetError(f"{path}: {len(seeds)} distinct seeds for {count:g} samples")
    return {
        "corner": str(need(spread, "corner", path)),
        "temp": need_number(spread, "temp", path),
        "netlist": read_netlists(spread, ("pmu",), path),
        "window": {key: need_number(window, key, path, "window")
                   for key in ("upper_min_v", "upper_max_v", "hysteresis_min_mv", "lower_min_v")},
        "thresholds": {key: need_number(thresholds, key, path, "thresholds")
                       for key in ("upper_v", "lower_v", "sigma_mismatch_mv", "sigma_noise_mv", "yield", "samples")}
                      | {"mismatch_seeds": list(seeds)},
        "noise": {**{key: need_number(noise, key, path, "noise")
                     for key in ("vref_noise_uv", "comparator_noise_uv")},
                  "is_estimate": estimate},
    }


HELD_OUT_FIELDS = ("pdbm", "vout", "transistor_ua", "model_ua", "error_pct", "error_db")


def read_check(path: Path) -> dict:
    check = read_json(path)
    held_out = read_points(check, "held_out", HELD_OUT_FIELDS, path)
    for index, point in enumerate(held_out):
        if point["transistor_ua"] <= 0:
            raise DatasheetError(f"{path}: 'held_out[{index}].transistor_ua' is not positive")
        error = 100 * (point["model_ua"] - point["transistor_ua"]) / point["transistor_ua"]
        if abs(error - point["error_pct"]) > 1e-6 * max(1.0, abs(error)):
            raise DatasheetError(f"{path}: 'held_out[{index}].error_pct' is {point['error_pct']:g}, "
                                 f"but its currents give {error:g}")
    grid = read_points(check, "rectifier_points", ("pdbm", "vout"), path)
    powers = {point["pdbm"] for point in grid}
    voltages = {point["vout"] for point in grid}
    for point in held_out:
        if point["pdbm"] in powers or point["vout"] in voltages:
            raise DatasheetError(f"{path}: the held-out point at {point['pdbm']:g} dBm and "
                                 f"{point['vout']:g} V lies on the model's grid")
    return {"corner": str(need(check, "corner", path)), "temp": need_number(check, "temp", path),
            "netlist": read_netlists(check, ("rectifier",), path), "held_out": held_out}


def model_charge(model: dict, pdbm: float, path: Path) -> dict:
    for point in model["charge_us"]:
        if abs(point["pdbm"] - pdbm) < 1e-6:
            return point
    raise DatasheetError(f"{path}: 'charge_us' has no entry at {pdbm:g} dBm, the cycle bench's power")


def model_discharge(model: dict, path: Path) -> float:
    for point in model["discharge_us"]:
        if point["pdbm"] is None:
            return point["cycle_us"]
    raise DatasheetError(f"{path}: 'discharge_us' has no entry with the RF off (pdbm null)")


# ----------------------------------------------------------------------------
# Cycle and sensitivity run folders
# ----------------------------------------------------------------------------

def read_log_figures(path: Path, names: tuple[str, ...]) -> dict[str, float]:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such run log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {match.group(1)} = '{match.group(2)}' is not a number") from None
    for name in names:
        if name not in found:
            raise DatasheetError(f"{path}: no line '{name} = number'")
    return found


def read_wave(path: Path) -> tuple[list[float], list[float], list[float]]:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such waveform")
    time, vstore, vload = [], [], []
    for line, text in enumerate(path.read_text().splitlines(), start=1):
        if not text.strip():
            continue
        try:
            columns = [float(word) for word in text.split()]
        except ValueError:
            raise DatasheetError(f"{path}, line {line}: not four numbers") from None
        if len(columns) != 4:
            raise DatasheetError(f"{path}, line {line}: {len(columns)} columns, not 4")
        if abs(columns[0] - columns[2]) > 1e-12:
            raise DatasheetError(f"{path}, line {line}: the two time columns differ")
        time.append(columns[0])
        vstore.append(columns[1])
        vload.append(columns[3])
    if len(time) < 2:
        raise DatasheetError(f"{path}: fewer than two samples")
    return time, vstore, vload


def deck_setting(path: Path, pattern: str, label: str) -> float:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such deck")
    match = re.search(pattern, path.read_text(), flags=re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise DatasheetError(f"{path}: no {label} in the deck")
    return float(match.group(1))


NUMBER = r"([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)"


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

@dataclass
class Inputs:
    folder: Path
    reports: dict
    rows: dict
    corners: list
    values: list
    values_path: Path
    models: dict
    model_paths: dict
    yields: dict
    cycles: dict
    cycle_pdbm: float
    powerup_pdbm: float
    max_pdbm: float
    wave: tuple
    target_ua: float
    target_v: float
    ports: list
    layout: Path
    status: dict = field(default_factory=dict)
    checks: dict = field(default_factory=dict)
    quiescent: dict = field(default_factory=dict)


def collect(folder: Path, root: Path = ROOT, layout: Path | None = None) -> Inputs:
    folder = Path(folder)
    reports = {}
    for name in CONFIGURATIONS:
        try:
            report = results.read_report(folder / name / "report.json")
            results.spec_rows(report)
        except results.ResultsError as error:
            raise DatasheetError(str(error)) from None
        reports[name] = report
    status = {item_name: status for item_name, status, _ in results.spec_rows(reports["hoorf"])}

    rows, corners = read_configuration(root / "signoff" / "hoorf.toml", root)
    values_path = folder / "hoorf" / "spec" / "values.csv"
    values = read_values(values_path)

    models, model_paths, yields, cycles, checks = {}, {}, {}, {}, {}
    for corner in corners:
        name = corner["name"]
        path = run_folder(folder, "model", name) / "model.json"
        models[name] = read_model(path)
        model_paths[name] = path
        check = run_folder(folder, "model_check", name) / "model_check.json"
        checks[name] = read_check(check)
        if checks[name]["corner"] != name:
            raise DatasheetError(f"{check}: 'corner' is {checks[name]['corner']}, not {name}")
        spread = run_folder(folder, "model_yield", name) / "model_yield.json"
        yields[name] = read_yield(spread)
        yields[name]["seeds"] = model_seeds(yields[name], spread.parent, spread)
        for found, source in ((models[name], path), (yields[name], spread)):
            if found["corner"] != name:
                raise DatasheetError(f"{source}: 'corner' is {found['corner']}, not {name}")
        cycles[name] = read_log_figures(run_folder(folder, "cycle", name) / "run.log", CYCLE_FIGURES)

    typical = corners[0]["name"]
    cycle_tt = run_folder(folder, "cycle", typical)
    antenna = rf"^Xant\b.*\bpdbm\s*=\s*{NUMBER}"
    cycle_pdbm = deck_setting(cycle_tt / "run.sp", antenna, "antenna pdbm")
    powerup_pdbm = deck_setting(run_folder(folder, "powerup", typical) / "run.sp", antenna, "antenna pdbm")
    max_pdbm = deck_setting(run_folder(folder, "soa", typical) / "run.sp", rf"^\.param\s+pin\s*=\s*{NUMBER}",
                            "'.param pin'")
    wave = read_wave(cycle_tt / "cycle_wave.txt")
    quiescent = read_log_figures(run_folder(folder, "quiescent", typical) / "run.log", QUIESCENT_FIGURES)
    sensitivity = run_folder(folder, "sensitivity", typical) / "run.sp"
    target_ua = deck_setting(sensitivity, rf"^set\s+itarget\s*=\s*{NUMBER}", "'set itarget'") * 1e6
    target_v = deck_setting(sensitivity, rf"^\.param\s+vrect\s*=\s*{NUMBER}", "'.param vrect'")

    layout = Path(layout) if layout else root / "doc" / "rectifier_layout.png"
    if not layout.is_file():
        raise DatasheetError(f"{layout}: no layout picture (make layout-png draws it)")
    ports = read_ports(root / "circuits" / "harvester.spice", "harvester")
    return Inputs(folder, reports, rows, corners, values, values_path, models, model_paths, yields, cycles,
                  cycle_pdbm, powerup_pdbm, max_pdbm, wave, target_ua, target_v, ports, layout, status, checks,
                  quiescent)


# ----------------------------------------------------------------------------
# Figures for the tables
# ----------------------------------------------------------------------------

def figure(value: float | None) -> str:
    if value is None:
        return ""
    if value != 0 and abs(value) < 1e-3:
        return f"{value:.2e}"
    return f"{value:.4g}"


def limit_text(spec: dict) -> str:
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return ""


def words(items: list[str]) -> str:
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return ", ".join(items[:-1]) + " and " + items[-1]


def in_order(found: set, corners: list[dict]) -> list[str]:
    order = [corner["name"] for corner in corners]
    return sorted(found, key=lambda name: (order.index(name) if name in order else len(order), name))


def condition(found: list[Value], corners: list[dict]) -> str:
    names = in_order({value.corner for value in found}, corners)
    count = {}
    for value in found:
        if value.sample is not None:
            count[value.corner, value.at] = count.get((value.corner, value.at), 0) + 1
    settings = sorted({value.at for value in found if value.at})
    place = f"at {words(names)}" if len(names) < 2 else f"at each of {words(names)}"
    if settings:
        parts = []
        for setting in settings:
            parts.append(" ".join(f"{value} C" if key == "temp" else f"{key} {value}" for key, value in setting))
        place = f"{words(parts)} {place}"
    if count:
        sizes = sorted(set(count.values()))
        size = str(sizes[0]) if len(sizes) == 1 else f"{sizes[0]} to {sizes[-1]}"
        return f"{size} mismatch samples {'at ' if settings else ''}{place}"
    return place


def summary(found: list[Value], corners: list[dict]) -> tuple[float, float | None, float]:
    """Least, typical and greatest value of a row."""
    typical_corner = corners[0]["name"]
    numbers = [value.value for value in found]
    typical = None
    plain = [value.value for value in found if value.corner == typical_corner and value.sample is None and not value.at]
    drawn = [value.value for value in found if value.corner == typical_corner and value.sample is not None]
    if plain:
        typical = plain[0]
    elif drawn:
        typical = sum(drawn) / len(drawn)
    return min(numbers), typical, max(numbers)


@dataclass
class Line:
    parameter: str
    condition: str
    low: str
    typical: str
    high: str
    unit: str
    limit: str
    status: str
    source: str
    run: str


def spec_line(inputs: Inputs, name: str) -> Line:
    spec = inputs.rows[name]
    bench = spec["figure"].split(".")[0]
    found = values_of(inputs.values, name)

    # Stretch rows gate nothing and have no item in the report, so their
    # status comes from their own figures.
    if spec.get("stretch") and name not in inputs.status:
        if not found:
            raise DatasheetError(f"{inputs.values_path}: no value of the stretch row {name}")
        met = all(in_window(value.value, spec) for value in found)
        status = "stretch, met" if met else "stretch, missed"
    elif name not in inputs.status:
        raise DatasheetError(f"{inputs.folder / 'hoorf' / 'report.json'}: no spec item for row {name}")
    else:
        status = inputs.status[name]
    if not found:
        if status == "met":
            raise DatasheetError(f"{inputs.values_path}: no value of {name}, which the report marks met")
        return Line(spec["about"], "", "", "no figure", "", spec.get("unit", ""), limit_text(spec), status,
                    "", f"hoorf, {bench}")
    units = {value.unit for value in found}
    if len(units) != 1:
        raise DatasheetError(f"{inputs.values_path}: {name} is given in {', '.join(sorted(units))}")
    low, typical, high = summary(found, inputs.corners)
    netlists = [netlist for netlist in NETLISTS if any(value.netlist == netlist for value in found)]
    source = "model" if bench == "model" else ", ".join(netlists)
    return Line(spec["about"], condition(found, inputs.corners), figure(low), figure(typical), figure(high),
                units.pop(), limit_text(spec), status, source, f"hoorf, {bench}")


GROUPS = [
    ("Rectifier", ["rectifier_current", "sensitivity", "extracted_current_change", "model_agreement",
                   "lv_gate_stress", "lv_ds_stress"]),
    ("Thresholds", ["upper_threshold", "lower_threshold", "hysteresis",
                    "upper_threshold_mismatch", "lower_threshold_mismatch", "hysteresis_mismatch",
                    "upper_threshold_crossed", "lower_threshold_crossed", "hysteresis_crossed",
                    "upper_threshold_crossed_mismatch", "threshold_walk"]),
    ("Reference, start-up and load switch", ["pmu_quiescent", "reference_startup", "reference_startup_crossed",
                                             "reference_startup_mismatch", "startup_load_off",
                                             "startup_load_off_crossed", "brownout_load_off",
                                             "brownout_load_off_crossed", "gap_dip_load_off",
                                             "gap_dip_load_off_crossed", "sag_load_off", "regulation_settled",
                                             "regulation_sense_margin", "brownout_trip",
                                             "brownout_trip_crossed", "slow_charge_load_on",
                                             "slow_charge_partial"]),
    ("Whole circuit", ["cycle_typical", "cycle", "powerup_peak", "powerup_ready", "weak_powerup_load_on",
                       "weak_powerup_load_on_crossed"]),
    ("Limiter and leakage", ["limiter_knee", "limiter_sink", "limiter_phase_margin", "arrival_peak",
                             "arrival_rested_peak", "max_power_node", "hv_stress", "limiter_lv_gate_stress",
                             "limiter_lv_ds_stress", "node_leakage"]),
    ("Model rows", ["comparator_delay", "comparator_offset", "model_threshold_yield", "model_held_out"]),
]


def grouped_rows(rows: dict) -> list[tuple[str, list[str]]]:
    placed = []
    for title, names in GROUPS:
        for name in names:
            if name not in rows:
                raise DatasheetError(f"row {name} of the datasheet is not a row of signoff/hoorf.toml")
        placed += names
    others = [name for name in rows if name not in placed]
    return GROUPS + ([("Other rows", others)] if others else [])


def model_lines(inputs: Inputs) -> list[Line]:
    names = [corner["name"] for corner in inputs.corners]
    typical = names[0]
    models, yields = inputs.models, inputs.yields
    netlist = models[typical]["netlist"]

    def across(parameter, condition_text, unit, pick, source, runs=models, bench="model"):
        numbers = [pick(runs[name]) for name in names]
        return Line(parameter, f"{condition_text}at each of {words(names)}", figure(min(numbers)),
                    figure(pick(runs[typical])), figure(max(numbers)), unit, "", "", source, f"hoorf, {bench}")

    def spread(parameter, condition_text, unit, pick, source):
        return across(parameter, condition_text, unit, pick, source, yields, "model_yield")

    estimate = "estimate from .noise, " if yields[typical]["noise"]["is_estimate"] else ""
    lines = [
        across("Sensitivity, model", f"{figure(inputs.target_ua)} uA into a held {figure(inputs.target_v)} V, ",
               "dBm", lambda model: model["sensitivity"]["model_dbm"], "model"),
        across("Sensitivity, transistors", "sensitivity testbench's search from the model's answer, ", "dBm",
               lambda model: model["sensitivity"]["transistor_dbm"], netlist["rectifier"]),
        across("PMU quiescent current", "", "nA", lambda model: model["pmu"]["iq_na"], netlist["pmu"]),
        across("Comparator offset", "", "mV", lambda model: model["pmu"]["offset_mv"], netlist["pmu"]),
        across("Comparator delay", f"step to {figure(models[typical]['pmu']['delay_overdrive_mv'])} mV beyond the trip, ",
               "us", lambda model: model["pmu"]["delay_us"], netlist["pmu"]),
        spread("Reference noise", estimate, "uV", lambda run: run["noise"]["vref_noise_uv"],
               yields[typical]["netlist"]["pmu"]),
        spread("Comparator noise", estimate, "uV", lambda run: run["noise"]["comparator_noise_uv"],
               yields[typical]["netlist"]["pmu"]),
        spread("Threshold mismatch, sigma", "", "mV", lambda run: run["thresholds"]["sigma_mismatch_mv"], "model"),
        spread("Threshold noise, sigma", estimate, "mV", lambda run: run["thresholds"]["sigma_noise_mv"], "model"),
    ]
    powers = sorted({point["pdbm"] for point in models[typical]["charge_us"]}, reverse=True)
    for pdbm in powers:
        lines.append(across("Charge time, empty node to upper threshold", f"{pdbm:g} dBm available, ", "us",
                            lambda model, pdbm=pdbm: model_charge(model, pdbm, inputs.model_paths[model["corner"]])["empty_us"],
                            "model"))
    for index, point in enumerate(models[typical]["discharge_us"]):
        available = "RF off" if point["pdbm"] is None else f"{point['pdbm']:g} dBm available"
        lines.append(across("Discharge time, upper threshold to load release", f"{available}, load on, ", "us",
                            lambda model, index=index: model["discharge_us"][index]["us"], "model"))
    lines.append(spread("Threshold yield", "usable window, from the corner's thresholds, mismatch and noise, ", "%",
                        lambda run: 100 * run["thresholds"]["yield"], "model"))
    return lines


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

THRESHOLD_ROWS  = ("upper_threshold_mismatch", "lower_threshold_mismatch", "hysteresis_mismatch")
THRESHOLD_BENCH = "thresholds"


def agreement(inputs: Inputs) -> list[dict]:
    limit = inputs.rows["model_agreement"].get("max")
    table = []
    for corner in inputs.corners:
        name = corner["name"]
        model = inputs.models[name]
        path = inputs.model_paths[name]
        cycle = inputs.cycles[name]
        # cycle_us models the cycle testbench's RF-on time through the threshold
        # and its discharge from 10 mV above it, so these are compared with
        # that bench rather than empty_us and us.
        charge = model_charge(model, inputs.cycle_pdbm, path)["cycle_us"]
        discharge = model_discharge(model, path)
        met, count = window_yield(inputs.values, inputs.rows, THRESHOLD_ROWS, name, inputs.values_path)
        numbers = set().union(*(samples(inputs.values, row, name) for row in THRESHOLD_ROWS))
        compared = sample_seeds(inputs.folder, THRESHOLD_BENCH, name, numbers)
        shared = sorted(set(compared.values()) & set(inputs.yields[name]["seeds"]))
        if shared:
            raise DatasheetError(f"at {name} the model_yield testbench and the compared samples share "
                                 f"seeds {', '.join(map(str, shared))}, so the samples are its own inputs")
        table.append({
            "corner": name,
            "temp": corner["temp"],
            "model_dbm": model["sensitivity"]["model_dbm"],
            "transistor_dbm": model["sensitivity"]["transistor_dbm"],
            "error_db": model["sensitivity"]["error_db"],
            "limit_db": limit,
            "charge_model_us": charge,
            "charge_bench_us": cycle["charge_us"],
            "charge_change_pct": 100 * (charge - cycle["charge_us"]) / cycle["charge_us"],
            "discharge_model_us": discharge,
            "discharge_bench_us": cycle["discharge_us"],
            "discharge_change_pct": 100 * (discharge - cycle["discharge_us"]) / cycle["discharge_us"],
            "enable_model_us": model["pmu"]["delay_us"],
            "enable_bench_us": cycle["enable_us"],
            "enable_change_pct": 100 * (model["pmu"]["delay_us"] - cycle["enable_us"]) / cycle["enable_us"],
            "yield_model": inputs.yields[name]["thresholds"]["yield"],
            "samples_met": met,
            "samples": count,
            "yield_samples": met / count,
            "model_seeds": inputs.yields[name]["seeds"],
            "sample_seeds": sorted(compared.values()),
        })
    return table


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def cell(text) -> str:
    text = str(text).replace("\n", " ").strip()
    for mark in ("\\", "|", "*", "`"):
        text = text.replace(mark, "\\" + mark)
    return text or " "


def list_table(header: list[str], body: list[list], widths: list[int] | None = None) -> str:
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + body:
        lines.append(f"   * - {cell(row[0])}")
        lines += [f"     - {cell(entry)}" for entry in row[1:]]
    return "\n".join(lines) + "\n"


def heading(text: str, mark: str, over: bool = False) -> str:
    rule = mark * len(text)
    return (f"{rule}\n{text}\n{rule}\n" if over else f"{text}\n{rule}\n")


LINE_HEADER = ["Parameter", "Condition", "Min", "Typ", "Max", "Unit", "Limit", "Status", "Source", "Run"]
LINE_WIDTHS = [26, 20, 7, 7, 7, 5, 9, 7, 9, 9]


def line_table(lines: list[Line]) -> str:
    body = [[line.parameter, line.condition, line.low, line.typical, line.high, line.unit,
             line.limit, line.status, line.source, line.run] for line in lines]
    return list_table(LINE_HEADER, body, LINE_WIDTHS)


PINS = {
    "antp":   ("RF input", "Antenna, positive side, through an on-chip series capacitor"),
    "antn":   ("RF input", "Antenna, negative side, through an on-chip series capacitor"),
    "rfp":    ("RF", "Rectifier input, positive phase, and one end of the off-chip shunt inductor"),
    "rfn":    ("RF", "Rectifier input, negative phase, and the other end of the shunt inductor"),
    "vstore": ("Supply", "Storage node, charged by the rectifier and supplying every block"),
    "vload":  ("Output", "Switched supply of the sensor load"),
    "vref":   ("Output", "Reference voltage, for test"),
    "ready":  ("Output", "High once the reference has settled"),
    "gnd":    ("Ground", "Ground"),
}

def generated_text(run: str) -> str:
    return f"Generated by {GENERATOR} from {run}. Do not edit."


PLOTS = {
    "rectifier": "datasheet_rectifier.png",
    "model": "datasheet_model.png",
    "cycle": "datasheet_cycle.png",
    "thresholds": "datasheet_thresholds.png",
}


def prose_figures(inputs: Inputs) -> dict:
    """The figures of the prose, each from the run whose table also gives it."""
    typical = inputs.corners[0]["name"]
    model = inputs.models[typical]
    path = inputs.model_paths[typical]
    cycle = inputs.cycles[typical]
    peaks = [value.value for value in values_of(inputs.values, "powerup_peak")]
    if not peaks:
        raise DatasheetError(f"{inputs.values_path}: no value of powerup_peak")
    trips = [value.value for name in ("brownout_trip", "brownout_trip_crossed")
             for value in values_of(inputs.values, name)]
    if not trips:
        raise DatasheetError(f"{inputs.values_path}: no value of brownout_trip")
    arrivals = [value.value for value in values_of(inputs.values, "arrival_peak")]
    if not arrivals:
        raise DatasheetError(f"{inputs.values_path}: no value of arrival_peak")
    rested = [value.value for value in values_of(inputs.values, "arrival_rested_peak")]
    if not rested:
        raise DatasheetError(f"{inputs.values_path}: no value of arrival_rested_peak")
    knee = None
    if values_of(inputs.values, "limiter_knee"):
        _, knee, _ = summary(values_of(inputs.values, "limiter_knee"), inputs.corners)
    if knee is None:
        raise DatasheetError(f"{inputs.values_path}: no value of limiter_knee at {typical}")
    clamp = inputs.rows["powerup_peak"].get("max")
    if clamp is None:
        raise DatasheetError("row powerup_peak of signoff/hoorf.toml has no max")
    stress = {}
    for name in ("max_power_node", "lv_gate_stress", "lv_ds_stress", "hv_stress", "limiter_lv_gate_stress",
                 "limiter_lv_ds_stress"):
        found = [value.value for value in values_of(inputs.values, name)]
        if not found:
            raise DatasheetError(f"{inputs.values_path}: no value of {name}")
        stress[name] = figure(max(found))
        if inputs.rows[name].get("max") is None:
            raise DatasheetError(f"row {name} of signoff/hoorf.toml has no max")
        stress[name + "_limit"] = f"{inputs.rows[name]['max']:g}"
    sensitivity = [value for value in values_of(inputs.values, "sensitivity")
                   if value.corner == typical and value.sample is None and not value.at]
    if len(sensitivity) != 1:
        raise DatasheetError(f"{inputs.values_path}: {len(sensitivity)} values of sensitivity at {typical}, not one")
    return {
        "target_ua": figure(inputs.target_ua),
        "target_v": figure(inputs.target_v),
        "sensitivity": figure(sensitivity[0].value),
        "sensitivity_source": sensitivity[0].netlist,
        "upper": figure(nominal(inputs.values, "upper_threshold", typical, inputs.values_path)),
        "lower": figure(nominal(inputs.values, "lower_threshold", typical, inputs.values_path)),
        "clamp": f"{clamp:g}",
        "powerup_peak": figure(max(peaks)),
        "arrival_peak": figure(max(arrivals)),
        "arrival_rested_peak": figure(max(rested)),
        "trip_low": figure(min(trips)),
        "trip_high": figure(max(trips)),
        "iq": figure(nominal(inputs.values, "pmu_quiescent", typical, inputs.values_path)),
        "empty_us": figure(model_charge(model, inputs.cycle_pdbm, path)["empty_us"]),
        "pdbm": f"{inputs.cycle_pdbm:g}",
        "limit_pdbm": f"{inputs.powerup_pdbm:g}",
        "max_pdbm": f"{inputs.max_pdbm:g}",
        "max_node": stress["max_power_node"],
        "max_lv_gate": stress["lv_gate_stress"],
        "max_lv_ds": stress["lv_ds_stress"],
        "max_hv": stress["hv_stress"],
        "lv_gate_limit": stress["lv_gate_stress_limit"],
        "lv_ds_limit": stress["lv_ds_stress_limit"],
        "hv_limit": stress["hv_stress_limit"],
        "max_limiter_lv_gate": stress["limiter_lv_gate_stress"],
        "max_limiter_lv_ds": stress["limiter_lv_ds_stress"],
        "limiter_iq": figure(inputs.quiescent["limiter_iq_na"]),
        "enable_us": figure(cycle["enable_us"]),
        "discharge_us": figure(cycle["discharge_us"]),
        "release_v": figure(cycle["release_v"]),
        "knee": figure(knee),
    }


def model_figures(inputs: Inputs) -> dict:
    """Window and grid of the typical corner's model runs, for the model's prose."""
    typical = inputs.corners[0]["name"]
    model = inputs.models[typical]
    spread = inputs.yields[typical]
    window = spread["window"]
    voltages = sorted({point["vout"] for point in model["rectifier_points"]})
    upper = inputs.rows["upper_threshold_mismatch"]
    if "min" not in upper:
        raise DatasheetError("row upper_threshold_mismatch of signoff/hoorf.toml has no min")
    return {
        "grid_voltages": words([figure(volts) for volts in voltages]),
        "window_low": figure(window["upper_min_v"]),
        "window_high": figure(window["upper_max_v"]),
        "window_hysteresis": figure(window["hysteresis_min_mv"]),
        "window_lower": figure(window["lower_min_v"]),
        "rows_low": figure(upper["min"]),
        "samples": f"{spread['thresholds']['samples']:.0f}",
        "model_seeds": span(spread["seeds"]),
        "held_out_count": f"{len(inputs.checks[typical]['held_out'])}",
    }


def template_text(path: Path) -> Template:
    """The template without its own banner, which the datasheet doesn't carry."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no datasheet template")
    text = path.read_text()
    banner = re.match(r"(\.\. =+\n\.\. .*\n\.\. =+\n)", text)
    return Template(text[banner.end():] if banner else text)


def document(inputs: Inputs, run: str, layout: str = "rectifier_layout.png",
             template: Path = TEMPLATE) -> str:
    typical = inputs.corners[0]["name"]
    names = [corner["name"] for corner in inputs.corners]
    for port in inputs.ports:
        if port not in PINS:
            raise DatasheetError(f"harvester port {port} has no description in the pin table")

    # electrical characteristics
    groups = grouped_rows(inputs.rows)
    sections = []
    for number, (title, rows) in enumerate(groups, start=1):
        sections += [heading(f"3.{number} {title}", "-"),
                     f"The {title.lower()} figures are given in the following table.", "",
                     line_table([spec_line(inputs, name) for name in rows])]
    number = len(groups) + 1

    # model against transistors
    table = agreement(inputs)
    agreement_table = list_table(
        ["Corner", "Temp (C)", "Model (dBm)", "Transistors (dBm)", "Error (dB)", "Limit (dB)", "Status"],
        [[row["corner"], f"{row['temp']:g}", figure(row["model_dbm"]), figure(row["transistor_dbm"]),
          figure(row["error_db"]), limit_text(inputs.rows["model_agreement"]),
          inputs.status["model_agreement"]] for row in table])
    timing_table = list_table(
        ["Corner", "Time", "Model (us)", "Cycle testbench (us)", "Difference (%)"],
        [row for entry in table for row in (
            [entry["corner"], "charge, RF on", figure(entry["charge_model_us"]),
             figure(entry["charge_bench_us"]), f"{entry['charge_change_pct']:+.1f}"],
            [entry["corner"], "load enable, after the RF", figure(entry["enable_model_us"]),
             figure(entry["enable_bench_us"]), f"{entry['enable_change_pct']:+.1f}"],
            [entry["corner"], "discharge, RF off", figure(entry["discharge_model_us"]),
             figure(entry["discharge_bench_us"]), f"{entry['discharge_change_pct']:+.1f}"])])
    held_out_table = list_table(
        ["Corner", "Available (dBm)", "Output (V)", "Transistors (uA)", "Model (uA)", "Error (%)", "Error (dB)"],
        [[name, f"{point['pdbm']:g}", f"{point['vout']:g}", figure(point["transistor_ua"]),
          figure(point["model_ua"]), f"{point['error_pct']:+.1f}", f"{point['error_db']:+.3f}"]
         for name in names for point in inputs.checks[name]["held_out"]])
    yield_rows = ", ".join(f"{name} {limit_text(inputs.rows[name])} {inputs.rows[name].get('unit', '')}".strip()
                           for name in THRESHOLD_ROWS)
    yield_table = list_table(
        ["Corner", "Model yield (%)", "Model seeds", "Samples in window", "Fraction (%)", "Sample seeds"],
        [[row["corner"], f"{100 * row['yield_model']:.1f}", span(row["model_seeds"]),
          f"{row['samples_met']} of {row['samples']}", f"{100 * row['yield_samples']:.1f}",
          span(row["sample_seeds"])] for row in table])

    area = inputs.models[typical]["area_um2"]
    area_table = list_table(["Block", "Area (um2)", "Source"],
                            [[block, f"{area[block]:,.0f}", "model"]
                             for block in ("rectifier", "storage", "pmu", "limiter", "total")])
    status = []
    for name, report in inputs.reports.items():
        unmet = [item for item, verdict, _ in results.spec_rows(report) if verdict != "met"]
        status.append([name, f"SIGNOFF {report['verdict']}", ", ".join(unmet) or "none"])

    fields = {
        **prose_figures(inputs),
        **model_figures(inputs),
        "generated": generated_text(run),
        "note": generated_text(run),
        "run": run,
        "typical": typical,
        "typical_temp": f"{inputs.corners[0]['temp']:g}",
        "corners": words(names),
        "pin_table": list_table(["Pin", "Type", "Function"],
                                [[port, *PINS[port]] for port in inputs.ports], [10, 12, 60]),
        "characteristics": "\n".join(sections),
        "model_heading": heading(f"3.{number} Model", "-"),
        "model_table": line_table(model_lines(inputs)),
        "against_heading": heading(f"3.{number + 1} Model against transistors", "-"),
        "agreement_table": agreement_table,
        "timing_table": timing_table,
        "held_out_table": held_out_table,
        "yield_rows": yield_rows,
        "yield_table": yield_table,
        "area_heading": heading(f"3.{number + 2} Area", "-"),
        "area_table": area_table,
        "status_heading": heading(f"3.{number + 3} Sign-off status", "-"),
        "status_table": list_table(["Configuration", "Verdict", "Rows not met"], status, [14, 16, 60]),
        "layout": layout,
        "layout_area": f"{area['rectifier']:,.0f}",
    }
    try:
        return template_text(template).substitute(fields)
    except KeyError as missing:
        raise DatasheetError(f"{template}: field {missing} has no value") from None
    except ValueError as error:
        raise DatasheetError(f"{template}: {error}") from None


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}


def new_figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    chart, axes = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    return pyplot, chart, axes


def save(pyplot, chart, path: Path, run: str) -> Path:
    chart.tight_layout()
    chart.savefig(path, dpi=100, metadata={"Description": generated_text(run), "Software": GENERATOR})
    pyplot.close(chart)
    return path


def plot_rectifier(inputs: Inputs, path: Path, run: str) -> Path:
    pyplot, chart, axes = new_figure()
    for number, corner in enumerate(inputs.corners):
        name = corner["name"]
        model = inputs.models[name]
        colour = f"C{number}"
        curve = sorted(model["curve"], key=lambda point: point["pdbm"])
        axes.plot([point["pdbm"] for point in curve], [point["iout_ua"] for point in curve],
                  color=colour, label=f"{name}, model")
        points = sorted(model["search"], key=lambda point: point["pdbm"])
        axes.plot([point["pdbm"] for point in points], [point["iout_ua"] for point in points],
                  MARKERS.get(name, "s"), color=colour, fillstyle="none", label=f"{name}, transistors")
        axes.axvline(model["sensitivity"]["transistor_dbm"], color=colour, linestyle=":", linewidth=0.8)
    axes.axhline(inputs.target_ua, color="k", linestyle="--", linewidth=0.8)
    axes.annotate(f"{figure(inputs.target_ua)} uA", (axes.get_xlim()[0], inputs.target_ua),
                  textcoords="offset points", xytext=(4, 4), fontsize=8)
    axes.set_yscale("log")
    axes.set_xlabel("Available power (dBm)")
    axes.set_ylabel(f"Output current at {figure(inputs.target_v)} V (uA)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    return save(pyplot, chart, path, run)


def plot_model(inputs: Inputs, path: Path, run: str) -> Path:
    pyplot, chart, axes = new_figure()
    limit = inputs.rows["model_agreement"].get("max")
    found = []
    for number, corner in enumerate(inputs.corners):
        name = corner["name"]
        sensitivity = inputs.models[name]["sensitivity"]
        found += [sensitivity["transistor_dbm"], sensitivity["model_dbm"]]
        axes.plot(sensitivity["transistor_dbm"], sensitivity["model_dbm"], MARKERS.get(name, "s"),
                  color=f"C{number}", label=f"{name} ({sensitivity['error_db']:+.2f} dB)")
    low, high = min(found) - 1.5, max(found) + 1.5
    axes.plot([low, high], [low, high], color="k", linewidth=0.8, label="equal")
    if limit is not None:
        axes.fill_between([low, high], [low - limit, high - limit], [low + limit, high + limit],
                          color="0.85", label=f"within {limit:g} dB")
    axes.set_xlim(low, high)
    axes.set_ylim(low, high)
    axes.set_aspect("equal")
    axes.set_xlabel("Transistor sensitivity (dBm)")
    axes.set_ylabel("Model sensitivity (dBm)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    return save(pyplot, chart, path, run)


def plot_cycle(inputs: Inputs, path: Path, run: str) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    time, vstore, vload = inputs.wave
    typical = inputs.corners[0]["name"]
    chart, (whole, close) = pyplot.subplots(1, 2, figsize=(6, 3.5), dpi=100, sharey=True,
                                              gridspec_kw={"width_ratios": [1, 1]})
    milliseconds = [value * 1e3 for value in time]
    # close-up over the time the load is on
    peak = max(vload)
    on = [index for index, value in enumerate(vload) if value > 0.5 * peak] if peak > 0 else []
    for axes in (whole, close):
        axes.plot(milliseconds, vstore, label="VSTORE")
        axes.plot(milliseconds, vload, label="vload")
        for row, style in (("upper_threshold", "--"), ("lower_threshold", ":")):
            level = nominal(inputs.values, row, typical, inputs.values_path)
            axes.axhline(level, color="0.4", linestyle=style, linewidth=0.8)
        axes.grid(True, linewidth=0.3)
        axes.set_xlabel("Time (ms)")
    if on:
        start, stop = milliseconds[on[0]], milliseconds[on[-1]]
        span = max(stop - start, milliseconds[1] - milliseconds[0])
        close.set_xlim(start - 0.3 * span, stop + 0.3 * span)
        close.set_title("load on", fontsize=8)
    whole.set_title("whole run", fontsize=8)
    whole.set_ylabel("Voltage (V)")
    whole.legend(fontsize=7, loc="lower right")
    return save(pyplot, chart, path, run)


def plot_thresholds(inputs: Inputs, path: Path, run: str) -> Path:
    pyplot, chart, axes = new_figure()
    names = [corner["name"] for corner in inputs.corners]
    for row, crossed, drawn, colour, label in (
            ("upper_threshold", "upper_threshold_crossed", "upper_threshold_mismatch", "C0", "upper"),
            ("lower_threshold", "lower_threshold_crossed", "lower_threshold_mismatch", "C1", "lower")):
        for position, name in enumerate(names):
            spread = sorted(samples(inputs.values, drawn, name).values())
            if not spread:
                raise DatasheetError(f"{inputs.values_path}: no samples of {drawn} at {name}")
            offsets = [position - 0.15 + 0.3 * index / max(len(spread) - 1, 1) for index in range(len(spread))]
            axes.plot(offsets, spread, ".", color=colour, alpha=0.4, markersize=3,
                      label=f"{label}, mismatch" if position == 0 else None)
            axes.plot(position, nominal(inputs.values, row, name, inputs.values_path), "s", color=colour,
                      label=f"{label}, corner" if position == 0 else None)
            ends = [value for value in values_of(inputs.values, crossed) if value.corner == name]
            if not ends:
                raise DatasheetError(f"{inputs.values_path}: no value of {crossed} at {name}")
            for value in ends:
                temp = dict(value.at).get("temp", "")
                axes.plot(position + 0.3, value.value, "<", color=colour, fillstyle="none")
                axes.annotate(f"{temp} C", (position + 0.3, value.value), textcoords="offset points",
                              xytext=(4, -3), fontsize=6)
    for row in ("upper_threshold", "lower_threshold"):
        for key in ("min", "max"):
            if key in inputs.rows[row]:
                axes.axhline(inputs.rows[row][key], color="0.5", linestyle="--", linewidth=0.7)
    axes.set_xticks(range(len(names)))
    axes.set_xticklabels([f"{corner['name']}\n{corner['temp']:g} C" for corner in inputs.corners], fontsize=8)
    axes.set_xlim(-0.5, len(names) - 0.2)
    axes.set_ylabel("Threshold at VSTORE (V)")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend(fontsize=7, ncol=4, loc="upper center", bbox_to_anchor=(0.5, -0.2))
    return save(pyplot, chart, path, run)


def plot_all(inputs: Inputs, out: Path, run: str) -> list[Path]:
    makers = {"rectifier": plot_rectifier, "model": plot_model, "cycle": plot_cycle,
              "thresholds": plot_thresholds}
    return [makers[key](inputs, out / name, run) for key, name in PLOTS.items()]


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hoorf.datasheet")
    parser.add_argument("folder", type=Path, help="the sign-off output folder (build/signoff)")
    parser.add_argument("--run", required=True, help="the run that made the folder, in words")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for datasheet.rst and its plots")
    parser.add_argument("--layout", type=Path, default=ROOT / "doc" / "rectifier_layout.png",
                        help="the rectifier layout picture that the datasheet shows")
    args = parser.parse_args(argv)
    try:
        inputs = collect(args.folder, ROOT, args.layout)
        layout = os.path.relpath(inputs.layout.resolve(), args.out.resolve())
        text = document(inputs, args.run, layout)
        args.out.mkdir(parents=True, exist_ok=True)
        plot_all(inputs, args.out, args.run)
        (args.out / "datasheet.rst").write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
