#!/usr/bin/env python3
"""Datasheet table and plots from a finished signoff run folder."""
import argparse
import csv
import dataclasses
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

import numpy
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

CONFIG = ROOT / "signoff" / "drawtune.toml"
RAMP_END = 10e-6  # end of the supply ramp in every bench, time zero of the figures
FIGURE_SIZE = (6, 4)
DPI = 100
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "configured"}
STATISTICS = {"3sigma": "mean +- 3 sigma", "sigma": "sigma", "mean": "mean", "sigma/mean": "sigma/mean"}
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(ValueError):
    pass


# CONFIGURATION

@dataclasses.dataclass
class Row:
    name: str
    kind: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False
    corners: list = ()
    samples: int = 0
    statistic: str = "worst"
    at: dict = dataclasses.field(default_factory=dict)

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None

    def limit_words(self):
        """The limit as signoff writes it in a row's text."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.minimum), ("most", self.maximum))
                 if bar is not None]
        return ", ".join(words) or "no limit"


def read_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def load_config(path, root=ROOT):
    """Corner names and rows of a configuration. Rows of an included (locked) file are binding."""
    config = read_toml(path)
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    sources = [(read_toml(root / name), "binding") for name in included] + [(config, "project")]

    corners, rows = [], []
    for source, kind in sources:
        corners += [corner["name"] for corner in source.get("corner", [])]
        for entry in source.get("spec", []):
            rows.append(Row(name=entry["name"], kind=kind, minimum=entry.get("min"), maximum=entry.get("max"),
                            unit=entry.get("unit", ""), stretch=entry.get("stretch", False),
                            corners=list(entry.get("corners", [])), samples=entry.get("samples", 0),
                            statistic=entry.get("statistic", "worst"), at=dict(entry.get("at", {}))))
    if not corners:
        raise RunError(f"{path}: no [[corner]] entries")
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise RunError(f"{path}: a row is defined twice")
    return corners, rows


# REPORT AND VALUES

@dataclasses.dataclass
class Outcome:
    status: str   # pass or fail as signoff judged the row, or the stretch row's own status
    text: str
    pending: str = ""


def read_report(path):
    """Verdict, version, figures and each row's outcome from report.json.

    Binding and project rows are items of the spec check. Stretch rows are judged by no item, and
    signoff gives them only as a note, so they are read from the notes.
    """
    with open(path) as handle:
        report = json.load(handle)
    try:
        spec = report["checks"]["spec"]
        items, notes, figures = spec["items"], spec["notes"], report["figures"]
        verdict, version = report["verdict"], report["version"]
    except (KeyError, TypeError) as error:
        raise RunError(f"{path}: no spec check with items, notes and figures ({error})") from error

    outcomes, others = {}, []
    for item in items:
        if item.get("status") not in ("pass", "fail", "error") or not isinstance(item.get("text"), str):
            raise RunError(f"{path}: spec item {item.get('name')!r} has no status or text")
        outcome = Outcome("pass" if item["status"] == "pass" else "fail", item["text"], item.get("pending", ""))
        # items such as ROW/schematic or pending/ROW are about a row, not rows themselves
        if "/" in item["name"]:
            others.append((item["name"], outcome))
        else:
            outcomes[item["name"]] = outcome
    for note in notes:
        found = re.match(r"stretch row (\S+), ([^:]+): (.*)$", note)
        if found:
            outcomes[found[1]] = Outcome(found[2], found[3])
    return {"verdict": verdict, "version": version, "figures": figures, "outcomes": outcomes, "others": others}


def read_values(path):
    """Rows of spec/values.csv as (row, where, value, unit, netlist)."""
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise RunError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise RunError(f"{path}:{number}: {len(fields)} fields")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {text!r} is not finite")
        if netlist not in NETLISTS:
            raise RunError(f"{path}:{number}: unknown netlist {netlist!r}")
        values.append((name, where, value, unit, NETLISTS[netlist]))
    return values


@dataclasses.dataclass
class Where:
    corner: str
    conditions: str = ""
    sample: int = 0
    statistic: str = ""
    count: int = 0


def parse_where(text, corners):
    """Corner, conditions (temp=0 vdd=1.62), sample number or statistic of a values.csv place."""
    found = re.fullmatch(r"(\S+), (\S+) of (\d+) samples", text)
    if found:
        where = Where(found[1], statistic=found[2], count=int(found[3]))
    else:
        words = text.split()
        sample = 0
        if len(words) >= 3 and words[-2] == "sample" and words[-1].isdigit():
            sample = int(words[-1])
            words = words[:-2]
        if not words or not all(re.fullmatch(r"\w+=\S+", word) for word in words[1:]):
            raise RunError(f"cannot read the place {text!r}")
        where = Where(words[0], " ".join(words[1:]), sample)
    if where.corner not in corners:
        raise RunError(f"the place {text!r} names no corner of the configuration")
    return where


# MARGINS

def margin_to_limit(value, minimum=None, maximum=None):
    """Distance of value inside its nearer limit (negative outside) and that limit."""
    sides = [(value - minimum, minimum)] if minimum is not None else []
    if maximum is not None:
        sides.append((maximum - value, maximum))
    if not sides:
        raise ValueError("a margin needs a limit")
    return min(sides, key=lambda side: side[0])


def margin_percent(margin, bar, unit):
    """Margin as a percentage of its limit, or None in dB or against a limit of zero."""
    if bar == 0 or "db" in unit.lower():
        return None
    return 100 * margin / abs(bar)


def worst_index(values, minimum=None, maximum=None):
    """Index of the value of least margin, the first one on a tie."""
    if len(values) == 0:
        raise ValueError("no values")
    margins = [margin_to_limit(value, minimum, maximum)[0] for value in values]
    return min(range(len(values)), key=margins.__getitem__)


def mean_sigma(values):
    """Mean and sample standard deviation, as signoff takes them over mismatch samples."""
    values = numpy.asarray(values, dtype=float)
    if len(values) < 2:
        raise ValueError("a standard deviation needs two values or more")
    return float(values.mean()), float(values.std(ddof=1))


# TABLE

@dataclasses.dataclass
class Line:
    row: str
    kind: str
    corner: str
    limit: str
    worst: str
    margin: str
    netlist: str
    status: str


def limit_text(row):
    parts = [f"{word} {bar:g}" for word, bar in (("min", row.minimum), ("max", row.maximum)) if bar is not None]
    if not parts:
        return "no limit"
    return f"{', '.join(parts)} {row.unit}".strip()


def quantity(value, unit):
    return f"{value:.5g} {unit}".strip()


def expected_corners(row, corners, found):
    if row.corners:
        return list(row.corners)
    if row.samples:
        if len(found) != 1:
            raise RunError(f"row {row.name}: samples at {len(found)} corners, not one")
        return list(found)
    return list(corners)


def group_label(row, group):
    """Corner column and the tag of each value for one corner's values of a row."""
    corner = group[0][0].corner
    if row.statistic != "worst":
        counts = {where.count for where, _, _ in group}
        if {where.statistic for where, _, _ in group} != {row.statistic} or counts != {row.samples}:
            raise RunError(f"row {row.name}: values at {corner} are not the {row.statistic} of {row.samples} samples")
        tags = ["mean - 3 sigma", "mean + 3 sigma"] if row.statistic == "3sigma" else [STATISTICS[row.statistic]]
        if len(group) != len(tags):
            raise RunError(f"row {row.name}: {len(group)} values of the {row.statistic} at {corner}")
        return f"{corner}, {row.samples} samples, {STATISTICS[row.statistic]}", tags
    if row.samples:
        samples = {where.sample for where, _, _ in group}
        if samples != set(range(1, row.samples + 1)):
            raise RunError(f"row {row.name}: {len(samples)} samples at {corner}, not {row.samples}")
        return f"{corner}, {row.samples} samples, every sample", [f"sample {where.sample}" for where, _, _ in group]
    if row.at:
        combinations = math.prod(len(value) if isinstance(value, list) else 1 for value in row.at.values())
        conditions = {where.conditions for where, _, _ in group}
        if len(conditions) != combinations:
            raise RunError(f"row {row.name}: {len(conditions)} conditions at {corner}, not {combinations}")
        return corner, [where.conditions for where, _, _ in group]
    if any(where.sample or where.statistic or where.conditions for where, _, _ in group):
        raise RunError(f"row {row.name}: unexpected samples or conditions at {corner}")
    return corner, [""] * len(group)


