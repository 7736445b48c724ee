#!/usr/bin/env python3
"""Cut a recorded rect transient down to a test case"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import waveform  # noqa: E402

COLUMNS = ["v(vout)", "v(ready)"]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: cut_trace.py TRANSIENT.txt EVERY_NTH_ROW OUTPUT.txt")
    source, every, output = Path(sys.argv[1]), int(sys.argv[2]), Path(sys.argv[3])
    if every < 1:
        sys.exit("cut_trace: the row step must be at least 1")
    table = waveform.read_table(source, COLUMNS)

    # Keep every nth row and the last one
    rows = list(range(0, len(table["time"]), every))
    if rows[-1] != len(table["time"]) - 1:
        rows.append(len(table["time"]) - 1)
    lines = [" time v(vout) v(ready)"]
    lines += [f" {table['time'][row]:.8e} {table['v(vout)'][row]:.6e} {table['v(ready)'][row]:.6e}" for row in rows]
    output.write_text("\n".join(lines) + "\n")
    print(f"cut_trace: {len(rows)} of {len(table['time'])} rows from {source} to {output}", flush=True)


if __name__ == "__main__":
    main()
