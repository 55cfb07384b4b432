"""The logic bench's unit check of ospod_zq_cal (HDL top tests/logic/tb_zq.sv), run by ospod.rtl.

Comparator tables of known shape stand in for the model: in each SWAP order and phase the comparator answers 1
(above target: code up) below a crossing code k and 0 from k on, so that order's last code above its target is
k - 1. Cases: a long calibration whose two orders differ (the side's code between them, rounded up on a half);
short calibrations from the kept orders' codes that stay, step up and step down (each order by one at most);
short calibrations that see one answer at every try (all 0: an open ZQ; all 1: a shorted one): flagged, nothing
loaded, long_ok cleared; short calibrations from an order at an end and to it (an order stepped to 15 or to 0,
kept there, stepped back; each a success, the other order elsewhere), and from an end with the crossing two codes
away (flat); both orders stepped to one end (the side's code between at 15 or 0: at_end). The long calibration's
side rule: one order at 15 or at 0 while the other is not (a success, the order kept), both at 15, both at 0,
orders at 14 and 15 (at_end), orders 9 and 15 codes apart (apart) and 8 apart (a success, the bound's edge); each
failure flagged, nothing loaded, long_ok cleared. A short calibration with long_ok clear (after a failure, after
clr, after reset): refused at once, no comparator clock; a time-out (long_ok cleared). The expected codes come
from ospod.rtl's reference rules (expected_zq's chopped search and side rule, expected_short, short_step); the
cases worked out by hand also check those answers.
Results go to $OSPOD_LOGIC_RESULTS like the byte bench's.
"""

import json
import os
import pathlib
import traceback

import cocotb
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from ospod import rtl as ref

T_PS = 13336


class Stand:
    """The stand-in comparator: crossing codes k[(phase, swap)] (answers 1 below k), as Model.zq_cmp's sense."""

    def __init__(self, k):
        self.k = dict(k)

    def zq_cmp(self, phase, pdcal, pucal, swap):
        return int((pdcal if phase == 0 else pucal) < self.k[(phase, swap)])

    def table(self):
        return sum(1 << (swap * 32 + phase * 16 + c) for phase in (0, 1) for swap in (0, 1) for c in range(16)
                   if self.zq_cmp(phase, c, c, swap))


def crossings(pd0, pd1, pu0, pu1):
    """A stand-in whose orders end on the given codes (the crossing one code above each)."""
    return Stand({(0, 0): pd0 + 1, (0, 1): pd1 + 1, (1, 0): pu0 + 1, (1, 1): pu1 + 1})


