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


def linear_steps(pulse, t):
    """The step response of a linear node whose lone 1 is pulse(t): s(t) = sum_{j >= 0} p(t - j UI) (V)."""
    return sum(pulse(t - j * UI) for j in range(int(round((t[-1] - t[0]) / UI)) + 2))


def base(pulse, strobe_rise=0.6e-9, strobe_fall=None, v0=0.48, fall_pulse=None):
    """A model dict: the synthetic case with a 1 ns UI, the read node's step responses on a 1 ps grid from -2 to
    8 UI (both those of a linear node with the lone 1 pulse(t), a function of t in s; or, with fall_pulse, the
    falling edge that of a node with the lone 1 fall_pulse), its one level where the steps settle, a linear delay
    line of 20 ps steps and the given strobe instants (s)."""
    data = om.synthetic_case()
    data["ui_s"] = UI
    t = np.arange(-2 * UI, 8 * UI + DT / 2, DT)
    rise = linear_steps(pulse, t)
    fall = rise if fall_pulse is None else linear_steps(fall_pulse, t)
    data["read"] = {"t0_s": -2 * UI, "dt_s": DT, "rise_v": [float(x) for x in rise], "fall_v": [float(x) for x in fall],
                    "v0_v": v0, "v1_v": v0 + float(rise[-1]), "tail_tau_s": 0.0,
                    "strobe_rise_s": strobe_rise, "strobe_fall_s": strobe_rise if strobe_fall is None else strobe_fall,
                    "pdcal": 7, "pucal": 7, "legs": 4}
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


def level_map(c):
    """g = G^-1 for G(y) = y + c y (1 - y): the level of the state x (numpy)."""
    return lambda x: (1 + c - np.sqrt((1 + c) ** 2 - 4 * c * np.asarray(x))) / (2 * c)


def test_the_level_map_of_a_node_whose_levels_bend():
    # A linear state (the step of positive_postcursor over its 0.7 V, from 0 to 1) seen through G(y) = y - 0.1 y (1
    # - y): the rise is 0.7 g(h), the fall 0.7 (1 - g(1 - h)), so they differ (by up to 17 mV) though the node is
    # one state. The model finds c = -0.1; at the flat top the worst one is a lone 1, state 0.6 / 0.7, the worst
    # zero state 0.1 / 0.7: v0 + 0.7 g(0.857) and v0 + 0.7 g(0.143) = v0 + 0.6080 and v0 + 0.1092 V (a linear
    # reading would give v0 + 0.6 and v0 + 0.1).
    t = np.arange(-2 * UI, 8 * UI + DT / 2, DT)
    h = linear_steps(positive_postcursor, t) / 0.7
    g = level_map(-0.1)
    data = base(positive_postcursor, strobe_rise=0.6e-9)
    data["read"].update(rise_v=(0.7 * g(h)).tolist(), fall_v=(0.7 * (1 - g(1 - h))).tolist(), v1_v=0.48 + 0.7)
    assert np.max(np.abs(0.7 * g(h) - 0.7 * (1 - g(1 - h)))) > 0.015
    m = Model(data)
    assert m.read.level_map_c == pytest.approx(-0.1, abs=1e-6)
    one, zero = m.worst_levels([0.6e-9])
    assert one[0] == pytest.approx(0.48 + 0.7 * g(0.6 / 0.7), abs=1e-6) and one[0] == pytest.approx(0.48 + 0.6080, abs=1e-4)
    assert zero[0] == pytest.approx(0.48 + 0.7 * g(0.1 / 0.7), abs=1e-6) and zero[0] == pytest.approx(0.48 + 0.1092, abs=1e-4)
    # the stream's levels go through the same map: a lone 1 at its flat top, and the DC levels after long runs
    v = m.waveform_samples(np.array([0] * 10 + [1] + [0] * 10 + [1] * 20), 0.6e-9)
    assert v[10] == pytest.approx(0.48 + 0.7 * g(0.6 / 0.7), abs=1e-6) and v[-1] == pytest.approx(1.18, abs=1e-9)


def test_each_edge_keeps_its_own_state_for_three_ui_and_their_mean_after():
    # The falling edge is the rising one's mirror for 3 UI, then 6 mV further (a slow memory of the level). In the
    # state the model takes each edge's own response until 2 UI and their mean from 3 UI, with its level map c;
    # the raw responses kept to 6.5 UI would let a stream of edges add the 6 mV up: an eye lower by 10 mV or more.
    t = np.arange(-2 * UI, 8 * UI + DT / 2, DT)
    data = base(positive_postcursor, strobe_rise=0.6e-9)
    rise = linear_steps(positive_postcursor, t)
    fall = rise + 0.006 * (t >= 3 * UI)
    data["read"].update(rise_v=rise.tolist(), fall_v=fall.tolist(), v1_v=0.48 + float(rise[-1]) + 0.003)
    m = Model(data)
    swing = float(rise[-1]) + 0.003
    a, b = rise / swing, 1 - fall / swing
    x_r, x_f = m.read.state(a), 1 - m.read.state(b)
    at = lambda when: int(np.argmin(np.abs(t - when)))   # noqa: E731
    assert m.read.rise(1.5 * UI) == pytest.approx(x_r[at(1.5 * UI)], abs=1e-9)
    assert m.read.fall(1.5 * UI) == pytest.approx(x_f[at(1.5 * UI)], abs=1e-9)
    assert m.read.rise(5 * UI) == pytest.approx(0.5 * (x_r + x_f)[at(5 * UI)], abs=1e-9) == m.read.fall(5 * UI)
    assert m.read.rise(2.5 * UI) == pytest.approx(0.5 * x_r[at(2.5 * UI)] + 0.25 * (x_r + x_f)[at(2.5 * UI)], abs=1e-9)
    height = m.pda_eye(vref_code_for(data, 0.48 + 0.35), 0).height_v
    original = om.EDGE_UI
    try:
        om.EDGE_UI = 7.5
        raw = Model(data).pda_eye(vref_code_for(data, 0.48 + 0.35), 0).height_v
    finally:
        om.EDGE_UI = original
    assert height > raw + 0.010


