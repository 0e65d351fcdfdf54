import math
import os
import sys

from rousehold import measure
from rousehold.measure import MeasureError

NS = 1e-9
BAND = 1e-3
SETTLE_FINAL = (400 * NS, 440 * NS)
HOLD_TAIL = (15 * NS, 5 * NS)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return folder


def supply():
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    return float(text)


def clock_edges(times, clock, vdd, start=0.0):
    """Falling and rising crossings of vdd/2, in time order, after start."""
    falls, rises = [], []
    when = start
    while True:
        try:
            when = measure.crossing(times, clock, vdd / 2, when)
        except MeasureError:
            break
        index = next(i for i, t in enumerate(times) if t >= when)
        (falls if clock[index] < vdd / 2 else rises).append(when)
        when += 0.5 * NS
    return falls, rises


def hold_windows(times, clock, vdd, start=0.0):
    """(hold edge, end of hold) for every falling clock edge after start.

    Every bench ends each hold with a clock rise, so a hold without one means a record cut short.
    """
    falls, rises = clock_edges(times, clock, vdd, start)
    windows = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        if not later:
            raise MeasureError(f"hold at {fall / NS:.0f} ns has no clock rise before the record ends "
                               f"at {times[-1] / NS:.0f} ns")
        windows.append((fall, later[0]))
    return windows


def only_hold(times, clock, vdd):
    """(hold edge, end of hold) of a record that must hold exactly once."""
    windows = hold_windows(times, clock, vdd)
    if len(windows) != 1:
        raise MeasureError(f"expected one hold phase, found {len(windows)}")
    return windows[0]


def steady(times, values, start, stop, what):
    """Mean over a window in which the values must not move by more than the band."""
    inside = [v for t, v in zip(times, values) if start <= t <= stop]
    inside += [measure.value_at(times, values, start), measure.value_at(times, values, stop)]
    if max(inside) - min(inside) > BAND:
        raise MeasureError(f"{what} moves by {1e3 * (max(inside) - min(inside)):.2f} mV "
                           f"between {start / NS:.0f} and {stop / NS:.0f} ns")
    return measure.mean_over(times, values, start, stop)


def sampled_hold(times, vout, vin, edge, end):
    """Settling time, held value and sampled input of one hold phase."""
    if end - edge < SETTLE_FINAL[1] + 5 * NS:
        raise MeasureError(f"hold at {edge / NS:.0f} ns is too short to judge settling")
    sample = steady(times, vin, edge - 50 * NS, edge + SETTLE_FINAL[1], "input around the hold edge")
    final = steady(times, vout, edge + SETTLE_FINAL[0], edge + SETTLE_FINAL[1], "settled output")
    settle = measure.settle_time(times, vout, edge, final, BAND, stop=edge + SETTLE_FINAL[1])
    held = measure.mean_over(times, vout, end - HOLD_TAIL[0], end - HOLD_TAIL[1])
    return settle, held, sample


def worst(values, key=abs):
    """The value whose key is largest; ties keep the first."""
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return max(values, key=key)


TRACK_RESET = 100 * NS
TRACK_SETTLED = (25 * NS, 5 * NS)


def track_reset(times, vout, vin, windows):
    """Memory of each full-scale hold: the output difference a set time into the track phase that
    follows, less the difference at the end of that track phase, where the OTA shows only its own
    track-phase offset."""
    left = []
    for (edge, end), (following, _) in zip(windows, windows[1:]):
        sample = measure.value_at(times, vin, edge)
        if abs(abs(sample) - 1.0) >= 0.01:
            continue
        if following - end < TRACK_RESET + TRACK_SETTLED[0]:
            raise MeasureError(f"track phase at {end / NS:.0f} ns is too short to read the hold's memory")
        settled = measure.mean_over(times, vout, following - TRACK_SETTLED[0], following - TRACK_SETTLED[1])
        left.append(measure.value_at(times, vout, end + TRACK_RESET) - settled)
    if not left:
        raise MeasureError("no track phase between a full-scale hold and the next hold")
    return abs(worst(left))


