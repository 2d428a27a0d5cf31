import math

import numpy
import pytest

from conftest import CASES, irregular_time, switched_tone
from measure.spectrum import MeasurementError, average, crossing, read_wrdata, tone, worse

WINDOW = (54.5e-6, 64.5e-6)


def test_tone_amplitudes_at_exact_bins():
    time = irregular_time(70e-6)
    value = 0.1 * numpy.sin(2 * math.pi * 0.1e6 * time + 1.0) + 0.003 * numpy.cos(2 * math.pi * 1e6 * time) + 0.05
    assert abs(tone(time, value, *WINDOW, 0.1e6)) == pytest.approx(0.1, rel=1e-3)
    assert abs(tone(time, value, *WINDOW, 1e6)) == pytest.approx(0.003, rel=1e-2)
    assert abs(tone(time, value, *WINDOW, 1.1e6)) < 1e-6


def test_sign_of_a_tone_follows_its_polarity():
    time = irregular_time(70e-6)
    value = 0.1 * numpy.cos(2 * math.pi * 0.1e6 * time)
    plain, swapped = tone(time, value, *WINDOW, 0.1e6), tone(time, -value, *WINDOW, 0.1e6)
    assert plain.real == pytest.approx(0.1, rel=1e-3)
    assert swapped.real == pytest.approx(-0.1, rel=1e-3)
    assert abs(swapped) == pytest.approx(abs(plain), rel=1e-9)


def test_window_must_hold_whole_periods():
    time = irregular_time(70e-6)
    with pytest.raises(MeasurementError, match="whole number"):
        tone(time, numpy.zeros_like(time), 54.5e-6, 63.9e-6, 0.1e6)


def test_window_must_lie_inside_the_run():
    time = irregular_time(60e-6)
    with pytest.raises(MeasurementError, match="not inside the run"):
        tone(time, numpy.zeros_like(time), *WINDOW, 0.1e6)
    with pytest.raises(MeasurementError, match="not inside the run"):
        average(time, numpy.zeros_like(time), 58e-6, 61e-6)


def test_tone_switched_on_before_the_window_leaves_no_lo_bin():
    time = irregular_time(70e-6)
    carrier = switched_tone(time, 0.1, 0.1e6, 50.5e-6)
    assert 20 * math.log10(abs(tone(time, carrier, *WINDOW, 1e6)) / 0.1) < -70


def test_tone_switched_on_inside_the_window_shows_in_the_lo_bin():
    time = irregular_time(70e-6)
    carrier = switched_tone(time, 0.1, 0.1e6, 54.5e-6)
    assert 20 * math.log10(abs(tone(time, carrier, *WINDOW, 1e6)) / 0.1) > -70


def test_average_of_an_offset_keeps_its_sign():
    time = irregular_time(12e-6)
    ripple = 0.01 * numpy.sign(numpy.sin(2 * math.pi * 1e6 * time))
    assert average(time, 0.002 + ripple, 7e-6, 10e-6) == pytest.approx(0.002, abs=2e-5)
    assert average(time, -0.002 + ripple, 7e-6, 10e-6) == pytest.approx(-0.002, abs=2e-5)


def test_crossing_finds_the_rising_edge_only():
    time = numpy.linspace(0, 10e-6, 10001)
    value = numpy.where((time > 2e-6) & (time < 5e-6), 1.2, 0.0)
    value = numpy.where(time > 7e-6, 1.2, value)
    assert crossing(time, value, 0.6) == pytest.approx(2e-6, abs=2e-9)
    assert crossing(time, value, 0.6, after=3e-6) == pytest.approx(7e-6, abs=2e-9)
    with pytest.raises(MeasurementError):
        crossing(time, numpy.full_like(time, 1.2), 0.6)


@pytest.mark.parametrize("values, expected", [([3.0, 5.0], 5.0), ([5.0, 3.0], 5.0)])
def test_worse_of_unequal_values_in_both_orders(values, expected):
    assert worse(values) == expected
    assert worse(values, higher_is_worse=False) == min(values)


def test_worse_of_nothing_fails():
    with pytest.raises(MeasurementError):
        worse([])


@pytest.mark.parametrize("name, message", [
    ("missing.dat", "no such file"),
    ("empty.dat", "empty file"),
    ("garbled.dat", "not a number"),
    ("short_row.dat", "values where the header names"),
])
def test_bad_input_files_fail(name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(CASES / name, ["ifp", "ifn"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text("time ifp\n0 1\n1e-9 1\n")
    with pytest.raises(MeasurementError, match="no column ifn"):
        read_wrdata(path, ["ifp", "ifn"])