def test_pda_of_unequal_edges_takes_each_its_own():
    # Sharp edges of 0.6 V, the rising one at 0.5 UI after launch, the falling one 0.05 UI later (a slower
    # pull-down). A 1 stands from its own rise (0.5 UI, after a 0) to the next bit's fall (1.55 UI), a 0 is low
    # from the last bit's fall (0.55 UI) to the next bit's rise (1.5 UI): the eye spans 0.55 to 1.5 UI, 0.95 UI
    # wide, and from the instant at 1.0 UI 0.45 UI back to the early edge and 0.5 UI on to the late one (the edges
    # swapped would give 0.5 and 0.45).
    t = np.arange(-2 * UI, 8 * UI + DT / 2, DT)
    data = base(rect, strobe_rise=1.0e-9)
    rise = 0.6 * (t >= 0.5 * UI)
    fall = 0.6 * (t >= 0.55 * UI)
    data["read"].update(rise_v=rise.tolist(), fall_v=fall.tolist(), v1_v=0.48 + 0.6)
    eye = Model(data).pda_eye(vref_code_for(data, 0.48 + 0.3), 0)
    assert eye.left_s == pytest.approx(0.45 * UI, abs=2e-12) and eye.right_s == pytest.approx(0.5 * UI, abs=2e-12)
    assert eye.width_ui == pytest.approx(0.95, abs=3e-3) and eye.height_v == pytest.approx(0.6, abs=1e-9)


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
    # Flat top (instant at 0.6 UI): no height lost to +/-15 ps of jitter. The offset's spread 3 sigma = 0.006 V,
    # Vref step 0.01 V: height 0.5 - 2 * 0.006 - 0.01 = 0.478 V (the mean, 8 mV, is counted once, in the threshold,
    # not here: 0.5 - 2 * 0.014 - 0.01 = 0.462 would count it again).
    data = base(positive_postcursor, strobe_rise=0.6e-9)
    data["slicer"] = {"offsets_v": [0.006, 0.010], "mean_v": 0.008, "sigma_v": 0.002}
    m = Model(data)
    code = vref_code_for(data, 0.48 + 0.34)
    b = m.budget(code, 0)
    assert b.offset_mean_v == pytest.approx(0.008) and b.offset_spread_v == pytest.approx(0.006)
    assert m.offset_bound_v() == pytest.approx(0.014)            # the row's |mean| + 3 sigma, for the record
    assert b.vref_step_v == pytest.approx(0.01)
    assert b.dly_step_s == pytest.approx(20e-12)
    assert b.jitter_height_v == pytest.approx(0.0, abs=1e-9)
    assert b.height_v == pytest.approx(0.478, abs=1e-6)
    # Width: the threshold Vref + mean = v0 + 0.348, the band about it +/- (0.006 + 0.005) = 0.011 V: worst one >
    # v0 + 0.359, worst zero < v0 + 0.337. Left edge (3t > 0.359, 0.7 - 3t < 0.337): 0.121 UI; right (0.6 - 2.5u >
    # 0.359, 0.1 + 2.5u < 0.337): 1.0948 UI. Less 30 ps of jitter and a 20 ps step: 0.9738 - 0.05 = 0.9238 UI.
    # (The band about Vref +/- (|mean| + 3 sigma + step/2) gives 0.9121, one about Vref - mean 0.9121, the
    # mean left out 0.9179.)
    assert b.width_ui == pytest.approx(0.9238, abs=1e-3)


def test_offset_bound_takes_the_mean_by_its_size_in_both_signs():
    # |mean| + 3 sigma: 0.004 + 0.006 for a mean of either sign (a signed mean would give 0.002 for -4 mV)
    for mean in (0.004, -0.004):
        data = base(positive_postcursor)
        data["slicer"] = {"offsets_v": [mean - 0.002, mean + 0.002], "mean_v": mean, "sigma_v": 0.002}
        assert Model(data).offset_bound_v() == pytest.approx(0.010)


def test_vref_step_is_the_larger_neighbouring_step_in_both_orders():
    # a non-linear DAC: steps of 10 mV below code 20 and 25 mV above it; and the mirror image
    data = base(positive_postcursor)
    levels = np.concatenate([0.48 + 0.01 * np.arange(21), 0.68 + 0.025 * np.arange(1, 44)])
    data["vref"] = {"v": levels.tolist()}
    assert Model(data).vref_step_v(20) == pytest.approx(0.025)
    data["vref"] = {"v": (1.8 - levels[::-1]).tolist()}            # 25 mV below code 43, 10 mV above it
    assert Model(data).vref_step_v(43) == pytest.approx(0.025)
    assert Model(data).vref_step_v(0) == pytest.approx(0.025) and Model(data).vref_step_v(63) == pytest.approx(0.01)


def test_delay_step_takes_the_previous_code_too_on_either_edge():
    # a line of 20 ps steps but 50 ps from code 9 to 10 on the rising edge (then on the falling one): the step at
    # code 10 is 50 ps, though its step to code 11 is 20 ps; at code 9 the next step gives 50 ps
    for edge in ("rise_s", "fall_s"):
        data = base(positive_postcursor)
        delays = [1e-9 + 20e-12 * c + (30e-12 if c >= 10 else 0.0) for c in range(32)]
        data["dly"][edge] = delays
        m = Model(data)
        assert m.dly_step_s(10) == pytest.approx(50e-12)
        assert m.dly_step_s(9) == pytest.approx(50e-12)
        assert m.dly_step_s(11) == pytest.approx(20e-12)


def test_vref_band_of_a_known_eye_at_1e12():
    # The instant at 0.22 UI on the rising edge of positive_postcursor: worst one 3t and worst zero 0.7 - 3t for
    # t < 0.2 UI, flat (0.6 and 0.1) after. The window is a = DJ/2 + Q^-1(1e-12) sigma_RJ + step/2 = 15 + 7.0345 x 3
    # + 10 = 46.10 ps = 0.04610 UI either side, so its early end 0.17390 UI sets both: worst one 0.52169, worst zero
    # 0.17831 V above v0. The slicers decide against Vref + mean (+2 mV) with 3 sigma = 6 mV either side:
    # v_lo = v0 + 0.17831 + 0.006 - 0.002, v_hi = v0 + 0.52169 - 0.006 - 0.002.
    # (Q^-1 taken as ndtri(1e-12) = -7.0345 would shrink the window to 3.9 ps, inside the flat part: 0.1 and 0.6.)
    data = base(positive_postcursor, strobe_rise=0.22e-9)
    data["slicer"] = {"offsets_v": [0.0, 0.004], "mean_v": 0.002, "sigma_v": 0.002}
    lo, hi = Model(data).vref_band(vref_code_for(data, 0.48 + 0.35), 0)
    a = (15e-12 + 7.034484 * 3e-12 + 10e-12) / UI
    assert lo == pytest.approx(0.48 + (0.7 - 3 * (0.22 - a)) + 0.004, abs=2e-4)
    assert hi == pytest.approx(0.48 + 3 * (0.22 - a) - 0.008, abs=2e-4)
    assert a == pytest.approx(0.04610, abs=1e-5)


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


def zq_model(offset=0.0, swap_offset=None, tap_shift=0.0):
    data = om.synthetic_case()
    data["zq"] = {"rzq_ohm": 240.0, "pd_ohm": [400, 300, 260, 250, 245, 241, 240.5, 239, 235, 230, 220, 210, 200, 190, 185, 180],
                  "pu_ohm": [420, 320, 270, 252, 246, 242, 239.5, 238, 234, 229, 221, 211, 199, 191, 186, 181],
                  "cmp_offset_v": offset, "cmp_offset_swap_v": offset if swap_offset is None else swap_offset,
                  "tap_shift_v": tap_shift, "cmp_sigma_v": 0.005, "settle_s": 1e-8}
    return Model(data)


def test_zq_cmp_phase_one_takes_the_tap_shift_and_phase_zero_not():
    # phase 1: pull-down 240.5 ohm (code 6), pull-up at code 6 239.5 ohm: V_m = 1.2 x 240.5 / 480 = 0.60125 V,
    # VDDQ/2 - V_m = -1.25 mV: above a threshold of -2 mV (CMP = 1), below it once the taps shift it by +2 mV
    assert zq_model(offset=-0.002).zq_cmp(1, 6, 6, 0) == 1
    assert zq_model(offset=-0.002, tap_shift=+0.002).zq_cmp(1, 6, 6, 0) == 0
    assert zq_model(offset=-0.002, tap_shift=+0.002).zq_cmp(1, 6, 6, 1) == 0       # both SWAP states
    # phase 0 ignores it: code 6 (240.5 ohm) is above 240 ohm, the node 0.3 mV above VDDQ/2
    assert zq_model(offset=0.0, tap_shift=+0.002).zq_cmp(0, 6, 0, 0) == zq_model(offset=0.0).zq_cmp(0, 6, 0, 0) == 1
    assert zq_model(offset=0.0, tap_shift=-0.010).zq_cmp(0, 7, 0, 0) == 0


