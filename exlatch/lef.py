import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from exlatch import layers, template

CLASSES = {"core": "CORE", "welltap": "CORE WELLTAP", "spacer": "CORE SPACER"}
DIRECTIONS = ("input", "output", "inout")
SYMBOL_DIRECTIONS = {"in": "input", "out": "output", "inout": "inout"}
CELLS = Path(__file__).resolve().parent.parent / "cells"
RAILS = {"VDD": "POWER", "VSS": "GROUND"}
GDS_HEADER = b"\x00\x06\x00\x02"

# METAL LAYERS: LEF name, drawing, pin, text
METALS = [
    ("Metal1", layers.METAL1, layers.METAL1_PIN, layers.METAL1_TEXT),
    ("Metal2", layers.METAL2, layers.METAL2_PIN, layers.METAL2_TEXT),
    ("Metal3", layers.METAL3, layers.METAL3_PIN, layers.METAL3_TEXT),
]

# CONDUCTORS and the pairs that touch
CONDUCTORS = {
    "Activ": layers.ACTIV, "GatPoly": layers.GATPOLY, "Cont": layers.CONT, "Metal1": layers.METAL1,
    "Metal1.pin": layers.METAL1_PIN, "Via1": layers.VIA1, "Metal2": layers.METAL2, "Metal2.pin": layers.METAL2_PIN,
    "Via2": layers.VIA2, "Metal3": layers.METAL3, "Metal3.pin": layers.METAL3_PIN,
}
CONTACTS = [
    ("Metal1", "Metal1.pin"), ("Metal2", "Metal2.pin"), ("Metal3", "Metal3.pin"), ("Metal1", "Via1"), ("Via1", "Metal2"),
    ("Metal2", "Via2"), ("Via2", "Metal3"),
    ("Metal1", "Cont"), ("Cont", "GatPoly"), ("Cont", "diffusion"),
]


class LefError(ValueError):
    pass


# READING

