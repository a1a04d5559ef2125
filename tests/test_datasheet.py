import json
import math
import os
import shutil
import struct
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"
RUN = CASES / "datasheet_run"
CORNERS = ["tt", "ss_cold", "ff_hot"]

# path offsets of the 20 samples whose mean +- 3 sigma the case run's values.csv holds
OFFSETS = [-0.09375, -0.28125, -0.09375, 0.09375, -0.03125, -0.46875, 0.03125, 0.09375, 0.15625, -0.03125,
           -0.40625, -0.18750, -0.09375, -0.03125, 0.09375, -0.03125, 0.09375, -0.75000, 0.03125, -0.09375]


def case_lines(run=RUN):
    corners, rows = datasheet.load_config(CONFIG)
    lines, report = datasheet.table_lines(run, corners, rows)
    return {(line.row, line.corner): line for line in lines}, report, rows


def copied_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    return run


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for values in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in values) + "\n")


# MARGINS AND WORST VALUES

def test_margin_to_a_max_and_a_min():
    assert datasheet.margin_to_limit(18.2137, maximum=25) == pytest.approx((6.7863, 25))
    assert datasheet.margin_to_limit(54.1438, minimum=40) == pytest.approx((14.1438, 40))
    assert datasheet.margin_to_limit(30, maximum=25) == pytest.approx((-5, 25))
    assert datasheet.margin_to_limit(-0.775, -1.5, 1.5) == pytest.approx((0.725, -1.5))
    assert datasheet.margin_to_limit(1.2, -1.5, 1.5) == pytest.approx((0.3, 1.5))


def test_margin_needs_a_limit():
    with pytest.raises(ValueError):
        datasheet.margin_to_limit(1.0)


def test_margin_percent_of_its_limit():
    assert datasheet.margin_percent(6.7863, 25, "mV") == pytest.approx(27.1452)
    assert datasheet.margin_percent(0.725, -1.5, "mV") == pytest.approx(48.3333, rel=1e-4)
    assert datasheet.margin_percent(-5, 25, "mV") == pytest.approx(-20)
    assert datasheet.margin_percent(14.1, 40, "dB") is None
    assert datasheet.margin_percent(0.0, 0, "") is None


@pytest.mark.parametrize("values, minimum, maximum, worst", [
    ([10, 20], None, 25, 20), ([20, 10], None, 25, 20),
    ([50, 45], 40, None, 45), ([45, 50], 40, None, 45),
    ([-0.7, 0.6], -1.5, 1.5, -0.7), ([0.6, -0.7], -1.5, 1.5, -0.7),
    ([7.1, 12.4], 6.5, 13.5, 7.1), ([12.4, 7.1], 6.5, 13.5, 7.1),
    ([30, 26], None, 25, 30), ([26, 30], None, 25, 30),
])
def test_worst_is_the_least_margin_in_either_order(values, minimum, maximum, worst):
    assert values[datasheet.worst_index(values, minimum, maximum)] == worst


def test_worst_of_a_tie_is_the_first():
    assert datasheet.worst_index([5.0, 5.0], maximum=25) == 0


def test_mean_and_sample_sigma():
    mean, sigma = datasheet.mean_sigma([1, 2, 3, 4])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(1.2909944, rel=1e-6)
    mean, sigma = datasheet.mean_sigma(OFFSETS)
    assert mean - 3 * sigma == pytest.approx(-0.7750822318331613, abs=1e-12)
    assert mean + 3 * sigma == pytest.approx(0.5750822318331613, abs=1e-12)


def test_sigma_of_one_value_fails():
    with pytest.raises(ValueError):
        datasheet.mean_sigma([1.0])


# PLACES

def test_places_of_values_csv():
    where = datasheet.parse_where("tt sample 8", CORNERS)
    assert (where.corner, where.sample, where.conditions) == ("tt", 8, "")
    where = datasheet.parse_where("tt, 3sigma of 20 samples", CORNERS)
    assert (where.corner, where.statistic, where.count) == ("tt", "3sigma", 20)
    where = datasheet.parse_where("ss_cold temp=0 vdd=1.62", CORNERS)
    assert (where.corner, where.conditions) == ("ss_cold", "temp=0 vdd=1.62")