def test_zq_cmp_pull_down_sense():
    m = zq_model()
    # above 240 ohm: the node sits above VDDQ/2, CMP = 1 (code must go up), in both SWAP states
    assert [m.zq_cmp(0, c, 0, 0) for c in range(16)] == [1] * 7 + [0] * 9
    assert [m.zq_cmp(0, c, 0, 1) for c in range(16)] == [1] * 7 + [0] * 9
    # the comparator's offset +10 mV: the node must pass 0.61 V: Rpd / (Rpd + 240) > 0.5083, Rpd > 247.9 ohm
    m = zq_model(0.010)
    assert [m.zq_cmp(0, c, 0, 0) for c in range(16)] == [1] * 4 + [0] * 12


def test_zq_cmp_takes_each_swap_states_own_threshold():
    # SWAP 0 at +10 mV (Rpd > 247.9 ohm: codes 0..3), SWAP 1 at -10 mV: V_zq > 0.59 V, Rpd / (Rpd + 240) > 0.49167,
    # Rpd > 232.1 ohm: codes 0..8; and the other way round
    m = zq_model(0.010, -0.010)
    assert [m.zq_cmp(0, c, 0, 0) for c in range(16)] == [1] * 4 + [0] * 12
    assert [m.zq_cmp(0, c, 0, 1) for c in range(16)] == [1] * 9 + [0] * 7
    m = zq_model(-0.010, 0.010)
    assert [m.zq_cmp(0, c, 0, 0) for c in range(16)] == [1] * 9 + [0] * 7
    assert [m.zq_cmp(0, c, 0, 1) for c in range(16)] == [1] * 4 + [0] * 12


def test_zq_cmp_pull_up_sense():
    m = zq_model()
    # against the replica pull-down at code 7 (239 ohm): CMP = 1 while Rpu > 239 ohm
    assert [m.zq_cmp(1, 7, c, 0) for c in range(16)] == [1] * 7 + [0] * 9
    # against code 0 (400 ohm): every pull-up code is below it
    assert [m.zq_cmp(1, 0, c, 1) for c in range(16)] == [1] + [0] * 15
    # offset +10 mV, in the phase's own sense (inputs swapped): CMP = 1 while V(M) < 0.59 V, that is
    # Rpu > 239 x (1.2 / 0.59 - 1) = 239 x 1.0339 = 247.1 ohm: codes 0..3; the SWAP 1 threshold (-10 mV):
    # V(M) < 0.61 V, Rpu > 239 x (1.2 / 0.61 - 1) = 231.2 ohm: codes 0..8
    m = zq_model(0.010, -0.010)
    assert [m.zq_cmp(1, 7, c, 0) for c in range(16)] == [1] * 4 + [0] * 12
    assert [m.zq_cmp(1, 7, c, 1) for c in range(16)] == [1] * 9 + [0] * 7


def test_zq_search_is_chopped_and_takes_the_code_between():
    # SWAP 0 ends on 3 (codes 0..3 above), SWAP 1 on 8: the pull-down (3 + 8 + 1) >> 1 = 6 (240.5 ohm); the
    # pull-up against it (240.5 ohm): SWAP 0 (+10 mV) Rpu > 240.5 x 1.0339 = 248.7: 3; SWAP 1 Rpu > 240.5 / 1.0345
    # = 232.5: 8; (3 + 8 + 1) >> 1 = 6
    m = zq_model(0.010, -0.010)
    assert m.zq_search() == (6, 6)
    found = om.chopped_search(m.zq_cmp)
    assert found["pd_ab"] == (3, 8) and found["pu_ab"] == (3, 8) and not found["pd_fail"]
    # the same offset on both states (no chopping to do): both orders alike
    assert om.chopped_search(zq_model(0.010).zq_cmp)["pd_ab"] == (3, 3)


def test_zq_cmp_refuses_bad_codes():
    m = zq_model()
    for args in ((2, 0, 0, 0), (0, 16, 0, 0), (1, 0, -1, 0), (0, 1.5, 0, 0), (True, 0, 0, 0), (0, 0, 0, 2),
                 (0, 0, 0, True)):
        with pytest.raises(ModelError):
            m.zq_cmp(*args)
    with pytest.raises(TypeError):
        m.zq_cmp(0, 0, 0)                      # SWAP has no default


@pytest.mark.parametrize("field", ["cmp_offset_v", "cmp_offset_swap_v", "tap_shift_v", "cmp_sigma_v"])
def test_zq_fields_are_required(field):
    data = om.synthetic_case()
    del data["zq"][field]
    with pytest.raises(ModelError, match=field):
        Model(data)
    data = om.synthetic_case()
    data["zq"][field] = "x"
    with pytest.raises(ModelError, match=field):
        Model(data)


def test_negative_comparator_sigma_is_refused():
    data = om.synthetic_case()
    data["zq"]["cmp_sigma_v"] = -0.001
    with pytest.raises(ModelError, match="cmp_sigma_v"):
        Model(data)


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
    with pytest.raises(ModelError):
        m.slicer_bits([0, 1, 1.5], 10, 0)


def test_a_short_period_is_the_same_stream_as_its_repeats():
    # a 3-bit period repeats for ever: its samples are those of the same period written out ten times, although
    # the responses (and the tails carried beyond them) are far longer than 3 UI
    data = base(positive_postcursor, fall_pulse=lambda t: 0.55 * trap(t) + 0.15 * trap(t - UI))
    data["read"]["tail_tau_s"] = 5e-9
    data["read"]["v1_v"] += 0.004                    # steps 4 mV short of the swing at their grid's end
    m = Model(data)
    short = m.waveform_samples([0, 1, 1], 0.6e-9)
    assert np.allclose(np.tile(short, 10), m.waveform_samples([0, 1, 1] * 10, 0.6e-9), atol=1e-12)
    assert not np.allclose(short, short[0])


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


@pytest.mark.parametrize("damage", ["no corner", "empty corner", "corner a number", "no temp", "temp text"])
def test_a_model_without_its_corner_or_temperature_is_refused(damage):
    # nothing is filled in: a model of no stated corner was "?" and ran the logic at tt's temperature
    data = om.synthetic_case()
    {"no corner": lambda d: d.pop("corner"), "empty corner": lambda d: d.update(corner=" "),
     "corner a number": lambda d: d.update(corner=27), "no temp": lambda d: d.pop("temp"),
     "temp text": lambda d: d.update(temp="hot")}[damage](data)
    with pytest.raises(ModelError):
        Model(data)


def test_model_temperature_is_its_own_and_must_match_its_corner():
    from ospod import rtl
    data = om.synthetic_case()
    data["temp"] = 61.5                      # a corner of no limits-file entry runs at its own temperature
    assert rtl.model_temp(Model(data)) == 61.5
    data["corner"], data["temp"] = "slow", 95
    assert rtl.model_temp(Model(data)) == 95.0
    data["temp"] = 27                        # a slow model that says 27 degC: refused, not run at either
    with pytest.raises(rtl.RtlError):
        rtl.model_temp(Model(data))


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
                   lambda d: d["read"]["rise_v"].__setitem__(3, None), lambda d: d["slicer"].update(sigma_v=-1.0),
                   lambda d: d["read"].update(rise_v=[0.0] * 100), lambda d: d.update(ui_s=0),
                   lambda d: d["write"]["fall_v"].pop(),                       # the two responses of unequal length
                   lambda d: d["read"].pop("fall_v"),
                   lambda d: d["read"].update(v1_v=d["read"]["v1_v"] + 0.1),   # the steps end 100 mV from the DC swing
                   lambda d: d["read"]["rise_v"].__setitem__(0, 0.01),         # a step that starts at 10 mV
                   lambda d: d["read"].update(v1_v=d["read"]["v0_v"])):        # no swing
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


