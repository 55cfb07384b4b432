"""The lane's model: block figures at one corner, put together by their equations.

The model is a JSON file (`model.json`, docs/interfaces.md "The model") of plain numbers in SI units
(ohm, V, s), each group measured by a short transistor bench of ospod.char at the corner in force:

    legs    one leg's RON (ohm) against code 0..15 at VDQ = 0.2, 0.5 and 0.8 VDDQ, both sides
    zq      the replica legs in zq_replica (ohm), the bench resistor on ZQ (ohm), the comparator's thresholds in
            both SWAP states (V) and its own offset's sigma from a short fixed-seed mismatch run (V)
    vref    VREF (V) at each DAC code
    slicer  the untrimmed slicer offsets (V) of sign-off's own 16 mismatch samples of the row slicer_offset
            (its deck, seeds 1..16), their mean and sigma
    dly     dqs_dly's delay (s) IN 50 % to OUT 50 % at each code, rising and falling edges
    read    the read path's two step responses at the slicer input (V against s: a 0-to-1 edge after zeros
            and a 1-to-0 edge after ones), its DC zero and one levels, and the strobe path's insertion
            delay to the slicer clocks at delay code 0 (s)
    write   the write path's two step responses at the DRAM pin (V against s), its DC zero and one levels

What the model computes, each with its equation where it is made:

    zq_cmp        the ZQ comparator's decision for a pair of codes and a SWAP state (the logic's calibration loop)
    zq_search     the logic's chopped search on the model (both SWAP orders, the code between)
    at_codes      the model with its read and write pulses scaled to the driver's codes and legs in force
    write_bits    the DRAM's write receiver's decisions on a periodic bit stream
    slicer_bits   the two slicers' decisions on a periodic bit stream (the logic's training loop)
    dlycal_bits   the phase detector's bits at a delay code (the logic's delay-line calibration)
    pda_eye       peak-distortion eye at the slicer input, on the lane's eye definition
    budget        the eye less the untrimmed slicer offset's spread (its mean is in the threshold, counted
                  once), a Vref step, 30 ps pk-pk jitter, a delay step
    bathtub       dual-Dirac bathtub and the timing margin at 1e-12 (an estimate, with an assumed RJ sigma)
    idle_exit_word_clocks   word clocks from an idle exit's request to the first error-free word, with the Vref
                  DAC's wake-up from its transistor bench (ospod.char.idle) against the thresholds at which
                  the trained eye stays open at 1e-12 (vref_band)

    python -m ospod.model synthetic        writes tests/cases/model_synthetic.json (made-up numbers)
    python -m ospod.model show FILE        prints a model's eye and budget at its best codes

The waveform from two step responses. Neither path is linear (the DRAM's or the driver's pull-up and
pull-down, the ODT and the pad's diodes meet at the node), so a rising and a falling edge each have their own
response, measured by the step benches (ospod.char.pulse) from a node at its DC level:

    s_r(t) = v(t) - v0     after a 0-to-1 edge launched at t = 0, every bit before it a zero        (V)
    s_f(t) = v1 - v(t)     after a 1-to-0 edge launched at t = 0, every bit before it a one         (V)
    v0, v1                 the DC zero and one levels (the node's operating point at all zeros, all ones)

on a grid t0_s + k dt_s. The model (Steps) reads them as a node state x that edges add up (0 at v0, 1 at v1),
seen through the node's level map, x = G(y) = y + c y (1 - y) of the level y = (v - v0) / (v1 - v0), with c
fitted so that the two responses mirror each other in x as well as one coefficient lets them (the read node's
levels near v1 and near v0 differ, its ODT legs' resistance following the level: c = -0.084 at tt, which also
gives the two responses' slow tails their ratio). Each edge keeps its own state response for EDGE_UI = 3 UI,
where the edges differ (the write node's by up to 95 mV at tt: its driver's pull-up and pull-down), and the two
responses' mean from then on (blended over the UI before): what differs after 3 UI is a slow memory of the level
the node left, which edges cannot carry one by one (a stream of edges would add it up; design note "Model: the
waveform from a rising and a falling step response"). Before the grid each response is 0; beyond it both follow
the slow tail of the channel (its skin and dielectric branches, time constants up to 0.7 us), carried on to the
DC level as an exponential of the time constant the bench fitted to the responses' mean over its last 8 UI
(tail_tau_s; design note "Model: the pulse's tail and the DC levels"). A bit stream is the sum of its edges: bit
n launched at n UI is a rising edge when it is a 1 after a 0 and a falling edge when it is a 0 after a 1, so

    x(t) = sum_n ( r_n rise(t - n UI) - f_n fall(t - n UI) ),   v(t) = v0 + (v1 - v0) G^-1(x(t))    (V)
    r_n = b_n (1 - b_{n-1}),   f_n = b_{n-1} (1 - b_n)

(waveform_samples; worst_levels takes its extremes over every stream). A long run of ones stands at x = 1, v1,
and a long run of zeros at v0: the model's levels are the measured DC levels. A lone 1 is G^-1(rise(t) - fall(t -
UI)), where a single pulse response would give one fixed shape whatever the bits around it.

Time reference of a response (read): t = 0 is the launch of the edge by the DRAM bench, the
50 % point of its source's edge; the DRAM launches its strobe edge-aligned with the data, so a strobe
edge also leaves the DRAM source at t = 0. The read bench measures, on the same reference, when the
slicer clocks cross VDD/2 at delay code 0 (`strobe_rise_s`: the clock of the even-bit slicer, after a
rising DQS_T; `strobe_fall_s`: the odd-bit slicer's clock, after a falling DQS_T). At delay code c the
slicers sample at

    t_s(c) = strobe_rise_s + (rise_s[c] - rise_s[0])     (s)   even bits
    t_s(c) = strobe_fall_s + (fall_s[c] - fall_s[0])     (s)   odd bits

after the launch of their bit. The strobe path's insertion is several UI (about 2.1 ns at tt), so the
instant t_s lands in a later bit's eye: `slicer_bits` keeps that (its element n is the decision at the
strobe edge launched with bit n, as the hardware gives it, and the logic's checker finds the lag), and
`pda_eye` folds t_s onto the eye of the bit it samples (Model.eye_instants), as the lane's eye does.

Sections of the JSON beyond the block figures ("write" may be null, with a "write_omitted" reason beside it: a
read-only model, which refuses any use of the write path): "read" and "write" hold t0_s, dt_s (s), rise_v and fall_v
(V, s_r and s_f on the grid t0_s + k dt_s, the same length), v0_v and v1_v (V, the DC levels), tail_tau_s (s, the
slow tail's time constant beyond the grid, 0 for none), the driver's codes and legs the steps were measured at
(pdcal, pucal: 0..15; legs: the read's ODT pull-up legs, the write's legs a side), and the read section
strobe_rise_s and strobe_fall_s (s); see ospod.char.pulse for how each is measured. "corner" (its name) and
"temp" (degC, the temperature it was built at) are read too, and a model without them is refused. Other keys
are kept for the record and not read. The ZQ loop reads the replica's own tables (zq); the leg tables (legs)
set the steps' swing at the driver's codes in force (Model.at_codes).

The steps at other driver codes (Model.at_codes), a scaling of the measured steps' swing by the DC divider
that the codes set (the responses' shape, their delay, the level map, the tail's time constant and the one
level are kept):

    read:  the DRAM drives through R_D = 40 ohm (bench/dram.sp) against the ODT, odt_legs pull-up legs at PUCAL.
           A one is the DRAM's pull-up against the ODT's, both to VDDQ (no current: the one level v1 is kept);
           a zero is the divider
               z_r(c) = VDDQ * R_D / (R_D + R_pu(z_r / VDDQ, c) / odt_legs)             (V)
    write: the driver's write_legs legs a side at PDCAL / PUCAL against the DRAM's termination R_T = 60 ohm to
           VDDQ. A one is the pull-up against the termination, both to VDDQ (no current: v1 kept, and the
           pull-up's code moves no level); a zero is the divider
               z_w(c) = VDDQ * R_w / (R_w + R_T),   R_w = R_pd(z_w / VDDQ, c) / write_legs       (V)
    R_pu(x, c), R_pd(x, c): one leg's RON (legs tables) at VDQ = x VDDQ, linear in x between the tables'
    0.2, 0.5 and 0.8 (held flat outside); each divider is solved for its own level by bisection. Then

               k = (VDDQ - z(c)) / (VDDQ - z(c_ref))
               s_r'(t) = k s_r(t)      s_f'(t) = k s_f(t)      v0' = v1 - k (v1 - v0)      v1' = v1

    c_ref the codes and legs of the measurement (the section's pdcal, pucal, legs): at c = c_ref, k = 1 and the
    model is the measured one. The swing v1' - v0' = k (v1 - v0), so each response's level s / (v1 - v0) is
    unchanged, and with it the level map's c, the edges' state responses and the tail's shortfall as a fraction
    of the swing: the node's waveform is v1 - k (v1 - v(t)) for every bit stream. No legs on (0): the read's zero
    is the DRAM's pull-down alone (0 V), the write has no swing. The pull-up's code reaches the write only
    through its edges, which the scaling does not model.
"""

import argparse
import copy
import dataclasses
import json
import math
import pathlib
import sys
import types

import numpy as np
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.json"

CAL_CODES = 16                 # PDCAL / PUCAL codes 0..15
# The widest spread of one side's two SWAP orders' codes that a comparator of this design explains (ospod_zq_cal's
# APART_CODES; design note "zq: the chopped search", "An order at an end of the range"): the orders' codes differ by
# about 2 o / s codes (o the comparator's own offset, s the step at the comparator), plus at most one code of
# quantisation, so a spread of 9 codes or more needs o > 4 s = 27.5 mV on the finest step of the design (6.9 mV:
# the pull-up at the slow corner, 5.6 ohm), 5.4 sigma of the measured 5.06 mV; a wider spread fails the side (APART).
ZQ_APART_CODES = 8
# the zq section's fields, each required (docs/interfaces.md, "The model"; written by ospod.char.zq.measure)
ZQ_FIELDS = ("rzq_ohm", "pd_ohm", "pu_ohm", "cmp_offset_v", "cmp_offset_swap_v", "tap_shift_v", "cmp_sigma_v",
             "settle_s")
