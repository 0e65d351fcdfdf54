import json
import math
import subprocess

import numpy as np
import pytest

from rousehold import measure, model, model_bench, post
from rousehold.measure import MeasureError
from records import common_mode, two_pole, write, write_injections

NS = 1e-9
VDD = 1.8
FREQUENCIES = [10 * 10 ** (index / 20) for index in range(181)]


# the loop differs at each level, so a swap of levels moves a figure
LOOPS = {"0": two_pole(4e4, 1e3, 30e6), "1": two_pole(1e4, 1e3, 20e6), "-1": two_pole(2e4, 1e3, 25e6)}
GATES = {"0": (610.0, 615.0), "1": (880.0, 905.0), "-1": (700.0, 690.0)}
FIGURES = {
    "ota_step": {"slew_v_per_us": 35.0},
    "ota_ac": {"gain_db": 92.5, "gain_swing_db": 80.1},
    "phases": {"hold_delay_ns": 2.5},
    "capacitor": {"cs_pf": 1.02},
}
# four units a side, w and l unequal so that a swap shows
UNIT_LINES = "".join(f"xunit_{part}_{side} x{side} bot_{part}_{side} sky130_fd_pr__cap_mim_m3_1 w=11.1 l=10.8\n"
                     for side in "pn" for part in ("a", "b", "c1", "c2"))
NETLIST = (".subckt bias vdd vss\nxcramp xp vss sky130_fd_pr__cap_mim_m3_1 w=26 l=26\n.ends bias\n"
           ".subckt sample_hold vdd vss xp xn\n" + UNIT_LINES + ".ends sample_hold\n")
# the gain pins of each code, gain1 and gain0 as in benches/levels.inc
PINS = {0: (0.0, 0.0), 1: (VDD, 0.0), 2: (0.0, VDD), 3: (VDD, VDD)}
GAINS = {0: 1, 1: 2, 2: 4, 3: 4}


def write_hold_loop(folder, code=0):
    folder.mkdir()
    for level, loop in LOOPS.items():
        positive, negative = GATES[level]
        (folder / f"hold_loop_op_{level}.dat").write_text(
            f" vdd state vout top_error r_hold_p r_hold_n code0 code1\n"
            f" 1.8 1.8 {level} 0.002 {positive} {negative} {PINS[code][0]} {PINS[code][1]}\n")
        write_injections(folder, "hold_loop", level, FREQUENCIES, loop, 0.15)
        write_injections(folder, "hold_loop_cm", level, FREQUENCIES, common_mode(50.0, 20e3, 60e6), 0.3)


def write_hold(folder, name, sample, output, code=0):
    """One hold from 820 ns to the clock rise at 1270 ns, the output piecewise linear from the edge,
    the gain pins at the code."""
    folder.mkdir()

    # samples stay off the whole nanoseconds, where the clock crosses vdd/2, because post tells a
    # fall from a rise by the first sample after the crossing
    times = np.arange(0.1, 1275, 0.25) * NS
    clock = np.interp(times, np.array([0, 819.5, 820.5, 1269.5, 1270.5]) * NS, [VDD, VDD, 0.0, 0.0, VDD])
    vout = np.interp(times, *zip(*[(t * NS, v) for t, v in output]))
    code0, code1 = PINS[code]
    write(folder / name, {"time": times, "vout": vout, "clk": clock, "vin": np.full(times.size, sample),
                          "code0": np.full(times.size, code0), "code1": np.full(times.size, code1)})


def write_offset(folder, code=0):
    write_hold(folder, "offset.dat", 0.0, [(0, 0.0), (820, 0.0), (830, 0.8e-3)], code)


def write_step(folder, code=0):
    # a 1 V output from an input of 1 V over the gain; the output crosses the lower band edge,
    # 1.0005 V - 1 mV, at 920 ns: 100 ns after the edge
    write_hold(folder, "step.dat", 1.0 / GAINS[code], [(0, 0.0), (820, 0.0), (916, 0.9955), (921, 1.0005)], code)


