import klayout.db as db

from exlatch import layers, template
from exlatch.pcells import LIBRARY_NAME, draw, register, validate

RAILS = ("VSS", "VDD")
VIA_HALF = layers.VIA1_SIZE / 2
TRACK_HALF = VIA_HALF + layers.M1_ENCLOSE_VIA1         # 0.105
TRACK_END = VIA_HALF + layers.M1_ENDCAP_VIA1           # 0.145
M2_HALF = layers.M2_WIDTH / 2
M2_END = VIA_HALF + layers.M2_ENDCAP_VIA1
M2_CLEAR = layers.M2_WIDTH + layers.M2_SPACE           # inner Metal2 to a routing track, centre to centre
PAD_HALF = layers.CNT_SIZE / 2 + layers.CNT_POLY_ENCLOSURE   # 0.15
LIFT_HALF = 0.215                                      # Metal1 pad under a lift, 0.43 um long for M1.d
STUB_LEAST = 0.72                                      # Metal2 stub length that meets M2.d at 0.20 um
BUS_END = layers.VIA2_SIZE / 2 + layers.M3_ENDCAP_VIA2
EDGE_MARGIN = (layers.CNT_SIZE / 2 + layers.CNT_ACTIV_ENCLOSURE + layers.PSD_SPACE_NACTIV
               + template.STRIPE_PSD_HALF)             # end column to side edge

class LayoutError(ValueError):
    pass


def nanometres(x):
    return int(round(x * 1000))


