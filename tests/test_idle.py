"""Idle and its exit: the transistor deck's parser (ospod.char.idle), the model's error-free band and word count
(Model.vref_band, Model.idle_exit_word_clocks), the periodic calibration's drift (ospod.rtl.drifted)."""

import math

import numpy as np
import pytest

from ospod import model as om
from ospod import rtl, spice
from ospod.char import idle

SYN = om.Model.load(om.SYNTHETIC)
CODES = om.best_codes(SYN)


def _codes():
    vref, dly = CODES[0], CODES[1]
    return vref, dly


def wave(amplitude, tau, end=800e-9, step=0.5e-9):
    t = np.arange(0.0, end + step / 2, step)
    return t, 0.8 + amplitude * np.exp(-t / tau)


def expected_clocks(amplitude, tau, lo, hi, centre, enable=1, word=16 * SYN.ui_s):
    """The first whole word after the last instant outside (lo, hi), by the exponential's own inverse."""
    edge = hi - centre if amplitude > 0 else centre - lo
    t_out = tau * math.log(abs(amplitude) / edge)
    return math.ceil((t_out + enable * word) / word)


# ---------------------------------------------------------------- the model


def test_vref_band_holds_the_trained_vref_and_narrows_with_jitter():
    vref, dly = _codes()
    lo, hi = SYN.vref_band(vref, dly)
    assert lo < SYN.vref(vref) < hi
    lo2, hi2 = SYN.vref_band(vref, dly, dj_pp_s=3 * om.DJ_PP_S)
    assert lo2 > lo and hi2 < hi
    with pytest.raises(om.ModelError, match="no threshold"):
        SYN.vref_band(vref, dly, dj_pp_s=2 * SYN.ui_s)


@pytest.mark.parametrize("amplitude", [0.35, -0.4])          # from above (a DAC off at VDDQ) and from below
def test_idle_exit_counts_the_first_word_inside_the_band(amplitude):
    vref, dly = _codes()
    lo, hi = SYN.vref_band(vref, dly)
    t, v = wave(amplitude, 50e-9)
    got = SYN.idle_exit_word_clocks(t, v, vref, dly, ready_clocks=2, enable_clocks=1)
    want = expected_clocks(amplitude, 50e-9, lo, hi, SYN.vref(vref))
    assert got["vref_clocks"] == want and got["word_clocks"] == want
    # twice the time constant: later by about tau * ln(A / edge) / T_w words
    slow = SYN.idle_exit_word_clocks(*wave(amplitude, 100e-9), vref, dly, ready_clocks=2, enable_clocks=1)
    assert slow["vref_clocks"] == expected_clocks(amplitude, 100e-9, lo, hi, SYN.vref(vref)) > want
    # the enable one edge later moves the count by one
    later = SYN.idle_exit_word_clocks(t, v, vref, dly, ready_clocks=2, enable_clocks=2)
    assert later["vref_clocks"] == want + 1


def test_idle_exit_takes_the_later_of_the_logic_and_the_vref():
    vref, dly = _codes()
    t, v = wave(0.35, 50e-9)
    quick = SYN.idle_exit_word_clocks(t, v, vref, dly, ready_clocks=2, enable_clocks=1)
    slow_logic = SYN.idle_exit_word_clocks(t, v, vref, dly, ready_clocks=30, enable_clocks=1)
    assert quick["word_clocks"] == quick["vref_clocks"] < 30
    assert slow_logic["word_clocks"] == 30 and slow_logic["vref_clocks"] == quick["vref_clocks"]


def test_idle_exit_already_inside_the_band_counts_from_the_enable():
    vref, dly = _codes()
    t, v = wave(0.001, 50e-9)
    got = SYN.idle_exit_word_clocks(t, v, vref, dly, ready_clocks=0, enable_clocks=1)
    assert got["vref_clocks"] == 1


def test_idle_exit_refuses_a_bad_waveform():
    vref, dly = _codes()
    lo, hi = SYN.vref_band(vref, dly)
    t, v = wave(0.35, 50e-9)
    with pytest.raises(om.ModelError, match="still moves"):            # bench too short to settle
        SYN.idle_exit_word_clocks(*wave(0.35, 400e-9, end=300e-9), vref, dly, 2, 1)
    # a jump out of the band one sample before the end: not settled, refused
    spike = v.copy()
    spike[-1] = v[-2]
    spike[-2] = v[-2] + 2 * (hi - lo)
    with pytest.raises(om.ModelError, match="still moves"):
        SYN.idle_exit_word_clocks(t, spike, vref, dly, 2, 1)
    with pytest.raises(om.ModelError, match="increasing times"):
        SYN.idle_exit_word_clocks(t + 1e-9, v, vref, dly, 2, 1)
    with pytest.raises(om.ModelError, match="increasing times"):
        SYN.idle_exit_word_clocks(t[::-1], v, vref, dly, 2, 1)
    # eight delay codes early the band narrows (the instants nearer the eye's edge): Vref code 0 (0.48 VDDQ) lies
    # below it there, so no exit can be error-free
    assert SYN.vref(0) < SYN.vref_band(0, dly - 8)[0]
    with pytest.raises(om.ModelError, match="outside the error-free band"):
        SYN.idle_exit_word_clocks(t, v, 0, dly - 8, 2, 1)


