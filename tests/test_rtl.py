"""Tests of the logic bench's own reference computations and of its runner's refusals (ospod.rtl).

The bench itself (python -m ospod.rtl bench) simulates the RTL; these tests check, on small known inputs,
what it compares the RTL with: the code the four-try ZQ search must give, whether a point passes, the window
rule, the delay-line calibration's H4 and the centring rule, the line's own half UI where the calibration
measured it, the code nearest the eye centre, the alignment select of a case, and that a missing or garbled
input is an error, never a pass.
"""

import itertools
import json

import numpy as np
import pytest

from ospod import prbs, rtl


# ---------------------------------------------------------------- ZQ: the four-try search's code


def table(k):
    """A comparator table that answers 1 (above target) below code k and 0 from k on."""
    return [1] * k + [0] * (16 - k)


def test_crossing_code_is_the_last_code_above_target():
    assert rtl.crossing_code(table(7)) == (6, False)
    assert rtl.crossing_code(table(12)) == (11, False)
    assert rtl.crossing_code(table(2)) == (1, False)


def test_crossing_code_clips_at_both_ends():
    assert rtl.crossing_code(table(0)) == (0, True)      # never 1: an open ZQ resistor (or a crossing below 0)
    assert rtl.crossing_code(table(16)) == (15, True)    # always 1: ZQ shorted to VDDQ (or a crossing beyond 15)
    assert rtl.crossing_code(table(1)) == (0, True)      # code 0 is the last above: the search cannot tell


def test_four_try_search_lands_on_the_crossing_for_every_monotone_table():
    for k in range(17):
        answers = table(k)
        assert rtl.four_try_search(lambda c: answers[c]) == rtl.crossing_code(answers)[0]


def test_four_try_search_with_the_sense_swapped_misses():
    answers = table(7)
    swapped = rtl.four_try_search(lambda c: 1 - answers[c])
    assert swapped != rtl.crossing_code(answers)[0]


def test_crossing_code_refuses_garbled_tables():
    with pytest.raises(ValueError):
        rtl.crossing_code([1, 0, 1] + [0] * 13)          # not monotone
    with pytest.raises(ValueError):
        rtl.crossing_code(table(7)[:15])                  # 15 answers
    with pytest.raises(ValueError):
        rtl.crossing_code([2] + [0] * 15)


class FakeModel:
    """zq_cmp from made-up replica resistances, on the sense of the interfaces page."""

    def __init__(self, pd_ohm, pu_ohm, rzq=240.0):
        self.pd, self.pu, self.rzq = pd_ohm, pu_ohm, rzq

    def zq_cmp(self, phase, pdcal, pucal, swap):
        # the comparator's own offset as a resistance: +3 ohm on the target with SWAP 0, -3 ohm with SWAP 1
        shift = 3.0 if swap == 0 else -3.0
        if phase == 0:
            return int(self.pd[pdcal] > self.rzq + shift)
        return int(self.pu[pucal] > self.pd[pdcal] + shift)


def test_expected_zq_pull_up_is_against_the_pull_down_code():
    pd = [400 - 13 * c for c in range(16)]               # against 243 (SWAP 0) and 237 (SWAP 1): code 12 (244)
    pu = [420 - 12 * c for c in range(16)]               # against pd(12) = 244: 247 (SWAP 0): 14 (252); 241: 14
    exp = rtl.expected_zq(FakeModel(pd, pu))
    assert exp == {"pdcal": 12, "pucal": 14, "pd_ab": (12, 12), "pu_ab": (14, 14), "pd_fail": False, "pu_fail": False,
                   "reason": ""}


def test_expected_zq_takes_the_code_between_the_two_orders():
    pd = [290 - 5 * c for c in range(16)]                # 243 (SWAP 0): c <= 9 (245): 9; 237: c <= 10 (240): 10
    pu = [300 - 5 * c for c in range(16)]                # against pd(10) = 240: 243 (SWAP 0): 11 (245); 237: 12 (240)
    exp = rtl.expected_zq(FakeModel(pd, pu))
    assert exp["pd_ab"] == (9, 10) and exp["pdcal"] == 10           # (9 + 10 + 1) >> 1: a half rounded up
    assert exp["pu_ab"] == (11, 12) and exp["pucal"] == 12


def test_expected_zq_open_resistor_fails_on_the_pull_down():
    pd = [400 - 15 * c for c in range(16)]
    exp = rtl.expected_zq(FakeModel(pd, pd, rzq=1e12))
    assert exp["pd_fail"] and exp["pd_ab"] == (0, 0) and exp["pucal"] is None and exp["reason"] == "end"


def test_expected_zq_fails_a_side_whose_code_between_is_15():
    pd = [300 - 4 * c for c in range(16)]                # 243: 14; 237: 15: the code between 15, the pull-down fails
    exp = rtl.expected_zq(FakeModel(pd, pd))
    assert exp["pd_ab"] == (14, 15) and exp["pd_fail"] and exp["pucal"] is None and exp["reason"] == "end"


def test_expected_zq_keeps_one_order_at_an_end():
    pd = [300 - 5 * c for c in range(16)]                # 243: 11 (245); 237: 12 (240)
    pu = [330 - 5 * c for c in range(16)]                # against pd(12) = 240: 243: 15 (255), 237: 15: both at 15
    exp = rtl.expected_zq(FakeModel(pd, pu))
    assert exp["pd_ab"] == (11, 12) and exp["pdcal"] == 12 and exp["pu_ab"] == (15, 15) and exp["pu_fail"]
    # a pull-up whose SWAP 0 order clips at 15 while SWAP 1 does not: kept, the code between taken as usual
    pu = [315 - 5 * c for c in range(16)]                # 243: 14 (245)... 15 is 240 < 243: 14; 237: 15 (240)
    exp = rtl.expected_zq(FakeModel(pd, pu))
    assert exp["pu_ab"] == (14, 15) and exp["pu_fail"] and exp["pucal"] == 15    # 14 and 15: the code 15, a fail
    pu = [320 - 6 * c for c in range(16)]                # 243: 12 (248); 237: 13 (242)... 14 is 236: 13
    exp = rtl.expected_zq(FakeModel(pd, pu))
    assert exp["pu_ab"] == (12, 13) and not exp["pu_fail"]


def test_zq_side_rule():
    from ospod.model import ZQ_APART_CODES, zq_side
    assert ZQ_APART_CODES == 8
    assert zq_side(11, 15) == (13, "")                   # one order at 15, the other not: kept
    assert zq_side(0, 3) == (2, "")                      # one at 0: kept
    assert zq_side(0, 1) == (1, "")
    assert zq_side(15, 15) == (15, "end") and zq_side(0, 0) == (0, "end") and zq_side(14, 15) == (15, "end")
    assert zq_side(13, 15) == (14, "")
    assert zq_side(3, 11) == (7, "") and zq_side(11, 3) == (7, "")           # 8 apart: the bound's edge
    assert zq_side(3, 12) == (8, "apart") and zq_side(12, 3) == (8, "apart")  # 9 apart
    assert zq_side(0, 15) == (8, "apart") and zq_side(0, 15, bound=False) == (8, "")
    for bad in ((16, 3), (-1, 3), (3, 1.5), (True, 3)):
        with pytest.raises(ValueError):
            zq_side(*bad)