V0, V1 = 0.47, 1.19        # the DC levels of the known waveforms below (V)
SLOW_TAIL_V, SLOW_TAU_S = 0.012, 50e-9    # a slow tail: 12 mV with a 50 ns time constant (8.8 mV left at 19 UI)


def smooth_step(t, rise=100e-12):
    """0 before t = 0, 1 after t = rise, a raised cosine between."""
    x = np.clip(np.asarray(t) / rise, 0, 1)
    return 0.5 - 0.5 * np.cos(np.pi * x)


def known_rise(t):
    """A rising step response: 400 ps delay, a 100 ps edge, a 40 mV overshoot gone after 2 UI, and the slow tail:
    V1 - V0 less 12 mV exp(-t / 50 ns)."""
    x = np.asarray(t) - 400e-12
    fast = smooth_step(x) + 0.056 * (smooth_step(x - 100e-12) - smooth_step(x - 2 * lane.UI, 200e-12))
    return (V1 - V0) * fast - SLOW_TAIL_V * smooth_step(x) * np.exp(-np.maximum(x, 0) / SLOW_TAU_S)


def known_fall(t):
    """A falling step response, unlike the rise: 380 ps delay, a 160 ps edge, no overshoot, the same slow tail."""
    x = np.asarray(t) - 380e-12
    return (V1 - V0) * smooth_step(x, 160e-12) - SLOW_TAIL_V * smooth_step(x, 160e-12) * np.exp(-np.maximum(x, 0) / SLOW_TAU_S)


def kickback(t, level=0.0):
    """The slicers' kickback on a pin once the slicer clocks run (4.6 UI): 3 mV peak to peak at 1.2 GHz at the zero
    level, and 8 mV peak to peak more at 600 MHz in proportion to the pin's level above V0 (level, V)."""
    t = np.asarray(t)
    on = t > lane.T0 + 4.6 * lane.UI
    return np.where(on, 1.5e-3 * np.sin(2 * np.pi * t / lane.UI) + level / (V1 - V0) * 4e-3 * np.sin(np.pi * t / lane.UI), 0.0)


def read_waves(delay_rise, delay_fall, rise=known_rise, fall=known_fall):
    """The read bench's two runs with known step responses and strobe delays (the timing of read_deck)."""
    timing = {"pre": 2, "edge": 8, "total": 28, "vdd": 1.2}
    t = np.arange(0, lane.T0 + 28 * lane.UI, 1e-12)
    t_edge = lane.T0 + 8 * lane.UI
    first = lane.T0 + 2 * lane.UI
    strobe = {"v(dqsd)": square(t, first + delay_rise, 2 * lane.UI, 1.2),
              "v(dqsdb)": square(t, first + lane.UI + delay_fall, 2 * lane.UI, 1.2)}
    up = {"time": t, "v(dq0_rx)": V0 + rise(t - t_edge) + kickback(t, rise(t - t_edge)),
          "v(dq1_rx)": V0 + kickback(t), **strobe}
    down = {"time": t, "v(dq0_rx)": V1 - fall(t - t_edge) + kickback(t, V1 - V0 - fall(t - t_edge)),
            "v(dq1_rx)": V1 + kickback(t, V1 - V0), **strobe}
    return up, down, timing


def test_read_figures_give_back_both_steps_the_dc_levels_and_the_strobe():
    up, down, timing = read_waves(2.1e-9, 2.3e-9)
    got = pulse.read_figures(up, down, timing)
    grid = got["t0_s"] + got["dt_s"] * np.arange(len(got["rise_v"]))
    assert got["t0_s"] == pytest.approx(-lane.UI) and grid[-1] == pytest.approx(19 * lane.UI, abs=5e-12)
    # the kickback taken off, its part that follows the level too (8 mV peak to peak at 600 MHz, which the
    # difference of the two pins alone would leave in both responses)
    assert np.allclose(got["rise_v"], known_rise(grid), atol=1e-4)
    assert np.allclose(got["fall_v"], known_fall(grid), atol=1e-4)      # rise and fall not swapped
    assert got["kickback_pp_v"] == pytest.approx(8e-3, rel=0.01)
    assert got["v0_v"] == pytest.approx(V0) and got["v1_v"] == pytest.approx(V1)
    # the tail left at the window's end: the slow part's mean over the last UI (18 to 19 UI), 8.9 mV
    tail = SLOW_TAIL_V * np.exp(-(18.5 * lane.UI - 400e-12) / SLOW_TAU_S)
    assert got["tail_rise_v"] == pytest.approx(tail, abs=2e-5) and got["tail_fall_v"] == pytest.approx(tail, abs=2e-5)
    assert got["rise_fall_difference_v"] > 0.1
    assert got["strobe_rise_s"] == pytest.approx(2.1e-9, abs=1.5e-12)     # rise and fall not swapped
    assert got["strobe_fall_s"] == pytest.approx(2.3e-9, abs=1.5e-12)


def test_model_levels_from_the_steps_are_the_dc_levels():
    # The steps end 8.9 mV short of the DC swing (the slow tail, 12 mV exp(-t / 50 ns)). The bench finds the tail's
    # time constant, and the model built from its figures carries the tail on: 39 UI into a run of ones the node
    # still stands on the known tail (8.4 mV short at the instant 1 ns after launch, within 0.5 mV: the two known
    # edges differ, which the model's level map takes in), and after a long run it is at
    # the DC one level, after a long run of zeros at the DC zero level, within 1 mV (a pulse's cursors summed over
    # the same window would miss the one level by the 8.9 mV).
    up, down, timing = read_waves(2.1e-9, 2.3e-9)
    data = om.synthetic_case()
    data["read"] = pulse.read_figures(up, down, timing) | {"pdcal": 7, "pucal": 7, "legs": 4}
    assert data["read"]["tail_tau_s"] == pytest.approx(SLOW_TAU_S, rel=0.01)
    m = Model(data)
    bits = np.array([1] * 800 + [0] * 800)
    v = m.waveform_samples(bits, 1e-9)
    assert v[39] == pytest.approx(V1 - SLOW_TAIL_V * np.exp(-(39 * lane.UI + 1e-9 - 400e-12) / SLOW_TAU_S), abs=5e-4)
    assert abs(v[799] - V1) < 1e-3 and abs(v[1599] - V0) < 1e-3
    assert v[839] == pytest.approx(V0 + SLOW_TAIL_V * np.exp(-(39 * lane.UI + 1e-9 - 380e-12) / SLOW_TAU_S), abs=5e-4)
    assert m.waveform_samples(np.ones(64, dtype=int), 1e-9) == pytest.approx(V1, abs=1e-12)
    assert m.waveform_samples(np.zeros(64, dtype=int), 1e-9) == pytest.approx(V0, abs=1e-12)


@pytest.mark.parametrize("damage", ["not quiet", "still moving", "far from dc", "tail grows", "no operating point",
                                    "lost edges"])