LEGS = 7                       # driver legs a side (pod_legs)
VQ_FRAC = (0.2, 0.5, 0.8)      # the VDQ points of the leg tables, fractions of VDDQ
DJ_PP_S = 30e-12               # the specification's assumed jitter, peak to peak (s)
RJ_SIGMA_S = 3e-12             # random jitter sigma (s): assumed, not sized from a .noise run
DRAM_DRIVE_OHM = 40.0          # the DRAM's output resistance on read (bench/dram.sp, dram_drive Ron)
DRAM_TERM_OHM = 60.0           # the DRAM's POD termination to VDDQ on write (bench/dram.sp, dram_term Rtt)
VREF_DQ_FRAC = 0.7             # the DRAM's write receiver's VrefDQ (the lane's bench receiver), a fraction of VDDQ
BER_TARGET = 1e-12             # the bathtub's level; Q^-1(1e-12) = 7.034, so TJ(1e-12) = DJ + 2 x 7.034 x sigma_RJ
PD_QUARTERS = 4                # the phase detector's flip-flops: OUT sampled on ck0, ck90, ck180 and ck270
# The strobe's phase that the corner bench assumes for the phase detector (s, from a rising edge of ck0 to the
# DRAM's launch of a rising strobe edge; see Model.dlycal_bits). An assumption, stated: the lane's read deck has
# no ck0 tied to the DRAM's strobe, so the corner bench has no phase to measure; the logic bench also runs
# other phases. Over 16 phases the calibration's H2 / 2 moves by at most a code in the corner models (design
# note "Training: half a UI in delay codes from the quarter clock phases").
DLYCAL_PHASE_S = 0.0


class ModelError(ValueError):
    """A model file or a model question that cannot be answered: missing, garbled or out of range."""


# ---------------------------------------------------------------- checks of the JSON


def _num(value, where, positive=False, nonneg=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: a number is needed, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where}: not finite ({value!r})")
    if positive and value <= 0:
        raise ModelError(f"{where}: must be > 0, got {value!r}")
    if nonneg and value < 0:
        raise ModelError(f"{where}: must be >= 0, got {value!r}")
    return value


