"""Write leveling on transistors: the strobe's write path from the quarter-phase select to the DRAM end.

    python -m ospod.wrlvl --corner tt [--out DIR] [--jobs 1|2]     (make wrlvl CORNER=tt)
    python -m ospod.wrlvl --corner tt --switch [--out DIR]         (make wrlvl-switch CORNER=tt)

One ngspice run a setting (the quarter phase PH and the fine code FINE of write leveling, static, from kit tie cells
as the logic's registers would hold them), two at a time. Each deck is the strobe slice of the write path with the
write-leveling clock path in front of it:
- the bench's four 600 MHz quarter phases CK0 .. CK270 (ospod.lane.clock: sines squared by kit inverters, the SoC's
  last clock buffers);
- the quarter-phase select, wl_sel (circuits/wl_sel.sp, the project's 4:1 clock select; the kit's sg13g2_mux4_1
  stood in for it until it was built, deck's select="kit"), whose inputs are the phases a quarter after the DQ's
  (CK90, CK180, CK270, CK0 for PH 0..3: the strobe's ser4 one quarter after the DQ's), its select from tie cells;
- the fine delay, dqs_dly at the code FINE (a second instance of the read strobe's delay line: design note "Write
  leveling"), its bias from the bench's 50 uA, OUT and OUTB the ser4's 600 MHz clock pair;
- clkdiv2 on OUT / OUTB for the ser4's 300 MHz stage, ser4 fed 1010 by kit tie cells, the pod_driver pair (DQS_T,
  DQS_C; six legs, the ZQ codes the logic finds on the corner's model), pad_esd, the channel and the DRAM's
  termination, as the lane's write deck has them;
- the DRAM's clock at its pin, a bench source (the DRAM is a bench model): CK0 delayed by ospod.rtl's
  WL_CK_FLIGHT_PS and the run's fly-by skew, 50 % duty.

Measured over the settled part of each run (from SETTLE_S on): the strobe's arrival at the DRAM (each rising crossing
of DQS_T - DQS_C through 0), its phase against the bench's CK0 (the mean, folded on the clock period), the path's
parts (the select's delay from its input phase to its output, the delay line's from IN to OUT, the rest from OUT to
the DRAM: ser4, pre-driver, driver, pad and channel), and the DRAM's sample (its CK at each arrival: the share high)
with the arrival's place against the DRAM's CK edge (wl_phase). The logic bench's model of the same path
(ospod.rtl.wl_phase_ps: a quarter phase a PH step, the model's dqs_dly table for FINE, WL_FIXED_PS for the rest) is
printed beside it. Results: build/wrlvl/CORNER/results.md and the printed figures.

--switch: one run of the same deck at FINE 0 whose select's two lines come from bench PWL sources through kit buffers
(the register's outputs) and step PH 0 -> 1 -> 2 -> 3 -> 0 every 10 ns from 30 ns (the strobe's driver on
throughout): in each window from 4 ns after its change, the strobe's arrival and the strobe divider's output (its
300 MHz clock), each against the select's steps so far (switch_offsets: a divider that skipped or added a count is a
clock off). Results: build/wrlvl/CORNER/switch.md.
"""

import argparse
import concurrent.futures
import json
import math
import pathlib
import sys

import numpy as np

from . import lane, measure, rtl, spice, wlsel
from .model import Model

ROOT = spice.ROOT
LEAVES = ["clkdiv2", "ser4", "pod_predrv", "pod_legs", "pod_leg_pd", "pod_leg_pu", "pad_esd", "dqs_dly", "wl_sel"]
TCK = lane.TCK
T0 = lane.T0
STOP_S = 40e-9                 # 24 clocks: the delay line's bias, the divider and the driver settle in the first 20 ns
SETTLE_S = 20e-9
SKEW_PS = 600.0                # the DRAM's fly-by skew in these runs (a value of the logic bench's wrlvl case)
SETTINGS = [(0, 0), (1, 0), (2, 0), (3, 0), (0, 16), (0, 32), (1, 28)]
PROBES = ["v(ck0)", "v(ck90)", "v(ck180)", "v(ck270)", "v(wck)", "v(wckd)", "v(dqs_t_dram)", "v(dqs_c_dram)",
          "v(ck_dram)", "v(ckd)"]


