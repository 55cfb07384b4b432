"""Write leveling's quarter-phase select on its own bench: circuits/wl_sel.sp beside the kit's sg13g2_mux4_1.

    python -m ospod.wlsel --corner tt [--designs wl_sel,kit] [--samples 1-16 | --samples none] [--jobs 1|2] [--out DIR]
    (make wl-sel CORNER=tt [SAMPLES=none])

One ngspice run a design and mismatch sample; its control loop steps the select (alterparam, reset, tran) through
PH 0, 1, 2, 3, runs PH 0 again at the end (the mismatch must be kept across the resets: REPEAT_TOL_PS), and, in
sample 0 only, a run with the DQ select's selected phase stopped (the coupling run). The deck, as ospod.wrlvl and
ospod.wldly drive the select:
- the bench's four 600 MHz quarter phases (ospod.lane.clock: sines squared by kit inverters, the SoC's last clock
  buffers); CK0's sine has a bench parameter that holds it low for the coupling run;
- two selects at one setting, as the byte has them: the DQ's on CK0, CK90, CK180, CK270 and the strobe's on CK90,
  CK180, CK270, CK0 (the strobe a quarter later), each a wl_sel or a kit sg13g2_mux4_1; their select lines from
  bench static sources (the WL register's outputs);
- each select's output: 5 fF of estimated wire and a replica of a dqs_dly's input (bench load, not IP: its input
  inverter 2/4 um and the first stage's switch gates 4/12 um as an inverter, their junctions, 20 fF on that stage's
  output and 2 fF of wire on the node between; circuits/dqs_dly.sp has the originals).

Measured (judge, on the settled window from SETTLE_S, N_PERIODS clocks): per select PH and instance, the delay from
the selected phase's 50 % crossing to the output's, rising and falling (edge k against the next output edge of the
same direction, within a clock), and the duty distortion (fall less rise: the output's high time less the input's);
the output's rising edge's place folded on the clock. Over the four PH (paths): the delay spread (max - min of the
four paths, each edge), the placement errors against quarter phases (each PH's place less PH 0's less PH x TCK / 4,
folded), their spread (max - min, which also holds the bench phases' own spacing), the strobe's output less the
DQ's less a quarter phase at each PH (the select's share of the DQ-to-DQS centring error), and each phase node's
move with the select (its place's max - min over the four PH: a load that depends on the select). The coupling run:
the DQ output's peak-to-peak swing with its selected phase stopped. Over the mismatch samples (summary): mean,
sigma, worst and mean + 3 sigma of each spread. Results: OUT/results.md, OUT/results.json.
"""

import argparse
import concurrent.futures
import json
import pathlib
import sys

import numpy as np

from . import char, lane, measure, spice

ROOT = spice.ROOT
TCK = lane.TCK
T0 = lane.T0
SETTLE_S = 2.5e-9          # the bench clocks' sines start at 0; three clocks of history before the window
N_PERIODS = 3              # clocks measured a run
STOP_S = SETTLE_S + (N_PERIODS + 0.5) * TCK
IDEAL_EDGE_S = 50e-12      # --ideal-clocks: the bench phases' 0-100 % edges
REPEAT_TOL_PS = 0.2        # PH 0 run again at the end must give its delays within this (mismatch kept)
INSTANCES = ("dq", "dqs")
PHASES = {"dq": ("ck0", "ck90", "ck180", "ck270"), "dqs": ("ck90", "ck180", "ck270", "ck0")}
DESIGNS = ("kit", "wl_sel")
PROBES = [f"v(ck{p})" for p in (0, 90, 180, 270)] + [f"v(wck_{i})" for i in INSTANCES]


class WlSelError(RuntimeError):
    """A run that cannot be measured: a missing waveform, too few edges, a select whose output does not follow,
    a mismatch that was not kept across the runs, a sample missing from the summary."""