@pytest.mark.parametrize("text", ["nokit", "tt garbage", "", "tt sample"])
def test_unreadable_place_fails(text):
    with pytest.raises(datasheet.RunError):
        datasheet.parse_where(text, CORNERS)


# TABLE OF THE CASE RUN

def test_worst_and_margin_of_each_corner():
    lines, _, _ = case_lines()
    line = lines["lock", "ss_cold"]
    assert (line.kind, line.worst, line.margin, line.status) == ("binding", "15.5 mV", "9.5 mV (38%)", "met")
    assert lines["lock", "ff_hot"].worst == "8 mV"
    assert lines["frequency", "ss_cold"].margin == "1.1 kHz (8%)"
    assert lines["frequency", "ff_hot"].margin == "0.6 kHz (9%)"
    assert lines["frequency", "ff_hot"].kind == "project"
    assert lines["dither_purity", "ss_cold"].margin == "14.14 dB"
    assert lines["lock_divider", "ff_hot"].worst == "0.85"


def test_samples_statistics_and_conditions():
    lines, _, _ = case_lines()
    line = lines["small_metric_mismatch", "tt, 3 samples, every sample"]
    assert line.worst == "18.9 mV (sample 2)"
    line = lines["path_offset", "tt, 20 samples, mean +- 3 sigma"]
    assert (line.worst, line.margin, line.netlist) == ("-0.77508 mV (mean - 3 sigma)", "0.7249 mV (48%)", "extracted")
    assert lines["buffer_stability_supply_temp", "ss_cold"].worst == "69.3 deg (temp=0)"
    assert lines["buffer_stability_supply_temp", "ff_hot"].worst == "80.9 deg (temp=70)"


def test_pending_and_stretch_rows():
    lines, _, _ = case_lines()
    line = lines["model_agreement", "not run"]
    assert (line.worst, line.netlist, line.status) == ("not measured", "none", "pending")
    assert lines["small_metric_3mv", "tt"].status == "stretch (met)"
    line = lines["multiplier_offset", "tt, 20 samples, mean +- 3 sigma"]
    assert (line.worst, line.margin, line.status) == ("-0.4034 to 0.45146 mV", "no limit", "stretch (reported)")


def test_rst_says_it_is_generated_and_names_the_run(tmp_path):
    lines, report, rows = case_lines()
    path = tmp_path / "rows.rst"
    datasheet.write_rows_rst(path, list(lines.values()), report, rows, "the case run")
    text = path.read_text().splitlines()
    assert text[0].startswith("..") and "generated by tools/datasheet.py" in text[0].lower()
    assert any("the case run" in line and "verdict OPEN" in line for line in text)
    assert "     - model_agreement is pending" not in text
    assert any(line.startswith("- model_agreement is pending") for line in text)


def test_missed_rows_on_the_pending_list(tmp_path):
    run = copied_run(tmp_path)
    edit(run / "spec" / "values.csv", "lock_divider,ff_hot,0.85,", "lock_divider,ff_hot,0.95,")

    def change(report):
        report["figures"]["spec.lock_divider"] = 0.95
        item = next(item for item in report["checks"]["spec"]["items"] if item["name"] == "lock_divider")
        item.update({"status": "fail", "pending": "the divider is out of reach", "text": "0.95 (at most 0.9) at ff_hot"})

    change_report(run, change)
    lines, _, _ = case_lines(run)
    assert lines["lock_divider", "ff_hot"].status == "pending (missed)"
    assert lines["lock_divider", "ff_hot"].margin == "-0.05 (-6%)"
    assert lines["lock_divider", "tt"].status == "met"


# UNREADABLE OR INCONSISTENT RUNS

def test_missing_report_fails(tmp_path):
    run = copied_run(tmp_path)
    (run / "report.json").unlink()
    with pytest.raises(FileNotFoundError):
        case_lines(run)


def test_missing_values_fail(tmp_path):
    run = copied_run(tmp_path)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(FileNotFoundError):
        case_lines(run)


