# ============================================================================
# model.py   Model and model_yield benches: block runs and model
# ============================================================================
"""Feeds hoorf.model from block simulations at one corner and checks its
sensitivity against the sensitivity bench's search, started from the
prediction. With the argument "yield" it gives the threshold yield instead,
and with "check" the rectifier current at points off the model's grids.

    command = "python3 benches/model.py"         (bench model)
    command = "python3 benches/model.py yield"   (bench model_yield)
    command = "python3 benches/model.py check"   (bench model_check)
"""

from __future__ import annotations

import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from hoorf import model  # noqa: E402

DECKS     = ROOT / "benches/model"
LIMITS    = ROOT / "signoff/hoorf.limits.toml"
LAYOUT    = ROOT / "build/layout/rectifier.gds"
PMU_LEVEL = ROOT / "circuits/pmu.spice"
CELLS     = ("rectifier", "storage", "reference", "divider", "comparator", "load_switch", "limiter")
PERIOD    = 1 / model.F_RF

# Characterisation grid: two powers near the corners' sensitivities and the
# -8 dBm of the whole-circuit cycle, each at two held output voltages on
# either side of the sensitivity's 1.2 V, never at it. Against a grid of
# six powers from -22 dBm to -8 dBm these three moved the prediction by at
# most 0.025 dB at any corner, with the model then interpolated in the RF
# amplitude.
GRID = ((-20.0, 1.25, 1.15), (-18.0, 1.25, 1.15), (-8.0, 1.25, 0.6))

# Held-out points of the model_check bench, each between two grid powers
# and between two grid voltages. -19 dBm lies beside the sensitivities, and
# -16 and -12 dBm are charge powers of the model in the grid's widest gap.
HELD_OUT = ((-19.0, 1.18), (-16.0, 1.22), (-12.0, 1.22), (-12.0, 0.9))

# A sensitivity up to this far below the grid is still predicted, along the
# grid's end segment, so a corner that moves gives a figure to judge.
EXTRAPOLATE_DB = 2.0
# Each run starts near its own steady state. Against 60 and 120 periods,
# 40 and 80 move no current of the grid by more than 0.7% and the
# prediction by under 0.001 dB (ss_cold and ff_hot).
SETTLE, AVERAGE = 40, 80
SENSITIVITY_CURRENT, SENSITIVITY_VOLTAGE = 1.2e-6, 1.2
STARTUP_DECK = ROOT / "benches/startup.sp"
LOAD_OHMS = 1e6
CHARGE_POWERS = (-8.0, -12.0, -16.0)
DISCHARGE_POWERS = (None, -26.0, -23.0)

# The sign-off draws sample N of a mismatch row with seed N, from 1 to the
# row's count (plus 10000 times a review's --seed), so the datasheet's 30
# samples use seeds 1 to 30. The model's own samples take seeds that no row
# draws, so that the samples it is compared with are never its inputs.
MISMATCH_SEEDS = tuple(range(1001, 1011))
CYCLE_BELOW, CYCLE_ABOVE = 0.005, 0.010
COMPARATOR_OVERDRIVE_MV = 7.0


class BenchError(RuntimeError):
    """A block run that failed or printed no usable figure."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def deck_text(name: str, values: dict[str, object], header: str) -> str:
    """A deck of benches/model (or benches) with the corner's header and cells."""
    path = DECKS / name if (DECKS / name).is_file() else ROOT / "benches" / name
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"(?i)\.include\s+(\S+)", line)
        if include and re.fullmatch(r"circuits/(%s)\.spice" % "|".join(CELLS), include[1]):
            continue
        if include:
            line = f'.include "{ROOT / include[1]}"'
        body.append(line)
    text = "\n".join(body)
    for key, value in values.items():
        pattern = re.compile(r"(?im)^(\.param\s+%s\s*=\s*)\S+|^(\s*(?:let|set)\s+%s\s*=\s*)\S+" % (key, key))
        text, count = pattern.subn(lambda match: (match[1] or match[2]) + str(value), text, count=1)
        if not count:
            raise BenchError(f"{path.name} has no .param, let or set named {key}")
    netlist = os.environ["SIGNOFF_NETLIST"]
    return "\n".join([lines[0], header, f'.include "{netlist}"', text]) + "\n"


