#!/usr/bin/env python3
"""Lock-time records of the channel model over the step rule's run length, at each corner."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import bench  # noqa: E402
import measure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
RUN_LENGTHS = list(range(4, 17))
OFFSETS_MV = [-400, -250, 250, 400]
GAIN_CODES = [0, 1, 2, 3]
SHIFT_MV = 140
SHIFT_TIME = 3.5e-3
RUN_END = 8e-3
JUDGED_AT = 5e-3
LOCK_BUDGET_MS = 2.6

# loop delay in decisions at the slowest corner (ff_hot), and the shortest run length it allows
SLOWEST_DELAY = 3.25
SHORTEST_RUN = int(numpy.ceil(3 * SLOWEST_DELAY + 2))

COMMAND = "make model-records"



def four_starts(results, corner, run_length, gain):
    """The runs from every start offset for one run length and gain code, the optimum not moved."""
    return [results[corner][(run_length, offset, gain, 0)] for offset in OFFSETS_MV]

def corner_parameters(corner, config):
    """Run the block decks at a corner under signoff and read back the parameters and plant table."""
    command = ["signoff", "sim", config, "model_blocks", "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    name = Path(config).stem
    folder = ROOT / "build/signoff" / f"{name}.sim.model_blocks/spec/model_blocks" / corner
    if result.returncode != 0 or not (folder / "parameters.txt").exists():
        raise RuntimeError(f"block runs at {corner} failed:\n{result.stdout}{result.stderr}")
    parameters = {}
    for line in (folder / "parameters.txt").read_text().splitlines():
        key, value = line.split()
        parameters[key] = float(value)
    voltage, columns = bench.read_columns(folder / "plant_dc.txt", ["jdc"])
    return folder, parameters, voltage, columns["jdc"]


def rtl_run_length():
    text = (ROOT / "rtl/sequencer.sv").read_text()
    found = re.search(r"parameter\s+int\s+RUN_LENGTH\s*=\s*(\d+)", text)
    if not found:
        raise ValueError("no RUN_LENGTH default in rtl/sequencer.sv")
    return int(found.group(1))


# ONE RUN

def lock(program, corner_data, trace, offset, gain, shift=0.0):
    """Lock time in ms (None where u is outside the band at the end), the error at 5 ms in mV, the
    step rises after the step first reached the gain code and after its first drop, the steps in mV
    used from 3.5 to 5 ms, and the re-lock time in ms after a move of the optimum (None without one
    or without re-lock)."""
    _, parameters, voltage, metric = corner_data
    optimum = float(voltage[numpy.argmax(metric)])
    start = optimum + offset
    run = dict(parameters)
    run["v_noise"] = parameters["output_noise"]
    run["plant_scale"] = bench.plant_divider(voltage, metric, start, run["a_d"], run["h2"], run["h3"])
    settings = {"gain": gain, "run_end": RUN_END}
    if shift:
        settings.update({"shift": shift, "shift_time": SHIFT_TIME})
    table = corner_data[0] / "plant.txt"
    bench.run_model(program, run, start, table, trace, settings)
    result = measure.read_trace(trace, ["u", "step"])
    Path(trace).unlink()
    time, u, step = result["time"], result["u"], result["step"]
    period = 1 / run["f_d"]

    grid, mean = measure.period_mean(time, u, period)
    error = 1e3 * abs(numpy.interp(JUDGED_AT, grid, mean) - optimum)
    before = step[:numpy.searchsorted(time, SHIFT_TIME)] if shift else step
    floor = numpy.nonzero(before == 1 << gain)[0]
    rises = int(numpy.sum(numpy.diff(before[floor[0]:]) > 0)) if len(floor) else 0
    drop = numpy.nonzero(before < 8)[0]
    cycling = int(numpy.sum(numpy.diff(before[drop[0]:]) > 0)) if len(drop) else 0
    window = step[(time >= SHIFT_TIME) & (time <= JUDGED_AT)]
    used = sorted({2.5 * value for value in window})

    relock = None
    if shift:
        after = time >= SHIFT_TIME
        try:
            relock = 1e3 * (measure.lock_time(time[after], u[after], optimum + shift, period) - SHIFT_TIME)
        except ValueError:
            relock = None
        inside = time < SHIFT_TIME
        time, u = time[inside], u[inside]
    try:
        locked = 1e3 * measure.lock_time(time, u, optimum, period)
    except ValueError:
        locked = None
    return {"lock": locked, "error": error, "rises": rises, "cycling": cycling, "used": used,
            "relock": relock}


# TABLES

def marked(value, limit=None):
    if value is None:
        return "no lock"
    text = f"{value:.2f}"
    return f"{text} (late)" if limit is not None and value > limit else text


def table(title, header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(),
             rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def meets(results, corners, run_length):
    """Whether a run length locks every start at gain codes 0 and 1 by 5 ms and re-locks after the
    move, with no step rise once the step has reached the gain code."""
    for corner in corners:
        for gain in (0, 1):
            for offset in OFFSETS_MV:
                run = results[corner][(run_length, offset, gain, 0)]
                if run["lock"] is None or run["lock"] > 1e3 * JUDGED_AT or run["rises"]:
                    return False
            moved = results[corner][(run_length, -250, gain, SHIFT_MV)]
            if moved["relock"] is None:
                return False
    return True


def document(results, corners, chosen, built):
    lines = [".. Generated by model/records.py, do not edit. Made with ``make model-records``.", "",
             "Records of the adaptive step", "============================", ""]
    lines += [
        "The step starts at 20 mV when preset falls, drops one code on every reversal of the decision down to "
        "the gain code, and rises one code after K equal decisions in a row. These records run the channel "
        "model alone for K from 4 to 16 at each corner, with the parameters of the model bench's block runs "
        "at that corner (tools/model_records.toml), the comparator noise of the static path drawn afresh for "
        f"every decision, J1 = 50 mV at the start and runs to {1e3 * RUN_END:g} ms. Lock time is that of the "
        "channel decks (u averaged over a dither period within 25 mV of u_opt from then to the end of the "
        "run), counted from time zero, so it includes the 0.8975 ms of preset. A run that is outside the "
        "band at its end reads no lock, and one that locks after 5 ms is marked late.",
        "",
        "We choose K by this rule. K must be at least 3 D + 2 decisions with D = 3.25, the loop delay at "
        f"ff_hot, so at least {SHORTEST_RUN}. Of those run lengths we take the shortest that locks every "
        "start at gain codes 0 and 1 at every corner by 5 ms with no rise of the step once it has reached "
        f"the gain code, and re-locks after the {SHIFT_MV} mV move of the optimum. A longer K only "
        "delays the rise of the step when the optimum moves.",
        "",
    ]
    if chosen is None:
        lines += ["No run length from 4 to 16 meets the rule in these records.", ""]
    else:
        lines += [f"The rule gives K = {chosen}. The RTL default is {built}"
                  + ("." if chosen == built else ", which differs from the rule's choice.")]
        lines += [""]

    for corner in corners:
        rows = []
        for run_length in RUN_LENGTHS:
            row = [str(run_length)]
            for offset in OFFSETS_MV:
                run = results[corner][(run_length, offset, 1, 0)]
                row.append(f"{marked(run['lock'], 1e3 * JUDGED_AT)}, {run['error']:.1f}")
            rows.append(row)
        lines += table(f"Lock time in ms and error at 5 ms in mV at {corner}, gain code 1, by start offset",
                       ["K"] + [f"{offset:+d} mV" for offset in OFFSETS_MV], rows)

    rows = []
    for run_length in RUN_LENGTHS:
        row = [str(run_length)]
        for corner in corners:
            for gain in GAIN_CODES:
                runs = four_starts(results, corner, run_length, gain)
                if any(run["lock"] is None for run in runs):
                    row.append(f"no lock ({sum(run['lock'] is None for run in runs)})")
                else:
                    row.append(marked(max(run["lock"] for run in runs), 1e3 * JUDGED_AT))
        rows.append(row)
    lines += table("Slowest lock time in ms over the four starts, by gain code (no lock gives the number of "
                   "starts that did not lock)",
                   ["K"] + [f"{corner} g{gain}" for corner in corners for gain in GAIN_CODES], rows)

    rows = []
    for run_length in RUN_LENGTHS:
        row = [str(run_length)]
        for corner in corners:
            for gain in GAIN_CODES:
                runs = four_starts(results, corner, run_length, gain)
                row.append(f"{max(run['error'] for run in runs):.1f}")
        rows.append(row)
    lines += table("Largest error at 5 ms in mV over the four starts, by gain code",
                   ["K"] + [f"{corner} g{gain}" for corner in corners for gain in GAIN_CODES], rows)

    rows = []
    for run_length in RUN_LENGTHS:
        row = [str(run_length)]
        for corner in corners:
            runs = [results[corner][(run_length, offset, 1, 0)] for offset in OFFSETS_MV]
            low = min(min(run["used"]) for run in runs)
            high = max(max(run["used"]) for run in runs)
            row += [str(max(run["rises"] for run in runs)), str(max(run["cycling"] for run in runs)),
                    f"{low:g}" if low == high else f"{low:g} to {high:g}"]
        rows.append(row)
    lines += table("Rises of the step after it first reached the gain code and after its first drop, most "
                   "over the four starts, and the steps in mV used from 3.5 to 5 ms, gain code 1 (a rise "
                   "after the first drop means the step toggles)",
                   ["K"] + [f"{corner} {name}" for corner in corners for name in ("floor", "drop", "steps")], rows)

    rows = []
    for run_length in RUN_LENGTHS:
        row = [str(run_length)]
        for corner in corners:
            for gain in GAIN_CODES:
                row.append(marked(results[corner][(run_length, -250, gain, SHIFT_MV)]["relock"]))
        rows.append(row)
    lines += table(f"Re-lock time in ms after the optimum moves {SHIFT_MV} mV up at {1e3 * SHIFT_TIME:g} ms, "
                   "start 250 mV below u_opt, by gain code",
                   ["K"] + [f"{corner} g{gain}" for corner in corners for gain in GAIN_CODES], rows)
    return "\n".join(lines)


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="tools/model_records.toml")
    parser.add_argument("--out", default="doc/model_records.rst")
    parser.add_argument("--corners", nargs="*", default=CORNERS)
    parser.add_argument("--jobs", type=int, default=3, help="model runs at once")
    args = parser.parse_args(argv)

    results = {}
    for corner in args.corners:
        corner_data = corner_parameters(corner, args.config)
        folder = corner_data[0]
        programs = {run_length: bench.build_model(folder / f"k{run_length}", run_length)
                    for run_length in RUN_LENGTHS}
        cases = [(run_length, offset, gain, 0) for run_length in RUN_LENGTHS for offset in OFFSETS_MV
                 for gain in GAIN_CODES]
        cases += [(run_length, -250, gain, SHIFT_MV) for run_length in RUN_LENGTHS for gain in GAIN_CODES]

        def one(case):
            run_length, offset, gain, shift = case
            trace = folder / f"k{run_length}" / f"record_{offset}_{gain}_{shift}.txt"
            return case, lock(programs[run_length], corner_data, trace, offset * 1e-3, gain, shift * 1e-3)

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results[corner] = dict(pool.map(one, cases))
        missing = sum(run["lock"] is None for run in results[corner].values())
        print(f"{corner}: {missing} of {len(cases)} runs without lock")

    chosen = next((run_length for run_length in RUN_LENGTHS
                   if run_length >= SHORTEST_RUN and meets(results, args.corners, run_length)), None)
    built = rtl_run_length()
    Path(args.out).write_text(document(results, args.corners, chosen, built))
    print(f"run length by the rule: {chosen}, RTL default: {built}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
