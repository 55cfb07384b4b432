"""Step responses of the read and write paths, their DC levels, and the strobe path's insertion delay.

The model builds every waveform from two step responses of a node, a 0-to-1 edge after zeros and a 1-to-0 edge
after ones (ospod.model, "The waveform from two step responses"), because neither path is linear: the node's
rising and falling edges differ (the lone-1 pulse that the model took before missed a run of five ones by 10.6 to
22.2 mV over the corners; design note "Model: the waveform from a rising and a falling step response"). Each
edge starts from a node at its DC level, the operating point at t = 0 of its run, and the DC levels v0 and v1
are those operating points, so the model's all-zeros and all-ones levels are the DC levels (design note
"Model: the pulse's tail and the DC levels").

read(folder, codes)
    The lane's own read deck (ospod.lane.read_deck: DRAM bench, channel, pad_esd, the pull-up legs as ODT
    at codes.odt_legs / codes.pucal, dqs_rx, dqs_dly, vref_dac at codes.vref, two slicers and two des2 per
    DQ on DQ0 and DQ1, the two clkdiv2, and every wire load), at delay code 0, with only the DRAM's four
    sources replaced and a shorter run (EDGE + WINDOW_UI bits), twice:
      rise run: DQ0 zeros, then ones from bit EDGE; DQ1 zeros all through;
      fall run: DQ0 ones, then zeros from bit EDGE; DQ1 ones all through.
    The strobe starts after a static preamble (DQS_T low, DQS_C high, bits 0 and 1), so the slicers' kickback
    runs on both pins for a few UI before the window opens. The responses are

        s_r(t) = v(dq0_rx)(t_E + t) - v(dq1_rx)(t_E + t)           (V), rise run
        s_f(t) = v(dq1_rx)(t_E + t) - v(dq0_rx)(t_E + t)           (V), fall run, t from -1 to WINDOW_UI - 1 UI

    t_E the DRAM's launch of bit EDGE (the 50 % point of its source's edge): the quiet pin carries the same loads
    and the same kickback of the slicers as the pin that steps, at the level that pin leaves, so the difference d
    keeps the data's response and the part of the kickback that follows the level. That part, R(t) = k1(t) - k0(t)
    (the quiet pin at one less v1 in the fall run, less the quiet pin at zero less v0 in the rise run: the same
    strobe in both), reaches the stepping pin in proportion to its level, so each response is d / (1 + R / (v1 -
    v0)) (R is about 80 mV peak to peak at tt behind pad_esd's secondary protection, within 1.0 mV at the
    sampling instants; 8.5 and 0.3 mV on the pad's node before it was drawn; left in, an edge
    would carry the ripple of its own bit's phase, and the peak-distortion search would add it up over a stream
    of edges). v0 is v(dq0_rx) at the rise run's operating point, v1 that of the fall run. The strobe's i-th
    rising edge at the DRAM is matched with the i-th rising crossing of VDD/2 of the delayed strobe dqsd (the
    clock of the even-bit slicers), its i-th falling edge with the i-th rising crossing of dqsdb (the odd-bit
    slicers' clock); strobe_rise_s and strobe_fall_s are the means of those delays after the first four edges
    (rise run), on the same reference as the responses (the DRAM launches the strobe edge-aligned with the data).

write(folder, codes)
    Two DQ slices of the lane's write path in one deck, built with the lane's helpers and estimates: the bench
    clocks (sines squared by kit inverters), clkdiv2, the kit flip-flops on the divided clock (the gearbox's
    output register), ser4 (4:2 on 300 MHz, 2:1 on 600 MHz), pod_driver (codes.write_legs legs at
    codes.pdcal / codes.pucal), pad_esd, the channel and the DRAM end (60 ohm to VDDQ, 1.4 pF); the strobe slice
    is left out (it loads nothing on this path). Both slices carry zeros, then ones from the first bit of nibble
    EDGE_NIBBLE, their registers reset for the first clock and their register outputs, ser4's data latches and
    outputs held at the zeros' state at the operating point; DQ0's driver takes ser4's Q (its pin steps up), DQ1's
    takes ser4's QB (its pin holds ones and steps down with the same bit). t = 0 is DQ0's rising crossing of VDD/2
    at ser4's Q (the pre-driver's input), for both responses, so the two edges' skew in ser4 stays in them:
    s_r(t) = v(dq0_dram)(t_r + t) - v0, s_f(t) = v1 - v(dq1_dram)(t_r + t), v0 and v1 the two pins at the
    operating point.

Gates, for each response (settled_response): the pin is quiet before its edge (within SETTLE_V of its DC level
from QUIET_UI after the start to the window, where the deck shows it; on the read node the two pins within
SETTLE_V of each other and the quiet one's mean within SETTLE_V of its DC level), the response starts within
SETTLE_V of 0, its mean over the window's last UI lies within TAIL_SLOPE_V of its mean over the UI before (the
ringing is over; what is left is the channel's slow tail, its skin and dielectric branches, time constants up
to 0.7 us), and that mean lies within TAIL_FRACTION of the DC swing v1 - v0. The tail's time constant
(tail_tau_s) comes from the two responses' mean over the window's last TAIL_FIT_UI UI, which must be a tail of
one sign that shrinks UI by UI and lie within TAIL_FIT_V of an exponential: the model carries the responses on
to the DC levels with it (ospod.model.Steps). What is left to the DC swing at the window's end (tail_rise_v,
tail_fall_v) is for the record.

Each returns {"t0_s", "dt_s", "rise_v", "fall_v", "v0_v", "v1_v", "tail_tau_s", ...} in SI units (see ospod.model),
with the driver's codes and legs it was measured at ("pdcal", "pucal", "legs": the ODT legs on read, the write
legs a side), from which ospod.model scales the steps' swing to other codes (Model.at_codes). Any failed
simulation, a response that fails a gate, a lane deck whose source lines are not where this bench expects them,
or a strobe whose edges cannot be matched raises spice.SimulationError or measure.MeasureError.
"""

