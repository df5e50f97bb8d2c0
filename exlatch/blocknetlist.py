import argparse
import re
import sys
from pathlib import Path

from exlatch.spice import NetlistError as SpiceError, read_subckts

SUPPLIES = ("VDD", "VSS")
DIRECTIONS = {"input": "I", "output": "O", "inout": "B"}
TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[A-Za-z]\w*|\d+|[()\[\]:,.;#={}]")


class NetlistError(ValueError):
    pass


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    result = []
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unexpected text {text[position:match.start()].strip()!r}")
        result.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()!r}")
    return result


def name(token):
    if token.startswith("\\"):
        return token[1:]
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", token):
        raise NetlistError(f"{token!r} is not a name")
    return token


def statements(text):
    current = []
    for token in tokens(text):
        if token == ";":
            yield current
            current = []
        elif token == "endmodule" and not current:
            yield [token]
        else:
            current.append(token)
    if current:
        raise NetlistError(f"statement without ';' at the end: {' '.join(current[:6])}")


def split_range(words):
    """Width range [msb:lsb] at the front of a declaration, as a list of bit indices."""
    if words[:1] != ["["]:
        return None, words
    if len(words) < 5 or words[2] != ":" or words[4] != "]":
        raise NetlistError(f"bad range in {' '.join(words)}")
    msb, lsb = int(words[1]), int(words[3])
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step)), words[5:]


def declared_names(words):
    names = [name(word) for word in words[0::2]]
    if any(word != "," for word in words[1::2]) or not names:
        raise NetlistError(f"bad declaration list {' '.join(words)}")
    return names


class Module:
    def __init__(self, name):
        self.name = name
        self.order = []
        self.ports = {}       # name: (direction, bits or None)
        self.wires = {}       # name: bits or None
        self.instances = []   # (cell, instance, {pin: net})

    def bits(self, signal):
        if signal in self.ports:
            return self.ports[signal][1]
        return self.wires[signal]

    def known(self, signal):
        return signal in self.ports or signal in self.wires

    def net(self, words, context):
        if words[0][0].isdigit():
            raise NetlistError(f"{context}: constant {''.join(words)} needs a tie cell")
        if len(words) == 1:
            signal = name(words[0])
            if not self.known(signal):
                raise NetlistError(f"{context}: {signal} is not declared")
            if self.bits(signal) is not None:
                raise NetlistError(f"{context}: bus {signal} connected whole")
            return signal
        if len(words) == 4 and words[1] == "[" and words[3] == "]" and words[2].isdigit():
            signal = name(words[0])
            if not self.known(signal):
                raise NetlistError(f"{context}: {signal} is not declared")
            bits = self.bits(signal)
            if bits is None or int(words[2]) not in bits:
                raise NetlistError(f"{context}: {signal}[{words[2]}] is out of range")
            return f"{signal}[{int(words[2])}]"
        raise NetlistError(f"{context}: only a net or one bit of a bus can be connected, not {''.join(words)}")

    def port_bits(self):
        for port in self.order:
            direction, bits = self.ports[port]
            if bits is None:
                yield port, direction
            else:
                for bit in bits:
                    yield f"{port}[{bit}]", direction


def connections(words, context):
    if words[:1] != ["("] or words[-1:] != [")"]:
        raise NetlistError(f"{context}: connections are not in parentheses")
    body = words[1:-1]
    pins = {}
    groups = []
    depth = 0
    current = []
    for word in body:
        if word == "," and depth == 0:
            groups.append(current)
            current = []
            continue
        depth += {"(": 1, ")": -1}.get(word, 0)
        current.append(word)
    if current:
        groups.append(current)
    for group in groups:
        if len(group) < 3 or group[0] != "." or group[2] != "(" or group[-1] != ")":
            raise NetlistError(f"{context}: only named connections are read, not {''.join(group)}")
        pin = name(group[1])
        if pin in pins:
            raise NetlistError(f"{context}: pin {pin} is connected twice")
        pins[pin] = group[3:-1]
    return pins


