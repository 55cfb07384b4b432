"""Tests of ospod.measure: signals with known answers, worst-picks in both orders, garbled inputs that must fail."""

import math
import pathlib

import numpy as np
import pytest

from ospod.measure import (Alignment, Eye, MeasureError, align, crossings, energy_per_bit, eye, read_wrdata,
                           sample, supply_energy)
from ospod.prbs import prbs7

CASES = pathlib.Path(__file__).parent / "cases"
SMALL = CASES / "wrdata_small.txt"

UI = 1 / 1.2e9          # 1.2 Gb/s
LO, HI = 0.48, 1.20     # 0.72 V swing centred at 0.84 V
MID = 0.5 * (LO + HI)
TAU = 0.2 * UI          # raised-cosine edge, full width, centred on the bit boundary


# ---------------------------------------------------------------- helpers


def approx(expected, rel=None, abs=None):
    """pytest.approx without its default absolute tolerance of 1e-12, which would pass any pJ or ps value."""
    if abs is None:
        return pytest.approx(expected, rel=1e-9 if rel is None else rel, abs=0)
    return pytest.approx(expected, rel=0 if rel is None else rel, abs=abs)


def nrz(bits, t, t_launch, delay, lo=LO, hi=HI, tau=TAU):
    """NRZ of bits, bit k over [t_launch + k*UI + delay, ...), raised-cosine edges of width tau centred on the boundaries."""
    bits = np.asarray(bits, dtype=float)
    level = np.full_like(t, bits[0])
    steps = np.diff(bits)
    for k in np.nonzero(steps)[0] + 1:
        x = (t - (t_launch + k * UI + delay)) / tau + 0.5
        shape = np.where(x <= 0, 0.0, np.where(x >= 1, 1.0, 0.5 * (1 - np.cos(np.pi * np.clip(x, 0, 1)))))
        level += steps[k - 1] * shape
    return lo + (hi - lo) * level


def timebase(nbits, t_launch=2e-9, extra_ui=6, points_per_ui=37):
    return np.linspace(0, t_launch + (nbits + extra_ui) * UI, int((t_launch / UI + nbits + extra_ui) * points_per_ui))


def crossing_offset(vref):
    """Where a rising raised-cosine edge crosses vref, from the edge's start (s)."""
    f = (vref - LO) / (HI - LO)
    return TAU * math.acos(1 - 2 * f) / math.pi