import concurrent.futures
import dataclasses
import math
import pathlib

import numpy as np

from .. import lane, measure, spice
from ..lane import UI, TCK, T0, nrz, pwl, corner_table

DT = 5e-12               # the responses' grid (s)
BEFORE_UI = 1            # the window starts 1 UI before the edge's launch
WINDOW_UI = 20           # and spans 20 UI (to 19 UI after the launch)
SETTLE_V = 1e-3          # a response starts within 1 mV of 0, its pin quiet within 1 mV of its DC level before the edge
TAIL_SLOPE_V = 2e-3      # the mean over the window's last UI within 2 mV of the UI before (the ringing is over)
TAIL_FRACTION = 0.05     # and ends within 5 % of the DC swing (the rest, the slow tail, counted as settled)
QUIET_UI = 2             # the pins' quiet check starts 2 UI after the run's start (the supplies' and clocks' start)
TAIL_FIT_UI = 8          # the slow tail's time constant from the window's last 8 UI
TAIL_FIT_V = 0.5e-3      # the exponential through them within 0.5 mV of each
EDGE = 8                 # read: the bit the pins step at (even: launched with a rising DQS_T), 6 UI after the preamble
PREAMBLE = 2             # read: the strobe static for bits 0..1 (DQS_T low, DQS_C high): the slicers clock from 4.6 UI on
EDGE_NIBBLE = 3          # write: the nibble whose first bit steps
SER4_DATA_NODES = ("l0a", "l1a", "l2a", "l3a", "e", "o", "lea", "loa")   # ser4's nodes at the bits' level when all are one level


