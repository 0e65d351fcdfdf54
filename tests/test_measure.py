import cmath
import math

import pytest

from rousehold import measure
from rousehold.measure import MeasureError

NS = 1e-9


def exponential(tau, edge=100 * NS, start=0.0, final=1.0, stop=600 * NS, step=0.05 * NS):
    times = [index * step for index in range(int(stop / step) + 1)]
    values = [start if t < edge else final + (start - final) * math.exp(-(t - edge) / tau) for t in times]
    return times, values


@pytest.mark.parametrize("tau", [5 * NS, 10 * NS, 20 * NS])
def test_settle_time_of_known_exponential(tau):
    times, values = exponential(tau)
    result = measure.settle_time(times, values, 100 * NS, 1.0, 1e-3)
    assert result == pytest.approx(tau * math.log(1000), rel=2e-3)


def test_settle_time_of_falling_step_and_offset_edge():
    times, values = exponential(10 * NS, start=0.4, final=-0.6)
    expected = 10 * NS * math.log(1000)
    assert measure.settle_time(times, values, 100 * NS, -0.6, 1e-3) == pytest.approx(expected, rel=2e-3)
    assert measure.settle_time(times, values, 80 * NS, -0.6, 1e-3) == pytest.approx(expected + 20 * NS, rel=2e-3)


def test_settle_time_fails_when_not_settled():
    times, values = exponential(100 * NS, stop=300 * NS)
    with pytest.raises(MeasureError):
        measure.settle_time(times, values, 100 * NS, 1.0, 1e-3)


def test_settle_time_with_wrong_final_fails():
    times, values = exponential(10 * NS)
    with pytest.raises(MeasureError):
        measure.settle_time(times, values, 100 * NS, 1.01, 1e-3)


def two_pole_loop(gain, pole1, pole2, frequencies):
    return [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequencies]


def test_phase_margin_of_two_pole_loop():
    frequencies = [10 ** (1 + index / 100) for index in range(900)]
    loop = two_pole_loop(1e4, 1e3, 20e6, frequencies)
    unity, margin = measure.phase_margin(frequencies, loop)
    exact = next(f for f in (10 ** (6 + k / 1e5) for k in range(300000))
                 if abs(two_pole_loop(1e4, 1e3, 20e6, [f])[0]) <= 1)
    expected = 180 + math.degrees(cmath.phase(two_pole_loop(1e4, 1e3, 20e6, [exact])[0]))
    assert unity == pytest.approx(exact, rel=1e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 70


def test_phase_margin_rejects_positive_feedback():
    frequencies = [10 ** (1 + index / 100) for index in range(900)]
    loop = [-value for value in two_pole_loop(1e4, 1e3, 20e6, frequencies)]
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, loop)


def test_double_injection_recovers_loop_gain():
    for forward, ratio in [(200.0, 0.15), (3.0 - 2.0j, 0.5 + 0.1j), (0.8j, 2.0)]:
        voltage_ratio = forward + ratio
        current_ratio = (forward + 1) / ratio
        expected = forward / (1 + ratio)
        assert measure.double_injection(voltage_ratio, current_ratio) == pytest.approx(expected)


def return_ratio(gain, right_pole, poles, zero=None):
    def loop(f):
        value = -gain / (1 - 1j * f / right_pole)
        for pole in poles:
            value /= 1 + 1j * f / pole
        if zero:
            value *= 1 + 1j * f / zero
        return value
    return loop


def fine_margins(loop, stop=1e9):
    """unity crossing, phase margin and least |T| on the negative real axis, by a fine sweep"""
    frequency, least, previous = 1.0, abs(loop(1.0)), cmath.phase(-loop(1.0))
    while abs(loop(frequency)) > 1 and frequency < stop:
        frequency *= 1.00002
        angle = cmath.phase(-loop(frequency))
        if previous * angle < 0 and abs(angle) < 1:
            least = min(least, abs(loop(frequency)))
        previous = angle
    return frequency, math.degrees(cmath.phase(-loop(frequency))), 20 * math.log10(least)


