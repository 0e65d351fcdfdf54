import math

import pytest

from rousehold import characterise
from rousehold.measure import MeasureError

NS = 1e-9
VDD = 1.8
STEP = 0.25 * NS


def write(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


def grid(stop):
    return [index * STEP for index in range(int(round(stop / STEP)) + 1)]


def level(t, falls, rises):
    events = sorted([(fall, 0.0) for fall in falls] + [(rise, VDD) for rise in rises])
    value = VDD
    for when, setting in events:
        if t >= when:
            value = setting
    return value


def wake_record(tau=20 * NS, current=1e-3, delay=20 * NS, final=1.0, held=1.0):
    enable, ready, stop = 50 * NS, 450 * NS, 1000 * NS
    edge = ready + delay
    times = grid(stop)
    record = {"time": times, "isupply": [], "en": [], "ready": [], "clk": [], "vout": [], "vin": []}
    for t in times:
        record["isupply"].append(current if t >= enable else 1e-9)
        record["en"].append(VDD if t >= enable else 0.0)
        record["ready"].append(VDD if t >= ready else 0.0)
        record["clk"].append(level(t, (edge,), (stop - 5 * NS,)))
        record["vout"].append(held * (1 - math.exp(-(t - edge) / tau)) if t >= edge else 0.0)
        record["vin"].append(final)
    return record, enable, edge


@pytest.mark.parametrize("tau", [10 * NS, 20 * NS])
def test_wake_energy_of_known_record(tmp_path, tau):
    record, enable, edge = wake_record(tau=tau)
    write(tmp_path / "wake_energy.dat", record)
    figures = characterise.wake_energy(str(tmp_path), VDD)
    wake = edge - enable + tau * math.log(1000)
    assert figures["t_wake_ns"] == pytest.approx(wake / NS, rel=2e-3)
    assert figures["hold_delay_ns"] == pytest.approx(20, abs=0.3)
    assert figures["q_wake_pc"] == pytest.approx(1e-3 * wake * 1e12, rel=3e-3)
    assert figures["e_wake_nj"] == pytest.approx(VDD * 1e-3 * wake * 1e9, rel=3e-3)


def test_wake_energy_rejects_a_late_hub(tmp_path):
    record, _, _ = wake_record(delay=40 * NS)
    write(tmp_path / "wake_energy.dat", record)
    with pytest.raises(MeasureError, match="after ready"):
        characterise.wake_energy(str(tmp_path), VDD)


def test_wake_energy_rejects_an_output_off_the_input(tmp_path):
    record, _, _ = wake_record(held=-1.0)
    write(tmp_path / "wake_energy.dat", record)
    with pytest.raises(MeasureError):
        characterise.wake_energy(str(tmp_path), VDD)


@pytest.mark.parametrize("missing", ["isupply", "ready", "vin"])
def test_wake_energy_needs_every_vector(tmp_path, missing):
    record, _, _ = wake_record()
    del record[missing]
    write(tmp_path / "wake_energy.dat", record)
    with pytest.raises(MeasureError, match=missing):
        characterise.wake_energy(str(tmp_path), VDD)


def range_record(amplitude, errors, tau=10 * NS):
    falls, rises, stop = (820 * NS, 1820 * NS), (1320 * NS, 2320 * NS), 2325 * NS
    times = grid(stop)
    record = {"time": times, "vout": [], "clk": [], "vin": []}
    for t in times:
        record["clk"].append(level(t, falls, rises))
        if t < 1270 * NS:
            record["vin"].append(amplitude)
        elif t < 2270 * NS:
            record["vin"].append(-amplitude)
        else:
            record["vin"].append(amplitude)
        if falls[0] <= t < rises[0]:
            target, edge = amplitude + errors[0], falls[0]
        elif t >= falls[1]:
            target, edge = -amplitude + errors[1], falls[1]
        else:
            target, edge = None, None
        record["vout"].append(0.0 if target is None else target * (1 - math.exp(-(t - edge) / tau)))
    return record


@pytest.mark.parametrize("errors", [(0.4e-3, -2.5e-3), (-2.5e-3, 0.4e-3), (2.5e-3, -0.4e-3)])
def test_linear_range_takes_the_larger_error(tmp_path, errors):
    write(tmp_path / "linear_range.dat", range_record(1.2, errors))
    figures = characterise.linear_range(str(tmp_path), VDD)
    assert figures["amplitude_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["error_positive_mv"] == pytest.approx(errors[0] * 1e3, abs=0.01)
    assert figures["error_negative_mv"] == pytest.approx(errors[1] * 1e3, abs=0.01)
    assert figures["held_error_mv"] == pytest.approx(2.5, abs=0.01)


def test_linear_range_rejects_a_one_sided_input(tmp_path):
    record = range_record(1.0, (0.0, 0.0))
    record["vin"] = [abs(value) for value in record["vin"]]
    write(tmp_path / "linear_range.dat", record)
    with pytest.raises(MeasureError):
        characterise.linear_range(str(tmp_path), VDD)


def track_record(track, tau=12 * NS, residue=0.1, error=0.0, hold=500 * NS):
    first, rise = 820 * NS, 1320 * NS
    edge, stop = rise + track, 1930 * NS
    times = grid(stop)
    record = {"time": times, "vout": [], "clk": [], "vin": []}
    for t in times:
        record["clk"].append(level(t, (first, edge), (rise, edge + hold)))
        record["vin"].append(1.0 if t < 1270 * NS else -1.0)
        if first <= t < rise:
            record["vout"].append(1.0 - math.exp(-(t - first) / tau))
        elif rise <= t < edge:
            record["vout"].append(residue)
        elif t >= edge:
            final = -1.0 + error
            record["vout"].append(final + (residue - final) * math.exp(-(t - edge) / tau))
        else:
            record["vout"].append(0.0)
    return record


@pytest.mark.parametrize("tau", [8 * NS, 16 * NS])
def test_track_time_of_known_record(tmp_path, tau):
    write(tmp_path / "track_time.dat", track_record(20 * NS, tau=tau, residue=0.1, error=1.5e-3))
    figures = characterise.track_time(str(tmp_path), VDD)
    assert figures["track_ns"] == pytest.approx(20, abs=0.3)
    assert figures["residue_mv"] == pytest.approx(100, abs=0.5)
    step = 0.1 - (-1.0 + 1.5e-3)
    assert figures["t_settle_ns"] == pytest.approx(tau * math.log(step / 1e-3) / NS, rel=5e-3)
    assert figures["held_error_signed_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["held_error_mv"] == pytest.approx(1.5, abs=0.01)


def test_track_time_rejects_a_hold_cut_short(tmp_path):
    record = track_record(20 * NS)
    stop = next(index for index, t in enumerate(record["time"]) if t > 1700 * NS)
    write(tmp_path / "track_time.dat", {name: values[:stop] for name, values in record.items()})
    with pytest.raises(MeasureError):
        characterise.track_time(str(tmp_path), VDD)


def test_track_time_needs_a_full_hold(tmp_path):
    write(tmp_path / "track_time.dat", track_record(20 * NS, hold=480 * NS))
    with pytest.raises(MeasureError, match="lasts 480 ns"):
        characterise.track_time(str(tmp_path), VDD)


def test_track_time_rejects_a_garbled_record(tmp_path):
    (tmp_path / "track_time.dat").write_text(" time vout clk vin\n 0 0 1.8 1\n 1e-9 0 x 1\n")
    with pytest.raises(MeasureError):
        characterise.track_time(str(tmp_path), VDD)


@pytest.mark.parametrize("points", [
    [(0.8, 0.3), (1.0, 0.5), (1.1, 0.9), (1.2, 1.9), (1.3, 2.4), (1.4, 1.5)],
    [(1.4, 1.5), (1.3, 2.4), (1.2, 1.9), (1.1, 0.9), (1.0, 0.5), (0.8, 0.3)],
])
def test_linear_limit_stops_at_the_first_miss(points):
    assert characterise.linear_limit(points) == (1.2, False)


def test_linear_limit_reaches_the_end_of_the_sweep():
    assert characterise.linear_limit([(1.0, 1.0), (0.8, 0.5)]) == (1.0, True)
    assert characterise.linear_limit([(0.8, 0.5), (1.0, None)]) == (0.8, False)


def test_linear_limit_fails_without_a_met_amplitude():
    with pytest.raises(MeasureError):
        characterise.linear_limit([(0.8, 2.1), (1.0, 0.5)])
    with pytest.raises(MeasureError):
        characterise.linear_limit([])


@pytest.mark.parametrize("points", [
    [(15, 150, 2.5), (20, 210, 0.5), (30, 120, 0.8), (50, 100, 0.4), (100, 90, 0.3)],
    [(100, 90, 0.3), (50, 100, 0.4), (30, 120, 0.8), (20, 210, 0.5), (15, 150, 2.5)],
])
def test_least_track_stops_at_the_first_miss(points):
    assert characterise.least_track(points) == (30, False)


def test_least_track_takes_either_limit():
    assert characterise.least_track([(100, 90, 0.3), (50, 90, 2.1)]) == (100, False)
    assert characterise.least_track([(100, 90, 0.3), (50, 201, 0.3)]) == (100, False)
    assert characterise.least_track([(100, 90, 0.3), (50, None, None)]) == (100, False)
    assert characterise.least_track([(100, 90, 0.3), (50, 199, 1.9)]) == (50, True)


def test_least_track_fails_when_the_longest_misses():
    with pytest.raises(MeasureError):
        characterise.least_track([(100, 250, 0.3), (50, 90, 0.3)])
    with pytest.raises(MeasureError):
        characterise.least_track([])


def test_figures_of_a_post_log(tmp_path):
    (tmp_path / "post.log").write_text("t_settle_ns = 80.5\nheld_error_mv = -0.25\n")
    assert characterise.read_figures(str(tmp_path / "post.log")) == {"t_settle_ns": 80.5, "held_error_mv": -0.25}


@pytest.mark.parametrize("text", ["", "track_time: expected two hold phases, found 1\n", "t_settle_ns = nan\n",
                                  "t_settle_ns = 8O\n"])
def test_garbled_post_log_fails(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasureError):
        characterise.read_figures(str(tmp_path / "post.log"))
    with pytest.raises(MeasureError):
        characterise.read_figures(str(tmp_path / "absent.log"))


def run_folder(base, bench, corner, parameter, value, post_log, setting=None):
    folder = base / bench / "spec" / bench / f"{corner}_{parameter}_{value}"
    folder.mkdir(parents=True)
    setting = value if setting is None else setting
    (folder / "run.sp").write_text(f"* run at ss, 1.62 V, 85 C, res low, cap low\n.param vdd=1.62\n"
                                   f".param {parameter}={setting}\nheld error\n.param {parameter}=1\n"
                                   f".end\n.param {parameter}={setting}\n")
    if post_log is not None:
        (folder / "post.log").write_text(post_log)
    return folder


def test_collect_marks_missing_and_mislabelled_runs(tmp_path):
    run_folder(tmp_path, "linear_range", "tt", "amplitude", 1.0, "amplitude_v = 1\nheld_error_mv = 0.5\n")
    run_folder(tmp_path, "linear_range", "tt", "amplitude", 1.2, "amplitude_v = 1.1\nheld_error_mv = 0.5\n")
    run_folder(tmp_path, "linear_range", "ss_hot_lowrc", "amplitude", 1.0, None)
    run_folder(tmp_path, "linear_range", "ss_hot", "amplitude", 1.0, "amplitude_v = 1\nheld_error_mv = 0.5\n", setting=1.2)
    runs = characterise.collect(str(tmp_path), "linear_range", ["tt", "ss_hot_lowrc", "ss_hot"], [1.0, 1.2])
    assert runs[("tt", 1.0)].figure("held_error_mv") == 0.5
    assert runs[("tt", 1.0)].folder.endswith("linear_range/spec/linear_range/tt_amplitude_1.0")
    assert "set to 1.2" in runs[("tt", 1.2)].reason
    assert runs[("ss_hot_lowrc", 1.0)].figures is None and "post.log" in runs[("ss_hot_lowrc", 1.0)].reason
    assert runs[("ss_hot_lowrc", 1.2)].reason == "no run folder"
    assert "run.sp" in runs[("ss_hot", 1.0)].reason


def test_summary_fails_on_a_missing_run(tmp_path, capsys):
    run_folder(tmp_path, "linear_range", "tt", "amplitude", 1.0, "amplitude_v = 1\nheld_error_mv = 0.5\n")
    code = characterise.main(["characterise", "summary", str(tmp_path), "--corners", "tt",
                              "--amplitudes", "1.0", "--tracks", "100"])
    assert code == 1
    text = (tmp_path / "summary.md").read_text()
    assert "| Linear differential output range | tt | at least 1 V |" in text
    assert "FAILED" in text


def test_main_fails_without_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert characterise.main(["characterise", "track_time"]) == 1
    assert characterise.main(["characterise", "track_hold"]) == 2


def test_netlists_from_the_sim_log(tmp_path):
    (tmp_path / "track_time.log").write_text("track_time tt track_ns=15.0: track_ns=15\n"
                                             "Not a sign-off. Schematic of bias, sample_hold; runs in build/x/spec\n")
    assert characterise.netlists(str(tmp_path), "track_time") == "Schematic of bias, sample_hold"
    (tmp_path / "linear_range.log").write_text("SIGNOFF ERROR: the deck of bench linear_range never uses {amplitude}\n")
    with pytest.raises(MeasureError):
        characterise.netlists(str(tmp_path), "linear_range")
    with pytest.raises(MeasureError):
        characterise.netlists(str(tmp_path), "wake_energy")