def select_line(design, name, inputs, out, s0, s1, supply):
    """One select instance: the project's wl_sel or the kit's sg13g2_mux4_1 (the same pins, in their orders)."""
    if design == "wl_sel":
        return lane.instance(name, "wl_sel", {"A0": inputs[0], "A1": inputs[1], "A2": inputs[2], "A3": inputs[3],
                                              "S0": s0, "S1": s1, "Z": out, "VDD": supply, "VSS": "0"})
    if design == "kit":
        return f"X{name} {out} {' '.join(inputs)} {s0} {s1} {supply} 0 sg13g2_mux4_1"
    raise ValueError(f"design {design!r}: one of {', '.join(DESIGNS)}")


LOAD = """* bench load, not IP: a replica of dqs_dly's input (its inverter XMI0 and stage 1's switch gates XMNW / XMPW)
.subckt wlsel_dly_in IN VDD VSS
XMI0N A1 IN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMI0P A1 IN VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNW X A1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPW X A1 VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
Ca1 A1 VSS 2f
Cx X VSS 20f
.ends wlsel_dly_in
"""


def deck(folder, design, quiet=True, ideal=False):
    """The deck of one design and sample (module docstring); folder holds header.spice. Runs: PH 0..3 (files
    wlsel_phK.txt), PH 0 again (wlsel_ph0_again.txt) and, with quiet, PH 0 with CK0 held low (wlsel_quiet.txt).
    ideal: the four phases from bench PULSE sources (IDEAL_EDGE_S edges, 10 fF of wire each) in place of the sines
    and kit buffers, so that no mismatch of the bench's buffers reaches the phases (the select's own spread)."""
    corner, vdd, _ = lane.corner_table()
    folder = pathlib.Path(folder)
    cells = [f".include {spice.STDCELL}"] + ([f".include {ROOT}/circuits/wl_sel.sp"] if design == "wl_sel" else [])
    lines = [f"* ospod write leveling's quarter-phase select on its bench, {design}, corner {corner}",
             f".include {folder / 'header.spice'}", *cells, LOAD, f"Vdd_wl vdd_wl 0 {vdd:g}", ".param ph=0 ckon=1"]
    for phase in (0, 90, 180, 270):
        if ideal:          # bench: an ideal clock (its 50 % crossing at T0 + phase / 360 TCK, modulo a clock)
            start = (T0 + phase / 360 * TCK - IDEAL_EDGE_S / 2) % TCK
            lines += [f"Vck{phase} ck{phase} 0 PULSE(0 {{{vdd:g}*ckon}} {start:.6e} {IDEAL_EDGE_S:.3e} {IDEAL_EDGE_S:.3e} "
                      f"{TCK / 2 - IDEAL_EDGE_S:.6e} {TCK:.6e})", f"Cw_ck{phase} ck{phase} 0 10f"]
            continue
        clock = lane.clock(f"ck{phase}", f"ck{phase}", vdd, phase, "vdd_wl")
        if phase == 0:         # bench: CK0's sine held at 0 V (its buffers' output low) when ckon = 0
            clock[0] = clock[0].replace(f"SIN({vdd / 2:g} {vdd / 2:g} ", f"SIN({{{vdd / 2:g}*ckon}} {{{vdd / 2:g}*ckon}} ")
        lines += clock
    # the select lines: bench static sources (the WL register's outputs), PH = 2 S1 + S0
    lines += [".param b0={ph-2*floor(ph/2)} b1={floor(ph/2)}", f"Vs0 s0 0 {{{vdd:g}*b0}}", f"Vs1 s1 0 {{{vdd:g}*b1}}"]
    for name in INSTANCES:
        lines += [select_line(design, f"sel_{name}", PHASES[name], f"wck_{name}", "s0", "s1", "vdd_wl"),
                  f"Cw_wck_{name} wck_{name} 0 5f",                      # estimated: the select to its delay line
                  f"Xload_{name} wck_{name} vdd_wl 0 wlsel_dly_in"]
    lines += [".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6", ".options klu",
              ".save " + " ".join(PROBES), ".control", "set wr_singlescale", "set wr_vecnames"]
    runs = [(ph, 1, f"ph{ph}") for ph in range(4)] + [(0, 1, "ph0_again")] + ([(0, 0, "quiet")] if quiet else [])
    for ph, on, tag in runs:
        lines += [f"alterparam ph={ph}", f"alterparam ckon={on}", "reset", f"tran 2p {STOP_S:.6e} 0 5p",
                  f"wrdata {folder / f'wlsel_{tag}.txt'} {' '.join(PROBES)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_lags(a, b, period=TCK, error=None):
    """For each time of a, the first time of b after it, less it (s), as an array; raises `error` (WlSelError by
    default) when one has no b within a period."""
    out = []
    for x in a:
        later = b[b > x]
        if not later.size or later[0] - x >= period:
            raise (error or WlSelError)(f"the input edge at {x * 1e9:.3f} ns has no output edge within a clock")
        out.append(later[0] - x)
    return np.array(out)


def path(t, v_in, v_out, vdd, settle=SETTLE_S, periods=N_PERIODS, period=TCK):
    """One path's figures (s): {"rise_s", "fall_s" (mean delays, IN's edges in [settle, settle + periods x period)),
    "duty_s" (fall less rise), "place_s" (the output's rising edges' mean place folded on the period, from 0),
    "spread_s" (the largest spread of a delay over the window's edges)}. Raises WlSelError for fewer than `periods`
    edges of either direction in the window or an output that does not follow."""
    got, spread = {}, 0.0
    for edge in ("rise", "fall"):
        a = measure.crossings(t, v_in, vdd / 2, edge)
        a = a[(a >= settle) & (a < settle + periods * period)]
        if a.size < periods:
            raise WlSelError(f"{a.size} {edge} edges of the input in the window ({periods} needed)")
        d = edge_lags(a, measure.crossings(t, v_out, vdd / 2, edge), period)
        got[f"{edge}_s"] = float(d.mean())
        spread = max(spread, float(d.max() - d.min()))
    out = measure.crossings(t, v_out, vdd / 2, "rise")
    out = out[(out >= settle) & (out < settle + periods * period)]
    if out.size < periods - 1:
        raise WlSelError(f"{out.size} rising output edges in the window")
    got["place_s"] = folded(out, period)
    got["duty_s"] = got["fall_s"] - got["rise_s"]
    got["spread_s"] = spread
    return got


def folded(times, period=TCK):
    """The mean place of times on a circle of `period` (s, in [0, period))."""
    angle = 2 * np.pi * (np.asarray(times, dtype=float) % period) / period
    return float(np.arctan2(np.sin(angle).mean(), np.cos(angle).mean()) % (2 * np.pi) / (2 * np.pi) * period)


def wrap(x, period=TCK):
    """x folded into [-period / 2, period / 2)."""
    return (x + period / 2) % period - period / 2


def judge(wave, vdd, ph):
    """One run's figures at select PH (wave: time and PROBES): per instance its path from the selected phase
    (path's, in ps: {"dq": {...}, "dqs": {...}}), and each phase node's rising place (ps, "phase_place")."""
    missing = [name for name in ["time"] + PROBES if name not in wave]
    if missing:
        raise WlSelError(f"the waveform lacks {', '.join(missing)}")
    if ph not in range(4):
        raise ValueError(f"PH {ph}")
    t = wave["time"]
    got = {}
    for name in INSTANCES:
        one = path(t, wave[f"v({PHASES[name][ph]})"], wave[f"v(wck_{name})"], vdd)
        got[name] = {key.replace("_s", "_ps"): value * 1e12 for key, value in one.items()}
    places = {}
    for p in (0, 90, 180, 270):
        edges = measure.crossings(t, wave[f"v(ck{p})"], vdd / 2, "rise")
        edges = edges[(edges >= SETTLE_S) & (edges < SETTLE_S + N_PERIODS * TCK)]
        if edges.size < N_PERIODS - 1:
            raise WlSelError(f"ck{p}: {edges.size} rising edges in the window")
        places[f"ck{p}"] = folded(edges) * 1e12
    got["phase_place"] = places
    return got


def paths(runs, period_ps=TCK * 1e12):
    """The four PH's figures of one sample (runs: {PH: judge's}) combined: per instance the delay spread of each
    edge (max - min over PH), the largest duty distortion (by magnitude, sign kept), the placement errors against
    quarter phases and their spread; the strobe's output less the DQ's less a quarter phase at each PH and that
    error's spread; each phase node's move with the select (the largest max - min over PH of its place)."""
    if sorted(runs) != [0, 1, 2, 3]:
        raise WlSelError(f"the select's four PH are needed, got {sorted(runs)}")
    out = {}
    for name in INSTANCES:
        rise = [runs[ph][name]["rise_ps"] for ph in range(4)]
        fall = [runs[ph][name]["fall_ps"] for ph in range(4)]
        duty = [runs[ph][name]["duty_ps"] for ph in range(4)]
        place = [runs[ph][name]["place_ps"] for ph in range(4)]
        err = [wrap(place[ph] - place[0] - ph * period_ps / 4, period_ps) for ph in range(4)]
        out[name] = {"rise_ps": rise, "fall_ps": fall, "duty_ps": duty, "place_err_ps": err,
                     "rise_spread_ps": max(rise) - min(rise), "fall_spread_ps": max(fall) - min(fall),
                     "duty_worst_ps": duty[int(np.argmax(np.abs(duty)))], "place_spread_ps": max(err) - min(err)}
    skew = [wrap(runs[ph]["dqs"]["place_ps"] - runs[ph]["dq"]["place_ps"] - period_ps / 4, period_ps) for ph in range(4)]
    out["dq_dqs_ps"] = skew
    out["dq_dqs_worst_ps"] = skew[int(np.argmax(np.abs(skew)))]
    # the selects' own part of it: the strobe's path delay less the DQ's (each from its own input phase), each edge
    own = [runs[ph]["dqs"][f"{edge}_ps"] - runs[ph]["dq"][f"{edge}_ps"] for ph in range(4) for edge in ("rise", "fall")]
    out["dq_dqs_path_worst_ps"] = own[int(np.argmax(np.abs(own)))]
    moves = {p: max(runs[ph]["phase_place"][p] for ph in range(4)) - min(runs[ph]["phase_place"][p] for ph in range(4))
             for p in runs[0]["phase_place"]}
    out["phase_move_ps"] = max(moves.values())
    return out


FIGURES = ["dq.rise_spread_ps", "dq.fall_spread_ps", "dq.place_spread_ps", "dq.duty_worst_ps", "dqs.rise_spread_ps",
           "dqs.fall_spread_ps", "dqs.place_spread_ps", "dq_dqs_worst_ps", "dq_dqs_path_worst_ps"]


def figure(sample_paths, key):
    head, _, tail = key.partition(".")
    return sample_paths[head][tail] if tail else sample_paths[head]


def summary(by_sample, samples):
    """Per figure of FIGURES, the statistics over the mismatch samples: {key: {"n", "mean", "sigma", "worst",
    "mean_3sigma"}} (worst: the largest magnitude, sign kept; mean_3sigma: |mean| + 3 sigma). Every sample of
    `samples` must be in by_sample ({sample: paths'}); fewer than two raise WlSelError."""
    lost = [s for s in samples if s not in by_sample]
    if lost or len(samples) < 2:
        raise WlSelError(f"samples not measured: {lost}" if lost else f"two or more samples needed, got {samples}")
    out = {}
    for key in FIGURES:
        x = np.array([figure(by_sample[s], key) for s in samples], dtype=float)
        if not np.isfinite(x).all():
            raise WlSelError(f"{key}: a value that is not finite")
        mean, sigma = float(x.mean()), float(x.std(ddof=1))
        out[key] = {"n": int(x.size), "mean": mean, "sigma": sigma, "worst": float(x[np.argmax(np.abs(x))]),
                    "mean_3sigma": abs(mean) + 3 * sigma}
    return out


def read_run(folder, tag, vdd, ph):
    return judge(measure.read_wrdata(pathlib.Path(folder) / f"wlsel_{tag}.txt", ["time"] + PROBES), vdd, ph)


def quiet_swing(folder, vdd):
    """The DQ select's output swing (V, peak to peak) in the window with its selected phase CK0 held low."""
    wave = measure.read_wrdata(pathlib.Path(folder) / "wlsel_quiet.txt", ["time", "v(ck0)", "v(wck_dq)"])
    late = wave["time"] >= SETTLE_S
    if late.sum() < 10:
        raise WlSelError("the coupling run ends before its window")
    if wave["v(ck0)"][late].max() > 0.1 * vdd:
        raise WlSelError("CK0 was not held low in the coupling run")
    v = wave["v(wck_dq)"][late]
    return float(v.max() - v.min())


def run_sample(out, design, sample, ideal=False):
    """One design's sample run (out/DESIGN/sampleN): {"sample", "runs": {PH: judge's}, "paths", "cpu_s",
    "repeat_moved_ps", "quiet_swing_mv" (sample 0)}."""
    _, vdd, _ = lane.corner_table()
    folder = pathlib.Path(out) / design / f"sample{sample}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(spice.corner_name()) if sample == 0 else char.sample_header(sample))
    _, usage = lane.simulate(folder, "wlsel", deck(folder, design, quiet=sample == 0, ideal=ideal))
    runs = {ph: read_run(folder, f"ph{ph}", vdd, ph) for ph in range(4)}
    again = read_run(folder, "ph0_again", vdd, 0)
    moved = max(abs(again[i][k] - runs[0][i][k]) for i in INSTANCES for k in ("rise_ps", "fall_ps"))
    if moved > REPEAT_TOL_PS:
        raise WlSelError(f"{design} sample {sample}: PH 0 run again moved by {moved:.2f} ps (over {REPEAT_TOL_PS}): the "
                         "mismatch was not kept across the runs")
    row = {"sample": sample, "runs": runs, "paths": paths(runs), "cpu_s": usage.get("cpu_s"), "repeat_moved_ps": moved}
    if sample == 0:
        row["quiet_swing_mv"] = quiet_swing(folder, vdd) * 1e3
    (folder / "row.json").write_text(json.dumps(row, indent=1))
    return row


def run(out, corner, designs=DESIGNS, samples=range(1, 17), jobs=2, ideal=False):
    """Each design's sample 0 and mismatch samples, `jobs` runs at a time (at most two); writes out/results.md and
    out/results.json. Returns {design: {"rows": [...], "summary": ... or None}}."""
    if jobs not in (1, 2):
        raise ValueError(f"jobs must be 1 or 2 (two simulations at a time at most), got {jobs}")
    samples = list(samples)
    out = pathlib.Path(out).resolve()
    work = [(d, s) for d in designs for s in [0, *samples]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda job: run_sample(out, *job, ideal=ideal), work))
    result = {}
    for design in designs:
        rows = [r for (d, _), r in zip(work, done) if d == design]
        by = {r["sample"]: r["paths"] for r in rows}
        result[design] = {"rows": rows, "summary": summary(by, samples) if samples else None}
    (out / "results.json").write_text(json.dumps({"corner": corner, "samples": samples, "ideal_clocks": ideal, **result},
                                                 indent=1))
    (out / "results.md").write_text(report(corner, samples, result, ideal))
    return result


