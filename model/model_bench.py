"""weld-zero model bench: block runs at one corner, then the model (model/weld_zero_model.py).

A signoff command bench (signoff/weld_zero.toml, benches `model` and `model_blocks`): signoff
runs it once a corner from the project root with SIGNOFF_DIR (its run folder: all files go
there), SIGNOFF_HEADER (models, options, temperature, vdd, vddl of the corner), SIGNOFF_NETLIST
(the leaf cells listed in `cell`) and SIGNOFF_CORNER set. Each block deck is its own ngspice run
in SIGNOFF_DIR/NAME/ that includes the header and the netlist.

  python3 model/model_bench.py blocks   block runs and the model's 2000 draws (bench model_blocks)
  python3 model/model_bench.py full     the same, the amplifier's transfer and noise, and one whole
                                        calibration on transistors (bench model)
  python3 model/model_bench.py nominal  no draws: the nominal final code and post-trim offset alone
                                        (make model-offset, outside CI)

Mismatch draws (D21): the model rows have no samples, so the header loads the nominal sections.
The op-amp and comparator draws use a copy of the header with each kit section that has one
(MOS lv and hv, RES, CAP, HBT) switched to its *_mismatch section and a fixed seed; in one run
every instance draws apart, so each written-out copy of a block is one draw.
Two ngspice runs at a time, each on one thread (D20): in `full` the whole calibration runs beside
the block runs, in `blocks` and `nominal` the comparator's runs beside the op-amp's.
Prints figures as `name = number`; exits non-zero when a simulation fails or a value is missing.
"""

import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import weld_zero_model as wzm  # noqa: E402

# ---- stated numbers: draws and seeds ----
OA_DRAWS = 24           # op-amp copies, one mismatch run
OA_SEED = 11
CMP_DRAWS = 16          # comparator copies, one mismatch run
CMP_SEED = 12
MODEL_DRAWS = 2000      # the model's calibrations
MODEL_SEED = 2000
LIMIT_MV = 0.6          # the post-trim offset row
THD_LIMIT_DB = -80.0    # the thd row (signoff/weld_zero.limits.toml)
# noise bands: the decision (the CAL loop is far inside 100 MHz), and the dynamic range's band
NOISE_CMP_BAND = (10.0, 100e6)
NOISE_DR_BAND = (10.0, 20e3)
# comparator ramps (at OUT level): strobes every CMP_PER as in bench/cmp.sp (2 MHz); pass 1
# V(INP) - 1.4 V = A sinh(B k) up from -VMAX to +VMAX, pass 2 CMP_FINE linear steps about each
# copy's pass-1 bracket, up then down
CMP_PER = 500e-9
CMP_A = 8e-3
CMP_B = 0.45
CMP_VMAX = 0.150
CMP_FINE = 12
CMP_FINE_MARGIN = 1e-3
CMP_T0 = 1e-6
# the static transfer: swept range and step
THD_X0 = 1.4
THD_STEP = 0.01

SECTIONS_WITH_MISMATCH = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib",
                          "cornerHBT.lib")


class BenchError(Exception):
    pass


# ---- header, run folders, ngspice ----

def mismatch_header(text, seed):
    """The corner's header with the kit's *_mismatch sections and the given seed."""
    out = []
    nlib = 0
    nseed = 0
    for line in text.splitlines():
        f = line.split()
        if len(f) == 3 and f[0].lower() == ".lib" and os.path.basename(f[1]) in SECTIONS_WITH_MISMATCH:
            if f[2].endswith("_mismatch"):
                raise BenchError(f"header already has a mismatch section: {line}")
            line = f"{f[0]} {f[1]} {f[2]}_mismatch"
            nlib += 1
        elif f and f[0].lower() in (".option", ".options") and re.search(r"\bseed\s*=", line, re.I):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.I)
            nseed += 1
        out.append(line)
    if nlib != len(SECTIONS_WITH_MISMATCH):
        raise BenchError(f"header: found {nlib} of the {len(SECTIONS_WITH_MISMATCH)} kit sections to switch")
    if nseed != 1:
        raise BenchError("header: no single seed option")
    return "\n".join(out) + "\n"


def spiceinit_text():
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        lines.append(f"osdi {os.path.join(osdi, name)}")
    return "\n".join(lines) + "\n"


def fill(template, values):
    text = template
    for k, v in values.items():
        text = text.replace(f"@@{k}@@", str(v))
    left = re.findall(r"@@\w+@@", text)
    if left:
        raise BenchError(f"unfilled placeholders: {sorted(set(left))}")
    return text


