"""Tests of the write FIFO (rtl/ospod_tx_fifo.sv): the logic bench's write FIFO case (txfifo) on a short list of
CKD's phases, clean and on a copy of rtl/ with the planted fault tests/faults/tx_fifo_bypassed.patch (the nibbles
straight from the slip's clk300 registers, past the FIFO)."""

from ospod import rtl


def txfifo_case(folder, rtl_dir=None):
    model = rtl.CASES_DIR / "model_synthetic.json"
    case = {"name": "model_synthetic:txfifo_short", "kind": "txfifo", "model": str(model),
            "ckd_shifts": [rtl.txfifo_shifts()[0]], "drift_bursts": 1}
    found = rtl.run_cases([case], folder, rtl_dir)
    return {c["name"]: (c["ok"], c["miss"]) for c in found["checks"]}


def test_the_logic_bench_holds_the_write_fifo_and_catches_nibbles_that_bypass_it(tmp_path, patched_rtl):
    clean = txfifo_case(tmp_path / "clean")
    assert clean and all(ok for ok, _ in clean.values())
    for name in ("txfifo_levelled_ckd_-1667ps", "txfifo_trained_ckd_-1667ps", "txfifo_words_ckd_-1667ps",
                 "txfifo_words_under_drift"):
        assert clean[name] == (True, False)
    patch = rtl.ROOT / "tests" / "faults" / "tx_fifo_bypassed.patch"
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    faulty = txfifo_case(tmp_path / "faulty", patched_rtl(patch, no_fuzz=True))
    # without the FIFO, CKD's drift across a clk300 edge takes a nibble twice or not at all, and the twin's latency
    # (which counts the FIFO) is no longer training's
    assert faulty["txfifo_words_under_drift"] == (False, False)
    assert faulty["txfifo_trained_ckd_-1667ps"] == (False, False)
