import math

import klayout.db as db

from exlatch import layers, template

STRAP_WIDTH = 0.21
GRID = 0.005


def box(cell, layer, x1, y1, x2, y2):
    layout = cell.layout()
    index = layout.layer(*layer)
    cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    half = size / 2
    box(cell, layer, x - half, y - half, x + half, y + half)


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


def parse_lengths(text, count):
    values = [float(item) for item in str(text).replace(" ", "").split(",") if item]
    if len(values) == 1:
        values = values * count
    if len(values) != count:
        raise ValueError(f"{len(values)} lengths given for {count} devices")
    for value in values:
        if value < layers.GAT_WIDTH - 1e-9:
            raise ValueError(f"gate length {value} um is below {layers.GAT_WIDTH} um")
    return values


def activ_band(kind, width):
    if kind == "n":
        return template.NMOS_BOTTOM, template.NMOS_BOTTOM + width
    if kind == "p":
        return template.PMOS_TOP - width, template.PMOS_TOP
    raise ValueError(f"device type {kind!r} is neither n nor p")


def min_pitch(length):
    """Least distance between two contacted diffusion columns around one gate."""
    raw = length + 2 * layers.CNT_SPACE_GATE + layers.CNT_SIZE
    return round(math.ceil(round(raw / (2 * GRID), 6)) * 2 * GRID, 3)


def pitch_list(lengths, pitch=0.0, pitches=None):
    """Diffusion-to-diffusion distance for each gate: given, uniform, or the least."""
    if pitches:
        values = [float(item) for item in pitches]
    elif pitch > 0:
        values = [pitch] * len(lengths)
    else:
        values = [min_pitch(length) for length in lengths]
    if len(values) != len(lengths):
        raise ValueError(f"{len(values)} pitches given for {len(lengths)} gates")
    return values


def row(cell, kind, width, lengths, pitches, contacts=None, gate_contact="none"):
    """A row of gates sharing diffusion: diffusion columns from x = 0, pitches apart, gates between.

    Returns the x of every diffusion column.
    """
    gates = len(lengths)
    if width < layers.ACT_WIDTH - 1e-9:
        raise ValueError(f"width {width} um is below {layers.ACT_WIDTH} um")
    if len(pitches) != gates:
        raise ValueError(f"{len(pitches)} pitches for {gates} gates")
    contacts = contacts if contacts is not None else [True] * (gates + 1)
    if len(contacts) != gates + 1:
        raise ValueError(f"{len(contacts)} contact flags for {gates + 1} diffusion columns")
    columns = [0.0]
    for pitch in pitches:
        columns.append(round(columns[-1] + pitch, 3))
    centres = [(columns[index] + columns[index + 1]) / 2 for index in range(gates)]
    for index, length in enumerate(lengths):
        room = pitches[index] / 2 - length / 2 - layers.CNT_SIZE / 2
        if (contacts[index] or contacts[index + 1]) and room < layers.CNT_SPACE_GATE - 1e-9:
            raise ValueError(f"pitch {pitches[index]} um leaves too little room between contact and a {length} um gate")
        if index and centres[index] - centres[index - 1] - (length + lengths[index - 1]) / 2 < layers.GAT_SPACE - 1e-9:
            raise ValueError(f"gates {index - 1} and {index} are closer than {layers.GAT_SPACE} um")
    bottom, top = activ_band(kind, width)
    end = layers.CNT_SIZE / 2 + layers.CNT_ACTIV_ENCLOSURE
    left = min(-end, centres[0] - lengths[0] / 2 - layers.ACT_EXTENSION)
    right = max(columns[-1] + end, centres[-1] + lengths[-1] / 2 + layers.ACT_EXTENSION)
    box(cell, layers.ACTIV, left, bottom, right, top)

    # GATES
    for x, length in zip(centres, lengths):
        box(cell, layers.GATPOLY, x - length / 2, bottom - layers.GAT_ENDCAP, x + length / 2, top + layers.GAT_ENDCAP)
        if gate_contact == "channel":
            gate_pad(cell, x, top + layers.CNT_POLY_SPACE_ACTIV + layers.CNT_SIZE / 2 if kind == "n"
                     else bottom - layers.CNT_POLY_SPACE_ACTIV - layers.CNT_SIZE / 2, standalone=True)
            y_from, y_to = (top, top + 0.3) if kind == "n" else (bottom - 0.3, bottom)
            box(cell, layers.GATPOLY, x - length / 2, y_from, x + length / 2, y_to)
        elif gate_contact != "none":
            raise ValueError(f"gate contact {gate_contact!r} is neither none nor channel")

    # DIFFUSION CONTACTS
    rows = contact_rows(bottom, top)
    for x, flag in zip(columns, contacts):
        if not flag:
            continue
        for y in rows:
            square(cell, layers.CONT, x, y, layers.CNT_SIZE)
        strap_bottom, strap_top = strap_extent(kind, rows)
        box(cell, layers.METAL1, x - STRAP_WIDTH / 2, strap_bottom, x + STRAP_WIDTH / 2, strap_top)

    if kind == "p":
        box(cell, layers.PSD, left - layers.PSD_ENCLOSE_PACTIV_NWELL, bottom - layers.PSD_ENCLOSE_PGATE,
            right + layers.PSD_ENCLOSE_PACTIV_NWELL, top + layers.PSD_ENCLOSE_PGATE)
    return columns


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


