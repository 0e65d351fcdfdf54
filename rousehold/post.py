import cmath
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
    """(hold edge, end of hold) for every falling clock edge after start."""
    falls, rises = clock_edges(times, clock, vdd, start)
    windows = []
    for fall in falls:
        later = [rise for rise in rises if rise > fall]
        windows.append((fall, later[0] if later else times[-1]))
    return windows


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


def track_hold(folder, vdd):
    data = measure.read_table(os.path.join(folder, "track_hold.dat"))
    times, vout, clock, vin = data["time"], data["vout"], data["clk"], data["vin"]
    windows = hold_windows(times, clock, vdd)
    if len(windows) != 3:
        raise MeasureError(f"expected three hold phases, found {len(windows)}")
    settles, errors = [], []
    for edge, end in windows:
        settle, held, sample = sampled_hold(times, vout, vin, edge, end)
        errors.append(held - sample)
        if abs(abs(sample) - 1.0) < 0.01:
            settles.append(settle)
    if len(settles) != 2:
        raise MeasureError("expected a +1 V and a -1 V sample")
    return {
        "t_settle_ns": worst(settles) / NS,
        "held_error_mv": abs(worst(errors)) * 1e3,
        "held_error_signed_mv": worst(errors) * 1e3,
    }


def wake(folder, vdd):
    data = measure.read_table(os.path.join(folder, "wake.dat"))
    times = data["time"]
    enable = measure.crossing(times, data["en"], vdd / 2, 0.0, rising=True)
    figures = {"ready_ns": (measure.crossing(times, data["ready"], vdd / 2, enable, rising=True) - enable) / NS}
    wakes, spurious = [], []
    for case in ("high", "low", "early", "prompt"):
        vout = data[f"vout_{case}"]
        windows = hold_windows(times, data[f"clk_{case}"], vdd, enable)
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
    figures["t_wake_ns"] = worst(wakes) / NS
    figures["spurious_hold_mv"] = worst(spurious) * 1e3
    return figures


def power(folder, vdd):
    data = measure.read_table(os.path.join(folder, "power.dat"))
    times, current = data["time"], data["isupply"]
    falls, rises = clock_edges(times, data["clk"], vdd)
    if len(falls) != 2 or len(rises) != 2:
        raise MeasureError("expected two clock falls and two rises")
    period = (rises[0], rises[1])
    sleep = measure.crossing(times, data["en"], vdd / 2, period[1], rising=False)
    if times[-1] < sleep + 10e-6 - 1 * NS:
        raise MeasureError("record ends before 10 us of power-down")
    return {
        "i_active_ma": measure.mean_over(times, current, *period) * 1e3,
        "i_pd_ua": measure.mean_over(times, current, sleep + 9.5e-6, sleep + 10e-6) * 1e6,
    }


def offset(folder, vdd):
    data = measure.read_table(os.path.join(folder, "offset.dat"))
    times = data["time"]
    windows = hold_windows(times, data["clk"], vdd)
    if len(windows) != 1:
        raise MeasureError(f"expected one hold phase, found {len(windows)}")
    _, held, sample = sampled_hold(times, data["vout"], data["vin"], *windows[0])
    return {"offset_mv": (held - sample) * 1e3}


def long_hold(folder, vdd):
    data = measure.read_table(os.path.join(folder, "long_hold.dat"))
    times, vout, vocm = data["time"], data["vout"], data["vocm"]
    windows = hold_windows(times, data["clk"], vdd)
    if len(windows) != 1:
        raise MeasureError(f"expected one hold phase, found {len(windows)}")
    edge, end = windows[0]
    if end - edge < 4.9e-6:
        raise MeasureError("hold shorter than 5 us")
    settle, held, sample = sampled_hold(times, vout, data["vin"], edge, end)
    start = edge + SETTLE_FINAL[1]
    settled = measure.value_at(times, vout, start)
    common = measure.value_at(times, vocm, start)
    drift = [abs(v - common) for t, v in zip(times, vocm) if start <= t <= end]
    return {
        "droop_mv": abs(held - settled) * 1e3,
        "cm_drift_mv": max(drift) * 1e3,
        "cm_offset_mv": common * 1e3,
    }