def row_lines(row, outcome, values, corners):
    """Table lines of one row, one for each corner or sample set."""
    stretch = row.stretch
    if not values:
        if stretch:
            status = "stretch (not measured)"
        elif outcome.pending:
            status = "pending"
        elif outcome.status == "fail":
            status = "missed"
        else:
            raise RunError(f"row {row.name} passed with no values in values.csv")
        return [Line(row.name, row.kind, "not run", limit_text(row), "not measured", "none", "none", status)]

    groups = {}
    for where, value, netlist in values:
        groups.setdefault(where.corner, []).append((where, value, netlist))
    wanted = expected_corners(row, corners, list(groups))
    if sorted(groups) != sorted(wanted):
        raise RunError(f"row {row.name}: values at {', '.join(sorted(groups))}, expected {', '.join(sorted(wanted))}")

    lines = []
    for corner in wanted:
        group = groups[corner]
        label, tags = group_label(row, group)
        numbers = [value for _, value, _ in group]
        netlist = ", ".join(dict.fromkeys(netlist for _, _, netlist in group))
        if not row.limited:
            if len(numbers) == 1:
                worst = quantity(numbers[0], row.unit)
            else:
                worst = f"{min(numbers):.5g} to {quantity(max(numbers), row.unit)}"
            status = "stretch (reported)" if stretch else "reported"
            lines.append(Line(row.name, row.kind, label, limit_text(row), worst, "no limit", netlist, status))
            continue

        index = worst_index(numbers, row.minimum, row.maximum)
        value = numbers[index]
        margin, bar = margin_to_limit(value, row.minimum, row.maximum)
        percent = margin_percent(margin, bar, row.unit)
        margin_text = f"{margin:.4g} {row.unit}".strip() + (f" ({percent:.0f}%)" if percent is not None else "")
        worst = quantity(value, row.unit) + (f" ({tags[index]})" if tags[index] else "")
        met = margin >= 0
        if not stretch and outcome.status == "pass" and not met:
            raise RunError(f"row {row.name} passed in the report, but {value:g} at {corner} is outside its limit")
        status = "met" if met else "missed"
        if stretch:
            status = f"stretch ({status})"
        elif outcome.pending and not met:
            status = "pending (missed)"
        lines.append(Line(row.name, row.kind, label, limit_text(row), worst, margin_text, netlist, status))

    if not stretch and outcome.status == "fail" and all(line.status == "met" for line in lines):
        raise RunError(f"row {row.name} failed in the report with every value inside its limit: {outcome.text}")
    return lines


