# ties_unit.py -- klayout/ties.py on small layouts drawn here, one run of
# KLayout for all (the ties_unit check of mk/macro.mk):
#
#   klayout -b -r tests/ties_unit.py -rd root=<repository> -rd deck=<kit's LVS deck>
#           -rd distance=<latchup.tap_distance, um> -rd out=<scratch dir>
#
# Each layout holds taps (tap + implant, licon, li1 with a top-level VPB or VNB
# label on li1) and device diffusions at set distances, the p-diffusions and
# n-taps in nwells (the n-diffusions in the substrate unless a case draws a
# dnwell), and must give the verdict written beside it:
#   the latch-up distance just inside / just past (5 nm, the grid's step, each
#   side) for an n-diffusion from a p-tap and a p-diffusion from an n-tap along
#   x, and an n-diffusion along a diagonal (a square reach would pass the
#   diagonal one at 10.61 um per axis, 15.005 um away); a passing run reports
#   the distance of the farthest diffusion;
#   min and max in both orders: the distance reported for a far diffusion is
#   that of its farthest corner (max) to the nearest tied tap (min), with the
#   near and the far tap drawn in either order;
#   the same well, both kinds (an n-diffusion in an isolated pwell, a
#   p-diffusion in an nwell): a tied tap 6.5 / 5.5 um away in another well
#   (an nwell strip, or the substrate, between) alone fails the diffusion;
#   with a tap of its own well 5 nm inside / past the distance added, that
#   tap decides;
#   the farthest diffusion a passing run reports (its distance, as above, to
#   the nearest tied tap of its well): the greatest over the diffusions of a
#   well and over the wells, in both orders (the layout mirrored);
#   a diffusion no one well of its kind holds cannot be judged (an
#   n-diffusion in an nwell, one across the dnwell's unringed edge, a
#   p-diffusion half out of its nwell and one in none);
#   a p-tap tied only through the well (no li1 label on its net) is not tied;
#   a layout with no tap compared nothing.
# Writes <out>/ties_unit.txt; its last line is "result PASS ..." or
# "result FAIL ..." (a crashed run writes none).
import os
import re
import pya

ROOT = globals().get("root")
DECK = globals().get("deck")
DIST = float(globals().get("distance") or "nan")
OUT = globals().get("out")
if not (ROOT and DECK and OUT) or not DIST > 0:
    raise RuntimeError("ties_unit.py: -rd root=, deck=, distance=, out= are required")
os.makedirs(OUT, exist_ok=True)
SCRIPT = os.path.join(ROOT, "klayout", "ties.py")

KL = {}
with open(DECK) as f:
    for line in f:
        m = re.match(r"\s*(\w+)\s*=\s*(?:polygons|input|labels)\(\s*(\d+)\s*,\s*(\d+)\s*\)", line)
        if m and m.group(1) not in KL:
            KL[m.group(1)] = (int(m.group(2)), int(m.group(3)))

def um(v):
    return int(round(v * 1000))

class Drawing:
    """one test layout, um coordinates, dbu 1 nm"""
    def __init__(self):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("UNIT")
    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.ly.layer(*KL[layer])).insert(pya.Box(um(x0), um(y0), um(x1), um(y1)))
    def tap(self, kind, x0, y0, label=None):
        """a 0.5 um square tap with its contact and li1; label names its net"""
        self.box("tap", x0, y0, x0 + 0.5, y0 + 0.5)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x0 + 0.625, y0 + 0.625)
        self.box("licon", x0 + 0.165, y0 + 0.165, x0 + 0.335, y0 + 0.335)
        self.box("li", x0 + 0.1, y0 + 0.1, x0 + 0.4, y0 + 0.4)
        if label:
            self.top.shapes(self.ly.layer(*KL["li_label"])).insert(pya.Text(label, um(x0 + 0.25), um(y0 + 0.25)))
    def diff(self, kind, x0, y0, x1, y1):
        self.box("diff", x0, y0, x1, y1)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)

