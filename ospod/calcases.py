"""The calibration cases, schematic against extracted (make cal-cases): ZQ calibration over 45 PVT cases and four
split supplies.

    python -m ospod.calcases [--replica NETLIST --array NETLIST] [--jobs N] [--out build/cal-cases]

The cases: process tt, ss, ff, sf, fs (the kit's MOS sections; resistors and MIM at their worst-case-slow
corner with ss, best-case with ff, typical otherwise), VDD = VDDQ = 1.14, 1.2, 1.26 V, 0, 27, 95 degC; and the
splits VDD / VDDQ = 1.14 / 1.26 V and 1.26 / 1.14 V at the slow end (ss, 95 degC) and the fast end (ff, 0 degC).
For each case, in each view, as the ron bench does at a locked corner (ospod.ron): the ZQ replica (behind the ZQ
pin's pad) and one leg are simulated (ospod.ron.zq_model), and the logic's ZQ calibration runs on that model
(ospod.ron.logic_codes) to give PDCAL and PUCAL. Then the leg at those codes, at 0.2, 0.5 and 0.8 VDDQ:
- schematic view: the replica's schematic and the schematic leg (the model's table at the code);
- extracted view (with --replica and --array: `signoff extract signoff/zq_replica.toml zq_replica` and
  `signoff extract signoff/pod_legs.toml pod_legs`): the drawn replica's extraction gives the codes, and every
  one of the seven legs of each side of the drawn array, strap included, DQ at the pad end, is judged there;
  the worst leg.
A side passes a case when its leg lies inside all three of its rows' limits (ron_pd_0p2 .. ron_pu_0p8 of the
locked limits file), as the SSTL design guide counts its cases; the codes must also lie inside 2..13 (a search
that ends at 0 or 15 is a flagged failure, and one step from it leaves no room for drift). Written:
OUT/results.md (a table a case, the counts "pd: N/45 schematic, M/45 extracted", the split cases beside them,
the failing cases) and OUT/results.json. A case whose simulation fails is counted as failed and says so; the
command then exits 1 after writing the table.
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
# schematics beside the replica's extraction: the ZQ pin's pad, and zq_cmp for the comparator's mismatch deck (it runs
# zq_cmp alone; inside the replica the comparator is part of the flat extraction), as signoff/ospod.toml lists it
REPLICA_CELLS = ["pad_esd", "zq_cmp"]
CODE_RANGE = (2, 13)
SPLITS = [("ss", 95, 1.14, 1.26), ("ss", 95, 1.26, 1.14), ("ff", 0, 1.14, 1.26), ("ff", 0, 1.26, 1.14)]


class CaseError(RuntimeError):
    """A case could not be run or judged."""


def cases():
    """The 45 PVT cases, VDD = VDDQ = v."""
    return [{"name": f"{p}_{v:.2f}V_{t}C", "process": p, "v": v, "vddq": v, "temp": t}
            for p in PROCESSES for v in SUPPLIES for t in TEMPS]


def split_cases():
    """The four split-supply cases (v is VDD, vddq VDDQ)."""
    return [{"name": f"{p}_{t}C_vdd{vdd:.2f}_vddq{vddq:.2f}", "process": p, "v": vdd, "vddq": vddq, "temp": t,
             "split": True} for p, t, vdd, vddq in SPLITS]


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
    """The model, temperature and supply lines of one case (VDD at v, VDDQ at vddq)."""
    passive = PASSIVES.get(case["process"], "typ")
    return spice.model_header(case["process"], passive, passive, passive, case["temp"], case["v"],
                              {"vddq": case["vddq"]})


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


def _view(case, folder, netlist=None):
    """One view of a case: the codes the logic finds on the replica and the leg table (netlist: sign-off-style
    netlist of extractions, else the schematics)."""
    from . import ron
    if netlist:
        os.environ["SIGNOFF_NETLIST"] = str(netlist)
    else:
        os.environ.pop("SIGNOFF_NETLIST", None)
    model_json, _, table = ron.zq_model(folder)
    codes = ron.logic_codes(model_json, folder / "rtl")
    pdcal, pucal = int(codes["pdcal"]), int(codes["pucal"])
    return {"pdcal": pdcal, "pucal": pucal, "zq_fail": int(codes["zq_fail"]),
            "pd": [table["pd_ohm"][j][pdcal] for j in range(3)], "pu": [table["pu_ohm"][j][pucal] for j in range(3)]}


def run_case(case, out, extracted):
    """One case in its own folder: the schematic view, and with extracted = {"replica": path, "array": path} the
    extracted view (the drawn replica's codes, the drawn array's worst leg)."""
    folder = pathlib.Path(out).resolve() / case["name"]
    folder.mkdir(parents=True, exist_ok=True)
    head = folder / "header.spice"
    head.write_text(header(case))
    os.environ.update({"SIGNOFF_HEADER": str(head), "SIGNOFF_CORNER": case["name"],
                       "SIGNOFF_VDD": str(case["v"]), "SIGNOFF_VDDQ": str(case["vddq"])})
    result = dict(case)
    try:
        result["schematic"] = _view(case, folder / "schematic")
        if extracted:
            net = folder / "netlist.spice"
            net.write_text(f".include {pathlib.Path(extracted['replica']).resolve()}\n"
                           f".include {pathlib.Path(extracted['array']).resolve()}\n"
                           + "".join(f".include {spice.ROOT}/circuits/{c}.sp\n" for c in REPLICA_CELLS + ARRAY_CELLS[1:]))
            view = _view(case, folder / "extracted", net)
            log = run_deck(folder / "array", "array", fixed_body(view["pdcal"], view["pucal"]), ARRAY_CELLS)
            got = spice.values(log)
            view["legs"] = {side: [[got[f"r_{side}_{k}_{j}"] for j in range(3)] for k in range(LEGS)]
                            for side in ("pd", "pu")}
            result["extracted"] = view
    except Exception as error:          # a failed case is a failed case, recorded with its reason
        result["error"] = f"{type(error).__name__}: {error}"
    finally:
        os.environ.pop("SIGNOFF_NETLIST", None)
    return result


def in_range(code):
    return CODE_RANGE[0] <= code <= CODE_RANGE[1]


def _judge_view(r, view, bounds):
    """{side: (passes, cell text)} of one view of one case: the leg inside its three rows and its code in 2..13;
    the extracted view judges every leg of the array and shows the worst (farthest from 240 ohm at 0.5 VDDQ)."""
    v = r[view]
    out = {}
    for side in ("pd", "pu"):
        code = v[f"{side}cal"]
        if view == "extracted":
            legs = v["legs"][side]
            bad = [k for k in range(LEGS) if not judge(side, legs[k], bounds)]
            worst = max(range(LEGS), key=lambda k: abs(legs[k][1] - 240.0))
            ohms, ok = legs[worst], not bad
            text = " / ".join(f"{x:.1f}" for x in ohms) + f" (leg {worst})"
            verdict = "in" if ok else f"OUT (legs {', '.join(map(str, bad))})"
        else:
            ok = judge(side, v[side], bounds)
            text, verdict = " / ".join(f"{x:.1f}" for x in v[side]), "in" if ok else "OUT"
        if not in_range(code):
            ok, verdict = False, verdict + f"; code {code} outside {CODE_RANGE[0]}..{CODE_RANGE[1]}"
        out[side] = (ok, text, verdict)
    return out


def summarise(results, bounds, extracted):
    """The table (markdown), the summary lines and the failing cases. results: the 45 cases, then the splits."""
    views = ["schematic"] + (["extracted"] if extracted else [])
    lines = ["# ZQ calibration cases, schematic against extracted (generated by `python -m ospod.calcases`)", ""]
    head = "| case |"
    for view in views:
        head += f" {view}: PDCAL / PUCAL | pd 0.2/0.5/0.8 VDDQ (ohm) | pd | pu 0.2/0.5/0.8 VDDQ (ohm) | pu |"
    lines += [head, "|---" * (1 + 5 * len(views)) + "|"]
    counts = {(group, view, side): 0 for group in ("cases", "splits") for view in views for side in ("pd", "pu")}
    totals = {"cases": 0, "splits": 0}
    failing = []
    for r in results:
        group = "splits" if r.get("split") else "cases"
        totals[group] += 1
        if "error" in r:
            lines.append(f"| {r['name']} | failed: {r['error'][:160]} |")
            failing.append(f"{r['name']} (simulation failed: {r['error'][:80]})")
            continue
        row = [r["name"]]
        for view in views:
            judged = _judge_view(r, view, bounds)
            row.append(f"{r[view]['pdcal']} / {r[view]['pucal']}" + (" (flagged)" if r[view]["zq_fail"] else ""))
            for side in ("pd", "pu"):
                ok, text, verdict = judged[side]
                counts[(group, view, side)] += ok
                row += [text, verdict]
                if not ok:
                    failing.append(f"{r['name']} {side} {view}: {verdict}")
        lines.append("| " + " | ".join(row) + " |")
    summary = []
    for group in ("cases", "splits"):
        if not totals[group]:
            continue
        n = totals[group]
        for side in ("pd", "pu"):
            parts = [f"{counts[(group, view, side)]}/{n} {view}" for view in views]
            summary.append(f"{side}{' (split supplies)' if group == 'splits' else ''}: {', '.join(parts)}")
    lines[1:1] = ["", *summary, "", "Failing: " + ("; ".join(failing) if failing else "none"), ""]
    return "\n".join(lines) + "\n", summary, failing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--replica", help="the drawn replica's extracted netlist (subcircuit zq_replica)")
    parser.add_argument("--array", help="the drawn array's extracted netlist (subcircuit pod_legs)")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "cal-cases"))
    parser.add_argument("--only", help="comma-separated case names (a shorter run)")
    args = parser.parse_args(argv)
    if bool(args.replica) != bool(args.array):
        parser.error("the extracted view needs both --replica and --array")
    for path in (args.replica, args.array):
        if path and not pathlib.Path(path).is_file():
            parser.error(f"no extracted netlist {path}")
    extracted = {"replica": args.replica, "array": args.array} if args.replica else None
    bounds = limits()
    todo = cases() + split_cases()
    if args.only:
        names = set(args.only.split(","))
        todo = [c for c in todo if c["name"] in names]
        if not todo:
            parser.error(f"no case named {args.only}")
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_case, todo, [args.out] * len(todo), [extracted] * len(todo)))
    text, summary, failing = summarise(results, bounds, extracted)
    return write_results(args.out, text, results, summary)


def write_results(out, text, results, summary):
    """A sweep's OUT/results.md (text) and OUT/results.json (results), its summary lines printed; returns the exit
    code: 1 when any result holds an "error" (a case or sample that could not run), else 0."""
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "results.md").write_text(text)
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print("\n".join(summary))
    print(f"table: {out / 'results.md'}")
    return 1 if any("error" in r for r in results) else 0


if __name__ == "__main__":
    sys.exit(main())