def gain_of(code0, code1, vdd):
    """Gain of the code on the gain pins: 00 gives 1, 01 gives 2, 10 and 11 give 4."""
    for level in (code0, code1):
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"a gain pin sits at {level:.3f} V, between the logic levels")
    if code1 > vdd / 2:
        return 4
    return 2 if code0 > vdd / 2 else 1


def record_gain(data, vdd):
    """The gain of a record whose gain pins stay at one code throughout."""
    gains = {gain_of(code0, code1, vdd) for code0, code1 in zip(*measure.columns_of(data, "code0", "code1"))}
    if len(gains) != 1:
        raise MeasureError(f"the gain pins move through gains {sorted(gains)} in the record")
    return gains.pop()


def track_hold(folder, vdd):
    data = measure.read_table(os.path.join(folder, "track_hold.dat"))
    times, vout, clock = measure.columns_of(data, "time", "vout", "clk")
    gain = record_gain(data, vdd)
    vin = [gain * value for value in measure.column(data, "vin")]
    windows = hold_windows(times, clock, vdd)
    if len(windows) != 3:
        raise MeasureError(f"expected three hold phases, found {len(windows)}")
    settles, errors, full_scale = [], [], {}
    for edge, end in windows:
        settle, held, sample = sampled_hold(times, vout, vin, edge, end)
        errors.append(held - sample)
        if abs(abs(sample) - 1.0) < 0.01:
            settles.append(settle)
            full_scale[sample > 0] = (held, sample)
    if len(settles) != 2 or len(full_scale) != 2:
        raise MeasureError("expected a +1 V and a -1 V sample")

    # gain error and offset from the two full-scale holds, each free of the other
    (held_high, sample_high), (held_low, sample_low) = full_scale[True], full_scale[False]
    return {
        "gain": gain,
        "gain_error_pct": ((held_high - held_low) / (sample_high - sample_low) - 1) * 100,
        "offset_input_mv": ((held_high + held_low) - (sample_high + sample_low)) / 2 / gain * 1e3,
        "t_settle_ns": worst(settles) / NS,
        "track_reset_mv": track_reset(times, vout, vin, windows) * 1e3,
        "held_error_mv": abs(worst(errors)) * 1e3,
        "held_error_signed_mv": worst(errors) * 1e3,
    }


MOVE_MARGIN = 100 * NS


def pin_moves(times, code0, code1, vdd):
    """Times at which either gain pin crosses vdd/2, in time order."""
    moves = []
    for pin in (code0, code1):
        falls, rises = clock_edges(times, pin, vdd)
        moves += falls + rises
    return sorted(moves)


def gain_at(times, code0, code1, vdd, when):
    return gain_of(measure.value_at(times, code0, when), measure.value_at(times, code1, when), vdd)


def gain_change(folder, vdd):
    data = measure.read_table(os.path.join(folder, "gain_change.dat"))
    times, vout, clock, vin, code0, code1 = measure.columns_of(data, "time", "vout", "clk", "vin", "code0", "code1")
    windows = hold_windows(times, clock, vdd)
    if len(windows) != 2:
        raise MeasureError(f"expected two hold phases, found {len(windows)}")
    (edge, end), (second_edge, second_end) = windows
    moves = pin_moves(times, code0, code1, vdd)

    # code moved inside the first hold
    inside = [move for move in moves if edge < move < end]
    if not inside:
        raise MeasureError(f"no gain pin moves inside the hold at {edge / NS:.0f} ns")
    if inside[0] - edge < MOVE_MARGIN or end - inside[-1] < MOVE_MARGIN:
        raise MeasureError(f"the gain pins move within {MOVE_MARGIN / NS:.0f} ns of an end of the hold "
                           f"at {edge / NS:.0f} ns")
    first = gain_at(times, code0, code1, vdd, edge)
    moved = gain_at(times, code0, code1, vdd, end)
    if moved == first:
        raise MeasureError(f"the gain pins move inside the hold at {edge / NS:.0f} ns but keep the gain at {first}")
    before = measure.mean_over(times, vout, inside[0] - HOLD_TAIL[0], inside[0] - HOLD_TAIL[1])
    held = measure.mean_over(times, vout, end - HOLD_TAIL[0], end - HOLD_TAIL[1])

    # code moved in the track phase just before the second hold
    setup = [move for move in moves if end < move < second_edge]
    if not setup:
        raise MeasureError(f"no gain pin moves in the track phase before the hold at {second_edge / NS:.0f} ns")
    gain = gain_at(times, code0, code1, vdd, second_edge)
    if gain == moved:
        raise MeasureError(f"the gain pins move before the hold at {second_edge / NS:.0f} ns "
                           f"but keep the gain at {gain}")
    scaled = [gain * value for value in vin]
    settle, second_held, sample = sampled_hold(times, vout, scaled, second_edge, second_end)
    return {
        "hold_change_mv": abs(held - before) * 1e3,
        "hold_change_signed_mv": (held - before) * 1e3,
        "first_gain": first,
        "moved_gain": moved,
        "setup_gain": gain,
        "setup_lead_ns": (second_edge - setup[-1]) / NS,
        "setup_settle_ns": settle / NS,
        "setup_error_mv": abs(second_held - sample) * 1e3,
        "setup_error_signed_mv": (second_held - sample) * 1e3,
    }


