"""Tests of the model (ospod/model.py): known answers for the peak-distortion eye, the budget, the bathtub,
the ZQ comparator and the slicers, and files that must be refused.

The pulses here are trapezoids of known cursors on a 1 ns UI, so every answer is worked out by hand in
the comments (V, UI, s)."""

import copy
import json
import math
import pathlib

import numpy as np
import pytest

from ospod import model as om
from ospod.model import Model, ModelError

UI = 1e-9
DT = 1e-12


def trap(t):
    """A unit trapezoid: rises linearly over [0, 0.2] UI, flat to 1.0 UI, falls linearly to 0 at 1.2 UI."""
    x = np.asarray(t) / UI
    return np.clip(np.minimum(x / 0.2, (1.2 - x) / 0.2), 0, 1)


def base(pulse, strobe_rise=0.6e-9, strobe_fall=None, v0=0.48):
    """A model dict: the synthetic case with a 1 ns UI, a pulse p(t) (a function of t in s) on a 1 ps grid
    from -2 to 8 UI, a linear delay line of 20 ps steps and the given strobe instants (s)."""
    data = om.synthetic_case()
    data["ui_s"] = UI
    t = np.arange(-2 * UI, 8 * UI + DT / 2, DT)
    data["read"] = {"t0_s": -2 * UI, "dt_s": DT, "p_v": [float(x) for x in pulse(t)], "v0_v": v0, "v1_v": v0 + 0.72,
                    "strobe_rise_s": strobe_rise, "strobe_fall_s": strobe_rise if strobe_fall is None else strobe_fall}
    data["dly"] = {"codes": 32, "rise_s": [1e-9 + 20e-12 * c for c in range(32)],
                   "fall_s": [1e-9 + 20e-12 * c for c in range(32)]}
    data["slicer"] = {"offsets_v": [0.0, 0.0], "mean_v": 0.0, "sigma_v": 0.0}
    data["vref"] = {"v": [v0 + 0.01 * k for k in range(64)]}
    return data


def vref_code_for(data, level):
    codes = np.array(data["vref"]["v"])
    code = int(np.argmin(np.abs(codes - level)))
    assert abs(codes[code] - level) < 1e-9
    return code


# ---------------------------------------------------------------- peak distortion


def positive_postcursor(t):
    return 0.6 * trap(t) + 0.1 * trap(t - UI)


def test_pda_height_and_width_of_a_known_pulse():
    # p = 0.6 trap(t) + 0.1 trap(t - UI). Flat part 0.2..1.0 UI: main 0.6, cursor +1 gives 0.1:
    # worst one = v0 + 0.6, worst zero = v0 + 0.1, height 0.5 V.
    # At Vref = v0 + 0.35: on the rising edge (t in UI) worst one = v0 + 3t, worst zero = v0 + p(t + UI) + p(t + 2 UI)
    # = v0 + (0.6 - 2.5t) + (0.1 - 0.5t): both cross Vref at t = 0.11667 UI; the right edge where 0.6 - 2.5u > 0.35 and 0.1 + 2.5u < 0.35 (u = t - 1 = 0.1), 1.1 UI.
    data = base(positive_postcursor, strobe_rise=0.4e-9)
    m = Model(data)
    eye = m.pda_eye(vref_code_for(data, 0.48 + 0.35), 0)
    assert eye.height_v == pytest.approx(0.5, abs=1e-6)
    assert eye.width_ui == pytest.approx(1.1 - 0.35 / 3, abs=2e-3)
    # the instant at 0.4 UI: 0.28333 UI after the early edge, 0.7 UI before the late edge (not swapped)
    assert eye.left_s == pytest.approx((0.4 - 0.35 / 3) * UI, abs=2e-12)
    assert eye.right_s == pytest.approx(0.7 * UI, abs=2e-12)


def test_pda_negative_cursor_and_precursor():
    # p = 0.6 trap(t) - 0.15 trap(t - UI) + 0.05 trap(t + UI): in the flat part the worst one takes the
    # negative postcursor (v0 + 0.45), the worst zero the positive precursor (v0 + 0.05): height 0.40 V.
    # (Adding the negative cursor to the zeros would give 0.55; |ISI| on both rails 0.20.)
    data = base(lambda t: 0.6 * trap(t) - 0.15 * trap(t - UI) + 0.05 * trap(t + UI), strobe_rise=0.6e-9)
    eye = Model(data).pda_eye(vref_code_for(data, 0.48 + 0.25), 0)
    assert eye.height_v == pytest.approx(0.40, abs=1e-6)
    one, zero = Model(data).worst_levels([0.6e-9])
    assert one[0] == pytest.approx(0.48 + 0.45, abs=1e-9)
    assert zero[0] == pytest.approx(0.48 + 0.05, abs=1e-9)


def test_pda_takes_the_worse_slicer_in_both_orders():
    # The rise slicer samples at 0.6 UI (flat: height 0.5); the fall slicer at 0.15 UI, on the rising edge:
    # worst one v0 + 3 * 0.15 = v0 + 0.45; worst zero v0 + p(t + UI) + p(t + 2 UI) = v0 + (0.6 - 2.5t) + (0.1 - 0.5t)
    # = v0 + 0.25. Height over both instants: min(0.6, 0.45) - max(0.1, 0.25) = 0.20 V, whichever slicer is late.
    for rise, fall in ((0.6e-9, 0.15e-9), (0.15e-9, 0.6e-9)):
        data = base(positive_postcursor, strobe_rise=rise, strobe_fall=fall)
        eye = Model(data).pda_eye(vref_code_for(data, 0.48 + 0.35), 0)
        assert eye.height_v == pytest.approx(0.20, abs=1e-6)
        # the opening common to both: from 0.15 - 0.11667 UI after the early edge (for the 0.15 UI instant) to
        # 1.1 - 0.6 UI before the late edge (for the 0.6 UI instant)
        assert eye.left_s == pytest.approx((0.15 - 0.35 / 3) * UI, abs=2e-12)
        assert eye.right_s == pytest.approx(0.5 * UI, abs=2e-12)


