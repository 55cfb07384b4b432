"""Tests of ospod.char.rx: parsing of its logs, and its two decks' control sections run in ngspice on
stand-in cells with known answers (a comparator with a set offset, a DAC with the ideal staircase).

The stand-ins are bench-style behavioural sources written here, not the project's circuits: they test
the search and the code loop, not the blocks. ngspice runs without the kit (a header of .param lines).
"""

import pathlib

import numpy as np
import pytest

from ospod import spice
from ospod.char import rx

VDD = 1.2


# ---------------------------------------------------------------- parsing

def vref_log(values, extra=True):
    lines = ["Circuit: ospod characterisation", "Doing analysis at TEMP = 27"] if extra else []
    for code, v in enumerate(values):
        lines.append(f"code {code} vref {v:.6e}")
        if extra:
            lines.append("No. of Data Rows : 1")
    return "\n".join(lines) + "\n"


IDEAL = [(72 + code) / 150 * VDD for code in range(64)]


def test_parse_vref_reads_every_code_in_order():
    log = vref_log(IDEAL)
    assert rx.parse_vref(log) == pytest.approx(IDEAL, abs=1e-6)
    shuffled = "\n".join(reversed(log.splitlines()))
    assert rx.parse_vref(shuffled) == pytest.approx(IDEAL, abs=1e-6)


@pytest.mark.parametrize("garble", ["missing code", "repeated code", "text", "nan", "code 64", "empty"])
def test_parse_vref_garbled_fails(garble):
    lines = vref_log(IDEAL, extra=False).splitlines()
    if garble == "missing code":
        del lines[40]
    elif garble == "repeated code":
        lines[41] = lines[40]
    elif garble == "text":
        lines[10] = "code 10 vref abc"
    elif garble == "nan":
        lines[10] = "code 10 vref nan"
    elif garble == "code 64":
        lines.append("code 64 vref 1.1")
    elif garble == "empty":
        lines = []
    with pytest.raises(spice.SimulationError):
        rx.parse_vref("\n".join(lines) + "\n")


OFFSETS = [7.3e-3, -12.1e-3, 0.4e-3, 25.0e-3]


def offsets_log(values, order=None):
    order = order or range(len(values))
    return "\n".join(["Note: Simulation executed from .control section"] +
                     [f"slicer_offset_{k} = {values[k]:.6g}" for k in order]) + "\n"


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_parse_offsets_in_either_order(order):
    assert rx.parse_offsets(offsets_log(OFFSETS, order), 4) == pytest.approx(OFFSETS, rel=1e-5)


@pytest.mark.parametrize("garble", ["no turn", "missing", "repeated", "text", "nan", "outside bracket", "index 4"])
def test_parse_offsets_garbled_fails(garble):
    lines = offsets_log(OFFSETS).splitlines()
    if garble == "no turn":
        lines[3] = "slicer 2: no turn of Q inside -/+ 0.2 V (code 2)"
    elif garble == "missing":
        del lines[2]
    elif garble == "repeated":
        lines[2] = lines[1]
    elif garble == "text":
        lines[2] = "slicer_offset_1 = oops"
    elif garble == "nan":
        lines[2] = "slicer_offset_1 = nan"
    elif garble == "outside bracket":
        lines[2] = "slicer_offset_1 = 0.35"
    elif garble == "index 4":
        lines.append("slicer_offset_4 = 0.001")
    with pytest.raises(spice.SimulationError):
        rx.parse_offsets("\n".join(lines) + "\n", 4)


def test_summary_mean_and_sample_sigma():
    s = rx.summary([-2e-3, 0.0, 8e-3])
    assert s["mean_v"] == pytest.approx(2e-3, rel=1e-12)
    assert s["sigma_v"] == pytest.approx(np.sqrt((16e-6 + 4e-6 + 36e-6) / 2), rel=1e-12)
    assert s["offsets_v"] == [-2e-3, 0.0, 8e-3]


@pytest.mark.parametrize("values", [[], [1e-3], [1e-3, float("nan")]])
def test_summary_garbled_fails(values):
    with pytest.raises(spice.SimulationError):
        rx.summary(values)


