#!/usr/bin/env python3
"""Window measurements of the channel, oscillator and path offset benches.

prerun: the first harmonic of the metric over the last dither period before a given time, and the
divider ratio that scales it to the target. start: J1 of a closed loop halted just after preset
falls, whether it is on target, and the divider for another start. closed: u_start_mv,
j1_start_mv, err_mv and lock_time_ms. start and closed fail on a second rising reference edge
within one dither period after start-up. lock time: when u, averaged over a dither period, enters
the band around the optimum for good.
oscillator: frequency, start-up, the settling of the dither amplitude, dither at u with its
harmonics, the peak of u before preset is released and the lag of every phase code. search: the next tone amplitude of the path offset
search, and the path offset once it is done.
"""
import argparse
import math
import os
import sys

# One BLAS thread: numpy's OpenBLAS starts a thread on every core when it is imported, which tripled
# the CPU time of a call. The path offset bench calls this script up to eleven times a run.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402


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


def clean_rising(time, values, level, band):
    """Rising crossings of level, each counted only after values were below level - band.

    Once a crossing is counted, the next one counts only after values have gone below level - band
    again, so ripple at the level gives one edge.
    """
    edges = []
    armed = False
    for index in range(len(values) - 1):
        if values[index] < level - band:
            armed = True
        if armed and values[index] < level <= values[index + 1]:
            share = (level - values[index]) / (values[index + 1] - values[index])
            edges.append(time[index] + share * (time[index + 1] - time[index]))
            armed = False
    return numpy.array(edges)


def dither_period(time, values, end, span):
    """The last full period of a dither before end, from rising crossings of its mean over span.

    A crossing counts only where the dither comes from below a band of a fifth of its swing
    around the mean and goes on above it, so ripple at the mean is not taken for a period.
    """
    inside = (time >= end - span) & (time <= end)
    if numpy.count_nonzero(inside) < 3:
        raise ValueError("no samples in the dither window")
    window = values[inside]
    band = 0.2 * (numpy.max(window) - numpy.min(window)) / 2
    if band <= 0:
        raise ValueError("no dither in the window")
    edges = clean_rising(time[inside], window, numpy.mean(window), band)
    if len(edges) < 2:
        raise ValueError("fewer than two dither crossings before the window end")
    return edges[-2], edges[-1]


def resample(time, values, start, stop, points=2000):
    grid = numpy.linspace(start, stop, points + 1)
    return grid, numpy.interp(grid, time, values)


def window_mean(time, values, start, stop):
    grid, samples = resample(time, values, start, stop)
    return numpy.trapezoid(samples, grid) / (stop - start)


def harmonic(time, values, start, stop, cycles):
    """Amplitude of the component with the given number of cycles from start to stop."""
    grid, samples = resample(time, values, start, stop, points=max(2000, 200 * cycles))
    phase = 2 * math.pi * cycles * (grid - start) / (stop - start)
    cosine = numpy.trapezoid(samples * numpy.cos(phase), grid)
    sine = numpy.trapezoid(samples * numpy.sin(phase), grid)
    return 2 * math.hypot(cosine, sine) / (stop - start)


def first_harmonic(time, values, start, stop):
    """Amplitude of the first harmonic of values over one period from start to stop."""
    return harmonic(time, values, start, stop, 1)


def release_time(trace, level):
    falls = crossings(trace["time"], trace["preset"], level, rising=False)
    if len(falls) == 0:
        raise ValueError("preset never falls")
    return falls[0]


def next_divider(target, divider, j1, previous=None):
    """Divider for the target J1: proportional from one point, secant from two.

    J1 read over one dither period carries a few percent of noise from run to run, which a secant
    through two close points turns into a large step. The secant is taken only where its slope lies
    between half and four times J1 over the divider, and the proportional step otherwise.
    """
    proportional = divider * target / j1
    if previous is not None:
        previous_divider, previous_j1 = previous
        if abs(j1 - previous_j1) > 1e-3 * target and abs(divider - previous_divider) > 1e-6:
            slope = (j1 - previous_j1) / (divider - previous_divider)
            if 0.5 * j1 / divider <= slope <= 4 * j1 / divider:
                return divider + (target - j1) / slope
    return proportional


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