def base(d, kind="p"):
    """the tap and a diffusion of the other kind than `kind` (the kind under
    test), always near: an n-tap on VPB and a p-diffusion in an nwell of
    their own, or a p-tap on VNB and an n-diffusion (the substrate)"""
    if kind == "p":
        d.box("nwell", -51, -1, -47, 1.5)
        d.tap("n", -50, 0, "VPB")
        d.diff("p", -49, 0, -48, 0.5)
    else:
        d.tap("p", -50, 0, "VNB")
        d.diff("n", -49, 0, -48, 0.5)

def run(name, d):
    gds = os.path.join(OUT, name + ".gds")
    rpt = os.path.join(OUT, name + ".txt")
    d.ly.write(gds)
    if os.path.exists(rpt):
        os.remove(rpt)
    exec(compile(open(SCRIPT).read(), SCRIPT, "exec"),
         {"gds": gds, "top": "UNIT", "deck": DECK, "distance": str(DIST), "report": rpt, "__name__": "ties"})
    with open(rpt) as f:
        return [l for l in f.read().splitlines() if l.startswith("result ")][-1]

cases = []
def case(name, want, draw):
    """want: a regexp the result line must match"""
    d = Drawing()
    draw(d)
    cases.append((name, want, d))

# a tap at (0, 0)-(0.5, 0.5); a diffusion of the other kind along x, its far
# corner at x 0.5 + r (same y span: r is its distance to the tap); p-tap and
# n-diffusion, n-tap and p-diffusion
for t, net, k in (("p", "VNB", "n"), ("n", "VPB", "p")):
    for side, r in (("inside", DIST - 0.005), ("past", DIST + 0.005)):
        def draw(d, r=r, t=t, net=net, k=k):
            base(d, t)
            if t == "n":
                d.box("nwell", -1, -1, r + 1.5, 1.5)
            d.tap(t, 0, 0, net)
            d.diff(k, 1.0, 0, 0.5 + r, 0.5)
        want = (r"^result PASS .*; farthest: .*%s-diffusion %.3f um \(" % (k, r) if side == "inside" else
                r"^result FAIL 1 of 1 %s-diffusions over %g um from a %s-tied %s-tap of their %swell \(first: .* in %s \(.*: %.3f um from the nearest tied %s-tap of that well\)$"
                % (k, DIST, net, t, t, "substrate pwell" if t == "p" else "nwell", r, t))
        case("x_%sdiff_%s" % (k, side), want, draw)
# along a diagonal: the far corner r/sqrt(2) um past the tap's corner in x and y
for side, r in (("inside", DIST - 0.005), ("past", DIST + 0.005)):
    a = round(r / 2 ** 0.5, 3)
    def draw(d, a=a):
        base(d)
        d.tap("p", 0, 0, "VNB")
        d.diff("n", 0.5 + a - 0.5, 0.5 + a - 0.5, 0.5 + a, 0.5 + a)
    rr = (2 * a * a) ** 0.5
    want = (r"^result PASS .*; farthest: n-diffusion %.3f um \(" % rr if rr <= DIST else
            r"^result FAIL 1 of 1 n-diffusions .*: %.3f um from the nearest tied p-tap of that well\)$" % rr)
    case("diag_" + side, want, draw)
# min and max, both orders: taps at x 0 and x 2*DIST+10; the diffusion from
# DIST+1 to DIST+5 um: its corners lie DIST+0.5 / DIST+4.5 um from the near
# tap and further from the far one; the report must give DIST+4.5
far = 2 * DIST + 10
for order in ("near_first", "far_first"):
    def draw(d, order=order):
        base(d)
        xs = [0, far] if order == "near_first" else [far, 0]
        for x in xs:
            d.tap("p", x, 0, "VNB")
        d.diff("n", DIST + 1, 0, DIST + 5, 0.5)
    case("minmax_" + order, r"^result FAIL 1 of 1 n-diffusions .*: %.3f um from the nearest tied p-tap of that well\)$" % (DIST + 4.5), draw)
