import cmath
import math

import numpy as np
import pytest

from rousehold import post
from rousehold.measure import MeasureError
from records import common_mode, two_pole, write, write_complex, write_hold_loop

NS = 1e-9
VDD = 1.8


def clock_level(t, falls, rises):
    events = sorted([(f, 0.0) for f in falls] + [(r, VDD) for r in rises])
    level = VDD
    for when, value in events:
        if t >= when:
            level = value
    return level


def track_hold_record(samples, taus, errors, falls=(820, 1820, 2820), rises=(1320, 2320, 3320), stop=3325,
                      reset_taus=None, track_offset=0.0, code=(0.0, 0.0)):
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
        elif last is not None and reset_taus:
            held = samples[last] + errors[last]
            decay = math.exp(-(t - rises[last] * NS) / reset_taus[last])
            vout.append(track_offset + (held - track_offset) * decay)
        else:
            vout.append(track_offset)
        current = samples[0]
        for index, fall in enumerate(falls[1:], start=1):
            if t >= (fall - 200) * NS:
                current = samples[index]
        vin.append(current)
    gain = 4 if code[1] else (2 if code[0] else 1)
    return {"time": times, "vout": vout, "vocm": [0.0] * len(times), "clk": clock, "vin": [v / gain for v in vin],
            "code0": [code[0]] * len(times), "code1": [code[1]] * len(times)}


@pytest.mark.parametrize("code, gain", [((0.0, 0.0), 1), ((VDD, 0.0), 2), ((0.0, VDD), 4), ((VDD, VDD), 4)])
def test_track_hold_judges_the_output_against_the_gain_of_the_pins(tmp_path, code, gain):
    errors = (0.6e-3, -0.2e-3, 0.1e-3)
    write(tmp_path / "track_hold.dat", track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, errors, code=code))
    figures = post.track_hold(str(tmp_path), VDD)
    assert figures["gain"] == gain
    assert figures["held_error_signed_mv"] == pytest.approx(0.6, abs=1e-3)
    assert figures["gain_error_pct"] == pytest.approx(0.04, abs=1e-4)
    assert figures["offset_input_mv"] == pytest.approx(0.2 / gain, abs=1e-6)


@pytest.mark.parametrize("taus", [(10 * NS, 14 * NS, 5 * NS), (14 * NS, 10 * NS, 5 * NS)])
def test_track_hold_picks_slowest_step_and_largest_error(tmp_path, taus):
    errors = (0.5e-3, -1.5e-3, 0.2e-3) if taus[0] < taus[1] else (-1.5e-3, 0.5e-3, 0.2e-3)
    write(tmp_path / "track_hold.dat", track_hold_record((1.0, -1.0, 0.25), taus, errors))
    figures = post.track_hold(str(tmp_path), VDD)
    slowest = 14 * NS
    assert figures["t_settle_ns"] == pytest.approx(slowest * math.log(1.0015 / 1e-3) / NS, rel=5e-3)
    assert figures["held_error_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["held_error_signed_mv"] == pytest.approx(-1.5, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_held_error_of_the_small_sample(tmp_path, sign):
    errors = (0.3e-3, -0.6e-3, sign * 1.2e-3)
    write(tmp_path / "track_hold.dat", track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, errors))
    figures = post.track_hold(str(tmp_path), VDD)
    assert figures["held_error_mv"] == pytest.approx(1.2, abs=0.01)
    assert figures["held_error_signed_mv"] == pytest.approx(sign * 1.2, abs=0.01)


@pytest.mark.parametrize("reset_taus", [(20 * NS, 30 * NS), (30 * NS, 20 * NS)])
def test_track_reset_takes_the_slower_memory(tmp_path, reset_taus):
    record = track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0,) * 3, reset_taus=(*reset_taus, 5 * NS),
                               track_offset=15e-3)
    write(tmp_path / "track_hold.dat", record)
    figures = post.track_hold(str(tmp_path), VDD)
    # what each full-scale hold leaves against the track offset 100 ns into the next track phase
    memories = [(1.0 - 15e-3) * math.exp(-100 * NS / reset_taus[0]), (-1.0 - 15e-3) * math.exp(-100 * NS / reset_taus[1])]
    assert figures["track_reset_mv"] == pytest.approx(1e3 * max(abs(memory) for memory in memories), rel=0.01)


def test_track_reset_leaves_out_the_track_offset(tmp_path):
    record = track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0,) * 3, reset_taus=(5 * NS,) * 3,
                               track_offset=15e-3)
    write(tmp_path / "track_hold.dat", record)
    assert post.track_hold(str(tmp_path), VDD)["track_reset_mv"] == pytest.approx(0.0, abs=0.01)


