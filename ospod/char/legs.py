"""Driver legs and the ZQ replica: one leg's resistance at every code, and the replica at its balance point.

    from ospod.char import legs
    legs.measure(folder)  -> {"vq_frac": [0.2, 0.5, 0.8], "pd_ohm": [[16] x 3], "pu_ohm": [[16] x 3]}
    legs.zq(folder)       -> {"rzq_ohm": 240.0, "pd_ohm": [16], "pu_ohm": [16], "cmp_offset_v": float,
                              "settle_s": float, ...}
    legs.search(cmp)      -> the code that the logic's search ends at, for a comparator answer cmp(code)

`measure` is one leg of the leg array pod_legs (leg MEASURED_LEG of each side, with the array's strap and
wiring where the netlist is the drawn array's extraction, as sign-off gives it), at codes 0..15 and DQ forced
to 0.2, 0.5 and 0.8 VDDQ: six arrays, one DC operating point a code; gate and codes as the pre-driver drives
them (pull-down gates at VDD; pull-up gates at 0 on, VDDQ off), every other gate of the array off.
RON = voltage across the leg / current (ohm).

`zq` runs zq_replica with the bench 240 ohm from ZQ to VDDQ (docs/interfaces.md):
- pd_ohm[c]: PHASE 0, PDCAL = c: the pull-down replica XPDZ's resistance at its balance point,
  V(Z) / I, with I the bench resistor's current (VDDQ - V(ZQ)) / 240 (DC).
- cmp_offset_v: where the comparator's decision flips, as an offset from VDDQ/2 in the sense of PHASE 0:
  CMP = 1 when V(Z) - VDDQ/2 > cmp_offset_v. It is the reference's built-in offset (VL below VDDQ/2) plus
  the comparator's own. Measured by a slow ramp of a bench source on ZQ, clocked every 2 ns (transient),
  across the interval between the two codes where the sweep's decisions change (so it finds the
  threshold wherever it lies, a wrong reference too).
  With the inputs swapped in PHASE 1, the same figure holds there as CMP = 1 when VDDQ/2 - V(M) >
  cmp_offset_v (VH lies as far above VDDQ/2 as VL lies below; checked by `decisions`, not assumed).
- pu_ohm[c]: PHASE 1, PDCAL = the code the search ends at in PHASE 0, PUCAL = c: the pull-up replica's
  resistance seen at the comparator, pd_ohm[pdcal] x (VDDQ - V(M)) / V(M) (DC), so that the model's
  V(M) = VDDQ x R_pd / (R_pd + R_pu) gives back the node the comparator saw.
- settle_s: the longest time, over the code changes of a sweep 0..15 and back to 0 in each phase,
  from the code edge until the comparator's input stays within SETTLE_V of its final value (transient).
- decisions (for the bench `python -m ospod.char.legs`): CMP after a CLK edge at each code of the
  transient sweeps, phase 0 and phase 1, and the code each sweep's answers give to the search.

Every run goes through ospod.char.run_deck (sign-off's header and netlist under signoff). Any failed
simulation, missing value or non-physical result raises (spice.SimulationError or LegsError).
"""

import argparse
import math
import pathlib
import sys

import numpy as np

from .. import measure as meas
from .. import spice
from . import run_deck

VQ_FRAC = (0.2, 0.5, 0.8)
CODES = 16
RZQ_OHM = 240.0                      # the board's precision resistor on ZQ (a bench element)
LEG_CELLS = ["pod_legs", "pod_leg_pd", "pod_leg_pu"]
MEASURED_LEG = 6                     # measure()'s leg of the array: one of the two farthest from the strap's pad end
ZQ_CELLS = ["pod_leg_pd", "pod_leg_pu", "pad_esd", "slicer", "zq_replica"]
SLOT_S = 8e-9                        # one code in the transient sweeps
CLK_AT_S = 5e-9                      # CLK rises this long after a code change
SETTLE_V = 0.5e-3                    # settled: within 0.5 mV (about 0.4 ohm of replica resistance)
RAMP_CLOCKS = 80                     # decisions along the offset ramp, across one code's step of the node
RAMP_MARGIN_V = 1e-3                 # the ramp starts and ends this far outside that step
RAMP_WIDEN = 8                       # the second ramp's margin, if the first misses the threshold
RAMP_OPEN_V = 0.1                    # how far beyond the last code the ramp looks when every decision agrees


