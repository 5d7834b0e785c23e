# ============================================================================
# model.py   HOORF error and noise model
# ============================================================================
"""Sensitivity, node timing and threshold yield of the harvester.

The rectifier relations follow the reference thesis (Design of High
Sensitivity Energy Harvesters for Body Implantable Devices and IoT
Applications, section 3.2.1 for the source and the passive boost, section
3.2.4 for the chain of stages). The block figures that feed the model come
from the model bench (benches/model.py).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from typing import Callable, Sequence

F_RF      = 915e6
R_SOURCE  = 50.0
N_STAGES  = 8


class ModelError(RuntimeError):
    """Inputs that the model can't use."""


# ----------------------------------------------------------------------------
# Source
# ----------------------------------------------------------------------------

def dbm_to_watt(p_dbm: float) -> float:
    return 1e-3 * 10 ** (p_dbm / 10)


def watt_to_dbm(p_watt: float) -> float:
    if p_watt <= 0:
        raise ModelError(f"no power in dBm for {p_watt} W")
    return 10 * math.log10(p_watt / 1e-3)


def source_amplitude(p_available: float, r_source: float = R_SOURCE) -> float:
    """Open-circuit amplitude of the antenna, V_ant = sqrt(8 R_ant P_av) (thesis eq. 3-1)."""
    if p_available < 0 or r_source <= 0:
        raise ModelError(f"no source amplitude for {p_available} W from {r_source} ohm")
    return math.sqrt(8 * r_source * p_available)


# ----------------------------------------------------------------------------
# L-section
# ----------------------------------------------------------------------------
# Series capacitors on both lines, then the shunt inductor with its loss
# across the rectifier input. The thesis's passive boost (eq. 3-2) is the
# divider V_rec / V_ant = Z_load / (Z_load + Z_ant); here Z_ant holds the
# source and both series capacitors, and Z_load the inductor branch in
# parallel with the rectifier.

@dataclass(frozen=True)
class LSection:
    c_series:  float                  # each line
    l_shunt:   float
    r_shunt:   float                  # series loss of the inductor
    r_source:  float = R_SOURCE
    frequency: float = F_RF
    c_bypass:  float = 0.0            # each line, in parallel with c_series

    @classmethod
    def from_q(cls, c_series: float, l_shunt: float, q: float, **keys) -> "LSection":
        frequency = keys.get("frequency", F_RF)
        return cls(c_series, l_shunt, 2 * math.pi * frequency * l_shunt / q, **keys)

    @property
    def omega(self) -> float:
        return 2 * math.pi * self.frequency

    def series_impedance(self) -> complex:
        c_line = self.c_series + self.c_bypass
        if c_line <= 0:
            raise ModelError("the L-section has no series capacitance")
        return 2 / (1j * self.omega * c_line)

    def shunt_impedance(self) -> complex:
        return self.r_shunt + 1j * self.omega * self.l_shunt


def rectifier_admittance(rp: float, cp: float, frequency: float = F_RF) -> complex:
    if rp <= 0:
        raise ModelError(f"rectifier input resistance {rp} ohm is not positive")
    return 1 / rp + 1j * 2 * math.pi * frequency * cp


def rectifier_voltage(p_available: float, rp: float, cp: float, match: LSection) -> complex:
    """Differential RF amplitude at the rectifier input, as a phasor against V_ant."""
    load = 1 / (1 / match.shunt_impedance() + rectifier_admittance(rp, cp, match.frequency))
    source = match.r_source + match.series_impedance()
    return source_amplitude(p_available, match.r_source) * load / (source + load)


def match_efficiency(rp: float, cp: float, match: LSection) -> float:
    """Share of the available power that reaches the rectifier's input resistance."""
    p_available = 1e-3
    amplitude = abs(rectifier_voltage(p_available, rp, cp, match))
    return amplitude ** 2 / (2 * rp) / p_available


