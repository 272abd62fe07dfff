"""rv_core layout: the drawn core of the Ribvane buffer (rv_classab + rv_output + rv_comp).

Writes build/layout/rv_core.gds. Run from the project's root with $PYTHON_EXE (it has klayout.db):
    $PYTHON_EXE layout/rv_core.py
Devices come from the kit's Magic generators (one run of magic writes each into its own GDS); this
script places them and wires them by hand with straight straps and vias:
  - two rows of devices, each in its own guard ring (1.5 um apart), face one horizontal channel;
    short devices stand in stacks, one beyond the other, the outer ones' straps in met4 over the
    inner ones (PF's feed legs beyond SW and MTC, the small switches, the kick and NF's devices in
    pairs whose straps clear each other);
  - each replica stands common-centroid with the device it tracks, in the same row and orientation:
    MPa between MP's two halves; MNb between MN's halves, with TG's halves around those and the TG's
    replica diodes D2, D1 on either side of MNb. MN (12 + 13 fingers) and TG (9 + 10) have odd
    counts: the smaller half stands further out, and both centroids fall on MNb's to within the
    10 nm placement grid (2 and 0 nm); D2 and D1 each lie one device pitch (3.6 um) off that
    centre, their pair on it, as the TG's V_GS needs. The script prints each group's centroid
    offsets;
  - the top source MT and its twin MT2 form an ABBA quad across the channel, on PF; PF's other
    mirrors at MT's length (its diode MPF, the loops' references MTN and MNF, the replica's feed MR
    and the kick's sense copy MSF) stand beside the quad in both rows;
  - inside a device, via1 and a met2 bar join its sources (bar at the bottom of the fingers) and its
    drains (bar at the top); a met1 bar joins its gate contacts;
  - each terminal drops by a straight met3 strap to its own net's met2 track in the channel, with a
    via2 where the two meet;
  - the two resistors lie on their sides in the channel, XRC under the VDD track and XRNF (NB to
    NBF) under the VSS track, which shields NBF; their heads join their tracks in met1 and via1;
  - Cc (four equal MIM units in parallel, 2 x 2) sits at the channel's left end, beside node A, its
    met3 bottom plate on the OUT track and its joined met4 top plate on the CX track;
  - tracks are 0.3 um apart, and nets whose straps lie far apart along the channel share a lane
    (RV_CORE_SPANS=1 prints each net's span along the channel).
Units are um; the database unit is 1 nm.
"""
import os
import subprocess
import klayout.db as db

PDK = os.environ["PDK_ROOT"]
OUT_DIR = "build/layout"
GDS = f"{OUT_DIR}/rv_core.gds"

# Kit layers (GDS layer, datatype)
L = dict(diff=(65, 20), poly=(66, 20), li=(67, 20), mcon=(67, 44), m1=(68, 20), via1=(68, 44),
         m2=(69, 20), via2=(69, 44), m3=(70, 20), via3=(70, 44), m4=(71, 20), capm=(89, 44),
         m2txt=(69, 5), m2pin=(69, 16))

P, PL, N, NL = ("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
                "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")

