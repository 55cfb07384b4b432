"""Tests of ospod.char.dlycal (training's phase detector bench: its log, the changes, H, the model's side).

ngspice is not run: the logs are written here in the bench's own line format, and the bit tables are built
from an ideal line (OUT rising at phase + d0 + c x step, falling half a period plus a duty term later,
sampled at k x T/4), whose half UI is known. Each test has a known answer, a fault it must find, or a
garbled input that must raise.
"""

import math
import re

import pytest

from ospod import model as om
from ospod import rtl
from ospod.char import code_width, deck_body, dlycal
from ospod.char.dlycal import Change

T = dlycal.TCK_S


def ideal_bits(codes, step_s, phase_s, d0_s=1.5e-9, duty_s=0.0):
    """An ideal line's bits: OUT rises at t_r = phase + d0 + c step, falls at t_r + T/2 + duty; bit k is OUT at
    k T/4 (mod T)."""
    rows = []
    for c in range(codes):
        t_r = phase_s + d0_s + c * step_s
        high = (T / 2 + duty_s) % T
        rows.append(tuple(int((k * T / 4 - t_r) % T < high) for k in range(4)))
    return rows


def log_of(bits, rise_ps=None, fall_ps=None, clocks="140.4 140.3 140.4 140.3", extra=""):
    n = len(bits)
    rise_ps = rise_ps or [1500.0 + 14.5 * c for c in range(n)]
    fall_ps = fall_ps or [1511.0 + 14.5 * c for c in range(n)]
    lines = ["Circuit: dlycal_pd", "Doing analysis at TEMP = 27.000000"]
    for c, row in enumerate(bits):
        lines.append("dlycal code {} pd0 {} pd90 {} pd180 {} pd270 {}".format(c, *row))
        lines.append(f"dlycal out code {c} rise_ps {rise_ps[c]} fall_ps {fall_ps[c]}")
    if clocks is not None:
        lines.append("dlycal clocks ck0_ps {} ck90_ps {} ck180_ps {} ck270_ps {}".format(*clocks.split()))
    lines.append(extra)
    return "\n".join(lines) + "\n"


ASYM = [(1, 0, 0, 0), (1, 1, 0, 0), (0, 1, 0, 1), (0, 0, 1, 1)]   # every column and row different


# ---------------------------------------------------------------- parse


def test_parse_known_bits_in_order_of_the_columns_and_delays_in_seconds():
    got = dlycal.parse(log_of(ASYM), 2)
    assert got["codes"] == 4
    assert got["bits"] == ASYM                                   # pd0 first: a swapped column order fails
    assert got["rise_s"][0] == pytest.approx(1.5e-9, rel=1e-12)  # ps -> s
    assert got["fall_s"][3] == pytest.approx(1.5545e-9, rel=1e-12)
    assert got["clock_s"] == pytest.approx([140.4e-12, 140.3e-12, 140.4e-12, 140.3e-12])


def test_parse_lines_out_of_order_land_on_their_code():
    text = log_of(ASYM)
    lines = text.splitlines()
    code_lines = [l for l in lines if l.startswith("dlycal code")][::-1]
    others = [l for l in lines if not l.startswith("dlycal code")]
    got = dlycal.parse("\n".join(code_lines + others), 2)
    assert got["bits"] == ASYM


def test_parse_ngspice_number_style():
    text = log_of(ASYM).replace("dlycal code 1 pd0 1 pd90 1", "dlycal code 1.000 pd0 1.0 pd90 1")
    text = text.replace("rise_ps 1500.0 ", "rise_ps 1.5E+03 ")
    got = dlycal.parse(text, 2)
    assert got["bits"][1] == (1, 1, 0, 0)
    assert got["rise_s"][0] == pytest.approx(1.5e-9)


@pytest.mark.parametrize("bad, reason", [("-1", "logic level"), ("-2", "settling"), ("-3", "start"), ("2", "not 0 or 1"),
                                         ("0.5", "not an integer"), ("x", "unreadable")])
def test_parse_a_bit_that_is_not_0_or_1_raises(bad, reason):
    for k in range(4):        # in every column
        rows = [list(r) for r in ASYM]
        text = log_of(rows).replace(f"dlycal code 2 pd0 {rows[2][0]} pd90 {rows[2][1]} pd180 {rows[2][2]} pd270 {rows[2][3]}",
                                    "dlycal code 2 " + " ".join(f"{n} {bad if i == k else rows[2][i]}"
                                                                for i, n in enumerate(dlycal.NAMES)))
        with pytest.raises(dlycal.DlycalError, match=reason):
            dlycal.parse(text, 2)


