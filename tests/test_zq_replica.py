"""Tests of the ZQ replica's measurements (ospod.char.zq) and its sign-off bench (ospod.zqrep)."""

import math

import numpy as np
import pytest

from ospod import spice, zqrep
from ospod.char import zq


# ---------------------------------------------------------------- the chopped search


def test_chopped_takes_the_code_between_the_two_orders():
    r = [300 - 6 * c for c in range(16)]
    # order 0's threshold at 250 ohm (ends at 8: R(8) = 252), order 1's at 238 (ends at 10: R(10) = 240)
    code, ca, cb = zq.chopped(lambda c, s: int(r[c] > (250, 238)[s]))
    assert (ca, cb, code) == (8, 10, 9)
    # an odd sum rounds up: orders ending at 8 and 9 give 9, and in the other order too
    assert zq.chopped(lambda c, s: int(r[c] > (250, 244)[s]))[0] == 9
    assert zq.chopped(lambda c, s: int(r[c] > (244, 250)[s]))[0] == 9
    assert zq.chopped(lambda c, s: int(r[c] > 250))[0] == 8     # equal orders: their code


def test_chopped_cancels_an_offset_in_either_sign():
    r = [300 - 6 * c for c in range(16)]
    plain = zq.chopped(lambda c, s: int(r[c] > 245))[0]
    for shift in (+9.0, -9.0):
        code, ca, cb = zq.chopped(lambda c, s: int(r[c] > 245 + (shift if s == 0 else -shift)))
        assert ca != cb and abs(code - plain) <= 1


def test_chopped_is_the_logic_side_rules_code_between():
    from ospod.model import zq_side
    for a in range(16):
        for b in range(16):
            code, ca, cb = zq.chopped(lambda c, s: int(c < (a + 1, b + 1)[s]))   # orders ending at a and b
            assert (ca, cb) == (a, b) and code == zq_side(a, b)[0]
    # an order at an end is kept: its code takes part in the code between
    assert zq.chopped(lambda c, s: int(c < (16, 12)[s])) == (13, 15, 11)


def test_bits_refuse_a_code_out_of_range():
    assert zq.bits(11) == [1, 1, 0, 1]
    for bad in (-1, 16, 2.0, True):
        with pytest.raises(zq.ZqError):
            zq.bits(bad)


# ---------------------------------------------------------------- thresholds


def test_thresholds_read_both_orders_about_vddq_half():
    log = "zqth 0 0.5898 0.5902\nzqth 1 0.5948 0.5952\n"
    got = zq.parse_thresholds(log, 1.2)
    assert got[0] == pytest.approx(-0.010) and got[1] == pytest.approx(-0.005)
    got = zq.parse_thresholds("zqth 1 0.5898 0.5902\nzqth 0 0.6098 0.6102\n", 1.2)   # other order, other sign
    assert got[1] == pytest.approx(-0.010) and got[0] == pytest.approx(+0.010)


@pytest.mark.parametrize("log, message", [
    ("zqth 0 0.5898 0.5902\n", r"SWAP \[1\]"),                          # one order missing
    ("zqth 0 noturn 2\nzqth 1 0.5898 0.5902\n", "does not turn"),
    ("zqth 0 0.5898 0.5902\nzqth 0 0.5898 0.5902\nzqth 1 0.59 0.59\n", "repeated"),
    ("zqth 0 0.58 0.60\nzqth 1 0.5898 0.5902\n", "not a turn"),          # a bracket of 20 mV
    ("zqth 0 0.5902 0.5898\nzqth 1 0.5898 0.5902\n", "not a turn"),      # upside down
    ("zqth 0 abc 0.5902\nzqth 1 0.5898 0.5902\n", "garbled"),
    ("zqth 2 0.5898 0.5902\nzqth 1 0.5898 0.5902\n", "unexpected"),
])
def test_thresholds_refuse_missing_and_garbled_lines(log, message):
    with pytest.raises(zq.ZqError, match=message):
        zq.parse_thresholds(log, 1.2)


def test_threshold_body_brackets_and_halves_for_each_order():
    body = zq.threshold_body(6)
    assert body.count("echo zqth 0 $&vzlo") == 1 and body.count("echo zqth 1 $&vzlo") == 1
    assert f"dowhile trial < {zq.THRESHOLD_SEARCHES[0][1]}" in body
    assert f"let lo = vq*{1 - zq.THRESHOLD_SEARCHES[0][0]}" in body
    wide = zq.threshold_body(6, *zq.THRESHOLD_SEARCHES[1])
    assert f"dowhile trial < {zq.THRESHOLD_SEARCHES[1][1]}" in wide and "let lo = vq*0.8" in wide
    line = next(l for l in body.splitlines() if l.startswith("XZQ "))
    # PDCAL 6 = 0110 (bit 0 first), PUCAL off, PHASE 0, SWAP from its source, EN high, CLK clocked
    assert line.split()[3:15] == ["LO", "LO", "LO", "LO", "LO", "HI", "HI", "LO", "LO", "SW", "HI", "CLK"]