# Every MOS of the schematics: name: (model, finger w, l, real fingers, dummies each end, d, g, s, bulk).
# Finger widths follow the schematic unless a note says why; LVS merges parallel fingers and halves.
MOS = {
    # rv_output: the output pair, each drawn as two halves about its replica (see the rows below),
    # 12 + 13 fingers for MN and 5 + 5 for MP; each half has one shorted dummy finger at both ends of
    # its diffusion so that every real finger sees the same poly neighbours.
    "MN_a": (NL, 10, 0.25, 12, 1, "OUT", "A", "VSS", "VSS"),
    "MN_b": (NL, 10, 0.25, 13, 1, "OUT", "A", "VSS", "VSS"),
    "MP_a": (PL, 10, 0.5, 5, 1, "OUT", "GP", "VDDO", "VDD"),
    "MP_b": (PL, 10, 0.5, 5, 1, "OUT", "GP", "VDDO", "VDD"),
    "SW":   (P, 10, 0.5, 40, 0, "VDDO", "PD", "VDD", "VDD"),
    "SN":   (N, 1, 0.15, 1, 0, "A", "PD", "VSS", "VSS"),
    "SP":   (N, 1, 0.15, 1, 0, "VDD", "PD", "GP", "VSS"),
    # rv_classab. MT and its twin MT2 (w=140 l=7 each) are drawn as halves of 5 fingers of 14 um
    # (70 um each), placed ABBA across the channel: the centroid of both is the quad's centre.
    "MT_a":  (PL, 14, 7, 5, 0, "TC", "PF", "VDD", "VDD"),
    "MT_b":  (PL, 14, 7, 5, 0, "TC", "PF", "VDD", "VDD"),
    "MT2_a": (PL, 14, 7, 5, 0, "TC2", "PF", "VDD", "VDD"),
    "MT2_b": (PL, 14, 7, 5, 0, "TC2", "PF", "VDD", "VDD"),
    "MTC":  (PL, 10, 1, 10, 0, "GP", "VCP", "TC", "VDD"),
    "MT2C": (PL, 10, 1, 10, 0, "TW", "VCP", "TC2", "VDD"),
    # MCP, MFP and MPb: each in its own n-well, tied by its ring to its source (no body effect).
    "MCP":  (PL, 4, 0.6, 10, 0, "D3", "VBP", "TW", "TW"),
    "MFP":  (PL, 4, 0.6, 5, 0, "A", "VBP", "GP", "GP"),
    "MFN":  (NL, 4, 0.6, 2, 0, "GP", "VBN", "A", "VSS"),
    "CBN":  (NL, 4.4, 2, 1, 0, "VCP", "NB", "VSS", "VSS"),
    "CBF":  (NL, 5.3, 2, 2, 0, "VCP", "NF", "VSS", "VSS"),
    "MCB":  (PL, 15, 1, 5, 0, "VCP", "VCP", "RCB", "VDD"),
    "MNa":  (NL, 4, 0.6, 2, 0, "VBN", "VBN", "XN", "VSS"),
    "MNb":  (NL, 10, 0.25, 1, 0, "XN", "XN", "VSS", "VSS"),
    "MPa":  (PL, 10, 0.5, 1, 0, "YP", "YP", "VDD", "VDD"),
    "MPb":  (PL, 4, 0.6, 3, 0, "VBP", "VBP", "YP", "YP"),
    "MSP":  (NL, 7.5, 2, 2, 0, "VBP", "NF", "VSS", "VSS"),
    "MDF":  (NL, 3.75, 2, 1, 0, "NF", "NF", "VSS", "VSS"),
    "PDN":  (N, 0.42, 0.15, 1, 0, "VBN", "PD", "VSS", "VSS"),
    "PDP":  (P, 0.84, 0.15, 1, 0, "VBP", "PDB", "VDD", "VDD"),
    "PDNF": (N, 0.42, 0.15, 1, 0, "NF", "PD", "VSS", "VSS"),
    # The mirrors of PF at MT's length, in MT's 14 um fingers or near them (one model bin with MT):
    # PF's diode MPF, the loops' references MTN (7 x 15 um) and MNF (3 x 8.75 um), the replica's
    # feed MR and the kick's sense copy MSF.
    "MPF":  (PL, 14, 7, 5, 0, "PF", "PF", "VDD", "VDD"),
    "MTN":  (PL, 15, 7, 7, 0, "VBN", "PF", "VDD", "VDD"),
    "MNF":  (PL, 8.75, 7, 3, 0, "NF", "PF", "VDD", "VDD"),
    "MR":   (PL, 14, 7, 5, 0, "VG", "PF", "VDD", "VDD"),
    "MSF":  (PL, 14, 7, 2, 0, "XF", "PF", "VDD", "VDD"),
    "PDF":  (P, 0.84, 0.15, 1, 0, "PF", "PDEB", "VDD", "VDD"),
    # PF's feed on NBF: 2 kept legs (K) and 9 cut legs (L), one finger a leg, the switch SFL in the
    # cut legs' drain; NBF's dummy DNB; the kick's reference (kept and cut, with its switch SRF), its
    # pull-up PUF, the inverter KFP/KFN and the kick MKF.
    "MFK":  (NL, 1.7, 4, 2, 0, "PF", "NBF", "VSS", "VSS"),
    "MFL":  (NL, 1.7, 4, 9, 0, "FL", "NBF", "VSS", "VSS"),
    "SFL":  (PL, 4, 0.35, 2, 0, "PF", "LPM", "FL", "VDD"),
    "DNB":  (NL, 10, 0.5, 2, 0, "LPM", "NBF", "LPM", "VSS"),
    "MRFK": (NL, 1.26, 4, 1, 0, "XF", "NBF", "VSS", "VSS"),
    # MRFL's two 2.1 um fingers are two devices, each beside a device of its stack's height.
    "MRFL_a": (NL, 2.1, 3, 1, 0, "RFL", "NBF", "VSS", "VSS"),
    "MRFL_b": (NL, 2.1, 3, 1, 0, "RFL", "NBF", "VSS", "VSS"),
    "SRF":  (PL, 0.84, 0.35, 1, 0, "XF", "LPM", "RFL", "VDD"),
    "PUF":  (P, 0.42, 0.15, 1, 0, "XF", "PDEB", "VDD", "VDD"),
    "KFP":  (P, 0.42, 1, 1, 0, "KF", "XF", "VDD", "VDD"),
    "KFN":  (N, 0.42, 1, 1, 0, "KF", "XF", "VSS", "VSS"),
    "MKF":  (N, 0.42, 1, 1, 0, "PF", "KF", "VSS", "VSS"),
    # rv_comp
    "D2":   (NL, 5.7, 0.25, 1, 0, "VG", "VG", "Y1", "VSS"),
    "D1":   (NL, 5.7, 0.25, 1, 0, "Y1", "Y1", "VSS", "VSS"),
    "TG_a": (NL, 10, 0.25, 9, 0, "A", "VG", "CX", "VSS"),    # XMTN of rv_comp (19 fingers), in
    "TG_b": (NL, 10, 0.25, 10, 0, "A", "VG", "CX", "VSS"),   # two halves as MN
    "MTP":  (PL, 0.42, 1, 1, 0, "A", "VSS", "CX", "VDD"),
    "PDG":  (N, 0.42, 0.15, 1, 0, "VG", "PD", "VSS", "VSS"),
}