# ---------------------------------------------------------------- ZQ: the short calibration's rule


def crossing(k):
    """answer(c) = 1 below k: the last code above the target is k - 1."""
    return lambda c: int(c < k)


@pytest.mark.parametrize("kept, k, want", [
    (7, 8, (7, "", [8, 7])),              # stays: 0 at c + 1, 1 at c
    (7, 9, (8, "", [8, 9])),              # up: 1 at c + 1, 0 at c + 2
    (7, 7, (6, "", [8, 7, 6])),           # down: 0 at c + 1 and c, 1 at c - 1
    (7, 10, (None, "flat", [8, 9])),      # two up: 1 at both tries
    (7, 6, (None, "flat", [8, 7, 6])),    # two down: 0 at every try
    (7, 0, (None, "flat", [8, 7, 6])),    # an open ZQ: 0 everywhere
    (7, 16, (None, "flat", [8, 9])),      # a shorted ZQ: 1 everywhere
    (14, 16, (15, "", [15])),             # 15 still above: the order steps to 15 (its crossing at or beyond it)
    (13, 15, (14, "", [14, 15])),         # up to 14
    (13, 16, (None, "flat", [14, 15])),   # two up, to 15: more than one step
    (1, 1, (0, "", [2, 1])),              # 1 below its target: the order steps to 0
    (2, 2, (1, "", [3, 2, 1])),           # down to 1
    (15, 16, (15, "", [15])),             # at 15, still above: stays (no c + 1)
    (15, 15, (14, "", [15, 14])),         # at 15, down one
    (15, 14, (None, "flat", [15, 14])),   # at 15, two down
    (15, 0, (None, "flat", [15, 14])),    # at 15, an open ZQ
    (0, 1, (0, "", [1])),                 # at 0, 1 below: stays
    (0, 0, (0, "", [1])),                 # at 0, an open ZQ: stays (the other order tells)
    (0, 2, (1, "", [1, 2])),              # at 0, up one
    (0, 16, (None, "flat", [1, 2])),      # at 0, a shorted ZQ
])
def test_short_step_known_answers(kept, k, want):
    assert rtl.short_step(crossing(k), kept) == want


def test_short_step_refuses_a_kept_code_outside_the_range():
    for kept in (-1, 16, 2.5):
        with pytest.raises(ValueError):
            rtl.short_step(crossing(8), kept)


def test_expected_short_steps_each_order_and_the_pull_up_against_the_new_pull_down():
    pd = [290 - 5 * c for c in range(16)]                # orders 9 / 10 (see above), pull-down 10
    pu = [300 - 5 * c for c in range(16)]                # orders 11 / 12 against 240
    m = FakeModel(pd, pu)
    kept = {"pd_ab": (9, 10), "pu_ab": (11, 12)}
    assert rtl.expected_short(m, kept) == {"ok": True, "pdcal": 10, "pucal": 12, "pd_ab": (9, 10), "pu_ab": (11, 12),
                                           "side": "", "reason": "", "tries": 8}
    # every order one code low: each steps up by one (two tries each)
    up = rtl.expected_short(m, {"pd_ab": (8, 9), "pu_ab": (10, 11)})
    assert up["ok"] and up["pd_ab"] == (9, 10) and up["pu_ab"] == (11, 12) and up["tries"] == 8
    # two codes low: the first order that cannot step by one fails the side, nothing is returned
    far = rtl.expected_short(m, {"pd_ab": (7, 10), "pu_ab": (11, 12)})
    assert not far["ok"] and far["side"] == "pd" and far["reason"] == "flat" and far["pdcal"] is None
    opened = rtl.expected_short(FakeModel(pd, pu, rzq=1e12), kept)
    assert not opened["ok"] and opened["side"] == "pd" and opened["reason"] == "flat" and opened["tries"] == 3


def test_expected_short_fails_only_on_the_side_code_at_an_end():
    pd = [290 - 5 * c for c in range(16)]                # orders 9 / 10, pull-down 10
    pu = [300 - 5 * c for c in range(16)]                # orders 11 / 12
    m = FakeModel(pd, pu)
    # one order kept at 15 (its crossing at or beyond it) while the other is not: a success, the order stays
    at = rtl.expected_short(m, {"pd_ab": (9, 10), "pu_ab": (15, 12)})
    assert not at["ok"] and at["reason"] == "flat"       # 0 at 15 and at 14: the crossing two codes away
    high = FakeModel(pd, [320 - 5 * c for c in range(16)])    # pull-up: 243 -> 15 (245), 237 -> 15 (245)
    one = rtl.expected_short(high, {"pd_ab": (9, 10), "pu_ab": (15, 13)})
    assert not one["ok"] and one["side"] == "pu" and one["reason"] == "flat"   # 13: 1 at 14 and 15
    one = rtl.expected_short(high, {"pd_ab": (9, 10), "pu_ab": (15, 14)})
    assert not one["ok"] and one["reason"] == "end"      # both to 15: the code between 15
    mid = FakeModel(pd, [310 - 5 * c for c in range(16)])     # 243 -> 13 (245); 237 -> 14 (240)
    ok = rtl.expected_short(mid, {"pd_ab": (9, 10), "pu_ab": (14, 15)})
    assert ok["ok"] and ok["pu_ab"] == (13, 14) and ok["pucal"] == 14 and ok["tries"] == 4 + 3 + 2


def test_offset_moved_keeps_the_mean_and_moves_the_two_states_apart():
    data = json.loads((rtl.CASES_DIR / "model_tt.json").read_text())
    t0, t1, sigma = (data["zq"][k] for k in ("cmp_offset_v", "cmp_offset_swap_v", "cmp_sigma_v"))
    up = rtl.offset_moved(data, 3)["zq"]
    assert up["cmp_offset_v"] == pytest.approx(t0 + 3 * sigma) and up["cmp_offset_swap_v"] == pytest.approx(t1 - 3 * sigma)
    down = rtl.offset_moved(data, -3)["zq"]
    assert down["cmp_offset_v"] == pytest.approx(t0 - 3 * sigma) and down["cmp_offset_swap_v"] == pytest.approx(t1 + 3 * sigma)
    free = rtl.offset_moved(data, None)["zq"]
    assert free["cmp_offset_v"] == free["cmp_offset_swap_v"] == pytest.approx((t0 + t1) / 2)
    assert data["zq"]["cmp_offset_v"] == t0                       # the original is left alone


