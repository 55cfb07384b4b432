"""The ZQ replica (zq_replica) at the corner in force: its legs' tables, its comparator's thresholds in both
SWAP states and its settling, for the model; and the replica's own bench (`make zq`).

    from ospod.char import zq
    zq.measure(folder)  -> {"rzq_ohm", "pd_ohm": [16], "pu_ohm": [16], "cmp_offset_v", "cmp_offset_swap_v",
                            "settle_s", "pdcal", "pucal", ...}
    zq.chopped(cmp)     -> the code that the logic's chopped search ends at, for answers cmp(code, swap)

The bench (docs/interfaces.md): the board's 240 ohm from a source SRC at VDDQ to the ZQ pin, the pin's pad_esd,
and zq_replica on the pad's core side (its port ZQ). EN high (a calibration), CLK low unless a decision is asked.

- pd_ohm[c]: PHASE 0, PDCAL = c: the pull-down replica XPDZ at its balance point, V(ZQ) / I with I the bench
  resistor's current (DC). rzq_ohm: what the comparator's node sees towards VDDQ, (VDDQ - V(ZQ)) / I at the
  code nearest the balance: the bench 240 ohm and the pad's metal (the model's V(ZQ) = VDDQ Rpd / (Rpd + Rzq)).
- cmp_offset_v, cmp_offset_swap_v: where the comparator's decision flips with SWAP = 0 and SWAP = 1, as an offset
  of V(ZQ) from VDDQ/2 in the sense of PHASE 0: CMP = 1 (code up) when V(ZQ) - VDDQ/2 > offset. Each is the
  reference's built-in offset (VL below VDDQ/2) plus the comparator's own, which changes sign with SWAP. Found
  by a binary search of the bench source (the replica at the code nearest the balance): each trial is a short
  transient from the settled operating point with one CLK edge, as the logic's tries are; the search starts
  from a bracket about VDDQ on the source where CMP must read 0 and 1 and halves it (THRESHOLD_SEARCHES: a narrow
  bracket first, a wide one where the comparator turns outside it, else no figure).
- tap_shift_v: VDDQ - V(VH) - V(VL) (DC, the ladder's taps): how far PHASE 1's thresholds lie from PHASE 0's in
  PHASE 1's sense, CMP = 1 when VDDQ/2 - V(M) > offset + tap_shift_v (the inputs are exchanged there, so the
  comparator's own part keeps its sense, and the reference's part is VDDQ/2 - VH instead of VL - VDDQ/2; checked
  at every code by the replica's own bench, not assumed).
- pdcal: the chopped search on those answers (PHASE 0, the DC node against each SWAP state's threshold).
- pu_ohm[c]: PHASE 1, PDCAL = pdcal, PUCAL = c: the pull-up replica seen at the comparator,
  pd_ohm[pdcal] x (VDDQ - V(M)) / V(M) (DC), so that the model's V(M) = VDDQ Rpd / (Rpd + Rpu) gives back the
  node the comparator saw. pucal: the chopped search on those.
- cmp_sigma_v: the comparator's own offset sigma, from a short fixed-seed mismatch run of zq_cmp alone at the
  corner in force: CMP_SAMPLES comparators in one deck (each instance its own draw of the kit's mismatch, seed
  CMP_SEED), INN at VDDQ/2, each its own binary search of INP - INN over -/+ CMP_BRACKET_V (CMP_TRIALS halvings);
  the sample standard deviation of their turns. The model uses it for the logic bench's offset cases.
- settle_s: the longest time, after EN's rise (the ladder starts from off), a PHASE change and the largest code
  steps (0 to 15 and back) of each phase, until the comparator's inputs (INP - INN) stay within SETTLE_V of
  their value before the next event (one transient); a settling that takes more than SETTLE_WITHIN of the time
  to the next event gives no figure.

Every run goes through ospod.char.run_deck (sign-off's header and netlist under signoff). Any failed
simulation, missing value or non-physical result raises (spice.SimulationError or ZqError).
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from .. import measure as meas
from .. import spice
from . import run_deck
from .legs import CODES, LegsError, search
from .legs import _ohms as legs_ohms, _values as legs_values

RZQ_OHM = 240.0                     # the board's precision resistor on ZQ (a bench element)
CELLS = ["pod_leg_pd", "pod_leg_pu", "pad_esd", "zq_replica", "zq_cmp"]
SWAPS = (0, 1)
# the source's bracket about VDDQ and its halvings: first -/+ 0.06 VDDQ (the node about -/+ 35 mV about VDDQ/2,
# beyond the reference's 0.0085 VDDQ and the comparator's 3 sigma), 11 halvings (0.07 mV on the source, 0.03 mV at
# the node); where the comparator turns outside it, once more over -/+ 0.2 VDDQ with 13 halvings
THRESHOLD_SEARCHES = ((0.06, 11), (0.2, 13))
THRESHOLD_BRACKET = THRESHOLD_SEARCHES[-1][0]
TRIAL_STOP_S = 2.9e-9               # one trial: CLK rises at TRIAL_CLK_S, CMP read at the end, after CLK's fall
TRIAL_CLK_S = 0.1e-9
# CLK high 2.3 ns: the slowest clear decision, at slow, reaches CMP about 1 ns after the rise, and a try near the
# threshold (the searches end 0.03 mV from it) takes longer: with 1.15 ns, 16-comparator runs at ss 1.14-1.20 V, fs
# and sf 1.14 V read CMP between 0 and 1 (design note "zq: the comparator's slow decisions near its threshold")
TRIAL_HIGH_S = 2.3e-9
UNDECIDED = (0.2, 0.8)              # CMP between these fractions of VDD at the read: no decision, no figure
SETTLE_V = 0.5e-3                   # settled: within 0.5 mV (about 0.4 ohm of replica resistance)
# EN (the ladder from off: about 100 ns to 0.5 mV at ss 1.14 V 0 degC), PD 0->15, 15->0, PHASE, PU 0->15, 15->0
# (a code step about 50 ns there: the transmission gates at mid-rail are weak at ss, cold, on 1.14 V)
SETTLE_EVENTS_S = (5e-9, 305e-9, 405e-9, 505e-9, 605e-9, 705e-9)
SETTLE_STOP_S = 805e-9
SETTLE_MAX_STEP_S = 1e-9           # the largest time step: the settling is of 2 to 15 ns time constants
SETTLE_WITHIN = 0.8                 # settled inside this share of the time to the next event, or no figure
CMP_SAMPLES = 16                    # comparators in the mismatch deck
CMP_SEED = 1
CMP_BRACKET_V = 0.03                # -/+ 30 mV: six of the comparator's sigmas
CMP_TRIALS = 9                      # 60 mV / 2^9 = 0.12 mV
CMP_TRIAL_STOP_S = TRIAL_STOP_S     # the comparator alone: the same try as the replica's (CLK from clock())
# gear: trapezoidal integration stalled at a comparator decision (slow); klu: three times faster than the default
# sparse solver on the replica's extraction with its 1670 wire resistors (the replica holds no HBT, which KLU's
# operating point can fail on)
TRAN_OPTIONS = ".options method=gear maxord=2 noinit klu"


class ZqError(LegsError):
    """A replica figure could not be measured."""


def bits(code):
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code < CODES:
        raise ZqError(f"a code is an integer 0..15, got {code!r}")
    return [(int(code) >> i) & 1 for i in range(4)]


def chopped(cmp):
    """The code that ospod_zq_cal's chopped search ends at: the four-try search (legs.search) once with SWAP = 0
    and once with SWAP = 1, then the code between, (cA + cB + 1) // 2, an order at 0 or 15 included as the logic
    keeps it. cmp(code, swap) -> 0/1. Returns (code, cA, cB). It judges nothing: whether the logic fails the side
    (its code between at 0 or 15, or its orders more than 8 codes apart) is ospod.model.zq_side's rule."""
    ca = search(lambda c: cmp(c, 0))
    cb = search(lambda c: cmp(c, 1))
    return (ca + cb + 1) // 2, ca, cb