# Rows, left to right. The nets of node A, GP, CX and OUT are kept short: the output pair, the
# transmission gate, the floating pair and their switches sit next to Cc at the left. A tuple is a
# common-centroid group (middle devices, then pairs of halves placed around them, inner pair first):
#  - MPa, the replica of MP in the P translinear loop, stands between MP's two halves of 5 fingers;
#  - MNb, the replica of MN in the N loop, stands between MN's halves; around them TG's halves. The
#    TG's V_GS is V_GS(D1) + V_GS(D2) - V_GS(MN), so a linear gradient cancels when the pair D2, D1
#    has the centroid of MN and TG: D2 and D1 flank MNb, and MN's and TG's centroids fall on MNb's.
#    MN (25) and TG (19) have odd finger counts, so their halves differ by one finger: the half with
#    fewer fingers stands further out (centred() below), which puts the centroid on the middle's to
#    within the 10 nm placement grid. Each of D2, D1 alone is one device pitch from the centre.
# The loop partners MNa (stacked with MFN) and MPb (beside MFP) come next, then VCP's and NF's devices
# and the power-down switches; PF's feed and kick lie among them in stacks (a list: the first device at
# the channel). PF's mirrors at MT's length stand next to the top source quad, which ends both rows.
TOP = ["MTP", (["MPa"], ("MP_a", "MP_b")), "MPb", "MFP", ["SW", "MFL"], ["MCP", "MSP"], ["MTC", "MFK"],
       ["MT2C", "MRFL_a"], ["PDP", "KFP"], ["PUF", "PDF"], ["SRF", "SFL"], ["CBF", "MRFL_b"], "MCB", "MSF", "MR"]
BOTTOM = [(["D2", "MNb", "D1"], ("MN_a", "MN_b"), ("TG_a", "TG_b")), ["MNa", "MFN"], ["SN", "SP"], ["PDN", "PDG"],
          ["MKF", "PDNF"], ["KFN", "MRFK"], ["CBN", "MDF"], "DNB", "MTN", "MNF", "MPF"]
QUAD = (["MT_a", "MT2_a"], ["MT2_b", "MT_b"])   # top row A B over bottom row B A

# Channel tracks, bottom to top (met2): net -> width. VSS and VDD run next to their rows' sources;
# the wide ones carry the output stage's current.
TRACKS = [("VSS", 1.6), ("NB|FL", 0.4), ("Y1|PF", 0.4), ("A|KF", 0.4), ("OUT|VBN", 1.0), ("CX|NF", 0.4),
          ("XN|PD", 0.4), ("PB|VG", 0.4), ("LPMB|XF", 0.4), ("LPM", 0.4), ("YP|NBF", 0.4), ("PDEB", 0.4), ("RFL", 0.4),
          ("TW|PDB", 0.4), ("D3|TC", 0.4), ("GP|TC2", 0.4), ("VDDO|VCP", 1.0), ("VBP|RCB", 0.4), ("VDD", 1.6)]
