#!/usr/bin/env python3
"""Draws wz_fars_dac (cells/wz_fars_dac.sp) on IHP SG13G2 and writes build/gds/wz_fars_dac.gds.

Every device is a kit PCell (library SG13_dev) made through KLayout one at a time (layout/kit.py);
this script places them with gdstk and draws the straps, taps, wells and the straight wiring.

Floorplan, bottom to top:
  band    the Metal4 tracks: the 21 ports on the assembly grid (doc/interfaces.rst; VSS, VCM,
          VDD, then S .. HM) running to x = 0, and between and above them the tracks of the
          trees' inner nets; every terminal reaches its track by one vertical Metal3 stub
  row     one row of transmission gates (TG), a column each: the NMOS (w 1 um, l 0.45 um) below,
          the PMOS (w 1 um, l 0.40 um) above it in one VDD well, the pair's left strips joined
          in Metal1 (one terminal), the right strips likewise (the other); the NMOS gates on two
          Metal2 lines below the row, the PMOS gates on two above it, one pair of lines for each
          segment of columns that share their gate nets. Left to right: the even tree's first
          level (K0, 32 TGs) under the even half of the string, the half-step TGs (CAL) and HM's
          always-on TG under T32/T33, the odd tree's first level (K1, 16 TGs) under the odd half,
          then the upper levels (K1, K2, K3, K4 of both trees) and the fold (S). Neighbouring
          columns whose facing terminals are one net share a Metal1 jumper, so a mux pair is
          IN | a | OUT | b | IN with no wire of its own.
  fan-out the taps' stubs: each tap leaves the string in Metal3, runs one Metal2 jog to the x of
          its first-level TG and drops onto it; the taps further right jog higher, and every TG
          input lies at or right of its tap, so no two stubs cross on one layer
  string  the 33 units (rppd w 1 um, l 2.5 um: XS0 .. XS61 with XS32a/b) in one row at a 1.4 um
          pitch, a dummy unit at each end (both heads on VSS through a substrate tie); the even
          half T0..T32 on the left, the u step (XS32a | XS32b) in the middle, the odd half
          T33..T63 on the right
  pieces  RB (two pieces, 110.4 um), RT (82.7 um) and RX (four pieces of 848.4 um in the
          schematic, drawn as RX_PIECES straight pieces of equal length in series, so the same
          length of the same strip; LVS merges series resistors) as horizontal strips above the
          string, joined head to head at alternate ends; RB hangs from T0 on the left, RT and RX
          from T63 on the right (RT and RX's first piece meet head to head at T63's lead)

The string, by calculation (D36; sheet and TC figures from the kit's process specification,
libs.doc/doc/SG13G2_os_process_spec.pdf, rev. 1.2: Metal1 110 mOhm/sq, TC1RSMET1 +3400 ppm/K;
Metal2 88 mOhm/sq, +3500 ppm/K; rppd 260 Ohm/sq, +170 ppm/K, heads 35 Ohm um, -950 ppm/K):
  - Units are joined head to head by one Metal1 strap over the two heads, 0.8 um high, the
    contacts' centres 1.4 um apart: 0.110 x 1.4 / 0.8 = 0.19 Ohm per join, one join per unit in
    series, against a unit's 716 Ohm (646 body + 2 x 35 heads): 0.027 %. The u step's two units
    each see one strap over two pitches and one over one (2.8 + 1.4 um on either path), so they
    stay equal. The whole string carries about 6.3 Ohm of Metal1 in 22.6 kOhm (0.028 %).
  - The span's temperature slope: the units' heads give the string about +61 ppm/K against the
    long pieces' +170 ppm/K, so S/(S + RB) falls about 79 ppm/K (cells/wz_fars_dac.sp). The
    straps' Metal1 (+3400 ppm/K, 0.028 % of S) moves S's slope by +0.93 ppm/K, and the span's
    by +0.72 ppm/K (d ln span / d ln S = 0.78 at tt, 3.3 V, VCM 1.4 V): under 1 % of the
    compensation. The Metal2 leads in series with RB (T0's, 3.5 Ohm against 57 kOhm) and RT
    (T63's, 4.1 Ohm against 21.5 kOhm) move the span by -0.11 ppm/K each. RX is drawn as 24
    pieces for the schematic's 4: 20 more heads (1.4 kOhm, 0.16 % of RX) at -950 ppm/K, which
    moves RX's VDD term by about 0.16 % and the span's slope by under 0.1 ppm/K.
    `python layout/wz_fars_dac.py --calc` prints these figures from the drawing's own lengths.
  - The taps carry no string current: each leaves its strap by a via stack at the strap's middle,
    and the TGs it feeds draw only their junctions' leakage and switching charge.
  - A linear gradient of the sheet along the row: the even and odd halves lie mirrored about
    the u step, so for the codes with k0 = 0 the two taps that a code pairs sit at mirrored
    places and a gradient moves them alike; with k0 = 1 one unit of the even half is unpaired.
    `--calc` also prints the largest level error from a gradient of 1 % per 100 um: 0.0045 u.
Checked by `signoff run signoff/wz_fars_dac.toml` (DRC, LVS, the dac bench on the C-only
extraction at the three corners, the planted slip dac_tap_slip): SIGNOFF PASS on branch i16-dac.
The outline is 214 x 154 um (doc/interfaces.rst, assembly grid).

Usage: python layout/wz_fars_dac.py [OUT.gds] [--calc]   (build/venv/bin/python)
"""
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import (CONT, GATPOLY, M1, M2, M3, M4, M4PIN, M4TXT, NWELL, TGO, VIA, VIA1,  # noqa: E402
                 VIA2, VIA3, pcell, rect, square)

