"""The model bench's own parsing and arithmetic (model/model_bench.py): known answers and garbled
inputs that must fail."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "doc", "gen"))
import model_bench as mb  # noqa: E402

HEADER = """* tt
.lib /k/models/cornerMOSlv.lib mos_tt
.lib /k/models/cornerMOShv.lib mos_tt
.lib /k/models/cornerRES.lib res_typ
.lib /k/models/cornerCAP.lib cap_typ
.lib /k/models/cornerHBT.lib hbt_typ
.lib /k/models/cornerDIO.lib dio_tt
.include /k/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=3.3
"""


def test_mismatch_header_switches_every_section_but_dio():
    h = mb.mismatch_header(HEADER, 11)
    assert "cornerMOShv.lib mos_tt_mismatch" in h
    assert "cornerMOSlv.lib mos_tt_mismatch" in h
    assert "cornerRES.lib res_typ_mismatch" in h and "cornerCAP.lib cap_typ_mismatch" in h
    assert "cornerHBT.lib hbt_typ_mismatch" in h
    assert "cornerDIO.lib dio_tt\n" in h
    assert ".option seed=11 method=gear reltol=1e-4" in h


def test_mismatch_header_fails_without_a_section_or_seed():
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(HEADER.replace(".lib /k/models/cornerRES.lib res_typ\n", ""), 3)
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(HEADER.replace("seed=1 ", ""), 3)
    with pytest.raises(mb.BenchError):
        mb.mismatch_header(mb.mismatch_header(HEADER, 2), 3)


def test_parse_values():
    text = "info: x = 3\na_ol = 298089\n  vn_cmp_uv = 5.4e+02\nother = 1\n"
    assert mb.parse_values(text, ["a_ol", "vn_cmp_uv"]) == {"a_ol": 298089.0, "vn_cmp_uv": 540.0}


@pytest.mark.parametrize("text", [
    "a_ol = 1\n",                       # one missing
    "a_ol = 1\nb = \n",                 # empty: a failed ngspice variable
    "a_ol = 1\nb = 1.2.3\n",            # garbled number
    "a_ol = 1\nb = nan\n",
    "a_ol = 1\nb = 2\nb = 2\n",         # printed twice
])
def test_parse_values_garbled_fails(text):
    with pytest.raises(mb.BenchError):
        mb.parse_values(text, ["a_ol", "b"])


def test_code_lines_encoding():
    # code 32 = 100000: S = 1, K_i = b_i XNOR b5 = 0
    lv = mb.code_lines(32, 0, 3.3)
    assert lv["vs"] == 3.3 and lv["vsb"] == 0
    assert all(lv[f"vk{i}"] == 0 and lv[f"vk{i}b"] == 3.3 for i in range(5))
    assert lv["vc"] == 0 and lv["vcb"] == 3.3
    # code 31 = 011111: S = 0, K_i = 1 XNOR 0 = 0
    lv = mb.code_lines(31, 1, 3.0)
    assert lv["vs"] == 0 and all(lv[f"vk{i}"] == 0 for i in range(5)) and lv["vc"] == 3.0
    # code 5 = 000101: S = 0, K = NOT b: K0 = 0, K1 = 1, K2 = 0, K3 = K4 = 1
    lv = mb.code_lines(5, 0, 1.0)
    assert [lv[f"vk{i}"] for i in range(5)] == [0, 1, 0, 1, 1]


def test_trim_params_known():
    u = 0.2
    t = np.array([-0.1 + (2 * n - 63) * u for n in range(64)])
    vd = np.array([(2 * n - 63) * 5.0 for n in range(64)])
    p = mb.trim_params(t, vd, t[32] - u, t[31] - u, 1.4)
    assert p["vos_mv"] == pytest.approx(-0.1)
    assert p["half_mv"] == pytest.approx(u)
    assert p["lsb_mv"] == pytest.approx(2 * u)
    assert p["gm_ratio"] == pytest.approx(0.04)
    assert p["trim_mv"][63] == pytest.approx(63 * u)
    with pytest.raises(mb.BenchError):
        mb.trim_params(t[::-1], vd, 0, 0, 1.4)


def test_trip_levels():
    levels = np.array([-3, -2, -1, 0, 1, 2, 3, 3, 2, 1, 0, -1, -2, -3], dtype=float)
    tk = 1.0 + np.arange(len(levels))
    # OUTL rises just after strobe 4 (level 1), falls just after strobe 11 (level -1)
    assert mb.trip_levels(5.01, 12.01, tk, levels) == (1.0, -1.0)
    with pytest.raises(mb.BenchError):
        mb.trip_levels(1.5, 12.01, tk, levels)     # on the first level: beyond the ramp
    with pytest.raises(mb.BenchError):
        mb.trip_levels(5.01, 4.0, tk, levels)      # the down trip before the turn


def test_up_bracket():
    levels = np.array([-3, -2, -1, 0, 1, 2, 3], dtype=float)
    tk = 1.0 + np.arange(len(levels))
    # OUTL rises just after strobe 4 (level 1): the trip lies between levels 0 and 1
    assert mb.up_bracket(5.01, tk, levels) == (0.0, 1.0)
    assert mb.up_bracket(3.01, tk, levels) == (-2.0, -1.0)
    with pytest.raises(mb.BenchError):
        mb.up_bracket(1.5, tk, levels)      # on the first level: beyond the ramp
    with pytest.raises(mb.BenchError):
        mb.up_bracket(0.5, tk, levels)      # before the first strobe: garbled


def test_fine_levels_bracket_the_coarse_trips():
    lv = mb.fine_levels(2e-3, -1e-3)
    n = len(lv) // 2
    assert lv[0] < -1e-3 and lv[n - 1] > 2e-3
    assert np.allclose(lv[:n], lv[n:][::-1])
    assert np.all(np.diff(lv[:n]) > 0)


def test_sweeps(tmp_path):
    up = tmp_path / "up.txt"
    dn = tmp_path / "dn.txt"
    up.write_text("v-sweep v(out)\n" + "".join(f"{1.4 + 0.1 * i:.3f} {1.4 - 0.2 * i:.3f}\n" for i in range(6)))
    dn.write_text("v-sweep v(out)\n" + "".join(f"{1.4 - 0.1 * i:.3f} {1.4 + 0.2 * i:.3f}\n" for i in range(6)))
    x, y = mb.join_sweeps(mb.read_sweep(up), mb.read_sweep(dn))
    assert len(x) == 11 and np.all(np.diff(x) > 0)
    assert np.allclose(y, 1.4 - 2 * (x - 1.4))
    bad = tmp_path / "bad.txt"
    bad.write_text("v-sweep v(out)\n1.4 1.4\n1.5 1.2\n1.6 x\n1.7 1.0\n1.8 0.8\n")
    with pytest.raises(mb.BenchError):
        mb.read_sweep(bad)
    with pytest.raises(mb.BenchError):
        mb.join_sweeps(mb.read_sweep(up), mb.read_sweep(up))


def test_op_dump(tmp_path):
    f = tmp_path / "op.txt"
    f.write_text(" vdd out vdd vdd#branch vdd xa.n1\n 3.3 1.4 3.3 -1e-3 3.3 0.9\n")
    assert mb.read_op_dump(f) == {"out": 1.4, "xa.n1": 0.9}
    f.write_text(" vdd out vdd xa.n1\n 3.3 1.4 3.3\n")
    with pytest.raises(mb.BenchError):
        mb.read_op_dump(f)
    f.write_text(" vdd out\n 3.3 abc\n")
    with pytest.raises(mb.BenchError):
        mb.read_op_dump(f)


def test_fill_fails_on_a_left_placeholder():
    assert mb.fill("a @@X@@ b", {"X": 1}) == "a 1 b"
    with pytest.raises(mb.BenchError):
        mb.fill("a @@X@@ @@Y@@", {"X": 1})


def test_cal_deck_makes_includes_absolute(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    # make test builds build/sar/wz_sar.sp first; without it cal_deck fails, as it should
    d = mb.cal_deck(os.path.abspath(ROOT))
    inc = [ln.split()[1] for ln in d.splitlines() if ln.lower().startswith(".include")]
    assert inc and all(os.path.isabs(p) and os.path.exists(p) for p in inc)


def test_model_hist_readers(tmp_path):
    import model_hist as mh
    f = tmp_path / "r.txt"
    f.write_text("# model post-trim offsets\n0.1\n-0.2\n0.05\n")
    assert np.allclose(mh.read_residues(f), [0.1, -0.2, 0.05])
    f.write_text("# x\n0.1\n0.2 0.3\n")
    with pytest.raises(ValueError):
        mh.read_residues(f)
    d = tmp_path / "cal" / "tt_s1"
    d.mkdir(parents=True)
    (d / "run.log").write_text("vos_before_mv = 0.52\nvos_after_mv = -0.11\n")
    b, a = mh.read_cal_samples(tmp_path)
    assert b.tolist() == [0.52] and a.tolist() == [-0.11]
    (d / "run.log").write_text("vos_before_mv = 0.52\n")
    with pytest.raises(ValueError):
        mh.read_cal_samples(tmp_path)


def test_oa_fixture_nodesets_name_ports_by_their_outer_nodes():
    # D43: x3.out does not exist (OUT is a port of the fixture); the copy's port is out3
    nodes = {"out": 1.4002, "inp": 1.3999, "xamp.fp": 0.51, "xbias.pg": 2.4, "vbp": 2.2,
             "vcm": 1.39, "xdac.sh": 3.3}
    lines = mb.oa_fixture_nodesets(nodes, 3).splitlines()
    assert ".nodeset v(out3)=1.4002" in lines and ".nodeset v(inp3)=1.3999" in lines
    assert ".nodeset v(x3.xamp.fp)=0.51" in lines and ".nodeset v(x3.vbp)=2.2" in lines
    assert ".nodeset v(x3.xbias.pg)=2.4" in lines
    assert not any("x3.out" in ln or "x3.inp)" in ln for ln in lines)
    # nodes outside the fixture (the DAC, VCM) are not set in the copy
    assert not any("vcm" in ln or "xdac" in ln for ln in lines)
    assert len(lines) == 5
    # another copy, another port name
    assert ".nodeset v(out0)=1.4002" in mb.oa_fixture_nodesets(nodes, 0).splitlines()


def test_run_ngspice_fails_on_a_nodeset_that_names_no_node(tmp_path):
    deck = ("nodeset check\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.nodeset v(nonode)=0.5\n"
            ".control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n")
    with pytest.raises(mb.BenchError, match="(?i)non-existent"):
        mb.run_ngspice(str(tmp_path), "ns", deck)
    # the same deck with a nodeset on a real node runs
    out, _ = mb.run_ngspice(str(tmp_path), "ok", deck.replace("v(nonode)", "v(b)"))
    assert mb.parse_values(out, ["vb"])["vb"] == pytest.approx(0.5)