def mismatch_header(header: str, seed: int) -> str:
    """The corner's header with the kit's mismatch sections and another seed."""
    mos = re.findall(r"(?im)^\.lib\s+\S+\s+mos_[a-z]+\s*$", header)
    if len(mos) < 2:
        raise BenchError("the corner's header lacks the sg13_lv and sg13_hv MOS library sections")
    text = re.sub(r"(?im)^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_[a-z]+)\s*$", r"\1_mismatch", header)
    text, count = re.subn(r"(?i)\bseed\s*=\s*\d+", f"seed={seed}", text)
    if not count:
        raise BenchError("the corner's header sets no seed")
    return text


def run(folder: Path, name: str, deck: str, values: dict[str, object], header: str) -> str:
    """Runs one deck and returns its log, or raises on any simulator error."""
    path = folder / f"{name}.sp"
    path.write_text(deck_text(deck, values, header))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    failed = re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"doAnalyses:|unknown model type", text)
    if done.returncode or failed:
        raise BenchError(f"the {name} run failed, see {log}")
    return text


def figure(text: str, name: str, source: str) -> float:
    found = re.findall(r"(?m)^%s\s*=\s*(\S+)\s*$" % re.escape(name), text)
    if len(found) != 1:
        raise BenchError(f"the {source} run printed {len(found)} lines '{name} = number'")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"the {source} run printed '{name} = {found[0]}'") from None
    if not math.isfinite(value):
        raise BenchError(f"the {source} run printed '{name} = {found[0]}'")
    return value


# ----------------------------------------------------------------------------
# Rectifier runs
# ----------------------------------------------------------------------------

def rectifier_points(folder: Path, name: str, header: str, pdbm: float,
                     voltages: tuple[float, ...]) -> list[model.RectifierPoint]:
    """One run for each held voltage, each started near its own steady state.

    A second segment after a step of the held output keeps the stage
    capacitors' discharge in its average for hundreds of periods, so no
    voltage follows another in the same run.
    """
    points = []
    for index, volts in enumerate(voltages):
        values = {"pin_dbm": pdbm, "vrect": volts, "vsecond": volts, "tstep": 1,
                  "segments": 1, "nsettle": SETTLE, "naverage": AVERAGE}
        label = f"{name}_{index + 1}"
        points += parse_points(run(folder, label, "rectifier.sp", values, header), label, pdbm, (volts,))
    return points


def parse_points(text: str, name: str, pdbm: float, voltages: tuple[float, ...]) -> list[model.RectifierPoint]:
    """Operating points from the 'point' lines of a rectifier run.

    Each line holds the segment, the mean output current and the cosine and
    sine averages of the differential input voltage and of the core current.
    """
    rows = re.findall(r"(?m)^point\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", text)
    if len(rows) != len(voltages):
        raise BenchError(f"the {name} run printed {len(rows)} operating points, not {len(voltages)}")
    points = []
    for (index, iout, vcos, vsin, icos, isin), vout in zip(rows, voltages):
        try:
            iout, vcos, vsin, icos, isin = map(float, (iout, vcos, vsin, icos, isin))
        except ValueError:
            raise BenchError(f"the {name} run printed an unreadable operating point") from None
        voltage = 2 * complex(vcos, -vsin)
        current = 2 * complex(icos, -isin)
        if abs(voltage) == 0:
            raise BenchError(f"the {name} run shows no RF at the rectifier")
        admittance = current / voltage
        if admittance.real <= 0 or admittance.imag <= 0:
            raise BenchError(f"the {name} run gives an input admittance of {admittance:.4g} S")
        points.append(model.RectifierPoint(pdbm, vout, iout, abs(voltage), 1 / admittance.real,
                                           admittance.imag / (2 * math.pi * model.F_RF)))
    return points


def transistor_sensitivity(folder: Path, header: str, predicted: float,
                           slope: float) -> tuple[float, list[dict[str, float]]]:
    """The sensitivity bench's own search, started from the model's answer."""
    text = run(folder, "search", "sensitivity.sp", {"pa": f"{predicted:.4f}", "slope": f"{slope:.4f}"}, header)
    return figure(text, "sensitivity_dbm", "search"), parse_search(text)


