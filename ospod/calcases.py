"""The calibration cases, schematic against extracted (make cal-cases): ZQ calibration over 45 PVT cases.

    python -m ospod.calcases [--extracted NETLIST] [--jobs N] [--out build/cal-cases]

The cases: process tt, ss, ff, sf, fs (the kit's MOS sections; resistors and MIM at their worst-case-slow
corner with ss, best-case with ff, typical otherwise), VDD = VDDQ = 1.14, 1.2, 1.26 V, 0, 27, 95 degC.
For each case, as the ron bench does at a locked corner (ospod.ron): the ZQ replica and one schematic leg are
simulated (ospod.ron.zq_model), and the logic's ZQ calibration runs on that model (ospod.ron.logic_codes)
to give PDCAL and PUCAL. Then the leg at those codes, at 0.2, 0.5 and 0.8 VDDQ:
- schematic: pod_leg_pd / pod_leg_pu (the model's table at the code);
- extracted (with --extracted, the drawn array's netlist, `signoff extract signoff/pod_legs.toml pod_legs`):
  every one of the seven legs of each side of pod_legs, strap included, DQ at the pad end; the worst leg.
A side passes a case when its leg lies inside all three of its rows' limits (ron_pd_0p2 .. ron_pu_0p8 of the
locked limits file), as the SSTL design guide counts its cases. Written: OUT/results.md (a table a case, the
counts "pd: N/45 schematic, M/45 extracted", the failing cases) and OUT/results.json. A case whose
simulation fails is counted as failed and says so; the command then exits 1 after writing the table.
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import sys
import tomllib

from . import spice
from .array import CAL_BITS, LEGS, gate_nets
from .char import run_deck

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES = (1.14, 1.2, 1.26)
TEMPS = (0, 27, 95)
PASSIVES = {"ss": "wcs", "ff": "bcs"}          # resistor and MIM corner with each MOS corner; typical otherwise
VQ_FRAC = (0.2, 0.5, 0.8)
ROWS = {"pd": ["ron_pd_0p2", "ron_pd_0p5", "ron_pd_0p8"], "pu": ["ron_pu_0p2", "ron_pu_0p5", "ron_pu_0p8"]}
ARRAY_CELLS = ["pod_legs", "pod_leg_pu", "pod_leg_pd"]


class CaseError(RuntimeError):
    """A case could not be run or judged."""


def cases():
    return [{"name": f"{p}_{v:.2f}V_{t}C", "process": p, "v": v, "temp": t} for p in PROCESSES for v in SUPPLIES for t in TEMPS]


def limits():
    """{row: (min, max)} of the six RON rows of the locked limits file (ohm)."""
    with open(spice.LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    found = {row["name"]: (row["min"], row["max"]) for row in table["spec"] if row["name"] in sum(ROWS.values(), [])}
    missing = [name for name in sum(ROWS.values(), []) if name not in found]
    if missing:
        raise CaseError(f"the limits file has no row {', '.join(missing)}")
    return found


def header(case):
    """The model, temperature and supply lines of one case (both supplies at the case's voltage)."""
    passive = PASSIVES.get(case["process"], "typ")
    return spice.model_header(case["process"], passive, passive, passive, case["temp"], case["v"], {"vddq": case["v"]})


def fixed_body(pdcal, pucal):
    """Every leg of each side of pod_legs at its code, DQ held at 0.2 / 0.5 / 0.8 VDDQ (one DC point)."""
    lines = ["VQ VQ 0 {vddq}", "VH H 0 {vdd}", ".csparam vq={vddq}"]
    for i in range(CAL_BITS):
        lines.append(f"VCPD{i} CPD{i} 0 {{vdd}}" if (pdcal >> i) & 1 else f"VCPD{i} CPD{i} 0 0")
        lines.append(f"VCPU{i} CPU{i} 0 0" if (pucal >> i) & 1 else f"VCPU{i} CPU{i} 0 {{vddq}}")
    prints = []
    for side, sign in (("pd", "-"), ("pu", "")):
        for k in range(LEGS):
            for j, frac in enumerate(VQ_FRAC):
                node = f"D{side}{k}_{j}"
                lines.append(f"X{side}{k}_{j} {node} {' '.join(gate_nets(side, k))} VQ 0 pod_legs")
                lines.append(f"V{node} {node} 0 {{{frac}*vddq}}")
                volts = f"{frac}*vq" if side == "pd" else f"{1 - frac:.6g}*vq"
                prints.append(f"let r_{side}_{k}_{j} = {volts}/({sign}i(v{node.lower()}))")
                prints.append(f"print r_{side}_{k}_{j}")
    return "\n".join(lines + [".control", "op"] + prints + [".endc", ".end"]) + "\n"


def judge(side, ohms, bounds):
    """True when the three RON (0.2, 0.5, 0.8 VDDQ) of a side lie inside its rows' limits."""
    return all(bounds[row][0] <= r <= bounds[row][1] for row, r in zip(ROWS[side], ohms))


def run_case(case, out, extracted):
    """One case in its own folder: codes, the schematic leg and (with extracted) the array's worst leg."""
    from . import ron
    folder = pathlib.Path(out).resolve() / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(case))
    os.environ.update({"SIGNOFF_HEADER": str(head), "SIGNOFF_CORNER": case["name"],
                       "SIGNOFF_VDD": str(case["v"]), "SIGNOFF_VDDQ": str(case["v"])})
    os.environ.pop("SIGNOFF_NETLIST", None)
    result = dict(case)
    try:
        model_json, _, table = ron.zq_model(folder)
        codes = ron.logic_codes(model_json, folder / "rtl")
        pdcal, pucal = int(codes["pdcal"]), int(codes["pucal"])
        result.update(pdcal=pdcal, pucal=pucal, zq_fail=int(codes["zq_fail"]))
        result["schematic"] = {"pd": [table["pd_ohm"][j][pdcal] for j in range(3)],
                               "pu": [table["pu_ohm"][j][pucal] for j in range(3)]}
        if extracted:
            net = folder / "array_netlist.spice"
            net.write_text(f".include {pathlib.Path(extracted).resolve()}\n"
                           + "".join(f".include {spice.ROOT}/circuits/{c}.sp\n" for c in ARRAY_CELLS[1:]))
            os.environ["SIGNOFF_NETLIST"] = str(net)
            log = run_deck(folder / "array", "array", fixed_body(pdcal, pucal), ARRAY_CELLS, timeout=1200)
            got = spice.values(log)
            legs = {side: [[got[f"r_{side}_{k}_{j}"] for j in range(3)] for k in range(LEGS)] for side in ("pd", "pu")}
            result["extracted_legs"] = legs
    except Exception as error:          # a failed case is a failed case, recorded with its reason
        result["error"] = f"{type(error).__name__}: {error}"
    return result