def write(tmp_path, text, name="w.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD = " time            v(a)            i(vx)          \n" \
       " 0.0e+00  1.0e+00  2.0e-03 \n" \
       " 1.0e-09  1.5e+00  3.0e-03 \n" \
       " 2.0e-09  2.0e+00  4.0e-03 \n"


# ---------------------------------------------------------------- read_wrdata


def test_read_real_ngspice_file():
    # tests/cases/wrdata_small.txt: ngspice-45, PULSE(0 1.2 1n 0.5n 0.5n 2n 5n) into 1k/1p, VX in series with 10k.
    data = read_wrdata(SMALL, ["v(a)", "v(b)", "i(vx)"])
    assert set(data) == {"time", "v(a)", "v(b)", "i(vx)"}
    t = data["time"]
    assert len(t) == 73 and all(len(data[name]) == 73 for name in data)
    assert t[0] == 0 and t[-1] == approx(6e-9)
    assert np.all(np.diff(t) > 0)
    assert data["v(a)"].max() == approx(1.2)
    # The pulse starts at 1 ns and rises in 0.5 ns: half way (0.6 V) at 1.25 ns.
    assert crossings(t, data["v(a)"], 0.6, "rise")[0] == approx(1.25e-9, rel=1e-6)
    # i(vx) flows + to - through VX into the 10k resistor: v(b)/10k, the same sign.
    assert np.allclose(data["i(vx)"], data["v(b)"] / 1e4, rtol=1e-5, atol=1e-12)
    assert data["i(vx)"].max() > 0


def test_read_names_case_blind_and_single_string():
    data = read_wrdata(SMALL, "V(B)")
    assert set(data) == {"time", "V(B)"}
    assert read_wrdata(SMALL, [])["time"].shape == (73,)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        read_wrdata(tmp_path / "nothing.txt", ["v(a)"])


def test_read_missing_vector():
    with pytest.raises(MeasureError, match="no vector 'v\\(c\\)'"):
        read_wrdata(SMALL, ["v(a)", "v(c)"])


def test_read_good_synthetic(tmp_path):
    data = read_wrdata(write(tmp_path, GOOD), ["i(vx)", "v(a)"])
    assert np.array_equal(data["v(a)"], [1.0, 1.5, 2.0])
    assert np.array_equal(data["i(vx)"], [2e-3, 3e-3, 4e-3])


@pytest.mark.parametrize("text, message", [
    (GOOD.replace(" 1.5e+00", " 1.5e+0x"), "line 3 is not all numbers"),
    (GOOD.replace(" 1.5e+00", " nan"), "line 3 holds a NaN"),
    (GOOD.replace(" 1.5e+00  3.0e-03", " 1.5e+00"), "line 3 has 2 columns"),
    (GOOD.replace(" 1.5e+00  3.0e-03", " 1.5e+00  3.0e-03  7.0"), "line 3 has 4 columns"),
    (GOOD + GOOD, "line 5 is not all numbers"),                       # an appended second plot
    ("\n".join(GOOD.splitlines()[:2]) + "\n", "1 data row"),
    (GOOD.splitlines()[0] + "\n", "0 data row"),
    ("", "empty file"),
    (GOOD.replace(" 2.0e-09", " 1.0e-09"), "time does not increase at line 4"),
    (GOOD.replace(" 1.0e-09", " 3.0e-09"), "time does not increase at line 4"),
    ("\n".join(GOOD.splitlines()[1:]) + "\n", "does not start with 'time'"),  # no wr_vecnames
    (" time v(a) time i(vx)\n 0 1 0 2\n 1 2 1 3\n", "more than once"),           # no wr_singlescale
])
def test_read_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(write(tmp_path, text), ["v(a)", "i(vx)"])


def test_read_complex_vector_refused(tmp_path):
    text = " time v(b) v(b)\n 0 1 0\n 1 2 0\n"
    with pytest.raises(MeasureError, match="appears 2 times"):
        read_wrdata(write(tmp_path, text), ["v(b)"])


# ---------------------------------------------------------------- crossings and sample


def test_crossings_sine_known_times():
    f = 1e8
    t = np.linspace(0, 30e-9, 3001)            # 3 periods
    v = 0.84 + 0.36 * np.sin(2 * np.pi * f * t + 0.3)
    level = 0.84 + 0.18                          # sin = 0.5: phases pi/6 (rise) and 5pi/6 (fall)
    rise = crossings(t, v, level, "rise")
    fall = crossings(t, v, level, "fall")
    expected_rise = (np.pi / 6 - 0.3 + 2 * np.pi * np.arange(3)) / (2 * np.pi * f)
    expected_fall = (5 * np.pi / 6 - 0.3 + 2 * np.pi * np.arange(3)) / (2 * np.pi * f)
    assert np.allclose(rise, expected_rise, atol=2e-12)
    assert np.allclose(fall, expected_fall, atol=2e-12)
    both = crossings(t, v, level, "both")
    assert np.allclose(both, np.sort(np.concatenate([expected_rise, expected_fall])), atol=2e-12)


def test_crossings_ramp_interpolated_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0])
    assert np.allclose(crossings(t, v, 0.25, "rise"), [0.25])
    assert np.allclose(crossings(t, v, 0.25, "fall"), [3.75])
    assert np.allclose(crossings(t, v, 1.5, "both"), [1.5, 2.5])
    assert len(crossings(t, v, 5.0, "both")) == 0


def test_crossings_touch_counts_as_a_pair():
    t = np.arange(5.0)
    v = np.array([0.0, 0.0, 0.5, 0.0, 0.0])
    assert np.allclose(crossings(t, v, 0.5, "rise"), [2.0])
    assert np.allclose(crossings(t, v, 0.5, "fall"), [2.0])
    assert len(crossings(t, 1 - v, 0.5, "both")) == 0       # touching from above stays above


