"""Tests of tests/sar/sar_bench.sh: a clean run, the planted polarity fault, and broken inputs."""
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
needs_tools = pytest.mark.skipif(not (shutil.which("iverilog") and os.environ.get("PDK_ROOT")),
                                 reason="iverilog or PDK_ROOT missing")


def run(tmp_path, sources=None, root=ROOT):
    env = dict(os.environ, SAR_BENCH_DIR=str(tmp_path / "out"))
    if sources:
        env["SAR_SOURCES"] = sources
    return subprocess.run([str(root / "tests" / "sar" / "sar_bench.sh")], cwd=root, env=env,
                          capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.strip().splitlines())


@needs_tools
def test_clean_rtl_passes(tmp_path):
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    assert figures(r.stdout) == {"failures": "0", "reset_unknowns": "0"}


@needs_tools
def test_polarity_fault_is_caught(tmp_path):
    copy = tmp_path / "copy"
    for d in ("rtl", "tests"):
        shutil.copytree(ROOT / d, copy / d, ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests/faults/sar_cmp_polarity.patch")],
                   cwd=copy, check=True, capture_output=True)
    r = run(tmp_path, root=copy)
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert int(f["failures"]) > 0
    assert f["reset_unknowns"] == "0"


@needs_tools
def test_broken_source_fails(tmp_path):
    bad = tmp_path / "bad.sv"
    bad.write_text("module wz_sar(input CLK; endmodule\n")
    r = run(tmp_path, sources=str(bad))
    assert r.returncode != 0
    assert "failures" not in r.stdout


@needs_tools
def test_stuck_design_cannot_pass(tmp_path):
    # a SAR that never finishes: every run must count as a failure, not a silent pass
    stuck = tmp_path / "stuck.sv"
    stuck.write_text("""module wz_sar(input logic CLK, RST_N, CMP, RDY, output logic S, output logic [4:0] K,
    output logic CAL, CMPCLK, DONE);
  assign S = 1'b1; assign K = 5'b0; assign CAL = 1'b1; assign DONE = 1'b0; assign CMPCLK = CLK;
endmodule
""")
    r = run(tmp_path, sources=str(stuck))
    assert r.returncode == 0, r.stderr
    assert int(figures(r.stdout)["failures"]) > 0
