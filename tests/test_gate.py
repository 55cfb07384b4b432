"""The logic bench's Python twin of gate training (ospod.rtl.gate_retimer, gate_time_ps, gate_expected, round_trip_ps,
boundary_board, fine_board, fifo_d_ps) on known answers: the retimer's figures from its transistor run, the positions'
instants on tb_byte's clocks, the edge found and the trained position for a strobe placed by hand (with the
sampler's setup), the refusals (no edge in the range, fewer than three zeros before it), the tie nudge, and the read
FIFO's D at the trained gate."""

import json

import pytest

from ospod import rtl
from ospod.model import Model

T300 = 2 * rtl.HALF_PS          # 3334 ps
TT = rtl.gate_retimer("tt")


def test_the_retimers_figures_per_corner():
    # the cells' part: the measured latency less (10 + f) eighths of 3333.33 ps (design note "Gate retimer and
    # sampler on transistors", its table: 4677.9 ps at phase 0 at tt, 4166.67 of it clocks)
    assert TT.corner == "tt" and TT.rise_ps[0] == 511 and TT.fall_ps[0] == 559 and TT.setup_ps == 96
    assert TT.rise_ps[4] == 508 and TT.fall_ps[7] == 556
    slow, fast = rtl.gate_retimer("slow"), rtl.gate_retimer("fast")
    assert (slow.rise_ps[0], slow.fall_ps[0], slow.setup_ps) == (720, 789, 138)
    assert (fast.rise_ps[7], fast.fall_ps[7], fast.setup_ps) == (375, 401, 70)
    assert all(f > r for rt in (TT, slow, fast) for r, f in zip(rt.rise_ps, rt.fall_ps))   # the fall the later
    syn = rtl.gate_retimer("synthetic")          # a model of no corner of the limits file: the tt bench's
    assert syn.corner == "tt" and syn.rise_ps == TT.rise_ps
    with pytest.raises(rtl.RtlError):
        rtl.gate_retimer(None)


def _garbled(tmp_path, change):
    data = json.loads(rtl.GATE_RETIMER_FILE.read_text())
    change(data)
    path = tmp_path / "retimer.json"
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("change", [
    lambda d: d["corners"].pop("slow"),                                              # a corner missing
    lambda d: d["corners"]["slow"]["rise_ps"].pop(),                                 # seven phases
    lambda d: d["corners"]["slow"].update(rise_ps=[2 * v for v in d["corners"]["slow"]["rise_ps"]]),  # x 2
    lambda d: d["corners"]["slow"].update(fall_ps=[-v for v in d["corners"]["slow"]["fall_ps"]]),     # sign
    lambda d: d["corners"]["slow"].update(rise_ps=d["corners"]["slow"]["rise_ps"][::-1]),             # order
    lambda d: d.update(period_ps=2 * d["period_ps"]),                                # the period x 2
    lambda d: d["corners"]["slow"].update(setup_ps=-138.2),                          # the setup's sign
    lambda d: d["corners"]["slow"].update(setup_ps="fast"),                          # garbled
])
def test_a_missing_or_garbled_retimer_file_fails(tmp_path, change):
    with pytest.raises(rtl.RtlError):
        rtl.gate_retimer("slow", _garbled(tmp_path, change))
    with pytest.raises(rtl.RtlError):
        rtl.gate_retimer("slow", tmp_path / "none.json")


def test_position_instants_on_the_bench_clocks():
    # dqs_gate's edge (p // 8 + 2) clk300 periods after rd_req's, then (10 + f) x 416.75 ps rounded, then the cells
    assert rtl.gate_time_ps(0, TT) == 2 * T300 + 4168 + 511 == 11347
    assert rtl.gate_time_ps(0, TT, fall=True) == 2 * T300 + 4168 + 559
    assert rtl.gate_time_ps(8, TT) == 3 * T300 + 4168 + 511                 # one coarse step: a clk300 period
    assert rtl.gate_time_ps(3, TT) == 2 * T300 + 5418 + 512                 # 13 x 416.75 ps, rounded
    assert rtl.gate_time_ps(7, TT) == 2 * T300 + 7085 + 509
    steps = [rtl.gate_time_ps(p + 1, TT) - rtl.gate_time_ps(p, TT) for p in range(255)]
    assert min(steps) == 413 and max(steps) == 419                          # 8 steps a clk300 period, no gap
    assert rtl.gate_time_ps(1, TT, half_ps=3334) - rtl.gate_time_ps(0, TT, half_ps=3334) == 834     # half rate
    assert rtl.gate_time_ps(0, TT, half_ps=3334) == 4 * 3334 + 8335 + 511   # the clocks' part doubles, not the cells'


def test_the_edge_and_the_trained_position_for_a_strobe_placed_by_hand():
    first = rtl.gate_time_ps(40, TT) - TT.setup_ps - 10   # the first rising edge 10 ps before position 40 samples
    got = rtl.gate_expected(first - rtl.HALF_PS, TT)
    assert got["edge"] == 40 and got["pos"] == 37       # fine 5 of the coarse step before the edge's
    assert got["edge_ps"] == first - rtl.gate_time_ps(37, TT) == 1148
    assert got["pre_ps"] == rtl.HALF_PS - 1148 == 519
    # the close: dqs_gate's fall with the falling edge's latency, 48 ps longer than the rise's at fine 5
    assert got["close_post_ps"] == 1148 - 48 == 1100 and got["close_last_ps"] == rtl.HALF_PS - 1100
    first = rtl.gate_time_ps(41, TT) - TT.setup_ps - 400  # the edge 17 ps after position 40 samples
    got = rtl.gate_expected(first - rtl.HALF_PS, TT)
    assert got["edge"] == 41 and got["pos"] == 38 and got["edge_ps"] == first - rtl.gate_time_ps(38, TT)


