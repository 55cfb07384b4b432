"""Sign-off bench `predrv` of signoff/pod_predrv.toml: the pre-driver pod_predrv driving the leg array pod_legs,
seven legs of each side at the calibrated codes, through the pin's pad pad_esd into 25 ohm to VDDQ/2.

    python -m ospod.predrv [--corner tt] [--out FOLDER] [--codes PUCAL,PDCAL]
        prints slew_rise_v_per_ns, slew_fall_v_per_ns, dcd_ps, shoot_through_pct and more (sign-off: predrv.*)

One deck at the corner in force (under signoff the extracted pre-driver, the extracted array and the pad's own
extraction from $SIGNOFF_NETLIST; by hand the schematics circuits/pod_predrv.sp, pod_legs.sp and pad_esd.sp):
- the data input D of pod_predrv is driven by the kit cell sg13g2_buf_2 (its input an ideal 50 ps ramp);
- every PUEN and PDEN high; the codes PUCAL, PDCAL on eight code sources;
- the array's VDDQ and VSS on sources of their own (VQL, VSL), so that their currents are the pull-up and the
  pull-down legs' currents (the pre-driver's own VDDQ and ground are apart);
- the pad pad_esd as the lane and the bench slew of signoff/ospod.toml (benches/slew_7leg.sp) hold it: the array's
  DQ (the strap's pad end) lands on the pad's PAD, the receivers' branch RX is left open (no receiver in this
  bench; its rppd and small diodes hang on PAD), the pad's ESD diodes on the pre-driver's VDDQ and on ground, not on
  VQL and VSL, so that IPU and IPD stay the legs' own currents (the current that charges the pad's capacitance
  goes through the legs and is in them);
- PAD (node DQ) into RL = 25 ohm to VTT = VDDQ/2: the rows' "pad" is this node.

The calibrated code: the logic's four-try search (MSB first, a bit kept while the resistance is above the target;
ospod_zq_cal's order), run in the deck on the drawn array's seven legs of each side, DQ held at 0.5 VDDQ by a bench
source through RF = 1 mohm, against 240 / 7 ohm (seven legs of 240 ohm: what the ZQ calibration aims each leg at).
ZQ's own route (the replica's codes found by the logic on the model) is the bench slew of signoff/ospod.toml; it
needs the replica, which this configuration, holding the pre-driver, the array and the pad, leaves out. The pad's
diodes sit on the bench's VDDQ and ground, so that the search's leg currents (through VQL and VSL) hold none of
their leakage (nA, against the mA of seven legs).
--codes gives the codes by hand instead (a design tool).

Then RF is opened (1e12 ohm) and a transient runs: D low, one rising edge at 1.0 ns and one falling edge two UI
later (UI = 1 / 1.2 Gb/s = 833.33 ps). The deck writes time, v(d), v(dq), the pull-up legs' current
IPU = -i(VQL) and the pull-down legs' current IPD = i(VSL); this module measures (figures in the units of the rows):
- slew_rise_v_per_ns = 0.2 VDDQ / (t(DQ rises through 0.6 VDDQ) - t(DQ rises through 0.4 VDDQ)), V/ns; fall alike;
- delay_rise_ps / delay_fall_ps: from D crossing 0.5 VDD to DQ crossing 0.5 VDDQ, each edge (ps);
  dcd_ps = |delay_rise_ps - delay_fall_ps|;
- shoot_through_pct: over each edge, Q = integral of min(IPU, IPD) dt (the charge through both sides at once),
  as a share of I_steady x UI, where I_steady is the steady drive current (the mean of the driving side's current
  over the 0.35 ns before each edge, both edges' sides averaged); the larger of the two edges (%);
  shoot_through_rise_pct / _fall_pct each edge; overlap_peak_ma: the largest min(IPU, IPD) (mA).
- pucal, pdcal: the codes; ron_pu_ohm, ron_pd_ohm: the seven legs' resistance at them (0.5 VDDQ).

Any failed simulation, a missing or garbled value or waveform, or an edge that is not there exits non-zero.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from . import measure, spice
from .char import ports, run_deck

CELLS = ["pod_predrv", "pod_legs", "pod_leg_pu", "pod_leg_pd", "pad_esd", "sg13g2_buf_2"]
LEGS = 7
CAL_BITS = 4
UI_S = 1.0 / 1.2e9              # one unit interval at 1.2 Gb/s
T_RISE_S = 1.0e-9               # the input's rising ramp starts here
T_FALL_S = T_RISE_S + 2 * UI_S  # and its falling ramp two UI later
T_STOP_S = T_FALL_S + 1.5e-9
RAMP_S = 50e-12
STEADY_S = 0.35e-9              # the window before each edge where the steady current is read
TARGET_OHM = 240.0 / LEGS
WAVES = "predrv.dat"
VECTORS = ["v(d)", "v(dq)", "ipu", "ipd"]


class PredrvError(RuntimeError):
    """The bench could not produce its figures."""


# ---------------------------------------------------------------- the deck

def output_nets():
    """pod_predrv's 70 outputs in its port order (PU0G PU0C0..PU6C3, PD0G..PD6C3), which is pod_legs's gate order."""
    return [f"{side}{k}{g}" for side in ("PU", "PD") for k in range(LEGS) for g in ["G"] + [f"C{i}" for i in range(CAL_BITS)]]


def check_ports():
    """The three cells' ports as this bench connects them."""
    want_pre = (["D"] + [f"PUEN{k}" for k in range(LEGS)] + [f"PDEN{k}" for k in range(LEGS)]
                + [f"PUCAL{i}" for i in range(CAL_BITS)] + [f"PDCAL{i}" for i in range(CAL_BITS)]
                + output_nets() + ["VDD", "VDDQ", "VSS"])
    want_legs = ["DQ"] + output_nets() + ["VDDQ", "VSS"]
    want_pad = ["PAD", "RX", "VDDQ", "VSS"]
    for cell, want in (("pod_predrv", want_pre), ("pod_legs", want_legs), ("pad_esd", want_pad)):
        got = [name.upper() for name in ports(cell)]
        if got != want:
            raise PredrvError(f"{cell}'s ports are {' '.join(got[:6])} ... ({len(got)}), not the {len(want)} this bench drives")