class WrlvlError(RuntimeError):
    """A run that cannot be measured: a missing waveform, too few edges, a failed simulation."""


def deck(folder, ph, fine, codes, skew_ps=SKEW_PS, switch=None, stop=STOP_S, select="wl_sel"):
    """The deck text of one setting (module docstring). switch: a list of (time s, PH) after the start at PH, the
    select's two lines then driven by bench PWL sources through kit buffers (the register's outputs), 50 ps edges,
    instead of tie cells. select: "wl_sel" (circuits/wl_sel.sp) or "kit" (the kit's sg13g2_mux4_1, which stood in
    for it before wl_sel was built)."""
    corner, vdd, vddq = lane.corner_table()
    width = spice_width()
    if not 0 <= ph <= 3 or not 0 <= fine < 2 ** width or any(not 0 <= p <= 3 for _, p in switch or []):
        raise ValueError(f"a setting PH {ph}, FINE {fine} outside 0..3, 0..{2 ** width - 1}")
    lines = [f"* ospod write leveling, strobe path, corner {corner}, PH {ph}, FINE {fine}"
             + (f", the select changed at {', '.join(f'{t * 1e9:g} ns to PH {p}' for t, p in switch)}" if switch else ""),
             *lane.includes(folder, LEAVES)]
    lines += [f"Vdd_dqs vdd_dqs 0 {vdd:g}", f"Vddq_dqs vddq_dqs 0 {vddq:g}", "Ibias_wl vdd_dqs ibias_wl 50u"]
    lines += [f"Vtt_{pin} vtt_{pin} 0 {vddq:g}" for pin in ("dqs_t", "dqs_c")]
    for phase in (0, 90, 180, 270):
        lines += lane.clock(f"ck{phase}", f"ck{phase}", vdd, phase, "vdd_dqs")
    sel = {"S0": "one" if ph & 1 else "zero", "S1": "one" if ph & 2 else "zero"}
    if switch:
        sel = {"S0": "sel0", "S1": "sel1"}
        for bit in (0, 1):
            times, levels, now = [0.0], [vdd * ((ph >> bit) & 1)], (ph >> bit) & 1
            for t, p in switch:
                new = (p >> bit) & 1
                if new != now:
                    times += [t - 25e-12, t + 25e-12]
                    levels += [levels[-1], vdd * new]
                    now = new
            lines += [lane.pwl(f"Vsel{bit}", f"sel{bit}_src", times, levels),
                      f"Xbsel{bit} sel{bit} sel{bit}_src vdd_dqs 0 sg13g2_buf_1", f"Cw_sel{bit} sel{bit} 0 3f"]
    lines += ["Xhi_wl one vdd_dqs 0 sg13g2_tiehi", "Xlo_wl zero vdd_dqs 0 sg13g2_tielo", "Cw_one one 0 2f", "Cw_zero zero 0 2f",
              # the select: PH 0..3 takes CK90, CK180, CK270, CK0 (the strobe a quarter after the DQ's CK0 .. CK270)
              wlsel.select_line(select, "sel", ["ck90", "ck180", "ck270", "ck0"], "wck", sel["S0"], sel["S1"], "vdd_dqs"),
              "Cw_wck wck 0 5f"]                                  # estimated: the select to the delay line
    dly = {"IN": "wck", "OUT": "wckd", "OUTB": "wckdb", "IBIAS": "ibias_wl", "VDD": "vdd_dqs", "VSS": "0"}
    dly |= {f"DLY{i}": tie for i, tie in enumerate(lane.ties(fine, width, "vdd_dqs"))}
    lines += [lane.instance("wldly", "dqs_dly", dly),
              "Cw_wckd wckd 0 20f", "Cw_wckdb wckdb 0 20f",       # estimated: the line to the ser4 and its divider
              lane.instance("div_dqs", "clkdiv2", {"CK": "wckd", "CKB": "wckdb", "RN": "one", "Q": "ckd", "QB": "ckdb",
                                                   "VDD": "vdd_dqs", "VSS": "0"}),      # a write-side divider: RN tied high
              "Cw_ckd ckd 0 4f", "Cw_ckdb ckdb 0 4f",
              lane.instance("ser_dqs", "ser4", {"D0": "one", "D1": "zero", "D2": "one", "D3": "zero", "CK": "wckd",
                                                "CKB": "wckdb", "CKD": "ckd", "CKDB": "ckdb", "Q": "dqs_d", "QB": "dqs_db",
                                                "VDD": "vdd_dqs", "VSS": "0"}),
              "Cw_dqs_d dqs_d 0 20f", "Cw_dqs_db dqs_db 0 20f",   # estimated: serialiser to the two pre-drivers
              lane.driver("drv_dqs_t", "dqs_d", "dqs_t_pad", "vdd_dqs", "vddq_dqs", codes.write_legs, codes.write_legs, codes),
              lane.driver("drv_dqs_c", "dqs_db", "dqs_c_pad", "vdd_dqs", "vddq_dqs", codes.write_legs, codes.write_legs, codes)]
    for pin in ("dqs_t", "dqs_c"):
        lines += [f"Xpad_{pin} {pin}_pad {pin}_rx vddq_dqs 0 pad_esd", f"Xch_{pin} {pin}_pad {pin}_dram 0 channel",
                  f"Xdram_{pin} {pin}_dram vtt_{pin} 0 dram_term"]
    # the DRAM's own clock at its pin (a bench source: the DRAM is a bench model)
    delay = (T0 + (rtl.WL_CK_FLIGHT_PS + skew_ps) * 1e-12) % TCK
    lines.append(f"Vck_dram ck_dram 0 PULSE(0 {vdd:g} {delay:.6e} 20p 20p {TCK / 2 - 20e-12:.6e} {TCK:.6e})")
    lines += [".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6", ".options klu",
              f".tran 5p {stop:.6e} 0 20p"]
    lines += lane.control(folder, "wrlvl", PROBES)
    return "\n".join(lines) + "\n"


