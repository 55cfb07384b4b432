"""Tests of the calibration-case sweep (ospod.calcases): its 45 cases, their headers, the judging of a side
against the locked RON rows and the counts, with a failing and a crashed case."""

import pytest

from ospod import calcases


def test_forty_five_distinct_cases():
    names = [c["name"] for c in calcases.cases()]
    assert len(names) == 45 == len(set(names))
    assert {c["process"] for c in calcases.cases()} == {"tt", "ss", "ff", "sf", "fs"}


def test_header_takes_the_case_s_process_passives_supplies_and_temperature():
    ss = calcases.header({"process": "ss", "v": 1.14, "temp": 95})
    assert "mos_ss" in ss and "res_wcs" in ss and "cap_wcs" in ss and ".temp 95" in ss
    assert ".param vdd=1.14" in ss and ".param vddq=1.14" in ss
    sf = calcases.header({"process": "sf", "v": 1.26, "temp": 0})
    assert "mos_sf" in sf and "res_typ" in sf and "dio_tt" in sf and ".param vddq=1.26" in sf
    ff = calcases.header({"process": "ff", "v": 1.2, "temp": 27})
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


def _case(name, pd, pu, legs=None):
    r = {"name": name, "process": "tt", "v": 1.2, "temp": 27, "pdcal": 5, "pucal": 6, "zq_fail": 0,
         "schematic": {"pd": pd, "pu": pu}}
    if legs is not None:
        r["extracted_legs"] = legs
    return r


def test_summary_counts_and_lists_the_failing_and_the_crashed():
    bounds = calcases.limits()
    good_pd, good_pu = [207.0, 238.0, 298.0], [266.0, 235.0, 217.0]
    bad_legs = {"pd": [good_pd] * 6 + [[207.0, 270.0, 298.0]], "pu": [good_pu] * 7}
    results = [_case("a", good_pd, good_pu, {"pd": [good_pd] * 7, "pu": [good_pu] * 7}),
               _case("b", good_pd, [266.0, 270.0, 217.0], bad_legs),
               {"name": "c", "error": "SimulationError: ngspice failed"}]
    text, summary, failing = calcases.summarise(results, bounds, extracted="x.spice")
    assert summary == ["pd: 2/3 schematic, 1/3 extracted", "pu: 1/3 schematic, 2/3 extracted"]
    assert "b pd extracted" in failing and "b pu schematic" in failing and "c (simulation failed)" in failing
    assert "OUT (legs 6)" in text
