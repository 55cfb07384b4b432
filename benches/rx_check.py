"""Checks of the read samplers and reference on their benches (schematic).

    python benches/rx_check.py slicer [--corner tt] [--out build/run/rx/slicer_tt]
    python benches/rx_check.py des2   [...]
    python benches/rx_check.py vref   [--no-kick] [--supplies VDD,VDDQ]   (vref_tt.sp, then vref_kick_tt.sp)
    python benches/rx_check.py split  [--out build/rx/vref_split]   (vref_tt.sp at split and matched supplies)

Each runs its deck (benches/slicer_tt.sp, des2_tt.sp, vref_tt.sp) through ospod.spice at the
corner, reads the waveform file that the deck writes, prints the figures and 'PASS' or 'FAIL',
and exits 1 on a failure or a missing file. A design check while the blocks are drawn up, not a
sign-off measurement. Crossings and interpolation are ospod.measure's, the runs and the log's values
ospod.spice's; what is particular to these benches (bit checks of the slicers and des2, the VREF
staircase, settling) is tested in tests/test_bench_checks.py.

The slicer's offset from mismatch (the specification's row slicer_offset) is not judged here: sign-off's
bench `slicer` (benches/slicer_offset.sp, 16 fixed-seed samples) measures it, and the model's short run is
ospod.char.rx.slicer_offset. `split` runs the Vref DAC at VDD 1.14 / VDDQ 1.26 and VDD 1.26 / VDDQ 1.14
against matched supplies (1.14, 1.2, 1.26) at the corner's process and temperature, and prints VREF's
error at every code, the settling after the bench's code steps and the supply currents of each case;
`make vref-split` runs it and keeps its output.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from ospod import measure, prbs, spice  # noqa: E402

UI = 833.333e-12      # 1.2 Gb/s
T0 = 2e-9             # first bit of the benches' PWL streams


def deck_text(deck, corner, supplies=None):
    """benches/DECK with the corner's header after its title. With supplies = (vdd, vddq), the header's
    '.param vdd' and '.param vddq' lines give those values instead of the corner's (a split-supply run at
    the corner's process, passives and temperature)."""
    text = spice.with_header((ROOT / "benches" / deck).read_text().replace("$ROOT", str(ROOT)), corner)
    if supplies is not None:
        for name, value in zip(("vdd", "vddq"), supplies):
            text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={float(value)!r}", text, count=1)
            if count != 1:
                raise spice.SimulationError(f"no '.param {name}=' line in the header of {deck} to set the supply")
    return text


def log_values(log):
    """{name: value} of a log's '.meas' lines ('name = value', with or without ngspice's 'targ= trig=',
    'from= to=' or 'at=' after the value), the last one kept (ospod.spice.values)."""
    return spice.values(re.sub(r"(?m)[ \t]+(?:targ|from|at)=.*$", "", log))


def run(deck, corner, out, supplies=None):
    """Run benches/DECK (see deck_text) in out through ospod.spice; return the log's values and the log."""
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    full = out / deck
    full.write_text(deck_text(deck, corner, supplies))
    log = spice.run(full, out)
    return log_values(log), log


def load(path, columns):
    """time and {name: column} of a wrdata file written without wr_singlescale and wr_vecnames, as the
    rx decks write it: no header, each vector's column after its own copy of the time. (ospod.measure's
    read_wrdata reads the other form: it would serve here once the decks set those two options.)
    Raises MeasureError for a missing file, a row that is not numbers, a column count other than
    2 * len(columns), a time copy that differs from the first, a NaN, or time not increasing."""
    path = pathlib.Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise measure.MeasureError(f"no waveform file {path} ({error})") from None
    except ValueError as error:
        raise measure.MeasureError(f"{path}: not a table of numbers ({error})") from None
    if data.shape[1] != 2 * len(columns) or data.shape[0] < 2:
        raise measure.MeasureError(f"{path} has shape {data.shape}, expected {2 * len(columns)} columns "
                                   "and at least 2 rows")
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: holds a NaN or infinity")
    t = data[:, 0]
    if np.any(data[:, 2::2] != t[:, None]):
        raise measure.MeasureError(f"{path}: the time columns differ (not wrdata's own time for each vector)")
    if not np.all(np.diff(t) > 0):
        raise measure.MeasureError(f"{path}: time does not increase")
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(columns)}


