"""Tests of the legs' code range (ospod.legrange): its cases, the crossing, the ideal search's landing and the
pull-up's target from the pull-down's landing, the step, the flags, the extremes and the parsing of a log."""

import pytest

from ospod import calcases, legrange


def _table(pd5, pu5):
    """A leg table whose 0.2 and 0.8 VDDQ rows are the 0.5 VDDQ row scaled (0.87 / 1.25 pull-down, mirrored)."""
    return {"pd": [[0.87 * r for r in pd5], list(pd5), [1.25 * r for r in pd5]],
            "pu": [[1.12 * r for r in pu5], list(pu5), [0.92 * r for r in pu5]]}


def test_forty_nine_cases_with_the_splits_and_the_locked_corners():
    cases = legrange.cases()
    names = [c["name"] for c in cases]
    assert len(names) == 49 == len(set(names))
    splits = [c for c in cases if c["vdd"] != c["vddq"]]
    assert {(c["process"], c["passive"], c["temp"], c["vdd"], c["vddq"]) for c in splits} == {
        ("ss", "wcs", 95, 1.14, 1.26), ("ss", "wcs", 95, 1.26, 1.14),
        ("ff", "bcs", 0, 1.14, 1.26), ("ff", "bcs", 0, 1.26, 1.14)}
    assert legrange.locked_names() == {"tt_1.20V_27C": "tt", "ss_1.14V_95C": "slow", "ff_1.26V_0C": "fast"}


def test_a_split_case_header_carries_both_supplies():
    case = next(c for c in legrange.cases() if c["vdd"] == 1.26 and c["vddq"] == 1.14 and c["process"] == "ff")
    head = legrange.header(case)
    assert ".param vdd=1.26" in head and ".param vddq=1.14" in head and "res_bcs" in head and ".temp 0" in head


def test_crossing_between_codes_and_past_the_ends():
    ron = [300 - 10 * c for c in range(16)]            # 300 ... 150
    assert legrange.crossing(ron, 235.0) == pytest.approx(6.5)
    assert legrange.crossing(ron, 240.0) == pytest.approx(6.0)
    assert legrange.crossing(ron, 310.0) == pytest.approx(-1.0)
    assert legrange.crossing(ron, 140.0) == pytest.approx(16.0)
    with pytest.raises(legrange.RangeError):
        legrange.crossing([300, 290, 295] + [280 - c for c in range(13)], 285.0)


def test_found_is_the_last_code_above_the_target_and_the_step_is_there():
    ron = [300 - 10 * c for c in range(16)]
    assert legrange.found(ron, 235.0) == 6            # 240 > 235 >= 230
    assert legrange.found(ron, 240.0) == 5            # 240 is not above 240
    assert legrange.step_at(ron, 6.5) == pytest.approx(10.0)
    uneven = [300 - 10 * c - (c * c) / 4 for c in range(16)]
    assert legrange.step_at(uneven, 2.3) == pytest.approx(uneven[2] - uneven[3])


def test_pull_up_target_follows_the_pull_down_landing():
    pd5 = [300 - 12 * c for c in range(16)]            # T_pd = 231.98: crossing 5.67, lands at code 5 (240)
    pu5 = [320 - 15 * c for c in range(16)]
    got = legrange.analyse(_table(pd5, pu5), offsets=(0.0085, 0.0085))
    ratio = 0.4915 / 0.5085
    assert got["t_pd"] == pytest.approx(240 * ratio)
    assert got["pd_code"] == 5 and got["pd_x"] == pytest.approx((300 - 240 * ratio) / 12)
    assert got["t_pu"] == pytest.approx(240.0 * ratio)  # RON_pd at code 5, not the pull-down's own target
    assert got["pu_code"] == 5 and got["pu_x"] == pytest.approx((320 - 240 * ratio) / 15)
    assert got["pd_ron"] == pytest.approx([0.87 * 240, 240, 1.25 * 240])
    assert got["pu_ron"] == pytest.approx([1.12 * 245, 245, 0.92 * 245])
    # the band: the pull-down anywhere in its step, T_pu from T_pd x ratio to (T_pd + 12) x ratio
    t_pd = 240 * ratio
    assert got["pu_band"] == pytest.approx([(320 - (t_pd + 12) * ratio) / 15, (320 - t_pd * ratio) / 15])
    # no offset: the target is the bench 240 ohm itself
    assert legrange.analyse(_table(pd5, pu5), offsets=(0.0, 0.0085))["t_pd"] == pytest.approx(240.0)
    # the taps apart: the pull-down's target from VL's offset, the pull-up's ratio from VH's
    apart = legrange.analyse(_table(pd5, pu5), offsets=(0.002, 0.0085))
    assert apart["t_pd"] == pytest.approx(240 * 0.498 / 0.502)
    assert apart["t_pu"] == pytest.approx(pd5[apart["pd_code"]] * ratio)


