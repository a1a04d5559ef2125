import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import crossings  # noqa: E402

ROWS = {
    "buffer_stability": {"name": "buffer_stability", "about": "Buffer phase margin", "min": 60, "unit": "deg"},
    "power": {"name": "power", "about": "Supply power", "max": 4, "unit": "uW"},
    "multiplier_offset": {"name": "multiplier_offset", "about": "Multiplier offset", "unit": "mV",
                          "stretch": True},
}

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Buffer phase margin | at least 60 | 58.2 | deg | tt_hot | 58.2 | 71.5 | missed on the schematic |
| Supply power | at most 4 | 1.52 | uW | tt_hot | 1.52 | 1.52 | met on the schematic |
"""

VALUES = """row,where,value,unit,netlist
buffer_stability,tt_hot,71.5,deg,schematic
buffer_stability,tt_hot,58.2,deg,schematic
buffer_stability,tt_hot,64.0,deg,schematic
power,tt_hot,1.52,uW,schematic
"""


# KNOWN TABLE

def test_known_table_gives_each_row_its_verdict():
    result = crossings.figures(TABLE, VALUES, ["buffer_stability", "power"], ROWS)
    margin, power = result
    assert margin["verdict"] == "missed"
    assert margin["worst"] == pytest.approx(58.2)
    assert margin["values"] == [71.5, 58.2, 64.0]
    assert margin["bar"] == "at least 60 deg"
    assert power["verdict"] == "met"
    assert power["worst"] == pytest.approx(1.52)
    assert power["bar"] == "at most 4 uW"


def test_rows_are_matched_by_description_not_by_position():
    swapped = TABLE.splitlines()
    swapped[2], swapped[3] = swapped[3], swapped[2]
    result = crossings.figures("\n".join(swapped), VALUES, ["power", "buffer_stability"], ROWS)
    assert [figure["row"] for figure in result] == ["power", "buffer_stability"]
    assert [figure["verdict"] for figure in result] == ["met", "missed"]


def test_row_without_a_bar_is_reported():
    table = TABLE + "| Multiplier offset | none | -0.41 | mV | tt_hot | -0.41 | -0.41 | measured on the schematic (stretch) |\n"
    values = VALUES + "multiplier_offset,tt_hot,-0.41,mV,schematic\n"
    (figure,) = crossings.figures(table, values, ["multiplier_offset"], ROWS)
    assert figure["verdict"] == "reported"
    assert figure["bar"] == "none, reported"


# MISSING FIGURE

def test_missing_row_is_a_failure():
    table = "\n".join(TABLE.splitlines()[:3]) + "\n"
    values = "\n".join(VALUES.splitlines()[:4]) + "\n"
    result = crossings.figures(table, values, ["buffer_stability", "power"], ROWS)
    assert result[0]["verdict"] == "missed"
    assert result[1]["verdict"] == "failed"
    assert result[1]["worst"] is None


def test_run_without_reports_fails_every_row(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", str(tmp_path))
    (tmp_path / "power").mkdir()
    (tmp_path / "power" / "tt_hot.status").write_text("1\n")
    (tmp_path / "power" / "tt_hot.time").write_text("12.5 0.5\n")
    run = crossings.collect("power", 0, "tt_hot", ["power"], ROWS)
    assert run["exit"] == 1
    assert run["cpu_s"] == pytest.approx(13.0)
    assert [figure["verdict"] for figure in run["figures"]] == ["failed"]
    assert "exit 1" in run["figures"][0]["note"]


# GARBLED FILES

@pytest.mark.parametrize("table", [
    "",
    TABLE.replace("| Worst |", "| Best |"),
    TABLE.replace("| 1.52 | uW | tt_hot | 1.52 | 1.52 |", "| 1.52 | uW | tt_hot |"),
    TABLE.replace("58.2 | deg", "fifty | deg"),
    TABLE.replace("missed on the schematic", "unclear"),
])
def test_garbled_table_fails(table):
    with pytest.raises(crossings.ReportError):
        crossings.figures(table, VALUES, ["buffer_stability", "power"], ROWS)


@pytest.mark.parametrize("values", [
    "",
    VALUES.replace("row,where", "name,where"),
    VALUES.replace("power,tt_hot,1.52,uW,schematic", "power,tt_hot,1.52"),
    VALUES.replace("64.0", "n/a"),
])
def test_garbled_values_fail(values):
    with pytest.raises(crossings.ReportError):
        crossings.figures(TABLE, values, ["buffer_stability", "power"], ROWS)


def test_garbled_reports_become_failures_in_the_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUT", str(tmp_path))
    spec = tmp_path / "power" / "tt_hot" / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text("power = 1.5\n")
    (spec / "values.csv").write_text(VALUES)
    (tmp_path / "power" / "tt_hot.status").write_text("0\n")
    run = crossings.collect("power", 0, "tt_hot", ["power"], ROWS)
    assert run["figures"][0]["verdict"] == "failed"
    assert "unreadable" in run["figures"][0]["note"]


def test_the_closed_loop_runs_at_two_crossings_only():
    at = [corner for corner, _ in crossings.CROSSINGS if crossings.runs_at("channel_lock", corner)]
    assert at == ["ss_cold_rc_high", "ff_hot_vdd_low"]
    assert all(crossings.runs_at("oscillator", corner) for corner, _ in crossings.CROSSINGS)


def test_an_escaped_bar_in_a_description_stays_in_its_cell():
    rows = dict(ROWS, lock={"name": "lock", "about": "Lock: |mean(u) - u_opt| at 5 ms", "max": 25, "unit": "mV"})
    table = TABLE + "| Lock: \\|mean(u) - u_opt\\| at 5 ms | at most 25 | 10.8 | mV | ff_hot_vdd_low | 1.62 | 10.8 | met on the schematic |\n"
    values = VALUES + "lock,ff_hot_vdd_low,1.62,mV,schematic\nlock,ff_hot_vdd_low,10.8,mV,schematic\n"
    (lock,) = crossings.figures(table, values, ["lock"], rows)
    assert lock["verdict"] == "met"
    assert lock["worst"] == pytest.approx(10.8)
    assert lock["values"] == [1.62, 10.8]