def read_cell(gds, cell_name):
    if not os.path.isfile(gds):
        raise LefError(f"GDS file {gds} not found")
    with open(gds, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise LefError(f"{gds} is not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise LefError(f"cannot read GDS {gds}: {str(error).splitlines()[0]}") from None

    if abs(layout.dbu - layers.DBU) > 1e-12:
        raise LefError(f"{gds} has a database unit of {layout.dbu} um, the library uses {layers.DBU} um")
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} is not in {gds}")
    return layout, cell


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def flat_texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    texts = []
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            texts.append((text.string, db.Point(text.x, text.y)))
        shapes.next()
    return texts


def um(value):
    return f"{value * layers.DBU:.3f}"


def size_of(layout, cell, name):
    boundary = flat_region(layout, cell, layers.PR_BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"cell {name} has no prBoundary ({layers.PR_BOUNDARY[0]}/{layers.PR_BOUNDARY[1]})")
    if boundary.count() != 1 or not boundary[0].is_box():
        raise LefError(f"prBoundary of cell {name} is not a single rectangle")

    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(f"prBoundary of cell {name} starts at ({um(box.left)}, {um(box.bottom)}), "
                       f"not at the origin")
    try:
        template.sites(box.width() * layers.DBU)
    except ValueError as error:
        raise LefError(f"cell {name}: {error}") from None
    if box.height() != round(template.ROW_HEIGHT / layers.DBU):
        raise LefError(f"cell {name} is {um(box.height())} um tall, the row is {template.ROW_HEIGHT:.2f} um")
    return box


# PINS

def find_pins(layout, cell, name, directions):
    """Pin name to {LEF layer: region}, from labels that sit inside pin-purpose shapes, and to the labels' points."""
    pins = {}
    anchors = {}
    for metal, _, pin_layer, text_layer in METALS:
        pin_shapes = list(flat_region(layout, cell, pin_layer).each())
        owners = [{} for _ in pin_shapes]

        for label, point in flat_texts(layout, cell, text_layer):
            under = [i for i, shape in enumerate(pin_shapes) if shape.inside(point)]
            if not under:
                if label in RAILS or label in directions:
                    raise LefError(f"cell {name}: label {label} on {metal}.text at "
                                   f"({um(point.x)}, {um(point.y)}) has no {metal}.pin shape under it")
                continue
            for i in under:
                owners[i].setdefault(label, point)

        for shape, labels in zip(pin_shapes, owners):
            where = f"{metal}.pin shape at ({um(shape.bbox().left)}, {um(shape.bbox().bottom)})"
            if not labels:
                raise LefError(f"cell {name}: {where} has no label on {metal}.text")
            if len(labels) > 1:
                raise LefError(f"cell {name}: {where} carries several labels: {', '.join(sorted(labels))}")
            (label, point), = labels.items()
            pins.setdefault(label, {}).setdefault(metal, db.Region()).insert(shape)
            anchors.setdefault(label, []).append((metal, point))

    for rail in RAILS:
        if rail not in pins:
            raise LefError(f"cell {name} has no {rail} pin")
    for pin in pins:
        if pin not in RAILS and pin not in directions:
            raise LefError(f"cell {name}: signal pin {pin} has no direction")
    for pin, direction in directions.items():
        if pin in RAILS or pin not in pins:
            raise LefError(f"cell {name}: a direction is given for {pin}, which is not a signal pin of the cell")
        if direction.lower() not in DIRECTIONS:
            raise LefError(f"cell {name}: direction {direction} of pin {pin} is not one of {', '.join(DIRECTIONS)}")
    return pins, anchors


def read_directions(symbol):
    """Signal pin name to LEF direction, from the pin boxes (B 5) of an xschem symbol."""
    if not os.path.isfile(symbol):
        raise LefError(f"symbol {symbol} not found")
    with open(symbol) as stream:
        text = stream.read()

    found = {}
    boxes = re.findall(r"^B 5(?: +\S+){4} *\{([^}]*)\}", text, re.M)
    if not boxes:
        raise LefError(f"symbol {symbol} has no pins (no B 5 boxes)")
    for attributes in boxes:
        values = {key: value.strip('"') for key, value in re.findall(r'(\w+)=("[^"]*"|\S+)', attributes)}
        pin = values.get("name")
        if not pin:
            raise LefError(f"symbol {symbol}: a pin box has no name")
        if pin in found:
            raise LefError(f"symbol {symbol}: pin {pin} is drawn twice")
        if "dir" not in values:
            raise LefError(f"symbol {symbol}: pin {pin} has no dir")
        if values["dir"] not in SYMBOL_DIRECTIONS:
            raise LefError(f"symbol {symbol}: pin {pin} has dir={values['dir']}, not one of {', '.join(SYMBOL_DIRECTIONS)}")
        found[pin] = values["dir"]

    for rail in RAILS:
        if found.get(rail, "inout") != "inout":
            raise LefError(f"symbol {symbol}: rail {rail} has dir={found[rail]}, a rail is inout")
    return {pin: SYMBOL_DIRECTIONS[word] for pin, word in found.items() if pin not in RAILS}


# NETS

def connectivity(layout, cell):
    """LayoutToNetlist over Metal2 down to GatPoly and diffusion, which the gates cut into sources and drains."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    regions = {}
    for name, layer in CONDUCTORS.items():
        index = layout.find_layer(*layer)
        regions[name] = extractor.make_layer(name) if index is None else extractor.make_layer(index, name)
    regions["diffusion"] = regions["Activ"] - regions["GatPoly"]
    extractor.register(regions["diffusion"], "diffusion")

    for name, region in regions.items():
        if name != "Activ":
            extractor.connect(region)
    for one, other in CONTACTS:
        extractor.connect(regions[one], regions[other])
    extractor.extract_netlist()
    return extractor, regions


def pin_nets(layout, cell, name, anchors):
    """Pin name to {LEF layer: region} of all the metal on the pin's net."""
    extractor, regions = connectivity(layout, cell)
    owner = {}
    metal = {}
    for pin, points in sorted(anchors.items()):
        nets = {}
        for layer, point in points:
            net = extractor.probe_net(regions[f"{layer}.pin"], point)
            if net is None:
                raise LefError(f"cell {name}: no net found under pin {pin} at ({um(point.x)}, {um(point.y)})")
            nets[net.cluster_id] = net
        for cluster, net in nets.items():
            if cluster in owner and owner[cluster] != pin:
                raise LefError(f"cell {name}: pins {owner[cluster]} and {pin} are on one net")
            owner[cluster] = pin

        shapes = metal.setdefault(pin, {})
        for layer, *_ in METALS:
            region = db.Region()
            for net in nets.values():
                region += extractor.shapes_of_net(net, regions[layer], True)
                region += extractor.shapes_of_net(net, regions[f"{layer}.pin"], True)
            shapes[layer] = region.merged()
    return metal


# WRITING

def geometry(region, indent):
    """RECT and POLYGON statements that cover a merged region exactly."""
    lines = []
    for polygon in region.merged().each():
        if polygon.is_rectilinear():
            pieces = polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids)
            for piece in sorted(pieces, key=lambda p: (p.bbox().bottom, p.bbox().left)):
                box = piece.bbox()
                lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
        else:
            points = " ".join(f"{um(point.x)} {um(point.y)}" for point in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def abstract(gds, cell_name, cell_class="core", directions=None, kit=layers.KIT):
    try:
        layers.check_kit(kit)
    except ValueError as error:
        raise LefError(str(error)) from None
    if cell_class not in CLASSES:
        raise LefError(f"cell class {cell_class} is not one of {', '.join(CLASSES)}")
    directions = dict(directions or {})

    layout, cell = read_cell(gds, cell_name)
    box = size_of(layout, cell, cell_name)
    pins, anchors = find_pins(layout, cell, cell_name, directions)

    # Every Metal1 shape of a signal net goes into its PORT, so that no OBS ends against a Via1 pad
    # on the pin. Its Metal2 stays OBS: inner Metal2 runs off the track grid and is not for access.
    nets = pin_nets(layout, cell, cell_name, anchors)
    for pin in pins:
        if pin not in RAILS:
            pins[pin]["Metal1"] = pins[pin].get("Metal1", db.Region()) + nets[pin]["Metal1"]

    lines = [
        f"# Generated by exlatch/lef.py from the layout of {cell_name}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "UNITS",
        f"  DATABASE MICRONS {round(1 / layers.DBU)} ;",
        "END UNITS",
        "",
        f"MACRO {cell_name}",
        f"  CLASS {CLASSES[cell_class]} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  FOREIGN {cell_name} 0.000 0.000 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {template.SITE_NAME} ;",
    ]

    for pin in sorted(pins):
        lines.append(f"  PIN {pin}")
        if pin in RAILS:
            lines += ["    DIRECTION INOUT ;", f"    USE {RAILS[pin]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {directions[pin].upper()} ;", "    USE SIGNAL ;"]
        lines.append("    PORT")
        for metal, region in pins[pin].items():
            lines.append(f"      LAYER {metal} ;")
            lines += geometry(region, "        ")
        lines += ["    END", f"  END {pin}"]

    # drawn metal outside the ports
    obstructions = []
    for metal, drawing, _, _ in METALS:
        ports = db.Region()
        for shapes in pins.values():
            ports += shapes.get(metal, db.Region())
        rest = flat_region(layout, cell, drawing) - ports
        if not rest.is_empty():
            obstructions.append(f"    LAYER {metal} ;")
            obstructions += geometry(rest, "      ")
    if obstructions:
        lines += ["  OBS"] + obstructions + ["  END"]

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds, cell, path, cell_class="core", directions=None, kit=layers.KIT):
    text = abstract(gds, cell, cell_class, directions, kit)
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def write_site(path):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(path, "w") as stream:
        stream.write(template.site_lef())
    return path


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m exlatch.lef", description="Write the LEF abstract of one cell.")
    parser.add_argument("gds", nargs="?")
    parser.add_argument("cell", nargs="?")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--class", dest="cell_class", choices=sorted(CLASSES), default="core")
    parser.add_argument("--kit", default=layers.KIT)
    parser.add_argument("--symbol", help="xschem symbol that gives the pin directions (default cells/CELL/CELL.sym)")
    parser.add_argument("--site", metavar="OUT", help="write the site LEF instead")
    args = parser.parse_args(argv)

    try:
        if args.site:
            if args.gds or args.cell or args.out:
                raise LefError("--site takes only the output file")
            write_site(args.site)
            return 0
        if not (args.gds and args.cell and args.out):
            raise LefError("give GDS CELL OUT, or --site OUT")
        symbol = args.symbol or str(CELLS / args.cell / f"{args.cell}.sym")
        write_lef(args.gds, args.cell, args.out, args.cell_class, read_directions(symbol), args.kit)
    except (LefError, OSError) as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