def test_parse_missing_repeated_and_garbled_lines_raise():
    text = log_of(ASYM)
    with pytest.raises(dlycal.DlycalError, match="no line"):
        dlycal.parse(text.replace("dlycal code 1 pd0 1 pd90 1 pd180 0 pd270 0\n",
                                  "dlycal code 4 pd0 1 pd90 1 pd180 0 pd270 0\n"), 2)
    with pytest.raises(dlycal.DlycalError, match="twice"):
        dlycal.parse(text + "dlycal code 2 pd0 0 pd90 1 pd180 0 pd270 1\n", 2)
    with pytest.raises(dlycal.DlycalError, match="garbled"):
        dlycal.parse(text.replace("pd180 0 pd270 1", "pd180 0"), 2)          # a cut line
    with pytest.raises(dlycal.DlycalError, match="garbled"):
        dlycal.parse(text.replace("pd90 1 pd180 0 pd270 0", "pd180 1 pd90 0 pd270 0"), 2)   # columns swapped
    with pytest.raises(dlycal.DlycalError, match="garbled"):
        dlycal.parse(text + "dlycal something else\n", 2)
    with pytest.raises(dlycal.DlycalError, match="OUT delay"):
        dlycal.parse("\n".join(l for l in text.splitlines() if not l.startswith("dlycal out code 3 ")), 2)
    with pytest.raises(dlycal.DlycalError, match="twice"):
        dlycal.parse(text + "dlycal out code 0 rise_ps 1 fall_ps 1\n", 2)


def test_parse_failed_delay_or_clock_measurement_raises():
    with pytest.raises(dlycal.DlycalError, match="failed"):
        dlycal.parse(log_of(ASYM, rise_ps=[1500.0, -1e6, 1530.0, 1545.0]), 2)
    with pytest.raises(dlycal.DlycalError, match="failed"):
        dlycal.parse(log_of(ASYM, fall_ps=[1500.0, 1515.0, 1530.0, -1e6]), 2)
    with pytest.raises(dlycal.DlycalError, match="clock"):
        dlycal.parse(log_of(ASYM, clocks="140 -1e+06 140 140"), 2)
    with pytest.raises(dlycal.DlycalError, match="no clocks"):
        dlycal.parse(log_of(ASYM, clocks=None), 2)
    with pytest.raises(dlycal.DlycalError, match="twice"):
        dlycal.parse(log_of(ASYM, extra="dlycal clocks ck0_ps 1 ck90_ps 1 ck180_ps 1 ck270_ps 1"), 2)


def test_parse_a_count_that_is_not_a_power_of_two_or_not_the_width_raises():
    with pytest.raises(dlycal.DlycalError, match="power of two"):
        dlycal.parse(log_of(ideal_bits(48, 15e-12, 0.0)))
    with pytest.raises(dlycal.DlycalError, match="6-bit"):
        dlycal.parse(log_of(ideal_bits(32, 15e-12, 0.0)), 6)
    assert dlycal.parse(log_of(ideal_bits(32, 15e-12, 0.0)))["codes"] == 32
    with pytest.raises(dlycal.DlycalError, match="no code line"):
        dlycal.parse("Circuit: dlycal_pd\n")


# ---------------------------------------------------------------- changes and H


def test_changes_known_codes_quarters_and_directions():
    got = dlycal.changes(ASYM)
    assert got == [Change(1, 1, 1), Change(2, 0, 0), Change(2, 3, 1), Change(3, 1, 0), Change(3, 2, 1)]
    assert [c.edge for c in got] == ["fall", "rise", "fall", "rise", "fall"]    # new value 0: OUT's rising edge
    # reversed in code order, every change takes the other direction
    back = dlycal.changes(ASYM[::-1])
    assert sorted((c.quarter, c.new) for c in back) == sorted((c.quarter, 1 - c.new) for c in got)


@pytest.mark.parametrize("bad", [[(1, 0, 0)] * 4, [(1, 0, 0, 2)] * 4, [(1, 0, 0, 0)], "1000", [(True, 0, 0, 0)] * 2])
def test_changes_garbled_rows_raise(bad):
    with pytest.raises(ValueError):
        dlycal.changes(bad)