def test_pda_instant_outside_the_eye_gives_a_negative_distance():
    # Instant at 1.15 UI, past the late edge at 1.1 UI: the nearest opening is taken, R = -0.05 UI.
    data = base(positive_postcursor, strobe_rise=1.15e-9)
    eye = Model(data).pda_eye(vref_code_for(data, 0.48 + 0.35), 0, fold_ui=2)
    assert eye.right_s == pytest.approx(-0.05 * UI, abs=2e-12)
    # by default the instant is judged in the bit it lies in: the next one, 0.15 UI after its launch, whose
    # early edge at this Vref is 0.35 / 3 UI after the launch
    assert Model(data).pda_eye(vref_code_for(data, 0.48 + 0.35), 0).left_s == pytest.approx((0.15 - 0.35 / 3) * UI, abs=2e-12)
    assert eye.width_ui == pytest.approx(1.1 - 0.35 / 3, abs=2e-3)


def test_delay_code_moves_the_instant_by_its_step_and_folds_by_two_ui():
    data = base(positive_postcursor, strobe_rise=0.4e-9)
    m = Model(data)
    assert m.sample_times(10) == pytest.approx((0.6e-9, 0.6e-9))   # 0.4 ns + 10 x 20 ps
    data = base(positive_postcursor, strobe_rise=2.4e-9)             # two UI later: the same eye, folded
    eye = Model(data).pda_eye(vref_code_for(data, 0.48 + 0.35), 0)
    assert Model(data).eye_instants(0) == pytest.approx((0.4e-9, 0.4e-9))
    assert eye.left_s == pytest.approx((0.4 - 0.35 / 3) * UI, abs=2e-12)


def test_fold_by_two_ui_keeps_the_strobe_parity_and_by_one_takes_the_nearest_bit():
    # instant at 1.7 UI: by 2 UI it stays with its own (even) bit, 1.1 UI after the eye's middle (0.6 UI):
    # closed there; by 1 UI it lands in the next bit's eye at 0.7 UI: open, 0.5 V high
    data = base(positive_postcursor, strobe_rise=1.7e-9)
    m = Model(data)
    code = vref_code_for(data, 0.48 + 0.35)
    assert m.eye_instants(0, fold_ui=2) == pytest.approx((-0.3e-9, -0.3e-9))
    assert m.pda_eye(code, 0, fold_ui=2).height_v < 0
    # the default moves both instants by the rise slicer's nearest whole UI: here that is the next bit's eye
    assert m.eye_instants(0) == pytest.approx((0.7e-9, 0.7e-9))
    assert m.pda_eye(code, 0).height_v == pytest.approx(0.5, abs=1e-6)
    assert m.eye_instants(0, fold_ui=1) == pytest.approx((0.7e-9, 0.7e-9))
    assert m.pda_eye(code, 0, fold_ui=1).height_v == pytest.approx(0.5, abs=1e-6)
    with pytest.raises(ModelError):
        m.eye_instants(0, fold_ui=3)


def test_default_fold_keeps_the_slicers_on_opposite_parities():
    # rise instant 1.7 UI after an even launch, fall instant 1.2 UI after an odd one: both move back by 1 UI,
    # not each to its own nearest bit
    data = base(positive_postcursor, strobe_rise=1.7e-9)
    data['read']['strobe_fall_s'] = 1.2e-9
    m = Model(data)
    assert m.eye_instants(0) == pytest.approx((0.7e-9, 0.2e-9))
    assert m.eye_instants(0, fold_ui=1) == pytest.approx((0.7e-9, 0.2e-9))
    assert m.eye_instants(0, fold_ui=2) == pytest.approx((-0.3e-9, 1.2e-9))


# ---------------------------------------------------------------- budget and bathtub


def test_budget_subtracts_each_term():
    # Flat top (instant at 0.6 UI): no height lost to +/-15 ps of jitter. Offset bound |mean| + 3 sigma =
    # 0.004 + 3 * 0.002 = 0.010 V; Vref step 0.01 V: height 0.5 - 2 * 0.010 - 0.01 = 0.47 V.
    data = base(positive_postcursor, strobe_rise=0.6e-9)
    data["slicer"] = {"offsets_v": [0.002, 0.006], "mean_v": 0.004, "sigma_v": 0.002}
    m = Model(data)
    code = vref_code_for(data, 0.48 + 0.35)
    b = m.budget(code, 0)
    assert b.offset_v == pytest.approx(0.010)
    assert b.vref_step_v == pytest.approx(0.01)
    assert b.dly_step_s == pytest.approx(20e-12)
    assert b.jitter_height_v == pytest.approx(0.0, abs=1e-9)
    assert b.height_v == pytest.approx(0.47, abs=1e-6)
    # Width: the band Vref +/- 0.015 V. Left edge: 3t > 0.365 and 0.7 - 3t < 0.335: 0.121667 UI. Right: 0.6 - 2.5u > 0.365 (u < 0.094) and 0.1 + 2.5u < 0.335 (u < 0.094): 1.094 UI.
    # Less 30 ps of jitter and a 20 ps delay step: 0.972333 - 0.05 = 0.922333 UI.
    assert b.width_ui == pytest.approx(1.094 - 0.365 / 3 - 0.05, abs=2e-3)