class Assembly:
    """One cell: a guard frame, rows of devices on diffusion and gate columns, tracks in the channel."""

    def __init__(self, name, sites, inner_stripes=()):
        self.name = name
        self.sites = sites
        self.width = sites * template.SITE_WIDTH
        self.inner_stripes = list(inner_stripes)
        self.layout = db.Layout()
        self.layout.dbu = layers.DBU
        register()
        self.top = self.layout.create_cell(name)
        self.records = {}          # x in nm -> column record
        self.order = None          # column x in nm, left to right, once routing starts
        self.tracks = {}           # track -> [(net, left x, right x)]
        self.pins = []             # (net, track)
        self.pads = {}             # gate column -> [y]
        self.vias = {}             # diffusion column -> [(net, y)]
        self.upper = {}            # diffusion column -> [(net, y)] of Via2 onto a bus
        self.stubs = []            # (net, x, low y, high y) Metal2 from a Metal1 track to a bus
        self.buses = {}            # Metal3 track -> {net: [x]}
        self.metal2 = []           # (net, x, bottom, top) of every Metal2 column, once finished
        self.place("GuardRingFrame", 0.0, columns=sites, inner=",".join(str(item) for item in inner_stripes))

    # PLACEMENT
    def place(self, pcell, x, **parameters):
        """Place a PCell variant and return the plan that its check gave."""
        # KLayout only prints what produce_impl raises, so refused parameters are caught here first.
        try:
            plan = validate(pcell, parameters)
        except ValueError as error:
            raise LayoutError(f"{self.name}: {pcell} {error}") from None
        variant = self.layout.create_cell(pcell, LIBRARY_NAME, parameters)
        if variant is None:
            raise LayoutError(f"PCell {pcell} is not in the {LIBRARY_NAME} library")
        self.top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, 0)))
        return plan

    def stack(self, x, n=None, p=None, pitches=None):
        """NMOS and PMOS rows on shared columns from x; n and p are (width, nets, lengths).

        nets lists diffusion, gate, diffusion, ... Returns the x of every diffusion column.
        Pitches default to the least that every gate of the column takes.
        """
        sides = {kind: side for kind, side in (("n", n), ("p", p)) if side is not None}
        gates = {len(side[1]) // 2 for side in sides.values()}
        if not sides or len(gates) != 1:
            raise LayoutError(f"{self.name}: the rows at {x} need the same number of gates")
        count = gates.pop()
        lengths = {kind: draw.parse_lengths(side[2] if len(side) > 2 else "0.13", count) for kind, side in sides.items()}
        if pitches is None:
            pitches = [max(draw.min_pitch(values[index]) for values in lengths.values()) for index in range(count)]
        elif len(pitches) != count:
            raise LayoutError(f"{self.name}: {len(pitches)} pitches for the {count} gates at {x}")
        for kind, side in sides.items():
            plan = self.place("Stack", x, kind=kind, devices=count, w=side[0],
                              l=",".join(str(value) for value in lengths[kind]),
                              pitches=",".join(str(value) for value in pitches))
            columns = self._register(plan, x, side[1])
        return columns

    def gate(self, x, width_n, width_p, nets_n, nets_p, length=0.13):
        """A transmission gate: NMOS and PMOS on the same two diffusion columns."""
        return self._pair("TransmissionGate", x, nets_n, nets_p, w_n=width_n, w_p=width_p, l=length)

    def celement(self, x, width_n, width_p, nets_n, nets_p, length=0.13, pitches=()):
        """A C-element: two-device NMOS and PMOS stacks on rail, inner and output columns."""
        return self._pair("CElement", x, nets_n, nets_p, w_n=width_n, w_p=width_p, l=length,
                          pitches=",".join(str(value) for value in pitches))

    def clocked_inverter(self, x, inputs, width_n, width_p, nets_n, nets_p, length=0.13):
        """A clocked inverter: data gates from the rail column, the clock gate beside the output column."""
        # The rail may sit at either end, and the clock gate is the one beside the other end.
        beside = 1 if nets_n[:1] and nets_n[0] not in RAILS else -2
        if len(nets_n) > 2 and nets_n[beside] == nets_p[beside]:
            raise LayoutError(f"{self.name}: the clocked inverter at {x} um has {nets_n[beside]} on both gates beside "
                              f"its output, where the clock and its complement belong")
        return self._pair("ClockedInverter", x, nets_n, nets_p, inputs=inputs, w_n=width_n, w_p=width_p, l=length)

    def _pair(self, pcell, x, nets_n, nets_p, **parameters):
        for plan, nets in zip(self.place(pcell, x, **parameters), (nets_n, nets_p)):
            columns = self._register(plan, x, nets)
        return columns

    def _register(self, plan, x, nets):
        """Record the columns of a placed row; returns the x of every diffusion column."""
        kind = plan.kind
        if self.order is not None:
            raise LayoutError(f"{self.name}: devices placed after routing started")
        if len(nets) != 2 * len(plan.lengths) + 1:
            raise LayoutError(f"{self.name}: a row of {len(plan.lengths)} gates needs diffusion, gate, diffusion "
                              f"nets, got {nets}")
        diffusion = [round(x + column, 3) for column in plan.columns]
        positions = []
        for index, column in enumerate(diffusion):
            positions.append(("diffusion", column, nets[2 * index], plan.contacts[index]))
            if index < len(plan.lengths):
                positions.append(("gate", round(x + plan.centres[index], 3), nets[2 * index + 1], plan.lengths[index]))
        if diffusion[0] - EDGE_MARGIN < -1e-9 or diffusion[-1] + EDGE_MARGIN > self.width + 1e-9:
            raise LayoutError(f"{self.name}: devices from {diffusion[0]} to {diffusion[-1]} um are too near a side edge")
        for stripe in self.inner_stripes:
            edge = stripe * template.SITE_WIDTH
            if diffusion[0] - EDGE_MARGIN < edge - 1e-9 and diffusion[-1] + EDGE_MARGIN > edge + 1e-9:
                raise LayoutError(f"{self.name}: devices from {diffusion[0]} to {diffusion[-1]} um are too near the "
                                  f"guard stripe at {edge:.2f} um")
        for role, column, net, detail in positions:
            record = self.records.setdefault(nanometres(column), {"x": column, "role": role})
            if record["role"] != role:
                raise LayoutError(f"{self.name}: {column} um is both a diffusion and a gate column")
            if kind in record and record[kind]["net"] != net:
                raise LayoutError(f"{self.name}: {column} um {kind} side holds {record[kind]['net']} and {net}")
            side = {"net": net, "activ": plan.extent}
            if role == "gate":
                side["length"] = detail
            elif detail:
                side["contacted"] = True
                side["strap"] = draw.strap_extent(kind, plan.rows)
                side["via"] = plan.rows[-1] if kind == "n" else plan.rows[0]
            elif net in RAILS:
                raise LayoutError(f"{self.name}: the uncontacted column at {column} um cannot reach {net}")
            else:
                side["contacted"] = False
            record[kind] = side
        return diffusion

    # COLUMNS
    def column(self, index):
        if self.order is None:
            self.order = sorted(self.records)
            for left, right in zip(self.order, self.order[1:]):
                if right - left < 250:
                    raise LayoutError(f"{self.name}: columns at {left / 1000} and {right / 1000} um overlap")
        if not 0 <= index < len(self.order):
            raise LayoutError(f"{self.name}: there is no column {index}")
        return self.records[self.order[index]]

    def columns(self):
        """Index, x, role and nets of every column, for reading a cell script."""
        self.column(0)
        return [(index, self.records[item]["x"], self.records[item]["role"],
                 [self.records[item][kind]["net"] for kind in ("n", "p") if kind in self.records[item]])
                for index, item in enumerate(self.order)]

    # ROUTING
    def route(self, net, track, columns, reach=(), to=()):
        """A Metal1 track segment of net over the given column indices, tapped at each; reach (column indices)
        and to (x in um, such as a jog) only extend it."""
        if not template.FIRST_TRACK <= track <= template.LAST_TRACK:
            raise LayoutError(f"{self.name}: track {track} is outside the channel")
        xs = [self.column(index)["x"] for index in list(columns) + list(reach)] + list(to)
        self._segment(net, track, min(xs) - TRACK_END, max(xs) + TRACK_END)
        y = template.track_y(track)
        for index in columns:
            record = self.column(index)
            sides = [kind for kind in ("n", "p") if kind in record and record[kind]["net"] == net]
            if not sides:
                raise LayoutError(f"{self.name}: column {index} carries no {net}")
            if record["role"] == "diffusion":
                bare = [kind for kind in sides if not record[kind]["contacted"]]
                if bare:
                    raise LayoutError(f"{self.name}: column {index} has no contact on its {bare[0]} side, "
                                      f"so {net} cannot be tapped there")
                self.vias.setdefault(nanometres(record["x"]), []).append((net, y))
            else:
                self._gate_tap(index, record, sides, y)

    def _segment(self, net, track, left, right):
        other = self._track_clash(net, track, left, right)
        if other:
            raise LayoutError(f"{self.name}: {net} and {other} overlap on track {track}")
        self.tracks.setdefault(track, []).append((net, left, right))
        y = template.track_y(track)
        draw.box(self.top, layers.METAL1, left, y - TRACK_HALF, right, y + TRACK_HALF)

    def _gate_tap(self, index, record, sides, y):
        x = record["x"]
        for kind in sides:
            bottom, top = record[kind]["activ"]
            length = record[kind]["length"]
            if kind == "n":
                if y - layers.CNT_SIZE / 2 - top < layers.CNT_POLY_SPACE_ACTIV - 1e-9:
                    raise LayoutError(f"{self.name}: gate contact at column {index} is too close to NMOS Activ")
                draw.box(self.top, layers.GATPOLY, x - length / 2, top, x + length / 2, y)
            else:
                if bottom - (y + layers.CNT_SIZE / 2) < layers.CNT_POLY_SPACE_ACTIV - 1e-9:
                    raise LayoutError(f"{self.name}: gate contact at column {index} is too close to PMOS Activ")
                draw.box(self.top, layers.GATPOLY, x - length / 2, y, x + length / 2, bottom)
        if len(sides) == 2:
            draw.box(self.top, layers.GATPOLY, x - record["n"]["length"] / 2, record["n"]["activ"][1],
                     x + record["n"]["length"] / 2, record["p"]["activ"][0])
        pads = self.pads.setdefault(nanometres(x), [])
        for other in pads:
            if abs(other - y) < 2 * PAD_HALF + layers.GAT_SPACE - 1e-9:
                raise LayoutError(f"{self.name}: gate pads at column {index} are too close")
        pads.append(y)
        draw.gate_pad(self.top, x, y)

    def bridge(self, net, left, right):
        """Metal1 across the NMOS straps of two contacted columns of one net, low in the device band."""
        records = [self.column(index) for index in (left, right)]
        for index, record in zip((left, right), records):
            side = record.get("n")
            if record["role"] != "diffusion" or side is None or side["net"] != net or not side["contacted"]:
                raise LayoutError(f"{self.name}: column {index} has no contacted NMOS {net} to bridge")
        if any("n" in record
               for record in self.records.values() if records[0]["x"] < record["x"] < records[1]["x"]):
            raise LayoutError(f"{self.name}: a device lies between the columns that {net} bridges")
        low = max(record["n"]["strap"][0] for record in records)
        high = low + 2 * TRACK_HALF
        if high > min(record["n"]["strap"][1] for record in records) + 1e-9:
            raise LayoutError(f"{self.name}: the straps that {net} bridges do not overlap far enough")
        draw.box(self.top, layers.METAL1, records[0]["x"], low, records[1]["x"], high)

    def lift(self, net, track, x, bus):
        """Via1 on the net's Metal1 at (x, track), Metal2 to Metal3 track bus, and Via2 onto the bus."""
        if not template.FIRST_TRACK <= track <= template.LAST_TRACK:
            raise LayoutError(f"{self.name}: track {track} is outside the channel")
        self._covered(net, track, x)
        low, high = sorted((template.track_y(track), template.track_y(bus)))
        self.stubs.append((net, x, low, high))
        draw.square(self.top, layers.VIA1, x, template.track_y(track), layers.VIA1_SIZE)
        self._bus_tap(net, bus, x)

    def jog(self, net, x, track, other):
        """Join two Metal1 segments of one net on different tracks with Metal2 at x."""
        for item in (track, other):
            self._covered(net, item, x)
        low, high = sorted((template.track_y(track), template.track_y(other)))
        self.stubs.append((net, x, low, high))
        for y in (low, high):
            draw.square(self.top, layers.VIA1, x, y, layers.VIA1_SIZE)

    def drop(self, net, index, bus, track=None):
        """Join a column's net to Metal3 track bus: a diffusion column through its own Metal2, a gate
        column through a gate pad on track, a Metal1 pad and a lift."""
        record = self.column(index)
        x = record["x"]
        sides = [kind for kind in ("n", "p") if kind in record and record[kind]["net"] == net]
        if not sides:
            raise LayoutError(f"{self.name}: column {index} carries no {net}")
        if record["role"] == "diffusion":
            if not all(record[kind]["contacted"] for kind in sides):
                raise LayoutError(f"{self.name}: column {index} has no contact to take {net} to a bus")
            self.upper.setdefault(nanometres(x), []).append((net, template.track_y(bus)))
            self._bus_tap(net, bus, x)
            return
        if track is None:
            raise LayoutError(f"{self.name}: a gate drop at column {index} needs a pad track")
        self._segment(net, track, x - LIFT_HALF, x + LIFT_HALF)
        self._gate_tap(index, record, sides, template.track_y(track))
        self.lift(net, track, x, bus)

    def _covered(self, net, track, x):
        if not any(name == net and left + TRACK_END - 1e-9 <= x <= right - TRACK_END + 1e-9
                   for name, left, right in self.tracks.get(track, [])):
            raise LayoutError(f"{self.name}: {net} has no Metal1 on track {track} at {x} um for a via")

    def _bus_tap(self, net, bus, x):
        if not 1 <= bus <= round(template.ROW_HEIGHT / template.M1_PITCH) - 1:
            raise LayoutError(f"{self.name}: Metal3 track {bus} is not inside the row")
        self.buses.setdefault(bus, {}).setdefault(net, []).append(x)
        draw.square(self.top, layers.VIA2, x, template.track_y(bus), layers.VIA2_SIZE)

    def pin(self, net, track):
        """A signal pin on the net's track, placed over two Metal2 routing tracks that no inner Metal2 comes near."""
        if not any(name == net for name, _, _ in self.tracks.get(track, [])):
            raise LayoutError(f"{self.name}: pin {net} has no segment on track {track}")
        self.pins.append((net, track))

    def label(self, net, track):
        """Name an inner net in the top cell, on its track."""
        for name, left, right in self.tracks.get(track, []):
            if name == net:
                self._text(layers.METAL1_TEXT, net, round((left + right) / 2, 3), template.track_y(track))
                return
        raise LayoutError(f"{self.name}: no {net} on track {track}")

    def _text(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    # FINISHING
    def finish(self, path):
        self._rails()
        inner = self._verticals()
        inner += self._stubs()
        self._check_metal2()
        self._buses()
        self._place_pins(inner)
        self._check_tracks()
        self._psd()
        self._power_pins()
        self.top.flatten(True)
        self.layout.cleanup()
        self.layout.write(str(path))

    def _diffusions(self):
        return [record for record in self.records.values() if record["role"] == "diffusion"]

    def _rails(self):
        for record in self._diffusions():
            x = record["x"]
            if record.get("n", {}).get("net") == "VSS":
                draw.box(self.top, layers.METAL1, x - 0.105, 0, x + 0.105, record["n"]["strap"][1])
            if record.get("p", {}).get("net") == "VDD":
                draw.box(self.top, layers.METAL1, x - 0.105, record["p"]["strap"][0], x + 0.105, template.ROW_HEIGHT)

    def _verticals(self):
        """Metal2 on every diffusion column that joins its two sides or reaches a track; returns their x."""
        inner = []
        for record in sorted(self._diffusions(), key=lambda item: item["x"]):
            x = record["x"]
            self._check_bare(record)
            contacted = [kind for kind in ("n", "p") if kind in record and record[kind]["contacted"]]
            nets = {record[kind]["net"] for kind in contacted} - set(RAILS)
            taps = self.vias.get(nanometres(x), [])
            upper = self.upper.get(nanometres(x), [])
            if len(nets) > 1:
                if taps or upper:
                    raise LayoutError(f"{self.name}: column at {x} um joins {sorted(nets)} but only one may take Metal2")
                continue
            ends = [(kind, record[kind]["via"]) for kind in contacted if record[kind]["net"] not in RAILS]
            points = [y for _, y in ends] + [y for _, y in taps] + [y for _, y in upper]
            if len(points) < 2:
                continue
            for kind, y in ends:
                draw.box(self.top, layers.METAL1, x - 0.105, y - TRACK_END, x + 0.105, y + TRACK_END)
                draw.square(self.top, layers.VIA1, x, y, layers.VIA1_SIZE)
            for _, y in taps:
                draw.square(self.top, layers.VIA1, x, y, layers.VIA1_SIZE)
            draw.box(self.top, layers.METAL2, x - M2_HALF, min(points) - M2_END, x + M2_HALF, max(points) + M2_END)
            net = (nets or {None}).pop()
            self.metal2.append((net, x, min(points) - M2_END, max(points) + M2_END))
            inner.append(x)
        return inner

    def _stubs(self):
        inner = []
        for net, x, low, high in self.stubs:
            bottom, top = low - M2_END, high + M2_END
            if top - bottom < STUB_LEAST:
                grow = (STUB_LEAST - (top - bottom)) / 2
                bottom, top = round(bottom - grow, 3), round(top + grow, 3)
            draw.box(self.top, layers.METAL2, x - M2_HALF, bottom, x + M2_HALF, top)
            self.metal2.append((net, x, bottom, top))
            inner.append(x)
        return inner

    def _check_metal2(self):
        """Every two Metal2 columns of different nets, or of one net that do not touch, keep M2.b."""
        shapes = sorted(self.metal2, key=lambda item: item[1])
        for index, (net, x, bottom, top) in enumerate(shapes):
            for other, x2, bottom2, top2 in shapes[index + 1:]:
                if x2 - x >= layers.M2_WIDTH + layers.M2_SPACE - 1e-9:
                    break
                apart = max(bottom2 - top, bottom - top2)
                if abs(x2 - x) < 1e-9 and net == other and apart <= 1e-9:
                    continue
                if apart < layers.M2_SPACE - 1e-9:
                    raise LayoutError(f"{self.name}: Metal2 of {net} at {x} um and of {other} at {x2} um are too close")

    def _buses(self):
        for bus, nets in sorted(self.buses.items()):
            y = template.track_y(bus)
            spans = []
            for net, xs in sorted(nets.items()):
                left, right = min(xs) - BUS_END, max(xs) + BUS_END
                if (right - left) * layers.M3_WIDTH < layers.M3_AREA - 1e-9:
                    raise LayoutError(f"{self.name}: {net} on Metal3 track {bus} is too short for M3.d")
                for other, start, end in spans:
                    if right + layers.M3_SPACE > start + 1e-9 and left - layers.M3_SPACE < end - 1e-9:
                        raise LayoutError(f"{self.name}: {net} and {other} overlap on Metal3 track {bus}")
                spans.append((net, left, right))
                draw.box(self.top, layers.METAL3, left, y - layers.M3_WIDTH / 2, right, y + layers.M3_WIDTH / 2)

    def _check_bare(self, record):
        # Nothing joins the two sides of a column through an uncontacted one, so one net on both is refused.
        sides = [kind for kind in ("n", "p") if kind in record]
        if len(sides) == 2 and record["n"]["net"] == record["p"]["net"]:
            bare = [kind for kind in sides if not record[kind]["contacted"]]
            if bare:
                raise LayoutError(f"{self.name}: column at {record['x']} um holds {record['n']['net']} on both sides, "
                                  f"but its {bare[0]} side has no contact")

    def _blocked(self, kind, record):
        """Bottom and top of the Metal1 on one side of a diffusion column, or None where it has none."""
        if not record[kind]["contacted"]:
            return None
        low, high = record[kind]["strap"]
        column = nanometres(record["x"])
        if record[kind]["net"] not in RAILS and (column in self.vias or column in self.upper or self._joined(record)):
            via = record[kind]["via"]
            low, high = min(low, via - TRACK_END), max(high, via + TRACK_END)
        if kind == "n" and record[kind]["net"] == "VSS":
            low = 0
        if kind == "p" and record[kind]["net"] == "VDD":
            high = template.ROW_HEIGHT
        return low, high

    @staticmethod
    def _joined(record):
        nets = [record[kind]["net"] for kind in ("n", "p") if kind in record]
        return len(nets) == 2 and nets[0] == nets[1] and nets[0] not in RAILS

    def _track_clash(self, net, track, left, right):
        """The other net that a segment from left to right would come within Metal1 space of."""
        for other, start, end in self.tracks.get(track, []):
            if other != net and right + layers.M1_SPACE > start + 1e-9 and left - layers.M1_SPACE < end - 1e-9:
                return other
        return None

    def _strap_clash(self, track, left, right):
        """The x of a diffusion strap or via pad that a segment would come within Metal1 space of."""
        y = template.track_y(track)
        for record in self._diffusions():
            if not left - 0.105 - layers.M1_SPACE < record["x"] < right + 0.105 + layers.M1_SPACE:
                continue
            for kind in ("n", "p"):
                extent = self._blocked(kind, record) if kind in record else None
                if extent is None:
                    continue
                low, high = extent
                if y + TRACK_HALF > low - layers.M1_SPACE + 1e-9 and y - TRACK_HALF < high + layers.M1_SPACE - 1e-9:
                    return record["x"]
        return None

    def _check_tracks(self):
        for track, segments in self.tracks.items():
            for net, left, right in segments:
                x = self._strap_clash(track, left, right)
                if x is not None:
                    raise LayoutError(f"{self.name}: {net} on track {track} crosses the strap at {x} um")

    def _place_pins(self, inner):
        taken = set()
        for net, track in self.pins:
            y = template.track_y(track)
            own = [(left, right) for name, left, right in self.tracks[track] if name == net]
            free = [index for index in range(1, self.sites)
                    if index not in taken
                    and all(abs(index * template.COLUMN - x) >= M2_CLEAR - 1e-9 for x in inner)]
            candidates = []
            for first, second in zip(free, free[1:]):
                if second != first + 1:
                    continue
                left, right = first * template.COLUMN - TRACK_END, second * template.COLUMN + TRACK_END
                join = min(own, key=lambda item: max(0.0, item[0] - right, left - item[1]))
                reach = max(0.0, join[0] - right, left - join[1])
                candidates.append((reach, first, second, left, right, min(left, join[0]), max(right, join[1])))

            # Nearest first; a pair whose bar or join would touch another net or a strap is passed over.
            for reach, first, second, left, right, start, end in sorted(candidates):
                if self._track_clash(net, track, start, end) is None and self._strap_clash(track, start, end) is None:
                    break
            else:
                raise LayoutError(f"{self.name}: no two free Metal2 tracks for pin {net} on track {track}")
            self._segment(net, track, start, end)
            draw.box(self.top, layers.METAL1_PIN, left, y - TRACK_HALF, right, y + TRACK_HALF)
            self._text(layers.METAL1_TEXT, net, round((left + right) / 2, 3), y)
            taken.update((first, second))

    def _psd(self):
        # One pSD box between each two guard stripes, so that none covers the n+ of an inner stripe.
        edges = [column * template.SITE_WIDTH for column in sorted({0, *self.inner_stripes, self.sites})]
        margin = 0.15 + layers.PSD_ENCLOSE_PACTIV_NWELL
        for left, right in zip(edges, edges[1:]):
            boxes = [(record["x"], record["p"]["activ"][0]) for record in self.records.values()
                     if "p" in record and left < record["x"] < right]
            if boxes:
                # The pSD.i margin below the lowest Activ also covers pSD.c there, contact pads included.
                draw.box(self.top, layers.PSD, min(x for x, _ in boxes) - margin,
                         min(y for _, y in boxes) - layers.PSD_ENCLOSE_PGATE,
                         max(x for x, _ in boxes) + margin, template.PMOS_TOP + layers.PSD_ENCLOSE_PGATE)

    def _power_pins(self):
        for net, y in (("VSS", 0.0), ("VDD", template.ROW_HEIGHT)):
            draw.box(self.top, layers.METAL1_PIN, 0, y - template.RAIL_HALF, self.width, y + template.RAIL_HALF)
            self._text(layers.METAL1_TEXT, net, round(self.width / 2, 3), y)

