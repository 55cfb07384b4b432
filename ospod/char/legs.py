"""Driver legs: one leg's resistance at every code, and the logic's four-try search.

    from ospod.char import legs
    legs.measure(folder)  -> {"vq_frac": [0.2, 0.5, 0.8], "pd_ohm": [[16] x 3], "pu_ohm": [[16] x 3]}
    legs.search(cmp)      -> the code that the logic's four-try search ends at, for a comparator answer cmp(code)

The ZQ replica (zq_replica) is measured by ospod.char.zq.

`measure` is one leg of the leg array pod_legs (leg MEASURED_LEG of each side, with the array's strap and
wiring where the netlist is the drawn array's extraction, as sign-off gives it), at codes 0..15 and DQ forced
to 0.2, 0.5 and 0.8 VDDQ: six arrays, one DC operating point a code; gate and codes as the pre-driver drives
them (pull-down gates at VDD; pull-up gates at 0 on, VDDQ off), every other gate of the array off.
RON = voltage across the leg / current (ohm).

Every run goes through ospod.char.run_deck (sign-off's header and netlist under signoff). Any failed
simulation, missing value or non-physical result raises (spice.SimulationError or LegsError).
"""

import math
import pathlib

import numpy as np

from .. import spice
from . import run_deck

VQ_FRAC = (0.2, 0.5, 0.8)
CODES = 16
LEG_CELLS = ["pod_legs", "pod_leg_pd", "pod_leg_pu"]
MEASURED_LEG = 6                     # measure()'s leg of the array: one of the two farthest from the strap's pad end


class LegsError(RuntimeError):
    """A leg or replica figure could not be measured."""


def _bits(code):
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code < CODES:
        raise LegsError(f"a code is an integer 0..15, got {code!r}")
    return [(int(code) >> i) & 1 for i in range(4)]


def _values(log, names, error=LegsError):
    """{name: value} of the names a log printed; a name missing or not finite raises error."""
    found = spice.values(log)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise error(f"ngspice printed no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    out = {name: found[name.lower()] for name in names}
    bad = [name for name, value in out.items() if not math.isfinite(value)]
    if bad:
        raise error(f"not finite: {', '.join(bad[:4])}")
    return out


def _ohms(values, what, error=LegsError):
    """The values as floats, each a leg resistance (10 ohm to 1 Mohm), else error."""
    for value in values:
        if not (math.isfinite(value) and 10.0 < value < 1e6):
            raise error(f"{what}: {value!r} ohm is not a leg resistance")
    return [float(value) for value in values]


# ---------------------------------------------------------------- one leg, every code


def leg_body():
    """The deck body of `measure`: six leg arrays (pod_legs), one for each side and DQ level, leg MEASURED_LEG
    of that side on and every other gate off, the side's code stepped 0..15 (one DC point a code)."""
    from ..array import gate_nets         # (ospod.array uses this module's search)
    lines = [".csparam vq=vddq", ".csparam vh=vdd", "VQ VQ 0 {vddq}", "VH H 0 {vdd}"]
    lines += [f"VCPD{i} CPD{i} 0 0" for i in range(4)] + [f"VCPU{i} CPU{i} 0 {{vddq}}" for i in range(4)]
    for j, frac in enumerate(VQ_FRAC):
        for side, node in (("pd", "D"), ("pu", "U")):
            lines.append(f"X{node}{j} {node}{j} {' '.join(gate_nets(side, MEASURED_LEG))} VQ 0 pod_legs")
            lines.append(f"V{node}{j} {node}{j} 0 {{{frac}*vddq}}")
    lines += [spice.KLU, ".control"]
    for code in range(CODES):
        for i, bit in enumerate(_bits(code)):
            # pull-down calibration gate high (VDD) = on; pull-up low = on, off at VDDQ (the pre-driver's levels)
            lines.append(f"alter vcpd{i} dc = {'$&vh' if bit else '0'}")
            lines.append(f"alter vcpu{i} dc = {'0' if bit else '$&vq'}")
        lines.append("op")
        for j, frac in enumerate(VQ_FRAC):
            lines.append(f"let rpd_{code}_{j} = {frac}*vq/(-i(VD{j}))")
            lines.append(f"let rpu_{code}_{j} = {1 - frac:.6g}*vq/i(VU{j})")
            lines.append(f"print rpd_{code}_{j} rpu_{code}_{j}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(folder):
    """Leg MEASURED_LEG of each side of the leg array pod_legs (the drawn array's extraction under signoff, strap
    and wiring included) at every code, DQ at 0.2 / 0.5 / 0.8 VDDQ (DC). Resistances in ohm."""
    folder = pathlib.Path(folder)
    log = run_deck(folder / "legs", "legs", leg_body(), LEG_CELLS)
    names = [f"r{side}_{code}_{j}" for side in ("pd", "pu") for code in range(CODES) for j in range(3)]
    got = _values(log, names)
    result = {"vq_frac": list(VQ_FRAC), "pd_ohm": [], "pu_ohm": []}
    for side in ("pd", "pu"):
        for j, frac in enumerate(VQ_FRAC):
            result[f"{side}_ohm"].append(_ohms([got[f"r{side}_{code}_{j}"] for code in range(CODES)],
                                               f"{side} leg at {frac} VDDQ"))
    return result


# ---------------------------------------------------------------- the logic's search


def search(cmp):
    """The code the logic's ZQ search (ospod_zq_cal) ends at: four tries, MSB first, a trial bit kept
    when cmp(trial code) is 1 (the replica above its target). cmp: a callable code -> 0/1."""
    code = 0
    for bit in (8, 4, 2, 1):
        answer = cmp(code | bit)
        if answer not in (0, 1, True, False):
            raise LegsError(f"a comparator answer is 0 or 1, got {answer!r}")
        if answer:
            code |= bit
    return code