class LegsError(RuntimeError):
    """A leg or replica figure could not be measured."""


def _bits(code):
    if not isinstance(code, (int, np.integer)) or isinstance(code, bool) or not 0 <= code < CODES:
        raise LegsError(f"a code is an integer 0..15, got {code!r}")
    return [(int(code) >> i) & 1 for i in range(4)]


def _values(log, names):
    found = spice.values(log)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise LegsError(f"ngspice printed no {', '.join(missing[:4])}{' ...' if len(missing) > 4 else ''}")
    out = {name: found[name.lower()] for name in names}
    bad = [name for name, value in out.items() if not math.isfinite(value)]
    if bad:
        raise LegsError(f"not finite: {', '.join(bad[:4])}")
    return out


def _ohms(values, what):
    for value in values:
        if not (math.isfinite(value) and 10.0 < value < 1e6):
            raise LegsError(f"{what}: {value!r} ohm is not a leg resistance")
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
    lines.append(".control")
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
    log = run_deck(folder / "legs", "legs", leg_body(), LEG_CELLS, timeout=600)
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


# ---------------------------------------------------------------- the ZQ replica


def _zq_instance(pd_nodes, pu_nodes, phase_node, clk_node):
    # EN at VDD: the replica on, as during a calibration (the logic's busy flag)
    return (f"XZQ ZQ {' '.join(pu_nodes)} {' '.join(pd_nodes)} {phase_node} VDD {clk_node} CMP VDD VDDQ 0 zq_replica")


TRAN_OPTIONS = ".options method=gear maxord=2"   # trapezoidal integration stalled at a comparator decision (slow)


def _supplies():
    return [TRAN_OPTIONS, "VDD VDD 0 {vdd}", "VDDQ VDDQ 0 {vddq}", "VHI HI 0 {vdd}", "VLO LO 0 0",
            ".csparam vq=vddq", ".csparam vg=vdd"]


