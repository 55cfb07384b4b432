"""Training's phase detector on transistors: the four flip-flops' bits at every delay code, and the half UI
that the logic's calibration reads from them, against the model's prediction.

    python -m ospod.char.dlycal [--corner tt] [--phase-ps 0] [--out build/dlycal/CORNER]     (make dlycal)

The bench is benches/dlycal_pd.sp (run through `ospod.char.run_deck` with `ospod.char.deck_body`, so that
under signoff dqs_dly and the kit cells come from sign-off's netlist): a 600 MHz strobe into dqs_dly, OUT
on the D pins of four sg13g2_dfrbpq_1 clocked by the quarter phases ck0, ck90, ck180, ck270. Its log has,
for each code C,

    dlycal code C pd0 B pd90 B pd180 B pd270 B
    dlycal out code C rise_ps R fall_ps F

(B = 0 or 1; -1 when a Q was not at a logic level, -2 when the bench's settling check failed, -3 when a Q
did not start from the state given; R and F are OUT's delay after IN in that bench, ps), and once
"dlycal clocks ck0_ps A ck90_ps B ck180_ps C ck270_ps D", each clock pin's delay after its sine's crossing
(ps). Each code's flip-flops start from the bits of the code below (as the logic's upward sweep leaves
them: the kit flip-flop's setup depends on the value it holds) and take one sample each.

The calibration's rule (rtl/ospod_train.sv, header; the same as ospod.rtl.dlycal), in one pass up the codes,
bit k = 0 .. 3 at each code: a change is a bit that differs from its value at the code below, of direction
its new value (0: OUT's rising edge crossed quarter k's sampling edge, 1: its falling edge); a change of the
same bit and direction as the last change of that direction, fewer than N/8 codes after it, is a bounce
(dropped, the first kept); otherwise, when the last change of that direction was at the quarter before
(k - 1 mod 4), the distance between the two codes is T/4 = half a UI, kept if within N/8 .. N/2 codes.
Every kept distance of both directions counts: with S their sum and n their count,

    H4 = floor((8 S + n) / (2 n)) = round(4 S / n)                    (quarter codes)
    H2 = floor((H4 + 1) / 2),   H = floor((H4 + 2) / 4)               (half codes, codes)

and none is a failure (H4 = H2 = H = 0).

The model's prediction (Model.dlycal_bits) needs the strobe's instants at OUT: it is the corner's model
case tests/cases/model_CORNER.json with its `dly` part replaced by the delay line's bench
(ospod.char.dly.measure, benches/dqsdly.sp) run here at the same corner, and its read.strobe_rise_s and
read.strobe_fall_s set to that bench's code-0 delays, so that its sampling instants are IN -> OUT delays
(the lane's strobe insertion before IN has no part in this bench). Model.dlycal_bits takes ck0's rising
edge as the reference of phase_s and the flip-flops' edges exactly k T/4 after it; the bench's clock pins
follow their sines by the two inverters' delay, so the model is asked at

    phase_s(model) = phase (bench: IN's rising edge after ck0's sine crossing) - d_ck0     (s)

with d_ck0 measured in the bench. What remains between the two is the flip-flops' own sampling instant
(about their setup time): one cell type with one clock shape, so the same for all four for one direction of
OUT's edge and one held value, but not the same for the two directions. It moves every change of one
direction by the same codes and cancels in H (same-direction distances). main() measures it from the bench's
own changes (sampling_brackets: where each flip-flop must take OUT for its bits to come out as they did;
common_instants: the span that all flip-flops of one direction share) and asks the model again with it put
in (model_changes_at).
"""

import dataclasses
import json
import math
import os
import pathlib
import re
import resource

from .. import spice
from . import ROOT, code_width, deck_body, run_deck

DECK = ROOT / "benches" / "dlycal_pd.sp"
CELLS = ["dqs_dly", "sg13g2_dfrbpq_1", "sg13g2_inv_2", "sg13g2_inv_4"]
QUARTERS = 4                       # pd0, pd90, pd180, pd270
NAMES = ("pd0", "pd90", "pd180", "pd270")
UI_S = 1 / 1.2e9                   # s
TCK_S = 2 * UI_S                   # the 600 MHz clock's and the strobe's period (s)
PS = 1e-12                         # s per ps
CASES = ROOT / "tests" / "cases"