KICK_SETTLE = 200 * NS
KICK_DEPTH = 0.25
KICK_BAND = 1e-3


def cm_kick(folder, vdd):
    data = measure.read_table(os.path.join(folder, "cm_kick.dat"))
    times, vout, vocm, kick, vcm = measure.columns_of(data, "time", "vout", "vocm", "kick", "vcm")
    edge, end = only_hold(times, measure.column(data, "clk"), vdd)

    # the kick's sign is the sign of its pulse: +1 pushes both outputs up, -1 pulls them down
    peak = max(kick, key=abs)
    if abs(peak) < 0.5:
        raise MeasureError("the record holds no kick pulse")
    sign = 1 if peak > 0 else -1
    start = measure.crossing(times, kick, 0.5 * sign, edge, rising=sign > 0)
    after = start + KICK_SETTLE
    if after > end:
        raise MeasureError("the hold ends before the output is judged after the kick")

    before = start - 1 * NS
    common = measure.value_at(times, vocm, before)
    difference = measure.value_at(times, vout, before)
    moved = [sign * (v - common) for t, v in zip(times, vocm) if start <= t <= start + 50 * NS]
    if max(moved) < KICK_DEPTH:
        raise MeasureError(f"the kick moves the common mode {'up' if sign > 0 else 'down'} "
                           f"by only {1e3 * max(moved):.0f} mV")
    excursion = [abs(v - difference) for t, v in zip(times, vout) if start <= t <= after]
    return {
        "kick_depth_mv": max(moved) * 1e3,
        "kick_diff_mv": abs(measure.value_at(times, vout, after) - difference) * 1e3,
        "kick_diff_peak_mv": max(excursion) * 1e3,
        "kick_recover_ns": measure.settle_time(times, vout, start, difference, KICK_BAND, stop=end - HOLD_TAIL[1]) / NS,
        "kick_cm_mv": abs(measure.value_at(times, vocm, after) - measure.value_at(times, vcm, after)) * 1e3,
        "kick_cm_change_mv": abs(measure.value_at(times, vocm, after) - common) * 1e3,
        "cm_static_mv": (common - measure.value_at(times, vcm, before)) * 1e3,
    }


WAKE_CASES = ("high", "low", "early", "prompt")


