"""Sign-off bench `legs` of signoff/pod_legs.toml: the drawn leg array (pod_legs), each leg calibrated
against the bench 240 ohm through the array's own DQ strap.

    python -m ospod.array legs    prints pd_0p5_ohm, pu_0p5_ohm and more (sign-off: legs.*)

One deck at the corner in force holds fourteen instances of pod_legs (the extracted array under signoff,
where $SIGNOFF_NETLIST holds the layout's netlist; by hand the schematic, circuits/pod_legs.sp): in instance
(side, k) only leg k of that side is on (its main gate on, its four calibration gates on four code sources of
its own, every other gate of the array off), and its DQ port, the strap's pad end, is held at 0.5 VDDQ by a
bench source. A leg's RON there, strap included:

    RON_pd(k, c) = 0.5 VDDQ / I(DQ)          RON_pu(k, c) = 0.5 VDDQ / I(DQ)           (ohm)

Gate levels as the pre-driver drives them: pull-down gates high = on at VDD, off at 0; pull-up gates low =
on at 0, off at VDDQ.

The search is the logic's (ospod_zq_cal; ospod.char.legs.search): four tries, MSB first, a bit kept while
the leg is above the bench 240 ohm. At 0.5 VDDQ a leg balances the 240 ohm exactly when the two are equal,
so comparing RON(0.5 VDDQ) with 240 ohm is the comparator's decision against the bench resistor, without
the replica's reference offset. The deck runs the four tries of all fourteen legs together (one DC point a
try), then one DC point with every leg at its code and one with every leg of a side at its middle leg's
code, and prints each RON it measured; this module searches again on those values (a try the deck did not
measure is an error) and prints, per side:
- SIDE_0p5_ohm: the leg whose RON at its searched code lies farthest from 240 ohm (the row's figure);
- SIDE_code: that leg's code; SIDE_worst_leg: its index;
- SIDE_spread_ohm: the largest less the smallest RON of the seven legs at one common code (the middle
  leg's searched code): what the strap leaves between legs that share a code in the driver;
and for each leg a line "legs SIDE leg K code C ron_ohm R" (no '=': not a figure).

Any failed simulation or a missing or non-physical value exits non-zero with no figure.
"""

import argparse
import math
import os
import pathlib
import sys

from . import spice
from .char import legs as char_legs
from .char import ports, run_deck

CELLS = ["pod_legs", "pod_leg_pu", "pod_leg_pd"]
LEGS = 7
CODES = 16
CAL_BITS = 4
TARGET_OHM = 240.0                 # the bench resistor (the board's precision resistor's value)
VQ_FRAC = 0.5


class ArrayError(RuntimeError):
    """The bench could not produce its figures."""


def gate_nets(side, leg, code_nets=None):
    """The 70 gate nets of one pod_legs instance, in its port order, with leg `leg` of `side` on: its main
    gate on, its calibration gates on the four code_nets (default the side's shared lines CPD0..3 or
    CPU0..3), every other gate off."""
    code_nets = code_nets or [f"C{side.upper()}{i}" for i in range(CAL_BITS)]
    nets = []
    for this_side, on, off in (("pu", "0", "VQ"), ("pd", "H", "0")):
        for k in range(LEGS):
            active = this_side == side and k == leg
            nets.append(on if active else off)
            nets += list(code_nets) if active else [off] * CAL_BITS
    return nets


def check_ports():
    """pod_legs's ports as this bench connects them: DQ, PU0G PU0C0..PU6C3, PD0G..PD6C3, VDDQ, VSS."""
    want = ["DQ"] + [f"{s}{k}{g}" for s in ("PU", "PD") for k in range(LEGS)
                     for g in ["G"] + [f"C{i}" for i in range(CAL_BITS)]] + ["VDDQ", "VSS"]
    got = [name.upper() for name in ports("pod_legs")]
    if got != want:
        raise ArrayError(f"pod_legs's ports are {' '.join(got[:6])} ... ({len(got)}), not the {len(want)} this bench drives")


def _set_codes(side, k, code):
    """Control lines that put leg k's four code sources at the code held in the control vector `code`."""
    out = []
    for i in range(CAL_BITS):
        out.append(f"  let b = floor({code}/{2 ** i}) - 2*floor({code}/{2 ** (i + 1)})")
        # pull-down calibration gate high (VDD) = on; pull-up low (0) = on, VDDQ off
        out.append("  let v = b*vh" if side == "pd" else "  let v = (1 - b)*vq")
        out.append(f"  alter vc{side}{k}_{i} dc = $&v")
    return out


