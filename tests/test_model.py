import json
import math
import pathlib
import re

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
                            sampling_capacitance_f=1e-12, gain=1)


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


def test_gain_error_at_gain_four():
    """T measured at code 2 already holds the feedback factor of gain 4: the held output is the ideal
    output times T / (1 + T), with no second factor of the gain on T or on the level."""
    values = parameters(one_pole(50e6))
    values.gain = 4
    values.loop_gain_zero, values.loop_gain_full_scale = 2.5e4, 2.5e3
    assert model.gain_error(values, 1.0) == pytest.approx(-1 / 2501)
    assert model.gain_error(values, -0.5) == pytest.approx(0.5 / (1 + 1 / (4e-5 + 0.25 * 3.6e-4)))
    values.gain = 1
    assert model.gain_error(values, 1.0) == pytest.approx(-1 / 2501)


def test_sampled_noise_at_gain_four():
    """The charge sampled on all four units a side reaches the output through one: four times the kT/C
    of the sampling capacitance, and the amplifier's output noise as it is."""
    values = parameters(one_pole(50e6))
    values.gain = 4
    kt_c = model.sampled_noise(1e-12, 300.0)
    assert model.differential_noise(values) == pytest.approx(math.sqrt(2) * 4 * kt_c, rel=1e-9)
    values.amplifier_noise_v = 300e-6
    assert model.differential_noise(values) == pytest.approx(math.sqrt(2 * (4 * kt_c) ** 2 + 300e-6 ** 2), rel=1e-9)


def test_model_sndr_at_gain_four_is_kt_c_limited():
    values = parameters(one_pole(50e6), slew=1e9)
    values.gain = 4
    noise = math.sqrt(2) * 4 * model.sampled_noise(1e-12, 300.0)
    for amplitude, figure in zip([0.01, 0.1], model.sndr_against_amplitude(values, [0.01, 0.1])):
        assert figure == pytest.approx(10 * math.log10(amplitude ** 2 / 2 / noise ** 2), abs=0.3)


def test_gate_time_constant_at_gain_four():
    """At gain 4 the hold gate of part a carries one unit, a quarter of the sampling capacitance."""
    values = parameters(one_pole(50e6))
    values.gain, values.hold_gate_ohm = 4, 2000.0
    assert model.feedback_capacitance(values) == pytest.approx(0.25e-12)
    assert model.gate_time_constant(values) == pytest.approx(0.5e-9)


@pytest.mark.parametrize("gain", [0, 0.5, -4, float("nan")])
def test_gain_below_one_fails(gain):
    values = parameters(one_pole(50e6))
    values.gain = gain
    with pytest.raises(MeasureError, match="at least 1"):
        model.differential_noise(values)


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
    settings = {"cf_w": 22.4, "r_gate": 150.5, "cf_units": 1, "cr_units": 3}
    lines = model_bench.deck_for("benches/ota_step.sp", "/h.spice", str(netlist), settings).splitlines()
    default = lines.index(".param cf_w=22.4 cf_l=22.4 r_gate=150 cf_units=1 cr_units=0")
    assert lines.index(".param cf_w=22.4") > default and lines.index(".param r_gate=150.5") > default
    assert lines.index(".param cr_units=3") > default
    assert lines[-1] == ".end"


NAMED = ("0", "stp1", "stn1", "inp", "inn")


def ota_step_units(settings):
    """Units of the ota_step deck between each pair of nets, with its parameters at their defaults
    and then the settings: {(net, net): count}, a net that a short joins to a named one by that name.

    A resistor of 1 mohm joins its nets and one of 1 Tohm leaves them apart; a value that depends
    on a parameter must be written {name >= number ? 1e-3 : 1e12}.
    """
    lines = (pathlib.Path(model_bench.ROOT) / "benches" / "ota_step.sp").read_text().splitlines()
    params = {}
    for line in lines:
        if line.startswith(".param cf_w="):
            params.update((name, float(value)) for name, value in re.findall(r"(\w+)=(\S+)", line))
    params.update(settings)
    nets = {}

    def net(name):
        while name in nets:
            name = nets[name]
        return name
    for line in lines:
        match = re.match(r"^r\w* (\S+) (\S+) \{(\w+) >= (\d+) \? 1e-3 : 1e12\}$", line)
        if match and params[match[3]] >= int(match[4]):
            first, second = net(match[1]), net(match[2])
            assert not {first, second} <= set(NAMED), f"{line} shorts two of the deck's nets"
            nets.update({first: second} if second in NAMED else {second: first})
    units = {}
    for line in lines:
        words = line.split()
        if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
            assert words[4:] == ["w={cf_w}", "l={cf_l}"]
            pair = tuple(sorted((net(words[1]), net(words[2]))))
            units[pair] = units.get(pair, 0) + 1
    return units