NAMES = {"kit": "kit sg13g2_mux4_1", "wl_sel": "wl_sel (circuits/wl_sel.sp)"}


def report(corner, samples, result, ideal=False):
    clocks = ("ideal bench PULSE sources (--ideal-clocks)" if ideal else "the bench's quadrature clocks squared by kit "
              "inverters")
    text = (f"# Write leveling's quarter-phase select on its bench, corner {corner}\n\n"
            f"ospod.wlsel: {clocks}; two selects at one setting (the DQ's "
            "on CK0..CK270, the strobe's on CK90..CK0), each loaded by 5 fF of estimated wire and a replica of dqs_dly's "
            "input; delays from the selected phase's 50 % crossing to the output's (ps).\n\n"
            "## Without mismatch\n\n| design | PH | DQ rise | DQ fall | DQ duty (fall - rise) | DQ placement error | "
            "strobe rise | strobe fall | strobe less DQ less a quarter |\n|---|---|---|---|---|---|---|---|---|\n")
    for design, got in result.items():
        p = got["rows"][0]["paths"]
        text += "".join(f"| {design} | {ph} | {p['dq']['rise_ps'][ph]:.2f} | {p['dq']['fall_ps'][ph]:.2f} | "
                        f"{p['dq']['duty_ps'][ph]:+.2f} | {p['dq']['place_err_ps'][ph]:+.2f} | {p['dqs']['rise_ps'][ph]:.2f} | "
                        f"{p['dqs']['fall_ps'][ph]:.2f} | {p['dq_dqs_ps'][ph]:+.2f} |\n" for ph in range(4))
    text += ("\n| design | DQ rise spread | DQ fall spread | DQ placement spread | DQ worst duty | strobe rise spread | "
             "strobe fall spread | worst strobe less DQ less a quarter | a phase's move with the select | DQ output "
             "swing, its phase stopped (mV) | CPU-s |\n|---|---|---|---|---|---|---|---|---|---|---|\n")
    for design, got in result.items():
        r = got["rows"][0]
        p = r["paths"]
        text += (f"| {design} | {p['dq']['rise_spread_ps']:.2f} | {p['dq']['fall_spread_ps']:.2f} | "
                 f"{p['dq']['place_spread_ps']:.2f} | {p['dq']['duty_worst_ps']:+.2f} | {p['dqs']['rise_spread_ps']:.2f} | "
                 f"{p['dqs']['fall_spread_ps']:.2f} | {p['dq_dqs_worst_ps']:+.2f} | {p['phase_move_ps']:.2f} | "
                 f"{r['quiet_swing_mv']:.1f} | {r['cpu_s'] or 0:.0f} |\n")
    if samples:
        from .wldly import WRITE_EYE_UI        # the write eye's width at the DRAM pin (UI); here: wldly imports wrlvl, which imports this
        eye = WRITE_EYE_UI.get(corner)
        text += (f"\n## Over mismatch samples {samples[0]}..{samples[-1]} (sign-off's sample headers)\n\n"
                 "| design | figure | mean | sigma | worst | mean + 3 sigma | share of the write eye |\n"
                 "|---|---|---|---|---|---|---|\n")
        for design, got in result.items():
            for key, st in got["summary"].items():
                share = f"{100 * st['mean_3sigma'] / (eye * lane.UI * 1e12):.2f} %" if eye else "-"
                text += (f"| {design} | {key} | {st['mean']:+.2f} | {st['sigma']:.2f} | {st['worst']:+.2f} | "
                         f"{st['mean_3sigma']:.2f} | {share} |\n")
        cpu = sum(r["cpu_s"] or 0 for got in result.values() for r in got["rows"])
        text += f"\n{cpu:.0f} CPU-s in all.\n"
    return text


