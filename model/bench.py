#!/usr/bin/env python3
"""Model agreement at one corner: block runs, the real-number model, and one transistor closed loop."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

TARGET_J1 = 0.05
# J1 of the ramp deck: held, then through zero at 4 mV a decision
RAMP_J1 = 0.05
RAMP_START = 1e-3
RAMP_RATE = 80.0
START_OFFSET = 0.25
RUN_END = 5.01e-3
RAMP_END = 10e-6
F_NORM = 10e3
SPICE_INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set ngbehavior=hsa"]
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                         r"unable to open|no such command|undefined parameter", re.I | re.M)


# DECKS

def adapt(text, header, netlist, title=True):
    """A project deck, title line dropped, with the run's models and cells in place of its own includes."""
    lines = [f".include {header}", f".include {netlist}"]
    for line in text.splitlines()[1 if title else 0:]:
        include = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if include and include.group(1).startswith("cells/") and include.group(1) != "cells/drawtune.spice":
            continue
        if include and include.group(1).startswith("benches/"):
            nested = (ROOT / include.group(1)).read_text()
            lines.extend(adapt(nested, header, netlist, title=False).splitlines()[2:])
            continue
        if include:
            line = line.replace(include.group(1), str(ROOT / include.group(1))
                                if not include.group(1).startswith("/") else include.group(1))
        line = line.replace("$ROOT", str(ROOT))
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Run a deck in batch mode and return its log. A non-zero exit or an error line fails."""
    deck = folder.resolve() / f"{name}.sp"
    deck.write_text(f"* {name}\n" + text)
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), ROOT=str(ROOT))
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, env=environment, timeout=1800).returncode
    text = log.read_text(errors="replace")
    found = SPICE_ERROR.search(text)
    if status != 0 or found:
        reason = found.group(0).strip() if found else f"exit {status}"
        raise RuntimeError(f"{name}: ngspice failed ({reason}), see {log}")
    return text


def printed(text, name):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
    if not values:
        raise ValueError(f"no {name} in the log")
    return float(values[-1])


def read_columns(path, names):
    """Columns of a wrdata file with vector names, the scale first."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [[float(field) for field in line.split()] for line in handle if line.strip()]
    data = numpy.array(rows)
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 3:
        raise ValueError(f"{path}: not a table of {len(header)} columns")
    lower = [name.lower() for name in header]
    missing = [name for name in names if name.lower() not in lower]
    if missing:
        raise ValueError(f"{path}: no vector {missing[0]}")
    return data[:, 0], {name: data[:, lower.index(name.lower())] for name in names}


# FITS

def fit_lowpass(frequency, response, f_norm=F_NORM, f_max=60e3, rounds=8):
    """Third-order fit (b2 s^2 + b1 s + b0) / (s^3 + a2 s^2 + a1 s + a0), s in units of 2 pi f_norm.

    Linear least squares on N - H D (Levy), reweighted by the last denominator (Sanathanan and
    Koerner) so the fit is not held by the high frequencies alone.
    """
    keep = frequency <= f_max
    s = 1j * frequency[keep] / f_norm
    h = response[keep]
    weight = numpy.ones(len(s))
    for _ in range(rounds):
        columns = numpy.stack([numpy.ones_like(s), s, s ** 2, -h, -h * s, -h * s ** 2], axis=1)
        columns = columns / weight[:, None]
        target = h * s ** 3 / weight
        matrix = numpy.concatenate([columns.real, columns.imag])
        vector = numpy.concatenate([target.real, target.imag])
        b0, b1, b2, a0, a1, a2 = numpy.linalg.lstsq(matrix, vector, rcond=None)[0]
        weight = numpy.abs(s ** 3 + a2 * s ** 2 + a1 * s + a0)
    poles = numpy.roots([1, a2, a1, a0])
    if numpy.any(poles.real >= 0):
        raise ValueError("the lowpass fit has a pole in the right half plane")
    fitted = (b2 * s ** 2 + b1 * s + b0) / (s ** 3 + a2 * s ** 2 + a1 * s + a0)
    error = numpy.max(numpy.abs(fitted - h)) / abs(b0 / a0)
    return (a0, a1, a2, b0, b1, b2), poles * f_norm, error


def coupling_time(frequency, response, f_d):
    """Time constant and pass-band share of a first-order high-pass, from its response at f_d / 5."""
    f_probe = f_d / 5
    value = complex(numpy.interp(f_probe, frequency, response.real), numpy.interp(f_probe, frequency, response.imag))
    lead = math.atan2(value.imag, value.real)
    if not 0 < lead < math.pi / 2:
        raise ValueError("the coupling network shows no high-pass lead")
    tau = 1 / (2 * math.pi * f_probe * math.tan(lead))
    share = abs(value) * math.sqrt(1 + 1 / (2 * math.pi * f_probe * tau) ** 2)
    return tau, share


