#!/usr/bin/env python3
"""Draws wz_opamp_out (cells/wz_opamp_out.sp) on IHP SG13G2 and writes build/gds/wz_opamp_out.gds.

Drawn in the manner of layout/wz_opamp_core.py: every device comes from the kit's PCells (library
SG13_dev), made through KLayout one at a time and read into gdstk; this script places them and
draws the gate straps, taps, wells, the compensation's plates and the wiring.

Floorplan, bottom to top; the left column is mirrored about the vertical axis x = 0:
  row S  the folding sinks MS1 (A, FP) and MS2 (B, FM) interdigitated ABBAABBA, four pieces of
         two fingers a side, with a one-finger dummy at each end (gates, sources, drains on VSS);
         substrate ties below and above
  row N  the NMOS cascodes MNC1 | MNC2 mirrored about x = 0; the output device MO at the right
         end, beside the compensation column
  row P  in one VDD well: the mirror's sources MPS1 (A, PC1) and MPS2 (B, PC2) interdigitated
         ABBA with an end dummy each side (on VDD), between the PMOS cascodes MPC1 | MPC2,
         mirrored about x = 0
  row L  in the same well: the output stage's PMOS load MPL, two pieces of 20 fingers
  right  the compensation column, the lower plate beside the output device MO: Cc as two
         cap_cmim plates (MIM.g allows 5625 um^2 a device) with their bottom plates (Metal5)
         joined on OUT, and Rz in rppd below them, its top end on the plates' top (TopMetal1)
         through a via stack (node CZ)
Wiring: Metal1 in the devices; each device terminal is a Metal2 bar across its device; Metal3
runs vertically from a bar to its net's Metal4 track. Every port is labelled on its Metal4 track.
Assembly grid (doc/interfaces.rst, step 5b): the rows are drawn about x = 0 from the ties at
y = 0, every track on a whole grid track (kit.grid_y); at the end the drawing moves so that the
outline's lower left is (0, 0), each port track on y = 1 + 2 k um runs to x = 0 with its pin over
the first 2 um, VDD and VSS 2 um wide (kit.to_grid, kit.grid_ports).

Cc's bottom plate is on OUT, not on the Rz side (CZ): the Metal5 plate under 2 x 66 x 66 um
carries about 0.1 pF to the substrate (OUT to VSS 89 fF in the extraction, with OUT's wiring).
On OUT that is half a percent of the 20 pF load, and OUT is the low-impedance node that the
output stage drives, so a substrate disturbance coupled through the plate is held by the loop.
On CZ it would sit behind Rz on X, the high-impedance first-stage output (73 fF of wiring in
all): it would add to X's capacitance, make a pole with Rz near the nulling zero, and couple the
substrate into the node that the whole gain follows.

Usage: python layout/wz_opamp_out.py [OUT.gds]   (needs gdstk and klayout: build/venv/bin/python)
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402  (the assembly grid's helpers: trk, grid_ports, outline, write_leaf)

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KPY = f"{PDK}/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KPY, f"{KPY}/pycell4klayout-api/source/python"]
import klayout.db as kdb  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

TOP = "wz_opamp_out"
# GDS layers (layer, datatype)
ACTIV, GATPOLY, CONT, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, M5, TOPVIA1, TM1, MIM = (66, 0), (67, 0), (125, 0), (126, 0), (36, 0)
NWELL, TGO = (31, 0), (44, 0)
M4PIN, M4TXT = (50, 2), (50, 25)

VIA = 0.19          # Via1..Via4 side
TV1 = 0.42          # TopVia1 side
STUB_W = 0.40       # Metal3 stub width
TRACK_W = 0.60      # Metal4 track width
M3_GAP = 0.30       # Metal3 spacing kept between stubs (rule 0.21)

# ---------------------------------------------------------------------------------------------
# PCells through KLayout, one at a time, each flattened into one gdstk cell without its texts
_pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key in _pcells:
        return _pcells[key]
    ly = kdb.Layout()
    ly.dbu = 0.001
    tag = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
    top = ly.create_cell(tag)
    var = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if var is None:
        raise SystemExit(f"the kit has no PCell {name}")
    top.insert(kdb.CellInstArray(var.cell_index(), kdb.Trans()))
    top.flatten(True)
    for li in ly.layer_indexes():
        shapes = top.shapes(li)
        for s in list(shapes.each()):
            if s.is_text():
                shapes.erase(s)
    path = os.path.join(BUILD_TMP, tag + ".gds")
    ly.write(path)
    lib = gdstk.read_gds(path)
    cell = [c for c in lib.cells if c.name == tag][0]
    _pcells[key] = cell
    return cell


def snap(v):
    """To the kit's 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def square(cell, layer, cx, cy, side):
    cx, cy = snap(cx), snap(cy)
    rect(cell, layer, cx - side / 2, cy - side / 2, cx + side / 2, cy + side / 2)


