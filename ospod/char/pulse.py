"""Single-bit pulse responses of the read and write paths, and the strobe path's insertion delay.

Two short transistor benches, each one ngspice transient in its own run folder:

read(folder, codes)
    The lane's own read deck (ospod.lane.read_deck: DRAM bench, channel, pad_esd, the pull-up legs as ODT
    at codes.odt_legs / codes.pucal, dqs_rx, dqs_dly, vref_dac at codes.vref, two slicers and two des2 per
    DQ on DQ0 and DQ1, the two clkdiv2, and every wire load), at delay code 0, with only the DRAM's four
    sources replaced and a shorter run (27 UI). So the slicer input and the slicer clocks carry exactly
    the loads they carry in the lane. DQ0 sends a lone 1 at bit 6 among zeros, then five ones from bit 20;
    DQ1 sends only zeros. The pulse response at the slicer input is

        p(t) = v(dq0_core)(t_L + t) - v(dq1_core)(t_L + t)                     (V), t from -1 to +13 UI

    t_L the DRAM's launch of the lone bit (the 50 % point of its source's edge): the same loads and the
    same slicer kickback sit on both nodes, so the difference keeps the data's response alone. The zero
    level v0 is the mean of v(dq1_core) over the window; v1 is v(dq0_core) at the sampling point of the
    run's last one (after five UI of ones, for the record); linearity_error_v is the largest difference
    between the node over the run's last two UI and its superposition from p (the model's premise).
    The strobe starts after a static preamble (DQS_T low, DQS_C high, bits 0..3), so its i-th rising edge
    at the DRAM is matched with the i-th rising crossing of VDD/2 of the delayed strobe dqsd (the clock of
    the even-bit slicers), and its i-th falling edge with the i-th rising crossing of dqsdb (the odd-bit
    slicers' clock); strobe_rise_s and strobe_fall_s are the means of those delays after the first four
    edges, on the same reference as p(t) (the DRAM launches the strobe edge-aligned with the data).

write(folder, codes)
    One DQ slice of the lane's write path, built with the lane's helpers and estimates: the bench clocks
    (sines squared by kit inverters), clkdiv2, the kit flip-flops on the divided clock (the gearbox's
    output register), ser4 (4:2 on 300 MHz, 2:1 on 600 MHz), pod_driver (codes.write_legs legs at
    codes.pdcal / codes.pucal), pad_esd, the channel and the DRAM end (60 ohm to VDDQ, 1.4 pF); the strobe
    slice and the second DQ are left out (they load nothing on this path). A lone 1 among zeros, then
    four ones (the one level, for the record). p(t) = v(dq0_dram)(t_r + t) - v0, t_r the lone bit's rising crossing of VDD/2 at ser4's Q
    (the pre-driver's input), which is this pulse's time reference; v0 the pin's level over the UI before.

Each returns {"t0_s", "dt_s", "p_v", "v0_v", "v1_v", ...} in SI units (see ospod.model). Any failed
simulation, a pulse that does not settle within its window, a lane deck whose source lines are not where
this bench expects them, or a strobe whose edges cannot be matched raises spice.SimulationError or
measure.MeasureError.
"""

import dataclasses
import pathlib

import numpy as np

from .. import lane, measure, spice
from ..lane import UI, TCK, T0, nrz, pwl, corner_table

DT = 5e-12               # the pulse grid (s)
BEFORE_UI = 1            # the window starts 1 UI before the launch
WINDOW_UI = 14           # and spans 14 UI
SETTLED = 0.03           # the pulse's last UI must stay within 3 % of its peak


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
    spice.run(path, folder, timeout=3600)


def _window(t, v, t_launch):
    grid = -BEFORE_UI * UI + DT * np.arange(int(round(WINDOW_UI * UI / DT)) + 1)
    return grid, measure.sample(t, v, t_launch + grid)


