"""Tests of the leg and ZQ replica measurements (ospod.char.legs) and the ron/slew sign-off benches (ospod.ron)."""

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


# ---------------------------------------------------------------- transient readings


def _sweep_wave(levels, vdd=1.2, t0=0.0):
    """CMP waveform: one level per slot, switching 1 ns after the slot's CLK edge."""
    t = [0.0]
    v = [levels[0] * vdd]
    for k, level in enumerate(levels):
        edge = t0 + k * legs.SLOT_S + legs.CLK_AT_S + 1e-9
        t += [edge, edge + 50e-12]
        v += [v[-1], level * vdd]
    t.append(t0 + len(levels) * legs.SLOT_S + 1e-9)
    v.append(v[-1])
    return {"time": np.array(t), "v(cmp)": np.array(v)}


def test_decisions_read_each_slot():
    levels = [1, 1, 0, 1, 0, 0]
    assert legs._decisions(_sweep_wave(levels), len(levels), 0.0, 1.2) == levels
    assert legs._decisions(_sweep_wave(levels[::-1]), len(levels), 0.0, 1.2) == levels[::-1]


def test_decisions_reject_a_middle_level():
    wave = _sweep_wave([1, 0, 1])
    wave["v(cmp)"] = np.where(wave["time"] > 9e-9, 0.6, wave["v(cmp)"])
    with pytest.raises(legs.LegsError):
        legs._decisions(wave, 3, 0.0, 1.2)


def test_settle_of_an_exponential():
    tau = 0.2e-9
    step = 0.05                                   # 50 mV code step
    t = np.arange(0, 3 * legs.SLOT_S, 5e-12)
    v = np.zeros_like(t)
    for k in (1, 2):
        start = k * legs.SLOT_S
        after = t >= start
        v[after] = step * (k - 1) + step * (1 - np.exp(-(t[after] - start) / tau))
    got = legs._settle({"time": t, "n": v}, "n", 3, 0.0)
    assert got == pytest.approx(tau * math.log(step / legs.SETTLE_V), rel=0.03)


def test_settle_fails_when_not_settled():
    t = np.arange(0, 2 * legs.SLOT_S, 5e-12)
    v = np.where(t >= legs.SLOT_S, 1e8 * (t - legs.SLOT_S), 0.0)        # a ramp that never settles
    with pytest.raises(legs.LegsError):
        legs._settle({"time": t, "n": v}, "n", 2, 0.0)


# ---------------------------------------------------------------- the replica's bench verdict


def _zq_result(offset=-0.008, vddq=1.2):
    pd = [300 - 6 * c for c in range(16)]
    pu = [310 - 6.5 * c for c in range(16)]
    o = offset / vddq
    target_pd = 240 * (0.5 + o) / (0.5 - o)
    pd_cmp = [int(r > target_pd) for r in pd]
    pdcal = legs.search(lambda c: pd_cmp[c])
    target_pu = pd[pdcal] * (0.5 + o) / (0.5 - o)
    pu_cmp = [int(r > target_pu) for r in pu]
    return {"rzq_ohm": 240.0, "pd_ohm": pd, "pu_ohm": pu, "cmp_offset_v": offset, "settle_s": 1e-9,
            "decisions": {"pd_cmp": pd_cmp, "pu_cmp": pu_cmp, "pdcal_dc": pdcal, "vddq": vddq}}


def test_flip_report_agrees_and_catches_a_wrong_decision():
    z = _zq_result()
    lines, failures = legs.flip_report(z)
    assert failures == 0
    assert "zq_pd_code = 11" in lines          # target 233.7 ohm: R(11) = 234 > 233.7 >= R(12) = 228
    z["decisions"]["pd_cmp"][3] ^= 1
    assert legs.flip_report(z)[1] == 1


def test_flip_report_offset_sign_moves_the_target():
    low = legs.flip_report(_zq_result(offset=-0.010))[0]
    high = legs.flip_report(_zq_result(offset=+0.010))[0]
    code = lambda lines: int(next(l for l in lines if l.startswith("zq_pd_code")).split("=")[1])
    assert code(low) > code(high)        # a reference below VDDQ/2 lowers the target: the code goes up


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


def test_bracket_between_the_decisions():
    vz = [0.70, 0.66, 0.62, 0.60, 0.58, 0.56]
    lo, hi = legs.bracket(vz, [1, 1, 1, 0, 0, 0], margin=0.0)
    assert (lo, hi) == (0.60, 0.62)
    lo, hi = legs.bracket(vz, [0, 0, 0, 0, 0, 0], margin=0.0)     # threshold above every code's node
    assert lo == 0.70 and hi == pytest.approx(0.70 + legs.RAMP_OPEN_V)
    lo, hi = legs.bracket(vz, [1] * 6, margin=0.001)              # below every code's node
    assert hi == pytest.approx(0.561) and lo == pytest.approx(0.56 - legs.RAMP_OPEN_V - 0.001)


def test_bracket_rejects_unordered_decisions():
    with pytest.raises(legs.LegsError):
        legs.bracket([0.70, 0.66, 0.62], [1, 0, 1], margin=0.0)


def test_ramp_threshold_half_way_between_the_turn_and_its_misses():
    vz = [0.58 + 0.001 * k for k in range(20)]
    cmp = [0.0] * 12 + [1.2] * 8
    assert legs.ramp_threshold(vz, cmp, 1.2) == pytest.approx(0.5 * (0.591 + 0.592) - 0.6)
    with pytest.raises(legs.RampMissed):
        legs.ramp_threshold(vz, [0.0] * 20, 1.2)                 # never high: the ramp stayed below
    with pytest.raises(legs.RampMissed):
        legs.ramp_threshold(vz, [1.2] * 20, 1.2)                 # high from the start: the ramp began above
    with pytest.raises(legs.RampMissed):
        legs.ramp_threshold(vz, [1.2] * 8 + [0.0] * 12, 1.2)     # the wrong way round
    with pytest.raises(legs.LegsError) as raised:
        legs.ramp_threshold(vz, [0.0] * 8 + [1.2] * 4 + [0.0] * 2 + [1.2] * 6, 1.2)
    assert not isinstance(raised.value, legs.RampMissed)         # a double turn is not retried
