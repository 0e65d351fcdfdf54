import cmath
import math

import pytest

from rousehold import post
from rousehold.measure import MeasureError
from records import write

NS = 1e-9
VDD = 1.8


def clock_level(t, falls, rises):
    events = sorted([(f, 0.0) for f in falls] + [(r, VDD) for r in rises])
    level = VDD
    for when, value in events:
        if t >= when:
            level = value
    return level


def track_hold_record(samples, taus, errors, falls=(820, 1820, 2820), rises=(1320, 2320), stop=3320, reset_tau=None):
    step = 0.1 * NS
    times = [index * step for index in range(int(stop * NS / step) + 1)]
    clock, vout, vin = [], [], []
    for t in times:
        clock.append(clock_level(t, [f * NS for f in falls], [r * NS for r in rises]))
        hold, last = None, None
        for index, fall in enumerate(falls):
            end = rises[index] if index < len(rises) else stop
            if fall * NS <= t < end * NS:
                hold = index
            elif t >= end * NS and index < len(rises):
                last = index
        if hold is not None:
            held = samples[hold] + errors[hold]
            vout.append(held * (1 - math.exp(-(t - falls[hold] * NS) / taus[hold])))
        elif last is not None and reset_tau:
            vout.append((samples[last] + errors[last]) * math.exp(-(t - rises[last] * NS) / reset_tau))
        else:
            vout.append(0.0)
        current = samples[0]
        for index, fall in enumerate(falls[1:], start=1):
            if t >= (fall - 200) * NS:
                current = samples[index]
        vin.append(current)
    return {"time": times, "vout": vout, "vocm": [0.0] * len(times), "clk": clock, "vin": vin}


@pytest.mark.parametrize("taus", [(10 * NS, 14 * NS, 5 * NS), (14 * NS, 10 * NS, 5 * NS)])
def test_track_hold_picks_slowest_step_and_largest_error(tmp_path, taus):
    errors = (0.5e-3, -1.5e-3, 0.2e-3) if taus[0] < taus[1] else (-1.5e-3, 0.5e-3, 0.2e-3)
    write(tmp_path / "track_hold.dat", track_hold_record((1.0, -1.0, 0.25), taus, errors))
    figures = post.track_hold(str(tmp_path), VDD)
    slowest = 14 * NS
    assert figures["t_settle_ns"] == pytest.approx(slowest * math.log(1.0015 / 1e-3) / NS, rel=5e-3)
    assert figures["held_error_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["held_error_signed_mv"] == pytest.approx(-1.5, abs=0.01)


def test_track_reset_after_full_scale_holds(tmp_path):
    write(tmp_path / "track_hold.dat", track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0, -2e-3, 0.0),
                                                        reset_tau=20 * NS))
    figures = post.track_hold(str(tmp_path), VDD)
    # 1.002 V left after the -1 V hold, decaying for 100 ns with 20 ns
    assert figures["track_reset_mv"] == pytest.approx(1002 * math.exp(-5), rel=0.01)


def test_track_reset_needs_a_track_phase_after_full_scale(tmp_path):
    record = track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0,) * 3)
    times = record["time"]
    with pytest.raises(MeasureError, match="full-scale"):
        post.track_reset(times, record["vout"], record["vin"], [(2820 * NS, 3320 * NS)])


def test_track_hold_rejects_missing_hold(tmp_path):
    record = track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0,) * 3,
                               falls=(820, 1820), rises=(1320,), stop=2320)
    write(tmp_path / "track_hold.dat", record)
    with pytest.raises(MeasureError):
        post.track_hold(str(tmp_path), VDD)


def test_track_hold_rejects_garbled_record(tmp_path):
    (tmp_path / "track_hold.dat").write_text(" time vout clk vin\n 0 0 1.8\n")
    with pytest.raises(MeasureError):
        post.track_hold(str(tmp_path), VDD)


def test_worst_in_both_orders():
    assert post.worst([1.0, -3.0, 2.0]) == -3.0
    assert post.worst([2.0, -3.0, 1.0]) == -3.0
    assert post.worst([(50.0, 1), (40.0, 2)], key=lambda pair: -pair[0]) == (40.0, 2)
    assert post.worst([(40.0, 2), (50.0, 1)], key=lambda pair: -pair[0]) == (40.0, 2)
    with pytest.raises(MeasureError):
        post.worst([])


def test_main_fails_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["post", "track_hold"]) == 1
    assert post.main(["post", "nobench"]) == 2


def two_pole(gain, pole1, pole2):
    return lambda f: gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2))


def exact_margin(loop):
    frequency = 1.0
    while abs(loop(frequency)) > 1:
        frequency *= 1.0001
    return 180 + math.degrees(cmath.phase(loop(frequency)))