def _replace(deck, prefix, lines):
    """The lane's deck with its stimulus source lines starting with PREFIX (one a name) swapped for LINES."""
    names = {line.split()[0] for line in lines}
    if any(not name.startswith(prefix) for name in names):
        raise ValueError(f"pulse bench: a replacement source is not named {prefix}...: {sorted(names)}")
    out, done = [], set()
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] in names:
            out.append(next(new for new in lines if new.split()[0] == words[0]))
            done.add(words[0])
        else:
            out.append(line)
    if done != names:
        raise spice.SimulationError(f"the lane's deck has no source line {sorted(names - done)[:3]}: "
                                    "the pulse bench follows the lane's stimulus names (ospod/lane.py)")
    return "\n".join(out) + "\n"


def _run(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    spice.run(path, folder)


def _grid():
    return -BEFORE_UI * UI + DT * np.arange(int(round(WINDOW_UI * UI / DT)) + 1)


def _window(t, v, t_launch):
    grid = _grid()
    return grid, measure.sample(t, v, t_launch + grid)


def dc_level(t, v, what):
    """The node at the run's operating point (V): its first sample, which must be at t = 0."""
    t, v = measure._waveform(t, v, what)
    if t[0] != 0.0:
        raise measure.MeasureError(f"{what}: the waveform starts at {t[0]!r} s, not at the operating point (t = 0)")
    return float(v[0])


def quiet(t, v, level, start, end, what):
    """The pin stays within SETTLE_V of its DC level from start to end (s), before its edge's window."""
    times = np.linspace(start, end, 401)
    away = float(np.max(np.abs(measure.sample(t, v, times) - level)))
    if away > SETTLE_V:
        raise measure.MeasureError(f"{what}: the pin moves {away * 1e3:.2f} mV from its DC level {level:.4f} V before "
                                   f"its edge (at most {SETTLE_V * 1e3:g} mV): it does not start settled")


def quiet_read(t, moving, still, level, start, end, what):
    """The read run's two pins before the edge (start to end, s): the pin that steps follows the quiet one within
    SETTLE_V (so their difference, the response, starts at 0), and the quiet pin's mean over the strobe period (2 UI)
    before end lies within SETTLE_V of the DC level (the slicers' kickback ripples on both pins with the strobe; the
    model takes the DC levels, so the kickback's mean must leave them)."""
    times = np.linspace(start, end, 401)
    apart = float(np.max(np.abs(measure.sample(t, moving, times) - measure.sample(t, still, times))))
    if apart > SETTLE_V:
        raise measure.MeasureError(f"{what}: the two pins differ by {apart * 1e3:.2f} mV before the edge (at most "
                                   f"{SETTLE_V * 1e3:g} mV): the stepping pin does not start settled")
    mean = float(np.mean(measure.sample(t, still, np.linspace(end - TCK, end, 401))))
    if abs(mean - level) > SETTLE_V:
        raise measure.MeasureError(f"{what}: the quiet pin's mean {mean:.4f} V lies {abs(mean - level) * 1e3:.2f} mV "
                                   f"from its DC level {level:.4f} V before the edge (at most {SETTLE_V * 1e3:g} mV)")


def settled_response(s, swing, what):
    """Gates on a step response s on the window's grid (V) against the DC swing v1 - v0 (V), and its slow tail.
    Returns (tail, tau): the tail left to the DC swing at the window's end, swing less the response's mean over its
    last UI (V), and the time constant (s) of an exponential through the shortfalls swing - mean of each of the
    window's last TAIL_FIT_UI UI (a least-squares line through their logarithms); tau is 0 when every one of
    those shortfalls is within SETTLE_V (the response has settled: nothing to carry on). The model carries the
    two responses' mean on with the tau of that mean (tails). The means over a UI leave out what is left of the
    slicers' kickback on the read node (about 0.9 mV peak to peak within a UI at tt once read_figures has taken
    off its part that follows the level)."""
    if not swing > 0:
        raise measure.MeasureError(f"{what}: the DC one level is not above the zero level (swing {swing!r} V)")
    if abs(s[0]) > SETTLE_V:
        raise measure.MeasureError(f"{what}: the response starts at {s[0] * 1e3:.2f} mV, not within "
                                   f"{SETTLE_V * 1e3:g} mV of 0 (the edge reaches the node before the window)")
    n = int(round(UI / DT))
    means = np.array([np.mean(s[len(s) - (j + 1) * n:len(s) - j * n]) for j in range(TAIL_FIT_UI)])[::-1]
    if abs(means[-1] - means[-2]) > TAIL_SLOPE_V:
        raise measure.MeasureError(f"{what}: the response's mean still moves {abs(means[-1] - means[-2]) * 1e3:.2f} mV "
                                   f"from its window's last UI but one to its last (at most {TAIL_SLOPE_V * 1e3:g} mV): "
                                   f"it has not settled in {WINDOW_UI} UI")
    short = swing - means
    tail = float(short[-1])
    if abs(tail) > TAIL_FRACTION * swing:
        raise measure.MeasureError(f"{what}: the response ends {tail * 1e3:.1f} mV from the DC swing {swing * 1e3:.1f} mV "
                                   f"(at most {TAIL_FRACTION:.0%} of it)")
    if np.all(np.abs(short) <= SETTLE_V):
        return tail, 0.0
    if not (np.all(short > 0) or np.all(short < 0)) or not np.all(np.diff(np.abs(short)) < 0):
        raise measure.MeasureError(f"{what}: the shortfalls of its last {TAIL_FIT_UI} UI to the DC swing "
                                   f"({', '.join(f'{x * 1e3:.2f}' for x in short)} mV) are not a tail of one sign "
                                   "that shrinks UI by UI: the model cannot carry it on")
    k = np.arange(TAIL_FIT_UI) * UI
    slope, icpt = np.polyfit(k, np.log(np.abs(short)), 1)
    fit = np.exp(icpt + slope * k)
    if np.max(np.abs(fit - np.abs(short))) > TAIL_FIT_V:
        raise measure.MeasureError(f"{what}: an exponential misses the tail's last {TAIL_FIT_UI} UI by "
                                   f"{np.max(np.abs(fit - np.abs(short))) * 1e3:.2f} mV (at most {TAIL_FIT_V * 1e3:g} mV)")
    return tail, float(-1 / slope)


def matched_delays(crossings, launches, what, skip=3):
    """Delays crossing_i - launch_i for edges matched in order (s): mean, and spread for the record.
    The first crossing must come after the first launch; skip the first `skip` edges (start-up)."""
    crossings, launches = np.asarray(crossings), np.asarray(launches)
    if len(crossings) == 0 or crossings[0] < launches[0]:
        raise measure.MeasureError(f"{what}: a clock edge before the strobe's first edge, or none")
    n = min(len(crossings), len(launches))
    if n < skip + 6:
        raise measure.MeasureError(f"{what}: only {n} strobe edges reached the slicer clock")
    delay = crossings[skip:n] - launches[skip:n]
    if np.ptp(delay) > 0.25 * UI:
        raise measure.MeasureError(f"{what}: the delays of matched edges spread over {np.ptp(delay) * 1e12:.0f} ps; "
                                   "edges are lost or doubled")
    return float(np.mean(delay)), float(np.ptp(delay))


def tails(rise, fall, swing, what):
    """Each response's gates (settled_response), and the time constant of their mean's tail, with which the model
    carries both on beyond the window (ospod.model.Steps: the two responses' mean is the model's for both edges
    from 3 UI after them). Returns {"tail_rise_v", "tail_fall_v", "tail_tau_s"}."""
    rise_tail, _ = settled_response(rise, swing, f"{what} rise response")
    fall_tail, _ = settled_response(fall, swing, f"{what} fall response")
    _, tau = settled_response(0.5 * (np.asarray(rise) + np.asarray(fall)), swing, f"{what} responses' mean")
    return {"tail_rise_v": rise_tail, "tail_fall_v": fall_tail, "tail_tau_s": tau}


def _record(grid, rise, fall, v0, v1, tail):
    """The section's common part: the responses on the grid, the tail's time constant and the DC levels, with the
    record's figures (tail: tails' dict)."""
    return {"t0_s": float(grid[0]), "dt_s": DT, "rise_v": [round(float(x), 7) for x in rise],
            "fall_v": [round(float(x), 7) for x in fall], "v0_v": v0, "v1_v": v1, **tail,
            "window_ui": WINDOW_UI - BEFORE_UI,
            "rise_fall_difference_v": float(np.max(np.abs(np.asarray(rise) - np.asarray(fall))))}


# ---------------------------------------------------------------- read


def _set_stop(deck, stop):
    """The deck with its one .tran line's stop time set to STOP (s)."""
    lines = deck.splitlines()
    hits = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".tran ")]
    if len(hits) != 1:
        raise spice.SimulationError(f"the lane's deck has {len(hits)} .tran lines; one is needed")
    words = lines[hits[0]].split()
    words[2] = f"{stop:.6e}"
    lines[hits[0]] = " ".join(words)
    return "\n".join(lines) + "\n"


