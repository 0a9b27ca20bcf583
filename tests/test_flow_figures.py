"""Tests of flow/flow_figures.py: known answers, the worst of unequal slacks in both orders,
signs, and missing or garbled reports that must fail."""
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_figures as ff  # noqa: E402

DRC_ENTRY = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 10.1, 20.2 ) - ( 10.3, 20.4 ) on Layer Metal2
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 23.
[INFO DRT-0199]   Number of violations = {n}.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found {ant} net violations.
[INFO ANT-0001] Found 4 pin violations.
"""


def lyrdb(categories):
    items = "".join(f"<item><category>'{c}'</category><cell>wz_sar</cell></item>" for c in categories)
    return ("<?xml version='1.0' encoding='utf-8'?><report-database><categories/>"
            f"<cells/><items>{items}</items></report-database>")


def sta_folder(path, setup, hold, regs=15, checks="", drv=(0, 0, 0)):
    path.mkdir(parents=True, exist_ok=True)
    (path / "checks.txt").write_text(checks)
    (path / "slack.txt").write_text(
        f"max_slack_ns = {setup}\nmin_slack_ns = {hold}\nrdy_registers = {regs}\n"
        f"max_slew_violations = {drv[0]}\nmax_cap_violations = {drv[1]}\n"
        f"max_fanout_violations = {drv[2]}\n")
    return path


def write(path, text):
    path.write_text(text)
    return path


# ---- routing DRC ----
def test_route_drc_counts_entries_and_agrees_with_the_log(tmp_path):
    rpt = write(tmp_path / "drc.rpt", DRC_ENTRY * 2)
    log = write(tmp_path / "route.log", ROUTE_LOG.format(n=2, ant=0))
    assert ff.route_drc(rpt, log) == 2


def test_route_drc_empty_report_with_last_count_zero(tmp_path):
    rpt = write(tmp_path / "drc.rpt", "")
    log = write(tmp_path / "route.log", ROUTE_LOG.format(n=0, ant=0))
    assert ff.route_drc(rpt, log) == 0


def test_route_drc_report_and_log_disagree(tmp_path):
    rpt = write(tmp_path / "drc.rpt", "")
    log = write(tmp_path / "route.log", ROUTE_LOG.format(n=1, ant=0))
    with pytest.raises(ff.ReportError):
        ff.route_drc(rpt, log)


def test_route_drc_missing_report_or_count_fails(tmp_path):
    log = write(tmp_path / "route.log", ROUTE_LOG.format(n=0, ant=0))
    with pytest.raises(ff.ReportError):
        ff.route_drc(tmp_path / "none.rpt", log)
    rpt = write(tmp_path / "drc.rpt", "")
    with pytest.raises(ff.ReportError):
        ff.route_drc(rpt, write(tmp_path / "bad.log", "routing done\n"))


def test_route_drc_garbled_report_fails(tmp_path):
    rpt = write(tmp_path / "drc.rpt", "Short at Metal2\n")
    log = write(tmp_path / "route.log", ROUTE_LOG.format(n=0, ant=0))
    with pytest.raises(ff.ReportError):
        ff.route_drc(rpt, log)


# ---- antennas ----
def test_antenna_takes_the_last_net_count(tmp_path):
    rep = write(tmp_path / "ant.log", "")
    assert ff.antenna_nets(rep, write(tmp_path / "r.log", ROUTE_LOG.format(n=0, ant=2))) == 2
    assert ff.antenna_nets(rep, write(tmp_path / "r2.log", ROUTE_LOG.format(n=0, ant=0))) == 0


def test_antenna_missing_report_or_count_fails(tmp_path):
    log = write(tmp_path / "r.log", ROUTE_LOG.format(n=0, ant=0))
    with pytest.raises(ff.ReportError):
        ff.antenna_nets(tmp_path / "none.log", log)
    with pytest.raises(ff.ReportError):
        ff.antenna_nets(write(tmp_path / "ant.log", ""), write(tmp_path / "x.log", "no count\n"))


# ---- KLayout DRC ----
def test_klayout_counts_every_marker(tmp_path):
    db = write(tmp_path / "drc.lyrdb", lyrdb(["M1.b", "M1.b", "V1.a", "Ant.a"]))
    assert ff.klayout_drc(db) == 4
    assert ff.klayout_drc(write(tmp_path / "clean.lyrdb", lyrdb([]))) == 0


def test_klayout_marker_without_rule_fails(tmp_path):
    with pytest.raises(ff.ReportError):
        ff.klayout_drc(write(tmp_path / "drc.lyrdb", lyrdb([""])))


def test_klayout_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ff.ReportError):
        ff.klayout_drc(write(tmp_path / "bad.lyrdb", "<report-database><items>"))
    with pytest.raises(ff.ReportError):
        ff.klayout_drc(write(tmp_path / "other.lyrdb", "<?xml version='1.0'?><other/>"))
    with pytest.raises(ff.ReportError):
        ff.klayout_drc(tmp_path / "none.lyrdb")


# ---- STA ----
def test_sta_known_answer_and_sign(tmp_path):
    assert ff.sta_slacks(sta_folder(tmp_path / "a", "1.6334", "0.2860")) == (1.6334, 0.286, 0)
    assert ff.sta_slacks(sta_folder(tmp_path / "b", "-0.0500", "0.2500")) == (-0.05, 0.25, 0)
    assert ff.sta_slacks(sta_folder(tmp_path / "c", "1", "1", drv=(1, 2, 4)))[2] == 7


def test_sta_unusable_reports_fail(tmp_path):
    with pytest.raises(ff.ReportError):   # no path of one kind
        ff.sta_slacks(sta_folder(tmp_path / "a", "1e+30", "0.2"))
    with pytest.raises(ff.ReportError):   # an unconstrained endpoint
        ff.sta_slacks(sta_folder(tmp_path / "b", "1.0", "0.2",
                                 checks="Warning: There is 1 output port missing set_output_delay."))
    with pytest.raises(ff.ReportError):   # a register off the rdy clock
        ff.sta_slacks(sta_folder(tmp_path / "c", "1.0", "0.2", regs=14))
    d = sta_folder(tmp_path / "d", "1.0", "0.2")
    (d / "slack.txt").write_text("max_slack_ns = 1.0\nmin_slack_ns = n/a\nrdy_registers = 15\n")
    with pytest.raises(ff.ReportError):   # garbled
        ff.sta_slacks(d)
    (d / "slack.txt").write_text("max_slack_ns = 1.0\nmax_slack_ns = 2.0\nmin_slack_ns = 0.2\n"
                                 "rdy_registers = 15\n")
    with pytest.raises(ff.ReportError):   # twice
        ff.sta_slacks(d)
    (d / "slack.txt").write_text("max_slack_ns = 1.0\nmin_slack_ns = 0.2\nrdy_registers = 15\n")
    with pytest.raises(ff.ReportError):   # the electrical counts missing
        ff.sta_slacks(d)
    (d / "slack.txt").unlink()
    with pytest.raises(ff.ReportError):   # missing
        ff.sta_slacks(d)


# ---- the whole script ----
def bench_inputs(tmp_path, slow, fast, drc_entries=0, ant=0, kl=()):
    rep = write(tmp_path / "drc.rpt", DRC_ENTRY * drc_entries)
    log = write(tmp_path / "route.log", ROUTE_LOG.format(n=drc_entries, ant=ant))
    antr = write(tmp_path / "ant.log", "")
    db = write(tmp_path / "drc.lyrdb", lyrdb(list(kl)))
    metrics = write(tmp_path / "m.json", json.dumps({
        "finish__design__instance__count__stdcell": 78,
        "finish__design__instance__area__stdcell": 1393.46,
        "finish__design__die__area": 10022.0}))
    gates = write(tmp_path / "gates.txt", "failures = 0\nreset_unknowns = 2\n")
    s = sta_folder(tmp_path / "sta_slow", *slow)
    f = sta_folder(tmp_path / "sta_fast", *fast)
    return ["--route-drc", str(rep), "--route-log", str(log), "--antenna-report", str(antr),
            "--klayout-drc", str(db), "--metrics", str(metrics),
            "--sta", f"slow={s}", "--sta", f"fast={f}", "--netlist-equal", "1", "--gates", str(gates)]


def run_main(args):
    r = subprocess.run([sys.executable, str(ROOT / "flow/flow_figures.py"), *args],
                       capture_output=True, text=True)
    figs = dict(line.split(" = ") for line in r.stdout.strip().splitlines()) if r.stdout else {}
    return r.returncode, figs, r.stderr


@pytest.mark.parametrize("slow,fast,want_slow,want_fast", [
    (("2.0", "0.3"), ("0.1", "0.9"), "0.3000", "0.1000"),    # hold worst at slow, setup at fast
    (("0.3", "2.0"), ("0.9", "0.1"), "0.3000", "0.1000"),    # the other way round
    (("-0.4", "0.2"), ("0.5", "-0.7"), "-0.4000", "-0.7000"),  # negative slack stays negative
])
def test_main_worst_of_setup_and_hold(tmp_path, slow, fast, want_slow, want_fast):
    rc, figs, err = run_main(bench_inputs(tmp_path, slow, fast))
    assert rc == 0, err
    assert figs["slack_slow_ns"] == want_slow
    assert figs["slack_fast_ns"] == want_fast


def test_main_sums_violations(tmp_path):
    rc, figs, err = run_main(bench_inputs(tmp_path, ("1", "1"), ("1", "1"), drc_entries=2, ant=3,
                                          kl=["M1.b"]))
    assert rc == 0, err
    assert figs["violations"] == "6"
    assert (figs["route_drc"], figs["antenna_nets"], figs["klayout_drc"]) == ("2", "3", "1")
    assert figs["cells"] == "78" and figs["netlist_equal"] == "1"
    assert (figs["gates_failures"], figs["gates_reset_unknowns"]) == ("0", "2")
    assert (figs["electrical_slow"], figs["electrical_fast"]) == ("0", "0")


def test_main_missing_corner_or_report_fails(tmp_path):
    args = bench_inputs(tmp_path, ("1", "1"), ("1", "1"))
    i = args.index("--sta")
    rc, figs, _ = run_main(args[:i] + args[i + 2:])   # no slow corner
    assert rc == 2 and not figs
    (tmp_path / "gates.txt").write_text("failures = 0\n")   # reset test's line missing
    rc, figs, _ = run_main(args)
    assert rc == 2 and not figs
    (tmp_path / "gates.txt").write_text("failures = 0\nreset_unknowns = 0\n")
    (tmp_path / "m.json").write_text("{}")
    rc, figs, _ = run_main(args)
    assert rc == 2 and not figs
