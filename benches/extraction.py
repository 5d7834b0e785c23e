# ============================================================================
# extraction.py   Extracted against schematic rectifier current
# ============================================================================
"""Runs the rectifier_drive deck on the extracted and the schematic rectifier.

    command = "python3 benches/extraction.py"   (a signoff command bench)
"""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
DECK = ROOT / "benches/rectifier_drive.sp"
SCHEMATIC = ROOT / "circuits/rectifier.spice"
CURRENT = re.compile(r"^iout_ua\s*=\s*(\S+)\s*$", re.M)


def deck(header: Path, netlist: Path) -> str:
    lines = DECK.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)\.include\s+circuits/rectifier\.spice", line):
            continue
        body.append(re.sub(r"(?i)^(\.include\s+)(benches/\S+)", lambda match: f'{match[1]}"{ROOT / match[2]}"', line))
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *body]) + "\n"


def current(folder: Path, name: str, netlist: Path) -> float:
    """Rectifier current in uA from one run, or exit non-zero."""
    path = folder / f"{name}.sp"
    path.write_text(deck(Path(os.environ["SIGNOFF_HEADER"]), netlist))
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    found = CURRENT.findall(text)
    failed = re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", text)
    if done.returncode or failed or len(found) != 1:
        sys.exit(f"extraction: the {name} run failed, see {log}")
    return float(found[0])


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    extracted = current(folder, "extracted", Path(os.environ["SIGNOFF_NETLIST"]))
    schematic = current(folder, "schematic", SCHEMATIC)
    if schematic <= 0:
        sys.exit(f"extraction: no schematic current ({schematic} uA)")

    # The row's lone max needs a magnitude, so the sign goes on the comment line.
    change = 100 * (extracted - schematic) / schematic
    print(f"current_change_pct = {abs(change):.4g}")
    print(f"* extracted {extracted:.4g} uA, schematic {schematic:.4g} uA, change {change:+.3g}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
