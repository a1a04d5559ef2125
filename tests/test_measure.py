import math
import subprocess
import os
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

VDD = 1.8
PERIOD = 100e-6
END = 0.8e-3


def write_trace(path, time, columns, names=("preset", "ref", "metric", "u")):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(names)) + "\n")
        for index, instant in enumerate(time):
            handle.write(" ".join(f"{value:.9e}" for value in [instant] + [columns[name][index] for name in names]))
            handle.write("\n")


def channel_trace(release=0.82e-3, end=1.2e-3, j1=0.05, phase=0.7, u_before=0.64, u_after=0.9,
                  reference_shift=0.0):
    time = numpy.arange(0, end, 0.2e-6)
    preset = numpy.where(time < release, VDD, 0.0)
    angle = 2 * math.pi * (time - reference_shift) / PERIOD
    ref = numpy.where(numpy.sin(angle) >= 0, VDD, 0.0)
    metric = -0.2 + j1 * numpy.sin(2 * math.pi * time / PERIOD + phase) + 0.004 * numpy.sin(4 * math.pi * time / PERIOD)
    u = numpy.where(time < release, u_before, u_after) + 0.07 * numpy.sin(2 * math.pi * time / PERIOD)
    return time, {"preset": preset, "ref": ref, "metric": metric, "u": u}


# KNOWN ANSWERS

@pytest.mark.parametrize("tone, target, ratio", [(0.05, 0.05, 1.0), (0.02, 0.01, 0.5)])
def test_first_harmonic_of_a_known_tone(tmp_path, tone, target, ratio):
    path = tmp_path / "prerun.txt"
    write_trace(path, *channel_trace(j1=tone))
    j1, next_ratio = measure.prerun(str(path), target, VDD, END)
    assert j1 == pytest.approx(tone, rel=0.002)
    assert next_ratio == pytest.approx(ratio, rel=0.002)


def test_ratio_is_relative_to_the_divider_in_use(tmp_path):
    path = tmp_path / "prerun.txt"
    write_trace(path, *channel_trace(j1=0.012))
    j1, ratio = measure.prerun(str(path), 0.01, VDD, END, divider=0.25)
    assert j1 == pytest.approx(0.012, rel=0.002)
    assert ratio == pytest.approx(0.25 * 0.01 / 0.012, rel=0.002)


def test_window_is_the_last_period_before_release():
    time = numpy.arange(0, 1e-3, 1e-6)
    ref = numpy.where((time % PERIOD) < PERIOD / 2, 0.0, VDD)
    start, stop = measure.last_period(time, ref, VDD / 2, 0.83e-3)
    # rising edges at 50 us + k 100 us
    assert start == pytest.approx(0.65e-3, abs=1e-6)
    assert stop == pytest.approx(0.75e-3, abs=1e-6)


def test_a_glitch_on_the_reference_is_not_a_period():
    time = numpy.arange(0, 1e-3, 0.1e-6)
    ref = numpy.where((time % PERIOD) < PERIOD / 2, 0.0, VDD)
    glitch = (time > 0.7012e-3) & (time < 0.7014e-3)
    ref[glitch] = 0.0
    start, stop = measure.last_period(time, ref, VDD / 2, 0.83e-3)
    assert start == pytest.approx(0.65e-3, abs=0.5e-6)
    assert stop == pytest.approx(0.75e-3, abs=0.5e-6)


def test_falling_edges_are_not_taken_for_rising_ones():
    time = numpy.arange(0, 1e-3, 1e-6)
    ref = numpy.where((time % PERIOD) < 30e-6, VDD, 0.0)
    rising = measure.crossings(time, ref, VDD / 2, rising=True)
    falling = measure.crossings(time, ref, VDD / 2, rising=False)
    assert rising[0] == pytest.approx(100e-6, abs=1e-6)
    assert falling[0] == pytest.approx(30e-6, abs=1e-6)


def test_closed_loop_figures(tmp_path):
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=1.2e-3, u_before=0.64, u_after=0.9)
    write_trace(path, time, columns)
    result = measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)
    assert result["u_start_mv"] == pytest.approx(640, abs=0.5)
    assert result["j1_start_mv"] == pytest.approx(50, rel=0.002)
    assert result["err_mv"] == pytest.approx(14, abs=0.5)


def test_error_keeps_its_magnitude_on_both_sides(tmp_path):
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=1.2e-3, u_after=0.86)
    write_trace(path, time, columns)
    below = measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)["err_mv"]
    time, columns = channel_trace(end=1.2e-3, u_after=0.912)
    write_trace(path, time, columns)
    above = measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)["err_mv"]
    assert below == pytest.approx(26, abs=0.5)
    assert above == pytest.approx(26, abs=0.5)


def test_no_error_when_j1_is_off_target(tmp_path):
    path = tmp_path / "closed.txt"
    write_trace(path, *channel_trace(j1=0.047))
    result = measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)
    assert "err_mv" not in result
    assert result["j1_start_mv"] == pytest.approx(47, rel=0.003)



# LOCK TIME OF A CLOSED LOOP

def settling_channel(offset, tau=0.4e-3, release=0.82e-3, end=3.02e-3, optimum=0.886, j1=0.05):
    """A closed-loop trace whose u settles on the optimum from offset, exponentially after release."""
    time, columns = channel_trace(release=release, end=end, j1=j1, u_before=optimum + offset)
    settle = optimum + offset * numpy.exp(-numpy.clip(time - release, 0, None) / tau)
    columns["u"] = settle + 0.07 * numpy.sin(2 * math.pi * time / PERIOD)
    return time, columns


def closed_lock_time(release=0.82e-3, tau=0.4e-3, offset=0.25, band=0.025):
    # the mean over [t - T, t] of offset exp(-(s - release) / tau) equals band, counted from time zero
    share = offset * tau / PERIOD * (math.exp(PERIOD / tau) - 1)
    return release + tau * math.log(share / band)


@pytest.mark.parametrize("offset", [-0.25, 0.25])
def test_lock_time_of_a_closed_loop_counts_from_time_zero(tmp_path, offset):
    path = tmp_path / "closed.txt"
    write_trace(path, *settling_channel(offset))
    result = measure.closed(str(path), 0.05, VDD, 0.886, 3.01e-3)
    assert result["lock_time_ms"] == pytest.approx(1e3 * closed_lock_time(), abs=0.01)
    assert result["err_mv"] < 2