def slicer_bits(t, clk, q, bits, level, delay=0.35e-9):
    """The slicer benches' bit check: bit n of the PWL stream (from T0, one UI each, seen at the slicer
    about delay later) is taken on the clk rising crossing in its middle and read from q 1.5 UI later.
    Returns (edges, sent, got) of the edges whose bit was sent and whose read lies inside the waveform."""
    edges = measure.crossings(t, clk, level, "rise")
    n = np.rint((edges - T0 - delay) / UI - 0.5).astype(int)
    keep = (n >= 0) & (n < len(bits)) & (edges + 1.5 * UI <= t[-1])
    edges, n = edges[keep], n[keep]
    got = (measure.sample(t, q, edges + 1.5 * UI) > level).astype(int)
    return edges, np.asarray(bits, dtype=int)[n], got


def des2_bits(t, clk, q0, q1, bits, level, tb, late_after=0.5e-9):
    """des2's check: Q0 holds the bit whose slot (T0 + n*tb) holds clk's rising crossing, Q1 the one
    holding its falling crossing, read tb after the edge; every output change after T0 + tb must come
    within late_after of one of its own edges. Returns (compared, errors, late, slowest change)."""
    total = errors = late = 0
    worst = 0.0
    for q, edges in ((q0, measure.crossings(t, clk, level, "rise")), (q1, measure.crossings(t, clk, level, "fall"))):
        n = np.floor((edges - T0) / tb + 1e-3).astype(int)
        keep = (n >= 0) & (n < len(bits)) & (edges + 2 * tb <= t[-1]) & (edges >= T0 + tb)
        got = measure.sample(t, q, edges[keep] + tb) > level
        total += int(np.count_nonzero(keep))
        errors += int(np.count_nonzero(got != (np.asarray(bits)[n[keep]] == 1)))
        changes = measure.crossings(t, q, level, "both")
        for c in changes[changes > T0 + tb]:
            before = edges[edges <= c]
            delay = c - before[-1] if len(before) else np.inf
            worst = max(worst, delay)
            late += delay > late_after
    return total, errors, late, worst


def check_slicer(args):
    vals, _ = run("slicer_tt.sp", args.corner, args.out)
    vdd = spice.corners()[args.corner]["vdd"]
    vref = 0.84
    t, w = load(pathlib.Path(args.out) / "slicer_prbs.txt", ["dq", "clkr", "clkf", "qr", "qf"])
    bits = prbs.prbs7(64)
    ok = True
    for name in ("1m", "3m", "10m", "30m", "100m", "300m"):      # 1u and 10u are driven, not measured
        r, f = vals.get(f"tcq_r_{name}"), vals.get(f"tcq_f_{name}")
        print(f"VOD {name:>5}: tcq rise {r * 1e12 if r else float('nan'):6.1f} ps, fall {f * 1e12 if f else float('nan'):6.1f} ps")
    for key in ("cclk_each", "ivdd_each", "qh1_min", "qh2_max"):
        print(f"{key} = {vals.get(key)}")
    hold = vals.get("qh1_min", 0) > 0.9 * vdd and vals.get("qh2_max", vdd) < 0.1 * vdd
    print(f"hold with a constant +/-1 mV input: {'Q steady' if hold else 'Q disturbed'}")
    ok &= hold
    total = errors = 0
    margin = np.inf
    for clk, q in (("clkr", "qr"), ("clkf", "qf")):
        edges, sent, got = slicer_bits(t, w[clk], w[q], bits, vdd / 2)
        if len(edges):
            margin = min(margin, float(np.min((measure.sample(t, w["dq"], edges) - vref) * np.where(sent == 1, 1, -1))))
        total += len(edges)
        errors += int(np.count_nonzero(got != sent))
    print(f"PRBS7 at 1.2 Gb/s, both strobe phases: {total} bits compared, {errors} errors, "
          f"smallest input margin at the sampling edge {margin * 1e3:.0f} mV")
    ok &= total >= 60 and errors == 0
    ok &= all(vals.get(f"tcq_{e}_10m", 1) < UI for e in "rf")
    return ok


