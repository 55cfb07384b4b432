"""Tests of the calibration-case sweep (ospod.calcases): its 45 cases, their headers, the judging of a side
against the locked RON rows and the counts, with a failing and a crashed case."""

import pytest

from ospod import calcases


def test_forty_five_distinct_cases():
    names = [c["name"] for c in calcases.cases()]
    assert len(names) == 45 == len(set(names))
    assert {c["process"] for c in calcases.cases()} == {"tt", "ss", "ff", "sf", "fs"}


def test_header_takes_the_case_s_process_passives_supplies_and_temperature():
    ss = calcases.header({"process": "ss", "v": 1.14, "vddq": 1.14, "temp": 95})
    assert "mos_ss" in ss and "res_wcs" in ss and "cap_wcs" in ss and ".temp 95" in ss
    assert ".param vdd=1.14" in ss and ".param vddq=1.14" in ss
    sf = calcases.header({"process": "sf", "v": 1.26, "vddq": 1.26, "temp": 0})
    assert "mos_sf" in sf and "res_typ" in sf and "dio_tt" in sf and ".param vddq=1.26" in sf
    ff = calcases.header({"process": "ff", "v": 1.2, "vddq": 1.2, "temp": 27})
    assert "res_bcs" in ff and "mos_ff" in ff


def test_limits_are_the_locked_rows():
    bounds = calcases.limits()
    assert bounds["ron_pd_0p5"] == (216, 264) and bounds["ron_pd_0p2"] == (144, 264)
    assert bounds["ron_pu_0p8"] == (144, 264) and bounds["ron_pu_0p2"] == (216, 336)


def test_judge_each_side_against_its_own_rows():
    bounds = calcases.limits()
    assert calcases.judge("pd", [207.0, 238.0, 298.0], bounds)
    # the same three values are a pull-up leg's shape the other way round: 0.8 VDDQ at 298 is out (max 264)
    assert not calcases.judge("pu", [207.0, 238.0, 298.0], bounds)
    assert calcases.judge("pu", [266.0, 235.0, 217.0], bounds)
    assert not calcases.judge("pd", [207.0, 265.0, 298.0], bounds)     # 0.5 VDDQ just over 264


def _view(pd, pu, pdcal=5, pucal=6, legs=None):
    v = {"pdcal": pdcal, "pucal": pucal, "zq_fail": 0, "pd": pd, "pu": pu}
    if legs is not None:
        v["legs"] = legs
    return v


def _case(name, schematic, extracted=None, split=False):
    r = {"name": name, "process": "tt", "v": 1.2, "vddq": 1.2, "temp": 27, "schematic": schematic}
    if extracted is not None:
        r["extracted"] = extracted
    if split:
        r["split"] = True
    return r


GOOD_PD, GOOD_PU = [207.0, 238.0, 298.0], [266.0, 235.0, 217.0]


def test_summary_counts_and_lists_the_failing_and_the_crashed():
    bounds = calcases.limits()
    good = _view(GOOD_PD, GOOD_PU, legs={"pd": [GOOD_PD] * 7, "pu": [GOOD_PU] * 7})
    bad_legs = _view(GOOD_PD, GOOD_PU, legs={"pd": [GOOD_PD] * 6 + [[207.0, 270.0, 298.0]], "pu": [GOOD_PU] * 7})
    results = [_case("a", _view(GOOD_PD, GOOD_PU), good),
               _case("b", _view(GOOD_PD, [266.0, 270.0, 217.0]), bad_legs),
               {"name": "c", "error": "SimulationError: ngspice failed"},
               _case("s", _view(GOOD_PD, GOOD_PU), good, split=True)]
    text, summary, failing = calcases.summarise(results, bounds, extracted={"replica": "r", "array": "a"})
    assert summary[:2] == ["pd: 2/3 schematic, 1/3 extracted", "pu: 1/3 schematic, 2/3 extracted"]
    assert summary[2:] == ["pd (split supplies): 1/1 schematic, 1/1 extracted",
                           "pu (split supplies): 1/1 schematic, 1/1 extracted"]
    assert any(f.startswith("b pd extracted") for f in failing) and any(f.startswith("b pu schematic") for f in failing)
    assert any(f.startswith("c (simulation failed") for f in failing)
    assert "OUT (legs 6)" in text


def test_a_code_outside_two_to_thirteen_fails_the_side():
    bounds = calcases.limits()
    for code in (1, 14):
        results = [_case("edge", _view(GOOD_PD, GOOD_PU, pdcal=code))]
        _, summary, failing = calcases.summarise(results, bounds, extracted=None)
        assert summary == ["pd: 0/1 schematic", "pu: 1/1 schematic"]
        assert failing == [f"edge pd schematic: in; code {code} outside 2..13"]
    _, summary, _ = calcases.summarise([_case("ok", _view(GOOD_PD, GOOD_PU, pdcal=2, pucal=13))], bounds, None)
    assert summary == ["pd: 1/1 schematic", "pu: 1/1 schematic"]


def test_split_cases_set_each_supply():
    splits = calcases.split_cases()
    assert len(splits) == 4 and all(s["split"] for s in splits)
    assert {(s["process"], s["temp"], s["v"], s["vddq"]) for s in splits} == {
        ("ss", 95, 1.14, 1.26), ("ss", 95, 1.26, 1.14), ("ff", 0, 1.14, 1.26), ("ff", 0, 1.26, 1.14)}
    text = calcases.header(splits[0])
    assert ".param vdd=1.14" in text and ".param vddq=1.26" in text


# ---------------------------------------------------------------- the mismatch run (ospod.calmismatch)

from ospod import calmismatch  # noqa: E402


def test_mismatch_seeds_parse_and_refuse_garbage():
    assert calmismatch.parse_seeds("1-4") == [1, 2, 3, 4]
    assert calmismatch.parse_seeds("2,5,7-8") == [2, 5, 7, 8]
    for bad in ("0-3", "a", "1,1", "", "3-1"):
        with pytest.raises(ValueError):
            calmismatch.parse_seeds(bad)


def test_mismatch_summary_statistics_and_the_outside_samples():
    bounds = calcases.limits()
    def sample(seed, pd_mid, pu_mid):
        pd = [[207.0, pd_mid, 298.0]] * 7
        pu = [[266.0, pu_mid, 217.0]] * 7
        return {"seed": seed, "replica": {"pdcal": 5, "pucal": 6, "pd_0p5_ohm": 244.0, "pu_0p5_ohm": 240.0},
                "legs": {"pd": pd, "pu": pu}}
    results = [sample(1, 240.0, 236.0), sample(2, 250.0, 246.0), sample(3, 266.0, 241.0),
               {"seed": 4, "error": "SimulationError: ngspice failed"}]
    text, summary, outside = calmismatch.summarise(results, bounds)
    x = [240.0, 250.0, 266.0]
    m, s = sum(x) / 3, (sum((v - sum(x) / 3) ** 2 for v in x) / 2) ** 0.5
    assert summary[0] == (f"pd: the array's worst leg at 0.5 VDDQ over 3 samples: mean {m:.1f}, sigma {s:.2f} ohm, "
                          f"mean -/+ 3 sigma {m - 3 * s:.1f} to {m + 3 * s:.1f} ohm")
    assert outside == ["seed 3 pd legs [0, 1, 2, 3, 4, 5, 6]", "seed 4 (simulation failed)"]
    assert "| 4 | failed: SimulationError" in text