PORTS = ["VDD", "VSS", "A", "D3", "OUT", "PB", "NB", "PD", "PDB", "LPM", "LPMB", "PDEB"]
# Straps that would run beside another net's strap across the channel are moved along their bar.
NUDGE = {("MSF", "g"): -0.6, ("MTP", "s"): -0.25, ("TG_a", "g"): 0.6, ("SFL", "g"): -0.31, ("MN_b", "g"): -0.3,
         ("MP_b", "d"): -2.5, ("MFL", "g"): 0.15, ("MT_a", "d"): -0.9, ("MCP", "g"): 0.3, ("MNa", "s"): 0.8,
         ("CBN", "d"): -0.9, ("CBF", "s"): 0.15, ("MTN", "d"): -1.2, ("CBF", "g"): 0.15, ("CBF", "d"): 0.3,
         ("MSP", "s"): 0.9, ("DNB", "g"): 0.15, ("MSP", "g"): 0.9, ("MSP", "d"): -0.9, ("MDF", "d"): -2.6,
         ("MPF", "s"): 1.5, ("MPF", "g"): -0.15, ("MNF", "s"): 3.3, ("TG_a", "s"): 0.75}
GAP = 1.5          # between guard rings of neighbouring devices (n-well spacing 1.27)
TRACK_GAP = 0.3    # between channel tracks (met2 spacing 0.14)
STUB = 0.4         # met3/met4 strap width
X_XRC, X_XRNF = 66.0, 20.0    # the resistors' left ends in the channel, from the rows' start
CC_UNIT = 25.7     # four units of 25.7 x 25.7 in parallel = one 51.4 x 51.4 Cc


def generate():
    """One magic run writes every device, each from the kit's generator, into its own GDS."""
    os.makedirs(f"{OUT_DIR}/dev", exist_ok=True)
    # Rings in li only: the generator's met1 ring (viagX) puts mcons too close at its corners.
    rings = "guard 1 full_metal 1"
    lines = []
    for name, (model, w, l, nf, dum, *_) in MOS.items():
        lines.append((name, f"{model} x w {w} l {l} nf {nf + 2 * dum} {rings}"))
    lines.append(("CC", f"sky130_fd_pr__cap_mim_m3_1 x w {CC_UNIT} l {CC_UNIT}"))
    # The kit's generator draws res_high_po only at its fixed widths; XRC (w=1 l=75) is drawn at
    # 0.69 and widened to 1.0 below; XRNF (w=0.35 l=170) is drawn as it is.
    # No guard ring: a poly resistor on field oxide needs none, and its body is VSS through the
    # substrate, which the NMOS rings tie.
    lines.append(("XRC", "sky130_fd_pr__res_high_po_0p69 x w 0.69 l 75 guard 0"))
    lines.append(("XRNF", "sky130_fd_pr__res_high_po_0p35 x w 0.35 l 170 guard 0"))
    with open(f"{OUT_DIR}/dev/gen.tcl", "w") as tcl:
        for name, args in lines:
            tcl.write(f"load {name}\nbox 0 0 0 0\nmagic::gencell sky130::{args}\n"
                      f"select top cell\ngds write {OUT_DIR}/dev/{name}.gds\n")
        tcl.write("quit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                    f"{PDK}/sky130A/libs.tech/magic/sky130A.magicrc", f"{OUT_DIR}/dev/gen.tcl"],
                   check=True, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL, stdin=subprocess.DEVNULL)


ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("rv_core")
layer = {k: ly.layer(*v) for k, v in L.items()}
straps = []     # (layer, x, y1, y2, half width, net) of every vertical strap, checked for spacing


def um(v):
    return int(round(v * 200)) * 5       # the kit's 5 nm grid


def snap(v):
    return round(v * 100) / 100          # via and pad centres on 10 nm: their edges fall on 5 nm


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pad(name, x, y, w, h=None):
    h, x, y = (w if h is None else h), snap(x), snap(y)
    rect(name, x - w / 2, y - h / 2, x + w / 2, y + h / 2)


def via(x, y, lo, hi):
    """A stack of single vias from metal lo to metal hi (1..4) at (x, y), each with its pads."""
    cut = {1: ("via1", 0.15, 0.32, 0.32), 2: ("via2", 0.2, 0.37, 0.4), 3: ("via3", 0.2, 0.5, 0.4)}
    for k in range(lo, hi):
        name, size, below, above = cut[k]
        pad(name, x, y, size)
        pad(f"m{k}", x, y, below)
        pad(f"m{k + 1}", x, y, 0.5 if (k + 1 == 3 and hi > 3) else above)


