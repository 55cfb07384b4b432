"""Tests of write training: the Python twin (ospod.rtl.wt_offset, wt_reference) on known answers, and the logic
bench's write-training checks, clean and on a copy of rtl/ with the planted fault tests/faults/wt_slip_bit3_dropped.patch."""

import json

import pytest

from ospod import rtl

T = rtl.HALF_PS


def line(ps0=1500.0, step=15.0, codes=64):
    return [(ps0 + step * c) * 1e-12 for c in range(codes)]


FIFO = 2 * 2 * T                  # the write FIFO's part at a start with CKD 1.2 clocks after clk300: two clk300 periods


def test_offset_is_whole_clocks_between_the_expected_edge_and_the_first_bit():
    dly = line()
    # the arrival at slip 0, PH 0, fine 0: 12 T + the FIFO's part + T/4 + 1500 + WL_FIXED_PS after the command
    arrival = rtl.WT_LEAD_CLOCKS * T + FIFO + T / 4 + 1500.0 + rtl.WL_FIXED_PS
    skew = arrival - rtl.WT_CWL_CLOCKS * T - rtl.WL_CK_FLIGHT_PS + 3 * T          # three clocks early: 6 UI
    assert rtl.wt_offset(dly, 0, 0, 0, skew, T, FIFO) == 6
    assert rtl.wt_offset(dly, 6, 0, 0, skew, T, FIFO) == 0                     # the slip takes them
    assert rtl.wt_offset(dly, 2, 0, 0, skew, T, FIFO) == 4                     # a UI a bit, not a clock
    assert rtl.wt_offset(dly, 0, 0, 0, skew - T, T, FIFO) == 4                 # one clock less skew
    assert rtl.wt_offset(dly, 0, 0, 0, skew + 0.4 * T, T, FIFO) == 6           # the nearest whole clock
    assert rtl.wt_offset(dly, 0, 0, 0, skew, T, FIFO + 2 * T) == 2             # a FIFO a clk300 period longer: 2 clocks


def test_fifo_latency_is_whole_clk300_periods_set_by_the_start_phase():
    period = 2 * T
    assert FIFO == rtl.tx_fifo_ps(1.2 * T, T)
    # CKD's edge just after the release (clk300's falling edge, T after a rising edge): phi small, L = 1.5 periods
    # and a bit, the FIFO's part 3 periods less one for each period T/2 + theta passes
    assert rtl.tx_fifo_ps(T + 1, T) == 2 * period                            # T/2 + theta just past one period
    assert rtl.tx_fifo_ps(T - 1, T) == 3 * period                            # just under it: a period more
    assert rtl.tx_fifo_ps(T, T) == 3 * period                                # at the release itself: the next edge
    assert rtl.tx_fifo_ps(-T / 2 + 0.5, T) == 3 * period
    assert rtl.tx_fifo_ps(3 * T + 5, T) == 1 * period
    for theta in (0.0, 417.0, 1234.5, 2999.0, 3300.0, 4100.0):
        assert rtl.tx_fifo_ps(theta, T) % period == 0
    for bad in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            rtl.tx_fifo_ps(bad, T)
    with pytest.raises(ValueError):
        rtl.tx_fifo_ps(100.0, 0)
    with pytest.raises((TypeError, ValueError)):
        rtl.tx_fifo_ps("a phase", T)


def test_fifo_case_shifts_cover_a_clk300_period_evenly():
    got = rtl.txfifo_shifts(8, T)
    assert got == [-1667, -1250, -834, -417, 0, 417, 834, 1250]
    assert len(rtl.txfifo_shifts()) == rtl.TXFIFO_PHASES >= 8
    for bad in (0, -2, 2.5):
        with pytest.raises(ValueError):
            rtl.txfifo_shifts(bad, T)


def test_reference_trains_the_fly_by_range_and_flags_what_the_slip_cannot_hold():
    dly = line()
    for skew in (0.0, 600.0, T, 2500.0, 2.2 * T):
        got = rtl.wt_reference(dly, skew, T, FIFO)
        assert got["ok"] and got["offset"] % 2 == 0 and 0 <= got["setting"][0] <= rtl.WT_SLIP_MAX
        slip, ph, fine = got["setting"]
        assert rtl.wt_offset(dly, slip, ph, fine, skew, T, FIFO) == 0                # trained: the first bit on its edge
        assert abs(rtl.wl_phase_ps(dly, slip, ph, fine, skew, T)) < 20        # and still levelled
    far = rtl.wt_reference(dly, rtl.WT_BEYOND_CLOCKS * T, T, FIFO)
    assert not far["ok"] and far["reason"] == "range" and far["offset"] is not None
    assert rtl.wt_reference(dly, 20 * T, T, FIFO)["reason"] == "no_match"            # beyond the pattern's shifts


def wt_case(folder, rtl_dir=None):
    model = rtl.CASES_DIR / "model_synthetic.json"
    dly = json.loads(model.read_text())["dly"]["rise_s"]
    case = {"name": "model_synthetic:wrtrain_short", "kind": "wrlvl", "model": str(model), "wl_skew": 0.0,
            "skews": [rtl.wl_skews(dly, T)[-1]], "beyond": rtl.WT_BEYOND_CLOCKS * T}
    found = rtl.run_cases([case], folder, rtl_dir)
    return {c["name"]: (c["ok"], c["miss"]) for c in found["checks"]}


def test_the_logic_bench_trains_and_catches_a_slip_that_drops_its_top_bit(tmp_path, patched_rtl):
    clean = wt_case(tmp_path / "clean")
    assert all(ok for ok, _ in clean.values())
    for name in ("wt_powerup_trained", "wt_trained_skew_3667ps", "wt_write_lands_skew_3667ps",
                 "wt_no_write_flagged", "wt_beyond_slip_flagged"):
        assert clean[name] == (True, False)
    patch = rtl.ROOT / "tests" / "faults" / "wt_slip_bit3_dropped.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    faulty = wt_case(tmp_path / "faulty", patched_rtl(patch, no_fuzz=True))
    # at 2.2 clocks the synthetic model trains to slip 10: without the slip's top bit the data move 2 UI, the second
    # pass reads back 8 UI off and the run is flagged; the power-up run (slip 5) is untouched
    assert faulty["wt_powerup_trained"][0]
    assert not faulty["wt_trained_skew_3667ps"][0] and not faulty["wt_write_lands_skew_3667ps"][0]
