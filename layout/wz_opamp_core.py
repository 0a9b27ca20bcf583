#!/usr/bin/env python3
"""Draws wz_opamp_core (cells/wz_opamp_core.sp) on IHP SG13G2 and writes build/gds/wz_opamp_core.gds.

Every device comes from the kit's PCells (library SG13_dev), made through KLayout one at a time
and read into gdstk; this script places them and draws the gate straps, taps, wells and wiring.

Floorplan, top to bottom, mirrored about the quad's vertical axis (x = 0):
  row N  the tail loop's NMOS on the substrate (ThickGateOx round them, ties below and above):
         MD1 MD2 (the replica current's mirror), MNR MNS (the reference's mirror)
  row L  the tail loop's PMOS: MIR in its own well (bulk R); MREF MPD MPE MR in one VDD well
  row T  the five tails in one VDD well: TT1 HT1 TAIL HT2 TT2 (sources VDD; gates VBP, the
         main tail's VT, the loop's)
  row Q  the input quad in its own well (bulk TAIL): dummy A1 B1 B2 A2 dummy (ABBA)
  row P  the trim and half-step devices, each in its own well (bulk = source): T1 H1 | H2 T2
  row R  the two degeneration strings, 18 rppd units each between two shorted end dummies,
         in substrate ties (VSS)
Wiring: Metal1 in the devices; each device terminal is a Metal2 bar across its device; Metal3
runs vertically from a bar to its net's Metal4 track. Every port is labelled on its Metal4 track.
Assembly grid (doc/interfaces.rst, step 5b): the rows are drawn about x = 0 from the ties at
y = 0, every track on a whole grid track; at the end the drawing moves so that the outline's lower
left is (0, 0), each track on y = 1 + 2 k um runs to x = 0 with its pin over the first 2 um, VDD
and VSS 2 um wide (kit.to_grid, kit.grid_ports).

Usage: python layout/wz_opamp_core.py [OUT.gds]   (needs gdstk and klayout: build/venv/bin/python)
A planted layout fault is a patch to this file (tests/faults/quad_gate_swapped.patch).
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402  (the PCells, Block, and the assembly grid's helpers)
from kit import ACTIV, M1, M2, TGO, VIA, VIA1, pcell, rect, shapes_on, square  # noqa: E402

TOP = "wz_opamp_core"


# ---------------------------------------------------------------------------------------------
class Core(kit.Block):
    """kit.Block with the core's degeneration strings."""

    def __init__(self):
        super().__init__(TOP, PORTS)

    # -- a degeneration string: n units in series between end dummies -------------------------
    def string(self, xc, y, n, a, b, vss, ptap_lo, ptap_hi, ext):
        """n rppd units (w = 1 um, l = 8 um) at a 2 um pitch centred on xc, bodies from y to y + 8,
        in series from a (unit 1, top) to b (unit n, top), with a shorted dummy at each end tied to
        the substrate ties below (ptap_lo) and above (ptap_hi). The Metal2 bar on each end runs
        ext um outwards, over the dummy, so that two strings' stubs need not meet."""
        c = pcell("rppd", w="1u", l="8u", b="0")
        pitch = 2.0
        x0 = xc - (n + 2) * pitch / 2 + 0.5
        pads = {}
        for i in range(n + 2):
            xi = x0 + i * pitch
            self.place(c, xi, y)
            pads[i] = (xi, xi + 1.0)
        # Metal1 pads of the PCell: (0.02..0.98, -0.43..-0.13) and (.., 8.13..8.43)
        lo, hi = (y - 0.43, y - 0.13), (y + 8.13, y + 8.43)
        for i in range(1, n):
            yy = lo if i % 2 == 1 else hi
            rect(self.top, M1, pads[i][0] + 0.02, yy[0], pads[i + 1][1] - 0.02, yy[1])
        for i in (0, n + 1):   # dummies: both ends to the substrate ties
            rect(self.top, M1, pads[i][0] + 0.3, ptap_lo, pads[i][1] - 0.3, lo[1])
            rect(self.top, M1, pads[i][0] + 0.3, hi[0], pads[i][1] - 0.3, ptap_hi)
        for i, net, out in ((1, a, -ext), (n, b, ext)):
            cx = (pads[i][0] + pads[i][1]) / 2
            bx0, bx1 = sorted((cx, cx + out))
            bx0, bx1 = min(bx0, pads[i][0] + 0.02), max(bx1, pads[i][1] - 0.02)
            rect(self.top, M2, bx0, hi[0] - 0.1, bx1, hi[1] + 0.1)
            square(self.top, VIA1, cx - 0.21, (hi[0] + hi[1]) / 2, VIA)
            square(self.top, VIA1, cx + 0.21, (hi[0] + hi[1]) / 2, VIA)
            self.terms.append((net, bx0, bx1, (hi[0] + hi[1]) / 2))
        return x0 - 0.5, x0 + (n + 2) * pitch - 0.5

