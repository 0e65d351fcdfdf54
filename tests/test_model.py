import json
import math

import numpy as np
import pytest

from rousehold import model, model_bench, model_records
from rousehold.measure import MeasureError

FREQUENCIES = 10 * 10 ** (np.arange(181) / 20)
EPSILON = 1e-3


def one_pole(unity_hz, dc_gain=1e5):
    pole = unity_hz / dc_gain
    return dc_gain / (1 + 1j * FREQUENCIES / pole)


def two_pole(unity_hz, second_hz, dc_gain=1e6):
    pole = unity_hz / dc_gain
    return dc_gain / ((1 + 1j * FREQUENCIES / pole) * (1 + 1j * FREQUENCIES / second_hz))


def lambert_lower(x):
    """Lower branch of the Lambert W function, -1/e < x < 0, by Newton's method."""
    w = math.log(-x) - math.log(-math.log(-x))
    for _ in range(50):
        w -= (w * math.exp(w) - x) / (math.exp(w) * (w + 1))
    return w


def parameters(loop, slew=1e12, delay=0.0):
    return model.Parameters(temperature_k=300.0, loop_frequency_hz=FREQUENCIES, loop_gain=loop,
                            loop_gain_zero=abs(loop[0]), loop_gain_full_scale=abs(loop[0]),
                            hold_delay_s=delay, hold_gate_ohm=500.0, slew_rate_v_per_s=slew,
                            sampling_capacitance_f=1e-12)


@pytest.mark.parametrize("unity_hz", [20e6, 50e6])
def test_first_order_settling(unity_hz):
    dc_gain = 1e5
    tau = 1 / (2 * math.pi * unity_hz / dc_gain * (1 + dc_gain))
    times, response, _ = model.closed_loop_step(FREQUENCIES, one_pole(unity_hz, dc_gain))
    assert model.linear_settling(times, response, EPSILON) == pytest.approx(tau * math.log(1 / EPSILON), rel=0.01)


@pytest.mark.parametrize("unity_hz", [20e6, 50e6])
def test_critically_damped_settling(unity_hz):
    natural = 2 * 2 * math.pi * unity_hz
    x = -1 - lambert_lower(-EPSILON / math.e)
    times, response, _ = model.closed_loop_step(FREQUENCIES, two_pole(unity_hz, 4 * unity_hz))
    assert model.linear_settling(times, response, EPSILON) == pytest.approx(x / natural, rel=0.01)


def test_slewing_then_linear():
    unity_hz, dc_gain = 50e6, 1e5
    tau = 1 / (2 * math.pi * unity_hz / dc_gain * (1 + dc_gain))
    slew = 20e6
    result = model.settling(parameters(one_pole(unity_hz, dc_gain), slew=slew, delay=4e-9))
    linear_start = slew * tau
    assert result.linear_start_v == pytest.approx(linear_start, rel=0.02)
    assert result.slewing_s == pytest.approx((1 - linear_start) / slew, rel=0.02)
    expected = 4e-9 + (1 - linear_start) / slew + tau * math.log(linear_start / EPSILON)
    assert result.total_s == pytest.approx(expected, rel=0.02)


def test_no_slewing_when_the_rate_is_ample():
    unity_hz = 50e6
    tau = 1 / (2 * math.pi * unity_hz)
    result = model.settling(parameters(one_pole(unity_hz), slew=1e12))
    assert result.slewing_s == 0
    assert result.total_s == pytest.approx(tau * math.log(1 / EPSILON), rel=0.02)


def test_waveform_enters_the_band_at_the_settling_time():
    values = parameters(two_pole(40e6, 100e6), slew=30e6, delay=3e-9)
    total = model.settling(values).total_s
    before, after = model.step_waveform(values, np.array([total - 0.5e-9, total + 0.5e-9]), 1.0)
    assert abs(after - 1.0) < EPSILON < abs(before - 1.0)
    assert model.step_waveform(values, np.array([total]), -1.0)[0] < 0


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError):
        model.closed_loop_step(FREQUENCIES, -one_pole(50e6))


@pytest.mark.parametrize("damage", ["empty", "nan", "order"])
def test_garbled_loop_record_fails(damage):
    frequencies, loop = FREQUENCIES.copy(), one_pole(50e6)
    if damage == "empty":
        frequencies, loop = frequencies[:0], loop[:0]
    elif damage == "nan":
        loop[40] = complex("nan")
    else:
        frequencies[10], frequencies[11] = frequencies[11], frequencies[10]
    with pytest.raises(MeasureError):
        model.closed_loop_step(frequencies, loop)