# ---------------------------------------------------------------- the deck's parser

LOG = "\n".join(["idle_vdd_a = -2.0e-04", "idle_vddq_a = -6.0e-05", "on_vdd_a = -5.0e-04", "on_vddq_a = -1.0e-04"])


def _wave_text(end=idle.T_END_S):
    t = np.arange(0.0, end + 1e-12, 1e-9)
    v = np.where(t < idle.T_EXIT_S, 1.2, 0.83 + 0.37 * np.exp(-(t - idle.T_EXIT_S) / 50e-9))
    return "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v))


def test_idle_parse_known_answer():
    out = idle.parse(LOG, _wave_text(), 1.2, 1.1)
    assert out["idle_vdd_a"] == pytest.approx(2e-4) and out["on_vddq_a"] == pytest.approx(1e-4)
    assert out["idle_w"] == pytest.approx(1.2 * 2e-4 + 1.1 * 6e-5)
    assert out["on_w"] == pytest.approx(1.2 * 5e-4 + 1.1 * 1e-4)
    assert out["t_s"][0] == pytest.approx(0.0, abs=1e-12)
    assert out["vref_v"][0] == pytest.approx(1.2, abs=1e-3)       # the enable's instant: still at VDDQ


def test_idle_parse_refuses_missing_and_garbled_input():
    with pytest.raises(spice.SimulationError, match="on_vddq_a"):
        idle.parse(LOG.replace("on_vddq_a = -1.0e-04", ""), _wave_text(), 1.2, 1.2)
    with pytest.raises(spice.SimulationError, match="unreadable"):
        idle.parse(LOG, _wave_text() + "\n1.0e-6 abc", 1.2, 1.2)
    with pytest.raises(spice.SimulationError, match="not over"):
        idle.parse(LOG, _wave_text(end=idle.T_END_S / 2), 1.2, 1.2)
    with pytest.raises(spice.SimulationError):
        idle.parse(LOG + "\nmeas tran on_vdd_a avg i(vvdd) failed!", _wave_text(), 1.2, 1.2)


def test_idle_body_ties_the_codes_bit_by_bit():
    text = idle.body(0b100101, 0b000011, 6, 0b0101, 0b1100)
    assert "VVC0 vc0 0 {vdd * 1}" in text and "VVC1 vc1 0 {vdd * 0}" in text and "VVC5 vc5 0 {vdd * 1}" in text
    assert "VDC1 dc1 0 {vdd * 1}" in text and "VDC2 dc2 0 {vdd * 0}" in text
    # the ZQ replica keeps the calibrated codes (PUCAL before PDCAL in its ports), disabled (PHASE, SWAP, EN low)
    assert "VPD0 pd0 0 {vdd * 1}" in text and "VPD1 pd1 0 {vdd * 0}" in text and "VPU2 pu2 0 {vdd * 1}" in text
    line = next(l for l in text.splitlines() if l.startswith("XZQ "))
    assert line.split()[1:14] == ["zq", "zm", "pu0", "pu1", "pu2", "pu3", "pd0", "pd1", "pd2", "pd3", "lo", "lo", "lo"]
    assert "XZQPAD zq zqrx vddq 0 pad_esd" in text and "RZQ zq vddq 240" in text
    with pytest.raises(ValueError):
        idle.body(64, 0, 6, 0, 0)
    with pytest.raises(ValueError):
        idle.body(0, 0, 6, 16, 0)


# ---------------------------------------------------------------- the periodic calibration's drift


def test_drifted_scales_the_replica_and_leg_tables_only():
    data = SYN.data
    out = rtl.drifted(data, 0.9)
    assert out["zq"]["pd_ohm"] == pytest.approx([0.9 * r for r in data["zq"]["pd_ohm"]])
    assert out["zq"]["pu_ohm"] == pytest.approx([0.9 * r for r in data["zq"]["pu_ohm"]])
    for key in ("pd_ohm", "pu_ohm"):
        for row, orig in zip(out["legs"][key], data["legs"][key]):
            assert row == pytest.approx([0.9 * r for r in orig])
    assert out["zq"]["rzq_ohm"] == data["zq"]["rzq_ohm"] and out["read"] == data["read"] and out["write"] == data["write"]
    assert data["zq"]["pd_ohm"][0] != out["zq"]["pd_ohm"][0]          # the original is left alone


@pytest.mark.parametrize("temp, low, high, cools_first", [(95.0, 1 - 0.08, 1.0, True), (0.0, 1.0, 1.08, False),
                                                          (27.0, 1 - 27 * 0.08 / 95, 1 + 68 * 0.08 / 95, True)])
