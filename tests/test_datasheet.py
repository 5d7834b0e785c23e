# ============================================================================
# test_datasheet.py   Datasheet from one sign-off run
# ============================================================================

import json
import shutil
from pathlib import Path

import pytest

from hoorf import datasheet

CASE = Path(__file__).parent / "cases" / "datasheet" / "signoff"
ROOT = Path(__file__).resolve().parents[1]
HEADER = "row,where,value,unit,netlist\n"


@pytest.fixture(scope="module")
def inputs():
    return datasheet.collect(CASE)


@pytest.fixture
def broken(tmp_path):
    copy = tmp_path / "signoff"
    shutil.copytree(CASE, copy)
    return copy


def write_values(path: Path, lines: list[str]) -> Path:
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def edit_model(folder: Path, corner: str, change, bench: str = "model") -> Path:
    path = folder / "hoorf" / "spec" / bench / corner / f"{bench}.json"
    model = json.loads(path.read_text())
    change(model)
    path.write_text(json.dumps(model))
    return path


# ----------------------------------------------------------------------------
# Computed figures
# ----------------------------------------------------------------------------

def test_window_yield_per_corner(inputs):
    table = {row["corner"]: (row["samples_met"], row["samples"]) for row in datasheet.agreement(inputs)}
    assert table == {"tt": (2, 3), "ss_cold": (2, 3), "ff_hot": (3, 3)}


WINDOW_LINES = [
    "upper_threshold_mismatch,tt sample 1,1.25,V,schematic",
    "upper_threshold_mismatch,tt sample 2,1.40,V,schematic",
    "lower_threshold_mismatch,tt sample 1,1.08,V,schematic",
    "lower_threshold_mismatch,tt sample 2,1.10,V,schematic",
    "hysteresis_mismatch,tt sample 1,170,mV,schematic",
    "hysteresis_mismatch,tt sample 2,300,mV,schematic",
]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_window_yield_counts_a_sample_out_in_either_order(tmp_path, inputs, order):
    path = write_values(tmp_path / "values.csv", WINDOW_LINES[::order])
    values = datasheet.read_values(path)
    assert datasheet.window_yield(values, inputs.rows, datasheet.THRESHOLD_ROWS, "tt", path) == (1, 2)


def test_window_yield_needs_every_row_of_a_sample(tmp_path, inputs):
    path = write_values(tmp_path / "values.csv", WINDOW_LINES[:-1])
    values = datasheet.read_values(path)
    with pytest.raises(datasheet.DatasheetError, match="hysteresis_mismatch has no value for tt sample 2"):
        datasheet.window_yield(values, inputs.rows, datasheet.THRESHOLD_ROWS, "tt", path)


SUMMARY_LINES = [
    "upper_threshold,ss_cold,1.21,V,schematic",
    "upper_threshold,tt,1.28,V,schematic",
    "upper_threshold,ff_hot,1.33,V,schematic",
]


@pytest.mark.parametrize("order", [1, -1], ids=["forward", "reversed"])
def test_summary_takes_extremes_and_typical_corner(tmp_path, inputs, order):
    values = datasheet.read_values(write_values(tmp_path / "values.csv", SUMMARY_LINES[::order]))
    assert datasheet.summary(values, inputs.corners) == (1.21, 1.28, 1.33)


def test_mismatch_row_is_typical_at_its_mean(inputs):
    line = datasheet.spec_line(inputs, "upper_threshold_mismatch")
    assert (line.low, line.typical, line.high) == ("1.24", "1.31", "1.38")
    assert line.condition == "3 mismatch samples at each of tt, ss_cold and ff_hot"
    assert (line.limit, line.status, line.source) == ("1.13 to 1.37", "not met", "schematic")


def test_crossed_row_names_its_temperatures(inputs):
    line = datasheet.spec_line(inputs, "lower_threshold_crossed")
    assert line.condition == "0 C and 70 C at each of tt, ss_cold and ff_hot"
    assert (line.low, line.typical, line.high) == ("1.021", "", "1.137")


