"""Sign-off bench `zqrep` of signoff/zq_replica.toml: the drawn ZQ replica calibrated by the logic's search, its
legs measured at 0.5 VDDQ, and its current when disabled.

    python -m ospod.zqrep     prints pd_0p5_ohm, pu_0p5_ohm, off_current_ua and more (sign-off: zqrep.*)

One deck at the corner in force (and, under sign-off's mismatch samples, with the sample's seed: one run is one
sample): the board's 240 ohm from SRC (at VDDQ) to zq_replica's ZQ (under signoff its extraction, wire resistance
included). The ZQ pin's pad (pad_esd, drawn: signoff/pad_esd.toml) is not in this bench: in the byte the board's
resistor meets ZQ on the pad, whose extracted 0.071 ohm from the bond pad to the landing is 0.03 % of the 240 ohm,
and its ESD diodes' leakage would enter off_current_ua, the replica's own current (signoff/pending, zqrep-pad; the
benches of signoff/ospod.toml hold the pad's extraction in front of the replica). The deck's control section runs ospod_zq_cal's
long calibration as the logic does it, try by try: for each side (PHASE 0, the pull-down replica against the
bench 240 ohm; then PHASE 1, the pull-up replica against the pull-down replica at the pull-down's result) the
four-try binary search (MSB first, a trial bit kept while CMP = 1) once with SWAP = 0 and once with SWAP = 1, and
the code between, (cA + cB + 1) // 2 (ospod.char.zq.chopped). Each try is the replica at its trial code, settled
(the operating point: the logic waits ZQ_SETTLE cycles, far longer than the replica's settling), and one CLK edge
(a short transient); CMP after it is the try's answer. Then, at the codes found:

    pd_0p5_ohm = 0.5 VDDQ / I(ZQ)                 PHASE 0, ZQ held at 0.5 VDDQ, the bench resistor open
    pu_0p5_ohm = 0.5 VDDQ / (I_on - I_off)        PHASE 1, ZM held at 0.5 VDDQ: I_on the VDDQ supply's current
                                                  with the pull-up on, I_off the same with PHASE 0 (pull-up off,
                                                  the ladder and everything else as before)
    off_current_ua = I(VDDQ) + I(VDD) + I(SRC)    EN low, PHASE 0, the found codes kept on the inputs, ZQ on the
                                                  bench 240 ohm to VDDQ: one CLK pulse with EN still high (the
                                                  latch holds a decision, as the last try leaves it), then EN falls
                                                  (at EN_FALL_S, the logic's end of calibration) and the currents
                                                  are read at the end of OFF_STOP_S, CLK low
    (The comparator is never clocked with EN low: both its inputs then sit near VDDQ, as in use the logic never
    clocks it outside a calibration; a first cut that did so stalled ngspice at the metastable decision.)

The leg resistances are those of the replica's own legs, strap stubs included, at exactly 0.5 VDDQ (the rows
zqrep_pd_0p5 and zqrep_pu_0p5). Also printed: each side's codes (pdcal, pucal and the two orders' pd_code_swap0,
pd_code_swap1, pu_code_swap0, pu_code_swap1) and the currents. Any failed simulation, a missing or garbled line,
a code the deck did not search as the logic does, or a non-physical value exits non-zero with no figure.
"""

import argparse
import math
import os
import pathlib
import re
import sys

from . import spice
from .char import run_deck
from .char.zq import CODES, SWAPS, ZqError, check_decided, clock, front, replica, trial_lines

CELLS = ["zq_replica", "pod_leg_pd", "pod_leg_pu", "zq_cmp"]   # by hand: the schematics; under signoff the extraction
MEAS_FRAC = 0.5          # VDQ of the rows: 0.5 VDDQ
OPEN_OHM = 1e12          # a bench resistor 'removed'
HELD_OHM = 1e-3          # a bench source's series resistor 'connected'
OFF_STOP_S = 400e-9     # the disabled replica: the ladder's MIMs charge to VDDQ through XRA1 (about 12 ns a time constant) before the end
OFF_MAX_STEP_S = 10e-9  # its largest step: after EN's fall only the ladder's charging moves
OFF_RELTOL = 1e-4       # ngspice's reltol for that transient alone (default 1e-3): its CLK pulse decides at the found
                        # codes, close to the comparator's threshold, and at slow on the repaired leg array's drawing
                        # (2026-12-21) the default let the step collapse there ("timestep too small" at 1.44 ns on ZQ)
EN_FALL_S = 3e-9        # EN falls here: after the last decision's CLK pulse (it falls at 2.45 ns) and its read


def _set_code(prefix, value):
    """Control lines that put the four code sources PREFIX0..3 at the code in the control vector `value`."""
    out = []
    for i in range(4):
        out.append(f"let b = floor({value}/{2 ** i}) - 2*floor({value}/{2 ** (i + 1)})")
        out.append("let v = b*vg")
        out.append(f"alter {prefix}{i} dc = $&v")
    return out


