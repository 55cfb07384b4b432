"""Tests of the two write delay lines' mismatch bench (ospod.wldly): its measurements on known waveforms, the
difference's sign, the statistics and the deck's text. No simulation is run."""

import numpy as np
import pytest

from ospod import measure, wldly

T = wldly.TCK
VDD = 1.2


def square(t, first_rise, high=VDD):
    """An ideal 600 MHz square wave rising at first_rise + k T, low before its first rise."""
    return np.where(t < first_rise, 0.0, high * (((t - first_rise) % T) < T / 2))


def delayed(t, v_in, rise, fall):
    """v_in's square wave with its rising edges delayed by rise and its falling ones by fall (both in s)."""
    a = measure.crossings(t, v_in, VDD / 2, "rise")
    b = measure.crossings(t, v_in, VDD / 2, "fall")
    out = np.zeros_like(t)
    for r in a:
        later_falls = b[b > r]
        end = later_falls[0] + fall if later_falls.size else t[-1] + 1
        out[(t >= r + rise) & (t < end)] = VDD
    return out


def wave(dq=(1900e-12, 1950e-12), dqs=(1880e-12, 1960e-12), stop=9e-9):
    t = np.arange(0, stop, 1e-12)
    w = {"time": t}
    for name, first, (rise, fall) in (("dq", 1.0e-9, dq), ("dqs", 1.0e-9 + T / 4, dqs)):
        w[f"v(wck_{name})"] = square(t, first)
        w[f"v(wckd_{name})"] = delayed(t, w[f"v(wck_{name})"], rise, fall)
    return w


def test_line_delays_known_answer_on_both_edges():
    w = wave()
    got = wldly.line_delays(w["time"], w["v(wck_dq)"], w["v(wckd_dq)"], VDD)
    # delays longer than a period: edge k against edge k, not the nearest one
    assert got["rise_s"] == pytest.approx(1900e-12, abs=0.1e-12)
    assert got["fall_s"] == pytest.approx(1950e-12, abs=0.1e-12)
    assert got["edges"] == 2 and got["rise_spread_s"] == pytest.approx(0.0, abs=0.1e-12)


def test_difference_sign_in_both_orders():
    later = wldly.judge(wave(dq=(1910e-12, 1950e-12), dqs=(1880e-12, 1975e-12)), VDD)
    assert later["diff_rise_ps"] == pytest.approx(+30.0, abs=0.1)       # the DQ's line slower: positive
    assert later["diff_fall_ps"] == pytest.approx(-25.0, abs=0.1)
    assert later["dq_rise_ps"] == pytest.approx(1910.0, abs=0.1) and later["dqs_fall_ps"] == pytest.approx(1975.0, abs=0.1)
    swapped = wldly.judge(wave(dq=(1880e-12, 1975e-12), dqs=(1910e-12, 1950e-12)), VDD)
    assert swapped["diff_rise_ps"] == pytest.approx(-30.0, abs=0.1)
    assert swapped["diff_fall_ps"] == pytest.approx(+25.0, abs=0.1)


def test_a_missing_or_short_or_misstarted_waveform_fails():
    w = wave()
    del w["v(wckd_dqs)"]
    with pytest.raises(wldly.WlDlyError):
        wldly.judge(w, VDD)
    short = wave(stop=4.5e-9)                          # IN's edges after 2 ns have no OUT edge yet
    with pytest.raises(wldly.WlDlyError):
        wldly.judge(short, VDD)
    w = wave()
    w["v(wckd_dq)"] = VDD - w["v(wckd_dq)"]            # OUT starts high, IN low: edge k is not IN's edge k
    with pytest.raises(wldly.WlDlyError):
        wldly.judge(w, VDD)
    w = wave()
    w["v(wck_dq)"][0] = VDD / 2                        # a start between the levels
    with pytest.raises(wldly.WlDlyError):
        wldly.judge(w, VDD)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        wldly.read_code(tmp_path, 0, VDD)
    w = wave()
    w["v(ck0)"], w["v(ck90)"] = square(w["time"], 0.8e-9), square(w["time"], 0.8e-9 + T / 4)
    names = ["time"] + wldly.PROBES + wldly.SELECT_PROBES
    rows = [" ".join(f"{w[n][i]:.6e}" for n in names) for i in range(0, w["time"].size, 10)]
    rows[100] = rows[100].replace("e", "x", 1)
    (tmp_path / "wldly_c5.txt").write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    with pytest.raises(measure.MeasureError):
        wldly.read_code(tmp_path, 5, VDD)
    good = [" ".join(f"{w[n][i]:.6e}" for n in names) for i in range(0, w["time"].size, 10)]
    (tmp_path / "wldly_c5.txt").write_text(" ".join(names) + "\n" + "\n".join(good) + "\n")
    assert wldly.read_code(tmp_path, 5, VDD)["diff_rise_ps"] == pytest.approx(20.0, abs=0.5)