def read_deck(folder, codes, direction):
    """One run of the read bench (direction "rise" or "fall"): the lane's read deck (ospod.lane.read_deck, its
    blocks, loads and ODT) at delay code 0, with the DRAM's sources replaced by the step's stimulus and a shorter
    run. Returns (deck, probes, timing)."""
    if direction not in ("rise", "fall"):
        raise ValueError(f"read bench: direction must be 'rise' or 'fall', got {direction!r}")
    _, vdd, vddq = corner_table()
    total = EDGE + WINDOW_UI
    plan = lane.Plan(bits=total + (-total) % 4, settle_bits=0)
    start = 0 if direction == "rise" else 1
    strobe = np.array([0] * PREAMBLE + [1 - (k % 2) for k in range(total - PREAMBLE)])
    dq0 = np.full(total, start)
    dq0[EDGE:] = 1 - start
    dq1 = np.full(total, start)
    # the slicers start at the decision of the bits these sources drive at the operating point
    deck, _, probes = lane.read_deck(folder, plan, dataclasses.replace(codes, dly=0),
                                     start_bits={"dq0": int(dq0[0]), "dq1": int(dq1[0])})
    sources = []
    for pin, bits in (("dqs_t", strobe), ("dqs_c", 1 - strobe), ("dq0", dq0), ("dq1", dq1)):
        times, levels = nrz(bits, T0, UI, vddq, edge=100e-12)
        sources.append(pwl(f"Vsrc_{pin}", f"src_{pin}", times, levels))
    deck = _set_stop(_replace(deck, "Vsrc_", sources), T0 + (EDGE + WINDOW_UI - BEFORE_UI + 0.5) * UI)
    timing = {"pre": PREAMBLE, "edge": EDGE, "total": total, "vdd": vdd, "direction": direction}
    return deck, probes, timing