# a closed loop judges its error only where its own J1 is this close to the target
J1_TOLERANCE = 0.03

# REFERENCE EDGES
# The traces start at time zero with the supply ramp, and the ring reaches its full swing by about
# 0.48 ms at every corner and mismatch sample, so reference edges are judged from 0.5 ms on.
STARTUP_END = 0.5e-3


def reference_period(trace, vdd, begin=STARTUP_END):
    """Dither period from the rising reference edges after start-up, failing on a false edge.

    The period is the median spacing of the edges. It must agree with the dither at u over the
    preset interval, so that a reference that chatters in every period is not taken for a fast
    one. Any second edge within a period leaves a spacing of half a period or less.
    """
    level = vdd / 2
    time = trace["time"]
    edges = crossings(time, trace["ref"], level, rising=True)
    edges = edges[edges >= begin]
    if len(edges) < 3:
        raise ValueError(f"fewer than three rising reference edges after {1e3 * begin:g} ms")
    gaps = numpy.diff(edges)
    period = float(numpy.median(gaps))

    first, last = dither_period(time, trace["u"], release_time(trace, level), 4e-4)
    if abs(period / (last - first) - 1) > 0.1:
        raise ValueError(f"rising reference edges come every {1e6 * period:.2f} us after start-up, "
                         f"but the dither at u has a period of {1e6 * (last - first):.2f} us")

    short = numpy.nonzero(gaps < 0.75 * period)[0]
    if len(short):
        extra = edges[short[0] + 1]
        raise ValueError(f"false reference edge: a rising edge at {1e3 * extra:.5f} ms follows the one "
                         f"before by {1e6 * gaps[short[0]]:.2f} us, within one dither period of "
                         f"{1e6 * period:.2f} us (spacings under 3/4 of a period after start-up: "
                         f"{len(short)} of {len(gaps)})")
    return period


def start_harmonic(trace, vdd):
    """J1 and the mean of u over the last reference period before preset falls."""
    level = vdd / 2
    start, stop = last_period(trace["time"], trace["ref"], level, release_time(trace, level))
    j1 = first_harmonic(trace["time"], trace["metric"], start, stop)
    return j1, window_mean(trace["time"], trace["u"], start, stop)


def on_target(target, j1):
    return abs(j1 / target - 1) <= J1_TOLERANCE


def start(path, target, vdd, divider, previous=None):
    """J1 of a closed loop halted after preset falls, whether it is on target, and the next divider.

    The closed loop's own J1 differs from the pre-run's at the same divider by up to about 4%,
    because the pre-run holds the logic in reset and the closed loop runs it through the preset
    interval, so the closed loop checks its own start.
    """
    trace = read_trace(path, ["preset", "ref", "metric", "u"])
    reference_period(trace, vdd)
    j1, _ = start_harmonic(trace, vdd)
    if j1 <= 0:
        raise ValueError("no metric first harmonic")
    return j1, on_target(target, j1), next_divider(target, divider, j1, previous)


def closed(path, target, vdd, optimum, end):
    """Start figures, and the error at end and the lock time of a side that starts on its J1.

    The lock time counts from time zero of the trace, as the model's does, and is left out when u
    is outside the lock band at the end of the run.
    """
    trace = read_trace(path, ["preset", "ref", "metric", "u"])
    level = vdd / 2
    period = reference_period(trace, vdd)
    j1, u_start = start_harmonic(trace, vdd)
    if trace["time"][-1] < end:
        raise ValueError("the run ends before the judging time")
    last_start, last_stop = last_period(trace["time"], trace["ref"], level, end)
    u_end = window_mean(trace["time"], trace["u"], last_start, last_stop)
    result = {"u_start_mv": 1e3 * u_start, "j1_start_mv": 1e3 * j1}
    if on_target(target, j1):
        result["err_mv"] = 1e3 * abs(u_end - optimum)
        try:
            result["lock_time_ms"] = 1e3 * lock_time(trace["time"], trace["u"], optimum, period)
        except ValueError:
            pass
    return result


# LOCK TIME