@pytest.mark.parametrize("phase_ps", [0.0, 123.0, 416.7, 777.0, 1300.0])
@pytest.mark.parametrize("duty_ps", [0.0, -28.0, 40.0])
def test_half_ui_of_an_ideal_line_is_a_quarter_period_over_the_step(phase_ps, duty_ps):
    """Step 14.5 ps: T/4 = 416.67 ps is 28.74 codes, so every kept distance is 28 or 29 (whole codes on
    either side of a crossing), H4 112 to 116, H2 56 to 58 and H 28 or 29."""
    bits = ideal_bits(64, 14.5e-12, phase_ps * 1e-12, duty_s=duty_ps * 1e-12)
    got = dlycal.half_ui(dlycal.changes(bits), 64)
    assert not got["fail"]
    assert all(g[2] in (28, 29) for g in got["gaps"])
    assert 2 <= len(got["gaps"]) <= 4                # the 913 ps range holds 2 or 3 crossings of each direction
    assert 112 <= got["h4"] <= 116 and got["h2"] in (56, 57, 58)
    assert got["h"] in (28, 29)
    assert all(g[0].new == g[1].new for g in got["gaps"])                      # same direction
    assert all(g[1].quarter == (g[0].quarter + 1) % 4 for g in got["gaps"])    # the quarter after


def test_half_ui_known_answer_and_swapped_column_order_fails():
    """An ideal line whose quarter period is 30.0 codes (step T/4 / 30), OUT rising at ck90's edge between
    codes 9 and 10: OUT's rising edge crosses pd90 at 10 and pd180 at 40, its falling edge pd270 at 10 and
    pd0 at 40 (a 50 % duty)."""
    step = T / 4 / 30.0
    bits = ideal_bits(64, step, phase_s=0.0, d0_s=T / 4 - 9.5 * step)
    found = dlycal.changes(bits)
    assert found == [Change(10, 1, 0), Change(10, 3, 1), Change(40, 0, 1), Change(40, 2, 0)]
    got = dlycal.half_ui(found, 64)
    assert (got["h4"], got["h2"], got["h"], got["fail"]) == (120, 60, 30, False)
    assert [(g[0], g[1], g[2]) for g in got["gaps"]] == [(Change(10, 3, 1), Change(40, 0, 1), 30),
                                                         (Change(10, 1, 0), Change(40, 2, 0), 30)]
    # the same bits with the columns in the other order: adjacency runs the other way and no distance is kept
    swapped = [row[::-1] for row in bits]
    assert dlycal.half_ui(dlycal.changes(swapped), 64)["fail"]


def test_half_ui_pairs_only_changes_of_one_direction():
    """pd0's rising-edge change at 10 pairs with pd90's rising-edge change at 40 (30 codes), not with pd90's
    falling-edge change at 20 (10 codes), whatever the order of the two directions."""
    seq = [Change(10, 0, 0), Change(20, 1, 1), Change(40, 1, 0)]
    got = dlycal.half_ui(seq, 64)
    assert got["h2"] == 60 and [g[2] for g in got["gaps"]] == [30]
    flipped = [Change(c.code, c.quarter, 1 - c.new) for c in seq]      # the same with the directions exchanged
    assert dlycal.half_ui(flipped, 64)["h2"] == 60
    mixed = [Change(10, 0, 0), Change(20, 1, 0), Change(40, 1, 1)]     # a direction read wrong on two changes
    assert dlycal.half_ui(mixed, 64)["h2"] == 20


def test_half_ui_one_distance_doubles_and_none_fails():
    one = [Change(10, 0, 0), Change(40, 1, 0)]
    assert dlycal.half_ui(one, 64) == {"h4": 120, "h2": 60, "h": 30, "gaps": [(one[0], one[1], 30)], "bounces": [],
                                       "fail": False}
    with pytest.raises(ValueError):                                   # out of the logic's order
        dlycal.half_ui([Change(10, 0, 0), Change(39, 1, 0), Change(20, 2, 1)], 64)
    none = [Change(10, 0, 0), Change(40, 2, 0)]                       # not adjacent quarters
    assert dlycal.half_ui(none, 64)["fail"] and dlycal.half_ui(none, 64)["h"] == 0
    assert dlycal.half_ui([], 64)["fail"]


