"""Block sizes and port positions from the GDS."""

import importlib.util

import klayout.db as db
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("ports", ROOT / "layout" / "ports.py")
ports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ports)


def draw(path, name="blk", pins=(), labels=(), tops=1):
    """A block 20 x 10 um on Metal1 with pins (layer, box) and labels (layer, text, x, y)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(8, 0)).insert(db.DBox(-2, 0, 18, 10))
    for layer, box in pins:
        top.shapes(layout.layer(layer, 2)).insert(db.DBox(*box))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(layer, 25)).insert(db.DText(text, x, y))
    for index in range(1, tops):
        layout.create_cell(f"stray{index}")
    layout.write(str(path))
    return path


def schematic(path, ports_line):
    path.write_text(f"** sch\n.subckt blk {ports_line}\nr1 a b 1k\n.ends\n")
    return path


@pytest.fixture
def block(tmp_path):
    pins = [(8, (-2, 4, -1.6, 5)), (10, (17.6, 9.6, 18, 10)), (67, (5, 4, 6, 6))]
    labels = [(8, "a", -1.8, 4.5), (10, "b", 17.8, 9.8), (67, "c", 5.5, 5), (10, "inner", 8, 8)]
    return draw(tmp_path / "blk.gds", pins=pins, labels=labels), schematic(tmp_path / "blk.spice", "b a c")


def test_ports_in_schematic_order_with_centres_and_edges(block):
    print("three pins on three metals, one inner label without a pin")
    size, rows = ports.block_tables("blk", *map(str, block))
    assert size == ["``blk``", "20", "10", "(-2, 0)"]
    assert rows == [
        ["``b``", "Metal2", "17.8", "9.8", "0.4 x 0.4", "right, top"],
        ["``a``", "Metal1", "-1.8", "4.5", "0.4 x 1", "left"],
        ["``c``", "Metal5", "5.5", "5", "1 x 2", "inside"],
    ]


def test_port_missing_from_the_layout_fails(block, tmp_path):
    gds, _ = block
    with pytest.raises(ports.PortError, match=r"missing \['d'\]"):
        ports.block_tables("blk", str(gds), str(schematic(tmp_path / "more.spice", "a b c d")))


def test_port_missing_from_the_schematic_fails(block, tmp_path):
    gds, _ = block
    with pytest.raises(ports.PortError, match=r"not in the schematic \['c'\]"):
        ports.block_tables("blk", str(gds), str(schematic(tmp_path / "less.spice", "a b")))


def test_label_on_a_pin_of_no_metal_fails(tmp_path):
    gds = draw(tmp_path / "blk.gds", pins=[(1, (0, 0, 1, 1))], labels=[(1, "a", 0.5, 0.5)])
    with pytest.raises(ports.PortError, match="not a metal"):
        ports.block_tables("blk", str(gds), str(schematic(tmp_path / "blk.spice", "a")))


def test_missing_files_fail(tmp_path):
    with pytest.raises(ports.PortError, match="make layout"):
        ports.block_tables("blk", str(tmp_path / "none.gds"), str(tmp_path / "none.spice"))
    gds = draw(tmp_path / "blk.gds", pins=[(8, (0, 0, 1, 1))], labels=[(8, "a", 0.5, 0.5)])
    with pytest.raises(ports.PortError, match="cannot read"):
        ports.block_tables("blk", str(gds), str(tmp_path / "none.spice"))


def test_second_top_cell_fails(tmp_path):
    gds = draw(tmp_path / "blk.gds", tops=2)
    with pytest.raises(ports.PortError, match="one top cell"):
        ports.block_tables("blk", str(gds), str(schematic(tmp_path / "blk.spice", "a")))