def test_lock_time_of_a_closed_loop_follows_its_settling(tmp_path):
    path = tmp_path / "closed.txt"
    write_trace(path, *settling_channel(0.25, tau=0.2e-3))
    fast = measure.closed(str(path), 0.05, VDD, 0.886, 3.01e-3)["lock_time_ms"]
    write_trace(path, *settling_channel(0.25, tau=0.4e-3))
    slow = measure.closed(str(path), 0.05, VDD, 0.886, 3.01e-3)["lock_time_ms"]
    assert fast == pytest.approx(1e3 * closed_lock_time(tau=0.2e-3), abs=0.01)
    assert slow == pytest.approx(1e3 * closed_lock_time(tau=0.4e-3), abs=0.01)


def test_no_lock_time_outside_the_band_at_the_end(tmp_path):
    path = tmp_path / "closed.txt"
    write_trace(path, *settling_channel(0.25, tau=5e-3))
    result = measure.closed(str(path), 0.05, VDD, 0.886, 3.01e-3)
    assert "lock_time_ms" not in result
    assert result["err_mv"] > 25


def test_no_lock_time_when_j1_is_off_target(tmp_path):
    path = tmp_path / "closed.txt"
    write_trace(path, *settling_channel(0.25, j1=0.047))
    assert "lock_time_ms" not in measure.closed(str(path), 0.05, VDD, 0.886, 3.01e-3)


def test_closed_prints_its_lock_time(tmp_path):
    path = tmp_path / "closed.txt"
    write_trace(path, *settling_channel(-0.25))
    command = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "closed", str(path),
               "0.05", str(VDD), "0.886", "3.01e-3"]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode == 0
    printed = [line for line in run.stdout.splitlines() if line.startswith("lock_time_ms = ")]
    assert len(printed) == 1
    assert float(printed[0].split("=")[1]) == pytest.approx(1e3 * closed_lock_time(), abs=0.01)


def test_closed_without_u_fails(tmp_path):
    path = tmp_path / "closed.txt"
    time, columns = settling_channel(0.25)
    write_trace(path, time, columns, names=("preset", "ref", "metric"))
    command = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "closed", str(path),
               "0.05", str(VDD), "0.886", "3.01e-3"]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode != 0
    assert "lock_time_ms" not in run.stdout


def test_closed_with_a_garbled_value_fails(tmp_path):
    path = tmp_path / "closed.txt"
    write_trace(path, *settling_channel(0.25))
    lines = path.read_text().splitlines()
    fields = lines[9000].split()
    fields[4] = "0.9x"
    lines[9000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        measure.closed(str(path), 0.05, VDD, 0.886, 3.01e-3)


# FALSE REFERENCE EDGES

def with_pulse(columns, time, begin, width, level):
    """ref forced to level from begin for width: a dip in a high phase or a pulse in a low one."""
    inside = (time >= begin) & (time < begin + width)
    columns["ref"] = numpy.where(inside, level, columns["ref"])
    return columns


def test_reference_period_of_a_clean_trace():
    time, columns = channel_trace(end=1.2e-3)
    columns["time"] = time
    assert measure.reference_period(columns, VDD) == pytest.approx(PERIOD, rel=1e-3)


def test_clean_closed_loop_keeps_its_figures(tmp_path):
    path = tmp_path / "closed.txt"
    write_trace(path, *channel_trace(end=5.02e-3, u_after=0.9))
    result = measure.closed(str(path), 0.05, VDD, 0.886, 5.01e-3)
    assert result["err_mv"] == pytest.approx(14, abs=0.5)
    assert result["u_start_mv"] == pytest.approx(640, abs=0.5)


@pytest.mark.parametrize("instant", [0.7015e-3, 4.0015e-3])
def test_extra_edge_two_microseconds_after_a_real_one_fails(tmp_path, instant):
    # the real edge rises at a multiple of 100 us, and a 0.5 us dip 1.5 us later gives a second
    # rising edge 2 us after it, before preset falls or late in the closed loop
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=5.02e-3)
    write_trace(path, time, with_pulse(columns, time, instant, 0.5e-6, 0.0))
    with pytest.raises(ValueError, match="false reference edge"):
        measure.closed(str(path), 0.05, VDD, 0.886, 5.01e-3)


def test_extra_edge_in_the_low_phase_fails(tmp_path):
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=1.2e-3)
    write_trace(path, time, with_pulse(columns, time, 0.77e-3, 2e-6, VDD))
    with pytest.raises(ValueError, match="false reference edge"):
        measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)


def test_extra_edge_in_a_start_fails(tmp_path):
    path = tmp_path / "start.txt"
    time, columns = channel_trace(release=0.8475e-3, end=0.87e-3, j1=0.05)
    write_trace(path, time, with_pulse(columns, time, 0.6015e-3, 0.5e-6, 0.0))
    with pytest.raises(ValueError, match="false reference edge"):
        measure.start(str(path), 0.05, VDD, 0.8)


def test_extra_edge_during_start_up_is_not_judged(tmp_path):
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=1.2e-3)
    write_trace(path, time, with_pulse(columns, time, 0.3015e-3, 0.5e-6, 0.0))
    assert measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)["err_mv"] == pytest.approx(14, abs=0.5)


def test_reference_chattering_in_every_period_fails(tmp_path):
    # three extra edges each period make the median spacing 2 us, far from the dither at u
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=1.2e-3)
    for period in range(1, 12):
        for extra in range(3):
            with_pulse(columns, time, period * PERIOD + (1.5 + 2 * extra) * 1e-6, 0.5e-6, 0.0)
    write_trace(path, time, columns)
    with pytest.raises(ValueError, match="dither at u"):
        measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)


def test_reference_stopped_after_start_up_fails(tmp_path):
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=1.2e-3)
    columns["ref"] = numpy.where(time > 0.55e-3, 0.0, columns["ref"])
    write_trace(path, time, columns)
    with pytest.raises(ValueError):
        measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)