def test_budget_counts_the_slope_under_jitter():
    # Instant at 0.15 UI on the rising edge: worst one 3t, worst zero 0.7 - 3t; the height 6t - 0.7
    # falls by 6 V/UI x 15 ps = 0.09 V at the early end of the jitter window.
    data = base(positive_postcursor, strobe_rise=0.15e-9)
    b = Model(data).budget(vref_code_for(data, 0.48 + 0.35), 0)
    assert b.jitter_height_v == pytest.approx(6 * 0.015, abs=1e-4)


def test_q_function_and_bathtub_of_a_known_gaussian():
    assert om.q_function(7.034) == pytest.approx(1e-12, rel=0.01)
    assert om.q_function(0.0) == pytest.approx(0.5)
    # Edges 300 ps either side, DJ 30 ps, sigma 3 ps: opening 600 - 30 - 2 * 7.034 * 3 = 527.8 ps.
    opening = om.bathtub_opening(300e-12, 300e-12, 30e-12, 3e-12)
    assert opening == pytest.approx(600e-12 - 30e-12 - 2 * 7.034 * 3e-12, abs=0.05e-12)
    # unequal edges and sigma doubled: 250 + 350 - 30 - 2 * 7.034 * 6
    assert om.bathtub_opening(250e-12, 350e-12, 30e-12, 6e-12) == pytest.approx(600e-12 - 30e-12 - 84.408e-12, abs=0.05e-12)
    # closed: edges nearer than DJ/2 + 7 sigma
    assert om.bathtub_opening(20e-12, 20e-12, 30e-12, 3e-12) == 0.0


def test_model_margin_is_the_band_less_tj():
    data = base(positive_postcursor, strobe_rise=0.6e-9)
    m = Model(data)
    code = vref_code_for(data, 0.48 + 0.35)
    x, ber, margin = m.bathtub(code, 0, rj_sigma_s=3e-12)
    # the band Vref +/- 0.005 V (half a 0.01 V step, no offset): 3t > 0.355 and 0.6 - 2.5u > 0.355 (u = 0.098)
    band_ui = 1.098 - 0.355 / 3
    # less a delay step (20 ps), DJ (30 ps) and 2 x 7.034 x 3 ps
    assert margin == pytest.approx(band_ui - 0.020 - 0.030 - 2 * 7.034 * 0.003, abs=2e-3)
    assert ber.min() < 1e-12 and ber.max() > 0.1
    assert m.margin_ui_1e12(code, 0, rj_sigma_s=6e-12) < margin - 0.04   # sigma doubled: 42 ps less


# ---------------------------------------------------------------- ZQ comparator


def zq_model(offset=0.0):
    data = om.synthetic_case()
    data["zq"] = {"rzq_ohm": 240.0, "pd_ohm": [400, 300, 260, 250, 245, 241, 240.5, 239, 235, 230, 220, 210, 200, 190, 185, 180],
                  "pu_ohm": [420, 320, 270, 252, 246, 242, 239.5, 238, 234, 229, 221, 211, 199, 191, 186, 181],
                  "cmp_offset_v": offset, "settle_s": 1e-8}
    return Model(data)


def test_zq_cmp_pull_down_sense():
    m = zq_model()
    # above 240 ohm: the node sits above VDDQ/2, CMP = 1 (code must go up)
    assert [m.zq_cmp(0, c, 0) for c in range(16)] == [1] * 7 + [0] * 9
    # the comparator's offset +10 mV: the node must pass 0.61 V: Rpd / (Rpd + 240) > 0.5083, Rpd > 247.9 ohm
    m = zq_model(0.010)
    assert [m.zq_cmp(0, c, 0) for c in range(16)] == [1] * 4 + [0] * 12


def test_zq_cmp_pull_up_sense():
    m = zq_model()
    # against the replica pull-down at code 7 (239 ohm): CMP = 1 while Rpu > 239 ohm
    assert [m.zq_cmp(1, 7, c) for c in range(16)] == [1] * 7 + [0] * 9
    # against code 0 (400 ohm): every pull-up code is below it
    assert [m.zq_cmp(1, 0, c) for c in range(16)] == [1] + [0] * 15
    # offset +10 mV, in the phase's own sense (inputs swapped): CMP = 1 while V(M) < 0.59 V, that is
    # Rpu > 239 x (1.2 / 0.59 - 1) = 239 x 1.0339 = 247.1 ohm: codes 0..3
    m = zq_model(0.010)
    assert [m.zq_cmp(1, 7, c) for c in range(16)] == [1] * 4 + [0] * 12


def test_zq_cmp_refuses_bad_codes():
    m = zq_model()
    for args in ((2, 0, 0), (0, 16, 0), (1, 0, -1), (0, 1.5, 0), (True, 0, 0)):
        with pytest.raises(ModelError):
            m.zq_cmp(*args)


# ---------------------------------------------------------------- slicers


def rect(t):
    """A rectangle 1 UI long from 0.5 to 1.5 UI, sharp edges."""
    x = np.asarray(t) / UI
    return ((x >= 0.5) & (x < 1.5)).astype(float)


def test_slicer_bits_on_a_known_waveform():
    # p = 0.3 rect(t) + 0.2 rect(t - UI): cursor 0 0.3 V, cursor +1 (the bit before) 0.2 V. Instant 1.0 UI.
    data = base(lambda t: 0.3 * rect(t) + 0.2 * rect(t - UI), strobe_rise=1.0e-9)
    m = Model(data)
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1] * 2)
    # Vref v0 + 0.25: only the bit's own 0.3 V passes: the bits come back.
    assert np.array_equal(m.slicer_bits(bits, vref_code_for(data, 0.48 + 0.25), 0), bits)
    # Vref v0 + 0.15: a zero after a one reads 0.2 V and passes: bits OR the bit before (periodic).
    assert np.array_equal(m.slicer_bits(bits, vref_code_for(data, 0.48 + 0.15), 0), bits | np.roll(bits, 1))
    # Vref v0 + 0.35: a one needs the bit before it to be a one too: bits AND the bit before.
    assert np.array_equal(m.slicer_bits(bits, vref_code_for(data, 0.48 + 0.35), 0), bits & np.roll(bits, 1))