def check_des2(args):
    """Q0 = even bits (rising edges), Q1 = odd bits (falling edges), held, changing just after their edge."""
    vals, _ = run("des2_tt.sp", args.corner, args.out)
    vdd = spice.corners()[args.corner]["vdd"]
    tb = 2 * UI
    names = ["d", "clkc", "clks", "clkh", "q0c", "q1c", "q0s", "q1s", "q0h", "q1h"]
    t, w = load(pathlib.Path(args.out) / "des2_prbs.txt", names)
    bits = prbs.prbs7(48, seed=0x35)
    ok = True
    for key in ("tcq_q0", "tcq_q1", "cclk", "ivdd_each"):
        print(f"{key} = {vals.get(key)}")
    for copy, about in (("c", "edges mid-bit"), ("s", "setup 150 ps"), ("h", "hold 100 ps")):
        total, errors, late, worst = des2_bits(t, w["clk" + copy], w[f"q0{copy}"], w[f"q1{copy}"], bits, vdd / 2, tb)
        print(f"des2 {copy} ({about}): {total} bits compared, {errors} errors, {late} late output changes, "
              f"slowest output change {worst * 1e12:.0f} ps after its edge")
        ok &= total >= 40 and errors == 0 and late == 0
    return ok


def settle(t, v, t_step, t_end, tol):
    """Time after t_step at which v last lies outside final +/- tol, final being v at t_end (interpolated);
    0 if it never does. Raises MeasureError for a bad waveform, a window outside it or with fewer than
    two samples, or a tolerance that is not > 0."""
    final = measure.sample(t, v, [t_step, t_end])[1]
    if not tol > 0:
        raise measure.MeasureError(f"settle: tolerance must be > 0, got {tol!r}")
    m = (t > t_step) & (t <= t_end)
    if np.count_nonzero(m) < 2:
        raise measure.MeasureError(f"settle: fewer than 2 samples in ({t_step!r}, {t_end!r}] s")
    out = np.nonzero(np.abs(v[m] - final) > tol)[0]
    return (t[m][out[-1]] - t_step) if len(out) else 0.0


def read_codes(path):
    """codes, VREF (V), VDDQ current (A) and code-source current (A, what the VDD-level code drivers give)
    of the lines 'code N vref V iddq I idd J' that vref_tt.sp echoes.
    Raises MeasureError for a missing file, no such lines or a garbled one."""
    path = pathlib.Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.startswith("code")]
    except OSError as error:
        raise measure.MeasureError(f"no {path} ({error.strerror or error})") from None
    rows = []
    for words in lines:
        if len(words) != 8 or words[2] != "vref" or words[4] != "iddq" or words[6] != "idd":
            raise measure.MeasureError(f"{path}: not 'code N vref V iddq I idd J': {' '.join(words)}")
        try:
            rows.append((int(words[1]), float(words[3]), float(words[5]), float(words[7])))
        except ValueError:
            raise measure.MeasureError(f"{path}: not numbers: {' '.join(words)}") from None
    if not rows:
        raise measure.MeasureError(f"{path}: no code lines")
    codes, vref, iddq, idd = (np.array(column) for column in zip(*rows))
    if not all(np.all(np.isfinite(x)) for x in (vref, iddq, idd)):
        raise measure.MeasureError(f"{path}: a NaN or infinity")
    return codes, vref, iddq, idd


def staircase(vref, vddq, first=72, steps_per_vddq=150):
    """The VREF DAC against ideal (first + code)/steps_per_vddq VDDQ, vref[code] for codes 0..len-1:
    step_min/step_max (V), non_monotonic (steps <= 0), worst_error (V, largest |vref - ideal|),
    worst_code, lsb (V)."""
    vref = np.asarray(vref, dtype=float)
    if vref.ndim != 1 or len(vref) < 2 or not np.all(np.isfinite(vref)):
        raise measure.MeasureError(f"staircase: needs a finite 1-D array of at least 2 codes, got {vref!r}")
    ideal = (first + np.arange(len(vref))) / steps_per_vddq * vddq
    steps = np.diff(vref)
    error = np.abs(vref - ideal)
    return dict(step_min=float(steps.min()), step_max=float(steps.max()), non_monotonic=int(np.count_nonzero(steps <= 0)),
                worst_error=float(error.max()), worst_code=int(np.argmax(error)), lsb=vddq / steps_per_vddq)


STEPS = ((20e-9, 320e-9, "33 -> 34 (one step up)", 34), (320e-9, 820e-9, "34 -> 0 (down 34 steps)", 0),
         (820e-9, 1.42e-6, "0 -> 63 (full range up)", 63))   # vref_tt.sp's code steps: start, end, what, code


