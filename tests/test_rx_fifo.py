"""The read FIFO's window (rtl/ospod_rx_fifo.sv) in the logic bench (tb_byte on Icarus, the synthetic model): D, from
the clk300 edge where the strobe gate (dqs_gate) rises to the rise divider's first edge, drifting during the read.
Entry n is read at the clk300 edge (READ_LAT + 1 + n) T after the opening, 5 T = 16.670 ns on the bench's clocks, and
written at D + n T: a D that stays under 5 T leaves every word in place, and one that drifts across 5 T during the
read moves the stream by an entry there, which the mission's word check must catch. The cases hold the delay line at
1000 ps whatever its code (tb_byte's dly_fixed) and slow the strobe path after the gate (path_extra) so that D
(ospod.rtl.fifo_d_ps, and the bench's own measure) lands where each case needs it, outside the hardware's 6.7 to
13.0 ns: two start at 16.370 ns and drift by 600 ps, one away from the bound and one across it; and, without drift, a
D 100 ps under 5 T keeps every word while one 100 ps over it fails (the first burst's entries are read before they
are written). The bench's own window check (gate_read_fifo_window, which takes off the SDC's read path of 1.3 ns)
fails in all four: the RTL has no read path, so its bound is 5 T itself."""

import pytest

from ospod import rtl
from ospod.model import Model

SYNTHETIC = rtl.CASES_DIR / "model_synthetic.json"
QUICK = rtl.QUICK_SETTINGS
LATE_END = (rtl.READ_LAT + 1) * 2 * rtl.HALF_PS          # 5 T
BOARD, DLY = 1000, 1000
TARGETS = (("inside", LATE_END - 300, -600), ("across", LATE_END - 300, 600), ("below", LATE_END - 100, 0),
           ("above", LATE_END + 100, 0))


def extra_for(target):
    model = Model.load(SYNTHETIC)
    rl = rtl.round_trip_ps(model, {"board": BOARD})
    return target - rtl.fifo_d_ps(rl, rtl.model_retimer(model), DLY)


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    cases = [{"name": f"model_synthetic:fifo_{name}", "kind": "full", "model": str(SYNTHETIC), "settings": QUICK,
              "strobe": {"board": BOARD, "dly_fixed": DLY, "path_extra": extra_for(d), "drift": drift}}
             for name, d, drift in TARGETS]
    found = rtl.run_cases(cases, tmp_path_factory.mktemp("fifo"))
    return {case: [c for c in found["checks"] if c["case"] == case] for case in (c["name"] for c in cases)}


def failed(checks):
    return sorted({c["name"] for c in checks if not c["ok"]})


def seen_d(checks):
    """The D the bench measured (its window check's detail: 'D lo to hi ps')."""
    detail = next(c["detail"] for c in checks if c["name"] == "gate_read_fifo_window")
    words = detail.split()
    return int(words[1]), int(words[3])


def test_the_twin_puts_d_where_each_case_wants_it(results):
    for name, target, _ in TARGETS:
        lo, hi = seen_d(results[f"model_synthetic:fifo_{name}"])
        assert hi == target, (name, lo, hi)
        assert hi - lo == rtl.HALF_PS // 2            # the fall divider's first edge half a tCK before the rise's


def test_a_strobe_inside_the_window_keeps_every_word(results):
    checks = results["model_synthetic:fifo_inside"]
    assert checks and failed(checks) == ["gate_read_fifo_window"]
    assert any(c["name"] == "mission_prbs7_words" and c["ok"] for c in checks)


def test_a_strobe_drifting_across_the_window_is_caught(results):
    assert "mission_prbs7_words" in failed(results["model_synthetic:fifo_across"])


def test_the_window_ends_at_five_clk300_periods(results):
    assert failed(results["model_synthetic:fifo_below"]) == ["gate_read_fifo_window"]
    assert "mission_prbs7_words" in failed(results["model_synthetic:fifo_above"])