@cocotb.test()
async def zq_unit(dut):
    spec = json.loads(pathlib.Path(os.environ["OSPOD_LOGIC_CASES"]).read_text())
    out = pathlib.Path(os.environ["OSPOD_LOGIC_RESULTS"])
    checks = []
    results = {"complete": False, "cases": [], "checks": checks, "spec": len(spec.get("cases", []))}

    def check(case, name, ok, detail):
        checks.append({"case": f"zq_unit:{case}", "name": name, "ok": bool(ok), "detail": str(detail)})
        dut._log.info("%s zq_unit:%s: %s: %s", "ok  " if ok else "FAIL", case, name, detail)

    async def cycles(n):
        await Timer(int(n) * T_PS, unit="ps")

    async def pulse(sig):
        await FallingEdge(dut.clk)
        sig.value = 1
        await FallingEdge(dut.clk)
        sig.value = 0

    async def run(kind, stand):
        """One calibration (kind 'long' or 'short') on a stand-in; returns the outputs at its end and its clocks."""
        dut.cmp_tab.value = stand.table()
        clocks = int(dut.clocks.value)
        await pulse(dut.start if kind == "long" else dut.short)
        waited = 0
        while waited < 4000:
            await cycles(8)
            waited += 8
            if int(dut.done.value) and not int(dut.busy.value):
                break
        got = {k: int(getattr(dut, k).value) for k in ("pdcal", "pucal", "pd_a", "pd_b", "pu_a", "pu_b", "done",
                                                        "fail", "timeout", "pd_fail", "pu_fail", "long_ok",
                                                        "refused", "was_short", "flat", "at_end", "apart", "busy")}
        got["clocks"] = int(dut.clocks.value) - clocks
        return got

    def codes(got):
        return (got["pdcal"], got["pucal"], (got["pd_a"], got["pd_b"]), (got["pu_a"], got["pu_b"]))

    async def reset():
        dut.rst_n.value = 0
        await cycles(2)
        dut.rst_n.value = 1
        await cycles(2)

    try:
        await reset()
        # a long calibration whose two orders differ: pd 5 and 8 (between: 7, (5 + 8 + 1) >> 1), pu 9 and 10 (10)
        stand = crossings(5, 8, 9, 10)
        got = await run("long", stand)
        exp = ref.expected_zq(stand)
        check("long", "chopped_codes", codes(got) == (exp["pdcal"], exp["pucal"], exp["pd_ab"], exp["pu_ab"])
              and got["long_ok"] and not got["fail"] and got["clocks"] == 16,
              f"RTL {codes(got)}, {got['clocks']} clocks, long_ok {got['long_ok']}; the rule {exp}")
        check("long", "rule_gives_the_worked_answer", (exp["pdcal"], exp["pucal"]) == (7, 10),
              f"the rule {exp['pdcal']}/{exp['pucal']}, worked by hand 7/10")
        kept = {"pd_ab": (got["pd_a"], got["pd_b"]), "pu_ab": (got["pu_a"], got["pu_b"])}
        # short calibrations: the same comparator (every order stays), one code higher (each order up by one),
        # back (each down by one)
        base = stand
        for name, shift in (("short_stays", 0), ("short_up", 1), ("short_down", 0)):
            stand = Stand({key: value + shift for key, value in base.k.items()})
            got = await run("short", stand)
            exp = ref.expected_short(stand, kept)
            check(name, "orders_stepped", exp["ok"] and not got["fail"] and got["was_short"] and got["long_ok"]
                  and codes(got) == (exp["pdcal"], exp["pucal"], exp["pd_ab"], exp["pu_ab"])
                  and got["clocks"] == exp["tries"],
                  f"RTL {codes(got)}, {got['clocks']} clocks; the rule {exp}")
            kept = {"pd_ab": exp["pd_ab"], "pu_ab": exp["pu_ab"]} if exp["ok"] else kept
        stand = base
        before = codes(got)
        worked = (ref.short_step(lambda c: int(c < 7), 5), ref.short_step(lambda c: int(c < 6), 5),
                  ref.short_step(lambda c: int(c < 5), 5))
        check("short", "rule_gives_the_worked_answer",
              worked == ((6, "", [6, 7]), (5, "", [6, 5]), (4, "", [6, 5, 4])),
              f"short_step from 5 with the last code above the target at 6, 5 and 4: {worked}")
        # the ends: from 15 (no c + 1), to 15 from 14, from 0 and to 0 from 1, the crossing one or two codes away
        worked = [ref.short_step(lambda c, k=k: int(c < k), kept) for kept, k in
                  ((15, 16), (15, 15), (15, 14), (14, 16), (0, 1), (0, 2), (0, 3), (1, 1))]
        check("short_ends", "rule_gives_the_worked_answer",
              worked == [(15, "", [15]), (14, "", [15, 14]), (None, "flat", [15, 14]), (15, "", [15]),
                         (0, "", [1]), (1, "", [1, 2]), (None, "flat", [1, 2]), (0, "", [2, 1])],
              f"short_step from 15, 15, 15, 14, 0, 0, 0 and 1 with the last code above the target at 15, 14, 13, 15, "
              f"0, 1, 2 and 0: {worked}")
        # the failing short calibrations: one answer at every try (all 0, all 1)
        fails = [("flat_zero", Stand({key: 0 for key in stand.k}), "flat", "pd"),
                 ("flat_one", Stand({key: 16 for key in stand.k}), "flat", "pd")]
        for name, bad, reason, side in fails:
            got = await run("short", bad)
            check(name, "flagged_nothing_loaded", got["fail"] and got["flat"] == (reason == "flat")
                  and got["at_end"] == (reason == "end") and not got["apart"] and got[f"{side}_fail"]
                  and not got["long_ok"] and codes(got) == before,
                  f"RTL fail {got['fail']} flat {got['flat']} at_end {got['at_end']} {side}_fail {got[side + '_fail']} "
                  f"long_ok {got['long_ok']}, codes {codes(got)} (before {before})")
            got = await run("short", stand)
            check(name, "next_short_refused", got["fail"] and got["refused"] and got["clocks"] == 0
                  and codes(got) == before,
                  f"refused {got['refused']}, {got['clocks']} clocks, codes {codes(got)}")
            got = await run("long", stand)             # a long one again sets long_ok
            before = codes(got)
        # short calibrations at the ends: a long one to pd orders 14 / 12 (pu 1 / 3), then comparators that move
        # one order of each side to the end (15, 0), keep it there, move it back; each a success (the other order
        # elsewhere), each order's new code by the rule
        got = await run("long", crossings(14, 12, 1, 3))
        kept = {"pd_ab": (got["pd_a"], got["pd_b"]), "pu_ab": (got["pu_a"], got["pu_b"])}
        for name, stand in (("short_to_the_ends", crossings(15, 12, 0, 3)), ("short_at_the_ends", crossings(15, 12, 0, 3)),
                            ("short_back_from_the_ends", crossings(14, 12, 1, 3))):
            got = await run("short", stand)
            exp = ref.expected_short(stand, kept)
            check(name, "orders_stepped", exp["ok"] and not got["fail"] and got["long_ok"]
                  and codes(got) == (exp["pdcal"], exp["pucal"], exp["pd_ab"], exp["pu_ab"])
                  and got["clocks"] == exp["tries"],
                  f"RTL {codes(got)}, {got['clocks']} clocks, fail {got['fail']}; from {kept}, the rule {exp}")
            kept = {"pd_ab": exp["pd_ab"], "pu_ab": exp["pu_ab"]} if exp["ok"] else kept
        exp = ref.expected_short(crossings(15, 12, 0, 3), {"pd_ab": (14, 12), "pu_ab": (1, 3)})
        check("short_to_the_ends", "rule_gives_the_worked_answer",
              (exp["pdcal"], exp["pucal"], exp["pd_ab"], exp["pu_ab"], exp["tries"]) == (14, 2, (15, 12), (0, 3), 7),
              f"the rule {exp}, worked by hand pd (15, 12) -> 14, pu (0, 3) -> 2, 1 + 2 + 2 + 2 = 7 tries")
        # from an end with the crossing two codes away: flat, nothing loaded
        for name, moved, side in (("short_flat_from_15", crossings(13, 12, 1, 3), "pd"),
                                  ("short_flat_from_0", crossings(14, 12, 2, 3), "pu")):
            got = await run("long", crossings(15, 12, 0, 3))
            before = codes(got)
            exp = ref.expected_short(moved, {"pd_ab": (got["pd_a"], got["pd_b"]), "pu_ab": (got["pu_a"], got["pu_b"])})
            got = await run("short", moved)
            check(name, "flat_flagged", got["fail"] and got["flat"] and not got["at_end"] and got[f"{side}_fail"]
                  and not got["long_ok"] and codes(got) == before and not exp["ok"] and exp["reason"] == "flat"
                  and exp["side"] == side and got["clocks"] == exp["tries"],
                  f"RTL fail {got['fail']} flat {got['flat']} at_end {got['at_end']} {side}_fail {got[side + '_fail']}, "
                  f"{got['clocks']} clocks, codes {codes(got)} (before {before}); the rule {exp}")
        # both orders of a side stepped to one end: the side's code between at 15 (pd) or 0 (pu): at_end
        for name, start, moved, side in (("end_15", crossings(14, 14, 7, 7), crossings(15, 15, 7, 7), "pd"),
                                         ("end_0", crossings(7, 7, 1, 1), crossings(7, 7, 0, 0), "pu")):
            got = await run("long", start)
            before = codes(got)
            exp = ref.expected_short(moved, {"pd_ab": (got["pd_a"], got["pd_b"]), "pu_ab": (got["pu_a"], got["pu_b"])})
            got = await run("short", moved)
            check(name, "at_end_flagged", got["fail"] and got["at_end"] and not got["flat"] and got[f"{side}_fail"]
                  and not got["long_ok"] and codes(got) == before and not exp["ok"] and exp["reason"] == "end"
                  and exp["side"] == side,
                  f"RTL fail {got['fail']} at_end {got['at_end']} flat {got['flat']} {side}_fail {got[side + '_fail']}, "
                  f"codes {codes(got)} (before {before}); the rule {exp}")
        # the long calibration's side rule: one order at an end (kept: a success), both at one end, 14 and 15 (at_end),
        # orders 9 and 15 codes apart (apart), 8 apart (the bound's edge: a success)
        good = crossings(6, 8, 6, 8)
        for name, stand, want in (("long_one_at_15", crossings(11, 15, 12, 15), ""),
                                  ("long_one_at_0", crossings(0, 3, 2, 0), ""),
                                  ("long_spread_8", crossings(3, 11, 7, 7), ""),
                                  ("long_both_15", crossings(15, 15, 7, 7), "end"),
                                  ("long_both_0", crossings(7, 7, 0, 0), "end"),
                                  ("long_14_15", crossings(7, 7, 14, 15), "end"),
                                  ("long_apart_9", crossings(3, 12, 7, 7), "apart"),
                                  ("long_apart_0_15", crossings(7, 7, 0, 15), "apart")):
            got = await run("long", good)
            before = codes(got)
            got = await run("long", stand)
            exp = ref.expected_zq(stand)
            if not want:
                check(name, "side_kept", exp["reason"] == "" and not got["fail"] and got["long_ok"] and got["clocks"] == 16
                      and codes(got) == (exp["pdcal"], exp["pucal"], exp["pd_ab"], exp["pu_ab"]),
                      f"RTL {codes(got)}, fail {got['fail']}, long_ok {got['long_ok']}, {got['clocks']} clocks; the rule {exp}")
                continue
            side = "pd" if exp["pd_fail"] else "pu"
            check(name, "side_fails", exp["reason"] == want and got["fail"] and got[f"{side}_fail"]
                  and got["at_end"] == (want == "end") and got["apart"] == (want == "apart") and not got["flat"]
                  and not got["long_ok"] and codes(got) == before,
                  f"RTL {side}_fail {got[side + '_fail']} at_end {got['at_end']} apart {got['apart']} long_ok "
                  f"{got['long_ok']} codes {codes(got)} (before {before}); the rule {exp}")
        worked = [(ref.expected_zq(s)["pdcal"], ref.expected_zq(s)["pucal"], ref.expected_zq(s)["reason"]) for s in
                  (crossings(11, 15, 12, 15), crossings(0, 3, 2, 0), crossings(3, 11, 7, 7), crossings(3, 12, 7, 7))]
        check("long_side_rule", "rule_gives_the_worked_answer",
              worked == [(13, 14, ""), (2, 1, ""), (7, 7, ""), (8, None, "apart")],
              f"the rule on pd 11 / 15 pu 12 / 15, pd 0 / 3 pu 2 / 0, pd 3 / 11 and pd 3 / 12: {worked}; worked by hand "
              f"13 / 14, 2 / 1, 7 / 7 and the pull-down apart (9 > 8)")
        got = await run("long", good)
        # refused after clr and after reset
        await pulse(dut.clr)
        got = await run("short", good)
        check("after_clr", "short_refused", got["fail"] and got["refused"] and got["clocks"] == 0,
              f"refused {got['refused']}, {got['clocks']} clocks")
        await reset()
        got = await run("short", good)
        check("after_reset", "short_refused", got["fail"] and got["refused"] and got["clocks"] == 0 and got["pdcal"] == 7,
              f"refused {got['refused']}, {got['clocks']} clocks, pdcal {got['pdcal']} (reset 7)")
        # a time-out clears long_ok
        got = await run("long", good)
        dut.tmo_limit.value = 20
        got = await run("short", good)
        dut.tmo_limit.value = 0xFFFF
        after = await run("short", good)
        check("timeout", "clears_long_ok", got["timeout"] and got["fail"] and not got["long_ok"] and after["refused"],
              f"timeout {got['timeout']} long_ok {got['long_ok']}; the next short refused {after['refused']}")
        results["cases"].append({"name": "zq_unit", "kind": "zq_unit", "codes": {}, "points": 0})
        results["complete"] = True
    except Exception as error:
        results["error"] = f"{type(error).__name__}: {error}\n{traceback.format_exc()}"
    out.write_text(json.dumps(results, indent=1))
    assert results["complete"], results.get("error")