def spice_width():
    from . import char
    return char.code_width("dqs_dly", "DLY")


def lags(t_from, t_to, period):
    """For each time of t_from, the first time of t_to at or after it, less it (s); their mean and spread. Raises
    WrlvlError when a time has no later one within a period."""
    t_from, t_to = np.asarray(t_from, dtype=float), np.asarray(t_to, dtype=float)
    if t_from.size < 2 or t_to.size < 2:
        raise WrlvlError(f"too few edges to measure a lag ({t_from.size}, {t_to.size})")
    out = []
    for a in t_from:
        later = t_to[t_to >= a]
        if later.size and later[0] - a < period:
            out.append(later[0] - a)
    if len(out) < 2:
        raise WrlvlError("no edge follows within a period")
    out = np.array(out)
    return float(out.mean()), float(out.max() - out.min())


def folded_phase(times, t_ref, period):
    """The mean place of times (s) against a clock with rising edges at t_ref + k period, in [0, period), taken on the
    circle (times that straddle the fold are not split); and their spread (s)."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise WrlvlError("no edge to place")
    angle = 2 * np.pi * ((times - t_ref) % period) / period
    mean = math.atan2(np.sin(angle).mean(), np.cos(angle).mean()) % (2 * np.pi)
    place = mean / (2 * np.pi) * period
    offsets = ((times - t_ref - place + period / 2) % period) - period / 2
    return place, float(offsets.max() - offsets.min())


def judge(wave, vdd, period=TCK, settle=SETTLE_S):
    """The figures of one run's waveform (dict of arrays: time and PROBES; the module docstring)."""
    missing = [name for name in ["time"] + PROBES if name not in wave]
    if missing:
        raise WrlvlError(f"the waveform lacks {', '.join(missing)}")
    t = wave["time"]
    late = t >= settle
    if late.sum() < 100:
        raise WrlvlError("the run ends before its settled window")
    diff = wave["v(dqs_t_dram)"] - wave["v(dqs_c_dram)"]
    arrive = measure.crossings(t, diff, 0.0, "rise")
    arrive = arrive[arrive >= settle]
    if arrive.size < 8:
        raise WrlvlError(f"{arrive.size} strobe edges at the DRAM after {settle * 1e9:.0f} ns (8 needed)")
    edges = {name: measure.crossings(t, wave[f"v({name})"], vdd / 2, "rise") for name in ("ck0", "wck", "wckd", "ck_dram")}
    for name, times in edges.items():
        edges[name] = times[times >= settle - period]
        if edges[name].size < 8:
            raise WrlvlError(f"{name}: {edges[name].size} rising edges in the settled window")
    place, spread = folded_phase(arrive, edges["ck0"][0], period)
    ck = measure.sample(t, wave["v(ck_dram)"], arrive)
    ck_place, _ = folded_phase(arrive, edges["ck_dram"][0], period)
    phi = (ck_place + period / 2) % period - period / 2
    return {"arrival_ps": place * 1e12, "arrival_spread_ps": spread * 1e12, "edges": int(arrive.size),
            "line_ps": lags(edges["wck"], edges["wckd"], period)[0] * 1e12,
            "rest_ps": lags(edges["wckd"], arrive, period)[0] * 1e12,
            "sample_high": float(np.mean(ck > vdd / 2)), "phi_ps": phi * 1e12}