def test_cmp_table_holds_both_swap_states():
    from ospod.model import Model
    data = json.loads((rtl.CASES_DIR / "model_synthetic.json").read_text())
    model = Model(rtl.offset_moved(data, 3))
    table = rtl.cmp_table(model)
    for swap, phase, pd, pu in ((0, 0, 3, 9), (1, 0, 9, 3), (0, 1, 7, 2), (1, 1, 7, 12)):
        assert (table >> (swap * 512 + phase * 256 + pd * 16 + pu)) & 1 == model.zq_cmp(phase, pd, pu, swap)
    assert table >> 1024 == 0
    # the two states differ somewhere (the moved offset), so a table of one state would not do
    assert any(model.zq_cmp(0, c, 0, 0) != model.zq_cmp(0, c, 0, 1) for c in range(16))


# ---------------------------------------------------------------- a point passes


def test_prbs7_period_and_its_shifts_pass():
    assert rtl.is_prbs7_period(rtl.PERIOD)
    assert rtl.is_prbs7_period(np.roll(rtl.PERIOD, 5))
    assert rtl.is_prbs7_period(np.roll(rtl.PERIOD, -64))


def test_dead_or_wrong_streams_fail():
    assert not rtl.is_prbs7_period(np.zeros(127, dtype=int))      # a slicer that never fires
    assert not rtl.is_prbs7_period(np.ones(127, dtype=int))
    flipped = rtl.PERIOD.copy()
    flipped[40] ^= 1
    assert not rtl.is_prbs7_period(flipped)
    assert not rtl.is_prbs7_period(rtl.PERIOD[::-1])             # bit order reversed
    with pytest.raises(ValueError):
        rtl.is_prbs7_period(rtl.PERIOD[:126])


# ---------------------------------------------------------------- the window rule


def flags(text):
    return [c == "x" for c in text]


def test_window_prefers_an_inner_run_over_a_longer_clipped_one():
    #                 0123456789
    assert rtl.window(flags("xxxxx.xxx.")) == (6, 3, 7, False)
    assert rtl.window(flags(".xxx.xxxxx")) == (1, 3, 2, False)


def test_window_takes_the_longest_inner_run_whichever_comes_first():
    assert rtl.window(flags(".xx.xxxx..")) == (4, 4, 5, False)
    assert rtl.window(flags(".xxxx.xx..")) == (1, 4, 2, False)


def test_window_ties_keep_the_lowest_run():
    assert rtl.window(flags(".xxx..xxx.")) == (1, 3, 2, False)


def test_window_clipped_when_every_run_touches_an_end():
    assert rtl.window(flags("xxx....xx.")[:9]) == (0, 3, 1, True)
    assert rtl.window(flags("x......xxx")) == (7, 3, 8, True)


def test_window_an_inner_run_wins_even_if_shorter():
    assert rtl.window(flags("..x....xxx")) == (2, 1, 2, False)


def test_window_of_the_whole_range():
    assert rtl.window([True] * 64) == (0, 64, 31, True)
    assert rtl.window([True] * 32) == (0, 32, 15, True)


def test_window_none_when_nothing_passes():
    assert rtl.window([False] * 32) is None
    with pytest.raises(ValueError):
        rtl.window([True])


# ---------------------------------------------------------------- the delay-line calibration


def rows_from(changes, start=(1, 1, 0, 0), n=64):
    """Phase-detector rows from a start value and (code, bit) toggles."""
    rows, bits = [], list(start)
    for c in range(n):
        for code, k in changes:
            if code == c:
                bits[k] ^= 1
        rows.append(tuple(bits))
    return rows


def test_dlycal_takes_same_direction_changes_of_adjacent_quarters():
    # pd0 -> 0 at 5, pd3 -> 1 at 25, pd1 -> 0 at 27 (after pd0 -> 0: 22), pd0 -> 1 at 44 (after pd3 -> 1: 19)
    cal = rtl.dlycal(rows_from([(5, 0), (25, 3), (27, 1), (44, 0)]))
    assert cal == {"h4": 82, "h2": 41, "h_codes": 21, "gaps": [22, 19], "spans": [(5, 27, 0), (25, 44, 1)],
                   "changes": 4, "fail": False}
    # the same distances the other way round (19 first): the same H4
    cal = rtl.dlycal(rows_from([(5, 0), (24, 1), (27, 3), (49, 0)]))
    assert cal["gaps"] == [19, 22] and cal["h4"] == 82 and cal["h2"] == 41 and cal["h_codes"] == 21


def test_dlycal_every_distance_counts_in_a_mean_rounded_to_a_quarter_code():
    cal = rtl.dlycal(rows_from([(5, 0), (27, 1)]))                     # one distance: H4 = 4 x 22
    assert (cal["h4"], cal["h2"], cal["h_codes"]) == (88, 44, 22)
    cal = rtl.dlycal(rows_from([(5, 0), (27, 1), (50, 2), (10, 3), (33, 0)], start=(1, 1, 1, 0)))
    # in code order: pd0 -> 0 at 5, pd3 -> 1 at 10, pd1 -> 0 at 27 (22 after pd0), pd0 -> 1 at 33 (23 after pd3),
    # pd2 -> 0 at 50 (23 after pd1): 4 x 68 / 3 = 90.67 -> 91, H2 45.5 -> 46, H 22.75 -> 23
    assert cal["gaps"] == [22, 23, 23] and (cal["h4"], cal["h2"], cal["h_codes"]) == (91, 46, 23)
    # four distances 20, 24, 24, 24: 92 (the first two alone would give 88)
    cal = rtl.dlycal(rows_from([(5, 0), (7, 2), (25, 1), (31, 3), (49, 2), (55, 0)]))
    assert cal["gaps"] == [20, 24, 24, 24] and (cal["h4"], cal["h2"], cal["h_codes"]) == (92, 46, 23)
    # 22 and 23 (n = 2): 90 exactly; 22, 22, 23 (n = 3): 89.33 -> 89, H2 44.5 -> 45, H 22.25 -> 22
    assert rtl.dlycal(rows_from([(5, 0), (10, 3), (27, 1), (33, 0)], start=(1, 1, 1, 0)))["h4"] == 90
    cal = rtl.dlycal(rows_from([(5, 0), (10, 3), (27, 1), (32, 0), (50, 2)], start=(1, 1, 1, 0)))
    assert cal["gaps"] == [22, 22, 23] and (cal["h4"], cal["h2"], cal["h_codes"]) == (89, 45, 22)


def test_dlycal_a_sum_of_one_direction_is_its_last_change_less_its_first():
    """The distances of one direction follow one another: their sum is a span, whatever the changes between."""
    a = rtl.dlycal(rows_from([(5, 0), (25, 1), (49, 2)], start=(1, 1, 1, 0)))       # 20 + 24
    b = rtl.dlycal(rows_from([(5, 0), (29, 1), (49, 2)], start=(1, 1, 1, 0)))       # 24 + 20
    assert a["gaps"] == [20, 24] and b["gaps"] == [24, 20] and a["h4"] == b["h4"] == 88