def test_false_edge_exits_non_zero_with_its_reason(tmp_path):
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=1.2e-3)
    write_trace(path, time, with_pulse(columns, time, 0.7015e-3, 0.5e-6, 0.0))
    command = [sys.executable, os.path.join(ROOT, "benches", "measure.py"), "closed", str(path),
               "0.05", str(VDD), "0.886", "1.15e-3"]
    run = subprocess.run(command, capture_output=True, text=True)
    assert run.returncode != 0
    assert "false reference edge" in run.stderr
    assert "by 1.80 us, within one dither period of 100.00 us" in run.stderr


# GARBLED OR MISSING INPUT

def test_missing_vector_fails(tmp_path):
    path = tmp_path / "prerun.txt"
    time, columns = channel_trace()
    write_trace(path, time, columns, names=("preset", "ref", "metric"))
    with pytest.raises(ValueError):
        measure.prerun(str(path), 0.05, VDD, END)


def test_short_row_fails(tmp_path):
    path = tmp_path / "prerun.txt"
    write_trace(path, *channel_trace())
    with open(path, "a") as handle:
        handle.write("1.3e-3 0.0 1.8\n")
    with pytest.raises(ValueError):
        measure.prerun(str(path), 0.05, VDD, END)


def test_empty_file_fails(tmp_path):
    path = tmp_path / "prerun.txt"
    path.write_text("")
    with pytest.raises(ValueError):
        measure.prerun(str(path), 0.05, VDD, END)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        measure.prerun(str(tmp_path / "absent.txt"), 0.05, VDD, END)


def test_no_release_fails(tmp_path):
    path = tmp_path / "closed.txt"
    time, columns = channel_trace(end=5.2e-3)
    columns["preset"] = numpy.full_like(time, VDD)
    write_trace(path, time, columns)
    with pytest.raises(ValueError):
        measure.closed(str(path), 0.05, VDD, 0.9, 5.01e-3)


def test_dither_window_is_the_last_period_before_its_end():
    time = numpy.arange(0, 1e-3, 1e-6)
    dither = 0.65 + 0.07 * numpy.sin(2 * math.pi * time / PERIOD)
    start, stop = measure.dither_period(time, dither, 0.83e-3, 4e-4)
    assert start == pytest.approx(0.7e-3, abs=1e-6)
    assert stop == pytest.approx(0.8e-3, abs=1e-6)


def test_dither_window_takes_rising_crossings_only():
    time = numpy.arange(0, 1e-3, 1e-6)
    dither = 0.65 - 0.07 * numpy.sin(2 * math.pi * time / PERIOD)
    start, stop = measure.dither_period(time, dither, 0.83e-3, 4e-4)
    assert start == pytest.approx(0.65e-3, abs=1e-6)
    assert stop == pytest.approx(0.75e-3, abs=1e-6)


def test_ripple_at_the_mean_is_not_a_period():
    time = numpy.arange(0, 1e-3, 0.2e-6)
    dither = 0.65 + 0.07 * numpy.sin(2 * math.pi * time / PERIOD)
    dither += 0.004 * numpy.sin(2 * math.pi * time / 2e-6)
    start, stop = measure.dither_period(time, dither, 0.83e-3, 4e-4)
    assert stop - start == pytest.approx(PERIOD, rel=0.01)


def test_prerun_without_preset_fails(tmp_path):
    path = tmp_path / "prerun.txt"
    time, columns = channel_trace()
    columns["preset"] = numpy.zeros_like(time)
    write_trace(path, time, columns)
    with pytest.raises(ValueError):
        measure.prerun(str(path), 0.05, VDD, END)


def test_flat_dither_fails(tmp_path):
    path = tmp_path / "prerun.txt"
    time, columns = channel_trace()
    columns["u"] = numpy.full_like(time, 0.65)
    write_trace(path, time, columns)
    with pytest.raises(ValueError):
        measure.prerun(str(path), 0.05, VDD, END)


def test_prerun_shorter_than_its_window_fails(tmp_path):
    path = tmp_path / "prerun.txt"
    write_trace(path, *channel_trace(end=0.7e-3))
    with pytest.raises(ValueError):
        measure.prerun(str(path), 0.05, VDD, END)


def test_run_shorter_than_the_judging_time_fails(tmp_path):
    path = tmp_path / "closed.txt"
    write_trace(path, *channel_trace(end=1.0e-3))
    with pytest.raises(ValueError):
        measure.closed(str(path), 0.05, VDD, 0.886, 1.15e-3)


# DIVIDER SEARCH

def test_secant_lands_on_a_curved_divider_law():
    def j1_of(divider):
        return 0.0527 * divider / (1 + 2.0 * divider * (1 - divider))

    first = 1.0
    second = measure.next_divider(0.05, first, j1_of(first))
    third = measure.next_divider(0.05, second, j1_of(second), previous=(first, j1_of(first)))
    assert j1_of(third) == pytest.approx(0.05, rel=0.01)
    assert j1_of(second) != pytest.approx(0.05, rel=0.03)


def test_proportional_step_from_one_point():
    assert measure.next_divider(0.01, 0.5, 0.02) == pytest.approx(0.25)


def test_flat_noisy_pair_falls_back_to_proportional():
    # two close points whose J1 differs by noise, slope 24 against J1 over the divider of 66
    step = measure.next_divider(0.05, 0.7355, 0.04826, previous=(0.7039, 0.04749))
    assert step == pytest.approx(0.7355 * 0.05 / 0.04826, rel=1e-6)


def test_falling_pair_falls_back_to_proportional():
    step = measure.next_divider(0.05, 0.8, 0.048, previous=(0.75, 0.049))
    assert step == pytest.approx(0.8 * 0.05 / 0.048, rel=1e-6)


# OSCILLATOR

RAMP_END = 10e-6
SCHEDULE = {"steady": 0.51e-3, "settled": 1.21e-3, "window": 0.4e-3, "released": 3.81e-3}