# the same well: a tied tap near a diffusion, but in another well, counts for
# nothing; a tap of the diffusion's own well 5 nm inside / past the distance
# decides, the nearer tap of the other well drawn as well.
#   pwells: a dnwell (-3, -3)-(30, 3.5) ringed by nwell, split by an nwell
#   strip at x 4..6: isolated pwells (-2, -2)-(4, 2.5) and (6, -2)-(29, 2.5);
#   the p-tap at (0, 0) in the left one, the n-diffusion (7, 0)-(8, 0.5) in
#   the right one, 6.5 um away.
#   nwells: (-1, -1)-(3, 1.5) holding the n-tap at (0, 0) and (5, -1)-(30, 1.5)
#   holding the p-diffusion (6, 0)-(7, 0.5), 5.5 um away (substrate between).
def pwells(d):
    d.box("dnwell", -3, -3, 30, 3.5)
    for b in ((-4, -4, -2, 4.5), (29, -4, 31, 4.5), (-4, -4, 31, -2), (-4, 2.5, 31, 4.5), (4, -4, 6, 4.5)):
        d.box("nwell", *b)
def nwells(d):
    d.box("nwell", -1, -1, 3, 1.5)
    d.box("nwell", 5, -1, 30, 1.5)
SAME = {"p": (pwells, "VNB", "n", (7, 0, 8, 0.5), "isolated pwell", r"\(6\.000, -2\.000\)-\(29\.000, 2\.500\) um"),
        "n": (nwells, "VPB", "p", (6, 0, 7, 0.5), "nwell", r"\(5\.000, -1\.000\)-\(30\.000, 1\.500\) um")}
for t, (wells, net, k, dbox, wname, wbox) in SAME.items():
    def draw(d, wells=wells, t=t, net=net, k=k, dbox=dbox):
        base(d, t)
        wells(d)
        d.tap(t, 0, 0, net)
        d.diff(k, *dbox)
    case("%swell_other" % t, r"^result FAIL 1 of 1 %s-diffusions over %g um from a %s-tied %s-tap of their %swell \(first: %s-diff of UNIT at \(.*\) um in %s %s: no tied %s-tap in that well\)$"
         % (k, DIST, net, t, t, k, wname, wbox, t), draw)
    for side, r in (("inside", DIST - 0.005), ("past", DIST + 0.005)):
        def draw(d, wells=wells, t=t, net=net, k=k, dbox=dbox, r=r):
            base(d, t)
            wells(d)
            d.tap(t, 0, 0, net)
            d.diff(k, *dbox)
            d.tap(t, dbox[0] + r, 0, net)   # the diffusion's far corner r from it
        want = (r"^result PASS .*; farthest: .*%s-diffusion %.3f um \(%s-diff of UNIT at .* in %s %s\)" % (k, r, k, wname, wbox) if side == "inside" else
                r"^result FAIL 1 of 1 %s-diffusions over %g um from a %s-tied %s-tap of their %swell \(first: %s-diff of UNIT at \(.*\) um in %s %s: %.3f um from the nearest tied %s-tap of that well\)$"
                % (k, DIST, net, t, t, k, wname, wbox, r, t))
        case("%swell_own_%s" % (t, side), want, draw)
# the farthest diffusion a passing run reports: the greatest (max) over the
# diffusions of a well and over the wells, in both orders.  Two isolated
# pwells, x 0..20 and 24..44 (dnwell, nwell rings): the first holds a p-tap at
# x 1..1.5 and n-diffusions 3.0 and 11.0 um from it, the second a p-tap at
# x 42.5..43 and an n-diffusion 8.0 um from it; mirrored about x 22, the
# farthest comes first in its well and its well last.
def iso_well(d, x0, x1):
    d.box("dnwell", x0 - 1, -3, x1 + 1, 3.5)
    for b in ((x0 - 2, -4, x0, 4.5), (x1, -4, x1 + 2, 4.5), (x0 - 2, -4, x1 + 2, -2), (x0 - 2, 2.5, x1 + 2, 4.5)):
        d.box("nwell", *b)
