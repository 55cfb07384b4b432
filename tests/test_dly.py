"""Tests of ospod.char.dly (the dqs_dly delays read from the dqsdly bench's log) on synthetic logs.

ngspice is not run: the logs are written here in the bench's own line format. Each test has a known
answer, a fault it must find, or a garbled input that must raise.
"""

import re

import pytest

from ospod import spice
from ospod.char import code_width, deck_body, dly


def log_of(rise_ps, fall_ps, extra=""):
    lines = ["Circuit: dqsdly", "Doing analysis at TEMP = 27.000000"]
    for code, (r, f) in enumerate(zip(rise_ps, fall_ps)):
        lines.append(f"dqsdly code {code} rise_ps {r} fall_ps {f} skew_ps 10.1")
    lines += ["step_max_ps = 20.0", extra]
    return "\n".join(lines) + "\n"


def test_known_delays_in_seconds_code_order_and_edges_kept_apart():
    rise = [1500.0 + 20.0 * c for c in range(8)]
    fall = [1510.5 + 19.0 * c for c in range(8)]
    got = dly.parse(log_of(rise, fall), 3)
    assert got["codes"] == 8
    assert got["rise_s"][0] == pytest.approx(1.5e-9, rel=1e-12)       # ps -> s, not ns or fs
    assert got["rise_s"][7] == pytest.approx(1.64e-9, rel=1e-12)
    assert got["fall_s"][0] == pytest.approx(1.5105e-9, rel=1e-12)    # the falling edge's own column
    assert got["fall_s"][7] == pytest.approx(1.6435e-9, rel=1e-12)
    assert got["rise_s"] != got["fall_s"]


def test_lines_out_of_order_land_on_their_own_code():
    rise = [100.0, 200.0, 300.0, 400.0]
    fall = [110.0, 210.0, 310.0, 410.0]
    text = log_of(rise, fall)
    lines = text.splitlines()
    code_lines = [l for l in lines if l.startswith("dqsdly code")]
    shuffled = "\n".join([l for l in lines if not l.startswith("dqsdly code")] + code_lines[::-1])
    got = dly.parse(shuffled, 2)
    assert got["rise_s"] == pytest.approx([1e-10, 2e-10, 3e-10, 4e-10])
    assert got["fall_s"] == pytest.approx([1.1e-10, 2.1e-10, 3.1e-10, 4.1e-10])


def test_bench_format_with_ngspice_number_style():
    text = "dqsdly code 0 rise_ps 1506.9 fall_ps 1.51973E+03 skew_ps 10.054\n" \
           "dqsdly code 1 rise_ps 1521.3 fall_ps 1534.2 skew_ps 1E+12\n"
    got = dly.parse(text, 1)
    assert got["fall_s"][0] == pytest.approx(1.51973e-9)


@pytest.mark.parametrize("bad", ["-1E+06", "0", "nan", "inf"])
def test_failed_measurement_raises(bad):
    rise = ["1500", "1520", bad, "1560"]
    fall = ["1500", "1520", "1540", "1560"]
    with pytest.raises(spice.SimulationError):
        dly.parse(log_of(rise, fall), 2)
    with pytest.raises(spice.SimulationError):
        dly.parse(log_of(fall, rise), 2)     # the same on the falling edge


def test_missing_code_raises():
    rise = [1500.0 + 20 * c for c in range(8)]
    text = "\n".join(l for l in log_of(rise, rise).splitlines() if not l.startswith("dqsdly code 5 "))
    with pytest.raises(spice.SimulationError, match="no line"):
        dly.parse(text, 3)


def test_repeated_code_raises():
    rise = [1500.0 + 20 * c for c in range(4)]
    text = log_of(rise, rise) + "dqsdly code 2 rise_ps 1540 fall_ps 1540 skew_ps 1\n"
    with pytest.raises(spice.SimulationError, match="twice"):
        dly.parse(text, 2)


def test_code_count_other_than_two_to_the_width_raises():
    rise = [1500.0 + 20 * c for c in range(32)]
    with pytest.raises(spice.SimulationError):
        dly.parse(log_of(rise, rise), 6)          # 32 lines for a 6-bit line
    with pytest.raises(spice.SimulationError, match="outside"):
        dly.parse(log_of(rise, rise), 4)          # code 16..31 do not exist with 4 bits


def test_garbled_number_raises():
    text = log_of([1500.0, 1520.0], [1500.0, 1520.0]).replace("rise_ps 1520.0", "rise_ps 15x0")
    with pytest.raises(spice.SimulationError):
        dly.parse(text, 1)


