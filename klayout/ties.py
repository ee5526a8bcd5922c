# ties.py -- body ties through drawn metal only (SPEC.md 5.3, gate.ties_metal_only)
# on a merged layout: the bank oxb_cfg8x8 (macro.ties) and the P&R block
# oxb_block (pnr_ties).
#
#   klayout -b -r klayout/ties.py -rd gds=<layout GDS> -rd top=<top cell>
#           -rd deck=<kit's KLayout LVS deck> -rd distance=<um> -rd report=<out.txt>
#
# (a) Every tap reaches its strap through drawn conductors only: each n-tap
#     (tap + nsdm) is on a net that carries a top-level VPB label, each p-tap
#     (tap + psdm) on one that carries a top-level VNB label.  The conductors
#     are tap, licon, li1, mcon, met1, via, met2 ... via4, met5: no well, no
#     dnwell, no device diffusion or poly.  The end caps' n-taps tie the same
#     nwell as a tap's, so a tap whose metal path is cut still reaches VPB
#     through the well (the cell and slice checks pass); here it does not.
# (b) Every device diffusion lies within `distance` (latchup.tap_distance,
#     read by the make rule through tcl/spec.tcl) of a tap of the right kind,
#     tied by (a), in the same well: each point of every n-diffusion (diff +
#     nsdm) within the distance of a VNB-tied p-tap of the pwell that holds
#     it, of every p-diffusion (diff + psdm) of a VPB-tied n-tap of its nwell.
#     The wells are the connected regions of the kit's layers: an isolated
#     pwell is one of dnwell minus nwell, a substrate pwell one of the rest
#     (outside dnwell and nwell; the frame 1 um around the layout joins every
#     part that reaches the layout's edge), an nwell one of nwell.  A tap of
#     the row above or below, behind an nwell strip, is in another pwell and
#     counts for nothing here (the kit's Magic deck, LU.2 / LU.2.1 / LU.3,
#     grows a tap's reach in steps that stop at the well's edge; here the
#     distance is the straight one, to the taps of the same well).  A tap
#     counts by its part inside the well.  The reach of
#     a well's tied taps is their Minkowski sum with a 512-gon inscribed in
#     the circle of that radius (0.3 nm inside the circle, under the 1 nm
#     grid); a diffusion not wholly inside it fails, and its distance (its
#     farthest corner from the nearest tied tap of its well) and its well are
#     reported.  A diffusion that is not wholly inside one well of its kind
#     (in none, partly outside, or across two) cannot be judged: it fails, as
#     does one with neither implant.  The report lists every well (its tied
#     taps, its diffusions, the farthest one's distance) and the farthest
#     diffusion of each kind over all wells (max over a well's diffusions,
#     max over the wells), on the result line of a pass too.
#
# Why KLayout and not Magic: the kit's KLayout LVS deck gives the GDS layer
# numbers (read from it here, nothing hard-coded), LayoutToNetlist extracts
# the flat connectivity of exactly the conductors named above (a well is never
# connected, so nothing has to be erased first), and Region gives the wells
# and the distance test in each; one KLayout run reads the GDS once, in a few
# seconds.
#
# Names come from the top cell's own labels only (as the flat LVS takes them):
# a cell's VPB label on its own nwell ties nothing.  A run that finds no tap,
# no diffusion or no VPB/VNB label fails: it compared nothing.  The report is
# written to <report>.tmp and moved in place at the end, so a crashed run
# leaves no report; its last line is "result PASS ..." or "result FAIL ...".
import math
import os
import re
import pya

def arg(name):
    v = globals().get(name)
    if v is None or v == "":
        raise RuntimeError("ties.py: -rd %s=... is required" % name)
    return v

GDS      = arg("gds")
TOP      = arg("top")
DECK     = arg("deck")
DISTANCE = float(arg("distance"))
REPORT   = arg("report")
if not DISTANCE > 0:
    raise RuntimeError("ties.py: distance %s um is not positive" % DISTANCE)

# ---- the kit's layer numbers: "name = polygons(L, D)" / "input(L, D)" /
# "labels(L, D)" lines of its LVS deck
DRAWN  = ["nwell", "dnwell", "diff", "tap", "nsdm", "psdm", "licon", "li", "mcon", "met1", "via1", "met2",
          "via2", "met3", "via3", "met4", "via4", "met5"]
LABELS = ["li_label", "met1_label", "met2_label", "met3_label", "met4_label", "met5_label"]
def kit_layers(deck):
    found = {}
    with open(deck) as f:
        for line in f:
            m = re.match(r"\s*(\w+)\s*=\s*(?:polygons|input|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)", line)
            if m and m.group(1) not in found:
                found[m.group(1)] = (int(m.group(2)), int(m.group(3)))
    missing = [n for n in DRAWN + LABELS if n not in found]
    if missing:
        raise RuntimeError("ties.py: no layer %s in %s" % (", ".join(missing), deck))
    return found
