#!/usr/bin/env python3
"""Draws wz_cal_sw (cells/wz_cal_sw.sp) on IHP SG13G2 and writes build/gds/wz_cal_sw.gds.

Drawn in the op-amp leaves' manner with layout/kit.py: the kit's PCells through KLayout, gdstk
placement, a Metal2 bar a terminal, a Metal3 stub from each bar to its net's Metal4 track.

Floorplan, bottom to top, on the assembly grid of doc/interfaces.rst (outline from (0, 0), every
port a Metal4 track on y = 1 + 2 k, VDD and VSS 2 um wide):
  VSS track (k = 0), a substrate tie strip
  row N  the transmission gates' NMOS: series switches SNP, SNM, CAL-only switches CNP, CNM,
         network-end switches ENI, ENF
  a second substrate tie strip just above row N's gate heads, so that every part of the
         NMOS's active area lies within 20 um of a tie (LU.b; the end switches' fingers are
         20 um tall)
  band   the tracks of the signals (k = 15..26)
  row P  the same gates' PMOS in one VDD well, n-ties below and above
  VDD track (k = 42)
  right  the network: 51 rppd units (w = 1 um, l = 38 um, b = 0) in one row at a 2 um pitch,
         with a shorted dummy unit at each end, substrate ties below and above. Ri is the
         middle unit (position 25); Rf's 50 units run from it in series, Rf1..Rf25 to the right
         (positions 26..50) and Rf26..Rf50 to the left (positions 24..0), joined head to head in
         Metal1 and turned once through the track RF25 (position 50's top to position 24's
         top). Ri sits at the centroid of the 50 Rf units, so a linear gradient along the row
         moves Ri and Rf's mean alike and the ratio stays 50 from units: the CAL gain
         1 + Rf/Ri = 51 holds to first order without trimming any unit.
Series metal: each Rf joint is a 1.96 x 0.3 um Metal1 strap (about 0.6 Ohm) against a unit of
about 10 kOhm, 6e-5 of the unit, and Ri's two ends carry the same strap; the turn through RF25
adds about 1 Ohm of Metal2..Metal4 (1e-4 of Rf) - far below the 1 % row.

Usage: python layout/wz_cal_sw.py [OUT.gds]   (needs gdstk and klayout: build/venv/bin/python)
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402
from kit import *  # noqa: E402,F401,F403

TOP = "wz_cal_sw"
PORTS = ["VDD", "VSS", "CAL", "CAL_B", "INP", "INM", "VCM", "OUT", "AINP", "AINM"]
SUPPLIES = ("VDD", "VSS")
SUPPLY_W = 2.0      # supply tracks (doc/interfaces.rst)
BAR_SPAN = 5.0      # every Metal2 bar at least this long: six stubs of a column fit in the band
PITCH = 7.0         # MOS columns
RL = 38.0           # rppd unit length (cells/wz_cal_sw.sp)


def network(k, x0, y):
    """The 51 units and two dummies from x0 (the left dummy), bodies from y to y + RL."""
    c = pcell("rppd", w="1u", l=f"{RL:g}u", b="0")
    pos = {p: x0 + 2.0 * (p + 1) for p in range(-1, 52)}       # left edge of each unit's body
    for p in pos:
        k.place(c, pos[p], y)
    lo, hi = (y - 0.43, y - 0.13), (y + RL + 0.13, y + RL + 0.43)
    xl, xr = pos[-1] - 1.0, pos[51] + 2.0
    k.ptap(xl, xr, y - 3.5, "VSS")
    k.ptap(xl, xr, y + RL + 2.5, "VSS")
    for p in (-1, 51):       # dummies: both ends to the ties
        rect(k.top, M1, pos[p] + 0.3, y - 3.0, pos[p] + 0.7, lo[1])
        rect(k.top, M1, pos[p] + 0.3, hi[0], pos[p] + 0.7, y + RL + 3.0)

    def join(p, q, end):
        yy = lo if end == "bot" else hi
        a, b = sorted((p, q))
        rect(k.top, M1, pos[a] + 0.02, yy[0], pos[b] + 0.98, yy[1])

    def bar(p, end, net):
        yy = lo if end == "bot" else hi
        yc = (yy[0] + yy[1]) / 2
        rect(k.top, M2, pos[p], yy[0] - 0.1, pos[p] + 1.0, yy[1] + 0.1)
        for dx in (0.29, 0.71):
            square(k.top, VIA1, pos[p] + dx, yc, VIA)
        k.terms.append((net, pos[p], pos[p] + 1.0, yc))

    # Ri at position 25: top RI0, bottom T (joined to Rf1's bottom)
    bar(25, "top", "RI0")
    join(25, 26, "bot")
    bar(26, "bot", "T")
    # Rf1..Rf25 at positions 26..50: the joint after Rf_j (net RFj) on top for odd j
    for j in range(1, 25):
        join(25 + j, 26 + j, "top" if j % 2 else "bot")
    bar(50, "top", "RF25")
    # Rf26..Rf50 at positions 24..0: Rf26's top on RF25, then the joint after Rf_j at the
    # bottom for even j
    bar(24, "top", "RF25")
    for j in range(26, 50):
        join(50 - j, 49 - j, "bot" if j % 2 == 0 else "top")
    bar(0, "bot", "RF50")
    return xr


def build():
    k = Block(TOP, PORTS)
    N, P = "nmosHV", "pmosHV"
    for net, kk in (("VSS", 0), ("CAL", 15), ("CAL_B", 16), ("INP", 17), ("INM", 18), ("AINP", 19),
                    ("AINM", 20), ("VCM", 21), ("OUT", 22), ("T", 23), ("RI0", 24), ("RF50", 25),
                    ("RF25", 26), ("VDD", 42)):
        k.tracks[net] = trk(kk)
    # (schematic line: D G S B) -> dev(..., s, d, g); NMOS on VSS, PMOS on VDD
    nmos = [(12, 2, "AINP", "INP", "CAL_B"),     # XSNP
            (12, 2, "AINM", "INM", "CAL_B"),     # XSNM
            (2, 1, "AINP", "VCM", "CAL"),        # XCNP
            (2, 1, "AINM", "T", "CAL"),          # XCNM
            (80, 4, "RI0", "VCM", "CAL"),        # XENI
            (80, 4, "RF50", "OUT", "CAL")]       # XENF
    pmos = [(24, 2, "AINP", "INP", "CAL"),       # XSPP
            (24, 2, "AINM", "INM", "CAL"),       # XSPM
            (4, 1, "AINP", "VCM", "CAL_B"),      # XCPP
            (4, 1, "AINM", "T", "CAL_B"),        # XCPM
            (160, 8, "RI0", "VCM", "CAL_B"),     # XEPI
            (160, 8, "RF50", "OUT", "CAL_B")]    # XEPF
    yN, yP = 6.0, 58.0
    # the tallest finger of each row (the end switches': 80 / 4 and 160 / 8 um), which sets the
    # thick-oxide marker, the ties above the rows and the well
    hN = max(w / ng for w, ng, *_ in nmos)
    hP = max(w / ng for w, ng, *_ in pmos)
    x = 4.0
    for (w, ng, s, d, g), (wp, ngp, sp, dp, gp) in zip(nmos, pmos):
        dev(k, "nmosHV", x, yN, w, 0.45, ng, s, d, g, bar_span=BAR_SPAN)
        dev(k, "pmosHV", x, yP, wp, 0.4, ngp, sp, dp, gp, bar_span=BAR_SPAN)
        wcol = max(act_width("nmosHV", w, 0.45, ng), act_width("pmosHV", wp, 0.4, ngp))
        xm = x + wcol
        x += max(PITCH, wcol + 3.0)
    rect(k.top, TGO, 3.2, yN - 0.8, xm + 0.8, yN + hN + 1.3)
    k.ptap(2.0, xm + 2.0, 3.0, "VSS")
    # a second substrate tie above row N: the end switches' 20 um NMOS fingers reach 22 um above
    # the tie below, and LU.b asks every part of N+Activ to lie within 20 um of a substrate tie
    k.ptap(2.0, xm + 2.0, yN + hN + 2.0, "VSS")
    k.ntap(2.0, xm + 2.0, yP - 3.2, "VDD")
    k.ntap(2.0, xm + 2.0, yP + hP + 1.6, "VDD")
    k.well(1.2, yP - 3.2 - 0.8, xm + 2.8, yP + hP + 2.6 + 0.8)
    xr = network(k, xm + 6.0, 8.0)
    xmax = xr + 1.0
    k.route(0.5, xmax)
    grid_ports(k, xmax, PORTS, SUPPLIES, SUPPLY_W)
    return k


if __name__ == "__main__":
    kit.write_leaf(build, "wz_cal_sw")
