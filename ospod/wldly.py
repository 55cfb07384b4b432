"""The two write delay lines at one code under mismatch: the write eye's DQ-to-DQS centring error.

    python -m ospod.wldly --corner slow [--samples 1-16] [--codes 0,14,32,63] [--drawn] [--jobs 1|2] [--out DIR]
    (make wl-dly-mismatch CORNER=slow)
    python -m ospod.wldly --corner slow --bias [--drawn] [--out DIR]      (the bias step run: bias_run)

Write leveling's fine delay is two instances of the strobe delay line dqs_dly at one code (design note "Write
leveling: the write strobe placed against the DRAM's clock"): one on the selected quarter phase clocks the write DQ
ser4s, one on the phase a quarter later clocks the strobe's ser4. Their delay difference at one code moves the DQ
against its strobe: the write eye's DQ-to-DQS centring error. One ngspice run a mismatch sample holds both lines, each
driven and loaded as ospod.wrlvl's deck has the strobe's:
- the bench's four 600 MHz quarter phases (ospod.lane.clock: sines squared by kit inverters, the SoC's last clock
  buffers);
- each line's select, wl_sel (circuits/wl_sel.sp, the project's quarter-phase select; the kit's sg13g2_mux4_1 stood
  in for it until it was built, deck's select="kit") at PH 0 from kit tie cells: the DQ's on CK0, the strobe's on
  CK90, each on its input A0; 5 fF of estimated wire from the select to its line;
- each line's bias, 50 uA from a bench source of its own (the byte's bias generator is not built);
- the code on both lines from one set of bench static sources (the WL register's outputs), stepped by the deck's
  control loop (alterparam, reset, tran a code);
- each line's OUT and OUTB: 20 fF of estimated wire each, a clkdiv2 (RN tied high, 4 fF on its outputs) and a ser4
  (the strobe's fed 1010, the DQ's 1100, by kit tie cells; 20 fF of estimated wire on its Q and QB, where the
  pre-drivers would be). The DQ line drives one ser4 and its divider here: the byte's nine DQ / DBI_n ser4s behind a
  clock buffer are not built (dqs_dly is sized for 60 fF; design note "Write leveling").

Samples: 0 is the corner's header without mismatch (the deck's systematic difference); N >= 1 is sign-off's header of
mismatch sample N (ospod.char.sample_header: every kit mismatch section, MOS, MIM and resistors, `.option seed=N`),
so sample N repeats the draw that sign-off's sample N of this deck would make. The mismatch is drawn once a run and
kept across the control loop's resets; the deck checks it by running its first code again at the end
(REPEAT_TOL_PS).

Measured per sample and code (line_delays): each line's delay from its IN's 50 % crossing to its OUT's, on both edges,
IN's rising and falling edges in the period from SETTLE_S (edge k of IN against edge k of OUT: both start from the operating point
at one level, and a line passes every edge); the difference DQ line less strobe line (positive: the DQ's clock later,
the strobe early in the DQ's eye); and each select's delay from its phase (CK0, CK90) to its line's IN, added to the
line's for the whole paths' difference (edges rise_sel and fall_sel). Over the mismatch samples (summary): the mean, the sample sigma, the worst (largest
magnitude) and the mean -/+ 3 sigma of the difference at each code and edge, against the write eye's width at the
DRAM pin (WRITE_EYE_UI). Results: OUT/results.md, OUT/results.json.

--drawn simulates the drawn line's extraction (build/extracted/dqs_dly.spice: `make layout` then `signoff extract
signoff/dqs_dly.toml dqs_dly`) in place of circuits/dqs_dly.sp; the select, divider and ser4 are schematics and kit
cells either way.

--bias: one run without mismatch whose DQ line gets BIAS_STEP more bias current than the strobe's (OUT/bias.md): what a
mismatch between the two lines' bias currents, which come from a generator that is not built, would add.
--shared-bias: both lines' IBIAS pins on one node fed by one bench source of twice the current (deck's shared_bias).
"""