KL = kit_layers(DECK)
# the conductors, bottom up, and the label layer of each
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "via4", "met5"]
LABEL_ON = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3",
            "met4_label": "met4", "met5_label": "met5"}

ly = pya.Layout()
ly.read(GDS)
tops = ly.top_cells()
if len(tops) != 1:
    raise RuntimeError("ties.py: %s has %d top cells, want 1" % (GDS, len(tops)))
top = tops[0]
# Magic names the top cell of a merged layout by its path; the name must end in TOP
if top.name != TOP and not top.name.endswith("/" + TOP):
    raise RuntimeError("ties.py: the top cell of %s is %s, not %s" % (GDS, top.name, TOP))
dbu = ly.dbu

def layer_index(name):
    l, d = KL[name]
    return ly.find_layer(l, d)   # None when the layout has no such layer

def flat(name):
    li = layer_index(name)
    if li is None:
        return pya.Region()
    return pya.Region(top.begin_shapes_rec(li)).merged()

R = {n: flat(n) for n in DRAWN}
ntap = R["tap"] & R["nsdm"]
ptap = R["tap"] & R["psdm"]
tap_nokind = R["tap"] - R["nsdm"] - R["psdm"]
ndiff = R["diff"] & R["nsdm"]
pdiff = R["diff"] & R["psdm"]
diff_nokind = R["diff"] - R["nsdm"] - R["psdm"]

# ---- (a) connectivity of the drawn conductors alone
l2n = pya.LayoutToNetlist(top.name, dbu)
reg = {}
for n, r in [("ntap", ntap), ("ptap", ptap), ("licon", R["licon"])] + [(n, R[n]) for n in STACK]:
    l2n.register(r, n)
    reg[n] = r
for n in reg:
    l2n.connect(reg[n])
l2n.connect(reg["ntap"], reg["licon"])
l2n.connect(reg["ptap"], reg["licon"])
l2n.connect(reg["licon"], reg["li"])
for a, b in zip(STACK, STACK[1:]):
    l2n.connect(reg[a], reg[b])
l2n.extract_netlist()

# the top cell's own VPB / VNB labels, each probed on its conductor
labels = {"VPB": [], "VNB": []}
bad_labels = []
for lab, cond in LABEL_ON.items():
    li = layer_index(lab)
    if li is None:
        continue
    for s in top.shapes(li).each():
        if not s.is_text() or s.text.string not in labels:
            continue
        p = pya.Point(s.text.x, s.text.y)
        net = l2n.probe_net(reg[cond], p)
        where = "%s label %s at (%.3f, %.3f) um on %s" % (s.text.string, lab, p.x * dbu, p.y * dbu, cond)
        if net is None:
            bad_labels.append(where + " lies on no " + cond)
        else:
            labels[s.text.string].append((net, where))

def nets_region(name, layer):
    """the shapes of `layer` on the nets that carry a top-level `name` label"""
    out = pya.Region()
    seen = set()
    for net, _ in labels[name]:
        if net.cluster_id in seen:
            continue
        seen.add(net.cluster_id)
        out += l2n.shapes_of_net(net, reg[layer], True)
    return out.merged()

vpb_ids = {n.cluster_id for n, _ in labels["VPB"]}
vnb_ids = {n.cluster_id for n, _ in labels["VNB"]}
shorted = vpb_ids & vnb_ids
tied_n = ntap.interacting(nets_region("VPB", "ntap"))
tied_p = ptap.interacting(nets_region("VNB", "ptap"))
untied_n = ntap - tied_n
untied_p = ptap - tied_p

# ---- naming a polygon: the cell that draws it, its box in um
def owner(poly, name):
    li = layer_index(name)
    it = top.begin_shapes_rec_touching(li, poly.bbox())
    while not it.at_end():
        if it.shape().polygon.transformed(it.trans()).bbox().overlaps(poly.bbox()):
            return it.cell().name
        it.next()
    return top.name

def box_um(poly):
    b = poly.bbox()
    return "(%.3f, %.3f)-(%.3f, %.3f) um" % (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)

def ordered(region):
    return sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top))

# ---- (b) reach of the tied taps
def disc(radius_um, n=512):
    r = radius_um / dbu
    return pya.Polygon([pya.Point(round(r * math.cos(2 * math.pi * k / n)), round(r * math.sin(2 * math.pi * k / n)))
                        for k in range(n)])
