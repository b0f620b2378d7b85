# switch_driver layout
import os
import pathlib
import sys

import klayout.db as db

import drawing

KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"

# Every length is in nm. A slice has its C pin at y = 0 and its inputs at the top.
SLICE = 7820
CENTRE = SLICE // 2
GO_X = 1200
GD_X = SLICE - GO_X
SLICE_TOP = 19000

# switch pair
SWITCH_TOP = 4000
GO_ROW = 4285
GD_ROW = 4785
C_BAR = (450, 750)
END = 300
C_GAP = 340
OUT_GAP = 290
GATE = 150

# buses and rails across the row
DUMP_BUS = (1000, 1500)
OUTS_BUS = (5200, 5700)
OUT_CONTACTS = 700
TAP_STRIP = (6880, 7300)
VSS_RAIL = (6800, 7300)
VLOW_BUS = (7700, 8000)

# park pair, fall stack and pull-ups
PARK = (8400, 8820)
PK_ROW = 9105
GO_GATE_ROW = 9605
GD_GATE_ROW = 10105
FALL = (10420, 12420)
FALL_LEFT = 2260
FALL_PITCH = 510
PN_ROW = 12695
NWELL_BOTTOM = 13150
PULLUP = (13450, 14450)
PULLUP_ROW = 14775

# standard cells, flipped so that VPWR is the row's lower rail
ROW = 15600
ROW_HEIGHT = 2720
STD_CELLS = [(TAP_CELL, 0), ("sky130_fd_sc_hd__nand2b_1", 460), ("sky130_fd_sc_hd__nand2b_1", 2760),
             ("sky130_fd_sc_hd__nand2_1", 5060), ("sky130_fd_sc_hd__inv_1", 6440)]
PIN_Y = ROW + 1530
PN_TRACK = ROW + 700
NO_TRACK = ROW + 1090
CAL_TRACK = (ROW + 2000, ROW + 2300)
T_X, SEL_X, CAL_X = 1155, 2995, (695, 3455)
NO_OUT, NO_IN = (2530, ROW + 1090), 5285
PN_OUT, PN_IN = (4830, ROW + 900), (6205, 6885)
ND_OUT, PK_OUT = (5745, ROW + 1450), (7345, ROW + 1000)
NO_X, ND_X, PN_X = 2635, 5185, CENTRE

MSB = [f"M{k}" for k in range(7)]
BITS = [f"B{k}" for k in range(7)]
WIDTHS = {**{name: 4 for name in MSB}, "B0": 0.5, "B1": 0.5, "B2": 0.5, "B3": 0.5, "B4": 0.5, "B5": 1, "B6": 2}


