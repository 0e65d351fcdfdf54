import argparse
import math
import os
import re
import sys

from rousehold import measure, post
from rousehold.measure import MeasureError

NS = 1e-9
HELD_ERROR_LIMIT = 2e-3
SETTLE_LIMIT = 200 * NS
HUB_DELAY = 20 * NS
HUB_TOLERANCE = 2 * NS
HOLD_LENGTH = 500 * NS
WAKE_INPUT_ERROR = 10e-3
FIGURE_LINE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = (\S+)$")


def wake_energy(folder, vdd):
    data = measure.read_table(os.path.join(folder, "wake_energy.dat"))
    times, current, vout, vin = measure.columns_of(data, "time", "isupply", "vout", "vin")
    enable = measure.crossing(times, measure.column(data, "en"), vdd / 2, 0.0, rising=True)
    ready = measure.crossing(times, measure.column(data, "ready"), vdd / 2, enable, rising=True)

    windows = post.hold_windows(times, measure.column(data, "clk"), vdd, enable)
    if len(windows) != 1:
        raise MeasureError(f"expected one hold after en, found {len(windows)}")
    edge, end = windows[0]
    delay = edge - ready
    if abs(delay - HUB_DELAY) > HUB_TOLERANCE:
        raise MeasureError(f"hold edge {delay / NS:.1f} ns after ready, the hub should give {HUB_DELAY / NS:.0f} ns")
    if end - edge < post.SETTLE_FINAL[1]:
        raise MeasureError("record ends before the hold has settled")

    final = post.steady(times, vout, edge + post.SETTLE_FINAL[0], edge + post.SETTLE_FINAL[1], "settled output")
    sample = post.steady(times, vin, enable, edge + post.SETTLE_FINAL[1], "input")
    if abs(final - sample) > WAKE_INPUT_ERROR:
        raise MeasureError(f"held {final:.4f} V from an input of {sample:.4f} V")
    wake = measure.settle_time(times, vout, enable, final, post.BAND, stop=edge + post.SETTLE_FINAL[1])
    if enable + wake < edge:
        raise MeasureError("output within the band before the hold edge")

    charge = measure.mean_over(times, current, enable, enable + wake) * wake
    if charge <= 0:
        raise MeasureError("no supply charge drawn during the wake")
    return {
        "t_wake_ns": wake / NS,
        "hold_delay_ns": delay / NS,
        "q_wake_pc": charge * 1e12,
        "e_wake_nj": vdd * charge * 1e9,
    }


def linear_range(folder, vdd):
    data = measure.read_table(os.path.join(folder, "linear_range.dat"))
    times, vout, vin, clock = measure.columns_of(data, "time", "vout", "vin", "clk")
    windows = post.hold_windows(times, clock, vdd)
    if len(windows) != 2:
        raise MeasureError(f"expected two hold phases, found {len(windows)}")

    # the output need not settle, since a clipped output still has a held error
    samples, errors = [], []
    for edge, end in windows:
        sample = post.steady(times, vin, edge - 50 * NS, edge + post.SETTLE_FINAL[1], "input around the hold edge")
        held = measure.mean_over(times, vout, end - post.HOLD_TAIL[0], end - post.HOLD_TAIL[1])
        samples.append(sample)
        errors.append(held - sample)

    amplitude = samples[0]
    if amplitude <= 0 or abs(samples[1] + amplitude) > 1e-3 * amplitude:
        raise MeasureError(f"expected a +amplitude and a -amplitude sample, found {samples[0]:.4f} and {samples[1]:.4f} V")
    return {
        "amplitude_v": amplitude,
        "error_positive_mv": errors[0] * 1e3,
        "error_negative_mv": errors[1] * 1e3,
        "held_error_mv": abs(post.worst(errors)) * 1e3,
    }


def track_time(folder, vdd):
    data = measure.read_table(os.path.join(folder, "track_time.dat"))
    times, vout, vin, clock = measure.columns_of(data, "time", "vout", "vin", "clk")
    windows = post.hold_windows(times, clock, vdd)
    if len(windows) != 2:
        raise MeasureError(f"expected two hold phases, found {len(windows)}")
    (first, first_end), (edge, end) = windows

    _, _, previous = post.sampled_hold(times, vout, vin, first, first_end)
    if abs(previous - 1.0) > 0.01:
        raise MeasureError(f"expected a +1 V sample first, found {previous:.4f} V")
    if abs(end - edge - HOLD_LENGTH) > 2 * NS:
        raise MeasureError(f"the hold after the track phase lasts {(end - edge) / NS:.0f} ns, not {HOLD_LENGTH / NS:.0f}")
    settle, held, sample = post.sampled_hold(times, vout, vin, edge, end)
    if abs(sample + 1.0) > 0.01:
        raise MeasureError(f"expected a -1 V sample after the track phase, found {sample:.4f} V")

    return {
        "track_ns": (edge - first_end) / NS,
        "residue_mv": measure.value_at(times, vout, edge) * 1e3,
        "t_settle_ns": settle / NS,
        "held_error_mv": abs(held - sample) * 1e3,
        "held_error_signed_mv": (held - sample) * 1e3,
    }