def test_slicer_bits_rise_even_fall_odd():
    # The fall slicer's instant 1 UI later: odd bits read the bit after them, even bits their own.
    data = base(rect, strobe_rise=1.0e-9, strobe_fall=2.0e-9)
    m = Model(data)
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1])
    got = m.slicer_bits(bits, vref_code_for(data, 0.48 + 0.5), 0)
    expected = bits.copy()
    expected[1::2] = np.roll(bits, -1)[1::2]
    assert np.array_equal(got, expected)
    # rise and fall swapped: now the even bits read ahead
    data = base(rect, strobe_rise=2.0e-9, strobe_fall=1.0e-9)
    got = Model(data).slicer_bits(bits, vref_code_for(data, 0.48 + 0.5), 0)
    expected = bits.copy()
    expected[0::2] = np.roll(bits, -1)[0::2]
    assert np.array_equal(got, expected)


def test_slicer_bits_follow_the_delay_code_and_offset():
    data = base(rect, strobe_rise=1.0e-9)
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 0, 1])
    m = Model(data)
    code = vref_code_for(data, 0.48 + 0.5)
    # code 25: +500 ps, sampling at 1.5 UI, on the edge; code 30: 1.6 UI, the next bit
    assert np.array_equal(m.slicer_bits(bits, code, 30), np.roll(bits, -1))
    assert np.array_equal(m.slicer_bits(bits, code, 20), bits)
    # the offset adds to Vref (v0 + 0.5, the one level v0 + 1): +0.51 V gives all zeros, -0.49 V the bits,
    # -0.51 V all ones
    for mean, expected in ((0.51, 0 * bits), (-0.49, bits), (-0.51, 0 * bits + 1)):
        data["slicer"] = {"offsets_v": [mean - 0.01, mean + 0.01], "mean_v": mean, "sigma_v": 0.01}
        assert np.array_equal(Model(data).slicer_bits(bits, code, 20), expected)


def test_slicer_bits_refuse_bad_input():
    m = Model(base(rect))
    with pytest.raises(ModelError):
        m.slicer_bits([0, 1, 2], 10, 0)
    with pytest.raises(ModelError):
        m.slicer_bits([], 10, 0)
    with pytest.raises(ModelError):
        m.slicer_bits([0, 1] * 8, 64, 0)
    with pytest.raises(ModelError):
        m.slicer_bits([0, 1] * 8, 10, 32)
    with pytest.raises(ModelError):       # a stream shorter than the pulse would fold its cursors
        m.slicer_bits([0, 1, 1], 10, 0)


# ---------------------------------------------------------------- the phase detector (delay-line calibration)


def pd_model(strobe_rise=0.6037e-9, strobe_fall=None, codes=64, step=20e-12):
    """A model with a 1 ns UI (T = 2 ns, quarters at 0, 0.5, 1.0, 1.5 ns) and a linear line of `codes` steps."""
    data = base(rect, strobe_rise=strobe_rise, strobe_fall=strobe_fall)
    data["dly"] = {"codes": codes, "rise_s": [1e-9 + step * c for c in range(codes)],
                   "fall_s": [1e-9 + step * c for c in range(codes)]}
    return Model(data)


def test_dlycal_bits_at_known_instants():
    # OUT rises at phase + 0.6 ns + 20 ps x code and falls one UI later; T = 2 ns, quarter k samples at k x 0.5 ns.
    m = pd_model(strobe_rise=0.6e-9)
    assert m.dlycal_bits(0, 0.0) == (0, 0, 1, 1)          # high over 0.6 .. 1.6 ns: the samples at 1.0 and 1.5
    assert m.dlycal_bits(5, 0.0) == (0, 0, 1, 1)          # 0.7 .. 1.7 ns
    assert m.dlycal_bits(21, 0.0) == (1, 0, 0, 1)         # 1.02 .. 2.02 ns: past 1.0, and over 2.0 = 0 (mod T)
    assert m.dlycal_bits(0, 0.5e-9) == (1, 0, 0, 1)       # 1.1 .. 2.1 ns
    assert m.dlycal_bits(0, -0.5e-9) == (0, 1, 1, 0)      # 0.1 .. 1.1 ns


def test_dlycal_bits_take_the_falling_edge_from_the_fall_instant():
    # the fall slicer's instant 0.15 ns early: OUT high over 0.6 .. 1.45 ns, so the sample at 1.5 ns reads 0
    assert pd_model(strobe_rise=0.6e-9, strobe_fall=0.45e-9).dlycal_bits(0, 0.0) == (0, 0, 1, 0)
    assert pd_model(strobe_rise=0.6e-9, strobe_fall=0.55e-9).dlycal_bits(0, 0.0) == (0, 0, 1, 1)


def changes(rows):
    return [(c, k, rows[c][k]) for c in range(1, len(rows)) for k in range(4) if rows[c][k] != rows[c - 1][k]]


def test_linear_line_gives_a_quarter_period_in_steps_at_every_phase():
    from ospod import rtl
    m = pd_model()
    for i in range(16):
        cal = rtl.dlycal(rtl.dlycal_rows(m, i * 2e-9 / 16))
        # T/4 = 0.5 ns over 20 ps steps: 25 codes (a period of UI instead of 2 UI would give 12 or 13)
        assert cal["h2"] == 50 and cal["h_codes"] == 25 and not cal["fail"], (i, cal)
        assert rtl.half_ui_codes(m) == pytest.approx(25.0)