def _vec(value, where, length=None, positive=False, min_length=1):
    if not isinstance(value, list):
        raise ModelError(f"{where}: a list of numbers is needed, got {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ModelError(f"{where}: {length} values are needed, got {len(value)}")
    if len(value) < min_length:
        raise ModelError(f"{where}: at least {min_length} values are needed, got {len(value)}")
    return np.array([_num(x, f"{where}[{i}]", positive=positive) for i, x in enumerate(value)])


def _group(data, key):
    group = data.get(key)
    if not isinstance(group, dict):
        raise ModelError(f"model: no '{key}' section (or it is not an object)")
    return group


def _field(group, key, section):
    if key not in group:
        raise ModelError(f"model: '{section}' has no '{key}'")
    return group[key]


def _code(code, count, name):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ModelError(f"{name} must be an integer code, got {code!r}")
    if not 0 <= int(code) < count:
        raise ModelError(f"{name} {code} is outside 0..{count - 1}")
    return int(code)


SETTLE_V = 1e-3     # a step response starts within 1 mV of 0; with no tail beyond its grid it ends within 1 mV of v1 - v0
TAIL_FRACTION = 0.05   # with a tail, it ends within 5 % of the DC swing v1 - v0
TAIL_REACH = 12        # the tail is carried on for 12 of its time constants (what is left, e^-12 of it, counted as settled)
EDGE_UI = 3            # each edge its own (state) response for 3 UI after its launch, the two's mean from then on,
                       # blended over the UI before
LEVEL_MAP_MAX = 0.5    # the level map's coefficient |c| at most 0.5 (G' = 1 + c (1 - 2y) >= 0.5: monotone)
LEVEL_MAP_MIN_WEIGHT = 1e-6   # the fit's sum of squared weights below this (no level between the rails): c = 0


@dataclasses.dataclass(frozen=True)
class Steps:
    """A node's two step responses (V) as measured on the grid t = t0_s + k * dt_s (s, after the edge's launch),
    the slow tail beyond it, and the node's DC levels (module docstring, "The waveform from two step responses"):

        rise_v  s_r(t) = v(t) - v0   after a 0-to-1 edge launched at t = 0, every bit before it a zero
        fall_v  s_f(t) = v1 - v(t)   after a 1-to-0 edge launched at t = 0, every bit before it a one
        v0_v, v1_v   the DC zero and one levels (V): the node with every bit a zero, every bit a one
        tail_s  the time constant T (s) of the slow tail beyond the grid's end t_e (0: none)
        pdcal, pucal, legs   the driver's codes and legs the steps are for: the measurement's, or those of
                Model.at_codes, which scales the swing to them (module docstring)

    The node is taken as a state x (0 at the zero level, 1 at the one level) that edges add up, seen through the
    node's level map, a fixed monotone map from x to the level y = (v - v0) / (v1 - v0), x = G(y):

        G(y) = y + c y (1 - y),   c fitted (least squares) so that G(a(t)) + G(b(t)) = 1 on the grid
        a = s_r / (v1 - v0), b = 1 - s_f / (v1 - v0)   (the two responses' levels)

    (a rise and a fall that mirror each other in x, the read node's pull-up ODT making the levels near v1 and
    near v0 differ: c = -0.084 there at tt; c = 0 for mirrored responses). Each edge's state response is its own
    for EDGE_UI after its launch and the two's mean after it (blended over the UI before), and the common slow
    tail beyond the grid:

        x_r = G(a), x_f = 1 - G(b), m = (x_r + x_f) / 2, w from 0 at EDGE_UI - 1 UI to 1 at EDGE_UI
        rise(t) = (1 - w) x_r + w m,   fall(t) = (1 - w) x_f + w m                       t <= t_e
        rise(t) = fall(t) = 1 - (1 - m(t_e)) exp(-(t - t_e) / T)  (1 for T = 0)       t > t_e

    and level(x) = G^-1(x) (V: v0 + (v1 - v0) level(x)). Before the grid each response is 0; past TAIL_REACH
    time constants the tail is counted as settled. A measured response must start within SETTLE_V of 0 and end
    within TAIL_FRACTION of the DC swing (their mean within SETTLE_V where T = 0), and |c| <= LEVEL_MAP_MAX, as
    the step benches' gates hold them, else ModelError."""

    t0_s: float
    dt_s: float
    rise_v: np.ndarray
    fall_v: np.ndarray
    v0_v: float
    v1_v: float
    tail_s: float
    ui_s: float
    pdcal: int        # the driver's codes and legs the steps are for (the measurement's, or Model.at_codes')
    pucal: int
    legs: int

    @property
    def swing_v(self):
        return self.v1_v - self.v0_v

    @property
    def grid(self):
        return self.t0_s + self.dt_s * np.arange(len(self.rise_v))

    @property
    def end_s(self):
        return self.t0_s + self.dt_s * (len(self.rise_v) - 1)

    @property
    def span_s(self):
        """(start, end) of the responses (s): the grid's start, and its end plus the tail's reach."""
        return (self.t0_s, self.end_s + TAIL_REACH * self.tail_s)

    def __post_init__(self):
        a, b = self.rise_v / self.swing_v, 1 - self.fall_v / self.swing_v
        weight = a * (1 - a) + b * (1 - b)
        # responses with no level between the rails (ideal steps) say nothing of the map: c = 0 there
        norm = float(np.sum(weight * weight))
        c = float(np.sum(weight * (1 - a - b)) / norm) if norm > LEVEL_MAP_MIN_WEIGHT else 0.0
        object.__setattr__(self, "level_map_c", c)
        x_r, x_f = self.state(a), 1 - self.state(b)
        # what the map leaves of the two responses' difference (V, for the record): |x_r - x_f| x (v1 - v0)
        object.__setattr__(self, "level_map_residual_v", float(np.max(np.abs(x_r - x_f))) * self.swing_v)
        mean = 0.5 * (x_r + x_f)
        w = np.clip((self.grid - (EDGE_UI - 1) * self.ui_s) / self.ui_s, 0.0, 1.0)
        object.__setattr__(self, "_rise", (1 - w) * x_r + w * mean)
        object.__setattr__(self, "_fall", (1 - w) * x_f + w * mean)

    def state(self, y):
        """x = G(y): the node's state at the level y = (v - v0) / (v1 - v0) (-)."""
        y = np.asarray(y, dtype=float)
        return y + self.level_map_c * y * (1 - y)

    def level(self, x):
        """y = G^-1(x): the level (fraction of the DC swing) of the state x (-); the root of c y^2 - (1 + c) y + x = 0
        that is y = x at c = 0, written 2x / ((1 + c) + sqrt((1 + c)^2 - 4 c x))."""
        x = np.asarray(x, dtype=float)
        c = self.level_map_c
        return 2 * x / ((1 + c) + np.sqrt(np.maximum((1 + c) ** 2 - 4 * c * x, 0.0)))

    def volts(self, x):
        """The node (V) at the state x: v0 + (v1 - v0) level(x)."""
        return self.v0_v + self.swing_v * self.level(x)

    def _at(self, values, t):
        t = np.asarray(t, dtype=float)
        inside = np.interp(t, self.grid, values, left=0.0, right=values[-1])
        if self.tail_s == 0:
            beyond = np.ones_like(t)
        else:
            beyond = 1 - (1 - values[-1]) * np.exp(-np.maximum(t - self.end_s, 0.0) / self.tail_s)
        return np.where(t > self.end_s, beyond, inside)

    def rise(self, t):
        """The model's rising edge in the state x at times t (s) after its launch (-; the class docstring)."""
        return self._at(self._rise, t)

    def fall(self, t):
        """The model's falling edge in the state x (the fall of x) at times t (s) after its launch (-)."""
        return self._at(self._fall, t)

    def lone(self, t):
        """A lone 1 among zeros above the zero level (V): v0 + (v1 - v0) level(rise(t) - fall(t - UI)) - v0."""
        t = np.asarray(t, dtype=float)
        return self.volts(self.rise(t) - self.fall(t - self.ui_s)) - self.v0_v


def _steps(group, section, ui_s):
    rise = _vec(_field(group, "rise_v", section), f"{section}.rise_v", min_length=8)
    fall = _vec(_field(group, "fall_v", section), f"{section}.fall_v", length=len(rise))
    v0 = _num(_field(group, "v0_v", section), f"{section}.v0_v")
    v1 = _num(_field(group, "v1_v", section), f"{section}.v1_v")
    if not v1 - v0 > 0:
        raise ModelError(f"model: '{section}' one level {v1!r} V is not above its zero level {v0!r} V")
    legs = _field(group, "legs", section)
    if isinstance(legs, bool) or not isinstance(legs, int) or not 1 <= legs <= LEGS:
        raise ModelError(f"{section}.legs must be a count of legs 1..{LEGS}, got {legs!r}")
    steps = Steps(t0_s=_num(_field(group, "t0_s", section), f"{section}.t0_s"),
                  dt_s=_num(_field(group, "dt_s", section), f"{section}.dt_s", positive=True),
                  rise_v=rise, fall_v=fall, v0_v=v0, v1_v=v1,
                  tail_s=_num(_field(group, "tail_tau_s", section), f"{section}.tail_tau_s", nonneg=True), ui_s=ui_s,
                  pdcal=_code(_field(group, "pdcal", section), CAL_CODES, f"{section}.pdcal"),
                  pucal=_code(_field(group, "pucal", section), CAL_CODES, f"{section}.pucal"), legs=legs)
    if steps.end_s < EDGE_UI * ui_s:
        raise ModelError(f"model: '{section}' responses end {steps.end_s:.3g} s after the edge, before {EDGE_UI} UI")
    for name, values in (("rise_v", rise), ("fall_v", fall)):
        if abs(values[0]) > SETTLE_V:
            raise ModelError(f"model: '{section}.{name}' starts at {values[0] * 1e3:.2f} mV, not within "
                             f"{SETTLE_V * 1e3:g} mV of 0 (the grid must start before the edge reaches the node)")
        if abs(values[-1] - steps.swing_v) > TAIL_FRACTION * steps.swing_v:
            raise ModelError(f"model: '{section}.{name}' ends at {values[-1] * 1e3:.2f} mV, not within "
                             f"{TAIL_FRACTION:.0%} of the DC swing v1 - v0 = {steps.swing_v * 1e3:.2f} mV")
    end = 0.5 * (rise[-1] + fall[-1])
    if steps.tail_s == 0 and abs(end - steps.swing_v) > SETTLE_V:
        raise ModelError(f"model: '{section}' responses end at {end * 1e3:.2f} mV (their mean), not within "
                         f"{SETTLE_V * 1e3:g} mV of the DC swing {steps.swing_v * 1e3:.2f} mV, and no tail is given "
                         "to carry them on")
    if abs(steps.level_map_c) > LEVEL_MAP_MAX:
        raise ModelError(f"model: '{section}' level map coefficient {steps.level_map_c:.3f} is beyond "
                         f"+/- {LEVEL_MAP_MAX}: the two responses are not a rise and a fall of one node")
    return steps


# ---------------------------------------------------------------- results


@dataclasses.dataclass(frozen=True)
class Eye:
    """The peak-distortion eye at the slicer input for one pair of codes (V, s, UI).

    height_v: worst one - worst zero at the sampling instants (the lower of the even and odd slicers).
    width_ui: the span around the sampling instant over which worst one > Vref > worst zero
        (the narrower of the two slicers' spans), 0 if the instant is outside the eye at Vref.
    left_s, right_s: from the sampling instant back to the eye's left edge and on to its right edge at
        Vref (s; the smaller over the two slicers, each >= 0); 0 and 0 if closed there.
    peak_height_v: the largest height over the bit's span (for the record).
    sample_s: the sampling instants (even, odd) after their bit's launch (s).
    vref_v: the Vref (V) of the code, before the slicer offset.
    """

    height_v: float
    width_ui: float
    left_s: float
    right_s: float
    peak_height_v: float
    sample_s: tuple
    vref_v: float


@dataclasses.dataclass(frozen=True)
class Budget:
    """The eye after the budget (V, UI), with each term that was taken off."""

    height_v: float
    width_ui: float
    offset_mean_v: float     # the slicers' mean offset (V): counted once, in the threshold Vref + mean that the band sits on
    offset_spread_v: float   # the offset's spread about that mean: 3 sigma of the mismatch run (V)
    vref_step_v: float       # the Vref DAC's step at the code (V)
    dly_step_s: float        # the delay line's step at the code (s)
    jitter_height_v: float   # height lost over +/- DJ/2 around the sampling instant (V)


# ---------------------------------------------------------------- the model


class Model:
    """The lane at one corner, from its JSON (see the module's docstring and docs/interfaces.md)."""

    def __init__(self, data):
        if not isinstance(data, dict):
            raise ModelError("model: the JSON is not an object")
        self.data = data
        corner = _field(data, "corner", "model")
        if not isinstance(corner, str) or not corner.strip():
            raise ModelError(f"corner: a corner's name is needed, got {corner!r}")
        self.corner = corner
        # the temperature the model was built at (degC): the logic's periodic ZQ drift starts from it (ospod.rtl)
        self.temp = _num(_field(data, "temp", "model"), "temp")
        self.vddq = _num(_field(data, "vddq", "model"), "vddq", positive=True)
        self.vdd = _num(_field(data, "vdd", "model"), "vdd", positive=True)
        self.ui_s = _num(_field(data, "ui_s", "model"), "ui_s", positive=True)

        legs = _group(data, "legs")
        frac = _vec(_field(legs, "vq_frac", "legs"), "legs.vq_frac", length=3)
        if not np.allclose(frac, VQ_FRAC):
            raise ModelError(f"legs.vq_frac must be {list(VQ_FRAC)}, got {frac.tolist()}")
        self.leg_pd_ohm = np.array([_vec(row, f"legs.pd_ohm[{i}]", CAL_CODES, positive=True)
                                    for i, row in enumerate(_rows(legs, "pd_ohm"))])
        self.leg_pu_ohm = np.array([_vec(row, f"legs.pu_ohm[{i}]", CAL_CODES, positive=True)
                                    for i, row in enumerate(_rows(legs, "pu_ohm"))])

        zq = _group(data, "zq")
        self.rzq_ohm = _num(_field(zq, "rzq_ohm", "zq"), "zq.rzq_ohm", positive=True)
        self.zq_pd_ohm = _vec(_field(zq, "pd_ohm", "zq"), "zq.pd_ohm", CAL_CODES, positive=True)
        self.zq_pu_ohm = _vec(_field(zq, "pu_ohm", "zq"), "zq.pu_ohm", CAL_CODES, positive=True)
        self.cmp_offset_v = _num(_field(zq, "cmp_offset_v", "zq"), "zq.cmp_offset_v")
        self.cmp_offset_swap_v = _num(_field(zq, "cmp_offset_swap_v", "zq"), "zq.cmp_offset_swap_v")
        self.tap_shift_v = _num(_field(zq, "tap_shift_v", "zq"), "zq.tap_shift_v")
        self.cmp_sigma_v = _num(_field(zq, "cmp_sigma_v", "zq"), "zq.cmp_sigma_v", nonneg=True)
        self.zq_settle_s = _num(_field(zq, "settle_s", "zq"), "zq.settle_s", nonneg=True)

        self.vref_v = _vec(_field(_group(data, "vref"), "v", "vref"), "vref.v", min_length=2)

        slicer = _group(data, "slicer")
        self.offsets_v = _vec(_field(slicer, "offsets_v", "slicer"), "slicer.offsets_v", min_length=2)
        self.offset_mean_v = _num(_field(slicer, "mean_v", "slicer"), "slicer.mean_v")
        self.offset_sigma_v = _num(_field(slicer, "sigma_v", "slicer"), "slicer.sigma_v", nonneg=True)

        dly = _group(data, "dly")
        codes = _field(dly, "codes", "dly")
        if isinstance(codes, bool) or not isinstance(codes, int) or codes < 2:
            raise ModelError(f"dly.codes must be an integer >= 2, got {codes!r}")
        self.dly_codes = codes
        self.dly_rise_s = _vec(_field(dly, "rise_s", "dly"), "dly.rise_s", codes, positive=True)
        self.dly_fall_s = _vec(_field(dly, "fall_s", "dly"), "dly.fall_s", codes, positive=True)

        read = _group(data, "read")
        self.read = _steps(read, "read", self.ui_s)
        self.strobe_rise_s = _num(_field(read, "strobe_rise_s", "read"), "read.strobe_rise_s")
        self.strobe_fall_s = _num(_field(read, "strobe_fall_s", "read"), "read.strobe_fall_s")
        # the write path's steps; a model built without them says so and why ("write": null and "write_omitted",
        # the reason: the sign-off benches, whose rows rest on the read path alone, ospod.corner), and any use of
        # the write path then raises; a model with neither is garbled
        if "write" not in data:
            raise ModelError("model: no 'write' section (null with a 'write_omitted' reason for a read-only model)")
        if data["write"] is None:
            reason = data.get("write_omitted")
            if not isinstance(reason, str) or not reason.strip():
                raise ModelError("model: 'write' is null without a 'write_omitted' reason")
            self.write, self.write_omitted = None, reason
        else:
            if "write_omitted" in data:
                raise ModelError("model: a 'write' section and a 'write_omitted' reason together")
            self.write, self.write_omitted = _steps(_group(data, "write"), "write", self.ui_s), None

    def _write_steps(self):
        """The write path's steps; ModelError for a model built without them."""
        if self.write is None:
            raise ModelError(f"this model was built without the write path ({self.write_omitted})")
        return self.write

    # -------------------------------------------------------- files

    @classmethod
    def load(cls, path):
        """Read a model.json; raises ModelError for a missing, unreadable or garbled file."""
        path = pathlib.Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror or error})") from None
        try:
            data = json.loads(text, parse_constant=_no_constant)
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        try:
            return cls(data)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None

    def save(self, path):
        """Write the model as JSON, its 'generator' on the first line."""
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(dumps(self.data))

    # -------------------------------------------------------- ZQ calibration

    def zq_cmp(self, phase, pdcal, pucal, swap):
        """The ZQ comparator's answer (0 or 1) for PHASE (0 pull-down, 1 pull-up), the codes in force and SWAP (0:
        the comparator's inputs in one order, 1: exchanged, its output taken from the other latch side).

        CMP = 1 means the replica under calibration is above its target resistance (its code must go up), in
        both SWAP states. RON are the replica's at its balance point (about 0.5 VDDQ), from zq_replica's bench.

        Phase 0: replica pull-down Rpd(pdcal) on ZQ against the bench resistor Rzq to VDDQ:
            V_zq = VDDQ * Rpd / (Rpd + Rzq)                              (V)
            CMP  = 1 if V_zq - VDDQ/2 > V_th(swap)                       (Rpd > Rzq: node above the middle)
        Phase 1: replica pull-up Rpu(pucal) from VDDQ against the replica pull-down Rpd(pdcal):
            V_m  = VDDQ * Rpd / (Rpu + Rpd)                              (V)
            CMP  = 1 if VDDQ/2 - V_m > V_th(swap) + V_tap                (Rpu > Rpd: node below the middle)
        V_th(0) = zq.cmp_offset_v, V_th(1) = zq.cmp_offset_swap_v (V): where the comparator's decision flips in
        each SWAP state, in this sense, in phase 0, as ospod.char.zq.measure measures them. Each is the
        reference's built-in offset (VL - VDDQ/2, the same in both states) plus the comparator's own offset,
        which SWAP reverses: their mean is the reference's part, half their difference the comparator's own.
        zq_replica swaps the comparator's inputs in phase 1, so the comparator's own part holds there in the
        same sense, and the reference's part is VDDQ/2 - VH: V_tap = zq.tap_shift_v = VDDQ - VH - VL (V, the
        taps' DC levels) is how far phase 1's thresholds lie from phase 0's (0 for taps symmetric about VDDQ/2;
        about -7.8 mV with VL 0.002 VDDQ below and VH 0.0085 VDDQ above it).
        """
        return zq_answer(self, phase, pdcal, pucal, swap)

    def zq_search(self):
        """The logic's long calibration on this model (ospod_zq_cal): per side, pull-down first (phase 0), then
        pull-up (phase 1) against the pull-down at its result, the four-try binary search once with SWAP = 0 and
        once with SWAP = 1, and the code between, (a + b + 1) >> 1. Returns (pdcal, pucal).
        The corner bench uses it only to choose the codes of the pulse benches before the logic has run;
        the codes of record are the logic's, and the bench checks that the two agree."""
        found = chopped_search(self.zq_cmp)
        return found["pdcal"], found["pucal"]

    # -------------------------------------------------------- the read path

    def leg_ohm(self, side, frac, code):
        """One leg's RON (ohm) on side 'pd' or 'pu' at VDQ = frac x VDDQ (0.2, 0.5 or 0.8) and a code."""
        table = {"pd": self.leg_pd_ohm, "pu": self.leg_pu_ohm}.get(side)
        if table is None:
            raise ModelError(f"leg side must be 'pd' or 'pu', got {side!r}")
        index = [i for i, f in enumerate(VQ_FRAC) if abs(f - frac) < 1e-9]
        if not index:
            raise ModelError(f"the leg tables are at {VQ_FRAC} VDDQ, not {frac!r}")
        return float(table[index[0]][_code(code, CAL_CODES, f"{side}cal")])

    def leg_at(self, side, x, code):
        """One leg's RON (ohm) on side 'pd' or 'pu' at VDQ = x VDDQ: the tables at 0.2, 0.5 and 0.8 VDDQ, linear
        in x between them and held flat outside."""
        table = {"pd": self.leg_pd_ohm, "pu": self.leg_pu_ohm}.get(side)
        if table is None:
            raise ModelError(f"leg side must be 'pd' or 'pu', got {side!r}")
        c = _code(code, CAL_CODES, f"{side}cal")
        return float(np.interp(x, VQ_FRAC, [row[c] for row in table]))

    def read_zero_v(self, pucal, odt_legs):
        """The read's zero level (V) at the pin: the DRAM's 40 ohm pull-down against odt_legs pull-up legs at
        PUCAL, z = VDDQ R_D / (R_D + R_pu(z / VDDQ, c) / n), solved for z; n = 0: 0 V (no termination)."""
        n = _count(odt_legs, "odt_legs")
        if n == 0:
            return 0.0
        return _divider(lambda z: DRAM_DRIVE_OHM / (DRAM_DRIVE_OHM + self.leg_at("pu", z / self.vddq, pucal) / n),
                        self.vddq)

    def write_zero_v(self, pdcal, write_legs):
        """The write's zero level (V) at the DRAM pin: write_legs pull-down legs at PDCAL against the DRAM's 60 ohm
        termination to VDDQ, z = VDDQ R_w / (R_w + R_T), R_w = R_pd(z / VDDQ, c) / n, solved for z; n = 0:
        VDDQ (the driver off: no swing)."""
        n = _count(write_legs, "write_legs")
        if n == 0:
            return self.vddq
        return _divider(lambda z: (self.leg_at("pd", z / self.vddq, pdcal) / n)
                        / (self.leg_at("pd", z / self.vddq, pdcal) / n + DRAM_TERM_OHM), self.vddq)

    def read_scale(self, pucal, odt_legs, legs=None):
        """k of the read pulse at PUCAL and odt_legs against the measurement's (module docstring). legs: a model
        whose leg tables are in force (the legs drifted from the measurement's, say); default this one."""
        ref = self.vddq - self.read_zero_v(self.read.pucal, self.read.legs)
        return (self.vddq - (legs or self).read_zero_v(pucal, odt_legs)) / ref

    def write_scale(self, pdcal, pucal, write_legs, legs=None):
        """k of the write pulse at PDCAL / PUCAL and write_legs against the measurement's (module docstring); the
        pull-up's code is checked but moves no level (a one is the pull-up against the termination, both to VDDQ).
        legs: as read_scale."""
        _code(pucal, CAL_CODES, "pucal")
        write = self._write_steps()
        ref = self.vddq - self.write_zero_v(write.pdcal, write.legs)
        return (self.vddq - (legs or self).write_zero_v(pdcal, write_legs)) / ref

    def at_codes(self, pdcal, pucal, write_legs, odt_legs, legs=None):
        """This model with its read pulse scaled to PUCAL and odt_legs and its write pulse to PDCAL / PUCAL and
        write_legs (the module docstring's scaling; the one levels kept), the legs' RON from `legs` (a model whose
        leg tables are in force; default this one's, the measurement's). At the measurement's codes and legs it is
        the measured model. Returns a new Model; this one is unchanged."""
        out = copy.copy(self)
        out.read = _scaled(self.read, self.read_scale(pucal, odt_legs, legs), pdcal, pucal, odt_legs)
        out.write = None if self.write is None else _scaled(self.write, self.write_scale(pdcal, pucal, write_legs, legs),
                                                            pdcal, pucal, write_legs)
        out._write_instant = None
        return out

    def vref(self, code):
        """VREF (V) at a DAC code."""
        return float(self.vref_v[_code(code, len(self.vref_v), "vref_code")])

    def sample_times(self, dly_code):
        """(even, odd) sampling instants after their bit's launch (s) at a delay code (module docstring)."""
        c = _code(dly_code, self.dly_codes, "dly_code")
        even = self.strobe_rise_s + (self.dly_rise_s[c] - self.dly_rise_s[0])
        odd = self.strobe_fall_s + (self.dly_fall_s[c] - self.dly_fall_s[0])
        return float(even), float(odd)

    def _cursor_range(self, steps, t):
        """Integers k_lo..k_hi (with 0 among them) such that for every time in t a response at t + k*UI lies on the
        steps' grid for some k in the range: the responses are 0 below it and settled (the DC swing) above it."""
        t = np.atleast_1d(np.asarray(t, dtype=float))
        start, end = steps.span_s
        lo = min(math.floor((start - t.max()) / self.ui_s), 0)
        hi = max(math.ceil((end - t.min()) / self.ui_s), 0)
        return np.arange(lo, hi + 1)

    def waveform_samples(self, bits, t_s, steps=None):
        """The node at n*UI + t_s for every bit n of a periodic stream (V), from the two step responses (Steps):

            x(n*UI + t_s) = b[n - k_hi - 1]
                            + sum_{k = k_lo}^{k_hi} ( r[n - k] rise(t_s + k*UI) - f[n - k] fall(t_s + k*UI) )   (-)
            r[j] = b[j] (1 - b[j - 1])    (bit j a 1 after a 0: a rising edge launched with it)
            f[j] = b[j - 1] (1 - b[j])    (a 0 after a 1: a falling edge)
            v = v0 + (v1 - v0) level(x)                                                                   (V)

        bits is one period (length N) of a stream repeating for ever; k is the number of UI since the edge's bit
        was launched, k_lo..k_hi the cursors on the responses' grid and their tails (_cursor_range); every edge
        older than k_hi is settled, and those edges together leave the node at the level of bit n - k_hi - 1.
        Indices wrap around the period: a cursor more than N UI back is the same bit's edge one or more periods
        earlier, each taken at its own time since launch (exact for a stream that repeats for ever, however short
        its period)."""
        steps = steps or self.read
        bits = _bitarray(bits)
        n = len(bits)
        k = self._cursor_range(steps, t_s)
        previous = np.roll(bits, 1)
        rises = (bits * (1 - previous)).astype(float)
        falls = (previous * (1 - bits)).astype(float)
        index = (np.arange(n)[:, None] - k[None, :]) % n
        oldest = bits[(np.arange(n) - k[-1] - 1) % n]
        state = oldest + rises[index] @ steps.rise(t_s + k * self.ui_s) - falls[index] @ steps.fall(t_s + k * self.ui_s)
        return steps.volts(state)

    def slicer_bits(self, bits, vref_code, dly_code):
        """What the two slicers of one DQ decide for the periodic stream `bits` (0/1 array, bit order).

        Bit n (launched by the DRAM at n UI) is sampled on the model's read waveform at n*UI + t_s(dly_code),
        t_s the even-bit instant for even n (rising strobe) and the odd-bit one for odd n, and compared
        with the slicer's threshold:

            bit_n = 1 if v(n*UI + t_s) > VREF(vref_code) + V_os,mean            (V)

        V_os,mean is the mean of the short mismatch run (the systematic part of the untrimmed offset), counted
        here once (threshold_v); its spread (3 sigma) is a term of the budget, not of this decision. Element n is the decision at the
        strobe edge launched with bit n: with an insertion of more than a UI it holds a later bit, as the
        hardware's slicers do."""
        bits = _bitarray(bits)
        even_s, odd_s = self.sample_times(dly_code)
        threshold = self.threshold_v(vref_code)
        even = self.waveform_samples(bits, even_s) > threshold
        odd = self.waveform_samples(bits, odd_s) > threshold
        parity = np.arange(len(bits)) % 2
        return np.where(parity == 0, even, odd).astype(np.int8)

    def write_instant_s(self):
        """The DRAM's write receiver's sampling instant after a bit's launch (s): the instant of the write pulse's
        widest peak-distortion opening (one - zero largest), as write_pda takes it."""
        if getattr(self, "_write_instant", None) is None:
            write = self._write_steps()
            t = self.bit_times(write, 1e-12)
            one, zero = self.worst_levels(t, write)
            self._write_instant = float(t[int(np.argmax(one - zero))])
        return self._write_instant

    def write_bits(self, bits, vref_dq_frac=VREF_DQ_FRAC):
        """What the DRAM's write receiver decides for the periodic stream `bits` (0/1 array, bit order): bit n on
        the model's write waveform at n*UI + t_w (write_instant_s: the strobe is forwarded with the data, so each
        bit is sampled in its own eye) against VrefDQ = vref_dq_frac x VDDQ (the lane's bench receiver's 0.7):

            bit_n = 1 if v(n*UI + t_w) > VrefDQ                                   (V)

        The model's write pulse is the one at its codes (at_codes for others)."""
        bits = _bitarray(bits)
        level = _num(vref_dq_frac, "vref_dq_frac", positive=True) * self.vddq
        return (self.waveform_samples(bits, self.write_instant_s(), self._write_steps()) > level).astype(np.int8)

    # -------------------------------------------------------- the delay line's calibration

    def dlycal_bits(self, dly_code, phase_s):
        """The phase detector's bits at a delay code: a tuple (pd0, pd90, pd180, pd270) of 0/1, the delayed
        strobe OUT (DQSD) as kit flip-flops sample it on the rising edges of the 600 MHz quarter phases ck0,
        ck90, ck180 and ck270 while the DRAM's strobe toggles (read training).

        The strobe toggles at the clock's own frequency, T = 2 UI (s), at a fixed phase: phase_s (s) is the
        time from a rising edge of ck0 to the DRAM's launch of a rising strobe edge. OUT's edges, after
        that edge's launch, are the model's sampling instants at the code (sample_times):

            t_r = phase_s + t_s,even(c)                  (s)  OUT rises (the rise slicer's clock)
            t_f = phase_s + UI + t_s,odd(c)              (s)  OUT falls (taken as the fall slicer's clock)
            pd_k = 1 if (k T/4 - t_r) mod T < (t_f - t_r) mod T,   k = 0, 1, 2, 3
                   (OUT is high at the rising edge of the quarter phase k x 90 degrees)

        t_f is the fall slicer's clock (OUTB rising), which stands for OUT's falling edge: the splitter's
        skew between the two (at most 7-14 ps in dqs_dly's own bench) is not in the model. So the duty error of
        the strobe at the slicer clocks, t_f - t_r - UI (about -24 to -29 ps in the corner models), reaches
        the bits, as it would reach flip-flops on OUT. The four flip-flops are one cell type: their sampling
        offset (setup time) is the same for all four, but differs between OUT's rising and falling edges (the
        transistor bench benches/dlycal_pd.sp: by up to 37 ps); the model folds none of it in (phase_s is the
        strobe's phase alone), so its change codes sit a few codes off the flip-flops', while H, from
        same-direction distances only, is free of it. As the code rises, pd_k changes
        where an edge of OUT crosses k T/4; a 1 -> 0 change is OUT's rising edge, 0 -> 1 its falling edge.
        """
        c = _code(dly_code, self.dly_codes, "dly_code")
        phase = _num(phase_s, "phase_s")
        period = 2 * self.ui_s
        even, odd = self.sample_times(c)
        t_r = phase + even
        t_f = phase + self.ui_s + odd
        high = (t_f - t_r) % period
        return tuple(int((k * period / PD_QUARTERS - t_r) % period < high) for k in range(PD_QUARTERS))

    # -------------------------------------------------------- peak distortion

    def worst_levels(self, t, steps=None):
        """Peak-distortion worst one and worst zero (V) at times t (s) after a bit's launch: the lowest node over
        every bit stream in which that bit (cursor 0) is a 1, and the highest over those in which it is a 0, on the
        waveform of waveform_samples. The edges' terms join neighbouring bits (a rise needs a 0 before its 1), so
        the extremes are found by dynamic programming over the bits, oldest first, on the node's state x (Steps),
        the DP's state being the last bit:

            c_{k_hi+1}(b) = b                                                (the settled state of the oldest bit)
            c_k(1) = opt( c_{k+1}(0) + rise(t + k*UI),  c_{k+1}(1) )          (-)
            c_k(0) = opt( c_{k+1}(1) - fall(t + k*UI),  c_{k+1}(0) )
            k from k_hi down to k_lo; at k = 0 only the bit under test is kept
            worst_1(t) = v0 + (v1 - v0) level(min_b c_{k_lo}(b))   (opt = min, bit 0 a 1)       (V)
            worst_0(t) = v0 + (v1 - v0) level(max_b c_{k_lo}(b))   (opt = max, bit 0 a 0)

        (level is monotone, so the extremes of x are those of v). For a linear node (mirrored responses, c = 0: the
        lone pulse p(t) = s(t) - s(t - UI) sets every cursor) this is the classic peak distortion, worst_1 = v0 +
        p(t) + sum_{k != 0} min(0, p(t + k*UI)) and worst_0 = v0 + sum_{k != 0} max(0, p(t + k*UI)); otherwise a 1
        after 0s and a 0 after 1s each take their own edge."""
        steps = steps or self.read
        t = np.atleast_1d(np.asarray(t, dtype=float))
        ks = self._cursor_range(steps, t)
        rise = steps.rise(t[:, None] + ks[None, :] * self.ui_s)
        fall = steps.fall(t[:, None] + ks[None, :] * self.ui_s)
        levels = []
        for opt, tested in ((np.minimum, 1), (np.maximum, 0)):
            low, high = np.zeros(len(t)), np.ones(len(t))      # c(0), c(1) of the oldest bit (state units)
            for column in range(len(ks) - 1, -1, -1):
                low, high = opt(high - fall[:, column], low), opt(low + rise[:, column], high)
                if ks[column] == 0:
                    excluded = np.inf if opt is np.minimum else -np.inf
                    low, high = (np.full(len(t), excluded), high) if tested else (low, np.full(len(t), excluded))
            levels.append(steps.volts(opt(low, high)))
        return levels[0], levels[1]

    def main_centre_s(self, steps=None):
        """The middle of the lone bit at the node (s after its launch): the midpoint of the span where a lone 1
        (Steps.lone) stands above half its peak. The eye of a bit lies around it."""
        steps = steps or self.read
        start, end = steps.span_s
        grid = np.arange(start, end + self.ui_s, steps.dt_s)
        lone = steps.lone(grid)
        above = np.nonzero(lone >= 0.5 * lone.max())[0]
        return float(0.5 * (grid[above[0]] + grid[above[-1]]))

    def bit_times(self, steps, step_s):
        """Times (s after a bit's launch) on a step_s grid over that bit's span at the node: its lone bit's middle
        (main_centre_s) -/+ 2 UI, the span _eye takes about an instant. The bit's widest opening and its whole eye
        lie inside it (its neighbours' edges close the eye within a UI either side); the responses' whole span,
        their tail's reach included (hundreds of ns), would cost gigabytes in worst_levels for nothing."""
        centre = self.main_centre_s(steps)
        step = _num(step_s, "step_s", positive=True)
        return np.arange(centre - 2 * self.ui_s, centre + 2 * self.ui_s + step / 2, step)

    def eye_instants(self, dly_code, fold_ui=None):
        """The sampling instants (even, odd) folded onto the eye they are judged in (s after that bit's launch).

        The strobe's insertion spans several UI, so the instant t_s(c) lands in the eye of a later bit, and the
        rise slicer may take the odd bits (the logic's alignment finds which). As on the lane (ospod/lane.py,
        the read eye: each instant is given the bit its slicer decided), both instants move by the one whole
        number of UI that puts the rise slicer's instant nearest the lone bit's middle t_c, so that the two
        slicers keep taking bits of opposite parity (fold_ui = None, the default):

            t_e = t_s - UI * round((t_s,rise - t_c) / UI)                          (s), both instants

        fold_ui = 2 keeps each slicer with the parity of the strobe edge that clocks it (t_s moved by whole
        2 UI); fold_ui = 1 judges each instant in the eye of whichever bit it lies nearest, alone. Both are
        for the record only.
        """
        if fold_ui not in (None, 1, 2):
            raise ModelError(f"fold_ui must be None, 1 or 2, got {fold_ui!r}")
        centre, times = self.main_centre_s(), self.sample_times(dly_code)
        if fold_ui is None:
            shift = self.ui_s * round((times[0] - centre) / self.ui_s)
            return tuple(float(ts - shift) for ts in times)
        span = fold_ui * self.ui_s
        return tuple(float(ts - span * round((ts - centre) / span)) for ts in times)

    def pda_eye(self, vref_code, dly_code, step_s=0.5e-12, fold_ui=None):
        """The peak-distortion eye at the slicer input, on the lane's definition (docs/interfaces.md and
        ospod/lane.py): both slicers' instants together, the height there, the width at the code's Vref
        around them, and the distances from the instants to each edge. Returns Eye. fold_ui: see eye_instants."""
        return self._eye(self.vref(vref_code), self.eye_instants(dly_code, fold_ui), self.read, step_s)

    def _eye(self, vref, instants, steps, step_s, band_v=0.0):
        """The eye over a set of instants (one per slicer), each instant's bit in its own eye:

            H       = min_i worst_1(t_i) - max_i worst_0(t_i)                                  (V)
            m_i(tau) = min(worst_1(t_i + tau) - Vref - band, Vref - band - worst_0(t_i + tau))  (V)
            the opening: the run of tau around 0 where m_i(tau) > 0 for every i; its ends -L and +R (s),
            W = (L + R) / UI. If tau = 0 is outside the opening, the nearest opening is taken and L or R
            comes out negative (as on the lane)."""
        tau = np.arange(-2 * self.ui_s, 2 * self.ui_s + step_s / 2, step_s)
        ones, zeros, margins, peaks = [], [], [], []
        for ts in instants:
            one, zero = self.worst_levels(ts + tau, steps)
            ones.append(float(np.interp(0.0, tau, one)))
            zeros.append(float(np.interp(0.0, tau, zero)))
            margins.append(np.minimum(one - vref - band_v, vref - band_v - zero))   # (V): > 0 inside the eye
            peaks.append(float((one - zero).max()))
        left, right = _span(tau, np.min(margins, axis=0))
        width = max(left + right, 0.0) / self.ui_s
        return Eye(height_v=min(ones) - max(zeros), width_ui=width, left_s=left, right_s=right,
                   peak_height_v=min(peaks), sample_s=tuple(instants), vref_v=vref)

    def offset_bound_v(self):
        """The untrimmed slicer offset's bound (V): |mean| + 3 sigma of the mismatch run, the figure that sign-off's
        row slicer_offset holds within 30 mV (mean -/+ 3 sigma). For the record: the budget counts the mean once,
        in the threshold (threshold_v), and takes only the spread about it (offset_spread_v)."""
        return abs(self.offset_mean_v) + 3 * self.offset_sigma_v

    def offset_spread_v(self):
        """The untrimmed offset's spread about its mean (V): 3 sigma of the mismatch run."""
        return 3 * self.offset_sigma_v

    def threshold_v(self, vref_code):
        """The slicers' threshold (V) at a Vref code: VREF + V_os,mean. The mean offset is counted here, once:
        slicer_bits decides against it (so training centres it in the eye), and the budget, the bathtub and
        vref_band take their band about it, V_os,spread = 3 sigma either side."""
        return self.vref(vref_code) + self.offset_mean_v

    def vref_step_v(self, code):
        """The Vref DAC's step at a code (V): the larger of the steps to its neighbours."""
        c = _code(code, len(self.vref_v), "vref_code")
        steps = np.abs(np.diff(self.vref_v))[max(c - 1, 0):c + 1]
        return float(steps.max())

    def dly_step_s(self, code):
        """The delay line's step at a code (s): the largest of its neighbours' steps, both edges."""
        c = _code(code, self.dly_codes, "dly_code")
        lo, hi = max(c - 1, 0), min(c + 1, self.dly_codes - 1)
        steps = [abs(edge[hi] - edge[c]) for edge in (self.dly_rise_s, self.dly_fall_s)]
        steps += [abs(edge[c] - edge[lo]) for edge in (self.dly_rise_s, self.dly_fall_s)]
        return float(max(steps))

    def budget(self, vref_code, dly_code, step_s=0.5e-12):
        """The peak-distortion eye less the budget's terms (Budget):

            H_b = H(t_s) - 2 * V_os,spread - dV_ref - dH_jitter                    (V)
                  V_os,spread = 3 sigma (the untrimmed slicer offset's spread about its mean), dV_ref the Vref
                  step, dH_jitter = H(t_s) - min over |t - t_s| <= DJ/2 of H(t) (slope times jitter)
            W_b = W(V_th +/- (V_os,spread + dV_ref/2)) - DJ - dT_dly               (UI)
                  the width of the band where worst one > V_th + V_os,spread + dV_ref/2 and
                  worst zero < V_th - V_os,spread - dV_ref/2, less DJ = 30 ps pk-pk and a delay step;
                  V_th = Vref + V_os,mean (threshold_v)

        The mean offset V_os,mean is counted once, in V_th: the slicers decide against it (slicer_bits), so the
        logic's training has already centred it; H(t_s) does not depend on the threshold, and the width's band
        sits on V_th. (Before, the band was Vref +/- (|mean| + 3 sigma + dV_ref/2) and the height took
        2 (|mean| + 3 sigma): the mean counted a second time; design note "Model: the budget's slicer offset, from sign-off's own samples".)
        """
        vref = self.vref(vref_code)
        instants = self.eye_instants(dly_code)
        eye = self._eye(vref, instants, self.read, step_s)
        offset = self.offset_spread_v()
        threshold = self.threshold_v(vref_code)
        dvref = self.vref_step_v(vref_code)
        dstep = self.dly_step_s(dly_code)
        tau = np.linspace(-DJ_PP_S / 2, DJ_PP_S / 2, 61)
        levels = [self.worst_levels(ts + tau) for ts in instants]
        one = np.min([pair[0] for pair in levels], axis=0)
        zero = np.max([pair[1] for pair in levels], axis=0)
        lost = float(eye.height_v - (one - zero).min())
        height = eye.height_v - 2 * offset - dvref - lost
        band = self._eye(threshold, instants, self.read, step_s, band_v=offset + dvref / 2)
        width = band.width_ui - (DJ_PP_S + dstep) / self.ui_s
        return Budget(height_v=height, width_ui=width, offset_mean_v=self.offset_mean_v, offset_spread_v=offset,
                      vref_step_v=dvref, dly_step_s=dstep, jitter_height_v=lost)

    # -------------------------------------------------------- bathtub

    def bathtub(self, vref_code, dly_code, rj_sigma_s=RJ_SIGMA_S, dj_pp_s=DJ_PP_S, points=401):
        """Dual-Dirac bathtub across the eye at Vref (with the offset and Vref-step band, less a delay step).

        The eye's edges, seen from the sampling instant, are at -L and +R (s): the budget's band at
        V_th +/- (V_os,spread + dV_ref/2) (V_th = Vref + V_os,mean, as in budget), each shrunk by half a delay step. Each edge carries the dual-Dirac
        jitter: +/- DJ/2 and a Gaussian of sigma_RJ. Sampling at x (s, from the instant):

            BER(x) = Q((x + L - DJ/2) / sigma) + Q((R - DJ/2 - x) / sigma)                (-)

        (transition density and the Dirac's weight of 1/2 taken as 1: the pessimistic side).
        The opening at BER 1e-12 is then W - DJ - 2 * 7.034 * sigma. Returns (x_s, ber, margin_ui)."""
        rj = _num(rj_sigma_s, "rj_sigma_s", positive=True)
        instants = self.eye_instants(dly_code)
        band = self._eye(self.threshold_v(vref_code), instants, self.read, 0.5e-12,
                         band_v=self.offset_spread_v() + self.vref_step_v(vref_code) / 2)
        half_step = self.dly_step_s(dly_code) / 2
        left, right = band.left_s - half_step, band.right_s - half_step
        x = np.linspace(-left - 0.1 * self.ui_s, right + 0.1 * self.ui_s, points)
        ber = q_function((x + left - dj_pp_s / 2) / rj) + q_function((right - dj_pp_s / 2 - x) / rj)
        margin = bathtub_opening(left, right, dj_pp_s, rj) / self.ui_s
        return x, ber, margin

    def margin_ui_1e12(self, vref_code, dly_code, rj_sigma_s=RJ_SIGMA_S):
        """The timing margin at BER 1e-12 (UI): an estimate, with DJ 30 ps pk-pk and the assumed RJ sigma."""
        return self.bathtub(vref_code, dly_code, rj_sigma_s)[2]

    # -------------------------------------------------------- idle exit

    def vref_band(self, vref_code, dly_code, rj_sigma_s=RJ_SIGMA_S, dj_pp_s=DJ_PP_S, ber=BER_TARGET, shift_s=0.0):
        """The thresholds (V) at which the slicers decide every bit right at BER, at the trained delay (the strobe
        shift_s later than the delay code's, for a strobe path away from its settled delay; 0 by default):

            a     = DJ/2 + Q^-1(ber) * sigma_RJ + dT_dly/2                            (s)
            v_lo  = max_i max_{|tau| <= a} worst_0(t_i + tau) + V_os,spread - V_os,mean      (V)
            v_hi  = min_i min_{|tau| <= a} worst_1(t_i + tau) - V_os,spread - V_os,mean      (V)

        t_i the two slicers' instants (eye_instants); the slicers decide against VREF + V_os,mean (threshold_v,
        the mean counted once) with the spread V_os,spread = 3 sigma either side: a VREF inside (v_lo, v_hi) keeps
        the eye open over the whole jitter window of both slicers; the trained Vref is one such level when the
        lane is trained. Q^-1(1e-12) = 7.034. Returns (v_lo, v_hi); v_lo >= v_hi (no threshold works) raises
        ModelError."""
        rj = _num(rj_sigma_s, "rj_sigma_s", positive=True)
        shift = _num(shift_s, "shift_s")
        a = dj_pp_s / 2 + float(special.ndtri(1 - ber)) * rj + self.dly_step_s(dly_code) / 2
        tau = np.linspace(-a, a, 81)
        offset = self.offset_spread_v()
        lo, hi = -np.inf, np.inf
        for ts in self.eye_instants(dly_code):
            one, zero = self.worst_levels(ts + shift + tau)
            lo = max(lo, float(zero.max()) + offset - self.offset_mean_v)
            hi = min(hi, float(one.min()) - offset - self.offset_mean_v)
        if lo >= hi:
            raise ModelError(f"no threshold keeps the eye open at delay code {dly_code} (band {lo:.4f}..{hi:.4f} V)")
        return lo, hi

    def idle_exit_word_clocks(self, t_s, vref_v, vref_code, dly_code, ready_clocks, enable_clocks,
                              word_bits=16, tail_s=50e-9):
        """Word clocks from the exit request (clock edge 0) to the first error-free word after idle:

            k_vref = the first k such that Vref(t) lies in (v_lo, v_hi) for every t >= k T_w
                     (Vref(t) = vref(code) + v(t - enable_clocks T_w) - v(end): the transistor bench's
                      waveform v, whose t = 0 is the DAC enable's rise, enable_clocks edges after the
                      request; before the enable the DAC is off and no word counts)
            N      = max(ready_clocks, k_vref)                                      (word clocks)

        T_w = word_bits UI (13.33 ns), ready_clocks the logic's count from the request to mission with the gate
        open (ospod.rtl.IDLE_READY_CLOCKS), (v_lo, v_hi) from vref_band. The waveform must be settled at its
        end (within 1 mV over its last tail_s) and must enter the band; else ModelError.
        Returns {"word_clocks", "vref_clocks", "band_lo_v", "band_hi_v", "vref_v"}."""
        t = np.asarray(t_s, dtype=float)
        v = np.asarray(vref_v, dtype=float)
        if t.ndim != 1 or t.shape != v.shape or len(t) < 10 or not np.all(np.diff(t) > 0) or t[0] != 0.0:
            raise ModelError("idle exit: the Vref waveform needs increasing times from 0 (the enable) and equal lengths")
        tail = t >= t[-1] - tail_s
        if np.ptp(v[tail]) > 1e-3:
            raise ModelError(f"idle exit: Vref still moves by {np.ptp(v[tail]) * 1e3:.2f} mV over the bench's last "
                             f"{tail_s * 1e9:.0f} ns: the bench is too short to see it settle")
        tw = word_bits * self.ui_s
        centre = self.vref(vref_code)
        lo, hi = self.vref_band(vref_code, dly_code)
        if not lo < centre < hi:
            raise ModelError(f"idle exit: the trained Vref {centre:.4f} V is outside the error-free band "
                             f"{lo:.4f}..{hi:.4f} V")
        level = centre + v - v[-1]
        outside = np.nonzero((level <= lo) | (level >= hi))[0]
        if len(outside) and outside[-1] == len(t) - 1:
            raise ModelError("idle exit: Vref never enters the error-free band within the bench")
        # the last instant outside the band, on the request's time axis; the first whole word after it
        last_out = (t[outside[-1] + 1] if len(outside) else 0.0) + enable_clocks * tw
        k_vref = max(int(math.ceil(last_out / tw - 1e-9)), enable_clocks)
        return {"word_clocks": max(int(ready_clocks), k_vref), "vref_clocks": k_vref, "band_lo_v": lo,
                "band_hi_v": hi, "vref_v": centre}

    def idle_exit_start(self, t_s, vref_v, vref_code, dly_code, ready_clocks, enable_clocks, drift, kick,
                        word_bits=16, step_s=0.1e-9, shift_step_s=0.5e-12):
        """The idle exit with the first burst's start counted, and the margin left at the first error-free word:

            Vref(t) = vref(code) + v(t - enable_clocks T_w) - v(end) + k(t - T_g)     (V)
            band(t) = vref_band(vref_code, dly_code, shift_s = d(t - T_g))             (V, V)
            N       = the first k >= ready_clocks with Vref(t) inside band(t) for every t >= k T_w
            margin  = min over word N of min(Vref - v_lo, v_hi - Vref)                  (V)

        v the transistor bench's wake-up (as in idle_exit_word_clocks), T_g = ready_clocks T_w the gate's opening,
        where the first burst's strobe starts (the earliest the DRAM can answer), k(t) the Vref's slow part after the
        strobe's start (kick = (t, k), t from the strobe's first edge, k its first value before it and 0 beyond its
        end) and d(t) the strobe path's offset from its settled delay after its start (drift = (t, d), d < 0 early,
        its first value before it and 0 beyond its end): both from the transistor lane's read run, whose strobe
        starts from its operating point. d is taken
        in steps of shift_step_s, t on a grid of step_s. plain_margin_v is word N's margin without k and d.
        Returns {"word_clocks", "margin_v", "plain_margin_v", "worst_shift_s", "worst_kick_v"}; ModelError for
        a waveform that idle_exit_word_clocks refuses, drift or kick arrays that are not increasing times with
        values, or a Vref outside the band at the wake-up's end."""
        base = self.idle_exit_word_clocks(t_s, vref_v, vref_code, dly_code, ready_clocks, enable_clocks, word_bits)
        t, v = np.asarray(t_s, dtype=float), np.asarray(vref_v, dtype=float)
        parts = []
        for name, pair in (("drift", drift), ("kick", kick)):
            try:
                x, y = (np.asarray(a, dtype=float) for a in pair)
            except (TypeError, ValueError):
                raise ModelError(f"idle exit: {name} must be (times, values)") from None
            if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or not np.all(np.diff(x) > 0) or \
                    not np.all(np.isfinite(y)):
                raise ModelError(f"idle exit: {name} needs increasing times and as many finite values")
            parts.append((x, y))
        (dx, dy), (kx, ky) = parts
        tw = word_bits * self.ui_s
        t_gate, t_en = int(ready_clocks) * tw, int(enable_clocks) * tw
        grid = np.arange(t_gate, t_en + t[-1], _num(step_s, "step_s", positive=True))
        centre = self.vref(vref_code)
        wake = centre + np.interp(grid - t_en, t, v) - v[-1]
        level = wake + np.interp(grid - t_gate, kx, ky, left=ky[0], right=0.0)
        step = _num(shift_step_s, "shift_step_s", positive=True)
        shift = np.round(np.interp(grid - t_gate, dx, dy, left=dy[0], right=0.0) / step).astype(int)
        bands = {k: self.vref_band(vref_code, dly_code, shift_s=k * step) for k in np.unique(shift)}
        lo = np.array([bands[k][0] for k in shift])
        hi = np.array([bands[k][1] for k in shift])
        inside = (level > lo) & (level < hi)
        if not inside[-1]:
            raise ModelError("idle exit: Vref lies outside the band at the wake-up's end, its start counted")
        outside = np.nonzero(~inside)[0]
        last_out = grid[outside[-1] + 1] if len(outside) else t_gate
        n = max(int(ready_clocks), int(math.ceil(last_out / tw - 1e-9)))
        word = (grid >= n * tw) & (grid < (n + 1) * tw)
        if not np.any(word):
            raise ModelError(f"idle exit: the wake-up waveform ends before word {n}")
        margin = float(np.min(np.minimum(level - lo, hi - level)[word]))
        plo, phi = bands.get(0) or self.vref_band(vref_code, dly_code)
        plain = float(np.min(np.minimum(wake - plo, phi - wake)[word]))
        return {"word_clocks": n, "margin_v": margin, "plain_margin_v": plain, "base_word_clocks": base["word_clocks"],
                "worst_shift_s": float(dy[np.argmax(np.abs(dy))]), "worst_kick_v": float(ky[np.argmax(np.abs(ky))])}

    # -------------------------------------------------------- the write path (for the record)

    def write_pda(self, step_s=0.5e-12, vref_dq_frac=0.7):
        """The write path's peak-distortion eye at the DRAM pin, at its best instant: (height V, width UI at the
        DRAM's VrefDQ, 0.7 VDDQ as the lane's write receiver takes it). No row rests on it; it is for the record."""
        write = self._write_steps()
        t = self.bit_times(write, step_s)
        one, zero = self.worst_levels(t, write)
        peak = int(np.argmax(one - zero))
        level = vref_dq_frac * self.vddq
        margin = np.minimum(one - level, level - zero)
        left, right = _span(t - t[peak], margin)
        return float((one - zero)[peak]), (left + right) / self.ui_s