def write_complex(path, frequencies, **vectors):
    lines = [" frequency " + " ".join(f"{name} {name}" for name in vectors)]
    for index, f in enumerate(frequencies):
        values = [vector[index] for vector in vectors.values()]
        lines.append(f" {f:.12e} " + " ".join(f"{v.real:.12e} {v.imag:.12e}" for v in values))
    path.write_text("\n".join(lines) + "\n")


def common_mode(gain, right_pole, pole):
    """a return ratio that is real and negative at low frequency, from a positive inner loop"""
    return lambda f: -gain / ((1 - 1j * f / right_pole) * (1 + 1j * f / pole))


def exact_return_margins(loop):
    """unity crossing and its distance from -180 deg, the phase climbing from -180 at low frequency"""
    frequency = 1.0
    while abs(loop(frequency)) > 1:
        frequency *= 1.0001
    return frequency, math.degrees(cmath.phase(-loop(frequency)))


def write_injections(path, prefix, level, frequencies, loop, ratio):
    forward = [loop(f) * (1 + ratio) for f in frequencies]
    write_complex(path / f"{prefix}_tv_{level}.dat", frequencies, tv=[t + ratio for t in forward])
    write_complex(path / f"{prefix}_ti_{level}.dat", frequencies, ti=[(t + 1) / ratio for t in forward])


def write_hold_loop(path, order, cm_gains=(50.0, 35.0, 60.0)):
    frequencies = [10 * 10 ** (index / 20) for index in range(181)]
    for level, second_pole, cm_gain in zip(("0", "1", "-1"), order, cm_gains):
        gate = {10e6: 900, 30e6: 400, 60e6: 650}[second_pole]
        (path / f"hold_loop_op_{level}.dat").write_text(
            f" vdd state vout top_error r_hold_p r_hold_n\n 1.8 1.8 {level} 0.002 {gate} {gate + 5}\n")
        write_injections(path, "hold_loop", level, frequencies, two_pole(3e4, 1e3, second_pole), 0.15)
        write_injections(path, "hold_loop_cm", level, frequencies, common_mode(cm_gain, 20e3, 3 * second_pole), 0.3)
    return frequencies


@pytest.mark.parametrize("order", [(10e6, 30e6, 60e6), (60e6, 30e6, 10e6)])
def test_hold_loop_takes_the_smallest_margins(tmp_path, order):
    write_hold_loop(tmp_path, order)
    figures = post.hold_loop(str(tmp_path), VDD)
    assert figures["pm_diff_deg"] == pytest.approx(exact_margin(two_pole(3e4, 1e3, 10e6)), abs=0.5)
    margins = {pole: exact_return_margins(common_mode(gain, 20e3, 3 * pole))
               for pole, gain in zip(order, (50.0, 35.0, 60.0))}
    unity, margin = min(margins.values(), key=lambda pair: pair[1])
    assert figures["pm_cm_deg"] == pytest.approx(margin, abs=1.0)
    assert figures["ugf_cm_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert figures["gm_cm_low_db"] == pytest.approx(20 * math.log10(35.0), abs=0.01)
    assert figures["t_cm_low"] == pytest.approx(-35.0, rel=1e-3)
    assert figures["r_hold_ohm"] == pytest.approx(905)


def test_hold_loop_rejects_sweeps_that_differ(tmp_path):
    write_hold_loop(tmp_path, (10e6, 30e6, 60e6))
    other = [11 * 10 ** (index / 20) for index in range(181)]
    loop = common_mode(35.0, 20e3, 90e6)
    write_complex(tmp_path / "hold_loop_cm_ti_1.dat", other, ti=[(loop(f) * 1.3 + 1) / 0.3 for f in other])
    with pytest.raises(MeasureError, match="differ"):
        post.hold_loop(str(tmp_path), VDD)


def test_hold_loop_rejects_track_state(tmp_path):
    (tmp_path / "hold_loop_op_0.dat").write_text(" vdd state vout top_error\n 1.8 -1.8 0 0\n")
    with pytest.raises(MeasureError):
        post.hold_loop(str(tmp_path), VDD)


@pytest.mark.parametrize("error", [-0.4, 0.02])
def test_hold_loop_rejects_top_plates_off_the_hold_level(tmp_path, error):
    (tmp_path / "hold_loop_op_0.dat").write_text(f" vdd state vout top_error r_hold_p r_hold_n\n 1.8 1.8 0 {error} 500 500\n")
    with pytest.raises(MeasureError, match="top plates"):
        post.hold_loop(str(tmp_path), VDD)


def test_hold_loop_needs_the_top_plate_level(tmp_path):
    (tmp_path / "hold_loop_op_0.dat").write_text(" vdd state vout\n 1.8 1.8 0\n")
    with pytest.raises(MeasureError, match="top_error"):
        post.hold_loop(str(tmp_path), VDD)
