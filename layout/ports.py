# Block sizes and port positions

import os
import re
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

BLOCKS = ["lna_input", "lna_second", "lna_buffer", "lna_reference", "lna_dac", "lna_tilt"]
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = "doc/blocks.rst"
PIN_DATATYPE = 2
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
EDGE_TOLERANCE = 0.005


class PortError(Exception):
    pass


def schematic_ports(path, name):
    """Ports of a block in the order of its schematic's .subckt line."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise PortError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(rf"^\.subckt\s+{name}\s+(.*(?:\n\+.*)*)", text, re.M | re.I)
    if not match:
        raise PortError(f"{path} has no .subckt {name}")
    return [word for word in match.group(1).replace("\n+", " ").split() if "=" not in word]


def edges(pin, box):
    """Sides of the block's bounding box that a pin touches."""
    found = []
    for side, gap in (("left", abs(pin.left - box.left)), ("right", abs(pin.right - box.right)),
                      ("bottom", abs(pin.bottom - box.bottom)), ("top", abs(pin.top - box.top))):
        if gap < EDGE_TOLERANCE:
            found.append(side)
    return ", ".join(found) or "inside"


def read_block(path, name):
    """Bounding box and {port: (layer, pin box)} of the top cell of one GDS file."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise PortError(f"cannot read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise PortError(f"{path} must hold one top cell {name}, not {[cell.name for cell in tops]}")
    top = tops[0]

    # Collect the pin shapes of each metal
    pins = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == PIN_DATATYPE:
            pins.setdefault(info.layer, []).extend(shape.dbbox() for shape in top.shapes(index).each()
                                                   if shape.is_box() or shape.is_polygon())

    # Take each label that stands on a pin of its own metal as a port
    ports = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.dtext
            point = db.DPoint(text.x, text.y)
            under = [box for box in pins.get(info.layer, []) if box.contains(point)]
            if not under:
                continue
            if len(under) > 1:
                raise PortError(f"{path}: label {text.string} stands on {len(under)} pins")
            if text.string in ports:
                raise PortError(f"{path}: port {text.string} is labelled twice")
            if info.layer not in METALS:
                raise PortError(f"{path}: port {text.string} is on layer {info.layer}, which is not a metal")
            ports[text.string] = (METALS[info.layer], under[0])
    return top.dbbox(), ports


def number(value):
    """Microns as drawn, without trailing zeros (the grid is 5 nm)."""
    return f"{round(value, 3):g}"


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def block_tables(name, gds, schematic):
    """Size row and port rows of one block, its ports in schematic order."""
    if not os.path.isfile(gds):
        raise PortError(f"there is no {gds}; run make layout first")
    box, ports = read_block(gds, name)
    order = schematic_ports(schematic, name)

    # Require the drawn ports to be exactly the schematic's
    missing = [port for port in order if port not in ports]
    extra = sorted(set(ports) - set(order))
    if missing or extra:
        raise PortError(f"{gds}: ports missing {missing or 'none'}, not in the schematic {extra or 'none'}")
    size = [f"``{name}``", number(box.width()), number(box.height()), f"({number(box.left)}, {number(box.bottom)})"]

    # Give the centre of each pin
    rows = []
    for port in order:
        layer, pin = ports[port]
        rows.append([f"``{port}``", layer, number(pin.center().x), number(pin.center().y),
                     f"{number(pin.width())} x {number(pin.height())}", edges(pin, box)])
    return size, rows


def main():
    os.chdir(ROOT)
    sizes = []
    port_tables = []
    for name in BLOCKS:
        gds = os.path.join("build", "gds", f"{name}.gds")
        print(f"ports: read {gds}", flush=True)
        size, rows = block_tables(name, gds, os.path.join("build", "xschem", f"{name}.spice"))
        sizes.append(size)
        port_tables += table(f"Ports of ``{name}``", ["Port", "Layer", "x (um)", "y (um)", "Pin (um)", "Edge"], rows)
        print(f"ports: {name} is {size[1]} x {size[2]} um with {len(rows)} ports", flush=True)

    lines = ["..", "   Generated by make ports (layout/ports.py) from build/gds; edit that script, not this file.", ""]
    lines += table("Drawn blocks", ["Block", "Width (um)", "Height (um)", "Lower-left corner (um)"], sizes)
    lines += port_tables
    with open(OUTPUT, "w") as stream:
        stream.write("\n".join(lines))
    print(f"ports: {OUTPUT} written", flush=True)


if __name__ == "__main__":
    try:
        main()
    except PortError as error:
        print(f"ports: {error}", file=sys.stderr)
        sys.exit(1)