@pytest.mark.parametrize("t, v, level, edge", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 1, 2], [0, 1, 0], 0.5, None),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], np.nan, "rise"),
    ([0, 1, 2], ["a", "b", "c"], 0.5, "rise"),
])
def test_crossings_garbled(t, v, level, edge):
    with pytest.raises(MeasureError):
        crossings(t, v, level, edge)


def test_sample_known_values():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, -1.0])
    assert sample(t, v, 0.25e-9) == approx(0.25)
    assert np.allclose(sample(t, v, [0.0, 1.5e-9, 2e-9]), [0.0, 0.0, -1.0])
    assert sample(t, v, np.array([[0.5e-9], [1.75e-9]])).shape == (2, 1)


@pytest.mark.parametrize("times", [-1e-12, 2.001e-9, [0.5e-9, 3e-9], np.nan, "x"])
def test_sample_outside_or_garbled(times):
    with pytest.raises(MeasureError):
        sample([0.0, 1e-9, 2e-9], [0.0, 1.0, -1.0], times)


# ---------------------------------------------------------------- align


def delayed(sent, lag, length, seed=1):
    """received[k] = sent[k - lag], with random bits before the stream arrives."""
    rng = np.random.default_rng(seed)
    received = rng.integers(0, 2, length).astype(np.int8)
    count = min(length - lag, len(sent))
    received[lag:lag + count] = sent[:count]
    return received


@pytest.mark.parametrize("lag", [0, 1, 9, 20])
def test_align_finds_known_lag(lag):
    sent = prbs7(400)
    found = align(sent, delayed(sent, lag, 400), max_lag=20)
    assert isinstance(found, Alignment)
    assert (found.lag, found.errors, found.bits) == (lag, 0, 400 - lag)
    assert found.error_rate == 0


def test_align_counts_one_flipped_bit():
    sent = prbs7(400)
    received = delayed(sent, 7, 400)
    received[200] ^= 1
    found = align(sent, received, max_lag=20)
    assert (found.lag, found.errors, found.bits) == (7, 1, 393)


def test_align_inverted_stream_shows_half_errors():
    sent = prbs7(400)
    found = align(sent, 1 - delayed(sent, 7, 400), max_lag=20)
    assert 0.4 < found.error_rate < 0.6
    assert found.errors > 100


def test_align_received_longer_and_shorter_than_sent():
    sent = prbs7(300)
    received = delayed(sent, 5, 500)                      # stream ends inside received
    assert (align(sent, received, 10).lag, align(sent, received, 10).bits) == (5, 300)
    found = align(sent, delayed(sent, 5, 200), 10)       # received stops early
    assert (found.lag, found.errors, found.bits) == (5, 0, 195)


def test_align_compares_error_rates_and_takes_the_first_tie():
    # Against all ones, an alternating 0101... stream has a rate of exactly 1/2 at every even lag
    # (100, 99, 98 errors in 200, 198, 196 bits) and more at odd lags: lag 0, not the fewest count at lag 4.
    found = align(np.tile([0, 1], 100), np.ones(200, dtype=int), max_lag=4, min_bits=100)
    assert (found.lag, found.errors, found.bits) == (0, 100, 200)


def test_align_ambiguous_period():
    sent = prbs7(600)
    with pytest.raises(MeasureError, match="ambiguous"):
        align(sent, delayed(sent, 3, 600), max_lag=140)      # lags 3 and 130 both match PRBS7


@pytest.mark.parametrize("sent, received, max_lag, min_bits", [
    (prbs7(400), prbs7(130), 10, 127),                        # overlap at lag 10 is 120 bits
    ([], prbs7(400), 4, 127),
    (prbs7(400), [], 4, 127),
    (np.where(prbs7(400) == 1, 2, 0), prbs7(400), 4, 127),   # 0/2 instead of 0/1
    (prbs7(400), prbs7(400) * 0.5, 4, 127),
    (prbs7(400).astype(float) * np.nan, prbs7(400), 4, 127),
    (prbs7(400).reshape(100, 4), prbs7(400), 4, 127),
    (np.array(["0", "1"] * 200), prbs7(400), 4, 127),
    (prbs7(400), prbs7(400), -1, 127),
    (prbs7(400), prbs7(400), 2.5, 127),
    (prbs7(400), prbs7(400), 4, 0),
])
def test_align_garbled(sent, received, max_lag, min_bits):
    with pytest.raises(MeasureError):
        align(sent, received, max_lag, min_bits=min_bits)