def test_duty_error_moves_the_changes_but_not_h():
    from ospod import rtl
    even = rtl.dlycal_rows(pd_model(), 0.0)
    early_fall = rtl.dlycal_rows(pd_model(strobe_fall=0.6037e-9 - 57e-12), 0.0)
    assert changes(even) != changes(early_fall)
    assert rtl.dlycal(early_fall)["h2"] == rtl.dlycal(even)["h2"] == 50


def test_phase_shift_moves_the_changes_by_its_steps_and_not_h():
    from ospod import rtl
    m = pd_model()
    a = changes(rtl.dlycal_rows(m, 0.0))
    b = changes(rtl.dlycal_rows(m, 100e-12))     # the strobe 100 ps later: every crossing 5 codes earlier
    assert [(c - 5, k, v) for c, k, v in a if c - 5 >= 1] == [x for x in b if x[0] <= a[-1][0] - 5]
    assert rtl.dlycal(rtl.dlycal_rows(m, 100e-12))["h2"] == 50


def test_dlycal_bits_refuse_bad_input():
    m = pd_model()
    with pytest.raises(ModelError):
        m.dlycal_bits(64, 0.0)
    with pytest.raises(ModelError):
        m.dlycal_bits(1.5, 0.0)
    with pytest.raises(ModelError):
        m.dlycal_bits(3, "0")
    with pytest.raises(ModelError):
        m.dlycal_bits(3, float("nan"))


# ---------------------------------------------------------------- files


def test_synthetic_case_loads_and_round_trips(tmp_path):
    m = Model.load(om.SYNTHETIC)
    assert m.dly_codes == 64 and len(m.vref_v) == 64
    assert m.zq_pd_ohm[0] > 800 and m.zq_pd_ohm[15] < 200
    assert om.SYNTHETIC.read_text().splitlines()[0].startswith('{"generator": ')
    assert "generated" in json.loads(om.SYNTHETIC.read_text())["generator"]
    m.save(tmp_path / "m.json")
    again = Model.load(tmp_path / "m.json")
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 16)
    assert np.array_equal(again.slicer_bits(bits, 33, 20), m.slicer_bits(bits, 33, 20))


def test_synthetic_case_is_its_generators_output():
    assert json.loads(om.SYNTHETIC.read_text()) == json.loads(om.dumps(om.synthetic_case()))


def test_missing_or_garbled_files_raise(tmp_path):
    with pytest.raises(ModelError):
        Model.load(tmp_path / "none.json")
    path = tmp_path / "bad.json"
    path.write_text('{"generator": "x", "vddq": 1.2,')
    with pytest.raises(ModelError):
        Model.load(path)
    data = om.synthetic_case()
    for damage in (lambda d: d.pop("read"), lambda d: d["zq"].pop("rzq_ohm"), lambda d: d["vref"].update(v="x"),
                   lambda d: d["legs"]["pd_ohm"][1].pop(), lambda d: d["dly"].update(codes=63),
                   lambda d: d["read"]["p_v"].__setitem__(3, None), lambda d: d["slicer"].update(sigma_v=-1.0),
                   lambda d: d["read"].update(p_v=[0.0] * 100), lambda d: d.update(ui_s=0)):
        broken = copy.deepcopy(data)
        damage(broken)
        path.write_text(json.dumps(broken))
        with pytest.raises(ModelError):
            Model.load(path)
    path.write_text(json.dumps(data).replace('"vddq": 1.2', '"vddq": NaN'))
    with pytest.raises(ModelError):
        Model.load(path)


# ---------------------------------------------------------------- the pulse benches' measurements

from ospod import lane, measure  # noqa: E402
from ospod.char import pulse  # noqa: E402


def square(t, first, period, high):
    """A clock of period `period` rising at first, first + period, ... with 20 ps edges, from 0 V."""
    phase = np.mod(t - first, period)
    wave = np.where(phase < period / 2, high, 0.0)
    wave[t < first] = 0.0
    return wave


def read_waves(delay_rise, delay_fall, pulse_fn, v0=0.47):
    """Waveforms of the read bench with a known pulse on DQ0 and known strobe delays (the timing of read_deck)."""
    timing = {"pre": 4, "lone": 8, "ones": 22, "run": 6, "total": 32, "vdd": 1.2}
    t = np.arange(0, lane.T0 + 32 * lane.UI, 1e-12)
    t_lone = lane.T0 + 8 * lane.UI
    t_ones = lane.T0 + 22 * lane.UI
    dq0 = v0 + pulse_fn(t - t_lone) + sum(pulse_fn(t - t_ones - j * lane.UI) for j in range(6))
    first = lane.T0 + 4 * lane.UI
    wave = {"time": t, "v(dq0_core)": dq0, "v(dq1_core)": np.full_like(t, v0),
            "v(dqsd)": square(t, first + delay_rise, 2 * lane.UI, 1.2),
            "v(dqsdb)": square(t, first + lane.UI + delay_fall, 2 * lane.UI, 1.2)}
    return wave, timing


