import sys

HEIGHT = 7.56
BAR_BOTTOM = 3.255                 # a 0.21 um bar on Metal1 track 8
BAR_TOP = 3.465
TWO_TRACKS = (0.335, 1.105)        # Via1_XX pads at x 0.48 and 0.96 just fit


def bar(left, right):
    return (left, BAR_BOTTOM, right, BAR_TOP)


def rects(shapes, indent):
    lines = []
    for layer, boxes in shapes.items():
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  RECT {' '.join(f'{value:.3f}' for value in box)} ;" for box in boxes]
    return lines


def macro(name, width, pins, obstructions=None):
    """A macro with the given signal pins ({pin: {layer: [box]}}), rails and obstructions ({layer: [box]})."""
    lines = [f"MACRO {name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {name} 0 0 ;",
             f"  SIZE {width:.3f} BY {HEIGHT:.3f} ;", "  SYMMETRY X Y ;", "  SITE ExlSite ;"]
    for pin, shapes in pins.items():
        lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT"]
        lines += rects(shapes, "      ") + ["    END", f"  END {pin}"]
    for rail, use, bottom in (("VDD", "POWER", HEIGHT - 0.22), ("VSS", "GROUND", -0.22)):
        lines += [f"  PIN {rail}", "    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT"]
        lines += rects({"Metal1": [(0, bottom, width, bottom + 0.44)]}, "      ") + ["    END", f"  END {rail}"]
    if obstructions:
        lines += ["  OBS"] + rects(obstructions, "    ") + ["  END"]
    return lines + [f"END {name}", ""]


def library(*macros):
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", ""]
    for one in macros:
        lines += one
    return "\n".join(lines + ["END LIBRARY", ""])


def write(path, *macros):
    with open(path, "w") as stream:
        stream.write(library(*macros))
    return str(path)


def config(path, cells, lef="{cell}.lef"):
    """A signoff configuration that lists the cells and one LEF pattern."""
    names = ", ".join(f'"{cell}"' for cell in cells)
    with open(path, "w") as stream:
        stream.write(f'name = "pin_case"\n\n[library]\ncells = [{names}]\nlef = ["{lef}"]\n')
    return str(path)


if __name__ == "__main__":
    write(sys.argv[1], macro("pin_case", 1.92, {"A": {"Metal1": [bar(*TWO_TRACKS)]}}))