for order, m in (("far_well_first", 1), ("far_well_last", -1)):
    def draw(d, m=m):
        X = lambda a, b: (a, b) if m == 1 else (44 - b, 44 - a)
        base(d, "p")
        iso_well(d, 0, 20)
        iso_well(d, 24, 44)
        for a, b, kind in ((1, 1.5, "tap"), (3, 4.5, "diff"), (10, 12.5, "diff"), (42.5, 43, "tap"), (34.5, 35.5, "diff")):
            x0, x1 = X(a, b)
            if kind == "tap":
                d.tap("p", x0, 0, "VNB")
            else:
                d.diff("n", x0, 0, x1, 0.5)
    far_box = r"\(10\.000, 0\.000\)-\(12\.500, 0\.500\)" if m == 1 else r"\(31\.500, 0\.000\)-\(34\.000, 0\.500\)"
    case("farthest_" + order, r"^result PASS .*; farthest: n-diffusion 11\.000 um \(n-diff of UNIT at %s um in isolated pwell .*\); p-diffusion " % far_box, draw)
# a diffusion that no one well of its kind holds cannot be judged: an
# n-diffusion in an nwell (in no pwell), one across the dnwell's edge where no
# nwell rings it (an isolated pwell and the substrate), a p-diffusion half out
# of its nwell, one in no nwell
def draw(d):
    base(d, "n")
    d.box("nwell", 0, 0, 3, 3)
    d.tap("n", 0.5, 0.5, "VPB")
    d.diff("n", 1.5, 0.5, 2.5, 1)
case("ndiff_in_nwell", r"^result FAIL 1 of 2 n-diffusions not wholly inside one pwell \(cannot be judged\) \(first: n-diff of UNIT at \(1\.500, 0\.500\)-\(2\.500, 1\.000\) um: in no pwell\)$", draw)
def draw(d):
    base(d, "p")
    d.box("dnwell", 0, -3, 10, 3)
    d.tap("p", 1, 0, "VNB")
    d.diff("n", 9.5, 0, 10.5, 0.5)
case("ndiff_across", r"^result FAIL 1 of 1 n-diffusions not wholly inside one pwell \(cannot be judged\) \(first: n-diff of UNIT at \(9\.500, 0\.000\)-\(10\.500, 0\.500\) um: across 2 pwells: isolated pwell \(0\.000, -3\.000\)-\(10\.000, 3\.000\) um; substrate pwell .*\)$", draw)
def draw(d):
    base(d, "n")
    d.box("nwell", 0, -1, 3, 1.5)
    d.tap("n", 0, 0, "VPB")
    d.diff("p", 2.5, 0, 3.5, 0.5)
    d.diff("p", 6, 0, 7, 0.5)
case("pdiff_out_of_nwell", r"^result FAIL 2 of 2 p-diffusions not wholly inside one nwell \(cannot be judged\) \(first: p-diff of UNIT at \(2\.500, 0\.000\)-\(3\.500, 0\.500\) um: partly outside its nwell, nwell \(0\.000, -1\.000\)-\(3\.000, 1\.500\) um\)$", draw)
# a p-tap with no label on its li1: not tied (the check never counts a well)
def draw(d):
    base(d)
    d.tap("p", 0, 0, "VNB")
    d.tap("p", 3, 0)
case("untied", r"^result FAIL 1 of 2 p-taps not on VNB by drawn metal \(first: p-tap of UNIT at \(3\.000, 0\.000\)", draw)
# nothing to compare
case("empty", r"^result FAIL .*no n-tap \(compared nothing\); no p-tap \(compared nothing\); no device diffusion", lambda d: d.box("met1", 0, 0, 1, 1))

lines = ["ties_unit: klayout/ties.py at latchup.tap_distance %g um" % DIST]
bad = []
for name, want, d in cases:
    try:
        got = run(name, d)
    except Exception as e:
        got = "crashed: %s" % e
    ok = re.search(want, got) is not None
    if not ok:
        bad.append((name, got))
    lines.append("%s %s: %s%s" % ("ok " if ok else "BAD", name, got, "" if ok else "  (want /%s/)" % want))
if bad:
    lines.append("result FAIL %d of %d layouts not given their verdict: %s (first: %s: %s)"
                 % (len(bad), len(cases), ", ".join(n for n, _ in bad), bad[0][0], bad[0][1]))
else:
    lines.append("result PASS %d of %d layouts gave their verdict" % (len(cases), len(cases)))
with open(os.path.join(OUT, "ties_unit.txt.tmp"), "w") as f:
    f.write("\n".join(lines) + "\n")
os.replace(os.path.join(OUT, "ties_unit.txt.tmp"), os.path.join(OUT, "ties_unit.txt"))
