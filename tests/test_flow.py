"""Tests of the flow bench's parsers (ospod.flow): the judge's figures at a corner, the worst over the corners in
both orders, the detailed router's report and log, ORFS's elapsed times; missing, garbled or truncated inputs fail.
The cases (tests/cases/flow_*) are excerpts in the tools' own formats, written for these tests."""

import pathlib

import pytest

from ospod import flow

CASES = pathlib.Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- the judge's output

CLEAN = {"clocks": 2, "async_endpoints": 5, "untimed_unclocked": 0, "untimed_unconstrained": 0, "untimed_loops": 0,
         "untimed_multiple_clock": 0, "untimed_generated_clocks": 0, "max_slew_violations": 0,
         "max_cap_violations": 0}


def test_judge_known_answer():
    slow = flow.parse_judge(case("flow_judge_slow.txt"))
    assert slow == {"corner": "slow", "setup_slack_ns": 0.1234, "hold_slack_ns": 0.21,
                    "cells": 14012, "area_um2": 228871.3, **CLEAN,
                    "max_slew_slack_ratio": 0.2731, "max_cap_slack_ratio": 0.441}
    assert flow.check_timed(slow) is slow
    fast = flow.parse_judge(case("flow_judge_fast.txt"))
    assert fast["corner"] == "fast" and fast["setup_slack_ns"] == 1.87 and fast["hold_slack_ns"] == -0.042


def test_judge_negative_slack_keeps_its_sign():
    text = case("flow_judge_slow.txt").replace("setup_slack_ns = 0.1234", "setup_slack_ns = -1.6210")
    assert flow.parse_judge(text)["setup_slack_ns"] == -1.621


@pytest.mark.parametrize("figure", ["corner", "setup_slack_ns", "hold_slack_ns", "cells", "area_um2", "clocks",
                                    "async_endpoints",
                                    "untimed_unclocked", "untimed_unconstrained", "untimed_loops",
                                    "untimed_multiple_clock", "untimed_generated_clocks", "max_slew_violations",
                                    "max_cap_violations", "max_slew_slack_ratio",
                                    "max_cap_slack_ratio"])
def test_judge_missing_figure_fails(figure):
    text = "\n".join(line for line in case("flow_judge_slow.txt").splitlines()
                     if not line.startswith(f"judge {figure} "))
    with pytest.raises(flow.FlowError, match=figure):
        flow.parse_judge(text)


@pytest.mark.parametrize("old, new", [
    ("setup_slack_ns = 0.1234", "setup_slack_ns = nan-ish"),
    ("cells = 14012", "cells = 14012.5"),
    ("hold_slack_ns = 0.2100", "hold_slack_ns ="),
    ("area_um2 = 228871.3", "area_um2 = 228871.3 um2"),
    ("clocks = 2", "clocks = two"),
    ("max_slew_violations = 0", "max_slew_violations = 0.5"),
    ("max_cap_slack_ratio = 0.4410", "max_cap_slack_ratio = infinite"),
])
def test_judge_garbled_value_fails(old, new):
    text = case("flow_judge_slow.txt").replace(old, new)
    assert text != case("flow_judge_slow.txt")
    with pytest.raises(flow.FlowError):
        flow.parse_judge(text)


def test_judge_error_line_duplicate_and_unknown_figure_fail():
    base = case("flow_judge_slow.txt")
    with pytest.raises(flow.FlowError, match="judge error"):
        flow.parse_judge(base + "judge error: loading the design at slow: no such file\n")
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_judge(base + "judge hold_slack_ns = 0.5\n")
    with pytest.raises(flow.FlowError, match="unknown"):
        flow.parse_judge(base + "judge tns_ns = -3.0\n")
    with pytest.raises(flow.FlowError):
        flow.parse_judge("")


# ---------------------------------------------------------------- what the constraints leave untimed


def test_a_design_with_no_clock_and_infinite_slack_fails():
    # the judge's own output on this project's routed layout timed against an empty SDC (by hand, on the build
    # of this branch): no clock, every register unclocked, OpenSTA's infinite slack
    result = flow.parse_judge(case("flow_judge_noclock.txt"))
    assert result["clocks"] == 0 and result["setup_slack_ns"] > 1e29 and result["untimed_unclocked"] == 1962
    with pytest.raises(flow.FlowError, match="no clock"):
        flow.check_timed(result)
    clocked = dict(result, clocks=2, untimed_unclocked=0, untimed_unconstrained=0)
    with pytest.raises(flow.FlowError, match="infinite"):
        flow.check_timed(clocked)