def test_pzq_drift_spans_the_range_in_small_steps(temp, low, high, cools_first):
    f = rtl.pzq_drift(temp)
    assert f[0] == 1.0 and f[-1] == pytest.approx(1.0)
    assert min(f) == pytest.approx(low) and max(f) == pytest.approx(high)
    assert np.abs(np.diff(f)).max() <= rtl.PZQ_STEP + 1e-12
    # the nearer end first: cooling from 95 and 27 degC, warming from 0 degC
    assert (f[1] < 1) == cools_first
    with pytest.raises(rtl.RtlError):
        rtl.pzq_drift(120.0)


# ---------------------------------------------------------------- the exit with the first burst's start


def _start(shift_s=0.0, kick_v=0.0, span=100e-9):
    times = np.linspace(0.0, span, 41)
    return (times, np.full(41, shift_s)), (times, np.full(41, kick_v))


def test_idle_exit_start_with_nothing_at_the_start_is_the_plain_count():
    vref, dly = _codes()
    t, v = wave(0.35, 50e-9)
    drift, kick = _start()
    got = SYN.idle_exit_start(t, v, vref, dly, 2, 1, drift, kick)
    base = SYN.idle_exit_word_clocks(t, v, vref, dly, 2, 1)
    assert got["word_clocks"] == base["word_clocks"] == got["base_word_clocks"]
    assert got["margin_v"] == pytest.approx(got["plain_margin_v"], abs=1e-12) and got["margin_v"] > 0


@pytest.mark.parametrize("delta", [2e-3, 5e-3])
def test_idle_exit_start_a_kick_takes_its_size_off_the_nearer_edge(delta):
    """A Vref moved by delta over the first word: one of the two signs takes delta off the margin (the nearer edge's
    side), the other at most gives delta back."""
    vref, dly = _codes()
    t, v = wave(0.001, 50e-9)
    got = {}
    for sign in (1, -1):
        drift, kick = _start(kick_v=sign * delta)
        got[sign] = SYN.idle_exit_start(t, v, vref, dly, 2, 1, drift, kick)
    plain = got[1]["plain_margin_v"]
    assert min(got[1]["margin_v"], got[-1]["margin_v"]) == pytest.approx(plain - delta, abs=2e-5)
    assert max(got[1]["margin_v"], got[-1]["margin_v"]) <= plain + delta + 2e-5
    assert got[-1]["worst_kick_v"] == pytest.approx(-delta)


def test_idle_exit_start_takes_the_strobe_shift_with_its_sign():
    """On the synthetic model the Vref band is widest about 150 ps after the trained delay's instants: 300 ps either
    way narrows it, and 20 ps early narrows it where 20 ps late widens it (a shift taken with the wrong sign, or by
    its size alone, fails one of these)."""
    vref, dly = _codes()
    t, v = wave(0.001, 50e-9)
    margin = {}
    for shift in (-300e-12, -20e-12, 20e-12, 300e-12):
        drift, kick = _start(shift_s=shift)
        got = SYN.idle_exit_start(t, v, vref, dly, 2, 1, drift, kick)
        margin[shift] = got["margin_v"]
        assert got["worst_shift_s"] == pytest.approx(shift)
    plain = got["plain_margin_v"]
    assert margin[-300e-12] < plain / 2 and margin[300e-12] < plain / 2
    assert margin[-20e-12] < plain < margin[20e-12]


def test_idle_exit_start_a_kick_past_the_band_moves_the_count():
    vref, dly = _codes()
    lo, hi = SYN.vref_band(vref, dly)
    t, v = wave(0.001, 50e-9)
    drift, kick = _start(kick_v=-(hi - lo), span=60e-9)          # out of the band for 60 ns from the gate
    got = SYN.idle_exit_start(t, v, vref, dly, 2, 1, drift, kick)
    word = 16 * SYN.ui_s
    assert got["base_word_clocks"] == 2 and got["word_clocks"] == math.ceil((2 * word + 60e-9) / word)


def test_idle_exit_start_refuses_bad_start_waveforms():
    vref, dly = _codes()
    t, v = wave(0.35, 50e-9)
    drift, kick = _start()
    with pytest.raises(om.ModelError, match="drift"):
        SYN.idle_exit_start(t, v, vref, dly, 2, 1, (drift[0][::-1], drift[1]), kick)
    with pytest.raises(om.ModelError, match="kick"):
        SYN.idle_exit_start(t, v, vref, dly, 2, 1, drift, (kick[0], kick[1][:-1]))
    with pytest.raises(om.ModelError, match="kick"):
        SYN.idle_exit_start(t, v, vref, dly, 2, 1, drift, None)
    with pytest.raises(om.ModelError, match="drift"):
        SYN.idle_exit_start(t, v, vref, dly, 2, 1, (drift[0], np.full(41, np.nan)), kick)
