# ============================================================================
# test_model.py   Known answers of the harvester model and its bench
# ============================================================================

import importlib.util
import json
import math
import random
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hoorf import model
from hoorf.model import ModelError

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path(__file__).resolve().parent / "cases/model"
OMEGA  = 2 * math.pi * model.F_RF


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
BenchError = bench.BenchError


def conjugate_match(rp, cp, r_source=50.0):
    """Lossless L-section that presents r_source to the source.

    The inductor takes out the rectifier's susceptance and leaves the net
    inductive susceptance G * Qm, which turns Rp into r_source in series with
    +j r_source * Qm. The two series capacitors cancel that reactance.
    """
    conductance = 1 / rp
    q_match = math.sqrt(rp / r_source - 1)
    l_shunt = 1 / (OMEGA * (OMEGA * cp + conductance * q_match))
    c_series = 2 / (OMEGA * r_source * q_match)
    return c_series, l_shunt


def point(pdbm, vout, iout, vrec=0.45, rp=20e3, cp=0.185e-12):
    return model.RectifierPoint(pdbm, vout, iout, vrec, rp, cp)


# ----------------------------------------------------------------------------
# Source
# ----------------------------------------------------------------------------

def test_dbm_conversions():
    assert model.dbm_to_watt(0) == pytest.approx(1e-3, rel=1e-12)
    assert model.dbm_to_watt(30) == pytest.approx(1.0, rel=1e-12)
    assert model.dbm_to_watt(-12) == pytest.approx(63.0957e-6, rel=1e-5)
    assert model.watt_to_dbm(1e-6) == pytest.approx(-30.0, abs=1e-12)
    assert model.watt_to_dbm(2e-3) == pytest.approx(3.0103, abs=1e-4)
    for pdbm in (-40.0, -19.3, 0.0, 7.5):
        assert model.watt_to_dbm(model.dbm_to_watt(pdbm)) == pytest.approx(pdbm, abs=1e-12)
    with pytest.raises(ModelError):
        model.watt_to_dbm(0.0)


def test_source_amplitude():
    # V_ant = sqrt(8 R_ant P_av), Design of High Sensitivity Energy Harvesters for
    # Body Implantable Devices and IoT Applications, section 3.2.1, eq. 3-1
    v_ant = model.source_amplitude(model.dbm_to_watt(-12), 50)
    assert v_ant == pytest.approx(0.159, abs=5e-4)
    assert v_ant == pytest.approx(math.sqrt(8 * 50 * 63.0957e-6), rel=1e-5)
    assert model.source_amplitude(1e-3, 50) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert model.source_amplitude(1e-3, 200) == pytest.approx(math.sqrt(1.6), rel=1e-12)
    with pytest.raises(ModelError):
        model.source_amplitude(-1e-6)
    with pytest.raises(ModelError):
        model.source_amplitude(1e-6, 0.0)


# ----------------------------------------------------------------------------
# L-section
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rp", [20.0, 150.0, 2000.0])
def test_resistive_divider_limit(rp):
    # 1 F series capacitors and a 1 kH inductor leave a plain divider
    match = model.LSection(c_series=1.0, l_shunt=1e3, r_shunt=0.0)
    power = model.dbm_to_watt(-20)
    v_ant = model.source_amplitude(power)
    expected = v_ant * rp / (50 + rp)

    voltage = model.rectifier_voltage(power, rp, 0.0, match)
    assert abs(voltage - expected) < 1e-6 * expected
    assert model.match_efficiency(rp, 0.0, match) == pytest.approx(4 * 50 * rp / (50 + rp) ** 2, rel=1e-6)
    assert model.required_power(expected, rp, 0.0, match) == pytest.approx(power, rel=1e-6)
    assert model.required_power(2 * expected, rp, 0.0, match) == pytest.approx(4 * power, rel=1e-6)


@pytest.mark.parametrize("rp, cp", [(1e3, 0.2e-12), (5e3, 0.1e-12), (16e3, 0.185e-12), (26e3, 0.19e-12)])
def test_conjugate_match_delivers_available_power(rp, cp):
    c_series, l_shunt = conjugate_match(rp, cp)
    match = model.LSection(c_series=c_series, l_shunt=l_shunt, r_shunt=0.0)
    power = model.dbm_to_watt(-18)
    amplitude = math.sqrt(2 * rp * power)

    assert abs(model.rectifier_voltage(power, rp, cp, match)) == pytest.approx(amplitude, rel=1e-9)
    assert model.match_efficiency(rp, cp, match) == pytest.approx(1.0, rel=1e-9)
    assert model.required_power(amplitude, rp, cp, match) == pytest.approx(power, rel=1e-9)


@pytest.mark.parametrize("rp, cp", [(1e3, 0.2e-12), (2e3, 0.05e-12), (5e3, 0.1e-12)])
def test_inductor_loss_first_order(rp, cp):
    # The inductor's parallel loss conductance is (B + G Qm) / Q against the
    # rectifier's G, so about 1 / (1 + (Qrec + Qm) / Q) of the power remains.
    c_series, l_shunt = conjugate_match(rp, cp)
    match = model.LSection.from_q(c_series, l_shunt, 30)
    assert match.r_shunt == pytest.approx(OMEGA * l_shunt / 30, rel=1e-12)

    q_rectifier = OMEGA * rp * cp
    q_match = math.sqrt(rp / 50 - 1)
    estimate = 1 / (1 + (q_rectifier + q_match) / 30)
    efficiency = model.match_efficiency(rp, cp, match)
    assert efficiency < 1
    assert abs(10 * math.log10(efficiency / estimate)) < 0.3


def test_l_section_has_series_capacitance():
    with pytest.raises(ModelError):
        model.LSection(c_series=0.0, l_shunt=68e-9, r_shunt=13.0).series_impedance()
    with pytest.raises(ModelError):
        model.rectifier_admittance(0.0, 0.1e-12)


def test_l_section_against_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH, the L-section can't be checked against it"

    match = model.LSection.from_q(c_series=0.52e-12, l_shunt=68e-9, q=30, c_bypass=0.03e-12)
    rp, cp, power = 20e3, 0.185e-12, model.dbm_to_watt(-20)
    v_ant = model.source_amplitude(power)
    deck = tmp_path / "lsection.sp"
    deck.write_text(
        "L-section against the model\n"
        f"Vsrc  srcp  0     dc 0 ac {v_ant:.12e}\n"
        "Rsrc  srcp  antp  50\n"
        f"Csp   antp  rfp   {match.c_series:.12e}\n"
        f"Cbp   antp  rfp   {match.c_bypass:.12e}\n"
        f"Csn   0     rfn   {match.c_series:.12e}\n"
        f"Cbn   0     rfn   {match.c_bypass:.12e}\n"
        f"Lsh   rfp   lmid  {match.l_shunt:.12e}\n"
        f"Rsh   lmid  rfn   {match.r_shunt:.12e}\n"
        f"Rrec  rfp   rfn   {rp:.12e}\n"
        f"Crec  rfp   rfn   {cp:.12e}\n"
        "Rdc   rfn   0     1e15\n"
        ".control\n"
        f"ac lin 1 {model.F_RF:.6e} {model.F_RF:.6e}\n"
        "let vre = real(v(rfp) - v(rfn))\n"
        "let vim = imag(v(rfp) - v(rfn))\n"
        'echo "vrec_re = $&vre"\n'
        'echo "vrec_im = $&vim"\n'
        ".endc\n"
        ".end\n")
    done = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    simulated = complex(bench.figure(done.stdout, "vrec_re", "lsection"), bench.figure(done.stdout, "vrec_im", "lsection"))

    predicted = model.rectifier_voltage(power, rp, cp, match)
    assert abs(predicted) == pytest.approx(abs(simulated), rel=1e-4)
    assert abs(predicted - simulated) < 1e-4 * abs(simulated)


