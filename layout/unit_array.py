# unit_array layout
import pathlib
import sys

import klayout.db as db

import drawing
from array_map import COLUMNS, COUNTS, DUMMY, ROWS, SPARE, active_map, centroids, full_map, nets

# Every length is in nm. A cell is drawn with its VSS end at y = 0 and its drains at the top.
LENGTH = 17090
WIDTH = 1000
PITCH = 1400
RING_GAP = 900
VSS_LICON = (60, 230)
VBN_POLY = (360, 15360)
SD_LICON = (15470, 15640)
VCN_POLY = (15750, 16750)
CD_LICON = (16860, 17030)
LICON_X = ((130, 300), (700, 870))
CD_PAD = ((70, 360), (16830, 17060))
SD_PAD = ((640, 930), (15440, 15670))

TAP = 410
TAP_GAP = 300
TRACK = 280
TRACK_PITCH = 440
GROUP_GAP = 600
SPINE = 500
SPINE_PITCH = 1000

LEFT_DUMMY = -RING_GAP - WIDTH
MIRROR = (COLUMNS - 1) * PITCH + WIDTH
STRAP = (-3800, -2600)
EDGE = -3800
INNER_SPINE = -4800

SOURCE_NETS = [f"SM{k}" for k in range(7)] + [f"SB{k}" for k in range(7)] + ["SX"]
CASCODE_NETS = [f"CM{k}" for k in range(7)] + [f"CB{k}" for k in range(7)] + ["CX"]


def mirror_x(x):
    return MIRROR - x


