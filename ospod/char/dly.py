"""dqs_dly characterisation: the delay of every code, IN 50 % to OUT 50 %, on both edges.

The figures come from the sign-off bench itself (benches/dqsdly.sp, run through `ospod.char.run_deck`
with `ospod.char.deck_body`, so that under signoff the block is sign-off's netlist of dqs_dly), which
prints one line a code:

    dqsdly code C rise_ps R fall_ps F skew_ps S

R is the delay from IN's rising 50 % crossing to OUT's rising 50 % crossing, F the same for the falling
edges, both in ps. `measure(folder)` returns {"codes": 2**n, "rise_s": [...], "fall_s": [...]} in seconds,
code 0 first, with n read from the `.subckt dqs_dly` line (DLY0 .. DLY(n-1)).

Every line must be there once, in order, with positive finite delays: the bench writes -1e6 for a code
whose measurement failed, and `parse` raises on it, on a missing, repeated or garbled line, and on a code
count that is not 2**n.

    python -m ospod.char.dly bench       the sign-off bench `dqsdly` (signoff/ospod.toml)

runs the same deck through `run_deck` in $SIGNOFF_DIR and prints its figures (FIGURES, "name = value") and code
lines as the deck printed them (the same deck and parser as the model stage's delay table). It exits non-zero if a figure is missing or unreadable,
or a measure failed; a code marked -1e6 is printed as the deck gives it (the rows then fail on it).
"""

import math
import os
import re

from .. import spice
from . import ROOT, code_width, deck_body, run_deck

DECK = ROOT / "benches" / "dqsdly.sp"
LINE = re.compile(r"^\s*dqsdly code (\S+) rise_ps (\S+) fall_ps (\S+) skew_ps (\S+)\s*$", re.M)
PS = 1e-12   # s per ps
# The figures that benches/dqsdly.sp prints (sign-off names them dqsdly.NAME), in its order.
FIGURES = ("step_max_ps", "step_min_ps", "range_ps", "nonmonotonic_steps", "rise_fall_diff_max_ps", "skew_max_ps",
           "delay0_rise_ps", "delay63_rise_ps")


def parse(log, width):
    """{"codes", "rise_s", "fall_s"} from the log of benches/dqsdly.sp for a line of `width` code bits."""
    if width < 1:
        raise spice.SimulationError(f"dqs_dly code width {width}: at least one bit is needed")
    codes = 2 ** width
    rise, fall = [None] * codes, [None] * codes
    for match in LINE.finditer(log):
        try:
            code = int(match[1])
            r, f = float(match[2]), float(match[3])
        except ValueError:
            raise spice.SimulationError(f"dqsdly: unreadable line {match[0].strip()!r}") from None
        if not 0 <= code < codes:
            raise spice.SimulationError(f"dqsdly: code {code} outside 0..{codes - 1} for {width} bits")
        if rise[code] is not None:
            raise spice.SimulationError(f"dqsdly: code {code} printed twice")
        for name, value in (("rise", r), ("fall", f)):
            if not math.isfinite(value) or value <= 0:
                raise spice.SimulationError(f"dqsdly: code {code} {name} delay {value} ps (a failed measurement)")
        rise[code], fall[code] = r * PS, f * PS
    missing = [code for code in range(codes) if rise[code] is None]
    if missing:
        raise spice.SimulationError(f"dqsdly: {len(missing)} of {codes} codes have no line (first: {missing[0]})")
    if len(LINE.findall(log)) != codes:
        raise spice.SimulationError(f"dqsdly: {len(LINE.findall(log))} code lines for {codes} codes")
    return {"codes": codes, "rise_s": rise, "fall_s": fall}


def measure(folder):
    """Run the dqsdly bench at the corner in force (SIGNOFF_CORNER, default tt) in folder; return the delays."""
    width = code_width("dqs_dly", "DLY")
    log = run_deck(folder, "dqsdly", deck_body(DECK), cells=["dqs_dly"])
    return parse(log, width)


def bench_figures(log):
    """The bench's figures {name: value} in FIGURES' order from the deck's log; a missing figure or a failed
    measure raises SimulationError (spice.values)."""
    found = spice.values(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"dqsdly: no figure {', '.join(missing)} in the log")
    return {name: found[name] for name in FIGURES}