def _settled(p, what):
    peak = float(np.max(p))
    if not peak > 0:
        raise measure.MeasureError(f"{what}: the lone 1 gives no positive pulse (peak {peak!r} V)")
    tail = p[-int(round(UI / DT)):]
    if np.max(np.abs(tail)) > SETTLED * peak:
        raise measure.MeasureError(f"{what}: the pulse has not settled in its {WINDOW_UI} UI window "
                                   f"(last UI reaches {np.max(np.abs(tail)) * 1e3:.1f} mV of a {peak * 1e3:.1f} mV peak)")
    return peak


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


def read_deck(folder, codes):
    """The read pulse bench: the lane's read deck (ospod.lane.read_deck, its blocks, loads and ODT) at delay
    code 0, with the DRAM's sources replaced by the pulse's stimulus and a shorter run. Returns
    (deck, probes, timing)."""
    _, vdd, vddq = corner_table()
    pre = 4                    # strobe preamble: bits 0..3 static (DQS_T low, DQS_C high)
    lone = 6                   # the lone 1 (even: launched with a rising DQS_T)
    ones = lone + WINDOW_UI    # a run of ones, after the pulse's window, for the linearity check
    run = 5
    total = 28
    plan = lane.Plan(bits=total, settle_bits=0)
    deck, _, probes = lane.read_deck(folder, plan, dataclasses.replace(codes, dly=0))
    strobe = np.array([0] * pre + [1 - (k % 2) for k in range(total - pre)])
    dq0 = np.zeros(total, dtype=int)
    dq0[lone] = 1
    dq0[ones:ones + run] = 1
    dq1 = np.zeros(total, dtype=int)
    sources = []
    for pin, bits in (("dqs_t", strobe), ("dqs_c", 1 - strobe), ("dq0", dq0), ("dq1", dq1)):
        times, levels = nrz(bits, T0, UI, vddq, edge=100e-12)
        sources.append(pwl(f"Vsrc_{pin}", f"src_{pin}", times, levels))
    deck = _set_stop(_replace(deck, "Vsrc_", sources), T0 + (ones + run + 2) * UI)
    timing = {"pre": pre, "lone": lone, "ones": ones, "run": run, "total": total, "vdd": vdd}
    return deck, probes, timing


def read(folder, codes):
    """The read path's pulse response at the slicer input and the strobe insertion at delay code 0 (dict)."""
    folder = _folder(folder, "read")
    deck, probes, timing = read_deck(folder, codes)
    _run(folder, "pulse_read", deck)
    wave = measure.read_wrdata(folder / "read.txt", probes)
    return read_figures(wave, timing)


def linearity(t, v, v0, grid, p, t_lone, t_ones, run):
    """The largest difference (V) between the node during the run of ones and its superposition from the
    pulse, v0 + p(t - t_lone) + sum_j p(t - t_ones - j UI), at the sampling points (the pulse's peak, t_p
    after launch) of the run's bits from the third to the last, each -/+ 0.1 UI."""
    t_peak = grid[np.argmax(p)]
    times = np.concatenate([t_ones + j * UI + t_peak + np.linspace(-0.1, 0.1, 9) * UI for j in range(2, run)])
    predicted = v0 + np.interp(times - t_lone, grid, p, left=0, right=0)
    predicted += sum(np.interp(times - t_ones - j * UI, grid, p, left=0, right=0) for j in range(run))
    return float(np.max(np.abs(measure.sample(t, v, times) - predicted)))