def _count(n, name):
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or not 0 <= int(n) <= LEGS:
        raise ModelError(f"{name} must be a count of legs 0..{LEGS}, got {n!r}")
    return int(n)


def _divider(fraction, vddq, iterations=60):
    """The level z (V) with z = vddq x fraction(z), fraction(z) in (0, 1) rising slower than z / vddq (a leg's
    RON moves little with its own level), by bisection on (0, vddq)."""
    lo, hi = 0.0, vddq
    for _ in range(iterations):
        mid = 0.5 * (lo + hi)
        if mid - vddq * fraction(mid) > 0:
            hi = mid
        else:
            lo = mid
    return 0.5 * (lo + hi)


def _scaled(steps, k, pdcal, pucal, legs):
    """Steps with their swing scaled by k about the one level (module docstring, Model.at_codes): s_r' = k s_r,
    s_f' = k s_f, v0' = v1 - k (v1 - v0), v1 kept. Each response's level s / (v1 - v0) is unchanged, so the level
    map, the edges' state responses and the tail's time constant are carried over as they are (not fitted again:
    exact, and defined at k = 0 too, a write with no legs on, whose node then stands at v1)."""
    k = _num(k, "k", nonneg=True)
    out = copy.copy(steps)
    for name, value in (("rise_v", steps.rise_v * k), ("fall_v", steps.fall_v * k),
                        ("v0_v", steps.v1_v - k * (steps.v1_v - steps.v0_v)),
                        ("level_map_residual_v", steps.level_map_residual_v * k),
                        ("pdcal", int(pdcal)), ("pucal", int(pucal)), ("legs", int(legs))):
        object.__setattr__(out, name, value)
    return out


