import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rousehold import measure, model, post
from rousehold.measure import MeasureError

CORNERS = ("tt", "ss_cold", "ss_hot", "ss_hot_lowrc", "ff_hot")
# gain codes of make model: gains 1, 2 and 4
CODES = (0, 1, 2)
# output amplitudes, from 1 mV to the 1 V full scale
AMPLITUDES_V = np.logspace(-3, 0, 13) * model.FULL_SCALE_V
RECORD_SAMPLES = 8192


def figures_of(path):
    try:
        with open(path) as handle:
            return measure.printed_figures(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def model_record(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def model_runs(folder):
    """{(corner, code): name of the run's folder} of the model bench's runs in a signoff sim folder.

    signoff names a run's folder after its corner and conditions; the record names both, so no
    spelling of the folder is assumed. The noise bench's run at the same point has the same name.
    """
    root = os.path.join(folder, "spec", "model")
    try:
        names = sorted(os.listdir(root))
    except OSError as error:
        raise MeasureError(f"cannot read {root}: {error}") from error
    runs = {}
    for name in names:
        path = os.path.join(root, name, "model.json")
        record = model_record(path)
        if "corner" not in record or "code" not in record:
            raise MeasureError(f"{path} names no corner and gain code")
        point = (record["corner"], record["code"])
        if point in runs:
            raise MeasureError(f"two model runs at {point[0]}, code {point[1]}: {runs[point]} and {name}")
        runs[point] = name
    return runs


def corner_parameters(folder, corner, code=0):
    runs = model_runs(folder)
    if (corner, code) not in runs:
        raise MeasureError(f"no model run at {corner}, code {code}")
    name = runs[(corner, code)]
    path = os.path.join(folder, "spec", "model", name, "model.json")
    record = model_record(path)
    try:
        values = model.Parameters(loop_frequency_hz=np.array(record["loop_frequency_hz"]),
                                  loop_gain=np.array([complex(*pair) for pair in record["loop_gain"]]),
                                  **record["parameters"])
    except (KeyError, TypeError) as error:
        raise MeasureError(f"{path}: no model parameters ({error})") from error
    noise = figures_of(os.path.join(folder, "spec", "noise", name, "post.log"))
    if "vn_hold_uv" not in noise:
        raise MeasureError(f"{corner}, code {code}: the noise run printed no vn_hold_uv")
    if noise.get("gain") != values.gain:
        raise MeasureError(f"{corner}, code {code}: the noise run is at gain {noise.get('gain')}, the model at {values.gain:g}")
    values.amplifier_noise_v = noise["vn_hold_uv"] * 1e-6
    return values, record


def transistor_error(record):
    data = measure.read_table(record["step_record"])
    times, vout = np.array(data["time"]), np.array(data["vout"])
    edge, _ = post.hold_windows(data["time"], data["clk"], record["vdd"])[0]
    final = measure.mean_over(data["time"], data["vout"], edge + post.SETTLE_FINAL[0], edge + post.SETTLE_FINAL[1])
    after = times >= edge
    return times[after] - edge, np.abs(vout[after] - final)


def settling_plot(folder, path):
    figure, axes = plt.subplots(figsize=(7, 4.2))
    for corner, colour in zip(CORNERS, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        values, record = corner_parameters(folder, corner, 0)
        since, error = transistor_error(record)
        axes.semilogy(since * 1e9, np.maximum(error, 1e-7), color=colour, label=f"{corner} transistors")
        times = np.linspace(0, 200e-9, 2001)
        modelled = np.abs(model.FULL_SCALE_V - model.step_waveform(values, times))
        axes.semilogy(times * 1e9, np.maximum(modelled, 1e-7), color=colour, linestyle="--", label=f"{corner} model")
    axes.axhline(model.BAND_V, color="black", linewidth=0.8)
    axes.set_xlim(0, 200)
    axes.set_ylim(1e-5, 2)
    axes.set_xlabel("time after the clk edge (ns)")
    axes.set_ylabel("|error| of a 1 V step (V)")
    axes.set_title("Settling at gain 1, model (dashed) and extracted-ota transistors, make model", fontsize=9)
    axes.legend(fontsize=6, ncol=2)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def sndr_plot(folder, path):
    """One curve a gain: the least SNDR of the five corners at each amplitude, their spread shaded."""
    figure, axes = plt.subplots(figsize=(6, 4))
    table = {}
    for code, colour in zip(CODES, plt.rcParams["axes.prop_cycle"].by_key()["color"]):
        curves = []
        for corner in CORNERS:
            values, _ = corner_parameters(folder, corner, code)
            table[(corner, code)] = model.sndr_against_amplitude(values, AMPLITUDES_V, RECORD_SAMPLES)
            curves.append(table[(corner, code)])
        fraction = AMPLITUDES_V / model.FULL_SCALE_V
        axes.fill_between(fraction, np.min(curves, axis=0), np.max(curves, axis=0), color=colour, alpha=0.2, linewidth=0)
        axes.semilogx(fraction, np.min(curves, axis=0), marker=".", color=colour, label=f"gain {values.gain:g}")
    axes.set_xlabel("differential output amplitude (fraction of the 1 V full scale)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"SNDR of {RECORD_SAMPLES}-sample coherent records, model, make model:\n"
                   "least of the five corners, their spread shaded", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    return table


def bode_plot(folder, path):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        values, _ = corner_parameters(folder, corner, 0)
        loop = values.loop_gain
        magnitude.semilogx(values.loop_frequency_hz, 20 * np.log10(np.abs(loop)), label=corner)
        phase.semilogx(values.loop_frequency_hz, np.degrees(np.unwrap(np.angle(loop))), label=corner)
    magnitude.set_ylabel("|T| (dB)")
    magnitude.set_ylim(-40, 110)
    phase.set_ylabel("phase of T (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.set_ylim(-360, 10)
    magnitude.set_title("Differential hold loop at +1 V and gain 1, extracted ota, make model", fontsize=9)
    magnitude.legend(fontsize=7)
    for axes in (magnitude, phase):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def summary(folder, sndr_table, path):
    lines = ["| corner | gain | model (ns) | transistors (ns) | error (%) | delay (ns) | slewing (ns) | linear (ns) | "
             "slew rate (V/us) | gain error at 1 V (uV) | sampled noise (uV) | SNDR at 1 V (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for code in CODES:
        for corner in CORNERS:
            values, record = corner_parameters(folder, corner, code)
            figures = record["figures"]
            lines.append(f"| {corner} | {values.gain:g} | {figures['t_settle_model_ns']:.1f} | {figures['t_settle_ns']:.1f} | "
                         f"{figures['settle_bias_pct']:+.1f} | {figures['t_delay_ns']:.1f} | {figures['t_slew_ns']:.1f} | "
                         f"{figures['t_linear_ns']:.1f} | {figures['slew_v_per_us']:.1f} | "
                         f"{figures['gain_error_model_uv']:.0f} | {model.differential_noise(values) * 1e6:.0f} | "
                         f"{sndr_table[(corner, code)][-1]:.1f} |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rousehold.model_records RUN_FOLDER FIGURE_FOLDER", file=sys.stderr)
        return 2
    folder, figures = argv[1], argv[2]
    try:
        settling_plot(folder, os.path.join(figures, "model_settling.png"))
        table = sndr_plot(folder, os.path.join(figures, "model_sndr.png"))
        bode_plot(folder, os.path.join(figures, "hold_loop_bode.png"))
        summary(folder, table, os.path.join(folder, "summary.md"))
    except (MeasureError, OSError, KeyError, IndexError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