DISC = disc(DISTANCE)
def reach(taps):
    if taps.is_empty():
        return pya.Region()
    return taps.minkowski_sum(DISC).merged()

def point_dist(p, taps):
    """distance (dbu) of a point to the nearest polygon of taps"""
    best = None
    for t in taps.each():
        if t.inside(p):
            return 0.0
        for e in t.each_edge():
            d = seg_dist(p, e)
            best = d if best is None else min(best, d)
    return best

def seg_dist(p, e):
    ax, ay, bx, by = e.p1.x, e.p1.y, e.p2.x, e.p2.y
    dx, dy = bx - ax, by - ay
    L = dx * dx + dy * dy
    t = 0.0 if L == 0 else max(0.0, min(1.0, ((p.x - ax) * dx + (p.y - ay) * dy) / L))
    return math.hypot(p.x - ax - t * dx, p.y - ay - t * dy)

# ---- (b) the wells: connected regions of the kit's nwell and dnwell
frame = pya.Region(top.bbox().enlarged(round(1.0 / dbu), round(1.0 / dbu)))
WELLS = {"p": [("isolated pwell", w) for w in ordered(R["dnwell"] - R["nwell"])]
              + [("substrate pwell", w) for w in ordered(frame - R["dnwell"] - R["nwell"])],
         "n": [("nwell", w) for w in ordered(R["nwell"])]}

def dist_um(p, taps):
    """a diffusion's distance to taps: its farthest corner (max) from the
    nearest tap (min)"""
    return max(point_dist(pt, taps) for pt in p.each_point_hull()) * dbu

def judge(diffs, kind, taps):
    """each diffusion against the tied taps of the one well of `kind` that
    holds it.  Returns (wells, unjudged, far, farthest): wells as (name, tied
    taps, diffusions wholly inside, farthest distance or None) in order;
    unjudged as (diffusion, reason); far as (diffusion, text); farthest as
    (distance, diffusion, well name) over the wells that have a tied tap, or
    None"""
    wk = "pwell" if kind == "p" else "nwell"
    inside = set()  # diffusions that one well holds wholly
    over = {}       # diffusion -> names of the wells it overlaps
    wells, far, farthest = [], [], None
    for what, w in WELLS[kind]:
        rw = pya.Region(w)
        name = "%s %s" % (what, box_um(w))
        for d in diffs.overlapping(rw).each():
            over.setdefault(str(d), []).append(name)
        mine = diffs.inside(rw)
        wtaps = (taps & rw).merged()
        inside |= {str(d) for d in mine.each()}
        top_d = None
        if not mine.is_empty() and not wtaps.is_empty():
            # the distance of each diffusion, its well's greatest (max)
            for d in mine.each():
                v = dist_um(d, wtaps)
                if top_d is None or v > top_d[0]:
                    top_d = (v, d)
            if farthest is None or top_d[0] > farthest[0]:
                farthest = (top_d[0], top_d[1], name)
        wells.append((name, wtaps.count(), mine.count(), top_d and top_d[0]))
        if mine.is_empty():
            continue
        for d in ordered(mine.interacting(mine - reach(wtaps))):
            if wtaps.is_empty():
                text = "in %s: no tied %s-tap in that well" % (name, kind)
            else:
                text = "in %s: %.3f um from the nearest tied %s-tap of that well" % (name, dist_um(d, wtaps), kind)
            far.append((d, text))
    unjudged = []
    for d in ordered(diffs):
        if str(d) in inside:
            continue
        o = over.get(str(d), [])
        if not o:
            why = "in no %s" % wk
        elif len(o) == 1:
            why = "partly outside its %s, %s" % (wk, o[0])
        else:
            why = "across %d %ss: %s" % (len(o), wk, "; ".join(o))
        unjudged.append((d, why))
    far.sort(key=lambda f: (f[0].bbox().left, f[0].bbox().bottom, f[0].bbox().right, f[0].bbox().top))
    return wells, unjudged, far, farthest

wells_p, unjudged_n, far_n, farthest_n = judge(ndiff, "p", tied_p)   # n-diffusions in pwells, p-taps
wells_n, unjudged_p, far_p, farthest_p = judge(pdiff, "n", tied_n)   # p-diffusions in nwells, n-taps

def farthest_text(f, k):
    if f is None:
        return "no %s-diffusion in a well with a tied tap" % k
    return "%s-diffusion %.3f um (%s-diff of %s at %s in %s)" % (k, f[0], k, owner(f[1], "diff"), box_um(f[1]), f[2])

