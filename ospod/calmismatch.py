"""The ZQ loop under mismatch, replica and array together (make cal-mismatch): fixed-seed samples at tt.

    python -m ospod.calmismatch --replica NETLIST --array NETLIST [--seeds 1-16] [--jobs 4] [--out build/cal-mismatch]

For each seed N, under the header sign-off writes for its mismatch sample N at tt (ospod.char.sample_header: every
MOS, resistor, capacitor and HBT section swapped for its mismatch twin, seed N):
- the drawn replica (its extraction, --replica) calibrated as the logic does it: ospod.zqrep's deck, the long
  calibration's chopped four-try search try by try (docs/interfaces.md), which gives PDCAL and PUCAL and the
  replica's own legs at 0.5 VDDQ;
- the drawn array (its extraction, --array) at those codes: every one of the seven legs of each side, strap
  included, at 0.2, 0.5 and 0.8 VDDQ (ospod.calcases.fixed_body), judged against the three RON rows of each side.
The replica and the array are separate decks, so their devices draw independently, as two blocks on one die do.
Written: OUT/results.md (a line a seed, the mean and sigma of each side's worst leg at 0.5 VDDQ and its mean -/+
3 sigma, the samples that leave a row) and OUT/results.json. A sample whose simulation fails is recorded as
failed; the command then exits 1 after writing the table. Not a sign-off bench: a longer run, by hand, recorded
in docs/cal-cases.md.
"""

import argparse
import concurrent.futures
import os
import pathlib
import sys

import numpy as np

from . import calcases, spice, zqrep
from .array import LEGS
from .char import run_deck, sample_header


def parse_seeds(text):
    """'1-16' or '1,3,5' -> [seeds]; each seed 1 or more."""
    seeds = []
    for part in text.split(","):
        lo, _, hi = part.partition("-")
        try:
            first, last = int(lo), int(hi or lo)
        except ValueError:
            raise ValueError(f"not a seed list: {text!r}") from None
        seeds += list(range(first, last + 1))
    if not seeds or min(seeds) < 1 or len(set(seeds)) != len(seeds):
        raise ValueError(f"not a seed list of distinct seeds from 1: {text!r}")
    return seeds


def run_seed(seed, out, replica, array):
    folder = pathlib.Path(out).resolve() / f"seed{seed}"
    folder.mkdir(parents=True, exist_ok=True)
    os.environ.pop("SIGNOFF_HEADER", None)
    os.environ.update({"SIGNOFF_CORNER": "tt"})
    head = folder / "header.spice"
    head.write_text(sample_header(seed))
    os.environ["SIGNOFF_HEADER"] = str(head)
    result = {"seed": seed}
    try:
        net = folder / "replica.spice"
        net.write_text(f".include {pathlib.Path(replica).resolve()}\n")
        os.environ["SIGNOFF_NETLIST"] = str(net)
        log = run_deck(folder / "zqrep", "zqrep", zqrep.body(), zqrep.CELLS)
        search = zqrep.parse(log)
        rep = zqrep.figures(log, search)
        result["replica"] = {k: rep[k] for k in ("pdcal", "pucal", "pd_0p5_ohm", "pu_0p5_ohm")}
        net = folder / "array.spice"
        net.write_text(f".include {pathlib.Path(array).resolve()}\n"
                       + "".join(f".include {spice.ROOT}/circuits/{c}.sp\n" for c in calcases.ARRAY_CELLS[1:]))
        os.environ["SIGNOFF_NETLIST"] = str(net)
        log = run_deck(folder / "array", "array", calcases.fixed_body(rep["pdcal"], rep["pucal"]),
                       calcases.ARRAY_CELLS)
        got = spice.values(log)
        result["legs"] = {side: [[got[f"r_{side}_{k}_{j}"] for j in range(3)] for k in range(LEGS)]
                          for side in ("pd", "pu")}
    except Exception as error:          # a failed sample is recorded with its reason
        result["error"] = f"{type(error).__name__}: {error}"
    finally:
        for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
            os.environ.pop(name, None)
    return result


def summarise(results, bounds):
    """(markdown, summary lines, samples outside a row) of the seeds' results."""
    lines = ["| seed | PDCAL / PUCAL | replica pd / pu at 0.5 VDDQ (ohm) | array pd worst leg 0.2/0.5/0.8 | array pu worst leg |",
             "|---|---|---|---|---|"]
    worst = {"pd": [], "pu": []}
    outside = []
    for r in results:
        if "error" in r:
            lines.append(f"| {r['seed']} | failed: {r['error'][:160]} |")
            outside.append(f"seed {r['seed']} (simulation failed)")
            continue
        cells = [str(r["seed"]), f"{r['replica']['pdcal']} / {r['replica']['pucal']}",
                 f"{r['replica']['pd_0p5_ohm']:.1f} / {r['replica']['pu_0p5_ohm']:.1f}"]
        for side in ("pd", "pu"):
            legs = r["legs"][side]
            k = max(range(LEGS), key=lambda k: abs(legs[k][1] - 240.0))
            worst[side].append(legs[k][1])
            bad = [j for j in range(LEGS) if not calcases.judge(side, legs[j], bounds)]
            cells.append(" / ".join(f"{x:.1f}" for x in legs[k]) + f" (leg {k})" + (f" OUT (legs {bad})" if bad else ""))
            if bad:
                outside.append(f"seed {r['seed']} {side} legs {bad}")
        lines.append("| " + " | ".join(cells) + " |")
    summary = []
    for side in ("pd", "pu"):
        x = np.asarray(worst[side])
        if len(x) >= 2:
            m, s = float(x.mean()), float(x.std(ddof=1))
            summary.append(f"{side}: the array's worst leg at 0.5 VDDQ over {len(x)} samples: mean {m:.1f}, sigma "
                           f"{s:.2f} ohm, mean -/+ 3 sigma {m - 3 * s:.1f} to {m + 3 * s:.1f} ohm")
        else:
            summary.append(f"{side}: fewer than two samples ran")
    return "\n".join(["", *summary, "", "Outside a row: " + ("; ".join(outside) or "none"), "", *lines]) + "\n", summary, outside


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--replica", required=True, help="the drawn replica's extracted netlist")
    parser.add_argument("--array", required=True, help="the drawn array's extracted netlist")
    parser.add_argument("--seeds", default="1-16")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default=str(spice.ROOT / "build" / "cal-mismatch"))
    args = parser.parse_args(argv)
    for path in (args.replica, args.array):
        if not pathlib.Path(path).is_file():
            parser.error(f"no extracted netlist {path}")
    try:
        seeds = parse_seeds(args.seeds)
    except ValueError as error:
        parser.error(str(error))
    bounds = calcases.limits()
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_seed, seeds, [args.out] * len(seeds), [args.replica] * len(seeds),
                                [args.array] * len(seeds)))
    text, summary, outside = summarise(results, bounds)
    return calcases.write_results(args.out, text, results, summary)


if __name__ == "__main__":
    sys.exit(main())
