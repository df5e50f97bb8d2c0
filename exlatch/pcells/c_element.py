from exlatch.pcells import draw
from exlatch.pcells.pair import Pair


class CElement(Pair):
    """Two-input Muller C-element: a two-device NMOS stack and PMOS stack on rail, inner and output columns."""

    def display_text_impl(self):
        return f"CElement(wn={self.w_n} wp={self.w_p} l={self.l})"

    def check(self, values):
        """The NMOS and PMOS rows; raises ValueError before anything is drawn."""
        # The inner node is a strike target, so it takes no contact and no strap.
        return draw.plan_series_pair(values["w_n"], values["w_p"], values["l"], values["pitch"], 2,
                                       draw.split(values["pitches"]))
