# ============================================================================
# test_measure.py   Phase margin, device stress and data files
# ============================================================================

import math

import numpy as np
import pytest

from hoorf import measure

FREQUENCY = np.logspace(0, 9, 901)


def two_pole(gain, pole1, pole2):
    s = 2j * math.pi * FREQUENCY
    return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))


def analytic_margin(gain, pole1, pole2):
    # crossover of |T| = 1 solved by bisection on the exact magnitude
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


def write_loop(path, loop_gain):
    lines = ["frequency re im"]
    lines += [f"{f:.9e} {t.real:.9e} {t.imag:.9e}" for f, t in zip(FREQUENCY, loop_gain)]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, pole1, pole2", [(1000, 10, 1e5), (300, 100, 3e4), (50, 1e3, 2e4)])
def test_two_pole_margin(gain, pole1, pole2):
    expected, crossover = analytic_margin(gain, pole1, pole2)
    margin, found = measure.phase_margin(FREQUENCY, two_pole(gain, pole1, pole2))
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossover, rel=0.02)


def test_single_pole_is_ninety_degrees():
    margin, _ = measure.phase_margin(FREQUENCY, two_pole(1e4, 10, 1e15))
    assert margin == pytest.approx(90, abs=0.5)


def test_gain_doubled_moves_margin():
    # twice the gain must move crossover and margin visibly (a lost factor of 2)
    single, _ = measure.phase_margin(FREQUENCY, two_pole(1000, 10, 1e4))
    double, _ = measure.phase_margin(FREQUENCY, two_pole(2000, 10, 1e4))
    assert single - double > 5


def test_inverted_sign_fails():
    with pytest.raises(measure.MeasureError, match="sign"):
        measure.phase_margin(FREQUENCY, -two_pole(1000, 10, 1e5))


def test_no_crossover_fails():
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.phase_margin(FREQUENCY[:100], two_pole(1e6, 1e6, 1e7)[:100])


# ----------------------------------------------------------------------------
# Worst of several loops, in both orders
# ----------------------------------------------------------------------------