def samples_arg(text):
    if text == "none":
        return []
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--designs", default=",".join(DESIGNS), help="comma-separated: kit, wl_sel")
    parser.add_argument("--samples", default="1-16", help="mismatch samples first-last, or none (default 1-16)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (1 or 2)")
    parser.add_argument("--ideal-clocks", action="store_true",
                        help="the phases from ideal bench sources (no bench buffer mismatch: the select's own spread)")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    corner = spice.corner_name()
    designs = args.designs.split(",")
    for design in designs:
        if design not in DESIGNS:
            parser.error(f"design {design!r}: one of {', '.join(DESIGNS)}")
    out = pathlib.Path(args.out or ROOT / "build" / "wl-sel" / corner)
    result = run(out, corner, designs, samples_arg(args.samples), args.jobs, args.ideal_clocks)
    print((out / "results.md").read_text())
    for design, got in result.items():
        p = got["rows"][0]["paths"]
        print(f"wlsel_{design}_rise_spread_ps = {p['dq']['rise_spread_ps']:.2f}")
        print(f"wlsel_{design}_duty_worst_ps = {p['dq']['duty_worst_ps']:.2f}")
        if got["summary"]:
            print(f"wlsel_{design}_place_spread_mean_3sigma_ps = {got['summary']['dq.place_spread_ps']['mean_3sigma']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WlSelError, spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"wlsel: {error}", file=sys.stderr)
        sys.exit(1)
