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
        self.param("gate_contact", self.TypeString, "Gate contact side", default="none",
                   choices=[["none", "none"], ["channel", "channel"]])

    def display_text_impl(self):
        return f"TransmissionGate(wn={self.w_n} wp={self.w_p} l={self.l})"

    def produce_impl(self):
        pitches = draw.pitch_list([self.l], self.pitch)
        draw.row(self.cell, "n", self.w_n, [self.l], pitches, gate_contact=self.gate_contact)
        draw.row(self.cell, "p", self.w_p, [self.l], pitches, gate_contact=self.gate_contact)