def _search(side, prefix):
    """The chopped four-try search of one side in the control language, leaving code_SIDE; prints each try
    'zqtry SIDE SWAP TRIAL D' and each order's end 'zqend SIDE SWAP CODE'."""
    lines = []
    for swap in SWAPS:
        lines += [f"alter vsw dc = {swap}*vg", f"let c{swap} = 0", "foreach bit 8 4 2 1",
                  f"  let trial = c{swap} + $bit"]
        lines += ["  " + line for line in _set_code(prefix, "trial")]
        lines += ["  " + line for line in trial_lines()]
        lines += [f"  let trial = c{swap} + $bit", f"  echo zqtry {side} {swap} $&trial $d",
                  "  if $d > 0.5", f"    let c{swap} = trial", "  end", "end", f"echo zqend {side} {swap} $&c{swap}"]
    lines += [f"let code_{side} = floor((c0 + c1 + 1)/2)"] + _set_code(prefix, f"code_{side}")
    lines += [f"echo zqcode {side} $&code_{side}"]
    return lines


def body():
    """The deck body (see the module's docstring)."""
    lines = front(pad=False) + [
        "VSW SW 0 0", "VPH PH 0 0", f"VEN EN 0 PWL(0 {{vdd}} {EN_FALL_S:.6g} {{vdd}} {EN_FALL_S + 100e-12:.6g} 0)", clock(),
        f"VZF ZF 0 {{{MEAS_FRAC}*vddq}}", f"RZF ZF ZQ {OPEN_OHM:g}   ; the pull-down's measurement source (open)",
        f"VMF MF 0 {{{MEAS_FRAC}*vddq}}", f"RMF MF ZM {OPEN_OHM:g}   ; the pull-up's measurement source (open)"]
    lines += [f"VPD{i} PD{i} 0 0" for i in range(4)] + [f"VPU{i} PU{i} 0 0" for i in range(4)]
    lines.append(replica([f"PD{i}" for i in range(4)], [f"PU{i}" for i in range(4)], "PH", "SW", en="EN", clk="CLK"))
    lines += [".csparam vm={0.5*vddq}", ".control"]
    lines += _search("pd", "vpd")                          # PHASE 0: the pull-down against the bench 240 ohm
    lines += ["alter vph dc = $&vg"] + _search("pu", "vpu")   # PHASE 1: the pull-up against the pull-down replica
    # the pull-down replica at 0.5 VDDQ: PHASE 0, ZQ held, the bench resistor open
    lines += ["alter vph dc = 0", "alter vsw dc = 0", f"alter rzq = {OPEN_OHM:g}", f"alter rzf = {HELD_OHM:g}", "op",
              "let i_pd = -i(vzf)", "print i_pd", "destroy all", f"alter rzf = {OPEN_OHM:g}", "alter rzq = 240"]
    # the pull-up replica at 0.5 VDDQ: ZM held; the VDDQ supply's current with the pull-up on, then off
    lines += [f"alter rmf = {HELD_OHM:g}", "alter vph dc = $&vg", "op", "let i_on = -i(vddq)", "print i_on",
              "destroy all", "alter vph dc = 0", "op", "let i_off = -i(vddq)", "print i_off", "destroy all",
              f"alter rmf = {OPEN_OHM:g}"]
    # disabled, the codes kept: a last decision (one CLK pulse with EN high, as the calibration's last try leaves
    # the latch), EN's fall, then the currents with CLK low at the end
    lines += [f"option reltol={OFF_RELTOL:g}", f"tran 20p {OFF_STOP_S:.6g} 0 {OFF_MAX_STEP_S:.6g}",
              "let last = length(time) - 1", "let i_vddq = -i(vddq)[last]", "let i_vdd = -i(vdd)[last]",
              "let i_src = -i(vsrc)[last]", "print i_vddq i_vdd i_src", "destroy all"]
    lines += ["print vm", ".endc", ".end"]
    return "\n".join(lines) + "\n"


