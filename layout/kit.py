#!/usr/bin/env python3
"""The drawing helpers that the leaves' gdstk scripts share (layout/wz_*.py).

The kit's PCells (library SG13_dev) are made through KLayout one at a time and read into gdstk;
Block places them, draws gate straps, Metal2 terminal bars, taps and wells, and wires each bar by
a Metal3 stub to its net's horizontal Metal4 track, labelling every port on its track. Every leaf's
script draws with these (layout/wz_opamp_core.py adds its degeneration strings in a subclass);
set_tmp() names the folder where the PCells' GDS are written.
"""
import atexit
import os
import shutil
import sys
import tempfile

import gdstk

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KPY = f"{PDK}/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KPY, f"{KPY}/pycell4klayout-api/source/python"]
import klayout.db as kdb  # noqa: E402

# The kit's PCell library writes each preprocessed module to tempfile.gettempdir() under a fixed
# name (via_stack_code_pre.py) and removes it after import: two scripts drawing at once (the
# fault stage builds two patched copies side by side) removed each other's file and one build
# failed with FileNotFoundError (CI's run of 3a49000). Each process gets its own temporary folder.
_PYCELL_TMP = tempfile.mkdtemp(prefix="wz_pycell_")
tempfile.tempdir = _PYCELL_TMP
atexit.register(shutil.rmtree, _PYCELL_TMP, True)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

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
    # the process id in the name: two scripts drawing at once never read each other's half-written file
    path = os.path.join(BUILD_TMP, f"{tag}.{os.getpid()}.gds")
    ly.write(path)
    lib = gdstk.read_gds(path)
    os.remove(path)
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
    def __init__(self, top, ports):
        self.lib = gdstk.Library(unit=1e-6, precision=1e-9)
        self.top = self.lib.new_cell(top)
        self.ports = list(ports)  # nets labelled on their Metal4 track at the left edge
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
            if net in self.ports:
                a, b = min(a, xmin), max(b, xmax)
            rect(self.top, M4, a - 0.5, yt - TRACK_W / 2, b + 0.5, yt + TRACK_W / 2)
            if net in self.ports:
                rect(self.top, M4PIN, xmin, yt - TRACK_W / 2, xmin + 2.0, yt + TRACK_W / 2)
                self.top.add(gdstk.Label(net, (xmin + 1.0, yt), layer=M4TXT[0], texttype=M4TXT[1]))


# ---- the leaves on the assembly grid (layout/wz_bias.py, wz_cal_sw.py, wz_upshift.py) ----
def trk(k):
    """The y of grid track k (doc/interfaces.rst: y = 1.0 + 2.0 k)."""
    return 1.0 + 2.0 * k


def uniq(boxes):
    return sorted({tuple(round(v, 3) for v in b) for b in boxes}, key=lambda b: b[0])


def dev(k, kind, x, y, w, l, ng, s, d, g, bar_span=4.0):
    """A MOS from the PCell with its active area's lower left at (x, y), for any width: the gate
    head above the device (poly at least 0.3 um wide round one contact a finger, Metal1, a
    Metal2 bar), the source bar 0.6 um and the drain bar 1.5 um below the active area, reached by
    the even (source) and odd (drain) Metal1 strips run down past the active edge. The bars
    below serve devices too narrow for the two bars across them that kit.Block.mos draws (the
    0.5 um latch PMOS and the 0.74 um inverter NMOS of wz_upshift). Returns the active area (x0, x1, y0, y1)."""
    c = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    k.place(c, x, y)
    act = shapes_on(c, ACTIV)
    ax1 = max(b[2] for b in act)
    h = max(b[3] for b in act)
    strips = uniq(b for b in shapes_on(c, M1) if b[3] - b[1] > h / 2)
    fingers = uniq(b for b in shapes_on(c, GATPOLY) if b[3] - b[1] > h / 2)
    assert len(strips) == ng + 1 and len(fingers) == ng, (kind, len(strips), len(fingers))
    top = y + h
    xc = x + ax1 / 2
    gx0 = min(x + fingers[0][0], x + (fingers[0][0] + fingers[0][2]) / 2 - 0.15)
    gx1 = max(x + fingers[-1][2], x + (fingers[-1][0] + fingers[-1][2]) / 2 + 0.15)
    rect(k.top, GATPOLY, gx0, top + 0.10, gx1, top + 0.66)
    for f in fingers:
        square(k.top, CONT, x + (f[0] + f[2]) / 2, top + 0.45, 0.16)
        square(k.top, VIA1, x + (f[0] + f[2]) / 2, top + 0.75, VIA)
    rect(k.top, M1, gx0, top + 0.30, gx1, top + 1.00)
    bx0, bx1 = min(gx0, xc - bar_span / 2), max(gx1, xc + bar_span / 2)
    rect(k.top, M2, bx0, top + 0.50, bx1, top + 1.00)
    k.terms.append((g, bx0, bx1, top + 0.75))
    sx0 = min(x + strips[0][0] - 0.1, xc - bar_span / 2)
    sx1 = max(x + strips[-1][2] + 0.1, xc + bar_span / 2)
    for kk, (net, yb) in enumerate(((s, y - 0.6), (d, y - 1.5))):
        rect(k.top, M2, sx0, yb - 0.25, sx1, yb + 0.25)
        for i, st in enumerate(strips):
            if i % 2 == kk:
                cx = x + (st[0] + st[2]) / 2
                rect(k.top, M1, x + st[0], yb - 0.25, x + st[2], y + 0.1)
                rect(k.top, M1, cx - 0.145, yb - 0.25, cx + 0.145, yb + 0.25)
                square(k.top, VIA1, cx, yb, VIA)
        k.terms.append((net, sx0, sx1, yb))
    return (x, x + ax1, y, top)


