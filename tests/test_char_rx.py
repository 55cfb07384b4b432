"""Tests of ospod.char.rx: parsing of its logs, sign-off's mismatch sample header, and the two decks' control
sections (the Vref DAC's, and sign-off's slicer deck that rx runs) in ngspice on stand-in cells with known answers (a
comparator with a set offset, a DAC with the ideal staircase).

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


def offset_log(mv):
    """A log of sign-off's slicer deck (benches/slicer_offset.sp) that found an offset of mv (mV)."""
    return ("Note: Simulation executed from .control section\n"
            f"trials 13, last bracket {mv / 1e3 - 2.4e-5:.6g} .. {mv / 1e3 + 2.4e-5:.6g} V\noffset_mv = {mv:g}\n")


def test_parse_offset_reads_millivolts_as_volts_with_the_sign():
    assert rx.parse_offset(offset_log(-5.15137)) == pytest.approx(-5.15137e-3, rel=1e-9)
    assert rx.parse_offset(offset_log(10.083)) == pytest.approx(10.083e-3, rel=1e-9)


@pytest.mark.parametrize("garble", ["no turn", "missing", "twice", "text", "nan", "outside bracket"])
def test_parse_offset_garbled_fails(garble):
    log = {"no turn": "slicer_offset: no 0-to-1 turn of Q for INP - INN from -0.2 V to 0.2 V (code 2: ...), no figure printed\n",
           "missing": "trials 13, last bracket 0 .. 0 V\n",
           "twice": offset_log(1.0) + "offset_mv = 2\n",
           "text": "offset_mv = oops\n", "nan": "offset_mv = nan\n", "outside bracket": "offset_mv = 250\n"}[garble]
    with pytest.raises(spice.SimulationError):
        rx.parse_offset(log)


def test_summary_mean_and_sample_sigma():
    s = rx.summary([-2e-3, 0.0, 8e-3])
    assert s["mean_v"] == pytest.approx(2e-3, rel=1e-12)
    assert s["sigma_v"] == pytest.approx(np.sqrt((16e-6 + 4e-6 + 36e-6) / 2), rel=1e-12)
    assert s["offsets_v"] == [-2e-3, 0.0, 8e-3]


@pytest.mark.parametrize("values", [[], [1e-3], [1e-3, float("nan")]])
def test_summary_garbled_fails(values):
    with pytest.raises(spice.SimulationError):
        rx.summary(values)


def test_slicer_offset_runs_sign_offs_deck_once_a_sample_with_its_seed(monkeypatch, tmp_path):
    calls = []
    logs = {5: offset_log(3.0), 9: offset_log(-7.0), 2: offset_log(1.0)}

    def fake(folder, name, body, cells, mismatch_seed=None, timeout=None, sample=None):
        calls.append((pathlib.Path(folder).name, cells, mismatch_seed, sample, body))
        return logs[sample]
    monkeypatch.setattr(rx, "run_deck", fake)
    s = rx.slicer_offset(tmp_path, seeds=[5, 9, 2])
    assert [c[:4] for c in calls] == [("sample_5", ["slicer"], None, 5), ("sample_9", ["slicer"], None, 9),
                                      ("sample_2", ["slicer"], None, 2)]
    # the body is sign-off's deck itself, its include of the slicer cell dropped
    body = calls[0][4]
    assert "XS inp inn clk q qb vdd vss slicer" in body and "circuits/slicer.sp" not in body
    assert s["offsets_v"] == pytest.approx([3e-3, -7e-3, 1e-3])
    assert s["mean_v"] == pytest.approx(-1e-3)
    for seeds in ([1], [3, 3]):
        with pytest.raises(spice.SimulationError):
            rx.slicer_offset(tmp_path, seeds=seeds)


def test_slicer_offset_fails_on_a_log_without_its_lines(monkeypatch, tmp_path):
    monkeypatch.setattr(rx, "run_deck", lambda *a, **k: "ngspice printed nothing useful\n")
    with pytest.raises(spice.SimulationError):
        rx.slicer_offset(tmp_path, seeds=[1, 2])
    with pytest.raises(spice.SimulationError):
        rx.vref(tmp_path)


SAMPLE_HEADER_TT = """.lib /k/cornerMOSlv.lib mos_tt
.lib /k/cornerMOShv.lib mos_tt
.lib /k/cornerRES.lib res_typ
.lib /k/cornerCAP.lib cap_typ
.lib /k/cornerHBT.lib hbt_typ
.lib /k/cornerDIO.lib dio_tt
.include /k/sg13g2_bondpad.lib
.temp 27
.param vdd=1.2
"""