def assemble(deck, header_path, netlist_path):
    """Title line, header, netlist, then the deck's body (its own title line dropped)."""
    title, _, body = deck.partition("\n")
    return f"{title}\n.include {header_path}\n.include {netlist_path}\n{body}"


def run_ngspice(folder, name, deck_text):
    """One ngspice run in folder/name; returns its output. Fails on a non-zero exit, an error
    line or a time-out."""
    d = os.path.join(folder, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(spiceinit_text())
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(deck_text)
    t0 = time.time()
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True,
                       timeout=1800)
    out = p.stdout + "\n" + p.stderr
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(out)
    dt = time.time() - t0
    print(f"info: {name}: ngspice {dt:.1f} s, exit {p.returncode}")
    if p.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {p.returncode} (see {d}/run.log)")
    # a .nodeset on a node that does not exist is only a warning in ngspice: it fails here (D43)
    bad = [ln for ln in out.splitlines()
           if re.match(r"\s*(error|fatal)", ln, re.I) or "timestep too small" in ln.lower()
           or "singular matrix" in ln.lower() or "nodeset on non-existent node" in ln.lower()]
    if bad:
        raise BenchError(f"{name}: {bad[0].strip()} (see {d}/run.log)")
    return out, dt


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_values(text, names):
    """Values printed as `name = number`; every name exactly once, a number, finite."""
    got = {}
    for ln in text.splitlines():
        m = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", ln)
        if m and m.group(1) in names:
            if m.group(1) in got:
                raise BenchError(f"{m.group(1)} printed twice")
            if not re.fullmatch(NUM, m.group(2)):
                raise BenchError(f"{m.group(1)}: not a number: {m.group(2)!r}")
            v = float(m.group(2))
            if not math.isfinite(v):
                raise BenchError(f"{m.group(1)}: not finite")
            got[m.group(1)] = v
    missing = [n for n in names if n not in got]
    if missing:
        raise BenchError(f"missing values: {missing[:5]}{' ...' if len(missing) > 5 else ''}")
    return got


def read_sweep(path):
    """wrdata with wr_singlescale and wr_vecnames: a header line, then x y rows."""
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 5:
        raise BenchError(f"{path}: too few lines")
    rows = []
    for ln in lines[1:]:
        f = ln.split()
        if len(f) != 2 or not all(re.fullmatch(NUM, x) for x in f):
            raise BenchError(f"{path}: garbled line {ln!r}")
        rows.append((float(f[0]), float(f[1])))
    a = np.array(rows)
    if not np.all(np.isfinite(a)):
        raise BenchError(f"{path}: not finite")
    return a[:, 0], a[:, 1]


def join_sweeps(up, dn):
    """The up sweep (x rising from x0) and the down sweep (x falling from x0) as one rising grid."""
    xu, yu = up
    xd, yd = dn
    if not (np.all(np.diff(xu) > 0) and np.all(np.diff(xd) < 0)) or abs(xu[0] - xd[0]) > 1e-9:
        raise BenchError("sweeps do not start together and run apart")
    x = np.concatenate([xd[::-1], xu[1:]])
    y = np.concatenate([yd[::-1], yu[1:]])
    return x, y


# ---- block runs ----

def code_lines(code, cal, vdd):
    """The DAC's control line levels for code n (S = b5, K_i = b_i XNOR b5) and CAL."""
    b = [(code >> i) & 1 for i in range(6)]
    s = b[5]
    k = [1 if b[i] == s else 0 for i in range(5)]
    lv = {"vs": s, "vsb": 1 - s, "vc": cal, "vcb": 1 - cal}
    for i in range(5):
        lv[f"vk{i}"] = k[i]
        lv[f"vk{i}b"] = 1 - k[i]
    return {n: v * vdd for n, v in lv.items()}


TRIM_STATES = [(n, 0) for n in range(64)] + [(32, 1), (31, 1)]
# the line sources of model/trim_dc.sp: code_lines() name -> the source's node
LINE_NODES = {"vs": "S_D", "vsb": "SB_D", "vc": "C_D", "vcb": "CB_D",
              **{f"vk{i}": f"K{i}_D" for i in range(5)}, **{f"vk{i}b": f"K{i}B_D" for i in range(5)}}