def oscillator_trace(frequency=9e3, amplitude=0.076, errors=None, states=2, startup=None,
                     output=(0.075, 0.0015, 0.006), released_output=None, step=0.5e-6,
                     envelope=None):
    """hold, u and ref of the oscillator bench with known lags and harmonics.

    errors holds the error of every window's lag in degrees, in the bench's window order. Before
    startup the swing at hold is a fifth of its final value. envelope, a function of time, scales
    the swing at hold instead.
    """
    settled, window, released = SCHEDULE["settled"], SCHEDULE["window"], SCHEDULE["released"]
    release = settled + 5 * window
    ends = [settled] + [settled + code * window for code in range(1, 6)]
    if states > 1:
        ends += [released] + [released + code * window for code in range(1, 6)]
    errors = [0.0] * len(ends) if errors is None else errors
    time = numpy.arange(0, ends[-1] + 20e-6, step)
    angle = 2 * math.pi * frequency * time
    if envelope is not None:
        swing = envelope(time)
    else:
        swing = numpy.ones_like(time) if startup is None else numpy.where(time < startup, 0.2, 1.0)
    hold = 0.65 + amplitude * swing * numpy.sin(angle)

    lag = numpy.zeros_like(time)
    begin = 0.0
    for index, end in enumerate(ends):
        inside = (time > begin) & (time <= end + 1e-6)
        lag[inside] = math.radians(60 * (index % 6) + errors[index])
        begin = end + 1e-6
    # edges of about 1 us, so that they fall between samples as the squarer's do
    ref = VDD * numpy.clip(0.5 + 20 * numpy.sin(angle - lag), 0, 1)

    first, second, third = output
    asserted = first * numpy.sin(angle) + second * numpy.sin(2 * angle + 0.3) + third * numpy.sin(3 * angle + 1.0)
    if released_output is None:
        out = 0.65 + asserted
    else:
        first, second, third = released_output
        after = first * numpy.sin(angle) + second * numpy.sin(2 * angle + 0.3) + third * numpy.sin(3 * angle + 1.0)
        out = 0.65 + numpy.where(time < release, asserted, after)
    return time, {"hold": hold, "u": out, "ref": ref}


def run_oscillator(tmp_path, trace, states=2):
    path = tmp_path / "oscillator.txt"
    write_trace(path, *trace, names=("hold", "u", "ref"))
    released = SCHEDULE["released"] if states > 1 else None
    return measure.oscillator(str(path), VDD, 0.65, RAMP_END, SCHEDULE["steady"], SCHEDULE["settled"],
                              SCHEDULE["window"], released)


def test_frequency_and_swing_of_a_known_dither(tmp_path):
    result = run_oscillator(tmp_path, oscillator_trace(frequency=9e3, amplitude=0.076))
    assert result["freq_khz"] == pytest.approx(9.0, rel=1e-3)
    assert result["hold_mv"] == pytest.approx(76, rel=2e-3)


def test_swing_is_not_widened_by_a_settling_level(tmp_path):
    # hold falls 2 mV a period, 6 mV over the three periods measured
    time, columns = oscillator_trace(frequency=9e3, amplitude=0.076)
    columns["hold"] = columns["hold"] - 18.0 * time
    result = run_oscillator(tmp_path, (time, columns))
    assert result["hold_mv"] == pytest.approx(76, abs=0.6)


def test_dither_at_u_in_both_preset_states(tmp_path):
    trace = oscillator_trace(output=(0.070, 0.0014, 0.0055), released_output=(0.080, 0.0016, 0.006))
    result = run_oscillator(tmp_path, trace)
    assert result["amp_mv"] == pytest.approx(70, rel=2e-3)
    assert result["amp_released_mv"] == pytest.approx(80, rel=2e-3)
    trace = oscillator_trace(output=(0.080, 0.0014, 0.0055), released_output=(0.070, 0.0016, 0.006))
    result = run_oscillator(tmp_path, trace)
    assert result["amp_mv"] == pytest.approx(80, rel=2e-3)
    assert result["amp_released_mv"] == pytest.approx(70, rel=2e-3)


def test_harmonics_at_u_relative_to_the_first(tmp_path):
    trace = oscillator_trace(output=(0.075, 0.0015, 0.006), released_output=(0.090, 0.009, 0.0009))
    result = run_oscillator(tmp_path, trace)
    assert result["h2_pct"] == pytest.approx(2.0, abs=0.02)
    assert result["h3_pct"] == pytest.approx(8.0, abs=0.02)
    trace = oscillator_trace(output=(0.060, 0.0045, 0.0012), released_output=(0.090, 0.0009, 0.009))
    result = run_oscillator(tmp_path, trace)
    assert result["h2_pct"] == pytest.approx(7.5, abs=0.02)
    assert result["h3_pct"] == pytest.approx(2.0, abs=0.02)


def test_a_pure_dither_has_no_harmonics(tmp_path):
    result = run_oscillator(tmp_path, oscillator_trace(output=(0.075, 0.0, 0.0)))
    assert result["h2_pct"] < 0.01
    assert result["h3_pct"] < 0.01


def test_startup_ends_at_the_first_crossing_of_ninety_percent(tmp_path):
    # 12.5 kHz, the full swing from 200 us, where hold falls through its mean: the trough follows,
    # and 90% is first crossed upwards half a period and asin(0.9) later
    period = 80e-6
    trace = oscillator_trace(frequency=1 / period, startup=200e-6, states=1)
    result = run_oscillator(tmp_path, trace, states=1)
    expected = 200e-6 + period * (0.5 + math.asin(0.9) / (2 * math.pi)) - RAMP_END
    assert result["startup_ms"] == pytest.approx(1e3 * expected, abs=1e-4)


def test_settling_of_an_exponential_envelope(tmp_path):
    # 30% high at the ramp end, falling with 100 us: within 2% from 100 us * ln 15 on, and the
    # last one-period window outside the band ends about half a period later
    period = 1 / 9e3
    trace = oscillator_trace(envelope=lambda time: 1 + 0.3 * numpy.exp(-numpy.maximum(time - RAMP_END, 0) / 100e-6))
    result = run_oscillator(tmp_path, trace)
    expected = 100e-6 * math.log(15) + period / 2
    assert result["settle_ms"] == pytest.approx(1e3 * expected, abs=1e3 * period / 4)


def test_settling_of_a_rising_envelope(tmp_path):
    period = 1 / 9e3
    trace = oscillator_trace(envelope=lambda time: 1 - 0.5 * numpy.exp(-numpy.maximum(time - RAMP_END, 0) / 150e-6))
    result = run_oscillator(tmp_path, trace)
    expected = 150e-6 * math.log(25) + period / 2
    assert result["settle_ms"] == pytest.approx(1e3 * expected, abs=1e3 * period / 4)


