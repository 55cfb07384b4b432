"""Tests of the quarter-phase select's bench (ospod.wlsel): its measurements on known waveforms (delays, spreads,
placement errors, the strobe against the DQ, the worst duty in both orders), missing or garbled input, the deck's
text. No simulation is run."""

import numpy as np
import pytest

from ospod import measure, wlsel

T = wlsel.TCK
VDD = 1.2
STEP = 1e-12


def delayed(t, first_rise, rise=0.0, fall=0.0, ramp=40e-12):
    """A 600 MHz clock of 50 % duty rising at first_rise + k T (k may be negative), its 50 % crossings moved by rise
    (rising edges) and fall (falling ones): linear ramps of `ramp`, so that the crossings interpolate exactly."""
    p = (t - first_rise - rise + T / 4) % T
    up = np.clip((p - T / 4) / ramp + 0.5, 0, 1)
    down = np.clip((p - 3 * T / 4 - (fall - rise)) / ramp + 0.5, 0, 1)
    return VDD * (up - down)


def phases(t):
    return {f"v(ck{p})": delayed(t, wlsel.T0 + p / 360 * T) for p in (0, 90, 180, 270)}


def wave(ph, dq=(200e-12, 210e-12), dqs=(200e-12, 210e-12), stop=wlsel.STOP_S):
    """One run's waveform at select PH: each instance's output its selected phase delayed by (rise, fall)."""
    t = np.arange(0, stop, STEP)
    w = {"time": t, **phases(t)}
    for name, (rise, fall) in (("dq", dq), ("dqs", dqs)):
        p = int(wlsel.PHASES[name][ph][2:])
        w[f"v(wck_{name})"] = delayed(t, wlsel.T0 + p / 360 * T, rise, fall)
    return w


def test_a_path_has_its_known_delays_duty_and_place():
    got = wlsel.judge(wave(1, dq=(200e-12, 215e-12), dqs=(190e-12, 185e-12)), VDD, 1)
    assert got["dq"]["rise_ps"] == pytest.approx(200.0, abs=0.1) and got["dq"]["fall_ps"] == pytest.approx(215.0, abs=0.1)
    assert got["dq"]["duty_ps"] == pytest.approx(+15.0, abs=0.1)               # fall later: the output high longer
    assert got["dqs"]["duty_ps"] == pytest.approx(-5.0, abs=0.1)
    # the DQ's PH 1 is CK90: its output rises 200 ps after T0 + T / 4
    assert got["dq"]["place_ps"] == pytest.approx(((wlsel.T0 + T / 4 + 200e-12) % T) * 1e12, abs=0.1)
    assert got["phase_place"]["ck180"] == pytest.approx(((wlsel.T0 + T / 2) % T) * 1e12, abs=0.1)


def runs_of(rises, falls, dqs_extra=0.0):
    return {ph: wlsel.judge(wave(ph, dq=(rises[ph], falls[ph]), dqs=(rises[ph] + dqs_extra, falls[ph])), VDD, ph)
            for ph in range(4)}


def test_spreads_and_placement_in_both_orders():
    rises = [200e-12, 204e-12, 199e-12, 201e-12]
    falls = [210e-12, 209e-12, 212e-12, 210e-12]
    for order in (rises, rises[::-1]):
        got = wlsel.paths(runs_of(order, falls))
        assert got["dq"]["rise_spread_ps"] == pytest.approx(5.0, abs=0.1)
        assert got["dq"]["fall_spread_ps"] == pytest.approx(3.0, abs=0.1)
        assert got["dq"]["place_spread_ps"] == pytest.approx(5.0, abs=0.1)     # rising placements against quarters
        errors = [e for e in got["dq"]["place_err_ps"]]
        assert errors[0] == 0.0 and errors[1] == pytest.approx((order[1] - order[0]) * 1e12, abs=0.1)
        assert got["dq_dqs_worst_ps"] == pytest.approx(0.0, abs=0.1)
        assert got["phase_move_ps"] == pytest.approx(0.0, abs=0.05)
    # the worst duty by magnitude, its sign kept, in both orders
    a = wlsel.paths(runs_of([200e-12] * 4, [195e-12, 203e-12, 200e-12, 200e-12]))
    b = wlsel.paths(runs_of([200e-12] * 4, [205e-12, 197e-12, 200e-12, 200e-12]))
    assert a["dq"]["duty_worst_ps"] == pytest.approx(-5.0, abs=0.1) and b["dq"]["duty_worst_ps"] == pytest.approx(+5.0, abs=0.1)


