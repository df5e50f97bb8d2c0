from exlatch.pcells import draw
from exlatch.pcells.pair import Pair


class ClockedInverter(Pair):
    """Clocked (tristate) inverter: data gates from the rail column, the clock gate beside the output column."""

    def __init__(self):
        super().__init__()
        self.param("inputs", self.TypeInt, "Data inputs (1 or 2)", default=1)

    def display_text_impl(self):
        return f"ClockedInverter({self.inputs} in wn={self.w_n} wp={self.w_p} l={self.l})"

    def check(self, values):
        """The NMOS and PMOS rows, clock gate last; raises ValueError before anything is drawn."""
        inputs = values["inputs"]
        if inputs not in (1, 2):
            raise ValueError(f"a clocked inverter takes 1 or 2 data inputs, not {inputs}")
        return draw.plan_series_pair(values["w_n"], values["w_p"], values["l"], values["pitch"], inputs + 1,
                                       draw.split(values["pitches"]))
