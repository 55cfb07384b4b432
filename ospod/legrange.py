"""The driver legs' code range (make leg-range): where the ZQ search lands on one leg, over the supply,
temperature and process cases, on the schematic leg and on the drawn one.

    python -m ospod.legrange [--extracted NETLIST] [--offset-pd 0.002] [--offset-pu 0.0085] [--jobs 3] [--out build/leg-range]

The cases: the 45 of the calibration cases (ospod.calcases: process tt, ss, ff, sf, fs x VDD = VDDQ 1.14, 1.2,
1.26 V x 0, 27, 95 degC; resistors and MIM at their worst-case-slow corner with ss, best-case with ff, typical
otherwise), and the four split supplies at the slow end (ss, 95 degC, wcs) and the fast end (ff, 0 degC, bcs):
VDD 1.14 / VDDQ 1.26 and VDD 1.26 / VDDQ 1.14. The three locked corners are among the 45.

For each case, one leg of the leg array pod_legs (ospod.char.legs.leg_body: leg MEASURED_LEG of each side, every
other gate off, codes 0..15, DQ forced at 0.2 / 0.5 / 0.8 VDDQ, pull-down gates at VDD, pull-up gates at 0 on
and VDDQ off), on the schematic (circuits/pod_legs.sp with its legs) and, with --extracted, on the drawn array's
extraction (`signoff extract signoff/pod_legs.toml pod_legs`), whose leg equals a ZQ replica leg drawn from the
same leg. Then the ideal search (a comparator with no offset of its own; ospod.char.legs.search):
- pull-down: the last code whose RON at 0.5 VDDQ is above T_pd = 240 x (0.5 - o_pd) / (0.5 + o_pd) ohm (the
  reference's tap VL sits o_pd x VDDQ below VDDQ/2);
- pull-up: the last code whose RON is above T_pu = RON_pd(its found code) x (0.5 - o_pu) / (0.5 + o_pu) (VH sits
  o_pu x VDDQ above VDDQ/2).
Printed a side: the crossing (the fractional code where RON at 0.5 VDDQ equals the target, linear in RON between
codes, extrapolated past code 0 or 15), the code found, the step at the target (RON at the crossing's code below
less RON at the code above, ohm), the RON at the found code at 0.2 / 0.5 / 0.8 VDDQ against the locked limits
file's six RON rows; for the pull-up also its band, the crossings for any landing of the pull-down inside its
step (T_pu from T_pd x ratio up to (T_pd + the pull-down's step) x ratio). And the current of the leg at code
15 with the whole VDDQ across it (DQ at VDDQ for the pull-down, at 0 for the pull-up).

A case is flagged when a found code lies outside CODE_RANGE (2..13), a crossing outside CROSS_RANGE (2.5..13.5)
or a RON outside its row. Written: OUT/results.md (generated) and OUT/results.json. A simulation that fails, or
a value ngspice did not print, exits 1 after the table is written; flagged cases are results, listed, exit 0.
"""

import argparse
import concurrent.futures
import json
import math
import os
import pathlib
import sys

from . import calcases, spice
from .array import gate_nets
from .char import legs as char_legs
from .char import zq as char_zq

RZQ_OHM = char_zq.RZQ_OHM
OFFSETS = (0.002, 0.0085)                    # the ZQ reference's taps from VDDQ/2, in VDDQ: VL below, VH above
                                             # (zq_replica; design note "zq: mismatch moved the tt codes by one step")
CODES = char_legs.CODES
CODE_RANGE = (2, 13)                         # the codes a search may end at with room for drift either side
CROSS_RANGE = (2.5, 13.5)                    # the crossings, with room for the comparator's residual offset
SPLITS = [("ss", 95, 1.14, 1.26), ("ss", 95, 1.26, 1.14), ("ff", 0, 1.14, 1.26), ("ff", 0, 1.26, 1.14)]
SCHEMATIC_CELLS = ["pod_legs", "pod_leg_pd", "pod_leg_pu"]
LEG = char_legs.MEASURED_LEG


class RangeError(RuntimeError):
    """A case could not be measured or judged."""


