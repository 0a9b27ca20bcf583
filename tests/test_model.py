"""Known answers of the model's equations (model/weld_zero_model.py)."""
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import weld_zero_model as wzm  # noqa: E402

U = 0.224  # input-referred u (mV): LSB = 2u


def params(vos=0.0, half=U, vc=0.0, gcal=51.0, vos_sigma=0.0, vc_sigma=0.0, noise=0.0, trim=None):
    return {"vos_mv": vos, "vos_sigma_mv": vos_sigma, "half_mv": half, "gcal": gcal,
            "vc_out_mv": vc, "vc_sigma_mv": vc_sigma, "noise_out_mv": noise,
            "trim_mv": list(wzm.ideal_trim(U) if trim is None else trim)}


def test_zero_offset_ends_at_reset_code():
    # CMP = 1 exactly when (2n - 64) u > 0: the largest n with (2n - 64) u <= 0 is 32
    t = wzm.ideal_trim(U)
    assert wzm.search_code(0.0, t, U) == 32
    assert wzm.residue(0.0, t, 32) == pytest.approx(U)
    # a hair above zero: code 32 decides CMP = 1, so 31
    assert wzm.search_code(1e-6, t, U) == 31
    assert wzm.search_code(-1e-6, t, U) == 32


@pytest.mark.parametrize("k", [-20, -5, -1, 1, 3, 7, 25])
def test_offset_of_k_lsb_ends_k_codes_away(k):
    # sign chain D2: a negative offset needs more trim, so a higher code; the offset k LSB and
    # 0.15 LSB more (off the tie), so the residue is u - 0.3 u
    t = wzm.ideal_trim(U)
    vos = -2 * k * U - 0.3 * U
    code = wzm.search_code(vos, t, U)
    assert code == 32 + k
    assert wzm.residue(vos, t, code) == pytest.approx(0.7 * U)


def test_half_step_moves_threshold_by_half_lsb():
    t = wzm.ideal_trim(U)
    grid = np.arange(-3 * U, 3 * U, U / 200)

    def first_switch(half):
        codes = [wzm.search_code(v, t, half) for v in grid]
        i = next(i for i in range(1, len(codes)) if codes[i] != codes[i - 1] and codes[i - 1] == 32)
        return grid[i]
    with_half = first_switch(U)
    without = first_switch(0.0)
    assert with_half - without == pytest.approx(U, abs=U / 100)
    # with the half-step every residue lies within half an LSB, without it within (-LSB, 0]
    for v in grid:
        r1 = wzm.residue(v, t, wzm.search_code(v, t, U))
        r0 = wzm.residue(v, t, wzm.search_code(v, t, 0.0))
        assert -U - 1e-9 <= r1 <= U + 1e-9
        assert -2 * U - 1e-9 <= r0 <= 1e-9


def test_comparator_offset_enters_divided_by_cal_gain():
    t = wzm.ideal_trim(U)
    # a comparator offset at OUT of +51 * 2u acts as an input offset of -2u: one code up
    assert wzm.search_code(0.0, t, U, vc_out_mv=51 * 2 * U * 0.999, gcal=51.0) == 32
    assert wzm.search_code(-1e-6, t, U, vc_out_mv=51 * 2 * U * 1.001, gcal=51.0) == 33
    assert wzm.search_code(0.0, t, U, vc_out_mv=-51 * 2 * U * 0.999, gcal=51.0) == 31
    # the same at a CAL gain of 25.5: twice the input-referred effect, two codes
    assert wzm.search_code(-1e-6, t, U, vc_out_mv=51 * 2 * U * 1.001, gcal=25.5) == 34


def test_cal_gain():
    assert wzm.cal_gain(51.0) == pytest.approx(25.5)
    assert wzm.cal_gain(1e12) == pytest.approx(51.0, rel=1e-9)
    assert wzm.cal_gain(10 ** (109.5 / 20)) == pytest.approx(50.99, abs=0.01)
    with pytest.raises(wzm.ModelError):
        wzm.cal_gain(0.0)


def test_sar_clears_on_cmp_one():
    # CMP always 1: every trial bit cleared; always 0: every bit kept
    assert wzm.sar_search(lambda n, s: 1) == 0
    assert wzm.sar_search(lambda n, s: 0) == 63
    seen = []
    wzm.sar_search(lambda n, s: seen.append(n) or 0)
    assert seen[0] == 32 and len(seen) == 6


def test_draws_without_spread_repeat_the_nominal():
    p = params(vos=-3.1 * U)
    r = wzm.predict(p, ndraw=50, seed=3)
    assert np.all(r["codes"] == r["code"])
    assert np.allclose(r["residues_mv"], r["residue_mv"])


def test_draws_with_spread_stay_within_half_lsb_and_are_fixed():
    p = params(vos=0.1, vos_sigma=1.0)
    a = wzm.predict(p, ndraw=2000, seed=7)
    b = wzm.predict(p, ndraw=2000, seed=7)
    assert np.array_equal(a["residues_mv"], b["residues_mv"])
    assert np.all(np.abs(a["residues_mv"]) <= U + 1e-9)
    assert a["yield_pct"] == 100.0
    # uniform within +/- u: sigma u / sqrt(3)
    assert np.std(a["residues_mv"]) == pytest.approx(U / math.sqrt(3), rel=0.08)