def grid_y(k, y0, i):
    """The y, in the drawing's own coordinates, of track i of a band whose first track is the grid
    track nearest y0, for a leaf drawn about its own origin and moved onto the grid at the end
    (to_grid; the op-amp's two leaves): grid tracks lie on 1 + 2 k um above the outline's bottom,
    which is the bottom of what is drawn before the first track is set (the leaf's bottom
    substrate tie at y = 0; to_grid checks that nothing drawn later lies lower)."""
    if not hasattr(k, "grid_y0"):
        k.grid_y0 = snap(k.top.bounding_box()[0][1])
    j = round((y0 - k.grid_y0 - 1.0) / 2.0)
    return snap(k.grid_y0 + trk(j + i))


def to_grid(k, x0):
    """Moves the whole drawing by (-x0, -grid_y0), so that the port tracks, which route() starts at
    x0, start at x = 0 and the outline's bottom is y = 0; keeps k.tracks in the moved coordinates
    and drops the pins that route() drew 0.5 um in from the tracks' ends (grid_ports draws each
    port's pin over the track's first 2 um). Returns x0."""
    x0 = snap(x0)
    dx, dy = -x0, -k.grid_y0
    for p in k.top.polygons:
        p.translate(dx, dy)
    for r in k.top.references:
        r.origin = (r.origin[0] + dx, r.origin[1] + dy)
    for lb in k.top.labels:
        lb.origin = (lb.origin[0] + dx, lb.origin[1] + dy)
    k.top.remove(*[p for p in k.top.polygons if (p.layer, p.datatype) == M4PIN])
    k.tracks = {n: round(y + dy, 3) for n, y in k.tracks.items()}
    (bx, by), _ = k.top.bounding_box()
    assert abs(bx) < 1e-6 and abs(by) < 1e-6, f"something drawn left of or below the outline: {bx}, {by}"
    return x0


def grid_ports(k, xmax, ports, supplies, supply_w=2.0):
    """Widen the supply tracks to 2 um and give every port a pin over the first 2 um from x = 0
    (kit.Block.route draws 0.6 um tracks and pins from xmin - 0.5 and xmin)."""
    for net in ports:
        yt = k.tracks[net]
        hw = (supply_w if net in supplies else TRACK_W) / 2
        if net in supplies:
            rect(k.top, M4, 0.0, yt - hw, xmax + 0.5, yt + hw)
        rect(k.top, M4PIN, 0.0, yt - hw, 2.0, yt + hw)


def outline(k):
    """The leaf's outline (doc/interfaces.rst): its drawing must start at (0, 0); the size is
    rounded up to whole 2 um."""
    (x0, y0), (x1, y1) = k.top.bounding_box()
    assert abs(x0) < 1e-6 and abs(y0) < 1e-6, f"outline not at (0, 0): {x0}, {y0}"
    return 2.0 * -(-round(x1, 3) // 2.0), 2.0 * -(-round(y1, 3) // 2.0)


def write_leaf(build, cell):
    """A grid leaf's main: draws build() into the GDS named on the command line (default
    build/gds/CELL.gds), its PCells' GDS beside it in pcells/, and prints the outline."""
    out = sys.argv[1] if len(sys.argv) > 1 else f"build/gds/{cell}.gds"
    set_tmp(os.path.join(os.path.dirname(out) or ".", "pcells"))
    k = build()
    k.lib.write_gds(out)
    w, h = outline(k)
    print(f"{out}: outline {w:.1f} x {h:.1f} um")


def set_tmp(folder):
    """Where pcell() writes each PCell's GDS before reading it into gdstk."""
    global BUILD_TMP
    BUILD_TMP = folder
    os.makedirs(folder, exist_ok=True)


BUILD_TMP = "build/gds/pcells"