def required_power(amplitude: float, rp: float, cp: float, match: LSection) -> float:
    """Available power that gives an RF amplitude at the rectifier (eq. 3-5 solved exactly)."""
    gain = abs(rectifier_voltage(1.0, rp, cp, match)) / source_amplitude(1.0, match.r_source)
    return (amplitude / gain) ** 2 / (8 * match.r_source)


# ----------------------------------------------------------------------------
# Chain of stages
# ----------------------------------------------------------------------------
# The stages are in parallel at the RF input and in series at DC, so the
# input impedance is that of one stage over N and the open-circuit voltage
# and output resistance are N times a stage's (thesis section 3.2.4).

def chain_impedance(stage_impedance: complex, stages: int = N_STAGES) -> complex:
    if stages < 1:
        raise ModelError(f"{stages} stages")
    return stage_impedance / stages


def chain_output(v_open_stage: float, r_stage: float, stages: int = N_STAGES) -> tuple[float, float]:
    """Open-circuit voltage and output resistance of the chain."""
    if stages < 1:
        raise ModelError(f"{stages} stages")
    return stages * v_open_stage, stages * r_stage


def chain_current(v_open_stage: float, r_stage: float, v_out: float, stages: int = N_STAGES) -> float:
    v_open, r_out = chain_output(v_open_stage, r_stage, stages)
    return (v_open - v_out) / r_out


@dataclass(frozen=True)
class RectifierPoint:
    """One simulated operating point behind the L-match."""
    pdbm:  float
    vout:  float
    iout:  float                      # A
    vrec:  float                      # differential amplitude, V
    rp:    float                      # ohm
    cp:    float                      # F


@dataclass(frozen=True)
class Stage:
    """Stage relation at one RF amplitude, from two output voltages.

    The chain delivers i_ref into its reference output voltage (the higher
    of the two) and has the Thevenin output resistance of N stages of r_out
    around it.
    """
    vrec:    float
    v_ref:   float                    # chain output voltage
    i_ref:   float
    r_out:   float                    # per stage
    rp:      float
    cp:      float

    def v_open(self, stages: int = N_STAGES) -> float:
        """Open-circuit voltage of one stage."""
        return self.v_ref / stages + self.i_ref * self.r_out

    @property
    def p_in(self) -> float:
        """Power that the rectifier's input resistance takes."""
        return self.vrec ** 2 / (2 * self.rp)

    @property
    def efficiency(self) -> float:
        """Conversion efficiency into the reference output voltage."""
        return self.i_ref * self.v_ref / self.p_in


def stage_from_points(high: RectifierPoint, low: RectifierPoint, stages: int = N_STAGES) -> Stage:
    """Thevenin stage from two output voltages at one available power.

    The amplitude, Rp and Cp are those of the higher output voltage, which
    is the one nearest the sensitivity point.
    """
    if high.pdbm != low.pdbm:
        raise ModelError(f"points at {high.pdbm} and {low.pdbm} dBm can't form one stage")
    if high.vout < low.vout:
        high, low = low, high
    if high.vout == low.vout:
        raise ModelError(f"two points at {high.vout} V give no output resistance")
    r_chain = (high.vout - low.vout) / (low.iout - high.iout)
    if not r_chain > 0:
        raise ModelError(f"at {high.pdbm} dBm the current does not fall with the output voltage "
                         f"({low.iout:.4g} A at {low.vout} V, {high.iout:.4g} A at {high.vout} V)")
    if high.iout <= 0:
        raise ModelError(f"no current at {high.pdbm} dBm and {high.vout} V")
    return Stage(high.vrec, high.vout, high.iout, r_chain / stages, high.rp, high.cp)


def check_grid(points: Sequence[RectifierPoint], v_out: float) -> None:
    """Every power is characterised on both sides of v_out and none at it.

    A point at v_out itself would make the prediction an interpolation of
    the run that it is compared with, so the chain relation must carry it.
    """
    by_power: dict[float, list[float]] = {}
    for point in points:
        by_power.setdefault(point.pdbm, []).append(point.vout)
    if not by_power:
        raise ModelError("no rectifier points")
    for pdbm, voltages in sorted(by_power.items()):
        if any(abs(volts - v_out) < 1e-9 for volts in voltages):
            raise ModelError(f"the point at {pdbm} dBm and {v_out} V is the compared condition itself")
        if not (min(voltages) < v_out < max(voltages)):
            raise ModelError(f"the points at {pdbm} dBm ({', '.join(f'{v:g}' for v in sorted(voltages))} V) "
                             f"do not lie on both sides of {v_out} V")