def _code_lines(side, code):
    """Control lines putting the side's four code sources at the code held in control vector (or number) `code`."""
    out = []
    for i in range(CAL_BITS):
        out.append(f"  let b = floor({code}/{2 ** i}) - 2*floor({code}/{2 ** (i + 1)})")
        out.append("  let v = b*vg")
        out.append(f"  alter v{side}cal{i} dc = $&v")
    return out


def _search(side):
    """The logic's search for one side: D held so that the side drives, DQ held at 0.5 VDDQ, four tries."""
    current = "-i(vql)" if side == "pu" else "i(vsl)"
    lines = [f"let vin = {'vg' if side == 'pu' else '0'}", "alter vin dc = $&vin",
             "foreach bit 8 4 2 1", f"  let trial = code_{side} + $bit"]
    lines += _code_lines(side, "trial")
    lines += ["  op", f"  let r = 0.5*vq/({current})", f"  echo search {side} $&trial $&r",
              f"  if r > {TARGET_OHM:.6f}", f"    let code_{side} = trial", "  end", "end"]
    lines += _code_lines(side, f"code_{side}")
    lines += ["op", f"let ron_{side} = 0.5*vq/({current})", f"echo code {side} $&code_{side} $&ron_{side}"]
    return lines


def body(codes=None):
    """The deck body; codes = (pucal, pdcal) skips the search and uses them."""
    gates = " ".join(output_nets())
    pwl = (f"PWL(0 0 {T_RISE_S:.6g} 0 {T_RISE_S + RAMP_S:.6g} {{vdd}} {T_FALL_S:.6g} {{vdd}} "
           f"{T_FALL_S + RAMP_S:.6g} 0)")
    lines = ["VDD VDD 0 {vdd}", "VDDQ VDDQ 0 {vddq}", "VQL VQL 0 {vddq}", "VSL VSL 0 0", "VTT VTT 0 {vddq/2}",
             "VEN EN 0 {vdd}", f"VIN IN 0 DC 0 {pwl}", "XDRV D IN VDD 0 sg13g2_buf_2"]
    lines += [f"V{side}cal{i} {side.upper()}CAL{i} 0 0" for side in ("pu", "pd") for i in range(CAL_BITS)]
    enables = " ".join(["EN"] * (2 * LEGS))
    cal = " ".join(f"{side}CAL{i}" for side in ("PU", "PD") for i in range(CAL_BITS))
    lines.append(f"XPRE D {enables} {cal} {gates} VDD VDDQ 0 pod_predrv")
    lines.append(f"XLEGS DQ {gates} VQL VSL pod_legs")
    lines.append("XPAD DQ RX VDDQ 0 pad_esd")
    lines += ["RL DQ VTT 25", "VF F 0 {vddq/2}", "RF F DQ 1e-3", ".csparam vq={vddq}", ".csparam vg={vdd}", spice.KLU,
              ".control", "set wr_singlescale", "set wr_vecnames",
              # every control vector made before the first analysis (in the constants' plot, seen from every plot)
              "let code_pu = 0", "let code_pd = 0", "let trial = 0", "let r = 0", "let b = 0", "let v = 0", "let vin = 0",
              "let ron_pu = 0", "let ron_pd = 0"]
    if codes is None:
        lines += _search("pd") + _search("pu")
    else:
        pucal, pdcal = codes
        lines += [f"let code_pu = {pucal}", f"let code_pd = {pdcal}"] + _code_lines("pu", "code_pu") + _code_lines("pd", "code_pd")
        lines += [f"echo code pu {pucal} 0", f"echo code pd {pdcal} 0"]
    lines += ["alter vin dc = 0", "alter rf = 1e12",
              f"tran 2p {T_STOP_S:.6g} 0 2p",
              "let ipu = -i(vql)", "let ipd = i(vsl)",
              f"wrdata {WAVES} v(d) v(dq) ipu ipd", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_codes(log, searched=True):
    """{"pucal", "pdcal", "ron_pu_ohm", "ron_pd_ohm"} from the deck's 'code SIDE C R' lines (and, searched, a check that
    the four tries of each side are there)."""
    out = {}
    tries = {"pu": 0, "pd": 0}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] not in ("code", "search") or fields[1] not in ("pu", "pd"):
            continue
        try:
            code, ron = int(round(float(fields[2]))), float(fields[3])
        except ValueError:
            raise PredrvError(f"a garbled line: {line.strip()!r}") from None
        if not 0 <= code <= 15:
            raise PredrvError(f"a code out of 0..15: {line.strip()!r}")
        if fields[0] == "search":
            tries[fields[1]] += 1
            continue
        if fields[1] + "cal" in out:
            raise PredrvError(f"two code lines for {fields[1]}")
        out[fields[1] + "cal"] = code
        if searched:
            if not (math.isfinite(ron) and 5.0 < ron < 1e4):
                raise PredrvError(f"{fields[1]}: {ron!r} ohm is not a seven-leg resistance")
            out[f"ron_{fields[1]}_ohm"] = ron
    for side in ("pu", "pd"):
        if side + "cal" not in out:
            raise PredrvError(f"the deck printed no code for {side}")
        if searched and tries[side] != 4:
            raise PredrvError(f"the deck printed {tries[side]} tries of the {side} search, not 4")
    return out