def dc_line_sources(code, cal, vdd):
    """The line sources as DC sources at one state (the first run's operating point)."""
    return "\n".join(f"V{n.upper()} {LINE_NODES[n]} 0 dc {v:.6g}"
                      for n, v in code_lines(code, cal, vdd).items())


def sweep_line_sources(vdd):
    """The line sources as B-sources of SW: state k at SW = k, linear between two states."""
    levels = [code_lines(code, cal, vdd) for code, cal in TRIM_STATES]
    out = ["VSW sw 0 dc 0"]
    for n, node in LINE_NODES.items():
        pts = ", ".join(f"{k},{lv[n]:.6g}" for k, lv in enumerate(levels))
        out.append(f"B{n.upper()} {node} 0 V = pwl(v(sw), {pts})")
    return "\n".join(out)


def trim_states_text():
    """The control section of the sweep: one DC sweep through the states, then the figures of
    each state read at its own point."""
    last = len(TRIM_STATES) - 1
    # SW from 0 to the last state in steps of one state (state k at SW = k, the sweep's point k),
    # each state solved by Newton from the one before; the end is a little past the last state
    # so that rounding cannot lose its point. Steps of a state, not fractions of one: points
    # between two states (lines part way through their swing) went to gmin stepping at some
    # transitions (ss_cold: 5 events with steps of 0.2, 7 with 0.5, 10 with 1/7; 58 to 150 s of
    # CPU), while whole steps had none at the three corners, 2.8 s (runs of this branch's first
    # cut, all leaves extracted)
    out = [f"dc vsw 0 {last + 0.02} 1",
           "let vt = (v(out) - v(inp))*1000", "let vdt = (v(trp) - v(trm))*1000",
           "let vct = (v(trp) + v(trm))/2",
           f"if length(vt) <> {last + 1}", '  echo "ERROR: the trim sweep stopped early"', "  quit 1", "end"]
    for i in range(len(TRIM_STATES)):
        out += [f"let t_{i} = vt[{i}]", f"let vd_{i} = vdt[{i}]", f"let vcm_{i} = vct[{i}]",
                f'echo "t_{i} = $&t_{i}"', f'echo "vd_{i} = $&vd_{i}"', f'echo "vcm_{i} = $&vcm_{i}"']
    return "\n".join(out)


def read_op_dump(path):
    """wrdata of every vector of an operating point (wr_vecnames, no single scale): a header of
    (scale, name) pairs and one row of (scale, value) pairs. Returns the node voltages."""
    with open(path) as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) != 2:
        raise BenchError(f"{path}: expected a header and one row, got {len(lines)} lines")
    h, v = lines[0].split(), lines[1].split()
    if len(h) != len(v) or len(h) % 2:
        raise BenchError(f"{path}: garbled header or row")
    nodes = {}
    for i in range(1, len(h), 2):
        name = h[i]
        if "#" in name or "@" in name or "[" in name:
            continue
        if not re.fullmatch(NUM, v[i]):
            raise BenchError(f"{path}: {name}: not a number {v[i]!r}")
        nodes[name] = float(v[i])
    if not nodes:
        raise BenchError(f"{path}: no node voltages")
    return nodes


def nodeset_lines(nodes, prefix=""):
    return "\n".join(f".nodeset v({prefix}{n})={x:.9g}" for n, x in sorted(nodes.items()))


def block_trim(ctx):
    """Phase 1: one operating point at code 32 (the kit's MOS need source stepping here, several
    seconds); its node voltages become the starting guess (.nodeset) of phase 2, the 66 states,
    and of the op-amp draws."""
    tmpl = open(os.path.join(HERE, "trim_dc.sp")).read()
    first = "\n".join(["op", "set wr_vecnames", "wrdata op_dump.txt all"])
    deck = fill(tmpl, {"ROOT": ctx["root"], "STATES": first, "NODESETS": TRIM_OP_NODESET,
                       "LINES": dc_line_sources(32, 0, ctx["vdd"])})
    _, dt1 = run_ngspice(ctx["dir"], "trim_op", assemble(deck, ctx["header"], ctx["netlist"]))
    nodes = read_op_dump(os.path.join(ctx["dir"], "trim_op", "op_dump.txt"))
    deck = fill(tmpl, {"ROOT": ctx["root"], "STATES": trim_states_text(),
                       "NODESETS": nodeset_lines(nodes), "LINES": sweep_line_sources(ctx["vdd"])})
    out, dt = run_ngspice(ctx["dir"], "trim", assemble(deck, ctx["header"], ctx["netlist"]))
    names = [f"{p}_{i}" for i in range(len(TRIM_STATES)) for p in ("t", "vd", "vcm")]
    v = parse_values(out, names + ["states_done"])
    t = np.array([v[f"t_{i}"] for i in range(64)])
    vd = np.array([v[f"vd_{i}"] for i in range(64)])
    return trim_params(t, vd, v["t_64"], v["t_65"], v["vcm_32"]), nodes, dt1 + dt


