#!/usr/bin/env python3
"""Draws wz_comparator (cells/wz_comparator.sp) on IHP SG13G2 and writes build/gds/wz_comparator.gds.

Drawn in the manner of layout/wz_opamp_out.py with the helpers of layout/kit.py: every device
comes from the kit's PCells (library SG13_dev), made through KLayout one at a time and read into
gdstk; this script places them and draws the gate straps, taps, wells, the MIM plates' via stacks
and the wiring (a Metal2 bar on each terminal, a vertical Metal3 stub from each bar to its net's
horizontal Metal4 track).

Floorplan, left to right: the input capacitor CIP (cap_cmim 36 x 36 um) with its top plate's via
stack and the input resistor RIP (rppd, one straight piece); the StrongARM core, mirrored about
its vertical axis x = XA; RIM and CIM, the mirror images of RIP and CIP; the logic (buffers' loads:
SR latch, AOI, down-shifters) and the latch's two small MIMs.
The core, bottom to top:
  band 1 VSS (port), CLKH (port), TAIL; the tail switch XMT under the quad on the axis
  row Q  the input quad: dummy A1 B1 | B2 A2 dummy (A = XM1 on GP, B = XM2 on GM, each device in
         two halves of two 12 um fingers, so both devices have their centroid on the axis);
         substrate ties below and above
  band 2 VSS, GP, GM, VSS, NP, NQ, VSS: the gates kept from the drains by a VSS track
  row N  the cross-coupled NMOS XM3 | XM4 beside the axis, the buffers' NMOS XIMN | XIPN outside
  band 3 VSS, SM, OM, CLKH, OP, SP
  row P  in one VDD well: the cross-coupled PMOS XM5 | XM6, the precharge switches XR1 | XR2 and
         XR3 | XR4, the buffers' PMOS XIMP | XIPP, each pair mirrored about the axis
  band 4 OUTL, VDDL, RDYL, VDD, INP, INM (ports)
Every left device has its mirror image on the right: a one-finger device's copy has its source
and drain strips exchanged, so that the drain that faces the axis on one side faces it on the
other. Each pair's Metal3 stubs stand at mirrored x, and the two tracks of a pair (NP/NQ, GP/GM,
OM/OP, SM/SP, INP/INM) run over the same x range, so each side's wiring has the same length and
layers (Metal2 bars, Metal3 stubs, Metal4 tracks). The two tracks of a pair lie at different
heights, 1 to 2 um apart, so their stubs differ by that much Metal3 (the extraction's figures
are in doc/design_notes.rst, "wz_comparator drawn").
At the left edge two Metal3 risers join each net's tracks: CLKH (its port track in band 1 and
its track in band 3, which feeds the precharge gates) and VSS (the port track and the three
shields and the band-3 track).

Assembly grid (doc/interfaces.rst): outline from (0, 0), every port a Metal4 track on
y = 1 + 2k to x = 0 with its pin and label over the first 2 um, supplies 2 um wide.

Usage: python layout/wz_comparator.py [OUT.gds]   (needs gdstk and klayout: build/venv/bin/python)
A planted layout fault is a patch to this file (tests/faults/cmp_half_on_other_input.patch).
"""
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import (ACTIV, CONT, TGO, GATPOLY, M1, M2, M3, M4, M4PIN, M4TXT, M5, MIM, STUB_W, TM1,  # noqa: E402,F401
                 TOPVIA1, TRACK_W, TV1, VIA, VIA1, VIA2, VIA3, VIA4, Block, pcell, rect, shapes_on, snap, square)

TOP = "wz_comparator"
PORTS = ["VDD", "VSS", "VDDL", "INP", "INM", "CLKH", "OUTL", "RDYL"]
SUPPLIES = ["VDD", "VSS", "VDDL"]
SUPPLY_W = 2.0
# pairs of nets that are each other's mirror image: their tracks run over the same x range
PAIRS = [("NP", "NQ"), ("GP", "GM"), ("OM", "OP"), ("SM", "SP"), ("INP", "INM")]
XA = 66.5           # the core's axis
N, P = "nmosHV", "pmosHV"


def xm(x):
    """The mirror image of x about the core's axis."""
    return snap(2 * XA - x)


