"""The logic bench's unit check of ospod_train (HDL top tests/logic/tb_train.sv), run by ospod.rtl.

Pass tables and phase-detector tables of known shape stand in for the model, so that each part of the rules
meets a case with a known answer. Window rule: an inner window, an inner run shorter than a clipped one (the
inner run wins), two runs of one length (the lower wins), every code passing (a run of the whole range), a
single passing point, nothing passing (fail), one dead DQ (fail), a time-out; per-DQ alignment selects that
differ (each DQ must keep its own). Calibration and centring: a whole failing run low in the range (its
centre + H), high in the range (- H), in the middle where both fit (the one nearer the middle, once each
way, and equally near: + H), two clipped runs (the failing run between them), a phase detector that never
changes (dlycal_fail: the window rule alone), one whose strobe has a duty error, one that bounces at a
crossing, two unequal distances (their mean; the centre a half code, to the even code), three distances
(a mean that is no whole quarter code: the division's remainder), four (every one counts, not the first two),
a distance too short to be a quarter period (dropped, the next one kept) and one too long (no H). The calibration's H4 (four times H, the register h4
inside ospod_train, on no port) is compared too. The expected codes follow ospod.rtl's reference rules (dlycal, centre, training); the cases
whose answer is worked out by hand below also check that answer. Results go to $OSPOD_LOGIC_RESULTS like the
byte bench's.
"""

import json
import os
import pathlib
import traceback

import cocotb
from cocotb.triggers import FallingEdge, Timer

from ospod import rtl as ref

T_PS = 13336
SELS = [3, 7, 0, 15, 9, 12, 5, 1]
QUARTER = 22.0            # the stand-in line: a quarter period is 22 codes (H = 22, H2 = 44, H4 = 88)


def pd_rows(ndly, quarter=QUARTER, first=0.37, duty=0.0):
    """A phase detector on a linear line, in codes: OUT rises at t_r(c) = first + c and stays high for
    2 quarter + duty codes of a period of 4 quarter; bit k samples at k x quarter (the model's rule, in codes)."""
    period, high = 4 * quarter, 2 * quarter + duty
    return [tuple(int((k * quarter - (first + c)) % period < high) for k in range(4)) for c in range(ndly)]


def rows_from_changes(ndly, start, changes):
    """Rows from a start value and a list of (code, bit) toggles."""
    rows, bits = [], list(start)
    toggles = {}
    for code, k in changes:
        toggles.setdefault(code, []).append(k)
    for c in range(ndly):
        for k in toggles.get(c, []):
            bits[k] ^= 1
        rows.append(tuple(bits))
    return rows


def bounced(rows, bit):
    """rows with the first change of `bit` bouncing: new at the change, old one code later, new after."""
    c0 = next(c for c in range(1, len(rows)) if rows[c][bit] != rows[c - 1][bit])
    out = [list(r) for r in rows]
    out[c0 + 1][bit] ^= 1
    return [tuple(r) for r in out]


