import re
from dataclasses import dataclass, field
from pathlib import Path

TERMINALS = {"m": 4, "d": 2, "r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "q": 3}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    terminals: tuple
    model: str                 # the value for R, C, L, V and I
    parameters: dict = field(default_factory=dict)
    line: str = ""


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple

    def device(self, name):
        for device in self.devices:
            if device.name.lower() == name.lower():
                return device
        raise KeyError(f"{self.name} has no device {name}")


def value(text):
    """A SPICE number with its scale suffix (0.75u, 66.75f, 2meg) as a float."""
    match = NUMBER.match(str(text).strip())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    number, suffix = match.groups()
    return float(number) * (SCALE[suffix.lower()] if suffix else 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s[$;].*$", "", line)
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def parse_device(line):
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    name = positional[0]
    letter = name[0].lower()
    if letter == "x":
        if len(positional) < 3:
            raise NetlistError(f"instance without terminals or subcircuit: {line}")
        terminals, model = positional[1:-1], positional[-1]
    elif letter in TERMINALS:
        count = TERMINALS[letter]
        if len(positional) < count + 1:
            raise NetlistError(f"too few terminals: {line}")
        terminals = positional[1:count + 1]
        model = " ".join(positional[count + 1:])
    else:
        raise NetlistError(f"unsupported element {name}: {line}")
    return Device(name, tuple(terminals), model, parameters, line)


def parse_subckts(text):
    subckts = {}
    current = None
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt inside {current[0]}")
            tokens = line.split()
            if len(tokens) < 2:
                raise NetlistError(f".subckt without a name: {line}")
            ports = [token for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
            current = (tokens[1], tuple(ports), [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            name, ports, devices = current
            subckts[name] = Subckt(name, ports, tuple(devices))
            current = None
        elif current is not None and not keyword.startswith("."):
            current[2].append(parse_device(line))
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subckts


def read_subckts(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist not found: {path}")
    subckts = parse_subckts(path.read_text())
    if not subckts:
        raise NetlistError(f"no .subckt in {path}")
    return subckts


def read_subckt(path, name=None):
    subckts = read_subckts(path)
    if name is None:
        return next(iter(subckts.values()))
    for key, subckt in subckts.items():
        if key.lower() == name.lower():
            return subckt
    raise NetlistError(f"no .subckt {name} in {path}")