# ---------------------------------------------------------------- the figures

def one_crossing(t, v, level, edge, start, stop, what):
    """The one crossing of `level` in direction `edge` between start and stop (s)."""
    found = [x for x in measure.crossings(t, v, level, edge) if start <= x <= stop]
    if len(found) != 1:
        raise PredrvError(f"{what}: {len(found)} {edge} crossings of {level:.4g} V between {start:.4g} and {stop:.4g} s, not 1")
    return float(found[0])


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise PredrvError(f"fewer than two samples between {start:.4g} and {stop:.4g} s")
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def integral(t, v, start, stop):
    """The integral of v over [start, stop] (trapezoids on the samples inside, ends interpolated)."""
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    vs = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vs, ts))


def figures(w, vdd, vddq, t_rise=T_RISE_S, t_fall=T_FALL_S, ui=UI_S):
    """The bench's figures from waveforms w = {"time", "v(d)", "v(dq)", "ipu", "ipd"} (s, V, A): see the module's text.
    t_rise, t_fall: the starts of the input's two ramps (the edges are looked for after them, one UI and more)."""
    for name in ["time"] + VECTORS:
        if name not in w:
            raise PredrvError(f"no waveform {name}")
    t, vd, vq, ipu, ipd = (np.asarray(w[name], dtype=float) for name in ["time"] + VECTORS)
    if not (vdd > 0 and vddq > 0):
        raise PredrvError(f"supplies {vdd!r} / {vddq!r} V")
    if t_rise - STEADY_S < t[0] or t_fall + ui > t[-1]:
        raise PredrvError("the waveforms do not span both edges and their steady windows")
    out = {}
    windows = {"rise": (t_rise, t_fall), "fall": (t_fall, t[-1])}
    delays = {}
    for edge, (start, stop) in windows.items():
        td = one_crossing(t, vd, 0.5 * vdd, edge, start, stop, "D")
        tq = one_crossing(t, vq, 0.5 * vddq, edge, td, stop, "DQ")
        t40 = one_crossing(t, vq, 0.4 * vddq, edge, td, stop, "DQ")
        t60 = one_crossing(t, vq, 0.6 * vddq, edge, td, stop, "DQ")
        span = (t60 - t40) if edge == "rise" else (t40 - t60)
        if span <= 0:
            raise PredrvError(f"DQ's {edge} passes 0.4 and 0.6 VDDQ in the wrong order")
        out[f"slew_{edge}_v_per_ns"] = 0.2 * vddq / span * 1e-9
        delays[edge] = (tq - td) * 1e12
        out[f"delay_{edge}_ps"] = delays[edge]
    out["dcd_ps"] = abs(delays["rise"] - delays["fall"])
    # steady drive: the pull-down drives before the rising edge, the pull-up before the falling one
    steady_pd = window_mean(t, ipd, t_rise - STEADY_S, t_rise)
    steady_pu = window_mean(t, ipu, t_fall - STEADY_S, t_fall)
    if not (steady_pd > 0 and steady_pu > 0):
        raise PredrvError(f"steady leg currents {steady_pd!r} / {steady_pu!r} A: no drive")
    steady = 0.5 * (steady_pd + steady_pu)
    overlap = np.minimum(ipu, ipd)
    worst = 0.0
    for edge, (start, stop) in windows.items():
        pct = 100.0 * integral(t, np.clip(overlap, 0.0, None), start, stop) / (steady * ui)
        out[f"shoot_through_{edge}_pct"] = pct
        worst = max(worst, pct)
    out["shoot_through_pct"] = worst
    out["steady_ma"] = steady * 1e3
    out["overlap_peak_ma"] = float(overlap[(t >= t_rise)].max()) * 1e3
    return out