def test_read_figures_refuse_an_unsettled_step_or_lost_edges(damage):
    up, down, timing = read_waves(2.1e-9, 2.3e-9)
    t = up["time"]
    if damage == "not quiet":           # the fall run's pin still on a tail of 3 mV when its edge comes
        down["v(dq0_rx)"] = down["v(dq0_rx)"] - 3e-3 * np.exp(-t / 20e-9)
    elif damage == "still moving":      # a ringing of 5 mV at 300 MHz that lasts the window
        up["v(dq0_rx)"] = up["v(dq0_rx)"] + 5e-3 * np.sin(2 * np.pi * 3e8 * t) * (t > lane.T0 + 8 * lane.UI)
    elif damage == "far from dc":       # a one level 60 mV above where the step ends (over 5 % of the swing)
        down["v(dq1_rx)"], down["v(dq0_rx)"] = down["v(dq1_rx)"] + 0.06, down["v(dq0_rx)"] + 0.06 * (t < lane.T0 + 8 * lane.UI)
    elif damage == "tail grows":        # from 10 UI after the edge the node sinks 1 mV a UI: no tail to carry on
        up["v(dq0_rx)"] = up["v(dq0_rx)"] - 1e-3 * np.maximum(0, (t - lane.T0 - 18 * lane.UI) / lane.UI)
    elif damage == "no operating point":
        up = {key: value[5:] for key, value in up.items()}
    elif damage == "lost edges":
        up["v(dqsd)"] = np.zeros_like(t)
    with pytest.raises(measure.MeasureError):
        pulse.read_figures(up, down, timing)


def test_step_benches_write_the_codes_and_legs_they_ran_at(monkeypatch, tmp_path):
    # read() and write() give their figures the driver's codes and legs of the lane codes they ran: unequal values,
    # so that a swapped pdcal / pucal or the other side's leg count is caught
    codes = lane.Codes(pdcal=3, pucal=11, dly=0, vref=30, write_legs=7, odt_legs=2)
    runs = []
    monkeypatch.setattr(pulse, "read_deck", lambda folder, c, direction: ("deck", ["p"], {"direction": direction}))
    monkeypatch.setattr(pulse, "write_deck", lambda folder, c: ("deck", ["p"], {}))
    monkeypatch.setattr(pulse, "_run", lambda folder, name, deck: runs.append(name))
    monkeypatch.setattr(pulse.measure, "read_wrdata", lambda path, probes: {"path": str(path)})
    given = []
    monkeypatch.setattr(pulse, "read_figures", lambda rise, fall, timing: given.append((rise, fall)) or {"t0_s": 0.0})
    monkeypatch.setattr(pulse, "write_figures", lambda wave, timing: {"t0_s": 0.0})
    got = pulse.read(tmp_path, codes)
    assert (got["pdcal"], got["pucal"], got["legs"]) == (3, 11, 2)
    # the two read runs go side by side, in either order; each run's waveform reaches its own argument
    assert sorted(runs) == ["pulse_read_fall", "pulse_read_rise"]
    (rise, fall), = given
    assert rise["path"].endswith("read_rise/read.txt") and fall["path"].endswith("read_fall/read.txt")
    got = pulse.write(tmp_path, codes)
    assert (got["pdcal"], got["pucal"], got["legs"]) == (3, 11, 7)
    assert runs[2:] == ["pulse_write"]


def test_matched_delays():
    launches = np.arange(20) * 1e-9
    assert pulse.matched_delays(launches + 0.3e-9, launches, "x")[0] == pytest.approx(0.3e-9)
    with pytest.raises(measure.MeasureError):          # a clock edge before the first launch
        pulse.matched_delays(np.concatenate(([-0.1e-9], launches + 0.3e-9)), launches, "x")
    with pytest.raises(measure.MeasureError):          # an edge lost halfway: the matched delays jump
        pulse.matched_delays(np.delete(launches + 0.3e-9, 10), launches, "x")
    with pytest.raises(measure.MeasureError):          # too few edges
        pulse.matched_delays(launches[:6] + 0.3e-9, launches, "x")


def write_waves(skew=10e-12, extra_fall=False):
    """The write bench's run with known responses: DQ0 up at ser4's Q, DQ1 down at ser4's QB `skew` later."""
    t = np.arange(0, 40e-9, 1e-12)
    t_r = lane.T0 + 14 * lane.UI
    def gate(start, end):   # 1.2 V from start to end, 20 ps linear edges centred there
        return 1.2 * (np.clip((t - start) / 20e-12 + 0.5, 0, 1) - np.clip((t - end) / 20e-12 + 0.5, 0, 1))
    d0 = gate(t_r, 60e-9) if not extra_fall else gate(t_r, t_r + lane.UI)
    d1 = 1.2 - gate(t_r + skew, 60e-9)
    return {"time": t, "v(dq0_d)": d0, "v(dq1_db)": d1, "v(dq0_dram)": V0 + known_rise(t - t_r),
            "v(dq1_dram)": V1 - known_fall(t - t_r)}


def test_write_figures_give_back_both_steps_on_dq0s_reference():
    got = pulse.write_figures(write_waves(), {"vdd": 1.2, "vddq": 1.2, "quiet_nibbles": 2})
    grid = got["t0_s"] + got["dt_s"] * np.arange(len(got["rise_v"]))
    assert np.allclose(got["rise_v"], known_rise(grid), atol=2e-4)
    assert np.allclose(got["fall_v"], known_fall(grid), atol=2e-4)
    assert got["v0_v"] == pytest.approx(V0) and got["v1_v"] == pytest.approx(V1)
    assert got["fall_skew_s"] == pytest.approx(10e-12, abs=1e-12)


@pytest.mark.parametrize("damage", ["late fall", "lone bit", "not quiet"])
def test_write_figures_refuse_a_slipped_stimulus(damage):
    wave = write_waves(skew=lane.UI if damage == "late fall" else 10e-12, extra_fall=damage == "lone bit")
    if damage == "not quiet":         # DQ1's pin starts 5 mV below its level and creeps up (not at its DC level)
        wave["v(dq1_dram)"] = wave["v(dq1_dram)"] - 5e-3 * np.exp(-wave["time"] / 30e-9)
    with pytest.raises(measure.MeasureError):
        pulse.write_figures(wave, {"vdd": 1.2, "vddq": 1.2, "quiet_nibbles": 2})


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
    legs = types.SimpleNamespace(measure=block("legs"))
    zq = types.SimpleNamespace(measure=block("zq"))
    rx = types.SimpleNamespace(vref=lambda f: case["vref"], slicer_offset=lambda f, seeds: calls.setdefault("seeds", seeds) and case["slicer"])
    dly = types.SimpleNamespace(measure=lambda f: case["dly"])

    def read(folder, codes):
        calls.setdefault("pulse_codes", []).append((codes.pdcal, codes.pucal, codes.dly))
        return case["read"]

    def write(folder, codes):
        calls.setdefault("write_runs", []).append((codes.pdcal, codes.pucal))
        return case["write"]

    pulse_part = types.SimpleNamespace(read=read, write=write)
    answers = iter(rtl_answers)
    rtl = types.SimpleNamespace(find_codes=lambda path, folder: next(answers), IDLE_READY_CLOCKS=18, VREF_EN_CLOCKS=1)
    # the idle deck: VREF from VDDQ (1.2 V) down to the trained code's level, tau 50 ns; 300 uW idle, 700 uW on
    def idle_measure(folder, vref_code, dly_code, width, pdcal, pucal):
        calls.setdefault("idle", []).append((vref_code, dly_code, width, pdcal, pucal))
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
    parts = {"char.legs": legs, "char.zq": zq, "char.rx": rx, "char.dly": dly, "char.pulse": pulse_part, "rtl": rtl, "lane": lane,
             "ron": ron, "char.idle": idle, "char": char, "measure": measure}
    monkeypatch.setattr(corner, "_part", lambda name: parts[name])