_BIT = r"(\S+)"
LINE = re.compile(rf"^\s*dlycal code (\S+) pd0 {_BIT} pd90 {_BIT} pd180 {_BIT} pd270 {_BIT}\s*$")
OUT_LINE = re.compile(r"^\s*dlycal out code (\S+) rise_ps (\S+) fall_ps (\S+)\s*$")
CLOCK_LINE = re.compile(r"^\s*dlycal clocks ck0_ps (\S+) ck90_ps (\S+) ck180_ps (\S+) ck270_ps (\S+)\s*$")
BIT_MEANING = {-1: "a flip-flop's Q was not at a logic level at its reading instant",
               -2: "the bench's settling check failed (OUT's second rising edge came too late, or a measure failed)",
               -3: "a flip-flop's Q did not start at the bit of the code below that the bench gave it"}


class DlycalError(spice.SimulationError):
    """The phase detector's bench printed something that cannot be read, or nothing."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise DlycalError(f"dlycal: unreadable number {text!r} ({what})") from None
    if not math.isfinite(value):
        raise DlycalError(f"dlycal: {what} is {text}")
    return value


def _integer(text, what):
    value = _number(text, what)
    if value != int(value):
        raise DlycalError(f"dlycal: {what} is {text}, not an integer")
    return int(value)


def parse(log, width=None):
    """The bench's per-code bits, OUT delays and clock delays from its log.

    Returns {"codes": N, "bits": [(pd0, pd90, pd180, pd270) for code 0 .. N-1], "rise_s": [N], "fall_s": [N],
    "clock_s": [ck0, ck90, ck180, ck270]} (delays in s). N is the count of code lines, which must be a power
    of two (2**width when width is given), each code 0 .. N-1 once, each with its "out" line. Raises
    DlycalError on a missing, repeated or garbled line (any line starting "dlycal" that is not one of the
    three forms), a bit that is not 0 or 1 (the bench's -1 and -2 are named), a delay that is not positive,
    and a clock line missing, repeated or not positive."""
    bits, out, clocks = {}, {}, []
    for number, raw in enumerate(log.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("dlycal"):
            continue
        if m := LINE.match(line):
            code = _integer(m[1], f"code on line {number}")
            if code in bits:
                raise DlycalError(f"dlycal: code {code} printed twice")
            row = tuple(_integer(m[2 + k], f"code {code} {NAMES[k]}") for k in range(QUARTERS))
            for k, b in enumerate(row):
                if b not in (0, 1):
                    reason = BIT_MEANING.get(b, "not 0 or 1")
                    raise DlycalError(f"dlycal: code {code} {NAMES[k]} = {b}: {reason}")
            bits[code] = row
        elif m := OUT_LINE.match(line):
            code = _integer(m[1], f"out code on line {number}")
            if code in out:
                raise DlycalError(f"dlycal: OUT delays of code {code} printed twice")
            r, f = _number(m[2], f"code {code} rise_ps"), _number(m[3], f"code {code} fall_ps")
            if r <= 0 or f <= 0:
                raise DlycalError(f"dlycal: code {code} OUT delay rise {r} ps, fall {f} ps (a failed measurement)")
            out[code] = (r * PS, f * PS)
        elif m := CLOCK_LINE.match(line):
            if clocks:
                raise DlycalError("dlycal: the clocks line printed twice")
            clocks = [_number(m[1 + k], f"ck{90 * k}_ps") for k in range(QUARTERS)]
            if any(c <= 0 for c in clocks):
                raise DlycalError(f"dlycal: clock delays {clocks} ps (a failed measurement)")
        else:
            raise DlycalError(f"dlycal: garbled line {number}: {line!r}")
    n = len(bits)
    if n == 0:
        raise DlycalError("dlycal: no code line in the log")
    if n < 2 or n & (n - 1):
        raise DlycalError(f"dlycal: {n} code lines, not a power of two")
    if width is not None and n != 2 ** width:
        raise DlycalError(f"dlycal: {n} code lines for a {width}-bit line ({2 ** width} codes)")
    missing = [c for c in range(n) if c not in bits]
    if missing:
        raise DlycalError(f"dlycal: codes {missing[:4]} have no line (codes must be 0 .. {n - 1})")
    if sorted(out) != list(range(n)):
        lost = sorted(set(range(n)) - set(out)) or sorted(set(out) - set(range(n)))
        raise DlycalError(f"dlycal: the OUT delay lines do not match the codes (first mismatch: code {lost[0]})")
    if not clocks:
        raise DlycalError("dlycal: no clocks line in the log")
    return {"codes": n, "bits": [bits[c] for c in range(n)], "rise_s": [out[c][0] for c in range(n)],
            "fall_s": [out[c][1] for c in range(n)], "clock_s": [c * PS for c in clocks]}


@dataclasses.dataclass(frozen=True)
class Change:
    """Bit `quarter` (0..3: pd0 .. pd270) takes the value `new` at `code`, having had the other at code - 1.
    new = 0: OUT's rising edge crossed that quarter's sampling edge; new = 1: its falling edge."""

    code: int
    quarter: int
    new: int

    @property
    def edge(self):
        return "rise" if self.new == 0 else "fall"

    def __str__(self):
        return f"{NAMES[self.quarter]} {1 - self.new}->{self.new} at {self.code} (OUT {self.edge})"


def _rows(bits):
    if isinstance(bits, (str, bytes)) or len(bits) < 2:
        raise ValueError(f"the phase detector's bits need at least two codes, got {bits!r}")
    table = []
    for c, row in enumerate(bits):
        row = tuple(row)
        if len(row) != QUARTERS or any(isinstance(b, bool) or b not in (0, 1) for b in row):
            raise ValueError(f"code {c}: four bits 0/1 are needed, got {row!r}")
        table.append(tuple(int(b) for b in row))
    return table


def changes(bits):
    """Every change of every bit, in the logic's order (code rising, then quarter 0..3), as Change(code,
    quarter, new). bits[c][k] is bit k at code c. Raises ValueError for rows that are not four bits 0/1."""
    table = _rows(bits)
    return [Change(c, k, table[c][k]) for c in range(1, len(table)) for k in range(QUARTERS)
            if table[c][k] != table[c - 1][k]]


def half_ui(found, codes):
    """H as ospod_train computes it from the changes (in the order `changes` gives) of a line of `codes`
    codes (a power of two, at least 16: the bounds N/8 and N/2 must be whole codes); module docstring.

    Returns {"h4", "h2", "h", "gaps": [(earlier Change, later Change, distance)], "bounces": [Change], "fail"};
    h4, h2 and h are 0 on a failure (no kept distance)."""
    if isinstance(codes, bool) or not isinstance(codes, int) or codes < 16 or codes & (codes - 1):
        raise ValueError(f"the calibration needs 2^k >= 16 codes, got {codes!r}")
    gap_min, gap_max = codes // 8, codes // 2
    last = {0: None, 1: None}                 # direction -> its last change that was not a bounce
    gaps, bounces, previous = [], [], None
    for ch in found:
        if not isinstance(ch, Change) or not 0 < ch.code < codes or ch.quarter not in range(QUARTERS) \
                or ch.new not in (0, 1):
            raise ValueError(f"not a change of a {codes}-code line: {ch!r}")
        if previous is not None and (ch.code, ch.quarter) <= (previous.code, previous.quarter):
            raise ValueError(f"changes out of the logic's order: {previous} then {ch}")
        previous = ch
        prev = last[ch.new]
        if prev is not None and prev.quarter == ch.quarter and ch.code - prev.code < gap_min:
            bounces.append(ch)
            continue
        if prev is not None and ch.quarter == (prev.quarter + 1) % QUARTERS \
                and gap_min <= ch.code - prev.code <= gap_max:
            gaps.append((prev, ch, ch.code - prev.code))
        last[ch.new] = ch
    if not gaps:
        return {"h4": 0, "h2": 0, "h": 0, "gaps": [], "bounces": bounces, "fail": True}
    total, count = sum(g[2] for g in gaps), len(gaps)
    h4 = (8 * total + count) // (2 * count)
    return {"h4": h4, "h2": (h4 + 1) // 2, "h": (h4 + 2) // 4, "gaps": gaps, "bounces": bounces, "fail": False}


def measure(folder, phase_s=0.0):
    """Run benches/dlycal_pd.sp at the corner in force in folder, with the strobe's phase phase_s (s, IN's
    rising edge after ck0's sine crossing, 0 <= phase_s < 1666.7 ps); return parse()'s dict."""
    phase = float(phase_s)
    if not 0 <= phase < TCK_S:
        raise ValueError(f"phase {phase * 1e12:.1f} ps is outside 0 .. {TCK_S * 1e12:.1f} ps")
    body, count = re.subn(r"(?m)^\.param phase=0\s*$", f".param phase={phase:.6e}", deck_body(DECK))
    if count != 1:
        raise DlycalError(f"{DECK.name}: {count} '.param phase=0' lines; one is needed")
    log = run_deck(folder, "dlycal_pd", body, cells=CELLS)
    return parse(log, code_width("dqs_dly", "DLY"))


def model_for(dly, corner, case_dir=CASES):
    """The corner's model case with its dly part replaced by `dly` (ospod.char.dly.measure's dict) and its
    strobe instants set to dly's code-0 delays: Model.sample_times(c) is then (rise_s[c], fall_s[c]),
    IN -> OUT, which is what this bench's flip-flops see. Raises ModelError for a missing or garbled case."""
    from .. import model as om

    path = pathlib.Path(case_dir) / f"model_{corner}.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise om.ModelError(f"{path}: cannot read the model case ({error})") from None
    if not isinstance(data.get("read"), dict):
        raise om.ModelError(f"{path}: no read section")
    data["dly"] = {"codes": int(dly["codes"]), "rise_s": list(dly["rise_s"]), "fall_s": list(dly["fall_s"])}
    data["read"]["strobe_rise_s"] = float(dly["rise_s"][0])
    data["read"]["strobe_fall_s"] = float(dly["fall_s"][0])
    return om.Model(data)


