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

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402  (the PCells, Block, and the assembly grid's helpers)
from kit import (M2, M3, M4, M5, MIM, TGO, TM1, TOPVIA1, TV1, VIA, VIA1, VIA2, VIA3, VIA4,  # noqa: E402
                 act_width, pcell, rect, shapes_on, square)

TOP = "wz_opamp_out"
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
    k = kit.Block(TOP, PORTS)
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
    kit.write_leaf(build, TOP)


if __name__ == "__main__":
    main()
