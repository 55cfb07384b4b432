"""Tests of write leveling's transistor bench (ospod.wrlvl): its deck and its measurements on known waveforms."""

import numpy as np
import pytest

from ospod import lane, rtl, wrlvl

T = wrlvl.TCK


def wave(dqs_after=250e-12, ck_dram_after=200e-12, wck_after=100e-12, wckd_after=180e-12):
    t = np.arange(0, 40e-9, 1e-12)
    clean = lambda first: 1.2 * (((t - first) % T) < T / 2)            # noqa: E731  an ideal square
    w = {"time": t, "v(ck0)": clean(0.0), "v(ck90)": clean(T / 4), "v(ck180)": clean(T / 2), "v(ck270)": clean(3 * T / 4),
         "v(wck)": clean(wck_after), "v(wckd)": clean(wck_after + wckd_after), "v(ck_dram)": clean(ck_dram_after),
         "v(ckd)": 1.2 * (((t - wck_after - wckd_after) % (2 * T)) < T)}
    dqs = clean(dqs_after)
    w["v(dqs_t_dram)"] = 0.6 + 0.3 * (dqs / 1.2 - 0.5)
    w["v(dqs_c_dram)"] = 0.6 - 0.3 * (dqs / 1.2 - 0.5)
    return w


def test_lags_are_the_next_edge_after_each():
    a = np.arange(10) * T
    assert wrlvl.lags(a, a + 300e-12, T)[0] == pytest.approx(300e-12)
    assert wrlvl.lags(a + 300e-12, a + T, T)[0] == pytest.approx(T - 300e-12)     # the next one, not the one before
    with pytest.raises(wrlvl.WrlvlError):
        wrlvl.lags(a[:1], a, T)


def test_folded_phase_on_the_circle():
    k = np.arange(20)
    assert wrlvl.folded_phase(k * T + 100e-12, 0.0, T)[0] == pytest.approx(100e-12)
    place, spread = wrlvl.folded_phase(k * T + np.where(k % 2, 5e-12, -5e-12), 0.0, T)
    assert min(place, T - place) < 1e-15 and spread == pytest.approx(10e-12)       # not split at the fold
    with pytest.raises(wrlvl.WrlvlError):
        wrlvl.folded_phase([], 0.0, T)


def test_judge_on_known_edges():
    got = wrlvl.judge(wave(dqs_after=250e-12, ck_dram_after=200e-12), 1.2)
    assert got["arrival_ps"] == pytest.approx(250.0, abs=1.0)
    assert got["line_ps"] == pytest.approx(180.0, abs=1.0)
    assert got["rest_ps"] == pytest.approx(250.0 - 280.0 + T * 1e12, abs=1.0)      # wckd at 280 ps: the next edge
    assert got["phi_ps"] == pytest.approx(50.0, abs=1.0) and got["sample_high"] == 1.0
    late = wrlvl.judge(wave(dqs_after=250e-12, ck_dram_after=300e-12), 1.2)    # the strobe before CK's edge
    assert late["phi_ps"] == pytest.approx(-50.0, abs=1.0) and late["sample_high"] == 0.0


def test_judge_refuses_a_missing_probe_or_a_short_run():
    w = wave()
    del w["v(ck_dram)"]
    with pytest.raises(wrlvl.WrlvlError):
        wrlvl.judge(w, 1.2)
    w = wave()
    short = {k: v[:15000] for k, v in w.items()}                   # 15 ns: no settled window
    with pytest.raises(wrlvl.WrlvlError):
        wrlvl.judge(short, 1.2)


def test_deck_selects_the_phase_a_quarter_later_and_ties_the_code(tmp_path):
    codes = lane.Codes(pdcal=7, pucal=7, write_legs=6, odt_legs=4, dly=None, vref=None)
    text = wrlvl.deck(tmp_path, 2, 5, codes)
    sel = next(line for line in text.splitlines() if line.startswith("Xsel "))
    # wl_sel's pins: A0..A3, S0, S1, Z
    assert sel.split()[1:5] == ["ck90", "ck180", "ck270", "ck0"] and sel.split()[5:8] == ["zero", "one", "wck"]   # S0 0, S1 1
    assert sel.split()[-1] == "wl_sel" and "circuits/wl_sel.sp" in "".join(p.read_text() for p in tmp_path.glob("cells_*"))
    kit = next(line for line in wrlvl.deck(tmp_path, 2, 5, codes, select="kit").splitlines() if line.startswith("Xsel "))
    assert kit.split()[1:8] == ["wck", "ck90", "ck180", "ck270", "ck0", "zero", "one"] and kit.endswith("sg13g2_mux4_1")
    dly = next(line for line in text.splitlines() if line.startswith("Xwldly ")).split()
    assert dly[2:8] == ["vdd_dqs", "0", "vdd_dqs", "0", "0", "0"]                 # code 5 = DLY0 and DLY2
    assert "PULSE(" in text and "Vck_dram" in text
    with pytest.raises(ValueError):
        wrlvl.deck(tmp_path, 4, 0, codes)
    with pytest.raises(ValueError):
        wrlvl.deck(tmp_path, 0, 64, codes)
    assert rtl.WL_CK_FLIGHT_PS > 0


# ---------------------------------------------------------------- the logic bench's write-leveling case, clean and
# on a copy of rtl/ with the planted fault tests/faults/wl_strobe_no_slip.patch