def follower_time(frequency, response, f_d):
    """Time constant of a first-order follower from its phase at f_d."""
    value = complex(numpy.interp(f_d, frequency, response.real), numpy.interp(f_d, frequency, response.imag))
    lag = -math.atan2(value.imag, value.real)
    if not 0 < lag < math.pi / 2:
        raise ValueError("the buffer shows no lag at the dither frequency")
    return math.tan(lag) / (2 * math.pi * f_d)


def steps_per_decision(time, hold, first, count, period=50e-6, settle=30e-6):
    """Hold after each of count pulses that start at first, every period, and the steps between.

    hold is read settle after each pulse starts, once the pulse is over, and once before the first.
    """
    readings = numpy.interp(first - period + settle + period * numpy.arange(count + 1), time, hold)
    return readings[:-1], numpy.diff(readings)


def step_line(levels, steps):
    """Step at 0.9 V of hold and its slope in volts of step per volt of hold."""
    slope, intercept = numpy.polyfit(levels, steps, 1)
    return intercept + slope * 0.9, slope


def reference_lag(time, dither, reference, start, stop, cycles):
    """Lag in degrees, -180 to 180, of the reference's fundamental behind the dither's, over whole periods."""
    grid, samples = measure.resample(time, dither, start, stop, points=400 * cycles)
    _, square = measure.resample(time, reference, start, stop, points=400 * cycles)
    rotation = numpy.exp(-2j * math.pi * cycles * (grid - start) / (stop - start))
    dither_phase = numpy.angle(numpy.trapezoid((samples - samples.mean()) * rotation, grid))
    reference_phase = numpy.angle(numpy.trapezoid((square - square.mean()) * rotation, grid))
    if numpy.ptp(square) <= 0 or numpy.ptp(samples) <= 0:
        raise ValueError("no reference or no dither in the window")
    return float((math.degrees(dither_phase - reference_phase) + 180) % 360 - 180)


def plant_divider(voltage, metric, start, amplitude, h2, h3, target=TARGET_J1):
    """Divider that gives the target J1 at start with the model's dither."""
    phase = numpy.linspace(0, 2 * math.pi, 2001)[:-1]
    dither = amplitude * (numpy.sin(phase) + h2 * numpy.sin(2 * phase) + h3 * numpy.sin(3 * phase))
    values = numpy.interp(start + dither, voltage, metric)
    j1 = 2 * abs(numpy.mean(values * numpy.exp(-1j * phase)))
    if j1 <= 0:
        raise ValueError("the plant gives no first harmonic at the start point")
    return target / j1


def linear_path(parameters, f_d, end=2.5e-3, step=100e-9):
    """Lowpass output of the model's linear path for the ramp deck's metric tone, on a grid of step."""
    time = numpy.arange(int(end / step)) * step
    amplitude = numpy.clip(RAMP_J1 - RAMP_RATE * (time - RAMP_START), -RAMP_J1, RAMP_J1)
    metric = amplitude * numpy.sin(2 * math.pi * f_d * time)
    reference = numpy.where(numpy.sin(2 * math.pi * f_d * time) >= 0, 1.0, -1.0)
    scale = 2 * math.pi * parameters["f_norm"] * step
    leak = step / parameters["tau_coupling"]
    a0, a1, a2 = parameters["lp_a0"], parameters["lp_a1"], parameters["lp_a2"]
    b0, b1, b2 = parameters["lp_b0"], parameters["lp_b1"], parameters["lp_b2"]
    coupled = previous = state1 = state2 = state3 = 0.0
    output = numpy.empty(len(time))
    for index, value in enumerate(metric):
        coupled += value - previous - coupled * leak
        previous = value
        product = parameters["path_gain"] * coupled * reference[index]
        rate3 = product - a0 * state1 - a1 * state2 - a2 * state3
        state1, state2, state3 = state1 + scale * state2, state2 + scale * state3, state3 + scale * rate3
        output[index] = b0 * state1 + b1 * state2 + b2 * state3
    return time, output


def strobe_crossing(time, gradient, after=RAMP_START):
    """Time at which the gradient, read at every strobe, first falls through zero after a given time.

    The strobes rise 37.5 us into each 50 us decision from time zero, as in the ramp deck; the
    crossing is interpolated between the two strobes around it.
    """
    strobes = numpy.arange(37.5e-6, time[-1], 50e-6)
    samples = numpy.interp(strobes + 0.1e-6, time, gradient)
    falls = numpy.nonzero((strobes[:-1] > after) & (samples[:-1] > 0) & (samples[1:] <= 0))[0]
    if len(falls) == 0:
        raise ValueError("the gradient does not fall through zero at a strobe after the ramp starts")
    index = falls[0]
    share = samples[index] / (samples[index] - samples[index + 1])
    return float(strobes[index] + share * (strobes[index + 1] - strobes[index]))