@pytest.fixture
def corner(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_TEMP", "85")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    return tmp_path


def bench_runs(folder, monkeypatch, failing=None, code=0):
    """Canned block and step runs at a gain code in place of ngspice; the calls are kept by run name."""
    write_hold_loop(folder / "hold_loop", code)
    write_offset(folder / "offset", code)
    write_step(folder / "step", code)
    calls = {}

    def simulate(name, source, params=None):
        calls[name] = (source, params)
        if name == failing:
            raise MeasureError(f"{name}: ngspice failed (1): []")
        return dict(FIGURES.get(name, {})), str(folder / name)

    monkeypatch.setattr(model_bench, "simulate", simulate)
    return calls


def test_parameters_from_the_block_runs(corner, monkeypatch):
    bench_runs(corner, monkeypatch)
    values, blocks = model_bench.parameters(VDD, 0)
    final = [LOOPS["1"](f) for f in FREQUENCIES]
    assert values.temperature_k == pytest.approx(358.15)
    assert values.loop_frequency_hz == pytest.approx(FREQUENCIES, rel=1e-9)
    assert values.loop_gain == pytest.approx(final, rel=1e-6)
    assert values.loop_gain_zero == pytest.approx(abs(LOOPS["0"](FREQUENCIES[0])), rel=1e-6)
    assert values.loop_gain_full_scale == pytest.approx(abs(LOOPS["1"](FREQUENCIES[0])), rel=1e-6)
    assert values.hold_delay_s == pytest.approx(2.5e-9)
    assert values.hold_gate_ohm == 905.0
    assert values.slew_rate_v_per_s == pytest.approx(35e6)
    assert values.sampling_capacitance_f == pytest.approx(1.02e-12)
    assert values.offset_v == pytest.approx(0.8e-3, rel=1e-6)
    assert values.amplifier_noise_v == 0.0
    assert values.gain == 1
    assert blocks["dc_gain_db"] == 92.5 and blocks["dc_gain_swing_db"] == 80.1
    loop_figures = post.hold_loop(str(corner / "hold_loop"), VDD)
    assert blocks["ugf_diff_mhz"] == loop_figures["ugf_diff_mhz"] and blocks["pm_diff_deg"] == loop_figures["pm_diff_deg"]


def test_block_runs_take_the_cell_capacitor_and_hold_gate(corner, monkeypatch):
    calls = bench_runs(corner, monkeypatch)
    model_bench.parameters(VDD, 0)
    assert calls == {
        "hold_loop": ("benches/hold_loop.sp", {"code": 0}),
        "ota_step": ("benches/ota_step.sp", {"cf_w": 11.1, "cf_l": 10.8, "cf_units": 4, "cr_units": 0, "r_gate": 905.0}),
        "ota_ac": ("benches/ota_ac.sp", None),
        "phases": ("benches/phases.sp", {"code": 0}),
        "capacitor": ("benches/model/capacitor.sp", {"cs_w": 11.1, "cs_l": 10.8}),
        "offset": ("benches/offset.sp", {"code": 0}),
    }


@pytest.mark.parametrize("code, feedback_units", [(1, 2), (2, 1), (3, 1)])
def test_block_runs_at_a_gain_code(corner, monkeypatch, code, feedback_units):
    """Every deck that depends on the code gets it, and ota_step carries the hold circuit of its gain."""
    calls = bench_runs(corner, monkeypatch, code=code)
    values, _ = model_bench.parameters(VDD, code)
    assert values.gain == GAINS[code]
    assert {name: params for name, (_, params) in calls.items() if params and "code" in params} == {
        "hold_loop": {"code": code}, "phases": {"code": code}, "offset": {"code": code}}
    assert calls["ota_step"][1] == {"cf_w": 11.1, "cf_l": 10.8, "cf_units": feedback_units,
                                    "cr_units": 4 - feedback_units, "r_gate": 905.0}
    assert calls["ota_ac"][1] is None
    assert calls["capacitor"][1] == {"cs_w": 11.1, "cs_l": 10.8}


def test_offset_run_at_another_gain_fails(corner, monkeypatch):
    bench_runs(corner, monkeypatch, code=2)
    (corner / "offset" / "offset.dat").unlink()
    (corner / "offset").rmdir()
    write_offset(corner / "offset", code=0)
    with pytest.raises(MeasureError, match="offset: the gain pins give a gain of 1, not the 4 of code 2"):
        model_bench.parameters(VDD, 2)


def test_hold_loop_run_at_another_gain_fails(corner, monkeypatch):
    bench_runs(corner, monkeypatch, code=2)
    for record in (corner / "hold_loop").iterdir():
        record.unlink()
    (corner / "hold_loop").rmdir()
    write_hold_loop(corner / "hold_loop", code=1)
    with pytest.raises(MeasureError, match="hold_loop: the gain pins give a gain of 2, not the 4 of code 2"):
        model_bench.parameters(VDD, 2)


@pytest.mark.parametrize("predicted_ns, bias_pct", [(110.0, 10.0), (90.0, -10.0)])
def test_main_compares_model_and_transistor_settling(corner, monkeypatch, capsys, predicted_ns, bias_pct):
    bench_runs(corner, monkeypatch)
    prediction = model.Settling(delay_s=2.5e-9, slewing_s=30e-9, linear_s=(predicted_ns - 32.5) * NS,
                                linear_start_v=0.2)
    monkeypatch.setattr(model, "settling", lambda values: prediction)
    assert model_bench.main() == 0

    record = json.loads((corner / "model.json").read_text())
    figures = record["figures"]
    assert figures["settle_error_pct"] == pytest.approx(abs(bias_pct), rel=1e-9)
    assert figures["settle_bias_pct"] == pytest.approx(bias_pct, rel=1e-9)
    assert figures["t_settle_ns"] == pytest.approx(100.0, rel=1e-9)
    assert figures["t_settle_model_ns"] == pytest.approx(predicted_ns, rel=1e-9)
    assert figures["held_error_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0.8, rel=1e-6)
    assert figures["loop_gain_zero_db"] == pytest.approx(20 * math.log10(abs(LOOPS["0"](FREQUENCIES[0]))), abs=1e-6)
    assert figures["loop_gain_full_scale_db"] == pytest.approx(20 * math.log10(abs(LOOPS["1"](FREQUENCIES[0]))), abs=1e-6)
    assert record["vdd"] == VDD and record["step_record"] == str(corner / "step" / "step.dat")
    assert record["code"] == 0 and figures["code"] == 0 and figures["gain"] == 1
    assert record["parameters"]["gain"] == 1
    assert figures["cs_pf"] == pytest.approx(1.02) and figures["cf_pf"] == pytest.approx(1.02)

    printed = measure.printed_figures(capsys.readouterr().out.splitlines())
    assert set(printed) == set(figures)
    assert printed["settle_error_pct"] == pytest.approx(abs(bias_pct), rel=1e-5)
    assert printed["settle_bias_pct"] == pytest.approx(bias_pct, rel=1e-5)
    assert printed["r_hold_ohm"] == 905.0
    assert printed["t_delay_ns"] == pytest.approx(2.5, rel=1e-5)


def test_main_at_gain_four(corner, monkeypatch, capsys):
    """SIGNOFF_CODE=2 runs every deck at code 2 and judges a 1 V output step from a 0.25 V sample."""
    calls = bench_runs(corner, monkeypatch, code=2)
    monkeypatch.setenv("SIGNOFF_CODE", "2")
    assert model_bench.main() == 0
    assert calls["step"] == ("benches/model/step.sp", {"code": 2})
    assert calls["ota_step"][1]["cf_units"] == 1 and calls["ota_step"][1]["cr_units"] == 3

    figures = json.loads((corner / "model.json").read_text())["figures"]
    assert figures["code"] == 2 and figures["gain"] == 4
    assert figures["t_settle_ns"] == pytest.approx(100.0, rel=1e-9)
    assert figures["held_error_mv"] == pytest.approx(0.5, rel=1e-6)
    assert figures["cf_pf"] == pytest.approx(1.02 / 4)
    assert figures["gate_tau_ns"] == pytest.approx(905.0 * 1.02e-12 / 4 * 1e9)
    printed = measure.printed_figures(capsys.readouterr().out.splitlines())
    assert printed["code"] == 2 and printed["gain"] == 4


@pytest.mark.parametrize("text, code", [(None, 0), ("0", 0), ("1", 1), ("2", 2), ("3", 3), ("2.0", 2), (" 1 ", 1)])
def test_gain_code_from_the_environment(monkeypatch, text, code):
    if text is None:
        monkeypatch.delenv("SIGNOFF_CODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_CODE", text)
    assert model_bench.gain_code() == code


@pytest.mark.parametrize("text", ["4", "-1", "1.5", "two", "", "nan"])
def test_gain_code_out_of_range_fails(corner, monkeypatch, capsys, text):
    calls = bench_runs(corner, monkeypatch)
    monkeypatch.setenv("SIGNOFF_CODE", text)
    with pytest.raises(MeasureError, match="not a gain code from 0 to 3"):
        model_bench.gain_code()
    assert model_bench.main() != 0
    out, err = capsys.readouterr()
    assert out == "" and "not a gain code from 0 to 3" in err
    assert calls == {} and not (corner / "model.json").exists()


@pytest.mark.parametrize("failing", ["hold_loop", "phases", "offset", "step"])
def test_main_fails_without_figures_when_a_run_fails(corner, monkeypatch, capsys, failing):
    bench_runs(corner, monkeypatch, failing)
    assert model_bench.main() != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert f"model: {failing}: ngspice failed" in err
    assert not (corner / "model.json").exists()


def ngspice(log, returncode=0, calls=None):
    def run(command, cwd, stdout, stderr):
        if calls is not None:
            calls.append((command, cwd))
        stdout.write(log)
        return subprocess.CompletedProcess(command, returncode)
    return run


def test_simulate_returns_the_printed_figures(corner, monkeypatch):
    calls = []
    monkeypatch.setattr(subprocess, "run", ngspice("Note: no compatibility mode selected!\n"
                                                   "slew_v_per_us = 35.5\novershoot_pct = 4\n", calls=calls))
    figures, folder = model_bench.simulate("ota_step", "benches/ota_step.sp", {"r_gate": 905.0})
    assert figures == {"slew_v_per_us": 35.5, "overshoot_pct": 4.0}
    assert folder == str(corner / "ota_step")
    deck = corner / "ota_step" / "run.sp"
    assert calls == [(["ngspice", "-b", str(deck)], folder)]
    assert ".param r_gate=905.0" in deck.read_text().splitlines()


@pytest.mark.parametrize("log, returncode", [
    ("Error: unknown subckt: xsh sample_hold\nslew_v_per_us = 35.5\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\ntran simulation(s) aborted\n", 0),
    ("Error on line 12 or its substitute:\n", 0),
    ("slew_v_per_us = 35.5\n", 1),
])
def test_simulate_fails_on_an_ngspice_error(corner, monkeypatch, log, returncode):
    monkeypatch.setattr(subprocess, "run", ngspice(log, returncode))
    with pytest.raises(MeasureError, match="ota_step: ngspice failed"):
        model_bench.simulate("ota_step", "benches/ota_step.sp")


def test_main_fails_on_a_step_settled_at_the_hold_edge(corner, monkeypatch, capsys):
    bench_runs(corner, monkeypatch)
    (corner / "step" / "step.dat").unlink()
    (corner / "step").rmdir()
    write_hold(corner / "step", "step.dat", 1.0, [(0, 1.0005), (1275, 1.0005)])
    assert model_bench.main() != 0
    out, err = capsys.readouterr()
    assert out == "" and "within the band at the hold edge" in err