import argparse
import concurrent.futures
import json
import pathlib
import sys

import numpy as np

from . import char, lane, measure, rtl, spice, wlsel
from .wrlvl import WrlvlError, model_of

ROOT = spice.ROOT
TCK = lane.TCK
UI = lane.UI
EXTRACTED = ROOT / "build" / "extracted" / "dqs_dly.spice"
SETTLE_S = 2.0e-9          # IN's edges from here on are measured (a period and more of history before them)
MARGIN = 1.25              # the run a code stops MARGIN x the model's delay plus STOP_PAD_S after the last IN edge
STOP_PAD_S = 0.3e-9
BIAS_UA = 50.0             # each line's bias from the bench (dqs_dly's IBIAS)
BIAS_STEP = 0.01           # --bias: the DQ line's bias this much more than the strobe's, without mismatch
REPEAT_TOL_PS = 0.5        # the first code run again at the end must give its delays within this (mismatch kept)
LINES = ("dq", "dqs")
PROBES = [f"v(wck_{line})" for line in LINES] + [f"v(wckd_{line})" for line in LINES]
# each line's selected phase at PH 0 (the select's input): the select's delay, and the difference with it (judge)
SELECTED = {"dq": "ck0", "dqs": "ck90"}
SELECT_PROBES = [f"v({SELECTED[line]})" for line in LINES]
DQ_PATTERN = (1, 1, 0, 0)
DQS_PATTERN = (1, 0, 1, 0)
# The write eye's width at the DRAM pin (UI), the transistor lane with the drawn blocks extracted: the datasheet's
# section "Eyes (run CI 750fa48)", figure write_eye_width_ui.
WRITE_EYE_UI = {"tt": 0.8399, "slow": 0.7497, "fast": 0.8826}


NAMES = {"wl_sel": "wl_sel (circuits/wl_sel.sp)", "kit": "the kit sg13g2_mux4_1"}


class WlDlyError(RuntimeError):
    """A run that cannot be measured: a missing waveform or edge, a line that starts at the wrong level, a
    sample or code missing from the summary, a mismatch that was not kept across the codes."""


def trained_codes(model, period_ps=TCK * 1e12):
    """The fine codes that write leveling levels to on the model (ospod.rtl.wl_reference, the logic bench's noiseless
    twin, at the logic bench's wrlvl case skews ospod.rtl.wl_skews): {skew ps: code}."""
    found = {}
    for skew in rtl.wl_skews(model.dly_rise_s, period_ps):
        got = rtl.wl_reference(model.dly_rise_s, skew, period_ps)
        if got["ok"]:
            found[skew] = got["fine"]
    return found


