"""Tests of the leg measurements and the logic's search (ospod.char.legs) and the ron/slew sign-off benches (ospod.ron)."""

import math
import sys
import types

import numpy as np
import pytest

from ospod import ron, spice
from ospod.char import legs


# ---------------------------------------------------------------- the logic's search


def test_search_ends_at_last_code_above_target():
    r = [300 - 6 * c for c in range(16)]          # 300, 294, ..., 210 ohm
    target = 250.0                                # R(8) = 252 > 250 >= R(9) = 246
    code = legs.search(lambda c: int(r[c] > target))
    assert r[code] > target >= r[code + 1]
    assert code == 8


@pytest.mark.parametrize("answer, expect", [(1, 15), (0, 0)])
def test_search_saturates(answer, expect):
    assert legs.search(lambda c: answer) == expect


def test_search_tries_msb_first():
    tried = []
    legs.search(lambda c: tried.append(c) or 0)
    assert tried == [8, 4, 2, 1]


def test_search_rejects_garbled_answer():
    with pytest.raises(legs.LegsError):
        legs.search(lambda c: 2)


# ---------------------------------------------------------------- measure: deck and parsing


def test_leg_body_has_six_arrays_sixteen_codes_and_off_pullup_gates_at_vddq():
    body = legs.leg_body()
    lines = body.splitlines()
    assert sum(1 for l in lines if l.endswith(" pod_legs")) == 6 and body.count("\nop\n") == 16
    # the measured leg's cal gates on the side's code lines, every other pull-up gate off at VDDQ (the
    # pre-driver's level, not VDD) and every other pull-down gate at 0
    line = next(l for l in lines if l.startswith("XU0 ")).split()
    gates = line[2:72]
    k = legs.MEASURED_LEG
    assert gates[5 * k] == "0" and gates[5 * k + 1:5 * k + 5] == ["CPU0", "CPU1", "CPU2", "CPU3"]
    assert all(g == "VQ" for i, g in enumerate(gates[:35]) if not 5 * k <= i < 5 * k + 5)
    assert all(g == "0" for g in gates[35:])
    # code 0: the pull-up code lines at VDDQ (off), code 15: at 0 (on)
    first = body.index("alter vcpu0 dc = $&vq")
    assert first < body.index("\nop\n") and "alter vcpu3 dc = 0" in body


def _fake_log(pd, pu):
    lines = []
    for code in range(16):
        for j in range(3):
            lines.append(f"rpd_{code}_{j} = {pd(code, j):.6e}")
            lines.append(f"rpu_{code}_{j} = {pu(code, j):.6e}")
    return "\n".join(lines) + "\n"


def test_measure_reads_every_value_in_order(monkeypatch, tmp_path):
    log = _fake_log(lambda c, j: 300 - c + 10 * j, lambda c, j: 400 - 2 * c - 10 * j)
    monkeypatch.setattr(legs, "run_deck", lambda *a, **k: log)
    got = legs.measure(tmp_path)
    assert got["vq_frac"] == [0.2, 0.5, 0.8]
    assert got["pd_ohm"][2][5] == pytest.approx(315)          # j = 2 (0.8 VDDQ), code 5
    assert got["pu_ohm"][0][15] == pytest.approx(370)         # j = 0, code 15
    assert len(got["pd_ohm"]) == 3 and all(len(row) == 16 for row in got["pd_ohm"] + got["pu_ohm"])


def test_measure_missing_value_fails(monkeypatch, tmp_path):
    log = _fake_log(lambda c, j: 300, lambda c, j: 300).replace("rpu_9_1 =", "rpu_9_x =")
    monkeypatch.setattr(legs, "run_deck", lambda *a, **k: log)
    with pytest.raises(legs.LegsError, match="rpu_9_1"):
        legs.measure(tmp_path)


def test_measure_rejects_non_physical_resistance(monkeypatch, tmp_path):
    log = _fake_log(lambda c, j: -250.0 if c == 3 else 250.0, lambda c, j: 250.0)
    monkeypatch.setattr(legs, "run_deck", lambda *a, **k: log)
    with pytest.raises(legs.LegsError):
        legs.measure(tmp_path)


# ---------------------------------------------------------------- ospod.ron


def _table():
    pd = [[200 - c for c in range(16)], [240 - c for c in range(16)], [300 - c for c in range(16)]]
    pu = [[310 - c for c in range(16)], [250 - c for c in range(16)], [220 - c for c in range(16)]]
    return {"vq_frac": [0.2, 0.5, 0.8], "pd_ohm": pd, "pu_ohm": pu}