TOP = "wz_fars_dac"
PSD, SALBLK, EXTBLK = (14, 0), (28, 0), (111, 0)

# ---- sizes from cells/wz_fars_dac.sp ----------------------------------------------------------
UNIT_L = 2.5                # string unit, rppd w 1 um
RB_L = 110.4                # RB: two pieces
RT_L = 82.7                 # RT: one piece
RX_L = 848.4                # RX: four pieces in the schematic ...
RX_PIECES = 24              # ... drawn as 24 of equal length (141.4 um), the same total strip

# ---- pitches ---------------------------------------------------------------------------------
PU = 1.4                    # string unit pitch: heads' Metal1 0.96 um wide, 0.44 um apart
PT = 1.8                    # TG column pitch
GAPW = 3.0                  # extra width between segments: the gate lines' Metal3 stubs
JOG = 0.7                   # fan-out jog pitch (Metal2 0.24 um; stub ends 0.3 um apart)
STRIP = 2.2                 # long pieces' pitch
STUB = 0.3                  # Metal3 stub width
TRK = 0.3                   # inner track width (Metal4)

X_VSS, X_VDD, X_VCM = 3.0, 4.0, 5.0   # the supply columns (Metal3) left of the block
XR0 = 10.0                  # the row's first column
XU0 = 9.0                   # the string's unit 0

PORTS_SIG = ["S", "S_B", "K0", "K0_B", "K1", "K1_B", "K2", "K2_B", "K3", "K3_B", "K4", "K4_B",
             "CAL", "CAL_B", "OUTP", "OUTM", "HP", "HM"]
PORT_K = {"VSS": 0, "VCM": 1, "VDD": 2}
PORT_K.update({n: 3 + i for i, n in enumerate(PORTS_SIG)})
SUPPLY = ("VDD", "VSS")


def port_y(net):
    return 1.0 + 2.0 * PORT_K[net]


# ---- the TG row, as segments of columns (L net, R net, NMOS gate, PMOS gate) ------------------
def tg(left, right, ng, pg):
    return (left, right, ng, pg)


def mux(inp_a, out, inp_b, k):
    """A 2:1 pair as the schematic draws it: a passes inp_a when K = 0 (NMOS gate K_B), b passes
    inp_b when K = 1; drawn as IN_a | a | OUT | b | IN_b."""
    return [tg(inp_a, out, k + "_B", k), tg(out, inp_b, k, k + "_B")]