SWITCH = [(30e-9, 1), (40e-9, 2), (50e-9, 3), (60e-9, 0)]
SWITCH_STOP_S = 70e-9
SWITCH_SETTLE_S = 4e-9          # from a change to its window's start


def switch_windows(arrive, start, switch, stop, period=TCK, settle=SWITCH_SETTLE_S, min_edges=3):
    """The place of the edges `arrive` (folded on `period`) in each window between select changes (the first from
    `start`), each from `settle` after its change: [(PH, place s, spread s, edges)]. Raises WrlvlError for a window
    with fewer than min_edges edges."""
    bounds = [(start, switch[0][0], None)] + [(t, nxt, p) for (t, p), (nxt, _) in zip(switch, switch[1:] + [(stop, None)])]
    out = []
    for t0, t1, ph in bounds:
        inside = arrive[(arrive >= t0 + (settle if ph is not None else 0.0)) & (arrive < t1)]
        if inside.size < min_edges:
            raise WrlvlError(f"{inside.size} edges between {t0 * 1e9:.1f} and {t1 * 1e9:.1f} ns ({min_edges} needed)")
        place, spread = folded_phase(inside, 0.0, period)
        out.append((ph, place, spread, int(inside.size)))
    return out


def switch_offsets(windows, dividers, ph0, period=TCK):
    """Each window's move against the select's: a change moves the clock forward by (new - old) mod 4 quarter
    phases, so the strobe by the steps so far modulo a clock, and a divider that neither skips nor adds a count by
    the same modulo its two clocks. windows, dividers: switch_windows' rows of the strobe and of the divider's
    output. Returns rows {"ph", "place_ps", "moved_ps", "expected_ps", "off_ps", "spread_ps", "edges",
    "divider_off_ps"} (a divider that skipped or added a count: divider_off_ps near +/- a clock)."""
    rows, base, dbase, steps, last = [], windows[0][1], dividers[0][1], 0, ph0
    for (ph, place, spread, edges), (_, dplace, _, _) in zip(windows, dividers):
        ph = ph0 if ph is None else ph
        steps, last = steps + (ph - last) % 4, ph
        expected = steps * period / 4
        moved = (place - base) % period
        off = (moved - expected + period / 2) % period - period / 2
        doff = ((dplace - dbase) % (2 * period) - expected + period) % (2 * period) - period
        rows.append({"ph": ph, "place_ps": place * 1e12, "moved_ps": moved * 1e12,
                     "expected_ps": expected % period * 1e12, "off_ps": off * 1e12, "spread_ps": spread * 1e12,
                     "edges": edges, "divider_off_ps": doff * 1e12})
    return rows


