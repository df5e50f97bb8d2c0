import klayout.db as db

from exlatch import template
from exlatch.pcells import draw


class GuardRingFrame(db.PCellDeclarationHelper):
    """Tap bands under the rails and vertical guard stripes, tied to the rails."""

    def __init__(self):
        super().__init__()
        self.param("columns", self.TypeInt, "Width in sites", default=1)
        self.param("left", self.TypeBoolean, "Stripe at the left edge", default=True)
        self.param("right", self.TypeBoolean, "Stripe at the right edge", default=True)
        self.param("inner", self.TypeString, "Inner stripe columns (comma list)", default="")
        self.param("closed", self.TypeBoolean, "Close the ring across the middle (two stripes or more)", default=False)
        self.param("contact_pitch", self.TypeDouble, "Tap contact pitch (um, 0.34 to the frame width)",
                   default=template.TAP_CONTACT_PITCH)

    def display_text_impl(self):
        return f"GuardRingFrame({self.columns} sites)"

    def check(self, values):
        """The frame's stripes; raises ValueError before anything is drawn."""
        return draw.plan_frame(values["columns"], values["left"], values["right"], draw.parse_columns(values["inner"]),
                               values["closed"], values["contact_pitch"])

    def produce_impl(self):
        draw.frame(self.cell, self.check(draw.parameter_values(self)))