def default_codes(model, top):
    """0, the most frequent and the largest of trained_codes, the middle (top + 1) // 2 and the top (five runs a
    sample: the least trained code lies within a few codes of 0 on the models, tt 5 and slow 9)."""
    found = list(trained_codes(model).values())
    picks = {0, (top + 1) // 2, top}
    if found:
        picks |= {max(found), max(set(found), key=lambda c: (found.count(c), -c))}
    return sorted(picks)


def planned(corner, codes=None):
    """The corner's model (ospod.wrlvl.model_of) and the codes a run takes: those given, else default_codes."""
    model = model_of(corner)
    top = 2 ** char.code_width("dqs_dly", "DLY") - 1
    return model, (list(codes) if codes is not None else default_codes(model, top))


def stop_s(model, code):
    """The run of one code: IN's edges from SETTLE_S for a period, and each one's OUT edge (the model's slower edge at
    the code, times MARGIN, plus STOP_PAD_S)."""
    delay = max(model.dly_rise_s[code], model.dly_fall_s[code])
    return SETTLE_S + TCK + MARGIN * delay + STOP_PAD_S


def deck(folder, codes, stops, drawn=False, repeat=True, bias_ua=None, shared_bias=False, select="wl_sel"):
    """The deck text of one sample (the module docstring); the header and cells files are written into folder.
    codes: the codes in run order; stops: each one's stop time (s). With repeat, the first code is run again last
    (its file wldly_cC_again.txt). bias_ua: {"dq": uA, "dqs": uA}, the bench's bias of each line (BIAS_UA each by
    default). shared_bias: both lines' IBIAS pins on one node, fed 2 x BIAS_UA by one bench source (their bias
    diodes in parallel, the NMOS sources of both on one gate line: a byte-level option, not the byte's circuit).
    select: "wl_sel" (circuits/wl_sel.sp) or "kit" (the kit's sg13g2_mux4_1, which stood in for it before)."""
    bias_ua = {line: BIAS_UA for line in LINES} | (bias_ua or {})
    if shared_bias and bias_ua != {line: BIAS_UA for line in LINES}:
        raise ValueError("a shared bias has one source: no bias step")
    corner, vdd, _ = lane.corner_table()
    width = char.code_width("dqs_dly", "DLY")
    if not codes or any(not 0 <= c < 2 ** width for c in codes) or len(stops) != len(codes):
        raise ValueError(f"codes {codes} (0..{2 ** width - 1}) with a stop time each ({len(stops)})")
    folder = pathlib.Path(folder)
    cells = folder / "cells.spice"
    line = EXTRACTED if drawn else ROOT / "circuits" / "dqs_dly.sp"
    if not line.is_file():
        raise WlDlyError(f"no {line}" + (": run make layout, then signoff extract signoff/dqs_dly.toml dqs_dly" if drawn else ""))
    cells.write_text(f".include {line}\n" + "".join(f".include {ROOT}/circuits/{cell}.sp\n" for cell in ("clkdiv2", "ser4", "wl_sel"))
                     + f".include {spice.STDCELL}\n")
    lines = [f"* ospod the two write delay lines at one code, corner {corner}, dqs_dly "
             + ("extracted (the drawn line)" if drawn else "schematic"),
             f".include {folder / 'header.spice'}", f".include {cells}",
             f"Vdd_wl vdd_wl 0 {vdd:g}"]
    for phase in (0, 90, 180, 270):
        lines += lane.clock(f"ck{phase}", f"ck{phase}", vdd, phase, "vdd_wl")
    lines += ["Xhi_wl one vdd_wl 0 sg13g2_tiehi", "Xlo_wl zero vdd_wl 0 sg13g2_tielo", "Cw_one one 0 2f", "Cw_zero zero 0 2f",
              ".param code=0"]
    # the WL register's static outputs (bench sources), one set for both lines
    for i in range(width):
        lines += [f".param b{i}={{floor(code/{2 ** i})-2*floor(code/{2 ** (i + 1)})}}", f"Vwl_dly{i} wl_dly{i} 0 {{{vdd:g}*b{i}}}"]
    for name, phases, pattern in (("dq", "ck0 ck90 ck180 ck270", DQ_PATTERN), ("dqs", "ck90 ck180 ck270 ck0", DQS_PATTERN)):
        ibias = "ibias_wl" if shared_bias else f"ibias_{name}"
        pins = {"IN": f"wck_{name}", "OUT": f"wckd_{name}", "OUTB": f"wckdb_{name}", "IBIAS": ibias,
                "VDD": "vdd_wl", "VSS": "0"} | {f"DLY{i}": f"wl_dly{i}" for i in range(width)}
        lines += [wlsel.select_line(select, f"sel_{name}", phases.split(), f"wck_{name}", "zero", "zero", "vdd_wl"),
                  f"Cw_wck_{name} wck_{name} 0 5f",                       # estimated: the select to the line
                  *([] if shared_bias else [f"Ibias_{name} vdd_wl ibias_{name} {bias_ua[name]:g}u"]),   # bench: the line's bias
                  lane.instance(f"dly_{name}", "dqs_dly", pins),
                  f"Cw_wckd_{name} wckd_{name} 0 20f", f"Cw_wckdb_{name} wckdb_{name} 0 20f",   # estimated: to ser4, divider
                  lane.instance(f"div_{name}", "clkdiv2", {"CK": f"wckd_{name}", "CKB": f"wckdb_{name}", "RN": "one",
                                                          "Q": f"ckd_{name}", "QB": f"ckdb_{name}", "VDD": "vdd_wl", "VSS": "0"}),
                  f"Cw_ckd_{name} ckd_{name} 0 4f", f"Cw_ckdb_{name} ckdb_{name} 0 4f",
                  lane.instance(f"ser_{name}", "ser4", {**{f"D{k}": "one" if bit else "zero" for k, bit in enumerate(pattern)},
                                                        "CK": f"wckd_{name}", "CKB": f"wckdb_{name}", "CKD": f"ckd_{name}",
                                                        "CKDB": f"ckdb_{name}", "Q": f"d_{name}", "QB": f"db_{name}",
                                                        "VDD": "vdd_wl", "VSS": "0"}),
                  f"Cw_d_{name} d_{name} 0 20f", f"Cw_db_{name} db_{name} 0 20f"]   # estimated: to the pre-drivers
    if shared_bias:
        lines.append(f"Ibias_wl vdd_wl ibias_wl {2 * BIAS_UA:g}u")             # bench: one bias for both lines
    lines += [".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 noopiter", ".options klu",
              ".save " + " ".join(PROBES + SELECT_PROBES), ".control", "set wr_singlescale", "set wr_vecnames"]
    runs = list(zip(codes, stops, [""] * len(codes)))
    if repeat:
        runs.append((codes[0], stops[0], "_again"))
    for code, stop, tag in runs:
        lines += [f"alterparam code={code}", "reset", f"tran 5p {stop:.6e} 0 10p",
                  f"wrdata {folder / f'wldly_c{code}{tag}.txt'} {' '.join(PROBES + SELECT_PROBES)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_delays(t, v_in, v_out, vdd, settle=SETTLE_S, window=TCK):
    """One line's delay on each edge (s): the mean over IN's edges in [settle, settle + window) of OUT's edge of the same
    direction and count less IN's. Both must start clearly at one level (under 0.2 VDD or over 0.8 VDD), so that edge
    k of OUT is IN's edge k delayed (a window of a period holds one edge of each direction). Returns {"rise_s", "fall_s", "rise_spread_s", "fall_spread_s", "edges"}; raises
    WlDlyError for a start between the levels or at different levels, no IN edge in the window, an IN edge with no OUT
    edge or a delay that is not positive."""
    t, v_in, v_out = (np.asarray(x, dtype=float) for x in (t, v_in, v_out))
    if not vdd > 0:
        raise WlDlyError(f"vdd {vdd}")
    start = []
    for name, v in (("IN", v_in), ("OUT", v_out)):
        if v.size == 0 or 0.2 * vdd < v[0] < 0.8 * vdd:
            raise WlDlyError(f"{name} starts at {v[0] if v.size else 'nothing'} V: between 0.2 and 0.8 VDD, or absent")
        start.append(bool(v[0] >= 0.8 * vdd))
    if start[0] != start[1]:
        raise WlDlyError(f"IN starts {'high' if start[0] else 'low'} and OUT {'high' if start[1] else 'low'}")
    got = {"edges": 0}
    for edge in ("rise", "fall"):
        a = measure.crossings(t, v_in, vdd / 2, edge)
        b = measure.crossings(t, v_out, vdd / 2, edge)
        index = np.nonzero((a >= settle) & (a < settle + window))[0]
        if index.size == 0:
            raise WlDlyError(f"no {edge} edge of IN in {settle * 1e9:.2f} .. {(settle + window) * 1e9:.2f} ns")
        if index[-1] >= b.size:
            raise WlDlyError(f"IN's {edge} edge {index[-1] + 1} at {a[index[-1]] * 1e9:.3f} ns has no OUT edge "
                             f"({b.size} there): the run ends too early or the line dropped an edge")
        d = b[index] - a[index]
        if (d <= 0).any():
            raise WlDlyError(f"a {edge} delay of {d.min() * 1e12:.1f} ps (OUT before IN)")
        got[f"{edge}_s"] = float(d.mean())
        got[f"{edge}_spread_s"] = float(d.max() - d.min())
        got["edges"] += int(index.size)
    return got


def judge(wave, vdd, settle=SETTLE_S):
    """Both lines' delays and their difference (DQ less strobe) in one code's waveform, in ps:
    {"dq_rise_ps", "dq_fall_ps", "dqs_rise_ps", "dqs_fall_ps", "diff_rise_ps", "diff_fall_ps", "spread_ps"}. With
    SELECT_PROBES in the waveform also each select's delay from its selected phase to its line's IN
    ("dq_sel_rise_ps", ...; select_delay) and the difference of the whole paths from the phases, the strobe's phase
    a quarter later ("diff_rise_sel_ps", "diff_fall_sel_ps": the line's difference plus the DQ select's delay less
    the strobe select's)."""
    missing = [name for name in ["time"] + PROBES if name not in wave]
    if missing:
        raise WlDlyError(f"the waveform lacks {', '.join(missing)}")
    out, spread = {}, 0.0
    for line in LINES:
        got = line_delays(wave["time"], wave[f"v(wck_{line})"], wave[f"v(wckd_{line})"], vdd, settle)
        for edge in ("rise", "fall"):
            out[f"{line}_{edge}_ps"] = got[f"{edge}_s"] * 1e12
            spread = max(spread, got[f"{edge}_spread_s"] * 1e12)
    for edge in ("rise", "fall"):
        out[f"diff_{edge}_ps"] = out[f"dq_{edge}_ps"] - out[f"dqs_{edge}_ps"]
    out["spread_ps"] = spread
    if all(name in wave for name in SELECT_PROBES):
        for line in LINES:
            for edge in ("rise", "fall"):
                out[f"{line}_sel_{edge}_ps"] = select_delay(wave["time"], wave[f"v({SELECTED[line]})"],
                                                            wave[f"v(wck_{line})"], vdd, edge, settle) * 1e12
        for edge in ("rise", "fall"):
            out[f"diff_{edge}_sel_ps"] = out[f"diff_{edge}_ps"] + out[f"dq_sel_{edge}_ps"] - out[f"dqs_sel_{edge}_ps"]
    return out


def select_delay(t, v_phase, v_in, vdd, edge, settle=SETTLE_S, window=TCK):
    """A select's delay (s) on one edge: the mean over the phase's edges in [settle, settle + window) of the first
    edge of the same direction of its line's IN after it, less it (a select is faster than a clock). Raises
    WlDlyError for no phase edge in the window or one with no IN edge within a clock."""
    a = measure.crossings(t, v_phase, vdd / 2, edge)
    b = measure.crossings(t, v_in, vdd / 2, edge)
    a = a[(a >= settle) & (a < settle + window)]
    if a.size == 0:
        raise WlDlyError(f"no {edge} edge of the selected phase in {settle * 1e9:.2f} .. {(settle + window) * 1e9:.2f} ns")
    return float(wlsel.edge_lags(a, b, window, WlDlyError).mean())


def stats(values):
    """{"n", "mean", "sigma" (the sample's, n - 1), "worst" (the largest magnitude, its sign kept), "lo", "hi" (mean
    -/+ 3 sigma)} of a list of finite numbers; fewer than two, or one not finite, raises WlDlyError."""
    x = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.size < 2 or not np.isfinite(x).all():
        raise WlDlyError(f"statistics need two or more finite values, got {list(values)!r}")
    mean, sigma = float(x.mean()), float(x.std(ddof=1))
    return {"n": int(x.size), "mean": mean, "sigma": sigma, "worst": float(x[np.argmax(np.abs(x))]),
            "lo": mean - 3 * sigma, "hi": mean + 3 * sigma}


def summary(rows, samples, codes, eye_ui, ui_ps=UI * 1e12):
    """Per code and edge, the statistics of the difference over the mismatch samples (sample 0, the nominal, apart),
    and the share of the write eye's width (and of its half) that the larger of |mean - 3 sigma|, |mean + 3 sigma|
    takes. rows: [{"sample", "code", judge's figures}]; every sample of `samples` (1 and up) at every code must be
    there once. Returns [{"code", "edge", "nominal_ps" (None without sample 0), stats, "bound_ps", "eye_ps",
    "share_eye", "share_half"}]."""
    if not eye_ui or not eye_ui > 0:
        raise WlDlyError(f"write eye width {eye_ui} UI")
    seen = {}
    for row in rows:
        key = (row["sample"], row["code"])
        if key in seen:
            raise WlDlyError(f"sample {key[0]} code {key[1]} measured twice")
        seen[key] = row
    out = []
    for code in codes:
        lost = [s for s in samples if (s, code) not in seen]
        if lost:
            raise WlDlyError(f"code {code}: samples {lost} not measured")
        measured = [e for e in ("rise_sel", "fall_sel") if all(f"diff_{e}_ps" in seen[(s, code)] for s in samples)]
        for edge in ("rise", "fall", *measured):
            st = stats([seen[(s, code)][f"diff_{edge}_ps"] for s in samples])
            bound = max(abs(st["lo"]), abs(st["hi"]))
            eye = eye_ui * ui_ps
            nominal = seen.get((0, code))
            out.append({"code": code, "edge": edge, "nominal_ps": nominal[f"diff_{edge}_ps"] if nominal else None, **st,
                        "bound_ps": bound, "eye_ps": eye, "share_eye": bound / eye, "share_half": bound / (eye / 2)})
    return out


def read_code(folder, code, vdd, tag=""):
    """judge's figures of the waveform file wldly_cCODE{tag}.txt in folder (measure.read_wrdata: a missing or garbled
    file raises MeasureError)."""
    return judge(measure.read_wrdata(pathlib.Path(folder) / f"wldly_c{code}{tag}.txt", ["time"] + PROBES + SELECT_PROBES), vdd)


def run_sample(out, sample, codes, stops, drawn, bias_ua=None, name=None, shared_bias=False, select="wl_sel"):
    """One sample's run (in out/sampleN, or out/NAME): its figures at each code, [{"sample", "code", judge's
    figures}], and its CPU seconds. bias_ua, shared_bias: deck's."""
    _, vdd, _ = lane.corner_table()
    folder = pathlib.Path(out) / (name or f"sample{sample}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice.header(spice.corner_name()) if sample == 0 else char.sample_header(sample))
    _, usage = lane.simulate(folder, "wldly", deck(folder, codes, stops, drawn, bias_ua=bias_ua, shared_bias=shared_bias,
                                                   select=select))
    rows = [{"sample": sample, "code": code, **read_code(folder, code, vdd)} for code in codes]
    again = read_code(folder, codes[0], vdd, "_again")
    first = rows[0]
    moved = max(abs(again[k] - first[k]) for k in ("dq_rise_ps", "dq_fall_ps", "dqs_rise_ps", "dqs_fall_ps"))
    if moved > REPEAT_TOL_PS:
        raise WlDlyError(f"sample {sample}: code {codes[0]} run again at the end moved by {moved:.2f} ps (over "
                         f"{REPEAT_TOL_PS} ps): the mismatch was not kept across the codes")
    for row in rows:
        row["repeat_moved_ps"] = moved
    (folder / "rows.json").write_text(json.dumps({"cpu_s": usage.get("cpu_s"), "rows": rows}, indent=1))
    return rows, usage.get("cpu_s")


def run(out, corner, samples, codes=None, drawn=False, jobs=2, shared_bias=False, select="wl_sel"):
    """Sample 0 (no mismatch) and every sample of `samples`, `jobs` runs at a time (at most two); writes
    out/results.md and out/results.json. Returns (rows, summary rows, CPU seconds)."""
    if jobs not in (1, 2):
        raise ValueError(f"jobs must be 1 or 2 (two simulations at a time at most), got {jobs}")
    if not samples or min(samples) < 1 or len(set(samples)) < 2:
        raise ValueError(f"two or more mismatch samples, each 1 or more, are needed: {samples}")
    out = pathlib.Path(out).resolve()
    model, codes = planned(corner, codes)
    stops = [stop_s(model, c) for c in codes]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda s: run_sample(out, s, codes, stops, drawn, shared_bias=shared_bias, select=select),
                               [0, *samples]))
    rows = [row for sample_rows, _ in done for row in sample_rows]
    cpu = sum(c or 0.0 for _, c in done)
    table = summary(rows, samples, codes, WRITE_EYE_UI.get(corner))
    info = {"corner": corner, "drawn": drawn, "shared_bias": shared_bias, "select": select, "samples": list(samples), "codes": codes,
            "trained": {str(k): v for k, v in trained_codes(model).items()}, "cpu_s": cpu}
    (out / "results.json").write_text(json.dumps({**info, "rows": rows, "summary": table}, indent=1))
    (out / "results.md").write_text(report(info, rows, table))
    return rows, table, cpu


def bias_run(out, corner, codes=None, drawn=False, step=BIAS_STEP):
    """One run without mismatch whose DQ line has (1 + step) x BIAS_UA of bias and the strobe's BIAS_UA: the
    difference a code is the centring error that a bias mismatch of `step` between the two lines would give (the
    byte's bias generator is not built). Writes out/bias.md; returns its rows."""
    out = pathlib.Path(out).resolve()
    model, codes = planned(corner, codes)
    rows, cpu = run_sample(out, 0, codes, [stop_s(model, c) for c in codes], drawn,
                           bias_ua={"dq": BIAS_UA * (1 + step)}, name="bias")
    text = (f"# The DQ line's bias {100 * step:g} % over the strobe's, no mismatch, corner {corner}\n\n"
            f"ospod.wldly --bias; dqs_dly {'extracted' if drawn else 'schematic'}; {cpu or 0:.0f} CPU-s\n\n"
            "| code | DQ rise (ps) | DQS rise (ps) | diff rise (ps) | DQ fall (ps) | DQS fall (ps) | diff fall (ps) |\n"
            "|---|---|---|---|---|---|---|\n")
    text += "".join(f"| {r['code']} | {r['dq_rise_ps']:.2f} | {r['dqs_rise_ps']:.2f} | {r['diff_rise_ps']:+.2f} | "
                    f"{r['dq_fall_ps']:.2f} | {r['dqs_fall_ps']:.2f} | {r['diff_fall_ps']:+.2f} |\n" for r in rows)
    (out / "bias.md").write_text(text)
    return rows, text


def report(info, rows, table):
    corner = info["corner"]
    what = "the drawn line's extraction (build/extracted/dqs_dly.spice)" if info["drawn"] else "the schematic circuits/dqs_dly.sp"
    trained = ", ".join(f"{float(k):.0f} ps: {v}" for k, v in info["trained"].items())
    bias = ("both lines' IBIAS on one node, one bench source of 100 uA (a byte-level option)" if info.get("shared_bias")
            else "each line's IBIAS from a 50 uA bench source of its own")
    text = (f"# The two write delay lines at one code under mismatch, corner {corner}\n\n"
            f"ospod.wldly; dqs_dly: {what}; the selects: {NAMES.get(info.get('select', 'wl_sel'))}; {bias}; samples {info['samples'][0]}..{info['samples'][-1]} (sign-off's mismatch "
            f"sample headers, every kit mismatch section) and 0 (no mismatch); codes {', '.join(map(str, info['codes']))}; "
            f"write leveling's codes on the corner's model at the logic bench's skews (ospod.rtl.wl_reference): {trained}; "
            f"{info['cpu_s']:.0f} CPU-s in all.\n\n"
            "Difference = the DQ clock's line less the strobe's line (ps; positive: the DQ later, the strobe early in its "
            "eye); edges rise_sel / fall_sel: the same with each select's delay from its phase (CK0, CK90) added. Bound = the larger of |mean - 3 sigma|, |mean + 3 sigma|; the write eye is the lane's width at the "
            f"DRAM pin, {WRITE_EYE_UI.get(corner)} UI (the datasheet's section Eyes, run CI 750fa48).\n\n"
            "| code | edge | no mismatch (ps) | mean (ps) | sigma (ps) | worst (ps) | mean - 3 sigma (ps) | mean + 3 sigma (ps) "
            "| bound / eye width | bound / half the eye |\n|---|---|---|---|---|---|---|---|---|---|\n")
    for r in table:
        nominal = "-" if r["nominal_ps"] is None else f"{r['nominal_ps']:+.2f}"
        text += (f"| {r['code']} | {r['edge']} | {nominal} | {r['mean']:+.2f} | {r['sigma']:.2f} | {r['worst']:+.2f} | "
                 f"{r['lo']:+.2f} | {r['hi']:+.2f} | {100 * r['share_eye']:.1f} % | {100 * r['share_half']:.1f} % |\n")
    text += ("\nEach sample and code (ps): DQ line rise / fall, strobe line rise / fall, difference rise / fall\n\n"
             "| sample | code | DQ rise | DQ fall | DQS rise | DQS fall | diff rise | diff fall |\n|---|---|---|---|---|---|---|---|\n")
    text += "".join(f"| {r['sample']} | {r['code']} | {r['dq_rise_ps']:.2f} | {r['dq_fall_ps']:.2f} | {r['dqs_rise_ps']:.2f} | "
                    f"{r['dqs_fall_ps']:.2f} | {r['diff_rise_ps']:+.2f} | {r['diff_fall_ps']:+.2f} |\n" for r in rows)
    return text


def samples_arg(text):
    first, _, last = text.partition("-")
    return list(range(int(first), int(last or first) + 1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--samples", default="1-16", help="mismatch samples first-last (default 1-16)")
    parser.add_argument("--codes", default=None, help="codes, comma-separated (default: default_codes)")
    parser.add_argument("--drawn", action="store_true", help="the drawn line's extraction (build/extracted/dqs_dly.spice)")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (1 or 2)")
    parser.add_argument("--bias", action="store_true",
                        help=f"only the run without mismatch with the DQ line's bias {100 * BIAS_STEP:g} %% over the strobe's")
    parser.add_argument("--shared-bias", action="store_true",
                        help="both lines' IBIAS on one node from one 100 uA bench source (a byte-level option)")
    parser.add_argument("--select", default="wl_sel", choices=["wl_sel", "kit"],
                        help="the quarter-phase selects: wl_sel (default) or the kit sg13g2_mux4_1 that stood in for them")
    parser.add_argument("--out", default=None)
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    corner = spice.corner_name()
    out = pathlib.Path(args.out or ROOT / "build" / "wl-dly-mismatch" / corner)
    codes = [int(c) for c in args.codes.split(",")] if args.codes else None
    if args.bias:
        print(bias_run(out, corner, codes, args.drawn)[1])
        return 0
    rows, table, cpu = run(out, corner, samples_arg(args.samples), codes, args.drawn, args.jobs, args.shared_bias,
                           args.select)
    print((out / "results.md").read_text())
    for r in table:
        print(f"wldly_c{r['code']}_{r['edge']}_diff_bound_ps = {r['bound_ps']:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WlDlyError, WrlvlError, spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"wldly: {error}", file=sys.stderr)
        sys.exit(1)