def test_half_ui_every_distance_counts_and_rounds_in_both_orders():
    """Distances 29 and 30 in either order: H4 = round(4 x 59 / 2) = 118, H2 59, H 30. Distances 28, 28 and 31:
    H4 = round(4 x 87 / 3) = 116, H2 58, H 29 (the first two alone would give 28)."""
    a = [Change(10, 0, 0), Change(20, 3, 1), Change(39, 1, 0), Change(50, 0, 1)]
    b = [Change(10, 0, 0), Change(20, 3, 1), Change(40, 1, 0), Change(49, 0, 1)]
    for seq, gaps in ((a, [29, 30]), (b, [30, 29])):
        got = dlycal.half_ui(seq, 64)
        assert [g[2] for g in got["gaps"]] == gaps
        assert (got["h4"], got["h2"], got["h"]) == (118, 59, 30)
    three = [Change(2, 0, 0), Change(4, 2, 1), Change(30, 1, 0), Change(32, 3, 1), Change(63, 0, 1)]
    got = dlycal.half_ui(three, 64)
    assert [g[2] for g in got["gaps"]] == [28, 28, 31]
    assert (got["h4"], got["h2"], got["h"]) == (116, 58, 29)
    # 29, 30 and 30: 4 x 89 / 3 = 118.67 rounds up to 119
    got = dlycal.half_ui([Change(1, 0, 0), Change(5, 3, 1), Change(30, 1, 0), Change(35, 0, 1), Change(60, 2, 0)], 64)
    assert [g[2] for g in got["gaps"]] == [29, 30, 30]
    assert (got["h4"], got["h2"], got["h"]) == (119, 60, 30)


def test_half_ui_bounds_and_bounce():
    # distances below N/8 (8) or above N/2 (32) are not kept
    assert dlycal.half_ui([Change(10, 0, 0), Change(17, 1, 0)], 64)["fail"]
    assert dlycal.half_ui([Change(10, 0, 0), Change(43, 1, 0)], 64)["fail"]
    assert dlycal.half_ui([Change(10, 0, 0), Change(18, 1, 0)], 64)["h2"] == 16
    assert dlycal.half_ui([Change(10, 0, 0), Change(42, 1, 0)], 64)["h2"] == 64
    # a bounce: pd0 back and forth within N/8 codes keeps the first change; the distance runs from it
    seq = [Change(10, 0, 0), Change(11, 0, 1), Change(12, 0, 0), Change(40, 1, 0)]
    got = dlycal.half_ui(seq, 64)
    assert got["bounces"] == [Change(12, 0, 0)] and got["gaps"][0][2] == 30
    # the same second change 8 codes later is no bounce: the distance then runs from code 18
    later = [Change(10, 0, 0), Change(11, 0, 1), Change(18, 0, 0), Change(40, 1, 0)]
    assert dlycal.half_ui(later, 64)["gaps"][0][2] == 22
    with pytest.raises(ValueError):
        dlycal.half_ui(seq, 48)
    with pytest.raises(ValueError):
        dlycal.half_ui([Change(64, 0, 0)], 64)


def test_half_ui_agrees_with_the_logic_rule_of_ospod_rtl_on_many_tables():
    """ospod.rtl.dlycal is the logic bench's statement of ospod_train's rule; both readings must agree."""
    import random

    rng = random.Random(5)
    for trial in range(300):
        step = rng.uniform(11e-12, 20e-12)
        bits = ideal_bits(64, step, rng.uniform(0, T), d0_s=rng.uniform(1e-9, 3e-9), duty_s=rng.uniform(-60e-12, 60e-12))
        if trial % 3 == 0:                    # bounces: flip a bit next to a change
            rows = [list(r) for r in bits]
            for ch in dlycal.changes(bits)[:3]:
                if ch.code + 1 < 64:
                    rows[ch.code + 1][ch.quarter] ^= 1
            bits = [tuple(r) for r in rows]
        mine = dlycal.half_ui(dlycal.changes(bits), 64)
        theirs = rtl.dlycal(bits)
        assert (mine["h4"], mine["h2"], mine["h"], mine["fail"]) == \
            (theirs["h4"], theirs["h2"], theirs["h_codes"], theirs["fail"]), trial
        assert [g[2] for g in mine["gaps"]] == theirs["gaps"]


# ---------------------------------------------------------------- the model's side and pairing