def test_crossed_mismatch_row_names_samples_and_temperatures(inputs):
    line = datasheet.spec_line(inputs, "upper_threshold_crossed_mismatch")
    assert line.condition == "3 mismatch samples at 0 C and 70 C at each of ss_cold and ff_hot"
    assert (line.low, line.typical, line.high) == ("1.23", "", "1.35")
    assert (line.status, line.run) == ("met", "hoorf, thresholds")


@pytest.mark.parametrize("where, found", [
    ("ss_cold temp=0 sample 3", ("ss_cold", 3, (("temp", "0"),))),
    ("tt sample 12", ("tt", 12, ())),
    ("ff_hot temp=70", ("ff_hot", None, (("temp", "70"),))),
])
def test_where_of_a_value(where, found):
    assert datasheet.parse_where(where, Path("values.csv"), 2) == found


@pytest.mark.parametrize("where", ["ss_cold temp=0 sample x", "ss_cold sample 3 temp=0", "tt sample", "tt temp"])
def test_garbled_where_fails(where):
    with pytest.raises(datasheet.DatasheetError, match="can't read where"):
        datasheet.parse_where(where, Path("values.csv"), 2)


def test_yield_comes_from_its_own_bench(inputs):
    line = [line for line in datasheet.model_lines(inputs) if line.parameter == "Threshold yield"][0]
    assert (line.low, line.typical, line.high, line.run) == ("97", "98.5", "99", "hoorf, model_yield")
    offset = [line for line in datasheet.model_lines(inputs) if line.parameter == "Comparator offset"][0]
    assert offset.run == "hoorf, model"
    assert [row["yield_model"] for row in datasheet.agreement(inputs)] == [0.985, 0.97, 0.99]


def test_model_row_is_labelled_model(inputs):
    assert datasheet.spec_line(inputs, "model_agreement").source == "model"
    assert datasheet.spec_line(inputs, "rectifier_current").source == "extracted"


def test_stretch_rows_take_status_from_their_figures(inputs, broken):
    assert datasheet.spec_line(inputs, "sensitivity").status == "stretch, met"
    assert datasheet.spec_line(inputs, "extracted_current_change").status == "stretch, met"
    values = broken / "hoorf" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("sensitivity,tt,-19.24,", "sensitivity,tt,-17.5,"))
    assert datasheet.spec_line(datasheet.collect(broken), "sensitivity").status == "stretch, missed"


def test_model_against_cycle_bench(inputs):
    tt = datasheet.agreement(inputs)[0]
    assert tt["corner"] == "tt"
    assert (tt["charge_model_us"], tt["charge_bench_us"]) == (0.9, 0.883)
    assert tt["charge_change_pct"] == pytest.approx(100 * (0.9 - 0.883) / 0.883)
    assert tt["discharge_model_us"] == 185.4
    assert tt["discharge_change_pct"] == pytest.approx(100 * (185.4 - 173.852) / 173.852)
    assert (tt["model_dbm"], tt["transistor_dbm"], tt["error_db"]) == (-19.3, -19.23, 0.07)


def test_run_folder_settings(inputs):
    assert inputs.cycle_pdbm == -8
    assert inputs.powerup_pdbm == -8
    assert inputs.max_pdbm == 0
    assert inputs.target_ua == pytest.approx(1.2)
    assert inputs.target_v == 1.2
    assert inputs.cycles["tt"]["release_v"] == 1.07074


def test_wave_columns(inputs):
    time, vstore, vload = inputs.wave
    assert len(time) == len(vstore) == len(vload) == 39
    assert max(vload) == pytest.approx(1.283)


def test_top_level_ports():
    ports = datasheet.read_ports(ROOT / "circuits" / "harvester.spice", "harvester")
    assert ports == ["antp", "antn", "rfp", "rfn", "vstore", "vload", "vref", "ready", "gnd"]


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------

def test_document_names_generator_and_run(inputs):
    text = datasheet.document(inputs, "run X")
    assert text.splitlines()[0] == ".. Generated by hoorf/datasheet.py (make datasheet) from run X. Do not edit."
    assert text.count("Generated by hoorf/datasheet.py (make datasheet) from run X.") == 5
    for title in ("1. Design", "2. Operation", "2.4 Dips of the node", "2.5 Limiting", "3. Electrical characteristics",
                  "4. Typical characteristics", "4.5 Rectifier layout"):
        assert f"\n{title}\n" in text