def bumped_envelope(early, late):
    """Envelope at 1 with bumps of 40 us at 200 and 600 us."""
    def envelope(time):
        bumps = early * numpy.exp(-(((time - 200e-6) / 40e-6) ** 2))
        return 1 + bumps + late * numpy.exp(-(((time - 600e-6) / 40e-6) ** 2))
    return envelope


def test_settling_ends_after_the_last_excursion_in_both_orders(tmp_path):
    period = 1 / 9e3
    for early, late in ((0.3, 0.08), (0.08, 0.3)):
        result = run_oscillator(tmp_path, oscillator_trace(envelope=bumped_envelope(early, late)))
        assert 1e-3 * result["settle_ms"] > 600e-6 - RAMP_END
        # a window that holds the bump's flank beyond 60 us still leaves the band
        assert 1e-3 * result["settle_ms"] < 660e-6 + period - RAMP_END


def test_an_envelope_that_swings_for_good_is_not_settled(tmp_path):
    trace = oscillator_trace(envelope=lambda time: 1 + 0.05 * numpy.sin(2 * math.pi * 1.5e3 * time))
    result = run_oscillator(tmp_path, trace)
    span = SCHEDULE["settled"] - RAMP_END
    assert result["settle_ms"] > 1e3 * 0.9 * span


def test_settling_span_of_a_few_periods_fails():
    time = numpy.arange(0, 1e-3, 1e-6)
    hold = 0.65 + 0.07 * numpy.sin(2 * math.pi * 9e3 * time)
    with pytest.raises(ValueError):
        measure.settling_time(time, hold, 0.5e-3, 0.9e-3, 1 / 9e3)


def test_window_amplitude_ignores_a_drift():
    period = 1 / 9e3
    time = numpy.arange(0, 4 * period, 0.2e-6)
    hold = 0.65 + 0.07 * numpy.sin(2 * math.pi * time / period + 0.4) - 40.0 * time
    assert measure.window_amplitude(time, hold, period, period) == pytest.approx(0.07, rel=2e-3)


def with_bump(trace, center, height, width=20e-6):
    time, columns = trace
    columns["u"] = columns["u"] + height * numpy.exp(-(((time - center) / width) ** 2))
    return time, columns


def test_power_up_peak_above_vpreset(tmp_path):
    # the bump sits on a dither crest, so the peak is the dither plus the bump
    period = 1 / 9e3
    trace = with_bump(oscillator_trace(output=(0.075, 0.0, 0.0)), 2.25 * period, 0.9)
    result = run_oscillator(tmp_path, trace)
    assert result["excursion_mv"] == pytest.approx(975, abs=1)


def test_power_up_peak_ends_at_the_release(tmp_path):
    release = SCHEDULE["settled"] + 5 * SCHEDULE["window"]
    period = 1 / 9e3
    early = with_bump(oscillator_trace(output=(0.075, 0.0, 0.0)), 2.25 * period, 0.2)
    both = with_bump(early, release + 100e-6, 0.6)
    assert run_oscillator(tmp_path, both)["excursion_mv"] == pytest.approx(275, abs=1)
    late = with_bump(oscillator_trace(output=(0.075, 0.0, 0.0)), 2.25 * period, 0.6)
    both = with_bump(late, release + 100e-6, 0.2)
    assert run_oscillator(tmp_path, both)["excursion_mv"] == pytest.approx(675, abs=1)


def test_power_up_peak_without_a_bump_is_the_dither(tmp_path):
    result = run_oscillator(tmp_path, oscillator_trace(output=(0.075, 0.0, 0.0)))
    assert result["excursion_mv"] == pytest.approx(75, abs=0.5)


def test_power_up_peak_needs_the_ramp():
    time = numpy.arange(20e-6, 4e-3, 1e-6)
    with pytest.raises(ValueError):
        measure.power_up_peak(time, numpy.full_like(time, 0.65), RAMP_END, 3.21e-3)


def test_every_code_is_judged_against_its_own_lag(tmp_path):
    errors = [3, -7, 11, 0.5, -14, 6, -5, 2, -9, 13, 1, -4]
    result = run_oscillator(tmp_path, oscillator_trace(errors=errors))
    assert result["phase_error_deg"] == pytest.approx([abs(error) for error in errors], abs=0.1)
    assert result["lag_deg"][0] == pytest.approx(3, abs=0.1)
    assert result["lag_deg"][6] == pytest.approx(355, abs=0.1)
    assert result["lag_deg"][4] == pytest.approx(226, abs=0.1)
    reverse = errors[::-1]
    result = run_oscillator(tmp_path, oscillator_trace(errors=reverse))
    assert result["phase_error_deg"] == pytest.approx([abs(error) for error in reverse], abs=0.1)


def test_phase_error_wraps_around_a_full_turn():
    assert measure.phase_error(355, 0) == pytest.approx(5)
    assert measure.phase_error(5, 0) == pytest.approx(5)
    assert measure.phase_error(295, 5) == pytest.approx(5)
    assert measure.phase_error(2, 5) == pytest.approx(62)
    assert measure.phase_error(180 + 60, 0) == pytest.approx(120)


def test_one_preset_state_prints_six_codes(tmp_path):
    result = run_oscillator(tmp_path, oscillator_trace(states=1), states=1)
    assert len(result["phase_error_deg"]) == 6
    assert "amp_released_mv" not in result


def test_oscillator_figures_from_the_command_line(tmp_path, capsys):
    path = tmp_path / "oscillator.txt"
    write_trace(path, *oscillator_trace(), names=("hold", "u", "ref"))
    arguments = ["oscillator", str(path), str(VDD), "0.65", str(RAMP_END)]
    arguments += [str(SCHEDULE[name]) for name in ("steady", "settled", "window", "released")]
    assert measure.main(arguments) == 0
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("phase_error_deg = ") for line in lines) == 12
    assert any(line.startswith("freq_khz = 9.0") for line in lines)
    assert sum(line.startswith("settle_ms = ") for line in lines) == 1


def test_no_dither_fails(tmp_path):
    time, columns = oscillator_trace()
    columns["hold"] = numpy.full_like(time, 0.65)
    with pytest.raises(ValueError):
        run_oscillator(tmp_path, (time, columns))


