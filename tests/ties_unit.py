# ties_unit.py -- klayout/ties.py on small layouts drawn here, one run of
# KLayout for all (the ties_unit check of mk/macro.mk):
#
#   klayout -b -r tests/ties_unit.py -rd root=<repository> -rd deck=<kit's LVS deck>
#           -rd distance=<latchup.tap_distance, um> -rd out=<scratch dir>
#
# Each layout holds taps (tap + implant, licon, li1 with a top-level VPB or VNB
# label on li1) and device diffusions at set distances, and must give the
# verdict written beside it:
#   the latch-up distance just inside / just past (5 nm, the grid's step, each
#   side) for an n-diffusion from a p-tap and a p-diffusion from an n-tap along
#   x, and an n-diffusion along a diagonal (a square reach would pass the
#   diagonal one at 10.61 um per axis, 15.005 um away);
#   min and max in both orders: the distance reported for a far diffusion is
#   that of its farthest corner (max) to the nearest tied tap (min), with the
#   near and the far tap drawn in either order;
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
    test), always near: an n-tap on VPB and a p-diffusion, or the reverse"""
    if kind == "p":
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
            d.tap(t, 0, 0, net)
            d.diff(k, 1.0, 0, 0.5 + r, 0.5)
        want = (r"^result PASS " if side == "inside" else
                r"^result FAIL 1 of 1 %s-diffusions over %g um from a %s-tied %s-tap \(first: .*, %.3f um from the nearest tied %s-tap\)$" % (k, DIST, net, t, r, t))
        case("x_%sdiff_%s" % (k, side), want, draw)
# along a diagonal: the far corner r/sqrt(2) um past the tap's corner in x and y
for side, r in (("inside", DIST - 0.005), ("past", DIST + 0.005)):
    a = round(r / 2 ** 0.5, 3)
    def draw(d, a=a):
        base(d)
        d.tap("p", 0, 0, "VNB")
        d.diff("n", 0.5 + a - 0.5, 0.5 + a - 0.5, 0.5 + a, 0.5 + a)
    rr = (2 * a * a) ** 0.5
    want = (r"^result PASS " if rr <= DIST else
            r"^result FAIL 1 of 1 n-diffusions .*, %.3f um from the nearest tied p-tap\)$" % rr)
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
    case("minmax_" + order, r"^result FAIL 1 of 1 n-diffusions .*, %.3f um from the nearest tied p-tap\)$" % (DIST + 4.5), draw)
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