def read(folder, codes):
    """The read path's step responses at the slicer input, its DC levels and the strobe insertion at delay code 0
    (dict): the rise run and the fall run, side by side (each its own ngspice run and folder)."""
    def one(direction):
        where = _folder(folder, f"read_{direction}")
        deck, probes, timing = read_deck(where, codes, direction)
        _run(where, f"pulse_read_{direction}", deck)
        return measure.read_wrdata(where / "read.txt", probes), timing
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        (rise, _), (fall, timing) = pool.map(one, ("rise", "fall"))
    return read_figures(rise, fall, timing) | {"pdcal": codes.pdcal, "pucal": codes.pucal, "legs": codes.odt_legs}


def read_figures(rise_wave, fall_wave, timing):
    """The read bench's figures from its two runs' waveforms (see the module docstring)."""
    t_edge = T0 + timing["edge"] * UI
    quiet_from = T0 + QUIET_UI * UI
    differences, quiet_pins, levels = {}, {}, {}
    for direction, wave, sign in (("rise", rise_wave, 1.0), ("fall", fall_wave, -1.0)):
        t = wave["time"]
        level = dc_level(t, wave["v(dq0_rx)"], f"read {direction} run: dq0_rx")
        quiet_read(t, wave["v(dq0_rx)"], wave["v(dq1_rx)"], level, quiet_from, t_edge, f"read {direction} run")
        grid, moving = _window(t, wave["v(dq0_rx)"], t_edge)
        _, still = _window(t, wave["v(dq1_rx)"], t_edge)
        differences[direction], quiet_pins[direction], levels[direction] = sign * (moving - still), still, level
    v0, v1 = levels["rise"], levels["fall"]
    swing = v1 - v0
    # the kickback's part that follows the level: R = k1 - k0, the quiet pin at one less its DC level (fall run) minus
    # the quiet pin at zero less its (rise run), on the same strobe; the stepping pin carries k0 + (s / swing) R
    kick = (quiet_pins["fall"] - v1) - (quiet_pins["rise"] - v0)
    responses = {d: differences[d] / (1 + kick / swing) for d in ("rise", "fall")}
    tail = tails(responses["rise"], responses["fall"], swing, "read")
    t = rise_wave["time"]
    level = timing["vdd"] / 2
    launches = T0 + UI * np.arange(timing["pre"], timing["total"])
    rise = measure.crossings(t, rise_wave["v(dqsd)"], level, "rise")
    fall = measure.crossings(t, rise_wave["v(dqsdb)"], level, "rise")
    strobe_rise, spread_rise = matched_delays(rise, launches[0::2], "read strobe (dqsd)")
    strobe_fall, spread_fall = matched_delays(fall, launches[1::2], "read strobe (dqsdb)")
    return {"node": "dq_rx", "reference": "t = 0 at the DRAM's launch of the edge (its source's 50 % point)",
            **_record(grid, responses["rise"], responses["fall"], v0, v1, tail),
            "kickback_pp_v": float(np.ptp(kick)),
            "strobe_rise_s": strobe_rise, "strobe_fall_s": strobe_fall, "strobe_code": 0,
            "strobe_spread_s": max(spread_rise, spread_fall)}


