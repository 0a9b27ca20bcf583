"""weld-zero: the model of errors and noise of the power-up trim.

All voltages are in mV. "Input-referred" means at the op-amp's input pair, where the offset and the
trim add; "at OUT" means at the comparator's input (OUT against VCM, CAL mode).

The equations (doc/interfaces.rst, cells/wz_top.sp, rtl/wz_sar.sv):

  untrimmed offset         Vos                       (op-amp alone, trim and half-step at Vd = 0)
  trim at code n           T(n)                      (the DAC's level n as the trim pair applies
                                                      it, measured: T(n) = t(n) - Vos)
  half-step in CAL         h                         (the half-step pair's -u, as applied)
  CAL gain                 Gcal = 51 A / (A + 51)    (A the open-loop gain)
  in CAL at code n         OUT - VCM = Gcal (Vos + T(n) - h) + e_loop
  comparator               CMP = 1  when  OUT - VCM > Vc + e_cmp
  so                       CMP = 1  when  Vos + T(n) - h > (Vc + e) / Gcal
  SAR (D2)                 start at 100000; for bit i = 5..0: set b_i, clear it if CMP = 1
  post-trim offset         r = Vos + T(n_final)      (follower, CAL = 0)

e is the noise at the comparator's decision, at OUT (an rms from .noise of the CAL loop and the
comparator's input network: ngspice has no periodic noise analysis, so it is an estimate), drawn
anew for each decision.

Output dynamic range: THD(a) from the DFT of the amplifier's static transfer out(x) (gain -2, the
thd configuration) driven by x = x0 + a sin(theta); the largest output amplitude whose THD stays
at or below the THD row's limit, in rms, over the output noise integrated over the stated band.
"""

import math

import numpy as np

CAL_GAIN_IDEAL = 51.0     # 1 + Rf/Ri in CAL (wz_cal_sw: Rf/Ri = 50)
NBITS = 6
RESET_CODE = 32           # 100000: b5 set first, the reset code (D5)


class ModelError(Exception):
    """A parameter set or an input the model cannot use."""


def cal_gain(a_ol):
    """Closed-loop gain of the CAL loop: 51 A / (A + 51)."""
    if not a_ol > 0:
        raise ModelError(f"open-loop gain must be positive, got {a_ol}")
    return CAL_GAIN_IDEAL * a_ol / (a_ol + CAL_GAIN_IDEAL)


def ideal_trim(u_mv):
    """Trim of an ideal FARS-DAC: T(n) = (2n - 63) u (input-referred u)."""
    return np.array([(2 * n - 63) * u_mv for n in range(64)], dtype=float)


def check_levels(trim_mv):
    """64 finite levels, monotonic up (sign chain D2: code up -> trim up)."""
    t = np.asarray(trim_mv, dtype=float)
    if t.shape != (64,):
        raise ModelError(f"need 64 trim levels, got shape {t.shape}")
    if not np.all(np.isfinite(t)):
        raise ModelError("a trim level is not finite")
    if not np.all(np.diff(t) > 0):
        raise ModelError("trim levels are not monotonic up (sign chain D2)")
    return t


def sar_search(cmp_of_code):
    """The SAR's search (rtl/wz_sar.sv): trial bit set, cleared on CMP = 1, kept on CMP = 0.

    cmp_of_code(n, step) gives CMP (0 or 1) for the code n under trial at decision step 0..5.
    Returns the final code."""
    code = 0
    for step, bit in enumerate(range(NBITS - 1, -1, -1)):
        trial = code | (1 << bit)
        if not cmp_of_code(trial, step):
            code = trial
    return code


def search_code(vos_mv, trim_mv, half_mv, vc_out_mv=0.0, gcal=CAL_GAIN_IDEAL, noise_out_mv=None):
    """Final code of one calibration. noise_out_mv: six noise values at OUT, one a decision."""
    t = trim_mv

    def cmp(n, step):
        e = 0.0 if noise_out_mv is None else noise_out_mv[step]
        return 1 if gcal * (vos_mv + t[n] - half_mv) > vc_out_mv + e else 0

    return sar_search(cmp)