def check_held_out(points: Sequence[RectifierPoint], held_out: Sequence[tuple[float, float]],
                   v_out: float) -> None:
    """Every held-out point lies strictly between two grid powers and two grid voltages.

    None may sit on a grid power, a grid voltage or v_out, so that the
    comparison tests the model where it has no run of its own.
    """
    powers = sorted({point.pdbm for point in points})
    voltages = sorted({point.vout for point in points})
    if len(powers) < 2 or len(voltages) < 2:
        raise ModelError("the grid needs two powers and two voltages to hold points out")
    if not held_out:
        raise ModelError("no held-out points")
    for pdbm, volts in held_out:
        where = f"the held-out point at {pdbm:g} dBm and {volts:g} V"
        if any(abs(pdbm - grid) < 1e-9 for grid in powers) or any(abs(volts - grid) < 1e-9 for grid in voltages):
            raise ModelError(f"{where} lies on the grid")
        if abs(volts - v_out) < 1e-9:
            raise ModelError(f"{where} is the compared condition itself")
        if not (powers[0] < pdbm < powers[-1] and voltages[0] < volts < voltages[-1]):
            raise ModelError(f"{where} lies outside the grid")


def held_out_error(model_current: float, transistor_current: float, slope: float) -> dict[str, float]:
    """Model current against a transistor run, in percent and referred to input power.

    slope is d ln(I) / d(dBm) there, so the dB figure is how far the
    transistors' current lies along the model's curve, the error that a
    sensitivity or a charge power would carry.
    """
    if transistor_current <= 0 or model_current <= 0:
        raise ModelError(f"no error of {model_current:.4g} A against {transistor_current:.4g} A")
    if not slope > 0:
        raise ModelError(f"the model's current does not rise with power (slope {slope:.4g} per dB)")
    return {"error_pct": 100 * (model_current - transistor_current) / transistor_current,
            "error_db": math.log(model_current / transistor_current) / slope}


def stages_from_points(points: Sequence[RectifierPoint], stages: int = N_STAGES) -> list[Stage]:
    by_power: dict[float, list[RectifierPoint]] = {}
    for point in points:
        by_power.setdefault(point.pdbm, []).append(point)
    result = []
    for pdbm, group in sorted(by_power.items()):
        if len(group) != 2:
            raise ModelError(f"{len(group)} points at {pdbm} dBm, the stage relation needs two")
        result.append(stage_from_points(group[0], group[1], stages))
    if len(result) < 2:
        raise ModelError("the stage relation needs two available powers")
    if len({stage.v_ref for stage in result}) != 1:
        raise ModelError("the stages are referred to different output voltages")
    if any(a.vrec >= b.vrec for a, b in zip(result, result[1:])):
        raise ModelError("the RF amplitude does not rise with the available power")
    return result


def _quadratic(x: float, xs: Sequence[float], ys: Sequence[float]) -> float:
    """Lagrange parabola through three points."""
    total = 0.0
    for i in range(3):
        term = ys[i]
        for j in range(3):
            if j != i:
                term *= (x - xs[j]) / (xs[i] - xs[j])
        total += term
    return total