# ----------------------------------------------------------------------------
# Chain of stages
# ----------------------------------------------------------------------------

# Single-stage differential-drive input impedance, Design of High Sensitivity
# Energy Harvesters for Body Implantable Devices and IoT Applications, section
# 3.2.3, Table 3-1 (65 nm, 130 nm and 45 nm CMOS)
THESIS_STAGES = [60 - 29800j, 25.7 - 28410j, 428 - 59875j]


@pytest.mark.parametrize("stage", THESIS_STAGES)
def test_chain_impedance_is_stages_in_parallel(stage):
    parallel = 1 / sum(1 / stage for _ in range(8))
    chain = model.chain_impedance(stage)
    assert abs(chain - parallel) < 1e-9 * abs(parallel)
    assert abs(chain - stage / 8) < 1e-12 * abs(stage)
    assert chain.imag < 0
    assert abs(model.chain_impedance(stage, 1) - stage) == 0


def test_chain_impedance_figures():
    assert model.chain_impedance(60 - 29800j) == pytest.approx(7.5 - 3725j, rel=1e-12)
    assert model.chain_impedance(25.7 - 28410j) == pytest.approx(3.2125 - 3551.25j, rel=1e-12)
    assert model.chain_impedance(428 - 59875j) == pytest.approx(53.5 - 7484.375j, rel=1e-12)
    with pytest.raises(ModelError):
        model.chain_impedance(60 - 29800j, 0)


def test_chain_thevenin_by_hand():
    # 8 stages of 0.25 V behind 50 kohm: 2 V behind 400 kohm
    assert model.chain_output(0.25, 50e3) == pytest.approx((2.0, 400e3), rel=1e-12)
    assert model.chain_current(0.25, 50e3, 1.2) == pytest.approx(2e-6, rel=1e-12)
    assert model.chain_current(0.25, 50e3, 2.4) == pytest.approx(-1e-6, rel=1e-12)
    assert model.chain_current(0.25, 50e3, 1.2, stages=4) == pytest.approx(-1e-6, rel=1e-12)
    with pytest.raises(ModelError):
        model.chain_output(0.25, 50e3, 0)


# ----------------------------------------------------------------------------
# Stage relation
# ----------------------------------------------------------------------------
# A known chain in the power that Rp takes: efficiency, output resistance
# and Rp are power laws of it and Cp is linear in its log, so every
# interpolation in the model reproduces it exactly.

V_REF, V_LOW = 1.2, 1.0
MATCH        = model.LSection.from_q(c_series=0.52e-12, l_shunt=68e-9, q=30)
P_ZERO       = 1e-6
POWERS       = (2e-7, 1e-6, 3e-6, 1e-5)


def true_rp(p_in):
    return 100e3 * (p_in / P_ZERO) ** -0.85


def true_cp(p_in):
    return 0.184e-12 + 0.005e-12 * math.log(p_in / P_ZERO)


def true_vrec(p_in):
    return math.sqrt(2 * p_in * true_rp(p_in))


def true_efficiency(p_in):
    return 0.3 * (p_in / P_ZERO) ** 0.05


def true_i_ref(p_in):
    return true_efficiency(p_in) * p_in / V_REF


def true_r_out(p_in):
    return 600e3 * (p_in / P_ZERO) ** -0.1


def true_current(p_in, v_out):
    return true_i_ref(p_in) + (V_REF - v_out) / (8 * true_r_out(p_in))


def true_pdbm(p_in):
    return model.watt_to_dbm(p_in / model.match_efficiency(true_rp(p_in), true_cp(p_in), MATCH))


AMPLITUDES = tuple(true_vrec(p_in) for p_in in POWERS)


def known_points():
    return grid_points(V_REF, V_LOW)


def bisect(function, low, high):
    for _ in range(100):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if function(middle) < 0 else (low, middle)
    return 0.5 * (low + high)


def power_for(function, low=1e-9, high=1e-3):
    """Input power where a rising function of it crosses zero."""
    return math.exp(bisect(lambda x: function(math.exp(x)), math.log(low), math.log(high)))