def mid_band(frequencies, response, top=100e3):
    """Index of the sample below top whose phase is nearest zero.

    The follower's gain is flat there: above the 1 TOhm DC path and below the
    loop's own roll-off.
    """
    candidates = [index for index, f in enumerate(frequencies) if f <= top]
    if not candidates:
        raise MeasureError("no sample below the mid-band limit")
    return min(candidates, key=lambda index: abs(cmath.phase(response[index])))


TOP_PLATE_BAND = 0.01


def top_plates(point, where):
    """The frozen hold must keep the top plates at the level that the hold phase gives them."""
    error = point["top_error"][0]
    if abs(error) > TOP_PLATE_BAND:
        raise MeasureError(f"{where} the top plates sit {1e3 * error:.0f} mV from the hold level")


def loop_gain(folder, level):
    """Differential loop gain at one hold level, from the voltage and current injection records."""
    voltage = measure.read_table(os.path.join(folder, f"hold_loop_tv_{level}.dat"))
    current = measure.read_table(os.path.join(folder, f"hold_loop_ti_{level}.dat"))
    if current["frequency"] != voltage["frequency"]:
        raise MeasureError(f"at {level} V the injection sweeps differ in frequency")
    loop = [measure.double_injection(tv, ti) for tv, ti in
            zip(measure.complex_column(voltage, "tv"), measure.complex_column(current, "ti"))]
    return voltage["frequency"], loop


def hold_loop(folder, vdd):
    margins = {"diff": [], "cm": []}
    references, gates = [], []
    figures = {}
    for level in ("0", "1", "-1"):
        point = measure.read_table(os.path.join(folder, f"hold_loop_op_{level}.dat"), rows=1)
        if point["state"][0] < vdd / 2:
            raise MeasureError(f"at {level} V the phase generator is not in hold")
        if abs(point["vout"][0] - float(level)) > 0.05:
            raise MeasureError(f"at {level} V the operating point holds {point['vout'][0]:.3f} V")
        top_plates(point, f"at {level} V")
        gates += [point["r_hold_p"][0], point["r_hold_n"][0]]
        frequencies, loop = loop_gain(folder, level)
        common = measure.read_table(os.path.join(folder, f"hold_loop_cm_{level}.dat"))
        if common["frequency"] != frequencies:
            raise MeasureError(f"at {level} V the sweeps differ in frequency")
        margins["diff"].append(measure.phase_margin(frequencies, loop)[::-1])
        follower = measure.complex_column(common, "hm")
        reference = mid_band(frequencies, follower)
        loop = [measure.follower_loop_gain(h, follower[reference]) for h in follower[reference + 1:]]
        margins["cm"].append(measure.phase_margin(frequencies[reference + 1:], loop)[::-1])
        references.append(abs(follower[reference]))
    for mode, pairs in margins.items():
        margin, unity = worst(pairs, key=lambda pair: -pair[0])
        figures[f"pm_{mode}_deg"] = margin
        figures[f"ugf_{mode}_mhz"] = unity / 1e6
    figures["cm_reference_gain"] = max(references)
    figures["r_hold_ohm"] = max(gates)
    return figures


def noise(folder, vdd):
    for phase in ("track", "hold"):
        point = measure.read_table(os.path.join(folder, f"noise_op_{phase}.dat"), rows=1)
        if point["state"][0] < vdd / 2:
            raise MeasureError(f"the phase generator is not in {phase}")
        if phase == "hold":
            top_plates(point, "in hold")
    totals = measure.read_table(os.path.join(folder, "noise.dat"), rows=1)
    track_side, hold = totals["track_side"][0], totals["hold_total"][0]
    if track_side <= 0 or hold <= 0:
        raise MeasureError("integrated noise is not positive")
    return {
        "vn_track_uv": math.sqrt(2) * track_side * 1e6,
        "vn_hold_uv": hold * 1e6,
        "vn_diff_uv": math.sqrt(2 * track_side ** 2 + hold ** 2) * 1e6,
    }


BENCHES = {"noise": noise, "hold_loop": hold_loop, "track_hold": track_hold, "wake": wake, "power": power, "offset": offset, "long_hold": long_hold}


def report(name, measurement):
    """Print the figures of one run as name = value, or the reason there are none."""
    try:
        figures = measurement(run_folder(), supply())
    except (MeasureError, KeyError) as error:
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