class Cmp(Block):
    def __init__(self):
        super().__init__(TOP, PORTS)
        self.pairs = []      # (left term index, right term index)
        self.extra = {}      # net -> [y of its other tracks]
        self.xends = {}      # net -> [x its track must reach]
        self.risers = []     # (x, ylo, yhi) Metal3 risers, with Via3 at each track they join
        self.prefer = {}     # term index -> the x near which its stub should stand

    # -- a MOS from the PCell, with bars below the device when it is too short for two --------
    def dev(self, kind, x, y, w, l, ng, s, d, g, ext=0.0, gate_term=True, only_s=False, swap=False):
        """kind at active lower left (x, y), w and l total in um. Even strips are s, odd ones d.
        A device 2 um tall or more has its source and drain bars across it, one lower shorter
        under 2 um has them below it (the strips' Metal1 run down to them). The source bar runs
        ext um further left, the drain bar ext um further right, so three stubs find room on a
        narrow device. swap exchanges the two bars' heights (a one-finger mirror image). The gate
        strap is at least 1.2 um wide. Returns (area, term indices, gate term)."""
        c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
        self.place(c, x, y)
        act = shapes_on(c, ACTIV)
        ax1 = max(b[2] for b in act)
        h = max(b[3] for b in act)
        strips = sorted((b for b in shapes_on(c, M1) if b[3] - b[1] > h / 2), key=lambda b: b[0])
        fingers = sorted((b for b in shapes_on(c, GATPOLY) if b[3] - b[1] > h / 2), key=lambda b: b[0])
        assert len(strips) == ng + 1 and len(fingers) == ng, (len(strips), len(fingers))
        top = y + h
        idx = []
        gx0, gx1 = x + fingers[0][0], x + fingers[-1][2]
        if gx1 - gx0 < 1.2:
            cx = (gx0 + gx1) / 2
            gx0, gx1 = cx - 0.6, cx + 0.6
        rect(self.top, GATPOLY, gx0, top + 0.10, gx1, top + 0.66)
        for f in fingers:
            square(self.top, CONT, x + (f[0] + f[2]) / 2, top + 0.45, 0.16)
        rect(self.top, M1, gx0, top + 0.30, gx1, top + 1.00)
        rect(self.top, M2, gx0, top + 0.50, gx1, top + 1.00)
        for f in fingers[:: max(1, ng // 4)] + [fingers[-1]]:
            square(self.top, VIA1, x + (f[0] + f[2]) / 2, top + 0.75, VIA)
        gterm = (g, gx0, gx1, top + 0.75)
        if gate_term and not only_s:
            self.terms.append(gterm)
            idx.append(len(self.terms) - 1)
        if h >= 2.0:
            bars = (h * 0.25, h * 0.75)
        else:
            bars = (-0.9, -1.7)
        if swap:
            bars = bars[::-1]
        sx0, sx1 = x + strips[0][0] - 0.1, x + strips[-1][2] + 0.1
        for k, (net, yb) in enumerate(((s, bars[0]), (d, bars[1]))):
            b0, b1 = (sx0 - ext, sx1) if k == 0 else (sx0, sx1 + ext)
            rect(self.top, M2, b0, y + yb - 0.25, b1, y + yb + 0.25)
            for i, st in enumerate(strips):
                if i % 2 == k:
                    cx = x + (st[0] + st[2]) / 2
                    if yb < 0:
                        rect(self.top, M1, cx - 0.145, y + yb - 0.25, cx + 0.145, y + 0.3)
                    else:
                        rect(self.top, M1, cx - 0.145, y + yb - 0.25, cx + 0.145, y + yb + 0.25)
                    square(self.top, VIA1, cx, y + yb, VIA)
            if not (only_s and k == 1):
                self.terms.append((net, b0, b1, y + yb))
                idx.append(len(self.terms) - 1)
        return (x, x + ax1, y, top), idx, gterm

    def pair(self, kind, xl, y, w, l, ng, left, right, ext=0.0):
        """A device at xl (its active's left edge) left of the axis and its mirror image right of
        it. left, right: (s, d, g) for each; with one finger the right device's strips run drain,
        source from the left, so pass right as (d, s, g) for a true mirror image."""
        wa = act_width(kind, w, l, ng)
        a, il, _ = self.dev(kind, xl, y, w, l, ng, *left, ext=ext)
        b, ir, _ = self.dev(kind, xm(xl) - wa, y, w, l, ng, *right, ext=ext, swap=(ng % 2 == 1))
        # a mirrored pair: terms in the order gate, source bar, drain bar on both sides; the right
        # device's even strips are the left's odd ones, so its bars pair crosswise
        self.pairs.append((il[0], ir[0]))
        if ng % 2 == 1:
            self.pairs.append((il[1], ir[2]))
            self.pairs.append((il[2], ir[1]))
        else:
            self.pairs.append((il[1], ir[1]))
            self.pairs.append((il[2], ir[2]))
        return a, b

    # -- a MIM: its bottom plate on Via4s to a track of bot, its top plate through TopVia1, a
    #    Metal5 island and Via4 to the track of top ------------------------------------------
    def mim(self, x, y, side, top, bot, yb, island, tm1_box, via4_x):
        """cap_cmim side x side, MIM lower left at (x, y). island: (xi, yi) centre of the top
        plate's via stack; tm1_box: the TopMetal1 strap from the plate to it; via4_x: x of the
        Via4s that land the bottom plate on bot's track."""
        c = pcell("cmim", w=f"{side}u", l=f"{side}u")
        self.place(c, x, y)
        xi, yi = island
        square(self.top, M5, xi, yi, 1.6)
        square(self.top, TOPVIA1, xi, yi, TV1)
        square(self.top, VIA4, xi, yi, VIA)
        rect(self.top, TM1, *tm1_box)
        self.xends.setdefault((top, self.tracks[top]), []).append(xi)
        for xv in via4_x:
            square(self.top, VIA4, xv, yb, VIA)
            self.xends.setdefault((bot, yb), []).append(xv)
        # the plate's Metal5 must cover the track where the Via4s land
        assert y - 0.6 + 0.3 < yb < y + side + 0.6 - 0.3, (top, bot, yb)
        assert abs(yi - self.tracks[top]) < 1e-6, (top, yi)

    # -- wiring ----------------------------------------------------------------------------
    def free(self, x, ylo, yhi, net=None):
        """No other stub within the Metal3 pitch; one of the same net may share the same x."""
        for n, sx, lo, hi in self.stubs:
            if n == net and abs(sx - x) < 1e-6:
                continue
            if abs(sx - x) < STUB_W + kit.M3_GAP and lo < yhi + kit.M3_GAP and ylo < hi + kit.M3_GAP:
                return False
        return True

    def stub_at(self, net, x, yb, yt):
        ylo, yhi = min(yb, yt) - 0.2, max(yb, yt) + 0.2
        self.stubs.append((net, x, ylo, yhi))
        rect(self.top, M3, x - STUB_W / 2, ylo, x + STUB_W / 2, yhi)
        square(self.top, VIA2, x, yb, VIA)
        square(self.top, VIA3, x, yt, VIA)

    def track_of(self, net, yb):
        ys = [self.tracks[net]] + self.extra.get(net, [])
        return min(ys, key=lambda v: abs(v - yb))

    def cands(self, x0, x1, net=None, near=None):
        """Stub positions on a bar from x0 to x1: first those of the same net's stubs already
        standing over the bar (they merge), then from the bar's middle (or near) outwards."""
        lo, hi = x0 + 0.3, x1 - 0.3
        mid = (lo + hi) / 2 if near is None else near
        same = sorted({sx for n, sx, _, _ in self.stubs if n == net and lo - 1e-6 <= sx <= hi + 1e-6}, key=lambda v: abs(v - mid))
        return same + sorted({snap(lo + k * 0.05) for k in range(int((hi - lo) / 0.05 + 1e-6) + 1)}, key=lambda v: abs(v - mid))

    def rng(self, net, yb):
        yt = self.track_of(net, yb)
        return yt, min(yb, yt) - 0.2, max(yb, yt) + 0.2

    def route_all(self, xmax):
        spans = {}

        def note(net, x):
            a, b = spans.get(net, (x, x))
            spans[net] = (min(a, x), max(b, x))

        for x, ylo, yhi, net in self.risers:
            self.stubs.append((net, x, ylo - 0.2, yhi + 0.2))
            rect(self.top, M3, x - STUB_W / 2, ylo - 0.2, x + STUB_W / 2, yhi + 0.2)
            for yt in [self.tracks[net]] + self.extra.get(net, []):
                if ylo - 1e-6 <= yt <= yhi + 1e-6:
                    square(self.top, VIA3, x, yt, VIA)
                    note((net, yt), x)
        paired = set()
        # mirrored pairs first, the shortest bars first: each stub and its mirror image
        for il, ir in sorted(self.pairs, key=lambda p: self.terms[p[0]][2] - self.terms[p[0]][1]):
            nl, x0, x1, yl = self.terms[il]
            nr, _, _, yr = self.terms[ir]
            tl, lol, hil = self.rng(nl, yl)
            tr, lor, hir = self.rng(nr, yr)
            x = next((c for c in self.cands(x0, x1, nl, self.prefer.get(il)) if self.free(c, lol, hil, nl) and self.free(xm(c), lor, hir, nr)
                      and abs(c - xm(c)) >= STUB_W + kit.M3_GAP), None)
            if x is None:
                raise SystemExit(f"no room for the mirrored stubs of {nl}/{nr} at y={yl:.2f}")
            self.stub_at(nl, x, yl, tl)
            self.stub_at(nr, xm(x), yr, tr)
            note((nl, tl), x)
            note((nr, tr), xm(x))
            paired |= {il, ir}
        rest = [i for i in range(len(self.terms)) if i not in paired]
        for i in sorted(rest, key=lambda i: self.terms[i][2] - self.terms[i][1]):
            net, x0, x1, yb = self.terms[i]
            if net not in self.tracks:
                raise SystemExit(f"no track for net {net}")
            yt, lo, hi = self.rng(net, yb)
            x = next((c for c in self.cands(x0, x1, net) if self.free(c, lo, hi, net)), None)
            if x is None:
                raise SystemExit(f"no room for a Metal3 stub of {net} at bar y={yb:.2f} x={x0:.2f}..{x1:.2f}")
            self.stub_at(net, x, yb, yt)
            note((net, yt), x)
        for key, xs in self.xends.items():
            for x in xs:
                note(key, x)
        for net, ys in self.extra.items():
            for y in ys:
                if (net, y) not in spans:
                    raise SystemExit(f"the track of {net} at y={y} joins nothing")
        # a pair's two tracks over the same x range
        for a, b in PAIRS:
            ka, kb = (a, self.tracks[a]), (b, self.tracks[b])
            if ka in spans and kb in spans:
                lo = min(spans[ka][0], spans[kb][0])
                hi = max(spans[ka][1], spans[kb][1])
                spans[ka] = spans[kb] = (lo, hi)
        drawn = []
        for (net, yt), (a, b) in spans.items():
            wd = SUPPLY_W if (net in SUPPLIES and yt == self.tracks[net]) else TRACK_W
            if net in self.ports and yt == self.tracks[net]:
                x0, x1 = 0.0, b + 0.5
            else:
                x0, x1 = a - 0.5, b + 0.5
                if x0 < 1.0:
                    raise SystemExit(f"the inner track of {net} comes within 1 um of the left edge")
            rect(self.top, M4, x0, yt - wd / 2, x1, yt + wd / 2)
            drawn.append((net, x0, x1, yt - wd / 2, yt + wd / 2))
            if net in self.ports and yt == self.tracks[net]:
                rect(self.top, M4PIN, 0.0, yt - wd / 2, 2.0, yt + wd / 2)
                self.top.add(gdstk.Label(net, (1.0, yt), layer=M4TXT[0], texttype=M4TXT[1]))
                if abs((yt - 1.0) / 2.0 - round((yt - 1.0) / 2.0)) > 1e-6:
                    raise SystemExit(f"port {net} at y={yt} is off the assembly grid")
        # two tracks of different nets must keep the Metal4 spacing
        for i, (n1, a0, a1, b0, b1) in enumerate(drawn):
            for n2, c0, c1, d0, d1 in drawn[i + 1:]:
                if n1 != n2 and a0 < c1 + 0.3 and c0 < a1 + 0.3 and b0 < d1 + 0.3 and d0 < b1 + 0.3:
                    raise SystemExit(f"Metal4 tracks of {n1} and {n2} meet")


def act_width(kind, w, l, ng):
    return kit.act_width(kind, w, l, ng)


# device sizes (cells/wz_comparator.sp): total W and L in um
QUAD_HALF = dict(w=24, l=2, ng=2)     # XM1 and XM2, each two of these: 2 x 2 fingers of 12 um
GAP = 1.0


def build():
    k = Cmp()

    # ---- tracks (y in um; ports on y = 1 + 2k, the supplies 2 um wide) -------------------
    T = k.tracks
    # band 1, below the quad
    T["VSS"], T["CLKH"], T["TAIL"] = 5.0, 7.0, 8.0
    # band 2, above the quad: VSS, the gates, VSS as a shield, the drains, VSS (so that each of a
    # pair has the same neighbours, and the shields run over the same x range). A drain falls by
    # up to VDD at each strobe, and what of that reaches a gate through the wiring kicks its 2 pF
    # by 1.5 mV per fF: the first cut (drain and gate tracks side by side, NP GP GM NQ) gave
    # 6.3 fF NP-GP against 7.3 fF NQ-GM and -2.3 mV of offset (doc/design_notes.rst). Here
    # every quad drain stub crosses both gate tracks, and no drain track runs beside a gate one.
    T["GP"], T["GM"], T["NP"], T["NQ"] = 26.0, 27.0, 29.0, 30.0
    # the logic's NMOS-only nets use the drains' heights out there
    T["RYA"], T["RYB"] = 29.0, 30.0
    # band 3, between rows N and P: a second VSS track, the decisions, CLKH between OM and OP
    k.extra["VSS"] = [25.0, 28.0, 31.0, 42.0]
    T["SM"], T["OM"], T["OP"], T["SP"] = 44.0, 45.0, 47.0, 48.0
    k.extra["CLKH"] = [46.0]
    T["LQ"], T["RDYB"], T["LQB"] = 45.0, 46.0, 47.0
    T["RYC"], T["LQY"], T["LBY"] = 40.0, 41.0, 41.0
    # band 4, above row P
    # the inputs above VDD, away from the switching outputs
    T["OUTL"], T["VDDL"], T["RDYL"], T["VDD"], T["INP"], T["INM"] = 63.0, 65.0, 67.0, 71.0, 75.0, 77.0

    # ---- row Q: dummy A1 B1 | B2 A2 dummy, the tail switch below it on the axis --------------
    yQ = 10.5
    wq = act_width(N, QUAD_HALF["w"], QUAD_HALF["l"], QUAD_HALF["ng"])
    wd = act_width(N, 12, 2, 1)
    wt = act_width(N, 2, 1, 2)
    # from the axis outwards: B, A, dummy
    xB = XA - 0.5 - wq
    xA = xB - GAP - wq
    xD = xA - GAP - wd
    k.pair(N, xB, yQ, 24, 2, 2, ("TAIL", "NQ", "GM"), ("TAIL", "NQ", "GM"))
    k.pair(N, xA, yQ, 24, 2, 2, ("TAIL", "NP", "GP"), ("TAIL", "NP", "GP"))
    # each half's gate stub and drain stub at opposite ends of the half, about 4 um apart; the
    # drain stubs of A and B face each other, the gate stubs stand at the dummies (GP) and at
    # the axis (GM, the two halves' stubs facing each other). A drain stub beside a gate stub
    # couples them by a fraction of a fF, which the drains' swing at each strobe turns into
    # offset (doc/design_notes.rst); a gate stub beside CLKH takes a kick from each strobe's edge.
    ia = [i for i, t in enumerate(k.terms) if t[0] in ("GP", "NP") and t[2] < XA]
    ib = [i for i, t in enumerate(k.terms) if t[0] in ("GM", "NQ") and t[2] < XA]
    for i in ia:
        k.prefer[i] = xA + wq - 0.4 if k.terms[i][0] == "NP" else xA + 0.4
    for i in ib:
        k.prefer[i] = xB + wq - 0.4 if k.terms[i][0] == "GM" else xB + 0.4
    for xd in (xD, xm(xD) - wd):
        area, idx, _ = k.dev(N, xd, yQ, 12, 2, 1, "VSS", "VSS", "VSS", only_s=True)
        # a dummy: gate strap joined to both strips in Metal1, every terminal on VSS
        c = pcell(N, w="12u", l="2u", ng="1")
        st = sorted((b for b in shapes_on(c, M1) if b[3] - b[1] > 6), key=lambda b: b[0])
        top = area[3]
        rect(k.top, M1, xd + st[0][0], top + 0.30, xd + st[-1][2], top + 1.00)
        for s in (st[0], st[-1]):
            rect(k.top, M1, xd + s[0], top - 0.5, xd + s[2], top + 1.0)
    # the tail switch on the axis under the quad, between the band-1 tracks: its bars below
    # it (VSS, TAIL), its gate strap on the CLKH track
    yT = 6.0
    k.dev(N, XA - wt / 2, yT, 2, 1, 2, "VSS", "TAIL", "CLKH")
    # CLKH rises to its second track (between OM and OP) at the left edge, away from the gates
    k.risers.append((1.5, 7.0, 46.0, "CLKH"))
    qx0, qx1 = xD - 0.6, xm(xD) + 0.6
    # one ThickGateOx over the row and the tail switch: the PCells' own pieces stand closer
    # than TGO.e allows
    rect(k.top, TGO, qx0, yT - 0.6, qx1, yQ + 12.0 + 1.3)
    k.ptap(qx0, qx1, 2.0, "VSS")
    k.ptap(qx0, qx1, yQ + 12.0 + 2.0, "VSS")

    # ---- row N: XIMN XM3 | XM4 XIPN ----------------------------------------------------------
    yN = 32.5
    w3 = act_width(N, 6, 1.5, 1)
    x3 = XA - 1.5 - w3
    k.pair(N, x3, yN, 6, 1.5, 1, ("NP", "OM", "OP"), ("OP", "NQ", "OM"), ext=0.8)

    # ---- row P in one VDD well: XIMP XR3 XR1 XM5 | XM6 XR2 XR4 XIPP -----------------------------
    yP = 51.0
    w5 = act_width(P, 6, 1.5, 1)
    x5 = XA - 1.5 - w5
    k.pair(P, x5, yP, 6, 1.5, 1, ("VDD", "OM", "OP"), ("OP", "VDD", "OM"), ext=0.8)
    wr = act_width(P, 2, 0.4, 1)
    x1 = x5 - 3.0 - wr
    k.pair(P, x1, yP, 2, 0.4, 1, ("VDD", "OM", "CLKH"), ("OP", "VDD", "CLKH"), ext=1.0)
    x3r = x1 - 3.0 - wr
    k.pair(P, x3r, yP, 2, 0.4, 1, ("VDD", "NP", "CLKH"), ("NQ", "VDD", "CLKH"), ext=1.0)
    wip = act_width(P, 1, 0.4, 1)
    xip = x3r - 3.0 - wip
    k.pair(P, xip, yP + 2.2, 1, 0.4, 1, ("VDD", "SM", "OM"), ("SP", "VDD", "OP"), ext=1.0)
    px0, px1 = xip - 1.6, xm(xip) + 1.6
    # the buffers' NMOS XIMN | XIPN in row N, under their PMOS: the SM and OM stubs of both
    # may share one x
    xi = xip
    k.pair(N, xi, yN + 2.2, 1, 0.45, 1, ("VSS", "SM", "OM"), ("SP", "VSS", "OP"), ext=1.0)
    k.ntap(px0, px1, yP - 2.0, "VDD")
    k.ntap(px0, px1, yP + 6.0 + 1.6, "VDD")
    k.well(px0 - 0.8, yP - 2.0 - 0.8, px1 + 0.8, yP + 6.0 + 2.6 + 0.8)
    nx0, nx1 = xi - 2.0, xm(xi) + 2.0
    rect(k.top, TGO, xi - 0.6, yN - 0.6, xm(xi) + 0.6, yN + 6.0 + 1.3)
    k.ptap(nx0, nx1, yN - 2.0, "VSS")
    k.ptap(nx0, nx1, yN + 6.0 + 1.8, "VSS")

    # ---- the input resistors and capacitors, mirrored -------------------------------------
    # RIP: one rppd piece, bottom end GP just above the GP track, top end INP
    xr = 45.0
    yr = 29.5
    r = pcell("rppd", w="0.5u", l="38u", b="0")
    lo = (yr - 0.43, yr - 0.13)
    hi = (yr + 38.13, yr + 38.43)
    for side, xp in ((0, xr), (1, xm(xr) - 0.5)):
        k.place(r, xp, yr)
        ids = []
        for (p0, p1), net in ((lo, ("GP", "GM")[side]), (hi, ("INP", "INM")[side])):
            yc = (p0 + p1) / 2
            # the pad's Metal2 bar runs 2.2 um towards the core, where its stub rises
            b0, b1 = (xp + 0.02, xp + 2.7) if side == 0 else (xp - 2.2, xp + 0.48)
            rect(k.top, M2, b0, p0 - 0.1, b1, p1 + 0.1)
            square(k.top, VIA1, xp + 0.25, yc, VIA)
            k.terms.append((net, b0 + (0.9 if side == 0 else 0.0), b1 - (0.0 if side == 0 else 0.9), yc))
            ids.append(len(k.terms) - 1)
        if side == 0:
            left = ids
        else:
            k.pairs += [(left[0], ids[0]), (left[1], ids[1])]
    # CIP and CIM: 36 x 36 um, the bottom plate on VSS (port track, y = 5), the top plate's
    # via stack at the GP (GM) track, between the plate and the resistor
    side = 36.0
    xc = 4.6
    ym = 3.6
    yg = T["GP"]
    xi_ = xc + side + 0.6 + 2.0
    k.mim(xc, ym, side, "GP", "VSS", T["VSS"], (xi_, yg), (xc + side - 1.0, yg - 1.0, xi_ + 1.0, yg + 1.0),
          [xc + 4 + 4 * i for i in range(8)])
    yg = T["GM"]
    k.mim(xm(xc) - side, ym, side, "GM", "VSS", T["VSS"], (xm(xi_), yg), (xm(xi_) - 1.0, yg - 1.0, xm(xc) - side + 1.0, yg + 1.0),
          [xm(xc + 4 + 4 * i) for i in range(8)])
    # the GP track lies 1 um under the GM one, so the two stacks stand 1 um apart in y (their
    # Metal5 islands: 1.6 um each, mirrored in x)

    # ---- the logic, right of CIM --------------------------------------------------------------
    xl = xm(xc) + 0.6 + 4.0
    # 4.4 um a device: a bar's 1 um run-out clears its neighbour's at the same height, and the
    # PMOS stand half a pitch right of the NMOS, so that the stubs of the two rows, which meet
    # between the rows, stand in separate columns
    pitch = 4.4
    # NMOS, bottoms 2.2 um above the row (their bars below them), the AOI's 2 um devices at the row
    nmos = [("BN1", 1, "VSS", "LQB", "SM"), ("BN2", 1, "VSS", "LQB", "LQ"), ("QN2", 1, "VSS", "LQ", "LQB"),
            ("QN1", 1, "VSS", "LQ", "SP"), ("YN2", 2, "VSS", "RYA", "LQ"), ("YN1", 2, "RDYB", "RYA", "SM"),
            ("YN3", 2, "RDYB", "RYB", "SP"), ("YN4", 2, "VSS", "RYB", "LQB"), ("DN", 1, "VSS", "OUTL", "LQB"),
            ("RDN", 1, "VSS", "RDYL", "RDYB")]
    x = xl
    for name, w, s, d, g in nmos:
        k.dev(N, x, yN + (2.2 if w < 2 else 0.0), w, 0.45, 1, s, d, g, ext=1.0)
        x += pitch
    lx1 = x
    rect(k.top, TGO, xl - 0.6, yN - 0.6, x - pitch + 1.13 + 0.6, yN + 3.2 + 1.3)
    k.ptap(xl - 1.6, lx1, yN - 2.0, "VSS")
    k.ptap(xl - 1.6, lx1, yN + 6.0 + 1.8, "VSS")
    # PMOS on VDD in one well, half a pitch right
    pm = [("BP2", 2, "VDD", "LBY", "LQ"), ("BP1", 2, "LQB", "LBY", "SM"), ("QP1", 2, "LQ", "LQY", "SP"),
          ("QP2", 2, "VDD", "LQY", "LQB"), ("YP3", 4, "VDD", "RYC", "SP"), ("YP4", 4, "VDD", "RYC", "LQB"),
          ("YP1", 4, "RDYB", "RYC", "SM"), ("YP2", 4, "RDYB", "RYC", "LQ")]
    x = xl + pitch / 2
    for name, w, s, d, g in pm:
        k.dev(P, x, yP, w, 0.4, 1, s, d, g, ext=1.0)
        x += pitch
    wx1 = x - pitch + 1.08 + 1.6
    k.ntap(xl - 1.6, wx1, yP - 2.0, "VDD")
    k.ntap(xl - 1.6, wx1, yP + 6.0 + 1.6, "VDD")
    k.well(xl - 2.4, yP - 2.8, wx1 + 0.8, yP + 6.0 + 3.4)
    # the down-shifters' PMOS on VDDL in their own well
    xv = wx1 + 0.8 + 3.0 + 0.8 + 1.6
    x = xv
    for name, s, d, g in (("DP", "VDDL", "OUTL", "LQB"), ("RDP", "VDDL", "RDYL", "RDYB")):
        k.dev(P, x, yP, 4, 0.4, 1, s, d, g, ext=1.0)
        x += pitch
    vx1 = x - pitch + 1.08 + 1.6
    k.ntap(xv - 1.6, vx1, yP - 2.0, "VDDL")
    k.ntap(xv - 1.6, vx1, yP + 6.0 + 1.6, "VDDL")
    k.well(xv - 2.4, yP - 2.8, vx1 + 0.8, yP + 6.0 + 3.4)

    # the latch's MIMs (3 x 3 um): XCQ (LQ over VSS, at the second VSS track) and XCQB (LQB
    # over VDD), right of the logic
    xq = max(vx1, lx1) + 4.0
    yv = k.extra["VSS"][3]
    # XCQ: plate centred on the second VSS track, island right of it at the LQ track
    xiq = xq + 3.0 + 0.6 + 0.3 + 0.8
    k.mim(xq, yv - 1.5, 3.0, "LQ", "VSS", yv, (xiq, T["LQ"]), (xq + 0.24, yv - 0.8, xiq + 1.0, T["LQ"] + 1.0), [xq + 1.5])
    # XCQB: 10 um further right, plate centred on the VDD track, island below it at the LQB
    # track, a TopMetal1 strap down to it
    xqb = xq + 10.0
    ymb = T["VDD"] - 1.5
    k.mim(xqb, ymb, 3.0, "LQB", "VDD", T["VDD"], (xqb + 1.5, T["LQB"]), (xqb + 0.24, T["LQB"] - 1.0, xqb + 2.76, ymb + 1.5), [xqb + 1.5])

    # ---- VSS: the second track joins the port track through a riser at the left edge ---------
    k.risers.append((2.2, 5.0, 42.0, "VSS"))
    # the shields of band 2 run from the riser past the GM via stack, the mirror image of the
    # GP stack where the gate tracks begin
    for y in (25.0, 28.0, 31.0):
        k.xends.setdefault(("VSS", y), []).append(xm(xi_) + 1.0)
    bb = k.top.bounding_box()
    xmax = math.ceil((bb[1][0] + 1.0) / 2.0) * 2.0
    return k, xmax


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/wz_comparator.gds"
    kit.set_tmp(os.path.join(os.path.dirname(out) or ".", "pcells"))
    k, xmax = build()
    k.route_all(xmax)
    k.lib.write_gds(out)
    (x0, y0), (x1, y1) = k.top.bounding_box()
    w, h = math.ceil(x1 / 2.0) * 2.0, math.ceil(y1 / 2.0) * 2.0
    if x0 < 0 or y0 < 0:
        raise SystemExit(f"{out}: drawn below or left of the origin ({x0:.2f}, {y0:.2f})")
    print(f"{out}: outline (0, 0) to ({w:.1f}, {h:.1f}) um")


if __name__ == "__main__":
    main()