class Drawing(drawing.Drawing):
    def both_sides(self, layer, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.box(layer, mirror_x(x1), y1, mirror_x(x2), y2)


def draw_cell(drawing, dummy):
    # diffusion and contacts
    drawing.box("diff", 0, 0, WIDTH, LENGTH)
    for y1, y2 in (VSS_LICON, SD_LICON, CD_LICON):
        for x1, x2 in LICON_X:
            drawing.box("licon", x1, y1, x2, y2)
    if dummy:
        # every terminal of a dummy goes to VSS through one strip of li1
        drawing.box("li1", 50, VSS_LICON[0], 950, CD_LICON[1])
        return
    for y1, y2 in (VSS_LICON, SD_LICON, CD_LICON):
        drawing.box("li1", 50, y1, 950, y2)

    # pads for the two drain stubs
    drawing.box("mcon", LICON_X[0][0], CD_LICON[0], LICON_X[0][1], CD_LICON[1])
    drawing.box("mcon", LICON_X[1][0], SD_LICON[0], LICON_X[1][1], SD_LICON[1])
    for (x1, x2), (y1, y2) in (CD_PAD, SD_PAD):
        drawing.box("met1", x1, y1, x2, y2)


def place(y_low, flipped):
    """Map a cell's own y to the array's for a row whose diffusion starts at y_low."""
    if flipped:
        return lambda y: y_low + LENGTH - y
    return lambda y: y_low + y


def poly_contact(drawing, x, y):
    """Poly licon and its npc; x is the licon's left edge, y its centre."""
    drawing.box("licon", x, y - 85, x + 170, y + 85)
    drawing.box("npc", x - 100, y - 185, x + 270, y + 185)


def column_x(column):
    """Left edge of a full-map column (the ring included)."""
    if column == 0:
        return LEFT_DUMMY
    if column == COLUMNS + 1:
        return mirror_x(LEFT_DUMMY + WIDTH)
    return (column - 1) * PITCH


def contact_row(low, high):
    """Left edges of 170 nm contacts on a 700 nm grid that is symmetric about the array's centre."""
    first = MIRROR // 2 - 85
    first -= (first - low) // 700 * 700
    return range(first, high - 170 + 1, 700)


def tap_strip(drawing, y):
    """p+ tap from y to y + TAP across the array, tied to VSS at both straps."""
    drawing.box("tap", EDGE + 100, y, mirror_x(EDGE + 100), y + TAP)
    drawing.box("psdm", EDGE - 50, y - 150, mirror_x(EDGE - 50), y + TAP + 150)
    drawing.box("li1", EDGE, y + 120, mirror_x(EDGE), y + 290)
    for x in contact_row(EDGE + 200, mirror_x(EDGE + 200)):
        drawing.box("licon", x, y + 120, x + 170, y + 290)
    for x in contact_row(STRAP[0] + 100, STRAP[1] - 100):
        drawing.both_sides("mcon", x, y + 120, x + 170, y + 290)


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/unit_array.gds")
    grid = active_map()
    full = full_map(grid)

    # centroids of the map as drawn
    print("unit_array: segment centroid offset from the array centre, in pitches (columns, rows)")
    offsets = centroids(grid)
    for label in COUNTS:
        count = sum(row.count(label) for row in grid)
        dx, dy = offsets.get(label, (float("nan"), float("nan")))
        print(f"  {label:3s} {count:4d} cells  {dx:+.3f}  {dy:+.3f}")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")
    drawing = Drawing(layout, top)
    cells = {}
    for name, dummy in (("unit_array_cell", False), ("unit_array_dummy", True)):
        cells[name] = layout.create_cell(name)
        draw_cell(Drawing(layout, cells[name]), dummy)

    # rows of the full map, bottom up
    rows = len(full)
    row_nets = []
    for row in range(rows):
        used = sorted({net for label in full[row] if nets(label) for net in nets(label)})
        row_nets.append(used)

    # vertical plan: outer tap, rows, VSS regions and channels
    y_low = [0] * rows
    tracks = [dict() for _ in range(rows)]
    taps = [0]
    y = TAP + TAP_GAP
    for row in range(rows):
        y_low[row] = y
        top_end = y + LENGTH
        if row == rows - 1:
            taps.append(top_end + TAP_GAP)
        elif row % 2 == 0:
            # VSS ends meet
            taps.append(top_end + TAP_GAP)
            y = top_end + 2 * TAP_GAP + TAP
        else:
            # drain ends meet across a channel of met2 tracks
            lower, upper = row_nets[row], row_nets[row + 1]
            for index, net in enumerate(lower):
                tracks[row][net] = top_end + TAP_GAP + index * TRACK_PITCH
            height = 2 * TAP_GAP + GROUP_GAP + (len(lower) + len(upper) - 2) * TRACK_PITCH
            height = max(height, 2 * (TAP + TAP_GAP) + 300)
            y = top_end + height
            for index, net in enumerate(reversed(upper)):
                tracks[row + 1][net] = y - TAP_GAP - index * TRACK_PITCH
            taps.append(top_end + TAP_GAP)
            taps.append(y - TAP_GAP - TAP)
    for y in taps:
        tap_strip(drawing, y)
    array_top = taps[-1] + TAP

    # spines: VBN, VCN, then the source drains on the left and the cascode drains on the right
    spines = {}
    for index, net in enumerate(["VBN", "VCN"] + SOURCE_NETS):
        spines[net] = [INNER_SPINE - index * SPINE_PITCH]
    for index, net in enumerate(["VBN", "VCN"] + CASCODE_NETS):
        spines.setdefault(net, []).append(mirror_x(INNER_SPINE - index * SPINE_PITCH))
    link_y = {"VBN": array_top + 600, "VCN": array_top + 600 + TRACK_PITCH}
    chip_top = link_y["VCN"] + 1600

    # rows
    for row in range(rows):
        flipped = row % 2 == 0
        at = place(y_low[row], flipped)
        dummy_row = row in (0, rows - 1)
        drawing.box("nsdm", EDGE + 1300, y_low[row] - 150, mirror_x(EDGE + 1300), y_low[row] + LENGTH + 150)

        # VSS rail over the shared source ends
        vss_end = at(0)
        if flipped:
            rail_low, rail_high = vss_end - VSS_LICON[1], vss_end + 2 * TAP_GAP + TAP + VSS_LICON[1]
            drawing.box("li1", EDGE, rail_low, mirror_x(EDGE), rail_high)
            drawing.box("met1", STRAP[0], rail_low, mirror_x(STRAP[0]), rail_high)
            middle = vss_end + TAP_GAP + TAP // 2
            for x in contact_row(STRAP[0] + 100, mirror_x(STRAP[0] + 100)):
                drawing.box("mcon", x, middle - 85, x + 170, middle + 85)

        # gate poly
        for poly in (VBN_POLY, VCN_POLY):
            y1, y2 = sorted((at(poly[0]), at(poly[1])))
            centre = (y1 + y2) // 2
            outer = LEFT_DUMMY - 450
            if dummy_row:
                drawing.box("poly", outer, y1, mirror_x(outer), y2)
            else:
                drawing.both_sides("poly", outer, y1, LEFT_DUMMY + WIDTH + 150, y2)
                drawing.box("poly", -540, y1, mirror_x(-540), y2)

            # dummy gates to VSS through the dummy's own li1
            poly_contact(drawing, LEFT_DUMMY - 370, centre)
            poly_contact(drawing, mirror_x(LEFT_DUMMY - 200), centre)
            drawing.both_sides("li1", outer, centre - 135, LEFT_DUMMY + 950, centre + 135)
            if dummy_row:
                continue

            # active gates to the VBN and VCN spines
            net = "VBN" if poly == VBN_POLY else "VCN"
            via_y = centre - 330 if not flipped else centre + 330
            poly_contact(drawing, -460, centre)
            poly_contact(drawing, mirror_x(-290), centre)
            drawing.both_sides("li1", -540, centre - 135, -210, centre + 135)
            drawing.both_sides("mcon", -460, centre - 85, -290, centre + 85)
            drawing.both_sides("met1", -520, min(centre - 115, via_y - 165), -230, max(centre + 115, via_y + 165))
            drawing.both_sides("via", -450, via_y - 75, -300, via_y + 75)
            drawing.both_sides("met2", spines[net][0] - 200, via_y - TRACK // 2, -200, via_y + TRACK // 2)
            drawing.both_sides("via2", spines[net][0] - 100, via_y - 100, spines[net][0] + 100, via_y + 100)

        # cells
        reach = {}
        for column, label in enumerate(full[row]):
            x = column_x(column)
            name = "unit_array_dummy" if label in (DUMMY, SPARE) else "unit_array_cell"
            if flipped:
                trans = db.Trans(db.Trans.M0, x, y_low[row] + LENGTH)
            else:
                trans = db.Trans(x, y_low[row])
            top.insert(db.CellInstArray(cells[name].cell_index(), trans))
            if nets(label) is None:
                continue

            # drain stubs up or down to the row's tracks
            source, cascode = nets(label)
            for net, pad in ((cascode, CD_PAD), (source, SD_PAD)):
                track = tracks[row][net]
                (x1, x2), (p1, p2) = pad
                end = track + 165 if not flipped else track - 165
                drawing.box("met1", x + x1, at(p1), x + x2, end)
                middle = x + (x1 + x2) // 2
                drawing.box("via", middle - 75, track - 75, middle + 75, track + 75)
                low, high = reach.get(net, (middle, middle))
                reach[net] = (min(low, middle), max(high, middle))

        # tracks out to the spines
        for net, (low, high) in reach.items():
            track = tracks[row][net]
            spine = spines[net][0]
            if net in SOURCE_NETS:
                drawing.box("met2", spine - 200, track - TRACK // 2, high + 175, track + TRACK // 2)
            else:
                drawing.box("met2", low - 175, track - TRACK // 2, spine + 200, track + TRACK // 2)
            drawing.box("via2", spine - 100, track - 100, spine + 100, track + 100)

    # VSS straps
    for x1, x2 in (STRAP, (mirror_x(STRAP[1]), mirror_x(STRAP[0]))):
        drawing.box("met1", x1, 0, x2, chip_top)
    drawing.box("met1.pin", STRAP[0], chip_top - 1000, STRAP[1], chip_top)
    drawing.text("met1.label", "VSS", (STRAP[0] + STRAP[1]) // 2, chip_top - 500)

    # VBN and VCN links across the top
    for net in ("VBN", "VCN"):
        left, right = spines[net]
        drawing.box("met2", left - 200, link_y[net] - TRACK // 2, right + 200, link_y[net] + TRACK // 2)
        for x in (left, right):
            drawing.box("via2", x - 100, link_y[net] - 100, x + 100, link_y[net] + 100)

    # spines and pins
    for net, xs in spines.items():
        for x in xs:
            drawing.box("met3", x - SPINE // 2, 0, x + SPINE // 2, chip_top)
        drawing.box("met3.pin", xs[0] - SPINE // 2, chip_top - 1000, xs[0] + SPINE // 2, chip_top)
        drawing.text("met3.label", net, xs[0], chip_top - 500)

    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    box = top.dbbox()
    print(f"unit_array: {ROWS} x {COLUMNS} active slots in a ring of dummies, "
          f"{box.width():.1f} x {box.height():.1f} um, written to {out}")


if __name__ == "__main__":
    main()