def test_an_unconstrained_register_path_fails():
    # one clock of two defined: the other domain's registers unclocked, their paths unconstrained
    result = flow.parse_judge(case("flow_judge_unconstrained.txt"))
    with pytest.raises(flow.FlowError, match="640 unclocked, 672 unconstrained"):
        flow.check_timed(result)


@pytest.mark.parametrize("kind", flow.UNTIMED)
def test_each_untimed_count_fails_alone(kind):
    result = flow.parse_judge(case("flow_judge_slow.txt").replace(f"untimed_{kind} = 0", f"untimed_{kind} = 1"))
    with pytest.raises(flow.FlowError, match=kind.replace("_", " ")):
        flow.check_timed(result)


@pytest.mark.parametrize("figure", ["setup_slack_ns", "hold_slack_ns"])
def test_infinite_slack_fails_with_clocks_defined(figure):
    value = {"setup_slack_ns": "0.1234", "hold_slack_ns": "0.2100"}[figure]
    text = case("flow_judge_slow.txt").replace(f"{figure} = {value}", f"{figure} = 1000000000000000019884624838656.0000")
    with pytest.raises(flow.FlowError, match=f"{figure}.*infinite"):
        flow.check_timed(flow.parse_judge(text))
    text = case("flow_judge_slow.txt").replace(f"{figure} = {value}", f"{figure} = -1000000000000000019884624838656.0000")
    with pytest.raises(flow.FlowError, match="infinite"):
        flow.check_timed(flow.parse_judge(text))


@pytest.mark.parametrize("figure", ["max_slew_slack_ratio", "max_cap_slack_ratio"])
def test_no_limit_means_the_check_could_not_run(figure):
    value = {"max_slew_slack_ratio": "0.2731", "max_cap_slack_ratio": "0.4410"}[figure]
    result = flow.parse_judge(case("flow_judge_slow.txt").replace(f"{figure} = {value}", f"{figure} = none"))
    assert result[figure] is None
    with pytest.raises(flow.FlowError, match="could not run"):
        flow.check_timed(result)


def test_drv_violations_take_the_worst_corner_in_both_orders():
    drv = flow.parse_judge(case("flow_judge_drv.txt"))
    clean = flow.parse_judge(case("flow_judge_fast.txt"))
    assert flow.check_timed(drv) is drv                        # timed: the violations fail later, with the figures
    for order in ([drv, clean], [clean, drv]):
        assert flow.drv_violations(order) == {"max_slew_violations": 3, "max_cap_violations": 1}
    assert drv["max_slew_slack_ratio"] == -0.125 and drv["max_cap_slack_ratio"] == -0.031


# ---------------------------------------------------------------- the worst over the corners

def _result(corner, setup, hold):
    return {"corner": corner, "setup_slack_ns": setup, "hold_slack_ns": hold, "cells": 1, "area_um2": 1.0, **CLEAN,
            "max_slew_slack_ratio": 0.5, "max_cap_slack_ratio": 0.5}


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_picks_each_figure_from_its_own_corner_in_both_orders(order):
    # setup is worst at slow, hold at fast: unequal values, and each minimum from a different corner
    results = {"slow": _result("slow", -0.30, 0.25), "fast": _result("fast", 1.10, -0.04)}
    worst = flow.worst_of([results[c] for c in order])
    assert worst == {"setup_slack_ns": -0.30, "setup_corner": "slow", "hold_slack_ns": -0.04, "hold_corner": "fast"}


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_the_other_way_round(order):
    results = {"slow": _result("slow", 0.50, 0.02), "fast": _result("fast", 0.20, 0.30)}
    worst = flow.worst_of([results[c] for c in order])
    assert (worst["setup_slack_ns"], worst["setup_corner"]) == (0.20, "fast")
    assert (worst["hold_slack_ns"], worst["hold_corner"]) == (0.02, "slow")


def test_worst_needs_both_corners_once():
    with pytest.raises(flow.FlowError, match="corners"):
        flow.worst_of([_result("slow", 0.1, 0.1)])
    with pytest.raises(flow.FlowError, match="corners"):
        flow.worst_of([_result("slow", 0.1, 0.1), _result("slow", 0.2, 0.2)])
    with pytest.raises(flow.FlowError, match="corners"):
        flow.worst_of([_result("slow", 0.1, 0.1), _result("fast", 0.1, 0.1), _result("tt", 0.1, 0.1)])