@pytest.mark.parametrize("settings, feedback, reference", [({}, 1, 0), ({"cf_units": 4, "cr_units": 0}, 4, 0),
                                                           ({"cf_units": 2, "cr_units": 2}, 2, 2),
                                                           ({"cf_units": 1, "cr_units": 3}, 1, 3)])
def test_ota_step_is_loaded_as_the_hold_at_its_gain(settings, feedback, reference):
    """Run alone, the deck's one capacitor feeds back; at a gain, cf_units units feed back from each
    output's gate to the opposite input and cr_units units go from each input to ground. The units
    left out float."""
    units = ota_step_units(settings)
    wired = {("inn", "stp1"): feedback, ("inp", "stn1"): feedback, ("0", "inn"): reference, ("0", "inp"): reference}
    assert {pair: units.get(pair, 0) for pair in wired} == wired
    assert sum(units.values()) == 14
    floating = [pair for pair in units if pair not in wired]
    assert all(net not in ("0", "stp1", "stn1") for pair in floating for net in pair)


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


CODE_PINS = {0: (0.0, 0.0), 1: (1.8, 0.0), 2: (0.0, 1.8), 3: (1.8, 1.8)}


def write_step(folder, sample=1.0, error=0.5e-3, tau=12e-9, clock_edges=(820e-9, 1270e-9), code=0, output=None):
    """A step record: the input sample, the gain pins at the code and an output that settles to
    output (the sample by default) plus the error."""
    output = sample if output is None else output
    times = np.arange(0.1e-9, 1275e-9, 0.25e-9)
    points, level = [(0.0, 1.8)], 1.8
    for edge in clock_edges:
        points += [(edge - 0.5e-9, level), (edge + 0.5e-9, 1.8 - level)]
        level = 1.8 - level
    clock = np.interp(times, *zip(*points))
    vout = (output + error) * (1 - np.exp(-np.clip(times - 820e-9, 0, None) / tau))
    code0, code1 = CODE_PINS[code]
    rows = [" time vout clk vin code0 code1"] + [f" {t:.12e} {v:.12e} {c:.12e} {sample:.12e} {code0:.12e} {code1:.12e}"
                                                 for t, v, c in zip(times, vout, clock)]
    (folder / "step.dat").write_text("\n".join(rows) + "\n")


def step_runs(folder, monkeypatch):
    calls = []

    def simulate(name, source, params=None):
        calls.append((name, source, params))
        return {}, str(folder)
    monkeypatch.setattr(model_bench, "simulate", simulate)
    return calls


def test_transistor_step_of_known_record(tmp_path, monkeypatch):
    write_step(tmp_path)
    calls = step_runs(tmp_path, monkeypatch)
    settle, held_error, folder = model_bench.transistor_step(1.8, 0)
    assert settle == pytest.approx(82.899e-9, abs=0.01e-9)
    assert held_error == pytest.approx(0.5e-3, abs=1e-7)
    assert folder == str(tmp_path)
    assert calls == [("step", "benches/model/step.sp", {"code": 0})]


def test_transistor_step_at_gain_four(tmp_path, monkeypatch):
    """At code 2 a 0.25 V sample is the 1 V step, and the held error is against four times the sample."""
    write_step(tmp_path, sample=0.25, output=1.0, code=2)
    calls = step_runs(tmp_path, monkeypatch)
    settle, held_error, _ = model_bench.transistor_step(1.8, 2)
    assert settle == pytest.approx(82.899e-9, abs=0.01e-9)
    assert held_error == pytest.approx(0.5e-3, abs=1e-7)
    assert calls == [("step", "benches/model/step.sp", {"code": 2})]


@pytest.mark.parametrize("sample, output, code", [(1.0, 4.0, 2), (0.25, 0.5, 1), (1.0, 1.0, 2)])
def test_transistor_step_at_a_gain_needs_a_full_scale_output(tmp_path, monkeypatch, sample, output, code):
    write_step(tmp_path, sample=sample, output=output, code=code)
    step_runs(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="not a 1 V step"):
        model_bench.transistor_step(1.8, code)


