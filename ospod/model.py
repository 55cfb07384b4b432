"""The lane's model: block figures at one corner, put together by their equations.

The model is a JSON file (`model.json`, docs/interfaces.md "The model") of plain numbers in SI units
(ohm, V, s), each group measured by a short transistor bench of ospod.char at the corner in force:

    legs    one leg's RON (ohm) against code 0..15 at VDQ = 0.2, 0.5 and 0.8 VDDQ, both sides
    zq      the replica legs in zq_replica (ohm), the bench resistor on ZQ (ohm), the comparator's offset (V)
    vref    VREF (V) at each DAC code
    slicer  the untrimmed slicer offsets (V) of a short fixed-seed mismatch run, their mean and sigma
    dly     dqs_dly's delay (s) IN 50 % to OUT 50 % at each code, rising and falling edges
    read    the read path's single-bit pulse response at the slicer input (V against s), its zero level,
            and the strobe path's insertion delay to the slicer clocks at delay code 0 (s)
    write   the write path's single-bit pulse response at the DRAM pin (V against s), its zero level

What the model computes, each with its equation where it is made:

    zq_cmp        the ZQ comparator's decision for a pair of codes (the logic's calibration loop)
    slicer_bits   the two slicers' decisions on a periodic bit stream (the logic's training loop)
    dlycal_bits   the phase detector's bits at a delay code (the logic's delay-line calibration)
    pda_eye       peak-distortion eye at the slicer input, on the lane's eye definition
    budget        the eye less the untrimmed slicer offset, a Vref step, 30 ps pk-pk jitter, a delay step
    bathtub       dual-Dirac bathtub and the timing margin at 1e-12 (an estimate, with an assumed RJ sigma)
    idle_exit_word_clocks   word clocks from an idle exit's request to the first error-free word, with the Vref
                  DAC's wake-up from its transistor bench (ospod.char.idle) against the thresholds at which
                  the trained eye stays open at 1e-12 (vref_band)

    python -m ospod.model synthetic        writes tests/cases/model_synthetic.json (made-up numbers)
    python -m ospod.model show FILE        prints a model's eye and budget at its best codes

Time reference of a pulse response (read): t = 0 is the launch of the lone bit by the DRAM bench, the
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

Sections of the JSON beyond the block figures: "read" and "write" hold t0_s, dt_s (s), p_v (V, the pulse
on the grid t0_s + k dt_s), v0_v and v1_v (V), and the read section strobe_rise_s and strobe_fall_s (s);
see ospod.char.pulse for how each is measured. Other keys are kept for the record and not read.
The leg tables (legs) are carried for the record and printed at the logic's codes; the ZQ loop reads
the replica's own tables (zq).
"""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy as np
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parent.parent
SYNTHETIC = ROOT / "tests" / "cases" / "model_synthetic.json"

CAL_CODES = 16                 # PDCAL / PUCAL codes 0..15
VQ_FRAC = (0.2, 0.5, 0.8)      # the VDQ points of the leg tables, fractions of VDDQ
DJ_PP_S = 30e-12               # the specification's assumed jitter, peak to peak (s)
RJ_SIGMA_S = 3e-12             # random jitter sigma (s): assumed, not sized from a .noise run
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


@dataclasses.dataclass(frozen=True)
class Pulse:
    """A single-bit pulse response: p(t) = v(t) of a lone 1 in zeros minus the zero level (V), on the grid
    t = t0_s + k * dt_s (s, after the launch of the lone bit); zero outside the grid."""

    t0_s: float
    dt_s: float
    p_v: np.ndarray
    v0_v: float       # the zero level (V): the node with every bit a zero
    v1_v: float       # the one level (V): the node with every bit a one (for the record; v0 + sum of cursors)

    def at(self, t):
        """p at times t (s), linearly interpolated, 0 outside the grid (V)."""
        t = np.asarray(t, dtype=float)
        grid = self.t0_s + self.dt_s * np.arange(len(self.p_v))
        return np.interp(t, grid, self.p_v, left=0.0, right=0.0)

    @property
    def span_s(self):
        return (self.t0_s, self.t0_s + self.dt_s * (len(self.p_v) - 1))