READ_DRIFT_S = -10e-12     # the stand-in lane's strobe: 10 ps early at its first edge, settling with 5 periods


def lane_stand_in(run):
    """A stand-in for ospod.lane (tests only): `run` gives the figures; a read run also writes its read.txt with the
    two waveforms that the idle exit's start reads: dqsd rising at the synthetic model's delay at the codes' delay
    code after each rising DQS_T (from bit 2), READ_DRIFT_S early at the first and settling, and a Vref 0.5 mV low
    at the start, settling with 20 ns."""
    def wrapped(folder, codes, plan=None, directions=()):
        found = run(folder, codes, plan, directions)
        if "read" in directions:
            folder = pathlib.Path(folder)
            folder.mkdir(parents=True, exist_ok=True)
            delay = Model(om.synthetic_case()).sample_times(codes.dly)[0]
            period, first = 2 * lane.UI, lane.T0 + 2 * lane.UI
            t = np.arange(0.0, 141e-9, 5e-12)
            j = np.arange(int(141e-9 / period) + 1)
            rises = first + j * period + delay + READ_DRIFT_S * np.exp(-j / 5)
            last = np.searchsorted(rises, t, side="right") - 1
            dqsd = np.where((last >= 0) & (t - rises[np.maximum(last, 0)] < period / 2), 1.2, 0.0)
            vref = 0.84 - 0.5e-3 * np.exp(-t / 20e-9)
            rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, vref, dqsd))
            (folder / "read.txt").write_text(f"time v(vref) v(dqsd)\n{rows}\n")
        return found
    return types.SimpleNamespace(Codes=lane.Codes, corner_table=lane.corner_table, UI=lane.UI, T0=lane.T0, run=wrapped)


def answer(pdcal, pucal, vref=33, dly=29, zq_fail=False, train_fail=False):
    return {"pdcal": pdcal, "pucal": pucal, "vref": vref, "dly": dly, "zq_fail": zq_fail, "train_fail": train_fail}


def model_stage(monkeypatch, tmp_path, capsys):
    """The sign-off stage `model` on stand-ins that answer the search's own codes: (calls, pd, pu, printed)."""
    calls = {}
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd, pu)], calls)
    assert corner.stage("model", tmp_path) == 0
    return calls, pd, pu, spice.values(capsys.readouterr().out)