def test_ron_figures_pick_codes_and_signed_mismatch():
    got = ron.ron_figures(_table(), pdcal=4, pucal=2)
    assert got["pd_0p2_ohm"] == 196 and got["pd_0p5_ohm"] == 236 and got["pd_0p8_ohm"] == 296
    assert got["pu_0p2_ohm"] == 308 and got["pu_0p5_ohm"] == 248 and got["pu_0p8_ohm"] == 218
    assert got["mismatch_pct"] == pytest.approx(100 * (248 - 236) / 240)
    swapped = ron.ron_figures(_table(), pdcal=2, pucal=14)      # pu 236 below pd 238: negative
    assert swapped["mismatch_pct"] == pytest.approx(100 * (236 - 238) / 240)


def _fake_rtl(monkeypatch, result):
    module = types.ModuleType("ospod.rtl")
    module.find_zq = lambda model_json, folder: result
    monkeypatch.setitem(sys.modules, "ospod.rtl", module)
    import ospod
    monkeypatch.setattr(ospod, "rtl", module, raising=False)


def test_logic_codes_taken_from_the_logic(monkeypatch, tmp_path):
    _fake_rtl(monkeypatch, {"pdcal": 5, "pucal": 6, "zq_fail": False, "pd_fail": False})
    assert ron.logic_codes(tmp_path / "m.json", tmp_path) == {"pdcal": 5, "pucal": 6, "zq_fail": 0}


def test_logic_codes_report_a_failed_calibration(monkeypatch, tmp_path):
    _fake_rtl(monkeypatch, {"pdcal": 7, "pucal": 7, "zq_fail": False, "pd_fail": True})
    assert ron.logic_codes(tmp_path / "m.json", tmp_path) == {"pdcal": 7, "pucal": 7, "zq_fail": 1}


@pytest.mark.parametrize("result", [{"pdcal": 16, "pucal": 3, "zq_fail": 0}, {"pdcal": "5", "pucal": 3, "zq_fail": 0},
                                    {"pdcal": True, "pucal": 3, "zq_fail": 0}, {"pucal": 3, "zq_fail": 0},
                                    {"pdcal": 5, "pucal": 6}, {"pdcal": 5, "pucal": 6, "zq_fail": 2}, None])
def test_logic_codes_refuse_a_bad_answer(monkeypatch, tmp_path, result):
    _fake_rtl(monkeypatch, result)
    with pytest.raises(ron.RonError):
        ron.logic_codes(tmp_path / "m.json", tmp_path)


def test_logic_codes_fail_without_the_logic(monkeypatch, tmp_path):
    module = types.ModuleType("ospod.rtl")          # a runner without find_zq
    monkeypatch.setitem(sys.modules, "ospod.rtl", module)
    import ospod
    monkeypatch.setattr(ospod, "rtl", module, raising=False)
    with pytest.raises(ron.RonError):
        ron.logic_codes(tmp_path / "m.json", tmp_path)


def test_slew_body_sets_the_found_codes():
    body = ron.slew_body(pdcal=3, pucal=11)
    assert ".param pucode=11 pdcode=3" in body
    assert "vdd<1.17" not in body                   # the by-hand codes are gone


def test_slew_body_fails_without_its_code_line(monkeypatch, tmp_path):
    deck = tmp_path / "slew.sp"
    deck.write_text("title\n.param other=1\n")
    monkeypatch.setattr(ron, "SLEW_DECK", deck)
    with pytest.raises(ron.RonError):
        ron.slew_body(1, 1)


# ---------------------------------------------------------------- one real run (ngspice, about 2 s)


def test_measure_on_the_schematic(tmp_path):
    got = legs.measure(tmp_path)
    for side in ("pd", "pu"):
        mid = got[f"{side}_ohm"][1]
        assert all(a > b for a, b in zip(mid, mid[1:])), f"{side} RON falls with the code"
        assert mid[0] > 264 and mid[15] < 216, f"{side}: 240 ohm lies inside the code range"
    pd, pu = got["pd_ohm"], got["pu_ohm"]
    assert all(pd[0][c] < pd[1][c] < pd[2][c] for c in range(16))   # pull-down: RON rises with VDQ
    assert all(pu[0][c] > pu[1][c] > pu[2][c] for c in range(16))   # pull-up: falls with VDQ