def test_dlycal_refuses_opposite_directions_non_adjacent_quarters_and_out_of_range_distances():
    assert rtl.dlycal(rows_from([(5, 0), (27, 3)], start=(1, 1, 0, 1)))["fail"]   # pd0 -> 0, pd3 -> 0: not k + 1
    assert rtl.dlycal(rows_from([(5, 0), (27, 1)], start=(1, 0, 0, 0)))["fail"]   # pd0 -> 0, pd1 -> 1: opposite
    assert rtl.dlycal(rows_from([(5, 0), (12, 1)]))["fail"]        # 7 codes: under N/8 = 8
    assert not rtl.dlycal(rows_from([(5, 0), (13, 1)]))["fail"]    # 8 codes: kept
    assert rtl.dlycal(rows_from([(5, 0), (38, 1)]))["fail"]        # 33 codes: over N/2 = 32
    assert rtl.dlycal(rows_from([(5, 0), (37, 1)]))["h2"] == 64    # 32 codes: kept
    assert rtl.dlycal(rows_from([(5, 0), (37, 1)]))["h4"] == 128   # the largest H4: 4 N/2
    assert rtl.dlycal(rows_from([(60, 3), (2, 0)], start=(1, 0, 0, 1)))["fail"]   # pd0 after pd3 but below it


def test_dlycal_wraps_the_quarters_and_keeps_the_first_of_a_bounce():
    assert rtl.dlycal(rows_from([(3, 3), (25, 0)], start=(1, 1, 0, 1)))["h2"] == 44    # pd3 -> 0 then pd0 -> 0
    # pd0 bounces at 5, 6, 7 (-> 0, -> 1, -> 0); pd1 -> 0 at 27: 22 from the first change
    cal = rtl.dlycal(rows_from([(5, 0), (6, 0), (7, 0), (27, 1)]))
    assert cal["h2"] == 44 and cal["changes"] == 3                # the bounce back to 0 at 7 is not a change


def test_dlycal_fails_on_a_stuck_detector_and_refuses_garbled_rows():
    assert rtl.dlycal([(0, 1, 1, 0)] * 64) == {"h4": 0, "h2": 0, "h_codes": 0, "gaps": [], "spans": [],
                                              "changes": 0, "fail": True}
    with pytest.raises(ValueError):
        rtl.dlycal([(0, 1, 1)] * 64)
    with pytest.raises(ValueError):
        rtl.dlycal([(0, 1, 2, 0)] * 64)
    with pytest.raises(ValueError):
        rtl.dlycal([(0, 1, 1, 0)] * 48)
    with pytest.raises(ValueError):
        rtl.dlycal([(0, 1, 1, 0)] * 8)


# ---------------------------------------------------------------- the centring rule


def fl(text):
    return [c == "x" for c in text]


def test_round_quarters_takes_the_nearest_and_a_tie_to_the_even_code():
    # y / 4 for y = 0 .. 15: 0, .25, .5, .75, 1, 1.25, 1.5, 1.75, 2, 2.25, 2.5, 2.75, 3, 3.25, 3.5, 3.75
    assert [rtl.round_quarters(y) for y in range(16)] == [0, 0, 0, 1, 1, 1, 2, 2, 2, 2, 2, 3, 3, 3, 4, 4]
    assert [rtl.round_quarters(y) for y in (-1, -2, -3, -6, -10)] == [0, 0, -1, -2, -2]


def test_centre_of_an_inner_window_as_before():
    passes = fl("...." + "x" * 20 + "." * 40)
    assert rtl.centre(passes, 100) == (13, 4, 23, "window")


def test_centre_by_a_failing_run_plus_or_minus_h():
    ok = [True] * 64
    low = ok.copy()
    low[8:13] = [False] * 5                                            # failing 8..12
    assert rtl.centre(low, 88) == (32, 8, 12, "failing")              # (40 + 88) / 4; - H < 0
    high = ok.copy()
    high[50:55] = [False] * 5                                          # 50..54
    assert rtl.centre(high, 88) == (30, 50, 54, "failing")            # + H = 74 > 63; (208 - 88) / 4
    a = ok.copy()
    a[28:32] = [False] * 4                                             # 28..31: + H 51.5 -> 52 (41 off the middle),
    assert rtl.centre(a, 88) == (52, 28, 31, "failing")               # - H 7.5 -> 8 (47)
    b = ok.copy()
    b[32:36] = [False] * 4                                             # 32..35: + H 55.5 -> 56 (49), - H 11.5 -> 12 (39)
    assert rtl.centre(b, 88) == (12, 32, 35, "failing")
    tie = ok.copy()
    tie[30:34] = [False] * 4                                           # 30..33, H4 82: + H 52 and - H 11, both 41 off
    assert rtl.centre(tie, 82) == (52, 30, 33, "failing")


def test_centre_of_a_failing_run_is_half_way_between_its_ends():
    """lo .. hi fail and lo - 1, hi + 1 pass: the run's edges are within half a code of lo - 1/2 and hi + 1/2,
    its centre (lo + hi) / 2; one code more at either end moves the centre by half a code."""
    ok = [True] * 64
    for lo, hi, code in ((8, 12, 32), (8, 13, 32), (9, 13, 33), (9, 14, 34), (7, 12, 32)):
        run = ok.copy()
        run[lo:hi + 1] = [False] * (hi + 1 - lo)
        assert rtl.centre(run, 88)[0] == code, (lo, hi)                # (lo + hi) / 2 + 22, a tie to the even code


def test_centre_rounds_once_from_quarter_codes():
    ok = [True] * 64
    run = ok.copy()
    run[8:13] = [False] * 5                                            # (lo + hi) / 2 = 10
    assert [rtl.centre(run, h4)[0] for h4 in (88, 89, 90, 91, 92)] == [32, 32, 32, 33, 33]
    # 10 + 22.25 -> 32, 10 + 22.5 -> 32 (a tie: even), 10 + 22.75 -> 33
    assert rtl.centre(run, 82) == (30, 8, 12, "failing")              # 10 + 20.5 = 30.5: the even code 30
    run = ok.copy()
    run[9:13] = [False] * 4                                            # 9..12: 10.5 + 22 = 32.5: 32
    assert rtl.centre(run, 88)[0] == 32
    run = ok.copy()
    run[10:14] = [False] * 4                                           # 10..13: 11.5 + 22 = 33.5: 34
    assert rtl.centre(run, 88)[0] == 34


def test_centre_at_the_range_ends():
    ok = [True] * 64
    run = ok.copy()
    run[31:34] = [False] * 3                                           # 31..33, H4 128 (the largest): + H 64 is
    assert rtl.centre(run, 128) == (0, 31, 33, "failing")             # past 63, - H (128 - 128) / 4 = 0
    run = ok.copy()
    run[31:33] = [False] * 2                                           # 31..32: + H 63.5 -> 64 (even) is past 63,
    assert rtl.centre(run, 128) == (0, 31, 32, "failing")             # - H -0.5 -> 0 (even) is in the range
    run = ok.copy()
    run[30:33] = [False] * 3                                           # 30..32, H4 127: - H -0.75 -> -1 is out,
    assert rtl.centre(run, 127) == (63, 30, 32, "failing")            # + H 62.75 -> 63 in