class Drawing(drawing.Drawing):
    def licons(self, x, y1, y2):
        """A column of diffusion contacts between y1 and y2 under one li1 strip."""
        count = max(1, (y2 - y1 - 120 + 170) // 340)
        span = count * 340 - 170
        first = (y1 + y2 - span) // 2 // 5 * 5
        centres = [first + index * 340 + 85 for index in range(count)]
        for y in centres:
            self.around("licon", x, y, 85, 85)
        self.box("li1", x - 85, first - 80, x + 85, first + span + 80)
        return centres

    def poly_contact(self, x, y, pad=True):
        """A poly contact; without pad its li1 is only the bar that the caller draws through it."""
        self.around("poly", x, y, 135, 165)
        self.around("licon", x, y, 85, 85)
        self.around("npc", x, y, 185, 185)
        self.around("li1", x, y, 85, 175 if pad else 85)

    def mcon(self, x, y):
        self.around("mcon", x, y, 85, 85)
        self.around("met1", x, y, 145, 145)

    def via1(self, x, y, tall=False):
        self.around("via", x, y, 75, 75)
        half = (130, 160) if tall else (160, 130)
        self.around("met1", x, y, *half)
        self.around("met2", x, y, *half)

    def via2(self, x, y, tall=False):
        self.around("via2", x, y, 100, 100)
        self.around("met2", x, y, *((140, 185) if tall else (185, 140)))
        self.around("met3", x, y, 165, 165)

    def via3(self, x, y):
        self.around("via3", x, y, 100, 100)
        self.around("met3", x, y, 160, 190)
        self.around("met4", x, y, 165, 165)

    def wire(self, layer, x1, y1, x2, y2, width):
        """A straight wire between two points on one axis."""
        half = width // 2
        if x1 == x2:
            self.box(layer, x1 - half, y1, x2 + half, y2)
        else:
            self.box(layer, x1, y1 - half, x2, y2 + half)


def switch_regions(wswitch):
    """Finger width and the regions of the switch strip, left to right, as (name, length)."""
    if wswitch >= 1:
        finger = int(round(wswitch * 1000)) // 2
        names = [("DUMP", END), ("GD", GATE), ("C", C_GAP), ("GO", GATE), ("OUT", OUT_GAP), ("GO", GATE),
                 ("C", C_GAP), ("GD", GATE), ("DUMP", END)]
        start = CENTRE - sum(length for _, length in names) // 2
    else:
        finger = int(round(wswitch * 1000))
        names = [("DUMP", END), ("GD", GATE), ("C", C_GAP), ("GO", GATE), ("OUT", END)]
        start = CENTRE - END - GATE - C_GAP // 2
    regions, x = [], start
    for name, length in names:
        regions.append((name, x, x + length))
        x += length
    return finger, regions


def draw_switches(drawing, wswitch):
    """Output and dump switch on one strip, sharing C, with OUT between two fingers where the width allows."""
    finger, regions = switch_regions(wswitch)
    bottom = SWITCH_TOP - finger
    drawing.box("diff", regions[0][1], bottom, regions[-1][2], SWITCH_TOP)
    drawing.box("nsdm", regions[0][1] - 125, bottom - 125, regions[-1][2] + 125, SWITCH_TOP + 125)
    places = {}
    for name, x1, x2 in regions:
        middle = (x1 + x2) // 2
        places.setdefault(name, []).append(middle)
        if name in ("GO", "GD"):
            row = GO_ROW if name == "GO" else GD_ROW
            drawing.box("poly", x1, bottom - 130, x2, row)
            drawing.poly_contact(middle, row, pad=False)
            continue
        if name == "OUT":
            # Contact only the top of the OUT drain, so that its li1 runs short beside the C strips.
            centres = drawing.licons(middle, max(bottom, SWITCH_TOP - OUT_CONTACTS), SWITCH_TOP)
        else:
            centres = drawing.licons(middle, bottom, SWITCH_TOP)
        if name == "C":
            # down to the C bar
            drawing.mcon(middle, centres[0])
            drawing.wire("met1", middle, C_BAR[0], middle, centres[0], 170)
            continue

        # up to the OUTS bus, or down to the dump bus under the strip
        bus, contact = (OUTS_BUS, centres[-1]) if name == "OUT" else (DUMP_BUS, centres[0])
        centre = (bus[0] + bus[1]) // 2
        drawing.mcon(middle, contact)
        drawing.wire("met1", middle, min(contact, centre), middle, max(contact, centre), 170)
        drawing.via1(middle, centre, tall=True)
        drawing.via2(middle, centre, tall=True)
    drawing.box("npc", regions[0][1], GO_ROW - 185, regions[-1][2], GD_ROW + 185)

    # gate bars out to the GO and GD columns, the two GO pads joined in poly
    go, gd = places["GO"], places["GD"]
    drawing.box("poly", min(go), GO_ROW - 165, max(go), GO_ROW + 165)
    drawing.box("li1", GO_X - 85, GO_ROW - 85, max(go) + 165, GO_ROW + 85)
    drawing.box("li1", min(gd) - 165, GD_ROW - 85, GD_X + 85, GD_ROW + 85)
    drawing.mcon(GO_X, GO_ROW)
    drawing.mcon(GD_X, GD_ROW)

    # C bar and pin wire
    drawing.box("met1", min(places["C"] + [CENTRE]) - 85, C_BAR[0], max(places["C"] + [CENTRE]) + 85, C_BAR[1])
    drawing.via1(CENTRE, (C_BAR[0] + C_BAR[1]) // 2)
    drawing.wire("met2", CENTRE, 0, CENTRE, C_BAR[1], 200)
    return regions


def draw_park(drawing):
    """xko and xkd: GO and GD to VSS, gates on PK."""
    for drain_x, sign in ((GO_X, 1), (GD_X, -1)):
        gate = drain_x + sign * 325
        source = drain_x + sign * 650
        x1, x2 = sorted((drain_x - sign * 250, drain_x + sign * 900))
        drawing.box("diff", x1, PARK[0], x2, PARK[1])
        drawing.box("nsdm", x1 - 125, PARK[0] - 125, x2 + 125, PARK[1] + 125)
        drawing.box("poly", gate - 75, PARK[0] - 130, gate + 75, PK_ROW)
        drawing.poly_contact(gate, PK_ROW, pad=False)
        drawing.licons(drain_x, *PARK)
        drawing.mcon(drain_x, (PARK[0] + PARK[1]) // 2)
        drawing.licons(source, *PARK)
        drawing.box("li1", source - 85, TAP_STRIP[0] + 65, source + 85, PARK[1] - 45)
    drawing.box("li1", GO_X + 325 - 165, PK_ROW - 85, PK_OUT[0] + 85, PK_ROW + 85)
    drawing.mcon(PK_OUT[0], PK_ROW)


def draw_fall(drawing):
    """The two fall stacks on one strip, sharing VLOW: GO|NO|GD|PN|VLOW|PN|GO|ND|GD."""
    gates = [FALL_LEFT + END + index * FALL_PITCH for index in range(6)]
    right = gates[-1] + GATE + END
    drawing.box("diff", FALL_LEFT, FALL[0], right, FALL[1])
    drawing.box("nsdm", FALL_LEFT - 125, FALL[0] - 125, right + 125, FALL[1] + 125)
    drawing.box("lvtn", FALL_LEFT - 250, FALL[0] - 250, right + 250, FALL[1] + 250)

    # gates: NO and ND run on up to the pull-ups, PN is contacted above, GD and GO below
    no, gd, pn_left, pn_right, go, nd = gates
    for x in (no, nd):
        drawing.box("poly", x, FALL[0] - 130, x + GATE, PULLUP_ROW)
    for x in (pn_left, pn_right):
        drawing.box("poly", x, FALL[0] - 130, x + GATE, PN_ROW)
        drawing.poly_contact(x + 75, PN_ROW, pad=False)
    drawing.box("li1", pn_left + 75 - 165, PN_ROW - 85, pn_right + 75 + 165, PN_ROW + 85)
    drawing.box("npc", pn_left + 75 - 185, PN_ROW - 185, pn_right + 75 + 185, PN_ROW + 185)
    for x, row in ((gd, GD_GATE_ROW), (go, GO_GATE_ROW)):
        drawing.box("poly", x, row, x + GATE, FALL[1] + 130)
        drawing.poly_contact(x + 75, row, pad=False)
    drawing.box("npc", gd + 75 - 185, GO_GATE_ROW - 185, go + 75 + 185, GD_GATE_ROW + 185)
    drawing.box("li1", gd + 75 - 165, GD_GATE_ROW - 85, GD_X + 85, GD_GATE_ROW + 85)
    drawing.box("li1", GO_X - 85, GO_GATE_ROW - 85, go + 75 + 165, GO_GATE_ROW + 85)
    drawing.mcon(GD_X, GD_GATE_ROW)
    drawing.mcon(GO_X, GO_GATE_ROW)

    # drains out to the columns, VLOW down to its bus
    middle = (FALL[0] + FALL[1]) // 2
    drawing.licons(FALL_LEFT + 150, *FALL)
    drawing.licons(right - 150, *FALL)
    drawing.box("li1", GO_X - 85, middle - 85, FALL_LEFT + 150, middle + 85)
    drawing.box("li1", right - 150, middle - 85, GD_X + 85, middle + 85)
    drawing.mcon(GO_X, middle)
    drawing.mcon(GD_X, middle)
    drawing.licons(CENTRE, *FALL)
    drawing.mcon(CENTRE, FALL[0] + 145)
    vlow = (VLOW_BUS[0] + VLOW_BUS[1]) // 2
    drawing.wire("met1", CENTRE, vlow, CENTRE, FALL[0] + 145, 170)
    drawing.via1(CENTRE, vlow)

    # PN up to the cells
    drawing.mcon(PN_X, PN_ROW)
    drawing.wire("met1", PN_X, PN_ROW, PN_X, PULLUP_ROW, 170)
    drawing.via1(PN_X, PULLUP_ROW, tall=True)
    return gates


def draw_pullups(drawing, gates):
    """xpo and xpd on the NO and ND poly of the fall stack, in the cells' n-well."""
    no, nd = gates[0], gates[-1]
    left, right = no - 500, nd + GATE + 500
    drawing.box("nwell", left - 200, NWELL_BOTTOM, right + 200, ROW)
    for x1, x2 in ((left, no + GATE + 500), (nd - 500, right)):
        drawing.box("diff", x1, PULLUP[0], x2, PULLUP[1])
        drawing.box("psdm", x1 - 125, PULLUP[0] - 125, x2 + 125, PULLUP[1] + 125)
    middle = (PULLUP[0] + PULLUP[1]) // 2 + 25
    for drain, supply, column in ((no - 250, no + GATE + 365, GO_X), (nd + GATE + 250, nd - 365, GD_X)):
        drawing.licons(drain, *PULLUP)
        drawing.box("li1", min(drain, column) - 85, middle - 85, max(drain, column) + 85, middle + 85)
        drawing.mcon(column, middle)
        drawing.licons(supply, *PULLUP)
        drawing.box("li1", supply - 85, PULLUP[0] + 50, supply + 85, ROW)

    # gate contacts, ND over to its cell
    for x in (no, nd):
        drawing.poly_contact(x + 75, PULLUP_ROW)
        drawing.mcon(x + 75, PULLUP_ROW)
    drawing.via1(NO_X, PULLUP_ROW, tall=True)
    drawing.box("met1", ND_X, PULLUP_ROW - 145, ND_OUT[0], PULLUP_ROW + 145)
    drawing.via1(ND_OUT[0], PULLUP_ROW, tall=True)

    # GO and GD columns from the switch gates to the pull-ups
    for column in (GO_X, GD_X):
        drawing.wire("met1", column, GO_ROW, column, middle, 170)


def draw_row(drawing, kit, bit):
    """The override's cells and their wiring in the flipped row."""
    for name, x in STD_CELLS:
        drawing.cell.insert(db.CellInstArray(kit[name].cell_index(), db.Trans(db.Trans.M0, x, ROW + ROW_HEIGHT)))

    # NO: xlno.Y to xlnd.B and down to the pull-up gate
    drawing.mcon(*NO_OUT)
    drawing.via1(*NO_OUT)
    drawing.mcon(NO_IN, PIN_Y)
    drawing.wire("met1", NO_IN, NO_TRACK, NO_IN, PIN_Y, 170)
    drawing.via1(NO_IN, NO_TRACK)
    drawing.box("met2", NO_OUT[0] - 160, NO_TRACK - 100, NO_IN + 160, NO_TRACK + 100)
    drawing.wire("met2", NO_X, PULLUP_ROW, NO_X, NO_TRACK, 200)

    # PN: xlpn.Y to xlnd.A, xlpk.A and down to the fall stack
    drawing.mcon(*PN_OUT)
    drawing.wire("met1", PN_OUT[0], PN_TRACK, PN_OUT[0], PN_OUT[1], 170)
    for x in (PN_OUT[0], *PN_IN, PN_X):
        if x != PN_X:
            drawing.via1(x, PN_TRACK)
        drawing.via2(x, PN_TRACK)
    for x in PN_IN:
        drawing.mcon(x, PIN_Y)
        drawing.wire("met1", x, PN_TRACK, x, PIN_Y, 170)
    drawing.box("met3", PN_X - 165, PN_TRACK - 150, PN_IN[-1] + 165, PN_TRACK + 150)
    drawing.wire("met2", PN_X, PULLUP_ROW, PN_X, PN_TRACK, 200)

    # ND and PK straight down
    for x, y in (ND_OUT, PK_OUT):
        drawing.mcon(x, y)
        drawing.via1(x, y, tall=True)
        drawing.wire("met2", x, PULLUP_ROW, x, y, 200)
    drawing.wire("met1", PK_OUT[0], PK_ROW, PK_OUT[0], PULLUP_ROW, 170)
    drawing.via1(PK_OUT[0], PULLUP_ROW, tall=True)

    # inputs: T and SEL from the top edge, CAL_MODE from its track
    cal = (CAL_TRACK[0] + CAL_TRACK[1]) // 2
    drawing.box("met3", 0, CAL_TRACK[0], SLICE, CAL_TRACK[1])
    for x in CAL_X:
        drawing.via2(x, cal, tall=True)
        drawing.wire("met2", x, PIN_Y, x, cal, 200)
    inputs = [T_X] if bit else [T_X, SEL_X]
    for x in inputs:
        drawing.wire("met2", x, PIN_Y, x, SLICE_TOP, 200)
    for x in [*inputs, *CAL_X]:
        drawing.mcon(x, PIN_Y)
        drawing.via1(x, PIN_Y, tall=True)
    if bit:
        # SEL of a binary bit is tied high at its pin
        drawing.mcon(SEL_X, PIN_Y)
        drawing.wire("met1", SEL_X, ROW, SEL_X, PIN_Y, 170)


def draw_rails(drawing):
    """Substrate tap and its VSS rail, and the VLOW bus, across the slice."""
    drawing.box("tap", 0, TAP_STRIP[0], SLICE, TAP_STRIP[1])
    drawing.box("psdm", 0, TAP_STRIP[0] - 125, SLICE, TAP_STRIP[1] + 125)
    middle = (TAP_STRIP[0] + TAP_STRIP[1]) // 2
    drawing.box("li1", 0, middle - 85, SLICE, middle + 85)
    for x in range(170, SLICE - 170, 340):
        drawing.around("licon", x, middle, 85, 85)
    drawing.box("met2", 0, VSS_RAIL[0], SLICE, VSS_RAIL[1])
    for x in (400, CENTRE, SLICE - 400):
        drawing.mcon(x, middle)
        drawing.via1(x, middle)
    drawing.box("met2", 0, VLOW_BUS[0], SLICE, VLOW_BUS[1])


def draw_slice(layout, kit, wswitch):
    name = "switch_driver_slice_" + f"{wswitch:g}".replace(".", "p")
    cell = layout.create_cell(name)
    drawing = Drawing(layout, cell)
    regions = draw_switches(drawing, wswitch)
    draw_rails(drawing)
    draw_park(drawing)
    gates = draw_fall(drawing)
    draw_pullups(drawing, gates)
    draw_row(drawing, kit, bit=wswitch != 4)
    taps = {kind: [(x1 + x2) // 2 for kind_name, x1, x2 in regions if kind_name == kind] for kind in ("OUT", "DUMP")}
    return cell, taps


def draw_vlow(drawing, x0):
    """VLOW diode, w=2 l=2 with gate and drain on VLOW, and its tap."""
    diode = (9000, 11000)
    source, gate, drain = x0 + 250, (x0 + 500, x0 + 2500), x0 + 2750
    drawing.box("diff", x0, diode[0], x0 + 3000, diode[1])
    drawing.box("nsdm", x0 - 125, diode[0] - 125, x0 + 3125, diode[1] + 125)
    drawing.box("poly", gate[0], diode[0] - 130, gate[1], diode[1] + 130)
    drawing.box("poly", gate[0], diode[1] + 130, gate[1], diode[1] + 520)
    drawing.poly_contact((gate[0] + gate[1]) // 2, diode[1] + 355)
    drawing.licons(source, *diode)
    drawing.licons(drain, *diode)
    drawing.box("li1", drain - 85, diode[0] + 50, drain + 85, diode[1] + 440)
    drawing.box("li1", (gate[0] + gate[1]) // 2, diode[1] + 270, drain + 85, diode[1] + 440)

    # tap below, joined to the source
    tap = (8300, 8600)
    drawing.box("tap", x0, tap[0], x0 + 3000, tap[1])
    drawing.box("psdm", x0 - 125, tap[0] - 125, x0 + 3125, tap[1] + 125)
    drawing.box("li1", x0, tap[0] + 65, x0 + 3000, tap[1] - 65)
    for x in range(x0 + 250, x0 + 3000, 500):
        drawing.around("licon", x, (tap[0] + tap[1]) // 2, 85, 85)
    drawing.box("li1", source - 85, tap[0] + 65, source + 85, diode[0] + 100)

    # VLOW drain down to its bus, VSS source out to the strap
    vlow = (VLOW_BUS[0] + VLOW_BUS[1]) // 2
    drawing.mcon(drain, diode[0] + 200)
    drawing.wire("met1", drain, vlow, drain, diode[0] + 200, 170)
    drawing.via1(drain, vlow)
    drawing.mcon(source, diode[0] + 200)
    return source, diode[0] + 200


def draw_mim(drawing, x0, y0, side):
    """sky130_fd_pr__cap_mim_m3_1, VSS on the met3 plate, VLOW on met4 through a via3 field."""
    drawing.box("capm", x0, y0, x0 + side, y0 + side)
    drawing.box("met3", x0 - 140, y0 - 140, x0 + side + 140, y0 + side + 140)
    drawing.box("met4", x0, y0, x0 + side, y0 + side)
    for x in range(x0 + 240, x0 + side - 240 + 1, 400):
        for y in range(y0 + 240, y0 + side - 240 + 1, 400):
            drawing.around("via3", x, y, 100, 100)


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/switch_driver.gds")
    layout = db.Layout()
    layout.dbu = 0.001

    # kit cells of the override
    kit_layout = db.Layout()
    kit_layout.read(str(pathlib.Path(os.environ["PDK_ROOT"]) / KIT_GDS))
    kit = {}
    for name, _ in STD_CELLS:
        if name not in kit:
            kit[name] = layout.create_cell(name)
            kit[name].copy_tree(kit_layout.cell(name))
    print(f"switch_driver: read {len(kit)} kit cells from {KIT_GDS}")

    # one slice for each switch width
    slices = {}
    for wswitch in sorted(set(WIDTHS.values()), reverse=True):
        slices[wswitch] = draw_slice(layout, kit, wswitch)
        print(f"switch_driver: slice for wswitch={wswitch:g} drawn as {slices[wswitch][0].name}")

    top = layout.create_cell("switch_driver")
    drawing = Drawing(layout, top)
    segments = MSB + BITS
    outs, dumps = [], {"DMPM": [], "DMPB": []}
    for index, segment in enumerate(segments):
        cell, taps = slices[WIDTHS[segment]]
        x0 = index * SLICE
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x0, 0)))
        outs += [x0 + x for x in taps["OUT"]]
        dumps["DMPM" if segment in MSB else "DMPB"] += [x0 + x for x in taps["DUMP"]]

        # pins of the slice
        port = segment[1:]
        for name, x, layer, y1, y2 in ((f"T{segment}", T_X, "met2", SLICE_TOP - 400, SLICE_TOP),
                                       (f"C{segment}", CENTRE, "met2", 0, 400)):
            drawing.box(f"{layer}.pin", x0 + x - 100, y1, x0 + x + 100, y2)
            drawing.text(f"{layer}.label", name, x0 + x, (y1 + y2) // 2)
        if segment in MSB:
            drawing.box("met2.pin", x0 + SEL_X - 100, SLICE_TOP - 400, x0 + SEL_X + 100, SLICE_TOP)
            drawing.text("met2.label", f"SEL{port}", x0 + SEL_X, SLICE_TOP - 200)
    row_end = len(segments) * SLICE

    # The slices' tap strips abut into one strip; psdm encloses its two ends by 0.125 um (psd.5a)
    for x1, x2 in ((-125, 0), (row_end, row_end + 125)):
        drawing.box("psdm", x1, TAP_STRIP[0] - 125, x2, TAP_STRIP[1] + 125)

    # OUTS and dump buses
    buses = [("OUTS", OUTS_BUS, outs, outs[-1]), ("DMPM", DUMP_BUS, dumps["DMPM"], dumps["DMPM"][0]),
             ("DMPB", DUMP_BUS, dumps["DMPB"], dumps["DMPB"][-1])]
    for name, (y1, y2), xs, pin_x in buses:
        drawing.box("met3", xs[0] - 165, y1, xs[-1] + 165, y2)
        drawing.box("met3.pin", pin_x - 165, y1, pin_x + 165, y2)
        drawing.text("met3.label", name, pin_x, (y1 + y2) // 2)
        print(f"switch_driver: {name} bus {(xs[-1] - xs[0]) / 1000:.2f} um long on met3")

    # CAL_MODE up to the top edge
    drawing.box("met3", CAL_X[0] - 165, CAL_TRACK[0], CAL_X[0] + 165, SLICE_TOP)
    drawing.box("met3.pin", CAL_X[0] - 165, SLICE_TOP - 400, CAL_X[0] + 165, SLICE_TOP)
    drawing.text("met3.label", "CAL_MODE", CAL_X[0], SLICE_TOP - 200)

    # VDDA on the cells' lower rail
    drawing.box("met1", 0, ROW - 240, 1000, ROW + 240)
    drawing.box("met1.pin", 0, ROW - 240, 1000, ROW + 240)
    drawing.text("met1.label", "VDDA", 500, ROW)

    # VSS strap at the end of the row: upper cell rail, tap rail, diode and MIM plate
    strap = (row_end + 220, row_end + 720)
    stem = 1900
    drawing.box("met1", strap[0], stem, strap[1], ROW + ROW_HEIGHT + 240)
    drawing.box("met1", row_end - 100, ROW + ROW_HEIGHT - 240, strap[1], ROW + ROW_HEIGHT + 240)
    drawing.box("met2", row_end - 100, VSS_RAIL[0], strap[1], VSS_RAIL[1])
    drawing.via1((strap[0] + strap[1]) // 2, (VSS_RAIL[0] + VSS_RAIL[1]) // 2)
    drawing.box("met1.pin", strap[0], ROW + ROW_HEIGHT - 240, strap[1], ROW + ROW_HEIGHT + 240)
    drawing.text("met1.label", "VSS", (strap[0] + strap[1]) // 2, ROW + ROW_HEIGHT)

    # VLOW diode and MIM beyond the strap
    diode_x = strap[1] + 1000
    source = draw_vlow(drawing, diode_x)
    drawing.box("met1", strap[0], source[1] - 145, source[0] + 145, source[1] + 145)
    mim_x = diode_x + 6000
    side = 30000
    draw_mim(drawing, mim_x, 500, side)
    plate = (2000, 2600)
    drawing.box("met3", strap[0], plate[0], mim_x, plate[1])
    drawing.via1((strap[0] + strap[1]) // 2, (plate[0] + plate[1]) // 2)
    drawing.via2((strap[0] + strap[1]) // 2, (plate[0] + plate[1]) // 2)

    # VLOW bus to the diode and up to the MIM's top plate
    vlow = (VLOW_BUS[0] + VLOW_BUS[1]) // 2
    landing = mim_x - 2500
    drawing.box("met2", row_end - 100, VLOW_BUS[0], landing + 185, VLOW_BUS[1])
    drawing.via2(landing, vlow)
    drawing.via3(landing, vlow)
    drawing.around("met3", landing, vlow, 300, 300)
    drawing.box("met4", landing - 165, vlow - 300, mim_x + 300, vlow + 300)
    drawing.box("met2.pin", row_end - 100, VLOW_BUS[0], row_end + 100, VLOW_BUS[1])
    drawing.text("met2.label", "VLOW", row_end, vlow)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"switch_driver: {len(segments)} slices, {box.width():.2f} x {box.height():.2f} um, written to {out}")


if __name__ == "__main__":
    main()
