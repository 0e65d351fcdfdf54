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


def cmfb_row(y=20.0):
    return (0.0, y, 10.0, 0.5, ["cmfb_pair A", "cmfb_pair B", "cmfb_pair A", "cmfb_pair B"])


def islands(y=0.0):
    """input_pair AABBBBAA with its dummies on islands of their own"""
    gates = ["input_pair A"] * 2 + ["input_pair B"] * 4 + ["input_pair A"] * 2
    return [(0.0, y, 8.0, 0.5, gates), (-2.0, y, 8.0, 0.5, ["input_pair dummy"]), (8.0, y, 8.0, 0.5, ["input_pair dummy"])]


@pytest.mark.parametrize("rotate", [False, True])
def test_islands(tmp_path, rotate):
    found = stress.fingers(write(tmp_path / "pair.gds", islands() + [cmfb_row()], rotate))
    assert sides(found, "input_pair", "A") == expected([0, 1, 6, 7], 8)
    assert sides(found, "input_pair", "B") == expected([2, 3, 4, 5], 8)
    assert sides(found, "cmfb_pair", "A") == expected([0, 2], 4, w=10.0)
    assert sides(found, "cmfb_pair", "B") == expected([1, 3], 4, w=10.0)


def test_dummies_on_diffusion(tmp_path):
    gates = ["input_pair dummy", "input_pair A", "input_pair B", "input_pair B", "input_pair A", "input_pair dummy"]
    found = stress.fingers(write(tmp_path / "pair.gds", [(0.0, 0.0, 8.0, 0.5, gates), cmfb_row()]))
    assert sides(found, "input_pair", "A") == expected([1, 4], 6)
    assert sides(found, "input_pair", "B") == expected([2, 3], 6)


def test_gate_without_property_fails(tmp_path):
    gates = [None, None, None, None]
    path = write(tmp_path / "pair.gds", [(0.0, 0.0, 8.0, 0.5, gates), cmfb_row()])
    with pytest.raises(MeasureError, match="input_pair"):
        stress.fingers(path)


def test_unequal_sides_fail(tmp_path):
    gates = ["input_pair A", "input_pair B", "input_pair B", "input_pair A", "input_pair A"]
    path = write(tmp_path / "pair.gds", [(0.0, 0.0, 8.0, 0.5, gates), cmfb_row()])
    with pytest.raises(MeasureError, match="3 A and 2 B"):
        stress.fingers(path)


def test_unknown_side_fails(tmp_path):
    gates = ["input_pair A", "input_pair C"]
    path = write(tmp_path / "pair.gds", [(0.0, 0.0, 8.0, 0.5, gates), cmfb_row()])
    with pytest.raises(MeasureError, match="side C"):
        stress.fingers(path)


def test_gate_short_of_the_diffusion_fails(tmp_path):
    path = write(tmp_path / "pair.gds", islands() + [cmfb_row()])
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*stress.POLY)
    shape = layout.cell("block").shapes(poly).insert(db.DBox(0.29, 1.0, 0.79, 8.13))
    shape.set_property(stress.GATE_PROPERTY, "input_pair A")
    layout.write(path)
    with pytest.raises(MeasureError, match="does not cross"):
        stress.fingers(path)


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
    assert stress.main(["stress", write(tmp_path / "pair.gds", islands() + [cmfb_row()])]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    return printed.err


def test_ngspice_error_fails(tmp_path, monkeypatch, capsys):
    assert "ngspice failed" in fail_with_header(tmp_path, monkeypatch, capsys, None)


def test_false_operating_point_fails(tmp_path, monkeypatch, capsys):
    # a resistor in place of the device draws a fixed current whatever the gate does
    header = ".subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 sa=0 sb=0\nrds d s 1k\nrgate g s 1e12\n.ends\n"
    assert "not 6e-05 A" in fail_with_header(tmp_path, monkeypatch, capsys, header)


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
    symmetric = run_at_tt(tmp_path / "even", [(0.0, 0.0, 8.0, 0.5, even), cmfb_row()], monkeypatch, capsys)
    assert abs(symmetric["stress_offset_mv"]) < 0.05
    assert abs(symmetric["stress_free_offset_mv"]) < 0.05
    assert abs(symmetric["cmfb_stress_offset_mv"]) < 0.05

    # side A at both ends of the diffusion has the higher threshold, kvth0 being positive
    edge = ["input_pair A", "input_pair B", "input_pair B", "input_pair A"]
    asymmetric = run_at_tt(tmp_path / "edge", [(0.0, 0.0, 8.0, 0.5, edge), cmfb_row()], monkeypatch, capsys)
    assert asymmetric["stress_offset_mv"] > 2
    assert abs(asymmetric["stress_free_offset_mv"]) < 0.05