# One tt run of the model bench, whose ln I bends over at the top amplitude
def tt_points():
    points = []
    for line in (CASES / "points_tt.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            points.append(model.RectifierPoint(*map(float, line.split())))
    return points


# L-section elements of the same run
TT_MATCH = model.LSection(c_series=5.16335e-13, l_shunt=68.0e-9, r_shunt=13.0314)


def test_stage_from_known_chain():
    points = known_points()
    for p_in, high, low in zip(POWERS, points[0::2], points[1::2]):
        stage = model.stage_from_points(high, low)
        assert stage.vrec == true_vrec(p_in)
        assert stage.v_ref == V_REF
        assert stage.i_ref == pytest.approx(true_i_ref(p_in), rel=1e-12)
        assert stage.r_out == pytest.approx(true_r_out(p_in), rel=1e-9)
        assert (stage.rp, stage.cp) == (true_rp(p_in), true_cp(p_in))
        assert stage.p_in == pytest.approx(p_in, rel=1e-12)
        assert stage.efficiency == pytest.approx(true_efficiency(p_in), rel=1e-12)
        v_open = V_REF / 8 + true_i_ref(p_in) * true_r_out(p_in)
        assert stage.v_open() == pytest.approx(v_open, rel=1e-9)
        assert model.chain_current(stage.v_open(), stage.r_out, 0.6) == pytest.approx(true_current(p_in, 0.6), rel=1e-9)


def test_stage_power_and_efficiency_by_hand():
    # 0.5 V across 25 kohm takes 5 uW, and 1 uA into 1.25 V is 1.25 uW of it
    stage = model.Stage(vrec=0.5, v_ref=1.25, i_ref=1e-6, r_out=50e3, rp=25e3, cp=0.185e-12)
    assert stage.p_in == pytest.approx(5e-6, rel=1e-12)
    assert stage.efficiency == pytest.approx(0.25, rel=1e-12)


def test_stage_from_points_either_order():
    high = point(-18.0, 1.2, 2.0e-6, vrec=0.462, rp=16.3e3, cp=0.1845e-12)
    low = point(-18.0, 1.0, 2.4e-6, vrec=0.459, rp=15.9e3, cp=0.1846e-12)
    forward = model.stage_from_points(high, low)
    assert model.stage_from_points(low, high) == forward
    assert (forward.vrec, forward.rp, forward.cp) == (0.462, 16.3e3, 0.1845e-12)
    assert (forward.v_ref, forward.i_ref) == (1.2, 2.0e-6)
    assert forward.r_out == pytest.approx(0.2 / 0.4e-6 / 8, rel=1e-9)
    assert model.stage_from_points(high, low, stages=4).r_out == pytest.approx(2 * forward.r_out, rel=1e-12)


def test_stage_from_points_errors():
    with pytest.raises(ModelError):
        model.stage_from_points(point(-18.0, 1.2, 2.0e-6), point(-14.0, 1.0, 2.4e-6))
    with pytest.raises(ModelError):
        model.stage_from_points(point(-18.0, 1.2, 2.0e-6), point(-18.0, 1.2, 2.4e-6))
    with pytest.raises(ModelError):
        model.stage_from_points(point(-18.0, 1.2, 2.4e-6), point(-18.0, 1.0, 2.0e-6))
    with pytest.raises(ModelError):
        model.stage_from_points(point(-18.0, 1.0, 2.0e-6), point(-18.0, 1.2, 2.4e-6))
    with pytest.raises(ModelError):
        model.stage_from_points(point(-30.0, 1.2, -1e-9), point(-30.0, 1.0, 1e-8))


def test_stages_from_points_in_any_order():
    points = known_points()
    expected = model.stages_from_points(points)
    assert [stage.vrec for stage in expected] == list(AMPLITUDES)
    shuffler = random.Random(7)
    for _ in range(6):
        shuffled = points[:]
        shuffler.shuffle(shuffled)
        assert model.stages_from_points(shuffled) == expected
    assert model.stages_from_points(points[::-1]) == expected


def test_stages_from_points_errors():
    points = known_points()
    with pytest.raises(ModelError):
        model.stages_from_points(points[:2])
    with pytest.raises(ModelError):
        model.stages_from_points(points + [points[0]])
    with pytest.raises(ModelError):
        model.stages_from_points(points[:-1])
    shifted = points[:-2] + [model.RectifierPoint(p.pdbm, p.vout + 0.1, p.iout, p.vrec, p.rp, p.cp) for p in points[-2:]]
    with pytest.raises(ModelError):
        model.stages_from_points(shifted)
    tied = points[:2] + [model.RectifierPoint(p.pdbm, p.vout, p.iout, points[0].vrec, p.rp, p.cp) for p in points[2:4]]
    with pytest.raises(ModelError):
        model.stages_from_points(tied)


def test_stages_from_points_amplitude_falling_with_power():
    points = known_points()
    swapped = [model.RectifierPoint(p.pdbm, p.vout, p.iout, AMPLITUDES[1] if p.vrec == AMPLITUDES[0] else
                                    AMPLITUDES[0] if p.vrec == AMPLITUDES[1] else p.vrec, p.rp, p.cp)
               for p in points]
    with pytest.raises(ModelError):
        model.stages_from_points(swapped)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_interpolate_two_points_either_side():
    xs, ys = (1.0, 3.0), (2.0, 6.0)
    for x, y in ((0.0, 0.0), (1.0, 2.0), (2.0, 4.0), (3.0, 6.0), (5.0, 10.0)):
        assert model._interpolate(x, xs, ys) == pytest.approx(y, abs=1e-12)


def test_interpolate_reproduces_a_parabola():
    xs = (0.0, 1.0, 2.5, 4.0, 4.5)
    ys = [3 - 2 * x + 0.5 * x * x for x in xs]
    for x in (0.0, 0.5, 1.0, 1.7, 2.5, 3.2, 4.0, 4.2, 4.5):
        assert model._interpolate(x, xs, ys) == pytest.approx(3 - 2 * x + 0.5 * x * x, abs=1e-12)


def test_interpolate_straight_beyond_ends():
    # end segments of y = 3 - 2x + x^2/2: slope -1.5 below 1, slope 2.25 above 4
    xs = (0.0, 1.0, 2.5, 4.0, 4.5)
    ys = [3 - 2 * x + 0.5 * x * x for x in xs]
    assert model._interpolate(-1.0, xs, ys) == pytest.approx(3 + 1.5, abs=1e-12)
    assert model._interpolate(6.0, xs, ys) == pytest.approx(ys[-1] + 2.25 * 1.5, abs=1e-12)


def test_interpolate_through_points_and_continuous():
    xs = (0.1, 0.3, 0.5, 0.7, 0.9)
    ys = (4.2, 4.1, 5.4, 8.9, 9.6)
    for x, y in zip(xs, ys):
        assert model._interpolate(x, xs, ys) == pytest.approx(y, abs=1e-12)
        below = model._interpolate(x - 1e-9, xs, ys)
        above = model._interpolate(x + 1e-9, xs, ys)
        assert abs(below - y) < 1e-6 and abs(above - y) < 1e-6
    middle = model._interpolate(0.4, xs, ys)
    assert 4.1 < middle < 5.4


def test_interpolate_blend():
    # a quarter into (0.3, 0.5): 3/4 of the parabola centred on 0.3 and 1/4
    # of the one centred on 0.5
    xs = (0.1, 0.3, 0.5, 0.7, 0.9)
    ys = (4.2, 4.1, 5.4, 8.9, 9.6)
    left = np.polyval(np.polyfit(xs[0:3], ys[0:3], 2), 0.35)
    right = np.polyval(np.polyfit(xs[1:4], ys[1:4], 2), 0.35)
    assert model._interpolate(0.35, xs, ys) == pytest.approx(0.75 * left + 0.25 * right, abs=1e-9)
    first = np.polyval(np.polyfit(xs[0:3], ys[0:3], 2), 0.2)
    assert model._interpolate(0.2, xs, ys) == pytest.approx(first, abs=1e-9)
    last = np.polyval(np.polyfit(xs[2:5], ys[2:5], 2), 0.8)
    assert model._interpolate(0.8, xs, ys) == pytest.approx(last, abs=1e-9)
    with pytest.raises(ModelError):
        model._interpolate(0.4, (0.1,), (1.0,))


def test_rectifier_stage_order():
    stages = model.stages_from_points(tt_points())
    model.Rectifier(stages)
    with pytest.raises(ModelError):
        model.Rectifier(stages[::-1])
    with pytest.raises(ModelError):
        model.Rectifier(stages[:1])


# ----------------------------------------------------------------------------
# Rectifier
# ----------------------------------------------------------------------------

def test_rectifier_current_of_known_chain():
    rectifier = model.Rectifier(model.stages_from_points(known_points()))
    for p_in in (5e-8, 2e-7, 6e-7, 2e-6, 7e-6, 4e-5):
        stage = rectifier.stage(p_in)
        assert stage.i_ref == pytest.approx(true_i_ref(p_in), rel=1e-9)
        assert stage.r_out == pytest.approx(true_r_out(p_in), rel=1e-9)
        assert stage.rp == pytest.approx(true_rp(p_in), rel=1e-9)
        assert stage.cp == pytest.approx(true_cp(p_in), rel=1e-9)
        assert stage.vrec == pytest.approx(true_vrec(p_in), rel=1e-9)
        for v_out in (0.6, V_LOW, V_REF, 1.5):
            assert rectifier.current(p_in, v_out) == pytest.approx(true_current(p_in, v_out), rel=1e-9)
    with pytest.raises(ModelError):
        rectifier.stage(0.0)


def test_rectifier_input_power_fixed_point():
    rectifier = model.Rectifier(model.stages_from_points(known_points()))
    for p_in in POWERS:
        available = model.dbm_to_watt(true_pdbm(p_in))
        assert rectifier.input_power(available, MATCH) == pytest.approx(p_in, rel=1e-9)
        assert rectifier.amplitude(available, MATCH) == pytest.approx(true_vrec(p_in), rel=1e-9)
    for pdbm in (-25.0, -16.5, -5.0):
        available = model.dbm_to_watt(pdbm)
        p_in = rectifier.input_power(available, MATCH)
        delivered = model.match_efficiency(true_rp(p_in), true_cp(p_in), MATCH) * available
        assert delivered == pytest.approx(p_in, rel=1e-9)
        assert p_in < available
    with pytest.raises(ModelError):
        rectifier.input_power(0.0, MATCH)
    # Rp that rises as fast as P_in falls leaves the L-section no share to
    # deliver, so no power settles and the model gives no figure.
    with pytest.raises(ModelError, match="no input power settles"):
        rectifier.input_power(model.dbm_to_watt(-40.0), MATCH)


@pytest.mark.parametrize("v_out", [V_REF, V_LOW])
def test_rectifier_sensitivity_of_known_chain(v_out):
    rectifier = model.Rectifier(model.stages_from_points(known_points()))
    target = 1.2e-6
    p_in = power_for(lambda p: true_current(p, v_out) - target)
    expected = true_pdbm(p_in)

    predicted = rectifier.sensitivity(MATCH, target, v_out, low=-25.0)
    assert predicted == pytest.approx(expected, abs=1e-4)
    assert rectifier.output_current(expected, v_out, MATCH) == pytest.approx(target, rel=1e-5)
    assert rectifier.sensitivity(MATCH, 2 * target, v_out, low=-25.0) > predicted + 0.1


# The model bench characterises at 1.25 V and 1.15 V and never at the 1.2 V
# of the sensitivity, so the chain relation carries the prediction.
GRID_HIGH, GRID_LOW = 1.25, 1.15


def grid_points(high=GRID_HIGH, low=GRID_LOW):
    points = []
    for p_in in POWERS:
        for v_out in (high, low):
            points.append(model.RectifierPoint(true_pdbm(p_in), v_out, true_current(p_in, v_out),
                                               true_vrec(p_in), true_rp(p_in), true_cp(p_in)))
    return points


def test_sensitivity_from_a_grid_without_the_compared_point():
    points = grid_points()
    model.check_grid(points, 1.2)
    rectifier = model.Rectifier(model.stages_from_points(points))
    assert rectifier.v_ref == GRID_HIGH
    expected = true_pdbm(power_for(lambda p: true_current(p, 1.2) - 1.2e-6))
    # The efficiency into 1.25 V is not exactly a power law of P_in, which
    # its interpolation assumes.
    assert rectifier.sensitivity(MATCH, 1.2e-6, 1.2, low=-25.0) == pytest.approx(expected, abs=0.01)
    assert rectifier.output_current(expected, 1.2, MATCH) == pytest.approx(1.2e-6, rel=0.01)


def test_grid_output_resistance_sign():
    # A current taken at the wrong voltage of the pair would reverse the
    # chain's output resistance, which the stage relation refuses.
    swapped = [model.RectifierPoint(p.pdbm, GRID_HIGH + GRID_LOW - p.vout, p.iout, p.vrec, p.rp, p.cp)
               for p in grid_points()]
    with pytest.raises(ModelError, match="does not fall with the output voltage"):
        model.stages_from_points(swapped)


def test_grid_slope_of_known_chain():
    rectifier = model.Rectifier(model.stages_from_points(grid_points()))
    pdbm = true_pdbm(power_for(lambda p: true_current(p, 1.2) - 1.2e-6))
    step = 0.05
    low = power_for(lambda p: true_pdbm(p) - (pdbm - step))
    high = power_for(lambda p: true_pdbm(p) - (pdbm + step))
    expected = (math.log(true_current(high, 1.2)) - math.log(true_current(low, 1.2))) / (2 * step)
    assert rectifier.slope(pdbm, 1.2, MATCH) == pytest.approx(expected, rel=0.05)
    assert 0.3 < expected < 3


@pytest.mark.parametrize("voltages, message", [
    ((1.25, 1.2), "is the compared condition itself"),
    ((1.2, 1.15), "is the compared condition itself"),
    ((1.3, 1.25), "do not lie on both sides"),
    ((1.15, 1.0), "do not lie on both sides"),
    ((1.25,), "do not lie on both sides"),
])
def test_check_grid_refuses(voltages, message):
    points = [point(-18.0, volts, 2e-6) for volts in voltages] + grid_points()
    with pytest.raises(ModelError, match=message):
        model.check_grid(points, 1.2)


@pytest.mark.parametrize("held_out, message", [
    ([(-18.0, 1.22)], "lies on the grid"),
    ([(-19.0, 1.15)], "lies on the grid"),
    ([(-19.0, 1.2)], "is the compared condition itself"),
    ([(-21.0, 1.22)], "lies outside the grid"),
    ([(-19.0, 1.3)], "lies outside the grid"),
    ([], "no held-out points"),
])
def test_check_held_out_refuses(held_out, message):
    points = [point(pdbm, volts, 1e-6) for pdbm in (-20.0, -18.0, -8.0) for volts in (1.25, 1.15)]
    with pytest.raises(ModelError, match=message):
        model.check_held_out(points, held_out, 1.2)


def test_check_held_out_of_the_bench():
    points = [point(pdbm, volts, 1e-6) for pdbm, *voltages in bench.GRID for volts in voltages]
    model.check_held_out(points, bench.HELD_OUT, bench.SENSITIVITY_VOLTAGE)
    assert all(volts != bench.SENSITIVITY_VOLTAGE for _, volts in bench.HELD_OUT)


def test_held_out_error_known_answer():
    # 10% high on a slope of 0.5 per dB: ln(1.1) / 0.5 dB
    error = model.held_out_error(1.1e-6, 1e-6, 0.5)
    assert error["error_pct"] == pytest.approx(10.0, rel=1e-12)
    assert error["error_db"] == pytest.approx(0.190620, rel=1e-5)
    low = model.held_out_error(1e-6, 1.1e-6, 0.5)
    assert low["error_pct"] == pytest.approx(-9.0909, rel=1e-4)
    assert low["error_db"] == pytest.approx(-0.190620, rel=1e-5)
    for currents in ((0.0, 1e-6), (1e-6, -1e-9)):
        with pytest.raises(ModelError):
            model.held_out_error(*currents, 0.5)
    with pytest.raises(ModelError, match="does not rise with power"):
        model.held_out_error(1e-6, 1e-6, -0.5)


def test_check_grid_needs_points():
    with pytest.raises(ModelError, match="no rectifier points"):
        model.check_grid([], 1.2)


def test_rectifier_sensitivity_out_of_range():
    rectifier = model.Rectifier(model.stages_from_points(known_points()))
    with pytest.raises(ModelError):
        rectifier.sensitivity(MATCH, 1.2e-6, V_REF, low=-25.0, high=-22.0)
    with pytest.raises(ModelError):
        rectifier.sensitivity(MATCH, 1.2e-6, V_REF, low=-10.0, high=0.0)


def test_rectifier_tt_points():
    rectifier = model.Rectifier(model.stages_from_points(tt_points()))
    assert -21.0 < rectifier.sensitivity(TT_MATCH) < -18.0
    # The model's own amplitude differs from the simulated one by a few mV,
    # which moves the exponential current by several percent.
    for point_tt in tt_points()[0::2]:
        vrec = rectifier.amplitude(model.dbm_to_watt(point_tt.pdbm), TT_MATCH)
        assert vrec == pytest.approx(point_tt.vrec, rel=0.01)
        p_in = point_tt.vrec ** 2 / (2 * point_tt.rp)
        assert rectifier.current(p_in, V_REF) == pytest.approx(point_tt.iout, rel=1e-9)
        current = rectifier.output_current(point_tt.pdbm, V_REF, TT_MATCH)
        assert current == pytest.approx(point_tt.iout, rel=0.1)


# One tt run of the present model bench, held at 1.25 V and 1.15 V, and
# the sensitivity search of the same run at 1.2 V
def grid_tt_points():
    points = []
    for line in (CASES / "grid_tt.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            points.append(model.RectifierPoint(*map(float, line.split())))
    return points


GRID_TT_MATCH = model.LSection(c_series=5.16335e-13, l_shunt=68.0e-9, r_shunt=13.0314, c_bypass=1.46019e-15)
GRID_TT_SEARCH = -19.2415


def test_rectifier_tt_grid_against_search():
    points = grid_tt_points()
    model.check_grid(points, 1.2)
    rectifier = model.Rectifier(model.stages_from_points(points))
    predicted = rectifier.sensitivity(GRID_TT_MATCH, 1.2e-6, 1.2, low=-22.0, high=-8.0)
    assert predicted == pytest.approx(-19.188, abs=0.002)
    assert abs(predicted - GRID_TT_SEARCH) < 0.1
    # half the current is about 1.5 dB more power
    assert rectifier.sensitivity(GRID_TT_MATCH, 0.6e-6, 1.2, low=-24.0, high=-8.0) < predicted - 1.0


# Grid and held-out transistor runs of the model_check bench at each corner
def held_out_case(corner):
    grid, held = [], []
    match = None
    for line in (CASES / f"held_out_{corner}.txt").read_text().splitlines():
        words = line.split()
        if line.startswith("# match"):
            values = dict(zip(words[2::2], map(float, words[3::2])))
            match = model.LSection(**values)
        elif words and words[0] == "grid":
            grid.append(model.RectifierPoint(*map(float, words[1:])))
        elif words and words[0] == "held":
            held.append(tuple(map(float, words[1:])))
    return match, grid, held


HELD_OUT_ERRORS = {
    "tt":      (-1.85, -1.33, -1.13, -1.07),
    "ss_cold": (17.96, -4.81, 0.73, 0.89),
    "ff_hot":  (-7.56, -1.06, 0.24, 0.30),
}


@pytest.mark.parametrize("corner", list(HELD_OUT_ERRORS))
def test_held_out_errors_of_the_corners(corner):
    match, grid, held = held_out_case(corner)
    model.check_held_out(grid, [(pdbm, volts) for pdbm, volts, _ in held], 1.2)
    rectifier = model.Rectifier(model.stages_from_points(grid))
    errors = [100 * (rectifier.output_current(pdbm, volts, match) - current) / current for pdbm, volts, current in held]
    assert errors == pytest.approx(HELD_OUT_ERRORS[corner], abs=0.01)


def test_efficiency_over_the_ss_cold_grid():
    # 25% to 33% over 27 dB of power into Rp, with ln Rp nearly straight in ln P_in
    _, grid, _ = held_out_case("ss_cold")
    stages = model.stages_from_points(grid)
    assert [stage.efficiency for stage in stages] == pytest.approx([0.2485, 0.3337, 0.2661], abs=5e-4)
    assert [model.watt_to_dbm(stage.p_in) for stage in stages] == pytest.approx([-38.16, -28.13, -10.81], abs=0.01)
    slopes = [(math.log(b.rp) - math.log(a.rp)) / (math.log(b.p_in) - math.log(a.p_in))
              for a, b in zip(stages, stages[1:])]
    assert slopes == pytest.approx([-0.83, -0.84], abs=0.01)


def test_rectifier_tt_current_rises_with_power():
    rectifier = model.Rectifier(model.stages_from_points(tt_points()))
    currents = [rectifier.output_current(pdbm, V_REF, TT_MATCH) for pdbm in range(-40, 1)]
    assert all(a <= b for a, b in zip(currents, currents[1:]))


# ----------------------------------------------------------------------------
# Storage node
# ----------------------------------------------------------------------------

def test_node_time_constant():
    # t = C dV / I, 1 nF from 0 to 1.25 V at 1.2 uA
    time = model.node_time(0.0, 1.25, lambda v: 1e-9, lambda v: 1.2e-6)
    assert time == pytest.approx(1e-9 * 1.25 / 1.2e-6, rel=1e-12)
    assert model.node_time(1.25, 1.05, lambda v: 1e-9, lambda v: -2e-6) == pytest.approx(1e-9 * 0.2 / 2e-6, rel=1e-12)
    assert model.node_time(0.7, 0.7, lambda v: 1e-9, lambda v: -1.0) == 0.0


def test_node_time_rising_capacitance():
    # C = C0 (1 + V) is exact under Simpson's rule
    time = model.node_time(0.2, 1.2, lambda v: 0.5e-9 * (1 + v), lambda v: 1e-6)
    assert time == pytest.approx(0.5e-9 * (1.0 + (1.2 ** 2 - 0.2 ** 2) / 2) / 1e-6, rel=1e-12)


def test_node_time_resistive_discharge():
    # t = R C ln(V1 / V2), 1 Mohm from 1.25 V to 1.05 V
    time = model.node_time(1.25, 1.05, lambda v: 1e-9, lambda v: -v / 1e6)
    assert time == pytest.approx(1e6 * 1e-9 * math.log(1.25 / 1.05), rel=1e-9)
    # 1 uA in against the load: the node settles at 1 V and never reaches 0.9 V
    assert model.node_time(1.25, 0.9, lambda v: 1e-9, lambda v: 1e-6 - v / 1e6) == math.inf


def test_node_time_wrong_way():
    assert model.node_time(0.0, 1.25, lambda v: 1e-9, lambda v: -1e-6) == math.inf
    assert model.node_time(1.25, 1.05, lambda v: 1e-9, lambda v: 1e-6) == math.inf
    assert model.node_time(0.0, 1.25, lambda v: 1e-9, lambda v: 0.6e-6 - v * 1e-6) == math.inf


@pytest.mark.parametrize("steps", [401, 1, 0, -2])
def test_node_time_steps(steps):
    with pytest.raises(ModelError):
        model.node_time(0.0, 1.25, lambda v: 1e-9, lambda v: 1e-6, steps=steps)


def test_node_time_steps_even():
    time = model.node_time(0.0, 1.25, lambda v: 1e-9, lambda v: 1e-6, steps=2)
    assert time == pytest.approx(1.25e-3, rel=1e-12)


def test_storage_capacitance():
    storage = model.Storage([(1.0, 2e-9), (0.0, 1e-9)])
    assert storage.capacitance(0.25) == pytest.approx(1.25e-9, rel=1e-12)
    assert storage.capacitance(-1.0) == pytest.approx(1e-9, rel=1e-12)
    assert storage.capacitance(3.0) == pytest.approx(2e-9, rel=1e-12)

    table = [(0.5, 5.43e-10), (0.1, 4.25e-10), (1.7, 1.0235e-9), (0.9, 9.645e-10), (1.3, 1.0074e-9)]
    storage = model.Storage(table)
    for volts, farads in table:
        assert storage.capacitance(volts) == pytest.approx(farads, rel=1e-12)
    assert storage.capacitance(0.0) == pytest.approx(4.25e-10, rel=1e-12)
    assert storage.capacitance(2.0) == pytest.approx(1.0235e-9, rel=1e-12)
    assert 5.43e-10 < storage.capacitance(0.7) < 9.645e-10


@pytest.mark.parametrize("table", [[(1.0, 1e-9)], [(0.5, 1e-9), (1.0, 0.0)], [(0.5, -1e-9), (1.0, 1e-9)]])
def test_storage_errors(table):
    with pytest.raises(ModelError):
        model.Storage(table)


# ----------------------------------------------------------------------------
# Threshold yield
# ----------------------------------------------------------------------------

def test_normal_cdf():
    assert model.normal_cdf(0.0) == 0.5
    assert model.normal_cdf(1.0) == pytest.approx(0.8413447461, abs=1e-9)
    assert model.normal_cdf(-1.96) == pytest.approx(0.0249978951, abs=1e-9)
    assert model.normal_cdf(3.0) == pytest.approx(0.9986501020, abs=1e-9)


def test_sample_sigma():
    assert model.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)
    assert model.sample_sigma([1.25, 1.26]) == pytest.approx(0.01 / math.sqrt(2), rel=1e-9)
    assert model.sample_sigma([1.2] * 5) == 0.0
    with pytest.raises(ModelError):
        model.sample_sigma([1.25])


def test_threshold_sigma():
    assert model.threshold_sigma(3e-3, 4e-3) == pytest.approx(5e-3, rel=1e-12)
    assert model.threshold_sigma(0.0, 2e-3) == pytest.approx(2e-3, rel=1e-12)
    with pytest.raises(ModelError):
        model.threshold_sigma(-1e-3, 1e-3)
    with pytest.raises(ModelError):
        model.threshold_sigma(1e-3, -1e-3)


# Upper 1.15 V to 1.35 V, with the hysteresis and the lower threshold loose
LOOSE = model.Window(upper_min=1.15, upper_max=1.35, hysteresis_min=0.05, lower_min=0.5)


def test_threshold_yield_without_spread():
    assert model.threshold_yield(1.25, 1.05, 0.0, LOOSE) == 1.0
    assert model.threshold_yield(1.40, 1.20, 0.0, LOOSE) == 0.0
    assert model.threshold_yield(1.10, 0.90, 0.0, LOOSE) == 0.0


@pytest.mark.parametrize("k", [0.5, 1.0, 2.0, 3.0])
def test_threshold_yield_symmetric(k):
    sigma = 0.1 / k
    assert model.threshold_yield(1.25, 1.05, sigma, LOOSE) == pytest.approx(2 * model.normal_cdf(k) - 1, rel=1e-12)


def test_threshold_yield_off_centre():
    expected = model.normal_cdf(0.05 / 0.02) - model.normal_cdf(-0.15 / 0.02)
    assert model.threshold_yield(1.30, 1.092, 0.02, LOOSE) == pytest.approx(expected, rel=1e-12)


def test_threshold_yield_lower_binding():
    # lower/upper = 0.84, so a 1.0 V lower minimum asks for 1.0/0.84 V above
    window = model.Window(upper_min=1.15, upper_max=1.35, hysteresis_min=0.05, lower_min=1.0)
    least = 1.0 / 0.84
    expected = model.normal_cdf(0.1 / 0.03) - model.normal_cdf((least - 1.25) / 0.03)
    assert model.threshold_yield(1.25, 1.05, 0.03, window) == pytest.approx(expected, rel=1e-12)
    assert model.threshold_yield(1.18, 1.18 * 0.84, 0.0, window) == 0.0


def test_threshold_yield_hysteresis_binding():
    # 200 mV at a ratio of 0.84 asks for 1.25 V, so half the parts fail
    window = model.Window(upper_min=1.15, upper_max=1.35, hysteresis_min=0.2, lower_min=0.5)
    expected = model.normal_cdf(0.1 / 0.03) - 0.5
    assert model.threshold_yield(1.25, 1.05, 0.03, window) == pytest.approx(expected, rel=1e-9)
    shut = model.Window(upper_min=1.15, upper_max=1.35, hysteresis_min=0.3, lower_min=0.5)
    assert model.threshold_yield(1.25, 1.05, 0.03, shut) == 0.0


# The usable window: the start-up row's 1.2 V plus the comparator's 7 mV of
# overdrive below, the upper threshold row's 1.37 V above.
LIMITS = {"upper_threshold": {"min": 1.13, "max": 1.37}, "hysteresis": {"min": 150},
          "lower_threshold": {"min": 0.94}}


def test_usable_window_from_limits():
    window = model.usable_window(LIMITS, 1.2, 0.007)
    assert window.upper_min == pytest.approx(1.207, abs=1e-12)
    assert (window.upper_max, window.hysteresis_min, window.lower_min) == (1.37, 0.15, 0.94)


@pytest.mark.parametrize("hold, least", [(1.2, 1.207), (1.0, 1.13)])
def test_usable_window_takes_the_higher_bound(hold, least):
    assert model.usable_window(LIMITS, hold, 0.007).upper_min == pytest.approx(least, abs=1e-12)


@pytest.mark.parametrize("change", [
    lambda limits: limits.pop("hysteresis"),
    lambda limits: limits["upper_threshold"].pop("max"),
    lambda limits: limits["lower_threshold"].update(min="0.94"),
    lambda limits: limits["upper_threshold"].update(max=1.2),
])
def test_usable_window_unusable_limits(change):
    limits = {name: dict(row) for name, row in LIMITS.items()}
    change(limits)
    with pytest.raises(ModelError):
        model.usable_window(limits, 1.2, 0.007)


def test_threshold_yield_in_usable_window():
    # Centred in 1.207 V to 1.37 V with sigma a quarter of its width, two
    # sigma each side. The specification's 1.13 V bound would give 0.977.
    window = model.usable_window(LIMITS, 1.2, 0.007)
    centre, sigma = (1.207 + 1.37) / 2, (1.37 - 1.207) / 4
    assert model.threshold_yield(centre, 0.85 * centre, sigma, window) == pytest.approx(0.954500, abs=1e-5)
    assert model.threshold_yield(centre + sigma, 0.85 * (centre + sigma), sigma, window) == pytest.approx(
        model.normal_cdf(1) - model.normal_cdf(-3), abs=1e-9)


def test_threshold_yield_order():
    with pytest.raises(ModelError):
        model.threshold_yield(1.05, 1.25, 0.01, LOOSE)
    with pytest.raises(ModelError):
        model.threshold_yield(1.25, 0.0, 0.01, LOOSE)


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("18.5u", 18.5e-6), ("1Meg", 1e6), ("1MEG", 1e6), ("4.6346e-15", 4.6346e-15),
                                         ("10p", 10e-12), ("1m", 1e-3), ("2k", 2e3), ("0.13u", 0.13e-6),
                                         (".5n", 0.5e-9), ("3", 3.0), ("-2.5E3", -2.5e3), ("5fF", 5e-15)])
