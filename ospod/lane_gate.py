"""The lane's read deck with the strobe gate from the gate retimer (make lane-gate CORNER=...; a run by hand).

    python -m ospod.lane_gate --corner tt [--board-ps 0] [--pdcal N --pucal N --dly N --vref N] [--out DIR]

The read deck of ospod.lane (read_deck with its Bursts variant, the same channel, pads, ODT legs, dqs_rx, dqs_dly,
vref_dac, slicers, des2 and read dividers) with:
- the DRAM sending read bursts of BL8 as a DDR4 DRAM drives them (lane.Bursts): each burst's strobe low for the 1-tCK
  preamble before its first rising edge, eight bits, the strobe's last falling edge, the 0.5-tCK postamble, then its
  drivers off and the pins left to the controller's ODT (both strobe pins parked at VDDQ); BURSTS bursts with gaps
  of GAPS_CYCLES clk300 cycles of dqs_gate closed between them (the least the logic allows, four cycles, and more);
- the logic's registers dqs_gate, div_rn and the receiver's enable (ospod_byte's dqs_en) as kit sg13g2_dfrbpq_1 on
  clk300, each D from a bench PWL (the logic's next state) through a kit buffer, placed where rtl/ospod_gate.sv places
  them for this corner's trained gate (placement: ospod.rtl's twin of gate training on this corner's model,
  tests/cases/model_CORNER.json, and the retimer figures the logic bench plays, as the logic bench does), the DRAM
  answering each read rl less the model's strobe path after its rd_req edge, that edge being the bench's clk300
  after its buffers (clock_insertion: a short deck of the same clocks and logic cells measures their delay first);
- gate_ph from kit tie cells, the retimer (circuits/gate_retimer.sp) on the bench's quadrature clocks and clk300
  (ospod.lane.clock, ospod.gate_retimer.clock300) making dqs_rx's GATE, and its sampler on DQSU.

Judged on the run (judge): every burst's bits read with 0 errors (the eight des2 captures of each burst against the
eight bits the DRAM sent in it, in capture order); every DQSR pulse whole and none outside the bursts; the read
dividers low (their reset phase) before each burst's first strobe edge and each starting with a rising edge; GATE's
rising edge in the preamble and its falling edge in the postamble, with the margins printed; the sampler reading 0
at each opening (its edge in the preamble). The codes: the logic's (ospod.rtl.find_codes on the corner's model) unless
given. Results: build/lane-gate/CORNER/results.md and results.json. Run by hand it uses the schematics of circuits/.
"""

import argparse
import json
import math
import os
import pathlib
import sys

import numpy as np

from . import cost, gate_retimer, lane, measure, prbs, rtl, spice

ROOT = spice.ROOT
UI, TCK, T0 = lane.UI, lane.TCK, lane.T0
T300 = gate_retimer.T300
BL = 8
BURSTS = 3
GAPS_CYCLES = (4, 6)           # dqs_gate closed between openings (clk300 cycles): the logic's least (a word clock), more
OPEN_CYCLES = BL // 4          # dqs_gate open for the burst: four strobe cycles, two clk300 cycles
DIV_RELEASE, DIV_RESET = 1, 4  # ospod_gate: div_rn rises a cycle after dqs_gate, falls RESET_AFTER cycles after its fall
EN_CYCLE = 1                   # the deck's clk300 edge where the receiver's enable rises
FIRST_PREAMBLE_S = 8e-9        # the first preamble at the DRAM no sooner than this (the enable and the bias settled)
PROBES = ("v(dqs_t_rx)", "v(dqs_c_rx)", "v(dqsu)", "v(dqsr)", "v(gate_rx)", "v(gsamp)", "v(rn_r)", "v(en_rx)",
          "v(dqs_gate)", "v(clk300)", *(f"v(s_{dq}_{p})" for dq in lane.SEEDS for p in ("r", "f")))
PULSE_MIN_UI, PULSE_MAX_UI = 0.75, 1.25     # a whole DQSR pulse: its width at VDD/2 within these of a UI ...
PULSE_PEAK = 0.9                             # ... and its peak at least this of VDD
SAMPLE_AFTER_S = 0.5e-9        # the sampler's output read this long after GATE's rising edge
# a slicer's decision read this long after its clock's rising edge (its Q settles 0.4 to 0.6 ns after it at slow, on
# the first run: half a UI read some in mid-change; the next decision changes it two UI and that delay later)
DECIDED_AFTER_UI = 1.5


class LaneGateError(RuntimeError):
    """A run that cannot be planned, measured or judged."""


# ---------------------------------------------------------------- the plan