def bench(folder):
    """The sign-off bench: the deck at the corner in force in folder; returns (code and stop lines, figures)."""
    log = run_deck(folder, "dqsdly", deck_body(DECK), cells=["dqs_dly"])
    figures = bench_figures(log)
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(("dqsdly code", "dqsdly stopped"))]
    return lines, figures


def mismatch(folder, seeds, jobs=1):
    """The dqsdly bench at the corner in force with the kit's MOS mismatch section, one run a fixed seed.
    Returns [(seed, {figure: value})] with the bench's own figures (step_max_ps, step_min_ps, range_ps,
    nonmonotonic_steps, rise_fall_diff_max_ps); every code's line is checked by `parse`."""
    from concurrent.futures import ThreadPoolExecutor
    import pathlib

    width = code_width("dqs_dly", "DLY")
    body = deck_body(DECK)
    folder = pathlib.Path(folder)

    def one(seed):
        log = run_deck(folder / f"seed{seed}", "dqsdly", body, cells=["dqs_dly"], mismatch_seed=seed)
        parse(log, width)
        found = spice.values(log)
        names = ("step_max_ps", "step_min_ps", "range_ps", "nonmonotonic_steps", "rise_fall_diff_max_ps")
        missing = [name for name in names if name not in found]
        if missing:
            raise spice.SimulationError(f"dqsdly seed {seed}: no figure {missing[0]} in the log")
        return seed, {name: found[name] for name in names}

    with ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        return list(pool.map(one, seeds))


def main(argv=None):
    import argparse
    import sys

    parser = argparse.ArgumentParser(description="dqs_dly: every code's delay, or a fixed-seed mismatch run")
    parser.add_argument("what", choices=["measure", "mc", "bench"])
    parser.add_argument("--out", default=None, help="run folder (default: $SIGNOFF_DIR for bench, else build/dly)")
    parser.add_argument("--seeds", default="1-8", help="mc: first-last seed (default 1-8)")
    parser.add_argument("--jobs", type=int, default=2, help="mc: runs side by side (default 2)")
    args = parser.parse_args(argv)
    if args.what == "bench":
        folder = args.out or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "dly" / spice.corner_name())
        try:
            lines, figures = bench(folder)
        except spice.SimulationError as error:
            print(f"ospod.char.dly bench: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    args.out = args.out or str(ROOT / "build" / "dly")
    if args.what == "measure":
        got = measure(args.out)
        for code in range(got["codes"]):
            print(f"code {code:2d}: rise {got['rise_s'][code] * 1e12:8.2f} ps, fall {got['fall_s'][code] * 1e12:8.2f} ps")
        return 0
    first, _, last = args.seeds.partition("-")
    seeds = list(range(int(first), int(last or first) + 1))
    print(f"dqs_dly mismatch run, corner {spice.corner_name()}, kit MOS mismatch, seeds {seeds[0]}..{seeds[-1]}")
    print("seed  step_max_ps  step_min_ps  range_ps  nonmonotonic_steps  rise_fall_diff_max_ps")
    worst = None
    for seed, fig in mismatch(args.out, seeds, args.jobs):
        print(f"{seed:4d}  {fig['step_max_ps']:11.2f}  {fig['step_min_ps']:11.2f}  {fig['range_ps']:8.1f}  "
              f"{int(fig['nonmonotonic_steps']):18d}  {fig['rise_fall_diff_max_ps']:21.2f}")
        worst = fig if worst is None else {
            "step_max_ps": max(worst["step_max_ps"], fig["step_max_ps"]),
            "step_min_ps": min(worst["step_min_ps"], fig["step_min_ps"]),
            "range_ps": min(worst["range_ps"], fig["range_ps"]),
            "nonmonotonic_steps": max(worst["nonmonotonic_steps"], fig["nonmonotonic_steps"]),
            "rise_fall_diff_max_ps": max(worst["rise_fall_diff_max_ps"], fig["rise_fall_diff_max_ps"])}
    print(f"worst over {len(seeds)} samples: step max {worst['step_max_ps']:.2f} ps, step min {worst['step_min_ps']:.2f} ps, "
          f"range {worst['range_ps']:.1f} ps, non-monotonic steps {int(worst['nonmonotonic_steps'])}")
    ok = worst["step_max_ps"] <= 26 and worst["range_ps"] >= 625 and worst["nonmonotonic_steps"] == 0
    print("PASS" if ok else "FAIL", "(the specification's limits: step <= 26 ps, range >= 625 ps, monotonic)")
    return 0 if ok else 1


if __name__ == "__main__":
    raise SystemExit(main())