def switch_run(out, corner, ph0=0, switch=SWITCH, stop=SWITCH_STOP_S, select="wl_sel"):
    """One run whose select changes during it (the strobe's driver kept on: the worst case for the pins; the byte
    changes the select with its driver off, but the divider and ser4 are clocked either way): the arrival's place in
    each window against the first one's, and each change's move against a quarter phase's steps. Returns rows
    [{"ph", "place_ps", "moved_ps", "expected_ps", "off_ps", "spread_ps", "edges"}] and writes out/switch.md."""
    out = pathlib.Path(out).resolve()
    model = model_of(corner)
    zq = rtl.expected_zq(model)
    codes = lane.Codes(pdcal=zq["pdcal"], pucal=zq["pucal"], write_legs=6, odt_legs=4, dly=None, vref=None)
    _, vdd, _ = lane.corner_table()
    folder = out / "switch"
    folder.mkdir(parents=True, exist_ok=True)
    path, usage = lane.simulate(folder, "wrlvl", deck(folder, ph0, 0, codes, switch=switch, stop=stop, select=select))
    wave = measure.read_wrdata(path, ["time"] + PROBES)
    diff = wave["v(dqs_t_dram)"] - wave["v(dqs_c_dram)"]
    arrive = measure.crossings(wave["time"], diff, 0.0, "rise")
    windows = switch_windows(arrive, SETTLE_S, switch, stop)
    # the strobe ser4's divider: its output's rising edges folded on its own period (two clocks), so that a change
    # that made it skip or add a count shows as a clock more or less than the select's move
    ckd = measure.crossings(wave["time"], wave["v(ckd)"], vdd / 2, "rise")
    dividers = switch_windows(ckd, SETTLE_S, switch, stop, period=2 * TCK, min_edges=1)
    rows = switch_offsets(windows, dividers, ph0)
    text = (f"The select changed during one run, corner {corner} (ospod.wrlvl.switch_run, FINE 0, the strobe's driver "
            f"on throughout; "
            f"{usage.get('cpu_s', 0):.0f} CPU-s)\n\n| PH | arrival place (ps) | moved from the first window (ps) | a quarter "
            "phase's steps (ps) | off (ps) | spread (ps) | edges | divider's move off the select's, on its two-clock "
            "period (ps) |\n|---|---|---|---|---|---|---|---|\n")
    text += "".join(f"| {r['ph']} | {r['place_ps']:.1f} | {r['moved_ps']:.1f} | {r['expected_ps']:.1f} | {r['off_ps']:+.1f} "
                    f"| {r['spread_ps']:.1f} | {r['edges']} | {r['divider_off_ps']:+.1f} |\n" for r in rows)
    (out / "switch.md").write_text(text)
    return rows, text


def model_of(corner):
    path = ROOT / "tests" / "cases" / f"model_{corner}.json"
    if not path.is_file():
        raise WrlvlError(f"no model of corner {corner} at {path}")
    return Model.load(path)