def wl_case(folder, rtl_dir=None):
    import json
    model = rtl.CASES_DIR / "model_synthetic.json"
    line = json.loads(model.read_text())["dly"]["rise_s"]
    skews = rtl.wl_skews(line, rtl.HALF_PS)
    case = {"name": "model_synthetic:wrlvl_short", "kind": "wrlvl", "model": str(model), "skews": [skews[1], skews[-1]],
            "beyond": rtl.WT_BEYOND_CLOCKS * rtl.HALF_PS}
    found = rtl.run_cases([case], folder, rtl_dir)
    return {c["name"]: (c["ok"], c["miss"]) for c in found["checks"]}


def test_the_logic_bench_levels_and_catches_a_strobe_that_ignores_the_slip(tmp_path, patched_rtl):
    import shutil
    import subprocess
    clean = wl_case(tmp_path / "clean")
    assert clean["wl_powerup_levelled"][0] and clean["wl_levelled_skew_600ps"][0]
    assert all(ok or miss for ok, miss in clean.values())
    # 2.2 clocks: levelled modulo one clock, its whole clocks found by write training (no longer a listed miss)
    assert clean["wl_levelled_skew_3667ps"][0] and clean["wt_trained_skew_3667ps"] == (True, False)
    patch = rtl.ROOT / "tests" / "faults" / "wl_strobe_no_slip.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    faulty = wl_case(tmp_path / "faulty", patched_rtl(patch, no_fuzz=True))
    # at 600 ps the clean run's setting has an odd slip (slip 1 on this model): without the strobe's parity the DQ
    # and the strobe part by a UI and the sweep cannot land on CK's edge
    assert not faulty["wl_levelled_skew_600ps"][0]


def test_switch_windows_place_each_setting_and_refuse_a_short_one():
    period = T
    switch = [(30e-9, 1), (40e-9, 2)]
    # the strobe 100 ps after CK0 until 30 ns, then a quarter later, then half a clock later (from 34 and 44 ns)
    arrive = np.concatenate([np.arange(20e-9, 30e-9, period) + 100e-12,
                             np.arange(30e-9 + period / 4, 40e-9, period) + 100e-12,
                             np.arange(40e-9 + period / 2, 50e-9, period) + 100e-12])
    got = wrlvl.switch_windows(arrive, 20e-9, switch, 50e-9, period)
    assert [g[0] for g in got] == [None, 1, 2]
    places = [g[1] for g in got]
    assert places[0] == pytest.approx(100e-12, abs=1e-13)
    assert (places[1] - places[0]) % period == pytest.approx(period / 4, abs=1e-13)
    assert (places[2] - places[0]) % period == pytest.approx(period / 2, abs=1e-13)
    with pytest.raises(wrlvl.WrlvlError):
        wrlvl.switch_windows(arrive[arrive < 42e-9], 20e-9, switch, 50e-9, period)


def test_switch_deck_drives_the_select_from_buffers(tmp_path):
    codes = lane.Codes(pdcal=7, pucal=7, write_legs=6, odt_legs=4, dly=None, vref=None)
    text = wrlvl.deck(tmp_path, 0, 0, codes, switch=[(30e-9, 1), (40e-9, 2)], stop=50e-9)
    sel = next(line for line in text.splitlines() if line.startswith("Xsel ")).split()
    assert sel[5:7] == ["sel0", "sel1"]
    assert "Xbsel0 sel0 sel0_src vdd_dqs 0 sg13g2_buf_1" in text and ".tran 5p 5.000000e-08" in text
    src0 = next(line for line in text.splitlines() if line.startswith("Vsel0 "))
    src1 = next(line for line in text.splitlines() if line.startswith("Vsel1 "))
    assert "2.997500e-08" in src0 and "3.997500e-08" in src0        # bit 0: up at 30 ns, down at 40 ns
    assert "3.997500e-08" in src1 and "2.997500e-08" not in src1    # bit 1: up at 40 ns only
    with pytest.raises(ValueError):
        wrlvl.deck(tmp_path, 0, 0, codes, switch=[(30e-9, 4)])


def test_switch_offsets_follow_the_steps_and_catch_a_skipped_count():
    q = T / 4
    # four forward changes 0 -> 1 -> 2 -> 3 -> 0: the strobe back where it was, a sound divider a clock on
    strobe = [(None, 100e-12, 0, 6)] + [(p, 100e-12 + k * q, 0, 4) for k, p in enumerate([1, 2, 3, 0], 1)]
    sound = [(None, 200e-12, 0, 3)] + [(p, 200e-12 + k * q, 0, 2) for k, p in enumerate([1, 2, 3, 0], 1)]
    rows = wrlvl.switch_offsets(strobe, sound, 0)
    assert [round(r["expected_ps"], 2) for r in rows] == [0.0, round(q * 1e12, 2), round(2 * q * 1e12, 2),
                                                          round(3 * q * 1e12, 2), 0.0]
    assert all(abs(r["off_ps"]) < 1e-6 and abs(r["divider_off_ps"]) < 1e-6 for r in rows)
    # a divider that skipped a count at the last change: a clock off on its two-clock period, the strobe not
    skipped = sound[:-1] + [(0, 200e-12 + 4 * q + T, 0, 2)]
    last = wrlvl.switch_offsets(strobe, skipped, 0)[-1]
    assert abs(last["off_ps"]) < 1e-6 and abs(abs(last["divider_off_ps"]) - T * 1e12) < 1e-6
    # a strobe that moved back instead of forward: off by half a clock
    wrong = strobe[:2] + [(2, 100e-12, 0, 4)]
    assert abs(wrlvl.switch_offsets(wrong, sound[:3], 0)[-1]["off_ps"]) == pytest.approx(T / 2 * 1e12)
