"""The logic's runner and its self-checking bench: ospod_byte on Icarus Verilog under cocotb, with the model
in the loop (docs/interfaces.md, "The logic's runner").

    find_codes(model_json, folder, phase_s=None) -> dict   reset, ZQ, training (with the delay-line
                                             calibration) and framing on one model; the codes found
    find_zq(model_json, folder) -> dict      ZQ calibration only
    python -m ospod.rtl bench [--corner C]   the sign-off bench `logic`: prints failures = N and checks = M
    python -m ospod.rtl lint                 verilator --lint-only -Wall on rtl/ (make lint): clean, or exit 1

The bench has three parts. First ospod_train alone (tests/logic/test_train.py, HDL top tests/logic/tb_train.sv)
on pass tables of known shape, one for each part of the window rule, and ospod_zq_cal alone (tests/logic/test_zq.py,
tests/logic/tb_zq.sv) on comparator tables of known shape. Then ospod_byte (tests/logic/test_byte.py,
HDL top tests/logic/tb_byte.sv), whose analog ports the bench answers through the model only: the ZQ
comparator from Model.zq_cmp, the slicers' decisions from Model.slicer_bits at the Vref and delay codes on
the ports, the phase detector's four bits from Model.dlycal_bits at the delay code on the port and the
case's strobe phase (ospod.model.DLYCAL_PHASE_S unless the case gives another); the slicers' and the write
receiver's answers on the model at the driver's codes and legs on the ports (Model.at_codes). Its cases are every
tests/cases/model_*.json, and from each of them the derived
cases: an open ZQ resistor and ZQ shorted to VDDQ (at reset; then the open resistor in mission at the end of the
model's full case, the shorted ZQ after a START's long calibration: the short and periodic calibrations' failure
paths), a pull-up replica too weak to reach its target, the comparator's own
offset moved by +3, -3, +5 and -5 sigma (offset_moved), by the least whole sigmas from 5 at which the model's search
keeps an order at 15 at the slow corner (both signs) and at 0 at the fast one (OFFSET_CLIP, clip_sigmas) and by
+20 sigma (the orders beyond the bound: flagged), a closed eye (the read swing scaled down until no point
passes), a ZQ time-out and a training time-out (small limits written in the registers); on the first
model, the registers (read, write, override reaching the ports), the write path, a short ZQ calibration, write
DBI (dbi), read DBI on words of each DQ's own (rd_dbi), and a narrow Vref DAC (every Vref code passes: the window
spans the whole range of codes); and on the fast corner's model (the first model if none is fast) three more strobe
phases, T/8, T/4 and 3T/8 (T = 2 UI), and a phase detector that never changes (stuck: the calibration fails,
training still ends). The DRAM of tb_byte answers the byte's reads (rd_req) after a round trip (round_trip_ps: the DRAM's read latency, a board of 0 to 3 ns
from the case's seed, the corner's strobe path to DQSU from the model) with preamble, burst, postamble and an
undriven receiver's glitches; every full case checks gate training's result against its twin (gate_expected), the
gate's openings and closes against the DRAM's strobe and the read FIFO's D; each corner's model adds three gate
cases (board 0, board 3 ns, a board that puts the strobe at a coarse step: the last with ten mission bursts), the
tt model two more (a mixed position at the edge, the gate's override), and the first model of a corner two that
find no edge (a strobe that never comes, a sampler stuck at 1).
At a corner (--corner, or $SIGNOFF_CORNER as sign-off runs it at each corner) the bench takes only that
corner's models (corner_models: model_CORNER.json, and at tt the model of no corner, model_synthetic) and
their cases, the registers and the narrow Vref on the first of them, the phases only at fast; the three
corners together run every case. Without a corner it takes every model.

This module also holds the bench's own reference computations (what the four-try search must give, whether
a point passes, the window centre, the delay-line calibration's H and the centring rule, the line's own
half UI where the calibration measured it, and the code nearest the model's eye centre), which
tests/test_rtl.py and tests/test_model.py test on small known inputs.
A check that cannot run fails; a bench that cannot run at all (no simulator, a compile error, a crash)
raises RtlError, and the command then exits 1 and prints no figure. A check marked miss (a design limit the
logic cannot reach, so far only the offset cases' "within one code of the offset-free comparator") that fails is
a listed miss: printed with its case and counted in `misses`, not in `failures`.
"""

import argparse
import json
import math
import os
import pathlib
import shutil
import sys
import time
import zlib

import numpy as np

from . import model as om, prbs, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL_FILES = ["ospod_prbs7.sv", "ospod_tx_gearbox.sv", "ospod_tx_slip.sv", "ospod_tx_fifo.sv", "ospod_rx_fifo.sv", "ospod_rx_gearbox.sv",
             "ospod_zq_cal.sv", "ospod_train.sv", "ospod_wrlvl.sv", "ospod_wrtrain.sv", "ospod_regs.sv", "ospod_gate.sv", "ospod_ctrl.sv",
             "ospod_byte.sv"]
BENCH_DIR = ROOT / "tests" / "logic"
CASES_DIR = ROOT / "tests" / "cases"
VREF_CODES = 64
CAL_CODES = 16
PRE = 64                 # the burst's preamble of ones (bits), tb_byte's PRE
# idle exit (ospod_ctrl, IDLE): from the clock edge where the request is first low, vref_en rises VREF_EN_CLOCKS
# edges later and mission (the gate open) IDLE_READY_CLOCKS edges later; IDLE_EXIT_WAIT is the IDLE register's
# EXIT_WAIT at reset (ospod_regs). The logic bench checks all three on the RTL.
IDLE_EXIT_WAIT = 16
VREF_EN_CLOCKS = 1
IDLE_READY_CLOCKS = IDLE_EXIT_WAIT + 2
ZQ_INTERVAL_RESET = 256  # ZQ_INTERVAL at reset, in units of ZQ_INTERVAL_UNIT word clocks (ospod_regs)
ZQ_INTERVAL_UNIT = 1024
CLK75_S = 13.336e-9      # the bench's word clock period (s), tb_byte's clocks
HALF_PS = 1667            # tb_byte's clk300 half period (ps)


class RtlError(RuntimeError):
    """The logic bench could not run (a missing simulator or file, a compile error, a crash)."""


# ---------------------------------------------------------------- reference computations


def dly_bits():
    """The strobe delay line's code width, from the `.subckt dqs_dly` line of its circuit (read each run)."""
    text = (ROOT / "circuits" / "dqs_dly.sp").read_text()
    import re
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?mi)^\.subckt\s+dqs_dly\s+(.*)$", joined)
    if not match:
        raise RtlError("circuits/dqs_dly.sp has no .subckt dqs_dly line")
    names = set(match[1].split())
    width = 0
    while f"DLY{width}" in names:
        width += 1
    if width == 0:
        raise RtlError("dqs_dly has no DLY0 pin")
    return width


# The RTL's search on a comparator function answer(code) -> 0/1: four tries, MSB first, keep the bit on 1 (the
# model's own, so that the logic's tests and the model's ZQ search are one function).
four_try_search = om.four_try


def crossing_code(answers):
    """What the four-try search must give on a comparator table answers[0..15] (1 = above target, code up).

    The table must fall once from 1 to 0 as the code rises (1 for codes below k, 0 from k on); the search then
    ends on the highest code still above its target, k - 1 (0 when even code 1 answers 0, 15 when every code
    answers 1). Returns (code, clipped): clipped when the code is 0 or 15, the order's crossing at or beyond that
    end of the range. A clipped order is no failure on its own: the side's rule (ospod.model.zq_side) takes both
    orders. Raises ValueError for a table that is not of that form (the expected code would not be defined)."""
    answers = [int(a) for a in answers]
    if len(answers) != CAL_CODES or any(a not in (0, 1) for a in answers):
        raise ValueError(f"a comparator table needs 16 answers of 0/1, got {answers}")
    k = answers.index(0) if 0 in answers else CAL_CODES
    if any(answers[k:]):
        raise ValueError(f"comparator table is not monotone (1s then 0s): {answers}")
    code = max(k - 1, 0)
    return code, code in (0, CAL_CODES - 1)


def expected_zq(model):
    """The codes the RTL's long calibration must find on a model (ospod_zq_cal): per side, the crossing code of
    the comparator's table in SWAP order 0 and in order 1 (each a four-try search), and the side's code between,
    (a + b + 1) >> 1; the pull-down first, then the pull-up against the pull-down at its code. A side fails by
    ospod.model.zq_side's rule: the code between at 0 or 15 ("end": both orders at one end, or at 14 and 15), or
    the two orders more than ospod.model.ZQ_APART_CODES apart ("apart"); one order at an end is kept. Returns
    {"pdcal", "pucal", "pd_ab", "pu_ab", "pd_fail", "pu_fail", "reason"} (pucal and pu_ab None when the pull-down
    fails: the RTL stops there; reason "", "end" or "apart", the failed side's). Raises ValueError for a table that
    is not monotone (no crossing code)."""
    from .model import zq_side
    pd_ab = tuple(crossing_code([model.zq_cmp(0, c, 7, swap) for c in range(CAL_CODES)])[0] for swap in (0, 1))
    pd, why = zq_side(*pd_ab)
    if why:
        return {"pdcal": pd, "pucal": None, "pd_ab": pd_ab, "pu_ab": None, "pd_fail": True, "pu_fail": False,
                "reason": why}
    pu_ab = tuple(crossing_code([model.zq_cmp(1, pd, c, swap) for c in range(CAL_CODES)])[0] for swap in (0, 1))
    pu, why = zq_side(*pu_ab)
    return {"pdcal": pd, "pucal": pu, "pd_ab": pd_ab, "pu_ab": pu_ab, "pd_fail": False, "pu_fail": bool(why),
            "reason": why}


def short_step(answer, kept):
    """The short calibration's rule on one order (ospod_zq_cal): from the kept code c (0..15) and the comparator
    answer(code) -> 0/1 of that order, the new code is the last code above the target within one step of c, the
    range's ends counting as the crossing's place when it lies at or beyond them (as the long search ends there):
    try c + 1; on 1 the new code is 15 if c + 1 = 15, else try c + 2 (0 there: c + 1); on 0 the new code is 0 if
    c = 0, else try c (1: c; 0: the new code is 0 if c = 1, else try c - 1, 1 there: c - 1). An order at 15 has no
    c + 1: it tries 15 (1: 15) and then 14 (1: 14). Returns (new code or None, reason, tried codes): reason "" on
    success, "flat" when every try gave one answer with the crossing beyond the window (1 at c + 1 and c + 2; 0 at
    c + 1, c and c - 1; at 15, 0 at 15 and 14): a drift of two codes or more, or an open or shorted ZQ. Raises
    ValueError for a kept code outside 0..15."""
    if isinstance(kept, bool) or int(kept) != kept or not 0 <= int(kept) <= CAL_CODES - 1:
        raise ValueError(f"a short calibration starts from a code in 0..15, got {kept}")
    c = int(kept)
    tried = []
    if c < CAL_CODES - 1:
        tried.append(c + 1)
        if answer(c + 1):
            if c + 1 == CAL_CODES - 1:
                return c + 1, "", tried
            tried.append(c + 2)
            return (c + 1, "", tried) if not answer(c + 2) else (None, "flat", tried)
        if c == 0:
            return 0, "", tried
    tried.append(c)
    if answer(c):
        return c, "", tried
    if c == 1:
        return 0, "", tried
    tried.append(c - 1)
    return (c - 1, "", tried) if answer(c - 1) else (None, "flat", tried)


def expected_short(model, kept):
    """What a short calibration must do on a model from the kept orders' codes kept = {"pd_ab": (a, b),
    "pu_ab": (a, b)}: each order stepped by short_step, the pull-down's side code (a' + b' + 1) >> 1, then the
    pull-up's orders against the pull-down at that code. A side fails on an order's flat window (reason "flat") or
    on its code between at 0 or 15 (reason "end", ospod.model.zq_side without the bound: a short calibration moves
    each order by one at most, and the spread is the long calibration's to judge). Returns {"ok", "pdcal",
    "pucal", "pd_ab", "pu_ab", "side", "reason", "tries"}: on a failure ok False, side "pd" or "pu", reason "flat"
    or "end", and the codes None (the RTL loads nothing); tries counts the comparator clocks."""
    from .model import zq_side
    out = {"ok": False, "pdcal": None, "pucal": None, "pd_ab": None, "pu_ab": None, "side": "", "reason": "",
           "tries": 0}
    new, side_code = {}, {}
    pd = None
    for side, phase in (("pd", 0), ("pu", 1)):
        codes = []
        for swap in (0, 1):
            if phase == 0:
                answer = lambda c, s=swap: model.zq_cmp(0, c, 7, s)          # noqa: E731
            else:
                answer = lambda c, s=swap: model.zq_cmp(1, pd, c, s)         # noqa: E731
            code, reason, tried = short_step(answer, kept[f"{side}_ab"][swap])
            out["tries"] += len(tried)
            if code is None:
                return out | {"side": side, "reason": reason}
            codes.append(code)
        new[side] = tuple(codes)
        side_code[side], why = zq_side(*codes, bound=False)
        if why:
            return out | {"side": side, "reason": why}
        if phase == 0:
            pd = side_code["pd"]
    return out | {"ok": True, "pdcal": pd, "pucal": side_code["pu"], "pd_ab": new["pd"], "pu_ab": new["pu"]}