def smooth_step(t, rise=100e-12):
    """0 before t = 0, 1 after t = rise, a raised cosine between."""
    x = np.clip(np.asarray(t) / rise, 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def known_pulse(t):
    """0.6 V for a UI from 400 ps after launch, then a 0.05 V postcursor, 100 ps raised-cosine edges: settles
    well inside the window."""
    a, u = 400e-12, lane.UI
    return 0.6 * smooth_step(t - a) - 0.55 * smooth_step(t - a - u) - 0.05 * smooth_step(t - a - 2 * u)


def test_read_figures_give_back_a_known_pulse_and_strobe():
    wave, timing = read_waves(2.1e-9, 2.3e-9, known_pulse)
    got = pulse.read_figures(wave, timing)
    grid = got["t0_s"] + got["dt_s"] * np.arange(len(got["p_v"]))
    assert got["t0_s"] == pytest.approx(-lane.UI)
    assert np.allclose(got["p_v"], known_pulse(grid), atol=1e-3)
    assert got["v0_v"] == pytest.approx(0.47)
    assert got["v1_v"] == pytest.approx(0.47 + 0.6 + 0.05)
    assert got["strobe_rise_s"] == pytest.approx(2.1e-9, abs=1.5e-12)     # rise and fall not swapped
    assert got["strobe_fall_s"] == pytest.approx(2.3e-9, abs=1.5e-12)
    assert got["linearity_error_v"] < 1e-3


def test_read_figures_refuse_an_unsettled_pulse_and_lost_edges():
    wave, timing = read_waves(2.1e-9, 2.3e-9, lambda t: 0.6 * (np.asarray(t) >= 400e-12))   # a step never settles
    with pytest.raises(measure.MeasureError):
        pulse.read_figures(wave, timing)
    wave, timing = read_waves(2.1e-9, 2.3e-9, known_pulse)
    wave["v(dqsd)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        pulse.read_figures(wave, timing)


def test_matched_delays():
    launches = np.arange(20) * 1e-9
    assert pulse.matched_delays(launches + 0.3e-9, launches, "x")[0] == pytest.approx(0.3e-9)
    with pytest.raises(measure.MeasureError):          # a clock edge before the first launch
        pulse.matched_delays(np.concatenate(([-0.1e-9], launches + 0.3e-9)), launches, "x")
    with pytest.raises(measure.MeasureError):          # an edge lost halfway: the matched delays jump
        pulse.matched_delays(np.delete(launches + 0.3e-9, 10), launches, "x")
    with pytest.raises(measure.MeasureError):          # too few edges
        pulse.matched_delays(launches[:6] + 0.3e-9, launches, "x")


def test_write_figures_known_pulse():
    t = np.arange(0, 60e-9, 1e-12)
    rise = lane.T0 + 12 * lane.UI
    run = lane.T0 + 32 * lane.UI
    def gate(start, length):   # 1.2 V from start to start + length, 20 ps linear edges centred there
        return 1.2 * (np.clip((t - start) / 20e-12 + 0.5, 0, 1) - np.clip((t - start - length) / 20e-12 + 0.5, 0, 1))
    d = gate(rise, lane.UI) + gate(run, 8 * lane.UI)
    pin = 0.48 + known_pulse(t - rise) + sum(known_pulse(t - run - j * lane.UI) for j in range(8))
    got = pulse.write_figures({"time": t, "v(dq0_d)": d, "v(dq0_dram)": pin}, {"vdd": 1.2, "vddq": 1.2, "quiet_nibbles": 2})
    grid = got["t0_s"] + got["dt_s"] * np.arange(len(got["p_v"]))
    assert np.allclose(got["p_v"], known_pulse(grid), atol=2e-3)
    assert got["v0_v"] == pytest.approx(0.48)
    assert got["v1_v"] == pytest.approx(0.48 + 0.65, abs=1e-3)
    # a lone bit two UI long (a slip in the stimulus) is refused
    d2 = gate(rise, 2 * lane.UI) + gate(run, 8 * lane.UI)
    with pytest.raises(measure.MeasureError):
        pulse.write_figures({"time": t, "v(dq0_d)": d2, "v(dq0_dram)": pin}, {"vdd": 1.2, "vddq": 1.2, "quiet_nibbles": 2})


def test_replace_refuses_a_deck_without_the_source():
    deck = "* t\nVsrc_dq0 src_dq0 0 PWL(0 0)\nR1 a b 1\n"
    assert "PWL(0 1)" in pulse._replace(deck, "Vsrc_", ["Vsrc_dq0 src_dq0 0 PWL(0 1)"])
    with pytest.raises(Exception):
        pulse._replace(deck, "Vsrc_", ["Vsrc_dq1 src_dq1 0 PWL(0 1)"])
    with pytest.raises(Exception):
        pulse._set_stop("* t\n.tran 5p 1e-9 0 10p\n.tran 5p 2e-9\n", 3e-9)
    assert ".tran 5p 3.000000e-09 0 10p" in pulse._set_stop("* t\n.tran 5p 1e-9 0 10p\n", 3e-9)


# ---------------------------------------------------------------- the corner bench's flow, with stand-in parts

import types  # noqa: E402

from ospod import corner, spice  # noqa: E402


def stand_ins(monkeypatch, rtl_answers, calls, zq_answer=None):
    """Stand-in parts (tests only): the block benches and pulses return the synthetic case's sections,
    the logic returns the answers given in turn. calls collects what was asked."""
    case = om.synthetic_case()
    def block(name):
        def run(folder):
            calls.setdefault("block_runs", []).append(name)
            return case[name]
        return run
    legs = types.SimpleNamespace(measure=block("legs"), zq=block("zq"))
    rx = types.SimpleNamespace(vref=lambda f: case["vref"], slicer_offset=lambda f, seeds: calls.setdefault("seeds", seeds) and case["slicer"])
    dly = types.SimpleNamespace(measure=lambda f: case["dly"])

    def read(folder, codes):
        calls.setdefault("pulse_codes", []).append((codes.pdcal, codes.pucal, codes.dly))
        return case["read"]

    pulse_part = types.SimpleNamespace(read=read, write=lambda folder, codes: case["write"])
    answers = iter(rtl_answers)
    rtl = types.SimpleNamespace(find_codes=lambda path, folder: next(answers), IDLE_READY_CLOCKS=18, VREF_EN_CLOCKS=1)
    # the idle deck: VREF from VDDQ (1.2 V) down to the trained code's level, tau 50 ns; 300 uW idle, 700 uW on
    def idle_measure(folder, vref_code, dly_code, width):
        calls.setdefault("idle", []).append((vref_code, dly_code, width))
        t = np.arange(0.0, 800e-9, 0.5e-9)
        final = case["vref"]["v"][vref_code]
        return {"t_s": t.tolist(), "vref_v": (final + (1.2 - final) * np.exp(-t / 50e-9)).tolist(),
                "idle_w": 300e-6, "on_w": 700e-6}
    idle = types.SimpleNamespace(measure=idle_measure)
    char = types.SimpleNamespace(code_width=lambda cell, prefix: 6)
    # the lane bench's first step: the replica's run and the logic's ZQ on it (ospod.ron), by default the first answer's
    first = zq_answer or {key: rtl_answers[0][key] for key in ("pdcal", "pucal", "zq_fail")}
    ron = types.SimpleNamespace(zq_model=lambda folder: (pathlib.Path(folder) / "model_zq.json", case["zq"], case["legs"]),
                                logic_codes=lambda path, folder: calls.setdefault("zq_first", dict(first)))
    parts = {"char.legs": legs, "char.rx": rx, "char.dly": dly, "char.pulse": pulse_part, "rtl": rtl, "lane": lane,
             "ron": ron, "char.idle": idle, "char": char}
    monkeypatch.setattr(corner, "_part", lambda name: parts[name])


def answer(pdcal, pucal, vref=33, dly=29, zq_fail=False, train_fail=False):
    return {"pdcal": pdcal, "pucal": pucal, "vref": vref, "dly": dly, "zq_fail": zq_fail, "train_fail": train_fail}


def test_corner_model_stage_with_stand_ins(monkeypatch, tmp_path, capsys):
    calls = {}
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd, pu)], calls)
    assert corner.stage("model", tmp_path) == 0
    printed = spice.values(capsys.readouterr().out)
    assert printed["pdcal"] == pd and printed["vref_code"] == 33 and printed["dly_code"] == 29
    m = Model.load(tmp_path / "model" / "model.json")
    assert printed["pda_height_mv"] == pytest.approx(m.pda_eye(33, 29).height_v * 1e3, rel=1e-5)
    assert printed["budget_height_mv"] < printed["pda_height_mv"]
    assert printed["rj_sigma_ps"] == pytest.approx(om.RJ_SIGMA_S * 1e12)
    assert calls["pulse_codes"] == [(pd, pu, 0)]              # pulses at the search's codes, delay code 0
    assert len(calls["seeds"]) * 4 >= 16                       # sixteen slicers, as the slicer_offset row
    # idle: the deck at the trained codes; the logic's 18 clocks outlast the stand-in DAC's wake-up
    assert calls["idle"] == [(33, 29, 6)]
    assert printed["idle_power_uw"] == pytest.approx(300) and printed["idle_rx_on_power_uw"] == pytest.approx(700)
    assert printed["idle_exit_ready_clocks"] == 18 and printed["idle_exit_word_clocks"] == 18
    t = np.arange(0.0, 800e-9, 0.5e-9)
    final = om.synthetic_case()["vref"]["v"][33]
    want = m.idle_exit_word_clocks(t, final + (1.2 - final) * np.exp(-t / 50e-9), 33, 29, 0, 1)["vref_clocks"]
    assert printed["idle_exit_vref_clocks"] == want < 18
    # to half a step (4 mV at 8 mV steps) from 1.2 V: 50 ns x ln((1.2 - final) / 4 mV)
    step = abs(om.synthetic_case()["vref"]["v"][34] - final)
    assert printed["idle_vref_settle_half_step_ns"] == pytest.approx(50 * np.log((1.2 - final) / (step / 2)), abs=0.6)