def test_stats_and_summary_known_answer():
    st = wldly.stats([1.0, 2.0, 3.0, -4.0])
    assert st["mean"] == pytest.approx(0.5) and st["sigma"] == pytest.approx(np.std([1, 2, 3, -4], ddof=1))
    assert st["worst"] == -4.0 and st["lo"] == pytest.approx(0.5 - 3 * st["sigma"])
    for bad in ([1.0], [1.0, float("nan")], []):
        with pytest.raises(wldly.WlDlyError):
            wldly.stats(bad)
    rows = [{"sample": s, "code": 7, "diff_rise_ps": d, "diff_fall_ps": -d} for s, d in ((0, 0.5), (1, 10.0), (2, 20.0))]
    table = wldly.summary(rows, [1, 2], [7], 0.75, ui_ps=800.0)
    rise, fall = table
    sigma = np.std([10.0, 20.0], ddof=1)
    assert rise["nominal_ps"] == 0.5 and rise["mean"] == pytest.approx(15.0) and fall["mean"] == pytest.approx(-15.0)
    assert rise["bound_ps"] == pytest.approx(15.0 + 3 * sigma) and fall["bound_ps"] == pytest.approx(15.0 + 3 * sigma)
    assert rise["eye_ps"] == pytest.approx(600.0) and rise["share_eye"] == pytest.approx((15.0 + 3 * sigma) / 600.0)
    assert rise["share_half"] == pytest.approx(2 * rise["share_eye"])
    with pytest.raises(wldly.WlDlyError):
        wldly.summary(rows, [1, 2, 3], [7], 0.75)                   # sample 3 not measured
    with pytest.raises(wldly.WlDlyError):
        wldly.summary(rows + [rows[1]], [1, 2], [7], 0.75)          # a sample measured twice
    with pytest.raises(wldly.WlDlyError):
        wldly.summary(rows, [1, 2], [7], None)                      # no eye width for the corner