def test_slicer_offset_runs_one_deck_a_seed_with_its_mismatch_seed(monkeypatch, tmp_path):
    calls = []
    logs = {5: offsets_log([1e-3, 2e-3, 3e-3, 4e-3]), 9: offsets_log([-1e-3, -2e-3, -3e-3, -4e-3], [3, 1, 0, 2])}

    def fake(folder, name, body, cells, mismatch_seed=None, timeout=None):
        calls.append((pathlib.Path(folder).name, cells, mismatch_seed))
        return logs[mismatch_seed]
    monkeypatch.setattr(rx, "run_deck", fake)
    s = rx.slicer_offset(tmp_path, seeds=[5, 9])
    assert calls == [("slicer_seed5", ["slicer"], 5), ("slicer_seed9", ["slicer"], 9)]
    assert s["offsets_v"] == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3, -1e-3, -2e-3, -3e-3, -4e-3])
    assert s["mean_v"] == pytest.approx(0.0, abs=1e-15)


def test_slicer_offset_fails_on_a_log_without_its_lines(monkeypatch, tmp_path):
    monkeypatch.setattr(rx, "run_deck", lambda *a, **k: "ngspice printed nothing useful\n")
    with pytest.raises(spice.SimulationError):
        rx.slicer_offset(tmp_path, seeds=[1])
    with pytest.raises(spice.SimulationError):
        rx.vref(tmp_path)


# ---------------------------------------------------------------- the decks' control sections in ngspice

def run_plain(tmp_path, name, cells, body):
    """The body after a kit-less header, with stand-in cells; returns ngspice's log."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"{name}: test of ospod.char.rx\n.param vdd={VDD} vddq={VDD}\n{cells}\n{body}")
    return spice.run(deck, tmp_path, timeout=120)


# Offsets of the four stand-in comparators: unequal, both signs, one near zero, one near the bracket.
STAND_IN_OFFSETS = [7.3e-3, -12.1e-3, 0.4e-3, 0.19]


def comparator_cells(offsets):
    """slicer0..slicerN: Q = VDD when INP - INN > its offset (a static bench comparator), QB its complement."""
    cells = []
    for k, off in enumerate(offsets):
        cells += [f".subckt slicer{k} INP INN CLK Q QB VDD VSS",
                  f"BQ Q VSS V = (v(INP) - v(INN) > {off}) ? v(VDD) : 0",
                  f"BQB QB VSS V = (v(INP) - v(INN) > {off}) ? 0 : v(VDD)",
                  "RQ Q VSS 1meg", "RQB QB VSS 1meg",
                  f".ends slicer{k}"]
    return "\n".join(cells)


def per_instance(body, count):
    for k in range(count):
        body = body.replace(f"XS{k} inp{k} inn clk q{k} qb{k} vdd vss slicer\n", f"XS{k} inp{k} inn clk q{k} qb{k} vdd vss slicer{k}\n")
    return body


def test_offset_search_finds_known_offsets(tmp_path):
    body = per_instance(rx.offset_body(4), 4)
    log = run_plain(tmp_path, "search", comparator_cells(STAND_IN_OFFSETS), body)
    found = rx.parse_offsets(log, 4)
    assert np.abs(np.array(found) - STAND_IN_OFFSETS).max() < 0.06e-3, found


def test_offset_search_outside_the_bracket_fails(tmp_path):
    body = per_instance(rx.offset_body(2), 2)
    log = run_plain(tmp_path, "search_out", comparator_cells([5e-3, -0.25]), body)
    assert "slicer 1: no turn" in log
    with pytest.raises(spice.SimulationError, match="no turn"):
        rx.parse_offsets(log, 2)


def test_vref_code_loop_reads_each_code_bit_in_place(tmp_path):
    """A stand-in DAC with unequal bit weights (1, 2, 4, 8, 16, 32 mV): a swapped or stuck bit shows."""
    cells = "\n".join([
        ".subckt vref_dac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN VREF VDDQ VSS",
        "BV VREF VSS V = 0.5 + 1m*((v(CODE0) > 0.6) + 2*(v(CODE1) > 0.6) + 4*(v(CODE2) > 0.6) + "
        "8*(v(CODE3) > 0.6) + 16*(v(CODE4) > 0.6) + 32*(v(CODE5) > 0.6))",
        ".ends vref_dac"])
    log = run_plain(tmp_path, "codes", cells, rx.vref_body())
    assert rx.parse_vref(log) == pytest.approx([0.5 + 1e-3 * code for code in range(64)], abs=1e-7)