def trim_params(t, vd, t_cal32, t_cal31, vtap):
    """Untrimmed offset, trim levels and half-step from the follower's offsets t(n)."""
    if not np.all(np.diff(t) > 0):
        raise BenchError("the trim levels are not monotonic up")
    vos = (t[31] + t[32]) / 2           # Vd = 0: between codes 31 and 32
    h = ((t[32] - t_cal32) + (t[31] - t_cal31)) / 2
    return {"vos_mv": vos, "trim_mv": t - vos, "half_mv": h, "lsb_mv": (t[63] - t[0]) / 63,
            "gm_ratio": (t[63] - t[0]) / (vd[63] - vd[0]), "vtap_v": vtap}


FIXTURE_NODES = ("xamp.", "xbias.")
BIAS_NODESET = ".nodeset v(vbn)=0.93 v(vbp)={vdd-1.1} v(xbias.pg)={vdd-0.9} v(xbias.sx)=0"
# the first trim run's operating point at code 32: the bias as above, and the op-amp's own
# high-impedance nodes and the core's tail loop as bench/ac.sp names them (without these it went
# to gmin stepping, about 1,700 iterations against a few dozen; doc/design_notes.rst, "Operating
# points by Newton, not gmin stepping")
TRIM_OP_NODESET = BIAS_NODESET + """
.nodeset v(out)=1.4 v(xamp.xout.x)=0.9 v(xamp.xout.d1)={vdd-1.1} v(xamp.fp)=0.38 v(xamp.fm)=0.38
.nodeset v(xamp.xcore.vt)={vdd-1.08} v(xamp.xcore.pd)={vdd-1.09} v(xamp.xcore.r)=2.2 v(xamp.xcore.tail)=2.2
.nodeset v(xamp.xcore.nr)=0.9 v(xamp.xcore.dr)=0.68"""


FIXTURE_PORTS = ("out", "inp")   # the fixture's ports: outside it they are OUTk and INPk
FIXTURE_INNER = ("ins", "trp", "trm", "hp", "hm", "vbp", "vbpc", "vbnc", "vbn")


def oa_fixture_nodesets(nodes, k):
    """The trim run's solution as the starting guess of op-amp copy k (its op-amp and bias).
    A port of the fixture is named by its outer node (out -> outk), since x{k}.out does not
    exist (D43; ngspice would only warn and drop it)."""
    inner = {n: x for n, x in nodes.items() if n.startswith(FIXTURE_NODES) or n in FIXTURE_INNER}
    ports = {f"{n}{k}": nodes[n] for n in FIXTURE_PORTS if n in nodes}
    return nodeset_lines(inner, prefix=f"x{k}.") + "\n" + nodeset_lines(ports)


def block_opamp_draws(ctx, vtap, nodes):
    n = OA_DRAWS
    copies = "\n".join(f"X{k} VDD VTAP OUT{k} INP{k} wzm_oa_fixture" for k in range(n))
    prints = "\n".join(f'let vos_{k} = (v(out{k}) - v(inp{k}))*1000\necho "vos_{k} = $&vos_{k}"'
                       for k in range(n))
    nodesets = "\n".join(oa_fixture_nodesets(nodes, k) for k in range(n))
    deck = fill(open(os.path.join(HERE, "opamp_draws.sp")).read(),
                {"ROOT": ctx["root"], "NCOPY": n, "VTAP": f"{vtap:.6f}",
                 "COPIES": copies + "\n" + nodesets, "PRINTS": prints})
    hdr = os.path.join(ctx["dir"], "header_mismatch_oa.spice")
    with open(hdr, "w") as f:
        f.write(mismatch_header(ctx["header_text"], OA_SEED))
    out, dt = run_ngspice(ctx["dir"], "opamp_draws", assemble(deck, hdr, ctx["netlist"]))
    v = parse_values(out, [f"vos_{k}" for k in range(n)] + ["copies_done"])
    return np.array([v[f"vos_{k}"] for k in range(n)]), dt