# ---------------------------------------------------------------- the detailed router

def test_drc_report_known_answer():
    assert flow.parse_drc_report(case("flow_route_drc.rpt")) == 3


def test_drc_report_empty_is_no_violation():
    assert flow.parse_drc_report("") == 0
    assert flow.parse_drc_report("\n\n") == 0


@pytest.mark.parametrize("name", ["flow_route_drc_truncated.rpt", "flow_route_drc_garbled.rpt"])
def test_drc_report_truncated_or_garbled_fails(name):
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(case(name))


def test_drc_report_foreign_line_fails():
    with pytest.raises(flow.FlowError, match="unparsed"):
        flow.parse_drc_report(case("flow_route_drc.rpt") + "Segmentation fault\n")


def test_route_log_takes_the_last_count_after_the_antenna_reroute():
    assert flow.parse_route_log(case("flow_route.log")) == 3


def test_route_log_unfinished_or_countless_fails():
    with pytest.raises(flow.FlowError, match="end of detailed routing"):
        flow.parse_route_log(case("flow_route_unfinished.log"))
    with pytest.raises(flow.FlowError, match="Number of violations"):
        flow.parse_route_log("[INFO DRT-0198] Complete detail routing.\n")


def _route_dirs(tmp_path, report, log):
    dirs = {kind: tmp_path / kind for kind in ("logs", "reports", "results")}
    for folder in dirs.values():
        folder.mkdir()
    if report is not None:
        (dirs["reports"] / "5_route_drc.rpt").write_text(report)
    if log is not None:
        (dirs["logs"] / "5_2_route.log").write_text(log)
    return dirs


def test_route_violations_report_and_log_agree(tmp_path):
    dirs = _route_dirs(tmp_path, case("flow_route_drc.rpt"), case("flow_route.log"))
    assert flow.route_violations(dirs) == 3


def test_route_violations_disagreement_fails(tmp_path):
    dirs = _route_dirs(tmp_path, "", case("flow_route.log"))
    with pytest.raises(flow.FlowError, match="lists 0 violations, its log 3"):
        flow.route_violations(dirs)


@pytest.mark.parametrize("missing", ["report", "log"])
def test_route_violations_missing_file_fails(tmp_path, missing):
    dirs = _route_dirs(tmp_path, None if missing == "report" else case("flow_route_drc.rpt"),
                       None if missing == "log" else case("flow_route.log"))
    with pytest.raises(flow.FlowError, match="missing"):
        flow.route_violations(dirs)


# ---------------------------------------------------------------- ORFS's step times, and a make that can't run

def test_elapsed_known_answers():
    assert flow.parse_elapsed(case("flow_route.log")) == pytest.approx(591.2)
    assert flow.parse_elapsed("Elapsed time: 0:34.36[h:]min:sec. CPU time: user 34.49") == pytest.approx(34.36)
    assert flow.parse_elapsed("Elapsed time: 1:02:03.50[h:]min:sec. CPU") == pytest.approx(3723.5)
    with pytest.raises(flow.FlowError):
        flow.parse_elapsed("Elapsed: soon")


def test_make_without_orfs_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    with pytest.raises(flow.FlowError, match="no ORFS Makefile"):
        flow._make(tmp_path, "synth", 1, tmp_path / "make.log")