def read_figures(wave, timing):
    """The read bench's figures from its waveforms (see the module docstring)."""
    t = wave["time"]
    t_lone = T0 + timing["lone"] * UI
    t_ones = T0 + timing["ones"] * UI
    grid, v_one = _window(t, wave["v(dq0_core)"], t_lone)
    _, v_zero = _window(t, wave["v(dq1_core)"], t_lone)
    p = v_one - v_zero
    peak = _settled(p, "read pulse")
    v0 = float(np.mean(v_zero))
    v1 = float(measure.sample(t, wave["v(dq0_core)"], t_ones + (timing["run"] - 1) * UI + grid[np.argmax(p)]))
    level = timing["vdd"] / 2
    launches = T0 + UI * np.arange(timing["pre"], timing["total"])
    rise = measure.crossings(t, wave["v(dqsd)"], level, "rise")
    fall = measure.crossings(t, wave["v(dqsdb)"], level, "rise")
    strobe_rise, spread_rise = matched_delays(rise, launches[0::2], "read strobe (dqsd)")
    strobe_fall, spread_fall = matched_delays(fall, launches[1::2], "read strobe (dqsdb)")
    return {"node": "dq_core", "reference": "t = 0 at the DRAM's launch of the lone bit (its source's 50 % point)",
            "t0_s": float(grid[0]), "dt_s": DT, "p_v": [round(float(x), 7) for x in p], "v0_v": v0, "v1_v": v1,
            "v1_after_ui": timing["run"], "peak_v": peak,
            "linearity_error_v": linearity(t, wave["v(dq0_core)"], v0, grid, p, t_lone, t_ones, timing["run"]),
            "strobe_rise_s": strobe_rise, "strobe_fall_s": strobe_fall, "strobe_code": 0,
            "strobe_spread_s": max(spread_rise, spread_fall)}


def write_deck(folder, codes):
    """The write pulse bench: one DQ slice of the lane's write deck (ospod.lane: its clocks, divider, nibble
    register, ser4, pod_driver, pad_esd, channel and DRAM end, built from the lane's own helpers), without the
    strobe slice and the second DQ. Returns (deck, probes, timing)."""
    _, vdd, vddq = corner_table()
    nibbles, lone_nib, ones_nib = 10, 3, 7
    lines = [f"* ospod write pulse bench, corner {spice.corner_name()}", *lane.includes(folder, lane.WRITE_LEAVES),
             "* bench (not IP): supplies, the DRAM's termination supply, the clocks' sines, the nibble sources",
             f"Vdd_dq0 vdd_dq0 0 {vdd:g}", f"Vddq_dq0 vddq_dq0 0 {vddq:g}", f"Vdd_clk vdd_clk 0 {vdd:g}",
             f"Vtt_dq0 vtt_dq0 0 {vddq:g}",
             # the register held in reset for the first clock, so that the operating point (the bits "before"
             # t = 0) is all zeros and the pin starts at its zero level, not at the tail of a step
             pwl("Vrstb", "rstb", [0, T0 + TCK, T0 + TCK + 50e-12], [0, 0, vdd])]
    for phase in (0, 180):
        lines += lane.clock(f"ck{phase}", f"ck{phase}", vdd, phase, "vdd_clk")
    lines += [lane.instance("div_dq", "clkdiv2", {"CK": "ck0", "CKB": "ck180", "Q": "ckd", "QB": "ckdb",
                                                   "VDD": "vdd_clk", "VSS": "0"}),
              "Cw_ckd ckd 0 8f", "Cw_ckdb ckdb 0 8f"]       # the lane's estimates
    groups = np.zeros((nibbles, 4), dtype=int)
    groups[lone_nib, 0] = 1
    groups[ones_nib, :] = 1
    for bit in range(4):
        times, levels = nrz(groups[:, bit], T0 + TCK / 2, 2 * TCK, vdd)   # as the lane presents its nibbles
        lines += [pwl(f"Vnib_dq0_{bit}", f"nib_dq0_{bit}", times, levels),
                  f"Xreg_dq0_{bit} d_dq0_{bit} ckd nib_dq0_{bit} rstb vdd_dq0 0 sg13g2_dfrbpq_1",
                  f"Cw_d_dq0_{bit} d_dq0_{bit} 0 5f"]
    ser = {f"D{k}": f"d_dq0_{k}" for k in range(4)}
    ser |= {"CK": "ck0", "CKB": "ck180", "CKD": "ckd", "CKDB": "ckdb", "Q": "dq0_d", "QB": "dq0_db", "VDD": "vdd_dq0", "VSS": "0"}
    lines += [lane.instance("ser_dq0", "ser4", ser), "Cw_dq0_d dq0_d 0 20f", "Cw_dq0_db dq0_db 0 2f",
              lane.driver("drv_dq0", "dq0_d", "dq0_core", "vdd_dq0", "vddq_dq0", codes.write_legs, codes.write_legs, codes),
              "Xpad_dq0 dq0_pad dq0_core vddq_dq0 0 pad_esd", "Xch_dq0 dq0_pad dq0_dram 0 channel",
              "Xdram_dq0 dq0_dram vtt_dq0 0 dram_term"]
    probes = ["v(dq0_dram)", "v(dq0_d)"]
    # the serialiser's latches settle to either state at the operating point; its output is held at zero there, so the
    # pin starts at its zero level and not on the slow tail of a step from ones (ngspice releases .ic after the op)
    lines += [".ic v(dq0_d)=0"]
    # the lane's integration (ospod.lane.transient), its run cut to 43 UI
    lines += _set_stop("\n".join(lane.transient(lane.Plan())), T0 + 43 * UI).splitlines()
    lines += lane.control(folder, "write", probes)
    timing = {"vdd": vdd, "vddq": vddq, "quiet_nibbles": 2}
    return "\n".join(lines) + "\n", probes, timing