def _pulse(group, section):
    p = _vec(_field(group, "p_v", section), f"{section}.p_v", min_length=8)
    pulse = Pulse(t0_s=_num(_field(group, "t0_s", section), f"{section}.t0_s"),
                  dt_s=_num(_field(group, "dt_s", section), f"{section}.dt_s", positive=True),
                  p_v=p, v0_v=_num(_field(group, "v0_v", section), f"{section}.v0_v"),
                  v1_v=_num(_field(group, "v1_v", section), f"{section}.v1_v"))
    if not p.max() > 0:
        raise ModelError(f"model: '{section}' pulse response has no positive part: a lone 1 must rise above the zeros")
    return pulse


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
    offset_v: float          # |slicer offset| bound: |mean| + 3 sigma of the mismatch run (V)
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
        self.corner = str(data.get("corner", "?"))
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
        self.read = _pulse(read, "read")
        self.strobe_rise_s = _num(_field(read, "strobe_rise_s", "read"), "read.strobe_rise_s")
        self.strobe_fall_s = _num(_field(read, "strobe_fall_s", "read"), "read.strobe_fall_s")
        self.write = _pulse(_group(data, "write"), "write")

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

    def zq_cmp(self, phase, pdcal, pucal):
        """The ZQ comparator's answer (0 or 1) for PHASE (0 pull-down, 1 pull-up) and the codes in force.

        CMP = 1 means the replica under calibration is above its target resistance (its code must go up).
        RON are the replica's at its balance point (about 0.5 VDDQ), from zq_replica's bench.

        Phase 0: replica pull-down Rpd(pdcal) on ZQ against the bench resistor Rzq to VDDQ:
            V_zq = VDDQ * Rpd / (Rpd + Rzq)                              (V)
            CMP  = 1 if V_zq - VDDQ/2 > V_os                             (Rpd > Rzq: node above the middle)
        Phase 1: replica pull-up Rpu(pucal) from VDDQ against the replica pull-down Rpd(pdcal):
            V_m  = VDDQ * Rpd / (Rpu + Rpd)                              (V)
            CMP  = 1 if VDDQ/2 - V_m > V_os                              (Rpu > Rpd: node below the middle)
        V_os (zq.cmp_offset_v, V) is where the comparator's decision flips, as ospod.char.legs.zq measures it:
        zq_replica swaps the comparator's inputs in phase 1, so the same figure holds there in that sense.
        """
        phase = _code(phase, 2, "phase")
        rpd = self.zq_pd_ohm[_code(pdcal, CAL_CODES, "pdcal")]
        rpu = self.zq_pu_ohm[_code(pucal, CAL_CODES, "pucal")]
        half = self.vddq / 2
        if phase == 0:
            node = self.vddq * rpd / (rpd + self.rzq_ohm)
            return int(node - half > self.cmp_offset_v)
        node = self.vddq * rpd / (rpu + rpd)
        return int(half - node > self.cmp_offset_v)

    def zq_search(self):
        """The specification's calibration on this model: a binary search over the 16 codes in four tries,
        pull-down first (phase 0), then pull-up (phase 1) against the calibrated pull-down. Each try sets the
        next bit from the top; CMP = 1 (still above target) keeps it. Returns (pdcal, pucal).
        The corner bench uses it only to choose the codes of the pulse benches before the logic has run;
        the codes of record are the logic's, and the bench checks that the two agree."""
        def search(phase, fixed):
            code = 0
            for bit in (3, 2, 1, 0):
                trial = code | (1 << bit)
                args = (trial, fixed) if phase == 0 else (fixed, trial)
                if self.zq_cmp(phase, *args):
                    code = trial
            return code
        pdcal = search(0, 0)
        return pdcal, search(1, pdcal)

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

    def vref(self, code):
        """VREF (V) at a DAC code."""
        return float(self.vref_v[_code(code, len(self.vref_v), "vref_code")])

    def sample_times(self, dly_code):
        """(even, odd) sampling instants after their bit's launch (s) at a delay code (module docstring)."""
        c = _code(dly_code, self.dly_codes, "dly_code")
        even = self.strobe_rise_s + (self.dly_rise_s[c] - self.dly_rise_s[0])
        odd = self.strobe_fall_s + (self.dly_fall_s[c] - self.dly_fall_s[0])
        return float(even), float(odd)

    def _cursor_range(self, pulse, t):
        """Integers k with t + k*UI on the pulse's grid (the cursors that can be non-zero)."""
        start, end = pulse.span_s
        return np.arange(math.floor((start - t) / self.ui_s), math.ceil((end - t) / self.ui_s) + 1)

    def waveform_samples(self, bits, t_s, pulse=None):
        """The node at n*UI + t_s for every bit n of a periodic stream (V), by superposition:

            v(n*UI + t_s) = v0 + sum_k b[(n - k) mod N] * p(t_s + k*UI)           (V)

        bits is one period (length N) of a stream repeating for ever; cursor k is the bit launched k UI
        before bit n. Cursors wrap around the period, so N must exceed the pulse's length in UI."""
        pulse = pulse or self.read
        bits = _bitarray(bits)
        n = len(bits)
        k = self._cursor_range(pulse, t_s)
        if len(k) > n:
            raise ModelError(f"slicer_bits: a stream of {n} bits is shorter than the pulse response "
                             f"({len(k)} UI); cursors would fold onto each other")
        cursors = pulse.at(t_s + k * self.ui_s)                        # (V)
        index = (np.arange(n)[:, None] - k[None, :]) % n
        return pulse.v0_v + bits[index] @ cursors

    def slicer_bits(self, bits, vref_code, dly_code):
        """What the two slicers of one DQ decide for the periodic stream `bits` (0/1 array, bit order).

        Bit n (launched by the DRAM at n UI) is sampled on the model's read waveform at n*UI + t_s(dly_code),
        t_s the even-bit instant for even n (rising strobe) and the odd-bit one for odd n, and compared
        with the slicer's threshold:

            bit_n = 1 if v(n*UI + t_s) > VREF(vref_code) + V_os,mean            (V)

        V_os,mean is the mean of the short mismatch run (the systematic part of the untrimmed offset);
        its spread (3 sigma) is a term of the budget, not of this decision. Element n is the decision at the
        strobe edge launched with bit n: with an insertion of more than a UI it holds a later bit, as the
        hardware's slicers do."""
        bits = _bitarray(bits)
        even_s, odd_s = self.sample_times(dly_code)
        threshold = self.vref(vref_code) + self.offset_mean_v
        even = self.waveform_samples(bits, even_s) > threshold
        odd = self.waveform_samples(bits, odd_s) > threshold
        parity = np.arange(len(bits)) % 2
        return np.where(parity == 0, even, odd).astype(np.int8)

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

    def worst_levels(self, t, pulse=None):
        """Peak-distortion worst one and worst zero (V) at times t (s) after a bit's launch:

            worst_1(t) = v0 + p(t) + sum_{k != 0} min(0, p(t + k*UI))           (V)
            worst_0(t) = v0 +        sum_{k != 0} max(0, p(t + k*UI))           (V)
        """
        pulse = pulse or self.read
        t = np.atleast_1d(np.asarray(t, dtype=float))
        start, end = pulse.span_s
        kmax = int(math.ceil((end - start) / self.ui_s)) + 1
        k = np.arange(-kmax, kmax + 1)
        k = k[k != 0]
        cursors = pulse.at(t[:, None] + k[None, :] * self.ui_s)
        main = pulse.at(t)
        one = pulse.v0_v + main + np.minimum(cursors, 0).sum(axis=1)
        zero = pulse.v0_v + np.maximum(cursors, 0).sum(axis=1)
        return one, zero

    def main_centre_s(self, pulse=None):
        """The middle of the lone bit at the node (s after its launch): the midpoint of the span where the pulse
        stands above half its peak. The eye of a bit lies around it."""
        pulse = pulse or self.read
        grid = pulse.t0_s + pulse.dt_s * np.arange(len(pulse.p_v))
        above = np.nonzero(pulse.p_v >= 0.5 * pulse.p_v.max())[0]
        return float(0.5 * (grid[above[0]] + grid[above[-1]]))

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

    def _eye(self, vref, instants, pulse, step_s, band_v=0.0):
        """The eye over a set of instants (one per slicer), each instant's bit in its own eye:

            H       = min_i worst_1(t_i) - max_i worst_0(t_i)                                  (V)
            m_i(tau) = min(worst_1(t_i + tau) - Vref - band, Vref - band - worst_0(t_i + tau))  (V)
            the opening: the run of tau around 0 where m_i(tau) > 0 for every i; its ends -L and +R (s),
            W = (L + R) / UI. If tau = 0 is outside the opening, the nearest opening is taken and L or R
            comes out negative (as on the lane)."""
        tau = np.arange(-2 * self.ui_s, 2 * self.ui_s + step_s / 2, step_s)
        ones, zeros, margins, peaks = [], [], [], []
        for ts in instants:
            one, zero = self.worst_levels(ts + tau, pulse)
            ones.append(float(np.interp(0.0, tau, one)))
            zeros.append(float(np.interp(0.0, tau, zero)))
            margins.append(np.minimum(one - vref - band_v, vref - band_v - zero))   # (V): > 0 inside the eye
            peaks.append(float((one - zero).max()))
        left, right = _span(tau, np.min(margins, axis=0))
        width = max(left + right, 0.0) / self.ui_s
        return Eye(height_v=min(ones) - max(zeros), width_ui=width, left_s=left, right_s=right,
                   peak_height_v=min(peaks), sample_s=tuple(instants), vref_v=vref)

    def offset_bound_v(self):
        """The untrimmed slicer offset's bound (V): |mean| + 3 sigma of the mismatch run."""
        return abs(self.offset_mean_v) + 3 * self.offset_sigma_v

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

            H_b = H(t_s) - 2 * V_os - dV_ref - dH_jitter                           (V)
                  V_os = |mean| + 3 sigma (untrimmed slicer offset), dV_ref the Vref step,
                  dH_jitter = H(t_s) - min over |t - t_s| <= DJ/2 of H(t) (slope times jitter)
            W_b = W(Vref +/- (V_os + dV_ref/2)) - DJ - dT_dly                      (UI)
                  the width of the band where worst one > Vref + V_os + dV_ref/2 and
                  worst zero < Vref - V_os - dV_ref/2, less DJ = 30 ps pk-pk and a delay step
        """
        vref = self.vref(vref_code)
        instants = self.eye_instants(dly_code)
        eye = self._eye(vref, instants, self.read, step_s)
        offset = self.offset_bound_v()
        dvref = self.vref_step_v(vref_code)
        dstep = self.dly_step_s(dly_code)
        tau = np.linspace(-DJ_PP_S / 2, DJ_PP_S / 2, 61)
        levels = [self.worst_levels(ts + tau) for ts in instants]
        one = np.min([pair[0] for pair in levels], axis=0)
        zero = np.max([pair[1] for pair in levels], axis=0)
        lost = float(eye.height_v - (one - zero).min())
        height = eye.height_v - 2 * offset - dvref - lost
        band = self._eye(vref, instants, self.read, step_s, band_v=offset + dvref / 2)
        width = band.width_ui - (DJ_PP_S + dstep) / self.ui_s
        return Budget(height_v=height, width_ui=width, offset_v=offset, vref_step_v=dvref,
                      dly_step_s=dstep, jitter_height_v=lost)

    # -------------------------------------------------------- bathtub

    def bathtub(self, vref_code, dly_code, rj_sigma_s=RJ_SIGMA_S, dj_pp_s=DJ_PP_S, points=401):
        """Dual-Dirac bathtub across the eye at Vref (with the offset and Vref-step band, less a delay step).

        The eye's edges, seen from the sampling instant, are at -L and +R (s): the budget's band at
        Vref +/- (V_os + dV_ref/2), each shrunk by half a delay step. Each edge carries the dual-Dirac
        jitter: +/- DJ/2 and a Gaussian of sigma_RJ. Sampling at x (s, from the instant):

            BER(x) = Q((x + L - DJ/2) / sigma) + Q((R - DJ/2 - x) / sigma)                (-)

        (transition density and the Dirac's weight of 1/2 taken as 1: the pessimistic side).
        The opening at BER 1e-12 is then W - DJ - 2 * 7.034 * sigma. Returns (x_s, ber, margin_ui)."""
        rj = _num(rj_sigma_s, "rj_sigma_s", positive=True)
        vref = self.vref(vref_code)
        instants = self.eye_instants(dly_code)
        band = self._eye(vref, instants, self.read, 0.5e-12, band_v=self.offset_bound_v() + self.vref_step_v(vref_code) / 2)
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

    def vref_band(self, vref_code, dly_code, rj_sigma_s=RJ_SIGMA_S, dj_pp_s=DJ_PP_S, ber=BER_TARGET):
        """The thresholds (V) at which the slicers decide every bit right at BER, at the trained delay:

            a     = DJ/2 + Q^-1(ber) * sigma_RJ + dT_dly/2                            (s)
            v_lo  = max_i max_{|tau| <= a} worst_0(t_i + tau) + V_os                  (V)
            v_hi  = min_i min_{|tau| <= a} worst_1(t_i + tau) - V_os                  (V)

        t_i the two slicers' instants (eye_instants), V_os the offset bound (|mean| + 3 sigma): a threshold
        inside (v_lo, v_hi) keeps the eye open over the whole jitter window of both slicers, with the offset on
        either side; Vref itself is one such threshold when the lane is trained. Returns (v_lo, v_hi); v_lo >=
        v_hi (no threshold works) raises ModelError."""
        rj = _num(rj_sigma_s, "rj_sigma_s", positive=True)
        a = dj_pp_s / 2 + float(special.ndtri(1 - ber)) * rj + self.dly_step_s(dly_code) / 2
        tau = np.linspace(-a, a, 81)
        offset = self.offset_bound_v()
        lo, hi = -np.inf, np.inf
        for ts in self.eye_instants(dly_code):
            one, zero = self.worst_levels(ts + tau)
            lo, hi = max(lo, float(zero.max()) + offset), min(hi, float(one.min()) - offset)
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

    # -------------------------------------------------------- the write path (for the record)

    def write_pda(self, step_s=0.5e-12, vref_dq_frac=0.7):
        """The write path's peak-distortion eye at the DRAM pin, at its best instant: (height V, width UI at the
        DRAM's VrefDQ, 0.7 VDDQ as the lane's write receiver takes it). No row rests on it; it is for the record."""
        start, end = self.write.span_s
        t = np.arange(start, end, step_s)
        one, zero = self.worst_levels(t, self.write)
        peak = int(np.argmax(one - zero))
        level = vref_dq_frac * self.vddq
        margin = np.minimum(one - level, level - zero)
        left, right = _span(t - t[peak], margin)
        return float((one - zero)[peak]), (left + right) / self.ui_s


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
    read = _synthetic_pulse(vddq, ui, delay_s=450e-12, tau_s=340e-12, echo=-0.06, echo_s=790e-12)
    read |= {"node": "dq_core", "reference": "t = 0 at the DRAM's launch of the lone bit (its source's 50 % point)",
             "strobe_rise_s": 580e-12, "strobe_fall_s": 584e-12, "strobe_code": 0,
             "linearity_error_v": 0.0}   # made by superposition: linear by construction
    write = _synthetic_pulse(vddq, ui, delay_s=900e-12, tau_s=250e-12, echo=-0.04, echo_s=790e-12)
    write |= {"node": "dram pin", "reference": "t = 0 at the CK edge of the 2:1 stage that launches the bit"}
    return {
        "generator": "python -m ospod.model synthetic (ospod/model.py, synthetic_case): generated, made-up plausible numbers, not simulated",
        "corner": "synthetic", "vdd": vdd, "vddq": vddq, "temp": 27, "ui_s": ui,
        "legs": {"vq_frac": list(VQ_FRAC), "pd_ohm": [_round(r) for r in pd], "pu_ohm": [_round(r) for r in pu]},
        "zq": {"rzq_ohm": 240.0, "pd_ohm": _round(zq_pd), "pu_ohm": _round(zq_pu), "cmp_offset_v": 0.002, "settle_s": 20e-9},
        "vref": {"v": _round(vref, 6)},
        "slicer": {"offsets_v": _round(offsets, 6), "mean_v": float(offsets.mean()), "sigma_v": float(offsets.std(ddof=1))},
        "dly": {"codes": 64, "rise_s": _round(rise, 15), "fall_s": _round(fall, 15)},
        "read": read, "write": write,
    }


def _synthetic_pulse(vddq, ui, delay_s, tau_s, echo, echo_s, dt=5e-12, span_ui=14):
    """A POD pulse: zero level VDDQ * 40 / (40 + 60) (the driver's 40 ohm against 60 ohm to VDDQ), one level
    VDDQ; a 1-UI pulse with 100 ps source edges through a first-order low pass of tau (s) after delay_s,
    and an echo of relative size echo arriving echo_s later."""
    v0 = vddq * 40 / (40 + 60)
    swing = vddq - v0
    t = np.arange(0, span_ui * ui, dt)

    def step(t):   # a 100 ps ramp through a first-order low pass (unit height), starting at t = -50 ps
        def ramp_lp(x):  # response to a unit ramp of slope 1/edge starting at x = 0
            x = np.maximum(x, 0)
            return (x - tau_s * (1 - np.exp(-x / tau_s))) / 100e-12
        return ramp_lp(t + 50e-12) - ramp_lp(t - 50e-12)

    def pulse(t):
        return step(t) - step(t - ui)

    p = swing * ((1 - echo) * pulse(t - delay_s) + echo * pulse(t - delay_s - echo_s))
    return {"t0_s": 0.0, "dt_s": dt, "p_v": _round(p, 7), "v0_v": v0, "v1_v": v0 + swing}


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
