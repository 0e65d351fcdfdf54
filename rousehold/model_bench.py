import json
import os
import re
import subprocess
import sys

import numpy as np

from rousehold import measure, model, post
from rousehold.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIBRARY = ("bias", "ota", "sample_hold", "ota_stage1", "ota_stage2", "cmfb", "clock_phases")
LIBRARY_INCLUDE = re.compile(r"^\.include\s+\S*cells/(%s)\.spice\s*$" % "|".join(LIBRARY), re.IGNORECASE)
RELATIVE_INCLUDE = re.compile(r"^\.include\s+([^/\s]\S*)\s*$", re.IGNORECASE)
SPICE_ERROR = re.compile(r"^(error|fatal)\b|simulation\(s\) aborted|no such vector|is not available", re.IGNORECASE)

BLOCK_RUNS = {
    "ota_ac": "benches/ota_ac.sp",
    "ota_step": "benches/ota_step.sp",
    "phases": "benches/phases.sp",
    "hold_loop": "benches/hold_loop.sp",
    "capacitor": "benches/model/capacitor.sp",
    "offset": "benches/offset.sp",
}
STEP_RUN = "benches/model/step.sp"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def extracted_cells(netlist):
    with open(netlist) as handle:
        return set(re.findall(r"^\* (\w+), extracted\b", handle.read(), re.MULTILINE))


def project_lines(source):
    """Lines of a project file and of the project files that it includes."""
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    everything = list(lines)
    for line in lines:
        relative = RELATIVE_INCLUDE.match(line)
        if relative and not LIBRARY_INCLUDE.match(line) and os.path.exists(os.path.join(ROOT, relative.group(1))):
            everything += project_lines(relative.group(1))
    return everything


def flattened_probes(lines, everything, cells):
    """Inner nets of an extracted cell lose their hierarchy: xota.xcmfb.mid becomes xota.xcmfb_mid."""
    instances = {line.split()[0].lower() for line in everything
                 if line[:1].lower() == "x" and len(line.split()) > 1 and line.split()[-1] in cells}
    if not instances:
        return lines
    pattern = re.compile(r"\b(%s)\.((?:\w+\.)+\w+)" % "|".join(sorted(instances)), re.IGNORECASE)
    return [pattern.sub(lambda match: match.group(1) + "." + match.group(2).replace(".", "_"), line) for line in lines]


def deck_for(source, header, netlist, params=None):
    """A bench deck with the corner's header and netlist in place of its own library cells."""
    with open(os.path.join(ROOT, source)) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if LIBRARY_INCLUDE.match(line):
            continue
        relative = RELATIVE_INCLUDE.match(line)
        body.append(f".include {os.path.join(ROOT, relative.group(1))}" if relative else line)
    body = flattened_probes(body, project_lines(source), extracted_cells(netlist))

    # settings go after the deck's own defaults, because ngspice keeps the last .param of a name
    ends = [index for index, line in enumerate(body) if line.strip().lower() == ".end"]
    at = ends[-1] if ends else len(body)
    body[at:at] = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, source, params=None):
    """Run one deck in its own folder under the run folder and return its figures and folder."""
    folder = os.path.join(environment("SIGNOFF_DIR"), name)
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(deck_for(source, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), params))
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read().splitlines()
    failures = [line for line in text if SPICE_ERROR.search(line.strip())]
    if done.returncode != 0 or failures:
        raise MeasureError(f"{name}: ngspice failed ({done.returncode}): {failures[:3]}")
    return measure.printed_figures(text), folder


def figure(figures, name, run):
    if name not in figures:
        raise MeasureError(f"{run} printed no {name}")
    return figures[name]


def loop_gain(folder, level):
    frequencies, loop = post.loop_gain(folder, level)
    return np.array(frequencies), np.array(loop)


def sampling_capacitor(netlist):
    """Width and length of the sampling capacitor xcsp in the sample_hold cell.

    The same MIM is the feedback capacitor in hold.
    """
    with open(netlist) as handle:
        for line in handle:
            if line.lower().startswith("xcsp "):
                sizes = dict(re.findall(r"(\w+)=([\d.]+)", line))
                if "w" in sizes and "l" in sizes:
                    return float(sizes["w"]), float(sizes["l"])
    raise MeasureError("no sampling capacitor xcsp in the netlist")


