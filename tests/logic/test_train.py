"""The logic bench's unit check of ospod_train (HDL top tests/logic/tb_train.sv), run by ospod.rtl.

Pass tables of known shape stand in for the model, so that each part of the window rule meets a case with
a known answer: an inner window, two clipped runs, an inner run shorter than a clipped one (the inner run
wins), two runs of one length (the lower wins), every code passing (a run of the whole range), a single
passing point, nothing passing (fail), one dead DQ (fail), a time-out; and per-DQ alignment selects that
differ (each DQ must keep its own). The expected codes follow the training's sequence with
ospod.rtl.window. Results go to $OSPOD_LOGIC_RESULTS like the byte bench's.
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


def patterns(ndly):
    def box(v0, v1, d0, d1):
        return lambda v, d: v0 <= v <= v1 and d0 <= d <= d1
    return [
        ("eye", box(18, 42, 4, 20), {}),
        ("two_clipped_runs", lambda v, d: 20 <= v <= 45 and (d <= 9 or d >= 14), {}),
        ("inner_run_beats_longer_clipped", lambda v, d: 20 <= v <= 45 and (d <= 11 or 15 <= d <= 18), {}),
        ("equal_runs_take_the_lower", lambda v, d: 20 <= v <= 45 and (3 <= d <= 6 or 10 <= d <= 13), {}),
        ("every_code_passes", lambda v, d: True, {}),
        ("single_point", lambda v, d: v == 33 and d == 7, {}),
        ("nothing_passes", lambda v, d: False, {}),
        ("one_dead_dq", box(18, 42, 4, 20), {"dead": 1 << 5}),
        ("time_out", box(18, 42, 4, 20), {"tmo": 1}),
    ]


def reference(passes, vref_init, ndly):
    """The training's sequence on a pass function: (d1, vref, dly, w_vref, w_dly) or None for a failure."""
    w1 = ref.window([passes(vref_init, d) for d in range(ndly)])
    if w1 is None:
        return None
    wv = ref.window([passes(v, w1[2]) for v in range(64)])
    if wv is None:
        return None
    wd = ref.window([passes(wv[2], d) for d in range(ndly)])
    if wd is None:
        return None
    return w1[2], wv[2], wd[2], wv, wd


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
        for name, passes, extra in patterns(ndly):
            dut.rst_n.value = 0
            tab = 0
            for v in range(64):
                for d in range(ndly):
                    if passes(v, d):
                        tab |= 1 << (v * ndly + d)
            dut.pass_tab.value = tab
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
                                                            "vref_lo", "vref_hi", "sel")}
            exp = None if ("dead" in extra or "tmo" in extra) else reference(passes, 33, ndly)
            if "tmo" in extra:
                check(name, "timeout_fires", got["done"] and got["fail"] and got["timeout"]
                      and got["vref_code"] == 33 and got["dly_code"] == ndly // 2,
                      f"limit 1 x 256 cycles: {got}")
            elif exp is None:
                check(name, "fail_flagged", got["done"] and got["fail"] and not got["timeout"]
                      and got["vref_code"] == 33 and got["dly_code"] == ndly // 2,
                      f"done {got['done']} fail {got['fail']} codes {got['vref_code']}/{got['dly_code']} (init 33/{ndly // 2})")
            else:
                d1, vref, dly, wv, wd = exp
                want = {"d1": d1, "vref_code": vref, "dly_code": dly,
                        "vref_lo": wv[0], "vref_hi": wv[0] + wv[1] - 1, "dly_lo": wd[0], "dly_hi": wd[0] + wd[1] - 1,
                        "clipped_vref": int(wv[3]), "clipped_dly": int(wd[3])}
                seen = {k: got[k] for k in want}
                check(name, "codes_windows_flags", got["done"] and not got["fail"] and seen == want,
                      f"RTL {seen}, rule {want}")
                sels = [(got["sel"] >> (4 * i)) & 15 for i in range(8)]
                check(name, "per_dq_select", sels == SELS, f"RTL {sels}, each DQ's own {SELS}")
            results["cases"].append({"name": f"train_unit:{name}", "kind": "train_unit", "codes": got,
                                     "points": int(dut.points.value)})
        results["complete"] = True
    except Exception as error:
        results["error"] = f"{type(error).__name__}: {error}\n{traceback.format_exc()}"
    out.write_text(json.dumps(results, indent=1))
    assert results["complete"], results.get("error")