# ---------------------------------------------------------------- eye


BITS = prbs7(254)
T_LAUNCH = 2e-9


def test_eye_clean_nrz():
    t = timebase(len(BITS))
    delay = 1.37 * UI
    e = eye(t, nrz(BITS, t, T_LAUNCH, delay), BITS, UI, T_LAUNCH, vref=MID)
    assert isinstance(e, Eye)
    assert e.height_v == approx(0.72, rel=0.01)
    assert e.inner_high_v == approx(HI, abs=1e-3) and e.inner_low_v == approx(LO, abs=1e-3)
    # At the middle level the edges cross exactly on the boundaries: the opening is the whole UI.
    assert e.width_ui == approx(1.0, abs=0.02)
    assert e.delay_s == approx(delay, abs=UI / 64)
    assert e.centre_s == approx(delay + UI / 2, abs=UI / 64)
    assert delay + 0.1 * UI - 1e-15 <= e.peak_s <= delay + 0.9 * UI + 1e-15   # on the flat top
    # Bits k >= 8 whose samples over [-0.5, 5.5) UI lie inside the waveform.
    assert 200 < e.bits <= 254 - 8


@pytest.mark.parametrize("vref", [0.95, 1.04, 0.62])
def test_eye_width_off_centre_vref(vref):
    t = timebase(len(BITS))
    delay = 0.61 * UI
    e = eye(t, nrz(BITS, t, T_LAUNCH, delay), BITS, UI, T_LAUNCH, vref=vref)
    # The edges cross vref x from their start; the opening loses 2x - tau.
    x = crossing_offset(vref) if vref > MID else TAU - crossing_offset(vref)
    assert e.width_ui == approx(1 - (2 * x - TAU) / UI, abs=0.005)
    assert e.width_ui < 0.97                          # the off-centre loss is visible, not 1 UI
    assert e.centre_s == approx(delay + UI / 2, abs=UI / 64)
    assert e.height_v == approx(0.72, rel=0.01)


@pytest.mark.parametrize("delay_ui", [0.0, 0.02, 2.5, 3.97])
def test_eye_delay_recovered_anywhere_in_range(delay_ui):
    t = timebase(len(BITS))
    e = eye(t, nrz(BITS, t, T_LAUNCH, delay_ui * UI), BITS, UI, T_LAUNCH, vref=MID)
    assert e.delay_s == approx(delay_ui * UI, abs=UI / 64)
    assert e.height_v == approx(0.72, rel=0.01)


def test_eye_isi_lowers_height_by_twice_the_cursor():
    t = timebase(len(BITS))
    delay = 0.8 * UI
    clean = nrz(BITS, t, T_LAUNCH, delay)
    # A post-cursor of 0.1 V: plus or minus 0.1 V according to the previous bit.
    cursor = nrz(BITS, t, T_LAUNCH, delay + UI, lo=-0.1, hi=0.1)
    e = eye(t, clean + cursor, BITS, UI, T_LAUNCH, vref=MID)
    assert e.height_v == approx(0.72 - 0.2, rel=0.01)
    assert e.inner_high_v == approx(HI - 0.1, abs=2e-3)
    assert e.inner_low_v == approx(LO + 0.1, abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.05, 0.12), (0.12, 0.05)])