def check_against_report(row, outcome, values, figures):
    """The report's limit and worst figure of a row must be those found here."""
    if not values:
        return
    if f"({row.limit_words()})" not in outcome.text:
        raise RunError(f"row {row.name}: the report's text {outcome.text!r} does not give {row.limit_words()}")
    key = next((key for key in (f"spec.{row.name}", f"spec.{row.name}.schematic") if key in figures), None)
    if key is None:
        raise RunError(f"row {row.name}: no figure in report.json")
    numbers = [value for _, value, _ in values]
    figure = figures[key]
    expected = numbers[worst_index(numbers, row.minimum, row.maximum)] if row.limited else numbers[0]
    if not math.isclose(figure, expected, rel_tol=1e-9, abs_tol=1e-12):
        raise RunError(f"row {row.name}: report.json gives {figure:g}, values.csv {expected:g}")


def table_lines(run, corners, rows):
    """Every line of the datasheet table, and the report of the run."""
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv")
    outcomes = report["outcomes"]

    known = {row.name for row in rows}
    if unknown := sorted(set(outcomes) - known):
        raise RunError(f"report.json has rows that the configuration lacks: {', '.join(unknown)}")
    if missing := [row.name for row in rows if row.name not in outcomes]:
        raise RunError(f"report.json lacks the rows {', '.join(missing)}")
    if strays := sorted({name for name, *_ in values} - known):
        raise RunError(f"values.csv has rows that the configuration lacks: {', '.join(strays)}")

    lines = []
    for row in rows:
        own = []
        for name, where, value, unit, netlist in values:
            if name != row.name:
                continue
            if unit != row.unit:
                raise RunError(f"row {row.name}: values.csv gives the unit {unit!r}, the configuration {row.unit!r}")
            own.append((parse_where(where, corners), value, netlist))
        check_against_report(row, outcomes[row.name], own, report["figures"])
        lines += row_lines(row, outcomes[row.name], own, corners)
    return lines, report


