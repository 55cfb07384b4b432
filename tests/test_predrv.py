"""Tests of the pre-driver's bench (ospod.predrv, sign-off bench `predrv`): its deck, its parser and its figures on
waveforms with known answers; a missing or garbled input must fail."""

import numpy as np
import pytest

from ospod import predrv

VDD, VDDQ, UI = 1.2, 1.2, predrv.UI_S
T1, T2 = predrv.T_RISE_S, predrv.T_FALL_S


def ramp(t, t0, dt, v0, v1):
    """v0 before t0, a linear ramp to v1 over dt, v1 after."""
    return v0 + (v1 - v0) * np.clip((t - t0) / dt, 0.0, 1.0)


def waves(d_rise=300e-12, d_fall=280e-12, q_ramp=60e-12, overlap_ma=2.0, overlap_s=20e-12, i_ma=10.0):
    """D ramps (50 ps) at T1 and T2; DQ ramps 0.3 -> 0.9 V over q_ramp, centred d_rise / d_fall after D's middle;
    each side's leg current a clean step at DQ's middle, plus (the shoot-through) a rectangle of overlap_ma on the
    side that is off, over overlap_s centred on the edge."""
    t = np.arange(0.0, predrv.T_STOP_S, 1e-12)
    ramp_s = predrv.RAMP_S
    d = ramp(t, T1, ramp_s, 0, VDD) - ramp(t, T2, ramp_s, 0, VDD)
    mid_r, mid_f = T1 + ramp_s / 2 + d_rise, T2 + ramp_s / 2 + d_fall
    q = ramp(t, mid_r - q_ramp / 2, q_ramp, 0.3, 0.9) - ramp(t, mid_f - q_ramp / 2, q_ramp, 0.0, 0.6)
    high = (t >= mid_r) & (t < mid_f)
    ipu = np.where(high, i_ma, 0.0) * 1e-3
    ipd = np.where(high, 0.0, i_ma) * 1e-3
    for mid in (mid_r, mid_f):
        near = np.abs(t - mid) < overlap_s / 2
        ipu = np.where(near, np.maximum(ipu, overlap_ma * 1e-3), ipu)
        ipd = np.where(near, np.maximum(ipd, overlap_ma * 1e-3), ipd)
    return {"time": t, "v(d)": d, "v(dq)": q, "ipu": ipu, "ipd": ipd}


def test_figures_known_answers():
    out = predrv.figures(waves(), VDD, VDDQ)
    # 0.6 V over 60 ps: 10 V/ns; 0.4 -> 0.6 VDDQ (0.48 -> 0.72 V) takes 24 ps, so 0.24 V / 24 ps
    assert out["slew_rise_v_per_ns"] == pytest.approx(10.0, rel=1e-3)
    assert out["slew_fall_v_per_ns"] == pytest.approx(10.0, rel=1e-3)
    assert out["delay_rise_ps"] == pytest.approx(300.0, abs=0.5)
    assert out["delay_fall_ps"] == pytest.approx(280.0, abs=0.5)
    assert out["dcd_ps"] == pytest.approx(20.0, abs=1.0)
    # 2 mA for 20 ps = 40 fC against 10 mA x 833.3 ps = 8.333 pC: 0.48 %
    assert out["shoot_through_rise_pct"] == pytest.approx(0.48, rel=0.03)
    assert out["shoot_through_fall_pct"] == pytest.approx(0.48, rel=0.03)
    assert out["shoot_through_pct"] == pytest.approx(0.48, rel=0.03)
    assert out["overlap_peak_ma"] == pytest.approx(2.0)
    assert out["steady_ma"] == pytest.approx(10.0)


def test_slew_scales_and_edges_are_told_apart():
    slow = predrv.figures(waves(q_ramp=120e-12), VDD, VDDQ)
    assert slow["slew_rise_v_per_ns"] == pytest.approx(5.0, rel=1e-3)
    skew = predrv.figures(waves(d_rise=250e-12, d_fall=310e-12), VDD, VDDQ)
    assert skew["delay_rise_ps"] < skew["delay_fall_ps"]
    assert skew["dcd_ps"] == pytest.approx(60.0, abs=1.0)


def test_shoot_through_doubles_with_overlap_and_is_zero_without():
    assert predrv.figures(waves(overlap_s=40e-12), VDD, VDDQ)["shoot_through_pct"] == pytest.approx(0.96, rel=0.03)
    assert predrv.figures(waves(overlap_ma=0.0), VDD, VDDQ)["shoot_through_pct"] == pytest.approx(0.0, abs=1e-6)


def test_missing_or_broken_waveforms_fail():
    w = waves()
    del w["ipd"]
    with pytest.raises(predrv.PredrvError):
        predrv.figures(w, VDD, VDDQ)
    flat = waves()
    flat["v(dq)"] = np.full_like(flat["time"], 0.3)       # DQ never moves: no edge
    with pytest.raises(predrv.PredrvError):
        predrv.figures(flat, VDD, VDDQ)
    dead = waves()
    dead["ipd"] = np.zeros_like(dead["time"])               # no drive current
    with pytest.raises(predrv.PredrvError):
        predrv.figures(dead, VDD, VDDQ)
    short = {name: value[: len(value) // 3] for name, value in waves().items()}
    with pytest.raises(predrv.PredrvError):
        predrv.figures(short, VDD, VDDQ)


def test_body_searches_both_sides_and_loads_dq():
    text = predrv.body()
    assert text.count("foreach bit 8 4 2 1") == 2
    assert "RL DQ VTT 25" in text and "sg13g2_buf_2" in text
    assert " pod_predrv" in text and " pod_legs" in text
    # the pad between the array's DQ and the load: PAD on DQ, RX open, its diodes off the legs' own supplies
    pads = [line.split() for line in text.splitlines() if line.split()[-1:] == ["pad_esd"]]
    assert pads == [["XPAD", "DQ", "RX", "VDDQ", "0", "pad_esd"]]
    assert sum(" RX " in f" {line} " for line in text.splitlines()) == 1
    assert "pad_esd" in predrv.CELLS
    assert "alter rf = 1e12" in text
    given = predrv.body((6, 5))
    assert "foreach" not in given and "let code_pu = 6" in given and "let code_pd = 5" in given


def _log(pu=(8, 4, 6, 5), pd=(8, 4, 6, 5), code=("5", "4")):
    lines = [f"search pu {c} 30.0" for c in pu] + [f"search pd {c} 31.0" for c in pd]
    lines += [f"code pu {code[0]} 35.6", f"code pd {code[1]} 35.9"]
    return "\n".join(lines)


def test_parse_codes_reads_and_refuses():
    found = predrv.parse_codes(_log())
    assert found == {"pucal": 5, "pdcal": 4, "ron_pu_ohm": 35.6, "ron_pd_ohm": 35.9}
    with pytest.raises(predrv.PredrvError):
        predrv.parse_codes(_log(pu=(8, 4, 6)))             # a try missing
    with pytest.raises(predrv.PredrvError):
        predrv.parse_codes(_log(code=("x", "4")))           # garbled
    with pytest.raises(predrv.PredrvError):
        predrv.parse_codes(_log(code=("17", "4")))          # not a code
    with pytest.raises(predrv.PredrvError):
        predrv.parse_codes("\n".join(_log().splitlines()[:-1]))   # no pull-down code


def test_ports_match_the_cells():
    predrv.check_ports()
