"""Placing Exlatch PCells on the template and wiring them through the middle channel."""

import klayout.db as db

from exlatch import layers as L
from exlatch import template as T
from exlatch.pcells import LIBRARY_NAME, draw, register

RAILS = {"n": "VSS", "p": "VDD"}
VIA_HALF = L.VIA1_SIZE / 2
TRACK_HALF = VIA_HALF + L.M1_ENCLOSE_VIA1          # 0.105
TRACK_END = VIA_HALF + L.M1_ENDCAP_VIA1            # 0.145
M2_HALF = L.M2_WIDTH / 2
M2_END = VIA_HALF + L.M2_ENDCAP_VIA1
PAD_HALF = L.CNT_SIZE / 2 + L.CNT_POLY_ENCLOSURE   # 0.15


class LayoutError(ValueError):
    pass


class Assembly:
    """One cell: a guard frame, rows of devices on columns, tracks in the channel."""

    def __init__(self, name, sites, inner_stripes=()):
        self.name = name
        self.sites = sites
        self.layout = db.Layout()
        self.layout.dbu = L.DBU
        register()
        self.top = self.layout.create_cell(name)
        self.columns = {}          # index -> {"n"/"p": side record, "kind": diffusion|gate}
        self.tracks = {}           # track -> [(net, first, last)]
        self.pins = []             # (net, first column, last column)
        self.pads = {}             # gate column -> [(side, y)]
        self.vias = {}             # diffusion column -> [(net, y)]
        self.place("GuardRingFrame", 0, columns=sites, inner=",".join(str(item) for item in inner_stripes))

    # PLACEMENT
    def place(self, pcell, column, **parameters):
        variant = self.layout.create_cell(pcell, LIBRARY_NAME, parameters)
        if variant is None:
            raise LayoutError(f"PCell {pcell} is not in the {LIBRARY_NAME} library")
        self.top.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(T.column_x(column), 0)))

    def row(self, kind, column, width, nets, lengths="0.13"):
        """Devices of one type from column on: nets lists diffusion, gate, diffusion, ..."""
        if len(nets) % 2 != 1 or len(nets) < 3:
            raise LayoutError(f"{self.name}: a row needs diffusion, gate, diffusion nets, got {nets}")
        devices = len(nets) // 2
        length_list = draw.parse_lengths(lengths, devices)
        self.place("Stack", column, kind=kind, devices=devices, w=width,
                   l=",".join(str(value) for value in length_list), pitch=2 * T.COLUMN)
        self._register(kind, column, width, nets, length_list)

    def gate(self, column, width_n, width_p, nets_n, nets_p, length=0.13):
        """A transmission gate: NMOS and PMOS sharing their columns."""
        self.place("TransmissionGate", column, w_n=width_n, w_p=width_p, l=length, pitch=2 * T.COLUMN)
        self._register("n", column, width_n, nets_n, [length])
        self._register("p", column, width_p, nets_p, [length])

    def _register(self, kind, column, width, nets, lengths):
        bottom, top = draw.activ_band(kind, width)
        rows = draw.contact_rows(bottom, top)
        for offset, net in enumerate(nets):
            index = column + offset
            record = self.columns.setdefault(index, {})
            role = "diffusion" if offset % 2 == 0 else "gate"
            if record.get("role", role) != role:
                raise LayoutError(f"{self.name}: column {index} is both diffusion and gate")
            record["role"] = role
            if kind in record and record[kind]["net"] != net:
                raise LayoutError(f"{self.name}: column {index} {kind} side holds {record[kind]['net']} and {net}")
            side = {"net": net, "activ": (bottom, top)}
            if role == "diffusion":
                side["strap"] = draw.strap_extent(kind, rows)
                side["via"] = rows[-1] if kind == "n" else rows[0]
            else:
                side["length"] = lengths[offset // 2]
            record[kind] = side

    # ROUTING
    def route(self, net, track, columns, reach=()):
        """A Metal1 track segment of net over the given columns, tapped at each; reach only extends it."""
        if not T.FIRST_TRACK <= track <= T.LAST_TRACK:
            raise LayoutError(f"{self.name}: track {track} is outside the channel")
        first, last = min(list(columns) + list(reach)), max(list(columns) + list(reach))
        for other, start, end in self.tracks.get(track, []):
            if not (last < start or first > end):
                raise LayoutError(f"{self.name}: {net} and {other} overlap on track {track}")
        self.tracks.setdefault(track, []).append((net, first, last))
        y = T.track_y(track)
        for column in columns:
            record = self.columns.get(column)
            if record is None:
                raise LayoutError(f"{self.name}: {net} taps empty column {column}")
            sides = [kind for kind in ("n", "p") if kind in record and record[kind]["net"] == net]
            if not sides:
                raise LayoutError(f"{self.name}: column {column} carries no {net}")
            if record["role"] == "diffusion":
                self.vias.setdefault(column, []).append((net, y))
            else:
                self._gate_tap(column, record, sides, y)
        draw.box(self.top, L.METAL1, T.column_x(first) - TRACK_END, y - TRACK_HALF,
                 T.column_x(last) + TRACK_END, y + TRACK_HALF)

    def _gate_tap(self, column, record, sides, y):
        x = T.column_x(column)
        for kind in sides:
            bottom, top = record[kind]["activ"]
            length = record[kind]["length"]
            if kind == "n":
                if y - L.CNT_SIZE / 2 - top < L.CNT_POLY_SPACE_ACTIV - 1e-9:
                    raise LayoutError(f"{self.name}: gate contact at column {column} is too close to NMOS Activ")
                draw.box(self.top, L.GATPOLY, x - length / 2, top, x + length / 2, y)
            else:
                if bottom - (y + L.CNT_SIZE / 2) < L.CNT_POLY_SPACE_ACTIV - 1e-9:
                    raise LayoutError(f"{self.name}: gate contact at column {column} is too close to PMOS Activ")
                draw.box(self.top, L.GATPOLY, x - length / 2, y, x + length / 2, bottom)
        if len(sides) == 2:
            draw.box(self.top, L.GATPOLY, x - record["n"]["length"] / 2, record["n"]["activ"][1],
                     x + record["n"]["length"] / 2, record["p"]["activ"][0])
        pads = self.pads.setdefault(column, [])
        for kind, other in pads:
            if abs(other - y) < 2 * PAD_HALF + L.GAT_SPACE - 1e-9:
                raise LayoutError(f"{self.name}: gate pads at column {column} are too close")
        pads.extend((kind, y) for kind in sides)
        draw.gate_pad(self.top, x, y)

    def pin(self, net, track, first, last):
        """A signal pin on the net's track, reachable from the Metal2 tracks of first and last."""
        y = T.track_y(track)
        x1, x2 = T.column_x(first) - TRACK_END, T.column_x(last) + TRACK_END
        if not any(name == net and start <= first and last <= end for name, start, end in self.tracks.get(track, [])):
            raise LayoutError(f"{self.name}: pin {net} is not on a {net} segment of track {track}")
        draw.box(self.top, L.METAL1_PIN, x1, y - TRACK_HALF, x2, y + TRACK_HALF)
        self._text(L.METAL1_TEXT, net, (x1 + x2) / 2, y)
        self.pins.append((net, first, last))

    def label(self, net, track=None, column=None):
        """Name an inner net in the top cell, on its track or its diffusion strap."""
        if track is not None:
            for name, start, end in self.tracks.get(track, []):
                if name == net:
                    self._text(L.METAL1_TEXT, net, (T.column_x(start) + T.column_x(end)) / 2, T.track_y(track))
                    return
            raise LayoutError(f"{self.name}: no {net} on track {track}")
        record = self.columns.get(column, {})
        for kind in ("n", "p"):
            if kind in record and record[kind]["net"] == net and record["role"] == "diffusion":
                self._text(L.METAL1_TEXT, net, T.column_x(column), sum(record[kind]["strap"]) / 2)
                return
        raise LayoutError(f"{self.name}: no {net} strap at column {column}")

    def _text(self, layer, text, x, y):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(x, y)))

    # FINISHING
    def finish(self, path):
        self._rails()
        self._verticals()
        self._check_tracks()
        self._psd()
        self._power_pins()
        self.top.flatten(True)
        self.layout.cleanup()
        self.layout.write(str(path))

    def _rails(self):
        for index, record in self.columns.items():
            if record["role"] != "diffusion":
                continue
            x = T.column_x(index)
            if record.get("n", {}).get("net") == "VSS":
                draw.box(self.top, L.METAL1, x - 0.105, 0, x + 0.105, record["n"]["strap"][1])
            if record.get("p", {}).get("net") == "VDD":
                draw.box(self.top, L.METAL1, x - 0.105, record["p"]["strap"][0], x + 0.105, T.ROW_HEIGHT)

    def _verticals(self):
        pin_columns = {column for _, first, last in self.pins for column in (first, last)}
        for index, record in sorted(self.columns.items()):
            if record["role"] != "diffusion":
                continue
            nets = {record[kind]["net"] for kind in ("n", "p") if kind in record} - {"VSS", "VDD"}
            taps = self.vias.get(index, [])
            if len(nets) > 1:
                if taps:
                    raise LayoutError(f"{self.name}: column {index} joins {sorted(nets)} but only one may take Metal2")
                continue
            ends = [(kind, record[kind]["via"]) for kind in ("n", "p")
                    if kind in record and record[kind]["net"] not in ("VSS", "VDD")]
            points = [y for _, y in ends] + [y for _, y in taps]
            if len(points) < 2:
                continue
            if index in pin_columns:
                raise LayoutError(f"{self.name}: inner Metal2 at pin column {index}")
            x = T.column_x(index)
            for kind, y in ends:
                draw.box(self.top, L.METAL1, x - 0.105, y - TRACK_END, x + 0.105, y + TRACK_END)
                draw.square(self.top, L.VIA1, x, y, L.VIA1_SIZE)
            for _, y in taps:
                draw.square(self.top, L.VIA1, x, y, L.VIA1_SIZE)
            draw.box(self.top, L.METAL2, x - M2_HALF, min(points) - M2_END, x + M2_HALF, max(points) + M2_END)
            for kind, y in ends:
                strap = record[kind]["strap"]
                for _, track_y in taps:
                    if kind == "n" and track_y - TRACK_HALF < max(strap[1], y + TRACK_END) + L.M1_SPACE - 1e-9:
                        raise LayoutError(f"{self.name}: track at {track_y} meets the NMOS strap of column {index}")
                    if kind == "p" and track_y + TRACK_HALF > min(strap[0], y - TRACK_END) - L.M1_SPACE + 1e-9:
                        raise LayoutError(f"{self.name}: track at {track_y} meets the PMOS strap of column {index}")

    def _check_tracks(self):
        for track, segments in self.tracks.items():
            y = T.track_y(track)
            for net, first, last in segments:
                for index in range(first, last + 1):
                    record = self.columns.get(index, {})
                    if record.get("role") != "diffusion":
                        continue
                    for kind in ("n", "p"):
                        if kind not in record:
                            continue
                        low, high = record[kind]["strap"]
                        if record[kind]["net"] not in ("VSS", "VDD") and index in self.vias:
                            via = record[kind]["via"]
                            low, high = min(low, via - TRACK_END), max(high, via + TRACK_END)
                        if kind == "n" and record[kind]["net"] == "VSS":
                            low = 0
                        if kind == "p" and record[kind]["net"] == "VDD":
                            high = T.ROW_HEIGHT
                        if y + TRACK_HALF > low - L.M1_SPACE + 1e-9 and y - TRACK_HALF < high + L.M1_SPACE - 1e-9:
                            raise LayoutError(f"{self.name}: {net} on track {track} crosses the strap at column {index}")

    def _psd(self):
        psd = self.layout.layer(*L.PSD)
        boxes = [db.DBox(T.column_x(index) - 0.48, record["p"]["activ"][0] - L.PSD_ENCLOSE_PGATE,
                         T.column_x(index) + 0.48, T.PMOS_TOP + L.PSD_ENCLOSE_PGATE)
                 for index, record in self.columns.items() if "p" in record]
        if boxes:
            region = db.DBox()
            for item in boxes:
                region += item
            self.top.shapes(psd).insert(db.DBox(region.left + 0.48 - 0.15 - L.PSD_ENCLOSE_PACTIV_NWELL, region.bottom,
                                                region.right - 0.48 + 0.15 + L.PSD_ENCLOSE_PACTIV_NWELL, region.top))

    def _power_pins(self):
        width = self.sites * T.SITE_WIDTH
        for net, y in (("VSS", 0.0), ("VDD", T.ROW_HEIGHT)):
            draw.box(self.top, L.METAL1_PIN, 0, y - T.RAIL_HALF, width, y + T.RAIL_HALF)
            self._text(L.METAL1_TEXT, net, width / 2, y)