def path_lag(time, gradient, parameters, f_d):
    """Lag of the transistor path's zero crossing behind that of the model's linear path."""
    grid, linear = linear_path(parameters, f_d)
    return strobe_crossing(time, gradient) - strobe_crossing(grid, linear)


# MODEL RUN

def build_model(folder, run_length=None):
    """Compile the closed-loop top; run_length replaces the step rule's default."""
    build = folder / "model"
    build.mkdir(parents=True, exist_ok=True)
    sources = [ROOT / "model/drawtune.sv", ROOT / "rtl/sequencer.sv", ROOT / "model/lock_run.sv"]
    override = [f"-Plock_run.RUN_LENGTH={run_length}"] if run_length is not None else []
    subprocess.run(["iverilog", "-g2012", *override, "-o", str(build / "lock_run"), *map(str, sources)],
                   check=True)
    return build / "lock_run"


def run_model(program, parameters, vpreset, table, trace, settings=None):
    """One closed-loop run of the model from vpreset; settings are plusargs of lock_run (gain, run_end)."""
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+{name}={value}" for name, value in (settings or {}).items()]
    arguments += [f"+vpreset={vpreset:.9g}", f"+plant={table}", f"+trace={trace}"]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, timeout=600)
    log = Path(trace).with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"fatal|error", result.stdout, re.I):
        raise RuntimeError(f"the model run failed, see {log}")
    return trace


def write_table(path, voltage, metric):
    step = (voltage[-1] - voltage[0]) / (len(voltage) - 1)
    if numpy.max(numpy.abs(numpy.diff(voltage) - step)) > 1e-3 * step:
        raise ValueError("the plant sweep is not uniform")
    with open(path, "w") as handle:
        handle.write(f"{len(voltage)} {voltage[0]:.9g} {step:.9g}\n")
        handle.writelines(f"{value:.9g}\n" for value in metric)


# BLOCKS

def dither_parameters(path, end=0.8975e-3):
    """Dither frequency, first harmonic at u with its second and third, and the reference lag.

    Read from the channel held in reset with preset asserted, over its last whole periods before
    preset would fall.
    """
    trace = measure.read_trace(path, ["preset", "ref", "u"])
    time, u, ref = trace["time"], trace["u"], trace["ref"]
    period, _ = measure.steady_dither(time, u, 0.4e-3, end, periods=2)
    first, last, _ = measure.whole_periods(time, u, 0.4e-3, end, 2)
    harmonics = [measure.harmonic(time, u, first, last, order * 2) for order in (1, 2, 3)]
    lag = reference_lag(time, u, ref, first, last, 2)
    return {"f_d": 1 / period, "a_d": harmonics[0], "h2": harmonics[1] / harmonics[0],
            "h3": harmonics[2] / harmonics[0], "lag0": lag}


