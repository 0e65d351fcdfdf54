import os

import klayout.db as db
import pytest

from rousehold import stress
from rousehold.measure import MeasureError

SD = 0.29


def draw_row(layout, cell, x, y, w, l, gates):
    """One diffusion with a gate for each entry: 'GROUP SIDE', or None for a gate with no property."""
    diff, poly = layout.layer(*stress.DIFF), layout.layer(*stress.POLY)
    pitch = l + SD
    cell.shapes(diff).insert(db.DBox(x, y, x + len(gates) * pitch + SD, y + w))
    for index, name in enumerate(gates):
        left = x + SD + index * pitch
        shape = cell.shapes(poly).insert(db.DBox(left, y - 0.13, left + l, y + w + 0.13))
        if name:
            shape.set_property(stress.GATE_PROPERTY, name)


def write(path, rows, rotate=False):
    """A GDS of rows (x, y, w, l, gates), drawn in a child cell placed once, turned by 90 degrees if asked."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, block = layout.create_cell("top"), layout.create_cell("block")
    for row in rows:
        draw_row(layout, block, *row)
    turn = db.DCplxTrans(1, 90 if rotate else 0, False, 3.0, -2.0)
    top.insert(db.DCellInstArray(block.cell_index(), turn))
    layout.write(str(path))
    return str(path)


def sides(found, group, side):
    return sorted((round(f.w, 3), round(f.l, 3), round(f.sa, 3), round(f.sb, 3)) for f in found[group][side])


def expected(positions, count, w=8.0, l=0.5, first=SD):
    pitch = l + SD
    return sorted((w, l, round(first + k * pitch, 3), round(first + (count - 1 - k) * pitch, 3)) for k in positions)


def group_row(group, y, w=10.0):
    """four gates A B A B, whose sides see mirrored diffusion lengths"""
    return (0.0, y, w, 0.5, [f"{group} {side}" for side in "ABAB"])


def others(leave_out=()):
    """the cmfb pair, the sources and the loads, a row each above the input pair"""
    groups = [group for group in ("cmfb_pair", "source", "load") if group not in leave_out]
    return [group_row(group, 20.0 * (k + 1)) for k, group in enumerate(groups)]


def islands(y=0.0):
    """input_pair AABBBBAA with its dummies on islands of their own"""
    gates = ["input_pair A"] * 2 + ["input_pair B"] * 4 + ["input_pair A"] * 2
    return [(0.0, y, 8.0, 0.5, gates), (-2.0, y, 8.0, 0.5, ["input_pair dummy"]), (8.0, y, 8.0, 0.5, ["input_pair dummy"])]


@pytest.mark.parametrize("rotate", [False, True])
def test_islands(tmp_path, rotate):
    found = stress.fingers(write(tmp_path / "pair.gds", islands() + others(), rotate))
    assert sides(found, "input_pair", "A") == expected([0, 1, 6, 7], 8)
    assert sides(found, "input_pair", "B") == expected([2, 3, 4, 5], 8)
    for group in ("cmfb_pair", "source", "load"):
        assert sides(found, group, "A") == expected([0, 2], 4, w=10.0)
        assert sides(found, group, "B") == expected([1, 3], 4, w=10.0)


def test_dummies_on_diffusion(tmp_path):
    gates = ["input_pair dummy", "input_pair A", "input_pair B", "input_pair B", "input_pair A", "input_pair dummy"]
    found = stress.fingers(write(tmp_path / "pair.gds", [(0.0, 0.0, 8.0, 0.5, gates)] + others()))
    assert sides(found, "input_pair", "A") == expected([1, 4], 6)
    assert sides(found, "input_pair", "B") == expected([2, 3], 6)


def test_gate_without_property_fails(tmp_path):
    gates = [None, None, None, None]
    path = write(tmp_path / "pair.gds", [(0.0, 0.0, 8.0, 0.5, gates)] + others())
    with pytest.raises(MeasureError, match="input_pair"):
        stress.fingers(path)


def test_unequal_sides_fail(tmp_path):
    gates = ["input_pair A", "input_pair B", "input_pair B", "input_pair A", "input_pair A"]
    path = write(tmp_path / "pair.gds", [(0.0, 0.0, 8.0, 0.5, gates)] + others())
    with pytest.raises(MeasureError, match="3 A and 2 B"):
        stress.fingers(path)


def test_unknown_side_fails(tmp_path):
    gates = ["input_pair A", "input_pair C"]
    path = write(tmp_path / "pair.gds", [(0.0, 0.0, 8.0, 0.5, gates)] + others())
    with pytest.raises(MeasureError, match="side C"):
        stress.fingers(path)


def test_gate_short_of_the_diffusion_fails(tmp_path):
    path = write(tmp_path / "pair.gds", islands() + others())
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*stress.POLY)
    shape = layout.cell("block").shapes(poly).insert(db.DBox(0.29, 1.0, 0.79, 8.13))
    shape.set_property(stress.GATE_PROPERTY, "input_pair A")
    layout.write(path)
    with pytest.raises(MeasureError, match="does not cross"):
        stress.fingers(path)


def add_to_block(path, diffusion, gate):
    """Diffusion boxes and one 'input_pair A' gate added to the block cell of a written GDS."""
    layout = db.Layout()
    layout.read(path)
    block = layout.cell("block")
    for box in diffusion:
        block.shapes(layout.layer(*stress.DIFF)).insert(db.DBox(*box))
    shape = block.shapes(layout.layer(*stress.POLY)).insert(db.DPolygon([db.DPoint(x, y) for x, y in gate]))
    shape.set_property(stress.GATE_PROPERTY, "input_pair A")
    layout.write(path)


def corners(left, bottom, right, top):
    return [(left, bottom), (right, bottom), (right, top), (left, top)]


@pytest.mark.parametrize("rotate", [False, True])
@pytest.mark.parametrize("diffusion, gate, message", [
    ([(0.0, 100.0, 2.0, 108.0)], corners(0.0, 99.87, 0.5, 108.13), "has no diffusion on one side"),
    ([(0.0, 100.0, 2.0, 108.0)], corners(1.5, 99.87, 2.0, 108.13), "has no diffusion on one side"),
    ([(0.0, 100.0, 2.0, 108.0), (2.0, 102.0, 4.0, 106.0)], corners(0.5, 99.87, 1.0, 108.13),
     "sits on a diffusion that changes width along the channel"),
    ([(0.0, 100.0, 2.0, 104.0), (0.0, 105.0, 2.0, 109.0)], corners(0.5, 99.87, 1.0, 109.13),
     "crosses 2 diffusion shapes, not one"),
    ([(0.0, 100.0, 2.0, 108.0)], [(0.5, 99.87), (1.3, 99.87), (1.3, 104.0), (1.0, 104.0), (1.0, 108.13), (0.5, 108.13)],
     "has a channel that is not a rectangle"),
])
def test_malformed_channel_fails(tmp_path, rotate, diffusion, gate, message):
    path = write(tmp_path / "pair.gds", islands() + others(), rotate)
    add_to_block(path, diffusion, gate)
    with pytest.raises(MeasureError, match=f"input_pair A gate at .* {message}"):
        stress.fingers(path)


@pytest.mark.parametrize("group", ["cmfb_pair", "source", "load"])
def test_missing_group_fails(tmp_path, group):
    path = write(tmp_path / "pair.gds", islands() + others(leave_out=[group]))
    with pytest.raises(MeasureError, match=f"'{group} A' or '{group} B'"):
        stress.fingers(path)


def test_deck_of_a_pfet_group(tmp_path):
    gates = ["source dummy", "source A", "source B", "source dummy"]
    rows = islands() + others(leave_out=["source"]) + [(0.0, 80.0, 9.375, 0.5, gates)]
    lines = stress.deck(stress.fingers(write(tmp_path / "pair.gds", rows)), "header.spice").splitlines()
    for line in ["vd_source_a d_source_a 0 -0.24",
                 "ib_source_a 0 g_source_a -6e-05",
                 "fb_source_a g_source_a 0 vd_source_a -1",
                 "xsource_a_0 d_source_a g_source_a 0 0 sky130_fd_pr__pfet_01v8 w=9.3750 l=0.5000 sa=1.0800 sb=1.8700",
                 "xsource_b_0 d_source_b g_source_b 0 0 sky130_fd_pr__pfet_01v8 w=9.3750 l=0.5000 sa=1.8700 sb=1.0800",
                 ".nodeset v(g_source_a)=-0.8",
                 "let offset_source = 1e3*(v(g_source_a) - v(g_source_b))",
                 "let current_source_a = 1*i(vd_source_a)",
                 "vd_load_a d_load_a 0 -1.06",
                 "ib_load_a 0 g_load_a -4e-05",
                 "vd_input_pair_a d_input_pair_a 0 0.3",
                 "let current_input_pair_a = -1*i(vd_input_pair_a)"]:
        assert line in lines
    assert sum(line.startswith("xsource_") for line in lines) == 2


@pytest.mark.parametrize("case, model, polarity, vds, current", [
    ("input_pair", "nfet", 1, "0.3", "6e-05"),
    ("free", "nfet", 1, "0.3", "6e-05"),
    ("cmfb_pair", "nfet", 1, "0.52", "4e-05"),
    ("source", "pfet", -1, "-0.24", "-6e-05"),
    ("load", "pfet", -1, "-1.06", "-4e-05"),
])
def test_deck_carries_the_bias_point_of_each_case(tmp_path, case, model, polarity, vds, current):
    lines = stress.deck(stress.fingers(write(tmp_path / "pair.gds", islands() + others())), "header.spice").splitlines()
    for side in "ab":
        name = f"{case}_{side}"
        assert f"vd_{name} d_{name} 0 {vds}" in lines
        assert f"ib_{name} 0 g_{name} {current}" in lines
        assert f".nodeset v(g_{name})={0.8 * polarity}" in lines
        assert f"let current_{name} = {-polarity}*i(vd_{name})" in lines
        devices = [line for line in lines if line.startswith(f"x{name}_")]
        assert devices and all(f" sky130_fd_pr__{model}_01v8 w=" in line for line in devices)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(MeasureError, match="no GDS"):
        stress.fingers(str(tmp_path / "absent.gds"))


def test_failure_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    path = write(tmp_path / "pair.gds", islands())
    assert stress.main(["stress", path]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "cmfb_pair" in printed.err


def fail_with_header(tmp_path, monkeypatch, capsys, header):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    if header is not None:
        (tmp_path / "header.spice").write_text(header)
    assert stress.main(["stress", write(tmp_path / "pair.gds", islands() + others())]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    return printed.err


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    assert "ngspice failed" in fail_with_header(tmp_path, monkeypatch, capsys, None)


# a resistor draws a fixed current whatever the gate does; a transconductor follows vgs in either polarity
RESISTOR = "rds d s 1k\n"
IDEAL = "gds d s g s 1e-3\n"


def models(nfet, pfet=None):
    return "".join(f".subckt sky130_fd_pr__{kind}fet_01v8 d g s b w=1 l=1 sa=0 sb=0\n{body}rgate g s 1e12\n.ends\n"
                   for kind, body in (("n", nfet), ("p", pfet)) if body)


def test_false_operating_point_fails(tmp_path, monkeypatch, capsys):
    assert "not 6e-05 A" in fail_with_header(tmp_path, monkeypatch, capsys, models(RESISTOR, RESISTOR))


def test_false_pfet_operating_point_fails(tmp_path, monkeypatch, capsys):
    printed = fail_with_header(tmp_path, monkeypatch, capsys, models(IDEAL, RESISTOR))
    assert "current_source_a is 0.00048 A, not 6e-05 A" in printed


def test_pfet_model_missing_fails(tmp_path, monkeypatch, capsys):
    assert "ngspice failed" in fail_with_header(tmp_path, monkeypatch, capsys, models(IDEAL))


def run_at_tt(folder, rows, monkeypatch, capsys):
    """Print the figures of one GDS through the kit's tt models, as the bench does."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    (folder / "header.spice").write_text(f".lib {library} tt\n.temp 27\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    assert stress.main(["stress", write(folder / "pair.gds", rows)]) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert set(figures) == {figure for figure, _, _ in stress.CASES.values()}
    return figures