def test_gate_time_constant():
    assert model.gate_time_constant(parameters(one_pole(50e6))) == pytest.approx(0.5e-9)


def test_kt_c_of_one_picofarad():
    assert model.sampled_noise(1e-12, 300.0) == pytest.approx(64.36e-6, rel=1e-3)


def test_sndr_of_a_sine_with_known_noise():
    samples, cycles, sigma = 4096, 1021, 1e-3
    phase = 2 * math.pi * cycles * np.arange(samples) / samples
    record = np.sin(phase) + np.random.default_rng(3).normal(0, sigma, samples)
    assert model.sndr(record, cycles) == pytest.approx(10 * math.log10(0.5 / sigma ** 2), abs=0.3)


def test_model_sndr_is_kt_c_limited():
    values = parameters(one_pole(50e6), slew=1e9)
    noise = math.sqrt(2) * model.sampled_noise(1e-12, 300.0)
    for amplitude, figure in zip([0.01, 0.1], model.sndr_against_amplitude(values, [0.01, 0.1])):
        assert figure == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / noise ** 2), abs=0.3)


@pytest.mark.parametrize("record, cycles", [([], 5), ([0.0, float("nan")] * 20, 5), (np.sin(np.arange(64)), 40)])
def test_sndr_of_a_bad_record_fails(record, cycles):
    with pytest.raises(MeasureError):
        model.sndr(record, cycles)


def test_coherent_cycles_share_no_factor():
    cycles = model.coherent_cycles(4096)
    assert cycles % 2 == 1 and abs(cycles - 1024) < 4


def test_gain_error_follows_the_loop_gain_at_the_level():
    values = parameters(one_pole(50e6))
    values.loop_gain_zero, values.loop_gain_full_scale = 1e5, 1e4
    assert model.gain_error(values, 1.0) == pytest.approx(-1 / 1.0001e4)
    assert model.gain_error(values, -1.0) == pytest.approx(1 / 1.0001e4)
    assert model.gain_error(values, 0.5) == pytest.approx(-0.5 / (1 + 1 / (1e-5 + 0.25 * 9e-5)))


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        model_bench.figure({"gain_db": 90.0}, "slew_v_per_us", "ota_step")


def test_deck_takes_the_corner_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* ota, extracted by Magic\n.subckt ota a b\n.ends ota\n")
    text = model_bench.deck_for("benches/hold_loop.sp", "/h.spice", str(netlist))
    assert text.splitlines()[1:3] == [".include /h.spice", f".include {netlist}"]
    assert ".include " + model_bench.ROOT + "/benches/frozen_hold.inc" in text
    text = model_bench.deck_for("benches/ota_ac.sp", "/h.spice", str(netlist))
    assert "cells/bias.spice" not in text


def test_probes_into_an_extracted_cell_are_flattened():
    everything = ["xota vdd 0 a b ota", "xsh vdd 0 c sample_hold"]
    lines = ["save v(xota.xcmfb.mid) v(xsh.xphases.arm)"]
    assert model_bench.flattened_probes(lines, everything, {"ota"}) == ["save v(xota.xcmfb_mid) v(xsh.xphases.arm)"]


def test_settings_follow_the_deck_defaults(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    settings = {"cf_w": 22.4, "r_gate": 150.5}
    lines = model_bench.deck_for("benches/ota_step.sp", "/h.spice", str(netlist), settings).splitlines()
    default = lines.index(".param cf_w=22.4 cf_l=22.4 r_gate=150")
    assert lines.index(".param cf_w=22.4") > default and lines.index(".param r_gate=150.5") > default
    assert lines[-1] == ".end"


def test_differential_noise_adds_the_amplifier():
    values = parameters(one_pole(50e6))
    values.amplifier_noise_v = 100e-6
    assert model.differential_noise(values) == pytest.approx(135.218e-6, rel=1e-5)


def test_unsettled_response_fails():
    times = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError, match="not settled"):
        model.linear_settling(times, 1 - np.exp(-times / 1e-6), EPSILON)


@pytest.mark.parametrize("slew", [0.0, -20e6])
def test_slew_rate_must_be_positive(slew):
    values = parameters(one_pole(50e6), slew=slew)
    with pytest.raises(MeasureError, match="slew rate"):
        model.settling(values)
    with pytest.raises(MeasureError, match="slew rate"):
        model.step_waveform(values, np.array([10e-9]))