def _interpolate(x: float, xs: Sequence[float], ys: Sequence[float]) -> float:
    """Through every point, parabolic between them and straight beyond the ends.

    Inside an interval the parabolas through its left and right neighbours
    are blended, so the curve stays continuous at the points. Beyond the
    ends a parabola can turn back, so the end segment is extended instead.
    """
    count = len(xs)
    if count < 2 or count != len(ys):
        raise ModelError("interpolation needs two or more points")
    if count == 2 or x <= xs[0]:
        return ys[0] + (ys[1] - ys[0]) * (x - xs[0]) / (xs[1] - xs[0])
    if x >= xs[-1]:
        return ys[-1] + (ys[-1] - ys[-2]) * (x - xs[-1]) / (xs[-1] - xs[-2])
    index = 0
    while index < count - 2 and x > xs[index + 1]:
        index += 1
    left = _quadratic(x, xs[index - 1:index + 2], ys[index - 1:index + 2]) if index >= 1 else None
    right = _quadratic(x, xs[index:index + 3], ys[index:index + 3]) if index + 2 < count else None
    if left is None:
        return right
    if right is None:
        return left
    share = min(max((x - xs[index]) / (xs[index + 1] - xs[index]), 0.0), 1.0)
    return (1 - share) * left + share * right


class Rectifier:
    """Chain of stages whose relation is known at a few input powers.

    The abscissa is the power that the rectifier's input resistance takes,
    P_in = V_rec^2 / (2 Rp), which the L-section sets from the available
    power. Between the characterised powers the conversion efficiency at
    the reference voltage, the stage's output resistance and Rp are
    interpolated against ln P_in, and Cp linearly. Over the grid the
    efficiency stays within 25% to 33% and ln Rp falls almost straight
    with ln P_in, whereas the current against the amplitude bends sharply
    between weak and moderate inversion.
    """

    def __init__(self, stages: Sequence[Stage], count: int = N_STAGES):
        self.stages = list(stages)
        if len(self.stages) < 2 or any(a.vrec >= b.vrec for a, b in zip(self.stages, self.stages[1:])):
            raise ModelError("the stages must rise in RF amplitude")
        if any(a.p_in >= b.p_in for a, b in zip(self.stages, self.stages[1:])):
            raise ModelError("the power into Rp must rise with the RF amplitude")
        self.count = count
        self.v_ref = self.stages[0].v_ref
        self._log_p = [math.log(stage.p_in) for stage in self.stages]
        self._log_efficiency = [math.log(stage.efficiency) for stage in self.stages]
        self._log_r = [math.log(stage.r_out) for stage in self.stages]
        self._log_rp = [math.log(stage.rp) for stage in self.stages]
        self._cp = [stage.cp for stage in self.stages]

    def stage(self, p_in: float) -> Stage:
        """Stage relation with p_in watts into Rp."""
        if p_in <= 0:
            raise ModelError(f"no stage relation at {p_in} W into Rp")
        x = math.log(p_in)
        cp = _interpolate(x, self._log_p, self._cp)
        if cp <= 0:
            raise ModelError(f"Cp extrapolates below zero at {watt_to_dbm(p_in):.2f} dBm into Rp")
        rp = math.exp(_interpolate(x, self._log_p, self._log_rp))
        efficiency = math.exp(_interpolate(x, self._log_p, self._log_efficiency))
        return Stage(math.sqrt(2 * p_in * rp), self.v_ref, efficiency * p_in / self.v_ref,
                     math.exp(_interpolate(x, self._log_p, self._log_r)), rp, cp)

    def current(self, p_in: float, v_out: float) -> float:
        stage = self.stage(p_in)
        return chain_current(stage.v_open(self.count), stage.r_out, v_out, self.count)

    def input_power(self, p_available: float, match: LSection) -> float:
        """Power into Rp where the L-section and the rectifier's own Rp and Cp agree.

        The L-section delivers match_efficiency(Rp, Cp) of the available
        power. That share is at most one and falls towards zero as P_in
        does, since Rp then grows, so the excess changes sign between a
        vanishing P_in and the available power itself.

        Far below the match, where Rp is many times the resistance that the
        L-section was tuned for, the share falls almost as fast as P_in, so
        an error of 1% in Rp or in the L-section moves P_in by several
        percent. This is the largest error between the grid's powers
        (ss_cold, -19 dBm, Rp near 200 kohm).
        """
        if p_available <= 0:
            raise ModelError(f"no input power from {p_available} W available")

        def excess(x: float) -> float:
            stage = self.stage(math.exp(x))
            return match_efficiency(stage.rp, stage.cp, match) * p_available - math.exp(x)

        high = math.log(p_available)
        low = high - math.log(1e12)
        if excess(low) <= 0 or excess(high) >= 0:
            raise ModelError(f"no input power settles at {watt_to_dbm(p_available):.2f} dBm available")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return math.exp(0.5 * (low + high))

    def amplitude(self, p_available: float, match: LSection) -> float:
        """RF amplitude at the rectifier's input."""
        return self.stage(self.input_power(p_available, match)).vrec

    def output_current(self, pdbm: float, v_out: float, match: LSection) -> float:
        return self.current(self.input_power(dbm_to_watt(pdbm), match), v_out)

    def slope(self, pdbm: float, v_out: float, match: LSection, step: float = 0.1) -> float:
        """d ln(I) / d(dBm) of the output current into a held v_out."""
        high = self.output_current(pdbm + step, v_out, match)
        low = self.output_current(pdbm - step, v_out, match)
        if low <= 0 or high <= 0:
            raise ModelError(f"no current near {pdbm:.2f} dBm at {v_out} V")
        return (math.log(high) - math.log(low)) / (2 * step)

    def sensitivity(self, match: LSection, i_target: float = 1.2e-6, v_out: float = 1.2,
                    low: float = -40.0, high: float = 0.0) -> float:
        """Available power in dBm for i_target into a held v_out."""
        def excess(pdbm: float) -> float:
            return self.output_current(pdbm, v_out, match) - i_target

        if excess(low) >= 0 or excess(high) <= 0:
            raise ModelError(f"{i_target:.3g} A at {v_out} V is not reached between {low} and {high} dBm")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if excess(middle) < 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