def shapes_on(c, layer):
    """Bounding boxes of c's polygons on layer, in c's coordinates."""
    out = []
    for p in c.polygons:
        if (p.layer, p.datatype) == layer:
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append((x0, y0, x1, y1))
    return out


def act_width(kind, w, l, ng):
    """Width of a MOS PCell's active area (x), read from the PCell itself."""
    c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    return max(b[2] for b in shapes_on(c, ACTIV))


# ---------------------------------------------------------------------------------------------
class Block:
    def __init__(self):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell(TOP)
        self.terms = []      # (net, x0, x1, y) Metal2 bars that stubs may land on
        self.tracks = {}     # net -> y of its Metal4 track
        self.stubs = []      # (net, x, ylo, yhi) Metal3
        self.ends = {}       # net -> x up to which its Metal4 track must run (off-track landings)

    def place(self, c, x, y):
        self.top.add(gdstk.Reference(c, (x, y)))
        if c not in self.lib.cells:
            self.lib.add(c)

    # -- a MOS from the PCell: gate strap above its fingers, S and D bars in Metal2 ------------
    def mos(self, kind, x, y, w, l, ng, s, d, g, bars):
        """Place kind (nmosHV or pmosHV; w, l total width and length in um) with its active area's
        lower left at (x, y). s, d, g: nets (even strips are sources). bars: (yS, yD) heights of
        the Metal2 bars above y. Returns the device's (x0, x1, y0, y1) area, strips, fingers."""
        c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.place(c, x, y)
        act = shapes_on(c, ACTIV)
        ax1 = max(b[2] for b in act)
        h = max(b[3] for b in act)
        strips = sorted((b for b in shapes_on(c, M1) if b[3] - b[1] > h / 2), key=lambda b: b[0])
        fingers = sorted((b for b in shapes_on(c, GATPOLY) if b[3] - b[1] > h / 2), key=lambda b: b[0])
        assert len(strips) == ng + 1 and len(fingers) == ng, (len(strips), len(fingers))
        top = y + h
        # gate strap: poly bar over the finger ends, one contact a finger, Metal1 and Metal2 bars
        gx0, gx1 = x + fingers[0][0], x + fingers[-1][2]
        rect(self.top, GATPOLY, gx0, top + 0.10, gx1, top + 0.66)
        for f in fingers:
            square(self.top, CONT, x + (f[0] + f[2]) / 2, top + 0.45, 0.16)
        rect(self.top, M1, gx0, top + 0.30, gx1, top + 1.00)
        rect(self.top, M2, gx0, top + 0.50, gx1, top + 1.00)
        for f in fingers[:: max(1, ng // 4)] + [fingers[-1]]:
            square(self.top, VIA1, x + (f[0] + f[2]) / 2, top + 0.75, VIA)
        self.terms.append((g, gx0, gx1, top + 0.75))
        # source and drain bars across the device, one via a strip
        sx0, sx1 = x + strips[0][0] - 0.1, x + strips[-1][2] + 0.1
        for k, (net, yb) in enumerate(((s, bars[0]), (d, bars[1]))):
            rect(self.top, M2, sx0, y + yb - 0.25, sx1, y + yb + 0.25)
            for i, st in enumerate(strips):
                if i % 2 == k:
                    cx = x + (st[0] + st[2]) / 2
                    rect(self.top, M1, cx - 0.145, y + yb - 0.25, cx + 0.145, y + yb + 0.25)
                    square(self.top, VIA1, cx, y + yb, VIA)
            self.terms.append((net, sx0, sx1, y + yb))
        return (x, x + ax1, y, top), strips, fingers

    def dummy(self, kind, x, y, w, l, ng, net, bars):
        """A dummy: its gate strap joined to its outer strips in Metal1, every terminal on net."""
        area, strips, fingers = self.mos(kind, x, y, w, l, ng, net, net, net, bars)
        top = area[3]
        rect(self.top, M1, x + strips[0][0], top + 0.30, x + strips[-1][2], top + 1.00)
        for st in (strips[0], strips[-1]):
            rect(self.top, M1, x + st[0], top - 0.5, x + st[2], top + 1.0)
        return area

    # -- taps --------------------------------------------------------------------------------
    def ntap(self, x0, x1, y, net):
        """An n-tap strip 1 um high (NBL.a) from x0 to x1, bottom at y, on net through Metal2."""
        self._tap("ntap1", 0.08, x0, x1, y, net)

    def ptap(self, x0, x1, y, net):
        """A substrate-tap strip, drawn as the n-tap is, with its Metal2 0.2 um in from its ends."""
        self._tap("ptap1", 0.2, x0, x1, y, net)

    def _tap(self, name, inset, x0, x1, y, net):
        c = pcell(name, w=f"{round(x1 - x0, 2)}u", l="1u")
        self.place(c, x0, y)
        rect(self.top, M2, x0 + inset, y + 0.25, x1 - inset, y + 0.75)
        n = max(2, int((x1 - x0) / 4))
        for i in range(n):
            square(self.top, VIA1, x0 + 0.5 + i * (x1 - x0 - 1.0) / (n - 1), y + 0.5, VIA)
        self.terms.append((net, x0 + inset, x1 - inset, y + 0.5))

    def well(self, x0, y0, x1, y1):
        rect(self.top, NWELL, x0, y0, x1, y1)
        rect(self.top, TGO, x0, y0, x1, y1)

    # -- wiring: a Metal3 stub from each bar to its net's Metal4 track --------------------------
    def free(self, x, ylo, yhi):
        for n, sx, lo, hi in self.stubs:
            if abs(sx - x) < STUB_W + M3_GAP and lo < yhi + M3_GAP and ylo < hi + M3_GAP:
                return False
        return True

    def route(self, xmin, xmax):
        spans = {}
        # the shortest bars first: a long bar can move its stub where a short one cannot
        for net, x0, x1, yb in sorted(self.terms, key=lambda t: t[2] - t[1]):
            if net not in self.tracks:
                raise SystemExit(f"no track for net {net}")
            yt = self.tracks[net]
            ylo, yhi = min(yb, yt) - 0.2, max(yb, yt) + 0.2
            lo, hi = x0 + 0.3, x1 - 0.3
            mid = (lo + hi) / 2
            cands = sorted({round(lo + k * 0.05, 3) for k in range(int((hi - lo) / 0.05) + 1)}, key=lambda v: abs(v - mid))
            x = next((c for c in cands if self.free(c, ylo, yhi)), None)
            if x is None:
                raise SystemExit(f"no room for a Metal3 stub of {net} at bar y={yb:.2f} x={x0:.2f}..{x1:.2f}")
            self.stubs.append((net, x, ylo, yhi))
            rect(self.top, M3, x - STUB_W / 2, ylo, x + STUB_W / 2, yhi)
            square(self.top, VIA2, x, yb, VIA)
            square(self.top, VIA3, x, yt, VIA)
            a, b = spans.get(net, (x, x))
            spans[net] = (min(a, x), max(b, x))
        for net, yt in self.tracks.items():
            a, b = spans.get(net, (0, 0))
            if net in self.ends:
                a, b = min(a, self.ends[net]), max(b, self.ends[net])
            if net in PORTS:
                a, b = min(a, xmin), max(b, xmax)
            rect(self.top, M4, a - 0.5, yt - TRACK_W / 2, b + 0.5, yt + TRACK_W / 2)
            if net in PORTS:
                rect(self.top, M4PIN, xmin, yt - TRACK_W / 2, xmin + 2.0, yt + TRACK_W / 2)
                self.top.add(gdstk.Label(net, (xmin + 1.0, yt), layer=M4TXT[0], texttype=M4TXT[1]))


PORTS = ["VDD", "VSS", "FP", "FM", "OUT", "VBP", "VBPC", "VBNC", "VBN"]
WM = 0.8            # a well's margin around its taps (NW.e1 0.62), one rectangle a well
GAP = 1.0           # active to active between pieces in one row

# device sizes (cells/wz_opamp_out.sp): total W and L in um, fingers; a sink or mirror source
# is drawn as pieces of two fingers, which LVS merges back into the schematic's one device
SINK = dict(w=270, l=6, ng=8, pieces=4)
MPS = dict(w=110, l=4, ng=4, pieces=2)
MNC = dict(w=200, l=2, ng=8)   # L = 2 um (D34): the cascodes hold FM against D1, which follows VDD
MPC = dict(w=200, l=1, ng=8)
MO = dict(w=150, l=1, ng=6)
MPL = dict(w=1280, l=4, ng=40, pieces=2)
CC_SIDE = 66      # each of the two cap_cmim plates, um (schematic XCC1, XCC2)
RZ = dict(w=2, l=10)  # rppd, b = 0


def build():
    k = Block()
    N, P = "nmosHV", "pmosHV"

    # ---- row S: the folding sinks, ABBAABBA with one-finger end dummies --------------------
    pw = SINK["w"] / SINK["pieces"]                      # a piece of two fingers
    fw = pw / 2                                          # a finger
    wpiece = act_width(N, pw, SINK["l"], 2)
    wdum = act_width(N, fw, SINK["l"], 1)
    order = "ABBAABBA"
    total_s = 2 * wdum + len(order) * wpiece + (len(order) + 1) * GAP
    yS = 2.5
    hS = fw
    x = -total_s / 2
    k.dummy(N, x, yS, fw, SINK["l"], 1, "VSS", bars=(hS * 0.3, hS * 0.7))
    x += wdum + GAP
    for p in order:
        d = "FP" if p == "A" else "FM"
        k.mos(N, x, yS, pw, SINK["l"], 2, "VSS", d, "VBN", bars=(hS * 0.3, hS * 0.7))
        x += wpiece + GAP
    k.dummy(N, x, yS, fw, SINK["l"], 1, "VSS", bars=(hS * 0.3, hS * 0.7))
    topS = yS + hS
    rect(k.top, TGO, -total_s / 2 - 0.6, yS - 0.6, total_s / 2 + 0.6, topS + 1.3)
    k.ptap(-total_s / 2, total_s / 2, yS - 2.5, "VSS")
    k.ptap(-total_s / 2, total_s / 2, topS + 2.0, "VSS")
    xl = total_s / 2                                     # the left column's half width, so far

    # ---- band A: VSS, VBN, FP, FM --------------------------------------------------------
    yA = topS + 4.2
    for i, n in enumerate(["VSS", "VBN", "FP", "FM"]):
        k.tracks[n] = kit.grid_y(k, yA, i)

    # ---- row N: MNC1 | MNC2 mirrored about x = 0, MO at the right end -----------------------
    yN = yA + 4 * 1.2 + 3.0
    hN = MNC["w"] / MNC["ng"]
    wnc = act_width(N, MNC["w"], MNC["l"], MNC["ng"])
    wo = act_width(N, MO["w"], MO["l"], MO["ng"])
    # an even finger count makes a device symmetric (S D S D S), so the copy placed across the
    # axis is the mirror image of the other: the two sides see the same surroundings
    half = 6.0
    k.mos(N, -half - wnc, yN, MNC["w"], MNC["l"], MNC["ng"], "FP", "X", "VBNC", bars=(hN * 0.3, hN * 0.7))
    k.mos(N, half, yN, MNC["w"], MNC["l"], MNC["ng"], "FM", "D1", "VBNC", bars=(hN * 0.3, hN * 0.7))
    xo = xl - wo
    k.mos(N, xo, yN, MO["w"], MO["l"], MO["ng"], "VSS", "OUT", "X", bars=(hN * 0.3, hN * 0.7))
    topN = yN + hN
    rect(k.top, TGO, -half - wnc - 0.6, yN - 0.6, half + wnc + 0.6, topN + 1.3)
    rect(k.top, TGO, xo - 0.6, yN - 0.6, xo + wo + 0.6, topN + 1.3)
    k.ptap(-xl, xl, yN - 2.5, "VSS")
    k.ptap(-xl, xl, topN + 2.0, "VSS")

    # ---- band B: VBNC, X, D1, OUT ----------------------------------------------------------
    yB = topN + 4.2
    for i, n in enumerate(["VBNC", "X", "D1", "OUT"]):
        k.tracks[n] = kit.grid_y(k, yB, i)
    topB = yB + 3 * 1.2

    # ---- rows P and L in one VDD well ------------------------------------------------------
    yP = topB + 5.0
    ppw = MPS["w"] / MPS["pieces"]
    pfw = ppw / 2
    wpp = act_width(P, ppw, MPS["l"], 2)
    wpd = act_width(P, pfw, MPS["l"], 1)
    wpc = act_width(P, MPC["w"], MPC["l"], MPC["ng"])
    hP = pfw
    hC = MPC["w"] / MPC["ng"]
    order_p = "ABBA"
    total_p = 2 * wpd + len(order_p) * wpp + (len(order_p) + 1) * GAP
    x = -total_p / 2
    k.dummy(P, x, yP, pfw, MPS["l"], 1, "VDD", bars=(hP * 0.3, hP * 0.7))
    x += wpd + GAP
    for p in order_p:
        d = "PC1" if p == "A" else "PC2"
        k.mos(P, x, yP, ppw, MPS["l"], 2, "VDD", d, "D1", bars=(hP * 0.3, hP * 0.7))
        x += wpp + GAP
    k.dummy(P, x, yP, pfw, MPS["l"], 1, "VDD", bars=(hP * 0.3, hP * 0.7))
    xc = total_p / 2 + 3.0
    k.mos(P, -xc - wpc, yP, MPC["w"], MPC["l"], MPC["ng"], "PC1", "X", "VBPC", bars=(hC * 0.3, hC * 0.7))
    k.mos(P, xc, yP, MPC["w"], MPC["l"], MPC["ng"], "PC2", "D1", "VBPC", bars=(hC * 0.3, hC * 0.7))
    topP = yP + max(hP, hC)
    # band C between the rows: PC1, PC2, VBPC
    yC = topP + 3.2
    for i, n in enumerate(["PC1", "PC2", "VBPC"]):
        k.tracks[n] = kit.grid_y(k, yC, i)
    # MPL in two pieces of 20 fingers, one above the other, each between n-taps: a finger of
    # 40 um left the middle of its P+ 21 um from a tie (LU.a 20 um); 32 um fingers leave 17
    yL = yC + 3 * 1.2 + 2.6
    lw = MPL["w"] / MPL["pieces"]
    lng = MPL["ng"] // MPL["pieces"]
    hL = lw / lng
    wl = act_width(P, lw, MPL["l"], lng)
    ntaps = [yP - 2.0, topP + 1.6, yL - 2.0]
    for i in range(MPL["pieces"]):
        k.mos(P, -wl / 2, yL, lw, MPL["l"], lng, "VDD", "OUT", "VBP", bars=(hL * 0.3, hL * 0.7))
        topL = yL + hL
        ntaps.append(topL + 1.6)          # the tie above one piece is the tie below the next
        yL = topL + 1.6 + 1.0 + 2.0
    wx = max(wl / 2, xc + wpc) + 0.3
    for y in ntaps:
        k.ntap(-wx, wx, y, "VDD")
    k.well(-wx - WM, yP - 2.0 - WM, wx + WM, topL + 2.6 + WM)
    xl = max(xl, wx + WM)

    # ---- band D above the well: VDD, VBP ---------------------------------------------------
    yD = topL + 2.6 + WM + 1.5
    for i, n in enumerate(["VDD", "VBP"]):
        k.tracks[n] = kit.grid_y(k, yD, i)

    # ---- the compensation column: Rz at the bottom, the two Cc plates above it, the lower one
    #      beside the output device MO ------------------------------------------------------
    xR = xl + 8.0       # the 8 um gap holds Rz's X stub and the OUT tab of the bottom plates
    # Rz (rppd w = 2 um, b = 0) with a substrate tie below it; bottom end X, top end CZ
    xz = xR + 1.0
    yz = yS + 1.0
    rz = pcell("rppd", w=f"{RZ['w']}u", l=f"{RZ['l']}u", b="0")
    k.place(rz, xz, yz)
    # Metal1 pads of the PCell: (0.02..1.98, -0.43..-0.13) and (.., l + 0.13..l + 0.43)
    lo = (yz - 0.43, yz - 0.13)
    hi = (yz + RZ["l"] + 0.13, yz + RZ["l"] + 0.43)
    k.ptap(xz - 5.0, xz + RZ["w"] + 3.0, yz - 3.5, "VSS")
    # X: a Metal2 bar over the bottom pad that runs 4 um to the left, so that its stub rises in
    # the gap left of the plates, clear of the CZ via stack on the top pad
    rect(k.top, M2, xz - 4.0, lo[0] - 0.1, xz + RZ["w"] - 0.02, lo[1] + 0.1)
    for dx in (0.79, 1.21):
        square(k.top, VIA1, xz + dx, (lo[0] + lo[1]) / 2, VIA)
    k.terms.append(("X", xz - 4.0, xz - 1.4, (lo[0] + lo[1]) / 2))
    # CZ: the top pad up through Via1..Via4 and TopVia1 to a TopMetal1 strap into the plates
    yh = (hi[0] + hi[1]) / 2
    xs = xz + RZ["w"] / 2
    rect(k.top, M2, xz - 0.1, hi[0] - 0.1, xz + RZ["w"] + 0.1, hi[1] + 0.1)
    for dx in (0.55, 1.45):
        square(k.top, VIA1, xz + dx, yh, VIA)
    square(k.top, VIA2, xs, yh, VIA)
    square(k.top, M3, xs, yh, 0.6)
    square(k.top, VIA3, xs, yh, VIA)
    square(k.top, M4, xs, yh, 0.6)
    square(k.top, VIA4, xs, yh, VIA)
    square(k.top, M5, xs, yh, 1.6)
    square(k.top, TOPVIA1, xs, yh, TV1)
    k.stubs.append(("CZ", xs, yh - 0.5, yh + 0.5))
    # Cc: two cap_cmim plates stacked, 2 um apart (MIM.b 0.6), the Metal5 of the stack 2 um
    # above the via stack's Metal5 (M5.b 0.21)
    yM = yh + 0.8 + 2.0 + 0.6
    cm = pcell("cmim", w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")
    tm = shapes_on(cm, TM1)[0]
    ys = [yM, yM + CC_SIDE + 2.0]
    for y in ys:
        k.place(cm, xR, y)
    # the bottom plates (Metal5, 0.6 um around each MIM) joined into one OUT plate, with a tab
    # out to the left at the OUT track, where Via4s land it on Metal4
    rect(k.top, M5, xR - 0.6, yM - 0.6, xR + CC_SIDE + 0.6, ys[1] + CC_SIDE + 0.6)
    yo = k.tracks["OUT"]
    assert yM + 1.0 < yo < ys[1] + CC_SIDE - 1.0   # the tab lands on the joined plate
    rect(k.top, M5, xR - 6.5, yo - 0.8, xR, yo + 0.8)
    for i in range(4):
        square(k.top, VIA4, xR - 5.8 + i * 1.0, yo, VIA)
    k.ends["OUT"] = xR - 2.8
    # the top plates (TopMetal1) strapped together across the gap and down to the via stack
    rect(k.top, TM1, xs - 1.5, yM + tm[1], xs + 1.5, ys[1] + tm[3])
    rect(k.top, TM1, xs - 1.0, yh - 1.0, xs + 1.0, yM + tm[1] + 1.0)

    # ---- Metal4 tracks and the stubs, then onto the assembly grid (doc/interfaces.rst) ------
    xmin = -xl - 1.0
    xmax = xl + 1.0
    k.route(xmin, xmax)
    x0 = kit.to_grid(k, xmin - 0.5)
    kit.grid_ports(k, xmax - x0, PORTS, SUPPLIES)
    return k


SUPPLIES = ("VDD", "VSS")


def main():
    global BUILD_TMP
    out = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{TOP}.gds"
    BUILD_TMP = os.path.join(os.path.dirname(out) or ".", "pcells")   # this script's own pcell()
    kit.write_leaf(build, TOP)


BUILD_TMP = "build/gds/pcells"
if __name__ == "__main__":
    main()