def patterns(ndly):
    def box(v0, v1, d0, d1):
        return lambda v, d: v0 <= v <= v1 and d0 <= d <= d1

    def gap(d0, d1):                               # every delay passes at Vref 20..45 except d0..d1
        return lambda v, d: 20 <= v <= 45 and not (d0 <= d <= d1)
    lin = pd_rows(ndly)
    stuck = [lin[0]] * ndly
    unequal = rows_from_changes(ndly, (1, 1, 0, 0), [(5, 0), (25, 3), (27, 1), (44, 0)])   # gaps 22 and 19
    # rising-edge changes (to 0) pd0 at 5, pd1 at 27, pd2 at 50 (22, 23), falling (to 1) pd2 at 7, pd3 at 30 (23)
    three = rows_from_changes(ndly, (1, 1, 0, 0), [(5, 0), (7, 2), (27, 1), (30, 3), (50, 2)])
    # to 0: pd0 5, pd1 25, pd2 49 (20, 24); to 1: pd2 7, pd3 31, pd0 55 (24, 24)
    four = rows_from_changes(ndly, (1, 1, 0, 0), [(5, 0), (7, 2), (25, 1), (31, 3), (49, 2), (55, 0)])
    # (name, passes, extra, pd rows, hand-worked answer {field: value} or {})
    return [
        ("eye", box(18, 42, 4, 20), {}, lin, {"dly_code": 12, "centred_fail": 0, "clipped_dly": 0}),
        ("inner_run_beats_longer_clipped", lambda v, d: 20 <= v <= 45 and (d <= 11 or 15 <= d <= 18), {}, lin,
         {"dly_code": 16}),
        ("equal_runs_take_the_lower", lambda v, d: 20 <= v <= 45 and (3 <= d <= 6 or 10 <= d <= 13), {}, lin,
         {"dly_code": 4}),
        ("every_code_passes", lambda v, d: True, {}, lin, {"dly_code": 31, "clipped_dly": 1, "centred_fail": 0}),
        ("single_point", lambda v, d: v == 33 and d == 7, {}, lin, {"dly_code": 7}),
        # a failing run 8..12: (2 x 20 + 88) / 4 = 32; - H does not fit
        ("failing_run_plus_h", gap(8, 12), {}, lin, {"dly_code": 32, "centred_fail": 1, "clipped_dly": 0,
                                                      "h_codes": 22, "h4": 88, "dly_lo": 8, "dly_hi": 12}),
        # 50..54: + H = 74 is past 63; (2 x 104 - 88) / 4 = 30
        ("failing_run_minus_h", gap(50, 54), {}, lin, {"dly_code": 30, "centred_fail": 1}),
        # 28..31: + H 51.5 -> 52 (the even code; 104 - 63 = 41 from the middle), - H 7.5 -> 8 (63 - 16 = 47): + H
        ("both_fit_plus_nearer", gap(28, 31), {}, lin, {"dly_code": 52, "centred_fail": 1}),
        # 32..35: + H 55.5 -> 56 (49 from the middle), - H 11.5 -> 12 (39): - H
        ("both_fit_minus_nearer", gap(32, 35), {}, lin, {"dly_code": 12, "centred_fail": 1}),
        # 30..33 with the distances 22 and 19 (H4 82): + H (126 + 82) / 4 = 52 and - H (126 - 82) / 4 = 11 lie
        # 41 either side of the middle: + H
        ("both_fit_tie_takes_plus", gap(30, 33), {}, unequal, {"dly_code": 52, "h2_codes": 41, "h4": 82}),
        # two clipped runs 0..9 and 14..63: the failing run 10..13, (46 + 88) / 4 = 33.5: the even code 34
        ("two_clipped_runs", lambda v, d: 20 <= v <= 45 and (d <= 9 or d >= 14), {}, lin,
         {"dly_code": 34, "centred_fail": 1, "clipped_dly": 0}),
        # the same with a phase detector that never changes: the longest run 14..63, centre 38, clipped
        ("stuck_pd_falls_back", lambda v, d: 20 <= v <= 45 and (d <= 9 or d >= 14), {}, stuck,
         {"dly_code": 38, "centred_fail": 0, "clipped_dly": 1, "dlycal_fail": 1, "h_codes": 0, "h4": 0,
          "pd_changes": 0}),
        ("duty_error_keeps_h", gap(8, 12), {}, pd_rows(ndly, duty=-3.0), {"h_codes": 22, "dly_code": 32}),
        ("bounce_keeps_h", gap(8, 12), {}, bounced(lin, 1), {"h_codes": 22, "dly_code": 32}),
        # distances 22 and 19: H4 = 82, H2 = 41, H = 21; (40 + 82) / 4 = 30.5, a tie: the even code 30
        ("unequal_distances", gap(8, 12), {}, unequal, {"h_codes": 21, "h2_codes": 41, "h4": 82, "dly_code": 30}),
        # distances 22, 23, 23: H4 = floor((8 x 68 + 3) / 6) = 91 (4 x 68 / 3 = 90.67), H2 46, H 23;
        # (40 + 91) / 4 = 32.75: 33
        ("three_distances", gap(8, 12), {}, three, {"h_codes": 23, "h2_codes": 46, "h4": 91, "dly_code": 33}),
        # distances 20, 24, 24, 24: H4 = 92 (the first two alone: 88), H 23; (40 + 92) / 4 = 33
        ("four_distances", gap(8, 12), {}, four, {"h_codes": 23, "h2_codes": 46, "h4": 92, "dly_code": 33}),
        # pd0 -> 0 at 5, pd1 -> 0 at 12 (7 codes, under N/8: dropped), pd2 -> 0 at 34 (22 after pd1): H4 88
        ("short_distance_dropped", gap(8, 12), {}, rows_from_changes(ndly, (1, 1, 1, 0), [(5, 0), (12, 1), (34, 2)]),
         {"h_codes": 22, "h4": 88, "dly_code": 32}),
        # the only distance, pd0 -> 0 at 5 to pd1 -> 0 at 40, is 35 codes, over N/2: no H, the window rule alone
        # (the longest run 13..63, centre 38)
        ("too_long_distance_fails", gap(8, 12), {}, rows_from_changes(ndly, (1, 1, 0, 0), [(5, 0), (40, 1)]),
         {"dlycal_fail": 1, "dly_code": 38, "clipped_dly": 1}),
        ("nothing_passes", lambda v, d: False, {}, lin, {}),
        ("one_dead_dq", box(18, 42, 4, 20), {"dead": 1 << 5}, lin, {}),
        ("time_out", box(18, 42, 4, 20), {"tmo": 1}, lin, {}),
    ]


