import klayout.db as db

from exlatch.pcells import draw


class Pair(db.PCellDeclarationHelper):
    """An NMOS row and a PMOS row on the same diffusion columns; check() gives the two plans."""

    def __init__(self):
        super().__init__()
        self.param("w_n", self.TypeDouble, "NMOS width (um)", default=0.3)
        self.param("w_p", self.TypeDouble, "PMOS width (um)", default=0.3)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("pitch", self.TypeDouble, "Diffusion column pitch (um, 0 for the least)", default=0.0)
        self.param("pitches", self.TypeString, "Pitch of each gate (um, comma list, overrides pitch)", default="")

    def produce_impl(self):
        for plan in self.check(draw.parameter_values(self)):
            draw.row(self.cell, plan)
