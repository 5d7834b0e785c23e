# ============================================================================
# gmid.py   gm/ID tables from kit device sweeps
# ============================================================================
"""Sweep the kit's sg13_lv and sg13_hv MOS devices through ngspice and write
gm/ID tables (one CSV a device) for hand sizing.

    python -m hoorf.gmid [--out build/tables]
"""

from __future__ import annotations

import argparse
import csv
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Sweep plan
# ----------------------------------------------------------------------------

LENGTHS_UM = {
    "sg13_lv_nmos": (0.13, 0.5, 1.0, 2.0),
    "sg13_lv_pmos": (0.13, 0.5, 1.0, 2.0),
    "sg13_hv_nmos": (0.45, 1.0, 2.0, 5.0),
    "sg13_hv_pmos": (0.45, 1.0, 2.0, 5.0),
}
LIBRARY = {"lv": "cornerMOSlv.lib", "hv": "cornerMOShv.lib"}
WIDTH_UM = 1.0
VDS = 0.6
VDS_STEP = 0.01
VGS_MAX = 1.2
VGS_STEP = 0.005
OSDI = ("psp103.osdi", "psp103_nqs.osdi")
COLUMNS = ("l_um", "vgs_v", "id_per_um_a", "gm_id_per_v", "gm_gds")


class SweepError(RuntimeError):
    """A sweep whose ngspice run or output can't be used."""


@dataclass
class Curve:
    """Drain current of a 1 um wide device against |Vgs| at two |Vds|."""

    l_um: float
    vgs: np.ndarray
    id_low: np.ndarray
    id_high: np.ndarray


# ----------------------------------------------------------------------------
# Table arithmetic
# ----------------------------------------------------------------------------

def table_rows(curve: Curve, width_um: float = WIDTH_UM, vds_step: float = VDS_STEP):
    """gm/ID, current density and intrinsic gain for each swept point."""
    vgs = np.asarray(curve.vgs, dtype=float)
    current = np.abs(np.asarray(curve.id_low, dtype=float))
    current_high = np.abs(np.asarray(curve.id_high, dtype=float))
    if vgs.ndim != 1 or vgs.size < 3 or current.shape != vgs.shape or current_high.shape != vgs.shape:
        raise SweepError(f"L={curve.l_um}u: the sweep has {vgs.size} points and unequal columns")
    if not np.all(np.diff(vgs) > 0):
        raise SweepError(f"L={curve.l_um}u: Vgs is not increasing")
    if not np.all(np.isfinite(current)) or not np.all(np.isfinite(current_high)):
        raise SweepError(f"L={curve.l_um}u: the sweep holds a value that is not a number")

    rows = []
    gm = np.gradient(current, vgs)
    gds = (current_high - current) / vds_step
    for index in range(vgs.size):
        if current[index] <= 0:
            continue
        gm_id = gm[index] / current[index]
        gain = gm[index] / gds[index] if gds[index] > 0 else math.inf
        rows.append((curve.l_um, vgs[index], current[index] / width_um, gm_id, gain))
    return rows


def lookup(rows, l_um: float, gm_id: float):
    """The table point of one length nearest to a gm/ID."""
    candidates = [row for row in rows if abs(row[0] - l_um) < 1e-9]
    if not candidates:
        raise SweepError(f"no table rows at L={l_um}u")
    return min(candidates, key=lambda row: abs(row[3] - gm_id))


# ----------------------------------------------------------------------------
# ngspice run
# ----------------------------------------------------------------------------

def deck_text(device: str, lengths, corner: str = "tt") -> str:
    """One deck that sweeps every length of one device at two drain voltages."""
    flavour = device.split("_")[1]
    sign = -1 if device.endswith("pmos") else 1
    lines = [
        f"gm/ID sweep {device}",
        f".lib {LIBRARY[flavour]} mos_{corner}",
        ".temp 27",
        f"Vg g 0 0",
        f"Vd d 0 {sign * VDS}",
    ]
    for index, length in enumerate(lengths):
        lines.append(f"Vm{index} d d{index} 0")
        lines.append(f"XM{index} d{index} g 0 0 {device} w={WIDTH_UM}u l={length}u")
    saves = " ".join(f"i(vm{index})" for index in range(len(lengths)))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata sweep_low.txt {saves}",
        f"alter vd dc = {sign * (VDS + VDS_STEP)}",
        f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}",
        f"wrdata sweep_high.txt {saves}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wrdata(path: Path, columns: int) -> np.ndarray:
    """Read a wrdata file with a header line and one scale column."""
    if not path.is_file():
        raise SweepError(f"{path}: ngspice wrote no sweep data")
    text = path.read_text().split("\n")
    body = [line for line in text[1:] if line.strip()]
    if not body:
        raise SweepError(f"{path}: the sweep data is empty")
    values = []
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if len(fields) != columns + 1:
            raise SweepError(f"{path}:{number}: expected {columns + 1} columns, read {len(fields)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: {error}") from None
    return np.array(values)


def curves_from_files(low: Path, high: Path, lengths) -> list[Curve]:
    data_low = read_wrdata(low, len(lengths))
    data_high = read_wrdata(high, len(lengths))
    if data_low.shape != data_high.shape or not np.allclose(data_low[:, 0], data_high[:, 0]):
        raise SweepError(f"{low} and {high}: the two sweeps do not share their Vgs points")
    vgs = np.abs(data_low[:, 0])
    return [
        Curve(length, vgs, data_low[:, index + 1], data_high[:, index + 1])
        for index, length in enumerate(lengths)
    ]


def spiceinit(pdk_root: str) -> str:
    models = f"{pdk_root}/ihp-sg13g2/libs.tech/ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", f"setcs sourcepath = ( $sourcepath {models}/models )"]
    lines += [f"osdi {models}/osdi/{name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def sweep(device: str, folder: Path, pdk_root: str, ngspice: str = "ngspice") -> list[Curve]:
    lengths = LENGTHS_UM[device]
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("sweep_low.txt", "sweep_high.txt"):
        (folder / stale).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    (folder / "sweep.sp").write_text(deck_text(device, lengths))
    try:
        run = subprocess.run(
            [ngspice, "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True, timeout=600
        )
    except FileNotFoundError:
        raise SweepError(f"{ngspice}: not found") from None
    (folder / "sweep.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SweepError(f"{device}: ngspice exited {run.returncode}, see {folder / 'sweep.log'}")
    return curves_from_files(folder / "sweep_low.txt", folder / "sweep_high.txt", lengths)


def write_table(path: Path, rows) -> None:
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", default="build/tables", type=Path)
    parser.add_argument("--device", action="append", choices=sorted(LENGTHS_UM))
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, "ihp-sg13g2").is_dir():
        print("gmid: PDK_ROOT does not hold ihp-sg13g2", file=sys.stderr)
        return 2

    for device in args.device or sorted(LENGTHS_UM):
        try:
            curves = sweep(device, args.out / "runs" / device, pdk_root)
            rows = [row for curve in curves for row in table_rows(curve)]
        except SweepError as error:
            print(f"gmid: {error}", file=sys.stderr)
            return 1
        write_table(args.out / f"gmid_{device}.csv", rows)
        print(f"gmid: {args.out / f'gmid_{device}.csv'} ({len(rows)} points)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