def test_transistor_step_at_another_gain_fails(tmp_path, monkeypatch):
    write_step(tmp_path, sample=1.0, code=0)
    step_runs(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="the gain pins give a gain of 1, not the 4 of code 2"):
        model_bench.transistor_step(1.8, 2)


def test_transistor_step_needs_a_full_scale_sample(tmp_path, monkeypatch):
    write_step(tmp_path, sample=0.5)
    step_runs(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="not a 1 V step"):
        model_bench.transistor_step(1.8, 0)


def test_transistor_step_needs_one_hold(tmp_path, monkeypatch):
    write_step(tmp_path, clock_edges=(300e-9, 600e-9, 820e-9, 1270e-9))
    step_runs(tmp_path, monkeypatch)
    with pytest.raises(MeasureError, match="step: expected one hold phase, found 2"):
        model_bench.transistor_step(1.8, 0)


def units(w=11.1, l=10.8, parts=("a", "b", "c1", "c2"), sides="pn", extra=""):
    lines = [f"xunit_{part}_{side} x{side} bot_{part}_{side} sky130_fd_pr__cap_mim_m3_1 w={w} l={l} $ unit\n"
             for side in sides for part in parts]
    return "".join(lines) + extra


def sample_hold_netlist(tmp_path, body):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias vdd vss\nxcramp xp vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26\n.ends bias\n"
                       ".subckt sample_hold vdd vss xp xn\n" + body + ".ends sample_hold\n"
                       ".subckt other xp\nxcap xp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n.ends other\n")
    return str(netlist)


def test_sampling_units_from_the_netlist(tmp_path):
    """Four units a side, read within sample_hold only; MIMs of other cells on a net named xp don't count."""
    assert model_bench.sampling_units(sample_hold_netlist(tmp_path, units())) == (11.1, 10.8)


def test_sampling_units_across_continuation_lines(tmp_path):
    body = units().replace(" l=10.8", "\n+ l=10.8")
    assert model_bench.sampling_units(sample_hold_netlist(tmp_path, body)) == (11.1, 10.8)


@pytest.mark.parametrize("body, message", [
    (units(parts=("a", "b", "c1")), "3 sampling units on xp, not 4"),
    (units(sides="p"), "0 sampling units on xn, not 4"),
    (units(extra="xunit_d_n xn bot_d_n sky130_fd_pr__cap_mim_m3_1 w=11.1 l=10.8\n"), "5 sampling units on xn, not 4"),
    (units(sides="p") + units(w=12, sides="n"), "differ in size"),
    (units().replace("xunit_b_n xn bot_b_n sky130_fd_pr__cap_mim_m3_1 w=11.1 l=10.8",
                     "xunit_b_n xn bot_b_n sky130_fd_pr__cap_mim_m3_1 w=11.1"), "no plain w and l"),
    (units().replace("w=11.1 l=10.8 $ unit\n", "w={unit} l=10.8\n", 1), "no plain w and l"),
])
def test_netlist_without_four_sized_units_a_side_fails(tmp_path, body, message):
    with pytest.raises(MeasureError, match=message):
        model_bench.sampling_units(sample_hold_netlist(tmp_path, body))


@pytest.mark.parametrize("text", [
    "xcsp xp botp sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4\n",
    ".subckt sample_hold vdd vss xp xn\n" + units(),
])
def test_netlist_without_a_sample_hold_cell_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(MeasureError, match="no complete sample_hold subcircuit"):
        model_bench.sampling_units(str(netlist))


NOISE_LOG = "vn_track_uv = 70\nvn_hold_uv = 80\n"


def corner_runs(root, noise_log=NOISE_LOG, drop=None, code=0, name="tt", corner="tt", gain=None, loop=None):
    """A model run and its noise run at one corner and gain code, in folders of the given name."""
    gain = {0: 1, 1: 2, 2: 4, 3: 4}[code] if gain is None else gain
    values = {"temperature_k": 300.0, "loop_gain_zero": 1e4, "loop_gain_full_scale": 5e3,
              "hold_delay_s": 2e-9, "hold_gate_ohm": 150.0, "slew_rate_v_per_s": 40e6,
              "sampling_capacitance_f": 1e-12, "offset_v": 0.3e-3, "amplifier_noise_v": 0.0, "gain": gain}
    values.pop(drop, None)
    frequencies, loop = ([1e3, 1e6, 1e9], [1e4, -10j, -0.01j]) if loop is None else (list(FREQUENCIES), loop)
    record = {"corner": corner, "code": code, "vdd": 1.8, "figures": {}, "parameters": values,
              "loop_frequency_hz": frequencies, "loop_gain": [[complex(t).real, complex(t).imag] for t in loop]}
    (root / "spec" / "model" / name).mkdir(parents=True)
    (root / "spec" / "model" / name / "model.json").write_text(json.dumps(record))
    if noise_log is not None:
        (root / "spec" / "noise" / name).mkdir(parents=True)
        (root / "spec" / "noise" / name / "post.log").write_text(f"gain = {gain}\n" + noise_log)