@pytest.mark.parametrize("old, new", [
    ("lock,ss_cold,15.5,mV", "lock,ss_cold,15.5x,mV"),
    ("lock,ss_cold,15.5,mV", "lock,ss_cold,nan,mV"),
    ("lock,ss_cold,15.5,mV,schematic", "lock,ss_cold,15.5,mV"),
    ("row,where,value", "row,place,value"),
    ("lock,ss_cold,15.5,mV,schematic", "lock,ss_cold,15.5,mV,drawn"),
    ("lock,ss_cold,15.5,mV", "lock,ss_cold,15.5,uV"),
    ("lock,ff_hot,8.0", "lock,hot,8.0"),
    ("small_metric_mismatch,tt sample 3,", "small_metric_mismatch,tt sample 2,"),
])
def test_garbled_values_fail(tmp_path, old, new):
    run = copied_run(tmp_path)
    edit(run / "spec" / "values.csv", old, new)
    with pytest.raises(datasheet.RunError):
        case_lines(run)


def test_a_corner_without_values_fails(tmp_path):
    run = copied_run(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("lock,ff_hot")))
    with pytest.raises(datasheet.RunError):
        case_lines(run)


def change_report(run, change):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def test_row_missing_from_report_fails(tmp_path):
    run = copied_run(tmp_path)
    change_report(run, lambda report: report["checks"]["spec"]["items"].pop(0))
    with pytest.raises(datasheet.RunError):
        case_lines(run)


def test_report_without_spec_check_fails(tmp_path):
    run = copied_run(tmp_path)
    change_report(run, lambda report: report["checks"].pop("spec"))
    with pytest.raises(datasheet.RunError):
        case_lines(run)


def test_a_pass_outside_the_limit_fails(tmp_path):
    run = copied_run(tmp_path)
    edit(run / "spec" / "values.csv", "lock,ss_cold,15.5,", "lock,ss_cold,31.5,")
    change_report(run, lambda report: report["figures"].update({"spec.lock": 31.5}))
    with pytest.raises(datasheet.RunError, match="outside"):
        case_lines(run)


def test_worst_figure_unlike_the_report_fails(tmp_path):
    run = copied_run(tmp_path)
    change_report(run, lambda report: report["figures"].update({"spec.frequency": 12.4}))
    with pytest.raises(datasheet.RunError):
        case_lines(run)


def test_limit_unlike_the_report_fails(tmp_path):
    run = copied_run(tmp_path)
    edit(run / "report.json", "(at most 25) at ss_cold", "(at most 30) at ss_cold")
    with pytest.raises(datasheet.RunError):
        case_lines(run)


# LOGS, DECKS AND SWEEPS

def test_figures_of_a_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("uopt = 9.01e-01\nu_opt_mv = 901.037\nerr_mv = 18.2137\nerr_mv = 0.3349\nu_opt_mv = 901.037\n")
    assert datasheet.log_figures(path, "err_mv") == [18.2137, 0.3349]
    assert datasheet.log_figure(path, "u_opt_mv") == 901.037
    with pytest.raises(datasheet.RunError):
        datasheet.log_figure(path, "err_mv")
    with pytest.raises(datasheet.RunError):
        datasheet.log_figures(path, "offset_mv")
    path.write_text("offset_mv = -0.0937x\n")
    with pytest.raises(datasheet.RunError):
        datasheet.log_figures(path, "offset_mv")


@pytest.mark.parametrize("text, value", [("0.51m", 0.51e-3), ("1.21M", 1.21e-3), ("2", 2.0), ("10meg", 1e7),
                                         ("4u", 4e-6), ("100n", 1e-7), ("1e-3", 1e-3), ("3k", 3e3)])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text) == pytest.approx(value)