def test_corner_reruns_pulses_when_the_logic_differs_and_fails_twice(monkeypatch, tmp_path, capsys):
    calls = {}
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd + 1, pu), answer(pd + 1, pu)], calls)
    assert corner.stage("model", tmp_path) == 0
    assert calls["pulse_codes"] == [(pd, pu, 0), (pd + 1, pu, 0)]
    calls = {}
    stand_ins(monkeypatch, [answer(pd + 1, pu), answer(pd + 2, pu)], calls)
    with pytest.raises(corner.CornerError):
        corner.stage("model", tmp_path / "again")


def test_corner_fails_on_a_flagged_logic_or_a_missing_part(monkeypatch, tmp_path):
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd, pu, train_fail=True)], {})
    with pytest.raises(corner.CornerError):
        corner.stage("model", tmp_path)
    stand_ins(monkeypatch, [answer(pd, pu, zq_fail=True)], {})
    with pytest.raises(corner.CornerError):
        corner.stage("lane", tmp_path / "lane")
    monkeypatch.undo()
    with pytest.raises(corner.CornerError):
        corner._part("char.nokit_module")


def test_train_map_on_a_known_pulse():
    # cursor 0.3 V and a 0.2 V postcursor (rect pulses): a PRBS7 period passes (at some lag) where Vref lies
    # between v0 + 0.2 and v0 + 0.3 (codes 21..29 of 0.01 V steps from v0), at every delay code (a later instant
    # reads the next bit, which the checker's lag takes in)
    m = Model(base(lambda t: 0.3 * rect(t) + 0.2 * rect(t - UI), strobe_rise=1.0e-9))
    passed = corner.train_map(m)
    assert passed.shape == (64, 32)
    assert passed[21:30].all()
    assert not passed[:20].any() and not passed[31:].any()


def test_leg_ohm_reads_the_right_table():
    data = om.synthetic_case()
    data["legs"]["pd_ohm"] = [[100.0 + c for c in range(16)], [200.0 + c for c in range(16)], [300.0 + c for c in range(16)]]
    data["legs"]["pu_ohm"] = [[400.0 + c for c in range(16)], [500.0 + c for c in range(16)], [600.0 + c for c in range(16)]]
    m = Model(data)
    assert m.leg_ohm("pd", 0.2, 3) == 103.0 and m.leg_ohm("pd", 0.8, 15) == 315.0
    assert m.leg_ohm("pu", 0.5, 7) == 507.0
    for args in (("pz", 0.5, 1), ("pd", 0.4, 1), ("pu", 0.5, 16)):
        with pytest.raises(ModelError):
            m.leg_ohm(*args)