def placement(corner, board_ps=0, model_path=None):
    """The trained gate for this corner, as the logic bench computes it: the corner's model (tests/cases/model_CORNER.json
    or model_path) and the retimer figures it plays (ospod.rtl.gate_retimer), the round trip of a board of board_ps
    (ospod.rtl.round_trip_ps: rd_req's edge to the preamble's start at DQSU) and the twin of gate training
    (gate_expected). Returns {"rl_ps", "rx_path_ps", "pos", "coarse", "fine", "edge", and the twin's opening and
    close figures (ps)}; raises LaneGateError where the twin finds no gate."""
    from .model import Model, ModelError
    path = pathlib.Path(model_path or ROOT / "tests" / "cases" / f"model_{corner}.json")
    try:
        model = Model.load(path)
    except ModelError as error:
        raise LaneGateError(f"the corner's model: {error}") from None
    try:
        rt = rtl.gate_retimer(corner)
        rl = rtl.round_trip_ps(model, {"board": int(board_ps)}, rt=rt)
        exp = rtl.gate_expected(rl, rt)
    except rtl.RtlError as error:
        raise LaneGateError(str(error)) from None
    if exp is None:
        raise LaneGateError(f"corner {corner}, board {board_ps} ps: the twin of gate training finds no gate")
    return {"corner": corner, "model": str(path), "board_ps": int(board_ps), "rl_ps": rl,
            "rx_path_ps": rtl.rx_path_ps(model), "pos": exp["pos"], "coarse": exp["pos"] // 8, "fine": exp["pos"] % 8,
            "edge": exp["edge"], "twin_pre_ps": exp["pre_ps"], "twin_edge_ps": exp["edge_ps"],
            "twin_close_last_ps": exp["close_last_ps"], "twin_close_post_ps": exp["close_post_ps"]}


def schedule(place, bursts=BURSTS, gaps=GAPS_CYCLES, insertion_s=0.0):
    """The deck's timing (s, on the deck's clocks) from a placement: each burst's dqs_gate launching clk300 cycle
    (ospod.gate_retimer.launch_time), its rd_req edge coarse + 2 cycles before it (ospod_gate's shift register; may lie
    before the run), the DRAM's preamble start at its source rl - rx_path after rd_req (the DRAM's read latency and
    the board: the logic bench's DRAM, whose round trip rl counts to DQSU), the first rising edge one tCK later.
    insertion_s: the bench's clk300 buffers' delay (clock_insertion), by which the logic's rd_req edge, and with it
    the DRAM, comes after the clock's nominal instant.
    Returns {"launch": [cycles], "rd_req": [cycles], "first_s": [s], "div": [(first cycle, cycles)],
    "en": (cycle, cycles), "stop": s}."""
    if len(gaps) != bursts - 1:
        raise LaneGateError(f"{bursts} bursts need {bursts - 1} gaps, got {len(gaps)}")
    if min(gaps) < DIV_RESET:
        raise LaneGateError(f"a gap of {min(gaps)} clk300 cycles leaves the dividers no reset (ospod_gate: at least "
                            f"{DIV_RESET})")
    lead_s = (place["rl_ps"] - place["rx_path_ps"]) * 1e-12       # rd_req's edge to the preamble's start at the DRAM
    back = place["coarse"] + 2
    first = max(2, math.ceil((FIRST_PREAMBLE_S - lead_s - T0) / T300) + back)
    launch = [first]
    for gap in gaps:
        launch.append(launch[-1] + OPEN_CYCLES + gap)
    rd_req = [c - back for c in launch]
    first_s = [gate_retimer.launch_time(c) + insertion_s + lead_s + TCK for c in rd_req]
    # div_rn: high from DIV_RELEASE cycles after dqs_gate's rise to DIV_RESET after its fall (ospod_gate's div_nx)
    div = [(c + DIV_RELEASE, OPEN_CYCLES - DIV_RELEASE + DIV_RESET) for c in launch]
    stop = gate_retimer.launch_time(launch[-1] + OPEN_CYCLES + DIV_RESET) + 1.5e-9
    stop = max(stop, first_s[-1] + (BL + 6) * UI)
    last = math.ceil((stop - T0) / T300) + 2
    return {"launch": launch, "rd_req": rd_req, "first_s": first_s, "div": div, "en": (EN_CYCLE, last - EN_CYCLE),
            "stop": stop, "insertion_s": insertion_s}


CLOCK_EDGES = (1, 2, 3)        # the clk300 edges whose delay after their nominal instants clock_insertion measures


def clock_deck(folder, place):
    """A short deck of the burst deck's clocks and logic lines alone (the same cells and loads on clk300: the three
    registers and the retimer), to CLOCK_EDGES' last edge and a little more: clk300's delay after its nominal
    instants (the bench's clock buffers), which the DRAM's schedule follows."""
    corner, vdd, _ = lane.corner_table()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plan = schedule(place)
    stop = math.ceil((gate_retimer.launch_time(CLOCK_EDGES[-1]) + 0.6e-9) / 1e-10) * 1e-10
    lines = [f"* ospod lane-gate, corner {corner}: the bench's clk300 after its buffers",
             *lane.includes(folder, ["gate_retimer"]), *logic_lines(place, plan, vdd),
             ".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6", ".options klu", f".tran 5p {stop:.6e} 0 10p"]
    lines += lane.control(folder, "clock", ["v(clk300)"])
    return "\n".join(lines) + "\n"