def cases():
    """The 45 calibration cases (VDD = VDDQ) and the four split-supply cases, each with its passive corner."""
    out = []
    for case in calcases.cases():
        passive = calcases.PASSIVES.get(case["process"], "typ")
        out.append({"name": case["name"], "process": case["process"], "passive": passive, "temp": case["temp"],
                    "vdd": case["v"], "vddq": case["v"]})
    for process, temp, vdd, vddq in SPLITS:
        out.append({"name": f"{process}_vdd{vdd:.2f}_vddq{vddq:.2f}_{temp}C", "process": process,
                    "passive": calcases.PASSIVES[process], "temp": temp, "vdd": vdd, "vddq": vddq})
    return out


def locked_names():
    """{case name: locked corner name} for the cases that are the locked limits file's corners."""
    found = {}
    for name, corner in spice.corners().items():
        passive = corner.get("res", "typ")
        vddq = corner.get("params", {}).get("vddq")
        for case in cases():
            if (case["process"], case["passive"], case["temp"], case["vdd"], case["vddq"]) == \
                    (corner["process"], passive, corner["temp"], corner["vdd"], vddq):
                found[case["name"]] = name
    if len(found) != len(spice.corners()):
        raise RangeError(f"the locked corners {sorted(spice.corners())} are not all among the cases")
    return found


def header(case):
    p = case["passive"]
    return spice.model_header(case["process"], p, p, p, case["temp"], case["vdd"], {"vddq": case["vddq"]})


