#!/usr/bin/env python3
"""Draws wz_bias (cells/wz_bias.sp) on IHP SG13G2 and writes build/gds/wz_bias.gds.

Drawn in the op-amp leaves' manner with layout/kit.py: the kit's PCells through KLayout, gdstk
placement, a Metal2 bar a terminal, a Metal3 stub from each bar to its net's Metal4 track.

Floorplan, bottom to top, on the assembly grid of doc/interfaces.rst (outline from (0, 0), every
port a Metal4 track on y = 1 + 2 k, VDD and VSS 2 um wide):
  VSS track (k = 0), a substrate tie strip
  row N  the NMOS mirror MNA | MNB as a common-centroid group A B B A (each device two pieces
         of one 15 um finger, which LVS merges back into the schematic's w = 30 um, ng = 2);
         MNC, MND, MNE; the start-up's MNDET and MNSU beside; RB at the right end: two rppd
         units (1 x 8 um, the op-amp's resistor unit) between shorted end dummies, joined head
         to head (rb1) by Metal1, in substrate ties
  band   the tracks VBN, VBP, VBPC, VBNC, pg, sb, sx (k = 12..18)
  row P  the beta multiplier's PMOS as one common-centroid group, B B A B B: MPB1, MPB2 | MPA |
         MPB3, MPB4, so that a linear gradient moves MPA and the four MPB's mean alike (1 : 4).
         MPA's bulk is VDD and the MPB's bulk is their source sb, so the group sits in three
         wells: sb | VDD | sb, each with n-ties above and below (35 um fingers: every P+ point
         within 17.5 um of a tie, LU.a 20 um). The VDD well at the right holds MPC, MPE, MPD
         and the start-up's weak pull-up MPPU (0.3 x 40 um).
  VDD track (k = 42)
Finger counts are the fewest that the ties allow: each of MPA and MPB1..4 is 4 fingers of 35 um
(cells/wz_bias.sp says ng = 4 to match), since every extracted finger is a device in every
whole-circuit bench.

Usage: python layout/wz_bias.py [OUT.gds]   (needs gdstk and klayout: build/venv/bin/python)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import *  # noqa: E402,F401,F403

TOP = "wz_bias"
PORTS = ["VDD", "VSS", "VBP", "VBPC", "VBNC", "VBN"]
SUPPLIES = ("VDD", "VSS")
SUPPLY_W = 2.0      # supply tracks (doc/interfaces.rst)
BAR_SPAN = 4.0      # every Metal2 bar at least this long, so that three stubs fit beside each other
GAP = 1.5           # active to active in a row


def rb_pair(k, x, y):
    """RB: two rppd units (w = 1 um, l = 8 um, b = 0) at a 2 um pitch from x, bodies from y to
    y + 8, VDD on unit 1's top, rb1 joining the bottoms in Metal1, sb on unit 2's top; a shorted
    dummy each side, both ends on the substrate ties below (y - 3.0) and above (y + 10.0)."""
    c = pcell("rppd", w="1u", l="8u", b="0")
    xs = [x + i * 2.0 for i in range(4)]
    for xi in xs:
        k.place(c, xi, y)
    lo, hi = (y - 0.43, y - 0.13), (y + 8.13, y + 8.43)
    k.ptap(x - 1.0, x + 8.0, y - 3.0, "VSS")
    k.ptap(x - 1.0, x + 8.0, y + 10.0, "VSS")
    for xi in (xs[0], xs[3]):
        rect(k.top, M1, xi + 0.3, y - 2.5, xi + 0.7, lo[1])
        rect(k.top, M1, xi + 0.3, hi[0], xi + 0.7, y + 10.5)
    rect(k.top, M1, xs[1] + 0.02, lo[0], xs[2] + 0.98, lo[1])      # rb1
    for xi, net, dx in ((xs[1], "VDD", -3.0), (xs[2], "sb", 3.0)):
        cx = xi + 0.5
        bx0, bx1 = min(cx - 0.5, cx + dx), max(cx + 0.5, cx + dx)
        rect(k.top, M2, bx0, hi[0] - 0.1, bx1, hi[1] + 0.1)
        square(k.top, VIA1, cx - 0.21, (hi[0] + hi[1]) / 2, VIA)
        square(k.top, VIA1, cx + 0.21, (hi[0] + hi[1]) / 2, VIA)
        k.terms.append((net, bx0, bx1, (hi[0] + hi[1]) / 2))
    return x + 8.0


def build():
    k = Block(TOP, PORTS)
    N, P = "nmosHV", "pmosHV"
    for net, kk in (("VSS", 0), ("VBN", 12), ("VBP", 13), ("VBPC", 14), ("VBNC", 15),
                    ("pg", 16), ("sb", 17), ("sx", 18), ("VDD", 42)):
        k.tracks[net] = trk(kk)

    # ---- row N -----------------------------------------------------------------------------
    yN = 6.0
    x = 3.0
    x0n = x
    for piece in "ABBA":                     # MNA (drain pg) and MNB (diode, VBN)
        d = "pg" if piece == "A" else "VBN"
        a = dev(k, N, x, yN, 15, 6, 1, "VSS", d, "VBN", bar_span=BAR_SPAN)
        x = a[1] + GAP
    x += 1.0
    for (w, ng, d, g) in ((30, 2, "VBP", "VBN"),    # MNC
                          (30, 2, "VBPC", "VBN"),   # MND
                          (8, 1, "VBNC", "VBNC")):  # MNE (diode)
        a = dev(k, N, x, yN, w, 6, ng, "VSS", d, g, bar_span=BAR_SPAN)
        x = a[1] + GAP
    x += 2.0
    # the start-up beside: MNDET pulls sx low once VBN is up; MNSU pulls pg down while sx is high
    a = dev(k, N, x, yN, 30, 6, 2, "VSS", "sx", "VBN", bar_span=BAR_SPAN)       # MNDET
    x = a[1] + GAP + 1.0
    a = dev(k, N, x, yN, 1, 1, 1, "VSS", "pg", "sx", bar_span=BAR_SPAN)         # MNSU
    x1n = a[1]
    rect(k.top, TGO, x0n - 0.8, yN - 0.8, x1n + 0.8, yN + 15.0 + 1.3)
    k.ptap(2.0, x1n + 1.0, 3.0, "VSS")
    xr = rb_pair(k, x1n + 5.0, yN + 0.5)

    # ---- row P: sb | VDD | sb wells of the common-centroid group, then the VDD well at the right
    yP = 44.0
    x = 3.0
    wells = []
    for net, devs in (("sb", [("MPB1", 140, 2, 4, "sb", "VBN", "pg"), ("MPB2", 140, 2, 4, "sb", "VBN", "pg")]),
                      ("VDD", [("MPA", 140, 2, 4, "VDD", "pg", "pg")]),
                      ("sb", [("MPB3", 140, 2, 4, "sb", "VBN", "pg"), ("MPB4", 140, 2, 4, "sb", "VBN", "pg")]),
                      ("VDD", [("MPC", 40, 4, 2, "VDD", "VBP", "VBP"), ("MPE", 40, 4, 2, "VDD", "VBNC", "VBP"),
                               ("MPD", 10, 4, 1, "VDD", "VBPC", "VBPC"), ("MPPU", 0.3, 40, 1, "VDD", "sx", "VSS")])):
        xw0 = x
        top = yP
        for name, w, l, ng, s, d, g in devs:
            a = dev(k, P, x + 1.0, yP, w, l, ng, s, d, g, bar_span=BAR_SPAN)
            x = a[1] + GAP - 1.0
            top = max(top, a[3])
        xw1 = x + 1.0
        k.ntap(xw0, xw1, yP - 3.2, net)
        k.ntap(xw0, xw1, 79.0 + 1.6, net)
        k.well(xw0 - 0.8, yP - 3.2 - 0.8, xw1 + 0.8, 79.0 + 2.6 + 0.8)
        wells.append((xw0, xw1))
        x = xw1 + 0.8 + 3.0 + 0.8            # wells of different nets 3 um apart (NW.b1 1.8)
    xmax = max(x, xr) + 1.0
    k.route(0.5, xmax)
    grid_ports(k, xmax, PORTS, SUPPLIES, SUPPLY_W)
    return k


if __name__ == "__main__":
    kit.write_leaf(build, "wz_bias")
