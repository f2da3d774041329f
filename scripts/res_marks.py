# -----------------------------------------------------------------------------
# res_marks.py  adds EXTBlock and nSD to Magic's poly resistors, KLayout
# -----------------------------------------------------------------------------
import os
import sys

import pya

if len(sys.argv) != 3:
    sys.exit("usage: $PYTHON_EXE scripts/res_marks.py GDS REGIONS")
gds, listing = sys.argv[1], sys.argv[2]
if not os.path.isfile(gds):
    sys.exit(f"res_marks.py: {gds} is missing")

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
dbu = layout.dbu


def layer(number):
    return layout.layer(number, 0)


def region(number):
    return pya.Region(top.begin_shapes_rec(layer(number))).merged()


bodies = region(128)
salblock = region(28)
psd = region(14)

# the layout script lists each resistor's region, one a line: rhigh|rppd x1 y1 x2 y2 (um)
regions = {"rhigh": pya.Region(), "rppd": pya.Region()}
if os.path.isfile(listing):
    with open(listing) as f:
        for number, line in enumerate(f, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 5 or words[0] not in regions:
                sys.exit(f"res_marks.py: {listing}:{number}: expected 'rhigh|rppd x1 y1 x2 y2', read '{line.strip()}'")
            try:
                x1, y1, x2, y2 = (float(w) for w in words[1:])
            except ValueError:
                sys.exit(f"res_marks.py: {listing}:{number}: not a number in '{line.strip()}'")
            regions[words[0]].insert(pya.DBox(x1, y1, x2, y2).to_itype(dbu))
elif not bodies.is_empty():
    sys.exit(f"res_marks.py: {gds} holds poly resistors but {listing} is missing")

# every body must be listed
listed = regions["rhigh"] + regions["rppd"]
stray = bodies - listed
if not stray.is_empty():
    box = stray.bbox().to_dtype(dbu)
    sys.exit(f"res_marks.py: a resistor body at {box} lies in no listed region")

# Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0): EXTBlock copies the
# SalBlock over each body, nSD the pSD over each listed rhigh
extblock = salblock.interacting(bodies)
nsd = psd & regions["rhigh"]
if not regions["rhigh"].is_empty() and nsd.is_empty():
    sys.exit("res_marks.py: no pSD found over the listed rhigh regions")
top.shapes(layout.layer(111, 0)).insert(extblock)
top.shapes(layout.layer(7, 0)).insert(nsd)
layout.write(gds)
print(f"{gds}: EXTBlock over {extblock.count()} SalBlock shapes, nSD over {nsd.count()} rhigh regions")