def zq_answer(part, phase, pdcal, pucal, swap):
    """Model.zq_cmp's equation on any object with vddq, rzq_ohm, zq_pd_ohm, zq_pu_ohm, cmp_offset_v,
    cmp_offset_swap_v and tap_shift_v (a Model, or ospod.rtl.ZqPart)."""
    phase = _code(phase, 2, "phase")
    swap = _code(swap, 2, "swap")
    rpd = part.zq_pd_ohm[_code(pdcal, CAL_CODES, "pdcal")]
    rpu = part.zq_pu_ohm[_code(pucal, CAL_CODES, "pucal")]
    threshold = part.cmp_offset_swap_v if swap else part.cmp_offset_v
    half = part.vddq / 2
    if phase == 0:
        node = part.vddq * rpd / (rpd + part.rzq_ohm)
        return int(node - half > threshold)
    node = part.vddq * rpd / (rpu + rpd)
    return int(half - node > threshold + part.tap_shift_v)


def four_try(answer):
    """The four-try binary search on answer(code) -> 0/1: MSB first, a bit kept while the answer is 1."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if answer(trial):
            code = trial
    return code


def zq_side(a, b, bound=True):
    """ospod_zq_cal's rule for one side from its two orders' codes a (SWAP 0) and b (SWAP 1), each 0..15: the side's
    code is the one between, (a + b + 1) >> 1, and the side fails (returns reason "end") when that code lies at an
    end of the range, 0 or 15 (both orders at one end, as an open ZQ or a ZQ shorted to VDDQ gives, or one at 15
    and the other at 14), or (only with bound, the long calibration's rule; returns reason "apart") when the two
    orders lie more than ZQ_APART_CODES apart. An order at 0 or 15 while the other is not is kept as it is (its
    crossing lies at or beyond the end) and takes part in the code between as any other. Returns (code, reason),
    reason "" when the side succeeds."""
    for code in (a, b):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CAL_CODES:
            raise ModelError(f"an order's code is an integer in 0..{CAL_CODES - 1}, got {code!r}")
    code = (a + b + 1) >> 1
    if code in (0, CAL_CODES - 1):
        return code, "end"
    if bound and abs(a - b) > ZQ_APART_CODES:
        return code, "apart"
    return code, ""


def chopped_search(cmp):
    """ospod_zq_cal's long calibration on a comparator cmp(phase, pdcal, pucal, swap) -> 0/1: per side (the
    pull-down, then the pull-up against the pull-down at its result) the four-try search in SWAP order 0 and 1,
    a and b, and the side's code (a + b + 1) >> 1. Returns {"pdcal", "pucal", "pd_ab", "pu_ab", "pd_fail",
    "pu_fail"}: a side fails by zq_side's rule (the code between at 0 or 15, or the orders more than
    ZQ_APART_CODES apart; the logic then stops and loads nothing; here the pull-up is still searched against the
    failed pull-down's code, for the record)."""
    pd_ab = tuple(four_try(lambda c, s=swap: cmp(0, c, 0, s)) for swap in (0, 1))
    pdcal, pd_why = zq_side(*pd_ab)
    pu_ab = tuple(four_try(lambda c, s=swap: cmp(1, pdcal, c, s)) for swap in (0, 1))
    pucal, pu_why = zq_side(*pu_ab)
    return {"pdcal": pdcal, "pucal": pucal, "pd_ab": pd_ab, "pu_ab": pu_ab, "pd_fail": bool(pd_why),
            "pu_fail": bool(pu_why)}