# The periodic calibration's drift case: the replica's resistance tables (both sides) scaled, one factor an
# interval, as the temperature runs from the model's own over the specification's whole range and back:
# R(T) / R(T_model) = 1 + PZQ_TC (T - T_model), PZQ_TC about 8 % over 0..95 degC (make cal-cases, ss at 1.14 V:
# codes 10 at 27 degC and 12 at 95 degC, a code about 2.5 % there: some 5 % over 68 degC), in steps of at most
# PZQ_STEP (under one code an interval, which a short calibration, at most one step, can follow).
PZQ_TC = 0.08 / 95.0
PZQ_STEP = 0.01
TEMP_RANGE = (0.0, 95.0)


def pzq_drift(temp):
    """The factors, one an interval: from temp to the nearer end of TEMP_RANGE, to the other end, back to temp."""
    lo, hi = TEMP_RANGE
    if not lo <= temp <= hi:
        raise RtlError(f"temperature {temp} degC outside {lo}..{hi}")
    ends = (lo, hi) if temp - lo <= hi - temp else (hi, lo)
    path = [temp, *ends, temp]
    factors = [1.0]
    for a, b in zip(path, path[1:]):
        if a == b:                                   # the model sits at an end already
            continue
        n = max(1, math.ceil(abs(b - a) * PZQ_TC / PZQ_STEP - 1e-9))
        factors += [1 + PZQ_TC * (a + (b - a) * k / n - temp) for k in range(1, n + 1)]
    return factors


def model_temp(model):
    """The temperature (degC) the model was built at: its own "temp" (ospod.model.Model.temp, which a model must
    give). A model of a corner of the limits file must give that corner's temperature; one of no corner there (the
    synthetic case) runs at its own. Nothing is filled in from another corner."""
    named = spice.corners()
    if model.corner in named and float(named[model.corner]["temp"]) != model.temp:
        raise RtlError(f"the model of corner {model.corner} gives temp {model.temp:g} degC, the limits file "
                       f"{named[model.corner]['temp']} degC")
    return model.temp


def drifted(data, factor):
    """A copy of a model's JSON data with the ZQ replica's pull-down and pull-up tables and the driver legs'
    tables (the same cells at the same temperature) times factor. The pulses stay those of the measurement (at
    its codes, with the undrifted legs): Model.at_codes(..., legs=drifted model) gives them at the codes in force."""
    out = json.loads(json.dumps(data))
    for key in ("pd_ohm", "pu_ohm"):
        out["zq"][key] = [r * factor for r in data["zq"][key]]
        out["legs"][key] = [[r * factor for r in row] for row in data["legs"][key]]
    out["generator"] = f"ospod.rtl.drifted: the replica's and the legs' tables x {factor:.4f}"
    return out


def dbi_encode(words):
    """Write data-bus inversion as ospod_byte does it, on eight 16-bit words (DQ0 first): per beat j (bit j of
    every word), when more than four of the eight bits are 0 they are all inverted and DBI_n's bit j is 0.
    A DRAM's read DBI encodes by the same rule (the logic bench's DRAM: dbi_lanes; undone by dbi_decode).
    Returns (the eight words sent, the DBI_n word)."""
    if len(words) != 8 or any(not 0 <= w < 1 << 16 for w in words):
        raise RtlError(f"DBI works on eight 16-bit words, got {words}")
    inv = 0
    for j in range(16):
        if sum(1 for w in words if not (w >> j) & 1) > 4:
            inv |= 1 << j
    return [w ^ inv for w in words], 0xFFFF ^ inv


def dbi_decode(words, dbi_word):
    """Read data-bus inversion's decoding as ospod_byte does it in mission with CTRL.RD_DBI: every beat j whose DBI_n
    bit is 0 inverted back in the eight words (DQ0 first). The DRAM encodes by the rule of dbi_encode (a beat with
    more than four 0s goes out inverted, DBI_n 0), so a beat it sends holds at most four 0s with DBI_n 1 and at most
    three with DBI_n 0: any other beat, or words that are not eight of 16 bits, raise RtlError (a garbled or
    miswired lane). Returns the eight words the DRAM's user meant."""
    if len(words) != 8 or any(not 0 <= w < 1 << 16 for w in words) or not 0 <= dbi_word < 1 << 16:
        raise RtlError(f"read DBI decodes eight 16-bit words and a 16-bit DBI_n word, got {words}, {dbi_word}")
    inv = 0xFFFF ^ dbi_word
    for j in range(16):
        zeros = sum(1 for w in words if not (w >> j) & 1)
        if zeros > (3 if (inv >> j) & 1 else 4):
            raise RtlError(f"beat {j}: {zeros} of eight DQ bits 0 with DBI_n {1 - ((inv >> j) & 1)}: no DRAM's read "
                           f"DBI sends that")
    return [w ^ inv for w in words]


def dbi_lanes(word_times, dbi=True):
    """The nine lanes' wire bits (DQ0..DQ7, then DBI_n; bit 0 of each word first) of a read burst whose user words
    are `word_times` (a list of eight-word lists, one a word time), sent by a DRAM with read DBI on (dbi_encode on
    each word time) or off (the words as given, DBI_n undriven: its lane high)."""
    lanes = [[] for _ in range(9)]
    for words in word_times:
        sent, dbi_word = dbi_encode(words) if dbi else (list(words), 0xFFFF)
        for lane, w in enumerate(sent + [dbi_word]):
            lanes[lane] += [(w >> j) & 1 for j in range(16)]
    return lanes


# The logic bench's read DBI case (rd_dbi): word times of eight words, random from a fixed seed around five made by
# hand: every word 0, every word 1, four DQ 0 in every beat (sent as it is), five DQ 0 in every beat (inverted), and
# beat j with j mod 9 of the eight DQ 0 (both sides of the rule in one word time).
RD_DBI_SEED = 14
RD_DBI_RANDOM = (8, 11)      # random word times before and after the hand-made ones: 19 random words a DQ


def rd_dbi_word_times(seed=RD_DBI_SEED):
    rng = np.random.default_rng(seed)
    random = [[int(w) for w in rng.integers(0, 1 << 16, size=8)] for _ in range(sum(RD_DBI_RANDOM))]
    by_beat = [sum(((0 if i < j % 9 else 1) << j) for j in range(16)) for i in range(8)]
    hand = [[0x0000] * 8, [0xFFFF] * 8, [0x0000] * 4 + [0xFFFF] * 4, [0x0000] * 5 + [0xFFFF] * 3, by_beat]
    return random[:RD_DBI_RANDOM[0]] + hand + random[RD_DBI_RANDOM[0]:]


def zeros_per_bit(words, dbi_word=None):
    """Low pins a data bit over the beats of one word time: the eight DQ words' zeros, and DBI_n's if given."""
    zeros = sum(16 - bin(w).count("1") for w in words)
    if dbi_word is not None:
        zeros += 16 - bin(dbi_word).count("1")
    return zeros / (16 * len(words))


def cmp_table(model):
    """The comparator's answers for tb_byte: bit {swap, phase, pdcal, pucal}
    (swap * 512 + phase * 256 + pdcal * 16 + pucal)."""
    value = 0
    for swap in (0, 1):
        for phase in (0, 1):
            for pd in range(CAL_CODES):
                for pu in range(CAL_CODES):
                    if model.zq_cmp(phase, pd, pu, swap):
                        value |= 1 << (swap * 512 + phase * 256 + pd * 16 + pu)
    return value


def offset_moved(data, sigmas):
    """A copy of a model's JSON data with the ZQ comparator's own offset moved by sigmas x cmp_sigma_v: the
    threshold with SWAP = 0 up by it and the one with SWAP = 1 down by it (the comparator's own offset enters the
    two states with opposite signs; the reference's part, their mean, stays). sigmas = None: the offset-free
    comparator, both thresholds at their mean."""
    out = json.loads(json.dumps(data))
    zq = out["zq"]
    t0, t1, sigma = float(zq["cmp_offset_v"]), float(zq["cmp_offset_swap_v"]), float(zq["cmp_sigma_v"])
    if sigmas is None:
        zq["cmp_offset_v"] = zq["cmp_offset_swap_v"] = 0.5 * (t0 + t1)
        out["generator"] = "ospod.rtl.offset_moved: the comparator's own offset taken out"
    else:
        zq["cmp_offset_v"], zq["cmp_offset_swap_v"] = t0 + sigmas * sigma, t1 - sigmas * sigma
        out["generator"] = f"ospod.rtl.offset_moved: the comparator's own offset moved by {sigmas:+g} sigma"
    return out


PERIOD = prbs.prbs7(prbs.PERIOD)


def is_prbs7_period(decisions):
    """True if a 127-bit periodic stream is a cyclic shift of PRBS7: not all zeros, and
    b[n] = b[n - 7] ^ b[n - 6] at every n (cyclically). Every non-zero stream that obeys the recurrence is
    a shift of the one m-sequence, which is what the RTL's self-synchronising checker accepts."""
    d = np.asarray(decisions, dtype=np.int8)
    if d.shape != (prbs.PERIOD,):
        raise ValueError(f"a PRBS7 period has 127 bits, got shape {d.shape}")
    if not d.any():
        return False
    return bool(np.all(d == (np.roll(d, 7) ^ np.roll(d, 6))))


def point_passes(model, vref_code, dly_code):
    """Whether the model's slicers pass PRBS7 error-free at a pair of codes (one period, periodic)."""
    return is_prbs7_period(model.slicer_bits(PERIOD, vref_code, dly_code))


