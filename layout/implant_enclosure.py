"""Implant enclosure of diffusion and tap in a drawn block, the kit's psd.5a/nsd.5a rule.

psdm (nsdm) encloses every diffusion or tap that it covers by 0.125 um, except along an edge where that
active area butts active area of the other implant. Every tap and diffusion of the flattened top cell is
grown by the enclosure, the implant is taken away, and so is a 0.125 um box around each butting edge; what
is left is a miss. Neither the KLayout deck nor Magic's rules that signoff runs report this rule.

    python3 layout/implant_enclosure.py A.gds [B.gds ...]    exit 0 clean, 1 with misses, 2 unreadable
"""
import sys

import klayout.db as db

ENCLOSURE = 125  # nm, psd.5a and nsd.5a
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}


def regions(path):
    """The layout and the four layers of its flattened top cell, in nm; a file that can't be read, or holds no
    active area, raises. The regions read from the layout, so it is returned with them to be held."""
    layout = db.Layout()
    layout.read(str(path))  # raises on a missing or garbled file
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, expected one")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"{path}: database unit {layout.dbu} um, expected 0.001")
    found = {name: db.Region(tops[0].begin_shapes_rec(layout.layer(*spec))) for name, spec in LAYERS.items()}
    if (found["diff"] + found["tap"]).is_empty():
        raise ValueError(f"{path}: no diffusion or tap to judge")
    return layout, found


def misses(path, enclosure=ENCLOSURE):
    """Every place where an implant encloses its active area by less than `enclosure` nm, as
    (implant, bbox in um) with bbox = (left, bottom, right, top), sorted."""
    layout, layers = regions(path)
    active = (layers["diff"] + layers["tap"]).merged()
    found = []
    for implant, other in (("psdm", "nsdm"), ("nsdm", "psdm")):
        own = active & layers[implant]
        foreign = active & layers[other]
        butting = own.edges() & foreign.edges()
        excused = butting.extended(enclosure, enclosure, enclosure, enclosure, False)
        left = (own.sized(enclosure) - layers[implant] - excused).merged()
        for polygon in left.each():
            box = polygon.bbox()
            found.append((implant, (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)))
    return sorted(found)


def main(paths):
    if not paths:
        print("implant_enclosure: no GDS given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = misses(path)
        except Exception as error:  # any read failure is a failed check, never a pass
            print(f"implant_enclosure: {path}: can't be judged: {str(error).splitlines()[0]}", file=sys.stderr)
            return 2
        for implant, (x1, y1, x2, y2) in found:
            print(f"{path}: {implant} encloses active by less than {ENCLOSURE / 1000:.3f} um at "
                  f"({x1:.3f}, {y1:.3f}) to ({x2:.3f}, {y2:.3f})")
        print(f"implant_enclosure: {path}: {len(found)} misses")
        status = max(status, 1 if found else 0)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