# ----------------------------------------------------------------------------
# Storage node
# ----------------------------------------------------------------------------

def node_time(v_from: float, v_to: float, capacitance: Callable[[float], float],
              net_current: Callable[[float], float], steps: int = 400) -> float:
    """Time for the node to move from v_from to v_to, C(V) dV / I(V) integrated.

    net_current is the current into the node. It must push the node the
    right way over the whole range, otherwise the node never gets there and
    the time is infinite.
    """
    if v_to == v_from:
        return 0.0
    if steps < 2 or steps % 2:
        raise ModelError(f"{steps} steps, Simpson's rule needs an even count")
    direction = 1.0 if v_to > v_from else -1.0
    width = (v_to - v_from) / steps
    total = 0.0
    for index in range(steps + 1):
        volts = v_from + index * width
        current = direction * net_current(volts)
        if current <= 0:
            return math.inf
        weight = 1 if index in (0, steps) else (4 if index % 2 else 2)
        total += weight * capacitance(volts) / current
    return abs(width) / 3 * total


# ----------------------------------------------------------------------------
# Threshold yield
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    upper_min:       float
    upper_max:       float
    hysteresis_min:  float            # V
    lower_min:       float


def usable_window(limits: dict, hold: float, overdrive: float) -> Window:
    """The usable threshold window from the threshold rows of the limits.

    The start-up row holds the node at hold with the load off, so the upper
    threshold must also clear hold plus the comparator's decision overdrive.
    limits maps row names to their [[spec]] tables.
    """
    try:
        upper = limits["upper_threshold"]
        bounds = (upper["min"], upper["max"], limits["hysteresis"]["min"], limits["lower_threshold"]["min"])
    except KeyError as missing:
        raise ModelError(f"the limits have no threshold row or limit {missing}") from None
    if any(isinstance(bound, bool) or not isinstance(bound, (int, float)) for bound in bounds):
        raise ModelError(f"a threshold limit is not a number ({bounds})")
    window = Window(upper_min=max(bounds[0], hold + overdrive), upper_max=bounds[1],
                    hysteresis_min=bounds[2] * 1e-3, lower_min=bounds[3])
    if not window.upper_min < window.upper_max or window.hysteresis_min <= 0 or window.lower_min <= 0:
        raise ModelError(f"no usable window in {window}")
    return window