def clock_insertion(t, clk300, vdd):
    """The mean delay of clk300's rising crossings of VDD/2 at CLOCK_EDGES after their nominal instants (s); raises
    LaneGateError unless each edge is there, the delays agree within 1 ps and lie between 0 and a quarter period."""
    edges = measure.crossings(t, clk300, vdd / 2, "rise")
    delays = []
    for k in CLOCK_EDGES:
        nominal = gate_retimer.launch_time(k)
        near = edges[(edges > nominal - T300 / 4) & (edges < nominal + T300 / 4)]
        if near.size != 1:
            raise LaneGateError(f"clk300's edge {k}: {near.size} rising crossings within a quarter period of "
                                f"{nominal * 1e9:.3f} ns")
        delays.append(float(near[0] - nominal))
    if max(delays) - min(delays) > 1e-12 or not 0 < min(delays) < T300 / 4:
        raise LaneGateError(f"clk300's delays after its nominal edges {[round(d * 1e12, 1) for d in delays]} ps: not "
                            "one delay of 0 to a quarter period")
    return sum(delays) / len(delays)


def burst_bits(bursts=BURSTS):
    """Each DQ's bursts: its PRBS7 (ospod.lane.SEEDS) cut into BL8 bursts, one after the other."""
    return {dq: [[int(b) for b in prbs.prbs7(BL * bursts, seed)[BL * n:BL * (n + 1)]] for n in range(bursts)]
            for dq, seed in lane.SEEDS.items()}


def register(name, q, openings, vdd, load):
    """A logic register on clk300: a kit dfrbpq_1 whose D is a bench PWL (the logic's next state: high over
    `openings`, ospod.gate_retimer.gate_d_pwl) through a kit buffer, its reset tied high; q with `load` of wire."""
    return [lane.pwl(f"V{name}_d", f"{name}_d_src", *gate_retimer.gate_d_pwl(openings, vdd)),
            f"Xb{name}_d {name}_d {name}_d_src vdd_log 0 sg13g2_buf_1", f"Cw_{name}_d {name}_d 0 2f",
            f"Xlog_{name} {q} clk300 {name}_d one_log vdd_log 0 sg13g2_dfrbpq_1", f"Cw_{name} {q} 0 {load}"]


def logic_lines(place, plan, vdd):
    """The deck lines of the logic and the retimer (module docstring): supplies of their own (the clocks', the
    logic's, the retimer's), the quadrature clocks and clk300, the registers dqs_gate, div_rn (rn_r) and the enable
    (en_rx), gate_ph from tie cells at the placement's fine phase, gate_retimer with GATE on gate_rx."""
    lines = [f"Vdd_clk vdd_clk 0 {vdd:g}", f"Vdd_log vdd_log 0 {vdd:g}", f"Vdd_ret vdd_ret 0 {vdd:g}"]
    for phase in (0, 90, 180, 270):
        lines += lane.clock(f"ck{phase}", f"ck{phase}", vdd, phase, "vdd_clk")
    lines += gate_retimer.clock300(vdd, "vdd_clk")
    lines += ["Xhi_log one_log vdd_log 0 sg13g2_tiehi", "Cw_one_log one_log 0 3f"]
    # estimated wires: dqs_gate, div_rn and the enable each about 100 um from the logic's edge to the strobe slice
    lines += register("gate", "dqs_gate", [(c, OPEN_CYCLES) for c in plan["launch"]], vdd, "20f")
    lines += register("divrn", "rn_r", plan["div"], vdd, "20f")
    lines += register("en", "en_rx", [plan["en"]], vdd, "20f")
    lines += ["Xhi_ret one_ret vdd_ret 0 sg13g2_tiehi", "Xlo_ret zero_ret vdd_ret 0 sg13g2_tielo",
              "Cw_one_ret one_ret 0 2f", "Cw_zero_ret zero_ret 0 2f"]
    ph_pins = {f"PH{b}": ("one_ret" if place["fine"] >> b & 1 else "zero_ret") for b in range(3)}
    lines += [lane.instance("ret", "gate_retimer", {"DQS_GATE": "dqs_gate", "CLK300": "clk300", "CK0": "ck0",
                                                   "CK90": "ck90", "CK180": "ck180", "CK270": "ck270", **ph_pins,
                                                   "DQSU": "dqsu", "GATE": "gate_rx", "GSAMP": "gsamp",
                                                   "VDD": "vdd_ret", "VSS": "0"}),
              "Cw_gate_rx gate_rx 0 20f",              # estimated: the retimer to dqs_rx's GATE, 100 um
              "Cw_gsamp gsamp 0 5f"]                   # estimated: the sampler to the logic's synchroniser
    return lines