def test_si_value(text, value):
    assert model.si_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "", "u5", "1.2.3", "nan", "1u,", "{w}"])
def test_si_value_garbage(text):
    with pytest.raises(ModelError):
        model.si_value(text)


AREA_NETLIST = """\
* two cells
.SUBCKT Storage top gnd
XM1   gnd  top  gnd  gnd  sg13_hv_nmos  w=10u  l=5u   ng=2
XM2   gnd  top  gnd  gnd  sg13_hv_nmos  w=10u  l=5u
XC1   gnd  top  cap_cmim  w=8u  l=8u
XC2   gnd  top  cap_cmim  w=8u  l=8u
Cw    top  gnd  2f
.ENDS Storage

.subckt divider vdd tap gnd
XM1   tap  tap  vdd  vdd  sg13_hv_pmos  w=2u  l=0.5u
XC1   vdd  tap  cap_cmim  w=10u  l=10u
XC2   gnd  tap  cap_cmim  w=5u   l=5u
R1    vdd  tap  1Meg
.ends divider
"""


def test_device_areas():
    # storage: MOS 100 um2 under MIM 128 um2, divider: 1 + 125 um2
    areas = model.device_areas(AREA_NETLIST)
    assert set(areas) == {"storage", "divider"}
    assert areas["storage"] == pytest.approx(128.0, rel=1e-12)
    assert areas["divider"] == pytest.approx(126.0, rel=1e-12)
    assert model.device_areas(AREA_NETLIST, exclude=("divider",)) == {"storage": pytest.approx(128.0, rel=1e-12)}

    larger_mos = AREA_NETLIST.replace("w=8u  l=8u", "w=4u  l=4u")
    assert model.device_areas(larger_mos)["storage"] == pytest.approx(100.0, rel=1e-12)
    with pytest.raises(ModelError):
        model.device_areas("* no cells\nXM1 a b c d sg13_hv_nmos w=1u l=1u\n")