def vref_case(corner, out, supplies=None):
    """vref_tt.sp at the corner (supplies = (vdd, vddq) to split them): every code's VREF and its error from
    (72 + code)/150 VDDQ, the currents, and the settling after each code step of STEPS.
    Returns a dict; raises MeasureError for missing or garbled files or codes other than 0..63."""
    c = spice.corners()[corner]
    vdd, vddq = supplies or (c["vdd"], c.get("params", {}).get("vddq", c["vdd"]))
    run("vref_tt.sp", corner, out, supplies=(vdd, vddq) if supplies else None)
    codes, vref, iddq, idd = read_codes(pathlib.Path(out) / "vref_codes.txt")
    if len(codes) != 64 or not np.array_equal(codes, np.arange(64)):
        raise measure.MeasureError(f"{len(codes)} codes in {pathlib.Path(out) / 'vref_codes.txt'}, not 0..63")
    t, w = load(pathlib.Path(out) / "vref_step.txt", ["vref"])
    settling = []
    for t0, t1, about, code in STEPS:
        settling.append(dict(about=about, code=code, final=float(measure.sample(t, w["vref"], t1)),
                             dc=float(vref[code]), half_lsb_s=settle(t, w["vref"], t0, t1, 4e-3),
                             mv1_s=settle(t, w["vref"], t0, t1, 1e-3),
                             end_error=float(measure.sample(t, w["vref"], t1 - 1e-9) - vref[code])))
    return dict(vdd=vdd, vddq=vddq, vref=vref, error=vref - (72 + codes) / 150 * vddq, iddq=iddq, idd=idd,
                stairs=staircase(vref, vddq), settling=settling)


def check_vref(args):
    """Every code's VREF against (72 + code)/150 VDDQ, monotonic; settling after the code steps;
    kickback of four slicers at 600 MHz (benches/vref_kick_tt.sp, run unless --no-kick)."""
    supplies = tuple(float(x) for x in args.supplies.split(",")) if args.supplies else None
    if supplies is not None and len(supplies) != 2:
        raise measure.MeasureError(f"--supplies wants VDD,VDDQ, got {args.supplies!r}")
    r = vref_case(args.corner, args.out, supplies)
    vref, vddq, stairs = r["vref"], r["vddq"], r["stairs"]
    print(f"supplies: VDD {r['vdd']:.3f} V, VDDQ {vddq:.3f} V")
    print(f"VREF code 0 {vref[0]:.4f} V ({vref[0] / vddq:.4f} VDDQ), code 63 {vref[-1]:.4f} V ({vref[-1] / vddq:.4f} VDDQ)")
    print(f"code 33: {vref[33]:.4f} V = {vref[33] / vddq:.4f} VDDQ; nearest code to 0.70 VDDQ: {int(np.argmin(abs(vref - 0.7 * vddq)))}")
    print(f"step {stairs['step_min'] * 1e3:.2f} .. {stairs['step_max'] * 1e3:.2f} mV (ideal {stairs['lsb'] * 1e3:.2f}), "
          f"largest error from (72 + code)/150 VDDQ {stairs['worst_error'] * 1e3:.2f} mV")
    print(f"static VDDQ current {r['iddq'].min() * 1e6:.1f} .. {r['iddq'].max() * 1e6:.1f} uA ({r['iddq'].mean() * vddq * 1e6:.0f} uW); "
          f"from the code drivers (VDD) {r['idd'].min() * 1e9:.2f} .. {r['idd'].max() * 1e9:.2f} nA")
    ok = stairs["non_monotonic"] == 0 and vref[0] <= 0.5 * vddq and vref[-1] >= 0.9 * vddq
    ok &= stairs["worst_error"] < stairs["lsb"] / 2
    for step in r["settling"]:
        print(f"settling {step['about']}: to {step['final']:.4f} V, within 4 mV (half a step) after "
              f"{step['half_lsb_s'] * 1e9:.1f} ns, within 1 mV after {step['mv1_s'] * 1e9:.1f} ns")
    ok &= all(abs(step["end_error"]) < 1e-3 for step in r["settling"][::2])
    if args.no_kick:
        print("kickback bench not run (--no-kick)")
        return ok
    kick_out = pathlib.Path(args.out).parent / (pathlib.Path(args.out).name + "_kick")
    run("vref_kick_tt.sp", args.corner, kick_out, supplies=supplies)
    vdd = r["vdd"]
    t, w = load(kick_out / "vref_kick.txt", ["vrefa", "vrefb", "clkr", "clkf", "qa0r", "qa0f", "qa1r", "qa1f"])
    for node, about in (("vrefa", "lane case, two slicers on each strobe phase"), ("vrefb", "all four on one phase")):
        v = w[node] - vref[33]
        first = t > 2.5e-9
        late = t > 30e-9
        edges = np.concatenate([measure.crossings(t, w[clk], vdd / 2, "rise") for clk in ("clkr", "clkf")])
        at_edges = measure.sample(t, w[node], edges[edges > 30e-9]) - vref[33]
        print(f"kickback, {about}: largest excursion {np.abs(v[first]).max() * 1e3:.1f} mV after the clocks start; "
              f"after 30 ns peak-to-peak {np.ptp(v[late]) * 1e3:.1f} mV, at the sampling edges "
              f"{at_edges.min() * 1e3:+.1f} .. {at_edges.max() * 1e3:+.1f} mV")
    total = errors = 0
    for q, clk, seed in (("qa0r", "clkr", 0x7F), ("qa0f", "clkf", 0x7F), ("qa1r", "clkr", 0x35), ("qa1f", "clkf", 0x35)):
        edges, sent, got = slicer_bits(t, w[clk], w[q], prbs.prbs7(64, seed=seed), vdd / 2)
        total += len(edges)
        errors += int(np.count_nonzero(got != sent))
    print(f"lane-case slicers on the DAC's VREF: {total} bits compared, {errors} errors")
    return ok and total >= 120 and errors == 0