def test_corner_model_stage_with_stand_ins(monkeypatch, tmp_path, capsys):
    calls, pd, pu, printed = model_stage(monkeypatch, tmp_path, capsys)
    assert printed["pdcal"] == pd and printed["vref_code"] == 33 and printed["dly_code"] == 29
    m = Model.load(tmp_path / "model" / "model.json")
    assert printed["pda_height_mv"] == pytest.approx(m.pda_eye(33, 29).height_v * 1e3, rel=1e-5)
    assert printed["budget_height_mv"] < printed["pda_height_mv"]
    assert printed["rj_sigma_ps"] == pytest.approx(om.RJ_SIGMA_S * 1e12)
    assert calls["pulse_codes"] == [(pd, pu, 0)]              # pulses at the search's codes, delay code 0
    assert len(calls["seeds"]) * 4 >= 16                       # sixteen slicers, as the slicer_offset row
    # idle: the deck at the trained codes; the logic's 18 clocks outlast the stand-in DAC's wake-up
    assert calls["idle"] == [(33, 29, 6, pd, pu)]          # the ZQ codes kept, as the registers hold them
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

    fake_lane = lane_stand_in(run)
    parts = {"lane": fake_lane}
    original = corner._part
    monkeypatch.setattr(corner, "_part", lambda name: parts.get(name) or original(name))
    assert corner.stage("lane", tmp_path) == 0
    printed = spice.values(capsys.readouterr().out)
    assert printed["pda_height_error_pct"] == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-4)
    assert printed["pda_width_error_pct"] == pytest.approx(25.0, rel=1e-4)
    # the signed errors beside them: the model's eye below the lane's in height (-9.09 %), above it in width (+25 %)
    assert printed["pda_height_signed_error_pct"] == pytest.approx(-100 * (1 - 1 / 1.1), rel=1e-4)
    assert printed["pda_width_signed_error_pct"] == pytest.approx(25.0, rel=1e-4)
    assert printed["pda_height_minus_lane_mv"] == pytest.approx(-0.1 * eye.height_v * 1e3, rel=1e-4)
    assert printed["pda_width_minus_lane_ui"] == pytest.approx(0.2 * eye.width_ui, rel=1e-4)
    # the idle exit with the first burst's start: the stand-in strobe's drift read back, the logic's 18 clocks bind,
    # and the start takes margin off
    assert printed["idle_exit_strobe_drift_ps"] == pytest.approx(READ_DRIFT_S * 1e12, abs=3)   # on a 5 ps grid
    assert printed["idle_exit_start_word_clocks"] == 18
    assert 0 < printed["idle_exit_margin_mv"] < printed["idle_exit_plain_margin_mv"]
    assert printed["idle_exit_kick_mv"] < 0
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
    fake_lane = lane_stand_in(lambda folder, codes, plan=None, directions=(): {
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
    fake_lane = lane_stand_in(lambda folder, codes, plan=None, directions=(): {"write_errors": 0})
    original = corner._part
    monkeypatch.setattr(corner, "_part", lambda name: fake_lane if name == "lane" else original(name))
    with pytest.raises(corner.CornerError, match="other codes"):
        corner.stage("lane", tmp_path)


def test_corner_lane_stage_with_a_closed_lane_eye_prints_and_leaves_the_ratio_out(monkeypatch, tmp_path, capsys):
    pd, pu = om.zq_codes(om.synthetic_case()["zq"], 1.2)
    stand_ins(monkeypatch, [answer(pd, pu)], {})
    run = lambda folder, codes, plan=None, directions=(): {"read_errors": 0, "read_eye_height_mv": -100.0,  # noqa: E731
                                                           "read_eye_width_ui": 0.0, "read_dq0_strobe_offset_ps": float("nan")}
    fake_lane = lane_stand_in(run)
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
    fake_lane = lane_stand_in(run)
    original = corner._part
    monkeypatch.setattr(corner, "_part", lambda name: fake_lane if name == "lane" else original(name))
    with pytest.raises(corner.CornerError):
        corner.stage("lane", tmp_path)


# ---------------------------------------------------------------- the pulses at the driver's codes in force


def flat_legs(data, pu_at, pd_at, rows=None):
    """Leg tables whose RON is the same at every VDQ: pu_at / pd_at {code: ohm}, 480 ohm at the other codes;
    rows: {code: (R at 0.2, 0.5, 0.8 VDDQ)} for the pull-up, to give one code a slope."""
    pu = [[480.0] * 16 for _ in range(3)]
    pd = [[480.0] * 16 for _ in range(3)]
    for code, ohm in pu_at.items():
        for row in pu:
            row[code] = ohm
    for code, ohm in pd_at.items():
        for row in pd:
            row[code] = ohm
    for code, values in (rows or {}).items():
        for row, ohm in zip(pu, values):
            row[code] = ohm
    data["legs"] = {"vq_frac": [0.2, 0.5, 0.8], "pd_ohm": pd, "pu_ohm": pu}
    return data


def coded(read_codes=(7, 7, 4), write_codes=(7, 7, 6), **legs):
    data = flat_legs(om.synthetic_case(), **legs)
    for section, (pd, pu, n) in (("read", read_codes), ("write", write_codes)):
        data[section].update(pdcal=pd, pucal=pu, legs=n)
    return Model(data)


def test_the_dram_ends_resistors_are_the_bench_models():
    text = (om.ROOT / "bench" / "dram.sp").read_text()
    assert f"Ron  SRC PIN {om.DRAM_DRIVE_OHM:g}" in text and f"Rtt  PIN VTT {om.DRAM_TERM_OHM:g}" in text


def test_read_zero_level_and_scale_on_flat_legs():
    # ODT: four legs of 240 ohm = 60 ohm against the DRAM's 40: 1.2 x 40 / 100 = 0.48 V (the measurement's codes);
    # at a code of 120 ohm legs (30 ohm): 1.2 x 40 / 70 = 0.6857 V, k = (1.2 - 0.6857) / 0.72 = 0.7143;
    # two legs at 240 ohm (120 ohm): 1.2 x 40 / 160 = 0.3 V, k = 0.9 / 0.72 = 1.25
    m = coded(pu_at={7: 240.0, 3: 120.0}, pd_at={7: 240.0})
    assert m.read_zero_v(7, 4) == pytest.approx(0.48, abs=1e-9)
    assert m.read_zero_v(3, 4) == pytest.approx(1.2 * 40 / 70, abs=1e-9)
    assert m.read_scale(7, 4) == pytest.approx(1.0)
    assert m.read_scale(3, 4) == pytest.approx((1.2 - 1.2 * 40 / 70) / 0.72)
    assert m.read_scale(7, 2) == pytest.approx(1.25)
    assert m.read_zero_v(7, 0) == 0.0                      # no termination: the DRAM's pull-down alone


def test_read_zero_level_solves_for_a_leg_that_moves_with_its_level():
    # the pull-up at code 7: 300 / 240 / 180 ohm at 0.2 / 0.5 / 0.8 VDDQ, linear: four legs R(x) = 75 - 50 (x - 0.2);
    # x = z / 1.2 = 40 / (125 - 50 x): 50 x^2 - 125 x + 40 = 0, x = (125 - sqrt(7625)) / 100 = 0.376795, z = 0.452154 V
    m = coded(pu_at={}, pd_at={7: 240.0}, rows={7: (300.0, 240.0, 180.0)})
    assert m.read_zero_v(7, 4) == pytest.approx(1.2 * (125 - math.sqrt(7625)) / 100, abs=1e-6)


def test_write_zero_level_follows_the_pull_down_alone():
    # six legs of 240 ohm = 40 ohm against the termination's 60: 1.2 x 40 / 100 = 0.48 V; legs of 120 ohm (20 ohm):
    # 1.2 x 20 / 80 = 0.3 V, k = 0.9 / 0.72 = 1.25; the pull-up's code moves nothing
    m = coded(pu_at={7: 240.0, 3: 120.0}, pd_at={7: 240.0, 3: 120.0})
    assert m.write_zero_v(7, 6) == pytest.approx(0.48, abs=1e-9)
    assert m.write_scale(3, 7, 6) == pytest.approx(1.25)
    assert m.write_scale(7, 3, 6) == pytest.approx(1.0)
    assert m.write_zero_v(7, 0) == pytest.approx(1.2)    # the driver off: no swing
    with pytest.raises(ModelError):
        m.write_scale(7, 16, 6)
    with pytest.raises(ModelError):
        m.read_scale(7, 8)


def test_at_codes_scales_the_swing_about_the_one_level():
    m = coded(pu_at={7: 240.0, 3: 120.0}, pd_at={7: 240.0, 3: 120.0})
    same = m.at_codes(7, 7, 6, 4)
    for path in ("read", "write"):
        a, b = getattr(same, path), getattr(m, path)
        assert np.array_equal(a.rise_v, b.rise_v) and np.array_equal(a.fall_v, b.fall_v)
        assert a.v0_v == pytest.approx(b.v0_v) and a.v1_v == b.v1_v
    moved = m.at_codes(3, 3, 6, 4)
    k_r, k_w = m.read_scale(3, 4), m.write_scale(3, 3, 6)
    assert k_r == pytest.approx((1.2 - 1.2 * 40 / 70) / 0.72) and k_w == pytest.approx(1.25)
    for path, k in (("read", k_r), ("write", k_w)):
        a, b = getattr(moved, path), getattr(m, path)
        assert np.allclose(a.rise_v, k * b.rise_v) and np.allclose(a.fall_v, k * b.fall_v)
        assert a.v0_v == pytest.approx(b.v1_v - k * (b.v1_v - b.v0_v)) and a.v1_v == b.v1_v
        assert a.swing_v == pytest.approx(k * b.swing_v) and a.tail_s == b.tail_s
        assert a.level_map_c == b.level_map_c                 # the levels s / (v1 - v0) unchanged: the same map
    assert (moved.read.pucal, moved.read.legs) == (3, 4) and (moved.write.pdcal, moved.write.legs) == (3, 6)
    assert m.read.pucal == 7                                # the model itself is left alone
    # the read's decisions move with the code: at Vref = the one level less 0.8 of the swing the measured model
    # decides every bit right at delay code 20, and the scaled-down swing (k 0.714: the zero level at v1 less 0.714
    # of the swing) leaves every zero above it, every bit a 1
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 16)
    level = m.read.v1_v - 0.8 * (m.read.v1_v - m.read.v0_v)
    code = int(np.argmin(np.abs(m.vref_v - level)))
    assert np.array_equal(m.slicer_bits(bits, code, 20), bits)
    assert moved.slicer_bits(bits, code, 20).all()


def test_at_codes_scales_every_stream_about_the_one_level_with_a_bent_level_map():
    # the module docstring: at the codes' k the node is v1 - k (v1 - v(t)) for every bit stream, with a level map
    # that is not the identity (a rise faster than the fall: c != 0) and a tail carried on beyond the grid
    data = base(positive_postcursor, fall_pulse=lambda t: 0.55 * trap(t) + 0.15 * trap(t - UI))
    data = flat_legs(data, pu_at={7: 240.0, 3: 120.0}, pd_at={7: 240.0})
    t = data["read"]["t0_s"] + DT * np.arange(len(data["read"]["rise_v"]))
    short = 0.01 * np.clip((t - 3 * UI) / (5 * UI), 0, 1)   # 10 mV left at the grid's end, carried on by a 20 ns tail
    for key in ("rise_v", "fall_v"):
        data["read"][key] = [float(x) for x in np.array(data["read"][key]) - short]
    data["read"]["tail_tau_s"] = 20e-9
    m = Model(data)
    assert abs(m.read.level_map_c) > 0.01
    k = m.read_scale(3, 4)
    moved = m.at_codes(7, 3, 6, 4)
    assert k == pytest.approx((1.2 - 1.2 * 40 / 70) / 0.72) and moved.read.level_map_c == m.read.level_map_c
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 1, 1, 0] * 3)
    for t_s in (0.3e-9, 0.7e-9, 1.1e-9):
        v = m.waveform_samples(bits, t_s)
        assert np.allclose(moved.waveform_samples(bits, t_s), m.read.v1_v - k * (m.read.v1_v - v), atol=1e-12)
    one, zero = m.worst_levels(np.array([0.4e-9, 0.8e-9]))
    one_k, zero_k = moved.worst_levels(np.array([0.4e-9, 0.8e-9]))
    v1 = m.read.v1_v
    assert np.allclose(one_k, v1 - k * (v1 - one)) and np.allclose(zero_k, v1 - k * (v1 - zero))