def test_instance_cells_counts_each_instance():
    netlist = (".subckt pmu vdd gnd\nXa vdd gnd reference\nXb vdd x gnd comparator\n"
               "Xc vdd y gnd comparator $ second\nR1 vdd gnd 1k\n.ends pmu\n.subckt comparator a b c\n.ends\n")
    assert model.instance_cells(netlist, "pmu") == ["reference", "comparator", "comparator"]
    with pytest.raises(model.ModelError, match="no subcircuit limiter"):
        model.instance_cells(netlist, "limiter")
    with pytest.raises(model.ModelError, match="has no instances"):
        model.instance_cells(".subckt pmu a\nR1 a 0 1\n.ends\n", "pmu")

def test_device_areas_ignore_comment_sizes():
    netlist = (".subckt comparator vdd inp tail gnd\n"
               "XMI1  o1  inp  tail  gnd  sg13_hv_nmos  w=2u  l=4u   $ gm/ID 28/V at 1.3 nA/um, L=5u\n"
               ".ends comparator\n")
    assert model.device_areas(netlist)["comparator"] == pytest.approx(8.0, rel=1e-12)


def test_device_areas_ignore_comment_words():
    netlist = AREA_NETLIST.replace("ng=2\n", "ng=2  $ MOS capacitor\n").replace("l=5u\nXC1", "l=5u  $ MOS capacitor\nXC1")
    assert model.device_areas(netlist)["storage"] == pytest.approx(128.0, rel=1e-12)


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

