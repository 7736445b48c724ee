"""Trim codes recorded by the transistor sweep"""

import json
from pathlib import Path

RANGES = {0: "low", 1: "high"}


def code_for(path, corner, hirange):
    """Highest-output code of the recorded sweep at a corner and range."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no trim record; run make sweep") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not a trim record ({error})") from None
    if hirange not in RANGES:
        raise ValueError(f"range {hirange} is neither 0 nor 1")
    codes = record.get("codes", {}).get(RANGES[hirange], {})
    if corner not in codes:
        raise ValueError(f"{path}: no {RANGES[hirange]}-range code for corner '{corner}'")
    code = codes[corner]
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 7:
        raise ValueError(f"{path}: code {code!r} at {corner} is not a whole number from 0 to 7")
    return code
