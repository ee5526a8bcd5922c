# xor_kit.py -- "no kit look-alike" check for one oxbiasscan cell.
#
#   klayout -b -r klayout/xor_kit.py -rd gds=<our cell GDS> -rd cell=<top cell>
#           -rd kit=<$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd> -rd report=<out.txt>
#
# Our cell's diffusion (65/20), poly (66/20) and met1 (68/20) are XORed against
# every sky130_fd_sc_hd / sky130_ef_sc_hd cell of the kit GDS (read in place)
# whose width equals ours.  Our width is the prBoundary (235/4) Magic writes;
# the kit GDS has no prBoundary, so kit widths, heights and origins come from
# the kit's LEF SIZE / ORIGIN (both LEF files in libs.ref/sky130_fd_sc_hd/lef).
# A kit GDS cell the LEF does not size (sky130_ef_sc_hd__fill_2) takes its box
# from the kit's standard-cell area marker, areaid.sc (81/4); where both exist
# they are cross-checked and any disagreement is listed in the report.
#
# Placements (our prBoundary is 0..W x 0..H, H = 5.44; kit's 0..W x 0..h, h = 2.72):
#   origin   kit at (0,0).  The kit's VGND rail (y = 0) then lies on ours, so
#            this IS the VGND-aligned placement; no separate offset is needed.
#   top      kit moved up by H-h (= 2.72): its VPWR rail lies on our VPWR rail
#            (a kit cell copied into the upper half of our row).  Skipped when
#            H == h (double-height kit cells, or a kit-height copy).
#   each also mirrored left-right ("-MY"): the kit's SYMMETRY allows it, and a
#            flipped copy is still a copy.
# A cell is a LOOKALIKE of a kit cell (the check fails) when, at some
# placement, the XOR of diff+poly+met1 inside the kit cell's window
# (0..W x off-0.24 .. off+h+0.24, i.e. the kit cell and its rails) is less
# than THRESHOLD (0.40) times the area of our diff+poly+met1 inside that
# window:  rel_window = window XOR / our window area < 0.40.  An exact copy
# gives 0; the window makes a kit cell copied into one half of our
# double-height cell count as a copy whatever the other half holds (the
# whole-cell ratio there is other/(kit+other): 0.34 for the kit inv_1 over
# our own oxb__inv_1's lower half, past 0.40 once the other half holds 2/3
# of the kit cell's area).  Our 27 cells' closest values
# lie at 0.73 and above (build/xor/closest.md); a copy of
# sky130_fd_sc_hd__inv_1 moved sideways by dx crosses 0.40 between dx 0.140
# and 0.145 um (tests/cases/damage/xor.tcl pins both sides).  The whole-cell
# ratio (XOR / our area) is reported beside it, for information.
# The report is written to <report>.tmp and moved in place at the end, so a
# crashed run leaves no report (the make rule then fails the check).
import os
import pya

def arg(name, default=None):
    v = globals().get(name, default)
    if v is None:
        raise RuntimeError("xor_kit.py: -rd %s=... is required" % name)
    return v

GDS    = arg("gds")
CELL   = arg("cell")
KIT    = arg("kit")
REPORT = arg("report")
KIT_GDS = os.path.join(KIT, "gds", "sky130_fd_sc_hd.gds")
KIT_LEFS = [os.path.join(KIT, "lef", f) for f in ("sky130_fd_sc_hd.lef", "sky130_ef_sc_hd.lef")]
LAYERS = [("diff", 65, 20), ("poly", 66, 20), ("met1", 68, 20)]
BOUNDARY = (235, 4)
KIT_AREAID = (81, 4)  # areaid.sc: the kit cells' own boundary marker
DBU = 0.001          # common grid for all comparisons (um)
RAIL = 0.24          # half-width of the met1 rails, for the window metric