def comments(place, plan):
    """The deck's comment lines: where the gate is and why (the placement and the schedule)."""
    return [f"* lane-gate: the trained gate at corner {place['corner']} (ospod.rtl's twin of gate training on "
            f"{pathlib.Path(place['model']).name}, board {place['board_ps']} ps):",
            f"*   round trip rl = {place['rl_ps']} ps from rd_req's edge to the preamble's start at DQSU (the DRAM's "
            f"read latency, the board, the model's strobe path to DQSU {place['rx_path_ps']} ps);",
            f"*   the first rising edge found at position {place['edge']}, the gate placed {rtl.GATE_BACK} fine steps "
            f"before it (ospod_gate's BACK): position {place['pos']} = coarse {place['coarse']}, gate_ph "
            f"{place['fine']};",
            f"*   the twin's opening {place['twin_pre_ps']} ps after the preamble's start, {place['twin_edge_ps']} ps "
            f"before the first edge; its close {place['twin_close_last_ps']} ps after the last rising edge, "
            f"{place['twin_close_post_ps']} ps before the postamble's end (the logic bench's clocks);",
            f"*   dqs_gate launched at clk300 edges {plan['launch']} ({OPEN_CYCLES} cycles open: BL8), rd_req at "
            f"{plan['rd_req']} (coarse + 2 before); div_rn high from {DIV_RELEASE} cycle after dqs_gate's rise to "
            f"{DIV_RESET} after its fall; the enable from edge {plan['en'][0]};",
            "*   the DRAM's first rising strobe edges at its source (ns): "
            + ", ".join(f"{f * 1e9:.3f}" for f in plan["first_s"]),
            "*   (ospod_gate opens dqs_gate four clk300 cycles a word of rd_req; a BL8 burst is two, the same rule)"]


def deck(folder, codes, place, plan, bits):
    """The burst deck's text, bits launched and probes (lane.read_deck with its Bursts)."""
    _, vdd, _ = lane.corner_table()
    stop_bits = math.ceil(((plan["stop"] - T0) / UI - 12) / 4) * 4
    lplan = lane.Plan(bits=max(stop_bits, 8), settle_bits=0, max_lag=0)
    bursts = lane.Bursts(first_s=tuple(plan["first_s"]), bits=bits, logic=tuple(logic_lines(place, plan, vdd)),
                         probes=PROBES, leaves=("gate_retimer",), length=BL)
    text, sent, probes = lane.read_deck(folder, lplan, codes, bursts=bursts)
    head, rest = text.split("\n", 1)
    return "\n".join([head, *comments(place, plan), rest]), sent, probes, bursts


# ---------------------------------------------------------------- measurements


def _after(times, t):
    later = times[times > t]
    return float(later[0]) if later.size else None


