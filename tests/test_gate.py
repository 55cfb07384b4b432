"""The logic bench's Python twin of gate training (ospod.rtl.gate_time_ps, gate_expected, round_trip_ps,
boundary_board, fine_board, fifo_d_ps) on known answers: the positions' instants on tb_byte's clocks, the edge found
and the trained position for a strobe placed by hand, the refusals (no edge in the range, fewer than three zeros
before it), the tie nudge, and the read FIFO's D at the trained gate."""

import pytest

from ospod import rtl
from ospod.model import Model

T300 = 2 * rtl.HALF_PS          # 3334 ps


def test_position_instants_on_the_bench_clocks():
    assert rtl.gate_time_ps(0) == 2 * T300 + rtl.GATE_TCQ_PS
    assert rtl.gate_time_ps(8) == 3 * T300 + rtl.GATE_TCQ_PS                # one coarse step: a clk300 period
    assert rtl.gate_time_ps(3) == 2 * T300 + 1250 + rtl.GATE_TCQ_PS         # three fine steps of 416.75 ps, rounded
    assert rtl.gate_time_ps(7) == 2 * T300 + 2917 + rtl.GATE_TCQ_PS
    steps = [rtl.gate_time_ps(p + 1) - rtl.gate_time_ps(p) for p in range(255)]
    assert set(steps) == {416, 417}                                          # 8 steps a clk300 period, no gap
    assert rtl.gate_time_ps(1, half_ps=3334) - rtl.gate_time_ps(0, half_ps=3334) == 834     # half rate


def test_the_edge_and_the_trained_position_for_a_strobe_placed_by_hand():
    first = rtl.gate_time_ps(40) - 10                   # the first rising edge 10 ps before position 40
    got = rtl.gate_expected(first - rtl.HALF_PS)
    assert got["edge"] == 40 and got["pos"] == 38       # fine 6 of the coarse step before the edge's
    assert got["edge_ps"] == first - rtl.gate_time_ps(38) == 823
    assert got["pre_ps"] == rtl.HALF_PS - 823 == 844
    assert got["close_last_ps"] == 844 and got["close_post_ps"] == 823
    first = rtl.gate_time_ps(41) - 400                  # the edge 17 ps after position 40
    got = rtl.gate_expected(first - rtl.HALF_PS)
    assert got["edge"] == 41 and got["pos"] == 39 and got["edge_ps"] == first - rtl.gate_time_ps(39)


def test_no_edge_in_the_range_or_too_few_zeros_before_it():
    rl = rtl.gate_time_ps(40) - 10 - rtl.HALF_PS
    assert rtl.gate_expected(rl, end=39) is None        # the sweep ends before the edge
    assert rtl.gate_expected(rl, start=38) is None      # two zero positions only before it
    assert rtl.gate_expected(rl, start=37)["edge"] == 40
    assert rtl.gate_expected(10 ** 6) is None           # a strobe later than the range


def test_one_mixed_position_before_the_edge_and_not_two():
    first = rtl.gate_time_ps(36) + 40                   # the edge 40 ps after position 36's instant
    rl = first - rtl.HALF_PS
    assert rtl.gate_expected(rl, spread=80)["edge"] == 37          # 36 mixed (its spread holds the edge)
    assert rtl.gate_expected(rl, spread=80, start=34) is None      # 34 and 35 zeros, 36 mixed: two zeros only
    assert rtl.gate_expected(rl, spread=80, start=33)["edge"] == 37
    assert rtl.gate_expected(rl, spread=80, start=32)["edge"] == 37
    assert rtl.gate_expected(rl, spread=500) is None               # 35 and 36 mixed: two


def test_round_trip_moves_off_a_tie_with_a_position():
    class Strobe:
        strobe_rise_s = 2.0e-9
        dly_rise_s = [1.5e-9]
    assert rtl.rx_path_ps(Strobe()) == 500
    board = rtl.gate_time_ps(40) - rtl.HALF_PS - rtl.RL_DRAM_PS - 500        # the first edge on position 40
    rl = rtl.round_trip_ps(Strobe(), {"board": board})
    assert rl == rtl.RL_DRAM_PS + board + 500 + 10
    assert rtl.round_trip_ps(Strobe(), {"board": board + 100}) == rtl.RL_DRAM_PS + board + 600


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_boards_of_the_gate_cases(corner):
    model = Model.load(rtl.CASES_DIR / f"model_{corner}.json")
    board = rtl.boundary_board(model)
    assert 0 <= board <= rtl.BOARD_SPAN_PS
    got = rtl.gate_expected(rtl.round_trip_ps(model, {"board": board}))
    assert got["edge"] % 8 == 0 and got["pos"] % 8 == 6
    for fine in (0, 7):
        got = rtl.gate_expected(rtl.round_trip_ps(model, {"board": rtl.fine_board(model, fine)}))
        assert got["pos"] % 8 == fine


def test_fifo_d_at_the_trained_gate():
    rl = rtl.gate_time_ps(40) - 10 - rtl.HALF_PS        # trained position 38: dqs_gate's edge 6 clk300 periods in
    d = rtl.fifo_d_ps(rl, 1000)
    assert d == rl + rtl.HALF_PS + rtl.HALF_PS // 2 + 1000 + rtl.GATE_DIV_PS - 6 * T300
    assert rtl.fifo_d_ps(rl, 1000, path_extra=250) == d + 250
    assert rtl.fifo_d_ps(10 ** 6, 1000) is None


def test_the_reset_dividers_order_is_undone_by_select_8_alone():
    from ospod import prbs
    period = prbs.prbs7(127)
    for shift in range(4):
        cfg = rtl.case_config("any") | {"shift": shift, "lat": 0}
        streams = rtl.aligner_streams(cfg, lambda j: int(period[(j - shift) % 127]), 72)
        good = [sel for sel, bits in streams.items()
                if all(bits[n] == bits[n - 7] ^ bits[n - 6] for n in range(7, len(bits))) and any(bits)]
        assert good == [8]


def test_the_dividers_order_is_fixed():
    for i in range(20):
        cfg = rtl.case_config(f"case{i}")
        assert (cfg["or_"], cfg["of_"], cfg["qr"], cfg["qf"]) == (0, -1, 0, 0)
        assert rtl.expected_sel(cfg) == 8
        assert 0 <= cfg["board"] <= rtl.BOARD_SPAN_PS and abs(cfg["drift"]) <= rtl.STROBE_DRIFT_PS


# ---------------------------------------------------------------- on the logic bench (tb_byte on Icarus)


SYNTHETIC = rtl.CASES_DIR / "model_synthetic.json"
PATCH = rtl.ROOT / "tests" / "faults" / "gate_no_divider_reset.patch"


def test_dividers_never_reset_are_caught_by_the_alignment_select(tmp_path, patched_rtl):
    """With the planted omission (the read dividers never reset: they keep their power-up phase) the words are still
    PRBS7 (training's select search undoes any order) but the alignment select is not the reset dividers' 8."""
    faulty_rtl = patched_rtl(PATCH)
    case = {"name": "model_synthetic:no_divider_reset", "kind": "full", "model": str(SYNTHETIC),
            "settings": dict(rtl.QUICK_SETTINGS)}
    checks = {c["name"]: c for c in rtl.run_cases([case], tmp_path / "run", faulty_rtl)["checks"]}
    assert not checks["alignment_select"]["ok"], checks["alignment_select"]["detail"]
    assert checks["mission_prbs7_words"]["ok"] and checks["gate_edge_found"]["ok"]