def zq_codes(zq, vddq):
    """Model.zq_search on a zq section (and VDDQ, V) alone, before the rest of a model exists: the search reads
    nothing else, so the other sections are the synthetic case's and play no part."""
    data = synthetic_case()
    data["zq"], data["vddq"] = zq, vddq
    return Model(data).zq_search()


def _rows(group, key):
    rows = _field(group, key, "legs")
    if not isinstance(rows, list) or len(rows) != 3:
        raise ModelError(f"legs.{key} must be three tables (0.2, 0.5, 0.8 VDDQ)")
    return rows


def _no_constant(name):
    raise ModelError(f"not a number in the model: {name}")


def _bitarray(bits):
    array = np.asarray(bits)
    if array.ndim != 1 or len(array) == 0:
        raise ModelError(f"bits must be a non-empty 1-D array, got shape {array.shape}")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise ModelError("bits must be 0 or 1")
    return array.astype(np.int8)


def _span(tau, margin):
    """(L, R) of the opening around tau = 0 (s): the run of margin > 0 that holds tau = 0, or else the run
    nearest to it, its ends interpolated between grid points; L = -tau_left, R = tau_right (negative when the
    run lies wholly on the other side). (0, 0) if there is no opening. Raises if the run reaches the grid's end."""
    inside = margin > 0
    if not inside.any():
        return 0.0, 0.0
    zero = int(np.argmin(np.abs(tau)))
    runs = np.nonzero(inside)[0]
    i = int(runs[np.argmin(np.abs(runs - zero))])
    lo = hi = i
    while lo > 0 and inside[lo - 1]:
        lo -= 1
    while hi < len(tau) - 1 and inside[hi + 1]:
        hi += 1
    if lo == 0 or hi == len(tau) - 1:
        raise ModelError("eye: the opening reaches the end of the searched span (2 UI either side)")
    t_left = tau[lo - 1] + (tau[lo] - tau[lo - 1]) * (-margin[lo - 1]) / (margin[lo] - margin[lo - 1])
    t_right = tau[hi] + (tau[hi + 1] - tau[hi]) * margin[hi] / (margin[hi] - margin[hi + 1])
    return float(-t_left), float(t_right)


