import klayout.db as db

from exlatch.pcells.c_element import CElement
from exlatch.pcells.clocked_inverter import ClockedInverter
from exlatch.pcells.guard_ring import GuardRingFrame
from exlatch.pcells.stack import Stack
from exlatch.pcells.transmission_gate import TransmissionGate

LIBRARY_NAME = "Exlatch"


class ExlatchLibrary(db.Library):

    def __init__(self):
        self.description = "Exlatch radiation-hardened cells on IHP SG13G2"
        self.layout().register_pcell("Stack", Stack())
        self.layout().register_pcell("TransmissionGate", TransmissionGate())
        self.layout().register_pcell("ClockedInverter", ClockedInverter())
        self.layout().register_pcell("CElement", CElement())
        self.layout().register_pcell("GuardRingFrame", GuardRingFrame())
        self.register(LIBRARY_NAME)


def register():
    """Register the library once; KLayout keeps it by name."""
    existing = db.Library.library_by_name(LIBRARY_NAME)
    return existing if existing is not None else ExlatchLibrary()


def validate(name, parameters):
    """Raise ValueError for parameters that the PCell refuses, so a script hears of it before the cell is made."""
    declaration = register().layout().pcell_declaration(name)
    if declaration is None:
        raise ValueError(f"PCell {name} is not in the {LIBRARY_NAME} library")
    values = {item.name: item.default for item in declaration.get_parameters()}
    unknown = sorted(set(parameters) - set(values))
    if unknown:
        raise ValueError(f"{name} has no parameter {', '.join(unknown)}")
    values.update(parameters)
    return declaration.check(values)