def load(name, stretch=0.0):
    """The generated device cell, centred on (0, 0), copied into the layout as cell NAME."""
    src = db.Layout()
    src.read(f"{OUT_DIR}/dev/{name}.gds")
    child = [c for c in src.each_cell() if c.name != name][0]
    cell = ly.create_cell(name)
    if stretch:   # widen a drawn resistor about x = 0: shapes keep their spacing or gain it
        s = um(stretch / 2)
        for li in src.layer_indexes():
            for shape in child.shapes(li).each():
                b = shape.bbox()
                b = db.Box(b.left - s if b.left < 0 else b.left + s, b.bottom, b.right + s if b.right > 0 else b.right - s, b.top)
                cell.shapes(ly.layer(src.get_info(li))).insert(b)
    else:
        cell.copy_tree(child)
    return cell


def boxes(cell, key):
    return [db.DBox(s.bbox().left / 1000, s.bbox().bottom / 1000, s.bbox().right / 1000, s.bbox().top / 1000)
            for s in cell.shapes(layer[key]).each()] if key in layer else []


class Mos:
    """A placed MOS: its stripes (source/drain met1), gate pads and ring, in layout coordinates."""

    def __init__(self, name):
        self.name = name
        self.model, self.w, self.l, self.nf, self.dum, self.d, self.g, self.s, self.b = MOS[name]
        self.cell = load(name)
        self.outer = False                      # beyond another device of a stack: straps in met4
        bb = self.cell.dbbox()
        self.width, self.height = bb.width(), bb.height()
        inner = boxes(self.cell, "m1")
        diff = boxes(self.cell, "diff")[0]
        self.ring0 = db.DBox()
        for b in boxes(self.cell, "li"):
            self.ring0 += b
        self.stripes0 = sorted((b for b in inner if b.bottom < diff.top and b.top > diff.bottom), key=lambda b: b.left)
        self.pads0 = [b for b in inner if b.bottom >= diff.top or b.top <= diff.bottom]
        self.fingers0 = sorted(b.center().x for b in boxes(self.cell, "poly") if b.height() > self.w * 0.9)
        self.diff0 = diff
        real = self.fingers0[self.dum:len(self.fingers0) - self.dum]
        self.cx0 = sum(real) / len(real) - bb.left       # real fingers' centroid from the ring's left
        self.dc0 = diff.center().y - bb.bottom          # diffusion's centre above the ring's bottom

    def place(self, x_left, y_bottom, facing):
        """Put the ring's lower-left corner at (x_left, y_bottom); facing = +1 (channel above) or -1."""
        bb = self.cell.dbbox()
        self.dx, self.dy = snap(x_left - bb.left), snap(y_bottom - bb.bottom)
        top.insert(db.DCellInstArray(self.cell.cell_index(), db.DTrans(self.dx, self.dy)))
        self.facing = facing
        move = lambda b: b.moved(db.DVector(self.dx, self.dy))
        self.ring, self.diff = move(self.ring0), move(self.diff0)
        self.stripes = [move(b) for b in self.stripes0]
        self.pads = [move(b) for b in self.pads0]
        self.fingers = [f + self.dx for f in self.fingers0]
        self.wire()

    def wire(self):
        n, dum = len(self.stripes), self.dum
        real = range(dum, n - dum)                        # stripes of the real fingers
        net = {k: (self.s if (k - dum) % 2 == 0 else self.d) for k in real}
        for k in range(dum):                              # a dummy's outer stripe takes its neighbour's net
            net[k], net[n - 1 - k] = net[dum], net[n - 1 - dum]
        single = self.nf == 1
        ys = self.diff.bottom + 0.35 if not single else self.diff.center().y
        yd = self.diff.top - 0.35 if not single else self.diff.center().y
        terminals = {}
        for term, y, side in (("s", ys, -1), ("d", yd, +1)):
            tnet = self.s if term == "s" else self.d
            xs = [self.stripes[k].center().x for k in net if net[k] == tnet]
            if single:   # one finger: the via sits beside its stripe, clear of the other's and the gate's
                x = xs[0] + 0.6 * side
                rect("m1", min(x, xs[0]), y - 0.145, max(x, xs[0]), y + 0.145)
                xs = [x]
            for x in xs:
                pad("m1", x, y, 0.29, 0.32)
                via(x, y, 1, 2)
            x_strap = snap(xs[0] if single else (min(xs) - 0.75) if side < 0 else (max(xs) + 0.75)) + NUDGE.get((self.name, term), 0)
            x1, x2 = min(xs + [x_strap]), max(xs + [x_strap])
            if term == "s" and self.s == self.b:          # the ring is tied through the source bar
                x1 = min(x1, self.ring_tab(y, 0.6))
                via(x1, y, 1, 2)
            rect("m2", x1 - 0.16, y - 0.16, x2 + 0.16, y + 0.16)
            via(x_strap, y, 2, 3)
            terminals[tnet + "#" + term] = (x_strap, y)
        # Gate: a met1 bar over the real fingers' contacts on each side that has them.
        fx = [self.fingers[k] for k in range(dum, len(self.fingers) - dum)]
        xg = snap(sum(fx) / len(fx)) + NUDGE.get((self.name, "g"), 0)
        ends = []
        for upper in (True, False):
            gp = [p for p in self.pads if (p.bottom >= self.diff.top) == upper and min(fx) - 0.1 < p.center().x < max(fx) + 0.1]
            if not gp:
                continue
            yb = gp[0].bottom if upper else gp[0].top - 0.32
            rect("m1", min(p.left for p in gp), yb, max(p.right for p in gp), yb + 0.32)
            ends.append((yb + 0.16, all(p.bottom >= self.diff.top for p in gp) or all(p.top <= self.diff.bottom for p in gp)))
        # Where every finger has contacts on both sides, the bar facing the channel is the gate's
        # terminal; with alternating contacts (l < 0.26) both bars are, joined in met3 by the strap.
        both = self.l >= 0.26
        ys = [y for y, _ in ends]
        yg = max(ys) if self.facing > 0 else min(ys)
        for y, _ in ends:
            if y == yg or not both:
                via(xg, y, 1, 3)
        if not both:
            rect("m3", xg - STUB / 2, min(ys) - 0.2, xg + STUB / 2, max(ys) + 0.2)
            yg = min(ys) if self.facing > 0 else max(ys)
        terminals[self.g + "#g"] = (xg, yg)
        # Dummies: gate contact joined in met1 to the dummy's outer stripe, whose net it then takes.
        for k in list(range(dum)) + list(range(len(self.fingers) - dum, len(self.fingers))):
            f = self.fingers[k]
            outer = self.stripes[k] if k < dum else self.stripes[k + 1]
            p = min((p for p in self.pads if abs(p.center().x - f) < 0.1), key=lambda p: p.bottom)
            rect("m1", min(outer.left, p.left), p.bottom, max(outer.right, p.right), p.top)
            rect("m1", outer.left, min(outer.bottom, p.bottom), outer.right, max(outer.top, p.top))
        if self.s != self.b:                              # the ring's own strap, near the channel
            yt = self.ring.bottom + 0.6 if self.facing < 0 else self.ring.top - 0.6
            xt = self.ring_tab(yt, 0.95 + NUDGE.get((self.name, "b"), 0))
            via(xt, yt, 1, 3)
            terminals[self.b + "#b"] = (xt, yt)
        self.terminals = terminals

    def ring_tab(self, y, out):
        """An mcon on the ring's left side at height y and a met1 tab reaching out to x = ring - out."""
        xr = self.ring.left + 0.085
        rect("mcon", xr - 0.085, snap(y) - 0.085, xr + 0.085, snap(y) + 0.085)
        rect("m1", snap(self.ring.left - out) - 0.16, snap(y) - 0.145, xr + 0.115, snap(y) + 0.145)
        return snap(self.ring.left - out)