def q_function(x):
    """The Gaussian tail Q(x) = 0.5 * erfc(x / sqrt(2)) (-)."""
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def bathtub_opening(left_s, right_s, dj_pp_s, rj_sigma_s, ber=BER_TARGET):
    """The opening (s) of the dual-Dirac bathtub at BER: W - DJ - 2 * Q^-1(ber) * sigma, W = L + R (s);
    solved on BER(x) = Q((x + L - DJ/2)/sigma) + Q((R - DJ/2 - x)/sigma) by bisection on each side, so the
    overlap of the two tails is counted (it is not, to within 1e-4 UI, once the eye is open). 0 if closed."""
    def ber_at(x):
        return float(q_function((x + left_s - dj_pp_s / 2) / rj_sigma_s) + q_function((right_s - dj_pp_s / 2 - x) / rj_sigma_s))
    middle = 0.5 * (right_s - left_s)
    if ber_at(middle) > ber:
        return 0.0
    edges = []
    for far in (-left_s - 20 * rj_sigma_s, right_s + 20 * rj_sigma_s):
        lo, hi = middle, far
        for _ in range(200):
            mid = 0.5 * (lo + hi)
            lo, hi = (mid, hi) if ber_at(mid) <= ber else (lo, mid)
        edges.append(lo)
    return float(edges[1] - edges[0])


