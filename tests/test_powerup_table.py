"""doc/gen/powerup_table.py: known answers on run logs made here, the 0.6 mV limit on both signs,
a stopped run, a garbled figure and an empty record."""
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "gen" / "powerup_table.py"


def write_run(root, cond, run, text):
    d = root / cond / "spec" / "powerup" / run
    d.mkdir(parents=True)
    (d / "run.sp").write_text("* deck\n")
    (d / "run.log").write_text(text)


def good(code, before, after, done=76.01):
    return (f"code_final = {code}\nvos_before_mv = {before}\nvos_after_mv = {after}\n"
            f"vos_after_abs_mv = {abs(after)}\ndone_us = {done}\n")


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)


def row(out, cond, sample):
    return next(line.split() for line in out.splitlines() if line.startswith(cond + " ") and f" {sample} " in line)


def test_known_values_in_order_and_last_value_wins(tmp_path):
    # the last 'vos_after_mv =' line is the one signoff reads: -0.102, not 0.9
    write_run(tmp_path, "sf_cold_3v6", "sf_cold_3v6_sample_2", "vos_after_mv = 0.9\n" + good(31, 0.139, -0.102))
    write_run(tmp_path, "sf_cold_3v6", "sf_cold_3v6", good(32, -0.132, 0.111))
    write_run(tmp_path, "tt_hot_3v0", "tt_hot_3v0", good(33, 0.25, 0.2))
    r = run(tmp_path)
    assert r.returncode == 0, r.stderr
    nominal = row(r.stdout, "sf_cold_3v6", "nominal")
    assert nominal[4:9] == ["32", "-0.132", "0.111", "76.01", "pass"]
    seeded = row(r.stdout, "sf_cold_3v6", "2")
    assert seeded[4:9] == ["31", "0.139", "-0.102", "76.01", "pass"]
    # cold conditions before hot ones, whatever the folders' order
    assert r.stdout.index("sf_cold_3v6") < r.stdout.index("tt_hot_3v0")
    assert "3 of 3 runs passed" in r.stdout


def test_limit_on_both_signs_and_done_time(tmp_path):
    write_run(tmp_path, "ss_cold_3v0", "ss_cold_3v0", good(20, 3.0, 0.61))
    write_run(tmp_path, "ss_cold_3v0", "ss_cold_3v0_sample_1", good(40, -3.0, -0.61))
    write_run(tmp_path, "ss_cold_3v0", "ss_cold_3v0_sample_2", good(32, 0.1, 0.59, done=100.5))
    write_run(tmp_path, "ff_hot_3v6", "ff_hot_3v6", good(32, 0.1, -0.59))
    r = run(tmp_path)
    assert row(r.stdout, "ss_cold_3v0", "nominal")[8] == "FAIL"
    assert row(r.stdout, "ss_cold_3v0", "1")[8] == "FAIL"
    assert row(r.stdout, "ss_cold_3v0", "2")[8] == "FAIL"
    assert row(r.stdout, "ff_hot_3v6", "nominal")[8] == "pass"
    assert "1 of 4 runs passed" in r.stdout


def test_stopped_run_and_garbled_figure_fail(tmp_path):
    write_run(tmp_path, "fs_cold_3v6", "fs_cold_3v6",
              'doAnalyses: TRAN:  Timestep too small; time = 7.89384e-07, timestep = 1.25e-19: '
              'trouble with node "vcm"\n' + good(32, 0.1, 0.1))
    write_run(tmp_path, "fs_cold_3v6", "fs_cold_3v6_sample_1", good(32, 0.1, 0.1).replace("done_us = 76.01", "done_us = fast"))
    r = run(tmp_path)
    assert "stopped at 0.79 us, node vcm" in r.stdout
    assert "no done_us" in r.stdout
    assert "0 of 2 runs passed" in r.stdout


def test_no_run_fails(tmp_path):
    r = run(tmp_path)
    assert r.returncode != 0 and "no run log" in r.stderr