def centroid(names):
    """Centroid (x) of the placed real fingers of devices NAMES, each finger weighted by its width."""
    f = [(x, devices[n].w) for n in names for x in devices[n].fingers[devices[n].dum:len(devices[n].fingers) - devices[n].dum]]
    return sum(x * w for x, w in f) / sum(w for _, w in f)


def centred(group):
    """Left edges (from the group's left) and width of a row item: one device, or a common-centroid
    group (middle devices side by side, then each pair of halves around them; the half with fewer
    fingers is pushed out until the pair's finger centroid falls on the middle's)."""
    mid, *halves = group
    xs, x = {}, 0.0
    for name in mid:
        xs[name] = x
        x += devices[name].width + GAP
    lo, hi = 0.0, x - GAP
    weight = lambda ns: sum(devices[n].w * devices[n].nf for n in ns)
    cen = lambda ns: sum(devices[n].w * devices[n].nf * (xs[n] + devices[n].cx0) for n in ns) / weight(ns)
    c = cen(mid)
    for a, b in halves:
        xs[a], xs[b] = lo - GAP - devices[a].width, hi + GAP
        err = cen([a, b]) - c
        if err > 0:
            xs[a] -= err * weight([a, b]) / weight([a])
        else:
            xs[b] -= err * weight([a, b]) / weight([b])
        lo, hi = xs[a], xs[b] + devices[b].width
    return {n: snap(v - lo) for n, v in xs.items()}, hi - lo