def body():
    """The deck body: fourteen arrays, one leg on in each, each leg on its own four code sources; the logic's
    search in the control loop (four tries, MSB first, a bit kept while RON > 240 ohm), one DC point a try for
    all fourteen legs at once; then every leg at its code, and every leg of a side at its middle leg's code."""
    lines = ["VQ VQ 0 {vddq}", "VH H 0 {vdd}", ".csparam vq={vddq}", ".csparam vh={vdd}"]
    for side in ("pd", "pu"):
        for k in range(LEGS):
            nets = [f"C{side}{k}_{i}" for i in range(CAL_BITS)]
            lines += [f"VC{side}{k}_{i} {net} 0 0" for i, net in enumerate(nets)]
            lines.append(f"X{side}{k} D{side}{k} {' '.join(gate_nets(side, k, nets))} VQ 0 pod_legs")
            lines.append(f"VD{side}{k} D{side}{k} 0 {{{VQ_FRAC}*vddq}}")
    ron = {side: f"{VQ_FRAC}*vq/({sign}i(vd{side}" for side, sign in (("pd", "-"), ("pu", ""))}
    legs = [(side, k) for side in ("pd", "pu") for k in range(LEGS)]
    lines += [spice.KLU, ".control"] + [f"let code_{side}{k} = 0" for side, k in legs]
    lines.append("foreach bit 8 4 2 1")
    for side, k in legs:
        lines.append(f"  let trial = code_{side}{k} + $bit")
        lines += _set_codes(side, k, "trial")
    lines.append("  op")
    for side, k in legs:
        lines += [f"  let trial = code_{side}{k} + $bit", f"  let r = {ron[side]}{k}))",
                  f"  echo array {side} {k} $&trial $&r",
                  f"  if r > {TARGET_OHM}", f"    let code_{side}{k} = trial", "  end"]
    lines.append("end")
    for side, k in legs:                     # every leg at its own code
        lines += _set_codes(side, k, f"code_{side}{k}")
    lines.append("op")
    for side, k in legs:
        lines += [f"let r = {ron[side]}{k}))", f"echo array {side} {k} $&code_{side}{k} $&r"]
    middle = LEGS // 2                       # every leg of a side at the middle leg's code: the strap's spread
    for side, k in legs:
        lines += _set_codes(side, k, f"code_{side}{middle}")
    lines.append("op")
    for side, k in legs:
        lines += [f"let r = {ron[side]}{k}))", f"echo common {side} {k} $&code_{side}{middle} $&r"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    """({side: [{code: RON} for each leg]}, {side: [RON of each leg at the common code]}, {side: common code})
    from the deck's 'array SIDE K CODE R' and 'common SIDE K CODE R' lines."""
    table = {side: [{} for _ in range(LEGS)] for side in ("pd", "pu")}
    common = {side: [None] * LEGS for side in ("pd", "pu")}
    common_code = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) != 5 or fields[0] not in ("array", "common"):
            continue
        try:
            side, k, c, r = fields[1], int(fields[2]), int(round(float(fields[3]))), float(fields[4])
        except ValueError:
            raise ArrayError(f"a garbled line: {line.strip()!r}") from None
        if side not in table or not (0 <= k < LEGS and 0 <= c < CODES):
            raise ArrayError(f"a garbled line: {line.strip()!r}")
        if not (math.isfinite(r) and 20.0 < r < 1e5):
            raise ArrayError(f"{side} leg {k} code {c}: {r!r} ohm is not a leg resistance")
        if fields[0] == "array":
            table[side][k][c] = r
        else:
            common[side][k] = r
            common_code.setdefault(side, c)
            if common_code[side] != c:
                raise ArrayError(f"{side}: the common code is {common_code[side]} and {c}")
    for side in table:
        if not all(table[side]) or None in common[side]:
            raise ArrayError(f"the deck printed no value for some {side} leg")
    return table, common, common_code


def figures(table, common, target=TARGET_OHM):
    """Each leg's searched code (the logic's search on the RON the deck measured at each try: a try the deck did
    not measure is an error) and RON there; the side's worst leg and its spread (see the module's text)."""
    out, per_leg = {}, {}
    for side, rows in table.items():
        found = []
        for k, row in enumerate(rows):
            def above(c, row=row, k=k):
                if c not in row:
                    raise ArrayError(f"{side} leg {k}: the search asks code {c}, which the deck did not try")
                return int(row[c] > target)
            code = char_legs.search(above)
            if code not in row:
                raise ArrayError(f"{side} leg {k}: no RON at its searched code {code}")
            found.append((code, row[code]))
        per_leg[side] = found
        worst = max(range(LEGS), key=lambda k: (abs(found[k][1] - target), -k))
        out[f"{side}_0p5_ohm"] = found[worst][1]
        out[f"{side}_code"] = found[worst][0]
        out[f"{side}_worst_leg"] = worst
        out[f"{side}_spread_ohm"] = max(common[side]) - min(common[side])
    return out, per_leg


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("bench", choices=("legs",))
    parser.add_argument("--corner", help="corner name (default $SIGNOFF_CORNER or tt)")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR or build/array/CORNER)")
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "array" / spice.corner_name())
    check_ports()
    log = run_deck(folder / "legs", "legs", body(), CELLS)
    table, common, _ = parse(log)
    values, per_leg = figures(table, common)
    for side, found in per_leg.items():
        for k, (code, ron) in enumerate(found):
            print(f"legs {side} leg {k} code {code} ron_ohm {ron:.2f}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ArrayError, spice.SimulationError, char_legs.LegsError) as error:
        print(f"legs bench: {error}", file=sys.stderr)
        sys.exit(1)