def normal_cdf(x: float) -> float:
    return 0.5 * (1 + math.erf(x / math.sqrt(2)))


def sample_sigma(values: Sequence[float]) -> float:
    if len(values) < 2:
        raise ModelError(f"{len(values)} samples give no spread")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def threshold_sigma(mismatch: float, noise: float) -> float:
    """Upper-threshold spread from mismatch and noise, both in V and independent."""
    if mismatch < 0 or noise < 0:
        raise ModelError("a spread can't be negative")
    return math.hypot(mismatch, noise)


def threshold_yield(upper: float, lower: float, sigma: float, window: Window) -> float:
    """Share of parts whose thresholds meet the window.

    The reference, the comparator offset and the noise move both thresholds
    in the ratio of the divider taps, so the lower threshold is taken as
    lower/upper times the upper one and the window becomes a range of the
    upper threshold alone.
    """
    if not 0 < lower < upper:
        raise ModelError(f"thresholds {upper} V and {lower} V are not in order")
    ratio = lower / upper
    least = max(window.upper_min, window.hysteresis_min / (1 - ratio), window.lower_min / ratio)
    most = window.upper_max
    if most <= least:
        return 0.0
    if sigma == 0:
        return 1.0 if least <= upper <= most else 0.0
    return normal_cdf((most - upper) / sigma) - normal_cdf((least - upper) / sigma)


# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------

class Storage:
    """Storage capacitance against the node voltage, from small-signal runs."""

    def __init__(self, points: Sequence[tuple[float, float]]):
        points = sorted(points)
        if len(points) < 2 or any(c <= 0 for _, c in points):
            raise ModelError("the storage needs two or more positive capacitances")
        self._volts = [v for v, _ in points]
        self._farads = [c for _, c in points]

    def capacitance(self, volts: float) -> float:
        volts = min(max(volts, self._volts[0]), self._volts[-1])
        return _interpolate(volts, self._volts, self._farads)


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

SI_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def si_value(text: str) -> float:
    """A SPICE number such as 18.5u, 1Meg or 4.6e-15."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise ModelError(f"'{text}' is not a SPICE number")
    return float(found[1]) * SI_SCALE.get(found[2] or "", 1.0)


# The storage's MIM sits above its MOS capacitors, so that cell takes the
# larger of the two sums rather than both.
STACKED = ("storage",)


def device_areas(netlist: str, exclude: Sequence[str] = ()) -> dict[str, float]:
    """Gate and capacitor area of each subcircuit, W x L summed, in um2."""
    areas: dict[str, float] = {}
    for found in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", netlist):
        name = found[1].lower()
        if name in exclude:
            continue
        mos = mim = 0.0
        for line in found[2].splitlines():
            line = re.split(r"[$;]", line, maxsplit=1)[0].lower()
            words = line.split()
            if not words or not words[0].startswith("x"):
                continue
            sizes = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line))
            if "w" not in sizes or "l" not in sizes:
                continue
            area = si_value(sizes["w"]) * si_value(sizes["l"]) * 1e12
            names = [word for word in words[1:] if "=" not in word]
            if names and "cap" in names[-1]:
                mim += area
            else:
                mos += area
        areas[name] = max(mos, mim) if name in STACKED else mos + mim
    if not areas:
        raise ModelError("the netlist has no subcircuits")
    return areas


def instance_cells(netlist: str, parent: str) -> list[str]:
    """Cell of every subcircuit instance in parent, once an instance."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(parent)}\b.*?$(.*?)^\.ends", netlist)
    if found is None:
        raise ModelError(f"the netlist has no subcircuit {parent}")
    cells = []
    for line in found[1].splitlines():
        words = re.split(r"[$;]", line, maxsplit=1)[0].lower().split()
        if words and words[0].startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if not names:
                raise ModelError(f"instance {words[0]} of {parent} names no cell")
            cells.append(names[-1])
    if not cells:
        raise ModelError(f"subcircuit {parent} has no instances")
    return cells