def strobe_at_pins(t, diff, windows, swing):
    """Each burst's strobe at the receiver's pins from the differential DQS_T - DQS_C (V), searched from each
    burst's preamble start at the DRAM's source (windows: lane.Bursts.windows()): the preamble's start (the
    differential through -swing/2 downward: the DRAM's drive reached the pins), the rising and falling zero
    crossings after it (BL/2 each), the postamble's end (through -swing/2 upward after the last falling crossing:
    the drive released). Returns a list of dicts (s). Raises LaneGateError on a burst with edges missing."""
    half = swing / 2
    down = measure.crossings(t, diff, -half, "fall")
    up = measure.crossings(t, diff, -half, "rise")
    rises = measure.crossings(t, diff, 0.0, "rise")
    falls = measure.crossings(t, diff, 0.0, "fall")
    out = []
    for n, (pre, _, _, _) in enumerate(windows):
        start = _after(down, pre)
        if start is None:
            raise LaneGateError(f"burst {n}: the strobe's preamble never reached the pins")
        r = rises[rises > start][:BL // 2]
        f = falls[falls > start][:BL // 2]
        if r.size < BL // 2 or f.size < BL // 2 or np.any(f <= r):
            raise LaneGateError(f"burst {n}: {r.size} rising and {f.size} falling strobe crossings at the pins, not "
                                f"{BL // 2} each in turn")
        end = _after(up, f[-1])
        if end is None:
            raise LaneGateError(f"burst {n}: the strobe's postamble never ended at the pins")
        out.append({"pre_s": start, "rises_s": r.tolist(), "falls_s": f.tolist(), "post_s": end})
    return out


def pulses(t, v, level):
    """The pulses of a CMOS node: [(rise, fall, peak)] between its rising and the next falling crossing of level."""
    r = measure.crossings(t, v, level, "rise")
    f = measure.crossings(t, v, level, "fall")
    out = []
    for a in r:
        b = _after(f, a)
        if b is None:
            b = float(t[-1])
        inside = (t >= a) & (t <= b)
        out.append((float(a), b, float(np.max(v[inside])) if inside.any() else float(v[np.searchsorted(t, a)])))
    return out


def captures(t, clk, q0, q1, level, start, end):
    """A des2's captures in [start, end): at each rising crossing of its clock Q0, at each falling one Q1, each read
    TCK after its edge (the middle of its hold, as lane.judge_read). Returns [(edge time, bit)]."""
    out = []
    for q, edge in ((q0, "rise"), (q1, "fall")):
        when = measure.crossings(t, clk, level, edge)
        when = when[(when >= start) & (when < end) & (when + TCK <= t[-1])]
        out += [(float(w), int(v > level)) for w, v in zip(when, measure.sample(t, q, when + TCK))]
    return out


def best_shift(reads, sents, parked=1, span=3):
    """The one shift s (UI, -span..span) at which every burst's bits read (reads: a list a burst) best match the pin's
    bits s UI later (each burst's sent bits with the parked level before and after them), and the errors there summed
    over the bursts: s = 0 is each burst itself. A diagnosis, not a judged figure."""
    scores = []
    for s in range(-span, span + 1):
        errors = 0
        for read, sent in zip(reads, sents):
            ref = ([parked] * span + list(sent) + [parked] * span)[span + s:span + s + len(read)]
            errors += sum(a != b for a, b in zip(read, ref)) + abs(len(ref) - len(read))
        scores.append((errors, abs(s), s))
    errors, _, s = min(scores)
    return s, errors


def decisions(t, dqsd, dqsdb, s_r, s_f, level, start, end):
    """The slicers' decisions in [start, end), in strobe-edge order: the rise slicer's Q (s_r) DECIDED_AFTER_UI after
    each rising crossing of DQSD, the fall slicer's (s_f) as long after each of DQSDB (each slicer's SR latch holds
    its decision from its clock's rising edge, plus its clock-to-output, to the next, two UI later)."""
    out = []
    for clk, q in ((dqsd, s_r), (dqsdb, s_f)):
        when = measure.crossings(t, clk, level, "rise")
        when = when[(when >= start) & (when < end) & (when + DECIDED_AFTER_UI * UI <= t[-1])]
        out += [(float(w), int(v > level)) for w, v in zip(when, measure.sample(t, q, when + DECIDED_AFTER_UI * UI))]
    return [b for _, b in sorted(out)]


def judge(wave, bursts, vdd):
    """The burst run's figures (module docstring). wave: the run's waveforms (lane.read_probes() and PROBES);
    bursts: its lane.Bursts. Raises LaneGateError or measure.MeasureError on a missing or garbled input or a burst
    whose strobe, GATE or dividers cannot be found."""
    names = list(PROBES) + ["v(dqsd)", "v(dqsdb)", "v(clk300r)", "v(clk300f)"]
    names += [f"v({q}_{dq}_{p})" for dq in lane.SEEDS for p in ("r", "f") for q in ("q0", "q1")]
    lane._need(wave, names, "lane_gate.judge")
    if not isinstance(bursts, lane.Bursts):
        raise LaneGateError(f"judge: bursts must be an ospod.lane.Bursts, got {bursts!r}")
    level = measure._number(vdd, "vdd", positive=True) / 2
    t = wave["time"]
    diff = wave["v(dqs_t_rx)"] - wave["v(dqs_c_rx)"]
    swing = float(np.max(diff) - np.min(diff)) / 2
    if swing < 0.1:
        raise LaneGateError(f"judge: the strobe's differential swings {swing * 1e3:.1f} mV at most: no strobe")
    pins = strobe_at_pins(t, diff, bursts.windows(), swing)
    dqsu_r = measure.crossings(t, wave["v(dqsu)"], level, "rise")
    dqsu_f = measure.crossings(t, wave["v(dqsu)"], level, "fall")
    g_r = measure.crossings(t, wave["v(gate_rx)"], level, "rise")
    g_f = measure.crossings(t, wave["v(gate_rx)"], level, "fall")
    if g_r.size != len(pins) or g_f.size != len(pins):
        raise LaneGateError(f"judge: GATE rose {g_r.size} and fell {g_f.size} times for {len(pins)} bursts")
    dqsr = pulses(t, wave["v(dqsr)"], level)
    dqsd_rises = measure.crossings(t, wave["v(dqsd)"], level, "rise")
    div_edges = {ph: sorted([(x, "rise") for x in measure.crossings(t, wave[f"v(clk300{ph})"], level, "rise")]
                            + [(x, "fall") for x in measure.crossings(t, wave[f"v(clk300{ph})"], level, "fall")])
                 for ph in ("r", "f")}
    rows, used = [], set()
    starts = [p["pre_s"] for p in pins] + [float(t[-1]) + 1.0]
    for n, p in enumerate(pins):
        first_u, last_u = _after(dqsu_r, p["rises_s"][0]), _after(dqsu_f, p["falls_s"][-1])
        if first_u is None or last_u is None:
            raise LaneGateError(f"burst {n}: DQSU has no edge after the pins' first rising or last falling crossing")
        row = {"burst": n, "pins_pre_ns": p["pre_s"] * 1e9, "pins_first_ns": p["rises_s"][0] * 1e9,
               "pins_last_fall_ns": p["falls_s"][-1] * 1e9, "pins_post_ns": p["post_s"] * 1e9,
               "gate_rise_ns": g_r[n] * 1e9, "gate_fall_ns": g_f[n] * 1e9,
               # GATE's rising edge against the preamble (pins) and the first rising edge (pins and DQSU)
               "open_after_pre_ps": (g_r[n] - p["pre_s"]) * 1e12,
               "open_before_pins_edge_ps": (p["rises_s"][0] - g_r[n]) * 1e12,
               "open_before_dqsu_edge_ps": (first_u - g_r[n]) * 1e12,
               # its falling edge against the last falling edge (pins, DQSU) and the postamble's end (pins)
               "close_after_pins_fall_ps": (g_f[n] - p["falls_s"][-1]) * 1e12,
               "close_after_dqsu_fall_ps": (g_f[n] - last_u) * 1e12,
               "close_before_post_ps": (p["post_s"] - g_f[n]) * 1e12}
        row["gate_in_preamble"] = bool(p["pre_s"] < g_r[n] < p["rises_s"][0])
        row["gate_in_postamble"] = bool(p["falls_s"][-1] < g_f[n] < p["post_s"])
        # DQSR's pulses of this burst: rising from the pins' first rising crossing to the postamble's end
        mine = [k for k, (a, _, _) in enumerate(dqsr) if p["rises_s"][0] <= a <= p["post_s"]]
        used.update(mine)
        widths = [(dqsr[k][1] - dqsr[k][0]) / UI for k in mine]
        peaks = [dqsr[k][2] / vdd for k in mine]
        row["dqsr_pulses"] = len(mine)
        row["dqsr_width_ui"] = (min(widths), max(widths)) if widths else (0.0, 0.0)
        row["dqsr_peak_min"] = min(peaks) if peaks else 0.0
        row["dqsr_whole"] = bool(len(mine) == BL // 2 and all(PULSE_MIN_UI <= w <= PULSE_MAX_UI for w in widths)
                             and all(pk >= PULSE_PEAK for pk in peaks))
        # the dividers: low (reset) before the burst's first DQSD edge and starting with a rising edge
        dqsd_r = _after(dqsd_rises, p["rises_s"][0])
        phase_ok, toggles = True, {}
        for ph in ("r", "f"):
            clk = wave[f"v(clk300{ph})"]
            inside = [(x, e) for x, e in div_edges[ph] if starts[n] <= x < starts[n + 1]]
            toggles[ph] = len(inside)
            before = measure.sample(t, clk, np.array([dqsd_r - 0.1e-9])) if dqsd_r is not None else [vdd]
            phase_ok &= bool(inside) and inside[0][1] == "rise" and float(before[0]) < level and len(inside) == BL // 2
        row["div_toggles"] = toggles
        row["div_known_phase"] = phase_ok
        rn = wave["v(rn_r)"]
        gap = (t >= (starts[n - 1] if n else 0.0)) & (t < p["pre_s"])
        row["div_reset_before"] = bool(np.any(rn[gap] < level))
        # the sampler: its output after GATE's rising edge
        row["gsamp"] = int(measure.sample(t, wave["v(gsamp)"], np.array([g_r[n] + SAMPLE_AFTER_S]))[0] > level)
        # the bits: every des2 capture of the burst (from its preamble to the next), in capture order
        row["errors"], row["read"], row["sent"], row["decided"] = {}, {}, {}, {}
        for dq in lane.SEEDS:
            caps = []
            for ph in ("r", "f"):
                caps += captures(t, wave[f"v(clk300{ph})"], wave[f"v(q0_{dq}_{ph})"], wave[f"v(q1_{dq}_{ph})"], level,
                                 starts[n], starts[n + 1])
            read = [b for _, b in sorted(caps)]
            sent = [int(b) for b in bursts.bits[dq][n]]
            errors = sum(a != b for a, b in zip(read, sent)) + abs(len(read) - len(sent))
            row["errors"][dq], row["read"][dq], row["sent"][dq] = errors, read, sent
            row["decided"][dq] = decisions(t, wave["v(dqsd)"], wave["v(dqsdb)"], wave[f"v(s_{dq}_r)"],
                                           wave[f"v(s_{dq}_f)"], level, starts[n], starts[n + 1])
        rows.append(row)
    outside = [dqsr[k] for k in range(len(dqsr)) if k not in used]
    inside = np.zeros_like(t, dtype=bool)
    for p in pins:
        inside |= (t >= p["rises_s"][0]) & (t <= p["post_s"])
    quiet = wave["v(dqsr)"][~inside]
    # for the record: the ungated receiver output's pulses outside the bursts (the parked strobe, the release)
    dqsu_out = [a for a, _, _ in pulses(t, wave["v(dqsu)"], level) if not inside[min(np.searchsorted(t, a), t.size - 1)]]
    shift = {dq: best_shift([r["read"][dq] for r in rows], [r["sent"][dq] for r in rows]) for dq in lane.SEEDS}
    decided = {dq: best_shift([r["decided"][dq] for r in rows], [r["sent"][dq] for r in rows]) for dq in lane.SEEDS}
    return {"bursts": rows, "dqsr_outside": len(outside), "dqsr_outside_peak_mv": float(np.max(quiet)) * 1e3,
            "dqsu_outside": len(dqsu_out), "shift": shift, "decided_shift": decided,
            "errors": sum(sum(r["errors"].values()) for r in rows), "bits": len(rows) * BL * len(lane.SEEDS),
            "all_pass": bool(all(r["gate_in_preamble"] and r["gate_in_postamble"] and r["dqsr_whole"]
                                 and r["div_known_phase"] and r["gsamp"] == 0 and not any(r["errors"].values())
                                 for r in rows) and not outside)}


# ---------------------------------------------------------------- the run


def table(r):
    p, j = r["placement"], r["judge"]
    head = (f"# Lane read deck with the strobe gate from the retimer, corner {r['corner']}\n\n"
            f"ospod.lane_gate (make lane-gate); {r['cells']}; codes pdcal {r['codes']['pdcal']}, pucal "
            f"{r['codes']['pucal']}, dly {r['codes']['dly']}, vref {r['codes']['vref']} ({r['codes_from']}).\n\n"
            f"Gate: {p['model']} board {p['board_ps']} ps, rl {p['rl_ps']} ps, position {p['pos']} (coarse "
            f"{p['coarse']}, gate_ph {p['fine']}); the twin: opening {p['twin_pre_ps']} ps after the preamble's "
            f"start and {p['twin_edge_ps']} ps before the first edge, close {p['twin_close_last_ps']} ps after the "
            f"last rising edge and {p['twin_close_post_ps']} ps before the postamble's end.\n\n"
            f"The bench's clk300 {r['schedule']['insertion_s'] * 1e12:.1f} ps after its nominal edges (the clock "
            f"buffers; the DRAM follows rd_req's edge after them). This run's round trip to DQSU {j['run_rl_ps']} ps "
            f"(the twin's {p['rl_ps']} ps): the twin of gate training on it places position {j['run_twin_pos']} "
            f"(placed: {p['pos']}).\n\n"
            f"Result: {'PASS' if j['all_pass'] else 'FAIL'}; bit errors {j['errors']} of {j['bits']}; DQSR pulses "
            f"outside the bursts {j['dqsr_outside']} (DQSR at most {j['dqsr_outside_peak_mv']:.2f} mV there); CPU "
            f"{r['cpu_s']:.0f} s.\n\n"
            "| burst | GATE rise after preamble start (pins) ps | before first edge: pins / DQSU ps | GATE fall after last "
            "falling edge: pins / DQSU ps | before postamble end (pins) ps | DQSR pulses | width min/max UI | "
            "dividers | sampler | DQ0 sent / read (errors) | DQ1 sent / read (errors) |\n"
            "|---|---|---|---|---|---|---|---|---|---|---|\n")
    body = ""
    for b in j["bursts"]:
        bits = {dq: f"{''.join(map(str, b['sent'][dq]))} / {''.join(map(str, b['read'][dq]))} ({b['errors'][dq]})"
                for dq in lane.SEEDS}
        body += (f"| {b['burst']} | {b['open_after_pre_ps']:.1f} | {b['open_before_pins_edge_ps']:.1f} / "
                 f"{b['open_before_dqsu_edge_ps']:.1f} | {b['close_after_pins_fall_ps']:.1f} / "
                 f"{b['close_after_dqsu_fall_ps']:.1f} | {b['close_before_post_ps']:.1f} | {b['dqsr_pulses']} | "
                 f"{b['dqsr_width_ui'][0]:.3f} / {b['dqsr_width_ui'][1]:.3f} | "
                 f"{'known phase' if b['div_known_phase'] else 'WRONG'} ({b['div_toggles']['r']}/"
                 f"{b['div_toggles']['f']} edges, reset before: {b['div_reset_before']}) | {b['gsamp']} | "
                 f"{bits['dq0']} | {bits['dq1']} |\n")
    tail = ("\nThe bits read against the pins' bits shifted (a diagnosis: the one shift s that fits each DQ's bursts "
            "best, the errors there; s > 0: the bits read are the pins' s UI later, the parked level after a burst): "
            + "; ".join(f"{dq} {s:+d} UI, {e} errors" for dq, (s, e) in j["shift"].items())
            + "; the slicers' decisions at the burst's strobe edges (8 a burst, in edge order) against the same: "
            + "; ".join(f"{dq} {s:+d} UI, {e} errors" for dq, (s, e) in j["decided_shift"].items())
            + ". Decisions a burst: " + "; ".join(f"burst {b['burst']} " + ", ".join(
                f"{dq} {''.join(map(str, b['decided'][dq]))}" for dq in lane.SEEDS) for b in j["bursts"])
            + f". DQSU (the receiver's ungated output) pulses outside the bursts: {j['dqsu_outside']}.\n")
    return head + body + tail


def _plain(value):
    """json's fallback for numpy's scalars."""
    if isinstance(value, np.generic):
        return value.item()
    raise TypeError(f"not JSON: {value!r}")


def _usage(path):
    """The CPU seconds and peak memory that ospod.spice recorded beside a run (DECK.usage, ospod.cost.read_usage)."""
    try:
        return cost.read_usage(path)
    except (OSError, cost.CostError) as error:
        raise LaneGateError(f"{path}: no usage record of the run ({error!r})") from None


def run(out, codes, place, codes_from, judge_only=False):
    """Build, run and judge the burst deck at the corner in force; writes out/results.md and results.json.
    judge_only: judge the run already in out instead (its deck must be the one built now, byte for byte)."""
    out = pathlib.Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    corner, vdd, _ = lane.corner_table()
    clock_dir = out / "clock"
    text = clock_deck(clock_dir, place)
    if judge_only:
        if (clock_dir / "clock.sp").read_text() != text:
            raise LaneGateError(f"{clock_dir / 'clock.sp'}: not the clock deck built now: nothing to judge again")
        clock_wave = measure.read_wrdata(clock_dir / "clock.txt", ["v(clk300)"])
    else:
        clock_wave = measure.read_wrdata(lane.simulate(clock_dir, "clock", text)[0], ["v(clk300)"])
    insertion = clock_insertion(clock_wave["time"], clock_wave["v(clk300)"], vdd)
    plan = schedule(place, insertion_s=insertion)
    text, sent, probes, bursts = deck(out, codes, place, plan, burst_bits())
    if judge_only:
        old = out / "read.sp"
        if not old.is_file() or old.read_text() != text:
            raise LaneGateError(f"{old}: not the deck built now (or missing): nothing to judge again")
        path, usage = out / "read.txt", _usage(out / "read.usage")
    else:
        path, usage = lane.simulate(out, "read", text)
    wave = measure.read_wrdata(path, probes)
    figures = judge(wave, bursts, vdd)
    # the round trip of this run's strobe, as the logic's gate training would meet it: from rd_req's clk300 edge
    # (after the buffers) to the preamble's start at DQSU (its first rising edge less a tCK), and the twin on it
    first = figures["bursts"][0]
    dqsu_first = first["gate_rise_ns"] * 1e-9 + first["open_before_dqsu_edge_ps"] * 1e-12
    rl_run = int(round((dqsu_first - TCK - gate_retimer.launch_time(plan["rd_req"][0]) - insertion) * 1e12))
    twin = rtl.gate_expected(rl_run, rtl.gate_retimer(corner))
    figures["run_rl_ps"], figures["run_twin_pos"] = rl_run, (twin or {}).get("pos")
    cells = ("the schematics of circuits/ (run by hand)" if not os.environ.get("SIGNOFF_NETLIST")
             else f"the netlist {os.environ['SIGNOFF_NETLIST']}")
    r = {"corner": corner, "codes": {k: getattr(codes, k) for k in ("pdcal", "pucal", "dly", "vref", "odt_legs")},
         "codes_from": codes_from, "placement": place, "schedule": plan, "judge": figures, "cpu_s": usage["cpu_s"],
         "peak_rss_mb": usage.get("max_rss_mb"), "cells": cells}
    (out / "results.json").write_text(json.dumps(r, indent=1, default=_plain) + "\n")
    (out / "results.md").write_text(table(r))
    return r


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--out")
    parser.add_argument("--board-ps", type=int, default=0)
    parser.add_argument("--judge-only", action="store_true",
                        help="judge the run already in --out again (its deck must be the one built now)")
    for name in ("pdcal", "pucal", "dly", "vref"):
        parser.add_argument(f"--{name}", type=int)
    args = parser.parse_args(argv)
    if args.corner:
        spice.use_corner(parser, args.corner)
    corner = spice.corner_name()
    out = pathlib.Path(args.out or ROOT / "build" / "lane-gate" / corner)
    given = [getattr(args, n) for n in ("pdcal", "pucal", "dly", "vref")]
    place = placement(corner, args.board_ps)
    if all(v is not None for v in given):
        found, codes_from = dict(zip(("pdcal", "pucal", "dly", "vref"), given)), "given"
    elif any(v is not None for v in given):
        parser.error("give all four codes or none")
    else:
        found = rtl.find_codes(place["model"], str(out / "rtl"))
        if found["zq_fail"] or found["train_fail"]:
            raise LaneGateError(f"the logic on {place['model']} failed (zq_fail {found['zq_fail']}, train_fail "
                                f"{found['train_fail']}): no codes")
        codes_from = f"the logic on {pathlib.Path(place['model']).name} (ospod.rtl.find_codes)"
    codes = lane.Codes(pdcal=found["pdcal"], pucal=found["pucal"], dly=found["dly"], vref=found["vref"])
    r = run(out, codes, place, codes_from, judge_only=args.judge_only)
    print(table(r))
    print(f"lane_gate_pass = {int(r['judge']['all_pass'])}")
    print(f"lane_gate_errors = {r['judge']['errors']}")
    return 0 if r["judge"]["all_pass"] else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneGateError, rtl.RtlError, spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"lane_gate: {error}", file=sys.stderr)
        sys.exit(1)