def test_no_reference_edge_fails(tmp_path):
    time, columns = oscillator_trace()
    columns["ref"] = numpy.where(time > 2.0e-3, 0.0, columns["ref"])
    with pytest.raises(ValueError):
        run_oscillator(tmp_path, (time, columns))


def test_oscillator_run_cut_short_fails(tmp_path):
    time, columns = oscillator_trace()
    keep = time < 5.0e-3
    with pytest.raises(ValueError):
        run_oscillator(tmp_path, (time[keep], {name: values[keep] for name, values in columns.items()}))


def test_oscillator_trace_without_ref_fails(tmp_path):
    path = tmp_path / "oscillator.txt"
    write_trace(path, *oscillator_trace(), names=("hold", "u"))
    with pytest.raises(ValueError):
        measure.oscillator(str(path), VDD, 0.65, RAMP_END, SCHEDULE["steady"], SCHEDULE["settled"],
                           SCHEDULE["window"], SCHEDULE["released"])


# PATH OFFSET

SETTLE = 1.51e-3
HOLD = 400e-6
SPAN = 1.75e-3
FINAL = 2 * SPAN / 2 ** 6


def search_trace(path, holds, trips, lag=0.0, step=0.5e-6, wrong=None, amplitude_error=0.0):
    """dec, amplitude, strobe and ref of the path offset bench through the given holds.

    holds lists the amplitude and end of each hold. The decision taken in each S3 is 1 where the
    amplitude held lag earlier is above the trip of its half of ref ("high" or "low", ref taken in
    the middle of the strobe pulse). It appears when strobe rises and holds until the next rise.
    wrong inverts the decision of that strobe pulse, counted from the first.
    """
    amplitudes = numpy.array([amplitude for amplitude, _ in holds]) + amplitude_error
    ends = numpy.array([stop for _, stop in holds])
    end = ends[-1] + 2e-6
    time = numpy.arange(0, end, step)

    def held(instants):
        return amplitudes[numpy.minimum(numpy.searchsorted(ends, instants - 5e-6), len(ends) - 1)]

    ref = numpy.where((time % 100e-6) < 50e-6, VDD, 0.0)
    strobe = numpy.where((time >= 87.5e-6) & ((time - 87.5e-6) % 50e-6 < 12.5e-6), VDD, 0.0)
    rises = numpy.arange(87.5e-6, end, 50e-6)
    high = ((rises + 6.25e-6) % 100e-6) < 50e-6
    judged = held(numpy.maximum(rises - lag, 0)) > numpy.where(high, trips["high"], trips["low"])
    if wrong is not None:
        judged[wrong] = not judged[wrong]
    last = numpy.searchsorted(rises, time, side="right") - 1
    dec = numpy.where((last >= 0) & judged[numpy.maximum(last, 0)], VDD, 0.0)
    write_trace(path, time, {"dec": dec, "amplitude": held(time), "strobe": strobe, "ref": ref},
                names=("dec", "amplitude", "strobe", "ref"))


def run_search(tmp_path, trips, **options):
    """Drives the search as the deck does, one hold at a time, and returns its last result and the holds."""
    path = tmp_path / "decisions.txt"
    holds = [(0.0, SETTLE)]
    for _ in range(20):
        search_trace(path, holds, trips, **options)
        result = measure.offset_search(str(path), VDD, SETTLE, HOLD, SPAN, 6)
        if result["next"] is None:
            return result, holds
        holds.append((result["next"], result["next_end"]))
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("high, low", [(-0.9e-3, 0.3e-3), (0.5e-3, -0.2e-3), (1.2e-3, 1.3e-3), (-0.4e-3, -0.4e-3)])
def test_search_finds_the_trip_of_each_half(tmp_path, high, low):
    result, _ = run_search(tmp_path, {"high": high, "low": low})
    figures = result["figures"]
    assert figures["trip_ref_high_mv"] == pytest.approx(1e3 * high, abs=1e3 * FINAL / 2)
    assert figures["trip_ref_low_mv"] == pytest.approx(1e3 * low, abs=1e3 * FINAL / 2)
    assert figures["offset_mv"] == pytest.approx(500 * (high + low), abs=1e3 * FINAL / 2)
    assert len(result["steps"]) <= 11
    for bottom, top, below, above in result["brackets"].values():
        assert below and above
        assert top - bottom == pytest.approx(FINAL, rel=1e-6)


def test_halves_that_trip_together_share_every_hold(tmp_path):
    result, _ = run_search(tmp_path, {"high": 0.61e-3, "low": 0.61e-3})
    assert len(result["steps"]) == 6
    assert result["figures"]["offset_mv"] == pytest.approx(0.61, abs=1e3 * FINAL / 2)


def test_decisions_before_the_last_strobe_period_are_not_read(tmp_path):
    # a lag of 80 us leaves every decision but the last two of a hold on the amplitude before
    result, _ = run_search(tmp_path, {"high": -0.9e-3, "low": 0.3e-3}, lag=80e-6)
    assert result["figures"]["offset_mv"] == pytest.approx(-0.3, abs=1e3 * FINAL / 2)


def test_hold_list_of_a_known_search(tmp_path):
    # trips 0.3 and -0.2 mV: the halves split at 0, ref low is searched down from -0.875 mV, then
    # ref high up from 0.875 mV
    result, holds = run_search(tmp_path, {"high": 0.3e-3, "low": -0.2e-3})
    steps = [(round(1e3 * amplitude, 5), decided["high"], decided["low"]) for amplitude, decided in result["steps"]]
    assert steps[:3] == [(0.0, False, True), (-0.875, False, False), (-0.4375, False, False)]
    assert steps[6] == (0.875, True, True)
    assert len(steps) == 11
    holds = [stop - before for (_, stop), (_, before) in zip(holds[1:], holds)]
    assert holds == pytest.approx([400e-6, 350e-6, 300e-6, 250e-6, 250e-6, 400e-6, 350e-6, 300e-6, 250e-6, 250e-6])


@pytest.mark.parametrize("jump, hold", [(1.75e-3, 400e-6), (0.875e-3, 400e-6), (0.4375e-3, 350e-6),
                                        (0.21875e-3, 300e-6), (0.109e-3, 250e-6), (0.027e-3, 250e-6)])
