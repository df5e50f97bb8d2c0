from exlatch.upset.runner import Case, Target
from exlatch.upset.strike import UpsetError

CELL = "exl_qnulat_1"
NODES = tuple(f"n{index}" for index in range(20))
STORAGE = NODES + ("q_n",)

# ESTIMATED WIRING (F)
# Each even node runs to eight C-element inputs in the four other DICE groups, each odd node stays in its own.
WIRING_EVEN = 6e-15
WIRING_ODD = 2e-15

# Inputs of n1's four C-elements, which the feedback triples take one at a time beside n0 and n2.
N1_INPUTS = ("n4", "n8", "n12", "n18", "n14", "n16", "n6", "n10")

# THESIS SETS
# "Latch resilient to quadruple-node upsets", sections 4.4 and 5.3, in our names. The thesis's output node Q
# is our q_n, which the output transmission gate and the two clocked inverters drive.
THESIS = (
    ("n0", "n2"), ("n0", "n4"), ("n0", "q_n"), ("n4", "n8"),
    ("n0", "n2", "n4"), ("n0", "n1", "n2"), ("n0", "n2", "q_n"), ("n2", "n4", "n8"), ("n4", "n8", "q_n"),
    ("n0", "n1", "n2", "n3"), ("n0", "n2", "n4", "n6"), ("n0", "n4", "n8", "n12"), ("n0", "n4", "n8", "q_n"),
    ("n0", "n2", "n8", "n12"), ("n0", "n2", "n3", "q_n"), ("n0", "n2", "n3", "n4"), ("n0", "n2", "n4", "q_n"),
)

# Sets of the design review (n0, n4, n8, n12 held itself in the two-C-element core) and the quadruples that
# failed in the plan's probes at sizes A (typical corner) and C (slow corner).
REVIEW = (("n0", "n4", "n8", "n12"), ("n2", "n6", "n10", "n14"))
PROBED = (("n0", "n2", "n4", "n16"), ("n0", "n2", "n6", "n8"), ("n0", "n2", "n8", "n10"))

# One two-DICE set of each failure class of the storage study: a DICE flipped whole in exl_qnulat_1 at sizes D,
# and the late, still moving and held classes of the two-C-element core (its overwritten set is a thesis set).
CLASSES = (("n1", "n2", "n5", "n7"), ("n0", "n2", "n16", "n19"), ("n0", "n2", "n4", "n7"), ("n0", "n2", "n5", "n6"))


def levels():
    """Each storage net's level while Q holds 1: the even nodes and q_n low, the odd nodes high."""
    table = {net: index % 2 for index, net in enumerate(NODES)}
    table.update(q_n=0, Q=1)
    return table


def wiring():
    return {net: WIRING_ODD if index % 2 else WIRING_EVEN for index, net in enumerate(NODES)}


def target(netlist, wired=True):
    return Target(netlist, CELL, levels(), wiring() if wired else {})


def subset_sets():
    """The multi-node sets of the CI subset in a fixed order, each once."""
    sets = []
    for dice in range(5):
        sets.append((f"n{4 * dice}", f"n{4 * dice + 2}"))
        sets.append((f"n{4 * dice + 1}", f"n{4 * dice + 3}"))
    sets += [("n0", "n2", net) for net in N1_INPUTS]
    sets += list(REVIEW) + list(THESIS) + list(PROBED) + list(CLASSES)
    unique = []
    for nets in sets:
        if frozenset(nets) not in {frozenset(item) for item in unique}:
            unique.append(nets)
    return unique


def subset(cell):
    """Every storage single from each side it has, then the sets struck against their levels; both values."""
    cases = []
    for net in STORAGE:
        if not cell.diffusions.get(net):
            raise UpsetError(f"{cell.cell} has no diffusion on the storage net {net}")
        for side in sorted(cell.diffusions[net]):
            for stored in (0, 1):
                cases.append(Case(f"{net}:{side}@{stored}", stored, (cell.strike(net, side),)))
    for nets in subset_sets():
        for stored in (0, 1):
            cases.append(Case(f"{','.join(nets)}@{stored}", stored, cell.upsetting(nets, stored)))
    return cases
