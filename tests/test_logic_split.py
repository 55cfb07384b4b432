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


def test_workers_half_the_cores_at_least_two_at_most_three():
    assert [rtl.byte_workers(n) for n in (1, 2, 3, 4, 6, 7, 8, 64)] == [2, 2, 2, 2, 3, 3, 3, 3]