def test_hold_shortens_with_the_jump(jump, hold):
    assert measure.hold_after(jump, 400e-6) == pytest.approx(hold, abs=1e-12)


def test_each_hold_ends_after_its_own_jump(tmp_path):
    path = tmp_path / "decisions.txt"
    search_trace(path, [(0.0, SETTLE), (-0.875e-3, SETTLE + 400e-6)], {"high": 0.3e-3, "low": -0.2e-3})
    result = measure.offset_search(str(path), VDD, SETTLE, HOLD, SPAN, 6)
    assert result["next"] == pytest.approx(-0.4375e-3)
    assert result["next_end"] == pytest.approx(SETTLE + 750e-6, abs=1e-12)


@pytest.mark.parametrize("trips", [{"high": 1.9e-3, "low": 0.2e-3}, {"high": 0.2e-3, "low": -1.8e-3}])
def test_no_flip_within_the_span_fails(tmp_path, trips):
    with pytest.raises(ValueError, match="did not flip"):
        run_search(tmp_path, trips)


def test_amplitude_that_was_not_applied_fails(tmp_path):
    with pytest.raises(ValueError, match="where the search set"):
        run_search(tmp_path, {"high": -0.9e-3, "low": 0.3e-3}, amplitude_error=20e-6)


def test_decision_that_contradicts_its_bracket_fails(tmp_path):
    # ref low decided 0 at 0 mV, so a 1 with ref low at -1.3125 mV, while ref high is searched, is wrong
    path = tmp_path / "decisions.txt"
    holds = [(0.0, SETTLE), (-0.875e-3, SETTLE + 400e-6), (-1.3125e-3, SETTLE + 750e-6)]
    trips = {"high": -0.9e-3, "low": 0.3e-3}
    search_trace(path, holds, trips)
    assert measure.offset_search(str(path), VDD, SETTLE, HOLD, SPAN, 6)["next"] == pytest.approx(-1.09375e-3)
    # the third hold ends 10 us after a strobe with ref high, and the one before is read with ref low
    low_of_third_hold = int((SETTLE + 750e-6 - 87.5e-6) // 50e-6) - 1
    search_trace(path, holds, trips, wrong=low_of_third_hold)
    with pytest.raises(ValueError, match="decided 1 with ref low at -1.3125 mV, outside its bracket"):
        measure.offset_search(str(path), VDD, SETTLE, HOLD, SPAN, 6)


def one_hold_trace(path):
    search_trace(path, [(0.0, SETTLE)], {"high": 0.3e-3, "low": -0.2e-3})
    return numpy.loadtxt(path, skiprows=1)


def test_decisions_of_one_half_only_fail(tmp_path):
    path = tmp_path / "decisions.txt"
    trace = one_hold_trace(path)
    trace[:, 4] = VDD
    write_trace(path, trace[:, 0], {"dec": trace[:, 1], "amplitude": trace[:, 2], "strobe": trace[:, 3],
                                    "ref": trace[:, 4]}, names=("dec", "amplitude", "strobe", "ref"))
    with pytest.raises(ValueError, match="both taken with ref high"):
        measure.offset_search(str(path), VDD, SETTLE, HOLD, SPAN, 6)


def test_trace_without_ref_fails(tmp_path):
    path = tmp_path / "decisions.txt"
    trace = one_hold_trace(path)
    write_trace(path, trace[:, 0], {"dec": trace[:, 1], "amplitude": trace[:, 2], "strobe": trace[:, 3]},
                names=("dec", "amplitude", "strobe"))
    with pytest.raises(ValueError, match="no vector ref"):
        measure.offset_search(str(path), VDD, SETTLE, HOLD, SPAN, 6)


def test_run_cut_short_of_the_first_hold_fails(tmp_path):
    path = tmp_path / "decisions.txt"
    search_trace(path, [(0.0, SETTLE)], {"high": 0.3e-3, "low": -0.2e-3})
    with pytest.raises(ValueError, match="before the first hold"):
        measure.offset_search(str(path), VDD, SETTLE + 0.1e-3, HOLD, SPAN, 6)


def test_search_from_the_command_line(tmp_path, capsys):
    path = tmp_path / "decisions.txt"
    following = tmp_path / "next.txt"
    trips = {"high": 0.3e-3, "low": -0.2e-3}
    arguments = ["search", str(path), str(VDD), str(SETTLE), str(HOLD), str(SPAN), "6", str(following)]
    search_trace(path, [(0.0, SETTLE)], trips)
    assert measure.main(arguments) == 0
    going, amplitude, end = following.read_text().split()
    assert (int(going), float(amplitude), float(end)) == (1, pytest.approx(-0.875e-3), pytest.approx(SETTLE + HOLD))
    assert " = " not in capsys.readouterr().out

    _, holds = run_search(tmp_path, trips)
    search_trace(path, holds, trips)
    assert measure.main(arguments) == 0
    assert following.read_text().split() == ["0"]
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["offset_mv"]) == pytest.approx(0.05, abs=1e3 * FINAL / 2)
    assert float(printed["trip_ref_high_mv"]) == pytest.approx(0.3, abs=1e3 * FINAL / 2)
    assert float(printed["trip_ref_low_mv"]) == pytest.approx(-0.2, abs=1e3 * FINAL / 2)


# COMMAND LINE FAILURES

@pytest.mark.parametrize("arguments", [
    ["search", "{path}", "1.8", "1.51e-3", "250e-6", "1.75e-3", "6", "{path}.out"],
    ["start", "{path}", "0.05", "1.8", "0.8", "{path}.out"],
    ["closed", "{path}", "0.05", "1.8", "0.886", "1.15e-3"],
    ["oscillator", "{path}", "1.8", "0.65", "10e-6", "0.51e-3", "1.21e-3", "0.4e-3", "3.81e-3"],
])
def test_garbled_trace_exits_non_zero(tmp_path, arguments):
    path = tmp_path / "garbled.txt"
    path.write_text("time dec amplitude strobe ref\n0 0 0 0 0\n1e-6 0.1 nan\n2e-6 x 0 0 0\n")
    command = [sys.executable, os.path.join(ROOT, "benches", "measure.py")]
    command += [argument.format(path=path) for argument in arguments]
    assert subprocess.run(command, capture_output=True).returncode != 0
    command[command.index(str(path))] = str(tmp_path / "absent.txt")
    assert subprocess.run(command, capture_output=True).returncode != 0