def test_at_codes_with_no_write_legs_leaves_the_write_node_at_its_one_level():
    m = coded(pu_at={7: 240.0}, pd_at={7: 240.0})
    off = m.at_codes(7, 7, 0, 4)
    assert m.write_scale(7, 7, 0) == 0.0 and off.write.swing_v == 0.0 and off.write.v0_v == m.write.v1_v
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 16)
    assert np.allclose(off.waveform_samples(bits, 1e-9, off.write), m.write.v1_v)
    assert off.write_bits(bits).all()                        # no swing: the receiver reads every bit as 1
    assert np.array_equal(off.slicer_bits(bits, 20, 10), m.slicer_bits(bits, 20, 10))   # the read untouched


def test_at_codes_takes_the_legs_in_force_from_another_model():
    m = coded(pu_at={7: 240.0}, pd_at={7: 240.0})
    drifted = coded(pu_at={7: 120.0}, pd_at={7: 120.0})
    assert m.read_scale(7, 4, legs=drifted) == pytest.approx((1.2 - 1.2 * 40 / 70) / 0.72)
    assert m.at_codes(7, 7, 6, 4, legs=drifted).write.v0_v == pytest.approx(m.write.v1_v - 1.25 * (m.write.v1_v - m.write.v0_v))


def test_pulse_codes_are_required_and_checked():
    for section in ("read", "write"):
        for field, bad in (("pdcal", 16), ("pucal", -1), ("legs", 0), ("legs", 8), ("pdcal", True)):
            data = om.synthetic_case()
            data[section][field] = bad
            with pytest.raises(ModelError, match=f"{section}.{field}"):
                Model(data)
            data = om.synthetic_case()
            del data[section][field]
            with pytest.raises(ModelError, match=field):
                Model(data)


def test_write_bits_on_a_known_pulse_and_a_swing_too_small():
    # a rectangular write pulse of 0.72 V over 0.5 .. 1.5 UI on 0.48 V (the sharp steps of a linear node): the receiver at VrefDQ 0.84 V decides each
    # bit right; with the pull-down's legs at 1200 ohm (200 ohm: 1.2 x 200 / 260 = 0.923 V, k = 0.385) every zero
    # stays above 0.84 V: every bit reads 1
    data = flat_legs(om.synthetic_case(), pu_at={}, pd_at={7: 240.0, 2: 1200.0})
    t = np.arange(-2 * UI, 8 * UI + DT / 2, DT)
    data["ui_s"] = UI
    step = [float(x) for x in linear_steps(lambda t: 0.72 * rect(t), t)]     # a sharp step of 0.72 V at 0.5 UI
    data["write"] = {"t0_s": -2 * UI, "dt_s": DT, "rise_v": step, "fall_v": step, "v0_v": 0.48, "v1_v": 1.2,
                     "tail_tau_s": 0.0, "pdcal": 7, "pucal": 7, "legs": 6}
    m = Model(data)
    assert 0.5 * UI < m.write_instant_s() < 1.5 * UI
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0] * 9)
    assert np.array_equal(m.write_bits(bits), bits)
    weak = m.at_codes(2, 7, 6, 4)
    assert m.write_scale(2, 7, 6) == pytest.approx((1.2 - 1.2 * 200 / 260) / 0.72)
    assert weak.write_bits(bits).all()
    assert not np.array_equal(m.write_bits(1 - bits), bits)


def test_write_eye_is_searched_over_the_bits_span_alone():
    # the write eye's best instant and opening over the lone bit's middle -/+ 2 UI equal a search over the responses'
    # whole span (the synthetic write settles inside its 14 UI grid), and with a slow tail (24 ns: its reach, 12
    # time constants, is about 290 ns) the search stays on those 4 UI (a whole-span grid at 1 ps took 16 GB)
    m = Model(om.synthetic_case())
    start, end = m.write.span_s
    t = np.arange(start, end, 0.5e-12)
    one, zero = m.worst_levels(t, m.write)
    assert m.write_pda()[0] == pytest.approx(float(np.max(one - zero)), abs=2e-5)
    assert m.write_instant_s() == pytest.approx(float(t[int(np.argmax(one - zero))]), abs=2e-12)
    data = om.synthetic_case()
    data["write"]["tail_tau_s"] = 24e-9
    slow = Model(data)
    assert slow.write.span_s[1] > 280e-9
    times = slow.bit_times(slow.write, 1e-12)
    assert len(times) == pytest.approx(4 * slow.ui_s / 1e-12, abs=2)
    assert times[0] == pytest.approx(slow.main_centre_s(slow.write) - 2 * slow.ui_s)
    assert slow.write_instant_s() == pytest.approx(m.write_instant_s(), abs=2e-12)




# ---------------------------------------------------------------- a model without the write path


def _read_only(reason="test: the read path alone"):
    data = om.synthetic_case()
    data["write"] = None
    data["write_omitted"] = reason
    return data


def test_a_read_only_model_serves_the_read_path_and_refuses_the_write_path():
    whole, ro = Model(om.synthetic_case()), Model(_read_only())
    assert ro.write is None and ro.write_omitted.startswith("test:")
    # the read path is the same model's
    assert ro.pda_eye(33, 20) == whole.pda_eye(33, 20)
    assert ro.at_codes(5, 6, 6, 4).write is None
    for call in (lambda m: m.write_pda(), lambda m: m.write_bits([0, 1, 1, 0]), lambda m: m.write_instant_s(),
                 lambda m: m.write_scale(5, 6, 6)):
        with pytest.raises(ModelError, match="without the write path"):
            call(ro)
        call(whole)                      # the whole model answers


@pytest.mark.parametrize("change", ["drop", "no_reason", "empty_reason", "both"])
def test_a_write_section_missing_or_null_without_a_reason_fails(change):
    data = om.synthetic_case()
    if change == "drop":
        del data["write"]
    elif change == "no_reason":
        data["write"] = None
    elif change == "empty_reason":
        data["write"], data["write_omitted"] = None, " "
    else:
        data["write_omitted"] = "a reason beside a write section"
    with pytest.raises(ModelError):
        Model(data)


def test_the_sign_off_stage_builds_the_read_only_model_and_the_case_the_whole(monkeypatch, tmp_path, capsys):
    calls, pd, pu, printed = model_stage(monkeypatch, tmp_path, capsys)
    assert "write_runs" not in calls                            # no write step bench under sign-off
    m = Model.load(tmp_path / "model" / "model.json")
    assert m.write is None and "no row rests on the write path" in m.write_omitted
    assert "write_pda_height_mv" not in printed and "read_rise_fall_difference_mv" in printed
    # the model-cases stage (`case`) builds the whole model: its write step bench runs once
    calls = {}
    stand_ins(monkeypatch, [answer(pd, pu)], calls)
    whole, _, _ = corner.build(tmp_path / "whole", lambda text: None, with_write=True)
    assert calls["write_runs"] == [(pd, pu)] and whole.write is not None