def test_document_figures_come_from_inputs(inputs):
    text = datasheet.document(inputs, "run X")
    assert "load is connected at\n1.275 V and released at 1.09 V" in text
    assert "enabled 11.08 us\nlater" in text
    assert "with VSTORE at 1.071 V" in text
    assert "below 1.6 V with up to -8 dBm" in text
    assert "quiescent current (24.7 nA typical" in text


def test_maximum_input_power_takes_the_worst_corner(inputs):
    # max_power_node is 1.48, 1.54 and 1.43 V in the case, so the worst is
    # ss_cold's, whichever corner comes first.
    text = " ".join(datasheet.document(inputs, "run X").split())
    assert "The maximum input power is 0 dBm available." in text
    assert "VSTORE is at 1.54 V or less" in text
    assert "at most 1.46 V between gate and any other terminal" in text
    assert "sense diodes at most 1.037 V and 0.5179 V" in text
    assert "against ratings of 1.65 V and 1.5 V" in text
    assert "The limiter's sg13_hv devices see at most 1.6 V against 3.3 V." in text
    assert "That figure is the node itself" in text


def test_limiter_current_stands_beside_the_quiescent_current(inputs):
    text = " ".join(datasheet.document(inputs, "run X").split())
    assert "quiescent current (24.7 nA typical, quiescent testbench), the limiter's own 3.998 nA" in text


def test_missing_limiter_current_fails(broken):
    (broken / "hoorf" / "spec" / "quiescent" / "tt" / "run.log").write_text("iq_na = 24.6985\n")
    with pytest.raises(datasheet.DatasheetError, match="no line 'limiter_iq_na = number'"):
        datasheet.collect(broken)


def test_missing_soa_deck_fails(broken):
    (broken / "hoorf" / "spec" / "soa" / "tt" / "run.sp").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no such deck"):
        datasheet.collect(broken)


def test_prose_sensitivity_is_the_tables(inputs):
    # The model bench's own transistor search gives another figure at tt,
    # and the prose must quote the sensitivity row's.
    assert inputs.models["tt"]["sensitivity"]["transistor_dbm"] != -19.24
    text = datasheet.document(inputs, "run X")
    assert "-19.24 dBm available (sensitivity testbench, extracted" in text
    assert datasheet.spec_line(inputs, "sensitivity").typical == "-19.24"


def test_prose_sensitivity_needs_its_row(inputs):
    values = [value for value in inputs.values if value.row != "sensitivity"]
    bare = datasheet.Inputs(**{**inputs.__dict__, "values": values})
    with pytest.raises(datasheet.DatasheetError, match="0 values of sensitivity at tt"):
        datasheet.prose_figures(bare)


def test_model_prose_gives_window_and_grid(inputs):
    text = datasheet.document(inputs, "run X")
    assert "upper\nthreshold from 1.207 V" in text
    assert "to 1.37 V, a hysteresis of\nat least 150 mV and a lower threshold of at least\n0.94 V" in text


def test_template_field_without_value_fails(inputs, tmp_path):
    template = tmp_path / "datasheet.rst.in"
    template.write_text("$run and $no_such_field\n")
    with pytest.raises(datasheet.DatasheetError, match="field 'no_such_field' has no value"):
        datasheet.document(inputs, "run X", template=template)


