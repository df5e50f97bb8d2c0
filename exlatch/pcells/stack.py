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
        self.param("contacts", self.TypeString, "Contacted columns (1 or 0 each, empty for all)", default="")
        self.param("gate_contact", self.TypeString, "Gate contact side", default="none",
                   choices=[["none", "none"], ["channel", "channel"]])

    def display_text_impl(self):
        return f"Stack({self.kind} x{self.devices} w={self.w} l={self.l})"

    def coerce_parameters_impl(self):
        self.devices = max(1, self.devices)

    def produce_impl(self):
        lengths = draw.parse_lengths(self.l, self.devices)
        flags = None
        if self.contacts:
            flags = [item == "1" for item in self.contacts.replace(",", "")]
        pitches = draw.pitch_list(lengths, self.pitch, [item for item in self.pitches.split(",") if item.strip()])
        draw.row(self.cell, self.kind, self.w, lengths, pitches, flags, self.gate_contact)