def wake(folder, vdd, cases=WAKE_CASES):
    data = measure.read_table(os.path.join(folder, "wake.dat"))
    times = measure.column(data, "time")
    enable = measure.crossing(times, measure.column(data, "en"), vdd / 2, 0.0, rising=True)
    figures = {"ready_ns": (measure.crossing(times, measure.column(data, "ready"), vdd / 2, enable, rising=True) - enable) / NS}
    wakes, spurious = [], []
    for case in cases:
        vout = measure.column(data, f"vout_{case}")
        windows = hold_windows(times, measure.column(data, f"clk_{case}"), vdd, enable)
        if len(windows) < 2:
            raise MeasureError(f"{case}: expected a first hold and a reference hold")
        (first, first_end), (last, last_end) = windows[-2], windows[-1]
        reference = steady(times, vout, last_end - HOLD_TAIL[0], last_end - HOLD_TAIL[1], f"{case} reference hold")
        wake_time = measure.settle_time(times, vout, enable, reference, BAND, stop=first_end - HOLD_TAIL[1])
        if enable + wake_time < first:
            raise MeasureError(f"{case}: output within the band before the first hold edge")
        wakes.append(wake_time)
        before = [abs(v) for t, v in zip(times, vout) if enable + 30 * NS <= t <= first - 5 * NS]
        spurious.append(max(before))
        figures[f"t_wake_{case}_ns"] = wake_time / NS
        if case == "prompt":
            figures["first_hold_settle_ns"] = measure.settle_time(
                times, vout, first, reference, BAND, stop=first_end - HOLD_TAIL[1]) / NS
            figures["first_hold_after_ready_ns"] = (first - measure.crossing(
                times, measure.column(data, "ready_prompt"), vdd / 2, enable, rising=True)) / NS
            figures["later_hold_settle_ns"] = measure.settle_time(
                times, vout, last, reference, BAND, stop=last_end - HOLD_TAIL[1]) / NS
    figures["t_wake_ns"] = worst(wakes) / NS
    figures["spurious_hold_mv"] = worst(spurious) * 1e3
    return figures


def power(folder, vdd):
    data = measure.read_table(os.path.join(folder, "power.dat"))
    times, current = measure.columns_of(data, "time", "isupply")
    falls, rises = clock_edges(times, measure.column(data, "clk"), vdd)
    if len(falls) != 2 or len(rises) != 2:
        raise MeasureError("expected two clock falls and two rises")
    period = (rises[0], rises[1])
    sleep = measure.crossing(times, measure.column(data, "en"), vdd / 2, period[1], rising=False)
    if times[-1] < sleep + 10e-6 - 1 * NS:
        raise MeasureError("record ends before 10 us of power-down")
    window = (sleep + 9.5e-6, sleep + 10e-6)
    inside = [value for time, value in zip(times, current) if window[0] <= time <= window[1]]
    return {
        "i_active_ma": measure.mean_over(times, current, *period) * 1e3,
        "i_pd_ua": measure.mean_over(times, current, *window) * 1e6,
        "i_pd_spread_ua": (max(inside) - min(inside)) * 1e6,
    }


def offset(folder, vdd):
    """Held output against the sampled input, and the same referred to the input."""
    data = measure.read_table(os.path.join(folder, "offset.dat"))
    times = measure.column(data, "time")
    gain = record_gain(data, vdd)
    window = only_hold(times, measure.column(data, "clk"), vdd)
    _, held, sample = sampled_hold(times, measure.column(data, "vout"), measure.column(data, "vin"), *window)
    error = held - gain * sample
    return {"gain": gain, "offset_mv": error * 1e3, "offset_input_mv": error / gain * 1e3}


def long_hold(folder, vdd):
    data = measure.read_table(os.path.join(folder, "long_hold.dat"))
    times, vout, vocm = measure.columns_of(data, "time", "vout", "vocm")
    edge, end = only_hold(times, measure.column(data, "clk"), vdd)
    if end - edge < 4.9e-6:
        raise MeasureError("hold shorter than 5 us")
    settle, held, sample = sampled_hold(times, vout, measure.column(data, "vin"), edge, end)
    start = edge + SETTLE_FINAL[1]
    settled = measure.value_at(times, vout, start)
    common = measure.value_at(times, vocm, start)
    drift = [abs(v - common) for t, v in zip(times, vocm) if start <= t <= end]
    return {
        "droop_mv": abs(held - settled) * 1e3,
        "cm_drift_mv": max(drift) * 1e3,
        "cm_offset_mv": common * 1e3,
    }


TOP_PLATE_BAND = 0.01


def top_plates(point, where):
    """The frozen hold must keep the top plates at the level that the hold phase gives them."""
    error = measure.column(point, "top_error")[0]
    if abs(error) > TOP_PLATE_BAND:
        raise MeasureError(f"{where} the top plates sit {1e3 * error:.0f} mV from the hold level")