def test_the_sampler_needs_its_setup():
    # DQSU rising 50 ps before GATE's edge at position 40 (less than the setup, 96 ps at tt): 40 reads 0
    first = rtl.gate_time_ps(40, TT) - 50
    assert rtl.gate_expected(first - rtl.HALF_PS, TT)["edge"] == 41
    first = rtl.gate_time_ps(40, TT) - 100                # 100 ps before: read 1
    assert rtl.gate_expected(first - rtl.HALF_PS, TT)["edge"] == 40


def test_no_edge_in_the_range_or_too_few_zeros_before_it():
    rl = rtl.gate_time_ps(40, TT) - TT.setup_ps - 10 - rtl.HALF_PS
    assert rtl.gate_expected(rl, TT, end=39) is None        # the sweep ends before the edge
    assert rtl.gate_expected(rl, TT, start=38) is None      # two zero positions only before it
    assert rtl.gate_expected(rl, TT, start=37)["edge"] == 40
    assert rtl.gate_expected(10 ** 6, TT) is None           # a strobe later than the range


def test_one_mixed_position_before_the_edge_and_not_two():
    first = rtl.gate_time_ps(36, TT) - TT.setup_ps + 40     # the edge 40 ps after position 36's instant
    rl = first - rtl.HALF_PS
    assert rtl.gate_expected(rl, TT, spread=80)["edge"] == 37          # 36 mixed (its spread holds the edge)
    assert rtl.gate_expected(rl, TT, spread=80, start=34) is None      # 34 and 35 zeros, 36 mixed: two zeros only
    assert rtl.gate_expected(rl, TT, spread=80, start=33)["edge"] == 37
    assert rtl.gate_expected(rl, TT, spread=80, start=32)["edge"] == 37
    assert rtl.gate_expected(rl, TT, spread=500) is None               # 35 and 36 mixed: two


def test_round_trip_moves_off_a_tie_with_a_position():
    class Strobe:
        corner = "tt"
        strobe_rise_s = 2.0e-9
        dly_rise_s = [1.5e-9]
    assert rtl.rx_path_ps(Strobe()) == 500
    # the first edge on position 40's sampling instant (GATE's edge less the setup)
    board = rtl.gate_time_ps(40, TT) - TT.setup_ps - rtl.HALF_PS - rtl.RL_DRAM_PS - 500
    rl = rtl.round_trip_ps(Strobe(), {"board": board})
    assert rl == rtl.RL_DRAM_PS + board + 500 + 10
    assert rtl.round_trip_ps(Strobe(), {"board": board + 100}) == rtl.RL_DRAM_PS + board + 600


def test_round_trip_counts_the_drams_clocks_at_half_rate():
    # the DRAM's CL of 11 tCK at any rate: on clocks twice as slow its read latency doubles, the board and the strobe
    # path (physical flights) do not
    class Strobe:
        corner = "tt"
        strobe_rise_s = 2.0e-9
        dly_rise_s = [1.5e-9]
    full = rtl.round_trip_ps(Strobe(), {"board": 1000})
    half = rtl.round_trip_ps(Strobe(), {"board": 1000}, 2 * rtl.HALF_PS)
    assert full == rtl.RL_DRAM_PS + 1500 or full == rtl.RL_DRAM_PS + 1510
    assert half - 1500 in (2 * rtl.RL_DRAM_PS + k for k in range(0, 100, 10))
    assert rtl.RL_DRAM_PS == pytest.approx(11 * rtl.HALF_PS, abs=5)


@pytest.mark.parametrize("corner", ["tt", "slow", "fast"])
def test_boards_of_the_gate_cases(corner):
    model = Model.load(rtl.CASES_DIR / f"model_{corner}.json")
    rt = rtl.model_retimer(model)
    assert rt.corner == corner
    board = rtl.boundary_board(model)
    assert 0 <= board <= rtl.BOARD_SPAN_PS
    got = rtl.gate_expected(rtl.round_trip_ps(model, {"board": board}), rt)
    assert got["edge"] % 8 == 0 and got["pos"] % 8 == 8 - rtl.GATE_BACK
    for fine in (0, 7):
        got = rtl.gate_expected(rtl.round_trip_ps(model, {"board": rtl.fine_board(model, fine)}), rt)
        assert got["pos"] % 8 == fine
    if corner == "tt":
        board = rtl.mixed_board(model, 80)
        assert 0 <= board <= rtl.BOARD_SPAN_PS


def test_fifo_d_at_the_trained_gate():
    rl = rtl.gate_time_ps(40, TT) - TT.setup_ps - 10 - rtl.HALF_PS   # trained position 37: dqs_gate 6 periods in
    d = rtl.fifo_d_ps(rl, TT, 1000)
    assert d == rl + rtl.HALF_PS + rtl.HALF_PS // 2 + 1000 + rtl.GATE_DIV_PS - 6 * T300
    assert rtl.fifo_d_ps(rl, TT, 1000, path_extra=250) == d + 250
    assert rtl.fifo_d_ps(10 ** 6, TT, 1000) is None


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
