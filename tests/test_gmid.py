# ============================================================================
# test_gmid.py   gm/ID table arithmetic and sweep reading
# ============================================================================

import numpy as np
import pytest

from hoorf import gmid

THERMAL_VOLTAGE = 0.025852
SLOPE = 1.4


def synthetic_curve(scale=1.0):
    # subthreshold device: ID = I0 exp(Vgs / (n UT)), so gm/ID = 1 / (n UT) exactly
    vgs = np.arange(0.0, 0.4, 0.005)
    current = scale * 1e-12 * np.exp(vgs / (SLOPE * THERMAL_VOLTAGE))
    return gmid.Curve(1.0, vgs, current, current * 1.001)


def test_subthreshold_gm_id():
    rows = gmid.table_rows(synthetic_curve())
    inner = [row[3] for row in rows[1:-1]]
    assert np.allclose(inner, 1 / (SLOPE * THERMAL_VOLTAGE), rtol=5e-3)


def test_current_density_and_gain():
    rows = gmid.table_rows(synthetic_curve(), width_um=2.0, vds_step=0.01)
    middle = rows[40]
    vgs = middle[1]
    assert middle[2] == pytest.approx(1e-12 * np.exp(vgs / (SLOPE * THERMAL_VOLTAGE)) / 2.0, rel=1e-9)
    # gds = 0.001 ID / 10 mV, so gm/gds = (gm/ID) * 10
    assert middle[4] == pytest.approx(10 / (SLOPE * THERMAL_VOLTAGE), rel=5e-3)


def test_pmos_sign_is_folded():
    curve = synthetic_curve()
    negative = gmid.Curve(curve.l_um, curve.vgs, -curve.id_low, -curve.id_high)
    assert gmid.table_rows(negative) == gmid.table_rows(curve)


def test_lookup_picks_nearest():
    rows = [(1.0, 0.1, 1e-9, 25.0, 100.0), (1.0, 0.2, 1e-8, 20.0, 90.0), (2.0, 0.2, 1e-8, 24.0, 90.0)]
    assert gmid.lookup(rows, 1.0, 24.0)[3] == 25.0
    assert gmid.lookup(list(reversed(rows)), 1.0, 21.0)[3] == 20.0
    with pytest.raises(gmid.SweepError):
        gmid.lookup(rows, 5.0, 20.0)


def test_decreasing_vgs_fails():
    curve = synthetic_curve()
    flipped = gmid.Curve(1.0, curve.vgs[::-1], curve.id_low, curve.id_high)
    with pytest.raises(gmid.SweepError, match="increasing"):
        gmid.table_rows(flipped)


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def write_sweep(path, rows):
    path.write_text("v-sweep i(vm0) i(vm1)\n" + "\n".join(" ".join(map(str, row)) for row in rows) + "\n")


def test_reads_sweep_files(tmp_path):
    write_sweep(tmp_path / "low.txt", [[0.0, 1e-12, 2e-12], [0.1, 1e-11, 2e-11], [0.2, 1e-10, 2e-10]])
    write_sweep(tmp_path / "high.txt", [[0.0, 1.1e-12, 2e-12], [0.1, 1.1e-11, 2e-11], [0.2, 1.1e-10, 2e-10]])
    curves = gmid.curves_from_files(tmp_path / "low.txt", tmp_path / "high.txt", (0.5, 1.0))
    assert [curve.l_um for curve in curves] == [0.5, 1.0]
    assert curves[1].id_low[2] == 2e-10


def test_missing_output_fails(tmp_path):
    with pytest.raises(gmid.SweepError, match="wrote no sweep data"):
        gmid.curves_from_files(tmp_path / "low.txt", tmp_path / "high.txt", (1.0,))


def test_garbled_output_fails(tmp_path):
    write_sweep(tmp_path / "low.txt", [[0.0, 1e-12], [0.1, "1e-11x"]])
    write_sweep(tmp_path / "high.txt", [[0.0, 1e-12], [0.1, 1e-11]])
    with pytest.raises(gmid.SweepError, match="could not convert|low.txt:3"):
        gmid.curves_from_files(tmp_path / "low.txt", tmp_path / "high.txt", (1.0,))


def test_truncated_output_fails(tmp_path):
    write_sweep(tmp_path / "low.txt", [[0.0, 1e-12, 2e-12], [0.1, 1e-11]])
    write_sweep(tmp_path / "high.txt", [[0.0, 1e-12, 2e-12], [0.1, 1e-11, 2e-11]])
    with pytest.raises(gmid.SweepError, match="expected 3 columns"):
        gmid.curves_from_files(tmp_path / "low.txt", tmp_path / "high.txt", (0.5, 1.0))


def test_failing_ngspice_fails(tmp_path):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'Error: no such model' >&2\nexit 1\n")
    fake.chmod(0o755)
    with pytest.raises(gmid.SweepError, match="exited 1"):
        gmid.sweep("sg13_hv_nmos", tmp_path / "run", "/opt/pdk", ngspice=str(fake))


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(gmid.SweepError, match="not found"):
        gmid.sweep("sg13_hv_nmos", tmp_path / "run", "/opt/pdk", ngspice=str(tmp_path / "absent"))