def test_figure():
    text = "Circuit: thresholds\nupper_v = 1.2489\nlower_v = 1.0512\n"
    assert bench.figure(text, "upper_v", "thresholds") == 1.2489
    assert bench.figure(text, "lower_v", "thresholds") == 1.0512


@pytest.mark.parametrize("text", ["lower_v = 1.05\n", "upper_v = 1.25\nupper_v = 1.26\n", "upper_v = nan\n",
                                  "upper_v = abc\n", "upper_v = inf\n", "upper_v =\n", ""])
def test_figure_unusable(text):
    with pytest.raises(BenchError, match="upper_7"):
        bench.figure(text, "upper_v", "upper_7")


def point_line(segment, iout, voltage, current, periods=3, samples=240):
    """A 'point' line from waveforms x(t) = Re{X exp(jwt)} averaged as the deck does."""
    time = np.arange(periods * samples) / (samples * model.F_RF)
    phase = OMEGA * time
    vdiff = (voltage * np.exp(1j * phase)).real
    icore = (current * np.exp(1j * phase)).real
    averages = [np.mean(vdiff * np.cos(phase)), np.mean(vdiff * np.sin(phase)),
                np.mean(icore * np.cos(phase)), np.mean(icore * np.sin(phase))]
    return f"point {segment} {iout:.9e} " + " ".join(f"{value:.9e}" for value in averages)


