#!/usr/bin/env python3
import argparse
import concurrent.futures
import csv
import io
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "tools/crossings.toml"
OUT = "build/crossings"
DOC = "doc/crossings.rst"

CROSSINGS = [
    ("ss_cold_rc_high", "ss, 0 C, 1.62 V, res and cap high"),
    ("ss_cold_vdd_high", "ss, 0 C, 1.98 V, res and cap typical"),
    ("ff_hot_vdd_low", "ff, 70 C, 1.62 V, res and cap low"),
    ("ff_hot_rc_low", "ff, 70 C, 1.98 V, res and cap low"),
    ("tt_cold", "tt, 0 C, 1.8 V"),
    ("tt_hot", "tt, 70 C, 1.8 V"),
]

# bench, whether its sampled rows are left out, rows that it must give
BENCHES = [
    ("oscillator", False, ["frequency", "frequency_margin", "oscillator_startup", "dither_amplitude",
                       "dither_level_default", "reference_phase", "dither_second_harmonic",
                       "dither_third_harmonic"]),
    ("power_up", False, ["power_up_excursion"]),
    ("power_cycle", False, ["power_cycle_excursion"]),
    ("j1_reach", False, ["j1_reach", "j1_reach_divider"]),
    ("dither_purity", False, ["dither_purity"]),
    ("lowpass_tune", False, ["lowpass_tune_purity"]),
    ("multiplier_offset", True, ["multiplier_offset_nominal"]),
    ("comparator_offset", True, ["comparator_offset_raw_nominal", "comparator_offset_residual_nominal"]),
    ("path_offset", True, ["path_offset_nominal"]),
    ("buffer_stability", False, ["buffer_stability"]),
    ("power", False, ["power", "power_budget"]),
    ("channel_lock", False, ["lock", "lock_divider", "lock_time"]),
]

# The closed loop runs only at the crossing of each process end with the low supply and the
# other res and cap corner, where the dither and the lowpass move furthest apart.
ONLY_AT = {"channel_lock": ["ss_cold_rc_high", "ff_hot_vdd_low"]}

CLOSED_LOOP = ["function_typical", "lock", "small_metric", "small_metric_mismatch", "small_metric_3mv"]


def runs_at(bench, corner):
    return corner in ONLY_AT.get(bench, [corner])

TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]


class ReportError(ValueError):
    pass


# CONFIGURATION

def load_rows(path):
    """Every [[spec]] row of a configuration and the files that it includes, by name."""
    rows = {}
    pending = [path]
    while pending:
        with open(pending.pop(), "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            rows[row["name"]] = row
        if "include" in config:
            pending.append(config["include"])
    return rows


def bar_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g} {unit}"
    elif "min" in row:
        text = f"at least {row['min']:g} {unit}"
    elif "max" in row:
        text = f"at most {row['max']:g} {unit}"
    else:
        text = "none, reported"
    return text.strip()


# REPORTS OF ONE RUN

def split_cells(line):
    """Cells of a markdown table line, where a cell may hold an escaped bar (\\|)."""
    return re.split(r"(?<!\\)\|", line.strip()[1:-1] if line.strip().startswith("|") else line.strip())