@cocotb.test()
async def train_unit(dut):
    spec = json.loads(pathlib.Path(os.environ["OSPOD_LOGIC_CASES"]).read_text())
    out = pathlib.Path(os.environ["OSPOD_LOGIC_RESULTS"])
    bits = int(spec["dly_bits"])
    ndly = 1 << bits
    checks = []
    results = {"complete": False, "cases": [], "checks": checks}

    def check(case, name, ok, detail):
        checks.append({"case": f"train_unit:{case}", "name": name, "ok": bool(ok), "detail": str(detail)})

    try:
        for name, passes, extra, rows, hand in patterns(ndly):
            dut.rst_n.value = 0
            tab = 0
            for v in range(64):
                for d in range(ndly):
                    if passes(v, d):
                        tab |= 1 << (v * ndly + d)
            dut.pass_tab.value = tab
            dut.pd_tab.value = sum(b << (4 * c + k) for c, row in enumerate(rows) for k, b in enumerate(row))
            dut.good_sel.value = sum(s << (4 * i) for i, s in enumerate(SELS))
            dut.dead.value = extra.get("dead", 0)
            dut.tmo_limit.value = extra.get("tmo", 0xFFFF)
            dut.vref_init.value = 33
            dut.dly_init.value = ndly // 2
            await Timer(3 * T_PS, unit="ps")
            dut.rst_n.value = 1
            await FallingEdge(dut.clk)
            dut.start.value = 1
            await FallingEdge(dut.clk)
            dut.start.value = 0
            waited = 0
            while not int(dut.done.value) and waited < 400_000:
                await Timer(256 * T_PS, unit="ps")
                waited += 256
            got = {k: int(getattr(dut, k).value) for k in ("done", "fail", "timeout", "clipped_dly", "clipped_vref",
                                                            "vref_code", "dly_code", "d1", "dly_lo", "dly_hi",
                                                            "vref_lo", "vref_hi", "sel", "h_codes", "h2_codes", "dlycal_done",
                                                            "dlycal_fail", "pd_changes", "centred_fail")}
            got["h4"] = int(dut.dut.h4.value)              # ospod_train's H4 (no port: read inside)
            cal = ref.dlycal(rows)
            h4 = None if cal["fail"] else cal["h4"]
            exp = None if ("dead" in extra or "tmo" in extra) else ref.training(passes, ndly, 33, h4)
            if "tmo" in extra:
                check(name, "timeout_fires", got["done"] and got["fail"] and got["timeout"]
                      and got["vref_code"] == 33 and got["dly_code"] == ndly // 2,
                      f"limit 1 x 256 cycles: {got}")
            elif exp is None:
                check(name, "fail_flagged", got["done"] and got["fail"] and not got["timeout"]
                      and got["vref_code"] == 33 and got["dly_code"] == ndly // 2,
                      f"done {got['done']} fail {got['fail']} codes {got['vref_code']}/{got['dly_code']} (init 33/{ndly // 2})")
            else:
                want = {"d1": exp["d1"], "vref_code": exp["vref"], "dly_code": exp["dly"],
                        "vref_lo": exp["vref_window"][0], "vref_hi": exp["vref_window"][1],
                        "dly_lo": exp["dly_window"][0], "dly_hi": exp["dly_window"][1],
                        "clipped_vref": int(exp["clipped_vref"]), "clipped_dly": int(exp["mode"] == "clipped"),
                        "centred_fail": int(exp["mode"] == "failing"), "h_codes": cal["h_codes"], "h2_codes": cal["h2"],
                        "h4": cal["h4"],
                        "dlycal_done": 1, "dlycal_fail": int(cal["fail"]), "pd_changes": cal["changes"]}
                seen = {k: got[k] for k in want}
                check(name, "codes_windows_flags", got["done"] and not got["fail"] and seen == want,
                      f"RTL {seen}, rule {want}")
                if hand:
                    known = {k: (want[k] if k in want else None) for k in hand}
                    check(name, "rule_gives_the_worked_answer", known == hand,
                          f"rule {known}, worked by hand {hand}")
                sels = [(got["sel"] >> (4 * i)) & 15 for i in range(8)]
                check(name, "per_dq_select", sels == SELS, f"RTL {sels}, each DQ's own {SELS}")
            results["cases"].append({"name": f"train_unit:{name}", "kind": "train_unit", "codes": got,
                                     "points": int(dut.points.value)})
        results["complete"] = True
    except Exception as error:
        results["error"] = f"{type(error).__name__}: {error}\n{traceback.format_exc()}"
    out.write_text(json.dumps(results, indent=1))
    assert results["complete"], results.get("error")
