import math
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db
import pytest

from rousehold.measure import MeasureError
from rousehold.stress import channel

ROOT = Path(__file__).resolve().parents[1]
POLY, DIFF, POLYRES, CAPM = (66, 20), (65, 20), (66, 13), (89, 44)
UNITS = {"input_pair", "cmfb_pair", "source", "load"}
GATED = UNITS | {"ncascode", "pcascode"}
GROUPS = GATED | {"miller", "rz"}

# Every coordinate of the script is snapped to the 5 nm grid, so each of two mirrored halves can move by one
# step: 0.01 um allows that and is far below a finger pitch (0.79 um), where a misplaced finger would show.
# The same holds for a finger's sa and sb.
CENTROID_UM = 0.01
MIRROR_UM = 0.01


def centroid(polygon):
    """area and area-weighted centre of a polygon's hull"""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    area = cx = cy = 0.0
    for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]):
        cross = x1 * y2 - x2 * y1
        area += cross / 2
        cx += (x1 + x2) * cross / 6
        cy += (y1 + y2) * cross / 6
    return abs(area), cx / area, cy / area


def marked(path):
    """{group: {side: [(polygon, layer), ...]}} from property 1 of every shape in the top cell"""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    groups, faults = defaultdict(lambda: defaultdict(list)), []
    for number in (POLY, POLYRES, CAPM):
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            value = shape.property(1)
            if value is None:
                continue
            words = str(value).split()
            if len(words) != 2 or words[0] not in GROUPS or words[1] not in ("A", "B", "dummy"):
                faults.append(f"unknown mark {value!r}")
                continue
            groups[words[0]][words[1]].append((shape.dpolygon, number))
    index = layout.find_layer(*DIFF)
    diffusion = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    poly = layout.find_layer(*POLY)
    gates = [] if poly is None else [shape.dpolygon for shape in top.shapes(poly).each()]
    return groups, faults, diffusion, gates, layout.dbu


def crossing(gate, strips, dbu):
    """index of the diffusion strip that a gate crosses from one side to the other, else None"""
    box = gate.bbox()
    for index, strip in enumerate(strips):
        edge = strip.bbox().to_dtype(dbu)
        if box.left >= edge.left and box.right <= edge.right and box.bottom < edge.bottom and box.top > edge.top:
            return index
    return None


def lengths(fingers, diffusion, dbu, where):
    """sorted (w, l, nearer end, farther end) of each finger, in database units, and the fingers that fail"""
    sizes, failed = [], []
    for polygon in fingers:
        centre = polygon.bbox().center()
        try:
            w, l, sa, sb = channel(db.Region(polygon.to_itype(dbu)), diffusion,
                                   f"{where} gate at ({centre.x:.3f}, {centre.y:.3f}) um")
        except MeasureError as error:
            failed.append(str(error))
            continue
        sizes.append((w, l, min(sa, sb), max(sa, sb)))
    return sorted(sizes), failed


def problems(drawing, group):
    """what is wrong with one group, as lines; none when its sides match"""
    groups, faults, diffusion, gates, dbu = drawing
    strips = list(diffusion.each())
    found = list(faults)
    shapes = groups.get(group)
    if not shapes or not shapes.get("A") or not shapes.get("B"):
        return found + [f"{group}: side A or side B is not drawn"]

    # one centre and one area for both sides
    sums = {}
    for side in "AB":
        parts = [centroid(polygon) for polygon, _ in shapes[side]]
        area = sum(part[0] for part in parts)
        sums[side] = (area, sum(a * x for a, x, _ in parts) / area, sum(a * y for a, _, y in parts) / area)
    (area_a, xa, ya), (area_b, xb, yb) = sums["A"], sums["B"]
    if not math.isclose(area_a, area_b, rel_tol=1e-9, abs_tol=1e-6):
        found.append(f"{group}: side A has {area_a:.4f} um2 and side B {area_b:.4f} um2")
    if math.hypot(xa - xb, ya - yb) > CENTROID_UM:
        found.append(f"{group}: centroid A ({xa:.3f}, {ya:.3f}) and B ({xb:.3f}, {yb:.3f}) are apart")

    # every gate over a marked strip carries a mark of the group
    fingers = [(polygon, side) for side, items in shapes.items() for polygon, number in items if number == POLY]
    places = {crossing(polygon, strips, dbu) for polygon, _ in fingers}
    if None in places:
        found.append(f"{group}: a marked gate crosses no diffusion")
    for gate in gates:
        if crossing(gate, strips, dbu) in places - {None} and not any(gate == polygon for polygon, _ in fingers):
            found.append(f"{group}: an unmarked gate at x = {gate.bbox().center().x:.3f} on a marked diffusion")

    # gates: both sides see the same diffusion lengths, each finger's sa and sb taken as an unordered pair
    if group in GATED:
        sizes = {}
        for side in "AB":
            sizes[side], failed = lengths([polygon for polygon, number in shapes[side] if number == POLY],
                                          diffusion, dbu, f"{group} {side}")
            found += [f"{group}: {line}" for line in failed]
        if len(sizes["A"]) != len(sizes["B"]):
            found.append(f"{group}: {len(sizes['A'])} A and {len(sizes['B'])} B fingers have a channel")
        for a, b in zip(sizes["A"], sizes["B"]):
            if any(abs(x - y) * dbu > MIRROR_UM for x, y in zip(a, b)):
                shown = ["/".join(f"{value * dbu:.3f}" for value in size) for size in (a, b)]
                found.append(f"{group}: sa and sb are not mirrored, w/l/near/far {shown[0]} um on side A "
                             f"against {shown[1]} um on side B")
                break

    # two-finger units: one diffusion, two dummies or more beyond each outer finger
    if group in UNITS:
        if len(places) != 1 or None in places:
            found.append(f"{group}: the fingers and dummies are on {len(places)} diffusions, not one")
        order = [side for _, side in sorted(fingers, key=lambda item: item[0].bbox().center().x)]
        active = [k for k, side in enumerate(order) if side != "dummy"]
        if active and (active[0] < 2 or len(order) - 1 - active[-1] < 2):
            found.append(f"{group}: fewer than two dummies at an end ({' '.join(order)})")
    return found


