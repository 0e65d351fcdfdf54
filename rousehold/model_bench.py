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

# gain of each code on gain1 and gain0, as benches/levels.inc sets it
GAINS = {0: 1, 1: 2, 2: 4, 3: 4}
# sampling capacitor units a side in the sample_hold cell; gain g feeds back UNITS / g of them
UNITS = 4
MIM = "sky130_fd_pr__cap_mim_m3_1"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set")
    return value


def gain_code():
    """The run's gain code, from SIGNOFF_CODE: 0 where the row sets none, else 0 to 3."""
    text = os.environ.get("SIGNOFF_CODE")
    if text is None:
        return 0
    try:
        code = float(text)
    except ValueError:
        code = None
    if code not in GAINS:
        raise MeasureError(f"SIGNOFF_CODE is {text!r}, not a gain code from 0 to 3")
    return int(code)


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


def subcircuit_lines(netlist, name):
    """Lines of one subcircuit of a netlist, continuations joined and inline comments left out."""
    with open(netlist) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
        elif inside and words and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(re.split(r"\s\$", line)[0])
    raise MeasureError(f"no complete {name} subcircuit in the netlist")


def sampling_units(netlist):
    """Width and length of the sampling capacitor units of the sample_hold cell.

    They are the cell's MIMs with the top plate on xp or xn, UNITS a side and all of one size, because
    the hold circuit at each gain is counted in units: the feedback parts' units carry the output.
    """
    sides = {"xp": [], "xn": []}
    for line in subcircuit_lines(netlist, "sample_hold"):
        words = line.split()
        if len(words) > 3 and words[0][:1].lower() == "x" and words[3].lower() == MIM and words[1].lower() in sides:
            sizes = {name.lower(): value for name, value in re.findall(r"\b([wl])=(\d+(?:\.\d*)?)(?=\s|$)", line, re.I)}
            if set(sizes) != {"w", "l"}:
                raise MeasureError(f"sampling unit {words[0]} has no plain w and l: {line.strip()}")
            sides[words[1].lower()].append((float(sizes["w"]), float(sizes["l"])))
    for top, units in sides.items():
        if len(units) != UNITS:
            raise MeasureError(f"the sample_hold cell has {len(units)} sampling units on {top}, not {UNITS}")
    sizes = set(sides["xp"] + sides["xn"])
    if len(sizes) != 1:
        raise MeasureError(f"the sampling units differ in size: {sorted(sizes)}")
    return sizes.pop()


def parameters(vdd, code):
    """Block runs at this corner and gain code, and the model's parameters from them."""
    gain = GAINS[code]
    _, loop_folder = simulate("hold_loop", BLOCK_RUNS["hold_loop"], {"code": code})
    loop_figures = post.hold_loop(loop_folder, vdd)
    if loop_figures["gain"] != gain:
        raise MeasureError(f"hold_loop: the gain pins give a gain of {loop_figures['gain']:g}, not the {gain} of code {code}")
    width, length = sampling_units(environment("SIGNOFF_NETLIST"))

    # the step run loads the ota as the cell does in hold at this gain: the feedback units from each
    # output to the opposite input through the feedback parts' hold gates, the other units to ground
    feedback_units = UNITS // gain
    step_settings = {"cf_w": width, "cf_l": length, "cf_units": feedback_units,
                     "cr_units": UNITS - feedback_units, "r_gate": loop_figures["r_hold_ohm"]}
    ota_step, _ = simulate("ota_step", BLOCK_RUNS["ota_step"], step_settings)
    ota_ac, _ = simulate("ota_ac", BLOCK_RUNS["ota_ac"])
    phases, _ = simulate("phases", BLOCK_RUNS["phases"], {"code": code})
    capacitor, _ = simulate("capacitor", BLOCK_RUNS["capacitor"], {"cs_w": width, "cs_l": length})
    _, offset_folder = simulate("offset", BLOCK_RUNS["offset"], {"code": code})
    offset = post.offset(offset_folder, vdd)
    if figure(offset, "gain", "offset") != gain:
        raise MeasureError(f"offset: the gain pins give a gain of {offset['gain']:g}, not the {gain} of code {code}")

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
        offset_v=figure(offset, "offset_mv", "offset") * 1e-3,
        gain=gain,
    )
    blocks = {
        "dc_gain_db": figure(ota_ac, "gain_db", "ota_ac"),
        "dc_gain_swing_db": figure(ota_ac, "gain_swing_db", "ota_ac"),
        "ugf_diff_mhz": loop_figures["ugf_diff_mhz"],
        "pm_diff_deg": loop_figures["pm_diff_deg"],
    }
    return values, blocks


def transistor_step(vdd, code):
    """Settling of the whole driver's first hold after wake, with a 1 V output step at the code's gain."""
    _, folder = simulate("step", STEP_RUN, {"code": code})
    data = measure.read_table(os.path.join(folder, "step.dat"))
    gain = post.record_gain(data, vdd)
    if gain != GAINS[code]:
        raise MeasureError(f"step: the gain pins give a gain of {gain}, not the {GAINS[code]} of code {code}")
    windows = post.hold_windows(data["time"], data["clk"], vdd)
    if len(windows) != 1:
        raise MeasureError(f"step: expected one hold phase, found {len(windows)}")
    output_sample = [gain * value for value in data["vin"]]
    settle, held, sample = post.sampled_hold(data["time"], data["vout"], output_sample, *windows[0])
    if abs(sample - model.FULL_SCALE_V) > 0.01:
        raise MeasureError(f"step: the sample times the gain is {sample:.3f} V, not a 1 V step")
    return settle, held - sample, folder


def main():
    try:
        vdd = float(environment("SIGNOFF_VDD"))
        code = gain_code()
        values, blocks = parameters(vdd, code)
        predicted = model.settling(values)
        settle, held_error, step_folder = transistor_step(vdd, code)
        if settle <= 0:
            raise MeasureError("step: the output is within the band at the hold edge")
    except (ValueError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    error_pct = 100 * (predicted.total_s - settle) / settle
    figures = {
        "code": code,
        "gain": values.gain,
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
        "cf_pf": model.feedback_capacitance(values) * 1e12,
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
        "code": code,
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