def place_row(items, y_edge, facing, x):
    """Place a row from x; its rings' edges nearest the channel at y_edge, a group's diffusions on one
    centre line, a stack's devices one beyond the other. Returns the row's right end."""
    for item in items:
        if isinstance(item, list):   # a stack: the first device at the channel, each next one beyond it
            y = y_edge
            for name in item:
                d = devices[name]
                d.outer = y != y_edge
                d.place(x, y if facing < 0 else y - d.height, facing)
                y -= facing * (d.height + GAP)
            x += max(devices[n].width for n in item) + GAP
            continue
        group = item if isinstance(item, tuple) else ([item],)
        xs, width = centred(group)
        ds = [devices[n] for n in xs]
        yc = y_edge + max(d.dc0 for d in ds) if facing < 0 else y_edge - max(d.height - d.dc0 for d in ds)
        for n, dx in xs.items():
            devices[n].place(x + dx, yc - devices[n].dc0, facing)
        if len(group) > 1:   # each member's (or pair's) centroid from the middle's, for the record
            c = centroid(group[0])
            print("centroid offsets from the middle, um:", ", ".join(
                f"{'+'.join(m)} {centroid(m) - c:+.3f}" for m in [[n] for n in group[0]] + [list(h) for h in group[1:]]))
        x += width + GAP
    return x


def strap(x, y_from, net, lay="m3", width=STUB, who=""):
    """A straight vertical strap from a terminal (via already there) to its net's track."""
    x = snap(x)
    yt = track_y[net]
    lo = 3 if lay == "m3" else 4
    if lay == "m4":   # from the terminal's met3 pad up
        via(x, y_from, 3, 4)
    rect(lay, x - width / 2, min(y_from, yt) - 0.2, x + width / 2, max(y_from, yt) + 0.2)
    via(x, yt, 2, lo)
    straps.append((lay, x, min(y_from, yt) - 0.2, max(y_from, yt) + 0.2, width / 2, net, who))
    if lay == "m4":   # its met3 pad at the track
        straps.append(("m3", x, yt - 0.25, yt + 0.25, 0.25, net, who))
    track_x[net] = (min(track_x[net][0], x), max(track_x[net][1], x))


def check_straps():
    """Straps on one layer must keep the metal's spacing (0.3 um) where they run side by side, unless
    they are of one net, on one line and overlap."""
    bad = []
    for i, (la, x, a1, a2, h, n, wa) in enumerate(straps):
        for lb, xb, b1, b2, hb, nb, wb in straps[i + 1:]:
            near = a1 < b2 + 0.3 and b1 < a2 + 0.3 and abs(x - xb) < h + hb + 0.3
            if la == lb and near and (n != nb or abs(x - xb) > 1e-6 or a1 > b2 or b1 > a2):
                bad.append(f"straps of {n} ({wa}) and {nb} ({wb}) on {la} collide at x = {x:.2f} / {xb:.2f}")
    if bad:
        raise SystemExit("\n".join(bad))