def parse_table(text):
    """Rows of spec/table.md, keyed by the row's description."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ReportError("table has no header")
    header = [cell.strip() for cell in split_cells(lines[0])]
    if header != TABLE_COLUMNS:
        raise ReportError(f"table header is {header}")
    if set(lines[1].replace("|", "").replace(" ", "")) - set("-:"):
        raise ReportError("table has no rule under its header")
    entries = {}
    for line in lines[2:]:
        if not (line.startswith("|") and line.endswith("|")):
            raise ReportError(f"table line is not a row: {line}")
        cells = [cell.strip().replace("\\|", "|") for cell in split_cells(line)]
        if len(cells) != len(TABLE_COLUMNS):
            raise ReportError(f"table row has {len(cells)} cells: {line}")
        entry = dict(zip(TABLE_COLUMNS, cells))
        if entry["Worst"] and entry["Worst"] != "none":
            try:
                float(entry["Worst"])
            except ValueError as error:
                raise ReportError(f"worst value is not a number: {line}") from error
        entries[entry["Row"]] = entry
    return entries


def parse_values(text):
    """Values of spec/values.csv in printed order, keyed by row name."""
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header != VALUE_COLUMNS:
        raise ReportError(f"values header is {header}")
    values = {}
    for fields in reader:
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise ReportError(f"values line has {len(fields)} fields: {fields}")
        try:
            number = float(fields[2])
        except ValueError as error:
            raise ReportError(f"value is not a number: {fields}") from error
        values.setdefault(fields[0], []).append(number)
    return values


def classify(status):
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    if status.startswith("measured"):
        return "reported"
    raise ReportError(f"unknown status: {status}")


def figures(table_text, values_text, expected, rows):
    """One entry for each expected row: its bar, values, worst and verdict.

    A row that the reports do not hold is returned as a failure, never left out.
    """
    table = parse_table(table_text)
    values = parse_values(values_text)
    result = []
    for name in expected:
        row = rows[name]
        entry = table.get(row.get("about", name))
        found = values.get(name)
        if entry is None or not found:
            note = "no figure in the run's reports" if entry is None else entry["Status"]
            result.append({"row": name, "bar": bar_text(row), "values": [], "worst": None,
                           "verdict": "failed", "note": note})
            continue
        try:
            worst = float(entry["Worst"])
        except ValueError as error:
            raise ReportError(f"row {name} has values but no worst figure") from error
        verdict = classify(entry["Status"])
        if verdict == "met" and row.get("stretch") and "min" not in row and "max" not in row:
            verdict = "reported"
        result.append({"row": name, "bar": bar_text(row), "values": found,
                       "worst": worst, "verdict": verdict, "note": entry["Status"]})
    return result


def failed(expected, rows, note):
    return [{"row": name, "bar": bar_text(rows[name]), "values": [], "worst": None,
             "verdict": "failed", "note": note} for name in expected]


def read_cpu(path):
    """User plus system seconds from a /usr/bin/time -f '%U %S' file."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
        return float(fields[-2]) + float(fields[-1])
    except (OSError, ValueError, IndexError):
        return None


# RUNS

def command(bench, nominal, corner):
    words = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
             "--out", f"{OUT}/{bench}/{corner}"]
    if nominal:
        words += ["--samples", "0"]
    return words


def simulate(bench, nominal, corner):
    folder = f"{OUT}/{bench}"
    os.makedirs(folder, exist_ok=True)
    timing = f"{folder}/{corner}.time"
    with open(f"{folder}/{corner}.log", "w") as log:
        done = subprocess.run(["/usr/bin/time", "-f", "%U %S", "-o", timing] + command(bench, nominal, corner),
                              stdout=log, stderr=subprocess.STDOUT)
    with open(f"{folder}/{corner}.status", "w") as handle:
        handle.write(f"{done.returncode}\n")
    return done.returncode


def collect(bench, nominal, corner, expected, rows):
    folder = f"{OUT}/{bench}"
    run = {"bench": bench, "corner": corner, "command": " ".join(command(bench, nominal, corner)),
           "cpu_s": read_cpu(f"{folder}/{corner}.time")}
    try:
        with open(f"{folder}/{corner}.status") as handle:
            run["exit"] = int(handle.read())
    except (OSError, ValueError):
        run["exit"] = None
    spec = f"{folder}/{corner}/spec"
    try:
        with open(f"{spec}/table.md") as handle:
            table_text = handle.read()
        with open(f"{spec}/values.csv") as handle:
            values_text = handle.read()
        run["figures"] = figures(table_text, values_text, expected, rows)
    except OSError:
        note = "not run" if run["exit"] is None else f"no reports, exit {run['exit']}"
        run["figures"] = failed(expected, rows, note)
    except ReportError as error:
        run["figures"] = failed(expected, rows, f"unreadable reports: {error}")
    if run["exit"]:
        for figure in run["figures"]:
            if figure["verdict"] == "failed":
                figure["note"] += f", signoff exit {run['exit']}"
    return run


# DOCUMENT

def number(value):
    return f"{value:.4g}"