# ---------------------------------------------------------------- write


def write_deck(folder, codes):
    """The write step bench: two DQ slices of the lane's write deck (ospod.lane: its clocks, divider, nibble
    registers, ser4, pod_driver, pad_esd, channel and DRAM end, built from the lane's own helpers), without the
    strobe slice; DQ0 steps up, DQ1 down, at the same bit. Returns (deck, probes, timing)."""
    _, vdd, vddq = corner_table()
    nibbles = EDGE_NIBBLE + int(math.ceil(WINDOW_UI / 4)) + 2
    lines = [f"* ospod write step bench, corner {spice.corner_name()}", *lane.includes(folder, lane.WRITE_LEAVES),
             "* bench (not IP): supplies, the DRAM's termination supplies, the clocks' sines, the nibble sources",
             f"Vdd_clk vdd_clk 0 {vdd:g}",
             # DQ0's register held in reset for the first clock, so that the operating point (the bits "before"
             # t = 0) is all zeros and its pin starts at its DC zero level, not at the tail of a step
             pwl("Vrstb", "rstb", [0, T0 + TCK, T0 + TCK + 50e-12], [0, 0, vdd])]
    for phase in (0, 180):
        lines += lane.clock(f"ck{phase}", f"ck{phase}", vdd, phase, "vdd_clk")
    lines += ["Xhi_rn rn_w vdd_clk 0 sg13g2_tiehi", "Cw_rn_w rn_w 0 2f",   # the divider's reset tied high
              lane.instance("div_dq", "clkdiv2", {"CK": "ck0", "CKB": "ck180", "RN": "rn_w", "Q": "ckd", "QB": "ckdb",
                                                   "VDD": "vdd_clk", "VSS": "0"}),
              "Cw_ckd ckd 0 8f", "Cw_ckdb ckdb 0 8f"]       # the lane's estimates
    held = []
    # Both slices carry the same bits, zeros then ones from nibble EDGE_NIBBLE, their registers reset for the first
    # clock; DQ0's driver takes ser4's Q (as the lane's DQ does), DQ1's takes ser4's QB, so DQ1's pin holds ones
    # and falls with the same bit. QB stands for a Q that falls: ser4's two output halves are the same sizes, their
    # crossing skew -1.6 to -0.5 ps at tt (circuits/ser4.sp); the driven output carries the lane's 20 fF, the
    # other its 2 fF stub. (A DQ1 register left out of reset with its outputs held at one let its flip-flops'
    # arbitrary master state out at the first clock edge: two UI of zeros at slow.)
    for dq, out in (("dq0", "d"), ("dq1", "db")):
        lines += [f"Vdd_{dq} vdd_{dq} 0 {vdd:g}", f"Vddq_{dq} vddq_{dq} 0 {vddq:g}", f"Vtt_{dq} vtt_{dq} 0 {vddq:g}"]
        groups = np.zeros((nibbles, 4), dtype=int)
        groups[EDGE_NIBBLE:, :] = 1
        for bit in range(4):
            times, levels = nrz(groups[:, bit], T0 + TCK / 2, 2 * TCK, vdd)   # as the lane presents its nibbles
            lines += [pwl(f"Vnib_{dq}_{bit}", f"nib_{dq}_{bit}", times, levels),
                      f"Xreg_{dq}_{bit} d_{dq}_{bit} ckd nib_{dq}_{bit} rstb vdd_{dq} 0 sg13g2_dfrbpq_1",
                      f"Cw_d_{dq}_{bit} d_{dq}_{bit} 0 5f"]
            held.append(f"v(d_{dq}_{bit})=0")
        # ser4's data latches and its 2:1 stage's inputs at the zeros' state, which its clocks alone do not set at
        # the operating point: their states there are arbitrary, and a one left in one of them reaches the pin as a
        # glitch at the first clock edges (DQ0 rose to 1.07 V for 0.3 ns at fast); circuits/ser4.sp's node names,
        # checked by the pins' quiet gate in write_figures
        held += [f"v(xser_{dq}.{node})=0" for node in SER4_DATA_NODES]
        ser = {f"D{k}": f"d_{dq}_{k}" for k in range(4)}
        ser |= {"CK": "ck0", "CKB": "ck180", "CKD": "ckd", "CKDB": "ckdb", "Q": f"{dq}_d", "QB": f"{dq}_db",
                "VDD": f"vdd_{dq}", "VSS": "0"}
        stub = "db" if out == "d" else "d"
        lines += [lane.instance(f"ser_{dq}", "ser4", ser), f"Cw_{dq}_{out} {dq}_{out} 0 20f",
                  f"Cw_{dq}_{stub} {dq}_{stub} 0 2f",
                  lane.driver(f"drv_{dq}", f"{dq}_{out}", f"{dq}_pad", f"vdd_{dq}", f"vddq_{dq}", codes.write_legs,
                              codes.write_legs, codes),
                  f"Xpad_{dq} {dq}_pad {dq}_rx vddq_{dq} 0 pad_esd", f"Xch_{dq} {dq}_pad {dq}_dram 0 channel",
                  f"Xdram_{dq} {dq}_dram vtt_{dq} 0 dram_term"]
        held += [f"v({dq}_d)=0", f"v({dq}_db)={vdd:g}"]
    probes = ["v(dq0_dram)", "v(dq0_d)", "v(dq1_dram)", "v(dq1_db)"]
    # the serialisers' latches settle to either state at the operating point; their outputs, data latches and the
    # registers' outputs are held at the zeros' state there, so each pin starts at its DC level and not on the slow
    # tail of a step or a glitch (ngspice releases .ic after the operating point)
    lines += [".ic " + " ".join(held)]
    stop = T0 + TCK / 2 + (4 * EDGE_NIBBLE + WINDOW_UI + 6) * UI
    lines += _set_stop("\n".join(lane.transient(lane.Plan())), stop).splitlines()
    lines += lane.control(folder, "write", probes)
    timing = {"vdd": vdd, "vddq": vddq, "quiet_nibbles": 2}
    return "\n".join(lines) + "\n", probes, timing


