import klayout.db as db

from exlatch.pcells.guard_ring import GuardRingFrame
from exlatch.pcells.stack import Stack
from exlatch.pcells.transmission_gate import TransmissionGate

LIBRARY_NAME = "Exlatch"


class ExlatchLibrary(db.Library):

    def __init__(self):
        self.description = "Exlatch radiation-hardened cells on IHP SG13G2"
        self.layout().register_pcell("Stack", Stack())
        self.layout().register_pcell("TransmissionGate", TransmissionGate())
        self.layout().register_pcell("GuardRingFrame", GuardRingFrame())
        self.register(LIBRARY_NAME)


def register():
    """Register the library once; KLayout keeps it by name."""
    existing = db.Library.library_by_name(LIBRARY_NAME)
    return existing if existing is not None else ExlatchLibrary()
