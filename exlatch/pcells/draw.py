import math
from dataclasses import dataclass

import klayout.db as db

from exlatch import layers, template

STRAP_WIDTH = 0.21
CONTACT_ACTIV = layers.CNT_SIZE + 2 * layers.CNT_ACTIV_ENCLOSURE    # 0.30, the least Activ around a contact
GRID = 0.005
STEP = 0.01                    # drawn sizes and pitches, so that their halves stay on the grid
TAP_CONTACT_LEAST = layers.CNT_SIZE + layers.CNT_SPACE


@dataclass
class Row:
    kind: str
    lengths: list
    columns: list              # x of every diffusion column
    contacts: list             # True where a column is contacted
    bottom: float
    top: float
    rows: list                 # y of every diffusion contact
    pad: tuple = None          # bottom and top of the contact pads of a device narrower than a contact

    @property
    def extent(self):
        """Bottom and top of all the row's Activ, contact pads included."""
        if self.pad is None:
            return self.bottom, self.top
        return min(self.bottom, self.pad[0]), max(self.top, self.pad[1])

    @property
    def centres(self):
        return [round((left + right) / 2, 4) for left, right in zip(self.columns, self.columns[1:])]


@dataclass
class Frame:
    sites: int
    stripes: list              # columns with a guard stripe, left to right
    closed: bool
    contact_pitch: float


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    half = size / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


def parameter_values(declaration):
    return {item.name: getattr(declaration, item.name) for item in declaration.get_parameters()}


# PARAMETERS
def number(name, text):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{name} {text!r} is not a number") from None


def split(text):
    return [item for item in str(text).replace(" ", "").split(",") if item]


def on_step(name, value):
    if abs(value / STEP - round(value / STEP)) > 1e-6:
        raise ValueError(f"{name} {value} um is not a multiple of {STEP} um")
    return value


def check_length(length):
    if length < layers.GAT_WIDTH - 1e-9:
        raise ValueError(f"gate length {length} um is below {layers.GAT_WIDTH} um")
    return on_step("gate length", length)


def parse_lengths(text, count):
    values = [number("gate length", item) for item in split(text)]
    if len(values) == 1:
        values = values * count
    if len(values) != count:
        raise ValueError(f"{len(values)} lengths given for {count} devices")
    return [check_length(value) for value in values]


def parse_contacts(text):
    """Contact flags from a string of 1 and 0, commas allowed; None when empty, which contacts every column."""
    flags = str(text).replace(",", "").replace(" ", "")
    if set(flags) - set("01"):
        raise ValueError(f"contacts {text!r} may hold only 1 and 0")
    return [flag == "1" for flag in flags] or None


def parse_columns(text):
    try:
        return [int(item) for item in split(text)]
    except ValueError:
        raise ValueError(f"inner stripe columns {text!r} are not whole numbers") from None


def min_pitch(length):
    """Least distance between two contacted diffusion columns around one gate."""
    raw = length + 2 * layers.CNT_SPACE_GATE + layers.CNT_SIZE
    return round(math.ceil(round(raw / (2 * GRID), 6)) * 2 * GRID, 3)


def pitch_list(lengths, pitch=0.0, pitches=None):
    """Diffusion-to-diffusion distance for each gate: given, uniform, or the least."""
    if pitches:
        values = [number("pitch", item) for item in pitches]
    elif pitch:
        values = [pitch] * len(lengths)
    else:
        values = [min_pitch(length) for length in lengths]
    if len(values) != len(lengths):
        raise ValueError(f"{len(values)} pitches given for {len(lengths)} gates")
    return values


# ROWS
def contact_rows(bottom, top):
    """Centres of a column of contacts on Activ from bottom to top, centred."""
    usable = top - bottom - 2 * layers.CNT_ACTIV_ENCLOSURE - layers.CNT_SIZE
    if usable < -1e-9:
        raise ValueError(f"Activ {top - bottom:.3f} um is too narrow for a contact")
    pitch = layers.CNT_SIZE + layers.CNT_SPACE
    count = int(usable / pitch + 1e-9) + 1
    middle = (bottom + top) / 2
    first = middle - (count - 1) * pitch / 2
    return [round(first + index * pitch, 3) for index in range(count)]


def activ_band(kind, width):
    if kind == "n":
        low, high = template.NMOS_BOTTOM, template.NMOS_TOP
        bottom, top = low, low + width
    elif kind == "p":
        low, high = template.PMOS_BOTTOM, template.PMOS_TOP
        bottom, top = high - width, high
    else:
        raise ValueError(f"device type {kind!r} is neither n nor p")
    if width > high - low + 1e-9:
        raise ValueError(f"width {width} um is above the {high - low:.2f} um of the {kind.upper()}MOS band")
    return round(bottom, 3), round(top, 3)


def narrow_pitch(length):
    """Least pitch around a gate whose diffusion is narrower than a contact, so Gat.d holds to the pads."""
    return round(length + 2 * (CONTACT_ACTIV / 2 + layers.GAT_SPACE_ACTIV), 3)