TRY = re.compile(r"^zqtry\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
END = re.compile(r"^zqend\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
CODE = re.compile(r"^zqcode\s+(\S+)\s+(\S+)\s*$", re.M)


def _int(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ZqError(f"{what}: {text!r} is not a number") from None
    if value != int(value):
        raise ZqError(f"{what}: {text!r} is not an integer")
    return int(value)


def parse(log):
    """The search as the deck ran it, checked against the logic's rule: {side: {"tries": {swap: [(trial, d)]},
    "ends": {swap: code}, "code": code}}. Raises ZqError where a try, an order's end or the code between is
    missing, repeated, garbled or not what the logic's search gives on the same answers."""
    check_decided(log)
    out = {side: {"tries": {s: [] for s in SWAPS}, "ends": {}, "code": None} for side in ("pd", "pu")}
    for match in TRY.finditer(log):
        side, swap = match[1], _int(match[2], "a try's SWAP")
        if side not in out or swap not in SWAPS:
            raise ZqError(f"a try out of range: {match[0]!r}")
        trial, answer = _int(match[3], "a try's code"), _int(match[4], "a try's answer")
        if not 0 <= trial < CODES or answer not in (0, 1):
            raise ZqError(f"a try out of range: {match[0]!r}")
        out[side]["tries"][swap].append((trial, answer))
    for match in END.finditer(log):
        side, swap = match[1], _int(match[2], "an end's SWAP")
        if side not in out or swap not in SWAPS or swap in out[side]["ends"]:
            raise ZqError(f"an order's end out of range or repeated: {match[0]!r}")
        out[side]["ends"][swap] = _int(match[3], "an order's end")
    for match in CODE.finditer(log):
        side = match[1]
        if side not in out or out[side]["code"] is not None:
            raise ZqError(f"a side's code out of range or repeated: {match[0]!r}")
        out[side]["code"] = _int(match[2], "a side's code")
    for side, found in out.items():
        ends = []
        for swap in SWAPS:
            tries = found["tries"][swap]
            code = 0
            expect = []
            for k, bit in enumerate((8, 4, 2, 1)):
                if k >= len(tries):
                    break
                trial, answer = tries[k]
                expect.append(code | bit)
                if trial != code | bit:
                    raise ZqError(f"{side} SWAP {swap}: try {k} was code {trial}, the logic's search tries {code | bit}")
                if answer:
                    code = trial
            if len(tries) != 4:
                raise ZqError(f"{side} SWAP {swap}: {len(tries)} tries, not four")
            if found["ends"].get(swap) != code:
                raise ZqError(f"{side} SWAP {swap}: the deck ended at {found['ends'].get(swap)}, the tries give {code}")
            ends.append(code)
        if found["code"] != (ends[0] + ends[1] + 1) // 2:
            raise ZqError(f"{side}: the code between {ends} is {(ends[0] + ends[1] + 1) // 2}, the deck set {found['code']}")
    return out


def figures(log, search):
    """{name: value} of the rows and the record, from the deck's printed currents and the parsed search."""
    found = spice.values(log)
    names = ["i_pd", "i_on", "i_off", "i_vddq", "i_vdd", "i_src", "vm"]
    missing = [name for name in names if name not in found]
    if missing:
        raise ZqError(f"the deck printed no {', '.join(missing)}")
    values = {name: found[name] for name in names}
    if not all(math.isfinite(v) for v in values.values()):
        raise ZqError(f"not finite: {values}")
    vm = values["vm"]
    i_pu = values["i_on"] - values["i_off"]
    if not (values["i_pd"] > 0 and i_pu > 0):
        raise ZqError(f"no leg current at 0.5 VDDQ (pull-down {values['i_pd']!r} A, pull-up {i_pu!r} A)")
    out = {"pd_0p5_ohm": vm / values["i_pd"], "pu_0p5_ohm": vm / i_pu,
           "off_current_ua": 1e6 * (values["i_vddq"] + values["i_vdd"] + values["i_src"]),
           "off_vddq_ua": 1e6 * (values["i_vddq"] + values["i_src"]), "off_vdd_ua": 1e6 * values["i_vdd"],
           "ladder_ua": 1e6 * values["i_off"]}
    for side in ("pd", "pu"):
        if not 20.0 < out[f"{side}_0p5_ohm"] < 1e5:
            raise ZqError(f"{side} leg at 0.5 VDDQ: {out[f'{side}_0p5_ohm']!r} ohm is not a leg resistance")
        out[f"{side}cal"] = search[side]["code"]
        for swap in SWAPS:
            out[f"{side}_code_swap{swap}"] = search[side]["ends"][swap]
    if out["off_current_ua"] < 0:
        raise ZqError(f"a negative current drawn when disabled: {out['off_current_ua']!r} uA")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="a corner of the locked limits (by hand; under signoff the corner is sign-off's)")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR or build/zqrep/CORNER)")
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "zqrep" / spice.corner_name())
    try:
        log = run_deck(folder / "zqrep", "zqrep", body(), CELLS)
        search = parse(log)
        values = figures(log, search)
    except (ZqError, spice.SimulationError) as error:
        print(f"zqrep bench: {error}", file=sys.stderr)
        return 1
    for side in ("pd", "pu"):
        for swap in SWAPS:
            tries = " ".join(f"{t}:{d}" for t, d in search[side]["tries"][swap])
            print(f"zqrep {side} SWAP {swap} tries {tries} -> {search[side]['ends'][swap]}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