def test_flags_codes_crossings_and_rows():
    bounds = calcases.limits()
    good = {"pd_code": 5, "pd_x": 5.4, "pd_ron": [207.0, 238.0, 298.0],
            "pu_code": 6, "pu_x": 6.2, "pu_ron": [266.0, 235.0, 217.0]}
    assert legrange.flags(good, bounds) == []
    low = dict(good, pd_code=1, pd_x=1.8)
    assert legrange.flags(low, bounds) == ["pd code 1", "pd crossing 1.80"]
    edge = dict(good, pu_code=13, pu_x=13.6)            # lands inside 2..13, but past the crossing's room
    assert legrange.flags(edge, bounds) == ["pu crossing 13.60"]
    ron = dict(good, pu_ron=[266.0, 265.0, 217.0])
    assert legrange.flags(ron, bounds) == ["ron_pu_0p5 265.0"]


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_either_order(order):
    results = [{"name": "a", "schematic": {"pd_x": 4.0}}, {"name": "b", "schematic": {"pd_x": 2.7}},
               {"name": "c", "schematic": {"pd_x": 12.9}}, {"name": "d", "error": "failed"}][::order]
    assert legrange.extremes(results, "schematic", "pd") == ((2.7, "b"), (12.9, "c"))
    with pytest.raises(legrange.RangeError):
        legrange.extremes(results, "extracted", "pd")


def _log(skip=None, value=None):
    lines = []
    for side in ("pd", "pu"):
        for code in range(16):
            for j in range(3):
                name = f"r{side}_{code}_{j}"
                if name != skip:
                    lines.append(f"{name} = {value if value is not None else 300 - 5 * code + j}")
    return "\n".join(lines) + "\n"


def test_tables_parse_and_refuse_a_missing_or_garbled_value():
    got = legrange.tables(_log())
    assert got["pd"][1][:3] == [301.0, 296.0, 291.0] and got["pu"][2][15] == 227.0
    with pytest.raises(legrange.RangeError, match="rpu_7_1"):
        legrange.tables(_log(skip="rpu_7_1"))
    with pytest.raises(legrange.RangeError):
        legrange.tables(_log(value="-1.0"))


def test_currents_parse_and_refuse_a_missing_value():
    assert legrange.currents("i15pd = 7.3e-03\ni15pu = 7.9e-03\n") == {"pd": 7.3e-3, "pu": 7.9e-3}
    with pytest.raises(legrange.RangeError):
        legrange.currents("i15pd = 7.3e-03\n")


def test_current_body_puts_the_whole_vddq_across_each_leg_at_code_15():
    body = legrange.current_body()
    assert "VD D 0 {vddq}" in body and "VU U 0 0" in body
    assert all(f"VCPD{i} CPD{i} 0 {{vdd}}" in body for i in range(4))
    assert all(f"VCPU{i} CPU{i} 0 0" in body for i in range(4))


def test_summary_names_the_extremes_and_lists_flags_and_failures():
    bounds = calcases.limits()
    pd5 = [300 - 12 * c for c in range(16)]
    pu5 = [320 - 15 * c for c in range(16)]
    ok = legrange.analyse(_table(pd5, pu5))
    ok["i15"] = {"pd": 7.35e-3, "pu": 7.89e-3}
    fast = legrange.analyse(_table([255 - 12 * c for c in range(16)], pu5))   # lands at code 1
    fast["i15"] = ok["i15"]
    results = [{"name": "tt_1.20V_27C", "schematic": ok}, {"name": "ff_1.26V_0C", "schematic": fast},
               {"name": "ss_1.14V_95C", "error": "SimulationError: ngspice failed"}]
    text, summary, flagged, failed = legrange.summarise(results, bounds, (0.002, 0.0085), "test")
    # T_pd = 240 x 0.498 / 0.502 = 238.09 ohm: crossings (255 - 238.09) / 12 = 1.41 and (300 - 238.09) / 12 = 5.16
    assert summary[0].startswith("schematic pd: crossing 1.41 (ff_1.26V_0C) to 5.16 (tt_1.20V_27C)")
    assert any(f.startswith("ff_1.26V_0C schematic: pd code 1") for f in flagged)
    assert failed == ["ss_1.14V_95C: SimulationError: ngspice failed"]
    assert "| tt_1.20V_27C (tt) |" in text and "7.35 / 7.89" in text