def parse_search(text: str) -> list[dict[str, float]]:
    """The runs of a sensitivity search, each with its power and currents."""
    rows = re.findall(r"(?m)^search run at (\S+) dBm gives (\S+) A, halves (\S+) A and (\S+) A\s*$", text)
    if not rows:
        raise BenchError("the search printed no runs")
    runs = []
    for row in rows:
        try:
            pdbm, iout, early, late = map(float, row)
        except ValueError:
            raise BenchError(f"the search printed an unreadable run ({' '.join(row)})") from None
        runs.append({"pdbm": pdbm, "iout": iout, "early": early, "late": late})
    return runs


# ----------------------------------------------------------------------------
# Match, storage and PMU runs
# ----------------------------------------------------------------------------

def series_capacitor(netlist: str) -> tuple[str, str, float]:
    """Drawn size of the series capacitor and any extracted capacitance beside it."""
    body = re.search(r"(?ims)^\.subckt\s+rectifier\s.*?^\.ends", netlist)
    if not body:
        raise BenchError("the cells have no rectifier")
    found = re.search(r"(?im)^x\S*\s+(?:rfp\s+antp|antp\s+rfp)\s+cap_cmim\s+(.*)$", body[0])
    if not found:
        raise BenchError("the rectifier has no cap_cmim between antp and rfp")
    sizes = dict(re.findall(r"(\w+)\s*=\s*(\S+)", found[1]))
    if "w" not in sizes or "l" not in sizes:
        raise BenchError(f"the series capacitor has no w and l ({found[0].strip()})")
    beside = 0.0
    for value in re.findall(r"(?im)^c\S*\s+(?:rfp\s+antp|antp\s+rfp)\s+(\S+)", body[0]):
        beside += model.si_value(value)
    return sizes["w"], sizes["l"], beside


def elements(folder: Path, header: str, netlist: str) -> tuple[model.LSection, list[tuple[float, float]]]:
    width, length, beside = series_capacitor(netlist)
    text = run(folder, "elements", "elements.sp", {"cs_w": width, "cs_l": length}, header)
    shunt = 1 / complex(figure(text, "shunt_re", "elements"), figure(text, "shunt_im", "elements"))
    omega = 2 * math.pi * model.F_RF
    match = model.LSection(c_series=figure(text, "series_f", "elements"), l_shunt=shunt.imag / omega,
                           r_shunt=shunt.real, c_bypass=beside)
    storage = [(float(bias), float(value)) for bias, value in
               re.findall(r"(?m)^storage\s+(\S+)\s+(\S+)\s*$", text)]
    if len(storage) < 2 or any(value <= 0 for _, value in storage):
        raise BenchError("the elements run gave no storage capacitance")
    return match, storage


def thresholds(folder: Path, header: str) -> tuple[float, float]:
    text = run(folder, "thresholds", "thresholds.sp", {}, header)
    return figure(text, "upper_v", "thresholds"), figure(text, "lower_v", "thresholds")


def deck_seed(path: Path) -> int:
    """The seed on the .option line of a deck that ran."""
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    found = re.findall(r"(?im)^\.options?\b.*\bseed\s*=\s*(\d+)", path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path} sets a seed on {len(found)} .option lines, not one")
    return int(found[0])


def mismatch_uppers(folder: Path, header: str) -> tuple[list[float], list[int]]:
    values, seeds = [], []
    for seed in MISMATCH_SEEDS:
        name = f"thresholds_{seed}"
        text = run(folder, name, "thresholds.sp", {}, mismatch_header(header, seed))
        values.append(figure(text, "upper_v", name))
        seeds.append(deck_seed(folder / f"{name}.sp"))
    if seeds != list(MISMATCH_SEEDS):
        raise BenchError(f"the sample decks ran with seeds {seeds}, not {list(MISMATCH_SEEDS)}")
    return values, seeds


def comparator(folder: Path, header: str) -> dict[str, float]:
    text = run(folder, "comparator", "comparator.sp", {"overdrive": f"{COMPARATOR_OVERDRIVE_MV}m"}, header)
    return {key: figure(text, key, "comparator")
            for key in ("vref_v", "vbias_v", "pbias_v", "offset_mv", "delay_us")}