# ---------------------------------------------------------------- running

def supplies():
    if os.environ.get("SIGNOFF_VDD") and os.environ.get("SIGNOFF_VDDQ"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"])
    corner = spice.corners()[spice.corner_name()]
    return float(corner["vdd"]), float(corner["params"]["vddq"])


def run(folder, codes=None, vdd=None, vddq=None):
    """Simulate the bench in folder; returns {figure: value}. vdd, vddq: the supplies the header sets (default the
    corner's), for the measurement's levels."""
    check_ports()
    given = supplies()
    vdd = given[0] if vdd is None else vdd
    vddq = given[1] if vddq is None else vddq
    folder = pathlib.Path(folder)
    log = run_deck(folder, "predrv", body(codes), CELLS)
    found = parse_codes(log, searched=codes is None)
    waves = measure.read_wrdata(folder / WAVES, VECTORS)
    return found | figures(waves, vdd, vddq)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="a corner of the locked limits (by hand; under signoff the corner is sign-off's)")
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR or build/predrv/CORNER)")
    parser.add_argument("--codes", help="PUCAL,PDCAL given by hand instead of the search")
    parser.add_argument("--supplies", help="VDD,VDDQ by hand (split supplies), at the corner's process and temperature")
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    split = None
    if args.supplies:
        if os.environ.get("SIGNOFF_HEADER"):
            parser.error("--supplies is for runs by hand; under signoff the header is sign-off's")
        try:
            split = tuple(float(x) for x in args.supplies.split(","))
        except ValueError:
            parser.error("--supplies is VDD,VDDQ")
        if len(split) != 2 or not all(1.0 < x < 1.4 for x in split):
            parser.error("--supplies is VDD,VDDQ in volts")
    codes = None
    if args.codes:
        try:
            codes = tuple(int(x) for x in args.codes.split(","))
        except ValueError:
            parser.error("--codes is PUCAL,PDCAL")
        if len(codes) != 2 or not all(0 <= c <= 15 for c in codes):
            parser.error("--codes is PUCAL,PDCAL, each 0..15")
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "predrv" / spice.corner_name())
    folder = folder.resolve()
    if split:
        folder.mkdir(parents=True, exist_ok=True)
        c = spice.corners()[spice.corner_name()]
        head = folder / "split.header.spice"
        head.write_text(spice.model_header(c["process"], c.get("res", "typ"), c.get("cap", "typ"), c.get("hbt", "typ"),
                                           c["temp"], split[0], {"vddq": split[1]}))
        os.environ["SIGNOFF_HEADER"] = str(head)
        os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VDDQ"] = (f"{x:g}" for x in split)
    try:
        values = run(folder, codes)
    except (PredrvError, measure.MeasureError, spice.SimulationError) as error:
        print(f"predrv bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
