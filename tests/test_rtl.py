"""Tests of the logic bench's own reference computations and of its runner's refusals (ospod.rtl).

The bench itself (python -m ospod.rtl bench) simulates the RTL; these tests check, on small known inputs,
what it compares the RTL with: the code the four-try ZQ search must give, whether a point passes, the window
rule, the alignment select of a case, and that a missing or garbled input is an error, never a pass.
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


def test_crossing_code_saturates_at_both_ends():
    assert rtl.crossing_code(table(0)) == (0, True)      # never 1: an open ZQ resistor
    assert rtl.crossing_code(table(16)) == (15, True)    # always 1: ZQ shorted to VDDQ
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

    def zq_cmp(self, phase, pdcal, pucal):
        if phase == 0:
            return int(self.pd[pdcal] > self.rzq)
        return int(self.pu[pucal] > self.pd[pdcal])


def test_expected_zq_pull_up_is_against_the_pull_down_code():
    pd = [400 - 15 * c for c in range(16)]               # crosses 240 between codes 10 (250) and 11 (235)
    pu = [420 - 12 * c for c in range(16)]               # against pd(10) = 250: 252 at 14, 240 at 15
    exp = rtl.expected_zq(FakeModel(pd, pu))
    assert exp == {"pdcal": 10, "pucal": 14, "pd_fail": False, "pu_fail": False}


def test_expected_zq_open_resistor_fails_on_the_pull_down():
    pd = [400 - 15 * c for c in range(16)]
    exp = rtl.expected_zq(FakeModel(pd, pd, rzq=1e12))
    assert exp["pd_fail"] and exp["pdcal"] == 0 and exp["pucal"] is None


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
    for phase, pd, pu in itertools.product((0, 1), range(16), range(16)):
        assert part.zq_cmp(phase, pd, pu) == model.zq_cmp(phase, pd, pu)


def test_zq_part_refuses_a_missing_field(tmp_path):
    from ospod.model import ModelError
    path, data = zq_only(tmp_path)
    broken = json.loads(path.read_text())
    del broken["zq"]["cmp_offset_v"]
    path.write_text(json.dumps(broken))
    with pytest.raises(ModelError):
        rtl.ZqPart.load(path)


def test_find_zq_on_a_zq_only_model(tmp_path):
    """The logic's ZQ calibration (Icarus, a few seconds) ends on the model's crossing codes."""
    from ospod.model import Model
    path, data = zq_only(tmp_path)
    found = rtl.find_zq(path, tmp_path / "run")
    exp = rtl.expected_zq(Model(data))
    assert (found["pdcal"], found["pucal"]) == (exp["pdcal"], exp["pucal"])
    assert not found["zq_fail"] and not found["zq_timeout"]