def gate_pad(cell, x, y, standalone=False):
    """A contact on GatPoly with its poly and Metal1 pads."""
    half = layers.CNT_SIZE / 2 + layers.CNT_POLY_ENCLOSURE
    box(cell, layers.GATPOLY, x - half, y - half, x + half, y + half)
    square(cell, layers.CONT, x, y, layers.CNT_SIZE)
    if standalone:
        # alone, the pad must meet the Metal1 area rule by itself
        square(cell, layers.METAL1, x, y, 0.31)


def frame(cell, sites, left=True, right=True, inner=(), closed=False, contact_pitch=template.TAP_CONTACT_PITCH):
    """Rails, tap bands and guard stripes over a span of sites."""
    width = sites * template.SITE_WIDTH
    top = template.ROW_HEIGHT

    # RAILS
    box(cell, layers.METAL1, 0, -template.RAIL_HALF, width, template.RAIL_HALF)
    box(cell, layers.METAL1, 0, top - template.RAIL_HALF, width, top + template.RAIL_HALF)

    # TAP BANDS
    box(cell, layers.ACTIV, -template.STRIPE_HALF, -template.TAP_HALF, width + template.STRIPE_HALF, template.TAP_HALF)
    box(cell, layers.PSD, -template.STRIPE_PSD_HALF, -template.TAP_PSD_HALF, width + template.STRIPE_PSD_HALF, template.TAP_PSD_HALF)
    box(cell, layers.ACTIV, -template.STRIPE_HALF, top - template.TAP_HALF, width + template.STRIPE_HALF, top + template.TAP_HALF)
    if contact_pitch > 0:
        count = int(width / contact_pitch + 1e-9)
        for index in range(count):
            x = (index + 0.5) * contact_pitch
            square(cell, layers.CONT, x, 0, layers.CNT_SIZE)
            square(cell, layers.CONT, x, top, layers.CNT_SIZE)

    # WELL
    box(cell, layers.NWELL, -template.NWELL_OVERHANG, template.NWELL_BOTTOM, width + template.NWELL_OVERHANG, template.NWELL_TOP)

    # GUARD STRIPES
    columns = list(inner)
    if left:
        columns.append(0)
    if right:
        columns.append(sites)
    for column in columns:
        x = column * template.SITE_WIDTH
        box(cell, layers.ACTIV, x - template.STRIPE_HALF, 0, x + template.STRIPE_HALF, template.P_STRIPE_TOP)
        box(cell, layers.PSD, x - template.STRIPE_PSD_HALF, 0, x + template.STRIPE_PSD_HALF, template.P_STRIPE_TOP + layers.PSD_ENCLOSE_PACTIV_PWELL)
        box(cell, layers.ACTIV, x - template.STRIPE_HALF, template.N_STRIPE_BOTTOM, x + template.STRIPE_HALF, top)
    # stripes closer than pSD.b share one pSD
    ordered = sorted(set(columns))
    for one, two in zip(ordered, ordered[1:]):
        gap = (two - one) * template.SITE_WIDTH - 2 * template.STRIPE_PSD_HALF
        if gap < layers.PSD_SPACE - 1e-9:
            box(cell, layers.PSD, one * template.SITE_WIDTH, 0, two * template.SITE_WIDTH, template.P_STRIPE_TOP + layers.PSD_ENCLOSE_PACTIV_PWELL)
    if closed:
        first, last = (min(columns), max(columns)) if columns else (0, sites)
        x1, x2 = first * template.SITE_WIDTH - template.STRIPE_HALF, last * template.SITE_WIDTH + template.STRIPE_HALF
        box(cell, layers.ACTIV, x1, template.P_STRIPE_TOP - 2 * template.STRIPE_HALF, x2, template.P_STRIPE_TOP)
        box(cell, layers.PSD, x1 - 0.03, template.P_STRIPE_TOP - 2 * template.STRIPE_HALF - 0.03, x2 + 0.03,
            template.P_STRIPE_TOP + layers.PSD_ENCLOSE_PACTIV_PWELL)
        box(cell, layers.ACTIV, x1, template.N_STRIPE_BOTTOM, x2, template.N_STRIPE_BOTTOM + 2 * template.STRIPE_HALF)

    box(cell, layers.PR_BOUNDARY, 0, 0, width, top)
