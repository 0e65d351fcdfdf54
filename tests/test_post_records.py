import numpy as np
import pytest

from rousehold import post
from rousehold.measure import MeasureError
from records import write

NS = 1e-9
VDD = 1.8


def grid(stop_ns, step_ns=0.25):
    # samples stay off the whole nanoseconds, where the edges cross vdd/2, because post tells a
    # fall from a rise by the first sample after the crossing
    return np.arange(0.1, stop_ns, step_ns) * NS


def logic(times, high, edges_ns):
    """Rail-to-rail signal that toggles at each edge with a 1 ns ramp centred on it."""
    level = VDD if high else 0.0
    points = [(0.0, level)]
    for edge in edges_ns:
        points += [((edge - 0.5) * NS, level), ((edge + 0.5) * NS, VDD - level)]
        level = VDD - level
    return np.interp(times, *zip(*points))


def rise(times, edge_ns, tau_ns, final=1.0):
    since = times - edge_ns * NS
    return np.where(since >= 0, final * (1 - np.exp(-np.clip(since, 0, None) / (tau_ns * NS))), 0.0)


# wake

CLOCKS = {
    "high": (True, (700, 1200, 1800)),
    "low": (False, (680, 700, 1200, 1800)),
    "early": (True, (70, 350, 700, 1200, 1800)),
    "prompt": (True, (630, 1200, 1800)),
}


def wake_record(taus, spurious, clocks=CLOCKS):
    times = grid(2305)
    record = {"time": times, "en": logic(times, False, (50,)), "ready": logic(times, False, (600,))}
    for case, (high, edges) in clocks.items():
        first = edges[-3] if len(edges) >= 3 else edges[0]
        # the output before the first hold peaks at 300 ns, so the last sample is not the largest
        before = np.where(times >= 50 * NS, spurious[case] * np.interp(times / NS, (50, 300.1, first - 5), (0.2, 1.0, 0.1)), 0.0)
        vout = np.where(times < first * NS, before, rise(times, first, taus[case]))
        record[f"clk_{case}"] = logic(times, high, (*edges, 2300))
        record[f"vout_{case}"] = np.where(times >= 1200 * NS, rise(times, 1800, 5), vout)
    record["ready_prompt"] = logic(times, False, (610,))
    return record


# wake times are (first hold edge - 50 ns) + tau ln(1000)
@pytest.mark.parametrize("taus, spurious, expected", [
    ({"high": 30, "low": 10, "early": 12, "prompt": 8},
     {"high": 0.030, "low": 0.002, "early": 0.004, "prompt": 0.001},
     {"high": 857.233, "low": 719.078, "early": 732.893, "prompt": 635.262, "worst": 857.233, "first": 55.262}),
    ({"high": 8, "low": 12, "early": 10, "prompt": 30},
     {"high": 0.001, "low": 0.004, "early": 0.002, "prompt": 0.030},
     {"high": 705.262, "low": 732.893, "early": 719.078, "prompt": 787.233, "worst": 787.233, "first": 207.233}),
])
def test_wake_takes_the_slowest_case(tmp_path, taus, spurious, expected):
    write(tmp_path / "wake.dat", wake_record(taus, spurious))
    figures = post.wake(str(tmp_path), VDD)
    for case in CLOCKS:
        assert figures[f"t_wake_{case}_ns"] == pytest.approx(expected[case], abs=0.01)
    assert figures["t_wake_ns"] == pytest.approx(expected["worst"], abs=0.01)
    assert figures["spurious_hold_mv"] == pytest.approx(30.0, abs=1e-6)
    assert figures["ready_ns"] == pytest.approx(550.0, abs=1e-6)
    assert figures["first_hold_settle_ns"] == pytest.approx(expected["first"], abs=0.01)
    assert figures["first_hold_after_ready_ns"] == pytest.approx(20.0, abs=1e-6)
    assert figures["later_hold_settle_ns"] == pytest.approx(34.539, abs=0.01)


TAUS = {"high": 10, "low": 10, "early": 10, "prompt": 10}
QUIET = {"high": 0.0, "low": 0.0, "early": 0.0, "prompt": 0.0}


def test_wake_needs_a_first_and_a_reference_hold(tmp_path):
    write(tmp_path / "wake.dat", wake_record(TAUS, QUIET, {**CLOCKS, "prompt": (True, (630,))}))
    with pytest.raises(MeasureError, match="prompt"):
        post.wake(str(tmp_path), VDD)