def test_whole_periods_ignore_ripple_at_the_mean():
    time = numpy.arange(0, 1e-3, 0.05e-6)
    hold = 0.65 + 0.1 * numpy.sin(2 * math.pi * time / PERIOD)
    hold += 0.003 * numpy.sin(2 * math.pi * time / 0.2e-6)
    first, last, _ = measure.whole_periods(time, hold, 0.5e-3, 0.95e-3, 2)
    assert last - first == pytest.approx(2 * PERIOD, rel=0.01)


def start_trace(path, j1, release=0.8475e-3, end=0.87e-3):
    """A closed loop halted just after preset falls, as the channel decks write it."""
    write_trace(path, *channel_trace(release=release, end=end, j1=j1))


def test_start_on_target_is_taken(tmp_path):
    path = tmp_path / "start.txt"
    start_trace(path, 0.0505)
    j1, hit, ratio = measure.start(str(path), 0.05, VDD, 0.8)
    assert j1 == pytest.approx(0.0505, rel=0.002)
    assert hit
    assert ratio == pytest.approx(0.8 * 0.05 / 0.0505, rel=0.003)


@pytest.mark.parametrize("j1", [0.047, 0.054])
def test_start_off_target_gives_the_proportional_divider_on_either_side(tmp_path, j1):
    path = tmp_path / "start.txt"
    start_trace(path, j1)
    found, hit, ratio = measure.start(str(path), 0.05, VDD, 0.8)
    assert found == pytest.approx(j1, rel=0.002)
    assert not hit
    assert ratio == pytest.approx(0.8 * 0.05 / j1, rel=0.003)


def test_second_start_takes_the_secant(tmp_path):
    # 51.2 mV at 0.8 and 46 mV at 0.74: the line through both meets 50 mV at 0.786, where the
    # proportional step from the second start alone would give 0.804
    path = tmp_path / "start.txt"
    start_trace(path, 0.046)
    j1, hit, ratio = measure.start(str(path), 0.05, VDD, 0.74, previous=(0.8, 0.0512))
    assert not hit
    assert ratio == pytest.approx(0.74 + (0.05 - j1) * (0.8 - 0.74) / (0.0512 - j1), rel=1e-6)
    assert ratio == pytest.approx(0.786, abs=0.002)


def test_start_without_release_fails(tmp_path):
    path = tmp_path / "start.txt"
    start_trace(path, 0.05, release=1.0e-3)
    with pytest.raises(ValueError):
        measure.start(str(path), 0.05, VDD, 0.8)


def test_start_file_holds_verdict_divider_and_j1(tmp_path):
    path = tmp_path / "start.txt"
    start_trace(path, 0.047)
    out = tmp_path / "verdict.txt"
    assert measure.main(["start", str(path), "0.05", str(VDD), "0.8", str(out)]) == 0
    hit, ratio, j1 = out.read_text().split()
    assert int(hit) == 0
    assert float(ratio) == pytest.approx(0.8 * 0.05 / 0.047, rel=0.003)
    assert float(j1) == pytest.approx(0.047, rel=0.002)


def test_start_with_half_a_previous_point_fails(tmp_path):
    path = tmp_path / "start.txt"
    start_trace(path, 0.05)
    with pytest.raises(SystemExit):
        measure.main(["start", str(path), "0.05", str(VDD), "0.8", str(tmp_path / "verdict.txt"), "0.7"])

# LOCK TIME

def settling_trace(tau=0.5e-3, offset=0.1, period=100e-6, amplitude=0.1, end=5e-3, optimum=0.9):
    time = numpy.linspace(0, end, 50001)
    u = optimum + offset * numpy.exp(-time / tau) + amplitude * numpy.sin(2 * math.pi * time / period)
    return time, u


def expected_lock(tau=0.5e-3, offset=0.1, period=100e-6, band=0.025):
    # the mean over [t - T, t] of offset exp(-s / tau) equals band
    share = offset * tau / period * (math.exp(period / tau) - 1)
    return tau * math.log(share / band)


@pytest.mark.parametrize("offset", [0.1, -0.1])
def test_lock_time_of_a_known_settling(offset):
    time, u = settling_trace(offset=offset)
    result = measure.lock_time(time, u, 0.9, 100e-6)
    assert result == pytest.approx(expected_lock(offset=abs(offset)), rel=0.01)


def test_lock_time_follows_the_band():
    time, u = settling_trace()
    wide = measure.lock_time(time, u, 0.9, 100e-6, band=0.05)
    assert wide == pytest.approx(expected_lock(band=0.05), rel=0.01)


def test_lock_time_averages_out_the_dither():
    # without the average, a 100 mV dither never stays inside 25 mV
    time, u = settling_trace(amplitude=0.1)
    assert measure.lock_time(time, u, 0.9, 100e-6) < 2e-3


def test_lock_time_counts_a_late_excursion():
    time, u = settling_trace()
    late = (time > 3.0e-3) & (time < 3.2e-3)
    u = u + numpy.where(late, 0.06, 0.0)
    result = measure.lock_time(time, u, 0.9, 100e-6)
    assert 3.2e-3 < result < 3.35e-3


def test_no_lock_time_when_the_end_is_outside():
    time, u = settling_trace()
    u = u + numpy.where(time > 4.5e-3, 0.1, 0.0)
    with pytest.raises(ValueError):
        measure.lock_time(time, u, 0.9, 100e-6)


def test_lock_time_of_a_short_trace_fails():
    time = numpy.linspace(0, 50e-6, 11)
    with pytest.raises(ValueError):
        measure.lock_time(time, numpy.full(11, 0.9), 0.9, 100e-6)


def test_lock_time_error_is_relative_to_the_transistors():
    assert measure.lock_time_error_pct(3.0e-3, 2.5e-3) == pytest.approx(20.0)
    assert measure.lock_time_error_pct(2.5e-3, 3.0e-3) == pytest.approx(100 * 0.5 / 3.0)
    with pytest.raises(ValueError):
        measure.lock_time_error_pct(3.0e-3, 0.0)