def write_doc(runs, path):
    lines = [
        "Crossed corners",
        "===============",
        "",
        "The locked corners pair the slow process with the cold end and low supply, and the fast",
        "process with the hot end and high supply. The crossings below break those pairs, so each",
        "block's shortest bench is run once at each of them on the schematic. The configuration",
        "tools/crossings.toml includes the project's own and adds the crossings as corners, and",
        "``make crossings`` runs every bench below and writes this page.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Process, temperature, supply, res and cap",
    ]
    for corner, description in CROSSINGS:
        lines += [f"   * - {corner}", f"     - {description}"]
    lines += [
        "",
        "Every figure is from the schematic, except that the comparator is simulated from its",
        "extracted layout, as in the channel configuration. The mismatch benches (multiplier_offset,",
        "comparator_offset and path_offset) ran once without mismatch, with their 20-sample rows",
        "left out, so they show that the gradient path works at each crossing and give its",
        "systematic offset only. The power row is held by the specification at tt alone, and is",
        "judged here against the same bar for comparison. The rows j1_reach, j1_reach_divider,",
        "frequency_margin and those ending in _nominal are printed only. j1_reach_divider is the",
        "divider that the channel's own pre-runs find for J1 = 50 mV from each start point, which",
        "the project row lock_divider holds at 0.9 or less at the locked corners.",
        "",
        "channel_lock, a 5 ms closed loop from each start side, runs at ss_cold_rc_high and",
        "ff_hot_vdd_low, the crossings of each process end with the low supply and the other res",
        "and cap corner. The other closed-loop benches (channel_small, channel_small_mm and",
        "channel_stretch) and channel_lock at the other crossings were not run, so their rows are",
        "listed as not run.",
        "",
    ]

    for corner, description in CROSSINGS:
        title = f"{corner} ({description})"
        lines += [title, "-" * len(title), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Bar", "     - Worst", "     - Values", "     - Result", "     - Command"]
        for run in runs:
            if run["corner"] != corner:
                continue
            for figure in run["figures"]:
                worst = "none" if figure["worst"] is None else number(figure["worst"])
                values = ", ".join(number(value) for value in figure["values"]) or "none"
                result = figure["verdict"] if figure["verdict"] != "failed" else f"failed ({figure['note']})"
                lines += [f"   * - {figure['row']}", f"     - {figure['bar']}", f"     - {worst}",
                          f"     - {values}", f"     - {result}", f"     - ``{run['command']}``"]
        judged = {figure["row"] for run in runs if run["corner"] == corner for figure in run["figures"]}
        for name in CLOSED_LOOP:
            if name in judged:
                continue
            lines += [f"   * - {name}", "     - see the limits", "     - none", "     - none",
                      "     - not run (closed loop, too long)", "     - none"]
        lines.append("")

    lines += ["CPU time", "--------", "",
              "User plus system time of each run, from /usr/bin/time, one ngspice thread a run",
              "and two runs at once on the shared machine.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - Bench"]
    lines += [f"     - {corner}" for corner, _ in CROSSINGS]
    for bench, _, _ in BENCHES:
        lines.append(f"   * - {bench}")
        for corner, _ in CROSSINGS:
            run = next((run for run in runs if run["bench"] == bench and run["corner"] == corner), None)
            if run is None:
                lines.append("     - not run")
                continue
            cpu = "none" if run["cpu_s"] is None else f"{run['cpu_s']:.0f} s"
            lines.append(f"     - {cpu}")
    lines.append("   * - all benches")
    for corner, _ in CROSSINGS:
        times = [run["cpu_s"] for run in runs if run["corner"] == corner]
        total = "incomplete" if None in times else f"{sum(times):.0f} s"
        lines.append(f"     - {total}")
    lines.append("")

    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Short block benches at the crossed corners, into doc/crossings.rst")
    parser.add_argument("--jobs", type=int, default=2, help="runs at once")
    parser.add_argument("--bench", action="append", help="run only these benches")
    parser.add_argument("--corner", action="append", help="run only these crossings")
    parser.add_argument("--report", action="store_true", help="write the page from the runs already made")
    parser.add_argument("--resume", action="store_true", help="skip runs that have finished")
    args = parser.parse_args(argv)

    rows = load_rows(CONFIG)
    work = [(bench, nominal, corner) for bench, nominal, _ in BENCHES for corner, _ in CROSSINGS
            if runs_at(bench, corner)
            and (not args.bench or bench in args.bench) and (not args.corner or corner in args.corner)]
    if args.resume:
        work = [(bench, nominal, corner) for bench, nominal, corner in work
                if not os.path.exists(f"{OUT}/{bench}/{corner}.status")]
    if not args.report:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {pool.submit(simulate, *item): item for item in work}
            for job in concurrent.futures.as_completed(jobs):
                bench, _, corner = jobs[job]
                print(f"{bench} at {corner}: exit {job.result()}", flush=True)

    runs = [collect(bench, nominal, corner, expected, rows)
            for bench, nominal, expected in BENCHES for corner, _ in CROSSINGS if runs_at(bench, corner)]
    write_doc(runs, DOC)

    broken = [(run["bench"], run["corner"], figure["row"], figure["note"])
              for run in runs for figure in run["figures"] if figure["verdict"] == "failed"]
    missed = [(run["bench"], run["corner"], figure["row"])
              for run in runs for figure in run["figures"] if figure["verdict"] == "missed"]
    for bench, corner, row in missed:
        print(f"missed: {row} at {corner} ({bench})")
    for bench, corner, row, note in broken:
        print(f"failed: {row} at {corner} ({bench}): {note}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