def noise(folder: Path, header: str, bias: dict[str, float]) -> dict[str, float]:
    values = {"vbal": f"{bias['offset_mv'] * 1e-3:.6g}", "vref0": bias["vref_v"],
              "vbias0": bias["vbias_v"], "pbias0": bias["pbias_v"]}
    text = run(folder, "noise", "noise.sp", values, header)
    vref = figure(text, "op_vref", "noise")
    if abs(vref - bias["vref_v"]) > 0.02 * bias["vref_v"]:
        raise BenchError(f"the noise run's operating point has vref {vref:.4g} V, "
                         f"not the {bias['vref_v']:.4g} V of the comparator run")
    # A first stage driven to a rail has a gain near or below one, and its
    # input-referred noise would mean nothing.
    gain = figure(text, "cmp_gain", "noise")
    if gain < 3:
        raise BenchError(f"the comparator's first stage has a gain of {gain:.3g} at its trip")
    return {"vref_noise_v": figure(text, "vref_noise", "noise"),
            "comparator_noise_v": figure(text, "cmp_out_noise", "noise") / gain}


def quiescent(folder: Path, header: str) -> float:
    return figure(run(folder, "quiescent", "quiescent.sp", {}, header), "iq_na", "quiescent") * 1e-9


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def layout_area(folder: Path) -> float:
    if not LAYOUT.is_file():
        raise BenchError(f"{LAYOUT} is missing, run make layout")
    script = folder / "area.py"
    script.write_text("import pya\n"
                      "layout = pya.Layout()\n"
                      f"layout.read({str(LAYOUT)!r})\n"
                      "box = layout.top_cell().dbbox()\n"
                      "print(f'area_um2 = {box.width() * box.height():.6g}')\n")
    done = subprocess.run(["klayout", "-b", "-r", str(script)], capture_output=True, text=True)
    if done.returncode:
        raise BenchError(f"klayout could not read {LAYOUT}: {done.stderr.strip()}")
    return figure(done.stdout, "area_um2", "layout area")


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def startup_hold() -> float:
    """The node voltage at which the start-up bench holds the load off."""
    found = re.findall(r"(?im)^\.param\s+vpeak\s*=\s*(\S+)\s*$", STARTUP_DECK.read_text())
    if len(found) != 1:
        raise BenchError(f"{STARTUP_DECK} sets '.param vpeak' {len(found)} times, not once")
    return model.si_value(found[0])