def test_two_failing_runs_hold_an_inner_window_between_them():
    ok = [True] * 64
    ok[5:8] = [False] * 3
    ok[20:26] = [False] * 6
    assert rtl.centre(ok, 88) == (13, 8, 19, "window")


def test_centre_clipped_without_h_or_a_whole_failing_run():
    passes = fl("x" * 10 + "...." + "x" * 50)
    assert rtl.centre(passes, None) == (38, 14, 63, "clipped")        # the calibration failed
    assert rtl.centre(passes, 88)[3] == "failing"
    edge = fl("x" * 56 + "." * 8)                                      # the failing run touches code 63
    assert rtl.centre(edge, 88) == (27, 0, 55, "clipped")
    assert rtl.centre([True] * 64, 88) == (31, 0, 63, "clipped")
    assert rtl.centre([False] * 64, 88) is None


def test_training_on_a_pass_function():
    def passes(v, d):
        return 20 <= v <= 45 and not 8 <= d <= 12
    got = rtl.training(passes, 64, 33, 88)
    assert got == {"d1": 32, "vref": 32, "dly": 32, "vref_window": [20, 45], "dly_window": [8, 12],
                   "clipped_vref": False, "mode": "failing"}
    assert rtl.training(lambda v, d: False, 64, 33, 88) is None


# ---------------------------------------------------------------- the line's half UI and the eye's centre


class LineModel:
    """A delay line's rise and fall tables (s) and a UI, as Model has them, and a made-up eye: the strobe's
    offset from the eye centre (left_s - right_s) / 2 grows by step_s a code from 0 at centre (a code)."""

    def __init__(self, rise, fall, ui=1e-9, centre=None, step_s=15e-12, width_s=800e-12):
        self.dly_rise_s, self.dly_fall_s, self.ui_s = rise, fall, ui
        self.dly_codes = len(rise)
        self.centre, self.step_s, self.width_s = centre, step_s, width_s

    def pda_eye(self, vref_code, dly_code):
        import types
        if not 0 <= dly_code < self.dly_codes:
            raise ValueError("code outside the line")
        off = (dly_code - self.centre) * self.step_s
        return types.SimpleNamespace(left_s=self.width_s / 2 + off, right_s=self.width_s / 2 - off)


def test_half_ui_spans_on_lines_of_known_steps():
    rise = [1e-9 + 20e-12 * c for c in range(64)]                     # 20 ps: half a UI (500 ps) is 25 codes
    fall = [1e-9 + 10e-12 * c for c in range(64)]                     # 10 ps: 50 codes
    m = LineModel(rise, fall)
    assert rtl.half_ui_spans(m, [(5, 30, 0)]) == pytest.approx(25.0)
    assert rtl.half_ui_spans(m, [(5, 30, 1)]) == pytest.approx(50.0)            # the falling edge's table
    assert rtl.half_ui_spans(m, [(5, 30, 0), (6, 31, 1)]) == pytest.approx(37.5)
    # a line whose step doubles at code 32: 10 ps below, 20 ps above; over 10.5 .. 50.5: 215 + 370 = 585 ps
    bent = [1e-9 + (10e-12 * c if c <= 32 else 320e-12 + 20e-12 * (c - 32)) for c in range(64)]
    assert rtl.half_ui_spans(LineModel(bent, bent), [(11, 51, 0)]) == pytest.approx(500e-12 * 40 / 585e-12)


def test_half_ui_spans_refuses_no_span_and_spans_off_the_line():
    rise = [1e-9 + 20e-12 * c for c in range(64)]
    m = LineModel(rise, rise)
    with pytest.raises(ValueError):
        rtl.half_ui_spans(m, [])
    with pytest.raises(ValueError):
        rtl.half_ui_spans(m, [(0, 25, 0)])
    with pytest.raises(ValueError):
        rtl.half_ui_spans(m, [(40, 64, 0)])
    with pytest.raises(ValueError):
        rtl.half_ui_spans(LineModel([1e-9] * 64, [1e-9] * 64), [(5, 30, 0)])     # no delay over the span


def test_best_code_walks_to_the_eye_centre_from_either_side():
    m = LineModel([0.0] * 64, [0.0] * 64, centre=26.3)
    for start in (20, 26, 27, 35):
        best, offs = rtl.best_code(m, 33, start)
        assert best == 26 and offs[26] == pytest.approx(-0.3 * 15e-12), start
    assert rtl.best_code(LineModel([0.0] * 64, [0.0] * 64, centre=26.7), 33, 20)[0] == 27
    assert rtl.best_code(LineModel([0.0] * 64, [0.0] * 64, centre=70.0), 33, 50)[0] == 63    # past the range
    assert rtl.best_code(LineModel([0.0] * 64, [0.0] * 64, centre=-5.0), 33, 10)[0] == 0


# ---------------------------------------------------------------- the alignment select


def test_exactly_one_select_undoes_every_order_the_bench_can_pick():
    period = prbs.prbs7(127)
    for or_, of_, qr, qf, shift in itertools.product((0, 1, 2), (0, 1), (0, 1), (0, 1), range(4)):
        cfg = {"or_": or_, "of_": of_, "qr": qr, "qf": qf, "shift": shift, "lat": 0}
        streams = rtl.aligner_streams(cfg, lambda j: int(period[(j - shift) % 127]), 72)
        good = [sel for sel, bits in streams.items()
                if all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits))) and any(bits)]
        assert good == [rtl.expected_sel(cfg)], cfg


def test_case_config_is_fixed_by_the_name():
    assert rtl.case_config("model_tt") == rtl.case_config("model_tt")
    picks = {json.dumps(rtl.case_config(f"case{i}"), sort_keys=True) for i in range(40)}
    assert len(picks) > 10
    for i in range(40):
        cfg = rtl.case_config(f"case{i}")
        assert -1 <= cfg["or_"] - cfg["of_"] <= 2


# ---------------------------------------------------------------- the runner's refusals


def test_dly_bits_read_from_the_circuit():
    text = (rtl.ROOT / "circuits" / "dqs_dly.sp").read_text()
    line = next(l for l in text.splitlines() if l.lower().startswith(".subckt dqs_dly "))
    assert rtl.dly_bits() == sum(1 for name in line.split() if name.startswith("DLY"))