def test_corner_lane_stage_agreement(monkeypatch, tmp_path, capsys):
    # the lane stand-in reports an eye 10 % higher and 20 % narrower than the model's: the errors are
    # |model - lane| / lane, in percent
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd, pu)], {})
    m = Model(om.synthetic_case())
    eye = m.pda_eye(33, 29)
    ran = {}

    def run(folder, codes, plan=None, directions=("write", "read")):
        ran[directions] = codes
        if directions == ("write",):
            return {"write_errors": 0}
        return {"read_errors": 0, "read_eye_height_mv": eye.height_v * 1e3 * 1.1, "read_eye_width_ui": eye.width_ui * 0.8}

    fake_lane = types.SimpleNamespace(Codes=lane.Codes, corner_table=lane.corner_table, UI=lane.UI, run=run)
    parts = {"lane": fake_lane}
    original = corner._part
    monkeypatch.setattr(corner, "_part", lambda name: parts.get(name) or original(name))
    assert corner.stage("lane", tmp_path) == 0
    printed = spice.values(capsys.readouterr().out)
    assert printed["pda_height_error_pct"] == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-4)
    assert printed["pda_width_error_pct"] == pytest.approx(25.0, rel=1e-4)
    read, write = ran[("read",)], ran[("write",)]
    assert (read.pdcal, read.pucal, read.vref, read.dly) == (pd, pu, 33, 29)
    assert (write.pdcal, write.pucal, write.vref, write.dly) == (pd, pu, None, None)   # write on the ZQ codes alone
    assert printed["write_errors"] == 0


def test_corner_lane_stage_simulates_the_replica_and_leg_once(monkeypatch, tmp_path):
    # the lane bench's first step (ospod.ron's replica and leg run) gives the model stage its zq and legs tables;
    # the model bench, which has no first step, simulates them itself
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    calls = {}
    stand_ins(monkeypatch, [answer(pd, pu)], calls)
    fake_lane = types.SimpleNamespace(Codes=lane.Codes, corner_table=lane.corner_table, UI=lane.UI,
                                      run=lambda folder, codes, plan=None, directions=(): {
                                          "read_errors": 0, "read_eye_height_mv": 400.0, "read_eye_width_ui": 0.9})
    original = corner._part
    monkeypatch.setattr(corner, "_part", lambda name: fake_lane if name == "lane" else original(name))
    assert corner.stage("lane", tmp_path) == 0
    assert "zq_first" in calls and "block_runs" not in calls
    calls.clear()
    stand_ins(monkeypatch, [answer(pd, pu)], calls)
    assert corner.stage("model", tmp_path / "model_bench") == 0
    assert sorted(calls["block_runs"]) == ["legs", "zq"] and "zq_first" not in calls


def test_corner_lane_stage_refuses_a_model_whose_zq_differs_from_the_replica_run(monkeypatch, tmp_path):
    # the write direction ran on the replica run's codes; a model stage whose logic found others is an error
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd, pu)], {}, zq_answer={"pdcal": pd + 1, "pucal": pu, "zq_fail": 0})
    fake_lane = types.SimpleNamespace(Codes=lane.Codes, corner_table=lane.corner_table, UI=lane.UI,
                                      run=lambda folder, codes, plan=None, directions=(): {"write_errors": 0})
    original = corner._part
    monkeypatch.setattr(corner, "_part", lambda name: fake_lane if name == "lane" else original(name))
    with pytest.raises(corner.CornerError, match="other codes"):
        corner.stage("lane", tmp_path)


def test_corner_lane_stage_with_a_closed_lane_eye_prints_and_leaves_the_ratio_out(monkeypatch, tmp_path, capsys):
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd, pu)], {})
    run = lambda folder, codes, plan=None, directions=(): {"read_errors": 0, "read_eye_height_mv": -100.0,  # noqa: E731
                                                           "read_eye_width_ui": 0.0, "read_dq0_strobe_offset_ps": float("nan")}
    fake_lane = types.SimpleNamespace(Codes=lane.Codes, corner_table=lane.corner_table, UI=lane.UI, run=run)
    original = corner._part
    monkeypatch.setattr(corner, "_part", lambda name: fake_lane if name == "lane" else original(name))
    assert corner.stage("lane", tmp_path) == 0                # the simulations ran: the lane's figures stand
    captured = capsys.readouterr()
    printed = spice.values(captured.out)
    assert printed["read_errors"] == 0 and "pda_width_error_pct" not in printed   # its row is then unmeasured
    assert printed["pda_height_error_pct"] > 100             # the model's open eye against a closed one
    assert "read_dq0_strobe_offset_ps" not in printed        # not a number: left out, and said so
    assert "closed" in captured.err and "read_dq0_strobe_offset_ps" in captured.err


def test_corner_lane_stage_fails_on_a_figure_that_is_not_a_number_with_the_eye_open(monkeypatch, tmp_path):
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd, pu)], {})
    run = lambda folder, codes, plan=None, directions=(): {"read_errors": 0, "read_eye_height_mv": 400.0,  # noqa: E731
                                                           "read_eye_width_ui": 0.9, "write_energy_pj_per_bit": float("nan")}
    fake_lane = types.SimpleNamespace(Codes=lane.Codes, corner_table=lane.corner_table, UI=lane.UI, run=run)
    original = corner._part
    monkeypatch.setattr(corner, "_part", lambda name: fake_lane if name == "lane" else original(name))
    with pytest.raises(corner.CornerError):
        corner.stage("lane", tmp_path)
