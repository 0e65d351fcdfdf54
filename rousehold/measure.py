import cmath
import math
import re


class MeasureError(ValueError):
    pass


def read_table(path, rows=2):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < rows + 1:
        raise MeasureError(f"{path}: fewer than {rows} data rows")
    names = []
    for name in lines[0]:
        if _is_number(name):
            raise MeasureError(f"{path}: first line is not a header of vector names")
        if name + ".imag" in names:
            raise MeasureError(f"{path}: vector {name} named three times")
        names.append(name + ".imag" if name in names else name)
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        for name, value in zip(names, values):
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is not finite")
            columns[name].append(value)
    return columns


FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def printed_figures(lines):
    """Figures that a run printed as name = value, one to a line."""
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"figure {match.group(1)} is not a number: {match.group(2)}") from error
    return figures


def column(columns, name):
    """One vector of a table, or the module's error when the run did not write it."""
    if name not in columns:
        raise MeasureError(f"no vector {name}")
    return columns[name]


def columns_of(table, *names):
    """Several vectors of a table, in the order named."""
    return tuple(column(table, name) for name in names)


def complex_column(columns, name):
    """ngspice writes a complex vector as two columns under the same name."""
    if name not in columns or name + ".imag" not in columns:
        raise MeasureError(f"no complex vector {name}")
    return [complex(re, im) for re, im in zip(columns[name], columns[name + ".imag"])]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"time {when:g} outside the record {times[0]:g} to {times[-1]:g}")
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return values[-1]


def mean_over(times, values, start, stop):
    """Time average by the trapezoid rule between two instants."""
    if stop <= start:
        raise MeasureError("empty averaging window")
    points = [(start, value_at(times, values, start))]
    points += [(t, v) for t, v in zip(times, values) if start < t < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def crossing(times, values, level, start, rising=None):
    """First time after start at which values cross level (in the given sense, or either)."""
    for index in range(1, len(times)):
        if times[index] <= start:
            continue
        v0, v1 = values[index - 1] - level, values[index] - level
        up = v0 < 0 <= v1
        down = v0 > 0 >= v1
        if (rising is None and (up or down)) or (rising is True and up) or (rising is False and down):
            t0, t1 = times[index - 1], times[index]
            when = t1 if v1 == v0 else t0 + (t1 - t0) * (-v0) / (v1 - v0)
            if when >= start:
                return when
    raise MeasureError(f"no crossing of {level:g} after {start:g}")


def settle_time(times, values, edge, final, band, stop=None):
    """Time from edge until values last enter final +/- band, before stop.

    Raises when the record is still outside the band at stop, because the
    settling time is then unknown.
    """
    if band <= 0:
        raise MeasureError("band must be positive")
    stop = times[-1] if stop is None else stop
    window = [(t, v) for t, v in zip(times, values) if edge <= t <= stop]
    if len(window) < 2:
        raise MeasureError("no samples between the edge and the stop")
    if abs(value_at(times, values, stop) - final) > band:
        raise MeasureError(f"not settled within {band:g} of {final:g} by {stop:g}")
    last_out = None
    for index in range(len(window) - 1, -1, -1):
        if abs(window[index][1] - final) > band:
            last_out = index
            break
    if last_out is None:
        return 0.0
    (t0, v0), (t1, v1) = window[last_out], window[last_out + 1]
    edge_level = final + math.copysign(band, v0 - final)
    if v1 == v0:
        return t1 - edge
    return t0 + (t1 - t0) * (edge_level - v0) / (v1 - v0) - edge


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from Middlebrook's voltage and current injection ratios.

    voltage_ratio is -v(driver side)/v(load side) with the series source driven,
    current_ratio is i(into driver side)/i(into load side) with the shunt source driven.
    """
    denominator = voltage_ratio + current_ratio + 2
    if denominator == 0:
        raise MeasureError("injection ratios give no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def loop_record(frequencies, loop_gain):
    """Magnitudes and phases unwrapped from the lowest frequency, of a loop gain above one there."""
    if len(frequencies) != len(loop_gain) or len(frequencies) < 3:
        raise MeasureError("frequency and loop-gain records differ or are too short")
    if any(f1 <= f0 for f0, f1 in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies must rise")
    magnitudes = [abs(value) for value in loop_gain]
    if magnitudes[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    return magnitudes, unwrapped_phases(loop_gain)


def unity_crossing(frequencies, magnitudes, phases, index):
    """Frequency and phase where |T| falls through one between index - 1 and index, or None."""
    if not magnitudes[index] <= 1 < magnitudes[index - 1]:
        return None
    g0, g1 = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
    f0, f1 = math.log(frequencies[index - 1]), math.log(frequencies[index])
    share = g0 / (g0 - g1)
    return math.exp(f0 + share * (f1 - f0)), phases[index - 1] + share * (phases[index] - phases[index - 1])


def phase_margin(frequencies, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain, negative feedback positive at DC.

    The phase is unwrapped from the lowest frequency, which must show a gain
    above one and a phase between +45 deg and -135 deg (at most a dominant pole
    below the sweep).
    """
    magnitudes, phases = loop_record(frequencies, loop_gain)
    if not -135 < phases[0] < 45:
        raise MeasureError(f"loop phase {phases[0]:.0f} deg at the lowest frequency: wrong sign or DC path")
    for index in range(1, len(frequencies)):
        unity = unity_crossing(frequencies, magnitudes, phases, index)
        if unity:
            return unity[0], 180 + unity[1]
    raise MeasureError("loop gain never falls below one")


def unwrapped_phases(loop_gain):
    """Phase in degrees, unwrapped from the lowest frequency."""
    phases, previous = [], None
    for value in loop_gain:
        angle = math.degrees(cmath.phase(value))
        if previous is not None:
            while angle - previous > 180:
                angle -= 360
            while angle - previous < -180:
                angle += 360
        phases.append(angle)
        previous = angle
    return phases


def return_ratio_margins(frequencies, loop_gain):
    """Unity-gain frequency, phase margin and low-frequency gain margin of a loop whose return ratio
    is real and negative at low frequency.

    Such a loop holds a positive inner loop that the outer one must overcome, so it is stable only
    while |T| stays above one where T is real and negative (the low-frequency gain margin, in dB),
    and while its phase, unwrapped from there, has risen above -180 deg by the unity crossing (the
    phase margin). The gain margin is the least |T| at the lowest frequency and at every later
    crossing of the negative real axis before the unity crossing.
    """
    magnitudes, phases = loop_record(frequencies, loop_gain)
    start = phases[0]
    if abs(abs(start) - 180) > 10:
        raise MeasureError(f"loop phase {start:.0f} deg at the lowest frequency: the return ratio is not real and negative")
    turns = round((start + 180) / 360)
    phases = [phase - 360 * turns for phase in phases]
    crossings = [magnitudes[0]]
    for index in range(1, len(frequencies)):
        unity = unity_crossing(frequencies, magnitudes, phases, index)
        if unity:
            return unity[0], 180 + unity[1], 20 * math.log10(min(crossings))
        p0, p1 = phases[index - 1] + 180, phases[index] + 180
        if p0 != p1 and (p0 < 0 <= p1 or p1 < 0 <= p0):
            share = p0 / (p0 - p1)
            crossings.append(math.exp(math.log(magnitudes[index - 1]) * (1 - share) + math.log(magnitudes[index]) * share))
    raise MeasureError("loop gain never falls below one")