def test_find_codes_refuses_a_missing_model(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.find_codes(tmp_path / "model_missing.json", tmp_path / "run")


def test_find_codes_refuses_a_garbled_model(tmp_path):
    path = tmp_path / "model_bad.json"
    path.write_text('{"generator": "test", "vddq": 1.2}')
    with pytest.raises(rtl.RtlError):
        rtl.find_zq(path, tmp_path / "run")


def test_bench_refuses_a_folder_without_cases(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.bench_cases(tmp_path / "run", case_dir=tmp_path)


def _corner_files(tmp_path, corners):
    paths = []
    for name, corner in corners:
        path = tmp_path / f"model_{name}.json"
        path.write_text(json.dumps({"generator": "test", "corner": corner}))
        paths.append(path)
    return paths


def test_corner_models_takes_each_corner_its_own_and_the_cornerless_at_tt(tmp_path):
    files = _corner_files(tmp_path, [("fast", "fast"), ("slow", "slow"), ("synthetic", "synthetic"), ("tt", "tt")])
    fast, slow, synthetic, tt = files
    assert rtl.corner_models(files, "slow") == [slow]
    assert rtl.corner_models(files, "fast") == [fast]
    assert rtl.corner_models(files, "tt") == [synthetic, tt]
    assert rtl.corner_models(files, None) == files
    # together the three corners take every file once
    taken = [p for c in ("tt", "slow", "fast") for p in rtl.corner_models(files, c)]
    assert sorted(taken) == sorted(files)


def test_corner_models_refuses_an_unknown_corner_an_empty_choice_and_a_garbled_file(tmp_path):
    files = _corner_files(tmp_path, [("tt", "tt")])
    with pytest.raises(rtl.RtlError):
        rtl.corner_models(files, "nocorner")
    with pytest.raises(rtl.RtlError):
        rtl.corner_models(files, "slow")
    bad = tmp_path / "model_bad.json"
    bad.write_text("{not json")
    with pytest.raises(rtl.RtlError):
        rtl.corner_models(files + [bad], "tt")


def test_bench_cases_at_a_corner_hold_its_models_and_the_phases_only_at_fast(tmp_path):
    names = {c: [case["name"] for case in rtl.bench_cases(tmp_path / c, corner=c)] for c in ("tt", "slow", "fast")}
    assert {n.split(":")[0] for n in names["slow"]} == {"model_slow"}
    assert {n.split(":")[0] for n in names["tt"]} == {"model_synthetic", "model_tt"}
    for corner in ("tt", "slow"):
        assert not [n for n in names[corner] if ":phase_" in n or n.endswith(":stuck_pd")]
    assert {"model_fast:phase_T8", "model_fast:phase_T4", "model_fast:phase_3T8", "model_fast:stuck_pd"} <= set(names["fast"])
    every = [case["name"] for case in rtl.bench_cases(tmp_path / "all")]
    # the corners together run every case of the whole bench (the registers and narrow Vref at each corner)
    assert set(every) <= set(names["tt"]) | set(names["slow"]) | set(names["fast"])
    for corner in ("tt", "slow", "fast"):
        assert [n for n in names[corner] if n.endswith(":regs")]


def test_runner_refuses_missing_rtl(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.run_cases([], tmp_path / "run", rtl_dir=tmp_path)


def test_logic_fault_patch_applies_exactly(tmp_path):
    """The planted logic fault still fits the RTL (no offset, no fuzz), and says it is a deliberate test bug."""
    import shutil
    import subprocess
    patch = rtl.ROOT / "tests" / "faults" / "zq_cmp_sense.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    (tmp_path / "rtl").mkdir()
    shutil.copy(rtl.ROOT / "rtl" / "ospod_zq_cal.sv", tmp_path / "rtl")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-F0", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "offset" not in done.stdout and "fuzz" not in done.stdout, done.stdout


def zq_only(tmp_path):
    """A model file with only the legs and zq parts, as ospod.ron writes it."""
    data = json.loads((rtl.CASES_DIR / "model_synthetic.json").read_text())
    part = {"generator": "tests/test_rtl.py: the zq part of model_synthetic.json", "corner": "synthetic",
            "vdd": data["vdd"], "vddq": data["vddq"], "legs": data["legs"], "zq": data["zq"]}
    path = tmp_path / "model_zq.json"
    path.write_text(json.dumps(part))
    return path, data


def test_zq_part_answers_as_the_model(tmp_path):
    from ospod.model import Model
    path, data = zq_only(tmp_path)
    part, model = rtl.ZqPart.load(path), Model(data)
    for phase, pd, pu, swap in itertools.product((0, 1), range(16), range(16), (0, 1)):
        assert part.zq_cmp(phase, pd, pu, swap) == model.zq_cmp(phase, pd, pu, swap)


@pytest.mark.parametrize("field", ["cmp_offset_v", "cmp_offset_swap_v", "tap_shift_v", "cmp_sigma_v"])
def test_zq_part_refuses_a_missing_field(tmp_path, field):
    from ospod.model import ModelError
    path, data = zq_only(tmp_path)
    broken = json.loads(path.read_text())
    del broken["zq"][field]
    path.write_text(json.dumps(broken))
    with pytest.raises(ModelError, match=field):
        rtl.ZqPart.load(path)


def test_find_zq_on_a_zq_only_model(tmp_path):
    """The logic's ZQ calibration (Icarus, a few seconds) ends on the model's crossing codes."""
    from ospod.model import Model
    path, data = zq_only(tmp_path)
    found = rtl.find_zq(path, tmp_path / "run")
    exp = rtl.expected_zq(Model(data))
    assert (found["pdcal"], found["pucal"]) == (exp["pdcal"], exp["pucal"])
    assert not found["zq_fail"] and not found["zq_timeout"]


def test_dbi_encode_inverts_beats_with_more_than_four_zeros():
    # beat 0: five DQ low -> inverted; beat 1: four low -> kept; beat 2: all low -> inverted; others all high
    words = [0b010, 0b000, 0b000, 0b000, 0b000, 0b011, 0b011, 0b011]
    words = [w | 0xFFF8 for w in words]
    sent, dbi = rtl.dbi_encode(words)
    assert dbi == 0xFFFF ^ 0b101
    assert sent == [w ^ 0b101 for w in words]
    for j in range(16):
        low = sum(1 for w in sent if not (w >> j) & 1) + (0 if (dbi >> j) & 1 else 1)
        assert low <= 4
    with pytest.raises(rtl.RtlError):
        rtl.dbi_encode(words[:7])
    with pytest.raises(rtl.RtlError):
        rtl.dbi_encode(words[:7] + [1 << 16])


def test_zeros_per_bit_counts_the_dbi_pin():
    assert rtl.zeros_per_bit([0] * 8) == 1.0
    assert rtl.zeros_per_bit([0xFFFF] * 8, 0x0000) == pytest.approx(16 / 128)
    sent, dbi = rtl.dbi_encode([0] * 8)
    assert sent == [0xFFFF] * 8 and rtl.zeros_per_bit(sent, dbi) == pytest.approx(16 / 128)


def test_bench_runs_the_byte_cases_even_when_a_unit_fails(tmp_path, monkeypatch):
    # the byte's cases carry the corner (its models): they run whatever the units gave, so that the bench never
    # prints the same at every corner (sign-off refuses that), and every failure is counted
    ran = []

    def fake_run_cases(cases, folder, rtl_dir=None, top="tb_byte", **_):
        ran.append(top)
        ok = top != "tb_zq"
        name = cases[0]["name"] if cases else top
        return {"complete": True, "cases": [dict(case) for case in cases] or [top],
                "checks": [{"case": name, "name": "n", "ok": ok, "detail": ""}]}
    monkeypatch.setattr(rtl, "run_cases", fake_run_cases)
    monkeypatch.setattr(rtl, "bench_cases", lambda folder, case_dir, corner: [{"name": "c1"}])
    failures, checks, _ = rtl.bench(tmp_path)
    assert ran == ["tb_train", "tb_zq", "tb_byte"] and failures == 1 and checks == 3


def test_bench_refuses_a_run_stopped_with_no_failure(tmp_path, monkeypatch):
    # a byte run that says it stopped after a failing case while no check failed is a broken run, not a pass
    def fake_run_cases(cases, folder, rtl_dir=None, top="tb_byte", **_):
        return {"complete": True, "cases": [top], "checks": [{"case": top, "name": "n", "ok": True, "detail": ""}]}
    monkeypatch.setattr(rtl, "run_cases", fake_run_cases)
    monkeypatch.setattr(rtl, "bench_cases", lambda folder, case_dir, corner: [{"name": "c1"}])
    monkeypatch.setattr(rtl, "run_byte", lambda *a, **k: {"complete": True, "cases": [{"name": "c1"}],
                                                           "checks": [{"case": "c1", "name": "n", "ok": True}],
                                                           "stopped": ["c1"], "not_run": []})
    with pytest.raises(rtl.RtlError, match="no check failed"):
        rtl.bench(tmp_path)


def test_the_half_rate_bench_refuses_a_full_rate_model_and_other_clock_scales(tmp_path):
    with pytest.raises(rtl.RtlError, match="half rate"):
        rtl.half_rate(tmp_path, rtl.CASES_DIR / "model_tt.json")
    with pytest.raises(rtl.RtlError, match="clock_scale"):
        rtl.run_cases([], tmp_path, clock_scale=3)
    with pytest.raises(rtl.RtlError, match="clock_scale"):
        rtl.run_cases([], tmp_path, top="tb_train", module="test_train", rtl_files=["ospod_train.sv"], clock_scale=2)


# ---------------------------------------------------------------- write leveling: the bench's DRAM and the sweep


def ramp_line(step_ps=15.0, d0_ps=1500.0, codes=64):
    """A write delay line's table (s) of even steps: d0 + step x code."""
    return [(d0_ps + step_ps * c) * 1e-12 for c in range(codes)]


def test_wl_phase_adds_the_setting_parts_and_folds_on_the_clock():
    line, period = ramp_line(), 1667.0
    base = rtl.wl_phase_ps(line, 0, 0, 0, 0.0, period)
    # the strobe one quarter after the DQ, the line's 1500 ps, the path's fixed part, less CK's flight: folded
    raw = period / 4 + 1500.0 + rtl.WL_FIXED_PS - rtl.WL_CK_FLIGHT_PS
    assert base == pytest.approx((raw + period / 2) % period - period / 2)
    assert rtl.wl_phase_ps(line, 0, 1, 0, 0.0, period) == pytest.approx(((base + period / 4) + period / 2) % period - period / 2)
    assert rtl.wl_phase_ps(line, 0, 0, 10, 0.0, period) == pytest.approx(((base + 150.0) + period / 2) % period - period / 2)
    # a slip of two UI (one clock) and a skew of one clock leave the phase as it is; the skew's sign is a delay
    assert rtl.wl_phase_ps(line, 2, 0, 0, 0.0, period) == pytest.approx(base)
    assert rtl.wl_phase_ps(line, 0, 0, 0, period, period) == pytest.approx(base)
    assert rtl.wl_phase_ps(line, 0, 0, 0, 100.0, period) == pytest.approx(((base - 100.0) + period / 2) % period - period / 2)
    with pytest.raises(ValueError):
        rtl.wl_phase_ps(line, 0, 4, 0, 0.0, period)
    with pytest.raises(ValueError):
        rtl.wl_phase_ps(line, 0, 0, 64, 0.0, period)


def test_wl_sample_is_ck_high_after_its_rising_edge():
    period = 1667.0
    assert rtl.wl_p_one(100.0, period) == pytest.approx(1.0)       # just after CK's rise: high
    assert rtl.wl_p_one(-100.0, period) == pytest.approx(0.0)      # just before: low
    assert rtl.wl_p_one(0.0, period) == pytest.approx(0.5)         # on the edge: a coin
    assert rtl.wl_p_one(3.0, period) == pytest.approx(0.8413, abs=1e-3)     # one sigma after it
    assert rtl.wl_p_one(800.0, period) == pytest.approx(1.0)       # before the fall at T/2 = 833.5 ps
    assert rtl.wl_p_one(-800.0, period) == pytest.approx(0.0)      # after the fall (T/2 back)
    assert rtl.wl_p_one(833.5 - 3.0, period) == pytest.approx(0.8413, abs=1e-3)
    assert rtl.wl_p_one(-1.0, period, 0) == 0.0 and rtl.wl_p_one(1.0, period, 0) == 1.0
    with pytest.raises(ValueError):
        rtl.wl_p_one(900.0, period)


def test_wl_reference_finds_the_first_code_after_the_edge():
    period, line = 1667.0, ramp_line()
    for skew in (0.0, 123.0, 600.0, 1000.0, 1666.0, 2500.0):
        got = rtl.wl_reference(line, skew, period)
        assert got["ok"]
        phi = rtl.wl_phase_ps(line, got["slip"], got["ph"], got["fine"], skew, period)
        assert 0.0 <= phi < 15.0                      # the first code at or after CK's rising edge
        assert got["slip"] in (0, 1, 2, 3) and got["ph"] in (0, 1)
        if got["fine"] > 0:                           # the code before reads 0
            assert rtl.wl_phase_ps(line, got["slip"], got["ph"], got["fine"] - 1, skew, period) < 0
    # a line too short to cross a quarter phase (4 codes of 15 ps) finds no edge after a coarse turn far from it
    short = ramp_line(codes=4)
    reasons = {rtl.wl_reference(short, s, period)["reason"] for s in range(0, 1667, 50)}
    assert "no_turn" in reasons


def test_wl_skews_hold_the_range_and_a_quarter_boundary():
    period, line = 1667.0, ramp_line()
    skews = rtl.wl_skews(line, period)
    inside, beyond = skews[:-1], skews[-1]
    assert len(inside) >= 5 and min(inside) == 0.0 and max(inside) == rtl.WL_MAX_SKEW_PS
    assert beyond > 1.5 * period
    boundary = skews[2]
    # at the boundary skew some coarse position (fine code 0) sits 2 ps after CK's rising edge
    phis = [rtl.wl_phase_ps(line, q // 2, q % 2, 0, boundary, period) for q in range(8)]
    assert min(abs(p - 2.0) for p in phis) < 0.1


def test_wl_case_skew_is_fixed_by_the_name_and_in_range():
    a, b = rtl.wl_case_skew("model_tt"), rtl.wl_case_skew("model_tt")
    assert a == b and 0 <= a <= rtl.WL_MAX_SKEW_PS
    assert len({rtl.wl_case_skew(f"case{k}") for k in range(20)}) > 10


def test_bench_cases_level_at_every_corner(tmp_path):
    for corner in ("tt", "slow", "fast"):
        cases = rtl.bench_cases(tmp_path / corner, corner=corner)
        wl = [c for c in cases if c["kind"] == "wrlvl"]
        assert wl and all(len(c["skews"]) >= 6 for c in wl)
        assert [c for c in cases if c["kind"] == "wl_fail"]
        # write training: a skew beyond what the slip holds in every wrlvl case, and the power-up failure's case
        assert all(c["beyond"] == rtl.WT_BEYOND_CLOCKS * rtl.HALF_PS for c in wl)
        assert [c for c in cases if c["kind"] == "wt_fail" and c["wl_skew"] == rtl.WT_BEYOND_CLOCKS * rtl.HALF_PS]


# ---------------------------------------------------------------- write centring: the pair of codes, the eye, the sweep


def test_wc_codes_keep_the_offset_between_the_two_lines():
    assert rtl.wc_codes(21, 0) == (21, 21)
    assert rtl.wc_codes(21, -6) == (15, 21)
    assert rtl.wc_codes(21, 6) == (27, 21)
    # the DQ line cannot go below 0: the strobe line takes the rest (a swapped sign would lower it)
    assert rtl.wc_codes(2, -5) == (0, 5)
    assert rtl.wc_codes(2, -40) == (0, 40)
    # nor above the top code: the strobe line comes down
    assert rtl.wc_codes(30, 39) == (63, 24)
    assert rtl.wc_codes(0, -64) == (0, 63)                      # clipped at the top code
    for fine in (0, 2, 21, 63):
        for off in range(-40, 40):
            dq, dqs = rtl.wc_codes(fine, off)
            assert 0 <= dq <= 63 and 0 <= dqs <= 63 and dq - dqs == off
    with pytest.raises(ValueError):
        rtl.wc_codes(64, 0)
    with pytest.raises(ValueError):
        rtl.wc_codes(10, 64)


def test_wc_error_is_the_dq_line_less_the_strobe_line_plus_the_mismatch():
    line = ramp_line(15.0)
    assert rtl.wc_error_ps(line, 21, 0, 0.0) == pytest.approx(0.0)
    assert rtl.wc_error_ps(line, 21, 4, 0.0) == pytest.approx(60.0)        # the DQ later: positive
    assert rtl.wc_error_ps(line, 21, -4, 90.0) == pytest.approx(30.0)
    assert rtl.wc_error_ps(line, 2, -10, 0.0) == pytest.approx(-150.0)     # through the strobe line's raise


def test_wc_sample_finds_the_eye_and_the_neighbour():
    ui, eye = 833.3, 700.0
    assert rtl.wc_sample(0.0, ui, eye)[:2] == (0, True)
    assert rtl.wc_sample(349.0, ui, eye)[:2] == (0, True)
    # the DQ 360 ps late: the strobe 360 ps early in its bit, outside the eye, toward the bit before
    assert rtl.wc_sample(360.0, ui, eye) == (0, False, -1)
    assert rtl.wc_sample(-360.0, ui, eye) == (0, False, 1)
    # the DQ a UI late: the strobe samples the bit before, inside its eye
    assert rtl.wc_sample(833.3, ui, eye)[:2] == (-1, True)
    assert rtl.wc_sample(-833.3, ui, eye)[:2] == (1, True)
    assert rtl.wc_sample(100.0, ui, 0.0)[1] is False
    with pytest.raises(ValueError):
        rtl.wc_sample(0.0, ui, 900.0)


def test_wc_reference_centres_the_window_and_flags_its_failures():
    line, ui = ramp_line(15.0), 833.3
    # no mismatch: the window -23 .. +23 codes (345 ps of 350 either way), the offset 0
    got = rtl.wc_reference(line, 21, 0.0, 700.0, ui)
    assert (got["ok"], got["lo"], got["hi"], got["offset"]) == (True, -23, 23, 0)
    # the DQ 90 ps late: the window moves 6 codes down, the offset -6 and the error left within half a step
    got = rtl.wc_reference(line, 21, 90.0, 700.0, ui)
    assert (got["ok"], got["lo"], got["hi"], got["offset"]) == (True, -29, 17, -6)
    assert abs(got["residual_ps"]) <= 7.5
    got = rtl.wc_reference(line, 21, -90.0, 700.0, ui)
    assert (got["ok"], got["offset"]) == (True, 6)
    # a strobe code near 0: the offset still found, the strobe line raised (the same window)
    assert rtl.wc_reference(line, 2, 90.0, 700.0, ui)["offset"] == -6
    # the centre rounded toward zero: a window -23 .. +22 gives 0, not -1 (a floor)
    got = rtl.wc_reference(line, 21, 7.5, 700.0, ui)
    assert (got["lo"], got["hi"], got["offset"]) == (-23, 22, 0)
    # beyond the span: the window holds +39 (EDGE); a narrow eye (NARROW); no eye (NONE)
    assert rtl.wc_reference(line, 21, -380.0, 700.0, ui)["reason"] == "edge"
    assert rtl.wc_reference(line, 21, 0.0, 200.0, ui)["reason"] == "narrow"
    got = rtl.wc_reference(line, 21, 7.5, 0.0, ui)
    assert (got["ok"], got["reason"], got["offset"]) == (False, "none", None)
    # an eye wider than the span (the half-speed mode's UI): the whole span passes, no failure, offset 0
    got = rtl.wc_reference(line, 21, 90.0, 1400.0, 1666.7)
    assert (got["ok"], got["wide"], got["lo"], got["hi"], got["offset"]) == (True, True, -40, 39, 0)
    assert rtl.wc_reference(line, 21, 0.0, 700.0, ui)["wide"] is False


def test_write_eye_is_the_lanes_at_each_corner():
    assert rtl.write_eye_ps("tt", 833.3) == pytest.approx(0.8399 * 833.3)
    assert rtl.write_eye_ps("slow", 833.3) == pytest.approx(0.7497 * 833.3)
    assert rtl.write_eye_ps("fast", 833.3) == pytest.approx(0.8826 * 833.3)
    assert rtl.write_eye_ps("synthetic", 833.3) == rtl.write_eye_ps("tt", 833.3)


def test_bench_cases_centre_at_every_corner(tmp_path):
    for corner in ("tt", "slow", "fast"):
        wc = [c for c in rtl.bench_cases(tmp_path / corner, corner=corner) if c["kind"] == "wrcentre"]
        assert wc
        for case in wc:
            assert case["mismatches"] == [rtl.WC_MISMATCH_PS, -rtl.WC_MISMATCH_PS] and rtl.WC_MISMATCH_PS == 90.0
            assert case["beyond"] == rtl.WC_BEYOND_PS and case["narrow_eye"] < rtl.WC_MIN * 14.0
        fail = [c for c in rtl.bench_cases(tmp_path / corner, corner=corner) if c["kind"] == "wc_fail"]
        assert fail and all(c["wc_eye_ps"] == rtl.WC_NARROW_EYE_PS for c in fail)
