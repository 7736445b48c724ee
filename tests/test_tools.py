"""Record generators"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import crossings_table  # noqa: E402
import sweep_table  # noqa: E402
import unit_spread  # noqa: E402


def sweep_records(outputs):
    return {code: {"code": code, "hirange": 0, "vout": vout, "efficiency": 10.0, "vin_pk": 0.2}
            for code, vout in enumerate(outputs)}


@pytest.mark.parametrize("outputs, best", [
    ([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8], 7),
    ([0.8, 0.7, 0.6, 0.5, 0.4, 0.3, 0.2, 0.1], 0),
    ([0.3, 0.5, 0.7, 0.75, 0.74, 0.6, 0.5, 0.4], 3),
])
def test_best_code_is_the_highest_output_in_either_order(outputs, best):
    assert sweep_table.best_code(sweep_records(outputs)) == best


def test_best_code_takes_the_lower_code_on_a_tie():
    assert sweep_table.best_code(sweep_records([0.1, 0.7, 0.7, 0.2, 0.2, 0.2, 0.2, 0.2])) == 1


def write_sweep(folder, skip=None, drop=None):
    for code in range(8):
        if code == skip:
            continue
        run = folder / "spec" / "rect" / f"tt_code_{code}.0_hirange_0.0_iload_1e-06_start_0.6_vpk_0.2"
        run.mkdir(parents=True)
        record = sweep_records([0.5] * 8)[code]
        record.pop(drop, None)
        (run / "figures.json").write_text(json.dumps(record))


def test_sweep_reads_a_whole_record(tmp_path):
    write_sweep(tmp_path)
    assert sorted(sweep_table.read_records(tmp_path, "tt")) == list(range(8))


def test_sweep_fails_on_a_missing_code(tmp_path):
    write_sweep(tmp_path, skip=5)
    with pytest.raises(SystemExit):
        sweep_table.read_records(tmp_path, "tt")


def test_sweep_fails_on_a_record_without_output(tmp_path):
    write_sweep(tmp_path, drop="vout")
    with pytest.raises(SystemExit):
        sweep_table.read_records(tmp_path, "tt")


def write_failed_run(folder, code, log):
    run = folder / "spec" / "rect" / f"tt_code_{code}.0_hirange_0.0_iload_1e-06_start_0.6_vpk_0.2"
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)


def test_sweep_lists_an_unsettled_code_and_leaves_it_out_of_the_choice(tmp_path):
    write_sweep(tmp_path, skip=7)
    write_failed_run(tmp_path, 7, "rect: 60 us: 9.1 mV still to come on the trend\n"
                     "rect: error: the output had not settled within 120 us (3.2 mV still to come)\n")
    records = sweep_table.read_records(tmp_path, "tt")
    assert "3.2 mV still to come" in records[7]["unsettled"]
    assert sweep_table.best_code(records) == 0
    lines, _, chosen = sweep_table.section(records, "tt", 0, (2, 0.51))
    assert "| 7 | | the output had not settled within 120 us (3.2 mV still to come) | | |" in lines
    assert chosen == 2 and any("The model's code is 2 (0.5100 V in the model), 2 from the transistor optimum."
                               in line for line in lines)


def write_model_run(folder, record):
    run = folder / "spec" / "rect" / "tt_hirange_0.0_iload_1e-06_vpk_0.2"
    run.mkdir(parents=True)
    (run / "figures.json").write_text(json.dumps(record))


def test_sweep_reads_the_model_code_and_refuses_a_run_without_it(tmp_path):
    write_model_run(tmp_path / "good", {"hirange": 0, "model_code": 4, "vout_model": 0.78})
    assert sweep_table.model_code(tmp_path / "good", "tt", 0) == (4, 0.78)
    write_model_run(tmp_path / "bad", {"hirange": 0, "code": 4, "vout": 0.78})
    with pytest.raises(SystemExit):
        sweep_table.model_code(tmp_path / "bad", "tt", 0)


def test_sweep_fails_on_a_run_that_stopped_for_another_reason(tmp_path):
    write_sweep(tmp_path, skip=7)
    write_failed_run(tmp_path, 7, "rect: error: ngspice failed\n")
    with pytest.raises(SystemExit):
        sweep_table.read_records(tmp_path, "tt")


def test_sweep_fails_when_no_code_settled():
    records = {code: {"code": code, "hirange": 0, "unsettled": "not settled"} for code in range(8)}
    with pytest.raises(SystemExit):
        sweep_table.best_code(records)


def write_spread(folder, corners, hirange=0, scale=None):
    scale = scale or {}
    for corner in corners:
        run = folder / "spec" / "rect" / f"{corner}_characterise_only_1.0_code_7.0"
        run.mkdir(parents=True)
        record = {"code": 7, "hirange": hirange, "vout_level": 0.72,
                  "diodes": {"D1": {"is_a": 8e-7 * scale.get(corner, 1.0), "n": 1.5}}}
        (run / "figures.json").write_text(json.dumps(record))


def test_spread_divides_by_the_units_and_takes_the_ratio(tmp_path):
    write_spread(tmp_path, unit_spread.CORNERS, scale={"fs_cold": 0.1, "sf_hot": 20.0})
    text, worst = unit_spread.table(unit_spread.read_records(tmp_path), "test")
    assert worst == pytest.approx(200.0)
    assert "| D1 | 32 |" in text
    assert "does not cover" in text


def test_join_table_flags_a_range_diode_that_stays_apart(tmp_path):
    write_spread(tmp_path / "low", unit_spread.CORNERS)
    write_spread(tmp_path / "high", unit_spread.CORNERS, hirange=1, scale={"fs_cold": 1.02})
    low = unit_spread.read_records(tmp_path / "low")
    high = unit_spread.read_records(tmp_path / "high", hirange=1)
    for record in high.values():
        record["diodes"]["D1"]["is_alone_a"] = record["diodes"]["D1"]["is_a"]
    for corner in unit_spread.CORNERS:
        if corner != "fs_cold":
            high[corner]["diodes"]["D1"]["is_a"] *= 1.2
    text, apart = unit_spread.join_table(low, high)
    assert apart == ["D1 at fs_cold"]
    assert "| expected | 1.20 |" in text
    assert "| D1 | 1.20 | 1.20 | 1.20 | 1.02 | 1.20 |" in text


def test_spread_fails_on_a_missing_corner(tmp_path):
    write_spread(tmp_path, unit_spread.CORNERS[:-1])
    with pytest.raises(SystemExit):
        unit_spread.read_records(tmp_path)


def test_spread_refuses_a_high_range_record(tmp_path):
    write_spread(tmp_path, unit_spread.CORNERS, hirange=1)
    with pytest.raises(SystemExit):
        unit_spread.read_records(tmp_path)


def test_sweep_fails_on_a_record_of_the_other_range(tmp_path):
    write_sweep(tmp_path)
    with pytest.raises(SystemExit):
        sweep_table.read_records(tmp_path, "tt", hirange=1)


def write_crossing(folder, rows, log=""):
    (folder / "spec").mkdir(parents=True)
    header = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
    (folder / "spec" / "table.md").write_text("\n".join(header + rows) + "\n")
    (folder / "run.log").write_text(log)


def test_crossing_section_keeps_measured_rows(tmp_path):
    write_crossing(tmp_path, ["| Knee | at most 1.8 | 1.7 | V | ss_cold temp=70.0 | 1.7 | 1.7 | met on the schematic |",
                              "| Fall | at least 0.45 |  | V |  |  |  | not measured |"],
                   "row fall, not measured: 1 of 1 runs gave no value: no line 'fall = number' was printed\n")
    lines = crossings_table.section(tmp_path, tmp_path / "run.log", "limiter_knee", "limiter knee")
    assert lines[0] == "## Limiter knee"
    assert any("| Knee |" in line for line in lines)
    assert not any("not measured" in line for line in lines)


def test_crossing_section_lists_runs_that_stopped(tmp_path):
    log = ("detector ss_cold temp=70.0: rise=0.59, fall=0.53, hysteresis=54\n"
           "detector fs_cold temp=70.0: ngspice: exit code 1; see run.log\n"
           "row ready_fall, not measured: 1 of 2 runs gave no value: at fs_cold temp=70.0, ngspice: exit code 1\n")
    write_crossing(tmp_path, ["| Fall | at least 0.45 |  | V |  |  |  | not measured |"], log)
    lines = crossings_table.section(tmp_path, tmp_path / "run.log", "detector", "detector")
    assert "- ready_fall, not measured: 1 of 2 runs gave no value: at fs_cold temp=70.0, ngspice: exit code 1" in lines
    assert "- detector ss_cold temp=70.0: rise=0.59, fall=0.53, hysteresis=54" in lines


@pytest.mark.parametrize("rows", [None, [], ["| Fall | at least 0.45 |  | V |  |  |  | not measured |"]])
def test_crossing_section_fails_without_a_measured_row(tmp_path, rows):
    if rows is not None:
        write_crossing(tmp_path, rows)
    with pytest.raises(SystemExit):
        crossings_table.section(tmp_path, tmp_path / "run.log", "detector", "detector")


# The stand-in for the rows that signoff leaves unjudged when its spec check stops

import unjudged_rows  # noqa: E402

TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def stopped_run(tmp_path, statuses, fault_status="fail", stopped=True, pending=""):
    """A configuration of three rows and a fault, signoff's table and reports, and a pending list."""
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "a"\nabout = "Row a"\nmin = 1\n'
                                          '[[spec]]\nname = "b"\nmin = 1\n')
    (tmp_path / "top.toml").write_text('include = "limits.toml"\n[[spec]]\nname = "c"\nabout = "Row | c"\nmax = 1\nstretch = true\n'
                                       '[[fault]]\npatch = "tests/faults/f.patch"\nfails = "spec:a"\n')
    out = tmp_path / "out"
    (out / "spec").mkdir(parents=True)
    (out / "faults" / "f" / "run").mkdir(parents=True)
    rows = zip(["Row a", "b", r"Row \| c"], statuses)
    (out / "spec" / "table.md").write_text(TABLE_HEAD + "".join(f"| {label} | >= 1 | 1 | V | tt | 1 | 1 | {status} |\n" for label, status in rows))
    items = [{"name": "run", "status": "error" if stopped else "pass"}]
    (out / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    (out / "faults" / "f" / "run" / "report.json").write_text(json.dumps({"checks": {"spec": {"items": [{"name": "a", "status": fault_status}]}}}))
    (tmp_path / "pending").write_text(pending)
    return [str(tmp_path / "limits.toml").replace("limits", "top"), str(out), str(tmp_path / "pending")]


def run_unjudged(tmp_path, monkeypatch, *args, **options):
    monkeypatch.chdir(tmp_path)
    return unjudged_rows.main(*stopped_run(tmp_path, *args, **options))


def test_unjudged_passes_met_and_listed_rows(tmp_path, monkeypatch):
    assert run_unjudged(tmp_path, monkeypatch, ["met", "missed", "missed (stretch)"], pending="top:spec:b  three word reason\n") == 0


def test_unjudged_fails_an_unlisted_miss(tmp_path, monkeypatch):
    assert run_unjudged(tmp_path, monkeypatch, ["met", "not measured", "met"], pending="top:spec:a  listed another row\n") == 1


def test_unjudged_fails_a_fault_that_its_row_does_not_catch(tmp_path, monkeypatch):
    assert run_unjudged(tmp_path, monkeypatch, ["met", "met", "met"], fault_status="pass") == 1


def test_unjudged_fails_a_fault_whose_row_misses_without_it(tmp_path, monkeypatch):
    assert run_unjudged(tmp_path, monkeypatch, ["missed", "met", "met"], pending="top:spec:a  listed with reason\n") == 1


def test_unjudged_stands_aside_when_signoff_judged_every_row(tmp_path, monkeypatch):
    assert run_unjudged(tmp_path, monkeypatch, ["missed", "missed", "met"], stopped=False) == 0


def test_unjudged_names_only_its_own_configurations_tool_rows(tmp_path, monkeypatch, capsys):
    pending = "top:spec:run  tool: stops at a row\nother:spec:run  tool: stops at a row\ntop:spec:a  missed, listed\n"
    assert run_unjudged(tmp_path, monkeypatch, ["met", "met", "met"], stopped=False, pending=pending) == 0
    said = capsys.readouterr().out
    assert "top:spec:run" in said and "other:" not in said and "top:spec:a" not in said


def test_unjudged_refuses_a_table_short_of_a_row(tmp_path, monkeypatch):
    args = stopped_run(tmp_path, ["met", "met", "met"])
    table = tmp_path / "out" / "spec" / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(unjudged_rows.Unreadable):
        unjudged_rows.main(*args)


def test_unjudged_refuses_an_unparsed_line(tmp_path, monkeypatch):
    args = stopped_run(tmp_path, ["met", "met", "met"])
    table = tmp_path / "out" / "spec" / "table.md"
    table.write_text(table.read_text() + "| Row d | 1 |\n")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(unjudged_rows.Unreadable):
        unjudged_rows.main(*args)
