def mos(x, y, name, kind, width, length):
    """The kit's sg13_lv symbol for one device; width and length are written as given, in um."""
    model = f"sg13_lv_{kind}mos"
    return (f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\nl={length}u\nw={width}u\n"
            f"ng=1\nm=1\nmodel={model}\nspiceprefix=X\n}}")


def pins(x, y, kind, drain, gate, source):
    """(x, y, flip, net) for the gate, upper, lower and body pins of a device placed at x, y."""
    top, bottom = (drain, source) if kind == "n" else (source, drain)
    body = "VSS" if kind == "n" else "VDD"
    return [(x - 20, y, 0, gate), (x + 20, y - 30, 1, top), (x + 20, y + 30, 1, bottom), (x + 20, y, 1, body)]


def label(x, y, flip, number, net):
    return f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{number} sig_type=std_logic lab={net}}}"