def test_eye_worst_bit_in_either_order(first, second):
    t = timebase(len(BITS))
    delay = 0.3 * UI
    v = nrz(BITS, t, T_LAUNCH, delay)
    ones = np.nonzero(BITS[:240] == 1)[0]
    zeros = np.nonzero(BITS[:240] == 0)[0]
    early_one, late_one = ones[ones > 20][0], ones[-1]
    early_zero, late_zero = zeros[zeros > 20][0], zeros[-1]
    for k, sign, depth in [(early_one, -1, first), (late_one, -1, second),
                           (early_zero, +1, second), (late_zero, +1, first)]:
        bit = (t >= T_LAUNCH + k * UI + delay) & (t < T_LAUNCH + (k + 1) * UI + delay)
        v = v + np.where(bit, sign * depth, 0.0)
    e = eye(t, v, BITS, UI, T_LAUNCH, vref=MID)
    assert e.inner_high_v == approx(HI - 0.12, abs=1e-3)
    assert e.inner_low_v == approx(LO + 0.12, abs=1e-3)
    assert e.height_v == approx(0.72 - 0.24, rel=0.01)


@pytest.mark.parametrize("vref", [1.3, 0.3])
def test_eye_vref_outside_gives_zero_width(vref):
    t = timebase(len(BITS))
    e = eye(t, nrz(BITS, t, T_LAUNCH, 1.0 * UI), BITS, UI, T_LAUNCH, vref=vref)
    assert e.width_ui == 0
    assert e.height_v == approx(0.72, rel=0.01)


def test_eye_inverted_stream_is_closed():
    t = timebase(len(BITS))
    e = eye(t, nrz(1 - BITS, t, T_LAUNCH, 1.0 * UI), BITS, UI, T_LAUNCH, vref=MID)
    assert e.height_v <= 0
    assert e.width_ui == 0


def test_eye_amplitude_scales_height():
    t = timebase(len(BITS))
    e = eye(t, nrz(BITS, t, T_LAUNCH, 0.5 * UI, lo=0.66, hi=1.02), BITS, UI, T_LAUNCH, vref=MID)
    assert e.height_v == approx(0.36, rel=0.01)


def test_eye_needs_32_bits():
    t = timebase(len(BITS))
    v = nrz(BITS, t, T_LAUNCH, 0.5 * UI)
    assert eye(t, v, BITS[:40], UI, T_LAUNCH, vref=MID).bits == 32
    with pytest.raises(MeasureError, match="only 31 bits"):
        eye(t, v, BITS[:39], UI, T_LAUNCH, vref=MID)
    with pytest.raises(MeasureError, match="only 31 bits"):
        eye(t, v, BITS[:40], UI, T_LAUNCH, vref=MID, settle_bits=9)


def test_eye_delay_outside_range_fails():
    t = timebase(len(BITS), extra_ui=10)
    v = nrz(BITS, t, T_LAUNCH, 5.2 * UI)
    with pytest.raises(MeasureError, match="edge of the searched"):
        eye(t, v, BITS, UI, T_LAUNCH, vref=MID, max_delay_ui=4)


def _eye_case(change):
    t = timebase(len(BITS))
    args = dict(t=t, v=nrz(BITS, t, T_LAUNCH, 0.5 * UI), bits=BITS, ui=UI, t_launch=T_LAUNCH, vref=MID)
    change(args)
    return args