def test_deck_parameters(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text(".param vdd=1.8\n.param steady=0.51m settled=1.21m window=0.4m\n"
                    ".param release={settled + 5*window}\n")
    assert datasheet.deck_parameter(path, "settled") == pytest.approx(1.21e-3)
    with pytest.raises(datasheet.RunError):
        datasheet.deck_parameter(path, "release")
    with pytest.raises(datasheet.RunError):
        datasheet.deck_parameter(path, "rest")


def test_sweep_reading(tmp_path):
    path = tmp_path / "lowpass_ac.txt"
    write_columns(path, ["frequency", "lowpass_gain"], [[100, 200, 400], [37, 36, 30]])
    frequency, gain = datasheet.read_sweep(path, "frequency", "lowpass_gain")
    assert list(gain) == [37, 36, 30]
    path.write_text("frequency lowpass_gain\n100 37\n200\n400 30\n")
    with pytest.raises(datasheet.RunError):
        datasheet.read_sweep(path, "frequency", "lowpass_gain")
    path.write_text("frequency lowpass_gain\n100 37\n200 x\n400 30\n")
    with pytest.raises(datasheet.RunError):
        datasheet.read_sweep(path, "frequency", "lowpass_gain")
    path.write_text("frequency gain\n100 37\n200 36\n400 30\n")
    with pytest.raises(datasheet.RunError):
        datasheet.read_sweep(path, "frequency", "lowpass_gain")


# WAVEFORMS WITH KNOWN ANSWERS

def test_reference_period_ignores_a_glitch():
    time = numpy.arange(0, 1e-3, 0.1e-6)
    reference = numpy.where((time % 100e-6) < 50e-6, 0.0, 1.8)
    reference[(time > 0.5012e-3) & (time < 0.5014e-3)] = 0.0
    assert datasheet.reference_period(time, reference) == pytest.approx(100e-6, rel=1e-3)


def test_period_mean_removes_the_dither():
    time = numpy.sort(numpy.random.default_rng(1).uniform(0, 1e-3, 5000))
    values = 0.9 + 0.1 * numpy.sin(2 * math.pi * time / 100e-6) + 0.02 * numpy.sin(4 * math.pi * time / 100e-6)
    grid, mean = datasheet.measure.period_mean(time, values, 100e-6)
    assert grid[0] == pytest.approx(time[0] + 100e-6)
    assert numpy.max(numpy.abs(mean - 0.9)) < 1e-4


def test_period_mean_trails_its_point():
    time = numpy.linspace(0, 1e-3, 1001)
    grid, mean = datasheet.measure.period_mean(time, 2.0 * time, 100e-6)
    # the mean of a ramp over the period before t is the ramp at t minus half a period
    assert numpy.allclose(mean, 2.0 * (grid - 50e-6), rtol=0, atol=1e-9)


def test_harmonics_of_a_known_dither():
    frequency = 9.3e3
    time = numpy.sort(numpy.random.default_rng(2).uniform(0, 1e-3, 20000))
    angle = 2 * math.pi * frequency * time
    values = 0.65 + 0.1 * numpy.sin(angle) + 0.005 * numpy.sin(2 * angle + 0.4) + 0.0071 * numpy.cos(3 * angle)
    start = 0.2e-3
    orders, amplitude = datasheet.harmonic_spectrum(time, values, start, start + 6 / frequency, 6)
    assert orders[6] == pytest.approx(1.0)
    assert amplitude[0] == pytest.approx(0.65, rel=1e-4)
    assert amplitude[6] == pytest.approx(0.1, rel=1e-3)
    assert amplitude[12] == pytest.approx(0.005, rel=1e-2)
    assert amplitude[18] == pytest.approx(0.0071, rel=1e-2)
    assert amplitude[9] < 1e-4


def test_notch_of_a_response_with_a_zero():
    frequency = numpy.logspace(2, 5, 121)
    magnitude = numpy.abs(1 - (frequency / 18e3) ** 2) / numpy.sqrt(1 + (frequency / 4e3) ** 6) + 1e-6
    assert datasheet.notch(frequency, magnitude) == pytest.approx(18e3, rel=0.03)
    with pytest.raises(ValueError):
        datasheet.notch(frequency, 1 / (1 + frequency / 4e3))


def test_relative_db():
    assert datasheet.relative_db(numpy.array([0.1, 0.005]), 0.1) == pytest.approx([0.0, 20 * math.log10(0.05)])
    with pytest.raises(ValueError):
        datasheet.relative_db(numpy.array([1.0]), 0.0)


# A WHOLE RUN

FREQUENCY = 9.3e3


def oscillator_folder(folder):
    time = numpy.arange(0, 1.4e-3, 1e-6)
    angle = 2 * math.pi * FREQUENCY * time
    hold = 0.65 + 0.09 * numpy.sin(angle)
    out = 0.65 + 0.1 * numpy.sin(angle) + 0.005 * numpy.sin(2 * angle) + 0.0071 * numpy.sin(3 * angle)
    write_columns(folder / "oscillator.txt", ["time", "hold", "u", "ref"], [time, hold, out, 0.9 + 0 * time])
    (folder / "run.sp").write_text("* run at tt\n.param steady=0.51m settled=1.21m window=0.4m rest=0.6m states=2\n")


def channel_folder(folder):
    time = numpy.arange(0, 5.2e-3, 1e-6)
    ref = numpy.where(numpy.sin(2 * math.pi * FREQUENCY * time) >= 0, 1.8, 0.0)
    for side in (-1, 1):
        out = 0.9 + side * 0.25 * numpy.exp(-time / 1e-3) + 0.07 * numpy.sin(2 * math.pi * FREQUENCY * time)
        write_columns(folder / f"closed_side{side}.txt", ["time", "preset", "ref", "metric", "u"],
                      [time, 0 * time, ref, 0 * time, out])
    (folder / "run.log").write_text("u_opt_mv = 900.000\nerr_mv = 2.0\nu_opt_mv = 900.000\nerr_mv = 1.0\n")


def purity_folder(folder):
    frequency = numpy.logspace(2, 5, 121)
    gain = 37 * numpy.abs(1 - (frequency / 17e3) ** 2) / numpy.sqrt(1 + (frequency / 3e3) ** 6) + 1e-4
    write_columns(folder / "lowpass_ac.txt", ["frequency", "lowpass_gain"], [frequency, gain])
    (folder / "run.log").write_text(f"dither frequency {FREQUENCY:g} Hz\natten_2f_db = 58.7\n")


def whole_run(tmp_path):
    run = copied_run(tmp_path)
    for corner in CORNERS:
        for bench, make in (("oscillator", oscillator_folder), ("channel_lock", channel_folder),
                            ("dither_purity", purity_folder)):
            folder = run / "spec" / bench / corner
            folder.mkdir(parents=True)
            make(folder)
    for sample, offset in enumerate(OFFSETS, start=1):
        folder = run / "spec" / "path_offset" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"offset_mv = {offset:.5f}\n")
    return run


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def run_main(run, out):
    return datasheet.main([str(run), "--run", "the case run", "--out", str(out), "--config", str(CONFIG)])


