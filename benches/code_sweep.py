#!/usr/bin/env python3
"""Transistor outputs around the model's code"""

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import rect  # noqa: E402
from measure import decks, neighbours, trim  # noqa: E402
from measure.log import reporter  # noqa: E402

say, fail = reporter("code_sweep")


def settled_output(conditions, code, start, source_amplitude):
    """Settled output of the whole IP at one code, started at the model's node levels."""
    table, _, done, to_come, source_amplitude = rect.settled_run(conditions, code, rect.LOADED_STOP_US, start,
                                                                 source_amplitude)
    if not done:
        fail(f"code {code}: the output had not settled ({to_come:.1f} mV still to come)")
    return rect.settled_level(table), source_amplitude


def main():
    conditions = rect.environment()
    rule = trim.RULE[conditions["hirange"]]
    if (conditions["vpk"], conditions["iload"]) != rule:
        fail(f"the trim rule of range {conditions['hirange']} is judged at {rule[0]} V and {rule[1]} A, "
             f"not at {conditions['vpk']} V and {conditions['iload']} A")
    say(f"{conditions['corner']}: range {conditions['hirange']}")

    # The model's code and node levels
    try:
        chosen = trim.Trim(conditions["dir"], conditions["setup"], conditions["temp"], conditions["hirange"],
                           conditions["corner"], say).choose()
    except trim.TrimError as error:
        fail(f"trim: {error}")
    model_code = chosen["code"]
    say(f"model: code {model_code}, {chosen['vout'][model_code]['vout']:.4f} V")

    # Transistor outputs at the model's code and its neighbours, on the schematic or the
    # extracted multiplier as the configuration gives it
    outputs, source_amplitude = {}, None
    code = neighbours.next_code(model_code, outputs)
    while code is not None:
        start = decks.model_levels(chosen["vout"][code]["nodes"])
        outputs[code], source_amplitude = settled_output(conditions, code, start, source_amplitude)
        say(f"code {code}: {outputs[code]:.4f} V from the transistors, {chosen['vout'][code]['vout']:.4f} V in the model")
        code = neighbours.next_code(model_code, outputs)

    error = neighbours.code_error(model_code, outputs)
    print(f"model_code = {model_code}")
    print(f"code_error = {error}")
    (conditions["dir"] / "figures.json").write_text(json.dumps({
        "corner": conditions["corner"], "hirange": conditions["hirange"], "model_code": model_code,
        "schematic": outputs, "model": {c: chosen["vout"][c]["vout"] for c in trim.CODES}}, indent=1))


if __name__ == "__main__":
    main()
