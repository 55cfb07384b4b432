"""ospod.rtl's byte bench in several Icarus runs: the cases dealt out and the results joined in the cases' order."""

import pytest

from ospod import rtl


def _cases(n):
    return [{"name": f"c{index}", "kind": "full"} for index in range(n)]


def _run(part, fail=()):
    """What run_cases gives for a list of cases: each case with two checks in its run's order."""
    return {"complete": True, "cases": [dict(case) for case in part],
            "checks": [{"case": case["name"], "name": f"{case['name']}_{k}", "ok": case["name"] not in fail}
                       for case in part for k in ("a", "b")]}


def test_split_deals_round_robin_and_keeps_every_case():
    parts = rtl.split_cases(_cases(7), 3)
    assert [[case["name"] for case in part] for part in parts] == [["c0", "c3", "c6"], ["c1", "c4"], ["c2", "c5"]]
    assert rtl.split_cases(_cases(2), 3) == [[_cases(2)[0]], [_cases(2)[1]]]    # no empty run
    with pytest.raises(rtl.RtlError):
        rtl.split_cases(_cases(2), 0)


def test_join_restores_the_cases_order_with_each_case_checks_in_their_order():
    cases = _cases(5)
    parts = rtl.split_cases(cases, 2)
    joined = rtl.join_results(cases, [_run(part, fail=("c3",)) for part in parts])
    assert [case["name"] for case in joined["cases"]] == ["c0", "c1", "c2", "c3", "c4"]
    assert [check["name"] for check in joined["checks"]][:6] == ["c0_a", "c0_b", "c1_a", "c1_b", "c2_a", "c2_b"]
    assert [check["ok"] for check in joined["checks"]].count(False) == 2          # c3's two checks, kept
    # the parts given in the other order join to the same
    assert rtl.join_results(cases, [_run(part, fail=("c3",)) for part in reversed(parts)]) == joined


def test_join_refuses_a_missing_repeated_or_foreign_case():
    cases = _cases(4)
    parts = rtl.split_cases(cases, 2)
    with pytest.raises(rtl.RtlError, match="not run"):
        rtl.join_results(cases, [_run(parts[0])])
    with pytest.raises(rtl.RtlError, match="twice"):
        rtl.join_results(cases, [_run(parts[0]), _run(parts[0]), _run(parts[1])])
    stray = _run(parts[1])
    stray["checks"].append({"case": "c0", "name": "x", "ok": True})
    with pytest.raises(rtl.RtlError, match="did not hold"):
        rtl.join_results(cases, [_run(parts[0]), stray])


def _stopped(part, at):
    """What run_cases gives with stop_after_failure for a list of cases whose case `at` fails: the cases up to it."""
    names = [case["name"] for case in part]
    run = _run(part[:names.index(at) + 1], fail=(at,))
    run["stopped"], run["not_run"] = at, names[names.index(at) + 1:]
    return run


def test_join_of_runs_stopped_after_a_failure_names_the_cases_not_run_in_order():
    cases = _cases(7)
    parts = rtl.split_cases(cases, 3)                  # c0 c3 c6 / c1 c4 / c2 c5
    joined = rtl.join_results(cases, [_stopped(parts[0], "c3"), _run(parts[1]), _stopped(parts[2], "c2")])
    assert [case["name"] for case in joined["cases"]] == ["c0", "c1", "c2", "c3", "c4"]
    assert joined["stopped"] == ["c2", "c3"] and joined["not_run"] == ["c5", "c6"]
    assert [check["ok"] for check in joined["checks"]].count(False) == 4
    # the same in the other order of the parts; and a run with no stop gives neither key
    assert rtl.join_results(cases, [_stopped(parts[2], "c2"), _run(parts[1]), _stopped(parts[0], "c3")]) == joined
    assert "stopped" not in rtl.join_results(cases, [_run(part) for part in parts])


def test_join_refuses_a_stop_with_no_failure_not_at_the_end_or_with_a_case_run_elsewhere():
    cases = _cases(4)
    parts = rtl.split_cases(cases, 2)                  # c0 c2 / c1 c3
    quiet = _stopped(parts[0], "c0")
    quiet["checks"] = [dict(check, ok=True) for check in quiet["checks"]]
    with pytest.raises(rtl.RtlError, match="failed no check"):
        rtl.join_results(cases, [quiet, _run(parts[1])])
    early = _stopped(parts[0], "c0")
    early["cases"].append({"name": "c2", "kind": "full"})
    early["not_run"] = []
    with pytest.raises(rtl.RtlError, match="not its last case"):
        rtl.join_results(cases, [early, _run(parts[1])])
    twice = _stopped(parts[0], "c0")
    twice["not_run"] = ["c2", "c1"]
    with pytest.raises(rtl.RtlError, match="was run"):
        rtl.join_results(cases, [twice, _run(parts[1])])
    short = _stopped(parts[0], "c0")
    short["not_run"] = []
    with pytest.raises(rtl.RtlError, match="not run"):
        rtl.join_results(cases, [short, _run(parts[1])])


def test_workers_half_the_cores_at_least_two_at_most_three():
    assert [rtl.byte_workers(n) for n in (1, 2, 3, 4, 6, 7, 8, 64)] == [2, 2, 2, 2, 3, 3, 3, 3]
