from dataclasses import dataclass

from exlatch import spice

RISE = 5e-12                   # s
FALL = 50e-12                  # s
CHARGE = 100e-15               # C
SIDES = ("n", "p")


class UpsetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Strike:
    """Charge collected at one net through one kind of diffusion: n+ pulls the net down, p+ pulls it up."""
    net: str
    side: str
    charge: float = CHARGE

    def __post_init__(self):
        if self.side not in SIDES:
            raise UpsetError(f"strike on {self.net}: side {self.side!r} is neither n nor p")
        if not self.charge > 0:
            raise UpsetError(f"strike on {self.net}: charge {self.charge} C is not positive")

    @property
    def label(self):
        return f"{self.net}:{self.side}"


def diffusions(subckt):
    """The diffusion kinds (n, p) on every net that touches a drain or source of a MOS device."""
    found = {}
    for device in subckt.devices:
        model = device.model.lower()
        if device.name[0].lower() not in "mx" or len(device.terminals) != 4:
            continue
        if "nmos" in model:
            side = "n"
        elif "pmos" in model:
            side = "p"
        else:
            continue
        drain, _, source, _ = device.terminals
        for net in (drain, source):
            found.setdefault(net, set()).add(side)
    return found


def read_diffusions(path, cell):
    try:
        return diffusions(spice.read_subckt(path, cell))
    except spice.NetlistError as error:
        raise UpsetError(str(error)) from None


def against(level):
    """The side whose collected charge pushes a net away from the level it holds."""
    return "n" if level else "p"


def current(name, node, strike, time, rise=RISE, fall=FALL):
    """Two EXP sources whose difference is Q / (tf - tr) x (exp(-t/tf) - exp(-t/tr)) from the given time."""
    if not fall > rise > 0:
        raise UpsetError(f"strike on {strike.net}: fall time {fall} s must exceed rise time {rise} s > 0")
    peak = strike.charge / (fall - rise)
    # A current source drives its current from its first node to its second, through itself.
    first, second = ("0", node) if strike.side == "p" else (node, "0")
    # The second breakpoint lies far past any run, so both sources settle at the same peak and cancel.
    return [
        f"I{name}r {first} {second} EXP(0 {peak:.6e} {time:.6e} {rise:.6e} 1 1)",
        f"I{name}f {second} {first} EXP(0 {peak:.6e} {time:.6e} {fall:.6e} 1 1)",
    ]
