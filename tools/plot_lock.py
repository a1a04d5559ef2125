#!/usr/bin/env python3
"""Plot u against time from one corner's folder of the channel_lock bench."""
import argparse
import os
import re
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

RAMP_END = 10e-6
SIDES = (("-1", "lower"), ("1", "upper"))


class RunError(RuntimeError):
    pass


def netlists(path):
    """Blocks of a run's cells.spice by netlist: (extracted, schematic), kit cells left out.

    signoff heads every subcircuit with a comment that names it, and says there when it was
    extracted from layout.
    """
    if not os.path.isfile(path):
        raise RunError(f"no {path}")
    extracted, schematic = [], []
    comment = ""
    with open(path) as handle:
        for line in handle:
            found = re.match(r"\s*\.subckt\s+(\S+)", line, re.I)
            if found and not found.group(1).startswith("sky130_"):
                name = found.group(1)
                if not re.match(rf"\*\s*{re.escape(name)}\b", comment):
                    raise RunError(f"{path}: subcircuit {name} has no comment naming its netlist")
                (extracted if "extracted" in comment.lower() else schematic).append(name)
            comment = line.strip() if line.startswith("*") else ""
    if not extracted and not schematic:
        raise RunError(f"{path}: no blocks")
    return extracted, schematic


def corner_text(path):
    """Corner, supply and temperature from the title line of a run's deck."""
    if not os.path.isfile(path):
        raise RunError(f"no {path}")
    with open(path) as handle:
        title = handle.readline().strip()
    found = re.match(r"\*\s*run at\s+(.+)", title)
    if not found:
        raise RunError(f"{path}: title line {title!r} names no corner")
    return found.group(1)


def optimum(path):
    if not os.path.isfile(path):
        raise RunError(f"no {path}")
    with open(path, errors="replace") as handle:
        values = re.findall(r"^u_opt_mv\s*=\s*(\S+)", handle.read(), re.M)
    if len(values) != 1:
        raise RunError(f"{path}: u_opt_mv is printed {len(values)} times")
    return 1e-3 * float(values[0])


def block_list(names):
    names = sorted(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def title(folder, run):
    extracted, schematic = netlists(os.path.join(folder, "cells.spice"))
    parts = []
    if extracted:
        parts.append(f"{block_list(extracted)} from extracted layout")
    if schematic:
        parts.append(f"{block_list(schematic)} from schematic")
    first = f"drawtune lock at {corner_text(os.path.join(folder, 'run.sp'))}"
    if run:
        first += f", {run}"
    return "\n".join([first] + textwrap.wrap(", ".join(parts), 90))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="spec/channel_lock/CORNER of a signoff run")
    parser.add_argument("output")
    parser.add_argument("--run", default="", help="words naming the run, for the title")
    args = parser.parse_args(argv)

    try:
        heading = title(args.run_folder, args.run)
        target = optimum(os.path.join(args.run_folder, "run.log"))
    except RunError as error:
        raise SystemExit(f"error: {error}")
    paths = [(os.path.join(args.run_folder, f"closed_side{side}.txt"), name) for side, name in SIDES]
    missing = [path for path, _ in paths if not os.path.isfile(path)]
    if missing:
        raise SystemExit(f"error: no {', '.join(missing)}")

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.axhline(target, color="black", linewidth=0.6, linestyle="--", label="u_opt")
    for path, name in paths:
        trace = measure.read_trace(path, ["u"])
        axis.plot(1e3 * (trace["time"] - RAMP_END), trace["u"], linewidth=0.6, label=f"{name} start")
    axis.set_xlabel("time after supply ramp (ms)")
    axis.set_ylabel("u (V)")
    axis.set_title(heading, fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    figure.savefig(args.output)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