def plan_row(kind, width, lengths, pitches, contacts=None):
    """Check a row of gates sharing diffusion, diffusion columns from x = 0, and return where it goes."""
    bottom, top = activ_band(kind, width)
    on_step("width", width)
    pad = None
    if width < CONTACT_ACTIV - 1e-9:
        # A device narrower than a contact gets a contact pad on each contacted column (a dog-bone).
        if width < layers.ACT_WIDTH - 1e-9:
            raise ValueError(f"width {width} um is below the {layers.ACT_WIDTH} um Activ width")
        narrow = [pitch for pitch, length in zip(pitches, lengths) if pitch < narrow_pitch(length) - 1e-9]
        if narrow:
            raise ValueError(f"width {width} um is too narrow for a contact, so each gate needs a pitch of at least "
                             f"{narrow_pitch(max(lengths))} um for the contact pads")
        pad = activ_band(kind, CONTACT_ACTIV)
    rows = contact_rows(*(pad or (bottom, top)))
    gates = len(lengths)
    if gates < 1:
        raise ValueError("a row needs at least one gate")
    if len(pitches) != gates:
        raise ValueError(f"{len(pitches)} pitches for {gates} gates")
    for pitch, length in zip(pitches, lengths):
        check_length(length)
        if pitch < min_pitch(length) - 1e-9:
            raise ValueError(f"pitch {pitch} um is below the least contacted pitch of {min_pitch(length)} um "
                             f"around a {length} um gate")
        on_step("pitch", pitch)
    contacts = [True] * (gates + 1) if contacts is None else list(contacts)
    if len(contacts) != gates + 1:
        raise ValueError(f"{len(contacts)} contact flags for {gates + 1} diffusion columns")
    if not (contacts[0] and contacts[-1]):
        raise ValueError("both end columns must be contacted, because nothing else reaches them")
    columns = [0.0]
    for pitch in pitches:
        columns.append(round(columns[-1] + pitch, 3))
    return Row(kind, list(lengths), columns, contacts, bottom, top, rows, pad)


def plan_series_pair(width_n, width_p, length, pitch, gates, pitches=None):
    """NMOS and PMOS rows of gates in series on shared columns, with contacts on the end columns only."""
    lengths = [length] * gates
    pitches = pitch_list(lengths, pitch, pitches)
    contacts = [True] + [False] * (gates - 1) + [True]
    return [plan_row(kind, width, lengths, pitches, contacts) for kind, width in (("n", width_n), ("p", width_p))]


def row(cell, plan):
    """Activ, gates, contacted columns with their Metal1 straps and, for PMOS, pSD."""
    bottom, top = plan.bottom, plan.top
    end = layers.CNT_SIZE / 2 + layers.CNT_ACTIV_ENCLOSURE
    left = min(plan.columns[0] - end, plan.centres[0] - plan.lengths[0] / 2 - layers.ACT_EXTENSION)
    right = max(plan.columns[-1] + end, plan.centres[-1] + plan.lengths[-1] / 2 + layers.ACT_EXTENSION)
    box(cell, layers.ACTIV, left, bottom, right, top)

    # GATES
    for x, length in zip(plan.centres, plan.lengths):
        box(cell, layers.GATPOLY, x - length / 2, bottom - layers.GAT_ENDCAP, x + length / 2, top + layers.GAT_ENDCAP)

    # DIFFUSION CONTACTS
    strap_bottom, strap_top = strap_extent(plan.kind, plan.rows)
    for x, flag in zip(plan.columns, plan.contacts):
        if not flag:
            continue
        if plan.pad:
            box(cell, layers.ACTIV, x - CONTACT_ACTIV / 2, plan.pad[0], x + CONTACT_ACTIV / 2, plan.pad[1])
        for y in plan.rows:
            square(cell, layers.CONT, x, y, layers.CNT_SIZE)
        box(cell, layers.METAL1, x - STRAP_WIDTH / 2, strap_bottom, x + STRAP_WIDTH / 2, strap_top)

    if plan.kind == "p":
        low = min(bottom - layers.PSD_ENCLOSE_PGATE, plan.extent[0] - layers.PSD_ENCLOSE_PACTIV_NWELL)
        box(cell, layers.PSD, left - layers.PSD_ENCLOSE_PACTIV_NWELL, low,
            right + layers.PSD_ENCLOSE_PACTIV_NWELL, top + layers.PSD_ENCLOSE_PGATE)


def strap_extent(kind, rows):
    """Bottom and top of the Metal1 strap over a column of contacts."""
    bottom = rows[0] - layers.CNT_SIZE / 2 - layers.M1_ENDCAP_CONT
    top = rows[-1] + layers.CNT_SIZE / 2 + layers.M1_ENDCAP_CONT
    shortfall = layers.M1_AREA / STRAP_WIDTH - (top - bottom)
    if shortfall > 0:
        # grow toward the channel to meet the Metal1 area rule
        grow = math.ceil(round(shortfall / GRID, 6)) * GRID
        if kind == "n":
            top = round(top + grow, 3)
        else:
            bottom = round(bottom - grow, 3)
    return bottom, top