def window() -> model.Window:
    rows = {row.get("name"): row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    return model.usable_window(rows, startup_hold(), COMPARATOR_OVERDRIVE_MV * 1e-3)


def corner_record(corner: str) -> dict:
    return {"corner": corner, "process": os.environ.get("SIGNOFF_PROCESS"),
            "temp": float(os.environ["SIGNOFF_TEMP"])}


def characterised_rectifier(folder: Path, header: str, netlist: str):
    """The match, the storage and the rectifier model from the grid's runs."""
    match, storage = elements(folder, header, netlist)
    points = []
    for index, (pdbm, *voltages) in enumerate(GRID):
        points += rectifier_points(folder, f"rectifier_{index + 1}", header, pdbm, tuple(voltages))
    model.check_grid(points, SENSITIVITY_VOLTAGE)
    return match, storage, points, model.Rectifier(model.stages_from_points(points))


def match_record(match: model.LSection) -> dict:
    return {"c_series_ff": match.c_series * 1e15, "c_bypass_ff": match.c_bypass * 1e15,
            "l_shunt_nh": match.l_shunt * 1e9, "r_shunt_ohm": match.r_shunt}


def point_records(points: list[model.RectifierPoint]) -> list[dict]:
    return [{"pdbm": p.pdbm, "vout": p.vout, "iout_ua": p.iout * 1e6, "vrec_v": p.vrec,
             "rp_kohm": p.rp * 1e-3, "cp_ff": p.cp * 1e15} for p in points]


def characterise(folder: Path, header: str, netlist: str, corner: str) -> None:
    """Rectifier, match, node timing, comparator and area, in one ngspice run at a time."""
    # Rectifier
    match, storage, points, rectifier = characterised_rectifier(folder, header, netlist)
    predicted = rectifier.sensitivity(match, SENSITIVITY_CURRENT, SENSITIVITY_VOLTAGE,
                                      low=GRID[0][0] - EXTRAPOLATE_DB, high=GRID[-1][0])
    slope = rectifier.slope(predicted, SENSITIVITY_VOLTAGE, match)
    measured, search = transistor_sensitivity(folder, header, predicted, slope)
    error = abs(predicted - measured)

    # PMU
    upper, lower = thresholds(folder, header)
    bias = comparator(folder, header)
    iq = quiescent(folder, header)

    # Node timing
    capacitance = model.Storage(storage).capacitance

    def rectifier_current(pdbm, volts):
        return 0.0 if pdbm is None else rectifier.output_current(pdbm, volts, match)

    charge = []
    for pdbm in CHARGE_POWERS:
        empty = model.node_time(0.0, upper, capacitance, lambda v, p=pdbm: rectifier_current(p, v) - iq)
        cycle = model.node_time(upper - CYCLE_BELOW, upper + CYCLE_ABOVE, capacitance,
                                lambda v, p=pdbm: rectifier_current(p, v) - iq)
        charge.append({"pdbm": pdbm, "empty_us": empty * 1e6, "cycle_us": cycle * 1e6})
    # The load is released one comparator delay after the node crosses the
    # lower threshold. The cycle bench enables it with the node 10 mV above
    # the upper one.
    discharge = []
    for pdbm in DISCHARGE_POWERS:
        def load(volts, pdbm=pdbm):
            return rectifier_current(pdbm, volts) - volts / LOAD_OHMS - iq

        delay = bias["delay_us"] * 1e-6
        time = model.node_time(upper, lower, capacitance, load) + delay
        cycle = model.node_time(upper + CYCLE_ABOVE, lower, capacitance, load) + delay
        discharge.append({"pdbm": pdbm, "us": time * 1e6, "cycle_us": cycle * 1e6})

    # Area
    cells = model.device_areas(netlist, exclude=("rectifier",))
    pmu_level = PMU_LEVEL.read_text()
    cells.update(model.device_areas(pmu_level, exclude=("pmu",)))
    try:
        areas = {"rectifier": layout_area(folder), "storage": cells["storage"], "limiter": cells["limiter"],
                 "pmu": sum(cells[name] for name in model.instance_cells(pmu_level, "pmu"))}
    except KeyError as missing:
        raise BenchError(f"no device area for {missing}") from None
    areas["total"] = sum(areas.values())

    # Figures
    curve = [{"pdbm": p / 4, "iout_ua": rectifier.output_current(p / 4, SENSITIVITY_VOLTAGE, match) * 1e6}
             for p in range(-100, -31)]
    record = {
        **corner_record(corner),
        "netlist": {"rectifier": "extracted", "pmu": "schematic"},
        "match": match_record(match),
        "rectifier_points": point_records(points),
        "curve": curve,
        "search": [{"pdbm": entry["pdbm"], "iout_ua": entry["iout"] * 1e6, "early_ua": entry["early"] * 1e6,
                    "late_ua": entry["late"] * 1e6} for entry in search],
        "search_slope_per_db": slope,
        "sensitivity": {"model_dbm": predicted, "transistor_dbm": measured, "error_db": error},
        "charge_us": charge, "discharge_us": discharge,
        "thresholds": {"upper_v": upper, "lower_v": lower},
        "pmu": {"iq_na": iq * 1e9, "offset_mv": bias["offset_mv"], "delay_us": bias["delay_us"],
                "delay_overdrive_mv": COMPARATOR_OVERDRIVE_MV},
        "area_um2": areas,
    }
    (folder / "model.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"sensitivity_error_db = {error:.4g}")
    print(f"sensitivity_dbm = {predicted:.4f}")
    print(f"transistor_sensitivity_dbm = {measured:.4f}")
    for entry in charge:
        print(f"charge_{-entry['pdbm']:.0f}dbm_us = {entry['empty_us']:.4g}")
    print(f"cycle_charge_us = {charge[0]['cycle_us']:.4g}")
    for entry in discharge:
        label = "off" if entry["pdbm"] is None else f"{-entry['pdbm']:.0f}dbm"
        print(f"discharge_{label}_us = {entry['us']:.4g}")
    print(f"cycle_discharge_us = {discharge[0]['cycle_us']:.4g}")
    print(f"comparator_delay_us = {bias['delay_us']:.4g}")
    print(f"comparator_offset_mv = {bias['offset_mv']:.4g}")
    print(f"area_mm2 = {areas['total'] * 1e-6:.4g}")
    print("* model figures; rectifier extracted, PMU schematic")


def held_out_check(folder: Path, header: str, netlist: str, corner: str) -> None:
    """Model current against transistor runs at points on none of its grids."""
    match, _, points, rectifier = characterised_rectifier(folder, header, netlist)
    model.check_held_out(points, HELD_OUT, SENSITIVITY_VOLTAGE)

    # Transistor runs
    compared = []
    for index, (pdbm, volts) in enumerate(HELD_OUT):
        point, = rectifier_points(folder, f"held_out_{index + 1}", header, pdbm, (volts,))
        if point.iout <= 0:
            raise BenchError(f"the held_out_{index + 1} run delivers no current")
        predicted = rectifier.output_current(pdbm, volts, match)
        compared.append({"pdbm": pdbm, "vout": volts, "transistor_ua": point.iout * 1e6,
                         "model_ua": predicted * 1e6,
                         **model.held_out_error(predicted, point.iout, rectifier.slope(pdbm, volts, match)),
                         "vrec_v": point.vrec, "model_vrec_v": rectifier.amplitude(model.dbm_to_watt(pdbm), match),
                         "rp_kohm": point.rp * 1e-3, "cp_ff": point.cp * 1e15})

    # Figures
    record = {
        **corner_record(corner),
        "netlist": {"rectifier": "extracted"},
        "match": match_record(match),
        "rectifier_points": point_records(points),
        "held_out": compared,
    }
    (folder / "model_check.json").write_text(json.dumps(record, indent=1) + "\n")

    for entry in compared:
        print(f"* {entry['pdbm']:g} dBm into {entry['vout']:g} V: model {entry['model_ua']:.4g} uA, "
              f"transistors {entry['transistor_ua']:.4g} uA ({entry['error_pct']:+.2f}%, {entry['error_db']:+.3f} dB)")
    print(f"model_current_error_pct = {max(abs(entry['error_pct']) for entry in compared):.4g}")
    print(f"model_power_error_db = {max(abs(entry['error_db']) for entry in compared):.4g}")
    print("* model_check figures; rectifier extracted")


def threshold_spread(folder: Path, header: str, corner: str) -> None:
    """Threshold yield on the usable window from mismatch samples and .noise."""
    usable = window()

    # PMU
    upper, lower = thresholds(folder, header)
    uppers, seeds = mismatch_uppers(folder, header)
    bias = comparator(folder, header)
    noises = noise(folder, header, bias)

    # Threshold yield
    tap = bias["vref_v"] / upper
    sigma_mismatch = model.sample_sigma(uppers)
    sigma_noise = math.hypot(noises["vref_noise_v"], noises["comparator_noise_v"]) / tap
    sigma = model.threshold_sigma(sigma_mismatch, sigma_noise)
    threshold_yield = model.threshold_yield(upper, lower, sigma, usable)

    # Figures
    record = {
        **corner_record(corner),
        "netlist": {"pmu": "schematic"},
        "window": {"upper_min_v": usable.upper_min, "upper_max_v": usable.upper_max,
                   "hysteresis_min_mv": usable.hysteresis_min * 1e3, "lower_min_v": usable.lower_min},
        "thresholds": {"upper_v": upper, "lower_v": lower, "sigma_mismatch_mv": sigma_mismatch * 1e3,
                       "sigma_noise_mv": sigma_noise * 1e3, "yield": threshold_yield,
                       "samples": len(uppers), "mismatch_upper_v": uppers, "mismatch_seeds": seeds},
        "noise": {"vref_noise_uv": noises["vref_noise_v"] * 1e6,
                  "comparator_noise_uv": noises["comparator_noise_v"] * 1e6, "is_estimate": True},
    }
    (folder / "model_yield.json").write_text(json.dumps(record, indent=1) + "\n")

    print(f"threshold_yield = {threshold_yield:.6g}")
    print(f"upper_sigma_mv = {sigma * 1e3:.4g}")
    print("* model_yield figures; PMU schematic; noise terms are estimates from .noise")


def main(arguments: list[str]) -> int:
    if arguments not in ([], ["yield"], ["check"]):
        raise BenchError(f"unknown arguments '{' '.join(arguments)}', only 'yield', 'check' or none")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # Each part is a sign-off bench of its own that runs one ngspice process
    # at a time, so the wall time of its run folder is the CPU time it took.
    if arguments == ["yield"]:
        threshold_spread(folder, header, corner)
    elif arguments == ["check"]:
        held_out_check(folder, header, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), corner)
    else:
        characterise(folder, header, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), corner)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, model.ModelError) as error:
        sys.exit(f"model: {error}")