def test_offset_beyond_trim_range_fails_yield():
    p = params(vos=-100 * U)          # far beyond the 63 u range
    r = wzm.predict(p, ndraw=100, seed=1)
    assert r["code"] == 63
    assert r["yield_pct"] == 0.0


def test_offset_3sigma_and_yield_known():
    assert wzm.offset_3sigma([1.0, 2.0, 3.0]) == pytest.approx(2.0 + 3.0)
    assert wzm.offset_3sigma([-1.0, -2.0, -3.0]) == pytest.approx(5.0)
    assert wzm.yield_pct([0.1, -0.59, 0.61, -0.7]) == 50.0
    with pytest.raises(wzm.ModelError):
        wzm.offset_3sigma([1.0])


def test_spread_fails_on_zero_spread():
    assert wzm.spread([1.0, 3.0]) == pytest.approx((2.0, math.sqrt(2.0)))
    with pytest.raises(wzm.ModelError):
        wzm.spread([0.5, 0.5, 0.5])
    with pytest.raises(wzm.ModelError):
        wzm.spread([0.5, float("nan")])


def test_levels_must_be_64_and_rising():
    t = wzm.ideal_trim(U)
    with pytest.raises(wzm.ModelError):
        wzm.check_levels(t[:63])
    with pytest.raises(wzm.ModelError):
        wzm.check_levels(t[::-1])          # a reversed trim (sign chain broken)


def test_thd_of_a_known_square_term():
    x = np.linspace(-1, 1, 2001)
    c2 = 0.01
    y = x + c2 * x ** 2
    d, amp = wzm.thd_db(x, y, 0.0, 0.5)
    assert d == pytest.approx(20 * math.log10(c2 * 0.5 / 2), abs=0.05)
    assert amp == pytest.approx(0.5, rel=1e-3)
    # gain -2 and a cube term: HD3 = c3 a^2 / (4 c1)
    y3 = -2 * x + 0.02 * x ** 3
    d3, amp3 = wzm.thd_db(x, y3, 0.0, 0.5)
    assert d3 == pytest.approx(20 * math.log10(0.02 * 0.25 / 8), abs=0.05)
    # fundamental: 2 a - c3 3 a^3 / 4
    assert amp3 == pytest.approx(1.0 - 0.02 * 3 * 0.125 / 4, rel=1e-6)


def test_max_amplitude_stops_at_clipping():
    x = np.linspace(-2, 2, 4001)
    y = np.clip(-2 * x, -1.5, 1.5)     # gain -2, clipped at +/-1.5 V
    amp, d = wzm.max_amplitude(x, y, 0.0, -80.0)
    assert d <= -80.0
    assert 1.45 <= amp <= 1.5 + 1e-6
    with pytest.raises(wzm.ModelError):
        wzm.thd_db(x, y, 0.0, 2.5)     # beyond the sweep


def test_dynamic_range():
    assert wzm.dynamic_range_db(math.sqrt(2), 1e-6) == pytest.approx(120.0)
    with pytest.raises(wzm.ModelError):
        wzm.dynamic_range_db(1.0, 0.0)


def test_parameter_file_round_trip(tmp_path):
    p = params(vos=-0.3, vos_sigma=0.4, vc=1.0, vc_sigma=1.1, noise=0.3)
    f = tmp_path / "p.json"
    wzm.save_params(p, f)
    q = wzm.load_params(f)
    assert q["vos_mv"] == -0.3 and len(q["trim_mv"]) == 64


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("half_mv"),
    lambda p: p.update(gcal="51"),
    lambda p: p.update(vos_mv=float("nan")),
    lambda p: p.update(vc_sigma_mv=-1.0),
    lambda p: p.update(trim_mv=p["trim_mv"][:60]),
    lambda p: p.update(trim_mv=p["trim_mv"][::-1]),
    lambda p: p.update(trim_mv=["x"] * 64),
    lambda p: p.update(noise_out_mv=True),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    p = params()
    garble(p)
    f = tmp_path / "p.json"
    f.write_text(json.dumps(p))
    with pytest.raises(wzm.ModelError):
        wzm.load_params(f)


def test_truncated_parameter_file_fails(tmp_path):
    f = tmp_path / "p.json"
    f.write_text(json.dumps(params())[:200])
    with pytest.raises(wzm.ModelError):
        wzm.load_params(f)


def test_vectorised_draws_match_the_scalar_search():
    # the 2000-draw SAR (vectorised) against search_code, draw by draw, with every term drawn
    p = wzm.check_params(params(vos=0.3, vos_sigma=5.0, vc=2.0, vc_sigma=20.0, noise=5.0, gcal=40.0))
    codes, res = wzm.draw_residues(p, 300, 5)
    rng = np.random.default_rng(5)
    vos = p["vos_mv"] + p["vos_sigma_mv"] * rng.standard_normal(300)
    vc = p["vc_out_mv"] + p["vc_sigma_mv"] * rng.standard_normal(300)
    e = p["noise_out_mv"] * rng.standard_normal((300, 6))
    for i in range(300):
        c = wzm.search_code(vos[i], p["trim_mv"], p["half_mv"], vc[i], p["gcal"], e[i])
        assert c == codes[i]
        assert res[i] == pytest.approx(vos[i] + p["trim_mv"][c])
    assert len(set(codes.tolist())) > 10
