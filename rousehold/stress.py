import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from typing import NamedTuple

import klayout.db as db

from rousehold import measure
from rousehold.measure import MeasureError

DIFF = (65, 20)
POLY = (66, 20)
GATE_PROPERTY = 1
SIDES = ("A", "B")


class Bias(NamedTuple):
    model: str
    polarity: int
    current: float
    vds: float


# side current and |vds| at the ota's tt operating point; the cmfb loads are diodes, so their |vds| is the
# |vgs| that carries the cmfb pair's side current
BIAS = {
    "input_pair": Bias("sky130_fd_pr__nfet_01v8", 1, 60e-6, 0.30),
    "cmfb_pair": Bias("sky130_fd_pr__nfet_01v8", 1, 40e-6, 0.52),
    "source": Bias("sky130_fd_pr__pfet_01v8", -1, 60e-6, 0.24),
    "load": Bias("sky130_fd_pr__pfet_01v8", -1, 40e-6, 1.06),
}

# figure, group and whether sa and sb are given, for each case of the deck
CASES = {
    "input_pair": ("stress_offset_mv", "input_pair", True),
    "free": ("stress_free_offset_mv", "input_pair", False),
    "cmfb_pair": ("cmfb_stress_offset_mv", "cmfb_pair", True),
    "source": ("source_stress_offset_mv", "source", True),
    "load": ("load_stress_offset_mv", "load", True),
}
CURRENT_TOLERANCE = 1e-4
SPICE_ERROR = re.compile(r"^(error|fatal)\b|simulation\(s\) aborted|no such vector|is not available|"
                         r"could not find a valid modelname", re.IGNORECASE)


@dataclass(frozen=True)
class Finger:
    group: str
    side: str
    x: float
    y: float
    w: float
    l: float
    sa: float
    sb: float


def channel(gate, diffusion, where):
    """Width, length, sa and sb of one gate over the merged diffusion, in database units."""
    under = diffusion & gate
    if under.count() != 1:
        raise MeasureError(f"{where} crosses {under.count()} diffusion shapes, not one")
    box = under.bbox()
    if under.area() != box.area():
        raise MeasureError(f"{where} has a channel that is not a rectangle")
    piece = diffusion.interacting(under)
    outline = piece.bbox()
    along_x = (piece & db.Region(db.Box(outline.left, box.bottom, outline.right, box.top))).interacting(under)
    along_y = (piece & db.Region(db.Box(box.left, outline.bottom, box.right, outline.top))).interacting(under)

    # the gate must cover the diffusion across its width, so the diffusion runs on along one axis only
    if along_y.bbox() == box and along_x.bbox() != box:
        strip, ends = along_x, along_x.bbox()
        width, length = box.height(), box.width()
        sa, sb = box.left - ends.left, ends.right - box.right
    elif along_x.bbox() == box and along_y.bbox() != box:
        strip, ends = along_y, along_y.bbox()
        width, length = box.width(), box.height()
        sa, sb = box.bottom - ends.bottom, ends.top - box.top
    else:
        raise MeasureError(f"{where} does not cross its diffusion")
    if strip.area() != ends.area():
        raise MeasureError(f"{where} sits on a diffusion that changes width along the channel")
    if sa <= 0 or sb <= 0:
        raise MeasureError(f"{where} has no diffusion on one side")
    return width, length, sa, sb


