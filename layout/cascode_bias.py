# cascode_bias layout
import pathlib
import sys
from collections import namedtuple

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "rpm": (86, 20), "polyres": (66, 13),
    "met1.pin": (68, 16), "met1.label": (68, 5), "met2.pin": (69, 16), "met2.label": (69, 5),
    "met3.pin": (70, 16), "met3.label": (70, 5),
}

# Every length is in nm.
CUT = 170
GATE_GAP = 60
DIFF_END = 60
LICON_PITCH = 340
MCON_PITCH = 360
ENDCAP = 130
HEAD = 250
NARROW_HEAD = 300
IMPLANT = 125
ISLAND_GAP = 700

TRACK = 280
TRACK_PITCH = 500
TRACK_MARGIN = 300
STUB = 230
PAD = (260, 320)
SPINE = 400
SPINE_PITCH = 800

Pin = namedtuple("Pin", "net x y side")


class Drawing:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        box = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(box)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(name, db.Trans(x, y)))

    def region(self, layer):
        return db.Region(self.cell.shapes(self.index[layer]))

    def merge(self, layer):
        merged = self.region(layer).merged()
        self.cell.shapes(self.index[layer]).clear()
        self.cell.shapes(self.index[layer]).insert(merged)


def cut_positions(low, high, size, pitch):
    """Centred cuts of one size between low and high."""
    count = max(1, (high - low - size) // pitch + 1)
    span = (count - 1) * pitch + size
    start = low + (high - low - span) // 2
    return [start + k * pitch for k in range(count)]


class Island:
    """One diffusion with vertical gates: strips are (net, side) pairs, gates one net each."""

    def __init__(self, kind, w, l, strips, gates, gate_side="up"):
        assert len(gates) == len(strips) - 1
        self.kind, self.w, self.l = kind, w, l
        self.strips, self.gates, self.gate_side = strips, gates, gate_side
        self.pitch = l + CUT + 2 * GATE_GAP

    @property
    def width(self):
        return (len(self.strips) - 1) * self.pitch + CUT + 2 * DIFF_END

    def draw(self, d, x0, y0):
        w, l = self.w, self.l
        pins = []
        thick = self.kind in ("nhv", "phv")
        implant = "psdm" if self.kind in ("p", "phv") else "nsdm"
        d.box("diff", x0, y0, x0 + self.width, y0 + w)
        d.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + self.width + IMPLANT, y0 + w + IMPLANT)
        if self.kind == "nhv":
            d.box("hvntm", x0 - 185, y0 - 185, x0 + self.width + 185, y0 + w + 185)

        # source and drain strips
        for index, (net, side) in enumerate(self.strips):
            x = x0 + DIFF_END + index * self.pitch
            for y in cut_positions(y0 + 40, y0 + w - 40, CUT, LICON_PITCH):
                d.box("licon", x, y, x + CUT, y + CUT)
            ys = cut_positions(y0 + 40, y0 + w - 40, CUT, LICON_PITCH)
            d.box("li1", x, ys[0] - 85, x + CUT, ys[-1] + CUT + 85)
            if side == "strap":
                # short met1 pads under a met2 strap keep met1 away from the neighbouring strip
                for y in range(y0, y0 + w - 400 + 1, 3000):
                    d.box("met1", x - 60, y, x + CUT + 60, y + 400)
                    d.box("mcon", x, y + 115, x + CUT, y + 285)
                    d.box("via", x + 10, y + 125, x + 160, y + 275)
                d.box("met2", x - 55, y0, x + CUT + 55, y0 + w)
                side = "down"
            else:
                for y in cut_positions(y0 + 60, y0 + w - 60, CUT, MCON_PITCH):
                    d.box("mcon", x, y, x + CUT, y + CUT)
                d.box("met1", x - 30, y0, x + CUT + 30, y0 + w)
            pins.append(Pin(net, x + CUT // 2, y0 + w if side == "up" else y0, side))

        # gates, contacted once for each run of one net
        up = self.gate_side == "up"
        head = NARROW_HEAD if l < 330 else HEAD
        contact_y = y0 + w + head if up else y0 - head - CUT
        bar = (contact_y - 80, contact_y + CUT + 80)
        runs = []
        for index, net in enumerate(self.gates):
            if runs and runs[-1][0] == net:
                runs[-1][2] = index
            else:
                runs.append([net, index, index])
        for index in range(len(self.gates)):
            x = x0 + DIFF_END + CUT + GATE_GAP + index * self.pitch
            y1, y2 = y0 - ENDCAP, y0 + w + ENDCAP
            if up:
                y2 = bar[1]
            else:
                y1 = bar[0]
            d.box("poly", x, y1, x + l, y2)
        for net, first, last in runs:
            x1 = x0 + DIFF_END + CUT + GATE_GAP + first * self.pitch
            x2 = x0 + DIFF_END + CUT + GATE_GAP + last * self.pitch + l
            centre = x1 + l // 2
            if first != last:
                d.box("poly", x1, bar[0], x2, bar[1])
            if l < 330:
                d.box("poly", centre - 165, bar[0], centre + 165, bar[1])
            d.box("licon", centre - 85, contact_y, centre + 85, contact_y + CUT)
            d.box("npc", centre - 185, contact_y - 100, centre + 185, contact_y + CUT + 100)
            d.box("li1", centre - 85, contact_y - 85, centre + 85, contact_y + CUT + 85)
            d.box("mcon", centre - 85, contact_y, centre + 85, contact_y + CUT)
            pad = (contact_y - 60, contact_y + CUT + 60)
            d.box("met1", centre - 115, pad[0], centre + 115, pad[1])
            pins.append(Pin(net, centre, pad[1] if up else pad[0], self.gate_side))
        return pins


class Tap:
    """A tap strip, p+ in the substrate or n+ in a well, with one pin."""

    def __init__(self, kind, h, net, side):
        self.kind, self.w, self.net, self.side = kind, h, net, side
        self.width = CUT + 2 * 120

    def draw(self, d, x0, y0):
        implant = "psdm" if self.kind == "p" else "nsdm"
        d.box("tap", x0, y0, x0 + self.width, y0 + self.w)
        d.box(implant, x0 - IMPLANT, y0 - IMPLANT, x0 + self.width + IMPLANT, y0 + self.w + IMPLANT)
        x = x0 + 120
        ys = cut_positions(y0 + 120, y0 + self.w - 120, CUT, LICON_PITCH)
        for y in ys:
            d.box("licon", x, y, x + CUT, y + CUT)
        d.box("li1", x, ys[0] - 85, x + CUT, ys[-1] + CUT + 85)
        for y in cut_positions(y0 + 60, y0 + self.w - 60, CUT, MCON_PITCH):
            d.box("mcon", x, y, x + CUT, y + CUT)
        d.box("met1", x - 30, y0, x + CUT + 30, y0 + self.w)
        return [Pin(self.net, x + CUT // 2, y0 + self.w if self.side == "up" else y0, self.side)]


def place_row(d, x, y0, parts):
    """Islands left to right from x with their diffusion bottoms at y0; a number is a gap."""
    pins, edges = [], []
    for part in parts:
        if isinstance(part, int):
            x += part
            continue
        pins += part.draw(d, x, y0)
        edges.append((x, x + part.width))
        x += part.width + ISLAND_GAP
    return pins, edges


class Channel:
    """Horizontal met2 tracks between two rows, reached by met1 stubs and via1."""

    def __init__(self, name, y_low, priority=None):
        self.name, self.y_low = name, y_low
        self.priority = priority or {}
        self.stubs = []
        self.taps = []
        self.extra = []
        self.track = {}

    def connect(self, pins):
        for pin in pins:
            self.stubs.append(pin)

    def tap(self, net, x):
        self.taps.append((net, x))

    def reach(self, net, x):
        self.extra.append((net, x))

    def plan(self):
        spans, sides = {}, {}
        for pin in self.stubs:
            spans.setdefault(pin.net, []).append(pin.x)
            sides.setdefault(pin.net, set()).add(pin.side)
        for net, x in self.taps + self.extra:
            spans.setdefault(net, []).append(x)
            sides.setdefault(net, set())
        order = {"up": 0, "down": 2}
        rank = {net: self.priority.get(net, 1 if len(sides[net]) != 1 else order[next(iter(sides[net]))])
                for net in spans}
        nets = sorted(spans, key=lambda n: (rank[n], min(spans[n])))
        tracks = []
        floor = 0
        group = None
        for net in nets:
            category = rank[net]
            if category != group:
                floor = len(tracks)
                group = category
            low, high = min(spans[net]) - 1000, max(spans[net]) + 1000
            for index in range(floor, len(tracks)):
                if all(high < a or low > b for a, b in tracks[index]):
                    tracks[index].append((low, high))
                    self.track[net] = index
                    break
            else:
                tracks.append([(low, high)])
                self.track[net] = len(tracks) - 1
        self.count = max(1, len(tracks))
        self.spans = spans
        self.y_high = self.y_low + 2 * TRACK_MARGIN + (self.count - 1) * TRACK_PITCH

    def y(self, net):
        return self.y_low + TRACK_MARGIN + self.track[net] * TRACK_PITCH

    def draw(self, d):
        stubs = []
        for pin in self.stubs:
            ty = self.y(pin.net)
            if pin.side == "up":
                y1, y2 = pin.y, ty + PAD[1] // 2
            else:
                y1, y2 = ty - PAD[1] // 2, pin.y
            d.box("met1", pin.x - STUB // 2, y1, pin.x + STUB // 2, y2)
            stubs.append((pin.net, pin.x, y1, y2))

        # one pad and via for each cluster of stubs of a net
        for net in sorted({pin.net for pin in self.stubs}):
            ty = self.y(net)
            xs = sorted(pin.x for pin in self.stubs if pin.net == net)
            clusters = [[xs[0]]]
            for x in xs[1:]:
                if x - clusters[-1][-1] < 700:
                    clusters[-1].append(x)
                else:
                    clusters.append([x])
            for cluster in clusters:
                x1, x2 = cluster[0] - PAD[0] // 2, cluster[-1] + PAD[0] // 2
                d.box("met1", x1, ty - PAD[1] // 2, x2, ty + PAD[1] // 2)
                d.box("via", cluster[0] - 75, ty - 75, cluster[0] + 75, ty + 75)
        for net, x in self.taps:
            ty = self.y(net)
            d.box("via2", x - 100, ty - 100, x + 100, ty + 100)
        for net, xs in self.spans.items():
            ty = self.y(net)
            d.box("met2", min(xs) - 200, ty - TRACK // 2, max(xs) + 200, ty + TRACK // 2)

        # stubs of two nets must not run side by side
        for i, (net_a, xa, a1, a2) in enumerate(stubs):
            for net_b, xb, b1, b2 in stubs[i + 1:]:
                if net_a != net_b and abs(xa - xb) < (PAD[0] + STUB) // 2 + 140 and a1 < b2 + 140 and b1 < a2 + 140:
                    raise SystemExit(f"cascode_bias: stubs of {net_a} and {net_b} collide in channel "
                                     f"{self.name} at x = {xa / 1000:.3f}, {xb / 1000:.3f} um")


LANE = 35500
AMP = 4000
CASCODE = 600
MIM_GAP = 11100
STRAP_DROP = 1700
ZERO_PIECE = 5000
DIVIDER_PIECE = 62500
DIVIDER_PITCH = 1000
HEAD_LENGTH = 2080
SEGMENTS = 9
RATIO_ORDER = list(range(1, 10)) + list(range(9, 0, -1))

# The three lanes: tag, cascode (source, drain, gate, finger width), amplifier (sense, boost, cgate),
# and the zero resistor (pieces in series, first piece's offset in the lane)
LANES = [
    ("o", "OUTS", "IOUT", "GO", 24000, "FBO", 4, 10, 9, 3000),
    ("m", "DMPM", "DRM", "GM", 21000, "FBM", 4, 12, 1, 8000),
    ("b", "DMPB", "DRB", "GB", 6000, "FBB", 3, 14, 1, 8000),
]
ZERO_PITCH = 1000
SHUNT_GAP = 2500
SHUNT_W = 4000
SPINES = ["NTB", "NBL", "DMPB", "VDDA", "REF", "VSS"]


def n(kind, w, l, strips, gates, side="down"):
    return Island(kind, w, l, strips, gates, side)


def tails(tag, boost):
    """Tail, slew-boost and fall-boost sinks on NTB, a substrate tap between each group."""
    vss = ("VSS", "down")
    groups = [(f"{tag}.TAIL", 3), (f"{tag}.BTAIL", boost), (f"{tag}.FTAIL", boost)]
    parts = []
    for net, count in groups:
        strips = [(net, "up"), vss] * (count // 2 + 1)
        strips = strips[:count + 1]
        parts += [Tap("p", 2000, "VSS", "down"), n("n", 8000, 2000, strips, ["NTB"] * count)]
    return parts


def amplifier_rows(tag, sense, gate, boost):
    """Rows B, C and D of one drain_hold."""
    net = lambda name: f"{tag}.{name}"
    up = lambda name: (name, "up")
    down = lambda name: (name, "down")
    dref, dsen, tail = net("DREF"), net("DSEN"), net("TAIL")
    btail, ftail, bdr, fdr = net("BTAIL"), net("FTAIL"), net("BDR"), net("FDR")
    load, bld = net("LOAD"), net("BLD")

    # input pair in common centroid, then the slew and fall boost pairs
    # The sense gates come first, next to the sense pin beside the cascode.
    row_b = [
        n("n", 1000, 500, [down(ftail), up(fdr)], [sense]),
        n("n", 8000, 500, [down(btail), up("VDDA"), down(ftail)], [sense, "REF"]),
        n("n", 4000, 500, [up(dref), down(tail), up(dsen), down(tail), up(dref)], ["REF", sense, sense, "REF"]),
        n("n", 1000, 500, [up(bdr), down(btail)], ["REF"]),
    ]

    # thick cascodes of the pair and of both boosts
    # The gaps line each source up under its drain in row B.
    row_c = [
        Tap("p", 2000, "VSS", "down"), 290,
        n("nhv", 2000, 500, [down(fdr), up(gate), down(dsen)], ["VDDA", "VDDA"]), 380,
        n("nhv", 2000, 500, [down(dref), up(load)], ["VDDA"]), 2370,
        n("nhv", 2000, 500, [down(bdr), up(bld)], ["VDDA"]),
    ]

    # mirror loads on VDDH
    row_d = [
        Tap("n", 2000, "VDDH", "up"),
        n("phv", 2000, 500, [down(gate), up("VDDH"), down(gate), up("VDDH"), down(load)], [bld, bld, load, load]),
        4030,
        n("phv", 2000, 500, [down(bld), up("VDDH")], [bld]),
    ]
    return row_b, row_c, row_d


def extent(pins, height):
    low = min([0] + [pin.y for pin in pins if pin.side == "down"])
    high = max([height] + [pin.y for pin in pins if pin.side == "up"])
    return low, high


def divider_nets():
    """Nets at the bottom and top of each of the 36 pieces, and the piece's segment."""
    order = RATIO_ORDER + RATIO_ORDER
    nodes = ["VDDA", "RD1", "RD2", "RD3", "RD4", "REF", "RD6", "RD7", "RD8", "VSS"]
    pieces = [None] * 36
    for s in range(1, SEGMENTS + 1):
        a, b, c, d = s - 1, 18 - s, 17 + s, 36 - s
        assert order[a] == order[b] == order[c] == order[d] == s
        pieces[a] = (nodes[s - 1], f"R{s}T1")
        pieces[b] = (f"R{s}B", f"R{s}T1")
        pieces[c] = (f"R{s}B", f"R{s}T2")
        pieces[d] = (nodes[s], f"R{s}T2")
    return [("VSS", "VSS")] + pieces + [("VSS", "VSS")]


def poly_piece(d, x, y0, piece, bottom, top):
    """One res_high_po piece of w=0.5 and body length piece, bottom at y0; returns its head pins."""
    pins = []
    d.box("poly", x, y0, x + 500, y0 + 2 * HEAD_LENGTH + piece)
    d.box("polyres", x, y0 + HEAD_LENGTH, x + 500, y0 + HEAD_LENGTH + piece)
    for head, net, side in ((y0, bottom, "down"), (y0 + HEAD_LENGTH + piece, top, "up")):
        low = head if side == "down" else head - 80
        d.box("licon", x + 155, low + 80, x + 345, low + 80 + 2000)
        d.box("li1", x, low, x + 500, low + 2160)
        for y in cut_positions(low + 100, low + 2060, CUT, MCON_PITCH):
            d.box("mcon", x + 165, y, x + 335, y + CUT)
        d.box("met1", x + 50, low + 30, x + 450, low + 2130)
        pins.append(Pin(net, x + 250, low + 30 if side == "down" else low + 2130, side))
    return pins


def resistor_marks(d, x1, x2, y0, length):
    """Marker and implants over poly pieces between x1 and x2, length long from y0."""
    d.box("rpm", x1 - 385, y0 - 200, x2 + 385, y0 + length + 200)
    d.box("psdm", x1 - 110, y0 - 110, x2 + 110, y0 + length + 110)
    d.box("npc", x1 - 95, y0 - 95, x2 + 95, y0 + length + 95)


def draw_divider(d, x0, y0):
    """Poly pieces of the REF divider, bottoms at y0; returns the head pins."""
    pins = []
    columns = divider_nets()
    length = 2 * HEAD_LENGTH + DIVIDER_PIECE
    for column, (bottom, top) in enumerate(columns):
        pins += poly_piece(d, x0 + column * DIVIDER_PITCH, y0, DIVIDER_PIECE, bottom, top)
    right = x0 + (len(columns) - 1) * DIVIDER_PITCH + 500
    resistor_marks(d, x0, right, y0, length)
    return pins, length


def draw_zero(d, x, top_via, pieces):
    """The zero resistor of one gate MIM, its pieces in series rightwards from x, the last top head's via at top_via.

    The first bottom head takes the gate strap, the last top head the MIM's top plate; returns the bottom via's
    y and the last piece's x.
    """
    length = 2 * HEAD_LENGTH + ZERO_PIECE
    y0 = top_via - (HEAD_LENGTH + ZERO_PIECE - 80 + 1080)
    xs = [x + k * ZERO_PITCH for k in range(pieces)]
    for k, xk in enumerate(xs):
        poly_piece(d, xk - 250, y0, ZERO_PIECE, "GATE" if k == 0 else f"Z{k}", "GZ" if k == pieces - 1 else f"Z{k + 1}")

    # heads joined alternately at the top and the bottom, so the last top head is the far end
    for k in range(pieces - 1):
        low = y0 + HEAD_LENGTH + ZERO_PIECE - 80 if k % 2 == 0 else y0
        d.box("met1", xs[k] - 200, low + 30, xs[k + 1] + 200, low + 2130)
    resistor_marks(d, xs[0] - 250, xs[-1] + 250, y0, length)
    for xv, y in ((xs[0], y0 + 330), (xs[-1], top_via)):
        d.box("via", xv - 75, y - 75, xv + 75, y + 75)
        d.box("met2", xv - 200, y - 200, xv + 200, y + 200)
        d.box("via2", xv - 100, y - 100, xv + 100, y + 100)

    # met3 pad grown downwards to its minimum area, clear of the MIM's bottom plate
    d.box("met3", xs[-1] - 200, top_via - 500, xs[-1] + 200, top_via + 200)
    return y0 + 330, xs[-1]


def shunt_origin(zero_end):
    """x of the shunt's well tap, right of the output lane's zero resistor."""
    return zero_end + SHUNT_GAP


def shunt_gate_x(zero_end):
    return shunt_origin(zero_end) + Tap("n", 2000, "", "").width + ISLAND_GAP + DIFF_END + CUT + GATE_GAP + 250


def draw_shunt(d, zero_end, floor, gate_bottom, zero_via):
    """Thick pfet across the output lane's zero resistor, in its own well on GO, between floor and the MIMs.

    Its gate is reached by the FBO strap from below, its sources and well go to the resistor's bottom head
    (gate_bottom), its drains to the resistor's far end (zero_via at the last piece).
    """
    xs = shunt_origin(zero_end)
    yb = floor + 3800
    tap = Tap("n", 2000, "GO", "down")
    island = n("phv", SHUNT_W, 500, [("ZO", "up"), ("GO", "up"), ("ZO", "up")], ["FBO", "FBO"], "down")
    pins, edges = place_row(d, xs, yb, [tap, island])
    right = edges[-1][1]
    d.box("nwell", xs - 1000, yb - 1000, right + 1000, yb + SHUNT_W + 1000)
    d.box("hvi", xs - 1600, yb - 1600, right + 1600, yb + SHUNT_W + 1600)
    tap_x = next(p.x for p in pins if p.net == "GO" and p.y == yb)
    strips = sorted(p.x for p in pins if p.side == "up")
    gate = next(p for p in pins if p.net == "FBO")
    assert gate.x == shunt_gate_x(zero_end)

    def pad(x, y, upper=True):
        d.box("met1", x - 200, y - 200, x + 200, y + 200)
        d.box("via", x - 75, y - 75, x + 75, y + 75)
        d.box("met2", x - 200, y - 200, x + 200, y + 200)
        if upper:
            d.box("via2", x - 100, y - 100, x + 100, y + 100)
            d.box("met3", x - 200, y - 200, x + 200, y + 200)

    # drains up to the resistor's far end, sources up and over to the well tap, and down to the first head
    zo_y, go_y = zero_via[1], floor + 8400
    for x in (strips[0], strips[2]):
        d.box("met1", x - 115, yb + SHUNT_W, x + 115, zo_y)
        pad(x, zo_y, upper=False)
    d.box("met2", zero_via[0] - 200, zo_y - 140, strips[2] + 200, zo_y + 140)
    d.box("met1", strips[1] - 115, yb + SHUNT_W, strips[1] + 115, go_y)
    pad(strips[1], go_y, upper=False)
    d.box("met2", tap_x - 140, go_y - 140, strips[1] + 200, go_y + 140)
    tap_y = yb - 600
    d.box("met1", tap_x - 115, tap_y, tap_x + 115, yb + 200)
    pad(tap_x, tap_y, upper=False)
    d.box("met2", tap_x - 140, gate_bottom[1] - 140, tap_x + 140, go_y + 140)
    d.box("met2", gate_bottom[0] - 200, gate_bottom[1] - 140, tap_x + 140, gate_bottom[1] + 140)

    # gate pad, where the FBO strap ends
    gate_y = gate.y - 600
    d.box("met1", gate.x - 115, gate_y, gate.x + 115, gate.y)
    pad(gate.x, gate_y)
    return gate.x, gate_y


def mim(d, x, y, size, strap):
    """MIM of size um square at (x, y); the top plate leaves on met4 to a via3 pad at strap."""
    side = size * 1000
    d.box("capm", x, y, x + side, y + side)
    d.box("met4", x + 200, y + 200, x + side - 200, y + side - 200)
    for cx in cut_positions(x + 300, x + side - 300, 200, 400):
        for cy in cut_positions(y + 300, y + side - 300, 200, 400):
            d.box("via3", cx, cy, cx + 200, cy + 200)
    sx, sy = strap
    if sy < y:
        d.box("met4", sx - 400, sy - 200, sx + 400, y + 400)
    else:
        d.box("met4", sx - 200, sy - 400, x + 400, sy + 400)
    d.box("via3", sx - 100, sy - 100, sx + 100, sy + 100)
    d.box("met3", sx - 200, sy - 200, sx + 200, sy + 200)


def build(d, ys):
    """Draw everything with rows at ys; returns the channels with their pins registered."""
    # The sense nets take the track nearest their gates.
    priority = {"chAB": {"FBO": 3, "FBM": 3, "FBB": 3}}
    channels = {name: Channel(name, ys.get(name, 0), priority.get(name)) for name in
                ("ch0", "chAB", "chBC", "chCD", "chDE", "div0", "div1")}
    extents = {}
    labels = []

    # row Z: bleed diode and the matched bleeds
    tap = Tap("p", 2000, "VSS", "up")
    parts = [tap]
    for strips in ([("NBL", "up"), ("VSS", "up")], [("VSS", "up"), ("NBL", "up")]) * 2:
        parts += [n("n", 8000, 15000, strips, ["NBL"], "up"), tap]
    parts += [n("n", 2000, 15000, [("DMPM", "up"), ("VSS", "up")], ["NBL"], "up"), tap,
              n("n", 2000, 15000, [("VSS", "up"), ("DMPB", "up")], ["NBL"], "up"), tap]
    pins, _ = place_row(d, 0, ys["Z"], parts)
    channels["ch0"].connect(pins)
    extents["Z"] = extent([p._replace(y=p.y - ys["Z"]) for p in pins], 8000)

    rows = {"A": [], "B": [], "C": [], "D": []}
    heights = {"A": 8000, "B": 8000, "C": 2000, "D": 2000}
    for index, (tag, source, drain, gate, finger, sense, boost, cgate, pieces, strap_offset) in enumerate(LANES):
        x = index * LANE + AMP
        row_b, row_c, row_d = amplifier_rows(tag, sense, gate, boost)
        row_a = tails(tag, boost)
        if tag == "b":
            # tail diode with the keep-alive sink, and the keep-alive switch with its inverter
            row_a += [n("n", 8000, 2000, [("NTB", "down"), ("VSS", "down"), ("KDS", "up"), ("VSS", "down")],
                            ["NTB"] * 3), Tap("p", 2000, "VSS", "down")]
            row_b += [
                n("n", 500, 150, [("NCAL", "up"), ("VSS", "up")], ["CAL_MODE"], "down"),
                n("n", 420, 150, [("DMPB", "down"), ("KDS", "down")], ["NCAL"], "up"),
                1500,
                n("p", 1000, 150, [("NCAL", "up"), ("VDDA", "up")], ["CAL_MODE"], "down"),
                Tap("n", 1000, "VDDA", "up"),
            ]
            row_d += [
                Tap("n", 2000, "VDDH", "up"),
                n("phv", 2000, 2000, [("IBA", "down"), ("VDDH", "up"), ("NTB", "down")], ["IBA", "IBA"]),
                n("phv", 2000, 2000, [("IBR", "down"), ("VDDH", "up"), ("NBL", "down")], ["IBR", "IBR"]),
            ]
        for row, parts in zip("ABCD", (row_a, row_b, row_c, row_d)):
            pins, edges = place_row(d, x, ys[row], parts)
            rows[row].append((x, edges[-1][1]))
            below = {"A": "ch0", "B": "chAB", "C": "chBC", "D": "chCD"}[row]
            above = {"A": "chAB", "B": "chBC", "C": "chCD", "D": "chDE"}[row]
            channels[below].connect([p for p in pins if p.side == "down"])
            channels[above].connect([p for p in pins if p.side == "up"])
            low, high = extent([p._replace(y=p.y - ys[row]) for p in pins], heights[row])
            old = extents.get(row, (0, 0))
            extents[row] = (min(low, old[0]), max(high, old[1]))
            if tag == "b" and row == "B":
                # the keep-alive pfet's own low-voltage well
                d.box("nwell", edges[-2][0] - 400, ys["B"] - 400, edges[-1][1] + 400, ys["B"] + 1400)

        # output or dump cascode, its source strips inside and its drains outside
        outer = "strap" if tag == "o" else "down"
        cascode = n("nhv", finger, 500, [(drain, outer), (source, "down"), (drain, outer)], [gate, gate], "up")
        cx = index * LANE + CASCODE
        cy = ys["C"] + 2000 - finger
        pins = cascode.draw(d, cx, cy)
        channels["ch0"].connect([p for p in pins if p.side == "down" and (p.net != "OUTS")])
        channels["chCD"].connect([p for p in pins if p.side == "up"])
        strip = cx + DIFF_END + cascode.pitch + CUT // 2
        labels.append(("met1", source, strip, (cy, cy + finger)))
        d.box("hvi", cx - 185, cy - 185, cx + cascode.width + 185, ys["C"] + 2000 + 700)
        sense_x = cx + cascode.width + 800
        channels["chAB"].reach(sense, sense_x)
        labels.append(("met2", sense, sense_x, "chAB"))
        labels.append(("met2", drain, cx + cascode.width // 2, "ch0"))

        # gate MIM above the lane, its top plate down to the gate track
        strap_x = x + strap_offset
        channels["chCD"].tap(gate, strap_x)
        extents.setdefault("mims", []).append((gate, x + 2000, cgate, strap_x, pieces))
        if tag == "o":
            # the zero's shunt above the lane takes its gate from the sense track
            channels["chAB"].tap(sense, shunt_gate_x(strap_x + (pieces - 1) * ZERO_PITCH))

    # wells, thick-oxide and tip implant regions
    for (x1, x2) in rows["C"]:
        d.box("hvntm", x1 + Tap("p", 2000, "", "").width + ISLAND_GAP - 185, ys["C"] - 185, x2 + 185, ys["C"] + 2185)
    hvi_low = ys["C"] - 700
    hvi_high = ys["D"] + 2000 + 900
    d.box("hvi", CASCODE - 185, hvi_low, max(b for _, b in rows["D"]) + 1000, hvi_high)
    d.box("nwell", AMP - 900, ys["D"] - 700, max(b for _, b in rows["D"]) + 700, ys["D"] + 2000 + 700)

    # spine column and the divider
    lane_end = max(end for ends in rows.values() for _, end in ends)
    spine_x = {net: lane_end + 1500 + k * SPINE_PITCH for k, net in enumerate(SPINES)}
    divider_x = spine_x["VSS"] + 2000
    pins, length = draw_divider(d, divider_x, ys["divider"])
    channels["div0"].connect([p for p in pins if p.side == "down"])
    channels["div1"].connect([p for p in pins if p.side == "up"])
    extents["divider"] = length
    for net, points in (("NTB", ("ch0", "chCD")), ("NBL", ("ch0", "chCD")), ("DMPB", ("ch0", "chAB")),
                        ("VDDA", ("chBC", "div0")), ("REF", ("chAB", "div0")),
                        ("VSS", ("ch0", "chBC", "div0", "div1"))):
        for name in points:
            channels[name].tap(net, spine_x[net])
    return channels, extents, labels, spine_x, divider_x


def plan_positions(channels, extents):
    """Stack rows and channels bottom up from their extents and track counts."""
    ys = {"Z": 0}
    order = [("Z", "ch0"), ("A", "chAB"), ("B", "chBC"), ("C", "chCD"), ("D", "chDE")]
    y = 0
    for row, channel in order:
        low, high = extents[row]
        ys[row] = y - low
        ys[channel] = ys[row] + high + 250
        channels[channel].y_low = ys[channel]
        channels[channel].plan()
        y = channels[channel].y_high + 250
        if row == "B":
            # keep the thick-oxide band clear of the thin rows
            y += 500
    ys["div0"] = 0
    channels["div0"].y_low = 0
    channels["div0"].plan()
    ys["divider"] = channels["div0"].y_high + 300
    ys["div1"] = ys["divider"] + extents["divider"] + 300
    ys["mims"] = channels["chDE"].y_high + MIM_GAP
    return ys


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/cascode_bias.gds")

    # plan on a scratch layout, then draw
    scratch = db.Layout()
    scratch.dbu = 0.001
    channels, extents, _, _, _ = build(Drawing(scratch, scratch.create_cell("plan")),
                                       {k: 0 for k in ("Z", "A", "B", "C", "D", "divider")})
    ys = plan_positions(channels, extents)
    print("cascode_bias: rows at " + ", ".join(f"{k} {v / 1000:.2f}" for k, v in ys.items() if len(k) == 1) + " um")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cascode_bias")
    d = Drawing(layout, top)
    channels, extents, labels, spine_x, divider_x = build(d, ys)
    for name, channel in channels.items():
        channel.y_low = ys[name]
        channel.plan()
        print(f"  channel {name}: {channel.count} tracks at {channel.y_low / 1000:.2f} um")

    # gate MIMs on one VSS plate with their zero resistors, the output zero's shunt, and the REF MIM over the divider
    mims = extents["mims"]
    base = ys["mims"]
    zero_vias = {}
    for gate, x, size, strap_x, pieces in mims:
        zero_end = strap_x + (pieces - 1) * ZERO_PITCH
        mim(d, x, base, size, (zero_end, base - STRAP_DROP))
        zero_vias[gate], _ = draw_zero(d, strap_x, base - STRAP_DROP, pieces)
        if gate == "GO":
            shunt_gate = draw_shunt(d, zero_end, channels["chDE"].y_high, (strap_x, zero_vias[gate]),
                                    (zero_end, base - STRAP_DROP))
    plate_top = base + max(size for _, _, size, _, _ in mims) * 1000 + 300
    d.box("met3", mims[0][1] - 300, base - 300, spine_x["VSS"] + SPINE // 2, plate_top)
    ref_y = ys["divider"] + 20000
    ref_x = divider_x + 8000
    mim(d, ref_x, ref_y, 22, (spine_x["REF"], ref_y + 11000))
    d.box("met3", spine_x["VSS"] - SPINE // 2, ref_y - 300, ref_x + 22300, ref_y + 22300)

    # channels and spines
    for channel in channels.values():
        channel.draw(d)
    for net, x in spine_x.items():
        points = [c.y(net) for c in channels.values() if net in c.track and any(t[0] == net for t in c.taps)]
        if net == "REF":
            points.append(ref_y + 11000)
        if net == "VSS":
            points.append(plate_top - 300)
        d.box("met3", x - SPINE // 2, min(points) - 200, x + SPINE // 2, max(points) + 200)
    for gate, x, size, strap_x, _ in mims:
        bottom = channels["chCD"].y(gate) - 200
        d.box("met3", strap_x - SPINE // 2, bottom, strap_x + SPINE // 2, zero_vias[gate] + 200)
    gate_x, gate_y = shunt_gate
    d.box("met3", gate_x - SPINE // 2, channels["chAB"].y("FBO") - 200, gate_x + SPINE // 2, gate_y + 200)

    # ports
    for layer, net, x, where in labels:
        if layer == "met1":
            y1, y2 = where
            d.box("met1.pin", x - 115, y1 + 500, x + 115, y2 - 500)
            d.text("met1.label", net, x, (y1 + y2) // 2)
        else:
            y = channels[where].y(net)
            d.box("met2.pin", x - 140, y - 140, x + 140, y + 140)
            d.text("met2.label", net, x, y)
    for net, name in (("CAL_MODE", "chAB"), ("IBA", "chCD"), ("IBR", "chCD"), ("VDDH", "chDE")):
        channel = channels[name]
        x = min(channel.spans[net]) - 100
        y = channel.y(net)
        d.box("met2.pin", x - 100, y - 140, x + 100, y + 140)
        d.text("met2.label", net, x, y)
    for net in ("VDDA", "VSS"):
        x = spine_x[net]
        y = channels["chBC"].y(net)
        d.box("met3.pin", x - SPINE // 2, y - 500, x + SPINE // 2, y + 500)
        d.text("met3.label", net, x, y)

    for layer in ("nsdm", "psdm", "hvi", "hvntm", "nwell", "met3", "met1", "met2", "poly", "li1"):
        d.merge(layer)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"cascode_bias: {box.width():.1f} x {box.height():.1f} um, written to {out}")


if __name__ == "__main__":
    main()