# ---------------------------------------------------------------- settling


def _events(tau, step=0.05, events=zq.SETTLE_EVENTS_S, stop=zq.SETTLE_STOP_S):
    t = np.arange(0.0, stop, 20e-12)
    v = np.zeros_like(t)
    for k, start in enumerate(events):
        after = t >= start
        v[after] = step * (k % 2) + step * (1 - 2 * (k % 2)) * (1 - np.exp(-(t[after] - start) / tau))
    return {"time": t, "v(xzq.inp)": v + 0.6, "v(xzq.inn)": np.full_like(t, 0.6)}


def test_settle_time_of_exponential_steps():
    tau = 0.8e-9
    got = zq.settle_time(_events(tau))
    assert got == pytest.approx(tau * math.log(0.05 / zq.SETTLE_V), rel=0.03)
    assert zq.settle_time(_events(2 * tau)) == pytest.approx(2 * got, rel=0.05)


def test_settle_time_fails_when_not_settled():
    with pytest.raises(zq.ZqError):
        zq.settle_time(_events(20e-9))       # 20 ns steps need 92 ns to 0.5 mV; 100 ns between the later events


# ---------------------------------------------------------------- the replica's own bench


def _decisions_log(table):
    return "\n".join(f"zqd {p} {s} {c} {d}" for (p, s), row in table.items() for c, d in enumerate(row)) + "\n"


def test_decisions_parse_and_refuse_gaps():
    table = {(p, s): [int(c < 5 + p + s) for c in range(16)] for p in (0, 1) for s in (0, 1)}
    assert zq.parse_decisions(_decisions_log(table)) == table
    log = _decisions_log(table)
    with pytest.raises(zq.ZqError, match="missing"):
        zq.parse_decisions(log.replace("zqd 1 1 7 0\n", ""))
    with pytest.raises(zq.ZqError, match="twice"):
        zq.parse_decisions(log + "zqd 0 0 3 1\n")
    with pytest.raises(zq.ZqError):
        zq.parse_decisions(log.replace("zqd 0 1 2 1", "zqd 0 1 2 x"))


def test_flip_report_against_the_dc_nodes():
    vq = 1.2
    vz = [0.72 - 0.01 * c for c in range(16)]          # the pull-down node falls with the code
    vm = [0.55 + 0.008 * c for c in range(16)]         # the pull-up node rises with the code
    z = {"vddq": vq, "vz_v": vz, "vm_v": vm, "cmp_offset_v": -0.0105, "cmp_offset_swap_v": -0.0095,
         "tap_shift_v": -0.008, "pd_ohm": [300 - 6 * c for c in range(16)], "pu_ohm": [310 - 6 * c for c in range(16)]}
    decided = {(0, s): [int(v - vq / 2 > (-0.0105, -0.0095)[s]) for v in vz] for s in (0, 1)}
    decided |= {(1, s): [int(vq / 2 - v > (-0.0185, -0.0175)[s]) for v in vm] for s in (0, 1)}
    lines, failures = zq.flip_report(z, decided)
    assert failures == 0 and "zq_pd_code = 13" in lines     # V(13) = 0.59 > 0.5895 >= V(14) = 0.58
    assert "zq_pu_code = 8" in lines                        # 0.6 - V(8) = -0.014 > -0.0185 >= 0.6 - V(9)
    decided[(1, 0)][4] ^= 1
    assert zq.flip_report(z, decided)[1] == 1
    # without the tap shift the same decisions disagree with phase 1's DC nodes
    assert zq.flip_report(dict(z, tap_shift_v=0.0), decided)[1] > 1


# ---------------------------------------------------------------- the sign-off bench zqrep


def _search_log(r_pd=lambda c: 300 - 6 * c, r_pu=lambda c: 310 - 6 * c, target=(236, 244)):
    lines = []
    for side, r in (("pd", r_pd), ("pu", r_pu)):
        ends = []
        for swap in (0, 1):
            code = 0
            for bit in (8, 4, 2, 1):
                trial = code | bit
                d = int(r(trial) > target[swap])
                lines.append(f"zqtry {side} {swap} {trial} {d}")
                code = trial if d else code
            lines.append(f"zqend {side} {swap} {code}")
            ends.append(code)
        lines.append(f"zqcode {side} {(ends[0] + ends[1] + 1) // 2}")
    return "\n".join(lines) + "\n"


CURRENTS = ("i_pd = 2.5e-03\ni_on = 2.559e-03\ni_off = 5.9e-05\ni_vddq = 1.5e-09\ni_vdd = 3.0e-09\n"
            "i_src = 0.5e-09\nvm = 0.6\n")