def test_offset_at_tt(tmp_path, monkeypatch, capsys):
    # mirrored positions hold one finger of each side, so both sides see the same diffusion lengths
    even = ["input_pair dummy", "input_pair A", "input_pair B", "input_pair A", "input_pair B", "input_pair dummy"]
    symmetric = run_at_tt(tmp_path / "even", [(0.0, 0.0, 8.0, 0.5, even)] + others(), monkeypatch, capsys)
    for figure, value in symmetric.items():
        assert abs(value) < 0.05, figure

    # side A at both ends of the diffusion has the higher threshold, kvth0 being positive, so its gate sits
    # above side B's in either polarity: a pfet's threshold rises toward zero
    edge = ["input_pair A", "input_pair B", "input_pair B", "input_pair A"]
    sources = ["source A", "source B", "source B", "source A"]
    rows = [(0.0, 0.0, 8.0, 0.5, edge), (0.0, 80.0, 9.375, 0.5, sources)] + others(leave_out=["source"])
    asymmetric = run_at_tt(tmp_path / "edge", rows, monkeypatch, capsys)
    assert asymmetric["stress_offset_mv"] > 2
    assert asymmetric["source_stress_offset_mv"] > 2
    assert abs(asymmetric["stress_free_offset_mv"]) < 0.05