def parameters(vdd):
    """Block runs at this corner, and the model's parameters from them."""
    _, loop_folder = simulate("hold_loop", BLOCK_RUNS["hold_loop"])
    loop_figures = post.hold_loop(loop_folder, vdd)
    width, length = sampling_capacitor(environment("SIGNOFF_NETLIST"))

    # the step run loads the ota with the cell's own capacitor and hold gate
    step_settings = {"cf_w": width, "cf_l": length, "r_gate": loop_figures["r_hold_ohm"]}
    ota_step, _ = simulate("ota_step", BLOCK_RUNS["ota_step"], step_settings)
    ota_ac, _ = simulate("ota_ac", BLOCK_RUNS["ota_ac"])
    phases, _ = simulate("phases", BLOCK_RUNS["phases"])
    capacitor, _ = simulate("capacitor", BLOCK_RUNS["capacitor"], {"cs_w": width, "cs_l": length})
    _, offset_folder = simulate("offset", BLOCK_RUNS["offset"])

    frequency, final_loop = loop_gain(loop_folder, "1")
    _, zero_loop = loop_gain(loop_folder, "0")
    values = model.Parameters(
        temperature_k=float(environment("SIGNOFF_TEMP")) + 273.15,
        loop_frequency_hz=frequency,
        loop_gain=final_loop,
        loop_gain_zero=abs(zero_loop[0]),
        loop_gain_full_scale=abs(final_loop[0]),
        hold_delay_s=figure(phases, "hold_delay_ns", "phases") * 1e-9,
        hold_gate_ohm=loop_figures["r_hold_ohm"],
        slew_rate_v_per_s=figure(ota_step, "slew_v_per_us", "ota_step") * 1e6,
        sampling_capacitance_f=figure(capacitor, "cs_pf", "capacitor") * 1e-12,
        offset_v=figure(post.offset(offset_folder, vdd), "offset_mv", "offset") * 1e-3,
    )
    blocks = {
        "dc_gain_db": figure(ota_ac, "gain_db", "ota_ac"),
        "dc_gain_swing_db": figure(ota_ac, "gain_swing_db", "ota_ac"),
        "ugf_diff_mhz": loop_figures["ugf_diff_mhz"],
        "pm_diff_deg": loop_figures["pm_diff_deg"],
    }
    return values, blocks


def transistor_step(vdd):
    """Settling of the whole driver's first hold after wake, with a 1 V sample."""
    _, folder = simulate("step", STEP_RUN)
    data = measure.read_table(os.path.join(folder, "step.dat"))
    windows = post.hold_windows(data["time"], data["clk"], vdd)
    if len(windows) != 1:
        raise MeasureError(f"step: expected one hold phase, found {len(windows)}")
    settle, held, sample = post.sampled_hold(data["time"], data["vout"], data["vin"], *windows[0])
    if abs(sample - model.FULL_SCALE_V) > 0.01:
        raise MeasureError(f"step: sampled {sample:.3f} V, not a 1 V step")
    return settle, held - sample, folder


def main():
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        values, blocks = parameters(vdd)
        predicted = model.settling(values)
        settle, held_error, step_folder = transistor_step(vdd)
        if settle <= 0:
            raise MeasureError("step: the output is within the band at the hold edge")
    except (ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    error_pct = 100 * (predicted.total_s - settle) / settle
    figures = {
        "settle_error_pct": abs(error_pct),
        "settle_bias_pct": error_pct,
        "t_settle_model_ns": predicted.total_s * 1e9,
        "t_settle_ns": settle * 1e9,
        "t_delay_ns": predicted.delay_s * 1e9,
        "t_slew_ns": predicted.slewing_s * 1e9,
        "t_linear_ns": predicted.linear_s * 1e9,
        "linear_start_mv": predicted.linear_start_v * 1e3,
        "slew_v_per_us": values.slew_rate_v_per_s * 1e-6,
        "r_hold_ohm": values.hold_gate_ohm,
        "gate_tau_ns": model.gate_time_constant(values) * 1e9,
        "cs_pf": values.sampling_capacitance_f * 1e12,
        "loop_gain_zero_db": 20 * np.log10(values.loop_gain_zero),
        "loop_gain_full_scale_db": 20 * np.log10(values.loop_gain_full_scale),
        "gain_error_model_uv": model.gain_error(values, model.FULL_SCALE_V) * 1e6,
        "held_error_mv": held_error * 1e3,
        "offset_mv": values.offset_v * 1e3,
        "kt_c_uv": model.differential_noise(values) * 1e6,
        **blocks,
    }
    record = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "vdd": vdd,
        "figures": figures,
        "parameters": {name: value for name, value in vars(values).items() if not isinstance(value, np.ndarray)},
        "loop_frequency_hz": values.loop_frequency_hz.tolist(),
        "loop_gain": [[value.real, value.imag] for value in values.loop_gain],
        "step_record": os.path.join(step_folder, "step.dat"),
    }
    with open(os.path.join(environment("SIGNOFF_DIR"), "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