def test_failed_make_fails_with_its_log(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("synth:\n\t@echo the synthesis broke; exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    with pytest.raises(flow.FlowError, match="(?s)make synth failed .exit 2.*the synthesis broke"):
        flow._make(tmp_path, "synth", 1, tmp_path / "make.log")


def test_step_times_read_every_step_log(tmp_path):
    dirs = _route_dirs(tmp_path, None, case("flow_route.log"))
    (dirs["logs"] / "1_2_yosys.log").write_text("Elapsed time: 0:34.36[h:]min:sec. CPU time: user 34.49\n")
    assert flow.step_times(dirs) == {"1_2_yosys": pytest.approx(34.36), "5_2_route": pytest.approx(591.2)}
    (dirs["logs"] / "4_1_cts.log").write_text("Signal 11 received\n")
    with pytest.raises(flow.FlowError, match="4_1_cts"):
        flow.step_times(dirs)


def test_step_times_without_logs_fail(tmp_path):
    dirs = _route_dirs(tmp_path, None, None)
    with pytest.raises(flow.FlowError, match="no step logs"):
        flow.step_times(dirs)


def test_run_flow_takes_a_copy_of_the_rtl_and_runs_every_stage(tmp_path, monkeypatch):
    home = tmp_path / "orfs"
    home.mkdir()
    record = tmp_path / "record.txt"
    (home / "Makefile").write_text(f"%:\n\t@echo '$@ $(VERILOG_FILES)' >> {record}\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    out = tmp_path / "run"
    times, dirs = flow.run_flow(out, 1)
    lines = record.read_text().splitlines()
    assert [line.split()[0] for line in lines[:5]] == ["synth", "floorplan", "place", "cts", "route"]
    assert lines[5].split()[0] == str(dirs["logs"] / "6_report.log") and list(times) == flow.STAGES
    copied = sorted(p.name for p in (out / "rtl").glob("*.sv"))
    assert copied == sorted(p.name for p in (flow.ROOT / "rtl").glob("*.sv")) and "ospod_byte.sv" in copied
    for line in lines:
        files = line.split()[1:]
        assert files == [str(out / "rtl" / name) for name in copied]


def _fake_openroad(tmp_path, monkeypatch, body):
    folder = tmp_path / "bin"
    folder.mkdir()
    tool = folder / "openroad"
    tool.write_text("#!/bin/sh\n" + body)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))


def test_judge_reads_its_corner_from_a_session(tmp_path, monkeypatch):
    _fake_openroad(tmp_path, monkeypatch, f"cat {CASES / 'flow_judge_slow.txt'}\n")
    result = flow.judge(tmp_path, {"results": tmp_path}, "slow")
    assert result["setup_slack_ns"] == 0.1234 and result["corner"] == "slow"
    with pytest.raises(flow.FlowError, match="reports corner slow"):
        flow.judge(tmp_path, {"results": tmp_path}, "fast")


def test_judge_session_that_fails_fails(tmp_path, monkeypatch):
    _fake_openroad(tmp_path, monkeypatch, "echo 'judge error: OSPOD_ODB: no readable file'\nexit 1\n")
    with pytest.raises(flow.FlowError, match="(?s)judge at slow failed .exit 1.*no readable file"):
        flow.judge(tmp_path, {"results": tmp_path}, "slow")


def _fake_build(tmp_path, root):
    """A build folder of the RTL under `root` (a stand-in project): its copy, its record and a database."""
    build = tmp_path / "build"
    (build / "rtl").mkdir(parents=True)
    for path in sorted((root / "rtl").glob("*.sv")):
        (build / "rtl" / path.name).write_bytes(path.read_bytes())
    record = {"stages": {s: {"wall_s": 1.0 + i, "cpu_s": 2.0 + i} for i, s in enumerate(flow.STAGES)}, "flow_wall_s": 21.0}
    (build / "build.json").write_text(__import__("json").dumps(record))
    odb = flow._dirs(build / "orfs")["results"] / "6_final.odb"
    odb.parent.mkdir(parents=True)
    odb.write_text("stand-in")
    return build


def _project(tmp_path, monkeypatch):
    root = tmp_path / "project"
    (root / "rtl").mkdir(parents=True)
    (root / "rtl" / "a.sv").write_text("module a; endmodule\n")
    (root / "rtl" / "b.sv").write_text("module b; endmodule\n")
    monkeypatch.setattr(flow, "ROOT", root)
    return root


def test_check_build_takes_a_build_of_the_rtl_as_it_is(tmp_path, monkeypatch):
    root = _project(tmp_path, monkeypatch)
    build = _fake_build(tmp_path, root)
    (times, wall), dirs = flow.check_build(build)
    assert list(times) == flow.STAGES and times["synth"] == (1.0, 2.0) and wall == 21.0
    assert dirs["results"] == build / "orfs" / "results" / "ihp-sg13g2" / "ospod_byte" / "base"


def test_check_build_refuses_stale_missing_or_garbled_builds(tmp_path, monkeypatch):
    root = _project(tmp_path, monkeypatch)
    with pytest.raises(flow.FlowError, match="no flow build"):
        flow.check_build(tmp_path / "nothing")
    build = _fake_build(tmp_path, root)
    (root / "rtl" / "b.sv").write_text("module b; wire x; endmodule\n")          # the RTL moved on
    with pytest.raises(flow.FlowError, match="b.sv differ"):
        flow.check_build(build)
    (root / "rtl" / "b.sv").write_bytes((build / "rtl" / "b.sv").read_bytes())
    (root / "rtl" / "c.sv").write_text("module c; endmodule\n")                # a file the build lacks
    with pytest.raises(flow.FlowError, match="c.sv differ"):
        flow.check_build(build)
    (root / "rtl" / "c.sv").unlink()
    (build / "build.json").write_text("{garbled")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.check_build(build)
    build2 = _fake_build(tmp_path / "again", root)
    (flow._dirs(build2 / "orfs")["results"] / "6_final.odb").unlink()
    with pytest.raises(flow.FlowError, match="no routed database"):
        flow.check_build(build2)


def _judged_build(tmp_path, monkeypatch, slow_case, fast_case):
    """A stand-in project and build, and a stand-in openroad that prints the fixtures for each corner."""
    root = _project(tmp_path, monkeypatch)
    build = _fake_build(tmp_path, root)
    (tmp_path / "out").mkdir()
    dirs = flow._dirs(build / "orfs")
    for kind in ("logs", "reports"):
        dirs[kind].mkdir(parents=True, exist_ok=True)
    (dirs["reports"] / "5_route_drc.rpt").write_text("")
    (dirs["logs"] / "5_2_route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n"
                                                 "[INFO DRT-0198] Complete detail routing.\n"
                                                 "Elapsed time: 1:02.50[h:]min:sec. CPU time: user 61.0\n")
    body = (f'if [ "$OSPOD_CORNER" = slow ]; then cat {CASES / slow_case}; else cat {CASES / fast_case}; fi\n')
    _fake_openroad(tmp_path, monkeypatch, body)
    return build


def test_judge_build_prints_the_drv_figures(tmp_path, monkeypatch, capsys):
    build = _judged_build(tmp_path, monkeypatch, "flow_judge_slow.txt", "flow_judge_fast.txt")
    flow.judge_build(build, tmp_path / "out")
    out = capsys.readouterr().out
    for line in ("setup_slack_ns = 0.1234", "hold_slack_ns = -0.0420", "route_violations = 0", "max_slew_violations = 0",
                 "max_cap_violations = 0", "max_slew_slack_ratio_slow = 0.2731", "async_endpoints = 5",
                 "max_cap_slack_ratio_fast = 0.6032", "clocks = 2"):
        assert line in out.splitlines(), line


def test_judge_build_fails_after_printing_drv_violations(tmp_path, monkeypatch, capsys):
    build = _judged_build(tmp_path, monkeypatch, "flow_judge_drv.txt", "flow_judge_fast.txt")
    with pytest.raises(flow.FlowError, match="max_slew_violations = 3, max_cap_violations = 1"):
        flow.judge_build(build, tmp_path / "out")
    out = capsys.readouterr().out.splitlines()
    assert "max_slew_violations = 3" in out and "max_cap_violations = 1" in out


def test_judge_build_fails_on_an_untimed_corner_before_any_figure(tmp_path, monkeypatch, capsys):
    build = _judged_build(tmp_path, monkeypatch, "flow_judge_slow.txt", "flow_judge_noclock.txt")
    with pytest.raises(flow.FlowError):
        flow.judge_build(build, tmp_path / "out")
    assert "setup_slack_ns" not in capsys.readouterr().out


def test_the_judge_waits_while_a_build_holds_the_lock(tmp_path):
    import fcntl
    import threading
    import time
    (tmp_path / ".lock").write_text("")
    holder = open(tmp_path / ".lock")
    fcntl.flock(holder, fcntl.LOCK_EX)
    done = []
    waiter = threading.Thread(target=lambda: (flow.wait_for_build(tmp_path), done.append(time.monotonic())))
    started = time.monotonic()
    waiter.start()
    time.sleep(0.5)
    assert not done                                   # still waiting: the build holds the lock
    released = time.monotonic()
    fcntl.flock(holder, fcntl.LOCK_UN)
    holder.close()
    waiter.join(5)
    assert done and done[0] >= released > started


def test_no_lock_file_or_a_free_lock_does_not_wait(tmp_path):
    flow.wait_for_build(tmp_path)                     # no .lock
    (tmp_path / ".lock").write_text("")
    flow.wait_for_build(tmp_path)                     # nobody holds it


def test_a_judge_after_a_failed_build_still_fails(tmp_path):
    (tmp_path / ".lock").write_text("")
    flow.wait_for_build(tmp_path)
    with pytest.raises(flow.FlowError, match="no flow build"):
        flow.check_build(tmp_path)