# ---------------------------------------------------------------- deck pieces


def front(pad=True):
    """The bench in front of the replica: supplies, the source SRC (VDDQ unless a search moves it), the board's
    240 ohm to the pin ZQ, and the pin's pad_esd (its PAD is ZQ, which the replica takes; its receivers' branch
    ZQRX is left unconnected, as on the chip); without the pad (pad=False), the board's resistor on ZQ alone."""
    lines = [TRAN_OPTIONS, "VDD VDD 0 {vdd}", "VDDQ VDDQ 0 {vddq}", "VHI HI 0 {vdd}", "VLO LO 0 0",
             "VSRC SRC 0 {vddq}", f"RZQ ZQ SRC {RZQ_OHM}   ; the board's precision resistor (bench element)"]
    if pad:
        lines.append("XPAD ZQ ZQRX VDDQ 0 pad_esd")
    return lines + [".csparam vq={vddq}", ".csparam vg={vdd}"]


def replica(pd_nodes, pu_nodes, phase, swap, en="HI", clk="LO"):
    """The zq_replica instance XZQ (ports ZQ ZM PUCAL0..3 PDCAL0..3 PHASE SWAP EN CLK CMP VDD VDDQ VSS)."""
    return f"XZQ ZQ ZM {' '.join(pu_nodes)} {' '.join(pd_nodes)} {phase} {swap} {en} {clk} CMP VDD VDDQ 0 zq_replica"