WM = 0.8
PORTS = ["VDD", "VSS", "VBP", "AINP", "AINM", "TRP", "TRM", "HP", "HM", "FP", "FM"]


def build():
    k = Core()
    gap = 1.0          # active to active between devices in one well
    wgap = 3.0         # between wells of different nets (NW.b1 1.8)
    # WM: a well's margin around its taps (NW.e1 0.62); one rectangle a well, so that the
    # generated buried layer (NWell less 1 um) has no notch against the taps' nBuLay (NBL.b)

    # ---- row R: degeneration strings (bottom), ties above and below each -------------------
    yR = 0.0
    k.ptap(-24.0, 24.0, yR, "VSS")
    xa, xb = k.string(0.0, yR + 2.5, 18, "TS1", "TS2", "VSS", yR + 0.5, yR + 12.5, ext=1.5)
    k.ptap(-24.0, 24.0, yR + 12.0, "VSS")
    xa, xb = k.string(0.0, yR + 14.5, 18, "HS1", "HS2", "VSS", yR + 12.5, yR + 24.5, ext=4.0)
    k.ptap(-24.0, 24.0, yR + 24.0, "VSS")

    # ---- row P: trim and half-step devices, each in its own well ---------------------------
    yP = 36.0          # active bottom
    wP, pitchP = 7.32, 7.32 + 2 * 0.3 + 2 * WM + wgap + 1.0
    order = [("T1", "TRP", "TS1", "FP"), ("H1", "HP", "HS1", "FP"), ("H2", "HM", "HS2", "FM"), ("T2", "TRM", "TS2", "FM")]
    xs = [-2 * pitchP + 0.5 * (pitchP - wP), -pitchP + 0.5 * (pitchP - wP), 0.5 * (pitchP - wP), pitchP + 0.5 * (pitchP - wP)]
    for (name, g, s, d), x in zip(order, xs):
        area, strips, fingers = k.mos("pmosHV", x, yP, 200, 0.5, 8, s, d, g, bars=(8.0, 16.0))
        x0, x1 = area[0] - 0.3, area[1] + 0.3
        k.ntap(x0, x1, yP - 2.0, s)
        k.ntap(x0, x1, area[3] + 1.6, s)
        k.well(x0 - WM, yP - 2.0 - WM, x1 + WM, area[3] + 2.6 + WM)
    topP = yP + 25.0 + 2.6 + WM

    # ---- row Q: the input quad, ABBA with a dummy at each end, one well (TAIL) ---------------
    yQ = topP + 14.0
    wq = 38.38         # active width of a w = 280 um, l = 2 um, ng = 16 device
    wd = 5.06          # a dummy: two fingers of the same size
    widths = [wd, wq, wq, wq, wq, wd]
    total = sum(widths) + gap * (len(widths) - 1)
    x = -total / 2
    quad = [("DL", "TAIL", "TAIL"), ("A1", "AINP", "FP"), ("B1", "AINM", "FM"), ("B2", "AINM", "FM"), ("A2", "AINP", "FP"), ("DR", "TAIL", "TAIL")]
    for (name, g, d), wdt in zip(quad, widths):
        if name.startswith("D"):
            k.dummy("pmosHV", x, yQ, 35, 2, 2, "TAIL", bars=(6.0, 11.0))
        else:
            area, strips, fingers = k.mos("pmosHV", x, yQ, 280, 2, 16, "TAIL", d, g, bars=(6.0, 11.0))
        x += wdt + gap
    k.ntap(-total / 2, total / 2, yQ - 2.0, "TAIL")
    k.ntap(-total / 2, total / 2, yQ + 17.5 + 1.6, "TAIL")
    k.well(-total / 2 - WM, yQ - 2.0 - WM, total / 2 + WM, yQ + 17.5 + 2.6 + WM)
    topQ = yQ + 17.5 + 2.6 + WM

    # ---- row T: the five tails in one VDD well -----------------------------------------------
    yT = topQ + 12.0
    # (name, W, L, fingers, drain): the main tail at L = 8 um (D34), the trim and half-step
    # tails at L = 4 um; the row is as high as the widest finger (25 um; the main tail in 32 fingers of 20 um, so that every point of its active lies within 20 um of a tie, LU.a)
    tails = [("TT1", 50, 4, 2, "TS1"), ("HT1", 50, 4, 2, "HS1"), ("TAIL", 640, 8, 32, "TAIL"), ("HT2", 50, 4, 2, "HS2"), ("TT2", 50, 4, 2, "TS2")]
    gates = {"TAIL": "VT"}     # the main tail's gate is the loop's VT; the others are on VBP
    wdts = [max(b[2] for b in shapes_on(pcell("pmosHV", w=f"{w}u", l=f"{l}u", ng=str(ng)), ACTIV)) for _, w, l, ng, _ in tails]
    hT = max(w / ng for _, w, l, ng, _ in tails)
    total_t = sum(wdts) + 2 * gap * (len(tails) - 1)
    x = -total_t / 2
    for (name, w, l, ng, d), wdt in zip(tails, wdts):
        k.mos("pmosHV", x, yT, w, l, ng, "VDD", d, gates.get(name, "VBP"), bars=(6.0, 12.0))
        x += wdt + 2 * gap
    k.ntap(-total_t / 2, total_t / 2, yT - 2.0, "VDD")
    k.ntap(-total_t / 2, total_t / 2, yT + hT + 1.6, "VDD")
    k.well(-total_t / 2 - WM, yT - 2.0 - WM, total_t / 2 + WM, yT + hT + 2.6 + WM)
    topT = yT + hT + 2.6 + WM

    # ---- row L: the tail loop's PMOS (above the VDD/VBP tracks) -------------------------------
    # MIR (half an input device, bulk R) in its own well at the left; MREF MPD MPE MR (W 80 um,
    # L 8 um, 4 fingers of 20 um) in one VDD well
    yL = topT + 12.0
    hL = 20.0
    loopP = [("MREF", 80, 8, 4, "NR", "VBP"), ("MPD", 80, 8, 4, "PD", "PD"), ("MPE", 80, 8, 4, "VT", "PD"), ("MR", 80, 8, 4, "R", "VT")]
    wl = [max(b[2] for b in shapes_on(pcell("pmosHV", w=f"{w}u", l=f"{l}u", ng=str(ng)), ACTIV)) for _, w, l, ng, _, _ in loopP]
    wmir = max(b[2] for b in shapes_on(pcell("pmosHV", w="140u", l="2u", ng="8"), ACTIV))
    tot_l = wmir + 0.6 + 2 * WM + wgap + 2 * WM + 0.6 + sum(wl) + 2 * gap * (len(wl) - 1)
    x = -tot_l / 2 + 0.3
    area, strips, fingers = k.mos("pmosHV", x, yL + (hL - 17.5), 140, 2, 8, "R", "DR", "AINP", bars=(5.0, 11.0))
    k.ntap(area[0] - 0.3, area[1] + 0.3, yL - 2.0, "R")
    k.ntap(area[0] - 0.3, area[1] + 0.3, yL + hL + 1.6, "R")
    k.well(area[0] - 0.3 - WM, yL - 2.0 - WM, area[1] + 0.3 + WM, yL + hL + 2.6 + WM)
    x = area[1] + 0.3 + 2 * WM + wgap + 0.3
    xv0 = x
    for (name, w, l, ng, d, g), wdt in zip(loopP, wl):
        k.mos("pmosHV", x, yL, w, l, ng, "VDD", d, g, bars=(5.0, 11.0))
        x += wdt + 2 * gap
    xv1 = x - 2 * gap
    k.ntap(xv0 - 0.3, xv1 + 0.3, yL - 2.0, "VDD")
    k.ntap(xv0 - 0.3, xv1 + 0.3, yL + hL + 1.6, "VDD")
    k.well(xv0 - 0.3 - WM, yL - 2.0 - WM, xv1 + 0.3 + WM, yL + hL + 2.6 + WM)
    topL = yL + hL + 2.6 + WM

    # ---- row N: the tail loop's NMOS on the substrate ----------------------------------------
    # MD1/MD2 (W 240 um, L 8 um, 12 fingers of 20 um), MNR/MNS (W 15 um, L 3 um, 2 fingers)
    yN = topL + 10.0
    hN = 20.0
    loopN = [("MD1", 240, 8, 12, "DR", "DR"), ("MD2", 240, 8, 12, "PD", "DR"), ("MNR", 17.5, 3.5, 2, "NR", "NR"), ("MNS", 17.5, 3.5, 2, "VT", "NR")]
    wn = [max(b[2] for b in shapes_on(pcell("nmosHV", w=f"{w}u", l=f"{l}u", ng=str(ng)), ACTIV)) for _, w, l, ng, _, _ in loopN]
    tot_n = sum(wn) + 2 * gap * (len(wn) - 1)
    x = -tot_n / 2
    for (name, w, l, ng, d, g), wdt in zip(loopN, wn):
        bars = (5.0, 11.0) if w / ng > 10 else (2.0, 5.0)
        k.mos("nmosHV", x, yN, w, l, ng, "VSS", d, g, bars=bars)
        x += wdt + 2 * gap
    rect(k.top, TGO, -tot_n / 2 - 0.8, yN - 0.8, tot_n / 2 + 0.8, yN + hN + 1.3)
    k.ptap(-tot_n / 2 - 1.0, tot_n / 2 + 1.0, yN - 3.0, "VSS")
    k.ptap(-tot_n / 2 - 1.0, tot_n / 2 + 1.0, yN + hN + 2.5, "VSS")

    # ---- Metal4 tracks on the assembly grid (doc/interfaces.rst, step 5b) -------------------
    # a band's tracks on consecutive grid tracks, the first on the one nearest y0
    def band(y0, nets):
        for i, n in enumerate(nets):
            k.tracks[n] = kit.grid_y(k, y0, i)
    band(yR + 26.5, ["VSS", "TS1", "TS2", "HS1", "HS2"])
    band(topP + 2.0, ["FP", "FM", "TRP", "TRM", "HP", "HM"])
    band(topQ + 2.0, ["TAIL", "AINP", "AINM"])
    band(topT + 1.0, ["VDD", "VBP"])
    band(topL + 1.5, ["VT", "PD", "R", "NR", "DR"])
    xmin = -max(total, total_t, tot_l, tot_n) / 2 - 1.0
    xmax = max(total, total_t, tot_l, tot_n) / 2 + 1.0
    k.route(xmin, xmax)
    x0 = kit.to_grid(k, xmin - 0.5)
    kit.grid_ports(k, xmax - x0, PORTS, SUPPLIES)
    return k


SUPPLIES = ("VDD", "VSS")


def main():
    kit.write_leaf(build, TOP)


if __name__ == "__main__":
    main()