def drawing(path):
    """Layout, top cell, merged diffusion, poly layer and database unit of a GDS with one top cell.

    The caller must keep the layout, which owns the cell.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(layout.top_cells()) != 1:
        raise MeasureError(f"{path} has {len(layout.top_cells())} top cells, not one")
    top = layout.top_cell()
    diff_layer, poly_layer = layout.find_layer(*DIFF), layout.find_layer(*POLY)
    if diff_layer is None or poly_layer is None:
        raise MeasureError(f"{path} has no diffusion or no poly layer")
    diffusion = db.Region(top.begin_shapes_rec(diff_layer))
    diffusion.merge()
    unit = layout.dbu
    return layout, top, diffusion, poly_layer, unit


def fingers(path):
    """The matched gates of every group in BIAS, by group and side, from the gate property of the drawing."""
    layout, top, diffusion, poly_layer, unit = drawing(path)

    found = {group: {side: [] for side in SIDES} for group in BIAS}
    shapes = top.begin_shapes_rec(poly_layer)
    while not shapes.at_end():
        shape = shapes.shape()
        words = str(shape.property(GATE_PROPERTY) or "").split()
        if len(words) == 2 and words[0] in BIAS:
            group, side = words
            gate = shape.polygon.transformed(shapes.trans())
            centre = gate.bbox().center()
            where = f"{group} {side} gate at ({centre.x * unit:.3f}, {centre.y * unit:.3f}) um"
            if side not in (*SIDES, "dummy"):
                raise MeasureError(f"{where} has side {side}, not A, B or dummy")
            if side != "dummy":
                w, l, sa, sb = channel(db.Region(gate), diffusion, where)
                found[group][side].append(Finger(group, side, centre.x * unit, centre.y * unit,
                                                 w * unit, l * unit, sa * unit, sb * unit))
        elif words and words[0] in BIAS:
            raise MeasureError(f"gate property '{' '.join(words)}' is not 'GROUP SIDE'")
        shapes.next()

    for group, sides in found.items():
        counts = [len(sides[side]) for side in SIDES]
        if not any(counts):
            raise MeasureError(f"no gate in {path} carries property {GATE_PROPERTY} '{group} A' or '{group} B'")
        if counts[0] != counts[1]:
            raise MeasureError(f"{group} has {counts[0]} A and {counts[1]} B gates")
    return found


def deck(found, header):
    """One operating point for both sides of every case.

    Source and body of every finger are on node 0, and a pfet's drain and gate go below it. Its body then sits on
    its source, as on the supply in the ota, so one deck serves both polarities.
    """
    lines = ["stress offsets of the ota's matched groups from the drawn diffusion lengths", f".include {header}",
             ".options reltol=1e-6 vntol=1e-9 abstol=1e-14", ""]
    for case, (_, group, stressed) in CASES.items():
        bias = BIAS[group]
        sign = bias.polarity
        for side in SIDES:
            name = f"{case}_{side.lower()}"
            # ib feeds the gate node and fb draws the side's drain current back out of it, both signed by
            # the polarity, so the operating point puts the gate where the drain current equals ib
            lines += [f"* {case} {side}, {len(found[group][side])} fingers",
                      f"vd_{name} d_{name} 0 {sign * bias.vds}",
                      f"ib_{name} 0 g_{name} {sign * bias.current}",
                      f"fb_{name} g_{name} 0 vd_{name} -1"]
            for index, finger in enumerate(found[group][side]):
                size = f"w={finger.w:.4f} l={finger.l:.4f}"
                if stressed:
                    size += f" sa={finger.sa:.4f} sb={finger.sb:.4f}"
                lines.append(f"x{name}_{index} d_{name} g_{name} 0 0 {bias.model} {size}")
            lines += [f".nodeset v(g_{name})={sign * 0.8}", ""]

    lines += [".control", "set num_threads=1", "op"]
    names = []
    for case, (_, group, _) in CASES.items():
        lines.append(f"let offset_{case} = 1e3*(v(g_{case}_a) - v(g_{case}_b))")
        names.append(f"offset_{case}")
        for side in "ab":
            lines.append(f"let current_{case}_{side} = {-BIAS[group].polarity}*i(vd_{case}_{side})")
            names.append(f"current_{case}_{side}")
    lines += [f"print {' '.join(names)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(found, header, folder):
    """Offsets in mV by case, from one ngspice run in the folder."""
    path, log_path = os.path.join(folder, "stress.sp"), os.path.join(folder, "stress.log")
    with open(path, "w") as handle:
        handle.write(deck(found, header))
    with open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read().splitlines()
    failures = [line.strip() for line in text if SPICE_ERROR.search(line.strip())]
    if done.returncode != 0 or failures:
        raise MeasureError(f"ngspice failed ({done.returncode}): {failures[:3]}; see {log_path}")
    printed = measure.printed_figures(text)

    def value(name):
        if name not in printed:
            raise MeasureError(f"ngspice printed no {name}; see {log_path}")
        return printed[name]

    offsets = {}
    for case, (_, group, _) in CASES.items():
        current = BIAS[group].current
        for side in "ab":
            drawn = value(f"current_{case}_{side}")
            if abs(drawn - current) > CURRENT_TOLERANCE * current:
                raise MeasureError(f"current_{case}_{side} is {drawn:.6g} A, not {current:.6g} A; see {log_path}")
        offsets[case] = value(f"offset_{case}")
    return offsets


def write_fingers(found, folder):
    with open(os.path.join(folder, "fingers.csv"), "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["group", "side", "x_um", "y_um", "w_um", "l_um", "sa_um", "sb_um"])
        for sides in found.values():
            for side in SIDES:
                for finger in sides[side]:
                    table.writerow([finger.group, finger.side, *(f"{value:.3f}" for value in
                                    (finger.x, finger.y, finger.w, finger.l, finger.sa, finger.sb))])


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m rousehold.stress GDS", file=sys.stderr)
        return 2
    try:
        found = fingers(argv[1])
        header, folder = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_DIR")
        if not header or not folder:
            raise MeasureError("SIGNOFF_HEADER and SIGNOFF_DIR must be set")
        write_fingers(found, folder)
        offsets = simulate(found, header, folder)
    except (MeasureError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    for case, (figure, _, _) in CASES.items():
        print(f"{figure} = {offsets[case]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