def test_track_reset_needs_a_track_phase_after_full_scale(tmp_path):
    record = track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0,) * 3)
    times = record["time"]
    with pytest.raises(MeasureError, match="no track phase"):
        post.track_reset(times, record["vout"], record["vin"], [(1820 * NS, 2320 * NS), (2820 * NS, 3320 * NS)][1:])


def test_track_reset_needs_a_long_track_phase(tmp_path):
    record = track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0,) * 3)
    with pytest.raises(MeasureError, match="too short"):
        post.track_reset(record["time"], record["vout"], record["vin"], [(820 * NS, 1320 * NS), (1440 * NS, 1900 * NS)])


def test_track_hold_rejects_missing_hold(tmp_path):
    record = track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0,) * 3,
                               falls=(820, 1820), rises=(1320, 2320), stop=2325)
    write(tmp_path / "track_hold.dat", record)
    with pytest.raises(MeasureError, match="three hold phases"):
        post.track_hold(str(tmp_path), VDD)


@pytest.mark.parametrize("stop", [3318, 3290])
def test_track_hold_rejects_a_record_cut_short(tmp_path, stop):
    record = track_hold_record((1.0, -1.0, 0.25), (10 * NS,) * 3, (0.0,) * 3)
    kept = int(stop * NS / (0.1 * NS)) + 1
    write(tmp_path / "track_hold.dat", {name: values[:kept] for name, values in record.items()})
    with pytest.raises(MeasureError, match="no clock rise"):
        post.track_hold(str(tmp_path), VDD)


def test_track_hold_rejects_garbled_record(tmp_path):
    (tmp_path / "track_hold.dat").write_text(" time vout clk vin\n 0 0 1.8\n")
    with pytest.raises(MeasureError):
        post.track_hold(str(tmp_path), VDD)


def kick_record(sign=-1, depth=0.3, static=12e-3, change=0.4e-3, peak=0.02, residue=0.2e-3, tau=10 * NS,
                stop=1330):
    """+1 V held from 820 ns, a kick whose pulse crosses half height at 971.5 ns, the common mode and
    difference recovering from it with tau."""
    step = 0.1 * NS
    times = [index * step for index in range(int(stop * NS / step) + 1)]
    record = {"time": times, "vout": [], "vocm": [], "clk": [], "kick": [], "vcm": []}
    for t in times:
        since = t - 971.5 * NS
        record["clk"].append(clock_level(t, [820 * NS], [1320 * NS]))
        record["kick"].append(sign * float(np.interp(t / NS, (971, 972, 973, 974), (0, 1, 1, 0))))
        record["vcm"].append(0.9)
        if since < 0:
            record["vocm"].append(0.9 + static)
            record["vout"].append(1.0)
        else:
            decay = math.exp(-since / tau)
            record["vocm"].append(0.9 + static + change * (1 - decay) + sign * depth * decay)
            record["vout"].append(1.0 + residue * (1 - decay) + peak * decay)
    return record


@pytest.mark.parametrize("sign, static", [(1, 12e-3), (-1, -12e-3)])
def test_cm_kick_of_known_record(tmp_path, sign, static):
    write(tmp_path / "cm_kick.dat", kick_record(sign, static=static, peak=0.02 if sign < 0 else 0.08))
    figures = post.cm_kick(str(tmp_path), VDD)
    after = math.exp(-200 / 10)
    assert figures["kick_depth_mv"] == pytest.approx(300, rel=0.01)
    assert figures["kick_cm_mv"] == pytest.approx(1e3 * abs(static + 0.4e-3), abs=0.01)
    assert figures["kick_cm_change_mv"] == pytest.approx(0.4, abs=0.01)
    assert figures["cm_static_mv"] == pytest.approx(1e3 * static, abs=0.01)
    assert figures["kick_diff_mv"] == pytest.approx(0.2, abs=0.01)
    assert after < 1e-8
    assert figures["kick_diff_peak_mv"] == pytest.approx(20 if sign < 0 else 80, rel=0.01)
    # the difference returns within 1 mV of its level before the kick after tau ln(peak / 0.8 mV)
    expected = 10 * math.log((0.02 if sign < 0 else 0.08) / 0.8e-3)
    assert figures["kick_recover_ns"] == pytest.approx(expected, abs=0.2)


def test_cm_kick_judges_200_ns_after_the_kick(tmp_path):
    write(tmp_path / "cm_kick.dat", kick_record(tau=40 * NS))
    figures = post.cm_kick(str(tmp_path), VDD)
    decay = math.exp(-200 / 40)
    assert figures["kick_cm_change_mv"] == pytest.approx(1e3 * abs(0.4e-3 * (1 - decay) - 0.3 * decay), rel=0.01)
    assert figures["kick_diff_mv"] == pytest.approx(1e3 * (0.2e-3 * (1 - decay) + 0.02 * decay), rel=0.01)


