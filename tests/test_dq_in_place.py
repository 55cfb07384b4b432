"""Each DQ in its own place, in the logic bench (tb_byte on Icarus, the synthetic model): the bench's DRAM starts DQ
i's burst ospod.rtl.STAGGER_WORDS x i words after DQ0's, and the full case checks that each DQ's first word comes
that many words after DQ0's (mission_dq_in_place). On a copy of rtl/ with the planted miswire
tests/faults/dq_swap_rx_fifo.patch (DQ2's and DQ3's bits swapped at the read FIFO) every word is still PRBS7 from
the seed, and only that check fails. The read DBI case (rd_dbi: words of each DQ's own, random from a fixed seed)
catches the same miswire by the words themselves (rd_dbi_dq_in_place: DQ3's words in DQ2's place)."""


import pytest

from ospod import rtl

SYNTHETIC = rtl.CASES_DIR / "model_synthetic.json"
PATCH = rtl.ROOT / "tests" / "faults" / "dq_swap_rx_fifo.patch"


def run(folder, rtl_dir=None):
    """The full case (short points) and the read DBI case on the synthetic model; each check's name and whether it
    held in every case that made it."""
    cases = [{"name": "model_synthetic:dq_place", "kind": "full", "model": str(SYNTHETIC),
              "settings": dict(rtl.QUICK_SETTINGS)},
             {"name": "model_synthetic:rd_dbi", "kind": "rd_dbi", "model": str(SYNTHETIC)}]
    found = rtl.run_cases(cases, folder, rtl_dir)
    checks = {}
    for c in found["checks"]:
        checks[c["name"]] = checks.get(c["name"], True) and c["ok"]
    return checks


def test_the_stagger_is_a_word_a_dq():
    assert rtl.STAGGER_WORDS == 1
    assert all(rtl.case_config(f"case{i}")["stagger"] == 1 for i in range(4))


def test_every_dq_in_place_passes(tmp_path):
    checks = run(tmp_path / "clean")
    assert checks["mission_dq_in_place"] and checks["rd_dbi_dq_in_place"] and all(checks.values())


def test_a_miswired_pair_of_dq_is_caught_by_the_time_of_its_words(tmp_path, patched_rtl):
    checks = run(tmp_path / "miswired", patched_rtl(PATCH))
    assert not checks["mission_dq_in_place"]
    assert checks["mission_prbs7_words"]          # PRBS7 from the seed on every DQ: the words alone do not show it
    assert not checks["rd_dbi_dq_in_place"]       # words of each DQ's own do
    assert not checks["rd_dbi_on_user_words"]
