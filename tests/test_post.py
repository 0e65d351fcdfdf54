import cmath
import math

import pytest

from rousehold import post
from rousehold.measure import MeasureError

NS = 1e-9
VDD = 1.8


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def clock_level(t, falls, rises):
    events = sorted([(f, 0.0) for f in falls] + [(r, VDD) for r in rises])
    level = VDD
    for when, value in events:
        if t >= when:
            level = value
    return level


def track_hold_record(samples, taus, errors, falls=(820, 1820, 2820), rises=(1320, 2320), stop=3320):
    step = 0.1 * NS
    times = [index * step for index in range(int(stop * NS / step) + 1)]
    clock, vout, vin = [], [], []
    for t in times:
        clock.append(clock_level(t, [f * NS for f in falls], [r * NS for r in rises]))
        hold = None
        for index, fall in enumerate(falls):
            end = rises[index] if index < len(rises) else stop
            if fall * NS <= t < end * NS:
                hold = index
        held = samples[hold] + errors[hold] if hold is not None else 0.0
        vout.append(0.0 if hold is None else held * (1 - math.exp(-(t - falls[hold] * NS) / taus[hold])))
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


@pytest.mark.parametrize("order", [(10e6, 30e6, 60e6), (60e6, 30e6, 10e6)])
def test_hold_loop_takes_the_smallest_margin(tmp_path, order):
    frequencies = [10 * 10 ** (index / 20) for index in range(181)]
    ratio = 0.15
    for level, second_pole in zip(("0", "1", "-1"), order):
        gate = {10e6: 900, 30e6: 400, 60e6: 650}[second_pole]
        (tmp_path / f"hold_loop_op_{level}.dat").write_text(f" vdd state vout top_error r_hold_p r_hold_n\n 1.8 1.8 {level} 0.002 {gate} {gate + 5}\n")
        loop = two_pole(3e4, 1e3, second_pole)
        forward = [loop(f) * (1 + ratio) for f in frequencies]
        write_complex(tmp_path / f"hold_loop_tv_{level}.dat", frequencies, tv=[t + ratio for t in forward])
        write_complex(tmp_path / f"hold_loop_ti_{level}.dat", frequencies, ti=[(t + 1) / ratio for t in forward])
        error = two_pole(300, 20e3, 3 * second_pole)
        reference = {10e6: 1.43, 30e6: 1.2, 60e6: 1.1}[second_pole]
        write_complex(tmp_path / f"hold_loop_cm_{level}.dat", frequencies,
                      hm=[reference * error(f) / (1 + error(f)) for f in frequencies])
    figures = post.hold_loop(str(tmp_path), VDD)
    assert figures["pm_diff_deg"] == pytest.approx(exact_margin(two_pole(3e4, 1e3, 10e6)), abs=0.5)
    assert figures["pm_cm_deg"] == pytest.approx(exact_margin(two_pole(300, 20e3, 30e6)), abs=1.0)
    assert figures["cm_reference_gain"] == pytest.approx(1.43, rel=0.01)
    assert figures["r_hold_ohm"] == pytest.approx(905)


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
    with pytest.raises(KeyError):
        post.hold_loop(str(tmp_path), VDD)