if __name__ == "__main__":
    if os.environ.get("RV_CORE_REUSE") is None:
        generate()
    devices = {name: Mos(name) for name in MOS}
    # Channel: tracks from y = 0 upward.
    track_y, y = {}, 0.0
    for lane, w in TRACKS:
        for net in lane.split("|"):
            track_y[net] = y + w / 2
        y += w + TRACK_GAP
    ch_top = y - TRACK_GAP
    track_w = {net: w for lane, w in TRACKS for net in lane.split("|")}
    track_x = {net: (1e9, -1e9) for net in track_w}
    # Rows: top row above the channel (straps go down), bottom row below it (straps go up).
    x0 = 2 * CC_UNIT + 8
    xt = place_row(TOP, ch_top + 1.5, -1, x0)
    xb = place_row(BOTTOM, -1.5, +1, x0)
    xq = max(xt, xb)
    for (a, b) in zip(*QUAD):
        devices[a].place(xq, ch_top + 1.5, -1)
        devices[b].place(xq, -1.5 - devices[b].height, +1)
        xq += max(devices[a].width, devices[b].width) + GAP
    for d in devices.values():
        for key, (x, y) in d.terminals.items():
            strap(x, y, key.split("#")[0], lay="m4" if d.outer else "m3", who=d.name)
    # The resistors lie on their sides in the channel, under the wide track of their quiet end (XRC
    # under VDD, XRNF under VSS, which shields NBF from the tracks above): the head under its own
    # track joins it by a via1, the other head rises in met1 to its track.
    for name, stretch, under, nets, x_left in (("XRC", 1.0 - 0.69, "VDD", ("VDD", "RCB"), X_XRC),
                                               ("XRNF", 0.0, "VSS", ("NB", "NBF"), X_XRNF)):
        res = load(name, stretch)
        bb = res.dbbox()
        vx, vy = snap(x0 + x_left + bb.top), snap(track_y[under] - bb.center().x)
        top.insert(db.DCellInstArray(res.cell_index(), db.DTrans(db.DTrans.R90, db.DVector(vx, vy))))
        for head, net in zip(sorted(boxes(res, "m1"), key=lambda h: -h.center().y), nets):
            x, y = snap(vx - head.center().y), snap(vy + head.center().x)
            rect("m1", x - 0.15, min(y, track_y[net]) - 0.15, x + 0.15, max(y, track_y[net]) + 0.15)
            via(x, track_y[net], 1, 2)
            track_x[net] = (min(track_x[net][0], x), max(track_x[net][1], x))
        track_x[under] = (min(track_x[under][0], vx - bb.top), max(track_x[under][1], vx - bb.bottom))
    # Cc: four units of 25.7 x 25.7 in two columns; the left column is mirrored so that both
    # columns' bottom-plate contacts lie on the outer sides, and one met4 plate joins the four top
    # plates (CX) while one met3 plate joins the bottom plates (OUT). The rows are 27.2 apart so
    # that the CX tab passes between the right column's bottom-plate contacts. Cc's top is level
    # with the top row's; the tab drops in met4 to the CX track.
    cc = load("CC")
    x_tab = x0 - 3.0
    cxr = x_tab - 1.0 - 13.78
    cxl, cy = cxr - 28.1, max(d.ring.top for d in devices.values()) - 13.6 - 13.05
    for cx, mirror in ((cxl, True), (cxr, False)):
        for dy in (-13.6, 13.6):
            top.insert(db.DCellInstArray(cc.cell_index(), db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, db.DVector(cx, cy + dy))))
    rect("m3", cxl - 13.78, cy - 13.6 - 13.05, cxr + 13.78, cy + 13.6 + 13.05)
    rect("m4", cxl - 11.925, cy - 13.6 - 12.655, cxr + 11.925, cy + 13.6 + 12.655)
    rect("m4", cxr + 11.0, cy - 0.3, x_tab + 0.3, cy + 0.3)
    rect("m4", x_tab - 0.3, track_y["CX"] - 0.3, x_tab + 0.3, cy + 0.3)
    via(x_tab, track_y["CX"], 2, 4)
    track_x["CX"] = (x_tab, track_x["CX"][1])
    via(cxr + 13.28, track_y["OUT"], 2, 3)
    track_x["OUT"] = (cxr + 13.28, track_x["OUT"][1])
    check_straps()
    if os.environ.get("RV_CORE_STRAPS"):
        for st in sorted(straps, key=lambda t: t[1]):
            print(*st)
    for net in PORTS:   # a port that no device uses (PB, LPMB) gets a short stub for its label
        if track_x[net][0] > track_x[net][1]:
            track_x[net] = (x0, x0 + 1.0)
    if os.environ.get("RV_CORE_SPANS"):
        for net, (a, b) in sorted(track_x.items(), key=lambda t: t[1]):
            print(f"{net:6s} {a - x0:8.2f} {b - x0:8.2f}")
    # Tracks, each from its leftmost to its rightmost strap.
    for lane, _ in TRACKS:   # nets that share a lane keep apart along it
        spans = sorted(track_x[n] for n in lane.split("|"))
        if any(a[1] + 1.0 > b[0] for a, b in zip(spans, spans[1:])):
            raise SystemExit(f"the tracks of lane {lane} overlap: {spans}")
    for net, w in track_w.items():
        x1, x2 = track_x[net]
        rect("m2", x1 - 0.3, track_y[net] - w / 2, x2 + 0.3, track_y[net] + w / 2)
    # Ports: a label on each port's track, at its left end, in the top cell.
    for net in PORTS:
        x = track_x[net][0]
        pad("m2pin", x, track_y[net], 0.3)
        top.shapes(layer["m2txt"]).insert(db.Text(net, db.Trans(um(x), um(track_y[net]))))
    ly.write(GDS)
    bb = top.dbbox()
    print(f"wrote {GDS}: {bb.width():.1f} x {bb.height():.1f} um, {bb.area():.0f} um2")