def test_model_for_puts_the_bench_delays_in_the_sampling_instants():
    rise = [1.5e-9 + c * 14.5e-12 for c in range(64)]
    fall = [r - 20e-12 + c * 0.1e-12 for c, r in enumerate(rise)]     # OUT's fall 20 .. 13.7 ps early
    model = dlycal.model_for({"codes": 64, "rise_s": rise, "fall_s": fall}, "tt")
    assert model.sample_times(0) == pytest.approx((rise[0], fall[0]), abs=1e-18)
    assert model.sample_times(40) == pytest.approx((rise[40], fall[40]), abs=1e-18)
    # OUT rises at 1.5 ns + 40 x 14.5 ps = 2080 ps, i.e. 413.3 ps into the period: just before ck90 (416.7 ps)
    assert model.dlycal_bits(40, 0.0) == (0, 1, 1, 0)
    assert dlycal.predict(model, 0.0)[40] == (0, 1, 1, 0)
    # 1 ps later in phase, OUT rises after ck90's edge
    assert model.dlycal_bits(40, 4e-12) == (0, 0, 1, 0)


def test_model_for_a_missing_case_raises():
    with pytest.raises(om.ModelError):
        dlycal.model_for({"codes": 64, "rise_s": [1e-9] * 64, "fall_s": [1e-9] * 64}, "nokit")


def test_pair_matches_quarter_and_direction_in_order():
    bench = [Change(9, 1, 0), Change(20, 2, 1), Change(39, 2, 0)]
    model = [Change(10, 1, 0), Change(38, 2, 0), Change(22, 2, 1), Change(50, 3, 1)]
    got = dlycal.pair(bench, sorted(model, key=lambda c: (c.code, c.quarter)))
    assert got == [(Change(9, 1, 0), Change(10, 1, 0)), (Change(20, 2, 1), Change(22, 2, 1)),
                   (Change(39, 2, 0), Change(38, 2, 0)), (None, Change(50, 3, 1))]


def test_report_counts_the_shift_of_each_direction():
    step = T / 4 / 30.0
    bench = ideal_bits(64, step, 0.0, d0_s=T / 4 - 9.5 * step)
    model = ideal_bits(64, step, 2 * step, d0_s=T / 4 - 9.5 * step)   # the model 2 codes later in phase
    lines, mine, theirs, shifts = dlycal.report(bench, model, 64, "test")
    assert mine["h2"] == theirs["h2"] == 60
    assert shifts[0] and all(s == 2 for s in shifts[0])              # the bench's changes 2 codes after the model's
    assert shifts[1] and all(s == 2 for s in shifts[1])
    assert sum(" *" in l for l in lines) > 0


# ---------------------------------------------------------------- the deck


def test_deck_matches_the_line_and_the_parser():
    width = code_width("dqs_dly", "DLY")
    body = deck_body(dlycal.DECK)
    assert f"let ncodes = {2 ** width}" in body
    assert re.search(rf"(?m)^Vd{width - 1} DLY{width - 1} ", body) and not re.search(rf"(?m)^Vd{width} ", body)
    assert "circuits/dqs_dly.sp" not in body                   # sign-off supplies the cell
    assert len(re.findall(r"(?m)^\.param phase=0\s*$", body)) == 1
    # bit k is the flip-flop on ck(k x 90), D on OUT, read in the parser's column order
    for k, name in enumerate(dlycal.NAMES):
        assert re.search(rf"(?m)^X{name} {name}_q ck{90 * k} OUT VDD VDD VSS sg13g2_dfrbpq_1$", body), name
        assert re.search(rf"(?m)^Vck{90 * k} ck{90 * k}_sin VSS SIN\(.* \{{td{90 * k}\}} 0 -90\)$", body), name
    # the sampling crossings, in the same order: tck0 + k tck/4 + n tck
    assert "let tk = tck0_s + k*tck_s/4" in body
    for k, (t_var, q_var) in enumerate(zip("t0 t1 t2 t3".split(), "s0 s1 s2 s3".split())):
        assert f"alterparam td{90 * k} = $&{t_var}" in body and f"let {t_var} = cross[{k}] - tck_s/4" in body
        assert f"alterparam q{90 * k} = $&{q_var}" in body and f"let {q_var} = prev[{k}]" in body
        assert f"v(xpd{90 * k}.net5)={{vdd*q{90 * k}}}" in body
    assert "foreach node " + " ".join(f"{n}_q" for n in dlycal.NAMES) in body
    assert 'echo "dlycal code $&code pd0 $&p0 pd90 $&p1 pd180 $&p2 pd270 $&p3"' in body
    assert ".options method=trap reltol=1e-3" in body and "tran 10p " in body


