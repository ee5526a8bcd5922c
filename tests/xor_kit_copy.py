# xor_kit_copy.py -- a kit cell passed off as ours, for the damage cases of the
# "no kit look-alike" check (tests/cases/damage/xor.tcl): read at run time
# from $PDK_ROOT, written over a scratch copy's build/gds (never committed).
#
#   klayout -b -r tests/xor_kit_copy.py -rd kit=<.../libs.ref/sky130_fd_sc_hd>
#           -rd kitcell=sky130_fd_sc_hd__inv_1 -rd cell=oxb__inv_1
#           -rd lef=cells/oxb__inv_1/oxb__inv_1.lef -rd out=build/gds/oxb__inv_1.gds
#           -rd place=origin|top -rd dx=<um>
#
# The written cell, named <cell>, holds the kit cell's diff (65/20), poly
# (66/20) and met1 (68/20), flattened, moved right by dx and, for place=top,
# up by H-h (its VPWR rail on ours), and our prBoundary (235/4): 0..W x 0..H
# from our LEF SIZE (the prBoundary's box; read from the LEF, a text file,
# because the harness restores the overwritten GDS as text between cases).
import os
import pya

def arg(name):
    v = globals().get(name)
    if v is None:
        raise RuntimeError("xor_kit_copy.py: -rd %s=... is required" % name)
    return v

KIT, KITCELL, CELL, LEF, OUT = arg("kit"), arg("kitcell"), arg("cell"), arg("lef"), arg("out")
PLACE, DX = arg("place"), float(arg("dx"))
if PLACE not in ("origin", "top"):
    raise RuntimeError("place must be origin or top, not " + PLACE)

def lef_size(path, macro):
    inside = False
    for line in open(path):
        t = line.split()
        if t[:2] == ["MACRO", macro]:
            inside = True
        elif inside and t and t[0] == "SIZE":
            return float(t[1]), float(t[3])
    raise RuntimeError("no SIZE of %s in %s" % (macro, path))

W, H = lef_size(LEF, CELL)
kw, kh = lef_size(os.path.join(KIT, "lef", "sky130_fd_sc_hd.lef"), KITCELL)
if abs(kw - W) > 1e-6:
    raise RuntimeError("%s is %.3f wide, %s %.3f: the check would not compare them" % (KITCELL, kw, CELL, W))

src = pya.Layout()
src.read(os.path.join(KIT, "gds", "sky130_fd_sc_hd.gds"))
sc = src.cell(KITCELL)
if sc is None:
    raise RuntimeError(KITCELL + " not in the kit GDS")
ly = pya.Layout(); ly.dbu = src.dbu
c = ly.create_cell(CELL)
move = pya.DCplxTrans(DX, H - kh if PLACE == "top" else 0.0)
for l, d in ((65, 20), (66, 20), (68, 20)):
    r = pya.Region(sc.begin_shapes_rec(src.layer(l, d)))
    if r.is_empty():
        raise RuntimeError("%s has nothing on %d/%d" % (KITCELL, l, d))
    c.shapes(ly.layer(l, d)).insert(r.transformed(move.to_itrans(ly.dbu)))
c.shapes(ly.layer(235, 4)).insert(pya.DBox(0, 0, W, H))
ly.write(OUT)
print("wrote %s: %s as %s, %s, dx %.3f um" % (OUT, KITCELL, CELL, PLACE, DX))
