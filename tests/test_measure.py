import math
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