def test_empty_log_raises():
    with pytest.raises(spice.SimulationError):
        dly.parse("", 6)


def test_circuit_width_and_bench_agree():
    """The block's code width (its .subckt line) and the bench's code count and code sources agree."""
    width = code_width("dqs_dly", "DLY")
    assert width in (5, 6)
    body = deck_body(dly.DECK)
    assert f"let ncodes = {2 ** width}" in body
    assert re.search(rf"(?m)^Vd{width - 1} DLY{width - 1} ", body)
    assert not re.search(rf"(?m)^Vd{width} ", body)
    assert "circuits/dqs_dly.sp" not in body          # sign-off supplies the cell; the include is dropped


FIGURE_LINES = ("step_max_ps = 15.587\nstep_min_ps = 10.024\nrange_ps = 935.317\nnonmonotonic_steps = 0\n"
                "rise_fall_diff_max_ps = 12.549\nskew_max_ps = 10.116\ndelay0_rise_ps = 1507.23\ndelay63_rise_ps = 2444.04\n")


def test_bench_figures_known_values_in_the_decks_order():
    """The sign-off bench relays the deck's figures: each name with its own value (not a neighbour's), in order; the
    measures' own 'name = value' lines (tin, tor, ...) are not figures."""
    text = "tin = 1.99e-09\ntor = 4.42e-09\n" + FIGURE_LINES
    got = dly.bench_figures(text)
    assert list(got) == list(dly.FIGURES)
    assert got["step_max_ps"] == 15.587 and got["step_min_ps"] == 10.024
    assert got["range_ps"] == 935.317 and got["nonmonotonic_steps"] == 0
    assert got["delay63_rise_ps"] == 2444.04


def test_bench_figures_a_failed_code_is_relayed_as_the_deck_gives_it():
    """Under a fault the deck marks the codes not run -1e6: the figures stand as printed, so the rows fail on them."""
    text = FIGURE_LINES.replace("range_ps = 935.317", "range_ps = -1e+06").replace("nonmonotonic_steps = 0",
                                                                                   "nonmonotonic_steps = 3")
    got = dly.bench_figures(text)
    assert got["range_ps"] == -1e6 and got["nonmonotonic_steps"] == 3


@pytest.mark.parametrize("broken", [
    FIGURE_LINES.replace("range_ps = 935.317\n", ""),                       # a figure missing
    FIGURE_LINES.replace("step_max_ps = 15.587", "step_max_ps = 15.5x7"),   # a garbled value
    FIGURE_LINES + "Error: measure  tor  : no such vector\n",               # a failed measure
    "",                                                                      # an empty log
])
def test_bench_figures_missing_garbled_or_failed_raises(broken):
    with pytest.raises(spice.SimulationError):
        dly.bench_figures(broken)


def test_bench_command_exits_non_zero_on_a_broken_log(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(dly, "run_deck", lambda *args, **kwargs: FIGURE_LINES.replace("range_ps = 935.317\n", ""))
    assert dly.main(["bench", "--out", str(tmp_path)]) == 1
    monkeypatch.setattr(dly, "run_deck", lambda *args, **kwargs: "dqsdly code 0 rise_ps 1 fall_ps 1 skew_ps 0\n"
                        + FIGURE_LINES)
    assert dly.main(["bench", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "dqsdly code 0 rise_ps 1 fall_ps 1 skew_ps 0" in out and "range_ps = 935.317" in out


def test_deck_measures_each_edge_after_one_opposite_edge():
    """The deck starts IN high and measures IN's first rising and second falling edges against OUT's (and OUTB's
    opposite ones), so each measured edge follows one opposite edge; a swapped edge or a count off by one (an edge
    straight from the operating point, or one a period later) fails here."""
    body = deck_body(dly.DECK)
    assert re.search(r"(?m)^Vin IN VSS pulse\(\{vdd\} 0 ", body)            # starts high, falls first
    for name, wave, edge, count in (("tin", "in", "rise", 1), ("tinf", "in", "fall", 2), ("tor", "out", "rise", 1),
                                    ("tof", "out", "fall", 2), ("tbf", "outb", "fall", 1), ("tbr", "outb", "rise", 2)):
        assert re.search(rf"(?m)^\s*meas tran {name} when v\({wave}\)=\$&vh {edge}={count}\s*$", body), name
    assert "let rise[code] = (tor - tin)*1e12" in body and "let fall[code] = (tof - tinf)*1e12" in body