# ---- report
lines = ["ties %s (%s), top cell %s" % (TOP, GDS, top.name),
         "layers from %s" % DECK,
         "conductors: tap, licon, %s (no well, dnwell, diff or poly)" % ", ".join(STACK),
         "latchup.tap_distance %g um (SPEC.md 5.3)" % DISTANCE]
for name in ("VPB", "VNB"):
    ids = sorted({n.cluster_id for n, _ in labels[name]})
    lines.append("%s: %d top-level labels on %d net(s)" % (name, len(labels[name]), len(ids)))
    lines += ["  " + w for _, w in labels[name]]
lines += ["n-taps %d, tied to VPB by drawn metal %d" % (ntap.count(), tied_n.count()),
          "p-taps %d, tied to VNB by drawn metal %d" % (ptap.count(), tied_p.count()),
          "n-diffusions %d, p-diffusions %d" % (ndiff.count(), pdiff.count())]
for kind, wells in (("p", wells_p), ("n", wells_n)):
    lines.append("%d %swells (dnwell %s, nwell %s):" % (len(wells), kind, KL["dnwell"], KL["nwell"]))
    lines += ["  %s: %d tied %s-taps, %d %s-diffusions wholly inside%s"
              % (n, t, kind, d, "n" if kind == "p" else "p", "" if v is None else ", the farthest %.3f um from a tied %s-tap" % (v, kind))
              for n, t, d, v in wells]
lines += ["farthest from a tied tap of its own well: " + farthest_text(farthest_n, "n"),
          "farthest from a tied tap of its own well: " + farthest_text(farthest_p, "p")]

fails = []
def term(items, text, describe):
    """a failed term: its count and first item on the result line, every item above it"""
    if items:
        fails.append("%d %s (first: %s)" % (len(items), text, describe(items[0])))
        for p in items:
            lines.append("  " + describe(p))

for w in bad_labels:
    fails.append(w)
for name in ("VPB", "VNB"):
    if not labels[name]:
        fails.append("no top-level %s label on li1..met5: no strap to reach (compared nothing)" % name)
if shorted:
    fails.append("VPB and VNB are one net")
if ntap.is_empty():
    fails.append("no n-tap (compared nothing)")
if ptap.is_empty():
    fails.append("no p-tap (compared nothing)")
if ndiff.is_empty() and pdiff.is_empty():
    fails.append("no device diffusion (compared nothing)")
term(ordered(untied_n), "of %d n-taps not on VPB by drawn metal" % ntap.count(),
     lambda p: "n-tap of %s at %s" % (owner(p, "tap"), box_um(p)))
term(ordered(untied_p), "of %d p-taps not on VNB by drawn metal" % ptap.count(),
     lambda p: "p-tap of %s at %s" % (owner(p, "tap"), box_um(p)))
term(ordered(tap_nokind), "taps with neither nsdm nor psdm", lambda p: "tap of %s at %s" % (owner(p, "tap"), box_um(p)))
term(ordered(diff_nokind), "diffusions with neither nsdm nor psdm", lambda p: "diff of %s at %s" % (owner(p, "diff"), box_um(p)))
term(unjudged_p, "of %d p-diffusions not wholly inside one nwell (cannot be judged)" % pdiff.count(),
     lambda u: "p-diff of %s at %s: %s" % (owner(u[0], "diff"), box_um(u[0]), u[1]))
term(unjudged_n, "of %d n-diffusions not wholly inside one pwell (cannot be judged)" % ndiff.count(),
     lambda u: "n-diff of %s at %s: %s" % (owner(u[0], "diff"), box_um(u[0]), u[1]))
term(far_p, "of %d p-diffusions over %g um from a VPB-tied n-tap of their nwell" % (pdiff.count(), DISTANCE),
     lambda f: "p-diff of %s at %s %s" % (owner(f[0], "diff"), box_um(f[0]), f[1]))
term(far_n, "of %d n-diffusions over %g um from a VNB-tied p-tap of their pwell" % (ndiff.count(), DISTANCE),
     lambda f: "n-diff of %s at %s %s" % (owner(f[0], "diff"), box_um(f[0]), f[1]))

if fails:
    lines.append("result FAIL " + "; ".join(fails))
else:
    lines.append("result PASS %d n-taps on VPB and %d p-taps on VNB by drawn metal; %d n- and %d p-diffusions within %g um of such a tap in their own well (%d pwells, %d nwells); farthest: %s; %s"
                 % (ntap.count(), ptap.count(), ndiff.count(), pdiff.count(), DISTANCE, len(wells_p), len(wells_n),
                    farthest_text(farthest_n, "n"), farthest_text(farthest_p, "p")))
with open(REPORT + ".tmp", "w") as f:
    f.write("\n".join(lines) + "\n")
os.replace(REPORT + ".tmp", REPORT)
