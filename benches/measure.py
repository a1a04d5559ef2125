#!/usr/bin/env python3
"""Window measurements of the closed-loop channel benches.

prerun: the first harmonic of the metric over the last dither period before a given time, and the
divider ratio that scales it to the target. closed: u_start_mv, j1_start_mv and err_mv.
"""
import argparse
import math
import sys

import numpy


def read_trace(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise ValueError(f"{path}: no vector names")
        rows = []
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}: {len(fields)} columns where the header has {len(header)}")
            rows.append([float(field) for field in fields])
    if len(rows) < 3:
        raise ValueError(f"{path}: too few points")
    data = numpy.array(rows)
    lower = [name.lower() for name in header]
    columns = {}
    for name in ["time"] + list(names):
        if name.lower() not in lower:
            raise ValueError(f"{path}: no vector {name}")
        columns[name] = data[:, lower.index(name.lower())]
    if numpy.any(numpy.diff(columns["time"]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return columns


def crossings(time, values, level, rising):
    """Interpolated times where values cross level in the given direction."""
    above = values >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def debounce(edges):
    """Drop rising edges that follow the previous kept one by under half the median period."""
    if len(edges) < 3:
        return edges
    gap = 0.5 * numpy.median(numpy.diff(edges))
    kept = [edges[0]]
    for edge in edges[1:]:
        if edge - kept[-1] >= gap:
            kept.append(edge)
    return numpy.array(kept)


def last_period(time, reference, level, end):
    """The last full period of the reference, rising edge to rising edge, before end."""
    edges = debounce(crossings(time, reference, level, rising=True))
    edges = edges[edges <= end]
    if len(edges) < 2:
        raise ValueError("fewer than two reference edges before the window end")
    return edges[-2], edges[-1]


def dither_period(time, values, end, span):
    """The last full period of a dither before end, from rising crossings of its mean over span.

    A crossing counts only where the dither comes from below a band of a fifth of its swing
    around the mean and goes on above it, so ripple at the mean is not taken for a period.
    """
    inside = (time >= end - span) & (time <= end)
    if numpy.count_nonzero(inside) < 3:
        raise ValueError("no samples in the dither window")
    window_time = time[inside]
    window = values[inside]
    level = numpy.mean(window)
    band = 0.2 * (numpy.max(window) - numpy.min(window)) / 2
    if band <= 0:
        raise ValueError("no dither in the window")
    state = numpy.zeros(len(window), dtype=int)
    state[window < level - band] = -1
    state[window > level + band] = 1
    edges = []
    for index in numpy.nonzero((window[:-1] < level) & (window[1:] >= level))[0]:
        before = state[:index + 1][state[:index + 1] != 0]
        after = state[index + 1:][state[index + 1:] != 0]
        if len(before) and len(after) and before[-1] == -1 and after[0] == 1:
            share = (level - window[index]) / (window[index + 1] - window[index])
            edges.append(window_time[index] + share * (window_time[index + 1] - window_time[index]))
    if len(edges) < 2:
        raise ValueError("fewer than two dither crossings before the window end")
    return edges[-2], edges[-1]


def resample(time, values, start, stop, points=2000):
    grid = numpy.linspace(start, stop, points + 1)
    return grid, numpy.interp(grid, time, values)


def window_mean(time, values, start, stop):
    grid, samples = resample(time, values, start, stop)
    return numpy.trapezoid(samples, grid) / (stop - start)


def first_harmonic(time, values, start, stop):
    """Amplitude of the first harmonic of values over one period from start to stop."""
    grid, samples = resample(time, values, start, stop)
    phase = 2 * math.pi * (grid - start) / (stop - start)
    cosine = numpy.trapezoid(samples * numpy.cos(phase), grid)
    sine = numpy.trapezoid(samples * numpy.sin(phase), grid)
    return 2 * math.hypot(cosine, sine) / (stop - start)


def release_time(trace, level):
    falls = crossings(trace["time"], trace["preset"], level, rising=False)
    if len(falls) == 0:
        raise ValueError("preset never falls")
    return falls[0]


def next_divider(target, divider, j1, previous=None):
    """Divider for the target J1: proportional from one point, secant from two."""
    if previous is not None:
        previous_divider, previous_j1 = previous
        if abs(j1 - previous_j1) > 1e-3 * target and abs(divider - previous_divider) > 1e-6:
            slope = (j1 - previous_j1) / (divider - previous_divider)
            if slope > 0:
                return divider + (target - j1) / slope
    return divider * target / j1


def prerun(path, target, vdd, end, divider=1.0, previous=None):
    """J1 at this divider over the last dither period at u before end, and the divider for the target."""
    trace = read_trace(path, ["preset", "metric", "u"])
    if trace["time"][-1] < end:
        raise ValueError("the pre-run ends before its window")
    start, stop = dither_period(trace["time"], trace["u"], end, 4e-4)
    held = (trace["time"] >= start) & (trace["time"] <= stop)
    if numpy.any(trace["preset"][held] < vdd / 2):
        raise ValueError("preset is not asserted over the pre-run window")
    j1 = first_harmonic(trace["time"], trace["metric"], start, stop)
    if j1 <= 0:
        raise ValueError("no metric first harmonic")
    return j1, next_divider(target, divider, j1, previous)


def closed(path, target, vdd, optimum, end):
    trace = read_trace(path, ["preset", "ref", "metric", "u"])
    level = vdd / 2
    start, stop = last_period(trace["time"], trace["ref"], level, release_time(trace, level))
    j1 = first_harmonic(trace["time"], trace["metric"], start, stop)
    u_start = window_mean(trace["time"], trace["u"], start, stop)
    if trace["time"][-1] < end:
        raise ValueError("the run ends before the judging time")
    last_start, last_stop = last_period(trace["time"], trace["ref"], level, end)
    u_end = window_mean(trace["time"], trace["u"], last_start, last_stop)
    result = {"u_start_mv": 1e3 * u_start, "j1_start_mv": 1e3 * j1}
    if abs(j1 / target - 1) <= 0.03:
        result["err_mv"] = 1e3 * abs(u_end - optimum)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    first = commands.add_parser("prerun")
    first.add_argument("trace")
    first.add_argument("target", type=float)
    first.add_argument("vdd", type=float)
    first.add_argument("end", type=float)
    first.add_argument("divider", type=float)
    first.add_argument("ratio_file")
    first.add_argument("previous", nargs="*", type=float, help="divider and J1 of the run before")
    second = commands.add_parser("closed")
    second.add_argument("trace")
    second.add_argument("target", type=float)
    second.add_argument("vdd", type=float)
    second.add_argument("optimum", type=float)
    second.add_argument("end", type=float)
    args = parser.parse_args(argv)

    if args.command == "prerun":
        if len(args.previous) not in (0, 2):
            parser.error("previous takes a divider and its J1")
        previous = tuple(args.previous) if args.previous else None
        j1, ratio = prerun(args.trace, args.target, args.vdd, args.end, args.divider, previous)
        with open(args.ratio_file, "w") as handle:
            handle.write(f"{ratio:.6g}\n{j1:.6g}\n")
        print(f"prerun: J1 {1e3 * j1:.3f} mV at divider {args.divider:.4f}, next divider {ratio:.4f}")
        return 0

    result = closed(args.trace, args.target, args.vdd, args.optimum, args.end)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    if "err_mv" not in result:
        print(f"note: J1 is {result['j1_start_mv']:.2f} mV, not within 3% of {1e3 * args.target:g} mV, no err_mv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