def write_rows_rst(path, lines, report, rows, run_text):
    headers = ["Row", "Kind", "Corner", "Limit", "Worst", "Margin", "Netlist", "Status"]
    text = [
        ".. Generated by tools/datasheet.py from a signoff run. Do not edit.",
        "",
        f"Figures from {run_text} (signoff {report['version']}, verdict {report['verdict']}).",
        "",
        ".. list-table:: Specification rows",
        "   :header-rows: 1",
        "",
    ]
    for cells in [headers] + [dataclasses.astuple(line) for line in lines]:
        text.append(f"   * - {cells[0]}")
        text += [f"     - {cell}" for cell in cells[1:]]
    text += [
        "",
        "The margin is taken to the nearer limit and is negative outside it. The percentage is of that "
        "limit, and is left out in dB and against a limit of zero.",
    ]
    notes = []
    for row in rows:
        outcome = report["outcomes"][row.name]
        if outcome.pending:
            notes.append(f"- {row.name} is pending ({outcome.pending}).")
        elif outcome.status == "fail" and not row.stretch:
            notes.append(f"- {row.name} is missed ({outcome.text}).")
    for name, outcome in report["others"]:
        if outcome.status != "pass":
            notes.append(f"- The sign-off item {name} failed ({outcome.text}).")
    if notes:
        text += [""] + notes
    Path(path).write_text("\n".join(text) + "\n")


# LOGS AND DECKS

def log_figures(path, name):
    """Every value printed as 'name = number' in a run log."""
    text = Path(path).read_text()
    found = re.findall(rf"(?m)^{re.escape(name)} = (.*)$", text)
    if not found:
        raise RunError(f"{path}: no line '{name} = number'")
    values = []
    for field in found:
        if not re.fullmatch(NUMBER, field.strip()):
            raise RunError(f"{path}: '{name} = {field}' is not a number")
        values.append(float(field))
    return values


def log_figure(path, name):
    """The one value printed under name, which may be printed more than once."""
    values = set(log_figures(path, name))
    if len(values) != 1:
        raise RunError(f"{path}: {name} is printed with {len(values)} different values")
    return values.pop()


def dither_frequency(path):
    found = re.findall(rf"(?m)^dither frequency ({NUMBER}) Hz$", Path(path).read_text())
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} lines 'dither frequency ... Hz', not one")
    return float(found[0])