def sinh_levels():
    """Pass 1 (coarse): V(INP) - 1.4 V = A sinh(B k), k = -K..K, up from past -VMAX to past
    +VMAX. Up only: pass 2 needs only the bracket of the trip, and its own down ramp gives the
    hysteresis (a down ramp here gave the same bracket, since the hysteresis, under 0.25 mV in
    the cmp bench, is far inside the coarse spacing, 3.6 mV at 0; it cost a third of the draws'
    strobes)."""
    kmax = math.ceil(math.asinh(CMP_VMAX / CMP_A) / CMP_B)
    return CMP_A * np.sinh(CMP_B * np.arange(-kmax, kmax + 1))


def fine_levels(v_a, v_b):
    """Pass 2 (fine): a linear ramp of CMP_FINE steps about the coarse bracket (v_a, v_b), up then
    down."""
    c = (v_a + v_b) / 2
    w = 0.75 * abs(v_a - v_b) + CMP_FINE_MARGIN
    up = np.linspace(c - w, c + w, CMP_FINE + 1)
    return np.concatenate([up, up[::-1]])


def cmp_timing(nlevels):
    """Strobe k: CLKH rises at t0 + k PER; the ramp passes through level k at that edge and runs
    linear between strobes (CMP_T0 first for the operating point to settle)."""
    t0 = CMP_T0 + CMP_PER / 2
    return t0, t0 + CMP_PER * np.arange(nlevels)


def strobe_before(t, tk):
    """The index of the last strobe edge at or before time t (the strobe that flipped OUTL)."""
    return int(np.searchsorted(tk, t, side="right")) - 1


def trip_levels(t_up, t_dn, tk, levels):
    """The levels at the strobes that flipped OUTL (the last strobe edge before each crossing),
    on the up ramp and on the down ramp."""
    n = len(levels) // 2
    iu, idn = strobe_before(t_up, tk), strobe_before(t_dn, tk)
    if not (0 < iu < n - 1) or not (n < idn < 2 * n - 1):
        raise BenchError("a trip point lies outside its ramp (offset beyond the ramp, or no decision)")
    return levels[iu], levels[idn]


def up_bracket(t_up, tk, levels):
    """On an up ramp alone: the levels at the last strobe before OUTL rose and at the strobe that
    flipped it (the bracket of the trip point)."""
    iu = strobe_before(t_up, tk)
    if not (0 < iu < len(levels)):
        raise BenchError("a trip point lies outside its ramp (offset beyond the ramp, or no decision)")
    return levels[iu - 1], levels[iu]


