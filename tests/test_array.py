"""Tests of the leg array's bench (ospod.array, sign-off bench `legs`): its gate wiring, its parser and its
figures, on small known inputs; a missing or garbled input must fail."""

import pytest

from ospod import array


def test_gate_nets_turn_on_one_leg_of_one_side():
    for side in ("pd", "pu"):
        for leg in range(array.LEGS):
            nets = array.gate_nets(side, leg)
            assert len(nets) == 70
            # pull-up gates come first (5 a leg), then the pull-down gates
            base = (0 if side == "pu" else 35) + 5 * leg
            assert nets[base + 1:base + 5] == [f"C{side.upper()}{i}" for i in range(4)]
            # main gate on: pull-up low (0), pull-down high (H)
            assert nets[base] == ("0" if side == "pu" else "H")
            # every other gate is off: pull-up gates at VDDQ, pull-down gates at 0
            for i, net in enumerate(nets):
                if base <= i < base + 5:
                    continue
                assert net == ("VQ" if i < 35 else "0")


def test_body_holds_fourteen_arrays_and_four_tries():
    text = array.body()
    assert sum(1 for line in text.splitlines() if line.endswith(" pod_legs")) == 14
    assert "foreach bit 8 4 2 1" in text
    # each leg's own four code sources
    assert sum(1 for line in text.splitlines() if line.startswith("VCpd3_")) == 4
    assert text.count("echo array ") == 28 and text.count("echo common ") == 14


def _rows(base, step, strap):
    return [{c: base - step * c + s for c in range(16)} for s in strap]


def _table(base_pd=330.0, base_pu=350.0, step=10.0, strap=(0, 1, 2, 3, 2, 1, 0)):
    """Legs whose RON falls by `step` a code from `base`, plus a strap share for each leg (every code known)."""
    return {"pd": _rows(base_pd, step, strap), "pu": _rows(base_pu, step, strap)}


def _common(table, code):
    return {side: [row[code] for row in rows] for side, rows in table.items()}


def _log(table, common, code):
    lines = []
    for side, rows in table.items():
        for k, row in enumerate(rows):
            for c, r in row.items():
                lines.append(f"array {side} {k} {c}.000000e+00 {r}")
            lines.append(f"common {side} {k} {code} {common[side][k]}")
    return "\n".join(lines)


def test_parse_reads_every_value_back():
    table = _table()
    common = _common(table, 9)
    assert array.parse(_log(table, common, 9)) == (table, common, {"pd": 9, "pu": 9})


def test_parse_refuses_missing_garbled_and_unphysical_values():
    table = _table()
    log = _log(table, _common(table, 9), 9)
    with pytest.raises(array.ArrayError):
        array.parse("\n".join(l for l in log.splitlines() if not l.startswith("common pd 3")))   # one missing
    with pytest.raises(array.ArrayError):
        array.parse(log + "\narray xx 0 0 100")                    # unknown side
    with pytest.raises(array.ArrayError):
        array.parse(log + "\narray pd 3 5 -1e9")                   # not a leg resistance
    with pytest.raises(array.ArrayError):
        array.parse(log + "\ncommon pd 3 4 250")                   # two common codes
    with pytest.raises(array.ArrayError):
        array.parse(log + "\narray pd x 5 250")                    # garbled
    with pytest.raises(array.ArrayError):
        array.parse("")


def test_search_ends_at_the_last_code_above_240_ohm():
    # pd: 330 - 10 c + strap; leg 0 (strap 0): 250 at c = 8, 240 at c = 9 (not above): the search keeps 8
    table = _table()
    values, per_leg = array.figures(table, _common(table, 9))
    assert per_leg["pd"][0] == (8, 250.0)
    # leg 3 (strap 3): 243 at c = 9, 233 at c = 10: code 9
    assert per_leg["pd"][3] == (9, 243.0)
    # pu: 350 - 10 c: leg 0 at 10 (250), leg 3 at 11 (243)
    assert per_leg["pu"][0] == (10, 250.0) and per_leg["pu"][3] == (11, 243.0)


def test_search_refuses_a_try_the_deck_did_not_measure():
    table = _table()
    del table["pd"][2][12]          # the first tries are 8, then 12 (8 + 4) while RON stays above 240
    with pytest.raises(array.ArrayError):
        array.figures(table, _common(_table(), 9))


def test_worst_leg_and_spread_in_both_orders():
    # the leg farthest from 240 ohm is the row's figure, wherever it sits
    table = _table()
    values, _ = array.figures(table, _common(table, 9))
    assert values["pd_0p5_ohm"] == 250.0 and values["pd_worst_leg"] == 0
    table = _table(strap=tuple(reversed((0, 1, 2, 3, 4, 5, 9))))
    values, _ = array.figures(table, _common(table, 9))
    # leg 0 strap 9: 249 at c = 9 (9 from 240); leg 6 strap 0: 250 at 8 (10 from 240): leg 6 is worse
    assert values["pd_worst_leg"] == 6 and values["pd_0p5_ohm"] == 250.0
    table = _table(strap=(0, 1, 2, 3, 4, 5, 9))
    values, _ = array.figures(table, _common(table, 9))
    assert values["pd_worst_leg"] == 0 and values["pd_0p5_ohm"] == 250.0
    # spread at the common code: the largest less the smallest strap share
    assert values["pd_spread_ohm"] == pytest.approx(9.0)


def test_a_factor_of_two_in_the_resistance_shows():
    table = _table()
    values, _ = array.figures(table, _common(table, 9))
    doubled = {side: [{c: 2 * r for c, r in row.items()} for row in rows] for side, rows in _table().items()}
    twice, _ = array.figures(doubled, _common(doubled, 15))
    # every code stays above 240 ohm: the search ends at 15, well over the row's 264 ohm
    assert twice["pd_code"] == 15 and twice["pd_0p5_ohm"] > 264 and values["pd_0p5_ohm"] < 264