def spec_value(key):
    """A limit of SPEC.md from spec/limits.txt (id op value unit section what)."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spec", "limits.txt")
    with open(path) as f:
        for line in f:
            t = line.split(None, 5)
            if t and not t[0].startswith("#") and t[0] == key:
                return float(t[2])
    raise SystemExit("spec/limits.txt has no %s" % key)

THRESHOLD = spec_value("xor.rel_window")  # SPEC.md 5.8: below it, a look-alike (see the header)

def read(path, boundary):
    """Read only the compared layers and the given boundary layer."""
    lm = pya.LayerMap()
    infos = [pya.LayerInfo(l, d) for _, l, d in LAYERS]
    infos.append(pya.LayerInfo(*boundary))
    for i, info in enumerate(infos):
        lm.map(info, i)
    opt = pya.LoadLayoutOptions()
    opt.layer_map = lm
    opt.create_other_layers = False
    ly = pya.Layout()
    ly.read(path, opt)
    return ly

def region(ly, cell, l, d):
    li = ly.find_layer(l, d)
    r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
    mag = ly.dbu / DBU
    if abs(mag - round(mag)) > 1e-9:
        raise RuntimeError("database unit %g is not a multiple of %g" % (ly.dbu, DBU))
    if round(mag) != 1:
        r = r.transformed(pya.ICplxTrans(round(mag)))
    r.merge()
    return r

def um(v):   return int(round(v / DBU))
def area_um2(r): return r.area() * DBU * DBU

def lef_sizes():
    sizes = {}
    for path in KIT_LEFS:
        if not os.path.exists(path):
            raise RuntimeError("kit LEF missing: " + path)
        macro = None; ox = oy = 0.0
        for line in open(path):
            t = line.split()
            if not t: continue
            if t[0] == "MACRO":
                macro, ox, oy = t[1], 0.0, 0.0
            elif macro and t[0] == "ORIGIN":
                ox, oy = float(t[1]), float(t[2])
            elif macro and t[0] == "SIZE":
                sizes[macro] = (float(t[1]), float(t[3]), ox, oy)
            elif macro and t[0] == "END" and len(t) > 1 and t[1] == macro:
                macro = None
    return sizes

# ---------------------------------------------------------------- our cell
ours_ly = read(GDS, BOUNDARY)
ours = ours_ly.cell(CELL)
if ours is None:
    raise RuntimeError("cell %s not in %s" % (CELL, GDS))
bli = ours_ly.find_layer(*BOUNDARY)
bb = pya.Region() if bli is None else region(ours_ly, ours, *BOUNDARY)
if bb.is_empty():
    raise RuntimeError("%s has no prBoundary (235/4); cannot tell its width" % CELL)
bbox = bb.bbox()
if bbox.left != 0 or bbox.bottom != 0:
    raise RuntimeError("%s prBoundary does not start at the origin: %s" % (CELL, bbox))
W, H = bbox.width(), bbox.height()
mine = {n: region(ours_ly, ours, l, d) for n, l, d in LAYERS}
mine_area = sum(area_um2(r) for r in mine.values())

# ---------------------------------------------------------------- kit cells of our width
sizes = lef_sizes()
kit_ly = read(KIT_GDS, KIT_AREAID)
cands = []
no_lef = []     # kit GDS cells the LEF does not size (sized from 81/4 instead)
unsized = []    # neither LEF nor 81/4: not compared (listed in the report)
mismatch = []   # LEF and 81/4 disagree (listed; the LEF wins)
for c in kit_ly.top_cells():
    s = sizes.get(c.name)
    a = region(kit_ly, c, *KIT_AREAID).bbox()
    if not a.empty():
        a_size = (a.width() * DBU, a.height() * DBU, -a.left * DBU, -a.bottom * DBU)
        if s is not None and [um(v) for v in s] != [um(v) for v in a_size]:
            mismatch.append(c.name)
    if s is None:
        if a.empty():
            unsized.append(c.name); continue
        no_lef.append(c.name)
        s = a_size
    if um(s[0]) == W:
        cands.append((c, s))
cands.sort(key=lambda cs: cs[0].name)

def ratio(x, a):
    return 0.0 if x == 0 else (x / a if a else float("inf"))

# one row per kit cell and placement:
# (rel_window, name, placement, window_xor, our_window_area, total, rel, per-layer)
rows = []
for c, (kw, kh, ox, oy) in cands:
    kit = {n: region(kit_ly, c, l, d) for n, l, d in LAYERS}
    offs = [("origin", 0)]
    if um(kh) != H:
        offs.append(("top", H - um(kh)))
    for pname, dy in offs:
        win = pya.Region(pya.Box(0, dy - um(RAIL), W, dy + um(kh) + um(RAIL)))
        mine_win = sum(area_um2(mine[n] & win) for n in mine)
        for mir in (False, True):
            # LEF ORIGIN (ox, oy): the GDS origin sits at (ox, oy) from the
            # boundary's lower-left (0 0 for every hd cell); move the boundary
            # to (0, dy), then optionally mirror about x = W/2 (x -> W - x:
            # mirror y, rotate 180, shift by W)
            place = pya.ICplxTrans(pya.Vector(um(ox), um(oy) + dy))
            if mir:
                place = pya.ICplxTrans(1.0, 180, True, W, 0) * place
            per = {}
            wtot = 0.0
            for n in kit:
                x = mine[n] ^ kit[n].transformed(place)
                per[n] = area_um2(x)
                wtot += area_um2(x & win)
            tot = sum(per.values())
            rows.append((ratio(wtot, mine_win), c.name, pname + ("-MY" if mir else ""),
                         wtot, mine_win, tot, ratio(tot, mine_area), per))
rows.sort(key=lambda r: (r[0], r[1], r[2]))

# ---------------------------------------------------------------- report
if not cands:
    result = "NO_SAME_WIDTH no kit cell is %.3f um wide" % (W * DBU)
elif rows[0][0] < THRESHOLD:
    b = rows[0]
    result = ("LOOKALIKE %s@%s: diff+poly+met1 XOR in its window %.4f um2 = %.4f of ours there (%.4f um2), "
              "below the threshold %.2f" % (b[1], b[2], b[3], b[0], b[4], THRESHOLD))
else:
    b = rows[0]
    result = ("DISTINCT %d kit cells of width %.3f um: closest %s@%s rel_window %.4f >= threshold %.2f"
              % (len(cands), W * DBU, b[1], b[2], b[0], THRESHOLD))

lines = []
lines.append("cell %s" % CELL)
lines.append("width_um %.3f" % (W * DBU))
lines.append("height_um %.3f" % (H * DBU))
lines.append("our_area_um2 %.4f (diff %.4f poly %.4f met1 %.4f)" % (
    mine_area, area_um2(mine["diff"]), area_um2(mine["poly"]), area_um2(mine["met1"])))
lines.append("kit_candidates %d" % len(cands))
lines.append("kit_sized_from_areaid %d %s" % (len(no_lef), " ".join(sorted(no_lef))))
lines.append("kit_lef_areaid_mismatch %d %s" % (len(mismatch), " ".join(sorted(mismatch))))
lines.append("kit_not_compared_unsized %d %s" % (len(unsized), " ".join(sorted(unsized))))
lines.append("threshold %.2f" % THRESHOLD)
lines.append("result " + result)
if rows:
    b = rows[0]
    lines.append("closest %s %s window_xor_um2 %.4f our_window_um2 %.4f rel_window %.4f" % (b[1], b[2], b[3], b[4], b[0]))
    bw = min(rows, key=lambda r: (r[6], r[1], r[2]))
    lines.append("closest_whole %s %s xor_um2 %.4f rel %.4f" % (bw[1], bw[2], bw[5], bw[6]))
else:
    lines.append("closest none - - - - - - -")
lines.append("")
lines.append("# kit_cell placement rel_window window_xor_um2 our_window_um2 xor_total_um2 rel diff poly met1")
for r in rows:
    lines.append("%s %s %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f" % (
        r[1], r[2], r[0], r[3], r[4], r[5], r[6], r[7]["diff"], r[7]["poly"], r[7]["met1"]))
d = os.path.dirname(REPORT)
if d: os.makedirs(d, exist_ok=True)
with open(REPORT + ".tmp", "w") as f:
    f.write("\n".join(lines) + "\n")
os.replace(REPORT + ".tmp", REPORT)
print("\n".join(lines[:12]))