def write_step(folder, sample=1.0, error=0.5e-3, tau=12e-9, clock_edges=(820e-9, 1270e-9)):
    times = np.arange(0.1e-9, 1275e-9, 0.25e-9)
    points, level = [(0.0, 1.8)], 1.8
    for edge in clock_edges:
        points += [(edge - 0.5e-9, level), (edge + 0.5e-9, 1.8 - level)]
        level = 1.8 - level
    clock = np.interp(times, *zip(*points))
    vout = (sample + error) * (1 - np.exp(-np.clip(times - 820e-9, 0, None) / tau))
    rows = [" time vout clk vin"] + [f" {t:.12e} {v:.12e} {c:.12e} {sample:.12e}" for t, v, c in zip(times, vout, clock)]
    (folder / "step.dat").write_text("\n".join(rows) + "\n")


def test_transistor_step_of_known_record(tmp_path, monkeypatch):
    write_step(tmp_path)
    monkeypatch.setattr(model_bench, "simulate", lambda name, source, params=None: ({}, str(tmp_path)))
    settle, held_error, folder = model_bench.transistor_step(1.8)
    assert settle == pytest.approx(82.899e-9, abs=0.01e-9)
    assert held_error == pytest.approx(0.5e-3, abs=1e-7)
    assert folder == str(tmp_path)


def test_transistor_step_needs_a_full_scale_sample(tmp_path, monkeypatch):
    write_step(tmp_path, sample=0.5)
    monkeypatch.setattr(model_bench, "simulate", lambda name, source, params=None: ({}, str(tmp_path)))
    with pytest.raises(MeasureError, match="not a 1 V step"):
        model_bench.transistor_step(1.8)


def test_transistor_step_needs_one_hold(tmp_path, monkeypatch):
    write_step(tmp_path, clock_edges=(300e-9, 600e-9, 820e-9, 1270e-9))
    monkeypatch.setattr(model_bench, "simulate", lambda name, source, params=None: ({}, str(tmp_path)))
    with pytest.raises(MeasureError, match="step: expected one hold phase, found 2"):
        model_bench.transistor_step(1.8)


def test_sampling_capacitor_from_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sample_hold xp xn botp botn\n"
                       "xcsn xn botn sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n"
                       "xcsp xp botp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=21.6 $ 1 pF\n.ends sample_hold\n")
    assert model_bench.sampling_capacitor(str(netlist)) == (22.4, 21.6)


@pytest.mark.parametrize("text", ["xcsn xn botn sky130_fd_pr__cap_mim_m3_1 w=20 l=20\n",
                                  "xcsp xp botp sky130_fd_pr__cap_mim_m3_1 w=22.4\n"])
def test_netlist_without_a_sized_sampling_capacitor_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(MeasureError):
        model_bench.sampling_capacitor(str(netlist))


def corner_runs(root, noise_log="vn_track_uv = 70\nvn_hold_uv = 80\n", drop=None):
    values = {"temperature_k": 300.0, "loop_gain_zero": 1e4, "loop_gain_full_scale": 5e3,
              "hold_delay_s": 2e-9, "hold_gate_ohm": 150.0, "slew_rate_v_per_s": 40e6,
              "sampling_capacitance_f": 1e-12, "offset_v": 0.3e-3, "amplifier_noise_v": 0.0}
    values.pop(drop, None)
    record = {"corner": "tt", "vdd": 1.8, "figures": {}, "parameters": values,
              "loop_frequency_hz": [1e3, 1e6, 1e9], "loop_gain": [[1e4, 0.0], [0.0, -10.0], [0.0, -0.01]]}
    (root / "spec" / "model" / "tt").mkdir(parents=True)
    (root / "spec" / "model" / "tt" / "model.json").write_text(json.dumps(record))
    if noise_log is not None:
        (root / "spec" / "noise" / "tt").mkdir(parents=True)
        (root / "spec" / "noise" / "tt" / "post.log").write_text(noise_log)


def test_corner_parameters_take_the_noise_run(tmp_path):
    corner_runs(tmp_path)
    values, record = model_records.corner_parameters(str(tmp_path), "tt")
    assert values.amplifier_noise_v == pytest.approx(80e-6)
    assert values.offset_v == 0.3e-3 and values.hold_gate_ohm == 150.0
    assert values.loop_gain[1] == -10j
    assert model.differential_noise(values) == pytest.approx(121.177e-6, rel=1e-5)


@pytest.mark.parametrize("damage", [{"noise_log": None}, {"noise_log": "vn_track_uv = 70\n"},
                                    {"drop": "slew_rate_v_per_s"}, "no model run"])
def test_corner_parameters_fail_on_a_missing_record(tmp_path, damage):
    if damage != "no model run":
        corner_runs(tmp_path, **damage)
    with pytest.raises(MeasureError):
        model_records.corner_parameters(str(tmp_path), "tt")
