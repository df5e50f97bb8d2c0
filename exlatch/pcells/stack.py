import klayout.db as db

from exlatch.pcells import draw


class Stack(db.PCellDeclarationHelper):
    """Devices of one type in a row, sharing diffusion."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Type (n or p)", default="n", choices=[["NMOS", "n"], ["PMOS", "p"]])
        self.param("devices", self.TypeInt, "Number of devices", default=1)
        self.param("w", self.TypeDouble, "Width (um)", default=0.3)
        self.param("l", self.TypeString, "Lengths (um, one or one per device)", default="0.13")
        self.param("pitch", self.TypeDouble, "Diffusion column pitch (um, 0 for the least)", default=0.0)
        self.param("pitches", self.TypeString, "Pitch of each gate (um, comma list, overrides pitch)", default="")
        self.param("contacts", self.TypeString, "Contacted columns (1 or 0 each, ends 1, empty for all)", default="")

    def display_text_impl(self):
        return f"Stack({self.kind} x{self.devices} w={self.w} l={self.l})"

    def check(self, values):
        """The row that the parameters describe; raises ValueError before anything is drawn."""
        if values["devices"] < 1:
            raise ValueError(f"a stack needs at least one device, not {values['devices']}")
        lengths = draw.parse_lengths(values["l"], values["devices"])
        pitches = draw.pitch_list(lengths, values["pitch"], draw.split(values["pitches"]))
        return draw.plan_row(values["kind"], values["w"], lengths, pitches, draw.parse_contacts(values["contacts"]))

    def produce_impl(self):
        draw.row(self.cell, self.check(draw.parameter_values(self)))