def residue(vos_mv, trim_mv, code):
    """Post-trim offset: the follower's offset at the final code."""
    return vos_mv + trim_mv[code]


def draw_residues(p, ndraw, seed):
    """ndraw calibrations with offsets, comparator offsets and decision noise drawn from the
    block runs' statistics (normal), fixed seed. Returns (codes, residues)."""
    rng = np.random.default_rng(seed)
    vos = p["vos_mv"] + p["vos_sigma_mv"] * rng.standard_normal(ndraw)
    vc = p["vc_out_mv"] + p["vc_sigma_mv"] * rng.standard_normal(ndraw)
    e = p["noise_out_mv"] * rng.standard_normal((ndraw, NBITS))
    t = p["trim_mv"]
    gcal = p["gcal"]
    # vectorised SAR: all draws decide together
    code = np.zeros(ndraw, dtype=int)
    for step, bit in enumerate(range(NBITS - 1, -1, -1)):
        trial = code | (1 << bit)
        cmp = gcal * (vos + t[trial] - p["half_mv"]) > vc + e[:, step]
        code = np.where(cmp, code, trial)
    return code, vos + t[code]


def yield_pct(res_mv, limit_mv=0.6):
    """Share of draws with |post-trim offset| <= limit, in %."""
    r = np.asarray(res_mv, dtype=float)
    if r.size == 0:
        raise ModelError("no draws")
    return 100.0 * float(np.mean(np.abs(r) <= limit_mv))


def offset_3sigma(res_mv):
    """|mean| + 3 sigma of the signed post-trim offsets (sigma with ddof = 1)."""
    r = np.asarray(res_mv, dtype=float)
    if r.size < 2:
        raise ModelError("need at least two draws")
    return abs(float(np.mean(r))) + 3.0 * float(np.std(r, ddof=1))


def spread(values):
    """mean and sigma (ddof = 1) of block draws; a zero or missing spread is an error (D21)."""
    v = np.asarray(values, dtype=float)
    if v.size < 2 or not np.all(np.isfinite(v)):
        raise ModelError("need at least two finite draws")
    s = float(np.std(v, ddof=1))
    if not s > 0:
        raise ModelError("zero spread over the draws: the mismatch sections did not act (D21)")
    return float(np.mean(v)), s


# ---- harmonics and dynamic range ----

def thd_db(x_v, y_v, x0_v, a_v, nharm=9, npts=4096):
    """THD in dB of out(x) driven by x0 + a sin(theta), from the static transfer (x_v, y_v)
    sampled on a rising grid; harmonics 2..nharm over the fundamental."""
    x = np.asarray(x_v, dtype=float)
    y = np.asarray(y_v, dtype=float)
    if x.size < 4 or x.shape != y.shape or not np.all(np.diff(x) > 0):
        raise ModelError("the transfer needs a rising grid of at least 4 points")
    if x0_v - a_v < x[0] or x0_v + a_v > x[-1]:
        raise ModelError("the drive leaves the swept range")
    th = 2 * math.pi * np.arange(npts) / npts
    out = np.interp(x0_v + a_v * np.sin(th), x, y)
    spec = np.fft.rfft(out) / npts
    p1 = abs(spec[1]) ** 2
    ph = sum(abs(spec[k]) ** 2 for k in range(2, nharm + 1))
    if p1 <= 0:
        raise ModelError("no fundamental")
    return 10 * math.log10(max(ph, 1e-300) / p1), 2 * abs(spec[1])


def max_amplitude(x_v, y_v, x0_v, thd_max_db, step_v=0.005):
    """Largest output amplitude (V peak, fundamental) whose THD stays <= thd_max_db, raising the
    drive from one step up to the swept range; the THD at that amplitude."""
    amax = min(x0_v - x_v[0], x_v[-1] - x0_v)
    best = None
    a = step_v
    while a <= amax + 1e-12:
        d, amp = thd_db(x_v, y_v, x0_v, a)
        if d > thd_max_db:
            break
        best = (amp, d)
        a += step_v
    if best is None:
        raise ModelError("THD above the limit at the smallest drive")
    return best