def current_body():
    """Leg LEG of each side at code 15 with the whole VDDQ across it: DQ at VDDQ (pull-down), at 0 (pull-up)."""
    lines = ["VQ VQ 0 {vddq}", "VH H 0 {vdd}"]
    lines += [f"VCPD{i} CPD{i} 0 {{vdd}}" for i in range(4)] + [f"VCPU{i} CPU{i} 0 0" for i in range(4)]
    lines += [f"XD D {' '.join(gate_nets('pd', LEG))} VQ 0 pod_legs", "VD D 0 {vddq}",
              f"XU U {' '.join(gate_nets('pu', LEG))} VQ 0 pod_legs", "VU U 0 0",
              ".control", "op", "let i15pd = -i(VD)", "let i15pu = i(VU)", "print i15pd i15pu", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tables(log):
    """{"pd": [[16] x 3], "pu": [[16] x 3]} (ohm) from leg_body's log; a missing or non-physical value raises."""
    got = spice.values(log)
    out = {}
    for side in ("pd", "pu"):
        rows = []
        for j in range(3):
            row = []
            for code in range(CODES):
                name = f"r{side}_{code}_{j}"
                if name not in got:
                    raise RangeError(f"ngspice printed no {name}")
                value = got[name]
                if not (math.isfinite(value) and 10.0 < value < 1e6):
                    raise RangeError(f"{name} = {value!r} ohm is not a leg resistance")
                row.append(value)
            rows.append(row)
        out[side] = rows
    return out


def currents(log):
    got = spice.values(log)
    out = {}
    for side in ("pd", "pu"):
        value = got.get(f"i15{side}")
        if value is None or not (math.isfinite(value) and 0 < value < 0.1):
            raise RangeError(f"no code-15 current of the {side} leg ({value!r})")
        out[side] = value
    return out


def crossing(ron, target):
    """The fractional code where a falling RON table crosses target: linear in RON between codes, extrapolated
    from the first two codes below code 0 and from the last two past code 15."""
    if any(b >= a for a, b in zip(ron, ron[1:])):
        raise RangeError("a RON table that does not fall with the code")
    if ron[0] <= target:
        return (ron[0] - target) / (ron[0] - ron[1])
    for c in range(CODES - 1):
        if ron[c] > target >= ron[c + 1]:
            return c + (ron[c] - target) / (ron[c] - ron[c + 1])
    return CODES - 1 + (ron[-1] - target) / (ron[-2] - ron[-1])


def found(ron, target):
    """The code the logic's search ends at with an ideal comparator: RON above target means 'code up'."""
    return char_legs.search(lambda c: int(ron[c] > target))


def step_at(ron, x):
    """RON of the code below the crossing x less that of the code above (ohm); codes 0..1 or 14..15 at the ends."""
    c = min(max(int(math.floor(x)), 0), CODES - 2)
    return ron[c] - ron[c + 1]


def analyse(table, offsets=OFFSETS):
    """The ideal search on one leg's tables: each side's target, crossing, found code, step and RON there.
    offsets: (VL's, VH's) distance from VDDQ/2 in VDDQ, which set the pull-down's and the pull-up's ratios."""
    ratio_pd, ratio = ((0.5 - o) / (0.5 + o) for o in offsets)
    pd5, pu5 = table["pd"][1], table["pu"][1]
    t_pd = RZQ_OHM * ratio_pd
    out = {"t_pd": t_pd}
    for side, ron, target in (("pd", pd5, t_pd), ("pu", pu5, None)):
        if side == "pu":
            target = pd5[out["pd_code"]] * ratio
            out["t_pu"] = target
        x = crossing(ron, target)
        code = found(ron, target)
        out.update({f"{side}_x": x, f"{side}_code": code, f"{side}_step": step_at(ron, x),
                    f"{side}_ron": [table[side][j][code] for j in range(3)]})
    out["pu_band"] = [crossing(pu5, (t_pd + out["pd_step"]) * ratio), crossing(pu5, t_pd * ratio)]
    return out


def flags(result, bounds):
    """What lies outside CODE_RANGE, CROSS_RANGE or a RON row, as short strings."""
    out = []
    for side in ("pd", "pu"):
        code, x = result[f"{side}_code"], result[f"{side}_x"]
        if not CODE_RANGE[0] <= code <= CODE_RANGE[1]:
            out.append(f"{side} code {code}")
        if not CROSS_RANGE[0] <= x <= CROSS_RANGE[1]:
            out.append(f"{side} crossing {x:.2f}")
        for row, ron in zip(calcases.ROWS[side], result[f"{side}_ron"]):
            if not bounds[row][0] <= ron <= bounds[row][1]:
                out.append(f"{row} {ron:.1f}")
    return out


def extremes(results, kind, side):
    """(lowest, highest) crossing of one side over the results that have kind, each as (x, case name)."""
    xs = [(r[kind][f"{side}_x"], r["name"]) for r in results if kind in r]
    if not xs:
        raise RangeError(f"no {kind} result")
    return min(xs), max(xs)


def netlist_file(folder, extracted):
    """The include file of one run: the extraction, or the schematic array with its legs."""
    path = folder / "netlist.spice"
    if extracted:
        path.write_text(f".include {pathlib.Path(extracted).resolve()}\n")
    else:
        path.write_text("".join(f".include {spice.ROOT}/circuits/{c}.sp\n" for c in SCHEMATIC_CELLS))
    return path


def run_one(case, folder, extracted):
    folder.mkdir(parents=True, exist_ok=True)
    include = netlist_file(folder, extracted)
    head = header(case)
    out = {}
    for name, body in (("legs", char_legs.leg_body()), ("current", current_body())):
        deck = folder / f"{name}.sp"
        deck.write_text(f"* ospod leg range: {name}, case {case['name']}\n{head}.include {include}\n{body}")
        out[name] = spice.run(deck, folder)
    return tables(out["legs"]), currents(out["current"])


def run_case(case, out, extracted, offsets):
    result = dict(case)
    try:
        for kind, netlist in (("schematic", None), ("extracted", extracted)):
            if kind == "extracted" and not extracted:
                continue
            table, amps = run_one(case, pathlib.Path(out).resolve() / kind / case["name"], netlist)
            result[kind] = analyse(table, offsets)
            result[kind]["table"] = table
            result[kind]["i15"] = amps
    except Exception as error:             # a failed case is recorded with its reason, and fails the run
        result["error"] = f"{type(error).__name__}: {error}"
    return result


def summarise(results, bounds, offsets, source):
    locked = locked_names()
    kinds = [k for k in ("schematic", "extracted") if any(k in r for r in results)]
    lines = [f"<!-- Generated by `python -m ospod.legrange` ({source}); do not edit: rerun it. -->", "",
             f"# The driver legs' code range, the reference's taps {offsets[0]} VDDQ below and {offsets[1]} VDDQ above "
             "VDDQ/2", "",
             f"Target T_pd = {RZQ_OHM * (0.5 - offsets[0]) / (0.5 + offsets[0]):.2f} ohm; T_pu = RON_pd(found) x "
             f"{(0.5 - offsets[1]) / (0.5 + offsets[1]):.5f}. Crossing: fractional code; step: ohm at the target; "
             "band: the pull-up's crossings for any pull-down landing inside its step.", ""]
    flagged, failed = [], []
    for kind in kinds:
        lines += [f"## {kind}", "",
                  "| case | pd crossing | pd code | pd step | pd RON 0.2/0.5/0.8 | pu crossing | pu code | pu step "
                  "| pu band | pu RON 0.2/0.5/0.8 | code-15 current pd / pu (mA) | flags |",
                  "|---" * 12 + "|"]
        for r in results:
            if "error" in r:
                if kind == kinds[0]:
                    failed.append(f"{r['name']}: {r['error']}")
                lines.append(f"| {r['name']} | failed: {r['error'][:100]} |")
                continue
            a = r[kind]
            bad = flags(a, bounds)
            if bad:
                flagged.append(f"{r['name']} {kind}: {', '.join(bad)}")
            name = r["name"] + (f" ({locked[r['name']]})" if r["name"] in locked else "")
            lines.append(f"| {name} | {a['pd_x']:.2f} | {a['pd_code']} | {a['pd_step']:.1f} | "
                         + " / ".join(f"{v:.1f}" for v in a["pd_ron"])
                         + f" | {a['pu_x']:.2f} | {a['pu_code']} | {a['pu_step']:.1f} | "
                         f"{a['pu_band'][0]:.2f}..{a['pu_band'][1]:.2f} | "
                         + " / ".join(f"{v:.1f}" for v in a["pu_ron"])
                         + f" | {a['i15']['pd'] * 1e3:.2f} / {a['i15']['pu'] * 1e3:.2f} | {', '.join(bad) or '-'} |")
        lines.append("")
    summary = []
    for kind in kinds:
        if not any(kind in r for r in results):
            continue
        for side in ("pd", "pu"):
            (lo, lo_name), (hi, hi_name) = extremes(results, kind, side)
            summary.append(f"{kind} {side}: crossing {lo:.2f} ({lo_name}) to {hi:.2f} ({hi_name})")
        bands = [r[kind]["pu_band"] for r in results if kind in r]
        summary.append(f"{kind} pu band: {min(b[0] for b in bands):.2f} to {max(b[1] for b in bands):.2f}")
    lines[6:6] = summary + ["", "Flagged: " + ("; ".join(flagged) if flagged else "none"),
                            "Failed: " + ("; ".join(failed) if failed else "none"), ""]
    return "\n".join(lines) + "\n", summary, flagged, failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--extracted", help="the drawn array's extracted netlist (subcircuit pod_legs)")
    parser.add_argument("--offset-pd", type=float, default=OFFSETS[0], help="VL's distance below VDDQ/2, in VDDQ")
    parser.add_argument("--offset-pu", type=float, default=OFFSETS[1], help="VH's distance above VDDQ/2, in VDDQ")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "leg-range"))
    parser.add_argument("--only", help="comma-separated case names (a shorter run)")
    args = parser.parse_args(argv)
    if args.extracted and not pathlib.Path(args.extracted).is_file():
        parser.error(f"no extracted netlist {args.extracted}")
    offsets = (args.offset_pd, args.offset_pu)
    for offset in offsets:
        if not 0 <= offset < 0.1:
            parser.error(f"an offset of {offset} VDDQ is not a reference offset")
    todo = cases()
    if args.only:
        names = set(args.only.split(","))
        todo = [c for c in todo if c["name"] in names]
        if len(todo) != len(names):
            parser.error(f"no case named {', '.join(sorted(names - {c['name'] for c in todo}))}")
    bounds = calcases.limits()
    os.environ.pop("SIGNOFF_NETLIST", None)
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_case, todo, [args.out] * len(todo), [args.extracted] * len(todo),
                                [offsets] * len(todo)))
    source = "schematic" + (f" and {args.extracted}" if args.extracted else "")
    text, summary, flagged, failed = summarise(results, bounds, offsets, source)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.md").write_text(text)
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print("\n".join(summary))
    print(f"flagged: {len(flagged)}; failed: {len(failed)}; table: {out / 'results.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
