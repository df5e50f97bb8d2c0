import klayout.db as db

from exlatch.pcells import draw


class GuardRingFrame(db.PCellDeclarationHelper):
    """Tap bands under the rails and vertical guard stripes, tied to the rails."""

    def __init__(self):
        super().__init__()
        self.param("columns", self.TypeInt, "Width in sites", default=1)
        self.param("left", self.TypeBoolean, "Stripe at the left edge", default=True)
        self.param("right", self.TypeBoolean, "Stripe at the right edge", default=True)
        self.param("inner", self.TypeString, "Inner stripe columns (comma list)", default="")
        self.param("closed", self.TypeBoolean, "Close the ring across the middle", default=False)
        self.param("contact_pitch", self.TypeDouble, "Tap contact pitch (um, 0 for none)", default=0.48)

    def display_text_impl(self):
        return f"GuardRingFrame({self.columns} sites)"

    def coerce_parameters_impl(self):
        self.columns = max(1, self.columns)

    def produce_impl(self):
        inner = [int(item) for item in self.inner.replace(" ", "").split(",") if item]
        draw.frame(self.cell, self.columns, self.left, self.right, inner, self.closed, self.contact_pitch)