def run_cmp(ctx, ramps, header_path, name, turn=True):
    """One transient of len(ramps) comparator copies, copy k driven by ramps[k] (all of one
    length); returns the up and down trip levels of each copy (V), or with turn=False (an up
    ramp alone) the bracket of its up trip."""
    ncopy = len(ramps)
    nl = len(ramps[0])
    t0, tk = cmp_timing(nl)
    tstop = tk[-1] + CMP_PER
    # the down ramp's crossing is the first fall after the turn (half a period before the strobe
    # of the down ramp's first level)
    tturn = tk[nl // 2] - CMP_PER / 2 if turn else None
    lines = []
    for k, lv in enumerate(ramps):
        if len(lv) != nl:
            raise BenchError("ramps of unequal length")
        pwl = " ".join(f"{a:.5e} {1.4 + b:.7f}" for a, b in zip(np.concatenate([[0.0], tk]),
                                                              np.concatenate([[lv[0]], lv])))
        lines.append(f"VRAMP{k} RAMP{k} 0 pwl({pwl})")
        lines.append(f"X{k} VDD VDDL RAMP{k} CKS OUTL{k} wzm_cmp_fixture")
    ic = "\n".join(f".ic v(x{k}.xdut.lq)=0 v(x{k}.xdut.lqb)={{vdd}}" for k in range(ncopy))
    meas = []
    for k in range(ncopy):
        # a failed meas keeps the vector's old value: -1 marks "no crossing"
        meas += [f"let mu_{k} = -1", f"meas tran mu_{k} when v(outl{k})=$&halfl rise=1",
                 f'echo "tup_{k} = $&mu_{k}"']
        if turn:
            meas += [f"let md_{k} = -1", f"meas tran md_{k} when v(outl{k})=$&halfl fall=1 td={tturn:.5e}",
                     f'echo "tdn_{k} = $&md_{k}"']
    deck = fill(open(os.path.join(HERE, "cmp_draws.sp")).read(),
                {"NCOPY": ncopy, "PER": f"{CMP_PER:.4e}", "TCK0": f"{t0:.5e}",
                 "TON": f"{CMP_PER / 2 - 1e-9:.4e}", "COPIES": "\n".join(lines), "IC": ic,
                 "TSTOP": f"{tstop:.5e}", "MEAS": "\n".join(meas)})
    out, dt = run_ngspice(ctx["dir"], name, assemble(deck, header_path, ctx["netlist"]))
    dirs = ("up", "dn") if turn else ("up",)
    v = parse_values(out, [f"t{d}_{k}" for k in range(ncopy) for d in dirs] + ["copies_done"])
    trips = []
    for k in range(ncopy):
        if any(v[f"t{d}_{k}"] <= 0 for d in dirs):
            raise BenchError(f"{name}: copy {k}: OUTL did not flip on every ramp")
        if turn:
            trips.append(trip_levels(v[f"tup_{k}"], v[f"tdn_{k}"], tk, ramps[k]))
        else:
            trips.append(up_bracket(v[f"tup_{k}"], tk, ramps[k]))
    return trips, dt


def block_cmp(ctx, ncopy, header_path, name):
    """Comparator offsets of ncopy copies in two runs of the same netlist and seed (so the same
    draws): a coarse sinh ramp up from -VMAX to +VMAX, then a fine linear ramp up and down about
    each copy's coarse bracket. Offset = mean of the up and down trip levels (the input filters' lag
    cancels), hysteresis = up - down; both in mV."""
    coarse, dt1 = run_cmp(ctx, [sinh_levels()] * ncopy, header_path, name + "_coarse", turn=False)
    fine, dt2 = run_cmp(ctx, [fine_levels(a, b) for a, b in coarse], header_path, name + "_fine")
    offs = np.array([(u + d) / 2 for u, d in fine]) * 1000
    hyst = np.array([u - d for u, d in fine]) * 1000
    return offs, hyst, dt1 + dt2


def block_loop(ctx):
    deck = fill(open(os.path.join(HERE, "loop.sp")).read(),
                {"ROOT": ctx["root"], "VDD": ctx["vdd"], "NFLO": f"{NOISE_CMP_BAND[0]:g}",
                 "NFHI": f"{NOISE_CMP_BAND[1]:g}"})
    out, dt = run_ngspice(ctx["dir"], "loop", assemble(deck, ctx["header"], ctx["netlist"]))
    return parse_values(out, ["a_ol", "vout_cal_v", "vcm_cal_v", "vdiff_cal_mv", "vn_cmp_uv"]), dt


def block_thd(ctx):
    vdd = ctx["vdd"]
    # OUT = 1.4 - 2 (x - 1.4): past OUT's low rail at x = 2.1 and its high rail at x = 1.4 - (vdd - 1.4)/2
    xhi = round(THD_X0 + THD_X0 / 2 + 0.3, 2)
    xlo = round(max(THD_X0 - (vdd - THD_X0) / 2 - 0.3, 0.0), 2)
    deck = fill(open(os.path.join(HERE, "thd_dc.sp")).read(),
                {"ROOT": ctx["root"], "XHI": xhi, "XLO": xlo, "XSTEP": THD_STEP,
                 "NFLO": f"{NOISE_DR_BAND[0]:g}", "NFHI": f"{NOISE_DR_BAND[1]:g}"})
    out, dt = run_ngspice(ctx["dir"], "thd", assemble(deck, ctx["header"], ctx["netlist"]))
    v = parse_values(out, ["vn_out_uv", "sweeps_done"])
    d = os.path.join(ctx["dir"], "thd")
    x, y = join_sweeps(read_sweep(os.path.join(d, "thd_up.txt")),
                       read_sweep(os.path.join(d, "thd_dn.txt")))
    return x, y, v["vn_out_uv"], dt


def cal_deck(root):
    """bench/cal.sp, the whole calibration, with its includes made absolute; the leaf cells come
    from the netlist, the parents and the SAR from the project, the stdcells from the kit."""
    text = open(os.path.join(root, "bench", "cal.sp")).read()
    out = []
    for ln in text.splitlines():
        m = re.match(r"^\.include\s+(\S+)\s*$", ln, re.I)
        if m:
            p = m.group(1).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
            if not os.path.isabs(p):
                p = os.path.join(root, p)
            if not os.path.exists(p):
                raise BenchError(f"cal deck: missing include {p}")
            ln = f".include {p}"
        out.append(ln)
    return "\n".join(out) + "\n"


def block_cal(ctx):
    out, dt = run_ngspice(ctx["dir"], "cal", assemble(cal_deck(ctx["root"]), ctx["header"], ctx["netlist"]))
    v = parse_values(out, ["code_final", "vos_after_mv", "vos_before_mv", "done_us"])
    return v, dt


def block_comparator(ctx, nominal, times):
    """The comparator's nominal offset and, unless nominal, the spread of its fixed-seed draws
    (D21); returns (nominal offsets, sigma) in mV at OUT."""
    c_nom, h_nom, times["cmp_nominal"] = block_cmp(ctx, 1, ctx["header"], "cmp_nominal")
    print(f"info: comparator offset: nominal {c_nom[0]:+.3f} mV (hysteresis {h_nom[0]:+.3f} mV)")
    cm_sigma = 0.0
    if not nominal:
        hdr = os.path.join(ctx["dir"], "header_mismatch_cmp.spice")
        with open(hdr, "w") as f:
            f.write(mismatch_header(ctx["header_text"], CMP_SEED))
        cm, hm, times["cmp_draws"] = block_cmp(ctx, CMP_DRAWS, hdr, "cmp_draws")
        cm_mean, cm_sigma = wzm.spread(cm)
        print(f"info: comparator offset draws: {CMP_DRAWS} copies, seed {CMP_SEED}: mean {cm_mean:+.3f} mV, "
              f"sigma {cm_sigma:.3f} mV, 3-sigma {3 * cm_sigma:.3f} mV, range {cm.min():+.2f}..{cm.max():+.2f} mV")
    return c_nom, cm_sigma


# ---- the bench ----

def main(argv):
    if len(argv) != 2 or argv[1] not in ("blocks", "full", "nominal"):
        print(__doc__)
        return 2
    full = argv[1] == "full"
    nominal = argv[1] == "nominal"
    t_start = time.time()
    ctx = {"root": os.getcwd(), "dir": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
           "netlist": os.environ["SIGNOFF_NETLIST"], "vdd": float(os.environ["SIGNOFF_VDD"])}
    with open(ctx["header"]) as f:
        ctx["header_text"] = f.read()
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    times = {}

    # one run beside the main sequence: the whole calibration in `full`, else the comparator's
    pool = ThreadPoolExecutor(max_workers=1)
    cal_future = pool.submit(block_cal, ctx) if full else None
    cmp_future = None if full else pool.submit(block_comparator, ctx, nominal, times)

    tp, nodes, times["trim"] = block_trim(ctx)
    print(f"info: {corner}: untrimmed offset {tp['vos_mv']:+.4f} mV, LSB {tp['lsb_mv']:.4f} mV, "
          f"half-step {tp['half_mv']:.4f} mV, gm ratio {tp['gm_ratio']:.5f}, middle tap {tp['vtap_v']:.4f} V")

    oa_sigma = 0.0
    if not nominal:
        oa, times["opamp_draws"] = block_opamp_draws(ctx, tp["vtap_v"], nodes)
        oa_mean, oa_sigma = wzm.spread(oa)
        print(f"info: op-amp offset draws: {OA_DRAWS} copies, seed {OA_SEED}: mean {oa_mean:+.4f} mV, "
              f"sigma {oa_sigma:.4f} mV, range {oa.min():+.3f}..{oa.max():+.3f} mV")

    if cmp_future is None:
        c_nom, cm_sigma = block_comparator(ctx, nominal, times)
    else:
        c_nom, cm_sigma = cmp_future.result()

    lp, times["loop"] = block_loop(ctx)
    gcal = wzm.cal_gain(lp["a_ol"])
    noise_out_mv = lp["vn_cmp_uv"] / 1000
    print(f"info: open-loop gain {20 * math.log10(lp['a_ol']):.1f} dB, CAL gain {gcal:.3f}; noise at "
          f"the decision {lp['vn_cmp_uv']:.1f} uV rms at OUT ({NOISE_CMP_BAND[0]:g} Hz..{NOISE_CMP_BAND[1]:g} Hz, "
          f".noise estimate), {lp['vn_cmp_uv'] / gcal:.2f} uV input-referred")

    print(f"info: CAL at code 32: V(OUT) - V(VCM) = {1000 * (lp['vout_cal_v'] - lp['vcm_cal_v']):+.3f} mV, "
          f"that over the CAL gain {1000 * (lp['vout_cal_v'] - lp['vcm_cal_v']) / gcal:+.4f} mV, "
          f"V(AINM) - V(AINP) = {lp['vdiff_cal_mv']:+.4f} mV (the follower's untrimmed offset {tp['vos_mv']:+.4f} mV)")
    p = {"vos_mv": tp["vos_mv"], "vos_sigma_mv": oa_sigma, "trim_mv": tp["trim_mv"],
         "half_mv": tp["half_mv"], "gcal": gcal, "vc_out_mv": float(c_nom[0]),
         "vc_sigma_mv": cm_sigma, "noise_out_mv": noise_out_mv}
    # the parameters as a file in the run folder (make model-offset and model-hist read it)
    wzm.save_params(p, os.path.join(ctx["dir"], "model_params.json"))
    res = wzm.predict(p, MODEL_DRAWS, MODEL_SEED, LIMIT_MV)
    print(f"info: model: nominal final code {res['code']}, post-trim offset {res['residue_mv']:+.4f} mV")
    if nominal:
        print(f"code = {res['code']}")
        print(f"residue_mv = {res['residue_mv']:.4f}")
        print("info: time: " + ", ".join(f"{k} {v:.0f} s" for k, v in times.items()))
        return 0
    r = res["residues_mv"]
    np.savetxt(os.path.join(ctx["dir"], "model_residues_mv.txt"), r, fmt="%.6f",
               header=f"model post-trim offsets (mV), {MODEL_DRAWS} draws, seed {MODEL_SEED}, corner {corner}")
    print(f"info: model draws: {MODEL_DRAWS}, seed {MODEL_SEED}: mean {np.mean(r):+.4f} mV, sigma "
          f"{np.std(r, ddof=1):.4f} mV, |max| {np.max(np.abs(r)):.4f} mV; offset_3sigma = |mean| + 3 sigma")
    print(f"offset_3sigma_mv = {res['offset_3sigma_mv']:.4f}")
    print(f"yield_pct = {res['yield_pct']:.2f}")
    print(f"oa_sigma_mv = {oa_sigma:.4f}")
    print(f"cmp_sigma_mv = {cm_sigma:.4f}")

    if full:
        x, y, vn_uv, times["thd"] = block_thd(ctx)
        c = wzm.poly_coefficients(x, y, THD_X0, 0.5)
        amp, thd_at = wzm.max_amplitude(x, y, THD_X0, THD_LIMIT_DB)
        thd_2vpp, _ = wzm.thd_db(x, y, THD_X0, 0.5)
        dr = wzm.dynamic_range_db(amp, vn_uv * 1e-6)
        print(f"info: static transfer at gain -2: c1 {c[1]:.5f}, c2/c1 {c[2] / c[1]:.3e} /V, "
              f"c3/c1 {c[3] / c[1]:.3e} /V^2; THD at 2 Vpp out {thd_2vpp:.1f} dB (static)")
        print(f"info: largest output within THD {THD_LIMIT_DB:g} dB: {amp:.3f} V peak (THD {thd_at:.1f} dB); "
              f"output noise {vn_uv:.2f} uV rms over {NOISE_DR_BAND[0]:g} Hz..{NOISE_DR_BAND[1]:g} Hz")
        print(f"dr_db = {dr:.2f}")
        cal, times["cal"] = cal_future.result()
        code_t = int(round(cal["code_final"]))
        err = abs(res["residue_mv"] - cal["vos_after_mv"])
        print(f"info: transistors: final code {code_t}, post-trim offset {cal['vos_after_mv']:+.4f} mV, "
              f"before trim {cal['vos_before_mv']:+.4f} mV")
        print(f"error_mv = {err:.5f}")
        print(f"code_diff = {res['code'] - code_t}")

    total = time.time() - t_start
    print("info: time: " + ", ".join(f"{k} {v:.0f} s" for k, v in times.items()) + f"; total {total:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        code = main(sys.argv)
    except (BenchError, wzm.ModelError, subprocess.TimeoutExpired, KeyError, OSError) as e:
        print(f"model bench: {e}", file=sys.stderr)
        code = 1
    sys.stdout.flush()
    sys.stderr.flush()
    # a failure leaves no wait for the run beside it (its thread would hold the exit)
    os._exit(code)
