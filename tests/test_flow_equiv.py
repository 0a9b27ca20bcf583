"""Tests of flow/flow_equiv.sh, the proof that the flow's routed netlist is the same logic as the
netlist of rtl/synth_sar.sh: the netlist against itself and against a copy with a buffer put
in (as the flow does) is proven; a copy with one gate swapped is not; a missing file can't run."""
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
needs_tools = pytest.mark.skipif(not (shutil.which("yosys") and os.environ.get("PDK_ROOT")),
                                 reason="yosys or PDK_ROOT missing")


@pytest.fixture(scope="module")
def gold(tmp_path_factory):
    out = tmp_path_factory.mktemp("sar")
    subprocess.run(["bash", str(ROOT / "rtl/synth_sar.sh"), str(out)], check=True,
                   capture_output=True)
    return (out / "wz_sar_synth.v").read_text()


def prove(tmp_path, gold_text, gate_text):
    g = tmp_path / "gold.v"
    h = tmp_path / "gate.v"
    g.write_text(gold_text)
    h.write_text(gate_text)
    r = subprocess.run(["bash", str(ROOT / "flow/flow_equiv.sh"), str(g), str(h),
                        str(tmp_path / "eq")], capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


@needs_tools
def test_same_netlist_is_proven(tmp_path, gold):
    rc, out = prove(tmp_path, gold, gold)
    assert rc == 0, out


@needs_tools
def test_buffer_put_in_is_proven(tmp_path, gold):
    # cut the first S-side net driven by an o21ai, as a repair buffer does
    m = re.search(r"sg13g2_o21ai_1 (\S+) \((.*?)\.Y\((\w+)\)", gold, re.S)
    assert m, "no o21ai in the netlist"
    net = m.group(3)
    gate = gold.replace(m.group(0), m.group(0).replace(f".Y({net})", f".Y({net}_pre)"), 1)
    gate = gate.replace("endmodule",
                        f"  sg13g2_buf_2 repair_buf (.A({net}_pre), .X({net}));\nendmodule", 1)
    rc, out = prove(tmp_path, gold, gate)
    assert rc == 0, out


@needs_tools
def test_swapped_gate_is_not_proven(tmp_path, gold):
    assert "sg13g2_o21ai_1 " in gold
    gate = gold.replace("sg13g2_o21ai_1 ", "sg13g2_a21oi_1 ", 1)
    rc, out = prove(tmp_path, gold, gate)
    assert rc == 1, out
    assert "not proven" in out


@needs_tools
def test_missing_netlist_cannot_run(tmp_path, gold):
    g = tmp_path / "gold.v"
    g.write_text(gold)
    r = subprocess.run(["bash", str(ROOT / "flow/flow_equiv.sh"), str(g),
                        str(tmp_path / "none.v"), str(tmp_path / "eq")],
                       capture_output=True, text=True)
    assert r.returncode == 2