def segments():
    seg = []
    # even tree, level K0: E0_j = K0 ? T(30-2j) : T(32-2j), drawn from T0 (left) to T32
    even0 = []
    for j in range(15, -1, -1):
        even0 += [tg(f"T{30 - 2 * j}", f"E0_{j}", "K0", "K0_B"), tg(f"E0_{j}", f"T{32 - 2 * j}", "K0_B", "K0")]
    seg.append(even0)
    # half-step: HP = T32 in CAL, T33 after; HM = T33 through an always-on TG
    seg.append([tg("T32", "HP", "CAL", "CAL_B"), tg("HP", "T33", "CAL_B", "CAL")])
    seg.append([tg("T33", "HM", "VDD", "VSS")])
    # odd tree, level K1 (O1_m), then the even tree's level K1 (E1_p): one segment on K1
    k1 = []
    for m in range(8):
        k1 += mux(f"T{33 + 4 * m}", f"O1_{m}", f"T{35 + 4 * m}", "K1")
    for p in range(8):
        k1 += mux(f"E0_{2 * p}", f"E1_{p}", f"E0_{2 * p + 1}", "K1")
    seg.append(k1)
    k2 = []
    for p in range(4):
        k2 += mux(f"E1_{2 * p}", f"E2_{p}", f"E1_{2 * p + 1}", "K2")
    for p in range(4):
        k2 += mux(f"O1_{2 * p}", f"O2_{p}", f"O1_{2 * p + 1}", "K2")
    seg.append(k2)
    k3 = []
    for p in range(2):
        k3 += mux(f"E2_{2 * p}", f"E3_{p}", f"E2_{2 * p + 1}", "K3")
    for p in range(2):
        k3 += mux(f"O2_{2 * p}", f"O3_{p}", f"O2_{2 * p + 1}", "K3")
    seg.append(k3)
    # the trees' outputs: L from the even tree, U from the odd tree
    seg.append(mux("E3_0", "L", "E3_1", "K4") + mux("O3_0", "U", "O3_1", "K4"))
    # fold: S = 1 puts U on OUTP and L on OUTM, S = 0 swaps them
    seg.append([tg("U", "OUTP", "S", "S_B"), tg("OUTP", "L", "S_B", "S"),
                tg("L", "OUTM", "S", "S_B"), tg("OUTM", "U", "S_B", "S")])
    return seg


# ---- the string's units: (name, lower tap, upper tap) in row order ---------------------------
def units():
    u = [(f"XS{2 * i}", f"T{2 * i}", f"T{2 * i + 2}") for i in range(16)]
    u += [("XS32a", "T32", "T33"), ("XS32b", "T32", "T33")]
    u += [(f"XS{33 + 2 * m}", f"T{33 + 2 * m}", f"T{35 + 2 * m}") for m in range(15)]
    return u