def test_wake_rejects_an_output_settled_before_the_hold(tmp_path):
    record = wake_record(TAUS, QUIET)
    record["vout_low"] = np.where(record["time"] >= 50 * NS, 1.0, 0.0)
    write(tmp_path / "wake.dat", record)
    with pytest.raises(MeasureError, match="before the first hold edge"):
        post.wake(str(tmp_path), VDD)


@pytest.mark.parametrize("damage", ["ready_prompt", "vout_early", "short row", "no file"])
def test_wake_fails_on_a_broken_record(tmp_path, damage):
    record = wake_record(TAUS, QUIET)
    if damage in record:
        del record[damage]
    if damage != "no file":
        write(tmp_path / "wake.dat", record)
    if damage == "short row":
        lines = (tmp_path / "wake.dat").read_text().splitlines()
        lines[500] = " ".join(lines[500].split()[:-1])
        (tmp_path / "wake.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.wake(str(tmp_path), VDD)


# power

def power_record(stop_ns=12400, clock_edges=(820, 1220, 1820, 2220)):
    # a sample 0.2 ns each side of every edge keeps the crossing search from finding an edge twice
    marks = [edge + side for edge in (20, 2300, *clock_edges) for side in (-0.5, -0.2, 0.2, 0.5)]
    times_ns = np.union1d(np.arange(5, stop_ns, 10), marks)
    times = times_ns * NS

    # 2 mA then 1 mA across the awake period, 0.5 uA with a 0.6 uA swing from sample to sample asleep
    ripple = np.where(np.arange(times.size) % 2 == 0, 0.3e-6, -0.3e-6)
    awake = np.where(times_ns < 1720, 2e-3, 1e-3)
    current = np.where(times_ns > 2300, 0.5e-6 + ripple, awake)
    return {"time": times, "isupply": current, "en": logic(times, False, (20, 2300)),
            "clk": logic(times, True, clock_edges)}


def test_power_of_known_record(tmp_path):
    write(tmp_path / "power.dat", power_record())
    figures = post.power(str(tmp_path), VDD)
    assert figures["i_active_ma"] == pytest.approx(1.5, rel=1e-9)
    assert figures["i_pd_ua"] == pytest.approx(0.5, rel=1e-6)
    assert figures["i_pd_spread_ua"] == pytest.approx(0.6, rel=1e-6)


# offset

def offset_record(offset_v, input_v=0.4e-3, clock_edges=(820, 1320), code1=0.0):
    times = grid(1325, 0.5)
    gain = 4 if code1 else 1
    return {"time": times, "vout": rise(times, 820, 10, gain * input_v + offset_v),
            "clk": logic(times, True, clock_edges), "vin": np.full(times.size, input_v),
            "code0": np.zeros(times.size), "code1": np.full(times.size, code1)}


@pytest.mark.parametrize("offset_v", [3.2e-3, -2.5e-3])
def test_offset_is_held_minus_sampled(tmp_path, offset_v):
    write(tmp_path / "offset.dat", offset_record(offset_v))
    assert post.offset(str(tmp_path), VDD)["offset_mv"] == pytest.approx(offset_v * 1e3, abs=1e-6)


def test_offset_at_gain_4_is_referred_to_the_input(tmp_path):
    write(tmp_path / "offset.dat", offset_record(8e-3, code1=VDD))
    figures = post.offset(str(tmp_path), VDD)
    assert figures["offset_mv"] == pytest.approx(8.0, abs=1e-6)
    assert figures["offset_input_mv"] == pytest.approx(2.0, abs=1e-6)


# long hold

def long_hold_record(clock_edges=(820, 5820)):
    times = grid(5825, 0.5)
    since_ns = times / NS

    # the held value falls 0.4 mV by 5810 ns, the common mode dips 4 mV and ends 2.5 mV up
    settled = rise(times, 820, 10)
    vout = np.where(since_ns > 1260, settled - 0.4e-3 * (since_ns - 1260) / (5810 - 1260), settled)
    vocm = np.interp(since_ns, [1300, 3000.1, 5820], [0.012, 0.008, 0.0145])
    vin = np.interp(since_ns, [1300, 1305], [1.0, -1.0])
    return {"time": times, "vout": vout, "vocm": vocm, "clk": logic(times, True, clock_edges), "vin": vin}


def test_long_hold_of_known_record(tmp_path):
    write(tmp_path / "long_hold.dat", long_hold_record())
    figures = post.long_hold(str(tmp_path), VDD)
    assert figures["droop_mv"] == pytest.approx(0.4, abs=1e-4)
    assert figures["cm_drift_mv"] == pytest.approx(4.0, abs=1e-4)
    assert figures["cm_offset_mv"] == pytest.approx(12.0, abs=1e-4)


def without(record, name):
    return {key: values for key, values in record.items() if key != name}


@pytest.mark.parametrize("bench, record", [
    ("power", power_record(stop_ns=12000)),
    ("power", power_record(clock_edges=(820, 1220, 1820, 2220, 2250, 2260))),
    ("power", without(power_record(), "isupply")),
    ("offset", offset_record(1e-3, clock_edges=(820, 1000, 1100, 1320))),
    ("offset", offset_record(1e-3, clock_edges=(820,))),
    ("offset", without(offset_record(1e-3), "vin")),
    ("long_hold", long_hold_record(clock_edges=(820, 3000))),
    ("long_hold", long_hold_record(clock_edges=(820,))),
    ("long_hold", without(long_hold_record(), "vocm")),
])
def test_fails_on_a_broken_record(tmp_path, bench, record):
    write(tmp_path / f"{bench}.dat", record)
    with pytest.raises(MeasureError):
        post.BENCHES[bench](str(tmp_path), VDD)


# noise

def noise_records(folder, track_state=VDD, top_error=0.002, totals="track_side hold_total\n 50e-6 80e-6", code1=0.0):
    (folder / "noise_op_track.dat").write_text(f" state vout\n {track_state} 0.0\n")
    (folder / "noise_op_hold.dat").write_text(f" state vout top_error code0 code1\n {VDD} 0.001 {top_error} 0 {code1}\n")
    (folder / "noise.dat").write_text(f" {totals}\n")


def test_noise_of_known_totals(tmp_path):
    noise_records(tmp_path)
    figures = post.noise(str(tmp_path), VDD)
    assert figures["vn_track_uv"] == pytest.approx(70.7107, abs=1e-3)
    assert figures["vn_hold_uv"] == pytest.approx(80.0, abs=1e-9)
    assert figures["vn_diff_uv"] == pytest.approx(106.7708, abs=1e-3)


def test_noise_at_gain_4_multiplies_the_sampled_charge_alone(tmp_path):
    noise_records(tmp_path, code1=VDD)
    figures = post.noise(str(tmp_path), VDD)
    assert figures["vn_track_uv"] == pytest.approx(282.8427, abs=1e-3)
    assert figures["vn_diff_uv"] == pytest.approx(293.9388, abs=1e-3)
    assert figures["vn_input_uv"] == pytest.approx(73.4847, abs=1e-3)


@pytest.mark.parametrize("damage", [
    {"track_state": -VDD},
    {"top_error": 0.02},
    {"totals": "track_side hold_total\n 50e-6 0"},
    {"totals": "track_side\n 50e-6"},
    {"totals": "track_side hold_total\n 50e-6 8O-6"},
])
def test_noise_fails_on_a_broken_record(tmp_path, damage):
    noise_records(tmp_path, **damage)
    with pytest.raises(MeasureError):
        post.noise(str(tmp_path), VDD)


def test_noise_fails_without_its_totals(tmp_path):
    noise_records(tmp_path)
    (tmp_path / "noise.dat").unlink()
    with pytest.raises(MeasureError):
        post.noise(str(tmp_path), VDD)


# gain change

def gain_change_record(change=0.06e-3, error=-0.7e-3, clock_edges=(820, 1320, 1820, 2320), code0_edges=(1815,),
                       code1_edges=(1070, 1815), stop=2325):
    """0.2 V in, held at gain 1 from 820 ns with the code moved to 2 at 1070 ns, then held at gain 2
    from 1820 ns with the code moved to 1 at 1815 ns."""
    times = grid(stop)
    since_ns = times / NS

    # the move kicks the held value by 2 mV, which decays in 5 ns and leaves the change
    kick = np.where(since_ns >= 1070, 2e-3 * np.exp(-np.clip(since_ns - 1070, 0, None) / 5), 0.0)
    first = rise(times, 820, 10, 0.2) + kick + np.where(since_ns >= 1070, change, 0.0)
    second = rise(times, 1820, 10, 0.4 + error)
    vout = np.where((since_ns >= 820) & (since_ns < 1320), first, 0.0)
    vout = np.where((since_ns >= 1820) & (since_ns < 2320), second, vout)
    return {"time": times, "vout": vout, "clk": logic(times, True, clock_edges), "vin": np.full(times.size, 0.2),
            "code0": logic(times, False, code0_edges), "code1": logic(times, False, code1_edges)}


@pytest.mark.parametrize("change, error", [(0.06e-3, -0.7e-3), (-0.08e-3, 1.2e-3)])
def test_gain_change_of_known_record(tmp_path, change, error):
    write(tmp_path / "gain_change.dat", gain_change_record(change, error))
    figures = post.BENCHES["gain_change"](str(tmp_path), VDD)
    assert figures["hold_change_mv"] == pytest.approx(abs(change) * 1e3, abs=1e-4)
    assert figures["hold_change_signed_mv"] == pytest.approx(change * 1e3, abs=1e-4)
    assert figures["setup_error_mv"] == pytest.approx(abs(error) * 1e3, abs=1e-4)
    assert figures["setup_error_signed_mv"] == pytest.approx(error * 1e3, abs=1e-4)
    assert (figures["first_gain"], figures["moved_gain"], figures["setup_gain"]) == (1, 4, 2)
    assert figures["setup_lead_ns"] == pytest.approx(5.0, abs=1e-6)
    # the second hold steps 0 to 0.4 V with a 10 ns time constant and settles into the 1 mV band
    assert figures["setup_settle_ns"] == pytest.approx(10 * np.log((0.4 + error) / 1e-3), abs=0.01)


@pytest.mark.parametrize("damage, message", [
    ({"code1_edges": (1400, 1815)}, "no gain pin moves inside the hold at 820 ns"),
    ({"code1_edges": (850, 1815)}, "within 100 ns of an end of the hold"),
    ({"code1_edges": (1250, 1815)}, "within 100 ns of an end of the hold"),
    ({"code1_edges": (1070,), "code0_edges": ()}, "no gain pin moves in the track phase"),
    ({"code1_edges": (10, 1815), "code0_edges": (1070,)}, "move inside the hold at 820 ns but keep the gain at 4"),
    ({"code1_edges": (1070,), "code0_edges": (1815,)}, "move before the hold at 1820 ns but keep the gain at 4"),
    ({"clock_edges": (820, 1320)}, "expected two hold phases, found 1"),
    ({"stop": 2318}, "no clock rise"),
])
def test_gain_change_fails_on_a_record_without_what_it_judges(tmp_path, damage, message):
    write(tmp_path / "gain_change.dat", gain_change_record(**damage))
    with pytest.raises(MeasureError, match=message):
        post.gain_change(str(tmp_path), VDD)


@pytest.mark.parametrize("pin", ["code0", "code1"])
def test_gain_change_rejects_a_pin_between_logic_levels(tmp_path, pin):
    record = gain_change_record()
    since_ns = record["time"] / NS
    record[pin] = np.where(since_ns >= 1815, 0.8, record[pin])
    write(tmp_path / "gain_change.dat", record)
    with pytest.raises(MeasureError, match="between the logic levels"):
        post.gain_change(str(tmp_path), VDD)


def test_gain_change_needs_the_gain_pins(tmp_path):
    write(tmp_path / "gain_change.dat", without(gain_change_record(), "code1"))
    with pytest.raises(MeasureError, match="no vector code1"):
        post.gain_change(str(tmp_path), VDD)


def test_wake_gain_takes_the_case_with_clk_high_alone(tmp_path):
    taus = {"high": 8, "low": 30, "early": 12, "prompt": 30}
    record = wake_record(taus, QUIET)
    write(tmp_path / "wake.dat", {name: values for name, values in record.items()
                                  if not any(name.endswith(case) for case in ("low", "early", "prompt"))})
    figures = post.wake_gain(str(tmp_path), VDD)
    assert figures["t_wake_ns"] == pytest.approx(705.262, abs=0.01)
    assert "t_wake_low_ns" not in figures
    with pytest.raises(MeasureError):
        post.wake(str(tmp_path), VDD)