def period_mean(time, values, period, points=200):
    """Mean of values over the period before each point of a grid of period / points from time[0] + period."""
    if period <= 0:
        raise ValueError("the period must be positive")
    if time[-1] - time[0] < period:
        raise ValueError("the trace is shorter than one period")
    step = period / points
    grid = numpy.arange(time[0], time[-1] + 0.5 * step, step)
    samples = numpy.interp(grid, time, values)
    area = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (samples[1:] + samples[:-1]) * step)))
    return grid[points:], (area[points:] - area[:-points]) / period


LOCK_BAND = 0.025


def lock_time(time, values, optimum, period, band=LOCK_BAND):
    """First time after which values, averaged over the period before, stay within band of optimum.

    A trace whose average is outside the band at its end has no lock time.
    """
    grid, mean = period_mean(time, values, period)
    outside = numpy.nonzero(numpy.abs(mean - optimum) > band)[0]
    if len(outside) == 0:
        return float(grid[0])
    if outside[-1] == len(grid) - 1:
        raise ValueError("u is not within the band at the end of the run")
    return float(grid[outside[-1] + 1])


def lock_time_error_pct(model, transistor):
    """Difference of the model's lock time from the transistors', relative to the transistors'."""
    if transistor <= 0 or model <= 0:
        raise ValueError("lock times must be positive")
    return 100 * abs(model - transistor) / transistor


# OSCILLATOR

def whole_periods(time, values, start, stop, periods):
    """The last whole periods of values before stop, rising crossing to rising crossing of its mean.

    The mean is taken again over the periods found, and the crossings with it, so that a drift of
    the level before them does not tilt the window. Crossings need a swing of a fifth of the half
    swing on both sides of the mean, so ripple at the mean is not taken for a period.
    """
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 3:
        raise ValueError(f"no samples from {start:.6g} s to {stop:.6g} s")
    band = 0.2 * (numpy.max(values[inside]) - numpy.min(values[inside])) / 2
    level = window_mean(time, values, start, stop)
    for _ in range(2):
        edges = clean_rising(time[inside], values[inside], level, band)
        if len(edges) < periods + 1:
            raise ValueError(f"fewer than {periods} dither periods from {start:.6g} s to {stop:.6g} s")
        first, last = edges[-periods - 1], edges[-1]
        level = window_mean(time, values, first, last)
    return first, last, level


def steady_dither(time, hold, start, stop, periods=3):
    """Period and half swing of hold over its last three whole periods before stop.

    The half swing is taken period by period and averaged, because hold still settles towards
    vpreset early in the run, and a swing over all three periods would include that drift.
    """
    first, last, _ = whole_periods(time, hold, start, stop, periods)
    bounds = numpy.linspace(first, last, periods + 1)
    swings = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        _, samples = resample(time, hold, begin, end)
        swings.append((samples.max() - samples.min()) / 2)
    return (last - first) / periods, float(numpy.mean(swings))


def dither_at_output(time, hold, out, start, stop, periods=2):
    """First, second and third harmonic of out over the last whole periods of hold before stop.

    The harmonics are taken and not the peak, because the third harmonic moves in phase against
    the first when preset changes the load on hold.
    """
    first, last, _ = whole_periods(time, hold, start, stop, periods)
    return [harmonic(time, out, first, last, order * periods) for order in (1, 2, 3)]


