"""Training's wait after a code change against the Vref DAC's settling, in the logic bench (tb_byte on Icarus, the
synthetic model): the bench plays the DAC's settling (a new Vref code's decisions take effect after
ospod.rtl.VREF_STEP_SETTLE_S for a one-code step, VREF_JUMP_SETTLE_S for more), and ospod_train waits TRAIN_SETTLE
cycles after each point's change and four times that at each sweep's first point, which follows a jump (the Vref
sweep starts at code 0 from VREF_INIT = 33; the last delay sweep starts after the Vref moved from 63 to its centre).
TRAIN_SETTLE 8 (107 ns; 427 ns at a first point) holds both; 2 (27 ns; 107 ns at a first point) leaves the first
points of the last delay sweep measured at Vref 63 (on the synthetic model the delay window's lower end comes out
at 6 against the model's 5, run by hand on 2026-12-20), which the training's checks against the reference rule on
the model must catch."""

import pytest

from ospod import rtl

SYNTHETIC = rtl.CASES_DIR / "model_synthetic.json"


def test_the_settle_times_are_those_measured():
    assert rtl.VREF_STEP_SETTLE_S == pytest.approx(16e-9)
    assert rtl.VREF_JUMP_SETTLE_S == pytest.approx(361e-9)
    settle = rtl.QUICK_SETTINGS["TRAIN_SETTLE"] * rtl.CLK75_S
    assert settle >= rtl.VREF_STEP_SETTLE_S and 4 * settle >= rtl.VREF_JUMP_SETTLE_S


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    cases = [{"name": f"model_synthetic:settle_{settle}", "kind": "full", "model": str(SYNTHETIC),
              "settings": {"TRAIN_SETTLE": settle, "TRAIN_BITS": rtl.QUICK_SETTINGS["TRAIN_BITS"]}}
             for settle in (8, 2)]
    found = rtl.run_cases(cases, tmp_path_factory.mktemp("settle"))
    return {case["name"]: [c for c in found["checks"] if c["case"] == case["name"]] for case in cases}


def failed(checks):
    return sorted({c["name"] for c in checks if not c["ok"]})


def test_a_settle_that_holds_the_dac_trains_as_the_model_says(results):
    checks = results["model_synthetic:settle_8"]
    assert checks and failed(checks) == []


def test_a_settle_shorter_than_the_dacs_jump_is_caught(results):
    assert failed(results["model_synthetic:settle_2"])
