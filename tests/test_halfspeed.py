"""Tests of ospod.halfspeed's command line: the corner by hand, or a sign-off run's header and netlist (make
half-speed FROM=...), and the unit interval it sets."""

import os

import pytest

from ospod import corner, halfspeed, lane, spice
from ospod.char import pulse


@pytest.fixture
def stage_calls(monkeypatch):
    """ospod.corner.stage replaced by a recorder (no simulation); the unit intervals put back afterwards."""
    calls = []
    monkeypatch.setattr(corner, "stage", lambda which, out: calls.append((which, out, spice.corner_name())) or 0)
    for module in (lane, pulse):
        monkeypatch.setattr(module, "UI", module.UI)
        monkeypatch.setattr(module, "TCK", module.TCK)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    return calls


def test_by_hand_the_corner_is_the_command_lines(stage_calls, tmp_path):
    assert halfspeed.main(["--corner", "slow", "--out", str(tmp_path / "hs")]) == 0
    assert stage_calls == [("lane", tmp_path / "hs", "slow")]
    assert lane.UI == pytest.approx(2 / 1.2e9) and lane.TCK == pytest.approx(4 / 1.2e9)
    assert pulse.UI == lane.UI and pulse.TCK == lane.TCK


def test_from_a_signoff_run_the_corner_is_its_headers(stage_calls, tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* fast\n.temp 0\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    assert halfspeed.main([]) == 0
    which, out, name = stage_calls[0]
    assert (which, name) == ("lane", "fast") and out.parts[-2:] == ("half-speed", "fast")


def test_a_corner_given_beside_a_signoff_header_is_refused(stage_calls, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    with pytest.raises(SystemExit) as stop:
        halfspeed.main(["--corner", "tt"])
    assert stop.value.code != 0 and stage_calls == []