def test_parse_points_known_answer():
    cases = [(20e3, 0.185e-12, 0.46, 0.3, 2.0e-6, 1.2), (15e3, 0.19e-12, 0.45, -2.0, 2.4e-6, 1.0)]
    lines = ["Circuit: rectifier"]
    for segment, (rp, cp, amplitude, angle, iout, _) in enumerate(cases):
        voltage = amplitude * np.exp(1j * angle)
        lines.append(point_line(segment, iout, voltage, voltage * model.rectifier_admittance(rp, cp)))
    points = bench.parse_points("\n".join(lines) + "\n", "rectifier_2", -18.0, (1.2, 1.0))

    assert len(points) == 2
    for found, (rp, cp, amplitude, _, iout, vout) in zip(points, cases):
        assert (found.pdbm, found.vout) == (-18.0, vout)
        assert found.iout == pytest.approx(iout, rel=1e-8)
        assert found.vrec == pytest.approx(amplitude, rel=1e-8)
        assert found.rp == pytest.approx(rp, rel=1e-7)
        assert found.cp == pytest.approx(cp, rel=1e-7)


def test_parse_points_phasor_sign():
    # cos(wt) is the phasor 1 and sin(wt) the phasor -j. Both lines hold an
    # admittance of 1e-4 + 1e-3j S.
    for line in ("point 0 1e-6 0.5 0 5e-5 -5e-4", "point 0 1e-6 0 0.5 5e-4 5e-5"):
        found = bench.parse_points(line + "\n", "rectifier_1", -18.0, (1.2,))[0]
        assert found.vrec == pytest.approx(1.0, rel=1e-12)
        assert found.rp == pytest.approx(1e4, rel=1e-12)
        assert found.cp == pytest.approx(1e-3 / OMEGA, rel=1e-12)


GOOD_POINT = "point 0 2.0e-6 0.23 0.004 2.4e-5 -2.4e-4"


@pytest.mark.parametrize("text, voltages", [
    (GOOD_POINT + "\n", (1.2, 1.0)),
    ("", (1.2,)),
    ("point 0 2.0e-6 0.23 0.004 2.4e-5\n", (1.2,)),
    ("point 0 2.0e-6 0.23 abc 2.4e-5 -2.4e-4\n", (1.2,)),
    ("point 0 2.0e-6 0.23 0.004 2.4e-5 -2.4e-4x\n", (1.2,)),
    ("point 0 2.0e-6 0 0 2.4e-5 -2.4e-4\n", (1.2,)),
    ("point 0 2.0e-6 0.23 0.004 -2.4e-5 -2.4e-4\n", (1.2,)),
    ("point 0 2.0e-6 0.23 0.004 2.4e-5 2.4e-4\n", (1.2,)),
])
def test_parse_points_unusable(text, voltages):
    with pytest.raises(BenchError, match="rectifier_3"):
        bench.parse_points(text, "rectifier_3", -14.0, voltages)