def block_parameters(folder, header, netlist, dither):
    """The model's parameters from the block runs at this corner, the plant table and u_opt."""
    f_d = dither["f_d"]
    run_deck(folder, "plant", adapt((ROOT / "model/plant.sp").read_text(), header, netlist))
    blocks = run_deck(folder, "blocks", adapt((ROOT / "model/blocks.sp").read_text(), header, netlist))
    output_noise = printed(blocks, "onoise_total")
    voltage, columns = read_columns(folder / "plant_dc.txt", ["jdc"])
    metric = columns["jdc"]
    u_opt = float(voltage[numpy.argmax(metric)])
    if not 0.6 < u_opt < 1.2:
        raise ValueError(f"no plant optimum between 0.6 and 1.2 V ({u_opt:.3f} V)")
    write_table(folder / "plant.txt", voltage, metric)

    frequency, columns = read_columns(folder / "transfer.txt",
                                      ["coupling_re", "coupling_im", "path_re", "path_im", "buffer_re", "buffer_im"])
    coupling = columns["coupling_re"] + 1j * columns["coupling_im"]
    path = columns["path_re"] + 1j * columns["path_im"]
    buffer = columns["buffer_re"] + 1j * columns["buffer_im"]
    tau_coupling, share = coupling_time(frequency, coupling, f_d)
    coefficients, poles, fit_error = fit_lowpass(frequency, path)
    a0, a1, a2, b0, b1, b2 = coefficients
    gain = b0 / a0
    tau_buffer = follower_time(frequency, buffer, f_d)

    steps = adapt((ROOT / "model/steps.sp").read_text(), header, netlist)
    steps = steps.replace(".param vstart=0.65", f".param vstart={u_opt - START_OFFSET:.6f}")
    run_deck(folder, "steps", steps)
    step_time, columns = read_columns(folder / "steps.txt", ["hold"])
    up_levels, up_steps = steps_per_decision(step_time, columns["hold"], 0.65e-3, 25)
    down_levels, down_steps = steps_per_decision(step_time, columns["hold"], 2.0e-3, 25)
    step_up, step_up_slope = step_line(up_levels, up_steps)
    step_down, step_down_slope = step_line(down_levels, -down_steps)
    if min(step_up, step_down) <= 0:
        raise ValueError("the charge pump gives no step")

    comparator = run_deck(folder, "comparator", adapt((ROOT / "benches/comparator_offset.sp").read_text(),
                                                      header, netlist))
    residual = printed(comparator, "residual_mv") * 1e-3

    ramp = adapt((ROOT / "model/ramp.sp").read_text(), header, netlist)
    ramp = ramp.replace(".param fd=9.3k", f".param fd={f_d:.6g}")
    run_deck(folder, "ramp", ramp)
    ramp_time, columns = read_columns(folder / "ramp.txt", ["gradient"])

    parameters = dict(dither)
    parameters.update({
        "tau_buffer": tau_buffer, "tau_coupling": tau_coupling,
        "path_gain": abs(gain) * share, "f_norm": F_NORM,
        "lp_a0": a0, "lp_a1": a1, "lp_a2": a2, "lp_b0": b0 / gain, "lp_b1": b1 / gain, "lp_b2": b2 / gain,
        "v_residual": residual, "step_up": step_up, "step_down": step_down,
        "step_up_slope": step_up_slope, "step_down_slope": step_down_slope,
    })
    parameters["path_lag"] = path_lag(ramp_time, columns["gradient"], parameters, f_d)
    parameters["plant_scale"] = plant_divider(voltage, metric, u_opt - START_OFFSET, parameters["a_d"],
                                              parameters["h2"], parameters["h3"])
    parameters["output_noise"] = output_noise

    # a decision flips at y = 2 G J1 / pi for a metric tone in phase with the reference
    noise_j1 = output_noise * math.pi / (2 * parameters["path_gain"])
    notes = [f"noise at the filter output {1e3 * output_noise:.3f} mV rms (.noise, static path, estimate), "
             f"{1e3 * noise_j1:.3f} mV rms of J1",
             f"lowpass poles {', '.join(f'{p.real:.0f}{p.imag:+.0f}j' for p in poles)} Hz, "
             f"zero pair at {math.sqrt(abs(b0 / b2)) * F_NORM:.0f} Hz, fit error {100 * fit_error:.1f}% of DC"]
    return parameters, voltage, metric, u_opt, notes


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--blocks-only", action="store_true", help="block runs and parameters, no closed loops")
    args = parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing} is not set; the bench runs under signoff")
        return 1
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")

    # TRANSISTORS
    # The closed loop runs first because its own pre-run in reset gives the dither parameters.
    channel = adapt((ROOT / "benches/channel_lock.sp").read_text(), header, netlist).replace("sides=2", "sides=1")
    if args.blocks_only:
        channel = channel.replace("prerun_only=0", "prerun_only=1")
    log = run_deck(folder, "channel", channel)
    dither = dither_parameters(folder / "prerun_side-1.txt")

    # BLOCKS
    parameters, voltage, metric, u_opt, notes = block_parameters(folder, header, netlist, dither)
    with open(folder / "parameters.txt", "w") as handle:
        handle.writelines(f"{name} {value:.9g}\n" for name, value in parameters.items())
    for name, value in parameters.items():
        print(f"parameter {name} {value:.6g}")
    for note in notes:
        print(note)
    if args.blocks_only:
        return 0

    # LOCK TIMES
    if not re.search(r"^\s*err_mv\s*=", log, re.M):
        raise RuntimeError("the transistor closed loop did not start on its J1")
    transistor_optimum = printed(log, "u_opt_mv") * 1e-3
    closed = measure.read_trace(folder / "closed_side-1.txt", ["u"])
    transistor_lock = measure.lock_time(closed["time"], closed["u"], transistor_optimum, 1 / parameters["f_d"])
    program = build_model(folder)
    u_trace = run_model(program, parameters, u_opt - START_OFFSET, folder / "plant.txt", folder / "model/u.txt")
    model = measure.read_trace(u_trace, ["u"])
    model_lock = measure.lock_time(model["time"], model["u"], u_opt, 1 / parameters["f_d"])

    print(f"transistor lock {1e3 * transistor_lock:.3f} ms, model lock {1e3 * model_lock:.3f} ms")
    print(f"lock_time_error_pct = {measure.lock_time_error_pct(model_lock, transistor_lock):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