@pytest.mark.parametrize("loop", [return_ratio(50, 20e3, [30e6]), return_ratio(40, 2e3, [300e3, 300e3], zero=1e6)])
def test_return_ratio_margins(loop):
    frequencies = [10 ** (1 + index / 50) for index in range(400)]
    unity, margin, gain_margin = measure.return_ratio_margins(frequencies, [loop(f) for f in frequencies])
    exact_unity, exact_margin, exact_gain_margin = fine_margins(loop)
    assert unity == pytest.approx(exact_unity, rel=5e-3)
    assert margin == pytest.approx(exact_margin, abs=0.5)
    assert gain_margin == pytest.approx(exact_gain_margin, abs=0.2)


def test_return_ratio_margins_sees_a_later_negative_crossing():
    loop = return_ratio(1e4, 1e3, [100e3, 100e3], zero=1e6)
    frequencies = [10 ** (1 + index / 100) for index in range(800)]
    _, _, gain_margin = measure.return_ratio_margins(frequencies, [loop(f) for f in frequencies])
    assert gain_margin == pytest.approx(fine_margins(loop)[2], abs=0.2)
    assert gain_margin < 20 * math.log10(1e4) - 20


@pytest.mark.parametrize("case", ["positive", "short", "falling", "small"])
def test_return_ratio_margins_rejects(case):
    frequencies = [10 ** (1 + index / 50) for index in range(400)]
    loop = [return_ratio(50, 20e3, [30e6])(f) for f in frequencies]
    if case == "positive":
        loop = [-value for value in loop]
    elif case == "short":
        loop = loop[:-1]
    elif case == "falling":
        frequencies = frequencies[::-1]
    else:
        loop = [value / 100 for value in loop]
    with pytest.raises(MeasureError):
        measure.return_ratio_margins(frequencies, loop)


def test_read_table(tmp_path):
    path = tmp_path / "data.dat"
    path.write_text(" frequency h h g\n 1 0.5 -0.1 2\n 2 0.25 -0.2 3\n")
    columns = measure.read_table(path)
    assert list(columns) == ["frequency", "h", "h.imag", "g"]
    assert measure.complex_column(columns, "h") == [0.5 - 0.1j, 0.25 - 0.2j]


@pytest.mark.parametrize("text", [
    "",
    " time v\n 0 1\n",
    " 0 1\n 1 2\n 2 3\n",
    " time v\n 0 1\n 1\n",
    " time v\n 0 1\n 1 nan\n",
    " time v\n 0 1\n 1 x\n",
])
def test_read_table_rejects_garbled_input(tmp_path, text):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path)


def test_read_table_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.dat")


def test_mean_and_crossing():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 2.0, 0.0]
    assert measure.mean_over(times, values, 0.0, 3.0) == pytest.approx(4.0 / 3.0)
    assert measure.crossing(times, values, 1.0, 0.0, rising=True) == pytest.approx(0.5)
    assert measure.crossing(times, values, 1.0, 0.0, rising=False) == pytest.approx(2.5)
    with pytest.raises(MeasureError):
        measure.crossing(times, values, 5.0, 0.0)


def test_crossing_keeps_to_the_sense_asked_for():
    times = [0.0, 1.0, 2.0, 3.0]
    with pytest.raises(MeasureError, match="no crossing of 1 after 0"):
        measure.crossing(times, [2.0, 0.0, 0.0, 0.0], 1.0, 0.0, rising=True)
    with pytest.raises(MeasureError, match="no crossing of 1 after 0"):
        measure.crossing(times, [0.0, 2.0, 2.0, 2.0], 1.0, 0.0, rising=False)
    assert measure.crossing(times, [2.0, 0.0, 0.0, 2.0], 1.0, 0.0, rising=True) == pytest.approx(2.5)
    assert measure.crossing(times, [2.0, 0.0, 0.0, 2.0], 1.0, 0.0) == pytest.approx(0.5)


def test_printed_figures_reads_name_value_lines():
    lines = ["Note: a deck line", "gain_db = 96.5", "  pm_deg = -61.9  ", "gain_db=1"]
    assert measure.printed_figures(lines) == {"gain_db": 96.5, "pm_deg": -61.9}


def test_printed_figures_rejects_a_garbled_value():
    with pytest.raises(MeasureError):
        measure.printed_figures(["slew_v_per_us = 3.4e+x"])