def startup_time(time, hold, start, stop, period, amplitude, share=0.9):
    """Time from start until hold first reaches share of its final swing.

    A one-period window slides in eighths of a period, and the first window whose half swing, less
    its drift, reaches share of the amplitude is taken. The drift term removes the common-mode step
    that the supply ramp couples onto hold while it settles. The start-up ends at the first rising
    crossing in that window of its middle plus share of the amplitude.
    """
    step = period / 200
    grid = numpy.arange(start, stop, step)
    samples = numpy.interp(grid, time, hold)
    width = 200
    level = share * amplitude
    for index in range(0, len(grid) - width, width // 8):
        window = samples[index:index + width + 1]
        top, bottom = window.max(), window.min()
        if (top - bottom - abs(window[-1] - window[0])) / 2 < level:
            continue
        edges = crossings(grid[index:index + width + 1], window, (top + bottom) / 2 + level, rising=True)
        return (edges[0] if len(edges) else grid[index + width]) - start
    raise ValueError("the dither never reached its final amplitude")


def window_amplitude(time, values, start, period):
    """First harmonic of values over one period from start, less the chord between its ends.

    The chord takes out the drift of hold towards vpreset, which over one period would otherwise
    add to the first harmonic.
    """
    grid, samples = resample(time, values, start, start + period)
    samples = samples - numpy.interp(grid, [grid[0], grid[-1]], [samples[0], samples[-1]])
    angle = 2 * math.pi * (grid - start) / period
    weights = numpy.full(len(grid), 1.0)
    weights[[0, -1]] = 0.5
    weights /= weights.sum()
    return 2 * math.hypot(numpy.sum(weights * samples * numpy.cos(angle)),
                          numpy.sum(weights * samples * numpy.sin(angle)))


SETTLING_BAND = 0.02


def settling_time(time, hold, start, stop, period, band=SETTLING_BAND):
    """Time from start after which the dither at hold stays within band of its final amplitude.

    One-period windows slide in quarters of a period up to stop. The final amplitude is the mean
    of the windows that end in the last three periods before stop, and the settling ends at the end
    of the last window outside the band. A dither still outside the band at stop gives the whole
    span from start to stop, which is not a settled figure.
    """
    if stop - start < 5 * period:
        raise ValueError("the settling span is shorter than five dither periods")
    begins = numpy.arange(start, stop - period + 1e-12, period / 4)
    ends = begins + period
    amplitudes = numpy.array([window_amplitude(time, hold, begin, period) for begin in begins])
    final = float(numpy.mean(amplitudes[ends > stop - 3 * period]))
    if final <= 0:
        raise ValueError("no dither at hold to settle")
    outside = numpy.nonzero(numpy.abs(amplitudes - final) > band * final)[0]
    if len(outside) == 0:
        return float(ends[0] - start), final
    return float(ends[outside[-1]] - start), final


def reference_lag(time, hold, ref, end, window, period, vhalf):
    """Lag in degrees of the last ref rising edge before end behind the hold rising crossing before it.

    The search runs backwards from the end of the window because the ring settles for about a
    period after a code change. hold is taken about its own mean over the last period, because its
    level moves when preset is released and drifts on leakage afterwards.
    """
    level = window_mean(time, hold, end - period, end)
    edges = crossings(time, ref, vhalf, rising=True)
    edges = edges[(edges <= end) & (edges >= end - window)]
    if len(edges) == 0:
        raise ValueError(f"no reference edge in the window ending at {end:.6g} s")
    reference = edges[-1]
    edges = crossings(time, hold, level, rising=True)
    edges = edges[edges <= reference]
    if len(edges) == 0 or edges[-1] < end - window + period / 2:
        raise ValueError(f"no dither crossing before the reference edge at {reference:.6g} s")
    return 360 * (reference - edges[-1]) / period


def phase_error(lag, code):
    """Distance of the lag from 60 degrees times the code, in degrees from 0 to 180."""
    return abs((lag - 60 * code + 180) % 360 - 180)


def power_up_peak(time, out, ramp_end, release):
    """Highest u from the start of the supply ramp to the release of preset."""
    before = time <= release
    if not numpy.any(before) or time[0] > 0.1 * ramp_end or time[-1] < release:
        raise ValueError("the trace does not cover the supply ramp and the preset interval")
    return max(out[before].max(), numpy.interp(release, time, out))


def oscillator(path, vdd, vpreset, ramp_end, steady, settled, window, released=None):
    """Figures of the oscillator bench.

    sel0 runs with preset asserted until settled and the other codes for one window each after
    it. preset is released at the end of sel5. Where released is given, sel0 runs again until
    released, and the other codes follow in the same way.
    """
    trace = read_trace(path, ["hold", "u", "ref"])
    time, hold, out, ref = trace["time"], trace["hold"], trace["u"], trace["ref"]
    ends = [settled] if released is None else [settled, released]
    last = ends[-1] + 5 * window
    if time[-1] < last:
        raise ValueError(f"the run ends at {time[-1]:.6g} s, before the last window at {last:.6g} s")

    period, amplitude = steady_dither(time, hold, steady, settled)
    if amplitude < 5e-3:
        raise ValueError(f"no dither at hold ({1e3 * amplitude:.3f} mV)")
    result = {"hold_mv": 1e3 * amplitude, "freq_khz": 1e-3 / period}
    result["startup_ms"] = 1e3 * startup_time(time, hold, ramp_end, settled, period, amplitude)
    result["excursion_mv"] = 1e3 * (power_up_peak(time, out, ramp_end, settled + 5 * window) - vpreset)

    result["settle_ms"] = 1e3 * settling_time(time, hold, ramp_end, settled, period)[0]

    names = ["amp_mv", "amp_released_mv"]
    for name, end in zip(names, ends):
        first, second, third = dither_at_output(time, hold, out, end - 4 * period, end)
        if first < 5e-3:
            raise ValueError(f"no dither at u ({1e3 * first:.3f} mV)")
        result[name] = 1e3 * first
        if name == "amp_mv":
            result["h2_pct"] = 100 * second / first
            result["h3_pct"] = 100 * third / first

    lags = []
    for end in ends:
        for code in range(6):
            lag = reference_lag(time, hold, ref, end + code * window, window, period, vdd / 2)
            lags.append((code, lag))
    result["phase_error_deg"] = [phase_error(lag, code) for code, lag in lags]
    result["lag_deg"] = [lag for _, lag in lags]
    return result


# PATH OFFSET

# A decision may contradict its own bracket by this much amplitude before the search fails. Near a
# trip the decisions of one half go either way from one strobe to the next, up to about 0.2 mV away
# at tt, while 10 mV at the comparator input is about 0.5 mV of tone away from a trip.
SEARCH_MARGIN = 0.25e-3
AMPLITUDE_TOLERANCE = 5e-6


def strobe_decisions(path, vdd):
    """Decisions where the logic registers them, at each falling edge of strobe.

    Returns the end of the trace, the edge times, the decisions, the tone amplitude at each edge and
    whether ref was high in the middle of the strobe pulse.
    """
    trace = read_trace(path, ["dec", "amplitude", "strobe", "ref"])
    time = trace["time"]
    level = vdd / 2
    rises = crossings(time, trace["strobe"], level, rising=True)
    falls = crossings(time, trace["strobe"], level, rising=False)
    if len(rises) == 0:
        raise ValueError("no strobe edges")
    falls = falls[falls > rises[0]]
    if len(falls) < 2:
        raise ValueError("fewer than two strobe pulses")
    middles = 0.5 * (rises[numpy.searchsorted(rises, falls) - 1] + falls)
    decisions = numpy.interp(falls, time, trace["dec"]) > level
    amplitudes = numpy.interp(falls, time, trace["amplitude"])
    high = numpy.interp(middles, time, trace["ref"]) > level
    return time[-1], falls, decisions, amplitudes, high


def hold_after(jump, longest):
    """Hold after the tone amplitude moves by jump.

    The longest hold from 0.6 mV up, and 50 us (one strobe period) less for each halving of the
    jump below that, three at most.
    """
    shorter, limit = 0, 0.6e-3
    while shorter < 3 and jump < limit:
        shorter, limit = shorter + 1, limit / 2
    return longest - shorter * 50e-6


def next_amplitude(brackets, last, final):
    """Middle of the open bracket nearest the last amplitude, the lower one on a tie; None when all are closed."""
    middles = sorted((abs(0.5 * (bottom + top) - last), 0.5 * (bottom + top))
                     for bottom, top, _, _ in brackets.values() if top - bottom > final * (1 + 1e-6))
    return middles[0][1] if middles else None


def narrow(brackets, number, amplitude, decided):
    """Narrow every bracket that holds the amplitude by its half's decision (True for 1).

    A bracket is [bottom, top, bottom decided, top decided]. A decision outside its bracket must agree
    with it within SEARCH_MARGIN.
    """
    for name, decision in decided.items():
        bracket = brackets[name]
        if bracket[0] < amplitude < bracket[1]:
            if decision:
                bracket[1], bracket[3] = amplitude, True
            else:
                bracket[0], bracket[2] = amplitude, True
        elif ((decision and amplitude < bracket[0] - SEARCH_MARGIN)
              or (not decision and amplitude > bracket[1] + SEARCH_MARGIN)):
            raise ValueError(f"hold {number} decided {int(decision)} with ref {name} at {1e3 * amplitude:.4f} mV, "
                             f"outside its bracket {1e3 * bracket[0]:.4f} to {1e3 * bracket[1]:.4f} mV")


def hold_decisions(falls, decisions, amplitudes, high, number, stop):
    """The last two decisions before stop and the amplitude held for both.

    They must lie one strobe period apart, one taken with ref high and one with ref low.
    """
    period = numpy.median(numpy.diff(falls))
    last = numpy.searchsorted(falls, stop, side="right") - 1
    if last < 1 or stop - falls[last] > period or abs(falls[last] - falls[last - 1] - period) > 0.1 * period:
        raise ValueError(f"hold {number} has no two strobe pulses before its end")
    if high[last] == high[last - 1]:
        level = "high" if high[last] else "low"
        raise ValueError(f"the last two decisions of hold {number} were both taken with ref {level}")
    if abs(amplitudes[last] - amplitudes[last - 1]) > AMPLITUDE_TOLERANCE:
        raise ValueError(f"the amplitude moved within the last strobe period of hold {number}")
    decided = {("high" if high[index] else "low"): bool(decisions[index]) for index in (last - 1, last)}
    return amplitudes[last], decided


def offset_search(path, vdd, settle, longest, span, halvings):
    """Successive-approximation search for the tone amplitude where each half's decision flips.

    Decisions taken with ref high and with ref low trip at different amplitudes, so each half has
    its own bracket from -span to span. The first hold sits at 0 until settle, and every later one
    at the middle of an open bracket for hold_after its jump. The search replays every hold in the
    trace. It returns the holds, the brackets, the amplitude and end of the next hold, and once both
    brackets are closed, the trip of each half and the path offset, their mean, in mV.
    """
    end, falls, decisions, amplitudes, high = strobe_decisions(path, vdd)
    if end < settle:
        raise ValueError("the run ends before the first hold")
    final = 2 * span / 2 ** halvings
    brackets = {"high": [-span, span, False, False], "low": [-span, span, False, False]}
    steps = []
    amplitude, stop = 0.0, settle
    while amplitude is not None and stop <= end:
        number = len(steps) + 1
        held, decided = hold_decisions(falls, decisions, amplitudes, high, number, stop)
        if abs(held - amplitude) > AMPLITUDE_TOLERANCE:
            raise ValueError(f"hold {number} held {1e3 * held:.4f} mV "
                             f"where the search set {1e3 * amplitude:.4f} mV")
        narrow(brackets, number, amplitude, decided)
        steps.append((amplitude, decided))
        following = next_amplitude(brackets, amplitude, final)
        if following is not None:
            stop += hold_after(abs(following - amplitude), longest)
        amplitude = following
    result = {"steps": steps, "brackets": brackets, "next": amplitude, "next_end": stop}
    if amplitude is not None:
        return result
    trips = {}
    for name, (bottom, top, below, above) in brackets.items():
        if not (below and above):
            raise ValueError(f"the decisions with ref {name} did not flip "
                             f"between {-1e3 * span:g} and {1e3 * span:g} mV")
        trips[name] = 0.5 * (bottom + top)
    result["figures"] = {"offset_mv": 500 * (trips["high"] + trips["low"]),
                         "trip_ref_high_mv": 1e3 * trips["high"], "trip_ref_low_mv": 1e3 * trips["low"]}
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
    begin = commands.add_parser("start")
    begin.add_argument("trace")
    begin.add_argument("target", type=float)
    begin.add_argument("vdd", type=float)
    begin.add_argument("divider", type=float)
    begin.add_argument("start_file", help="written with 1 or 0 for on target, the next divider and J1")
    begin.add_argument("previous", nargs="*", type=float, help="divider and J1 of the start before")
    second = commands.add_parser("closed")
    second.add_argument("trace")
    second.add_argument("target", type=float)
    second.add_argument("vdd", type=float)
    second.add_argument("optimum", type=float)
    second.add_argument("end", type=float)
    third = commands.add_parser("oscillator")
    third.add_argument("trace")
    third.add_argument("vdd", type=float)
    third.add_argument("vpreset", type=float)
    third.add_argument("ramp_end", type=float, help="end of the supply ramp, time zero of the figures")
    third.add_argument("steady", type=float, help="start of the settled sel0 interval")
    third.add_argument("settled", type=float, help="end of sel0 with preset asserted")
    third.add_argument("window", type=float, help="length of every other code's interval")
    third.add_argument("released", type=float, nargs="?", help="end of sel0 after preset is released")
    fourth = commands.add_parser("search")
    fourth.add_argument("trace")
    fourth.add_argument("vdd", type=float)
    fourth.add_argument("settle", type=float, help="end of the first hold")
    fourth.add_argument("hold", type=float, help="hold after a jump of 0.6 mV or more")
    fourth.add_argument("span", type=float, help="largest trip amplitude searched, either sign")
    fourth.add_argument("halvings", type=int, help="halvings of each bracket from twice the span")
    fourth.add_argument("next_file",
                        help="written with 1, the next amplitude and the end of its hold, or 0 when done")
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

    if args.command == "oscillator":
        result = oscillator(args.trace, args.vdd, args.vpreset, args.ramp_end, args.steady, args.settled,
                            args.window, args.released)
        print(f"dither at hold {result['hold_mv']:.3f} mV")
        for index, lag in enumerate(result["lag_deg"]):
            print(f"window {index} code {index % 6} lag {lag:.3f} deg")
        print(f"freq_khz = {result['freq_khz']:.5f}")
        print(f"startup_ms = {result['startup_ms']:.5f}")
        print(f"amp_mv = {result['amp_mv']:.4f}")
        if "amp_released_mv" in result:
            print(f"amp_released_mv = {result['amp_released_mv']:.4f}")
        print(f"h2_pct = {result['h2_pct']:.4f}")
        print(f"h3_pct = {result['h3_pct']:.4f}")
        print(f"settle_ms = {result['settle_ms']:.5f}")
        print(f"excursion_mv = {result['excursion_mv']:.3f}")
        for value in result["phase_error_deg"]:
            print(f"phase_error_deg = {value:.4f}")
        return 0

    if args.command == "search":
        if args.hold < 250e-6 or args.span <= 0 or args.halvings < 1:
            parser.error("the hold must be 250 us or more and the span positive, with at least one halving")
        result = offset_search(args.trace, args.vdd, args.settle, args.hold, args.span, args.halvings)
        amplitude, decided = result["steps"][-1]
        print(f"search: hold {len(result['steps'])} at {1e3 * amplitude:.5f} mV decided "
              f"{int(decided['high'])} with ref high and {int(decided['low'])} with ref low")
        with open(args.next_file, "w") as handle:
            if result["next"] is None:
                handle.write("0\n")
            else:
                handle.write(f"1\n{result['next']:.9g}\n{result['next_end']:.9g}\n")
        if "figures" in result:
            for name, value in result["figures"].items():
                print(f"{name} = {value:.5f}")
        return 0

    if args.command == "start":
        if len(args.previous) not in (0, 2):
            parser.error("previous takes a divider and its J1")
        if args.divider <= 0:
            parser.error("the divider must be positive")
        previous = tuple(args.previous) if args.previous else None
        j1, hit, ratio = start(args.trace, args.target, args.vdd, args.divider, previous)
        with open(args.start_file, "w") as handle:
            handle.write(f"{int(hit)}\n{ratio:.6g}\n{j1:.6g}\n")
        verdict = "on target" if hit else f"off target, next divider {ratio:.4f}"
        print(f"start: J1 {1e3 * j1:.3f} mV at divider {args.divider:.4f}, {verdict}")
        return 0

    result = closed(args.trace, args.target, args.vdd, args.optimum, args.end)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    if "err_mv" not in result:
        print(f"note: J1 is {result['j1_start_mv']:.2f} mV, not within 3% of {1e3 * args.target:g} mV, no err_mv")
    elif "lock_time_ms" not in result:
        print("note: u is outside the lock band at the end of the run, no lock_time_ms")
    return 0


if __name__ == "__main__":
    sys.exit(main())