def spice_number(text):
    found = re.fullmatch(rf"({NUMBER})(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not found:
        raise RunError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SPICE_SCALE.get(found[2], 1.0)


def deck_parameter(path, name):
    """A plain numeric .param of a deck, defined once."""
    found = []
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".param"):
            found += [value for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", line[6:]) if key == name]
    if len(found) != 1:
        raise RunError(f"{path}: .param {name} is defined {len(found)} times, not once")
    return spice_number(found[0])


def read_sweep(path, scale, name):
    """Scale and one vector of an ngspice wrdata file of a real sweep."""
    with open(path) as handle:
        header = handle.readline().split()
        if scale not in header or name not in header:
            raise RunError(f"{path}: the header {' '.join(header)} lacks {scale} or {name}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise RunError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RunError(f"{path}:{number}: not a number") from None
    if len(rows) < 3:
        raise RunError(f"{path}: too few points")
    data = numpy.array(rows)
    x, y = data[:, header.index(scale)], data[:, header.index(name)]
    if numpy.any(numpy.diff(x) <= 0):
        raise RunError(f"{path}: {scale} does not increase")
    return x, y


# WAVEFORM FIGURES

def reference_period(time, reference):
    """Median period of a square reference, rising edge to rising edge at its middle level."""
    level = (numpy.max(reference) + numpy.min(reference)) / 2
    edges = measure.debounce(measure.crossings(time, reference, level, rising=True))
    if len(edges) < 3:
        raise ValueError("fewer than three reference edges")
    return float(numpy.median(numpy.diff(edges)))


def harmonic_spectrum(time, values, start, stop, periods, points=64):
    """Harmonic order and amplitude of every bin of values over whole periods from start to stop.

    The window holds exactly the given number of periods, so harmonic k falls on bin k * periods and
    needs no taper.
    """
    if periods < 1 or stop <= start:
        raise ValueError("the spectrum needs one whole period or more")
    count = periods * points
    grid = start + (stop - start) * numpy.arange(count) / count
    samples = numpy.interp(grid, time, values)
    amplitude = 2 * numpy.abs(numpy.fft.rfft(samples)) / count
    amplitude[0] /= 2
    return numpy.arange(len(amplitude)) / periods, amplitude


def settled_periods(time, hold, start, stop):
    """The most whole periods of hold from start to stop, as (first edge, last edge, count)."""
    inside = (time >= start) & (time <= stop)
    band = 0.2 * (numpy.max(hold[inside]) - numpy.min(hold[inside])) / 2
    edges = measure.clean_rising(time[inside], hold[inside], numpy.mean(hold[inside]), band)
    periods = len(edges) - 1
    if periods < 2:
        raise ValueError("fewer than two dither periods in the settled window")
    first, last, _ = measure.whole_periods(time, hold, start, stop, periods)
    return first, last, periods


def notch(frequency, magnitude):
    """Frequency of the deepest interior minimum of a magnitude response, refined on a log scale."""
    index = int(numpy.argmin(magnitude))
    if index == 0 or index == len(magnitude) - 1:
        raise ValueError("the response has no minimum inside the sweep")
    x = numpy.log10(frequency[index - 1:index + 2])
    y = numpy.log10(magnitude[index - 1:index + 2])
    curve = numpy.polyfit(x, y, 2)
    if curve[0] <= 0:
        return float(frequency[index])
    return float(10 ** (-curve[1] / (2 * curve[0])))


def relative_db(amplitude, reference):
    if reference <= 0:
        raise ValueError("the reference amplitude must be positive")
    return 20 * numpy.log10(numpy.maximum(amplitude, 1e-12 * reference) / reference)


# PLOTS

COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}


def colour(corner):
    return COLOURS.get(corner, "tab:gray")


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    return folder


def new_figure(rows=1):
    return plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def find_row(rows, name):
    found = [row for row in rows if row.name == name]
    if len(found) != 1:
        raise RunError(f"the configuration has no row {name}")
    return found[0]


def plot_lock(run, corners, rows, path):
    band = 1e-3 * find_row(rows, "lock").maximum
    figure, axes = new_figure(len(corners))
    for axis, corner in zip(axes[:, 0], corners):
        folder = corner_folder(run, "channel_lock", corner)
        optimum = 1e-3 * log_figure(folder / "run.log", "u_opt_mv")
        axis.axhspan(optimum - band, optimum + band, color="0.8", linewidth=0)
        axis.axhline(optimum, color="black", linewidth=0.6, linestyle="--")
        for side, name, shade in ((-1, "lower", "tab:blue"), (1, "upper", "tab:orange")):
            trace = measure.read_trace(folder / f"closed_side{side}.txt", ["ref", "u"])
            time = trace["time"]
            period = reference_period(time, trace["ref"])
            grid, mean = measure.period_mean(time, trace["u"], period)
            axis.plot(1e3 * (time - RAMP_END), trace["u"], color=shade, linewidth=0.4, alpha=0.3)
            axis.plot(1e3 * (grid - RAMP_END), mean, color=shade, linewidth=1.2, label=f"{name} start")
        label = f"{corner}, u_opt = {1e3 * optimum:.0f} mV, band +-{1e3 * band:g} mV"
        axis.text(0.01, 0.94, label, transform=axis.transAxes, fontsize=7, va="top")
        axis.axvline(5.0, color="0.4", linewidth=0.6)
        axis.set_ylim(optimum - 0.35, optimum + 0.35)
        axis.set_ylabel("u (V)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0, 0].legend(loc="upper right", fontsize=6, ncol=2)
    axes[-1, 0].set_xlabel("time after supply ramp (ms)", fontsize=8)
    axes[0, 0].set_title("Lock from 250 mV off with a 50 mV start harmonic, u and its mean over a dither period",
                         fontsize=8)
    save(figure, path)


def path_offsets(run, row):
    """Offset of every sample of the path offset bench, checked against values.csv."""
    folder = run / "spec" / "path_offset"
    names = sorted(folder.glob("*_sample_*"), key=lambda name: int(name.name.rpartition("_")[2]))
    numbers = [int(name.name.rpartition("_")[2]) for name in names]
    if numbers != list(range(1, row.samples + 1)):
        raise RunError(f"{folder}: samples {numbers}, not 1 to {row.samples}")
    offsets = []
    for name in names:
        values = log_figures(name / "run.log", "offset_mv")
        if len(values) != 1:
            raise RunError(f"{name / 'run.log'}: offset_mv is printed {len(values)} times")
        offsets.append(values[0])
    return names[0].name.rpartition("_sample_")[0], numpy.array(offsets)


def plot_path_offset(run, rows, path):
    row = find_row(rows, "path_offset")
    if row.statistic != "3sigma" or row.minimum is None or row.maximum is None:
        raise RunError("the path_offset row is not a 3 sigma row with a min and a max")
    corner, offsets = path_offsets(run, row)
    mean, sigma = mean_sigma(offsets)

    values = read_values(run / "spec" / "values.csv")
    recorded = sorted(value for name, _, value, _, _ in values if name == "path_offset")
    if len(recorded) != 2 or not numpy.allclose(recorded, [mean - 3 * sigma, mean + 3 * sigma], rtol=0, atol=1e-6):
        raise RunError(f"path_offset in values.csv is {recorded}, the sample logs give {mean:.6g} +- 3 x {sigma:.6g}")

    figure, axes = new_figure()
    axis = axes[0, 0]
    width = 0.125
    low = width * math.floor((min(row.minimum, offsets.min()) - 2 * width) / width)
    high = width * math.ceil((max(row.maximum, offsets.max()) + 2 * width) / width)
    edges = numpy.arange(low, high + width / 2, width)
    axis.hist(offsets, bins=edges, color="tab:blue", edgecolor="white")
    axis.axvline(mean, color="black", linewidth=1.0, label=f"mean {mean:.3f} mV")
    for value in (mean - 3 * sigma, mean + 3 * sigma):
        axis.axvline(value, color="black", linestyle="--", linewidth=0.8)
    axis.plot([], [], color="black", linestyle="--", label=f"mean +- 3 sigma ({3 * sigma:.3f} mV)")
    for value in (row.minimum, row.maximum):
        axis.axvline(value, color="tab:red", linewidth=1.2)
    axis.plot([], [], color="tab:red", label=f"limits {row.minimum:g} and {row.maximum:g} mV")
    axis.set_xlabel("path offset referred to the metric first harmonic (mV)", fontsize=8)
    axis.set_ylabel("samples", fontsize=8)
    axis.set_title(f"Path offset at {corner}, {len(offsets)} mismatch samples", fontsize=9)
    axis.yaxis.get_major_locator().set_params(integer=True)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=7, loc="upper right")
    save(figure, path)


def plot_lowpass(run, corners, rows, path):
    limit = find_row(rows, "dither_purity").minimum
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner in corners:
        folder = corner_folder(run, "dither_purity", corner)
        frequency, gain = read_sweep(folder / "lowpass_ac.txt", "frequency", "lowpass_gain")
        dither = dither_frequency(folder / "run.log")
        attenuation = log_figure(folder / "run.log", "atten_2f_db")
        passband = numpy.interp(math.log10(dither / 20), numpy.log10(frequency), gain)
        response = relative_db(gain, passband)
        zero = notch(frequency, gain)
        axis.semilogx(frequency, response, color=colour(corner), linewidth=1.0,
                      label=f"{corner}: f_d {dither / 1e3:.2f} kHz, zero {zero / 1e3:.1f} kHz")
        axis.axvline(dither, color=colour(corner), linestyle=":", linewidth=0.8)
        axis.axvline(2 * dither, color=colour(corner), linestyle="--", linewidth=0.8)
        axis.plot([2 * dither], [-attenuation], marker="o", color=colour(corner), markersize=4)
        axis.plot([zero], [numpy.interp(math.log10(zero), numpy.log10(frequency), response)], marker="v",
                  color=colour(corner), markersize=5)
    axis.plot([], [], color="0.3", linestyle=":", label="f_d")
    axis.plot([], [], color="0.3", linestyle="--", marker="o", markersize=4, label="2 f_d and the bench's attenuation")
    axis.plot([], [], color="0.3", linestyle="none", marker="v", markersize=5, label="transmission zero")
    axis.axhline(-limit, color="tab:red", linewidth=0.8, label=f"limit at 2 f_d, -{limit:g} dB")
    axis.set_ylim(-90, 10)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("gain relative to f_d / 20 (dB)", fontsize=8)
    axis.set_title("Multiplier and lowpass transfer at nominal tune", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="lower left")
    save(figure, path)


def dither_spectrum(folder):
    """Harmonic orders and levels in dB of H1 of the dither at u, preset asserted, settled window."""
    steady = deck_parameter(folder / "run.sp", "steady")
    settled = deck_parameter(folder / "run.sp", "settled")
    trace = measure.read_trace(folder / "oscillator.txt", ["hold", "u"])
    first, last, periods = settled_periods(trace["time"], trace["hold"], steady, settled)
    orders, amplitude = harmonic_spectrum(trace["time"], trace["u"], first, last, periods)
    return orders, relative_db(amplitude, amplitude[periods]), periods


def plot_spectrum(run, corners, path):
    figure, axes = new_figure()
    axis = axes[0, 0]
    for corner in corners:
        orders, level, periods = dither_spectrum(corner_folder(run, "oscillator", corner))
        shown = (orders > 0) & (orders <= 10.5)
        harmonics = numpy.arange(1, 11) * periods
        axis.plot(orders[shown], level[shown], color=colour(corner), linewidth=0.6, alpha=0.5)
        axis.plot(orders[harmonics], level[harmonics], color=colour(corner), linestyle="none", marker="o",
                  markersize=4, label=f"{corner}, {periods} periods: H2 {level[2 * periods]:.1f} dB, "
                  f"H3 {level[3 * periods]:.1f} dB")
    for order in (2, 3):
        axis.axvline(order, color="0.3", linestyle="--", linewidth=0.6)
        axis.text(order + 0.08, 3, f"H{order}", fontsize=7)
    axis.set_xlim(0, 10.5)
    axis.set_ylim(-100, 10)
    axis.set_xlabel("frequency / f_d", fontsize=8)
    axis.set_ylabel("level relative to H1 (dB)", fontsize=8)
    axis.set_title("Dither at u with preset asserted, whole periods of the settled window", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.tick_params(labelsize=7)
    axis.legend(fontsize=6, loc="upper right")
    save(figure, path)


# COMMAND LINE

def corners_in(run, bench):
    folder = run / "spec" / bench
    found = sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not found:
        raise RunError(f"no corner folders in {folder}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=Path, help="build/signoff/drawtune of a finished run")
    parser.add_argument("--run", required=True, help="words naming the run, for the table")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--lowpass-run", type=Path,
                        help="run folder of the dither_purity sweeps if not the main one, at the corners it holds")
    args = parser.parse_args(argv)

    run = args.run_folder
    if not (run / "report.json").is_file():
        raise RunError(f"{run} holds no report.json")
    corners, rows = load_config(args.config)
    lines, report = table_lines(run, corners, rows)
    args.out.mkdir(parents=True, exist_ok=True)

    # Every file is made in a scratch folder and moved at the end, so a failure leaves no mixed set.
    with tempfile.TemporaryDirectory(dir=args.out) as scratch:
        scratch = Path(scratch)
        write_rows_rst(scratch / "datasheet_rows.rst", lines, report, rows, args.run)
        plot_lock(run, corners, rows, scratch / "lock_corners.png")
        plot_path_offset(run, rows, scratch / "path_offset_histogram.png")
        if args.lowpass_run:
            plot_lowpass(args.lowpass_run, corners_in(args.lowpass_run, "dither_purity"), rows,
                         scratch / "lowpass_response.png")
        else:
            plot_lowpass(run, corners, rows, scratch / "lowpass_response.png")
        plot_spectrum(run, corners, scratch / "dither_spectrum.png")
        for made in sorted(scratch.iterdir()):
            os.replace(made, args.out / made.name)
            print(f"wrote {args.out / made.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