def predict(model, phase_s):
    """The model's bits at every code (Model.dlycal_bits at phase_s, s)."""
    return [model.dlycal_bits(c, phase_s) for c in range(model.dly_codes)]


def pair(bench, model):
    """Pairs each bench change with the model's change of the same quarter and direction, in order:
    [(bench Change or None, model Change or None)], sorted by code. Unequal counts leave some unpaired."""
    pairs = []
    for k in range(QUARTERS):
        for new in (0, 1):
            a = [ch for ch in bench if ch.quarter == k and ch.new == new]
            b = [ch for ch in model if ch.quarter == k and ch.new == new]
            for i in range(max(len(a), len(b))):
                pairs.append((a[i] if i < len(a) else None, b[i] if i < len(b) else None))
    return sorted(pairs, key=lambda p: min(ch.code for ch in p if ch is not None))


def sampling_brackets(found, rise_s, fall_s, clock_s, phase_s):
    """Where each flip-flop takes OUT, from the bench's own changes: for a change of quarter k at code c,
    OUT's edge (rising for new = 0, falling for new = 1) lay before the flip-flop's sampling instant at
    code c - 1 and after it at code c, so that instant lies between the edge's two times, here taken
    relative to quarter k's clock pin crossing VDD/2 upward (s, wrapped into -T/2 .. T/2):

        e(c) = phase + rise_s[c] - k T/4 - clock_s[k]            (new = 0: OUT rises)   (s)
        e(c) = phase + UI + fall_s[c] - k T/4 - clock_s[k]       (new = 1: OUT falls)   (s)

    Returns [(Change, e(c - 1), e(c))]; e(c - 1) < the sampling instant <= e(c) (negative: before the pin's
    edge, as a setup time)."""
    out = []
    for ch in found:
        if not 0 < ch.code < len(rise_s):
            raise ValueError(f"change {ch} outside the delays' codes")
        def edge(c):
            base = rise_s[c] if ch.new == 0 else UI_S + fall_s[c]
            return phase_s + base - ch.quarter * TCK_S / QUARTERS - clock_s[ch.quarter]
        late = (edge(ch.code) + TCK_S / 2) % TCK_S - TCK_S / 2
        out.append((ch, late - (edge(ch.code) - edge(ch.code - 1)), late))
    return out