def test_corner_parameters_take_the_noise_run(tmp_path):
    corner_runs(tmp_path)
    values, record = model_records.corner_parameters(str(tmp_path), "tt")
    assert values.amplifier_noise_v == pytest.approx(80e-6)
    assert values.offset_v == 0.3e-3 and values.hold_gate_ohm == 150.0
    assert values.loop_gain[1] == -10j
    assert model.differential_noise(values) == pytest.approx(121.177e-6, rel=1e-5)


def test_corner_parameters_at_each_code(tmp_path):
    """Runs are found by the corner and code in their records, whatever signoff calls their folders."""
    for code, name in [(0, "tt_code_0.0"), (1, "tt_code_1.0"), (2, "tt_code_2.0"), (0, "ss_cold_code_0.0")]:
        corner_runs(tmp_path, code=code, name=name, corner=name.split("_code")[0])
    for code, gain in [(0, 1), (1, 2), (2, 4)]:
        values, record = model_records.corner_parameters(str(tmp_path), "tt", code)
        assert values.gain == gain and record["code"] == code and record["corner"] == "tt"
    assert model_records.model_runs(str(tmp_path)) == {
        ("tt", 0): "tt_code_0.0", ("tt", 1): "tt_code_1.0", ("tt", 2): "tt_code_2.0", ("ss_cold", 0): "ss_cold_code_0.0"}


@pytest.mark.parametrize("damage", [{"noise_log": None}, {"noise_log": "vn_track_uv = 70\n"},
                                    {"drop": "slew_rate_v_per_s"}, "no model run", {"code": 2}, {"gain": 2},
                                    {"drop": "gain"}])
def test_corner_parameters_fail_on_a_missing_record(tmp_path, damage):
    if damage == {"gain": 2}:
        corner_runs(tmp_path)
        (tmp_path / "spec" / "noise" / "tt" / "post.log").write_text("gain = 2\n" + NOISE_LOG)
    elif damage != "no model run":
        corner_runs(tmp_path, **damage)
    with pytest.raises(MeasureError):
        model_records.corner_parameters(str(tmp_path), "tt")


def test_two_runs_at_one_point_fail(tmp_path):
    corner_runs(tmp_path, name="tt")
    corner_runs(tmp_path, name="tt_code_0.0")
    with pytest.raises(MeasureError, match="two model runs at tt, code 0"):
        model_records.corner_parameters(str(tmp_path), "tt")


def test_a_model_run_without_its_record_fails(tmp_path):
    corner_runs(tmp_path)
    (tmp_path / "spec" / "model" / "tt_code_2.0").mkdir()
    with pytest.raises(MeasureError, match="cannot read"):
        model_records.corner_parameters(str(tmp_path), "tt")


def test_sndr_plot_has_a_curve_per_gain(tmp_path, monkeypatch):
    """At gain 4 the charge noise reaches the output four times larger: 12 dB less where kT/C sets the SNDR."""
    for code in model_records.CODES:
        corner_runs(tmp_path, code=code, name=f"tt_code_{code}", noise_log="vn_hold_uv = 1\n", loop=one_pole(50e6))
    monkeypatch.setattr(model_records, "CORNERS", ("tt",))
    monkeypatch.setattr(model_records, "AMPLITUDES_V", np.array([0.01, 0.1]))
    monkeypatch.setattr(model_records, "RECORD_SAMPLES", 4096)
    table = model_records.sndr_plot(str(tmp_path), str(tmp_path / "sndr.png"))
    assert (tmp_path / "sndr.png").stat().st_size > 0
    assert sorted(table) == [("tt", 0), ("tt", 1), ("tt", 2)]
    for code, loss_db in [(1, 20 * math.log10(2)), (2, 20 * math.log10(4))]:
        assert np.subtract(table[("tt", 0)], table[("tt", code)]) == pytest.approx([loss_db] * 2, abs=0.3)
