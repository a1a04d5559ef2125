import math
import os
import re
import sys

import numpy
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import bench  # noqa: E402


def third_order(frequency, poles_hz, zero_hz, gain):
    s = 2j * math.pi * frequency
    numerator = gain * (s ** 2 + (2 * math.pi * zero_hz) ** 2) / (2 * math.pi * zero_hz) ** 2
    denominator = numpy.ones_like(s)
    for pole in poles_hz:
        denominator = denominator * (1 - s / (2 * math.pi * pole))
    return numerator / denominator


# LOWPASS FIT

def test_lowpass_fit_finds_known_poles_and_zero():
    frequency = numpy.logspace(1.3, 5.3, 161)
    poles = [complex(-1300, 3400), complex(-1300, -3400), complex(-2900, 0)]
    response = third_order(frequency, poles, 17e3, -22.0)
    (a0, a1, a2, b0, b1, b2), found, error = bench.fit_lowpass(frequency, response)
    assert b0 / a0 == pytest.approx(-22.0, rel=1e-3)
    assert sorted(found, key=lambda p: (p.real, p.imag)) == pytest.approx(
        sorted(poles, key=lambda p: (p.real, p.imag)), rel=1e-3)
    assert math.sqrt(abs(b0 / b2)) * bench.F_NORM == pytest.approx(17e3, rel=1e-3)
    assert error < 1e-3


def test_lowpass_fit_of_an_unstable_response_fails():
    frequency = numpy.logspace(1.3, 5.3, 161)
    response = third_order(frequency, [complex(1300, 3400), complex(1300, -3400), complex(-2900, 0)], 17e3, 1.0)
    with pytest.raises(ValueError):
        bench.fit_lowpass(frequency, response)


# COUPLING AND BUFFER

def test_coupling_time_of_a_known_high_pass():
    frequency = numpy.logspace(1, 5, 400)
    tau = 120e-6
    s = 2j * math.pi * frequency
    response = 0.8 * s * tau / (1 + s * tau)
    found, share = bench.coupling_time(frequency, response, 9.3e3)
    assert found == pytest.approx(tau, rel=1e-3)
    assert share == pytest.approx(0.8, rel=1e-3)


def test_a_low_pass_is_no_coupling_network():
    frequency = numpy.logspace(1, 5, 400)
    response = 1 / (1 + 2j * math.pi * frequency * 120e-6)
    with pytest.raises(ValueError):
        bench.coupling_time(frequency, response, 9.3e3)


def test_follower_time_of_a_known_pole():
    frequency = numpy.logspace(1, 6, 500)
    tau = 3e-6
    response = 1 / (1 + 2j * math.pi * frequency * tau)
    assert bench.follower_time(frequency, response, 9.3e3) == pytest.approx(tau, rel=1e-3)
    with pytest.raises(ValueError):
        bench.follower_time(frequency, numpy.conj(response), 9.3e3)


# STEPS

def staircase(first, count, up, slope, start=0.65, direction=1):
    time = numpy.linspace(0, first + (count + 1) * 50e-6, 20001)
    hold = numpy.full_like(time, start)
    level = start
    for index in range(count):
        begin = first + index * 50e-6
        step = up + slope * (level - 0.9)
        ramp = numpy.clip((time - begin) / 12.5e-6, 0, 1)
        hold = hold + direction * step * ramp
        level += direction * step
    return time, hold


@pytest.mark.parametrize("direction", [1, -1])
def test_steps_of_a_known_staircase(direction):
    time, hold = staircase(0.65e-3, 20, 5e-3, 0.004, direction=direction)
    levels, steps = bench.steps_per_decision(time, hold, 0.65e-3, 20)
    assert len(steps) == 20
    assert levels[0] == pytest.approx(0.65)
    step, slope = bench.step_line(levels, direction * steps)
    assert step == pytest.approx(5e-3, rel=1e-3)
    assert slope == pytest.approx(0.004, rel=1e-2)


# REFERENCE LAG

@pytest.mark.parametrize("lag", [20.0, -15.0])
def test_reference_lag_keeps_its_sign(lag):
    time = numpy.linspace(0, 400e-6, 40001)
    phase = 2 * math.pi * 10e3 * time
    dither = 0.6 + 0.1 * numpy.sin(phase)
    reference = numpy.where(numpy.sin(phase - math.radians(lag)) >= 0, 1.8, 0.0)
    found = bench.reference_lag(time, dither, reference, 100e-6, 300e-6, 2)
    assert found == pytest.approx(lag, abs=0.5)


def test_reference_lag_without_a_reference_fails():
    time = numpy.linspace(0, 400e-6, 4001)
    with pytest.raises(ValueError):
        bench.reference_lag(time, numpy.sin(2 * math.pi * 1e4 * time), numpy.zeros_like(time), 100e-6, 300e-6, 2)


# PLANT DIVIDER

def test_plant_divider_of_a_linear_plant():
    voltage = numpy.linspace(0.3, 1.5, 601)
    metric = 0.7 * voltage
    divider = bench.plant_divider(voltage, metric, 0.65, 0.1, 0.0, 0.0, target=0.05)
    assert divider == pytest.approx(0.05 / (0.7 * 0.1), rel=1e-3)


def test_plant_divider_of_a_flat_plant_fails():
    voltage = numpy.linspace(0.3, 1.5, 601)
    with pytest.raises(ValueError):
        bench.plant_divider(voltage, numpy.zeros_like(voltage), 0.65, 0.1, 0.0, 0.0)


# DECKS AND FILES

def test_adapt_takes_the_run_cells_and_keeps_the_top(tmp_path):
    deck = "* title\n.include cells/bias.spice\n.include cells/drawtune.spice\n" \
           ".model x d_cosim simulation=\"$ROOT/build/x.so\"\n.end\n"
    text = bench.adapt(deck, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[:2] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert "* title" not in lines
    assert not any("cells/bias.spice" in line for line in lines)
    assert f".include {bench.ROOT}/cells/drawtune.spice" in lines
    assert f"simulation=\"{bench.ROOT}/build/x.so\"" in text


def test_printed_value_and_a_missing_one():
    log = "u_opt_mv = 901.2\nerr_mv = 7.5\nerr_mv = 8.5\n"
    assert bench.printed(log, "err_mv") == 8.5
    with pytest.raises(ValueError):
        bench.printed(log, "residual_mv")


def test_garbled_columns_fail(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("frequency path_re\n1 2\n3\n5 6\n")
    with pytest.raises(ValueError):
        bench.read_columns(path, ["path_re"])
    path.write_text("frequency path_re\n1 2\n3 4\n5 6\n")
    with pytest.raises(ValueError):
        bench.read_columns(path, ["path_im"])


def test_plant_table_must_be_uniform(tmp_path):
    voltage = numpy.array([0.3, 0.302, 0.305, 0.307])
    with pytest.raises(ValueError):
        bench.write_table(tmp_path / "plant.txt", voltage, numpy.zeros(4))


def test_model_tops_build_the_sequencer_with_its_own_run_length():
    # the records override the run length in lock_run alone, so every default must be the RTL's
    defaults = {}
    for name in ["rtl/sequencer.sv", "model/drawtune.sv", "model/lock_run.sv"]:
        with open(os.path.join(ROOT, name)) as handle:
            text = handle.read()
        found = re.search(r"parameter\s+int\s+RUN_LENGTH\s*=\s*(\d+)", text)
        assert found, name
        defaults[name] = int(found.group(1))
    assert len(set(defaults.values())) == 1, defaults