def test_worst_margin_in_both_orders(tmp_path):
    good = tmp_path / "loop_good.txt"
    poor = tmp_path / "loop_poor.txt"
    write_loop(good, two_pole(1000, 10, 1e5))
    write_loop(poor, two_pole(1000, 10, 1e3))
    expected, _ = analytic_margin(1000, 10, 1e3)
    for order in ([good, poor], [poor, good]):
        margin, source = measure.worst_phase_margin(order)
        assert margin == pytest.approx(expected, abs=0.5)
        assert source.endswith("loop_poor.txt")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such"):
        measure.worst_phase_margin([tmp_path / "absent.txt"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("frequency re im\n1 2 3\n10 nan-ish 3\n")
    with pytest.raises(measure.MeasureError, match="not a row of numbers"):
        measure.read_loop(path)


def test_short_row_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1 2 3\n10 2\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_loop(path)


def test_command_prints_worst_of_two_feeds(tmp_path, monkeypatch, capsys):
    write_loop(tmp_path / "loop_high.txt", two_pole(1000, 10, 1e5))
    write_loop(tmp_path / "loop_low.txt", two_pole(1000, 10, 1e3))
    expected, _ = analytic_margin(1000, 10, 1e3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["phase-margin", "loop_high.txt", "loop_low.txt"]) == 0
    line = capsys.readouterr().out.splitlines()[0]
    assert line.startswith("phase_margin_deg = ")
    assert float(line.split("=")[1]) == pytest.approx(expected, abs=0.5)


def test_command_fails_without_data(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["phase-margin", "loop_missing.txt"]) == 1
    assert "phase_margin_deg" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Rectifier stress
# ----------------------------------------------------------------------------

def quiet_chain(samples=50, step=0.15):
    # every stage output at k * step, coupled nodes midway, no RF
    voltages = {}
    for stage in range(1, 9):
        middle = (stage - 0.5) * step
        voltages[f"a{stage}"] = np.full(samples, middle)
        voltages[f"b{stage}"] = np.full(samples, middle)
        if stage < 8:
            voltages[f"n{stage}"] = np.full(samples, stage * step)
    voltages["out"] = np.full(samples, 8 * step)
    return voltages


def test_quiet_chain_stress_is_half_a_step():
    result = measure.rectifier_stress(quiet_chain())
    assert result["gate"][0] == pytest.approx(0.075)
    assert result["drain"][0] == pytest.approx(0.075)


def test_antiphase_swing_shows_as_gate_stress():
    # a and b swing in antiphase by 0.6 V peak: |Va - Vb| reaches 1.2 V,
    # twice the swing, and |Vds| reaches 0.6 V plus half a step
    voltages = quiet_chain(samples=200)
    phase = np.linspace(0, 4 * np.pi, 200)
    voltages["a5"] = voltages["a5"] + 0.6 * np.sin(phase)
    voltages["b5"] = voltages["b5"] - 0.6 * np.sin(phase)
    result = measure.rectifier_stress(voltages)
    assert result["gate"][0] == pytest.approx(1.2, abs=2e-3)
    assert result["gate"][1] == "a5-b5"
    assert result["drain"][0] == pytest.approx(0.675, abs=2e-3)


@pytest.mark.parametrize("first, second", [("a2", "b7"), ("b7", "a2")])
def test_worst_stage_in_both_orders(first, second):
    voltages = quiet_chain()
    voltages[first] = voltages[first] + 0.3
    voltages[second] = voltages[second] + 0.9
    result = measure.rectifier_stress(voltages)
    assert result["drain"][0] == pytest.approx(0.975)
    assert result["drain"][1].startswith(second)


def test_missing_node_fails():
    voltages = quiet_chain()
    del voltages["n4"]
    with pytest.raises(measure.MeasureError, match="n4"):
        measure.rectifier_stress(voltages)


def test_stress_file_window(tmp_path):
    voltages = quiet_chain(samples=4)
    names = [f"{side}{stage}" for stage in range(1, 9) for side in "ab"]
    names += [f"n{stage}" for stage in range(1, 8)] + ["out"]
    # a spike before the window start must not count
    rows = []
    for index, time in enumerate([0.0, 1e-9, 2e-9, 3e-9]):
        values = [voltages[name][index] for name in names]
        if index == 0:
            values[0] += 5.0
        rows.append(" ".join(f"{value:.6e}" for value in [time] + values))
    path = tmp_path / "stress.txt"
    path.write_text("time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    result = measure.rectifier_stress(measure.read_stress_file(path, start=0.5e-9))
    assert result["gate"][0] == pytest.approx(0.075)
    with pytest.raises(measure.MeasureError, match="no samples"):
        measure.read_stress_file(path, start=1e-6)


# ----------------------------------------------------------------------------
# Limiter stress
# ----------------------------------------------------------------------------

def quiet_limiter(samples=50):
    # the clamp's operating point near the knee, no ripple
    levels = {"sense": 1.50, "tap": 1.00, "d2": 0.50, "vref": 0.98,
              "tail": 0.70, "ctrl": 1.10, "md": 1.20}
    return {name: np.full(samples, level) for name, level in levels.items()}


def test_quiet_limiter_stress():
    # gate: the pair's gate to body is the input itself, tap (1.00 V) over vref
    result = measure.device_stress(measure.LIMITER_LV_DEVICES, quiet_limiter())
    assert result["gate"][0] == pytest.approx(1.00)
    assert result["gate"][1] == "XMip gb"
    # drain: md - tail = 0.50 V against ctrl - tail = 0.40 V and 0.50 V diodes
    assert result["drain"][0] == pytest.approx(0.50)


def test_tail_swing_shows_as_pair_stress():
    # the tail falls by 0.3 V peak: XMin's md - tail reaches 0.8 V, and a
    # sign taken the wrong way would give 0.2 V
    voltages = quiet_limiter(samples=200)
    phase = np.linspace(0, 4 * np.pi, 200)
    voltages["tail"] = voltages["tail"] - 0.3 * np.abs(np.sin(phase))
    result = measure.device_stress(measure.LIMITER_LV_DEVICES, voltages)
    assert result["drain"][0] == pytest.approx(0.8, abs=2e-3)
    assert result["drain"][1] == "XMin ds"
    assert result["gate"][0] == pytest.approx(1.0, abs=2e-3)


@pytest.mark.parametrize("high, label", [("vref", "XMin gb"), ("tap", "XMip gb")])
def test_worst_pair_input_in_both_orders(high, label):
    voltages = quiet_limiter()
    voltages["vref"] = np.full(50, 0.9)
    voltages["tap"] = np.full(50, 0.9)
    voltages[high] = np.full(50, 1.3)
    result = measure.device_stress(measure.LIMITER_LV_DEVICES, voltages)
    assert result["gate"][0] == pytest.approx(1.3)
    assert result["gate"][1] == label


def test_missing_limiter_node_fails():
    voltages = quiet_limiter()
    del voltages["tail"]
    with pytest.raises(measure.MeasureError, match="tail"):
        measure.device_stress(measure.LIMITER_LV_DEVICES, voltages)


def write_limiter(path, voltages, times):
    names = list(measure.LIMITER_NODES)
    rows = [" ".join(f"{value:.6e}" for value in [time] + [voltages[name][index] for name in names])
            for index, time in enumerate(times)]
    path.write_text("time " + " ".join(names) + "\n" + "\n".join(rows) + "\n")


def write_chain(path):
    voltages = quiet_chain(samples=3)
    names = [f"{side}{stage}" for stage in range(1, 9) for side in "ab"]
    names += [f"n{stage}" for stage in range(1, 8)] + ["out"]
    rows = [" ".join(f"{value:.6e}" for value in [time] + [voltages[name][index] for name in names])
            for index, time in enumerate([0.0, 1e-9, 2e-9])]
    path.write_text("\n".join(rows) + "\n")


def test_stress_command_prints_limiter_figures(tmp_path, monkeypatch, capsys):
    write_chain(tmp_path / "stress.txt")
    write_limiter(tmp_path / "limiter.txt", quiet_limiter(samples=3), [0.0, 1e-9, 2e-9])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["stress", "stress.txt", "--start", "0", "--limiter", "limiter.txt"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("*"))
    assert float(figures["lv_gate_stress_v"]) == pytest.approx(0.075)
    assert float(figures["limiter_lv_gate_stress_v"]) == pytest.approx(1.00)
    assert float(figures["limiter_lv_ds_stress_v"]) == pytest.approx(0.50)


def test_garbled_limiter_file_prints_nothing(tmp_path, monkeypatch, capsys):
    write_chain(tmp_path / "stress.txt")
    (tmp_path / "limiter.txt").write_text("time sense\n0 1.5 1.0\n1e-9 1.5 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["stress", "stress.txt", "--start", "0", "--limiter", "limiter.txt"]) == 1
    assert "stress_v" not in capsys.readouterr().out
    assert measure.main(["stress", "stress.txt", "--start", "0", "--limiter", "absent.txt"]) == 1
    assert "stress_v" not in capsys.readouterr().out


def test_stress_command_needs_limiter_file(tmp_path, monkeypatch, capsys):
    # the limiter file has a default name, and its absence is a failure
    write_chain(tmp_path / "stress.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["stress", "stress.txt", "--start", "0"]) == 1
    assert "stress_v" not in capsys.readouterr().out
    write_limiter(tmp_path / "limiter.txt", quiet_limiter(samples=3), [0.0, 1e-9, 2e-9])
    assert measure.main(["stress", "stress.txt", "--start", "0"]) == 0
    assert "limiter_lv_ds_stress_v = 0.5" in capsys.readouterr().out