def test_spectrum_of_the_oscillator_folder(tmp_path):
    oscillator_folder(tmp_path)
    orders, level, periods = datasheet.dither_spectrum(tmp_path)
    assert periods == 6
    assert level[2 * periods] == pytest.approx(20 * math.log10(0.05), abs=0.1)
    assert level[3 * periods] == pytest.approx(20 * math.log10(0.071), abs=0.1)


def test_whole_run_gives_every_file(tmp_path):
    out = tmp_path / "doc"
    assert run_main(whole_run(tmp_path), out) == 0
    names = sorted(os.listdir(out))
    assert names == ["datasheet_rows.rst", "dither_spectrum.png", "lock_corners.png", "lowpass_response.png",
                     "path_offset_histogram.png"]
    for name in names[1:]:
        assert png_size(out / name) == (600, 400)


@pytest.mark.parametrize("victim", ["spec/channel_lock/ss_cold/closed_side1.txt",
                                    "spec/dither_purity/ff_hot/lowpass_ac.txt",
                                    "spec/oscillator/tt/oscillator.txt",
                                    "spec/path_offset/tt_sample_7/run.log"])
def test_whole_run_with_a_missing_file_fails_and_writes_nothing(tmp_path, victim):
    run = whole_run(tmp_path)
    (run / victim).unlink()
    out = tmp_path / "doc"
    with pytest.raises((FileNotFoundError, datasheet.RunError)):
        run_main(run, out)
    assert os.listdir(out) == []


def test_sample_offsets_unlike_values_csv_fail(tmp_path):
    run = whole_run(tmp_path)
    (run / "spec" / "path_offset" / "tt_sample_3" / "run.log").write_text("offset_mv = 0.50000\n")
    with pytest.raises(datasheet.RunError):
        run_main(run, tmp_path / "doc")