@pytest.mark.parametrize("sign, depth", [(-1, 0.2), (1, 0.2), (1, -0.3), (-1, -0.3)])
def test_cm_kick_needs_a_deep_kick_its_own_way(tmp_path, sign, depth):
    write(tmp_path / "cm_kick.dat", kick_record(sign, depth=sign * depth * sign))
    with pytest.raises(MeasureError, match="moves the common mode"):
        post.cm_kick(str(tmp_path), VDD)


def test_cm_kick_needs_a_pulse(tmp_path):
    record = kick_record()
    record["kick"] = [0.0] * len(record["time"])
    write(tmp_path / "cm_kick.dat", record)
    with pytest.raises(MeasureError, match="no kick pulse"):
        post.cm_kick(str(tmp_path), VDD)


def test_cm_kick_needs_200_ns_of_hold_after_the_kick(tmp_path):
    record = kick_record()
    record["clk"] = [clock_level(t, [820 * NS], [1150 * NS]) for t in record["time"]]
    write(tmp_path / "cm_kick.dat", record)
    with pytest.raises(MeasureError, match="hold ends before"):
        post.cm_kick(str(tmp_path), VDD)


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


def exact_margin(loop):
    frequency = 1.0
    while abs(loop(frequency)) > 1:
        frequency *= 1.0001
    return 180 + math.degrees(cmath.phase(loop(frequency)))


def exact_return_margins(loop):
    """unity crossing and its distance from -180 deg, the phase climbing from -180 at low frequency"""
    frequency = 1.0
    while abs(loop(frequency)) > 1:
        frequency *= 1.0001
    return frequency, math.degrees(cmath.phase(-loop(frequency)))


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


@pytest.mark.parametrize("error", [-0.4, 0.02])
def test_hold_loop_rejects_top_plates_off_the_hold_level(tmp_path, error):
    (tmp_path / "hold_loop_op_0.dat").write_text(f" vdd state vout top_error r_hold_p r_hold_n\n 1.8 1.8 0 {error} 500 500\n")
    with pytest.raises(MeasureError, match="top plates"):
        post.hold_loop(str(tmp_path), VDD)


def test_hold_loop_needs_the_top_plate_level(tmp_path):
    (tmp_path / "hold_loop_op_0.dat").write_text(" vdd state vout\n 1.8 1.8 0\n")
    with pytest.raises(MeasureError, match="top_error"):
        post.hold_loop(str(tmp_path), VDD)


@pytest.mark.parametrize("code0, code1, gain", [
    (0.0, 0.0, 1), (VDD, 0.0, 2), (0.0, VDD, 4), (VDD, VDD, 4), (0.15, 1.65, 4), (1.65, 0.15, 2),
])
def test_gain_of_each_code(code0, code1, gain):
    assert post.gain_of(code0, code1, VDD) == gain


@pytest.mark.parametrize("code0, code1", [(0.9, 0.0), (0.0, 1.0), (VDD, 0.2), (1.6, VDD)])
def test_gain_of_rejects_a_pin_between_logic_levels(code0, code1):
    with pytest.raises(MeasureError, match="between the logic levels"):
        post.gain_of(code0, code1, VDD)


def gain_pins(code0, code1, rows=5):
    return {"code0": [code0] * rows, "code1": [code1] * rows}


@pytest.mark.parametrize("code0, code1, gain", [(0.0, 0.0, 1), (VDD, 0.0, 2), (0.0, VDD, 4), (VDD, VDD, 4)])
def test_record_gain_of_a_steady_code(code0, code1, gain):
    assert post.record_gain(gain_pins(code0, code1), VDD) == gain


def test_record_gain_rejects_pins_that_move():
    pins = gain_pins(0.0, 0.0)
    pins["code1"][3] = VDD
    with pytest.raises(MeasureError, match=r"move through gains \[1, 4\]"):
        post.record_gain(pins, VDD)


def test_record_gain_takes_a_move_between_codes_of_one_gain():
    pins = gain_pins(0.0, VDD)
    pins["code0"][3] = VDD
    assert post.record_gain(pins, VDD) == 4


def test_record_gain_rejects_a_pin_between_logic_levels():
    pins = gain_pins(VDD, 0.0)
    pins["code0"][2] = 0.9
    with pytest.raises(MeasureError, match="between the logic levels"):
        post.record_gain(pins, VDD)


def test_record_gain_needs_both_pins():
    with pytest.raises(MeasureError, match="no vector code1"):
        post.record_gain({"code0": [0.0] * 5}, VDD)


def test_hold_loop_refuses_points_at_different_gains(tmp_path):
    write_hold_loop(tmp_path, (30e6, 30e6, 30e6))
    point = tmp_path / "hold_loop_op_1.dat"
    point.write_text(point.read_text().replace(" 0 0\n", " 0 1.8\n"))
    with pytest.raises(MeasureError, match=r"the hold points ran at gains \[1, 4\]"):
        post.hold_loop(str(tmp_path), VDD)
