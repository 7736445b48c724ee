"""Stand-in for the rows that signoff 1.6c leaves unjudged when its spec check stops.

signoff reads each entry of a row's out_of_reach as a file name. The locked efficiency row
holds prose longer than a file name may be, so the spec check stops with OSError 36 at that
row after every run is made and after it has written spec/table.md; the rows after it are never
judged, and the faults check then finds no clean run to compare with. signoff/pending holds that
as a 'tool:' row. This script stands in for that one item and no more: it reads signoff's own
status of every row from spec/table.md and of each planted fault's row from the fault's own
report, and fails where a binding row is not met and has no pending row, or where a planted
fault's row is not failed under the fault while met without it. It judges no figure itself.

    python3 tools/unjudged_rows.py CONFIG OUT PENDING

OUT is signoff's output folder of CONFIG (build/signoff/NAME). Exit 0 when nothing is left
unjudged or everything left is met or listed, 1 otherwise; any missing file or unparsed line
exits 1 too.
"""

import json
import re
import sys
import tomllib
from pathlib import Path


class Unreadable(Exception):
    pass


def config_rows(config):
    """{table label: (row name, stretch)} and the [[fault]] entries, from CONFIG and its includes."""
    rows, faults, todo = {}, [], [Path(config)]
    while todo:
        path = todo.pop(0)
        if not path.is_file():
            raise Unreadable(f"no configuration {path}")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        todo += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            label = row.get("about") or row["name"]
            if label in rows:
                raise Unreadable(f"two rows are labelled {label!r}, so the table can't tell them apart")
            rows[label] = (row["name"], bool(row.get("stretch", False)))
        faults += data.get("fault", [])
    return rows, faults


def table_status(table, rows):
    """{row name: signoff's status} from spec/table.md; every row of the configuration must be there."""
    if not table.is_file():
        raise Unreadable(f"signoff wrote no {table}")
    found = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
        if len(cells) != 8 or cells[0] not in rows:
            raise Unreadable(f"unparsed line of {table}: {line!r}")
        found[rows[cells[0]][0]] = cells[7]
    if missing := sorted({name for name, _ in rows.values()} - found.keys()):
        raise Unreadable(f"{table} lacks the rows {', '.join(missing)}")
    return found


def pending_rows(path):
    """PENDING's rows as (key, reason), comments and blank lines left out."""
    if not path.is_file():
        raise Unreadable(f"no pending list {path}")
    rows = [line.split(None, 1) for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("#")]
    return [(row[0], row[1] if len(row) > 1 else "") for row in rows]


def pending_keys(path, name):
    """The keys of PENDING that name CONFIG's spec rows."""
    keys = [key for key, _ in pending_rows(path)]
    return [key.split(":", 2)[2] for key in keys if key.startswith(f"{name}:spec:") and key.count(":") == 2]


def tool_rows(path, name):
    """The keys of PENDING's 'tool:' rows that name CONFIG."""
    return [key for key, reason in pending_rows(path) if key.startswith(f"{name}:") and reason.startswith("tool:")]


def listed(row, patterns):
    return any(re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), row) for pattern in patterns)


def spec_stopped(report):
    items = report["checks"]["spec"]["items"]
    return any(item["name"] == "run" and item["status"] == "error" for item in items)


def fault_row_status(out, fault):
    """signoff's status of the fault's row in the fault's own run, or why it is missing."""
    check, _, row = fault.get("fails", "").partition(":")
    if check != "spec" or not row:
        raise Unreadable(f"fault {fault.get('patch')} does not name one spec row")
    stem = Path(fault["patch"]).stem
    report = out / "faults" / stem / "run" / "report.json"
    if not report.is_file():
        raise Unreadable(f"signoff wrote no report of the fault's run {report}")
    items = json.loads(report.read_text())["checks"]["spec"]["items"]
    statuses = [item["status"] for item in items if item["name"] == row]
    if len(statuses) != 1:
        raise Unreadable(f"{report} holds {len(statuses)} items named {row}")
    return row, statuses[0]


def main(config, out, pending):
    out = Path(out)
    rows, faults = config_rows(config)
    report_path = out / "report.json"
    if not report_path.is_file():
        raise Unreadable(f"signoff wrote no {report_path}")
    report = json.loads(report_path.read_text())
    name = report.get("name") or Path(config).stem
    if not spec_stopped(report):
        stale = tool_rows(Path(pending), name)
        print(f"unjudged_rows: {name}: signoff's spec check judged every row, so nothing is left to stand in for"
              + (f"; its tool: rows in signoff/pending can go ({', '.join(stale)})" if stale else ""))
        return 0
    status = table_status(out / "spec" / "table.md", rows)
    patterns = pending_keys(Path(pending), name)
    bad = []
    for label, (row, stretch) in rows.items():
        word = status[row]
        if stretch or word.startswith("met"):
            print(f"unjudged_rows: {row}: {word}{' (stretch, gates nothing)' if stretch else ''}")
        elif listed(row, patterns):
            print(f"unjudged_rows: {row}: {word}, listed in {pending}")
        else:
            print(f"unjudged_rows: {row}: {word}, and not listed")
            bad.append(row)
    for fault in faults:
        row, faulted = fault_row_status(out, fault)
        clean = status.get(row, "")
        caught = faulted == "fail" and clean.startswith("met")
        print(f"unjudged_rows: fault {fault['patch']}: {row} is {faulted} under the fault and {clean or 'absent'} without it")
        if not caught:
            bad.append(f"fault {fault['patch']}")
    if bad:
        print(f"unjudged_rows: FAIL: {', '.join(bad)}")
        return 1
    print("unjudged_rows: every row that signoff left unjudged is met or listed, and every planted fault fails its row")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (Unreadable, KeyError, ValueError, json.JSONDecodeError, tomllib.TOMLDecodeError) as error:
        print(f"unjudged_rows: FAIL: {error!r}")
        sys.exit(1)