def test_missing_template_fails(inputs, tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no datasheet template"):
        datasheet.document(inputs, "run X", template=tmp_path / "none.rst.in")


def test_table_cells_escape_rst_marks():
    assert datasheet.cell("Largest |Vgs| * 2") == r"Largest \|Vgs\| \* 2"
    assert datasheet.cell("") == " "


def test_row_without_figure_is_written_down(inputs):
    line = datasheet.spec_line(inputs, "slow_charge_partial")
    assert (line.typical, line.status) == ("no figure", "not met")


def test_met_row_without_figure_fails(inputs):
    values = [value for value in inputs.values if value.row != "hysteresis"]
    bare = datasheet.Inputs(**{**inputs.__dict__, "values": values})
    with pytest.raises(datasheet.DatasheetError, match="no value of hysteresis, which the report marks met"):
        datasheet.spec_line(bare, "hysteresis")


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_report_fails(broken):
    (broken / "skewed" / "report.json").unlink()
    with pytest.raises(datasheet.DatasheetError, match="skewed/report.json: no such report"):
        datasheet.collect(broken)


def test_missing_model_folder_fails(broken):
    shutil.rmtree(broken / "hoorf" / "spec" / "model" / "ss_cold")
    with pytest.raises(datasheet.DatasheetError, match="no run folder of bench model at ss_cold"):
        datasheet.collect(broken)


def test_missing_model_key_fails(broken):
    edit_model(broken, "ff_hot", lambda model: model["sensitivity"].pop("error_db"))
    with pytest.raises(datasheet.DatasheetError, match=r"ff_hot/model.json: no key 'sensitivity.error_db'"):
        datasheet.collect(broken)


def test_garbled_model_value_fails(broken):
    edit_model(broken, "tt", lambda model: model["curve"][2].update(iout_ua="1.3 uA"))
    with pytest.raises(datasheet.DatasheetError, match=r"'curve\[2\].iout_ua' is not a finite number"):
        datasheet.collect(broken)


def test_model_of_wrong_corner_fails(broken):
    edit_model(broken, "ss_cold", lambda model: model.update(corner="tt"))
    with pytest.raises(datasheet.DatasheetError, match="'corner' is tt, not ss_cold"):
        datasheet.collect(broken)


def test_missing_yield_folder_fails(broken):
    shutil.rmtree(broken / "hoorf" / "spec" / "model_yield" / "ff_hot")
    with pytest.raises(datasheet.DatasheetError, match="no run folder of bench model_yield at ff_hot"):
        datasheet.collect(broken)


def test_missing_yield_key_fails(broken):
    edit_model(broken, "tt", lambda spread: spread["thresholds"].pop("yield"), "model_yield")
    with pytest.raises(datasheet.DatasheetError, match=r"tt/model_yield.json: no key 'thresholds.yield'"):
        datasheet.collect(broken)


def test_garbled_noise_estimate_fails(broken):
    edit_model(broken, "ss_cold", lambda spread: spread["noise"].update(is_estimate="yes"), "model_yield")
    with pytest.raises(datasheet.DatasheetError, match="'noise.is_estimate' is not true or false"):
        datasheet.collect(broken)


def test_yield_of_wrong_corner_fails(broken):
    path = edit_model(broken, "ff_hot", lambda spread: spread.update(corner="ss_cold"), "model_yield")
    with pytest.raises(datasheet.DatasheetError, match=f"{path}: 'corner' is ss_cold, not ff_hot"):
        datasheet.collect(broken)


def test_model_without_cycle_power_fails(broken):
    edit_model(broken, "tt", lambda model: model.update(charge_us=[model["charge_us"][1]]))
    with pytest.raises(datasheet.DatasheetError, match="no entry at -8 dBm"):
        datasheet.agreement(datasheet.collect(broken))


def test_truncated_model_fails(broken):
    path = broken / "hoorf" / "spec" / "model" / "tt" / "model.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(datasheet.DatasheetError, match="not JSON"):
        datasheet.collect(broken)


def test_garbled_value_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["upper_threshold,tt,1.2x,V,schematic"])
    with pytest.raises(datasheet.DatasheetError, match="line 2: value '1.2x' of upper_threshold is not a number"):
        datasheet.read_values(path)


def test_unknown_netlist_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", ["upper_threshold,tt,1.2,V,drawn"])
    with pytest.raises(datasheet.DatasheetError, match="netlist 'drawn' is not one of"):
        datasheet.read_values(path)


def test_configured_netlist_is_extracted(tmp_path):
    path = write_values(tmp_path / "values.csv", ["rectifier_current,tt,9.4,uA,configured",
                                                  "rectifier_current,ss_cold,8.1,uA,layout"])
    assert [value.netlist for value in datasheet.read_values(path)] == ["extracted", "extracted"]


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nupper_threshold,1.2\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.read_values(path)


def test_cycle_log_without_figure_fails(broken):
    log = broken / "hoorf" / "spec" / "cycle" / "ff_hot" / "run.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("discharge_us")))
    with pytest.raises(datasheet.DatasheetError, match="ff_hot/run.log: no line 'discharge_us = number'"):
        datasheet.collect(broken)


