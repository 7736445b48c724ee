#!/usr/bin/env python3
"""Unit saturation current over the corners"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import diode  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
TRIM_SPAN = 8


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: unit_spread.py RUN_FOLDER OUTPUT.md")
    folder, output = Path(sys.argv[1]), Path(sys.argv[2])

    # Gather one record a corner
    records = {}
    for corner in CORNERS:
        found = sorted(folder.glob(f"{corner}/spec/rect/{corner}*/figures.json"))
        if len(found) != 1:
            sys.exit(f"unit_spread: expected one record for {corner} under {folder}, found {len(found)}")
        records[corner] = json.loads(found[0].read_text())
        print(f"unit_spread: read {found[0]}", flush=True)

    # Tabulate unit I_S and n
    diodes = list(records["tt"]["diodes"])
    lines = ["| Diode | " + " | ".join(f"{c} I_S (nA)" for c in CORNERS) + " | " +
             " | ".join(f"{c} n" for c in CORNERS) + " | S |",
             "|---" * (2 * len(CORNERS) + 2) + "|"]
    worst = 0.0
    for name in diodes:
        values = [records[c]["diodes"][name]["unit_is_a"] for c in CORNERS]
        factors = [records[c]["diodes"][name]["n"] for c in CORNERS]
        ratio = diode.spread(values)
        worst = max(worst, ratio)
        lines.append(f"| {name} | " + " | ".join(f"{v * 1e9:.3g}" for v in values) + " | " +
                     " | ".join(f"{n:.2f}" for n in factors) + f" | {ratio:.1f} |")
    verdict = "covers" if worst <= TRIM_SPAN else "does not cover"
    lines.append("")
    lines.append(f"Largest spread S = {worst:.1f}. The trim's span of {TRIM_SPAN} {verdict} it.")
    output.write_text("\n".join(lines) + "\n")
    print(f"unit_spread: largest S {worst:.1f}, written to {output}", flush=True)


if __name__ == "__main__":
    main()