HEADER = """\
* tt
.lib /opt/pdk/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/models/cornerRES.lib res_typ
.lib /opt/pdk/models/cornerCAP.lib cap_typ
.lib /opt/pdk/models/cornerHBT.lib hbt_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_mismatch_header():
    text = bench.mismatch_header(HEADER, 105)
    assert text.count("mos_tt_mismatch\n") == 2
    assert "res_typ_mismatch\n" in text and "cap_typ_mismatch\n" in text and "hbt_typ_mismatch\n" in text
    assert ".option seed=105 method=gear" in text
    assert "seed=1 " not in text
    assert bench.mismatch_header(HEADER, 101) != text


def test_mismatch_header_unusable():
    with pytest.raises(BenchError, match="MOS"):
        bench.mismatch_header("* tt\n.option seed=1\n.temp 27\n", 105)
    with pytest.raises(BenchError, match="seed"):
        bench.mismatch_header(HEADER.replace("seed=1 ", ""), 105)


def test_mismatch_header_needs_mos():
    header = "".join(line + "\n" for line in HEADER.splitlines() if "cornerMOS" not in line)
    with pytest.raises(BenchError, match="MOS"):
        bench.mismatch_header(header, 105)


# ----------------------------------------------------------------------------
# Transistor search and decks
# ----------------------------------------------------------------------------

SEARCH_LOG = """\
search run at -19.4175 dBm gives 1.10297E-06 A, halves 1.10238E-06 A and 1.10347E-06 A
search run at -19.2344 dBm gives 1.19822E-06 A, halves 1.19790E-06 A and 1.19851E-06 A
sensitivity_dbm = -19.2329
"""


def test_parse_search_known_answer():
    runs = bench.parse_search(SEARCH_LOG)
    assert [entry["pdbm"] for entry in runs] == [-19.4175, -19.2344]
    assert runs[0]["iout"] == pytest.approx(1.10297e-6, rel=1e-12)
    assert (runs[1]["early"], runs[1]["late"]) == (1.1979e-6, 1.19851e-6)
    assert bench.figure(SEARCH_LOG, "sensitivity_dbm", "search") == -19.2329


@pytest.mark.parametrize("text", ["", "sensitivity_dbm = -19.2\n",
                                  "search run at -19.4 dBm gives 1.1e-6 A\n",
                                  "search run at x dBm gives 1.1e-6 A, halves 1e-6 A and 1.2e-6 A\n"])
def test_parse_search_unusable(text):
    with pytest.raises(BenchError):
        bench.parse_search(text)


def test_unsettled_search_gives_no_figure():
    text = "search run at -19.4 dBm gives 1.1e-6 A, halves 1.0e-6 A and 1.2e-6 A\n" \
           "search stopped, unsettled at -19.4 dBm\n"
    with pytest.raises(BenchError, match="printed 0 lines 'sensitivity_dbm = number'"):
        bench.figure(text, "sensitivity_dbm", "search")


def test_deck_sets_first_search_values(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = bench.deck_text("sensitivity.sp", {"pa": "-17.1234", "slope": "0.4321"}, "* header")
    assert "\nset pa = -17.1234\n" in text
    assert "\nset slope = 0.4321\n" in text
    # the secant's own assignments inside the loop stay as they are
    assert "    set pa = $pb\n" in text
    with pytest.raises(BenchError, match="has no .param, let or set named nothing"):
        bench.deck_text("sensitivity.sp", {"nothing": 1}, "* header")


def test_model_grid_has_no_compared_point():
    for pdbm, *voltages in bench.GRID:
        assert bench.SENSITIVITY_VOLTAGE not in voltages
        assert min(voltages) < bench.SENSITIVITY_VOLTAGE < max(voltages)


# ----------------------------------------------------------------------------
# Bench parts
# ----------------------------------------------------------------------------

YIELD_LOGS = {
    "thresholds": "upper_v = 1.28\nlower_v = 1.09\n",
    "comparator": "vref_v = 0.6\nvbias_v = 0.4\npbias_v = 0.8\noffset_mv = 2.5\ndelay_us = 11\n",
    "noise": "op_vref = 0.601\ncmp_gain = 20\nvref_noise = 100e-6\ncmp_out_noise = 4e-3\n",
}


def test_yield_part_runs_alone(tmp_path, monkeypatch, capsys):
    runs = []

    def fake_run(folder, name, deck, values, header):
        runs.append(name)
        (folder / f"{name}.sp").write_text(header)
        if name.startswith("thresholds_"):
            seed = int(name.split("_")[1]) - 1000
            return f"upper_v = {1.28 + 0.002 * (seed - 5.5):.4f}\nlower_v = 1.09\n"
        return YIELD_LOGS[name]

    monkeypatch.setattr(bench, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    (tmp_path / "header.sp").write_text(HEADER)

    assert bench.main(["yield"]) == 0
    assert runs == ["thresholds"] + [f"thresholds_{seed}" for seed in range(1001, 1011)] + ["comparator", "noise"]
    record = json.loads((tmp_path / "model_yield.json").read_text())
    # signoff's mismatch rows draw seeds 1 to 30, so the model's own samples must not
    assert record["thresholds"]["mismatch_seeds"] == list(range(1001, 1011))
    assert not set(record["thresholds"]["mismatch_seeds"]) & set(range(1, 31))
    assert not (tmp_path / "model.json").exists()
    uppers = [1.28 + 0.002 * (seed - 5.5) for seed in range(1, 11)]
    assert record["thresholds"]["samples"] == 10
    assert record["thresholds"]["sigma_mismatch_mv"] == pytest.approx(model.sample_sigma(uppers) * 1e3, rel=1e-3)
    # 100 uV and 4 mV / 20 at the comparator, over a tap of 0.6 / 1.28
    assert record["thresholds"]["sigma_noise_mv"] == pytest.approx(0.4770, rel=1e-3)
    assert record["noise"]["comparator_noise_uv"] == pytest.approx(200.0)
    printed = capsys.readouterr().out
    assert bench.figure(printed, "threshold_yield", "yield") == pytest.approx(record["thresholds"]["yield"], rel=1e-5)
    assert "comparator_offset_mv" not in printed and "sensitivity_error_db" not in printed


def test_yield_part_fails_on_a_missing_figure(tmp_path, monkeypatch):
    def fake_run(folder, name, deck, values, header):
        (folder / f"{name}.sp").write_text(header)
        return YIELD_LOGS["thresholds"].replace("upper_v = 1.28\n", "") if name == "thresholds_1004" else \
            YIELD_LOGS.get(name, YIELD_LOGS["thresholds"])

    monkeypatch.setattr(bench, "run", fake_run)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "header.sp").write_text(HEADER)
    with pytest.raises(BenchError, match="thresholds_1004 run printed 0 lines 'upper_v"):
        bench.main(["yield"])
    assert not (tmp_path / "model_yield.json").exists()


def test_check_part_runs_alone(tmp_path, monkeypatch, capsys):
    runs = []
    points = grid_points()
    by_power = {}
    for entry in points:
        by_power.setdefault(entry.pdbm, []).append(entry)
    powers = sorted(by_power)
    held_out = ((0.5 * (powers[0] + powers[1]), 1.22), (0.5 * (powers[2] + powers[3]), 1.18))
    rectifier = model.Rectifier(model.stages_from_points(points))

    def fake_grid(folder, header, netlist):
        return MATCH, [(0.5, 1e-9), (1.5, 1e-9)], points, rectifier

    def fake_points(folder, name, header, pdbm, voltages):
        runs.append(name)
        # transistors 5% below the model at the first point, 2% above at the second
        share = 0.95 if name == "held_out_1" else 1.02
        return [model.RectifierPoint(pdbm, voltages[0], share * rectifier.output_current(pdbm, voltages[0], MATCH),
                                     0.5, 20e3, 0.185e-12)]

    monkeypatch.setattr(bench, "characterised_rectifier", fake_grid)
    monkeypatch.setattr(bench, "rectifier_points", fake_points)
    monkeypatch.setattr(bench, "HELD_OUT", held_out)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    (tmp_path / "header.sp").write_text(HEADER)
    (tmp_path / "cells.sp").write_text("* cells\n")

    assert bench.main(["check"]) == 0
    assert runs == ["held_out_1", "held_out_2"]
    record = json.loads((tmp_path / "model_check.json").read_text())
    assert record["corner"] == "ss_cold"
    assert [entry["error_pct"] for entry in record["held_out"]] == pytest.approx([100 / 0.95 - 100, 100 / 1.02 - 100])
    printed = capsys.readouterr().out
    assert bench.figure(printed, "model_current_error_pct", "check") == pytest.approx(5.263, rel=1e-3)
    errors_db = [math.log(1 / 0.95) / rectifier.slope(held_out[0][0], 1.22, MATCH),
                 math.log(1.02) / rectifier.slope(held_out[1][0], 1.18, MATCH)]
    assert [entry["error_db"] for entry in record["held_out"]] == pytest.approx([errors_db[0], -errors_db[1]])
    assert bench.figure(printed, "model_power_error_db", "check") == pytest.approx(max(errors_db), rel=1e-3)
    assert "sensitivity_error_db" not in printed and "threshold_yield" not in printed


def test_check_part_fails_on_a_dead_run(tmp_path, monkeypatch):
    points = grid_points()
    rectifier = model.Rectifier(model.stages_from_points(points))
    monkeypatch.setattr(bench, "characterised_rectifier", lambda *args: (MATCH, [], points, rectifier))
    monkeypatch.setattr(bench, "rectifier_points", lambda folder, name, header, pdbm, voltages:
                        [model.RectifierPoint(pdbm, voltages[0], 0.0, 0.5, 20e3, 0.185e-12)])
    monkeypatch.setattr(bench, "HELD_OUT", ((0.5 * (points[0].pdbm + points[2].pdbm), 1.22),))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.sp"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.sp"))
    monkeypatch.setenv("SIGNOFF_TEMP", "0")
    (tmp_path / "header.sp").write_text(HEADER)
    (tmp_path / "cells.sp").write_text("* cells\n")
    with pytest.raises(BenchError, match="held_out_1 run delivers no current"):
        bench.main(["check"])
    assert not (tmp_path / "model_check.json").exists()


def test_unknown_part_fails():
    with pytest.raises(BenchError, match="unknown arguments 'noise'"):
        bench.main(["noise"])