def _dc_body(phase, pdcal):
    """DC of the replica at every code of the side under calibration. PHASE 0: PDCAL swept, the bench
    240 ohm on ZQ; PHASE 1: PDCAL fixed, PUCAL swept. CLK low (precharge)."""
    lines = _supplies()
    lines.append(f"RZQ ZQ VDDQ {RZQ_OHM}   ; the board's precision resistor (bench element)")
    swept = ["S0", "S1", "S2", "S3"]
    for i, node in enumerate(swept):
        lines.append(f"VS{i} {node} 0 0")
    if phase == 0:
        pd_nodes, pu_nodes = swept, ["LO"] * 4
    else:
        pd_nodes, pu_nodes = ["HI" if b else "LO" for b in _bits(pdcal)], swept
    lines.append(_zq_instance(pd_nodes, pu_nodes, "HI" if phase else "LO", "LO"))
    lines += [".control"]
    for code in range(CODES):
        for i, b in enumerate(_bits(code)):
            lines.append(f"alter VS{i} dc = {b}*vg")
        lines += ["op", f"let vz_{code} = v(xzq.z)", f"let vm_{code} = v(xzq.m)", f"let vp_{code} = v(zq)",
                  f"print vz_{code} vm_{code} vp_{code}", "destroy all"]
    lines += ["print vq", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _dc(folder, phase, pdcal=0):
    log = run_deck(folder / f"zq_dc{phase}", f"zq_dc{phase}", _dc_body(phase, pdcal), ZQ_CELLS, timeout=600)
    names = [f"{kind}_{code}" for code in range(CODES) for kind in ("vz", "vm", "vp")] + ["vq"]
    got = _values(log, names)
    return got


def _pwl_bits(codes, t0, slot, edge=100e-12):
    """PWL text per bit for a code sequence, one code per slot from t0 (0 before t0: code codes[0])."""
    waves = []
    for i in range(4):
        points = []
        level = (codes[0] >> i) & 1
        points.append((0.0, level))
        for k, code in enumerate(codes[1:], 1):
            new = (code >> i) & 1
            t = t0 + k * slot
            points.append((t, level))
            points.append((t + edge, new))
            level = new
        waves.append(" ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in points))
    return waves


def _clock_pwl(count, t0, slot, at, high=2e-9, edge=50e-12):
    points = [(0.0, 0)]
    for k in range(count):
        t = t0 + k * slot + at
        points += [(t, 0), (t + edge, 1), (t + high, 1), (t + high + edge, 0)]
    return " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in points)


SWEEP = list(range(CODES)) + [0]


def _sweep_body(phase, pdcal):
    """Transient: PHASE 0 sweeps PDCAL 0..15 then 0; PHASE 1 (PDCAL = pdcal) sweeps PUCAL 0..15 then 0.
    One CLK edge a code, CLK_AT_S after the code edge."""
    n = len(SWEEP)
    lines = _supplies()
    lines.append(f"RZQ ZQ VDDQ {RZQ_OHM}   ; the board's precision resistor (bench element)")
    pd_codes = SWEEP if phase == 0 else [pdcal] * n
    pu_codes = [0] * n if phase == 0 else SWEEP
    for name, codes in (("PD", pd_codes), ("PU", pu_codes)):
        for i, wave in enumerate(_pwl_bits(codes, 0.0, SLOT_S)):
            lines.append(f"V{name}{i} {name}{i} 0 PWL({wave})")
    lines.append(f"VPH PH 0 {{{phase}*vdd}}")
    lines.append(f"VCLK CLK 0 PWL({_clock_pwl(n, 0.0, SLOT_S, CLK_AT_S)})")
    lines.append(_zq_instance([f"PD{i}" for i in range(4)], [f"PU{i}" for i in range(4)], "PH", "CLK"))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran 20p {n * SLOT_S:.6g}", f"wrdata zq_sweep{phase}.dat v(xzq.inp) v(xzq.inn) v(cmp) v(clk)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _sweep(folder, phase, pdcal=0):
    """(decisions at each code of SWEEP, the longest settling time) of a transient sweep."""
    name = f"zq_sweep{phase}"
    run_deck(folder / name, name, _sweep_body(phase, pdcal), ZQ_CELLS, timeout=900)
    wave = meas.read_wrdata(folder / name / f"{name}.dat", ["v(xzq.inp)", "v(xzq.inn)", "v(cmp)", "v(clk)"])
    n = len(SWEEP)
    cmp = _decisions(wave, n, 0.0, float(np.max(wave["v(clk)"])))
    settle = _settle(wave, "v(xzq.inp)" if phase == 0 else "v(xzq.inn)", n, 0.0)
    return cmp, settle


def _ramp_body(pdcal, lo_src, hi_src):
    """Transient: PHASE 0, a bench source on ZQ (through 240 ohm) ramped from lo_src to hi_src (V) so that
    V(Z) crosses the threshold slowly; CLK every 2 ns."""
    lines = _supplies()
    period = 2e-9
    stop = RAMP_CLOCKS * period
    lines.append(f"RZQ ZQ SRC {RZQ_OHM}   ; bench")
    lines.append(f"VSRC SRC 0 PWL(0 {lo_src:.6g} {stop:.6g} {hi_src:.6g})")
    lines.append(_zq_instance(["HI" if b else "LO" for b in _bits(pdcal)], ["LO"] * 4, "LO", "CLK"))
    clock = []
    for k in range(RAMP_CLOCKS):
        t = k * period + 1e-9
        clock += [(t, 0), (t + 50e-12, 1), (t + 0.8e-9, 1), (t + 0.85e-9, 0)]
    lines.append("VCLK CLK 0 PWL(0 0 " + " ".join(f"{t:.6g} {{{v}*vdd}}" for t, v in clock) + ")")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran 20p {stop + 2e-9:.6g}",
              "wrdata zq_ramp.dat v(xzq.z) v(cmp) v(clk)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class RampMissed(LegsError):
    """The offset ramp did not cross the comparator's threshold."""


def _ramp_offset(folder, ramp_code, lo_src, hi_src, vq):
    """The comparator's threshold as an offset from VDDQ/2 (V), from one ramp of the bench source from lo_src
    to hi_src. Raises RampMissed if CMP does not turn from 0 to 1 along it, LegsError if it turns twice."""
    run_deck(folder / "zq_ramp", "zq_ramp", _ramp_body(ramp_code, lo_src, hi_src), ZQ_CELLS, timeout=900)
    ramp = meas.read_wrdata(folder / "zq_ramp" / "zq_ramp.dat", ["v(xzq.z)", "v(cmp)", "v(clk)"])
    cmp_levels, vz_at = [], []
    for k in range(RAMP_CLOCKS):
        t_edge = k * 2e-9 + 1e-9
        vz_at.append(meas.sample(ramp["time"], ramp["v(xzq.z)"], t_edge))
        cmp_levels.append(meas.sample(ramp["time"], ramp["v(cmp)"], t_edge + 1.8e-9))
    return ramp_threshold(vz_at, cmp_levels, vq)


def ramp_threshold(vz_at, cmp_levels, vq):
    """The threshold's offset from VDDQ/2 (V): half way between the node voltages of the last clock that read 0
    and the first that read 1. Raises RampMissed when CMP never reads 1 or does not go from 0 to 1 between the
    ramp's ends, LegsError when it turns back."""
    top = max(cmp_levels)
    if top < 0.5:
        raise RampMissed("CMP never went high along the offset ramp")
    states = [int(level > top / 2) for level in cmp_levels]
    if states[0] != 0 or states[-1] != 1:
        raise RampMissed(f"the offset ramp did not cross the threshold (CMP {states[0]} at the start, {states[-1]} at the end)")
    first = states.index(1)
    if any(s == 0 for s in states[first:]):
        raise LegsError("CMP flipped more than once along the offset ramp")
    return 0.5 * (vz_at[first] + vz_at[first - 1]) - vq / 2


def bracket(vz, cmp, margin=RAMP_MARGIN_V):
    """The node voltages (V) between which the comparator's threshold lies, from the sweep's decisions
    (CMP = 1 above the threshold) at the DC node voltages vz of the same codes, widened by margin."""
    above = [v for v, c in zip(vz, cmp) if c]
    below = [v for v, c in zip(vz, cmp) if not c]
    lo = max(below) if below else min(vz) - RAMP_OPEN_V
    hi = min(above) if above else max(vz) + RAMP_OPEN_V
    if lo >= hi:
        raise LegsError(f"the comparator's decisions are not ordered by the node voltage ({lo:.4f} V decided 0, "
                        f"{hi:.4f} V decided 1)")
    return lo - margin, hi + margin


def _decisions(wave, count, t0, vdd):
    """CMP just before the end of each slot (after its CLK edge has resolved), as 0/1."""
    times = [t0 + (k + 1) * SLOT_S - 0.3e-9 for k in range(count)]
    levels = meas.sample(wave["time"], wave["v(cmp)"], times)
    out = []
    for t, level in zip(times, np.atleast_1d(levels)):
        if 0.2 * vdd < level < 0.8 * vdd:
            raise LegsError(f"CMP at {t:.4g} s is {level:.3f} V, neither 0 nor 1")
        out.append(int(level > 0.5 * vdd))
    return out


def _settle(wave, node, count, t0):
    """The longest time from a code edge until node stays within SETTLE_V of its value at the slot's
    CLK edge (before the comparator's kickback)."""
    t, v = wave["time"], wave[node]
    worst = 0.0
    for k in range(1, count):
        start = t0 + k * SLOT_S
        end = start + CLK_AT_S
        final = meas.sample(t, v, end - 20e-12)
        inside = (t >= start) & (t <= end - 20e-12)
        tt, vv = t[inside], v[inside]
        if len(tt) < 2:
            raise LegsError("the sweep's waveform has too few points in a slot")
        off = np.nonzero(np.abs(vv - final) > SETTLE_V)[0]
        settled_at = start if not len(off) else tt[min(off[-1] + 1, len(tt) - 1)]
        worst = max(worst, settled_at - start)
    if worst > 0.8 * CLK_AT_S:
        raise LegsError(f"the replica node did not settle before the CLK edge ({worst:.3g} s)")
    return worst


def zq(folder):
    """The ZQ replica at its balance point at the corner in force (see the module's docstring)."""
    folder = pathlib.Path(folder)
    dc0 = _dc(folder, 0)
    vq = dc0["vq"]
    vz = [dc0[f"vz_{code}"] for code in range(CODES)]
    pd = []
    for code in range(CODES):
        current = (vq - dc0[f"vp_{code}"]) / RZQ_OHM
        if current <= 0:
            raise LegsError(f"no current through the bench 240 ohm at PDCAL {code}")
        pd.append(vz[code] / current)
    pd = _ohms(pd, "pull-down replica")
    # PHASE 0: the comparator's decision at every code (transient), then its threshold, by a slow ramp
    # across the interval that those decisions leave
    cmp0, settle0 = _sweep(folder, 0)
    ramp_code = search(lambda c: cmp0[c])
    gain = pd[ramp_code] / (pd[ramp_code] + RZQ_OHM)        # V(Z) per volt of the bench source
    # the ramp maps the bracket to the bench source by the DC gain, which pad_esd and the replica's own
    # non-linearity bend a little; where the ramp then misses the threshold (seen away from the locked
    # corners, in the calibration cases), it runs once more with RAMP_WIDEN times the margin
    for margin in (RAMP_MARGIN_V, RAMP_WIDEN * RAMP_MARGIN_V):
        lo_v, hi_v = bracket(vz, cmp0[:CODES], margin)
        try:
            offset = _ramp_offset(folder, ramp_code, lo_v / gain, hi_v / gain, vq)
            break
        except RampMissed:
            if margin != RAMP_MARGIN_V:
                raise
    # the code the logic's search ends at in PHASE 0, from the DC node and the measured threshold
    pdcal = search(lambda c: int(vz[c] - vq / 2 > offset))
    dc1 = _dc(folder, 1, pdcal)
    pu = []
    for code in range(CODES):
        vm = dc1[f"vm_{code}"]
        if not 0 < vm < vq:
            raise LegsError(f"V(M) = {vm!r} V at PUCAL {code}")
        pu.append(pd[pdcal] * (vq - vm) / vm)
    pu = _ohms(pu, "pull-up replica")
    pucal = search(lambda c: int(vq / 2 - dc1[f"vm_{c}"] > offset))
    cmp1, settle1 = _sweep(folder, 1, pdcal)
    return {"rzq_ohm": RZQ_OHM, "pd_ohm": pd, "pu_ohm": pu, "cmp_offset_v": float(offset),
            "settle_s": float(max(settle0, settle1)),
            "decisions": {"pd_cmp": cmp0[:CODES], "pu_cmp": cmp1[:CODES], "pdcal_dc": pdcal, "pucal_dc": pucal,
                          "vz_v": vz, "vm_v": [dc1[f"vm_{c}"] for c in range(CODES)], "vddq": vq}}


# ---------------------------------------------------------------- the replica's own bench


def flip_report(z):
    """Lines and a verdict: does the comparator's transient decision flip at the code where the replica
    crosses its target? Returns (lines, failures)."""
    d = z["decisions"]
    target_pd = RZQ_OHM * (0.5 + z["cmp_offset_v"] / d["vddq"]) / (0.5 - z["cmp_offset_v"] / d["vddq"])
    lines, failures = [], 0
    for side, cmp, ohms in (("pd", d["pd_cmp"], z["pd_ohm"]), ("pu", d["pu_cmp"], z["pu_ohm"])):
        if side == "pd":
            target = target_pd
        else:
            pdr = z["pd_ohm"][d["pdcal_dc"]]
            target = pdr * (0.5 + z["cmp_offset_v"] / d["vddq"]) / (0.5 - z["cmp_offset_v"] / d["vddq"])
        expect = [int(r > target) for r in ohms]
        wrong = [c for c in range(CODES) if expect[c] != cmp[c]]
        failures += len(wrong)
        found = search(lambda c: cmp[c])
        lines.append(f"{side}: target {target:.1f} ohm; codes with CMP = 1: "
                     f"{[c for c in range(CODES) if cmp[c]]}; search ends at {found} "
                     f"({ohms[found]:.1f} ohm; next code {ohms[min(found + 1, 15)]:.1f} ohm); "
                     f"decisions against the DC crossing wrong at codes {wrong}")
        lines.append(f"zq_{side}_code = {found}")
        lines.append(f"zq_{side}_ohm = {ohms[found]:.2f}")
    lines.append(f"zq_flip_errors = {failures}")
    return lines, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="zq_replica's own bench: decisions against the replica's crossing")
    parser.add_argument("--out", default=None)
    parser.add_argument("--corner", help="a corner of the locked limits (by hand; under signoff the corner is sign-off's)")
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    folder = pathlib.Path(args.out or spice.ROOT / "build" / "zq" / spice.corner_name())
    z = zq(folder)
    for code in range(CODES):
        print(f"code {code:2d}: pd {z['pd_ohm'][code]:7.1f} ohm CMP {z['decisions']['pd_cmp'][code]}   "
              f"pu {z['pu_ohm'][code]:7.1f} ohm CMP {z['decisions']['pu_cmp'][code]}")
    print(f"cmp_offset_v = {z['cmp_offset_v']:.6g}")
    print(f"settle_s = {z['settle_s']:.4g}")
    lines, failures = flip_report(z)
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