class Dac:
    def __init__(self):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell(TOP)
        self.m3 = []        # (net, x, ylo, yhi) vertical Metal3 stubs, for the crossing check
        self.down = {}      # net -> [x] stubs that end on the net's Metal4 track
        self.m2_leads = {}  # lead name -> Metal2 squares in series (for --calc)

    def place(self, c, x, y, rotation=0):
        self.top.add(gdstk.Reference(c, (x, y), rotation=rotation))
        if c not in self.lib.cells:
            self.lib.add(c)

    def stub(self, net, x, y0, y1):
        lo, hi = min(y0, y1), max(y0, y1)
        self.m3.append((net, x, lo - 0.2, hi + 0.2))
        rect(self.top, M3, x - STUB / 2, lo - 0.2, x + STUB / 2, hi + 0.2)

    def via12(self, x, y):
        """Metal1 pad, Via1, Metal2 pad, Via2: a stack from Metal1 up to a Metal3 stub."""
        square(self.top, M1, x, y, 0.3)
        square(self.top, VIA1, x, y, VIA)
        square(self.top, M2, x, y, 0.4)
        square(self.top, VIA2, x, y, VIA)

    # ------------------------------------------------------------------------------------------
    def row(self, yN):
        """The TG row; returns the upper landings {net: [x]} for the taps and the row's x span."""
        yP = yN + 4.0
        self.yN, self.yP = yN, yP
        nm = pcell("nmosHV", w="1u", l="0.45u", ng="1")
        pm = pcell("pmosHV", w="1u", l="0.4u", ng="1")
        cols = []           # (x, L, R, ng, pg, seg index)
        x = XR0
        segs = segments()
        for si, s in enumerate(segs):
            for c in s:
                cols.append((x,) + c + (si,))
                x += PT
            x += GAPW
        xend = cols[-1][0] + 1.2
        lines = {}          # (seg, net) -> [(which, y)]
        seg_x = {}
        for x, L, R, ng, pg, si in cols:
            a, b = seg_x.get(si, (x, x))
            seg_x[si] = (min(a, x), max(b, x))
        # N lines at yN - 1.3 / - 1.9, P lines at yP + 2.3 / + 2.9: a segment's first N gate net
        # takes the upper N line; its P lines follow the same nets
        yl = {"n0": yN - 1.3, "n1": yN - 1.9, "p0": yP + 2.3, "p1": yP + 2.9}
        segnets = {}
        for x, L, R, ng, pg, si in cols:
            lst = segnets.setdefault(si, [])
            for n in (ng, pg):
                if n not in lst:
                    lst.append(n)
        for x, L, R, ng, pg, si in cols:
            self.place(nm, x, yN)
            self.place(pm, x, yP)
            # the pair's strips joined: left (0.07..0.23), right (0.85..1.06)
            rect(self.top, M1, x + 0.07, yN + 1.0, x + 0.23, yP)
            rect(self.top, M1, x + 0.85, yN + 1.0, x + 1.06, yP)
            # NMOS gate: poly down, a contact, Metal1 down to its line
            ln = "n%d" % segnets[si].index(ng) if segnets[si].index(ng) < 2 else None
            lp = "p%d" % segnets[si].index(pg) if segnets[si].index(pg) < 2 else None
            assert ln and lp, (ng, pg)
            rect(self.top, GATPOLY, x + 0.34, yN - 0.65, x + 0.79, yN - 0.18)
            square(self.top, CONT, x + 0.565, yN - 0.45, 0.16)
            rect(self.top, M1, x + 0.435, yN - 0.58, x + 0.695, yN - 0.32)
            rect(self.top, M1, x + 0.485, yl[ln] - 0.13, x + 0.645, yN - 0.45)
            square(self.top, M1, x + 0.565, yl[ln], 0.3)
            square(self.top, VIA1, x + 0.565, yl[ln], VIA)
            lines.setdefault((si, ng), set()).add(ln)
            # PMOS gate: poly up, a contact, Metal1 up to its line
            rect(self.top, GATPOLY, x + 0.34, yP + 1.18, x + 0.74, yP + 1.65)
            square(self.top, CONT, x + 0.54, yP + 1.45, 0.16)
            rect(self.top, M1, x + 0.41, yP + 1.32, x + 0.67, yP + 1.58)
            rect(self.top, M1, x + 0.46, yP + 1.45, x + 0.62, yl[lp] + 0.13)
            square(self.top, M1, x + 0.54, yl[lp], 0.3)
            square(self.top, VIA1, x + 0.54, yl[lp], VIA)
            lines.setdefault((si, pg), set()).add(lp)
        # thick-gate oxide over each row of devices, one well over the PMOS and their ties
        rect(self.top, TGO, XR0 - 0.6, yN - 1.0, xend + 0.6, yN + 1.6)
        # jumpers between facing strips of one net (across a segment gap too)
        for (x, L, R, *_), (x2, L2, *_rest) in zip(cols, cols[1:]):
            if R == L2:
                rect(self.top, M1, x + 0.85, yN + 2.35, x2 + 0.23, yN + 2.65)
        # landings: one per run of jumpered strips; taps from above, the rest from below
        strips = []
        for x, L, R, *_ in cols:
            strips += [(L, x + 0.15), (R, x + 0.955)]
        up, nodes = {}, []
        i = 0
        while i < len(strips):
            net, xs = strips[i]
            # a strip followed by its jumpered twin: land on the first of them
            j = i + 1
            if i % 2 == 1 and j < len(strips) and strips[j][0] == net:
                j += 1
            nodes.append((net, xs))
            i = j
        for net, xs in nodes:
            if net.startswith("T"):
                y = yN + 3.4
                self.via12(xs, y)
                up.setdefault(net, []).append(xs)
            else:
                y = yN + 1.6
                self.via12(xs, y)
                self.down.setdefault(net, []).append((xs, y))
        # gate lines and their stubs in the gap after (or before) each segment
        for si in sorted(seg_x):
            x0, x1 = seg_x[si]
            nets = segnets[si]
            for k, net in enumerate(nets):
                # stubs: the first segment's in the gap to its right, the others' alike
                xs = x1 + PT + 0.6 * k
                for ln in lines[(si, net)]:
                    rect(self.top, M2, x0 - 0.3, yl[ln] - 0.15, xs + 0.2, yl[ln] + 0.15)
                    square(self.top, VIA2, xs, yl[ln], VIA)
                ytop = max(yl[ln] for ln in lines[(si, net)])
                self.down.setdefault(net, []).append((xs, ytop))
        # ties: substrate below the N lines, n-taps above the P lines, in one well
        xt0, xt1 = XR0 - 0.5, xend + GAPW
        self.ptap_row(xt0, xt1, yN - 3.4)
        self.ntap_row(xt0, xt1, yP + 3.5)
        rect(self.top, NWELL, xt0 - 0.8, yP - 0.62, xt1 + 0.8, yP + 5.3)
        rect(self.top, TGO, xt0 - 0.8, yP - 0.62, xt1 + 0.8, yP + 5.3)
        self.xend = xt1 + 0.8
        return up

    def ptap_row(self, x0, x1, y):
        c = pcell("ptap1", w=f"{round(x1 - x0, 2)}u", l="1u")
        self.place(c, x0, y)
        self.tie_bar(x0, x1, y, "VSS", X_VSS)

    def ntap_row(self, x0, x1, y):
        c = pcell("ntap1", w=f"{round(x1 - x0, 2)}u", l="1u")
        self.place(c, x0, y)
        self.tie_bar(x0, x1, y, "VDD", X_VDD)

    def tie_bar(self, x0, x1, y, net, xcol):
        """The tie's Metal2 bar, run left to its supply column (Via2 onto the column)."""
        rect(self.top, M2, xcol - 0.2, y + 0.25, x1 - 0.2, y + 0.75)
        n = max(2, int((x1 - x0) / 4))
        for i in range(n):
            square(self.top, VIA1, x0 + 0.5 + i * (x1 - x0 - 1.0) / (n - 1), y + 0.5, VIA)
        square(self.top, VIA2, xcol, y + 0.5, VIA)
        self.column(net, y + 0.5)

    def column(self, net, y):
        xcol = {"VSS": X_VSS, "VDD": X_VDD, "VCM": X_VCM}[net]
        self.down.setdefault(net, []).append((xcol, y))

    # ------------------------------------------------------------------------------------------
    def string(self, yS):
        """The units from (XU0, yS), lower heads down; returns {tap: (x, y)} of the taps' vias."""
        u = pcell("rppd", w="1u", l=f"{UNIT_L}u", b="0")
        us = units()
        n = len(us)
        for i in range(-1, n + 1):
            self.place(u, XU0 + i * PU, yS)
        x0, x1 = XU0 - PU - 0.2, XU0 + n * PU + 1.2
        # the row's implant, salicide block and EXTBlock as one piece each (no slivers)
        for ly in (PSD, EXTBLK):
            rect(self.top, ly, x0, yS - 0.61, x1, yS + UNIT_L + 0.61)
        rect(self.top, SALBLK, x0, yS, x1, yS + UNIT_L)
        lo = (yS - 0.93, yS - 0.13)            # a lower strap, Metal1, 0.8 um high
        hi = (yS + UNIT_L + 0.13, yS + UNIT_L + 0.93)
        # which end of each unit carries which tap: the string snakes head to head, so a unit's
        # lower tap sits on the end where the unit before it has that tap; the u step's second
        # unit lies as its first
        ends = [{"lo": us[0][1], "hi": us[0][2]}]
        for i in range(1, n):
            name, a, b = us[i]
            prev = ends[-1]
            if (a, b) == (us[i - 1][1], us[i - 1][2]):
                ends.append(dict(prev))
            else:
                side = "lo" if prev["lo"] == a else "hi"
                assert prev[side] == a, (name, prev, a)
                ends.append({side: a, ("hi" if side == "lo" else "lo"): b})
        # straps: runs of neighbouring units whose same end carries the same tap
        taps = {}
        self.strap_len = []
        for side, (ya, yb) in (("lo", lo), ("hi", hi)):
            i = 0
            while i < n:
                j = i
                while j + 1 < n and ends[j + 1][side] == ends[i][side]:
                    j += 1
                net = ends[i][side]
                rect(self.top, M1, XU0 + i * PU + 0.02, ya, XU0 + j * PU + 0.98, yb)
                if j > i:
                    # the tap at the middle of the strap's first gap (the second for T33, whose
                    # strap's first gap lies between the u step's two units)
                    g = i if net != "T33" else j - 1
                    xt = XU0 + g * PU + 0.5 + PU / 2
                    self.strap_len.append((net, j - i))
                else:
                    xt = XU0 + i * PU + 0.5
                taps[net] = (xt, (ya + yb) / 2)
                i = j + 1
        for net, (xt, yt) in taps.items():
            self.via12(xt, yt)
        # dummies: both heads joined on the outer side and tied to a substrate tie below
        for i, side in ((-1, -1), (n, 1)):
            xd = XU0 + i * PU
            xo = xd - 0.45 if side < 0 else xd + 1.45
            rect(self.top, M1, min(xo, xd + 0.5), lo[0], max(xo, xd + 0.5) , lo[1])
            rect(self.top, M1, min(xo, xd + 0.5), hi[0], max(xo, xd + 0.5), hi[1])
            rect(self.top, M1, xo - 0.15, yS - 2.4, xo + 0.15, hi[1])
            c = pcell("ptap1", w="1u", l="1u")
            self.place(c, xo - 0.5, yS - 3.0)
        self.taps = taps
        self.n_units = n
        return taps

    # ------------------------------------------------------------------------------------------
    def fanout(self, up, yF0):
        """Each tap from its via down to its jog level, across, and down onto its landings."""
        order = sorted(self.taps, key=lambda t: self.taps[t][0])
        for i, net in enumerate(order):
            xs, ys = self.taps[net]
            xt = sorted(up[net])
            assert xt[0] >= xs - 0.01, (net, xs, xt)
            yj = yF0 + JOG * i
            self.stub(net, xs, yj, ys)
            rect(self.top, M2, xs - 0.2, yj - 0.12, max(xt) + 0.2, yj + 0.12)
            square(self.top, VIA2, xs, yj, VIA)
            for x in xt:
                square(self.top, VIA2, x, yj, VIA)
                self.stub(net, x, self.yN + 3.4, yj)
        return yF0 + JOG * len(order)

    # ------------------------------------------------------------------------------------------
    def piece(self, x, y, length):
        """A horizontal rppd strip, w 1 um, body from x to x + length, at y..y + 1. Returns the
        Metal1 pads' centres (left, right)."""
        c = pcell("rppd", w="1u", l=f"{round(length, 3)}u", b="0")
        # rotated -90 degrees: the PCell's y (its length) becomes x, its x becomes -y
        self.place(c, x, y + 1.0, rotation=-1.5707963267948966)
        return (x - 0.28, y + 0.5), (x + length + 0.28, y + 0.5)

    def link(self, p, q):
        """Metal1 from one head's pad to another's, straight up (heads at the same x)."""
        rect(self.top, M1, p[0] - 0.15, min(p[1], q[1]) - 0.48, p[0] + 0.15, max(p[1], q[1]) + 0.48)

    def pieces(self, y0):
        """RB, RT and RX above the string; returns the top of the block."""
        t0x, t0y = self.taps["T0"]
        t63x, t63y = self.taps["T63"]
        xl = XU0 + 0.4                      # RB's left heads, right of T0's lead
        # RB: RB2 (T0 on its left head) then RB1 above it (VSS on its left head)
        rb2 = self.piece(xl, y0, RB_L)
        rb1 = self.piece(xl, y0 + STRIP, RB_L)
        self.link(rb2[1], rb1[1])
        # T0's lead: Metal2 from T0's via left of the dummy, up to RB2's left head
        xa = XU0 - PU - 1.2
        rect(self.top, M2, xa - 0.15, t0y - 0.15, t0x, t0y + 0.15)
        rect(self.top, M2, xa - 0.15, t0y - 0.15, xa + 0.15, rb2[0][1] + 0.15)
        rect(self.top, M2, xa - 0.15, rb2[0][1] - 0.15, rb2[0][0] + 0.15, rb2[0][1] + 0.15)
        square(self.top, VIA1, rb2[0][0], rb2[0][1], VIA)
        self.m2_leads["T0-RB"] = ((t0x - xa) + (rb2[0][1] - t0y) + (rb2[0][0] - xa)) / 0.3
        # VSS from RB1's left head to the VSS column
        rect(self.top, M2, X_VSS - 0.2, rb1[0][1] - 0.15, rb1[0][0] + 0.15, rb1[0][1] + 0.15)
        square(self.top, VIA1, rb1[0][0], rb1[0][1], VIA)
        square(self.top, VIA2, X_VSS, rb1[0][1], VIA)
        self.column("VSS", rb1[0][1])
        # RT: T63 on its left head, VCM on its right
        xr = XU0 + (self.n_units + 1) * PU + 1.6
        yrt = y0 + 2 * STRIP
        rt = self.piece(xr, yrt, RT_L)
        xb = xr - 0.9
        rect(self.top, M2, t63x, t63y - 0.15, xb + 0.15, t63y + 0.15)
        rect(self.top, M2, xb - 0.15, t63y - 0.15, xb + 0.15, rt[0][1] + 0.15)
        rect(self.top, M2, xb - 0.15, rt[0][1] - 0.15, rt[0][0] + 0.15, rt[0][1] + 0.15)
        square(self.top, VIA1, rt[0][0], rt[0][1], VIA)
        self.m2_leads["T63-RT"] = ((xb - t63x) + (rt[0][1] - t63y) + (rt[0][0] - xb)) / 0.3
        # VCM: from RT's right head up to Metal4, left to the VCM column
        xv, yv = rt[1]
        square(self.top, VIA1, xv, yv, VIA)
        square(self.top, M2, xv, yv, 0.4)
        square(self.top, VIA2, xv, yv, VIA)
        square(self.top, M3, xv, yv, 0.4)
        square(self.top, VIA3, xv, yv, VIA)
        rect(self.top, M4, X_VCM - 0.2, yv - 0.2, xv + 0.2, yv + 0.2)
        square(self.top, VIA3, X_VCM, yv, VIA)
        self.column("VCM", yv)
        # RX: RX_PIECES strips from T63 (RT's left head, joined head to head) up to VDD
        lx = 4 * RX_L / RX_PIECES
        prev = rt[0]
        for k in range(RX_PIECES):
            p = self.piece(xr, yrt + STRIP * (k + 1), lx)
            first, last = (p[0], p[1]) if k % 2 == 0 else (p[1], p[0])
            self.link(prev, first)
            prev = last
        # VDD on the last piece's left head: Metal2 to the VDD column
        assert abs(prev[0] - rt[0][0]) < 0.01
        rect(self.top, M2, X_VDD - 0.2, prev[1] - 0.15, prev[0] + 0.15, prev[1] + 0.15)
        square(self.top, VIA1, prev[0], prev[1], VIA)
        square(self.top, VIA2, X_VDD, prev[1], VIA)
        self.column("VDD", prev[1])
        self.rx_len = lx
        return prev[1] + 1.5, xr + lx + 1.0

    # ------------------------------------------------------------------------------------------
    def band(self, extra):
        """Port tracks on the grid, inner tracks packed between and above them, and the stubs."""
        port_tr = set(PORT_K)
        slots = [2.0 * k for k in range(4, 21)] + [42.0 + 0.8 * m for m in range(extra + 1)]
        used = {}      # slot y -> [(x0, x1)]
        ytr = {}
        inner = sorted((n for n in self.down if n not in port_tr), key=lambda n: min(x for x, _ in self.down[n]))
        for net in inner:
            xs = [x for x, _ in self.down[net]]
            a, b = min(xs) - 0.5, max(xs) + 0.5
            for y in slots:
                if all(b + 1.0 < c or a - 1.0 > d for c, d in used.get(y, [])):
                    used.setdefault(y, []).append((a, b))
                    ytr[net] = y
                    break
            else:
                raise OverflowError(net)
            rect(self.top, M4, a, ytr[net] - TRK / 2, b, ytr[net] + TRK / 2)
        for net in port_tr:
            ytr[net] = port_y(net)
            w = 2.0 if net in SUPPLY else 0.6
            xs = [x for x, _ in self.down.get(net, [])]
            if not xs:
                raise SystemExit(f"port {net} has no stub")
            rect(self.top, M4, 0, ytr[net] - w / 2, max(xs) + 0.5, ytr[net] + w / 2)
            rect(self.top, M4PIN, 0, ytr[net] - w / 2, 2.0, ytr[net] + w / 2)
            self.top.add(gdstk.Label(net, (1.0, ytr[net]), layer=M4TXT[0], texttype=M4TXT[1]))
        for net, pts in self.down.items():
            for x, y in pts:
                self.stub(net, x, ytr[net], y)
                square(self.top, VIA3, x, ytr[net], VIA)
        return max(ytr.values())

    def check(self):
        """No two stubs of different nets closer than the Metal3 rules allow."""
        s = sorted(self.m3, key=lambda t: t[1])
        for i, (n, x, lo, hi) in enumerate(s):
            for n2, x2, lo2, hi2 in s[i + 1:]:
                if x2 - x >= STUB + 0.22:
                    break
                if n2 != n and lo < hi2 + 0.22 and lo2 < hi + 0.22:
                    raise SystemExit(f"Metal3 stubs of {n} and {n2} touch at x {x:.2f}/{x2:.2f}")


