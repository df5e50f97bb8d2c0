import klayout.db as db

from exlatch.pcells import draw


class CElement(db.PCellDeclarationHelper):
    """Two-input Muller C-element: a two-device NMOS stack and PMOS stack on rail, inner and output columns."""

    def __init__(self):
        super().__init__()
        self.param("w_n", self.TypeDouble, "NMOS width (um)", default=0.3)
        self.param("w_p", self.TypeDouble, "PMOS width (um)", default=0.3)
        self.param("l", self.TypeDouble, "Length (um)", default=0.13)
        self.param("pitch", self.TypeDouble, "Diffusion column pitch (um, 0 for the least)", default=0.0)

    def display_text_impl(self):
        return f"CElement(wn={self.w_n} wp={self.w_p} l={self.l})"

    def check(self, values):
        """The NMOS and PMOS rows; raises ValueError before anything is drawn."""
        # The inner node is a strike target, so it takes no contact and no strap.
        return draw.plan_series_pair(values["w_n"], values["w_p"], values["l"], values["pitch"], 2)

    def produce_impl(self):
        for plan in self.check(draw.parameter_values(self)):
            draw.row(self.cell, plan)