def loop_gain(folder, level, loop="diff"):
    """Loop gain at one hold level, from the voltage and current injection records of one break."""
    prefix = "hold_loop" if loop == "diff" else f"hold_loop_{loop}"
    voltage = measure.read_table(os.path.join(folder, f"{prefix}_tv_{level}.dat"))
    current = measure.read_table(os.path.join(folder, f"{prefix}_ti_{level}.dat"))
    if measure.column(current, "frequency") != measure.column(voltage, "frequency"):
        raise MeasureError(f"at {level} V the {loop} injection sweeps differ in frequency")
    gains = [measure.double_injection(tv, ti) for tv, ti in
             zip(measure.complex_column(voltage, "tv"), measure.complex_column(current, "ti"))]
    return measure.column(voltage, "frequency"), gains


def hold_loop(folder, vdd):
    margins = {"diff": [], "cm": []}
    gain_margins, low_gains, gates, gains = [], [], [], set()
    figures = {}
    for level in ("0", "1", "-1"):
        point = measure.read_table(os.path.join(folder, f"hold_loop_op_{level}.dat"), rows=1)
        if measure.column(point, "state")[0] < vdd / 2:
            raise MeasureError(f"at {level} V the phase generator is not in hold")
        if abs(measure.column(point, "vout")[0] - float(level)) > 0.05:
            raise MeasureError(f"at {level} V the operating point holds {measure.column(point, 'vout')[0]:.3f} V")
        top_plates(point, f"at {level} V")
        gains.add(record_gain(point, vdd))
        gates += [measure.column(point, "r_hold_p")[0], measure.column(point, "r_hold_n")[0]]

        frequencies, differential = loop_gain(folder, level)
        margins["diff"].append(measure.phase_margin(frequencies, differential)[::-1])

        frequencies, common = loop_gain(folder, level, "cm")
        unity, margin, gain_margin = measure.return_ratio_margins(frequencies, common)
        margins["cm"].append((margin, unity))
        gain_margins.append(gain_margin)
        low_gains.append(common[0].real)
    for mode, pairs in margins.items():
        margin, unity = worst(pairs, key=lambda pair: -pair[0])
        figures[f"pm_{mode}_deg"] = margin
        figures[f"ugf_{mode}_mhz"] = unity / 1e6
    if len(gains) != 1:
        raise MeasureError(f"the hold points ran at gains {sorted(gains)}")
    figures["gain"] = gains.pop()
    figures["gm_cm_low_db"] = min(gain_margins)
    figures["t_cm_low"] = worst(low_gains, key=lambda gain: -abs(gain))
    figures["r_hold_ohm"] = max(gates)
    return figures


def noise(folder, vdd):
    for phase in ("track", "hold"):
        point = measure.read_table(os.path.join(folder, f"noise_op_{phase}.dat"), rows=1)
        if measure.column(point, "state")[0] < vdd / 2:
            raise MeasureError(f"the phase generator is not in {phase}")
        if phase == "hold":
            top_plates(point, "in hold")
    gain = record_gain(point, vdd)
    totals = measure.read_table(os.path.join(folder, "noise.dat"), rows=1)
    track_side, hold = measure.column(totals, "track_side")[0], measure.column(totals, "hold_total")[0]
    if track_side <= 0 or hold <= 0:
        raise MeasureError("integrated noise is not positive")

    # the sampled charge reaches the output multiplied by the gain, the amplifier's noise does not
    output = math.sqrt(2 * (gain * track_side) ** 2 + hold ** 2)
    return {
        "gain": gain,
        "vn_track_uv": math.sqrt(2) * gain * track_side * 1e6,
        "vn_hold_uv": hold * 1e6,
        "vn_diff_uv": output * 1e6,
        "vn_input_uv": output / gain * 1e6,
    }


def wake_gain(folder, vdd):
    """The wake of one driver with clk high, as wake_gain.sp runs it for the gain rows."""
    return wake(folder, vdd, cases=("high",))


BENCHES = {"cm_kick": cm_kick, "wake_gain": wake_gain, "noise": noise, "hold_loop": hold_loop, "track_hold": track_hold, "wake": wake, "power": power, "offset": offset, "long_hold": long_hold, "gain_change": gain_change}


def report(name, measurement):
    """Print the figures of one run as name = value, or the reason there are none."""
    try:
        figures = measurement(run_folder(), supply())
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m rousehold.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return report(argv[1], BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