def fixed(code):
    return ["HI" if b else "LO" for b in bits(code)]


def dc_body(phase, pdcal=0):
    """DC of the replica at every code of the side under calibration (PHASE 0: PDCAL swept; PHASE 1: PDCAL
    fixed, PUCAL swept), CLK low; prints V(ZQ), V(M), V(ZQ) again (once the pin PIN, now one net with ZQ) and the bench resistor's current at each
    code."""
    lines = front() + [f"VS{i} S{i} 0 0" for i in range(4)]
    swept = [f"S{i}" for i in range(4)]
    if phase == 0:
        lines.append(replica(swept, ["LO"] * 4, "LO", "LO"))
    else:
        lines.append(replica(fixed(pdcal), swept, "HI", "LO"))
    lines.append(".control")
    for code in range(CODES):
        lines += [f"alter VS{i} dc = {b}*vg" for i, b in enumerate(bits(code))]
        lines += ["op", f"let vz_{code} = v(zq)", f"let vm_{code} = v(zm)", f"let vp_{code} = v(zq)",
                  f"let ir_{code} = -i(vsrc)", f"print vz_{code} vm_{code} vp_{code} ir_{code}"]
        lines += [] if code == CODES - 1 else ["destroy all"]
    lines += ["let vh = v(xzq.vh)", "let vl = v(xzq.vl)", "print vh vl", "print vq", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_decided(log):
    """Raise ZqError where a try's CMP was neither 0 nor 1 at its read (a 'zqundecided' line)."""
    match = re.search(r"^zqundecided\s+(\S+)", log, re.M)
    if match:
        raise ZqError(f"a try's CMP read {match[1]} V, neither 0 nor 1 ({UNDECIDED[0]:g} to {UNDECIDED[1]:g} VDD): "
                      "the comparator had not decided by the read")


def trial_lines(indent=""):
    """One try of the comparator: a short transient from the settled operating point with one CLK edge; the
    decision is left in the shell variable `d` (1 = CMP high), the node's voltage at the try in the vector `vzt`
    of the constant plot (each trial's plot is destroyed, so the search's state lives there and in shell variables)."""
    lo, hi = UNDECIDED
    return [f"{indent}tran 20p {TRIAL_STOP_S:.6g}",
            f"{indent}let cmpv = v(cmp)[length(v(cmp)) - 1]",
            f"{indent}if cmpv > {lo}*vg",
            f"{indent}  if cmpv < {hi}*vg",
            f"{indent}    echo zqundecided $&cmpv",
            f"{indent}  end",
            f"{indent}end",
            f"{indent}if cmpv > vg/2",
            f"{indent}  set d = 1",
            f"{indent}else",
            f"{indent}  set d = 0",
            f"{indent}end",
            f"{indent}let vzt = v(zq)[0]",
            f"{indent}set vzs = \"$&vzt\"",
            f"{indent}destroy all",
            f"{indent}let vzt = $vzs"]


def clock():
    """CLK for the tries: one rise at TRIAL_CLK_S, high for TRIAL_HIGH_S, then low again (precharge: the
    decision is held by the latch, as between the logic's tries), read at TRIAL_STOP_S."""
    return f"VCLK CLK 0 PULSE(0 {{vdd}} {TRIAL_CLK_S:.6g} 50p 50p {TRIAL_HIGH_S:.6g} 1u)"


def threshold_body(code, bracket=THRESHOLD_SEARCHES[0][0], trials=THRESHOLD_SEARCHES[0][1]):
    """PHASE 0 at PDCAL = code: for each SWAP state, the binary search of the bench source for the comparator's
    turn. Prints 'zqth SWAP VZLO VZHI' (the node's voltage at the last trials that read 0 and 1) or
    'zqth SWAP noturn CODE' (1: CMP high at the bracket's low end, 2: low at its high end, 3: both)."""
    lines = front() + ["VSW SW 0 0", clock(), replica(fixed(code), ["LO"] * 4, "LO", "SW", clk="CLK"), ".control"]
    for swap in SWAPS:
        lines += [f"alter vsw dc = {swap}*vg",
                  f"let lo = vq*{1 - bracket}", f"let hi = vq*{1 + bracket}", "let bad = 0",
                  "alter vsrc dc = $&lo"] + trial_lines() + [
                  "let vzlo = vzt", "if $d > 0.5", "  let bad = 1", "end",
                  "alter vsrc dc = $&hi"] + trial_lines() + [
                  "let vzhi = vzt", "if $d < 0.5", "  let bad = bad + 2", "end",
                  "if bad > 0", f"  echo zqth {swap} noturn $&bad", "else",
                  "  let trial = 0", f"  dowhile trial < {trials}", "    let mid = (lo + hi)/2",
                  "    alter vsrc dc = $&mid"] + trial_lines("    ") + [
                  "    if $d > 0.5", "      let hi = mid", "      let vzhi = vzt", "    else", "      let lo = mid",
                  "      let vzlo = vzt", "    end", "    let trial = trial + 1", "  end",
                  f"  echo zqth {swap} $&vzlo $&vzhi", "end"]
    lines += ["alter vsrc dc = $&vq", "print vq", ".endc", ".end"]
    return "\n".join(lines) + "\n"


THRESHOLD_LINE = re.compile(r"^zqth\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


class NoTurn(ZqError):
    """The comparator did not turn inside the threshold search's bracket."""


def parse_thresholds(log, vq, bracket=THRESHOLD_BRACKET):
    """{swap: offset (V) of V(ZQ) from VDDQ/2 at the turn} from 'zqth' lines, one for each SWAP state. Raises
    NoTurn where the comparator did not turn inside the bracket, ZqError for anything else."""
    check_decided(log)
    found = {}
    for match in THRESHOLD_LINE.finditer(log):
        try:
            swap = int(match[1])
        except ValueError:
            raise ZqError(f"a garbled threshold line: {match[0]!r}") from None
        if swap not in SWAPS or swap in found:
            raise ZqError(f"threshold line for SWAP {match[1]} unexpected or repeated")
        if match[2] == "noturn":
            raise NoTurn(f"SWAP {swap}: the comparator does not turn inside -/+ {bracket} VDDQ of the "
                         f"bench source (code {match[3]}: 1 CMP high at the low end, 2 low at the high end)")
        try:
            lo, hi = float(match[2]), float(match[3])
        except ValueError:
            raise ZqError(f"a garbled threshold line: {match[0]!r}") from None
        if not (math.isfinite(lo) and math.isfinite(hi)) or not 0 < lo <= hi < vq or hi - lo > 1e-3:
            raise ZqError(f"SWAP {swap}: the threshold's bracket {lo!r} .. {hi!r} V is not a turn of the node")
        found[swap] = 0.5 * (lo + hi) - vq / 2
    missing = [swap for swap in SWAPS if swap not in found]
    if missing:
        raise ZqError(f"no threshold printed for SWAP {missing}")
    return found


def settle_body(pdcal):
    """Transient: EN rises at the first event (PHASE 0, PDCAL 0), PDCAL 0 -> 15 -> 0, then PHASE 1 with PDCAL =
    pdcal, PUCAL 0 -> 15 -> 0 (SWAP 0, CLK low): the comparator's inputs after each event."""
    t = SETTLE_EVENTS_S
    edge = 100e-12

    def pwl(events):               # [(time, level 0/1)] from level 0 at t = 0
        points, level = ["0 0"], 0
        for when, new in events:
            points += [f"{when:.6g} {{{level}*vdd}}", f"{when + edge:.6g} {{{new}*vdd}}"]
            level = new
        return "PWL(" + " ".join(points) + ")"

    lines = front() + [f"VEN EN 0 {pwl([(t[0], 1)])}", f"VPH PH 0 {pwl([(t[3], 1)])}"]
    for i, b in enumerate(bits(pdcal)):
        lines.append(f"VPD{i} PD{i} 0 {pwl([(t[1], 1), (t[2], 0), (t[3], b)])}")
        lines.append(f"VPU{i} PU{i} 0 {pwl([(t[4], 1), (t[5], 0)])}")
    lines.append(replica([f"PD{i}" for i in range(4)], [f"PU{i}" for i in range(4)], "PH", "LO", en="EN"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 20p {SETTLE_STOP_S:.6g} 0 {SETTLE_MAX_STEP_S:.6g}",
              "wrdata zq_settle.dat v(xzq.inp) v(xzq.inn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settle_time(wave, events=SETTLE_EVENTS_S, stop=SETTLE_STOP_S, tol=SETTLE_V):
    """The longest time from an event until INP - INN stays within tol of its value just before the next event
    (or the end). Raises ZqError where it has not settled by then."""
    t = np.asarray(wave["time"])
    v = np.asarray(wave["v(xzq.inp)"]) - np.asarray(wave["v(xzq.inn)"])
    worst = 0.0
    for k, start in enumerate(events):
        end = events[k + 1] if k + 1 < len(events) else stop
        final = meas.sample(t, v, end - 50e-12)
        inside = (t >= start) & (t <= end - 50e-12)
        tt, vv = t[inside], v[inside]
        if len(tt) < 2:
            raise ZqError("the settling waveform has too few points after an event")
        off = np.nonzero(np.abs(vv - final) > tol)[0]
        settled = start if not len(off) else tt[min(off[-1] + 1, len(tt) - 1)]
        if settled - start > SETTLE_WITHIN * (end - start):
            raise ZqError(f"the comparator's inputs had not settled within {SETTLE_WITHIN:g} of the "
                          f"{end - start:.3g} s after the event at {start:.3g} s")
        worst = max(worst, settled - start)
    return worst


def cmp_body(count=CMP_SAMPLES, bracket=CMP_BRACKET_V, trials=CMP_TRIALS):
    """count zq_cmp instances (each its own mismatch draw), INN at VDDQ/2, each with its own INP source; every
    trial one short transient for all (a CLK edge from the precharged operating point); each comparator's binary
    search of INP - INN. Prints 'zqcmp_offset_K = V' or 'zqcmp K: no turn (CODE)'."""
    lines = ["VDD VDD 0 {vdd}", "VINN INN 0 {0.5*vddq}", clock(), ".csparam vcm={0.5*vddq}", ".csparam vg={vdd}"]
    for k in range(count):
        lines += [f"VINP{k} INP{k} 0 {{0.5*vddq}}", f"XC{k} INP{k} INN CLK Q{k} QB{k} VDD 0 zq_cmp"]
    lines.append(".control")
    for k in range(count):
        lines += [f"let lo{k} = {-bracket}", f"let hi{k} = {bracket}", f"let bad{k} = 0"]

    def trial(at):
        out = []
        for k in range(count):
            out += [f"let vp = vcm + {at.format(k=k)}", f"alter vinp{k} dc = $&vp"]
        out.append(f"tran 20p {CMP_TRIAL_STOP_S:.6g}")
        for k in range(count):
            out += [f"if v(q{k})[length(v(q{k})) - 1] > vg/2", f"  set d{k} = 1", "else", f"  set d{k} = 0", "end",
                    f"let qv = v(q{k})[length(v(q{k})) - 1]", f"if qv > {UNDECIDED[0]}*vg", f"  if qv < {UNDECIDED[1]}*vg",
                    f"    echo zqundecided $&qv", "  end", "end"]
        out.append("destroy all")
        return out

    lines += trial("lo{k}") + [line for k in range(count) for line in (f"if $d{k} > 0.5", f"  let bad{k} = 1", "end")]
    lines += trial("hi{k}") + [line for k in range(count) for line in (f"if $d{k} < 0.5", f"  let bad{k} = bad{k} + 2", "end")]
    lines += ["let trial = 0", f"dowhile trial < {trials}"] + ["  " + line for line in trial("(lo{k} + hi{k})/2")]
    for k in range(count):
        lines += [f"  if $d{k} > 0.5", f"    let hi{k} = (lo{k} + hi{k})/2", "  else", f"    let lo{k} = (lo{k} + hi{k})/2", "  end"]
    lines += ["  let trial = trial + 1", "end"]
    for k in range(count):
        lines += [f"if bad{k} > 0", f"  echo zqcmp {k}: no turn ($&bad{k})", "else", f"  let off = (lo{k} + hi{k})/2",
                  f"  echo zqcmp_offset_{k} = $&off", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_cmp_offsets(log, count=CMP_SAMPLES):
    """[offset (V) of comparators 0..count-1] from 'zqcmp_offset_K = V' lines; a comparator with no turn, a
    missing, repeated or garbled line raises ZqError."""
    check_decided(log)
    found = {}
    for line in log.splitlines():
        if line.startswith("zqcmp ") and "no turn" in line:
            raise ZqError(f"comparator mismatch run: {line.strip()}")
        if not line.startswith("zqcmp_offset_"):
            continue
        match = re.fullmatch(r"zqcmp_offset_(\d+) = (\S+)\s*", line)
        try:
            k, value = int(match[1]), float(match[2])
        except (TypeError, ValueError):
            raise ZqError(f"comparator mismatch run: a garbled line {line!r}") from None
        if k in found or not 0 <= k < count or not math.isfinite(value) or abs(value) > CMP_BRACKET_V:
            raise ZqError(f"comparator mismatch run: {line!r} repeated, out of range or not a turn")
        found[k] = value
    if sorted(found) != list(range(count)):
        raise ZqError(f"comparator mismatch run: {count - len(found)} of {count} comparators missing")
    return [found[k] for k in range(count)]


def cmp_sigma(folder):
    """The comparator's own offset sigma (V) and its offsets, from the short mismatch run (module docstring)."""
    log = run_deck(pathlib.Path(folder) / "zq_cmp_mismatch", "zq_cmp_mismatch", cmp_body(), ["zq_cmp"],
                   mismatch_seed=CMP_SEED)
    offsets = np.asarray(parse_cmp_offsets(log))
    return float(offsets.std(ddof=1)), offsets.tolist()


# ---------------------------------------------------------------- the measurement


def _values(log, names):
    return legs_values(log, names, ZqError)


def _ohms(values, what):
    return legs_ohms(values, what, ZqError)


def dc(folder, phase, pdcal=0):
    name = f"zq_dc{phase}"
    log = run_deck(pathlib.Path(folder) / name, name, dc_body(phase, pdcal), CELLS)
    names = [f"{kind}_{code}" for code in range(CODES) for kind in ("vz", "vm", "vp", "ir")] + ["vq", "vh", "vl"]
    return _values(log, names)


def thresholds(folder, code, vq):
    """Both SWAP states' thresholds: the narrow search first, the wide one where the comparator turns outside it."""
    for k, (bracket, trials) in enumerate(THRESHOLD_SEARCHES):
        name = f"zq_threshold{k}"
        log = run_deck(pathlib.Path(folder) / name, name, threshold_body(code, bracket, trials), CELLS)
        try:
            return parse_thresholds(log, vq, bracket)
        except NoTurn:
            if k == len(THRESHOLD_SEARCHES) - 1:
                raise


def settle(folder, pdcal):
    folder = pathlib.Path(folder) / "zq_settle"
    run_deck(folder, "zq_settle", settle_body(pdcal), CELLS)
    wave = meas.read_wrdata(folder / "zq_settle.dat", ["v(xzq.inp)", "v(xzq.inn)"])
    return settle_time(wave)


def answers(vz, vq, offsets):
    """cmp(code, swap) of PHASE 0 on the DC node voltages vz and the thresholds {swap: offset}."""
    return lambda c, s: int(vz[c] - vq / 2 > offsets[s])


def measure(folder):
    """The ZQ replica at the corner in force (see the module's docstring)."""
    folder = pathlib.Path(folder)
    dc0 = dc(folder, 0)
    vq = dc0["vq"]
    vz = [dc0[f"vz_{c}"] for c in range(CODES)]
    current = [dc0[f"ir_{c}"] for c in range(CODES)]
    if min(current) <= 0:
        raise ZqError("no current through the bench 240 ohm at some PDCAL")
    pd = _ohms([vz[c] / current[c] for c in range(CODES)], "pull-down replica")
    balance = min(range(CODES), key=lambda c: abs(vz[c] - vq / 2))
    rzq = (vq - vz[balance]) / current[balance]
    if not 200.0 < rzq < 300.0:
        raise ZqError(f"the pin's path to VDDQ measures {rzq!r} ohm, not the bench 240 ohm and a pad")
    offsets = thresholds(folder, balance, vq)
    vh, vl = dc0["vh"], dc0["vl"]
    if not vl < vq / 2 < vh:
        raise ZqError(f"the reference taps VL {vl!r} V and VH {vh!r} V do not straddle VDDQ/2")
    shift = vq - vh - vl
    pdcal, pd_a, pd_b = chopped(answers(vz, vq, offsets))
    dc1 = dc(folder, 1, pdcal)
    vm = [dc1[f"vm_{c}"] for c in range(CODES)]
    if not all(0 < v < vq for v in vm):
        raise ZqError(f"V(M) outside 0..VDDQ in PHASE 1: {vm}")
    pu = _ohms([pd[pdcal] * (vq - v) / v for v in vm], "pull-up replica")
    pucal, pu_a, pu_b = chopped(lambda c, s: int(vq / 2 - vm[c] > offsets[s] + shift))
    sigma, samples = cmp_sigma(folder)
    return {"rzq_ohm": float(rzq), "pd_ohm": pd, "pu_ohm": pu, "cmp_offset_v": float(offsets[0]),
            "cmp_offset_swap_v": float(offsets[1]), "tap_shift_v": float(shift), "vh_v": float(vh), "vl_v": float(vl),
            "cmp_sigma_v": sigma, "cmp_offsets_v": samples,
            "settle_s": float(settle(folder, pdcal)),
            "pdcal": pdcal, "pucal": pucal, "swap_codes": {"pd": [pd_a, pd_b], "pu": [pu_a, pu_b]},
            "vz_v": vz, "vm_v": vm, "vddq": vq}


# ---------------------------------------------------------------- the replica's own bench (make zq)


def decisions_body(pdcal):
    """The comparator's answer at every code of both phases in both SWAP states: each a try (a short transient
    from the settled operating point, one CLK edge), as the logic's are. PHASE 1 at PDCAL = pdcal. Prints
    'zqd PHASE SWAP CODE D'."""
    lines = front() + ["VSW SW 0 0", "VPH PH 0 0", clock()]
    lines += [f"VPD{i} PD{i} 0 0" for i in range(4)] + [f"VPU{i} PU{i} 0 0" for i in range(4)]
    lines += [replica([f"PD{i}" for i in range(4)], [f"PU{i}" for i in range(4)], "PH", "SW", clk="CLK"), ".control"]
    for phase in (0, 1):
        lines.append(f"alter vph dc = {phase}*vg")
        if phase:
            lines += [f"alter vpd{i} dc = {b}*vg" for i, b in enumerate(bits(pdcal))]
        for swap in SWAPS:
            lines.append(f"alter vsw dc = {swap}*vg")
            for code in range(CODES):
                side = "vpu" if phase else "vpd"
                lines += [f"alter {side}{i} dc = {b}*vg" for i, b in enumerate(bits(code))]
                lines += trial_lines() + [f"echo zqd {phase} {swap} {code} $d"]
            lines += [f"alter {'vpu' if phase else 'vpd'}{i} dc = 0" for i in range(4)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


DECISION_LINE = re.compile(r"^zqd\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def parse_decisions(log):
    """{(phase, swap): [answer at codes 0..15]} from 'zqd' lines; every answer exactly once."""
    check_decided(log)
    found = {}
    for match in DECISION_LINE.finditer(log):
        try:
            phase, swap, code, answer = (int(match[i]) for i in range(1, 5))
        except ValueError:
            raise ZqError(f"a garbled decision line: {match[0]!r}") from None
        if phase not in (0, 1) or swap not in SWAPS or not 0 <= code < CODES or answer not in (0, 1):
            raise ZqError(f"a decision line out of range: {match[0]!r}")
        row = found.setdefault((phase, swap), [None] * CODES)
        if row[code] is not None:
            raise ZqError(f"decision PHASE {phase} SWAP {swap} code {code} printed twice")
        row[code] = answer
    for phase in (0, 1):
        for swap in SWAPS:
            row = found.get((phase, swap))
            if row is None or None in row:
                raise ZqError(f"decisions missing for PHASE {phase} SWAP {swap}")
    return found


def flip_report(z, decided):
    """Lines and a count of the codes where a transient decision disagrees with the DC node against the
    measured threshold of its SWAP state (PHASE 0: V(ZQ) - VDDQ/2 > offset; PHASE 1: VDDQ/2 - V(M) > offset +
    tap_shift_v).
    Returns (lines, failures)."""
    vq = z["vddq"]
    offsets = {0: z["cmp_offset_v"], 1: z["cmp_offset_swap_v"]}
    lines, failures = [], 0
    for phase, side, nodes in ((0, "pd", z["vz_v"]), (1, "pu", z["vm_v"])):
        for swap in SWAPS:
            sign = 1 if phase == 0 else -1
            threshold = offsets[swap] + (z["tap_shift_v"] if phase else 0.0)
            expect = [int(sign * (v - vq / 2) > threshold) for v in nodes]
            got = decided[(phase, swap)]
            wrong = [c for c in range(CODES) if expect[c] != got[c]]
            failures += len(wrong)
            lines.append(f"{side} SWAP {swap}: threshold {threshold * 1e3:+.2f} mV; CMP = 1 at codes "
                         f"{[c for c in range(CODES) if got[c]]}; search ends at {search(lambda c: got[c])}; "
                         f"wrong against the DC node at codes {wrong}")
        code, ca, cb = chopped(lambda c, s: decided[(phase, s)][c])
        ohms = z[f"{side}_ohm"]
        lines.append(f"zq_{side}_code = {code}")
        lines.append(f"zq_{side}_ohm = {ohms[code]:.2f}")
        lines.append(f"{side}: the two orders end at {ca} and {cb}")
    lines.append(f"zq_flip_errors = {failures}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="zq_replica's own bench: its tables, thresholds and every decision")
    parser.add_argument("--out", default=None)
    parser.add_argument("--corner", help="a corner of the locked limits (by hand; under signoff the corner is sign-off's)")
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    folder = pathlib.Path(args.out or spice.ROOT / "build" / "zq" / spice.corner_name())
    try:
        z = measure(folder)
        log = run_deck(folder / "zq_decisions", "zq_decisions", decisions_body(z["pdcal"]), CELLS)
        decided = parse_decisions(log)
    except (ZqError, spice.SimulationError) as error:
        print(f"zq bench: {error}", file=sys.stderr)
        return 1
    for code in range(CODES):
        print(f"code {code:2d}: pd {z['pd_ohm'][code]:7.1f} ohm CMP {decided[(0, 0)][code]}{decided[(0, 1)][code]}   "
              f"pu {z['pu_ohm'][code]:7.1f} ohm CMP {decided[(1, 0)][code]}{decided[(1, 1)][code]}")
    print(f"rzq_ohm = {z['rzq_ohm']:.4f}")
    print(f"cmp_offset_v = {z['cmp_offset_v']:.6g}")
    print(f"cmp_offset_swap_v = {z['cmp_offset_swap_v']:.6g}")
    print(f"tap_shift_v = {z['tap_shift_v']:.6g}")
    print(f"settle_s = {z['settle_s']:.4g}")
    lines, failures = flip_report(z, decided)
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