def dumps(data):
    """JSON text with the object's first key (the generator) on the first line."""
    text = json.dumps(data, indent=1, allow_nan=False)
    return "{" + text[1:].lstrip() + "\n"


# ---------------------------------------------------------------- the synthetic case


def synthetic_case():
    """A model of made-up, plausible numbers (not simulated) for the logic's bench and the model's tests."""
    vddq, vdd, ui = 1.2, 1.2, 1 / 1.2e9
    codes = np.arange(CAL_CODES)
    # A leg: rppd 120 ohm in series with FETs of 780 ohm at code 0, conductance growing 0.8x per code step;
    # the FETs' part rises with VDS (pull-down at 0.2 / 0.5 / 0.8 VDDQ; the pull-up mirrored).
    fet = 780.0 / (1 + 0.8 * codes)
    pd = [120.0 + fet * m for m in (0.75, 1.0, 1.45)]
    pu = [125.0 + fet * m for m in (1.45, 1.0, 0.75)]
    zq_pd = 121.0 + fet * 1.0
    zq_pu = 124.0 + fet * 1.0
    vref = vddq * (0.48 + 0.42 * np.arange(64) / 63)
    rng = np.random.default_rng(20261219)
    offsets = rng.normal(1.0e-3, 5.0e-3, 16)
    dcodes = np.arange(64)
    rise = 300e-12 + 17e-12 * dcodes + 0.4e-12 * np.sin(dcodes / 5)
    fall = rise + 3e-12
    # the read node's falling edge a little faster than its rising one (a POD line is not linear: the DRAM's pull-down
    # and the ODT set the zero level, its pull-up and the ODT the one level)
    read = _synthetic_steps(vddq, ui, delay_s=450e-12, tau_rise_s=340e-12, tau_fall_s=300e-12, echo=-0.06, echo_s=790e-12)
    read |= {"node": "dq_rx", "reference": "t = 0 at the DRAM's launch of the edge (its source's 50 % point)",
             "strobe_rise_s": 580e-12, "strobe_fall_s": 584e-12, "strobe_code": 0}
    write = _synthetic_steps(vddq, ui, delay_s=900e-12, tau_rise_s=250e-12, tau_fall_s=220e-12, echo=-0.04, echo_s=790e-12)
    write |= {"node": "dram pin", "reference": "t = 0 at the CK edge of the 2:1 stage that launches the bit"}
    # the comparator: thresholds of -3 mV (SWAP 0) and +1 mV (SWAP 1): the reference's part -1 mV, its own -2 mV;
    # phase 1's thresholds 4 mV lower (the taps a little apart)
    zq = {"rzq_ohm": 240.0, "pd_ohm": _round(zq_pd), "pu_ohm": _round(zq_pu), "cmp_offset_v": -0.003,
          "cmp_offset_swap_v": 0.001, "tap_shift_v": -0.004, "cmp_sigma_v": 0.005, "settle_s": 20e-9}
    # the pulses are taken as measured at the codes of the chopped search on these tables (as the corner bench
    # measures its pulses at the logic's codes), four ODT legs and six write legs
    part = types.SimpleNamespace(vddq=vddq, rzq_ohm=zq["rzq_ohm"], zq_pd_ohm=np.array(zq["pd_ohm"]),
                                 zq_pu_ohm=np.array(zq["pu_ohm"]), cmp_offset_v=zq["cmp_offset_v"],
                                 cmp_offset_swap_v=zq["cmp_offset_swap_v"], tap_shift_v=zq["tap_shift_v"])
    found = chopped_search(lambda *args: zq_answer(part, *args))
    read |= {"pdcal": found["pdcal"], "pucal": found["pucal"], "legs": 4}
    write |= {"pdcal": found["pdcal"], "pucal": found["pucal"], "legs": 6}
    return {
        "generator": "python -m ospod.model synthetic (ospod/model.py, synthetic_case): generated, made-up plausible numbers, not simulated",
        "corner": "synthetic", "vdd": vdd, "vddq": vddq, "temp": 27, "ui_s": ui,
        "legs": {"vq_frac": list(VQ_FRAC), "pd_ohm": [_round(r) for r in pd], "pu_ohm": [_round(r) for r in pu]},
        "zq": zq,
        "vref": {"v": _round(vref, 6)},
        "slicer": {"offsets_v": _round(offsets, 6), "mean_v": float(offsets.mean()), "sigma_v": float(offsets.std(ddof=1))},
        "dly": {"codes": 64, "rise_s": _round(rise, 15), "fall_s": _round(fall, 15)},
        "read": read, "write": write,
    }


def _synthetic_steps(vddq, ui, delay_s, tau_rise_s, tau_fall_s, echo, echo_s, dt=5e-12, span_ui=14):
    """A POD node's two step responses: zero level VDDQ * 40 / (40 + 60) (the driver's 40 ohm against 60 ohm to
    VDDQ), one level VDDQ; an edge of 100 ps at the source through a first-order low pass of tau (s, its own for
    each direction) after delay_s, and an echo of relative size echo arriving echo_s later."""
    v0 = vddq * 40 / (40 + 60)
    swing = vddq - v0
    t = np.arange(0, span_ui * ui, dt)

    def step(t, tau):   # a 100 ps ramp through a first-order low pass (unit height), starting at t = -50 ps
        def ramp_lp(x):  # response to a unit ramp of slope 1/edge starting at x = 0
            x = np.maximum(x, 0)
            return (x - tau * (1 - np.exp(-x / tau))) / 100e-12
        return ramp_lp(t + 50e-12) - ramp_lp(t - 50e-12)

    rise, fall = (swing * ((1 - echo) * step(t - delay_s, tau) + echo * step(t - delay_s - echo_s, tau))
                  for tau in (tau_rise_s, tau_fall_s))
    return {"t0_s": 0.0, "dt_s": dt, "rise_v": _round(rise, 7), "fall_v": _round(fall, 7), "v0_v": v0, "v1_v": v0 + swing,
            "tail_tau_s": 0.0}   # settled inside the grid: no tail carried beyond it


def _round(values, digits=4):
    return [round(float(v), digits) for v in np.asarray(values)]


def best_codes(model):
    """The Vref and delay codes at the middle of the model's passing region (for `show` only; the logic's
    training picks the codes the corner bench uses)."""
    best = None
    for d in range(model.dly_codes):
        eye = model.pda_eye(int(np.argmin(np.abs(model.vref_v - 0.5 * (model.read.v0_v + model.read.v1_v)))), d)
        score = min(eye.left_s, eye.right_s)
        if best is None or score > best[0]:
            best = (score, d)
    vref_code = int(np.argmin(np.abs(model.vref_v - 0.5 * (model.read.v0_v + model.read.v1_v))))
    return vref_code, best[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    syn = sub.add_parser("synthetic", help="write the synthetic case")
    syn.add_argument("--out", default=str(SYNTHETIC))
    show = sub.add_parser("show", help="print a model's eye at its best codes")
    show.add_argument("file")
    args = parser.parse_args(argv)
    if args.command == "synthetic":
        model = Model(synthetic_case())
        model.save(args.out)
        print(f"wrote {args.out}")
        return 0
    model = Model.load(args.file)
    vref_code, dly_code = best_codes(model)
    eye = model.pda_eye(vref_code, dly_code)
    budget = model.budget(vref_code, dly_code)
    print(f"vref_code = {vref_code}\ndly_code = {dly_code}")
    print(f"pda_height_mv = {eye.height_v * 1e3:.4g}\npda_width_ui = {eye.width_ui:.4g}")
    print(f"budget_height_mv = {budget.height_v * 1e3:.4g}\nbudget_width_ui = {budget.width_ui:.4g}")
    print(f"margin_ui_1e12 = {model.margin_ui_1e12(vref_code, dly_code):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
