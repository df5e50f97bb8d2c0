from exlatch.pcells import draw
from exlatch.pcells.pair import Pair


class TransmissionGate(Pair):
    """An NMOS and a PMOS in parallel, in one column pair of the template."""

    def display_text_impl(self):
        return f"TransmissionGate(wn={self.w_n} wp={self.w_p} l={self.l})"

    def check(self, values):
        """The NMOS and PMOS rows; raises ValueError before anything is drawn."""
        lengths = [values["l"]]
        pitches = draw.pitch_list(lengths, values["pitch"])
        return [draw.plan_row(kind, values[f"w_{kind}"], lengths, pitches) for kind in ("n", "p")]