@pytest.mark.parametrize("change", [
    lambda a: a.update(v=np.where(np.arange(len(a["t"])) == 5000, np.nan, a["v"])),
    lambda a: a.update(v=a["v"][:-1]),
    lambda a: a.update(t=a["t"][::-1].copy()),
    lambda a: a.update(bits=np.where(BITS == 1, 2, 0)),
    lambda a: a.update(bits=[]),
    lambda a: a.update(bits=np.ones_like(BITS)),
    lambda a: a.update(ui=0.0),
    lambda a: a.update(ui=-UI),
    lambda a: a.update(vref=np.nan),
    lambda a: a.update(t_launch=np.inf),
    lambda a: a.update(t=a["t"][: len(a["t"]) // 7], v=a["v"][: len(a["v"]) // 7]),   # about 36 bits: too few
    lambda a: a.update(bits=BITS[:39]),                       # 31 bits after the 8 settling ones
    lambda a: a.update(phases=63),
    lambda a: a.update(phases=4),
    lambda a: a.update(max_delay_ui=-1),
    lambda a: a.update(max_delay_ui=0.3),
])
def test_eye_garbled(change):
    with pytest.raises(MeasureError):
        eye(**_eye_case(change))


# ---------------------------------------------------------------- energy


def test_supply_energy_constant():
    t = np.linspace(0, 100e-9, 101)
    energy = supply_energy(t, np.full_like(t, 1.2), np.full_like(t, 10e-3), 0, 100e-9)
    assert energy == approx(1.2e-9, rel=1e-12)
    assert energy_per_bit({"vddq": energy}, 128) == approx(9.375e-12, rel=1e-12)


def test_supply_energy_window_mid_sample():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    amps = np.array([0.0, 1e-3, 2e-3, 3e-3])                  # i = t * 1 mA/ns, piecewise linear: trapezoid is exact
    energy = supply_energy(t, 1.0, amps, 0.5e-9, 2.5e-9)
    # integral of t mA/ns over [0.5, 2.5] ns = (2.5^2 - 0.5^2) / 2 pJ = 3 pJ
    assert energy == approx(3e-12, rel=1e-12)
    # Within one sample interval.
    assert supply_energy(t, 2.0, amps, 1.25e-9, 1.75e-9) == approx(2 * (1.75**2 - 1.25**2) / 2 * 1e-12, rel=1e-12)


def test_supply_energy_from_ngspice_sign():
    # ngspice's i(V) of a supply that delivers 10 mA is -10 mA: the caller passes -i(V).
    t = np.linspace(0, 100e-9, 11)
    i_vsource = np.full_like(t, -10e-3)
    assert supply_energy(t, 1.2, -i_vsource, 0, 100e-9) == approx(1.2e-9)
    with pytest.raises(MeasureError, match="sign slip"):
        energy_per_bit({"vddq": supply_energy(t, 1.2, i_vsource, 0, 100e-9)}, 128)


@pytest.mark.parametrize("order", [0, 1])
def test_energy_per_bit_catches_one_slipped_supply_in_either_order(order):
    good, slipped = 1.2e-9, -0.3e-9
    energies = [good, slipped] if order == 0 else [slipped, good]
    with pytest.raises(MeasureError, match="supply %d" % (1 - order)):
        energy_per_bit(energies, 128)
    small = [good, -0.005e-9] if order == 0 else [-0.005e-9, good]   # within 1 %: numerical noise
    assert energy_per_bit(small, 128) == approx(1.195e-9 / 128)


def test_energy_per_bit_sums_supplies():
    assert energy_per_bit({"vdd": 0.4e-9, "vddq": 0.8e-9}, 128) == approx(9.375e-12)


@pytest.mark.parametrize("energies, bits", [
    ({"vddq": 1e-9}, 0), ({"vddq": 1e-9}, -5), ({"vddq": 1e-9}, 12.5), ({"vddq": 1e-9}, True),
    ({"vddq": np.nan}, 128), ({"vddq": np.inf}, 128), ({}, 128), ([], 128),
    ({"vddq": 0.0}, 128), ({"vddq": "1e-9"[::-1]}, 128), (None, 128),
])
def test_energy_per_bit_garbled(energies, bits):
    with pytest.raises(MeasureError):
        energy_per_bit(energies, bits)


@pytest.mark.parametrize("args", [
    (np.linspace(0, 1e-9, 11), 1.2, np.ones(10), 0, 1e-9),          # lengths differ
    (np.linspace(0, 1e-9, 11), 1.2, np.ones(11), 0.5e-9, 0.5e-9),   # empty window
    (np.linspace(0, 1e-9, 11), 1.2, np.ones(11), 0.6e-9, 0.5e-9),   # reversed
    (np.linspace(0, 1e-9, 11), 1.2, np.ones(11), -1e-12, 1e-9),     # starts before the waveform
    (np.linspace(0, 1e-9, 11), 1.2, np.ones(11), 0, 1.1e-9),        # ends after it
    (np.linspace(0, 1e-9, 11), np.nan, np.ones(11), 0, 1e-9),
    (np.linspace(0, 1e-9, 11)[::-1], 1.2, np.ones(11), 0, 1e-9),
    (np.linspace(0, 1e-9, 11), 1.2, None, 0, 1e-9),
])
def test_supply_energy_garbled(args):
    with pytest.raises(MeasureError):
        supply_energy(*args)