def write(folder, codes):
    """The write path's step responses at the DRAM pin and its DC levels (dict)."""
    folder = _folder(folder, "write")
    deck, probes, timing = write_deck(folder, codes)
    _run(folder, "pulse_write", deck)
    wave = measure.read_wrdata(folder / "write.txt", probes)
    return write_figures(wave, timing) | {"pdcal": codes.pdcal, "pucal": codes.pucal, "legs": codes.write_legs}


def _one_crossing(t, v, level, edge, start, what):
    found = measure.crossings(t, v, level, edge)
    found = found[found > start]
    if len(found) != 1:
        raise measure.MeasureError(f"{what}: ser4's output crossed VDD/2 {len(found)} times ({edge}) after the start-up "
                                   "(1 expected: the step)")
    return float(found[0])


def write_figures(wave, timing):
    """The write bench's figures: s_r(t) = v(dq0_dram)(t_r + t) - v0, s_f(t) = v1 - v(dq1_dram)(t_r + t), t_r DQ0's
    rising crossing of VDD/2 at ser4's Q; v0, v1 the two pins at the operating point (module docstring)."""
    t = wave["time"]
    level = timing["vdd"] / 2
    start = T0 + timing["quiet_nibbles"] * 2 * TCK     # ser4's start-up is over by then
    t_r = _one_crossing(t, wave["v(dq0_d)"], level, "rise", start, "write, DQ0")
    t_f = _one_crossing(t, wave["v(dq1_db)"], level, "fall", start, "write, DQ1")
    if abs(t_f - t_r) > 0.25 * UI:
        raise measure.MeasureError(f"write: DQ1 falls {(t_f - t_r) * 1e12:.0f} ps after DQ0 rises at ser4; the two "
                                   "steps must leave with the same bit")
    for edge, dq, node in (("fall", "dq0", "dq0_d"), ("rise", "dq1", "dq1_db")):
        if np.any(measure.crossings(t, wave[f"v({node})"], level, edge) > start):
            raise measure.MeasureError(f"write, {dq.upper()}: ser4's output also {edge}s: the pin does not start at "
                                       "its level and step once")
    v0 = dc_level(t, wave["v(dq0_dram)"], "write: dq0_dram")
    v1 = dc_level(t, wave["v(dq1_dram)"], "write: dq1_dram")
    quiet(t, wave["v(dq0_dram)"], v0, T0 + QUIET_UI * UI, t_r, "write: dq0_dram")
    quiet(t, wave["v(dq1_dram)"], v1, T0 + QUIET_UI * UI, t_r, "write: dq1_dram")
    if t_r + (WINDOW_UI - BEFORE_UI) * UI > t[-1]:
        raise measure.MeasureError("write: the run ends inside the responses' window")
    grid, up = _window(t, wave["v(dq0_dram)"], t_r)
    _, down = _window(t, wave["v(dq1_dram)"], t_r)
    rise, fall = up - v0, v1 - down
    tail = tails(rise, fall, v1 - v0, "write")
    return {"node": "dram pin",
            "reference": "t = 0 at DQ0's rising crossing of VDD/2 at ser4's Q (the pre-driver's input), for both edges",
            **_record(grid, rise, fall, v0, v1, tail), "fall_skew_s": t_f - t_r}


def _folder(folder, name):
    path = pathlib.Path(folder).resolve() / f"pulse_{name}"
    path.mkdir(parents=True, exist_ok=True)
    return path