def test_measure_refuses_a_phase_outside_one_period():
    with pytest.raises(ValueError):
        dlycal.measure("/nonexistent", phase_s=-1e-12)
    with pytest.raises(ValueError):
        dlycal.measure("/nonexistent", phase_s=T)


def test_sampling_brackets_known_instant_and_edge():
    """Flip-flops that take OUT 100 ps before their clock pin's crossing (which is 140 ps after the sine's),
    OUT rising at 1500 + 15 c ps and falling half a period less 10 ps later: each bracket holds -100 ps."""
    codes = 64
    rise = [1.5e-9 + 15e-12 * c for c in range(codes)]
    fall = [1.49e-9 + 15e-12 * c for c in range(codes)]            # OUT falls 10 ps early of half a period
    clock = [140e-12] * 4
    sample = [k * T / 4 + 140e-12 - 100e-12 for k in range(4)]     # each quarter's sampling instant
    bits = []
    for c in range(codes):
        t_r, t_f = rise[c], dlycal.UI_S + fall[c]
        bits.append(tuple(int((s - t_r) % T < (t_f - t_r) % T) for s in sample))
    found = dlycal.changes(bits)
    got = dlycal.sampling_brackets(found, rise, fall, clock, 0.0)
    assert len(got) == len(found) >= 4
    for ch, lo, hi in got:
        assert lo < -100e-12 <= hi and hi - lo == pytest.approx(15e-12)
    # the first change: pd0's OUT rising edge at code 14 (1500 + 15 x 14 = 1710 ps > T + 40 ps), bracket
    # 1695 - T - 140 .. 1710 - T - 140 ps
    ch, lo, hi = got[0]
    assert ch == Change(14, 0, 0)
    assert (lo, hi) == pytest.approx((1695e-12 - T - 140e-12, 1710e-12 - T - 140e-12))
    # read with rise and fall exchanged the brackets miss the instant
    wrong = dlycal.sampling_brackets([Change(c.code, c.quarter, 1 - c.new) for c in found], rise, fall, clock, 0.0)
    assert not all(lo < -100e-12 <= hi for _, lo, hi in wrong)


def test_common_instants_and_the_model_with_them():
    a = [(Change(14, 0, 0), -118e-12, -104e-12), (Change(43, 1, 0), -108e-12, -93e-12),
         (Change(16, 2, 1), -76e-12, -62e-12), (Change(44, 3, 1), -81e-12, -67e-12)]
    got = dlycal.common_instants(a)
    assert got[0] == pytest.approx((-108e-12, -104e-12)) and got[1] == pytest.approx((-76e-12, -67e-12))
    b = [(Change(7, 3, 0), -67e-12, -52e-12), (Change(36, 0, 0), -87e-12, -73e-12)]     # no overlap
    assert dlycal.common_instants(b) == {0: None}
    # a model asked with a sampling instant 3 steps before the clock edge sees every change 3 codes earlier
    step = T / 4 / 30.0
    rise = [T / 4 - 9.5 * step + c * step for c in range(64)]
    model = dlycal.model_for({"codes": 64, "rise_s": rise, "fall_s": rise}, "tt")
    plain = dlycal.changes(dlycal.predict(model, 0.0))
    early = dlycal.model_changes_at(model, 0.0, {0: -3 * step, 1: -3 * step})
    assert [c.code for c in early] == [c.code - 3 for c in plain]
    only_rise = dlycal.model_changes_at(model, 0.0, {0: -3 * step})
    assert only_rise and all(c.new == 0 for c in only_rise)


def test_the_kit_flip_flop_q_follows_net5():
    """The deck sets each flip-flop's state on its slave node net5: the kit cell must drive Q from it through
    net1 (two inverters)."""
    from ospod import spice
    text = spice.STDCELL.read_text()
    cell = text[text.index(".subckt sg13g2_dfrbpq_1 "):]
    cell = cell[:cell.index(".ends")]
    assert re.search(r"(?m)^XN14 net1 net5 VSS VSS sg13_lv_nmos", cell) and re.search(r"(?m)^XP14 net1 net5 VDD VDD", cell)
    assert re.search(r"(?m)^XN15 Q net1 VSS VSS sg13_lv_nmos", cell) and re.search(r"(?m)^XP15 Q net1 VDD VDD", cell)
