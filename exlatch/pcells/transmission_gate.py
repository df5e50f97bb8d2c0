import klayout.db as db

from exlatch.pcells import draw


class TransmissionGate(db.PCellDeclarationHelper):
    """An NMOS and a PMOS in parallel, in one column pair of the template."""

    def __init__(self):
        super().__init__()
        self.param("w_n", self.TypeDouble, "NMOS width (um)", default=0.3)
        self.param("w_p", self.TypeDouble, "PMOS width (um)", default=0.3)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("pitch", self.TypeDouble, "Diffusion column pitch (um, 0 for the least)", default=0.0)

    def display_text_impl(self):
        return f"TransmissionGate(wn={self.w_n} wp={self.w_p} l={self.l})"

    def check(self, values):
        """The NMOS and PMOS rows; raises ValueError before anything is drawn."""
        lengths = [values["l"]]
        pitches = draw.pitch_list(lengths, values["pitch"])
        return [draw.plan_row(kind, values[f"w_{kind}"], lengths, pitches) for kind in ("n", "p")]

    def produce_impl(self):
        for plan in self.check(draw.parameter_values(self)):
            draw.row(self.cell, plan)