def window(passes):
    """The training's window rule on a list of pass flags (index = code).

    Runs of passing codes; the longest run that touches neither end (code 0, the last code) is chosen,
    else the longest run (clipped); among runs of one length the lowest. Returns
    (start, length, centre, clipped) with centre = start + (length - 1) // 2, or None when nothing passes."""
    flags = [bool(p) for p in passes]
    if len(flags) < 2:
        raise ValueError("a sweep needs at least two codes")
    last = len(flags) - 1
    runs, start = [], None
    for code, ok in enumerate(flags + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            runs.append((start, code - start))
            start = None
    if not runs:
        return None
    inner = [r for r in runs if r[0] != 0 and r[0] + r[1] - 1 != last]
    pool, clipped = (inner, False) if inner else (runs, True)
    best = max(pool, key=lambda r: (r[1], -r[0]))
    return best[0], best[1], best[0] + (best[1] - 1) // 2, clipped


# ---------------------------------------------------------------- delay-line calibration and centring

PD_QUARTERS = 4          # the phase detector's bits: OUT on ck0, ck90, ck180, ck270 (ospod.model.PD_QUARTERS)
PD_SAMPLES = 3           # samples a code, majority taken (ospod_train's PD_SAMPLES)


def dlycal_rows(model, phase_s):
    """The phase detector's bits at every delay code (a list of tuples, rows[c][k] = pd_k), from
    Model.dlycal_bits at the strobe phase phase_s (s)."""
    return [model.dlycal_bits(c, phase_s) for c in range(model.dly_codes)]


def dlycal(rows):
    """What ospod_train's calibration must find on the phase detector's bits at every code (rows[c][k], k the
    quarter phase: pd0, pd90, pd180, pd270). Its rule, in one pass up the codes:

    a change is a bit k that differs from its value at the code below; its direction is its new value
    (0: OUT's rising edge crossed the quarter k x T/4, 1: its falling edge). A change of the same bit and
    direction as the last change of that direction, fewer than N/8 codes after it, is a bounce (the first is
    kept). Otherwise, when the last change of that direction was at the quarter before (k - 1 mod 4), the
    distance between the two is a quarter period T/4 = half a UI in codes, whatever the strobe's phase and
    duty; it is kept if it lies within N/8 .. N/2 codes (a line whose range is 1 to 3.9 UI). Every kept
    distance counts: with S their sum and n their count,

        H4 = floor((8 S + n) / (2 n)) = round(4 S / n)       (quarter codes: four times half a UI)
        H2 = (H4 + 1) // 2,  H = (H4 + 2) // 4               (H4 rounded to half and whole codes)

    No distance: fail. Returns {"h4", "h2", "h_codes", "gaps", "spans", "changes", "fail"} (h4, h2 and h_codes
    0 on a failure; gaps the kept distances in code order, spans their (first code, second code, direction);
    changes counts the changes that were not bounces, saturating at 15). Raises ValueError for rows that are
    not N rows of four bits 0/1 (N a power of 2, at least 16)."""
    n = len(rows)
    if n < 16 or n & (n - 1):
        raise ValueError(f"the calibration needs 2^k >= 16 rows, got {n}")
    table = []
    for c, row in enumerate(rows):
        row = tuple(int(b) for b in row)
        if len(row) != PD_QUARTERS or any(b not in (0, 1) for b in row):
            raise ValueError(f"row {c}: four bits 0/1 are needed, got {rows[c]!r}")
        table.append(row)
    gap_min, gap_max = n // 8, n // 2
    last = {0: None, 1: None}          # direction -> (code, quarter) of its last change
    spans, changes = [], 0
    for c in range(1, n):
        for k in range(PD_QUARTERS):
            if table[c][k] == table[c - 1][k]:
                continue
            d = table[c][k]
            prev = last[d]
            if prev is not None and prev[1] == k and c - prev[0] < gap_min:
                continue                                   # a bounce: the first change is kept
            if prev is not None and k == (prev[1] + 1) % PD_QUARTERS and gap_min <= c - prev[0] <= gap_max:
                spans.append((prev[0], c, d))
            last[d] = (c, k)
            changes = min(changes + 1, 15)
    gaps = [b - a for a, b, _ in spans]
    if not gaps:
        return {"h4": 0, "h2": 0, "h_codes": 0, "gaps": [], "spans": [], "changes": changes, "fail": True}
    h4 = (8 * sum(gaps) + len(gaps)) // (2 * len(gaps))
    return {"h4": h4, "h2": (h4 + 1) // 2, "h_codes": (h4 + 2) // 4, "gaps": gaps, "spans": spans,
            "changes": changes, "fail": False}


def round_quarters(y):
    """The nearest whole number to y / 4 (y an integer), a tie (y / 4 a half) to the even one: ospod_train's rq."""
    q, r = divmod(int(y), 4)
    return q + (1 if r == 3 or (r == 2 and q % 2) else 0)


def failing_runs(passes):
    """The runs of failing codes as (start, end) pairs, lowest first."""
    runs, start = [], None
    for code, ok in enumerate([bool(p) for p in passes] + [True]):
        if not ok and start is None:
            start = code
        elif ok and start is not None:
            runs.append((start, code - 1))
            start = None
    return runs


def centre(passes, h4):
    """The training's centring rule at the end of a delay sweep (pass flags by code; h4 = four times half a UI
    in codes from the calibration, or None when it failed). Returns (code, lo, hi, mode), or None when
    nothing passes:

    mode "window": a passing run touches neither end: the window rule's centre (window(); lo..hi that run);
    mode "failing": else, a failing run touches neither end (lo..hi; there is at most one, since two would
        enclose a passing run that touches neither end) and the calibration did not fail. Its codes fail and
        lo - 1, hi + 1 pass, so its centre is (lo + hi) / 2; the eye centres lie half a UI either side,
        (lo + hi) / 2 + H or - H, i.e. y / 4 with y = 2 (lo + hi) + H4 or 2 (lo + hi) - H4, each rounded once
        to the nearest code, a tie to the even code (round_quarters). The one whose code lies in the range is
        taken; if both do, the one nearer the middle of the range (+ on a tie);
    mode "clipped": else the window rule's centre of the longest run (it touches an end)."""
    w = window(passes)
    if w is None:
        return None
    start, length, mid, clipped = w
    if not clipped:
        return mid, start, start + length - 1, "window"
    last = len(passes) - 1
    inner = [r for r in failing_runs(passes) if r[0] != 0 and r[1] != last]
    if h4 is not None and inner:
        lo, hi = max(inner, key=lambda r: (r[1] - r[0], -r[0]))
        fits = [c for c in (round_quarters(2 * (lo + hi) + h4), round_quarters(2 * (lo + hi) - h4))
                if 0 <= c <= last]
        if fits:
            code = min(fits, key=lambda x: abs(2 * x - last))     # + H first: min keeps the first on a tie
            return code, lo, hi, "failing"
    return mid, start, start + length - 1, "clipped"


def training(passes, ndly, vref_init, h4):
    """The training's sequence on a pass function passes(vref_code, dly_code) -> bool: the delay sweep at
    vref_init, the Vref sweep at its centre, the delay sweep again at the trained Vref, each delay sweep centred
    by centre() with h4 (None: the calibration failed). Returns {"d1", "vref", "dly", "vref_window",
    "dly_window", "clipped_vref", "mode"} or None if a sweep has no passing point. On a model:
    passes = lambda v, d: point_passes(model, v, d)."""
    first = centre([passes(vref_init, d) for d in range(ndly)], h4)
    if first is None:
        return None
    wv = window([passes(v, first[0]) for v in range(VREF_CODES)])
    if wv is None:
        return None
    last = centre([passes(wv[2], d) for d in range(ndly)], h4)
    if last is None:
        return None
    return {"d1": first[0], "vref": wv[2], "dly": last[0], "vref_window": [wv[0], wv[0] + wv[1] - 1],
            "dly_window": [last[1], last[2]], "clipped_vref": wv[3], "mode": last[3]}


def half_ui_codes(model):
    """Half a UI in delay codes from the model's mean step: (UI / 2) / ((rise_s[N-1] - rise_s[0]) / (N - 1))."""
    step = (model.dly_rise_s[-1] - model.dly_rise_s[0]) / (model.dly_codes - 1)
    return model.ui_s / 2 / step


def half_ui_spans(model, spans):
    """The line's own half UI in codes where a calibration measured it: for each kept distance (dlycal()'s
    spans: first code a, second code b, direction 0 for OUT's rising edge, 1 for its falling edge) half a UI
    over the line's mean step between its two crossings' estimates a - 1/2 and b - 1/2 (each crossing lies
    within (c - 1, c] of its change's code c), the model's dly rise_s or fall_s taken linear between codes:

        h = (UI / 2) (b - a) / (t(b - 1/2) - t(a - 1/2))      (codes)

    and the mean of these over the spans. Raises ValueError for no span or one outside the line."""
    if not spans:
        raise ValueError("no kept distance: nothing to compare")
    out = []
    for a, b, d in spans:
        table = np.asarray(model.dly_rise_s if d == 0 else model.dly_fall_s, dtype=float)
        if not 1 <= a < b <= len(table) - 1:
            raise ValueError(f"span {a} .. {b} is not inside the line's codes 1 .. {len(table) - 1}")
        codes = np.arange(len(table), dtype=float)
        dt = float(np.interp(b - 0.5, codes, table) - np.interp(a - 0.5, codes, table))
        if dt <= 0:
            raise ValueError(f"the line's delay does not rise over {a} .. {b}")
        out.append(model.ui_s / 2 * (b - a) / dt)
    return float(np.mean(out))


def best_code(model, vref_code, dly_code):
    """The code nearest the centre of the eye that the delay code's instants sit in (Model.pda_eye at
    vref_code): from dly_code, step towards the centre while |left_s - right_s| falls (within an eye, left_s -
    right_s grows with the code). Returns (best, {code: (left_s - right_s) / 2}) for the codes looked at: the
    strobe's offset from the eye centre, + late (s)."""
    last = model.dly_codes - 1
    seen = {}

    def off(code):
        if code not in seen:
            eye = model.pda_eye(vref_code, code)
            seen[code] = (eye.left_s - eye.right_s) / 2
        return seen[code]
    best = dly_code
    while True:
        nxt = best - 1 if off(best) > 0 else best + 1
        if not 0 <= nxt <= last or abs(off(nxt)) >= abs(off(best)):
            return best, seen
        best = nxt


# The DRAM's round trip in the logic bench (tb_byte's rl): from the clk75 edge where the byte's rd_req rises to the
# start of the strobe's preamble at the receiver's output (DQSU): the DRAM's read latency RL_DRAM_PS (CL = 11 tCK at
# 1.2 Gb/s, 18.33 ns; the controller's command path, outside the IP, taken as 0), the board's flight round trip
# (0 to BOARD_SPAN_PS, a case's pick) and the corner's strobe path to DQSU (rx_path_ps: the model's strobe_rise_s,
# DRAM launch to the slicer clock at delay code 0, less the delay line's own dly.rise_s[0]: the lane's channel and
# dqs_rx, 0.65 ns at tt, 0.71 at slow, 0.61 at fast in the models of run CI ca5e4c1). The strobe drifts by up to
# STROBE_DRIFT_PS during a burst (either sign), a case's pick.
RL_DRAM_PS = 18333
BOARD_SPAN_PS = 3000
STROBE_DRIFT_PS = 300
# The gate's placement (ospod_gate; tb_byte's model of the analog retimer, circuits/gate_retimer.sp): position p
# opens GATE at gate_time_ps(p) after rd_req's edge: dqs_gate's launching edge (p // 8 + 2) clk300 periods in, then
# the retimer's latency at fine phase f = p % 8, which is (10 + f) eighths of a clk300 period (S1 on the next clk300
# edge, F0 on CK180 a quarter period after it, f quarter phases of 600 MHz; 2 HALF_PS / 8 steps, rounded to the ps
# as tb_byte) and the cells' part (clock-to-output and the multiplexers), per phase and edge, from the transistor
# run's figures (GATE_RETIMER_FILE, gate_retimer); the sampler reads 1 where DQSU rose at least the corner's setup
# before GATE's rising edge. The trained position is the first rising edge's position less GATE_BACK.
GATE_RETIMER_FILE = CASES_DIR / "gate_retimer.json"
GATE_PHASES = 8
GATE_LATENCY_EIGHTHS = 10   # S1 (a clk300 period, 8 eighths) and F0 on CK180 (2 eighths)
GATE_BACK = 3               # ospod_gate: the trained position is the edge's less three fine steps
GATE_DIV_PS = 200           # tb_byte's clkdiv2 clock-to-output
GATE_POSITIONS = 256
READ_LAT = 4                # ospod_rx_fifo's READ_LAT
FIFO_PATH_PS = 1300         # the read path the SDC holds (ospod_rx_fifo's t_path)
# The logic bench's DRAM starts DQ i's burst STAGGER_WORDS x i words after DQ0's (a longer preamble of ones): every
# burst starts from the seed on every DQ, which the framing needs, so the stagger is what makes the eight DQ carry
# different words at any one time; the bench checks that each DQ's first word comes that many words after DQ0's.
STAGGER_WORDS = 1
# The Vref DAC's settling as the logic bench plays it (tests/logic/test_byte.py): a new Vref code's decisions take
# effect only once the code has been held this long, the earlier settled code's until then. From vref_dac's header
# (transistors, the bench vref_tt and the idle exit's wake-up): within half a step 16 ns after a one-code step
# (33 -> 34 at tt), 357 ns after a step from code 34 to 0 at tt and 223 to 361 ns in the wake-up over the corners:
# the largest, 361 ns, for any step of more than one code. Steps at slow and fast were not measured.
VREF_STEP_SETTLE_S = 16e-9
VREF_JUMP_SETTLE_S = 361e-9
# short training points for the bench's time (256 bits hold two PRBS7 periods); TRAIN_SETTLE 8 (107 ns, and four
# times that, 427 ns, at each sweep's first point) holds both of the Vref DAC's settling times above
QUICK_SETTINGS = {"TRAIN_SETTLE": 8, "TRAIN_BITS": 256}

# ---------------------------------------------------------------- write leveling (ospod_wrlvl)
# The logic bench's DRAM in write leveling (tb_byte's last section, Bench.dram_wl): its clock CK rises WL_CK_FLIGHT_PS
# plus the case's fly-by skew after each rising edge of the bench's CK0 (every clk300 edge and every clk300 half
# period between: the period T is tb_byte's HALF_PS); the write strobe's rising edge, launched at a nibble's clk300
# edge, arrives after the slip's parity x UI (the strobe's pattern: 1010 or 0101), a quarter phase (its ser4 one
# quarter after the DQ's), wl_ph quarter phases, the write delay line's delay at wl_dly (the model's dqs_dly table,
# rising edge: the fine delay is a second dqs_dly) and WL_FIXED_PS (the write path's fixed part: ser4, pre-driver,
# driver, pad and the strobe's flight). WL_FIXED_PS is the transistor run's at tt (make wrlvl CORNER=tt, ospod.wrlvl,
# PH 0 FINE 0: the strobe at the DRAM 766.6 ps after the DRAM's CK edge, where 1500 ps here gave 157.2; only its value
# modulo a clock is measured, and the run's other six settings then agree within 2 ps): the bench's clock buffers,
# the select (a kit multiplexer, 192 ps), the delay line's difference from its own bench at code 0 (17 ps) and ser4
# to the DRAM (103 ps modulo a clock). WL_CK_FLIGHT_PS is an assumption; either moves every setting found by one
# constant. The DRAM's sample near an edge of CK is a Gaussian draw of sigma WL_SIGMA_PS (its sampler's jitter,
# assumed); CK's duty is 50 %.
WL_FIXED_PS = 2109.4
WL_CK_FLIGHT_PS = 1000.0
WL_SIGMA_PS = 3.0
WL_MAX_SKEW_PS = 2500.0        # the fly-by skew's range: 0 to about 1.5 clocks
# ospod_wrlvl's constants (the reference sweep below follows them)
WL_SAMPLES, WL_RUN, WL_Q_MAX = 16, 3, 7


def wl_phase_ps(dly_rise_s, slip, ph, fine, skew_ps, period_ps):
    """Where the write strobe's rising edge lands against the DRAM's CK (ps): its arrival less the last CK rising edge
    at the DRAM, folded into [-T/2, T/2) (T = period_ps; CK is high on [0, T/2)). dly_rise_s is the write delay
    line's table (the model's dly.rise_s, s), fine its code; slip, ph the other two parts of the setting."""
    if not 0 <= fine < len(dly_rise_s) or not 0 <= ph <= 3 or slip < 0:
        raise ValueError(f"a write-leveling setting slip {slip}, ph {ph}, fine {fine} outside its ranges")
    t = (slip * period_ps / 2 + (ph + 1) * period_ps / 4 + float(dly_rise_s[fine]) * 1e12 + WL_FIXED_PS
         - WL_CK_FLIGHT_PS - skew_ps)
    return (t + period_ps / 2) % period_ps - period_ps / 2


def wl_p_one(phi_ps, period_ps, sigma_ps=WL_SIGMA_PS):
    """The chance that the DRAM's sample of CK is 1 with the strobe's edge at phi_ps (wl_phase_ps): CK high on
    [0, T/2), each edge blurred by a Gaussian of sigma_ps (0: the plain level)."""
    half = period_ps / 2
    if not -half <= phi_ps < half:
        raise ValueError(f"phi {phi_ps} ps outside [-T/2, T/2)")
    x = phi_ps if abs(phi_ps) <= half / 2 else (half - phi_ps if phi_ps > 0 else -(half + phi_ps))
    if sigma_ps <= 0:
        return 1.0 if x >= 0 else 0.0
    return 0.5 * math.erfc(-x / (sigma_ps * math.sqrt(2)))


def wl_reference(dly_rise_s, skew_ps, period_ps):
    """ospod_wrlvl's sweep on the noiseless DRAM (each point's sample the plain level of CK): the coarse positions
    q = 0 .. WL_Q_MAX at fine code 0 (slip q // 2, ph q % 2), the first point reading 1 after one reading 0 is the
    turn; at qb = turn - 1 the fine codes upward, the edge the first code of the first run of WL_RUN points reading
    1. Returns {"ok", "slip", "ph", "fine", "reason"} (reason "stuck0", "stuck1", "no_turn" on a failure)."""
    read = lambda q, c: wl_p_one(wl_phase_ps(dly_rise_s, q // 2, q % 2, c, skew_ps, period_ps), period_ps, 0) >= 0.5  # noqa: E731
    seen0 = seen1 = False
    for q in range(WL_Q_MAX + 1):
        v = read(q, 0)
        if v and seen0:
            qb, run = q - 1, 0
            for c in range(len(dly_rise_s)):
                run = run + 1 if read(qb, c) else 0
                if run == WL_RUN:
                    return {"ok": True, "slip": qb // 2, "ph": qb % 2, "fine": c - WL_RUN + 1, "reason": ""}
            return {"ok": False, "slip": None, "ph": None, "fine": None, "reason": "no_turn"}
        seen0, seen1 = seen0 or not v, seen1 or v
    reason = "stuck0" if not seen1 else "stuck1" if not seen0 else "no_turn"
    return {"ok": False, "slip": None, "ph": None, "fine": None, "reason": reason}


def wl_case_skew(name):
    """The fly-by skew (ps) of a case's DRAM at power-up, from a fixed seed (the CRC-32 of the case's name and
    ':wl'), over 0 .. WL_MAX_SKEW_PS."""
    rng = np.random.default_rng(zlib.crc32(f"{name}:wl".encode()))
    return float(rng.integers(0, int(WL_MAX_SKEW_PS) + 1))


def wl_skews(dly_rise_s, period_ps):
    """The write-leveling case's skews (ps): 0, 600, one that puts the CK edge 2 ps before a coarse position (a
    quarter-phase boundary: that point's sample is noisy), one clock, 2100 and WL_MAX_SKEW_PS (about 1.5 clocks);
    then 2.2 clocks (last), beyond the fly-by range: levelled modulo one clock, its whole clocks found by write
    training."""
    quarter = period_ps / 4
    base = (quarter + float(dly_rise_s[0]) * 1e12 + WL_FIXED_PS - WL_CK_FLIGHT_PS) % quarter
    boundary = round(base + 3 * quarter - 2.0, 1)
    return [0.0, 600.0, boundary, float(period_ps), 2100.0, WL_MAX_SKEW_PS, round(2.2 * period_ps, 1)]


# ---------------------------------------------------------------- write training (ospod_wrtrain)
# The logic bench's DRAM takes a write (tb_byte's header, Bench.dram_write): its write command leaves the controller
# at the clk75 edge where the byte's write enable rises (ospod_byte's drive: a user's write or write training's) and
# flies with CK, so the DRAM expects the write's first bit on its strobe's rising edge at its CK edge
# WT_CWL_CLOCKS clocks after that edge plus WL_CK_FLIGHT_PS and the case's skew (the controller's write latency,
# counted from the byte's write start). WT_CWL_CLOCKS is the least whole number of clocks for which the slowest
# model's write path (dly_rise_s[0] 2002 ps, the slow corner) at zero skew, with a leveling turn up to 1.25 clocks
# past its shortest placement, is not later than that edge (16: 26.7 ns), so that write training only adds clocks.
# WT_LEAD_CLOCKS: from that edge to the clk300 edge where the write's first nibble leaves the slip's register at slip 0
# (one clk75 period to the gearbox's word register, one clk300 period to its nibble, one to the slip's register: 12
# clocks); the write FIFO's part comes on top (tx_fifo_ps: 1, 2 or 3 clk300 periods, 2 to 6 clocks, by CKD's phase
# at the FIFO's start). WT_CWL_CLOCKS is 16 (the path without the FIFO) plus the FIFO's 6 at the most.
WT_CWL_CLOCKS = 22
WT_LEAD_CLOCKS = 12
WT_BL = 32                      # bits the DRAM stores from a write (a burst of 32 UI, four BL8 back to back)
WT_ONES = 24                    # the pattern: 24 ones, then 64 zeros (ospod_wrtrain)
WT_OFFSET_MIN, WT_OFFSET_MAX = -6, 22
WT_SLIP_MAX = 15
WT_BEYOND_CLOCKS = 7            # a skew whose whole clocks the slip cannot hold (the bench's flagged case)


# ---------------------------------------------------------------- the write FIFO (ospod_tx_fifo)
# The logic bench's CKD (tb_byte: the write ser4s' clock, the FIFO's read side): its rising edges theta ps after
# clk300's, theta = wl_ph quarter phases + the DQ's write delay line at wl_dq_dly + CKD_DIV_PS (clkdiv2's clock to
# output, the design note's estimate of about 0.1 ns) + the case's shift. The FIFO's restart is released on clk300's
# falling edge (half a clk300 period after a rising one); its synchroniser takes it at the first CKD edge after,
# phi = (T/2 + theta) mod T later (in (0, T], T the clk300 period), and reads write n 1.5 T + phi after it was
# written, one clk300 period after it left the slip. The bits leave with the DQ's clock path (theta less the case's
# shift), so the FIFO adds to the write latency 2.5 T + phi - theta: a whole count of clk300 periods (3 T less T for
# each T that T/2 + theta passes), fixed at the start, which a later change of theta inside the FIFO's window leaves
# as it is (ospod_tx_fifo's header).
CKD_DIV_PS = 100


TXFIFO_PHASES = 8             # the logic bench's CKD shifts over a clk300 period (case txfifo)
TXFIFO_DRIFT_BURSTS = 2       # write bursts a half period of the case's drift


def txfifo_shifts(phases=TXFIFO_PHASES, half_ps=HALF_PS):
    """The txfifo case's shifts of CKD (ps, whole): `phases` of them evenly over one clk300 period (2 half_ps), from
    minus half a period up."""
    if int(phases) != phases or phases < 1:
        raise ValueError(f"txfifo_shifts: {phases!r} phases")
    period = 2 * half_ps
    return [int(round(-period / 2 + k * period / phases)) for k in range(int(phases))]


def tx_fifo_ps(theta_start_ps, half_ps=HALF_PS):
    """The write FIFO's part of the write latency (ps; a whole count of clk300 periods, 2 half_ps each): theta_start_ps
    is CKD's phase (ps after clk300's rising edge, unwrapped) at the edge where the FIFO's synchroniser took its
    restart's release (tb_byte's ckd_theta_s); half_ps is CK's period (clk300's half period)."""
    theta, half = float(theta_start_ps), float(half_ps)
    if not (math.isfinite(theta) and math.isfinite(half) and half > 0):
        raise ValueError(f"tx_fifo_ps: theta {theta_start_ps!r} ps, half period {half_ps!r} ps")
    period = 2 * half
    phi = (half + theta) % period
    if phi == 0:
        phi = period                    # an edge at the release itself: taken at the next one
    return 2.5 * period + phi - theta


def wt_offset(dly_rise_s, slip, ph, fine, skew_ps, period_ps, fifo_ps):
    """Write training's offset at a setting (UI, even): the DRAM's expected edge for the write's first bit less that
    bit's strobe edge at the DRAM, to the nearest whole clock (2 UI). fifo_ps: the write FIFO's part of the latency
    (tx_fifo_ps at CKD's phase at the FIFO's last start)."""
    arrival = (WT_LEAD_CLOCKS * period_ps + float(fifo_ps) + slip * period_ps / 2 + (ph + 1) * period_ps / 4
               + float(dly_rise_s[fine]) * 1e12 + WL_FIXED_PS)
    expected = WT_CWL_CLOCKS * period_ps + WL_CK_FLIGHT_PS + skew_ps
    return 2 * int(round((expected - arrival) / period_ps))


def wt_reference(dly_rise_s, skew_ps, period_ps, fifo_ps):
    """Write leveling then write training on the noiseless DRAM: {"ok", "offset", "setting", "reason"} (reason
    "leveling", "no_match" or "range" on a failure; setting (slip, ph, fine) the trained one); fifo_ps as wt_offset's."""
    lev = wl_reference(dly_rise_s, skew_ps, period_ps)
    if not lev["ok"]:
        return {"ok": False, "offset": None, "setting": None, "reason": "leveling"}
    e = wt_offset(dly_rise_s, lev["slip"], lev["ph"], lev["fine"], skew_ps, period_ps, fifo_ps)
    if not WT_OFFSET_MIN <= e <= WT_OFFSET_MAX:
        return {"ok": False, "offset": None, "setting": None, "reason": "no_match"}
    if not 0 <= lev["slip"] + e <= WT_SLIP_MAX:
        return {"ok": False, "offset": e, "setting": None, "reason": "range"}
    return {"ok": True, "offset": e, "setting": (lev["slip"] + e, lev["ph"], lev["fine"]), "reason": ""}


# ---------------------------------------------------------------- write centring (ospod_wrtrain's third phase)
# The DQ's write delay line at a code of its own: the strobe line's plus an offset trained by a sweep of written and
# read-back bursts (ospod_wrtrain's header). The logic bench's DRAM samples each DQ with its strobe: the DQ's arrival
# less the strobe's (positive: the DQ later) is the two lines' delay difference at their codes (the model's dqs_dly
# table, rising edge, for both) plus the case's mismatch offset of the two lines (ps, a bench parameter); a bit is
# stored right while the strobe lies within half the write eye's width of the bit's centre, a neighbour's value in
# the neighbour's eye, and between two eyes where the two bits differ a draw (Bench.dram_take, wc_sample).
# WRITE_EYE_UI: the transistor lane's write eye width at the DRAM pin at each corner (the datasheet's section Eyes,
# run CI b806612: 0.8399 / 0.7497 / 0.8826 UI at tt / slow / fast, the fast one too from the lane); a model of no
# corner (model_synthetic) takes tt's.
WC_LO, WC_HI = -40, 39          # the sweep's span of offsets (codes), ospod_wrtrain's WC_LO .. WC_HI
WC_MIN = 16                     # the least window (codes)
WRITE_EYE_UI = {"tt": 0.8399, "slow": 0.7497, "fast": 0.8826}
WC_MISMATCH_PS = 90.0           # the mismatch cases' offset (ps), both signs: the two lines' mean -/+ 3 sigma, 72-89 ps
# A mismatch whose window passes the span's upper end (EDGE), run after the -WC_MISMATCH_PS case: the run's
# whole-clock passes still write at that case's offset (about +6 codes, +90 ps), so the DQ arrives about 290 ps early,
# inside the narrowest eye's half (312 ps at slow), while the window's late edge lies 41 to 52 codes up (over 39).
WC_BEYOND_PS = -380.0
WC_NARROW_EYE_PS = 200.0        # an eye of 12 to 14 codes, under WC_MIN (flagged NARROW)


def write_eye_ps(corner, ui_ps):
    """The write eye's width (ps) at a model's corner (WRITE_EYE_UI; tt's for a model of no corner)."""
    return WRITE_EYE_UI.get(corner, WRITE_EYE_UI["tt"]) * ui_ps


def wc_codes(fine, offset, top=63):
    """ospod_regs' pair of codes (DQ line, strobe line) at the strobe's fine code and the DQ line's offset: s = fine +
    offset; the DQ line at s clipped to 0 .. top, the strobe line at fine raised by what s lies below 0 and lowered
    by what it lies above top (clipped), so that the two differ by the offset wherever one line alone cannot."""
    if not 0 <= fine <= top or not -64 <= offset <= 63:
        raise ValueError(f"fine {fine} or offset {offset} outside 0..{top} / -64..63")
    s = fine + offset
    if s < 0:
        return 0, min(top, fine - s)
    if s > top:
        return top, fine - (s - top)
    return s, fine


def wc_error_ps(dly_rise_s, fine, offset, mismatch_ps):
    """The DQ's arrival at the DRAM less its strobe's (ps; positive: the DQ later) at the strobe's fine code and the
    DQ line's offset: the two lines' delays at their codes (wc_codes) on one table, plus the lines' mismatch."""
    dq, dqs = wc_codes(fine, offset, len(dly_rise_s) - 1)
    return (float(dly_rise_s[dq]) - float(dly_rise_s[dqs])) * 1e12 + mismatch_ps


def wc_sample(error_ps, ui_ps, eye_ps):
    """Where the DRAM's strobe samples a DQ whose arrival is error_ps after its strobe's: (n, inside, side) with n
    the bit it samples counted from the one meant (the nearest bit centre: -1 for the bit before), inside True
    within half the eye's width of that bit's centre, side the neighbour whose transition it lies in (+1 / -1)."""
    if ui_ps <= 0 or not 0 <= eye_ps <= ui_ps:
        raise ValueError(f"a UI of {ui_ps} ps or an eye of {eye_ps} ps")
    x = -error_ps                                 # the strobe against the meant bit's centre (later: positive)
    n = int(math.floor(x / ui_ps + 0.5))
    r = x - n * ui_ps
    return n, abs(r) <= eye_ps / 2, (1 if r > 0 else -1)


def wc_reference(dly_rise_s, fine, mismatch_ps, eye_ps, ui_ps):
    """ospod_wrtrain's centring on the noiseless DRAM at the strobe's fine code: a point passes where the DRAM samples
    every bit inside its own eye (wc_sample: n 0, inside); the window is the widest run of passing offsets over
    WC_LO .. WC_HI (the first of equal ones), the offset its centre rounded toward zero. Returns {"ok", "offset",
    "lo", "hi", "reason" ("none", "edge" (the window holds one end of the span, not both), "narrow" on a failure),
    "wide" (the whole span passed: no failure, offset 0), "residual_ps" (the error at the offset found)}."""
    passes = [wc_sample(wc_error_ps(dly_rise_s, fine, k, mismatch_ps), ui_ps, eye_ps)[:2] == (0, True)
              for k in range(WC_LO, WC_HI + 1)]
    best_lo, best_len, run = 0, 0, 0
    for index, ok in enumerate(passes):
        run = run + 1 if ok else 0
        if run > best_len:
            best_lo, best_len = index - run + 1, run
    if best_len == 0:
        return {"ok": False, "offset": None, "lo": None, "hi": None, "reason": "none", "wide": False, "residual_ps": None}
    lo, hi = WC_LO + best_lo, WC_LO + best_lo + best_len - 1
    total = lo + hi
    offset = int(total / 2)                        # toward zero
    wide = best_len == WC_HI - WC_LO + 1            # the whole span: no failure, the span's centre
    reason = "" if wide else "edge" if lo == WC_LO or hi == WC_HI else "narrow" if best_len < WC_MIN else ""
    return {"ok": not reason, "offset": offset, "lo": lo, "hi": hi, "reason": reason, "wide": wide,
            "residual_ps": wc_error_ps(dly_rise_s, fine, offset, mismatch_ps)}


def rx_path_ps(model):
    """The strobe path from the DRAM's launch to the receiver's output DQSU (ps), from a model's strobe figures:
    strobe_rise_s less the delay line's own delay at code 0 (dly.rise_s[0])."""
    return int(round((model.strobe_rise_s - model.dly_rise_s[0]) * 1e12))


class Retimer:
    """The analog retimer and sampler as tb_byte models them at one corner (gate_retimer): rise_ps[f] and fall_ps[f],
    the cells' part of GATE's rising and falling edge latency at fine phase f (ps, whole: the measured latency less
    GATE_LATENCY_EIGHTHS + f eighths of the retimer bench's clk300 period), setup_ps the sampler's setup (whole ps),
    corner the corner whose run they are."""

    def __init__(self, corner, rise_ps, fall_ps, setup_ps):
        self.corner, self.rise_ps, self.fall_ps, self.setup_ps = corner, list(rise_ps), list(fall_ps), setup_ps

    def latency_ps(self, fine, half_ps=HALF_PS, fall=False):
        """GATE's edge after dqs_gate's launching clk300 edge (ps) at fine phase `fine` on clocks of half period
        half_ps: (GATE_LATENCY_EIGHTHS + fine) x 2 half_ps / 8, rounded as tb_byte, and the cells' part."""
        return (((GATE_LATENCY_EIGHTHS + fine) * 2 * half_ps + 4) // 8
                + (self.fall_ps if fall else self.rise_ps)[fine])


def gate_retimer(corner, path=None):
    """The retimer's figures (Retimer) at `corner`, from GATE_RETIMER_FILE (or path): a corner of the limits file
    takes its own run's figures, and must have them; a model of no corner there (model_synthetic) takes those of
    CORNER_FREE_AT, the corner whose bench runs it. Each phase's measured latency must lie within 100 ps of
    GATE_LATENCY_EIGHTHS + f eighths of the file's period plus 0.1 to 1.5 ns of cells, rising and falling alike,
    and the setup within 0 to 500 ps; anything missing, garbled or outside raises RtlError."""
    path = pathlib.Path(path) if path else GATE_RETIMER_FILE
    named = spice.corners()
    if corner is None:
        raise RtlError("the retimer's figures are asked for no corner")
    use = corner if corner in named else CORNER_FREE_AT
    try:
        data = json.loads(path.read_text())
        period = float(data["period_ps"])
        at = data["corners"][use]
        rise, fall, setup = at["rise_ps"], at["fall_ps"], float(at["setup_ps"])
        if not (isinstance(rise, list) and isinstance(fall, list)):
            raise TypeError("rise_ps and fall_ps must be lists")
        rise, fall = [float(v) for v in rise], [float(v) for v in fall]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise RtlError(f"{path}: the retimer's figures at corner {use}: {error!r}") from None
    if not 3000 <= period <= 3700:
        raise RtlError(f"{path}: period_ps {period} is not a clk300 period")
    if len(rise) != GATE_PHASES or len(fall) != GATE_PHASES:
        raise RtlError(f"{path}: corner {use} has {len(rise)} rising and {len(fall)} falling figures, not {GATE_PHASES}")
    cells = {}
    for name, values in (("rise", rise), ("fall", fall)):
        cells[name] = [v - (GATE_LATENCY_EIGHTHS + f) * period / 8 for f, v in enumerate(values)]
        bad = [f for f, c in enumerate(cells[name]) if not (100 <= c <= 1500 and abs(c - cells[name][0]) <= 100)]
        if bad:
            raise RtlError(f"{path}: corner {use}, GATE's {name} at phases {bad}: {[values[f] for f in bad]} ps is not "
                           f"{GATE_LATENCY_EIGHTHS} + f eighths of {period} ps and the cells' 0.1 to 1.5 ns")
    if not 0 <= setup <= 500:
        raise RtlError(f"{path}: corner {use}: the sampler's setup {setup} ps outside 0 to 500 ps")
    return Retimer(use, [int(round(c)) for c in cells["rise"]], [int(round(c)) for c in cells["fall"]],
                   int(round(setup)))


def model_retimer(model):
    """gate_retimer at a model's corner."""
    return gate_retimer(getattr(model, "corner", None))


def dram_latency_ps(half_ps=HALF_PS):
    """The logic bench's DRAM read latency on clocks of half period half_ps (ps): CL = 11 tCK, RL_DRAM_PS on
    full-rate clocks, scaled with half_ps on others (at half rate the DRAM still counts 11 of its clocks)."""
    return RL_DRAM_PS * half_ps // HALF_PS


def round_trip_ps(model, cfg, half_ps=HALF_PS, rt=None):
    """tb_byte's rl for a case: the DRAM's read latency (dram_latency_ps) + the case's board + the
    model's rx_path_ps, moved on by 10 ps where a gate position's sampling instant (GATE's edge less the sampler's
    setup) would fall within 2 ps of the first strobe edge (the bench's sampler would race). rt: the retimer
    (Retimer), by default model_retimer(model)."""
    rt = rt or model_retimer(model)
    rl = dram_latency_ps(half_ps) + int(cfg["board"]) + rx_path_ps(model)
    while any(abs(gate_time_ps(p, rt, half_ps) - rt.setup_ps - (rl + half_ps)) <= 2 for p in range(GATE_POSITIONS)):
        rl += 10
    return rl


def gate_time_ps(pos, rt, half_ps=HALF_PS, fall=False):
    """GATE's rising edge (fall: its falling edge, for a dqs_gate falling at the same clk300 edge) after rd_req's
    edge (ps) at gate position pos (ospod_gate: coarse pos // 8, fine pos % 8), with the retimer rt (Retimer)."""
    return (pos // 8 + 2) * 2 * half_ps + rt.latency_ps(pos % 8, half_ps, fall)


def gate_expected(rl, rt, half_ps=HALF_PS, start=0, end=GATE_POSITIONS - 1, spread=0):
    """The Python twin of gate training on tb_byte's DRAM with the retimer rt (Retimer): the strobe's preamble from
    rl (ps after rd_req's edge), its first rising edge one tCK (half_ps) later. A position samples DQSU as it was
    the sampler's setup before GATE's rising edge (its sampling instant). Positions whose instant comes before rl
    see the undriven receiver (not modelled here: taken as never three zeros in a row), those from rl to the first
    edge zeros, those from it ones; with the sampler's instant spread over 0..spread ps more (tb_byte's gs_spread),
    a position whose spread holds the edge is mixed (taken as both values seen over its reads), and one mixed
    position may stand between the zeros and the edge (ospod_gate's rule). Returns
    {"edge": the first position after it, "pos": edge - GATE_BACK (the trained position), "pre_ps": GATE's opening
    after the preamble's start, "edge_ps": before the first edge, "close_last_ps", "close_post_ps": the close
    against the last rising edge and the postamble's end (the close is dqs_gate's fall, the burst's length after
    its rise, with the falling edge's latency: its offsets from the burst's end are those of the opening's
    falling-edge instant from the first edge)} or None when no position in start..end holds the edge after three
    zeros."""
    first = rl + half_ps
    at = {p: gate_time_ps(p, rt, half_ps) - rt.setup_ps for p in range(start, end + 1)}
    zeros = [p for p in range(start, end + 1) if rl <= at[p] and at[p] + spread < first]
    edge = next((p for p in range(start, end + 1) if at[p] >= first), None)
    if edge is None or edge - GATE_BACK < 0:
        return None
    last_zero = edge - 1 if edge - 1 in zeros else edge - 2
    if last_zero not in zeros or len([p for p in zeros if last_zero - 2 <= p <= last_zero]) < 3:
        return None
    pos = edge - GATE_BACK
    t, tf = gate_time_ps(pos, rt, half_ps), gate_time_ps(pos, rt, half_ps, fall=True)
    return {"edge": edge, "pos": pos, "pre_ps": t - rl, "edge_ps": first - t,
            "close_last_ps": half_ps - (first - tf), "close_post_ps": first - tf}


def fifo_d_ps(rl, rt, dly_ps, path_extra=0, half_ps=HALF_PS):
    """D of the read FIFO's window (ps) on tb_byte at round trip rl with the retimer rt and the delay line at dly_ps:
    from the clk300 edge where dqs_gate rises to the rise divider's first edge (the later of the two: the fall
    divider's comes half a tCK before it), at the trained gate (gate_expected); None where the twin finds no gate."""
    exp = gate_expected(rl, rt, half_ps)
    if exp is None:
        return None
    first = rl + half_ps
    return first + half_ps // 2 + dly_ps + path_extra + GATE_DIV_PS - (exp["pos"] // 8 + 2) * 2 * half_ps


def mixed_board(model, spread, pos=28):
    """A board round trip (ps) that puts the strobe's first edge in the middle of position pos's sampling spread (its
    instant plus 0..spread ps): that position is mixed, the edge found at pos + 1, the gate trained at
    pos + 1 - GATE_BACK."""
    rt = model_retimer(model)
    return gate_time_ps(pos, rt) - rt.setup_ps + spread // 2 - HALF_PS - RL_DRAM_PS - rx_path_ps(model)


def boundary_board(model, span=BOARD_SPAN_PS, after_ps=25):
    """A board round trip (ps, in 0..span) that puts the strobe's first edge after_ps before the sampling instant of
    the first position of a coarse step (the gate's coarse field then differs from the edge's: the trained position
    is fine 8 - GATE_BACK of the step before), or None."""
    rt = model_retimer(model)
    for pos in range(0, GATE_POSITIONS, 8):
        board = gate_time_ps(pos, rt) - rt.setup_ps - after_ps - HALF_PS - RL_DRAM_PS - rx_path_ps(model)
        if 0 <= board <= span:
            return board
    return None


def fine_board(model, fine, span=BOARD_SPAN_PS):
    """The least board round trip (ps, 0..span) at which the trained gate's fine phase is `fine` (the twin at the
    model's round trip), or None: fine 0 gives the read FIFO's least D, fine 7 its largest."""
    rt = model_retimer(model)
    for board in range(0, span + 1, 5):
        exp = gate_expected(round_trip_ps(model, {"board": board}, rt=rt), rt)
        if exp is not None and exp["pos"] % 8 == fine:
            return board
    return None


def case_config(name):
    """The unknown phases the bench picks for a case, from a fixed seed (the CRC-32 of the case's name):
    shift (line bits of the idle level before burst bit 0: which slicer gets bit 0, and the DRAM's latency in
    bits), lat (strobe cycle pairs more), board (the board's flight round trip, 0..BOARD_SPAN_PS: tb_byte's rl is
    RL_DRAM_PS + board + the corner's rx_path_ps, round_trip_ps) and drift (ps the strobe moves during a burst, up
    to STROBE_DRIFT_PS either way). or_, of_ (the rise and fall des2 pairs' offsets, d = or_ - of_) are those of
    the read dividers reset at every opening of the gate (ospod_gate's div_rn): the fall divider starts at the
    delayed strobe's first rising edge and the rise divider at its first falling edge, or_ = 0 and of_ = -1 (d = 1)
    at every opening (tb_byte's dividers make them; these are what the bench expects). qr and qf (Q1 holds the
    earlier bit of a pair) are 0: the read FIFO takes each des2 pair at its own clock's rising edge, where Q0 holds
    the earlier bit (rtl/ospod_rx_fifo.sv). path_extra (ps added to the delayed strobe's path) is 0 but in the read
    FIFO's window test, and so is dly_fixed (-1: the delay line's delay from the model at the code; else that many
    ps at every code). gs_spread (ps: the gate-training sampler's instant spread at random over 0..gs_spread after
    GATE's edge) is 0 but in the case gate_mixed. stagger (STAGGER_WORDS): DQ i's burst starts stagger x i words after DQ0's."""
    rng = np.random.default_rng(zlib.crc32(name.encode()))
    shift, lat = int(rng.integers(4)), int(rng.integers(8))
    board = int(rng.integers(0, BOARD_SPAN_PS + 1))
    drift = int(rng.integers(-STROBE_DRIFT_PS, STROBE_DRIFT_PS + 1))
    return {"or_": 0, "of_": -1, "qr": 0, "qf": 0, "shift": shift, "lat": lat, "board": board, "drift": drift,
            "path_extra": 0, "dly_fixed": -1, "gs_spread": 0, "stagger": STAGGER_WORDS}


def expected_sel(cfg):
    """The alignment select that undoes a case's order: {d + 1, qf, qr} (ospod_rx_gearbox's sel)."""
    d = cfg["or_"] - cfg["of_"]
    return ((d + 1) << 2) | (cfg["qf"] << 1) | cfg["qr"]


def aligner_streams(cfg, bits, cycles):
    """The serial stream that ospod_rx_gearbox would form from tb_byte's des2 outputs, for every select:
    {sel: list of bits}, for line bits `bits` (a callable j -> 0/1) over `cycles` clk300 cycles.
    A Python twin of the RTL's aligner and of tb_byte's routing, for the bench's own tests."""
    def rx(m):
        R = lambda k: bits(2 * k)
        F = lambda k: bits(2 * k + 1)
        a, b = R(2 * m + cfg["or_"]), R(2 * m + cfg["or_"] + 1)
        c, d = F(2 * m + cfg["of_"]), F(2 * m + cfg["of_"] + 1)
        rq0, rq1 = (b, a) if cfg["qr"] else (a, b)
        fq0, fq1 = (d, c) if cfg["qf"] else (c, d)
        return rq0, rq1, fq0, fq1
    out = {}
    for sel in range(16):
        stream, prev = [], None
        for m in range(cycles):
            rq0, rq1, fq0, fq1 = rx(m)
            r1, r2 = (rq1, rq0) if sel & 1 else (rq0, rq1)
            f1, f2 = (fq1, fq0) if sel & 2 else (fq0, fq1)
            if prev is not None:
                r1p, r2p, f1p, f2p = prev
                dcode = sel >> 2
                nib = [[r1, f2p, r2, f1], [r1, f1, r2, f2], [r2p, f1, r1, f2], [r1p, f1, r2p, f2]][dcode]
                stream += nib
            prev = (r1, r2, f1, f2)
        out[sel] = stream
    return out


def closed_eye(data, model_cls, codes_dly):
    """A derived model whose read node's swing is scaled down (halved each step: both step responses and the one
    level's height above the zero level) until no point of the Vref and delay codes passes, at the driver's codes the
    logic will find on it (the chopped search, four ODT legs: Model.at_codes). Returns (data, scale); raises RtlError
    if eight halvings do not close it."""
    scale = 1.0
    for _ in range(8):
        scale /= 2
        derived = json.loads(json.dumps(data))
        for key in ("rise_v", "fall_v"):
            derived["read"][key] = [p * scale for p in data["read"][key]]
        derived["read"]["v1_v"] = data["read"]["v0_v"] + (data["read"]["v1_v"] - data["read"]["v0_v"]) * scale
        model = model_cls(derived)
        zq = expected_zq(model)
        model = model.at_codes(zq["pdcal"], zq["pucal"] if zq["pucal"] is not None else model.read.pucal, 6, 4)
        if not any(point_passes(model, v, d) for v in range(VREF_CODES) for d in range(codes_dly)):
            derived["generator"] = f"ospod.rtl closed_eye: {data.get('generator', '?')}, read swing x {scale}"
            return derived, scale
    raise RtlError("the read swing scaled by 1/256 still passes at some point: no closed-eye case")


# ---------------------------------------------------------------- the simulator


def _simulator_check():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RtlError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise RtlError(f"cocotb is not installed in this Python ({error})") from None


def run_cases(cases, folder, rtl_dir=None, top="tb_byte", module="test_byte", rtl_files=RTL_FILES, dly_param=True,
              clock_scale=1, stop_after_failure=False):
    """Build an HDL top of tests/logic (tb_byte with the whole RTL, or tb_train with ospod_train) and run its
    cocotb test on a list of cases (dicts: name, kind, model, and what the kind needs). Returns the bench's
    results (dict with 'cases' and 'checks'). Raises RtlError if the bench could not run or did not finish
    every case. clock_scale (tb_byte only): every clock of the bench that many times slower (2: the half-rate
    mode). stop_after_failure (tb_byte only): the run ends after the first case that fails a check (not a listed
    miss); its results then name that case ("stopped") and the cases not run ("not_run")."""
    _simulator_check()
    if clock_scale not in (1, 2) or (clock_scale != 1 and top != "tb_byte"):
        raise RtlError(f"clock_scale {clock_scale!r}: 1, or 2 for tb_byte")
    from cocotb_tools.runner import get_runner
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl_dir = pathlib.Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    sources = [rtl_dir / name for name in rtl_files] + [BENCH_DIR / f"{top}.sv"]
    for path in sources:
        if not path.is_file():
            raise RtlError(f"missing HDL source {path}")
    width = dly_bits()
    case_file = folder / "cases.json"
    result_file = folder / "results.json"
    case_file.write_text(json.dumps({"dly_bits": width, "clock_scale": clock_scale, "cases": cases}, indent=1))
    if result_file.exists():
        result_file.unlink()
    runner = get_runner("icarus")
    build_log = folder / "build.log"
    try:
        runner.build(sources=[str(p) for p in sources], hdl_toplevel=top,
                     parameters=({"DLY_BITS": width} if dly_param else {})
                     | ({"HALF_PS": HALF_PS * clock_scale} if top == "tb_byte" else {}),
                     build_dir=str(folder / "sim_build"), timescale=("1ps", "1ps"), always=True,
                     build_args=["-Wno-sensitivity-entire-vector", "-Wno-sensitivity-entire-array"],
                     log_file=str(build_log))
    except Exception as error:                      # the runner raises on a compile error
        log = build_log.read_text()[-3000:] if build_log.exists() else ""
        raise RtlError(f"the RTL or bench did not compile: {error}\n{log}") from None
    env = {"OSPOD_LOGIC_CASES": str(case_file), "OSPOD_LOGIC_RESULTS": str(result_file),
           "OSPOD_LOGIC_STOP": "1" if stop_after_failure else "0"}
    test_log = folder / "sim.log"
    for path in (str(ROOT), str(BENCH_DIR)):      # the runner hands sys.path to the simulator's Python
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=str(folder / "sim_build"),
                    test_dir=str(folder), extra_env=env, log_file=str(test_log),
                    results_xml=str(folder / "results.xml"), seed=1)
    except Exception as error:
        raise RtlError(f"the bench did not run: {error}") from None
    if not result_file.is_file():
        tail = test_log.read_text()[-3000:] if test_log.exists() else ""
        raise RtlError(f"the bench wrote no results (crash?): see {test_log}\n{tail}")
    results = json.loads(result_file.read_text())
    if not results.get("complete"):
        raise RtlError(f"the bench stopped before its last case: {results.get('error', '?')} (see {test_log})")
    return results


def _model_data(model_json):
    from .model import Model, ModelError
    path = pathlib.Path(model_json)
    try:
        Model.load(path)
    except ModelError as error:
        raise RtlError(str(error)) from None
    return path


class ZqPart:
    """The zq part of a model JSON alone, for find_zq: ospod.ron writes a model file with only its legs and
    zq sections. The comparator is the model's own equation (Model.zq_cmp) on these fields; the fields are
    checked as the model checks them (a missing or garbled one raises ModelError)."""

    def __init__(self, data):
        from . import model as om
        if not isinstance(data, dict):
            raise om.ModelError("model: the JSON is not an object")
        self.data = data
        self.vddq = om._num(om._field(data, "vddq", "model"), "vddq", positive=True)
        zq = om._group(data, "zq")
        self.rzq_ohm = om._num(om._field(zq, "rzq_ohm", "zq"), "zq.rzq_ohm", positive=True)
        self.zq_pd_ohm = om._vec(om._field(zq, "pd_ohm", "zq"), "zq.pd_ohm", om.CAL_CODES, positive=True)
        self.zq_pu_ohm = om._vec(om._field(zq, "pu_ohm", "zq"), "zq.pu_ohm", om.CAL_CODES, positive=True)
        self.cmp_offset_v = om._num(om._field(zq, "cmp_offset_v", "zq"), "zq.cmp_offset_v")
        self.cmp_offset_swap_v = om._num(om._field(zq, "cmp_offset_swap_v", "zq"), "zq.cmp_offset_swap_v")
        self.tap_shift_v = om._num(om._field(zq, "tap_shift_v", "zq"), "zq.tap_shift_v")
        self.cmp_sigma_v = om._num(om._field(zq, "cmp_sigma_v", "zq"), "zq.cmp_sigma_v", nonneg=True)
        self.zq_settle_s = om._num(om._field(zq, "settle_s", "zq"), "zq.settle_s", nonneg=True)

    def zq_cmp(self, phase, pdcal, pucal, swap):
        """Model.zq_cmp (ospod/model.py), on this part's fields."""
        from .model import zq_answer
        return zq_answer(self, phase, pdcal, pucal, swap)

    @classmethod
    def load(cls, path):
        from .model import ModelError
        path = pathlib.Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror or error})") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        try:
            return cls(data)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None


def find_codes(model_json, folder, phase_s=None):
    """Run ospod_byte from reset through ZQ, training and framing on a model; return what its registers show:
    {"pdcal", "pucal", "vref", "dly", "zq_fail", "train_fail", "clipped", "clipped_dly", "clipped_vref",
     "zq_timeout", "train_timeout", "d1", "dly_window", "vref_window", "state", "mission",
     "h_codes", "h2_codes", "h4", "dlycal_done", "dlycal_fail", "centred_fail", "pd_changes", "centring"}.
    The phase detector's bits come from Model.dlycal_bits at the strobe phase phase_s (s; default
    ospod.model.DLYCAL_PHASE_S, the assumption the corner bench makes). h_codes is the calibration's half UI in
    delay codes (0 when dlycal_fail), h2_codes twice it, both rounded from h4, four times it (read inside
    ospod_train, which has no register for it), the value the centring uses; centring says how the trained delay was chosen: "window" (the centre of
    a passing run inside the range), "failing_region" (a whole failing run's centre + or - H: centred_fail),
    "clipped" (the centre of a run that touches an end: clipped_dly) or "none" (training failed)."""
    from .model import DLYCAL_PHASE_S
    path = _model_data(model_json)
    phase = DLYCAL_PHASE_S if phase_s is None else float(phase_s)
    results = run_cases([{"name": f"find:{path.name}", "kind": "find", "model": str(path.resolve()),
                          "phase_s": phase}], folder)
    codes = results["cases"][0]["codes"]
    if not codes.pop("finished"):
        raise RtlError(f"the logic did not reach mission or a flagged failure on {path} within the bench's wait")
    return codes


def find_zq(model_json, folder):
    """Run ospod_byte's ZQ calibration alone on a model: {"pdcal", "pucal", "zq_fail", "zq_timeout",
    "pd_fail", "pu_fail"} as its registers show them. The model file needs only its zq part (and vddq):
    ospod.ron's model_zq.json. pdcal and pucal are the registers' codes, which keep their reset value (7)
    when the calibration fails (zq_fail)."""
    from .model import ModelError
    path = pathlib.Path(model_json)
    try:
        ZqPart.load(path)
    except ModelError as error:
        raise RtlError(str(error)) from None
    results = run_cases([{"name": f"zq:{path.name}", "kind": "zq", "model": str(path.resolve())}], folder)
    codes = results["cases"][0]["codes"]
    if not codes.pop("finished"):
        raise RtlError(f"the logic's ZQ calibration did not end on {path} within the bench's wait")
    return codes


CORNER_FREE_AT = "tt"      # the corner whose bench also takes the models of no corner (model_synthetic)
# The offset cases aimed at the side rule (design note "zq: the chopped search", "An order at an end of the range"):
# an order kept at an end (the end, by corner: 15 at slow, where the codes sit highest; 0 at fast, with the model's
# own offset's sign): the clip case's offset is the least whole number of sigmas from OFFSET_CLIP_FROM up to
# OFFSET_CLIP_MAX at which the model's chopped search (expected_zq) puts an order at that end and still succeeds;
# at OFFSET_APART_SIGMAS the orders lie beyond ospod.model.ZQ_APART_CODES.
OFFSET_CLIP = {"slow": 15, "fast": 0}
OFFSET_CLIP_FROM = 5
OFFSET_CLIP_MAX = 15
OFFSET_APART_SIGMAS = 20


def clip_sigmas(data, end, sign):
    """The least whole number of sigmas k (OFFSET_CLIP_FROM..OFFSET_CLIP_MAX) that, with the sign given, moves the
    comparator's own offset far enough that the model's chopped search keeps an order at `end` (0 or 15) and the
    calibration succeeds; None when no such k lies in that span."""
    for k in range(OFFSET_CLIP_FROM, OFFSET_CLIP_MAX + 1):
        exp = expected_zq(om.Model(offset_moved(data, sign * k)))
        if not (exp["pd_fail"] or exp["pu_fail"]) and (end in exp["pd_ab"] or end in exp["pu_ab"]):
            return sign * k
    return None


def corner_models(models, corner):
    """The model files that the bench takes at `corner`: those whose "corner" is that corner, and at
    CORNER_FREE_AT also those of no corner of the limits file (model_synthetic); every one for corner None
    (a run by hand). Raises RtlError if a file can't be read or nothing is left."""
    if corner is None:
        return list(models)
    named = set(spice.corners())
    if corner not in named:
        raise RtlError(f"corner {corner!r} is not a corner of the limits file ({', '.join(sorted(named))})")
    chosen = []
    for path in models:
        try:
            own = json.loads(pathlib.Path(path).read_text()).get("corner")
        except (OSError, ValueError, AttributeError) as error:
            raise RtlError(f"{path}: {error}") from None
        if not isinstance(own, str) or not own.strip():
            raise RtlError(f"{path}: no corner's name (got {own!r}); a model is never taken for another corner's")
        if own == corner or (corner == CORNER_FREE_AT and own not in named):
            chosen.append(path)
    if not chosen:
        raise RtlError(f"no model of corner {corner} among {', '.join(pathlib.Path(p).name for p in models)}")
    return chosen


def bench_cases(folder, case_dir=None, corner=None):
    """The logic bench's cases: the model_*.json of tests/cases that corner_models takes at `corner` (every one
    for None) and the cases derived from each."""
    from .model import Model, ModelError
    case_dir = pathlib.Path(case_dir) if case_dir else CASES_DIR
    models = sorted(case_dir.glob("model_*.json"))
    if not models:
        raise RtlError(f"no model_*.json in {case_dir}: the logic bench has no case")
    models = corner_models(models, corner)
    folder = pathlib.Path(folder)
    derived_dir = folder / "derived"
    derived_dir.mkdir(parents=True, exist_ok=True)
    codes_dly = 1 << dly_bits()
    cases = []
    phase_model = None
    for index, path in enumerate(models):
        try:
            data = json.loads(path.read_text())
            model = Model(data)
        except (OSError, ValueError, ModelError) as error:
            raise RtlError(f"{path}: {error}") from None
        if model.dly_codes < codes_dly:
            raise RtlError(f"{path}: the model has {model.dly_codes} delay codes, the delay line "
                           f"(circuits/dqs_dly.sp) {codes_dly}: the model is older than the circuit")
        stem = path.stem
        # the full case ends with the open ZQ resistor in mission (the open_zq case's second part)
        cases.append({"name": stem, "kind": "full", "model": str(path.resolve()),
                      "open_model": str((derived_dir / f"{stem}_open_zq.json").resolve())})
        for kind, change in (("open_zq", 1e12), ("short_zq", 1e-3)):
            derived = json.loads(json.dumps(data))
            derived["zq"]["rzq_ohm"] = change
            derived["generator"] = f"ospod.rtl bench_cases: {stem} with rzq_ohm = {change}"
            out = derived_dir / f"{stem}_{kind}.json"
            out.write_text(json.dumps(derived))
            cases.append({"name": f"{stem}:{kind}", "kind": kind, "model": str(out.resolve()), "good": str(path.resolve())})
        weak = json.loads(json.dumps(data))       # a pull-up replica three times too weak: only its side fails
        weak["zq"]["pu_ohm"] = [3 * r for r in data["zq"]["pu_ohm"]]
        weak["generator"] = f"ospod.rtl bench_cases: {stem} with the replica pull-up x 3"
        out = derived_dir / f"{stem}_weak_pu.json"
        out.write_text(json.dumps(weak))
        cases.append({"name": f"{stem}:weak_pu", "kind": "weak_pu", "model": str(out.resolve())})
        # the comparator's own offset moved by +3 and -3 sigma, and +5 and -5: the chopped codes against the offset-free
        # comparator's; at 5 sigma an order is kept at 15 at the slow corner (both signs) and at 0 at the fast corner
        # (the sign of the model's own offset), which those cases check (OFFSET_CLIP); at +20 sigma the orders lie
        # beyond the bound (ospod.model.ZQ_APART_CODES), which the case checks flagged
        free = expected_zq(Model(offset_moved(data, None)))
        own = float(data["zq"]["cmp_offset_v"]) - float(data["zq"]["cmp_offset_swap_v"])
        end = OFFSET_CLIP.get(model.corner)
        signs = [] if end is None else [1, -1] if end == 15 else [1 if own > 0 else -1]
        clips = {sign: clip_sigmas(data, end, sign) for sign in signs}
        missing = [sign for sign, k in clips.items() if k is None]
        if missing:
            raise RtlError(f"{stem}: no offset of {OFFSET_CLIP_FROM} to {OFFSET_CLIP_MAX} sigma "
                           f"({'+' if missing[0] > 0 else '-'}) keeps an order at {end} with success on the model: the "
                           "clip case cannot be aimed")
        for sigmas in (3, -3, 5, -5, OFFSET_APART_SIGMAS, *[k for k in clips.values() if abs(k) != 5]):
            moved = offset_moved(data, sigmas)
            moved["generator"] += f" ({stem})"
            out = derived_dir / f"{stem}_offset_{'p' if sigmas > 0 else 'm'}{abs(sigmas)}.json"
            out.write_text(json.dumps(moved))
            clip = end if sigmas in clips.values() else None
            cases.append({"name": f"{stem}:offset_{sigmas:+d}sigma", "kind": "zq_offset", "model": str(out.resolve()),
                          "sigmas": sigmas, "free": {"pdcal": free["pdcal"], "pucal": free["pucal"]}, "clip": clip,
                          "expect": "apart" if sigmas == OFFSET_APART_SIGMAS else ""})
        closed, scale = closed_eye(data, Model, codes_dly)
        out = derived_dir / f"{stem}_closed_eye.json"
        out.write_text(json.dumps(closed))
        cases.append({"name": f"{stem}:closed_eye", "kind": "closed_eye", "model": str(out.resolve()), "scale": scale})
        # the gate found at this corner's strobe arrival over the board's range: its two ends and a board that puts
        # the first strobe edge 25 ps before a coarse step's first position (the trained gate in the step before);
        # that case then reads in ten mission bursts, the gate opening and closing at each, with the DRAM's data in
        # whole words from the burst's start (shift and lat 0), so that each burst's last word ends with its last
        # line bit, whose four bits the read FIFO takes from the des2 outputs after the gate's close
        if model.corner in ("tt", "slow", "fast"):
            edge = boundary_board(model)
            if edge is None:
                raise RtlError(f"{stem}: no board round trip in 0..{BOARD_SPAN_PS} ps puts the strobe at a coarse step")
            for label, strobe, more in (("board_min", {"board": 0}, {}), ("board_max", {"board": BOARD_SPAN_PS}, {}),
                                        ("coarse_step", {"board": edge, "shift": 0, "lat": 0}, {"bursts": 10})):
                cases.append({"name": f"{stem}:gate_{label}", "kind": "full", "model": str(path.resolve()),
                              "strobe": strobe, "settings": dict(QUICK_SETTINGS)} | more)
        # at tt: the sampler's instant spread over 80 ps with the first edge in the middle of one position's spread
        # (that position mixed: the edge one position later, ospod_gate's one mixed position), and the gate's override
        # set before training (no sweep: the override in force, GATE_STATUS's COARSE_SWEPT 0), at the twin's position
        if model.corner == "tt":
            cases.append({"name": f"{stem}:gate_mixed", "kind": "full", "model": str(path.resolve()),
                          "strobe": {"board": mixed_board(model, 80), "gs_spread": 80},
                          "settings": dict(QUICK_SETTINGS)})
            rt = model_retimer(model)
            over = gate_expected(round_trip_ps(model, {"board": 1500}, rt=rt), rt)["pos"]
            cases.append({"name": f"{stem}:gate_override", "kind": "full", "model": str(path.resolve()),
                          "strobe": {"board": 1500}, "gate_override": over,
                          "settings": dict(QUICK_SETTINGS) | {"GATE": 0x8800 | over}})
        # the write FIFO (ospod_tx_fifo): CKD's place at its read side moved over a whole clk300 period, eight phases,
        # each with a leveling run (the FIFO's restart) and write training; then a drift of CKD with no restart
        # (short: two write bursts of two words a drift leg's half period, after quick points)
        if model.corner in ("tt", "slow", "fast"):
            cases.append({"name": f"{stem}:txfifo", "kind": "txfifo", "model": str(path.resolve()),
                          "ckd_shifts": txfifo_shifts(), "drift_bursts": TXFIFO_DRIFT_BURSTS})
        if model.corner == "fast" and phase_model is None:
            phase_model = path
        cases.append({"name": f"{stem}:zq_timeout", "kind": "zq_timeout", "model": str(path.resolve()), "limit": 40})
        cases.append({"name": f"{stem}:train_timeout", "kind": "train_timeout", "model": str(path.resolve()), "limit": 2})
        # write leveling at skews across the fly-by range and beyond it, and its failures (CTRL.WRLVL in mission)
        # and write training at each, and a skew whose whole clocks the slip cannot hold (flagged)
        cases.append({"name": f"{stem}:wrlvl", "kind": "wrlvl", "model": str(path.resolve()),
                      "skews": wl_skews(model.dly_rise_s, HALF_PS), "beyond": WT_BEYOND_CLOCKS * HALF_PS})
        # write centring against the two write delay lines' mismatch: 0 at power-up, then +/- WC_MISMATCH_PS by
        # CTRL.WRLVL, a mismatch whose window passes the span's end and a narrow eye (both flagged)
        cases.append({"name": f"{stem}:wrcentre", "kind": "wrcentre", "model": str(path.resolve()),
                      "mismatches": [WC_MISMATCH_PS, -WC_MISMATCH_PS], "beyond": WC_BEYOND_PS,
                      "narrow_eye": WC_NARROW_EYE_PS})
        if index == 0:
            # a DRAM that never enters write leveling (its DQ stay at the termination's high level) at power-up
            cases.append({"name": f"{stem}:wl_stuck", "kind": "wl_fail", "model": str(path.resolve()),
                          "wl_mode": "not_in_wl"})
            # a skew whose whole clocks the slip cannot hold, at power-up: write training fails (RANGE), FAIL
            cases.append({"name": f"{stem}:wt_beyond", "kind": "wt_fail", "model": str(path.resolve()),
                          "wl_skew": WT_BEYOND_CLOCKS * HALF_PS, "settings": dict(QUICK_SETTINGS)})
            # a write eye narrower than WC_MIN codes at power-up: write centring fails (NARROW), FAIL
            cases.append({"name": f"{stem}:wc_narrow", "kind": "wc_fail", "model": str(path.resolve()),
                          "wc_eye_ps": WC_NARROW_EYE_PS, "settings": dict(QUICK_SETTINGS)})
            cases.append({"name": f"{stem}:regs", "kind": "regs", "model": str(path.resolve())})
            cases.append({"name": f"{stem}:idle", "kind": "idle", "model": str(path.resolve())})
            cases.append({"name": f"{stem}:pzq_drift", "kind": "pzq", "model": str(path.resolve())})
            cases.append({"name": f"{stem}:dbi", "kind": "dbi", "model": str(path.resolve())})
            cases.append({"name": f"{stem}:rd_dbi", "kind": "rd_dbi", "model": str(path.resolve())})
            # a read that the DRAM never answers once training is over: the framing's time-out
            cases.append({"name": f"{stem}:frame_timeout", "kind": "frame_timeout", "model": str(path.resolve())})
            # the read FIFO at the two ends of the gate's fine phase (the retimer's phase 0 and 7: D's least and
            # largest at this corner), each drifting outward during the read (quick points, for the bench's time)
            for end, fine, drift in (("early", 0, -STROBE_DRIFT_PS), ("late", 7, STROBE_DRIFT_PS)):
                board = fine_board(model, fine)
                if board is None:
                    raise RtlError(f"{stem}: no board round trip in 0..{BOARD_SPAN_PS} ps puts the gate at fine {fine}")
                cases.append({"name": f"{stem}:fifo_{end}", "kind": "full", "model": str(path.resolve()),
                              "strobe": {"board": board, "drift": drift}, "settings": dict(QUICK_SETTINGS)})
            # gate training that finds no strobe edge: a strobe that never comes, a sampler stuck at 1
            for fault in ("no_strobe", "stuck_sampler"):
                cases.append({"name": f"{stem}:gate_{fault}", "kind": "gate_fail", "model": str(path.resolve()),
                              "fault": fault})
            # a narrow Vref DAC (64 codes over +/- 20 mV about the middle of the swing): every Vref code
            # passes, so the Vref window spans the whole range (a run of 64 codes, clipped at both ends)
            narrow = json.loads(json.dumps(data))
            zq = expected_zq(model)             # the middle of the swing at the codes the logic finds (Model.at_codes)
            swing = model.at_codes(zq["pdcal"], zq["pucal"] if zq["pucal"] is not None else model.read.pucal, 6, 4).read
            middle = 0.5 * (swing.v0_v + swing.v1_v)
            narrow["vref"]["v"] = [middle - 0.02 + 0.04 * k / (VREF_CODES - 1) for k in range(VREF_CODES)]
            narrow["generator"] = f"ospod.rtl bench_cases: {stem} with Vref codes over +/- 20 mV about {middle:.3f} V"
            out = derived_dir / f"{stem}_narrow_vref.json"
            out.write_text(json.dumps(narrow))
            cases.append({"name": f"{stem}:narrow_vref", "kind": "full", "model": str(out.resolve()),
                          "settings": dict(QUICK_SETTINGS)})
    # the strobe's phase against ck0 is unknown in the hardware: three more phases over the first quarter period
    # (the calibration's bits repeat their pattern, rotated, every quarter), and a phase detector stuck
    # (shorter points, for the bench's time: the model answers at once, and 256 bits hold two PRBS7 periods);
    # at a named corner only where its models hold the fast corner's
    if corner is not None and phase_model is None:
        return cases
    path = phase_model or models[0]
    stem = path.stem
    ui = Model(json.loads(path.read_text())).ui_s
    quick = dict(QUICK_SETTINGS)
    for name, eighths in (("phase_T8", 1), ("phase_T4", 2), ("phase_3T8", 3)):
        cases.append({"name": f"{stem}:{name}", "kind": "full", "model": str(path.resolve()),
                      "phase_s": eighths * 2 * ui / 8, "settings": quick})
    cases.append({"name": f"{stem}:stuck_pd", "kind": "full", "model": str(path.resolve()), "pd": "stuck",
                  "settings": quick})
    return cases


def bench(folder, case_dir=None, rtl_dir=None, corner=None, run_all=False):
    """The logic bench at `corner` (None: every model): ospod_train's unit check (tb_train, pass tables of known
    shape) and ospod_zq_cal's (tb_zq, comparator tables of known shape), then the byte with the model in the loop
    (tb_byte, every case of bench_cases at that corner), always all three: the byte's cases are what the corner
    bears on (each corner's models), so a unit that fails does not stop them (sign-off refuses a bench that prints
    the same at every corner, and a fault caught by a unit bench alone would print just that).
    Each Icarus run of the byte ends after its first case that fails a check (results' "stopped" and "not_run"
    name them): one failure is enough to fail the bench, and the cases after it would cost the run's CPU for
    nothing (a planted fault of sign-off's ran every case at three corners); run_all runs every case whatever fails.
    Returns (failures, checks, results)."""
    folder = pathlib.Path(folder)
    cases = bench_cases(folder, case_dir, corner)
    unit = run_cases([], folder / "train_unit", rtl_dir, top="tb_train", module="test_train",
                     rtl_files=["ospod_train.sv"])
    zq_unit = run_cases([], folder / "zq_unit", rtl_dir, top="tb_zq", module="test_zq", rtl_files=["ospod_zq_cal.sv"],
                        dly_param=False)
    results = run_byte(cases, folder, rtl_dir, stop_after_failure=not run_all)
    results["cases"] = unit["cases"] + zq_unit["cases"] + results["cases"]
    results["checks"] = unit["checks"] + zq_unit["checks"] + results["checks"]
    checks = results["checks"]
    if not checks:
        raise RtlError("the bench made no check")
    failures = [c for c in checks if failed(c)]
    results["misses"] = [c for c in checks if not c["ok"] and c.get("miss")]
    if results.get("stopped") and not failures:
        raise RtlError("the bench stopped after a failing case, but no check failed")
    return len(failures), len(checks), results


def failed(check):
    """A check of the bench that failed and is not a listed miss (a design limit, counted apart): what the row
    logic_bench_failures counts, and what stops a run of the byte (run_cases' stop_after_failure)."""
    return not check["ok"] and not check.get("miss")


def byte_workers(cores=None):
    """Icarus runs of the byte bench side by side: half the cores that this process may use, at least two and at most
    three (sign-off runs the bench at three corners beside the lane's decks). Two at the least: two runs sharing a
    core cost no more CPU than one run of their cases, and on two cores a corner left alone at the end of a run (the
    last corner of the bench, the comparator-sense fault's) then keeps both cores busy (run CI T2 7cd924c, one run
    a corner: one core idle for about 14 minutes at its end)."""
    cores = len(os.sched_getaffinity(0)) if cores is None else cores
    return max(2, min(3, cores // 2))


def split_cases(cases, parts):
    """The byte's cases dealt round-robin into `parts` lists (each case in one list, the given order kept in each);
    empty lists are left out."""
    if parts < 1:
        raise RtlError(f"split_cases: {parts} parts")
    return [chunk for chunk in (cases[index::parts] for index in range(parts)) if chunk]


def join_results(cases, parts):
    """One bench result from the results of split_cases' lists: the cases and their checks in the order of `cases`
    (each case's checks in the order its run made them). Raises RtlError when a case is missing, repeated or
    unknown, or a check names no case of its part."""
    order = {case["name"]: index for index, case in enumerate(cases)}
    if len(order) != len(cases):
        raise RtlError("join_results: two cases share a name")
    seen, checks, stopped, not_run = {}, [], [], []
    for part in parts:
        names = [case["name"] for case in part["cases"]]
        for name in names:
            if name not in order or name in seen:
                raise RtlError(f"join_results: case {name!r} unknown or run twice")
            seen[name] = part
        for check in part["checks"]:
            if check["case"] not in names:
                raise RtlError(f"join_results: a check of case {check['case']!r}, which its run did not hold")
            checks.append(check)
        if "stopped" in part:
            # a run stopped after a failing case (run_cases' stop_after_failure): that case is its last, it failed a
            # check, and the cases it did not run are named
            last = part["stopped"]
            if not names or names[-1] != last:
                raise RtlError(f"join_results: a run stopped after {last!r}, which is not its last case")
            if not any(c["case"] == last and failed(c) for c in part["checks"]):
                raise RtlError(f"join_results: a run stopped after {last!r}, which failed no check")
            stopped.append(last)
            not_run += list(part.get("not_run", []))
    for name in not_run:
        if name not in order or name in seen or not_run.count(name) > 1:
            raise RtlError(f"join_results: case {name!r} given as not run is unknown, was run or is given twice")
    if set(seen) | set(not_run) != set(order):
        raise RtlError(f"join_results: cases not run: {sorted(set(order) - set(seen) - set(not_run))}")
    ranked = sorted(range(len(checks)), key=lambda index: (order[checks[index]["case"]], index))
    found = [case for part in parts for case in part["cases"]]
    joined = {"complete": True, "cases": sorted(found, key=lambda case: order[case["name"]]),
              "checks": [checks[index] for index in ranked]}
    if stopped:
        joined["stopped"] = sorted(stopped, key=order.get)
        joined["not_run"] = sorted(not_run, key=order.get)
    return joined


def run_byte(cases, folder, rtl_dir=None, workers=None, stop_after_failure=False):
    """The byte's cases on tb_byte in byte_workers() Icarus runs side by side (folder/byte, folder/byte_2, ...; each
    case resets the byte and takes its own seeds, the bench's and tb_byte's, so that no random draw of a case depends
    on the run that holds it; design note "Logic bench: a case's draws depended on the cases before it", which
    also gives the six printed strobe offsets that still differ by 0.1 ps between two and three runs), joined in
    the cases' order (join_results). stop_after_failure: each run ends after its first failing case (run_cases)."""
    import concurrent.futures
    folder = pathlib.Path(folder)
    parts = split_cases(cases, workers or byte_workers())
    folders = [folder / ("byte" if index == 0 else f"byte_{index + 1}") for index in range(len(parts))]
    with concurrent.futures.ThreadPoolExecutor(len(parts)) as pool:
        runs = [pool.submit(run_cases, part, where, rtl_dir, stop_after_failure=stop_after_failure)
                for part, where in zip(parts, folders)]
        return join_results(cases, [run.result() for run in runs])


def half_rate(folder, model_json):
    """The logic bench at half rate (the half-speed mode, `make logic-half`): the full case (reset -> ZQ -> training
    -> framing -> mission, short training points) on a model built at 600 Mb/s (ospod.halfspeed writes it under
    build/half-speed/CORNER/model/model.json), every clock of tb_byte twice as slow (the DRAM's strobe too: tCK is
    tb_byte's HALF_PS, the gate's fine steps an eighth of its clk300 period). Returns the bench's results (dict with 'cases' and 'checks')."""
    from .model import Model, ModelError
    path = pathlib.Path(model_json)
    try:
        model = Model.load(path)
    except (OSError, ModelError) as error:
        raise RtlError(f"{path}: {error}") from None
    if not math.isclose(model.ui_s, 2 / 1.2e9, rel_tol=1e-3):
        raise RtlError(f"{path}: the model's UI is {model.ui_s * 1e12:.1f} ps, not the half rate's 1666.7 ps")
    name = f"half_rate_{model.corner}"
    case = {"name": name, "kind": "full", "model": str(path.resolve()), "settings": dict(QUICK_SETTINGS)}
    return run_cases([case], folder, clock_scale=2)


LINT_TOP = "ospod_byte"


def lint(rtl_dir=None, top=LINT_TOP):
    """Verilator's lint of the RTL with every warning on: `verilator --lint-only -Wall --top-module TOP` on rtl/*.sv
    (RTL_FILES, in their order). Returns Verilator's output; raises RtlError when verilator is not on PATH, a file
    is missing, or it reports any warning or error (its exit code is not 0)."""
    rtl_dir = pathlib.Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    tool = shutil.which("verilator")
    if tool is None:
        raise RtlError("verilator is not on PATH: the RTL's lint cannot run")
    sources = [rtl_dir / name for name in RTL_FILES]
    missing = [str(p) for p in sources if not p.is_file()]
    if missing:
        raise RtlError(f"missing HDL source {', '.join(missing)}")
    import subprocess
    done = subprocess.run([tool, "--lint-only", "-Wall", "--top-module", top, *map(str, sources)],
                          capture_output=True, text=True, cwd=rtl_dir)
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise RtlError(f"verilator --lint-only -Wall reports on {rtl_dir} (exit {done.returncode}):\n{text}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("bench", help="the self-checking logic bench (sign-off bench `logic`)")
    b.add_argument("--folder", default=None, help="work folder (default $SIGNOFF_DIR or build/rtl/bench)")
    b.add_argument("--corner", default=None,
                   help="the corner whose models the bench takes (default $SIGNOFF_CORNER; without either, every model)")
    b.add_argument("--all", action="store_true",
                   help="run every case even after a failing one (by default each Icarus run stops at its first)")
    sub.add_parser("lint", help="verilator --lint-only -Wall on rtl/ (make lint): clean or exit 1")
    h = sub.add_parser("half", help="the full case at half rate on a half-speed model (make logic-half)")
    h.add_argument("model", help="a model built at 600 Mb/s (build/half-speed/CORNER/model/model.json)")
    h.add_argument("--folder", default=str(ROOT / "build" / "rtl" / "half"))
    f = sub.add_parser("find", help="find_codes on one model")
    f.add_argument("model")
    f.add_argument("--folder", default=str(ROOT / "build" / "rtl" / "find"))
    f.add_argument("--phase-ps", type=float, default=None,
                   help="the strobe's phase for the phase detector (ps; default ospod.model.DLYCAL_PHASE_S)")
    args = parser.parse_args(argv)
    if args.command == "lint":
        lint()
        print(f"verilator --lint-only -Wall: rtl/ ({len(RTL_FILES)} files, top {LINT_TOP}) is clean")
        return 0
    if args.command == "half":
        results = half_rate(args.folder, args.model)
        for check in results["checks"]:
            print(f"# {'ok  ' if check['ok'] else 'FAIL'} {check['case']}: {check['name']}: {check['detail']}")
        failed = [c["name"] for c in results["checks"] if not c["ok"]]
        print(f"# {len(results['checks'])} checks at half rate, {len(failed)} failed: {', '.join(failed) or 'none'}")
        print(f"failures = {len(failed)}")
        print(f"checks = {len(results['checks'])}")
        return 0
    if args.command == "find":
        phase = None if args.phase_ps is None else args.phase_ps * 1e-12
        print(json.dumps(find_codes(args.model, args.folder, phase), indent=1))
        return 0
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "bench")
    started = time.monotonic()
    corner = args.corner or os.environ.get("SIGNOFF_CORNER") or None
    failures, checks, results = bench(folder, corner=corner, run_all=args.all)
    for check in results["checks"]:
        status = "ok  " if check["ok"] else ("MISS" if check.get("miss") else "FAIL")
        detail = str(check["detail"]).replace("=", ":")       # only the two figures below carry ' = '
        print(f"# {status} {check['case']}: {check['name']}: {detail}")
    print(f"# {len(results['cases'])} cases ({'the models of corner ' + corner if corner else 'every model'}), "
          f"{time.monotonic() - started:.0f} s")
    for check in results["misses"]:
        print(f"# listed miss (a design limit, not a failure of the logic): {check['case']}: {check['name']}")
    if results.get("stopped"):
        print(f"# stopped after a failing case ({', '.join(results['stopped'])}): {len(results['not_run'])} cases "
              f"not run ({', '.join(results['not_run']) or 'none'}); --all runs them")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"misses = {len(results['misses'])}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RtlError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