def draw(script, folder):
    gds = folder / "ota.gds"
    subprocess.run([sys.executable, str(script), str(gds)], check=True, cwd=folder)
    return marked(gds)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(ROOT / "layout" / "ota.py", tmp_path_factory.mktemp("layout"))


@pytest.mark.parametrize("group", sorted(GROUPS))
def test_drawn_group_is_matched(drawn, group):
    assert problems(drawn, group) == []


def test_drawn_marks_are_known(drawn):
    assert drawn[1] == []


# planted faults of the source row, and the checks that each must fail, no other
FAULTS = {
    "source_row_old_order.patch": ["not mirrored", "fewer than two dummies"],
    "source_drains_blocked.patch": ["centroid"],
}


@pytest.mark.parametrize("case", sorted(FAULTS))
def test_planted_source_fault_is_caught(tmp_path, case):
    (tmp_path / "layout").mkdir()
    shutil.copy(ROOT / "layout" / "ota.py", tmp_path / "layout" / "ota.py")
    subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(ROOT / "tests" / "cases" / case)],
                   check=True, cwd=tmp_path)
    drawing = draw(tmp_path / "layout" / "ota.py", tmp_path)
    found = problems(drawing, "source")
    for reason in FAULTS[case]:
        assert any(reason in line for line in found), found
    assert all(any(reason in line for reason in FAULTS[case]) for line in found), found
    others = {group: problems(drawing, group) for group in GROUPS - {"source"}}
    assert others == {group: [] for group in others}


def pair(path, sides, group="input_pair"):
    """a row of 0.5 um gates over one diffusion, marked in the order given, written as GDS"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota")
    poly, diffusion = layout.layer(*POLY), layout.layer(*DIFF)
    top.shapes(diffusion).insert(db.DBox(0, 0, len(sides) * 0.79 + 0.29, 8))
    for k, side in enumerate(sides):
        shape = top.shapes(poly).insert(db.DBox(0.29 + k * 0.79, -0.13, 0.79 + k * 0.79, 8.13))
        if side:
            shape.set_property(1, f"{group} {side}")
    layout.write(str(path))
    return marked(path)


DUMMIES = ["dummy"] * 2

# two-finger units A B B A B A A B, as the script draws its matched rows
UNIT_ROW = list("AABBBBAABBAAAABB")


def test_checker_passes_mirrored_units(tmp_path):
    assert problems(pair(tmp_path / "good.gds", DUMMIES + UNIT_ROW + DUMMIES), "input_pair") == []


def test_checker_rejects_sides_in_blocks(tmp_path):
    found = problems(pair(tmp_path / "blocks.gds", DUMMIES + sorted(UNIT_ROW) + DUMMIES), "input_pair")
    assert any("centroid" in line for line in found)


def test_checker_rejects_centroid_without_mirror(tmp_path):
    # each side of A B B A A B B A is its own mirror image, so A holds the fingers nearer the ends
    found = problems(pair(tmp_path / "centred.gds", DUMMIES + list("ABBAABBA") + DUMMIES), "input_pair")
    assert found and all("not mirrored" in line for line in found)


def test_checker_rejects_one_dummy(tmp_path):
    found = problems(pair(tmp_path / "short.gds", ["dummy"] + UNIT_ROW + DUMMIES), "input_pair")
    assert any("dummies" in line for line in found)


def test_checker_rejects_unmarked_finger(tmp_path):
    found = problems(pair(tmp_path / "unmarked.gds", DUMMIES + UNIT_ROW[:-1] + [None] + DUMMIES), "input_pair")
    assert any("unmarked gate" in line for line in found)


def test_checker_rejects_missing_group(tmp_path):
    assert problems(pair(tmp_path / "good.gds", DUMMIES + UNIT_ROW + DUMMIES), "cmfb_pair")


def test_checker_rejects_unknown_mark(tmp_path):
    assert problems(pair(tmp_path / "odd.gds", DUMMIES + UNIT_ROW + DUMMIES, "input pair"), "input_pair")


def test_checker_rejects_finger_off_its_diffusion(tmp_path):
    drawing = pair(tmp_path / "good.gds", DUMMIES + UNIT_ROW + DUMMIES)
    groups = drawing[0]
    groups["input_pair"]["A"].append((db.DPolygon(db.DBox(30.0, -0.13, 30.5, 8.13)), POLY))
    assert any("crosses 0 diffusion" in line for line in problems(drawing, "input_pair"))
