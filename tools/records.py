"""Run records of signoff sim"""

import json
import sys


def one_record(folder, pattern, label, tool):
    """The figures.json of the one run folder matching pattern, or exit."""
    found = sorted(folder.glob(f"spec/rect/{pattern}/figures.json"))
    if len(found) != 1:
        sys.exit(f"{tool}: expected one record for {label} under {folder}, found {len(found)}")
    print(f"{tool}: read {found[0]}", flush=True)
    return found[0], json.loads(found[0].read_text())