def test_sample_header_is_sign_offs_for_that_sample(monkeypatch):
    # sign-off's header of sample 7 (as its decks build/signoff/.../tt_sample_N/run.sp show it): MOS lv and hv,
    # resistor, capacitor and HBT sections swapped for their mismatch twins, the diodes kept, seed 7 before .temp
    from ospod import char
    monkeypatch.setattr(char.spice, "header", lambda corner="tt": SAMPLE_HEADER_TT)
    got = char.sample_header(7).splitlines()
    assert got == [".lib /k/cornerMOSlv.lib mos_tt_mismatch", ".lib /k/cornerMOShv.lib mos_tt_mismatch",
                   ".lib /k/cornerRES.lib res_typ_mismatch", ".lib /k/cornerCAP.lib cap_typ_mismatch",
                   ".lib /k/cornerHBT.lib hbt_typ_mismatch", ".lib /k/cornerDIO.lib dio_tt",
                   ".include /k/sg13g2_bondpad.lib", ".option seed=7", ".temp 27", ".param vdd=1.2"]
    slow = SAMPLE_HEADER_TT.replace("mos_tt", "mos_ss").replace("_typ", "_wcs")
    monkeypatch.setattr(char.spice, "header", lambda corner="tt": slow)
    assert "res_wcs_mismatch" in char.sample_header(1) and "mos_ss_mismatch" in char.sample_header(1)


def test_sample_header_replaces_the_seed_that_sign_offs_header_carries(monkeypatch):
    # under sign-off the corner's header carries '.option seed=1 ' (every run): ngspice keeps the first seed it
    # reads, so the sample's seed must replace it, not follow it (all 16 'samples' once drew sample 1)
    from ospod import char
    signed = SAMPLE_HEADER_TT.replace(".temp 27\n", ".option seed=1 \n.temp 27\n")
    monkeypatch.setattr(char.spice, "header", lambda corner="tt": signed)
    for seed in (7, 1):
        got = char.sample_header(seed)
        assert [line for line in got.splitlines() if "seed" in line] == [f".option seed={seed}"]
    got = char.header_text(mismatch_seed=5)
    assert [line for line in got.splitlines() if "seed" in line] == [".options seed=5"]
    assert char.without_seed(".options seed=3\n.OPTION SEED = 4\n.temp 27\n") == ".temp 27\n"


@pytest.mark.parametrize("garble", ["no hbt", "two res", "no temp", "seed 0"])
def test_sample_header_refuses_a_header_it_cannot_swap(monkeypatch, garble):
    from ospod import char
    text = {"no hbt": SAMPLE_HEADER_TT.replace(".lib /k/cornerHBT.lib hbt_typ\n", ""),
            "two res": SAMPLE_HEADER_TT + ".lib /k/cornerRES.lib res_typ\n",
            "no temp": SAMPLE_HEADER_TT.replace(".temp 27\n", ""), "seed 0": SAMPLE_HEADER_TT}[garble]
    monkeypatch.setattr(char.spice, "header", lambda corner="tt": text)
    with pytest.raises(spice.SimulationError):
        char.sample_header(0 if garble == "seed 0" else 3)


# ---------------------------------------------------------------- the decks' control sections in ngspice

def run_plain(tmp_path, name, cells, body):
    """The body after a kit-less header, with stand-in cells; returns ngspice's log."""
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"{name}: test of ospod.char.rx\n.param vdd={VDD} vddq={VDD}\n{cells}\n{body}")
    return spice.run(deck, tmp_path, timeout=120)


def comparator_cell(offset):
    """slicer: Q = VDD when INP - INN > offset (a static bench comparator), QB its complement."""
    return "\n".join([".subckt slicer INP INN CLK Q QB VDD VSS",
                      f"BQ Q VSS V = (v(INP) - v(INN) > {offset}) ? v(VDD) : 0",
                      f"BQB QB VSS V = (v(INP) - v(INN) > {offset}) ? 0 : v(VDD)",
                      "RQ Q VSS 1meg", "RQB QB VSS 1meg", ".ends slicer"])


@pytest.mark.parametrize("offset", [7.3e-3, -12.1e-3, 0.19])
def test_sign_offs_offset_search_finds_a_known_offset(tmp_path, offset):
    # sign-off's deck's search, on a stand-in comparator: unequal offsets of both signs, one near the bracket
    log = run_plain(tmp_path, "search", comparator_cell(offset), rx.offset_body())
    assert abs(rx.parse_offset(log) - offset) < 0.06e-3


def test_sign_offs_offset_search_outside_the_bracket_fails(tmp_path):
    log = run_plain(tmp_path, "search_out", comparator_cell(-0.25), rx.offset_body())
    with pytest.raises(spice.SimulationError, match="no 0-to-1 turn"):
        rx.parse_offset(log)


def test_vref_code_loop_reads_each_code_bit_in_place(tmp_path):
    """A stand-in DAC with unequal bit weights (1, 2, 4, 8, 16, 32 mV): a swapped or stuck bit shows."""
    cells = "\n".join([
        ".subckt vref_dac CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 EN VREF VDDQ VSS",
        "BV VREF VSS V = 0.5 + 1m*((v(CODE0) > 0.6) + 2*(v(CODE1) > 0.6) + 4*(v(CODE2) > 0.6) + "
        "8*(v(CODE3) > 0.6) + 16*(v(CODE4) > 0.6) + 32*(v(CODE5) > 0.6))",
        ".ends vref_dac"])
    log = run_plain(tmp_path, "codes", cells, rx.vref_body())
    assert rx.parse_vref(log) == pytest.approx([0.5 + 1e-3 * code for code in range(64)], abs=1e-7)