def test_the_strobe_against_the_dq_has_its_sign():
    late = wlsel.paths(runs_of([200e-12] * 4, [210e-12] * 4, dqs_extra=12e-12))
    assert late["dq_dqs_worst_ps"] == pytest.approx(+12.0, abs=0.1)          # the strobe's select slower: positive
    early = wlsel.paths(runs_of([200e-12] * 4, [210e-12] * 4, dqs_extra=-7e-12))
    assert early["dq_dqs_worst_ps"] == pytest.approx(-7.0, abs=0.1)


def test_missing_short_or_garbled_input_fails(tmp_path):
    w = wave(0)
    del w["v(wck_dqs)"]
    with pytest.raises(wlsel.WlSelError):
        wlsel.judge(w, VDD, 0)
    short = {k: v[: int(3.0e-9 / STEP)] for k, v in wave(0).items()}       # ends before a window of three clocks
    with pytest.raises(wlsel.WlSelError):
        wlsel.judge(short, VDD, 0)
    stuck = wave(0)
    stuck["v(wck_dq)"] = np.zeros_like(stuck["time"])                       # an output that does not follow
    with pytest.raises(wlsel.WlSelError):
        wlsel.judge(stuck, VDD, 0)
    with pytest.raises(wlsel.WlSelError):
        wlsel.paths({ph: wlsel.judge(wave(ph), VDD, ph) for ph in range(3)})
    (tmp_path / "wlsel_ph0.txt").write_text("time v(ck0)\n0 0\n1e-12 zz\n")
    with pytest.raises(measure.MeasureError):
        wlsel.read_run(tmp_path, "ph0", VDD, 0)
    with pytest.raises(measure.MeasureError):
        wlsel.read_run(tmp_path, "ph1", VDD, 1)                             # no file


def test_summary_statistics_and_a_missing_sample():
    base = wlsel.paths(runs_of([200e-12] * 4, [210e-12] * 4))
    one = wlsel.paths(runs_of([200e-12, 206e-12, 200e-12, 200e-12], [210e-12] * 4))
    got = wlsel.summary({1: base, 2: one}, [1, 2])
    st = got["dq.rise_spread_ps"]
    assert st["mean"] == pytest.approx(3.0, abs=0.1) and st["sigma"] == pytest.approx(6 / np.sqrt(2), abs=0.1)
    assert st["worst"] == pytest.approx(6.0, abs=0.1) and st["mean_3sigma"] == pytest.approx(3 + 18 / np.sqrt(2), abs=0.2)
    with pytest.raises(wlsel.WlSelError):
        wlsel.summary({1: base}, [1, 2])
    with pytest.raises(wlsel.WlSelError):
        wlsel.summary({1: base}, [1])


def test_deck_holds_two_selects_on_rotated_phases(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = wlsel.deck(tmp_path, "wl_sel")
    lines = text.splitlines()
    sel = {line.split()[0]: line.split() for line in lines if line.startswith("Xsel_")}
    assert sel["Xsel_dq"][1:5] == ["ck0", "ck90", "ck180", "ck270"] and sel["Xsel_dq"][-1] == "wl_sel"
    assert sel["Xsel_dqs"][1:5] == ["ck90", "ck180", "ck270", "ck0"] and sel["Xsel_dqs"][5:8] == ["s0", "s1", "wck_dqs"]
    assert "circuits/wl_sel.sp" in text and "Xload_dq wck_dq vdd_wl 0 wlsel_dly_in" in lines
    assert [line for line in lines if line.startswith("alterparam ph")] == [f"alterparam ph={p}" for p in (0, 1, 2, 3, 0, 0)]
    assert "alterparam ckon=0" in lines and "wlsel_quiet.txt" in text
    kit = wlsel.deck(tmp_path, "kit", quiet=False)
    assert "Xsel_dq wck_dq ck0 ck90 ck180 ck270 s0 s1 vdd_wl 0 sg13g2_mux4_1" in kit and "wl_sel.sp" not in kit
    assert "alterparam ckon=0" not in kit
    with pytest.raises(ValueError):
        wlsel.deck(tmp_path, "nokit")
