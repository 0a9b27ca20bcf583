#!/usr/bin/env python3
"""Draws wz_upshift (cells/wz_upshift.sp) on IHP SG13G2 and writes build/gds/wz_upshift.gds.

One cell, placed eight times by the assembly (S, K0..K4, CAL, CMPCLK). Drawn in the op-amp
leaves' manner with layout/kit.py: the kit's PCells through KLayout, gdstk placement, a Metal2
bar a terminal, a Metal3 stub from each bar to its net's horizontal Metal4 track.

Floorplan, bottom to top, on the assembly grid of doc/interfaces.rst (outline from (0, 0), every
port a Metal4 track on y = 1 + 2 k, VDD, VSS and VDDL 2 um wide):
  VSS track (k = 0), a substrate tie strip
  row N  lv NMOS of the two input inverters (thin oxide, left) | hv NMOS: the pull-downs MN1,
         MN2 and the buffers' NO1, NO2 (one thick-oxide region)
  band   the signal tracks IN, INB, INR, A, AB, OUT, OUT_B (k = 6..12)
  row P  lv PMOS of the inverters in their own VDDL well | hv PMOS: the latch loads MP1, MP2
         (0.5 um wide: their source and drain bars sit below the device, see dev()) and the
         buffers' PO1, PO2, in one VDD well (thick oxide), n-ties above each well
  VDDL track (k = 19), VDD track (k = 21)
  right  the two power-up MIMs (XCA: A over VDD, XCAB: AB over VSS, 3 x 3 um, top plate first),
         each top plate brought down through TopVia1 to a Metal5 island and Via4 onto its
         net's track, each bottom plate strapped in Metal5 to its supply's track; no Metal5
         within 2 um of the left edge
The MIMs stay drawn kit devices, so extraction keeps A and AB as the schematic's nets; benches
name v(x...a) or v(x...ab), never a node inside the cap_cmim (D43).

Usage: python layout/wz_upshift.py [OUT.gds]   (needs gdstk and klayout: build/venv/bin/python)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gdstk  # noqa: E402

import kit  # noqa: E402
from kit import *  # noqa: E402,F401,F403

TOP = "wz_upshift"
PORTS = ["VDD", "VSS", "VDDL", "IN", "OUT", "OUT_B"]
SUPPLIES = ("VDD", "VSS", "VDDL")
SUPPLY_W = 2.0      # supply tracks (doc/interfaces.rst)
BAR_SPAN = 4.0      # every Metal2 bar at least this long, so that three stubs fit beside each other


def cap(k, x, y, top_net_y, plate_net_y, island_dx):
    """A 3 x 3 um cmim with its MIM's lower left at (x, y): the top plate (TopMetal1) strapped to
    a Metal5 island at (x + island_dx, top_net_y) and through Via4 onto that track; the bottom
    plate (Metal5) strapped to the track at plate_net_y, Via4s there."""
    c = pcell("cmim", w="3u", l="3u")
    k.place(c, x, y)
    # bottom plate strap in Metal5 (the plate is -0.6 .. 3.6 around the MIM)
    ylo, yhi = sorted((y + 1.5, plate_net_y))
    rect(k.top, M5, x - 0.6, ylo - 1.0, x + 3.6, yhi + 1.0)
    for i in range(4):
        square(k.top, VIA4, x + 0.0 + i * 1.0, plate_net_y, VIA)
    # top plate: a Metal5 island on the net's track, TopVia1, a TopMetal1 strap to the plate
    xi = x + island_dx
    square(k.top, M5, xi, top_net_y, 1.6)
    square(k.top, TOPVIA1, xi, top_net_y, TV1)
    square(k.top, VIA4, xi - 0.4, top_net_y, VIA)
    square(k.top, VIA4, xi + 0.4, top_net_y, VIA)
    y0, y1 = sorted((top_net_y, y + 1.5))
    rect(k.top, TM1, xi - 1.0, y0 - 1.0, xi + 1.0, y1 + 1.0)
    rect(k.top, TM1, min(xi - 1.0, x + 0.24), y + 0.24, max(xi + 1.0, x + 2.76), y + 2.76)
    return xi


def build():
    k = Block(TOP, PORTS)
    NL, PL, NH, PH = "nmos", "pmos", "nmosHV", "pmosHV"
    # ---- tracks on the grid ----------------------------------------------------------------
    for net, kk in (("VSS", 0), ("IN", 6), ("INB", 7), ("INR", 8), ("A", 9), ("AB", 10),
                    ("OUT", 11), ("OUT_B", 12), ("VDDL", 19), ("VDD", 21)):
        k.tracks[net] = trk(kk)
    # ---- row N -----------------------------------------------------------------------------
    yN = 6.0
    xl = [4.0, 10.0]                  # lv columns (thin oxide)
    xh = [19.0, 25.0, 31.0, 37.0]    # hv columns (thick oxide)
    k.ptap(2.5, 40.5, 3.0, "VSS")
    dev(k, NL, xl[0], yN, 0.74, 0.13, 1, "VSS", "INB", "IN", bar_span=BAR_SPAN)     # XNI1
    dev(k, NL, xl[1], yN, 0.74, 0.13, 1, "VSS", "INR", "INB", bar_span=BAR_SPAN)    # XNI2
    dev(k, NH, xh[0], yN, 4, 0.45, 1, "VSS", "A", "INR", bar_span=BAR_SPAN)         # XMN1
    dev(k, NH, xh[1], yN, 4, 0.45, 1, "VSS", "AB", "INB", bar_span=BAR_SPAN)        # XMN2
    dev(k, NH, xh[2], yN, 2, 0.45, 1, "VSS", "OUT", "A", bar_span=BAR_SPAN)         # XNO1
    dev(k, NH, xh[3], yN, 2, 0.45, 1, "VSS", "OUT_B", "AB", bar_span=BAR_SPAN)      # XNO2
    rect(k.top, TGO, xh[0] - 1.5, yN - 0.8, xh[3] + 2.7, yN + 4.0 + 1.3)
    # ---- row P: the VDDL well (lv) and the VDD well (hv) ----------------------------------
    yP = 29.0
    dev(k, PL, xl[0], yP, 1.12, 0.13, 1, "VDDL", "INB", "IN", bar_span=BAR_SPAN)    # XPI1
    dev(k, PL, xl[1], yP, 1.12, 0.13, 1, "VDDL", "INR", "INB", bar_span=BAR_SPAN)   # XPI2
    dev(k, PH, xh[0] - 0.8, yP, 0.5, 2, 1, "VDD", "A", "AB", bar_span=BAR_SPAN)     # XMP1
    dev(k, PH, xh[1] - 0.8, yP, 0.5, 2, 1, "VDD", "AB", "A", bar_span=BAR_SPAN)     # XMP2
    dev(k, PH, xh[2], yP, 4, 0.4, 1, "VDD", "OUT", "A", bar_span=BAR_SPAN)          # XPO1
    dev(k, PH, xh[3], yP, 4, 0.4, 1, "VDD", "OUT_B", "AB", bar_span=BAR_SPAN)       # XPO2
    ytap = yP + 4.0 + 1.6
    k.ntap(2.5, 12.5, ytap, "VDDL")
    rect(k.top, NWELL, 1.7, yP - 2.6, 13.3, ytap + 1.8)
    k.ntap(17.0, 40.5, ytap, "VDD")
    k.well(16.2, yP - 2.6, 41.3, ytap + 1.8)
    # ---- the two MIMs at the right ---------------------------------------------------------
    xA, xB = 45.0, 53.0
    cap(k, xA, 23.5, k.tracks["A"], k.tracks["VDD"], island_dx=1.5)
    cap(k, xB, 13.0, k.tracks["AB"], k.tracks["VSS"], island_dx=1.5)
    k.ends["A"] = xA + 1.5 + 1.0
    k.ends["AB"] = xB + 1.5 + 1.0
    xmax = xB + 4.0
    k.route(0.5, xmax)
    grid_ports(k, xmax, PORTS, SUPPLIES, SUPPLY_W)
    return k


if __name__ == "__main__":
    kit.write_leaf(build, "wz_upshift")