BENCHES = {"wake_energy": wake_energy, "linear_range": linear_range, "track_time": track_time}


def read_figures(path):
    """Figures of a post log, every line "name = number"."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path}: no figures")
    figures = {}
    for line in lines:
        match = FIGURE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: {line}")
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise MeasureError(f"{path}: {line}") from error
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {line}")
        figures[match.group(1)] = value
    return figures


def read_setting(folder, parameter):
    """Value of a swept parameter in the deck of one run folder of signoff sim."""
    deck = os.path.join(folder, "run.sp")
    try:
        with open(deck) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error}") from error

    # signoff sets the parameter before and after the deck, whose own default sits between
    values = [line.split("=", 1)[1] for line in lines if line.startswith(f".param {parameter}=")]
    if len(values) < 2 or values[0] != values[-1]:
        raise MeasureError(f"{deck}: no setting of {parameter} around the deck")
    try:
        return float(values[0])
    except ValueError as error:
        raise MeasureError(f"{deck}: {parameter} = {values[0]}") from error


def run_name(corner, parameter, value):
    """signoff sim's name for the run folder of one corner and setting."""
    return corner if parameter is None else f"{corner}_{parameter}_{float(value)}"


def linear_limit(points, limit=HELD_ERROR_LIMIT * 1e3):
    """Largest amplitude at which it and every smaller one meets the limit, and whether the sweep ends there.

    points are (amplitude, held error in mV), a missing error counting as a miss.
    """
    if not points:
        raise MeasureError("no amplitudes")
    points = sorted(points, key=lambda point: point[0])
    best = None
    for amplitude, error in points:
        if error is None or error > limit:
            break
        best = amplitude
    if best is None:
        raise MeasureError(f"the least amplitude, {points[0][0]:g} V, misses the held-error limit")
    return best, best == points[-1][0]


def least_track(points, settle_limit=SETTLE_LIMIT / NS, error_limit=HELD_ERROR_LIMIT * 1e3):
    """Least track time at which it and every longer one meets both limits, and whether the sweep ends there.

    points are (track time, settling time, held error), missing figures counting as a miss.
    """
    if not points:
        raise MeasureError("no track times")
    points = sorted(points, key=lambda point: point[0], reverse=True)
    best = None
    for track, settle, error in points:
        if settle is None or error is None or settle > settle_limit or error > error_limit:
            break
        best = track
    if best is None:
        raise MeasureError(f"the longest track time, {points[0][0]:g} ns, misses a limit")
    return best, best == points[-1][0]


class Run:
    def __init__(self, bench, corner, value, folder, figures=None, reason=""):
        self.bench, self.corner, self.value, self.folder = bench, corner, value, folder
        self.figures, self.reason = figures, reason

    def figure(self, name):
        return None if self.figures is None else self.figures[name]


SWEEPS = {
    "wake_energy": (None, None, 0.0, ("t_wake_ns", "hold_delay_ns", "q_wake_pc", "e_wake_nj")),
    "linear_range": ("amplitude", "amplitude_v", 0.005, ("amplitude_v", "held_error_mv")),
    "track_time": ("track_ns", "track_ns", 0.5, ("track_ns", "residue_mv", "t_settle_ns", "held_error_mv")),
}


def collect(root, bench, corners, values):
    """Every expected run of a bench, keyed by (corner, swept value); a run with no figures carries its reason."""
    parameter, measured, tolerance, names = SWEEPS[bench]
    base = os.path.join(root, bench, "spec", bench)
    runs = {}
    for corner in corners:
        for value in values:
            folder = os.path.join(base, run_name(corner, parameter, value))
            run = runs[(corner, value)] = Run(bench, corner, value, folder)
            if not os.path.isdir(folder):
                run.reason = "no run folder"
                continue
            try:
                if parameter and read_setting(folder, parameter) != value:
                    raise MeasureError(f"{parameter} is not {value:g} in run.sp")
                figures = read_figures(os.path.join(folder, "post.log"))
                missing = [figure for figure in names if figure not in figures]
                if missing:
                    raise MeasureError(f"no {', '.join(missing)} in post.log")
                if measured and abs(figures[measured] - value) > tolerance:
                    raise MeasureError(f"{measured} = {figures[measured]:g}, set to {value:g}")
                run.figures = figures
            except MeasureError as error:
                run.reason = str(error)
    return runs


def number(value):
    return f"{value:.4g}"


def energy_row(run):
    if run.figures is None:
        return "Energy of one wake", run.corner, None, run.reason, run.folder
    condition = (f"en to held output within 1 mV in {number(run.figure('t_wake_ns'))} ns, "
                 f"{number(run.figure('q_wake_pc'))} pC, hold edge {number(run.figure('hold_delay_ns'))} ns after ready")
    return "Energy of one wake", run.corner, f"{number(run.figure('e_wake_nj'))} nJ", condition, run.folder