def gate_pad(cell, x, y):
    """A contact on GatPoly with its poly pad; the caller draws the Metal1."""
    half = layers.CNT_SIZE / 2 + layers.CNT_POLY_ENCLOSURE
    box(cell, layers.GATPOLY, x - half, y - half, x + half, y + half)
    square(cell, layers.CONT, x, y, layers.CNT_SIZE)


# FRAMES
def plan_frame(sites, left=True, right=True, inner=(), closed=False, contact_pitch=template.TAP_CONTACT_PITCH):
    """Check a guard frame over a span of sites and return its stripes."""
    if sites < 1:
        raise ValueError(f"a frame needs at least one site, not {sites}")
    inner = list(inner)
    outside = [column for column in inner if not 0 < column < sites]
    if outside:
        raise ValueError(f"inner stripe columns {outside} are not inside 1 to {sites - 1}")
    if len(set(inner)) != len(inner):
        raise ValueError(f"inner stripe columns {inner} repeat")
    stripes = sorted(inner + ([0] if left else []) + ([sites] if right else []))
    if closed and len(stripes) < 2:
        raise ValueError("a closed frame needs two stripes, because its bars reach the tap bands only through them")
    width = sites * template.SITE_WIDTH
    if contact_pitch < TAP_CONTACT_LEAST - 1e-9:
        raise ValueError(f"tap contact pitch {contact_pitch} um is below {TAP_CONTACT_LEAST:.2f} um")
    if contact_pitch > width + 1e-9:
        raise ValueError(f"tap contact pitch {contact_pitch} um is wider than the {width:.2f} um frame, "
                         f"which would leave the wells untied")
    on_step("tap contact pitch", contact_pitch)
    return Frame(sites, stripes, closed, contact_pitch)


def frame(cell, plan):
    """Rails, tap bands and guard stripes over a span of sites."""
    width = plan.sites * template.SITE_WIDTH
    top = template.ROW_HEIGHT

    # RAILS
    box(cell, layers.METAL1, 0, -template.RAIL_HALF, width, template.RAIL_HALF)
    box(cell, layers.METAL1, 0, top - template.RAIL_HALF, width, top + template.RAIL_HALF)

    # TAP BANDS
    box(cell, layers.ACTIV, -template.STRIPE_HALF, -template.TAP_HALF, width + template.STRIPE_HALF, template.TAP_HALF)
    box(cell, layers.PSD, -template.STRIPE_PSD_HALF, -template.TAP_PSD_HALF,
        width + template.STRIPE_PSD_HALF, template.TAP_PSD_HALF)
    box(cell, layers.ACTIV, -template.STRIPE_HALF, top - template.TAP_HALF,
        width + template.STRIPE_HALF, top + template.TAP_HALF)
    count = int(width / plan.contact_pitch + 1e-9)
    for index in range(count):
        x = round((index + 0.5) * plan.contact_pitch, 4)
        square(cell, layers.CONT, x, 0, layers.CNT_SIZE)
        square(cell, layers.CONT, x, top, layers.CNT_SIZE)

    # WELL
    box(cell, layers.NWELL, -template.NWELL_OVERHANG, template.NWELL_BOTTOM,
        width + template.NWELL_OVERHANG, template.NWELL_TOP)

    # GUARD STRIPES
    p_top = template.P_STRIPE_TOP + layers.PSD_ENCLOSE_PACTIV_PWELL
    for column in plan.stripes:
        x = column * template.SITE_WIDTH
        box(cell, layers.ACTIV, x - template.STRIPE_HALF, 0, x + template.STRIPE_HALF, template.P_STRIPE_TOP)
        box(cell, layers.PSD, x - template.STRIPE_PSD_HALF, 0, x + template.STRIPE_PSD_HALF, p_top)
        box(cell, layers.ACTIV, x - template.STRIPE_HALF, template.N_STRIPE_BOTTOM, x + template.STRIPE_HALF, top)
    # stripes closer than pSD.b share one pSD
    for one, two in zip(plan.stripes, plan.stripes[1:]):
        gap = (two - one) * template.SITE_WIDTH - 2 * template.STRIPE_PSD_HALF
        if gap < layers.PSD_SPACE - 1e-9:
            box(cell, layers.PSD, one * template.SITE_WIDTH, 0, two * template.SITE_WIDTH, p_top)
    if plan.closed:
        x1 = plan.stripes[0] * template.SITE_WIDTH - template.STRIPE_HALF
        x2 = plan.stripes[-1] * template.SITE_WIDTH + template.STRIPE_HALF
        box(cell, layers.ACTIV, x1, template.P_STRIPE_TOP - 2 * template.STRIPE_HALF, x2, template.P_STRIPE_TOP)
        box(cell, layers.PSD, x1 - 0.03, template.P_STRIPE_TOP - 2 * template.STRIPE_HALF - 0.03, x2 + 0.03, p_top)
        box(cell, layers.ACTIV, x1, template.N_STRIPE_BOTTOM, x2, template.N_STRIPE_BOTTOM + 2 * template.STRIPE_HALF)

    box(cell, layers.PR_BOUNDARY, 0, 0, width, top)
