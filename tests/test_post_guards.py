import numpy as np
import pytest

from rousehold import post
from rousehold.measure import MeasureError
from records import write, write_hold_loop

NS = 1e-9
VDD = 1.8
LEVELS = ("0", "1", "-1")


# hold loop

def write_operating_point(folder, level, state=VDD, vout=None):
    vout = float(level) if vout is None else vout
    write(folder / f"hold_loop_op_{level}.dat", {"vdd": [VDD], "state": [state], "vout": [vout],
                                                "top_error": [0.002], "r_hold_p": [500.0], "r_hold_n": [505.0],
                                                "code0": [0.0], "code1": [0.0]})


def hold_loop_records(folder):
    """Operating points and injections of a stable hold loop at every level."""
    write_hold_loop(folder, (10e6, 30e6, 60e6))
    for level in LEVELS:
        write_operating_point(folder, level)


@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("state", [0.0, 0.85])
def test_hold_loop_rejects_a_phase_generator_out_of_hold(tmp_path, level, state):
    hold_loop_records(tmp_path)
    assert post.hold_loop(str(tmp_path), VDD)["r_hold_ohm"] == pytest.approx(505.0)
    write_operating_point(tmp_path, level, state=state)
    with pytest.raises(MeasureError, match=f"at {level} V the phase generator is not in hold"):
        post.hold_loop(str(tmp_path), VDD)


@pytest.mark.parametrize("level, vout", [("0", 0.07), ("1", 0.93), ("-1", -0.93)])
def test_hold_loop_rejects_an_operating_point_off_its_level(tmp_path, level, vout):
    hold_loop_records(tmp_path)
    write_operating_point(tmp_path, level, vout=vout)
    with pytest.raises(MeasureError, match=f"at {level} V the operating point holds {vout:.3f} V"):
        post.hold_loop(str(tmp_path), VDD)


@pytest.mark.parametrize("level, vout", [("0", -0.04), ("1", 1.04), ("-1", -0.96)])
def test_hold_loop_takes_an_operating_point_near_its_level(tmp_path, level, vout):
    hold_loop_records(tmp_path)
    write_operating_point(tmp_path, level, vout=vout)
    assert post.hold_loop(str(tmp_path), VDD)["r_hold_ohm"] == pytest.approx(505.0)


# steady window

def ramp(rise_v):
    """Flat at 0.3 V, then a ramp across the 100 ns to 200 ns window, then flat again."""
    times = np.arange(0.0, 300.01, 0.5) * NS
    values = 0.3 + np.interp(times, [100 * NS, 200 * NS], [0.0, rise_v])
    return times, values


def test_steady_rejects_a_window_that_moves_by_more_than_the_band():
    times, values = ramp(2e-3)
    with pytest.raises(MeasureError, match=r"settled output moves by 2\.00 mV between 100 and 200 ns"):
        post.steady(times, values, 100 * NS, 200 * NS, "settled output")


def test_steady_takes_the_mean_of_a_window_within_the_band():
    times, values = ramp(0.5e-3)
    assert post.steady(times, values, 100 * NS, 200 * NS, "settled output") == pytest.approx(0.30025, abs=1e-9)


# hold length

def offset_record(hold_ns):
    times = np.arange(0.1, 1400, 0.5) * NS
    vout = 0.4e-3 * (1 - np.exp(-np.clip(times - 820 * NS, 0, None) / (10 * NS)))
    clock = np.interp(times, np.array([819.5, 820.5, 819.5 + hold_ns, 820.5 + hold_ns]) * NS, [VDD, 0.0, 0.0, VDD])
    return {"time": times, "vout": vout, "clk": clock, "vin": np.full(times.size, 0.4e-3),
            "code0": np.zeros(times.size), "code1": np.zeros(times.size)}


def test_sampled_hold_rejects_a_hold_too_short_to_judge_settling(tmp_path):
    write(tmp_path / "offset.dat", offset_record(444))
    with pytest.raises(MeasureError, match="hold at 820 ns is too short"):
        post.offset(str(tmp_path), VDD)


def test_sampled_hold_takes_a_hold_just_long_enough(tmp_path):
    write(tmp_path / "offset.dat", offset_record(446))
    assert post.offset(str(tmp_path), VDD)["offset_mv"] == pytest.approx(0.0, abs=1e-6)