def test_deck_holds_both_lines_on_one_code_with_the_write_path_loads(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = wldly.deck(tmp_path, [0, 32, 63], [6e-9, 6.5e-9, 7e-9])
    lines = text.splitlines()
    lines_of = lambda prefix: [line for line in lines if line.split()[:1] and line.split()[0].lower().startswith(prefix)]  # noqa: E731
    dly = [line for line in lines if line.endswith(" dqs_dly")]
    assert len(dly) == 2
    # both lines' code pins on the same sources: the same DLY nets in both instance lines
    assert [w for w in dly[0].split() if w.startswith("wl_dly")] == [w for w in dly[1].split() if w.startswith("wl_dly")]
    assert len([w for w in dly[0].split() if w.startswith("wl_dly")]) == 6
    assert len(lines_of("xsel_")) == 2 and all(line.endswith(" wl_sel") for line in lines_of("xsel_"))
    select = {line.split()[0]: line.split() for line in lines_of("xsel_")}
    assert select["Xsel_dq"][1] == "ck0" and select["Xsel_dqs"][1] == "ck90"      # input A0 of each, PH 0
    assert select["Xsel_dq"][5:8] == ["zero", "zero", "wck_dq"] and select["Xsel_dqs"][5:8] == ["zero", "zero", "wck_dqs"]
    assert "circuits/wl_sel.sp" in (tmp_path / "cells.spice").read_text()
    kit = [line for line in wldly.deck(tmp_path, [0], [6e-9], select="kit").splitlines() if line.startswith("Xsel_dq ")]
    assert kit == ["Xsel_dq wck_dq ck0 ck90 ck180 ck270 zero zero vdd_wl 0 sg13g2_mux4_1"]
    assert len(lines_of("xdiv_")) == 2 and len(lines_of("xser_")) == 2
    assert len(lines_of("ibias_")) == 2
    for name in ("dq", "dqs"):
        assert f"Cw_wckd_{name} wckd_{name} 0 20f" in lines and f"Cw_wck_{name} wck_{name} 0 5f" in lines
    runs = [line for line in lines if line.startswith("alterparam")]
    assert runs == ["alterparam code=0", "alterparam code=32", "alterparam code=63", "alterparam code=0"]
    assert "wldly_c0_again.txt" in text
    assert "circuits/dqs_dly.sp" in (tmp_path / "cells.spice").read_text()
    assert "Ibias_dq vdd_wl ibias_dq 50u" in lines and "Ibias_dqs vdd_wl ibias_dqs 50u" in lines
    stepped = wldly.deck(tmp_path, [0], [6e-9], bias_ua={"dq": 50.5}).splitlines()
    assert "Ibias_dq vdd_wl ibias_dq 50.5u" in stepped and "Ibias_dqs vdd_wl ibias_dqs 50u" in stepped
    shared = wldly.deck(tmp_path, [0], [6e-9], shared_bias=True).splitlines()
    assert "Ibias_wl vdd_wl ibias_wl 100u" in shared and not [line for line in shared if line.startswith("Ibias_dq")]
    assert all(" ibias_wl " in line for line in shared if line.endswith(" dqs_dly"))
    with pytest.raises(ValueError):
        wldly.deck(tmp_path, [0], [6e-9], bias_ua={"dq": 50.5}, shared_bias=True)
    with pytest.raises(ValueError):
        wldly.deck(tmp_path, [64], [6e-9])


def test_drawn_deck_needs_the_extraction(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setattr(wldly, "EXTRACTED", tmp_path / "none.spice")
    with pytest.raises(wldly.WlDlyError):
        wldly.deck(tmp_path, [0], [6e-9], drawn=True)


def test_default_codes_hold_zero_the_middle_the_top_and_trained_codes():
    model = wldly.model_of("tt")
    found = list(wldly.trained_codes(model).values())
    codes = wldly.default_codes(model, 63)
    assert {0, 32, 63, max(found)} <= set(codes) and codes == sorted(codes)


def test_the_difference_with_the_selects_from_the_phases_in_both_orders():
    for sel_dq, sel_dqs in ((200e-12, 180e-12), (180e-12, 200e-12)):
        w = wave(dq=(1910e-12, 1950e-12), dqs=(1880e-12, 1975e-12))
        t = w["time"]
        w["v(ck0)"] = square(t, 1.0e-9 - sel_dq)                         # each line's IN its phase delayed by the select
        w["v(ck90)"] = square(t, 1.0e-9 + T / 4 - sel_dqs)
        got = wldly.judge(w, VDD)
        # ideal squares on a 1 ps grid: each crossing within a ps, a sum of four within 2.5 ps
        assert got["dq_sel_rise_ps"] == pytest.approx(sel_dq * 1e12, abs=1.2)
        assert got["dqs_sel_fall_ps"] == pytest.approx(sel_dqs * 1e12, abs=1.2)
        step = (sel_dq - sel_dqs) * 1e12
        assert got["diff_rise_sel_ps"] == pytest.approx(30.0 + step, abs=2.5)
        assert got["diff_fall_sel_ps"] == pytest.approx(-25.0 + step, abs=2.5)
    w = wave()
    w["v(ck0)"] = np.zeros_like(w["time"])                               # a phase with no edge
    w["v(ck90)"] = w["v(wck_dqs)"]
    with pytest.raises(wldly.WlDlyError):
        wldly.judge(w, VDD)
    assert "diff_rise_sel_ps" not in wldly.judge(wave(), VDD)             # without the phases: the lines alone