def test_zqrep_reads_the_search_and_the_legs():
    log = _search_log() + CURRENTS
    search = zqrep.parse(log)
    assert search["pd"]["ends"] == {0: 10, 1: 9} and search["pd"]["code"] == 10   # (10 + 9 + 1) // 2
    got = zqrep.figures(log, search)
    assert got["pd_0p5_ohm"] == pytest.approx(0.6 / 2.5e-3)
    assert got["pu_0p5_ohm"] == pytest.approx(0.6 / 2.5e-3)          # (i_on - i_off): the ladder's share out
    assert got["off_current_ua"] == pytest.approx(0.005)
    assert got["pdcal"] == 10 and got["pd_code_swap0"] == 10 and got["pd_code_swap1"] == 9
    assert got["pucal"] == 11 and got["pu_code_swap0"] == 12 and got["pu_code_swap1"] == 10


@pytest.mark.parametrize("edit, message", [
    (lambda log: log.replace("zqtry pd 0 12 0", "zqtry pd 0 13 0"), "logic's search tries"),
    (lambda log: log.replace("zqend pd 1 9", "zqend pd 1 10"), "tries give"),
    (lambda log: log.replace("zqcode pu 11", "zqcode pu 10"), "code between"),
    (lambda log: log.replace("zqtry pu 1 11 0\n", ""), "not four"),
    (lambda log: log.replace("zqtry pd 0 8 1", "zqtry pd 0 8 x"), "not a number"),
    (lambda log: log + "zqend pd 0 10\n", "repeated"),
])
def test_zqrep_refuses_a_search_that_is_not_the_logic_s(edit, message):
    with pytest.raises(zq.ZqError, match=message):
        zqrep.parse(edit(_search_log()))


def test_zqrep_refuses_missing_and_non_physical_figures():
    log = _search_log()
    search = zqrep.parse(log)
    with pytest.raises(zq.ZqError, match="i_off"):
        zqrep.figures(log + CURRENTS.replace("i_off = 5.9e-05\n", ""), search)
    with pytest.raises(zq.ZqError, match="no leg current"):
        zqrep.figures(log + CURRENTS.replace("i_on = 2.559e-03", "i_on = 5.0e-05"), search)
    with pytest.raises(zq.ZqError, match="negative"):
        zqrep.figures(log + CURRENTS.replace("i_src = 0.5e-09", "i_src = -9e-06"), search)
    with pytest.raises(spice.SimulationError):
        zqrep.figures(log + CURRENTS + "meas tran x avg i(vdd) failed!\n", search)


def test_zqrep_body_searches_each_side_in_both_orders():
    body = zqrep.body()
    assert body.count("foreach bit 8 4 2 1") == 4
    assert body.count("echo zqend pd ") == 2 and body.count("echo zqend pu ") == 2
    assert "let code_pd = floor((c0 + c1 + 1)/2)" in body and "let code_pu = floor((c0 + c1 + 1)/2)" in body
    # the measurement sources stay open during the search and are closed one at a time afterwards
    assert body.index("alter rzf = 0.001") > body.index("echo zqcode pu")
    assert body.index("alter rmf = 0.001") > body.index("alter rzf = 1e+12")
    # the tighter tolerance holds for the disabled replica's transient only, after every try of the search
    assert body.count("option reltol=0.0001") == 1
    assert body.index("option reltol=0.0001") > body.index("print i_off") and body.index("tran 20p 4e-07") > body.index("option reltol")


# ---------------------------------------------------------------- real runs (ngspice, about 30 s)


def test_zqrep_on_the_schematic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    assert zqrep.main(["--out", str(tmp_path)]) == 0
    got = spice.values(capsys.readouterr().out)
    assert 216 < got["pd_0p5_ohm"] < 264 and 216 < got["pu_0p5_ohm"] < 264
    assert 0 <= got["off_current_ua"] < 5
    assert 1 <= got["pdcal"] <= 14 and 1 <= got["pucal"] <= 14


def test_a_try_that_did_not_decide_fails(tmp_path):
    log = "zqth 0 0.5898 0.5902\nzqundecided 0.61\nzqth 1 0.5898 0.5902\n"
    with pytest.raises(zq.ZqError, match="neither 0 nor 1"):
        zq.parse_thresholds(log, 1.2)
    with pytest.raises(zq.ZqError, match="neither 0 nor 1"):
        zqrep.parse(_search_log() + "zqundecided 0.5\n")


def test_thresholds_widen_the_bracket_once_when_the_narrow_one_misses(monkeypatch, tmp_path):
    logs = iter(["zqth 0 noturn 2\nzqth 1 0.5898 0.5902\n", "zqth 0 0.5498 0.5502\nzqth 1 0.5898 0.5902\n"])
    bodies = []
    monkeypatch.setattr(zq, "run_deck", lambda folder, name, body, cells, **k: bodies.append(body) or next(logs))
    got = zq.thresholds(tmp_path, 5, 1.2)
    assert got[0] == pytest.approx(-0.05) and len(bodies) == 2 and "let lo = vq*0.8" in bodies[1]
    logs = iter(["zqth 0 noturn 2\nzqth 1 0.5898 0.5902\n", "zqth 0 noturn 1\nzqth 1 0.5898 0.5902\n"])
    with pytest.raises(zq.NoTurn):
        zq.thresholds(tmp_path, 5, 1.2)
