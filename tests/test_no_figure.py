# ============================================================================
# test_no_figure.py   Latched load gives quiescent and leakage no figure
# ============================================================================
"""Start the quiescent and leakage benches with the node already at 1.2 V and
the PMU latched load-on by .ic. Both must print no figure (design review R5)."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

LOAD_ON_QUIESCENT = (".ic v(xpmu.xdrv.decision)=1.2 v(xpmu.xdrv.hold)=0 v(xpmu.gate)=0 v(vload)=1.2"
                     " v(xpmu.xref.timer)=1.2 v(xpmu.xref.ready_b)=0 v(xpmu.xref.running)=1.2"
                     " v(xpmu.xref.supply_ok)=1.2 v(xpmu.xref.supply_low)=0\n")
LOAD_ON_LEAKAGE = (".ic v(xdut.xpmu.xdrv.decision)=1.2 v(xdut.xpmu.xdrv.hold)=0 v(xdut.xpmu.gate)=0 v(vload)=1.2"
                   " v(xdut.xpmu.xref.timer)=1.2 v(xdut.xpmu.xref.ready_b)=0 v(xdut.xpmu.xref.running)=1.2"
                   " v(xdut.xpmu.xref.supply_ok)=1.2 v(xdut.xpmu.xref.supply_low)=0\n")


def project_copy(tmp_path):
    copy = tmp_path / "project"
    for folder in ("circuits", "benches", "signoff", "hoorf"):
        shutil.copytree(ROOT / folder, copy / folder)
    return copy


def start_latched(deck: Path, source_pattern: str, constant: str, initial: str):
    text = deck.read_text()
    text, count = re.subn(source_pattern, constant, text, flags=re.MULTILINE)
    assert count == 1, f"{deck.name}: the node source was not found, so the case can't be built"
    text = text.replace("\n.control", "\n" + initial + ".control", 1)
    deck.write_text(text)


def run_bench(project: Path, bench: str):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed, so the case can't run")
    run = subprocess.run(
        ["signoff", "sim", "signoff/hoorf.toml", bench, "--corner", "tt", "--schematic", "--samples", "0"],
        cwd=project, capture_output=True, text=True, timeout=900,
    )
    return run.stdout + run.stderr


def figures(output: str, bench: str) -> dict:
    line = next((line for line in output.splitlines() if line.startswith(f"{bench} tt:")), None)
    assert line is not None, f"no result line for {bench}:\n{output}"
    assert "ngspice:" not in line, f"{bench} did not run cleanly:\n{line}"
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}


CASES = [
    # bench, node source to replace, constant source, load-on state, load figure and its floor, figure
    ("quiescent", r"^Vstore\s+vstore\s+0\s+pwl\(.*\)$", "Vstore   vstore  0  {vdd}", LOAD_ON_QUIESCENT,
     "vload_max", 0.05, "iq_na"),
    ("leakage", r"^Vhold\s+hold\s+0\s+pwl\(.*\)$", "Vhold  hold 0  {vdd}", LOAD_ON_LEAKAGE,
     "vload_1", 0.01, "leak_na"),
]


@pytest.mark.parametrize("bench, source, constant, initial, load, floor, figure", CASES, ids=["quiescent", "leakage"])
def test_latched_load_prints_nothing(tmp_path, bench, source, constant, initial, load, floor, figure):
    project = project_copy(tmp_path)
    start_latched(project / "benches" / f"{bench}.sp", source, constant, initial)
    values = figures(run_bench(project, bench), bench)
    assert values[load] > floor, "the case did not start load-on"
    assert figure not in values