def test_garbled_wave_fails(broken):
    wave = broken / "hoorf" / "spec" / "cycle" / "tt" / "cycle_wave.txt"
    wave.write_text(wave.read_text() + " 4e-3 1.07 4e-3\n")
    with pytest.raises(datasheet.DatasheetError, match="3 columns, not 4"):
        datasheet.collect(broken)


def test_missing_wave_fails(broken):
    (broken / "hoorf" / "spec" / "cycle" / "tt" / "cycle_wave.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="cycle_wave.txt: no such waveform"):
        datasheet.collect(broken)


def test_deck_without_power_fails(broken):
    (broken / "hoorf" / "spec" / "powerup" / "tt" / "run.sp").write_text("HOORF power-up\n.end\n")
    with pytest.raises(datasheet.DatasheetError, match="no antenna pdbm in the deck"):
        datasheet.collect(broken)


# ----------------------------------------------------------------------------
# Held-out points
# ----------------------------------------------------------------------------

def test_held_out_table(inputs):
    text = datasheet.document(inputs, "run X")
    table = text[text.index("Error (dB)"):]
    # ss_cold's -19 dBm case point: 0.150 uA against 0.125 uA is 20% high,
    # ln(1.2) / 1.3 per dB
    assert "* - ss_cold\n     - -19\n     - 1.18\n     - 0.125\n     - 0.15\n     - +20.0\n     - +0.140" in table
    assert "* - ff_hot\n     - -19\n     - 1.18\n     - 1.31\n     - 1.21\n     - -7.6\n     - -0.122" in table
    assert table.index("* - tt") < table.index("* - ss_cold") < table.index("* - ff_hot")
    assert "at 4 points that lie on none of its grids" in " ".join(text.split())


def test_held_out_row_takes_its_figures(inputs):
    line = datasheet.spec_line(inputs, "model_held_out")
    assert (line.low, line.typical, line.high, line.unit) == ("0.0357", "0.0357", "0.1402", "dB")
    assert line.run == "hoorf, model_check"


def test_missing_check_folder_fails(broken):
    shutil.rmtree(broken / "hoorf" / "spec" / "model_check" / "ss_cold")
    with pytest.raises(datasheet.DatasheetError, match="no run folder of bench model_check at ss_cold"):
        datasheet.collect(broken)


def test_check_error_must_follow_its_currents(broken):
    # a swapped sign of the error no longer matches the two currents
    edit_model(broken, "tt", lambda check: check["held_out"][1].update(error_pct=-check["held_out"][1]["error_pct"]),
               "model_check")
    with pytest.raises(datasheet.DatasheetError, match=r"held_out\[1\].error_pct' is 1.35135"):
        datasheet.collect(broken)


def test_check_point_on_the_grid_fails(broken):
    edit_model(broken, "ff_hot", lambda check: check["held_out"][0].update(pdbm=-18.0), "model_check")
    with pytest.raises(datasheet.DatasheetError, match="at -18 dBm and 1.18 V lies on the model's grid"):
        datasheet.collect(broken)


def test_garbled_check_fails(broken):
    edit_model(broken, "tt", lambda check: check["held_out"][2].update(model_ua="9.3"), "model_check")
    with pytest.raises(datasheet.DatasheetError, match=r"'held_out\[2\].model_ua' is not a finite number"):
        datasheet.collect(broken)
    edit_model(broken, "tt", lambda check: check.pop("held_out"), "model_check")
    with pytest.raises(datasheet.DatasheetError, match="no key 'held_out'"):
        datasheet.collect(broken)


def test_check_of_wrong_corner_fails(broken):
    path = edit_model(broken, "tt", lambda check: check.update(corner="ff_hot"), "model_check")
    with pytest.raises(datasheet.DatasheetError, match=f"{path}: 'corner' is ff_hot, not tt"):
        datasheet.collect(broken)


# ----------------------------------------------------------------------------
# Mismatch seeds
# ----------------------------------------------------------------------------

def test_yield_is_compared_with_other_seeds(inputs):
    table = datasheet.agreement(inputs)
    for row in table:
        assert row["model_seeds"] == list(range(1001, 1011))
        assert row["sample_seeds"] == [1, 2, 3]
    text = datasheet.document(inputs, "run X")
    assert "* - ss_cold\n     - 97.0\n     - 1001 to 1010\n     - 2 of 3\n     - 66.7\n     - 1 to 3" in text
    assert "samples with seeds 1001 to 1010, so the\ncompared samples are never" in text


def test_deck_seed():
    assert datasheet.span([3, 1, 2, 4]) == "1 to 4"
    assert datasheet.span([1, 3]) == "1 and 3"


def test_shared_seed_fails(broken):
    def share(spread):
        spread["thresholds"]["mismatch_seeds"][4] = 2

    edit_model(broken, "ss_cold", share, "model_yield")
    folder = broken / "hoorf" / "spec" / "model_yield" / "ss_cold"
    (folder / "thresholds_2.sp").write_text("* sample\n.option seed=2 reltol=1e-4\n")
    with pytest.raises(datasheet.DatasheetError, match="at ss_cold the model_yield testbench and the compared "
                                                       "samples share seeds 2"):
        datasheet.agreement(datasheet.collect(broken))


def test_sample_deck_with_another_seed_fails(broken):
    deck = broken / "hoorf" / "spec" / "thresholds" / "tt_sample_2" / "run.sp"
    deck.write_text(deck.read_text().replace("seed=2 ", "seed=1005 "))
    with pytest.raises(datasheet.DatasheetError, match="thresholds tt sample 2 ran with seed 1005"):
        datasheet.agreement(datasheet.collect(broken))


def test_missing_sample_deck_fails(broken):
    shutil.rmtree(broken / "hoorf" / "spec" / "thresholds" / "ff_hot_sample_3")
    with pytest.raises(datasheet.DatasheetError, match="no run folder of bench thresholds at ff_hot_sample_3"):
        datasheet.agreement(datasheet.collect(broken))


def test_model_deck_must_match_its_listed_seed(broken):
    deck = broken / "hoorf" / "spec" / "model_yield" / "tt" / "thresholds_1007.sp"
    deck.write_text(deck.read_text().replace("seed=1007", "seed=7"))
    with pytest.raises(datasheet.DatasheetError, match="but the decks ran with"):
        datasheet.collect(broken)
    deck.write_text("HOORF thresholds\n.option reltol=1e-4\n.end\n")
    with pytest.raises(datasheet.DatasheetError, match="0 .option lines set a seed, not one"):
        datasheet.collect(broken)


@pytest.mark.parametrize("seeds, message", [
    (["1001"] + list(range(1002, 1011)), "not a positive integer"),
    (list(range(1001, 1010)), "9 distinct seeds for 10 samples"),
    ([1001] * 10, "1 distinct seeds|10 distinct seeds"),
])
def test_garbled_model_seeds_fail(broken, seeds, message):
    edit_model(broken, "ff_hot", lambda spread: spread["thresholds"].update(mismatch_seeds=seeds), "model_yield")
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.collect(broken)


def test_load_enable_against_cycle_bench(inputs):
    tt = datasheet.agreement(inputs)[0]
    assert (tt["enable_model_us"], tt["enable_bench_us"]) == (12.0, 11.078)
    assert tt["enable_change_pct"] == pytest.approx(100 * (12.0 - 11.078) / 11.078)


def test_missing_layout_picture_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no layout picture"):
        datasheet.collect(CASE, layout=tmp_path / "rectifier_layout.png")


def test_main_exits_nonzero_naming_the_path(broken, tmp_path, capsys):
    (broken / "hoorf" / "spec" / "values.csv").unlink()
    assert datasheet.main([str(broken), "--run", "none", "--out", str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("datasheet: ") and "values.csv: no such file" in error
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def test_plots_are_small_and_say_where_they_come_from(inputs, tmp_path):
    paths = datasheet.plot_all(inputs, tmp_path, "run Z")
    assert [path.name for path in paths] == list(datasheet.PLOTS.values())
    for path in paths:
        data = path.read_bytes()
        assert data.startswith(b"\x89PNG")
        assert len(data) < 80_000
        assert b"Generated by hoorf/datasheet.py (make datasheet) from run Z. Do not edit." in data