def common_instants(brackets):
    """Per direction (0: OUT rising, 1: falling), the sampling instant that every bracket of that direction
    admits: {direction: (low, high) or None when the brackets do not overlap}; directions with no bracket
    are left out. One cell type with one clock shape has one instant a direction, so None says that the
    flip-flops did not sample alike."""
    out = {}
    for new in (0, 1):
        own = [(lo, hi) for ch, lo, hi in brackets if ch.new == new]
        if own:
            lo, hi = max(b[0] for b in own), min(b[1] for b in own)
            out[new] = (lo, hi) if lo < hi else None
    return out


def model_changes_at(model, phase_s, instants):
    """The model's changes with the flip-flops' sampling instants put in: for each direction, the changes of
    that direction from Model.dlycal_bits at phase_s - instants[direction] (s; instants are relative to the
    clock's edge that phase_s is taken from, negative before it), merged in the logic's order."""
    found = []
    for new, instant in instants.items():
        found += [ch for ch in changes(predict(model, phase_s - instant)) if ch.new == new]
    return sorted(found, key=lambda ch: (ch.code, ch.quarter))


def _bits_text(row):
    return "".join(str(b) for b in row)


def report(bench, model_rows, codes, title, table=True):
    """Lines comparing the bench's bits with a model's (code by code when table), their changes and H;
    returns (lines, the bench's half_ui, the model's, {direction: [bench code - model code of paired changes]})."""
    got_changes, want_changes = changes(bench), changes(model_rows)
    got, want = half_ui(got_changes, codes), half_ui(want_changes, codes)
    lines = [f"-- {title}"]
    if table:
        lines.append("code  transistors  model   (pd0 pd90 pd180 pd270; * where they differ)")
        for c in range(codes):
            mark = "" if tuple(bench[c]) == tuple(model_rows[c]) else "  *"
            lines.append(f"{c:4d}  {_bits_text(bench[c]):>11s}  {_bits_text(model_rows[c]):>5s}{mark}")
    lines.append("changes (transistors | model | transistors - model, codes):")
    shifts = {0: [], 1: []}
    for a, b in pair(got_changes, want_changes):
        if a is not None and b is not None:
            shifts[a.new].append(a.code - b.code)
            lines.append(f"  {NAMES[a.quarter]:5s} OUT {a.edge}: {a.code:3d} | {b.code:3d} | {a.code - b.code:+d}")
        else:
            one = a or b
            lines.append(f"  {NAMES[one.quarter]:5s} OUT {one.edge}: {a.code if a else '-':>3} | "
                         f"{b.code if b else '-':>3} | unpaired")
    for name, r in (("transistors", got), ("model", want)):
        gaps = ", ".join(f"{g[0].code}->{g[1].code} ({NAMES[g[0].quarter]}->{NAMES[g[1].quarter]}, OUT "
                         f"{g[0].edge}) {g[2]}" for g in r["gaps"])
        lines.append(f"{name}: H4 {r['h4']}, H2 {r['h2']}, H {r['h']}{' (calibration fails)' if r['fail'] else ''}; "
                     f"distances {gaps or 'none'}; bounces {len(r['bounces'])}")
    return lines, got, want, shifts


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="training's phase detector on transistors against the model")
    parser.add_argument("--corner", help="a corner of the locked limits (by hand; under signoff the corner is sign-off's)")
    parser.add_argument("--phase-ps", type=float, default=0.0,
                        help="IN's rising edge after ck0's sine crossing, ps (0 <= phase < 1666.7; default 0)")
    parser.add_argument("--out", default=None, help="run folder (default $SIGNOFF_DIR under signoff, else build/dlycal/CORNER)")
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    corner = spice.corner_name()
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dlycal" / corner)
    phase = args.phase_ps * PS
    from . import dly

    def cpu():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    t0 = cpu()
    delays = dly.measure(folder)                 # benches/dqsdly.sp: the model's delays
    t1 = cpu()
    got = measure(folder, phase)                 # benches/dlycal_pd.sp: the flip-flops
    t2 = cpu()
    codes = got["codes"]
    if delays["codes"] != codes:
        raise DlycalError(f"dqsdly has {delays['codes']} codes, dlycal_pd {codes}")
    clock = got["clock_s"]
    model_phase = phase - clock[0]
    print(f"dlycal_pd at corner {corner}, run folder {folder}")
    print(f"strobe phase: IN rises {phase * 1e12:.1f} ps after ck0's sine crosses VDD/2 upward; the clock pins "
          f"follow their sines by {', '.join(f'{c * 1e12:.1f}' for c in clock)} ps (ck0, ck90, ck180, ck270)")
    print(f"OUT delay in this bench less dqsdly's: rise {min(a - b for a, b in zip(got['rise_s'], delays['rise_s'])) * 1e12:+.2f}"
          f" .. {max(a - b for a, b in zip(got['rise_s'], delays['rise_s'])) * 1e12:+.2f} ps, fall "
          f"{min(a - b for a, b in zip(got['fall_s'], delays['fall_s'])) * 1e12:+.2f} .. "
          f"{max(a - b for a, b in zip(got['fall_s'], delays['fall_s'])) * 1e12:+.2f} ps")
    mean_step = (delays["rise_s"][-1] - delays["rise_s"][0]) / (codes - 1)
    print(f"dqsdly: mean step {mean_step * 1e12:.2f} ps; half a UI over it {UI_S / 2 / mean_step:.2f} codes")
    model = model_for(delays, corner)
    lines, mine, theirs, shifts = report(got["bits"], predict(model, model_phase), codes,
                                         f"the model on dqsdly's delays, phase_s = {model_phase * 1e12:.1f} ps "
                                         f"(the bench's phase less ck0's buffer delay)")
    print("\n".join(lines))
    own = model_for({"codes": codes, "rise_s": got["rise_s"], "fall_s": got["fall_s"]}, corner)
    lines_own, _, theirs_own, shifts_own = report(got["bits"], predict(own, model_phase), codes,
                                                  "the same model on this bench's own OUT delays (its load on OUT)",
                                                  table=False)
    print("\n".join(lines_own))
    for name, s in (("dqsdly's delays", shifts), ("this bench's OUT delays", shifts_own)):
        for new, label in ((0, "OUT rise"), (1, "OUT fall")):
            if s[new]:
                print(f"shift of the {label} changes, transistors - model on {name}: "
                      f"{min(s[new]):+d} .. {max(s[new]):+d} codes (mean {sum(s[new]) / len(s[new]):+.2f}, "
                      f"{sum(s[new]) / len(s[new]) * mean_step * 1e12:+.1f} ps)")
    print("where the flip-flops take OUT (from this bench's own OUT delays), against their clock pin's rising crossing:")
    brackets = sampling_brackets(changes(got["bits"]), got["rise_s"], got["fall_s"], clock, phase)
    for ch, lo, hi in brackets:
        print(f"  {NAMES[ch.quarter]:5s} OUT {ch.edge} at code {ch.code:2d}: between {lo * 1e12:+7.1f} and {hi * 1e12:+7.1f} ps")
    common = common_instants(brackets)
    for new, span in common.items():
        edge = "rise" if new == 0 else "fall"
        print(f"  OUT {edge}: " + (f"every flip-flop between {span[0] * 1e12:+.1f} and {span[1] * 1e12:+.1f} ps" if span
                                   else "the flip-flops' brackets do not overlap (they did not sample alike)"))
    if common and all(common.values()):
        instants = {new: (span[0] + span[1]) / 2 for new, span in common.items()}
        placed = model_changes_at(model, model_phase, instants)
        with_setup = half_ui(placed, codes)
        print(f"-- the model on dqsdly's delays with those sampling instants (the middle of each span) put in:")
        for a, b in pair(changes(got["bits"]), placed):
            print(f"  {NAMES[(a or b).quarter]:5s} OUT {(a or b).edge}: {a.code if a else '-':>3} | {b.code if b else '-':>3}"
                  + (f" | {a.code - b.code:+d}" if a and b else " | unpaired"))
        print(f"model with the sampling instants: H4 {with_setup['h4']}, H2 {with_setup['h2']}, H {with_setup['h']}")
        print(f"h_codes_model_with_setup = {with_setup['h']}")
    print(f"CPU: dqsdly {t1 - t0:.1f} s, dlycal_pd {t2 - t1:.1f} s")
    print(f"h4_transistors = {mine['h4']}")
    print(f"h4_model = {theirs['h4']}")
    print(f"h_codes_transistors = {mine['h']}")
    print(f"h2_codes_transistors = {mine['h2']}")
    print(f"h_codes_model = {theirs['h']}")
    print(f"h2_codes_model = {theirs['h2']}")
    print(f"h_codes_model_own_delays = {theirs_own['h']}")
    print(f"dlycal_pd_cpu_s = {t2 - t1:.1f}")
    agree = not mine["fail"] and not theirs["fail"] and abs(mine["h"] - theirs["h"]) <= 1
    print(f"H: transistors {mine['h']} (H4 {mine['h4']}), model {theirs['h']} (H4 {theirs['h4']}): "
          + ("within a code" if agree else "NOT within a code (or a calibration failed)"))
    return 0 if agree else 1


if __name__ == "__main__":
    raise SystemExit(main())