def range_row(corner, runs, amplitudes):
    figure = "Linear differential output range"
    try:
        best, at_end = linear_limit([(value, runs[(corner, value)].figure("held_error_mv")) for value in amplitudes])
    except MeasureError as error:
        return figure, corner, None, str(error), runs[(corner, min(amplitudes))].folder
    run = runs[(corner, best)]
    condition = f"held error {number(run.figure('held_error_mv'))} mV"
    beyond = [value for value in sorted(amplitudes) if value > best]
    if beyond:
        after = runs[(corner, beyond[0])]
        missed = "no figure" if after.figures is None else f"{number(after.figure('held_error_mv'))} mV"
        condition += f", {number(beyond[0])} V gives {missed}"
    return figure, corner, f"{'at least ' if at_end else ''}{number(best)} V", condition, run.folder


def track_row(corner, runs, tracks):
    figure = "Least track time"
    points = [(value, runs[(corner, value)].figure("t_settle_ns"), runs[(corner, value)].figure("held_error_mv"))
              for value in tracks]
    try:
        best, at_end = least_track(points)
    except MeasureError as error:
        return figure, corner, None, str(error), runs[(corner, max(tracks))].folder
    run = runs[(corner, best)]
    condition = (f"-1 V hold after +1 V settles in {number(run.figure('t_settle_ns'))} ns, "
                 f"held error {number(run.figure('held_error_mv'))} mV, "
                 f"output {number(run.figure('residue_mv'))} mV at the hold edge")
    shorter = [value for value in sorted(tracks, reverse=True) if value < best]
    if shorter:
        after = runs[(corner, shorter[0])]
        missed = ("no figure" if after.figures is None else
                  f"{number(after.figure('t_settle_ns'))} ns and {number(after.figure('held_error_mv'))} mV")
        condition += f", {number(shorter[0])} ns gives {missed}"
    return figure, corner, f"{number(best)} ns{' or less' if at_end else ''}", condition, run.folder


def netlists(root, bench):
    """What signoff sim says it simulated as schematic, from the bench's log."""
    path = os.path.join(root, f"{bench}.log")
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    for line in lines:
        if line.startswith("Not a sign-off. ") and "; runs in " in line:
            return line[len("Not a sign-off. "):line.index("; runs in ")]
    raise MeasureError(f"{path}: signoff sim did not finish")


def summary_text(rows, runs, netlist):
    lines = ["# Characterisation", "", "Made by `make characterise`, outside CI. Netlists, as signoff sim reports them:", ""]
    lines += [f"- {bench}: {text}" for bench, text in netlist.items()]
    lines += ["", "| Figure | Corner | Value | Condition | Run |", "|---|---|---|---|---|"]
    for figure, corner, value, condition, folder in rows:
        lines.append(f"| {figure} | {corner} | {value or 'FAILED'} | {condition} | {folder} |")
    lines += ["", "## Runs", "", "| Bench | Corner | Setting | Figures | Run |", "|---|---|---|---|---|"]
    for run in runs:
        setting = "" if run.value is None else number(run.value)
        if run.figures is None:
            figures = f"FAILED: {run.reason}"
        else:
            figures = ", ".join(f"{name} = {number(value)}" for name, value in run.figures.items())
        lines.append(f"| {run.bench} | {run.corner} | {setting} | {figures} | {run.folder} |")
    return "\n".join(lines) + "\n"


def values_list(text):
    try:
        return [float(field) for field in text.split(",")]
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def summary(argv):
    parser = argparse.ArgumentParser(prog="python3 -m rousehold.characterise summary")
    parser.add_argument("root")
    parser.add_argument("--corners", required=True, type=lambda text: text.split(","))
    parser.add_argument("--amplitudes", required=True, type=values_list)
    parser.add_argument("--tracks", required=True, type=values_list)
    options = parser.parse_args(argv)

    energy = collect(options.root, "wake_energy", ["tt"], [None])
    ranges = collect(options.root, "linear_range", options.corners, options.amplitudes)
    tracking = collect(options.root, "track_time", options.corners, options.tracks)
    rows = [energy_row(energy[("tt", None)])]
    rows += [range_row(corner, ranges, options.amplitudes) for corner in options.corners]
    rows += [track_row(corner, tracking, options.tracks) for corner in options.corners]
    runs = [run for group in (energy, ranges, tracking) for run in group.values()]

    failed = []
    netlist = {}
    for bench in SWEEPS:
        try:
            netlist[bench] = netlists(options.root, bench)
        except MeasureError as error:
            netlist[bench] = f"FAILED: {error}"
            failed.append(str(error))

    path = os.path.join(options.root, "summary.md")
    with open(path, "w") as handle:
        handle.write(summary_text(rows, runs, netlist))
    print(f"wrote {path}")

    failed += [f"{run.bench} {run.corner} {'' if run.value is None else number(run.value)}: {run.reason}"
               for run in runs if run.figures is None]
    failed += [f"{figure} at {corner}: {condition}" for figure, corner, value, condition, _ in rows if value is None]
    for line in failed:
        print(f"failed: {line}", file=sys.stderr)
    return 1 if failed else 0


def main(argv):
    if len(argv) >= 2 and argv[1] == "summary":
        return summary(argv[2:])
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m rousehold.characterise {{{','.join(BENCHES)}}} | summary ROOT ...", file=sys.stderr)
        return 2
    return post.report(argv[1], BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