def parse(text):
    module = None
    done = False
    for words in statements(text):
        if done:
            raise NetlistError("text after endmodule")
        keyword = words[0]
        if keyword == "module":
            if module is not None:
                raise NetlistError("more than one module")
            if len(words) < 4 or words[2] != "(" or words[-1] != ")":
                raise NetlistError("bad module header")
            module = Module(name(words[1]))
            module.order = declared_names(words[3:-1]) if len(words) > 4 else []
            continue
        if module is None:
            raise NetlistError(f"{keyword} before the module header")
        if keyword == "endmodule":
            done = True
        elif keyword in DIRECTIONS:
            rest = words[1:]
            if rest[:1] == ["wire"]:
                rest = rest[1:]
            bits, rest = split_range(rest)
            for port in declared_names(rest):
                if port not in module.order:
                    raise NetlistError(f"{port} is declared {keyword} but is not in the module header")
                module.ports[port] = (DIRECTIONS[keyword], bits)
        elif keyword == "wire":
            bits, rest = split_range(words[1:])
            for wire in declared_names(rest):
                if wire not in module.ports:
                    module.wires[wire] = bits
        elif keyword in ("assign", "parameter", "localparam", "reg", "always", "initial", "generate", "supply0",
                         "supply1"):
            raise NetlistError(f"{keyword} is not structural: every net must be driven by a cell")
        else:
            cell = name(keyword)
            if len(words) < 2 or words[1] == "#":
                raise NetlistError(f"instance of {cell} has no name or has parameters")
            instance = name(words[1])
            context = f"{cell} {instance}"
            pins = {}
            for pin, net_words in connections(words[2:], context).items():
                pins[pin] = module.net(net_words, context) if net_words else None
            module.instances.append((cell, instance, pins))
    if module is None:
        raise NetlistError("no module")
    if not done:
        raise NetlistError("no endmodule")
    missing = [port for port in module.order if port not in module.ports]
    if missing:
        raise NetlistError(f"ports without a direction: {' '.join(missing)}")
    return module


def subckt_pins(paths):
    """Pin order of every .subckt in the cell netlists."""
    pins = {}
    for path in paths:
        try:
            subckts = read_subckts(path)
        except SpiceError as error:
            raise NetlistError(str(error)) from None
        pins.update({name: list(subckt.ports) for name, subckt in subckts.items()})
    return pins


def spice(module, pins, source):
    names = [port for port, _ in module.port_bits()]
    clash = [supply for supply in SUPPLIES if supply in names or supply in module.wires]
    if clash:
        raise NetlistError(f"{' '.join(clash)} is a signal of {module.name}, but it names a supply")
    lines = [f"* Generated by exlatch/blocknetlist.py from {source}; do not edit.",
             f".subckt {module.name} {' '.join(names + list(SUPPLIES))}",
             "*.PININFO " + " ".join([f"{port}:{direction}" for port, direction in module.port_bits()]
                                     + [f"{supply}:B" for supply in SUPPLIES])]
    for cell, instance, connected in module.instances:
        if cell not in pins:
            raise NetlistError(f"{instance}: no netlist holds a subcircuit {cell}")
        unknown = sorted(set(connected) - set(pins[cell]))
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {' '.join(unknown)}")
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pin not in connected:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
            elif connected[pin] is None:
                nodes.append(f"{instance}_{pin}_open")
            else:
                nodes.append(connected[pin])
        lines.append(f"X{instance} {' '.join(nodes)} {cell}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m exlatch.blocknetlist")
    parser.add_argument("verilog")
    parser.add_argument("cells", nargs="+", help="SPICE netlists of the cells")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        module = parse(Path(args.verilog).read_text())
        text = spice(module, subckt_pins(args.cells), args.verilog)
    except (NetlistError, OSError) as error:
        sys.exit(f"blocknetlist: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)


if __name__ == "__main__":
    main()