SPLITS = ((1.14, 1.26, "split: VDD low, VDDQ high"), (1.26, 1.14, "split: VDD high, VDDQ low"),
          (1.14, 1.14, "matched low"), (1.2, 1.2, "matched nominal"), (1.26, 1.26, "matched high"))


def check_split(args):
    """vref_tt.sp at each case of SPLITS (the corner's process and temperature): VREF's error from
    (72 + code)/150 VDDQ at every code, settling and currents, side by side. The split cases pass when
    they keep the matched cases' limits of check_vref: monotonic, every code within half a step, each
    step's end within 1 mV of its DC value."""
    results = []
    for vdd, vddq, about in SPLITS:
        out = pathlib.Path(args.out) / f"vdd{vdd:.2f}_vddq{vddq:.2f}"
        results.append((about, vref_case(args.corner, out, (vdd, vddq))))
    print(f"Vref DAC at split and matched supplies, corner {args.corner} (its process, passives and temperature), "
          "schematic, benches/vref_tt.sp")
    print("case                         VDD    VDDQ   worst |err| mV (code)  steps mV        IDDQ uA  code drivers nA  "
          "settle 33->34 / 34->0 / 0->63 to 1 mV, ns")
    ok = True
    for about, r in results:
        s = r["stairs"]
        times = " / ".join(f"{step['mv1_s'] * 1e9:.0f}" for step in r["settling"])
        print(f"{about:28s} {r['vdd']:.2f}  {r['vddq']:.2f}   {s['worst_error'] * 1e3:6.3f} ({s['worst_code']:2d})          "
              f"{s['step_min'] * 1e3:.2f}..{s['step_max'] * 1e3:.2f}    {r['iddq'].mean() * 1e6:6.1f}   "
              f"{r['idd'].min() * 1e9:7.3f}..{r['idd'].max() * 1e9:.3f}   {times}")
        ok &= s["non_monotonic"] == 0 and s["worst_error"] < s["lsb"] / 2
        ok &= all(abs(step["end_error"]) < 1e-3 for step in r["settling"][::2])
    print("VREF error from (72 + code)/150 VDDQ at every code, mV:")
    print("code " + " ".join(f"{about.split(': ')[-1][:16]:>16s}" for about, _ in results))
    for code in range(64):
        print(f"{code:4d} " + " ".join(f"{r['error'][code] * 1e3:16.3f}" for _, r in results))
    return ok


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("block", choices=["slicer", "des2", "vref", "split"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out")
    parser.add_argument("--supplies", help="vref: VDD,VDDQ in volts instead of the corner's (a split-supply run)")
    parser.add_argument("--no-kick", action="store_true", help="vref: skip the kickback bench")
    args = parser.parse_args(argv)
    args.out = args.out or str(ROOT / "build" / "run" / "rx" / f"{args.block}_{args.corner}")
    check = globals()[f"check_{args.block}"]
    try:
        ok = check(args)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"FAIL: {error}")
        return 1
    print("PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
