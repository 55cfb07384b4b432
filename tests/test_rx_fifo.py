"""The read FIFO's window (rtl/ospod_rx_fifo.sv) in the logic bench (tb_byte on Icarus, the synthetic model): the
strobe's first divider edge D after the gate's opening, drifting during the read. Entry n is read at the clk300
edge (READ_LAT + 1 + n) T after the opening, 3 T = 10.002 ns on the bench's clocks, and written at D + n T: a D
that stays under 3 T leaves every word in place, and one that drifts across 3 T during the read moves the stream
by an entry there, which the mission's word check must catch. Both cases start at the same D (9.7 ns, outside the
spread of the hardware, 1.8 to 5.7 ns, so that 600 ps of drift reach the bound) and drift by 600 ps, one away
from the bound and one across it; and, without drift, a D 100 ps under 3 T keeps every word while one 100 ps over
it fails (the first burst's entries are read before they are written)."""

import pytest

from ospod import rtl

SYNTHETIC = rtl.CASES_DIR / "model_synthetic.json"
QUICK = rtl.QUICK_SETTINGS


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    cases = [{"name": f"model_synthetic:fifo_{name}", "kind": "full", "model": str(SYNTHETIC), "settings": QUICK,
              "strobe": {"rck_d": d, "rck_f_off": -rtl.UI_PS, "drift": drift}}
             for name, d, drift in (("inside", 9700, -600), ("across", 9700, 600), ("below", 9900, 0),
                                    ("above", 10100, 0))]
    found = rtl.run_cases(cases, tmp_path_factory.mktemp("fifo"))
    return {case: [c for c in found["checks"] if c["case"] == case] for case in (c["name"] for c in cases)}


def failed(checks):
    return sorted({c["name"] for c in checks if not c["ok"]})


def test_a_strobe_inside_the_window_keeps_every_word(results):
    checks = results["model_synthetic:fifo_inside"]
    assert checks and failed(checks) == []
    assert any(c["name"] == "mission_prbs7_words" and c["ok"] for c in checks)


def test_a_strobe_drifting_across_the_window_is_caught(results):
    assert "mission_prbs7_words" in failed(results["model_synthetic:fifo_across"])


def test_the_window_ends_at_three_clk300_periods(results):
    assert failed(results["model_synthetic:fifo_below"]) == []
    assert failed(results["model_synthetic:fifo_above"])