def write(folder, codes):
    """The write path's pulse response at the DRAM pin (dict)."""
    folder = _folder(folder, "write")
    deck, probes, timing = write_deck(folder, codes)
    _run(folder, "pulse_write", deck)
    wave = measure.read_wrdata(folder / "write.txt", probes)
    return write_figures(wave, timing)


def write_figures(wave, timing):
    """The write bench's figures: p(t) = v(dq0_dram)(t_r + t) - v0, t_r the lone bit's rising crossing of VDD/2
    at ser4's Q; v0 the pin's mean over the UI before the lone bit's response can reach it (t < t_r)."""
    t = wave["time"]
    level = timing["vdd"] / 2
    start = T0 + timing["quiet_nibbles"] * 2 * TCK     # ser4's start-up is over by then
    rises = measure.crossings(t, wave["v(dq0_d)"], level, "rise")
    falls = measure.crossings(t, wave["v(dq0_d)"], level, "fall")
    rises, falls = rises[rises > start], falls[falls > start]
    if len(rises) != 2 or len(falls) != 2:
        raise measure.MeasureError(f"write pulse: ser4's output rose {len(rises)} and fell {len(falls)} times "
                                   "(2 expected: the lone 1 and the run)")
    width = falls[0] - rises[0]
    if abs(width - UI) > 0.15 * UI:
        raise measure.MeasureError(f"write pulse: the lone bit at ser4's output lasts {width * 1e12:.0f} ps, not a UI")
    v0 = float(np.mean(measure.sample(t, wave["v(dq0_dram)"], np.linspace(rises[0] - UI, rises[0], 41))))
    grid, v = _window(t, wave["v(dq0_dram)"], rises[0])
    p = v - v0
    peak = _settled(p, "write pulse")
    if rises[1] - rises[0] < (WINDOW_UI - BEFORE_UI) * UI:
        raise measure.MeasureError("write pulse: the run of ones starts inside the pulse's window")
    v1 = float(measure.sample(t, wave["v(dq0_dram)"], falls[1] - UI + grid[np.argmax(p)]))
    return {"node": "dram pin", "reference": "t = 0 at the lone bit's rising crossing of VDD/2 at ser4's Q (the pre-driver's input)",
            "t0_s": float(grid[0]), "dt_s": DT, "p_v": [round(float(x), 7) for x in p], "v0_v": v0,
            "v1_v": v1, "v1_after_ui": int(round((falls[1] - rises[1]) / UI)), "peak_v": peak}


def _folder(folder, name):
    path = pathlib.Path(folder).resolve() / f"pulse_{name}"
    path.mkdir(parents=True, exist_ok=True)
    return path