def dynamic_range_db(amp_out_v, noise_out_vrms):
    """20 log10 of the largest sine's rms over the integrated output noise."""
    if not noise_out_vrms > 0:
        raise ModelError("integrated noise must be positive")
    return 20 * math.log10(amp_out_v / math.sqrt(2) / noise_out_vrms)


def poly_coefficients(x_v, y_v, x0_v, half_span_v, order=5):
    """Harmonic coefficients of out(x0 + d) = c0 + c1 d + c2 d^2 + ... over |d| <= half_span."""
    x = np.asarray(x_v, dtype=float)
    y = np.asarray(y_v, dtype=float)
    m = np.abs(x - x0_v) <= half_span_v + 1e-12
    if np.count_nonzero(m) <= order:
        raise ModelError("too few points for the fit")
    c = np.polynomial.polynomial.polyfit(x[m] - x0_v, y[m], order)
    return c


# ---- the model at one corner ----

def predict(p, ndraw=2000, seed=2000, limit_mv=0.6):
    """Nominal final code and residue, and the statistics of ndraw calibrations."""
    p = check_params(p)
    t = p["trim_mv"]
    code = search_code(p["vos_mv"], t, p["half_mv"], p["vc_out_mv"], p["gcal"])
    r = residue(p["vos_mv"], t, code)
    codes, res = draw_residues(p, ndraw, seed)
    return {
        "code": code,
        "residue_mv": r,
        "codes": codes,
        "residues_mv": res,
        "yield_pct": yield_pct(res, limit_mv),
        "offset_3sigma_mv": offset_3sigma(res),
    }


# ---- parameter files: what the model bench measured at one corner ----

SCALARS = ("vos_mv", "vos_sigma_mv", "half_mv", "gcal", "vc_out_mv", "vc_sigma_mv", "noise_out_mv")


def check_params(p):
    """Every parameter present, a finite number, spreads and noise not negative, 64 monotonic
    levels, a CAL gain above 1."""
    if not isinstance(p, dict):
        raise ModelError("parameters must be a mapping")
    for k in SCALARS:
        if k not in p:
            raise ModelError(f"missing parameter {k}")
        v = p[k]
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ModelError(f"parameter {k} is not a finite number: {v!r}")
    for k in ("vos_sigma_mv", "vc_sigma_mv", "noise_out_mv"):
        if p[k] < 0:
            raise ModelError(f"parameter {k} is negative")
    if not p["gcal"] > 1:
        raise ModelError("CAL gain must be above 1")
    if "trim_mv" not in p:
        raise ModelError("missing parameter trim_mv")
    levels = p["trim_mv"]
    if not isinstance(levels, (list, tuple, np.ndarray)) or any(
            isinstance(x, bool) or not isinstance(x, (int, float, np.floating)) for x in levels):
        raise ModelError("trim_mv must be a list of numbers")
    q = {k: float(p[k]) for k in SCALARS}
    q["trim_mv"] = check_levels(levels)
    return q


def save_params(p, path):
    import json
    q = check_params(p)
    q["trim_mv"] = [float(x) for x in q["trim_mv"]]
    with open(path, "w") as f:
        json.dump(q, f, indent=1)


def load_params(path):
    import json
    try:
        with open(path) as f:
            p = json.load(f)
    except json.JSONDecodeError as e:
        raise ModelError(f"{path}: not a parameter file: {e}") from None
    return check_params(p)


def main(argv):
    """python3 model/weld_zero_model.py PARAMS.json [VOS_MV]: the model's nominal final code and
    post-trim offset, and its 2000-draw statistics; with VOS_MV, the untrimmed offset replaced."""
    if len(argv) not in (2, 3):
        print(main.__doc__)
        return 2
    p = load_params(argv[1])
    if len(argv) == 3:
        p["vos_mv"] = float(argv[2])
    r = predict(p)
    print(f"code = {r['code']}")
    print(f"residue_mv = {r['residue_mv']:.4f}")
    print(f"yield_pct = {r['yield_pct']:.2f}")
    print(f"offset_3sigma_mv = {r['offset_3sigma_mv']:.4f}")
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main(sys.argv))
    except (ModelError, OSError, ValueError) as e:
        print(f"model: {e}", file=sys.stderr)
        sys.exit(1)