def run(out, corner, settings=SETTINGS, skew_ps=SKEW_PS, jobs=2, select="wl_sel"):
    """Every setting's run (`jobs` at a time, at most two) and its figures; writes out/results.md. Returns the rows."""
    if jobs not in (1, 2):
        raise ValueError(f"jobs must be 1 or 2 (two simulations at a time at most), got {jobs}")
    out = pathlib.Path(out).resolve()
    model = model_of(corner)
    zq = rtl.expected_zq(model)
    codes = lane.Codes(pdcal=zq["pdcal"], pucal=zq["pucal"], write_legs=6, odt_legs=4, dly=None, vref=None)
    _, vdd, _ = lane.corner_table()

    def one(setting):
        ph, fine = setting
        folder = out / f"ph{ph}_fine{fine}"
        folder.mkdir(parents=True, exist_ok=True)
        path, usage = lane.simulate(folder, "wrlvl", deck(folder, ph, fine, codes, skew_ps, select=select))
        wave = measure.read_wrdata(path, ["time"] + PROBES)
        got = judge(wave, vdd)
        # the selected input phase's edge to the select's output (the select's own delay)
        src = f"v(ck{(90 * (ph + 1)) % 360})"
        t = wave["time"]
        a = measure.crossings(t, wave[src], vdd / 2, "rise")
        b = measure.crossings(t, wave["v(wck)"], vdd / 2, "rise")
        got["select_ps"] = lags(a[a >= SETTLE_S - TCK], b[b >= SETTLE_S - TCK], TCK)[0] * 1e12
        bench = rtl.wl_phase_ps(model.dly_rise_s, 0, ph, fine, skew_ps, TCK * 1e12)
        return {"ph": ph, "fine": fine, **got, "bench_phi_ps": bench, "cpu_s": usage.get("cpu_s")}

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(one, settings))
    base = next((r for r in rows if r["ph"] == 0 and r["fine"] == 0), None)
    for r in rows:
        if base is not None:
            r["moved_ps"] = (r["arrival_ps"] - base["arrival_ps"]) % (TCK * 1e12)
            r["bench_moved_ps"] = (r["ph"] * TCK / 4 * 1e12
                                   + (model.dly_rise_s[r["fine"]] - model.dly_rise_s[0]) * 1e12) % (TCK * 1e12)
    (out / "results.json").write_text(json.dumps(rows, indent=1))
    (out / "results.md").write_text(table(rows, corner, skew_ps))
    return rows


def table(rows, corner, skew_ps):
    head = (f"Write leveling's strobe path on transistors, corner {corner} (ospod.wrlvl; the DRAM's skew {skew_ps:.0f} ps, "
            f"its CK {rtl.WL_CK_FLIGHT_PS:.0f} ps of flight after CK0)\n\n"
            "| PH | FINE | arrival after CK0 (ps) | moved from PH 0 FINE 0 (ps) | the bench model's move (ps) | select (ps) | "
            "delay line (ps, modulo a clock) | ser4 to DRAM (ps, modulo a clock) | DRAM's sample: share high | "
            "edge after DRAM CK (ps) | the bench model's (ps) | CPU (s) |\n|---|---|---|---|---|---|---|---|---|---|---|---|\n")
    body = "".join(f"| {r['ph']} | {r['fine']} | {r['arrival_ps']:.1f} | {r.get('moved_ps', float('nan')):.1f} | "
                   f"{r.get('bench_moved_ps', float('nan')):.1f} | {r['select_ps']:.1f} | {r['line_ps']:.1f} | "
                   f"{r['rest_ps']:.1f} | {r['sample_high']:.2f} | {r['phi_ps']:+.1f} | {r['bench_phi_ps']:+.1f} | "
                   f"{r['cpu_s'] if r['cpu_s'] is None else round(r['cpu_s'])} |\n" for r in rows)
    return head + body


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--out", default=None)
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time (1 or 2)")
    parser.add_argument("--select", default="wl_sel", choices=["wl_sel", "kit"],
                        help="the quarter-phase select: wl_sel (default) or the kit sg13g2_mux4_1 that stood in for it")
    parser.add_argument("--switch", action="store_true",
                        help="only the run whose select changes during it (ospod.wrlvl.switch_run)")
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    corner = spice.corner_name()
    out = pathlib.Path(args.out or ROOT / "build" / "wrlvl" / corner)
    if args.switch:
        rows, text = switch_run(out, corner, select=args.select)
        print(text)
        for r in rows:
            print(f"wrlvl_switch_ph{r['ph']}_off_ps = {r['off_ps']:.1f}")
        return 0
    rows = run(out, corner, jobs=args.jobs, select=args.select)
    print(table(rows, corner, SKEW_PS))
    for r in rows:
        print(f"wrlvl_ph{r['ph']}_fine{r['fine']}_arrival_ps = {r['arrival_ps']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WrlvlError, spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"wrlvl: {error}", file=sys.stderr)
        sys.exit(1)