def build():
    # the band's inner slots above the ports grow until the band fits under the row
    for extra in range(10, 60, 2):
        d = Dac()
        inner_top = 42.0 + 0.8 * extra
        yN = inner_top + 5.0
        up = d.row(yN)
        yF0 = d.yP + 5.3 + 1.2
        yS = yF0 + JOG * 33 + 1.2
        d.string(yS)
        d.fanout(up, yF0)
        d.pieces(yS + UNIT_L + 2.5)
        try:
            ymax = d.band(extra)
        except OverflowError:
            continue
        assert ymax < yN - 3.8, (ymax, yN)
        d.check()
        return d
    raise SystemExit("the band does not fit")


def calc(d):
    """The series metal and its share of the span's temperature slope (D36)."""
    rs_m1, tc_m1, rs_m2, tc_m2 = 0.110, 3400e-6, 0.088, 3500e-6
    rsh, tc_body, rz, tc_head = 260.0, 170e-6, 35.0, -950e-6
    body = rsh * UNIT_L / 1.006
    head = 2 * rz
    r_unit = body + head
    tc_unit = (body * tc_body + head * tc_head) / r_unit
    join = rs_m1 * PU / 0.8
    n_series = d.n_units - 2          # 31 single units in series, the u step apart
    metal = n_series * join + (join * 3) / 2   # the u step: 3 pitches of strap on each path, in parallel
    S = (n_series + 0.5) * r_unit
    RB = 2 * (rsh * RB_L / 1.006 + head)
    RT = rsh * RT_L / 1.006 + head
    RX = 4 * (rsh * RX_L / 1.006 + head)
    vcm, vdd = 1.4, 3.3

    def span(s, rb, rt, rx=RX):
        t63 = (vcm / rt + vdd / rx) / (1 / rt + 1 / rx + 1 / (s + rb))
        return t63 * s / (s + rb)

    sp = span(S, RB, RT)
    e = 1e-6
    dlns = (span(S * (1 + e), RB, RT) / sp - 1) / e
    dlnrb = (span(S, RB * (1 + e), RT) / sp - 1) / e
    dlnrt = (span(S, RB, RT * (1 + e)) / sp - 1) / e
    dlnrx = (span(S, RB, RT, RX * (1 + e)) / sp - 1) / e
    slope_s = metal / S * (tc_m1 - tc_unit)
    extra_heads = (RX_PIECES - 4) * head
    slope_rx = extra_heads / RX * (tc_head - tc_body)
    lead_rb = d.m2_leads["T0-RB"] * rs_m2
    lead_rt = d.m2_leads["T63-RT"] * rs_m2
    print(f"unit {r_unit:.0f} Ohm ({tc_unit * 1e6:+.0f} ppm/K); strap per join {join:.3f} Ohm "
          f"({join / r_unit * 100:.3f} %); string metal {metal:.2f} Ohm in {S / 1e3:.1f} kOhm "
          f"({metal / S * 100:.3f} %)")
    print(f"d ln span / d ln S = {dlns:.2f}, / d ln RB = {dlnrb:.2f}, / d ln RT = {dlnrt:.2f}")
    print(f"span slope from the straps: S {slope_s * 1e6:+.2f} ppm/K, span {dlns * slope_s * 1e6:+.2f} ppm/K")
    print(f"leads: T0-RB {lead_rb:.2f} Ohm, span {dlnrb * lead_rb / RB * (tc_m2 - tc_body) * 1e6:+.3f} ppm/K; "
          f"T63-RT {lead_rt:.2f} Ohm, span {dlnrt * lead_rt / RT * (tc_m2 - tc_body) * 1e6:+.3f} ppm/K")
    print(f"RX in {RX_PIECES} pieces: {extra_heads:.0f} Ohm more heads ({extra_heads / RX * 100:.2f} % of RX), "
          f"RX {slope_rx * 1e6:+.2f} ppm/K, d ln span / d ln RX = {dlnrx:.3f}, span {dlnrx * slope_rx * 1e6:+.3f} ppm/K")
    # a linear gradient of the sheet along the row, 1 % per 100 um, on the drawn positions
    g = 1e-4
    xs = [XU0 + i * PU + 0.5 for i in range(d.n_units)]
    xc = (xs[16] + xs[17]) / 2
    r = [r_unit * (1 + g * (x - xc)) for x in xs]
    # tap voltages in units of the string's current, T0 = 0
    v = {"T0": 0.0}
    us = units()
    for i, (name, a, b) in enumerate(us):
        if name == "XS32b":
            continue
        ri = r[i] if name != "XS32a" else 1 / (1 / r[16] + 1 / r[17])
        v[b] = v[a] + ri
    u = (v["T63"] - v["T0"]) / 63
    worst = 0.0
    for n in range(64):
        b5 = n // 32
        k = n - 32 if b5 else 31 - n
        k0 = k % 2
        hi = v[f"T{33 + 2 * (k // 2)}"]
        lo = v[f"T{32 - 2 * (k // 2 + k0)}"]
        vd = (hi - lo) if b5 else (lo - hi)
        worst = max(worst, abs(vd / u - (2 * n - 63)))
    print(f"gradient 1 %/100 um along the row: largest level error {worst:.4f} u")


def main():
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    out = args[0] if args else "build/gds/wz_fars_dac.gds"
    kit.set_tmp(os.path.join(os.path.dirname(out) or ".", "pcells"))
    d = build()
    d.lib.write_gds(out)
    (x0, y0), (x1, y1) = d.top.bounding_box()
    w, h = 2.0 * -(-x1 // 2.0), 2.0 * -(-y1 // 2.0)
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, outline {w:.0f} x {h:.0f} um from ({x0:.2f}, {y0:.2f})")
    if "--calc" in sys.argv:
        calc(d)


if __name__ == "__main__":
    main()