def summarise(results, bounds, extracted):
    lines = ["# ZQ calibration cases, schematic against extracted (generated by `python -m ospod.calcases`)", ""]
    counts = {(s, v): 0 for s in ("pd", "pu") for v in ("schematic", "extracted")}
    failing = []
    lines.append("| case | PDCAL | PUCAL | pd schematic 0.2/0.5/0.8 (ohm) | pd | pu schematic | pu |"
                 + (" pd extracted, worst leg | pd | pu extracted, worst leg | pu |" if extracted else ""))
    lines.append("|---" * (7 + (4 if extracted else 0)) + "|")
    for r in results:
        if "error" in r:
            lines.append(f"| {r['name']} | failed: {r['error'][:120]} |")
            failing.append(f"{r['name']} (simulation failed)")
            continue
        row = [r["name"], str(r["pdcal"]), str(r["pucal"])]
        for side in ("pd", "pu"):
            ok = judge(side, r["schematic"][side], bounds)
            counts[(side, "schematic")] += ok
            row += [" / ".join(f"{x:.1f}" for x in r["schematic"][side]), "in" if ok else "OUT"]
            if not ok:
                failing.append(f"{r['name']} {side} schematic")
        if extracted:
            for side in ("pd", "pu"):
                legs = r["extracted_legs"][side]
                bad = [k for k in range(LEGS) if not judge(side, legs[k], bounds)]
                worst = max(range(LEGS), key=lambda k: abs(legs[k][1] - 240.0))
                counts[(side, "extracted")] += not bad
                row += [" / ".join(f"{x:.1f}" for x in legs[worst]) + f" (leg {worst})",
                        "in" if not bad else f"OUT (legs {', '.join(map(str, bad))})"]
                if bad:
                    failing.append(f"{r['name']} {side} extracted")
        lines.append("| " + " | ".join(row) + " |")
    n = len(results)
    summary = [f"pd: {counts[('pd', 'schematic')]}/{n} schematic" + (f", {counts[('pd', 'extracted')]}/{n} extracted" if extracted else ""),
               f"pu: {counts[('pu', 'schematic')]}/{n} schematic" + (f", {counts[('pu', 'extracted')]}/{n} extracted" if extracted else "")]
    lines[1:1] = ["", *summary, "", "Failing: " + ("; ".join(failing) if failing else "none"), ""]
    return "\n".join(lines) + "\n", summary, failing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--extracted", help="the drawn array's extracted netlist (subcircuit pod_legs)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "cal-cases"))
    parser.add_argument("--only", help="comma-separated case names (a shorter run)")
    args = parser.parse_args(argv)
    if args.extracted and not pathlib.Path(args.extracted).is_file():
        parser.error(f"no extracted netlist {args.extracted}")
    bounds = limits()
    todo = cases()
    if args.only:
        names = set(args.only.split(","))
        todo = [c for c in todo if c["name"] in names]
        if not todo:
            parser.error(f"no case named {args.only}")
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_case, todo, [args.out] * len(todo), [args.extracted] * len(todo)))
    text, summary, failing = summarise(results, bounds, args.extracted)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.md").write_text(text)
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print("\n".join(summary))
    print(f"table: {out / 'results.md'}")
    return 1 if any("error" in r for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
