"""The lane bench: DQS and DQ0, DQ1 as transistors through pads and channel to the DRAM bench model.

    python -m ospod.lane [--corner tt] [--out DIR] [--only write|read]

Two ngspice runs, one a direction, run side by side:
- write: seeded PRBS7 nibbles enter the kit flip-flops (the gearbox's output register) clocked on the
  divided 300 MHz clock, then ser4 (4:2 on 300 MHz, 2:1 on 600 MHz), pod_driver (six legs, 40 ohm),
  pad_esd and the channel to the DRAM end (60 ohm to VDDQ, 1.4 pF). DQS comes from a ser4 fed 1010 on
  the 90-degree clock, into a pod_driver pair. The DRAM's write receiver (a bench model, here in Python)
  samples each DQ pin at every crossing of DQS_T - DQS_C against the bench VrefDQ.
- read: the DRAM bench drives PRBS7 on DQ0, DQ1 and the edge-aligned strobe through 40 ohm, the channel
  and pad_esd into the controller's pull-up legs as 60 ohm ODT. DQS_T/DQS_C go through dqs_rx and
  dqs_dly; two StrongARM slicers per DQ (rise and fall of the delayed strobe) against vref_dac; each
  slicer into a des2 clocked by a clkdiv2 on the opposite strobe phase.
The received bits are compared with those sent after the lane has settled.

Printed figures (name = number; sign-off reads them as lane.NAME): write_errors, read_errors, write_bits,
read_bits, read_eye_height_mv, read_eye_width_ui, write_energy_pj_per_bit, and more for the record.
Under `signoff` the command reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works in $SIGNOFF_DIR; run
by hand it builds the same netlist from circuits/ and the corner's header from the locked limits file.
Any failed simulation or unreadable waveform exits non-zero.
"""

import argparse
import concurrent.futures
import dataclasses
import os
import pathlib
import sys

import numpy as np

from . import measure, prbs, spice

ROOT = spice.ROOT
UI = 1 / 1.2e9                 # 833.3 ps
TCK = 2 * UI                   # the 600 MHz clock's period
T0 = 1.0e-9                    # first CK0 rising edge
LEAVES = ["clkdiv2", "ser4", "pod_predrv", "pod_leg_pd", "pod_leg_pu", "pad_esd",
          "dqs_rx", "dqs_dly", "vref_dac", "slicer", "des2"]
LEVELS_ABOVE = ["circuits/pod_driver.sp"]
BENCH_MODELS = ["bench/channel.sp", "bench/dram.sp"]
SEEDS = {"dq0": 0x7F, "dq1": 0x35}


@dataclasses.dataclass(frozen=True)
class Codes:
    """The fixed codes of this issue (the logic that finds them comes later). How each was chosen is in the README."""

    pdcal: int = 7          # pull-down calibration code, 0..15
    pucal: int = 7          # pull-up calibration code, 0..15
    write_legs: int = 6     # six legs: 40 ohm
    odt_legs: int = 4       # four pull-up legs: 60 ohm ODT on read
    dly: int = 17           # strobe delay code, 0..31
    vref: int = 33          # Vref DAC code, 0..63


CODES = Codes()


@dataclasses.dataclass(frozen=True)
class Plan:
    """How long each direction runs and which bits count."""

    bits: int = 192          # bits launched on each DQ
    settle_bits: int = 24    # bits from the start that are not compared (the lane settles)
    max_lag: int = 48        # the latency searched, in bits: under a PRBS7 period, so the alignment is unique
    energy_periods: int = 1  # whole PRBS7 periods in the energy window

    @property
    def stop(self):
        return T0 + (self.bits + 12) * UI


def corner_table():
    name = spice.corner_name()
    table = spice.corners()[name]
    vdd = float(os.environ.get("SIGNOFF_VDD", table["vdd"]))
    vddq = float(os.environ.get("SIGNOFF_VDDQ", table.get("params", {}).get("vddq", vdd)))
    return name, vdd, vddq


def bits_of(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> bit) & 1 for bit in range(width)]


def ties(code, width, high):
    """A static code's pins, bit 0 first, each tied to the node high (1) or to ground (0), as a register's outputs."""
    return [high if bit else "0" for bit in bits_of(code, width)]


def pwl(name, node, times, levels):
    """A PWL source from (time, level) corners, written a pair a line."""
    pairs = " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, levels))
    return f"{name} {node} 0 PWL({pairs})"


def nrz(bits, t_first, period, high, edge=50e-12, low=0.0):
    """Corner points of an NRZ wave: bit k holds from t_first + k*period (its edge centred there)."""
    times, levels = [0.0], [high * bits[0] + low * (1 - bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            t = t_first + k * period
            times += [t - edge / 2, t + edge / 2]
            levels += [levels[-1], high * bits[k] + low * (1 - bits[k])]
    return times, levels


def clock(name, node, vdd, phase, supply):
    """A bench 600 MHz clock, phase in degrees after CK0: a sine (no breakpoints, so ngspice keeps long steps)
    squared by two kit inverters, the last buffers of the SoC's clock tree, on the strobe and clock slice's
    supply. Its upward crossing of VDD/2 is at T0 + phase/360 * TCK before the buffers' delay."""
    crossing = T0 + phase / 360 * TCK
    theta = (-360.0 * crossing / TCK) % 360.0
    return [f"V{name} {node}_sin 0 SIN({vdd / 2:g} {vdd / 2:g} {1 / TCK:.6e} 0 0 {theta:.4f})",
            f"X{name}_a {node}_b {node}_sin {supply} 0 sg13g2_inv_2",
            f"X{name}_b {node} {node}_b {supply} 0 sg13g2_inv_4",
            f"Cw_{node} {node} 0 10f"]


WRITE_LEAVES = ["clkdiv2", "ser4", "pod_predrv", "pod_leg_pd", "pod_leg_pu", "pad_esd"]


def includes(folder, leaves):
    """The model header and the leaf cells: sign-off's files under signoff, else the project's own
    (the leaves that this direction uses, and the kit's standard cells)."""
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    if not header:
        header = folder / "header.spice"
        header.write_text(spice.header(spice.corner_name()))
    if not cells:
        cells = folder / f"cells_{len(leaves)}.spice"
        cells.write_text("".join(f".include {ROOT}/circuits/{leaf}.sp\n" for leaf in leaves) + f".include {spice.STDCELL}\n")
    lines = [f".include {header}", f".include {cells}"]
    lines += [f".include {ROOT}/{path}" for path in LEVELS_ABOVE + BENCH_MODELS]
    return lines


def driver(name, d, core, vdd_node, vddq_node, pu_legs, pd_legs, codes):
    """A pod_driver instance with its static enables and codes tied to the slice's supply or ground."""
    pins = [d]
    pins += [vdd_node if k < legs else "0" for legs in (pu_legs, pd_legs) for k in range(7)]
    pins += ties(codes.pucal, 4, vdd_node) + ties(codes.pdcal, 4, vdd_node)
    return f"X{name} {' '.join(pins)} {core} {vdd_node} {vddq_node} 0 pod_driver"


def transient(plan):
    return [".options method=gear maxord=2 reltol=1e-3 abstol=1e-12 vntol=1e-6",
            f".tran 5p {plan.stop:.6e} 0 10p"]


def write_deck(folder, plan, codes):
    """The write direction: returns (deck text, {dq: bits launched})."""
    corner, vdd, vddq = corner_table()
    lines = [f"* ospod lane, write, corner {corner}", *includes(folder, WRITE_LEAVES)]
    sent = {}
    # Supplies: one pair for each DQ slice, one for the strobe and clock slice, one termination supply a pin.
    for slice_ in ("dq0", "dq1", "dqs"):
        lines += [f"Vdd_{slice_} vdd_{slice_} 0 {vdd:g}", f"Vddq_{slice_} vddq_{slice_} 0 {vddq:g}"]
    for pin in ("dq0", "dq1", "dqs_t", "dqs_c"):
        lines.append(f"Vtt_{pin} vtt_{pin} 0 {vddq:g}")
    for phase in (0, 90, 180, 270):
        lines += clock(f"ck{phase}", f"ck{phase}", vdd, phase, "vdd_dqs")
    # The strobe slice: a divider on CK90, a ser4 fed 1010 by kit tie cells, a driver pair.
    lines += ["Xdiv_dqs ck90 ck270 ckd90 ckd90b vdd_dqs 0 clkdiv2",
              "Xhi_dqs one vdd_dqs 0 sg13g2_tiehi", "Xlo_dqs zero vdd_dqs 0 sg13g2_tielo",
              "Xser_dqs one zero one zero ck90 ck270 ckd90 ckd90b dqs_d dqs_db vdd_dqs 0 ser4",
              "Cw_dqs_d dqs_d 0 20f", "Cw_dqs_db dqs_db 0 20f",   # estimated: serialiser to the two pre-drivers
              driver("drv_dqs_t", "dqs_d", "dqs_t_core", "vdd_dqs", "vddq_dqs", codes.write_legs, codes.write_legs, codes),
              driver("drv_dqs_c", "dqs_db", "dqs_c_core", "vdd_dqs", "vddq_dqs", codes.write_legs, codes.write_legs, codes)]
    for pin in ("dqs_t", "dqs_c"):
        lines += [f"Xpad_{pin} {pin}_pad {pin}_core vddq_dqs 0 pad_esd", f"Xch_{pin} {pin}_pad {pin}_dram 0 channel",
                  f"Xdram_{pin} {pin}_dram vtt_{pin} 0 dram_term"]
    # The DQ slices: the divider on CK0, the nibble register, ser4, the driver, the pad, channel and DRAM.
    lines += ["Xdiv_dq ck0 ck180 ckd ckdb vdd_dqs 0 clkdiv2",
              "Cw_ckd ckd 0 8f", "Cw_ckdb ckdb 0 8f"]   # estimated: the 300 MHz clock to two serialisers and eight flops
    nibbles = plan.bits // 4
    for dq, seed in SEEDS.items():
        bits = prbs.prbs7(nibbles * 4, seed)
        sent[dq] = bits
        groups = prbs.nibbles(bits)
        for lane_bit in range(4):
            # Nibble m is presented at CK falling edges, so either divider phase captures it cleanly.
            times, levels = nrz(groups[:, lane_bit], T0 + TCK / 2, 2 * TCK, vdd)
            lines.append(pwl(f"Vnib_{dq}_{lane_bit}", f"nib_{dq}_{lane_bit}", times, levels))
            lines.append(f"Xreg_{dq}_{lane_bit} d_{dq}_{lane_bit} ckd nib_{dq}_{lane_bit} vdd_{dq} vdd_{dq} 0 sg13g2_dfrbpq_1")
        lines += [f"Xser_{dq} d_{dq}_0 d_{dq}_1 d_{dq}_2 d_{dq}_3 ck0 ck180 ckd ckdb {dq}_d {dq}_db vdd_{dq} 0 ser4",
                  f"Cw_{dq}_d {dq}_d 0 20f",   # estimated: about 100 um from the serialiser to the pre-driver
                  driver(f"drv_{dq}", f"{dq}_d", f"{dq}_core", f"vdd_{dq}", f"vddq_{dq}", codes.write_legs, codes.write_legs, codes),
                  f"Xpad_{dq} {dq}_pad {dq}_core vddq_{dq} 0 pad_esd", f"Xch_{dq} {dq}_pad {dq}_dram 0 channel",
                  f"Xdram_{dq} {dq}_dram vtt_{dq} 0 dram_term"]
    probes = ["v(dq0_dram)", "v(dq1_dram)", "v(dqs_t_dram)", "v(dqs_c_dram)", "v(dq0_core)", "v(ck0)", "v(ckd)"]
    probes += [f"i(vdd_{s})" for s in ("dq0", "dq1", "dqs")] + [f"i(vddq_{s})" for s in ("dq0", "dq1", "dqs")]
    probes += [f"i(vtt_{p})" for p in ("dq0", "dq1", "dqs_t", "dqs_c")]
    lines += transient(plan)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {folder / 'write.txt'} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", sent, probes


def read_deck(folder, plan, codes):
    """The read direction: returns (deck text, {dq: bits launched by the DRAM})."""
    corner, vdd, vddq = corner_table()
    lines = [f"* ospod lane, read, corner {corner}", *includes(folder, LEAVES)]
    lines += [f"Vdd_rx vdd_rx 0 {vdd:g}", f"Vddq_rx vddq_rx 0 {vddq:g}",
              "Ibias_rx vdd_rx ibias_rx 50u", "Ibias_dly vdd_rx ibias_dly 50u"]   # the bench's bias currents
    sent = {}
    # The DRAM drives: bit k of each DQ from T0 + k*UI, the strobe edge-aligned with the data (rising at even bits).
    strobe = np.arange(plan.bits) % 2 == 0
    for pin, bits in (("dqs_t", strobe.astype(int)), ("dqs_c", 1 - strobe.astype(int)), *((dq, None) for dq in SEEDS)):
        if bits is None:
            bits = sent[pin] = prbs.prbs7(plan.bits, SEEDS[pin])
        times, levels = nrz(bits, T0, UI, vddq, edge=100e-12)
        lines += [pwl(f"Vsrc_{pin}", f"src_{pin}", times, levels), f"Xdram_{pin} {pin}_dram src_{pin} 0 dram_drive",
                  f"Xch_{pin} {pin}_dram {pin}_pad 0 channel", f"Xpad_{pin} {pin}_pad {pin}_core vddq_rx 0 pad_esd",
                  driver(f"odt_{pin}", "vdd_rx", f"{pin}_core", "vdd_rx", "vddq_rx", codes.odt_legs, 0, codes)]
    dly = " ".join(ties(codes.dly, 5, "vdd_rx"))
    vref = " ".join(ties(codes.vref, 6, "vdd_rx"))
    lines += ["Xdqsrx dqs_t_core dqs_c_core ibias_rx dqsr vdd_rx 0 dqs_rx",
              f"Xdqsdly dqsr {dly} dqsd dqsdb ibias_dly vdd_rx 0 dqs_dly",
              f"Xvref {vref} vref vddq_rx 0 vref_dac",
              "Cw_dqsr dqsr 0 5f", "Cw_vref vref 0 20f",            # estimated wire loads: receiver to delay line,
              "Cw_dqsd dqsd 0 20f", "Cw_dqsdb dqsdb 0 20f",          # Vref and strobe to four slicers across two bits
              "Xdiv_r dqsdb dqsd clk300r clk300rb vdd_rx 0 clkdiv2",
              "Xdiv_f dqsd dqsdb clk300f clk300fb vdd_rx 0 clkdiv2"]
    probes = ["v(dq0_core)", "v(dq1_core)", "v(vref)", "v(dqsd)", "v(dqsdb)", "v(clk300r)", "v(clk300f)"]
    for dq in SEEDS:
        for phase, clk in (("r", "dqsd"), ("f", "dqsdb")):
            lines += [f"Xsl_{dq}_{phase} {dq}_core vref {clk} s_{dq}_{phase} sb_{dq}_{phase} vdd_rx 0 slicer",
                      f"Xdes_{dq}_{phase} s_{dq}_{phase} clk300{phase} q0_{dq}_{phase} q1_{dq}_{phase} vdd_rx 0 des2"]
            probes += [f"v(q0_{dq}_{phase})", f"v(q1_{dq}_{phase})"]
    lines += transient(plan)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "run",
              f"wrdata {folder / 'read.txt'} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", sent, probes


def simulate(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    spice.run(path, folder, timeout=3 * 3600)
    return folder / f"{name}.txt"


def compare(launched, got, plan):
    """Errors of the received stream against the launched one. got[j] is compared with launched[j + lag] for the
    lag in 0..plan.max_lag that fits best (measure.align with the roles so set), over the bits both hold."""
    return measure.align(got, launched, max_lag=plan.max_lag)


def write_samples(wave, plan):
    """The DRAM write receiver's sampling times: every crossing of DQS_T - DQS_C at the DRAM after settling."""
    strobe = wave["v(dqs_t_dram)"] - wave["v(dqs_c_dram)"]
    edges = measure.crossings(wave["time"], strobe, 0.0, "both")
    return edges[edges > T0 + plan.settle_bits * UI]


def judge_write(wave, sent, plan, vddq):
    """The DRAM's write receiver: sample each DQ pin at every DQS_T - DQS_C crossing, against VrefDQ = 0.7 VDDQ
    (the middle of the 40 ohm against 60 ohm swing). Also the write eye at the DRAM pin, for the record."""
    t = wave["time"]
    edges = write_samples(wave, plan)
    vref_dq = 0.7 * vddq
    figures, errors, bits, heights, widths = {}, 0, 0, [], []
    for dq, launched in sent.items():
        got = (measure.sample(t, wave[f"v({dq}_dram)"], edges) > vref_dq).astype(int)
        found = compare(launched, got, plan)
        figures[f"write_{dq}_lag"] = found.lag
        errors, bits = errors + found.errors, bits + found.bits
        # Bit found.lag was sampled at edges[0]: its launch lies some UI earlier; let the eye search find it.
        eye = measure.eye(t, wave[f"v({dq}_dram)"], launched, UI, write_launch(edges, found.lag), vref_dq,
                          settle_bits=plan.settle_bits)
        heights.append(eye.height_v)
        widths.append(eye.width_ui)
    figures |= {"write_errors": errors, "write_bits": bits, "write_eye_height_mv": min(heights) * 1e3,
                "write_eye_width_ui": min(widths)}
    return figures


def write_launch(edges, lag):
    """A time two UI before bit 0's sample at the DRAM, given that bit `lag` was sampled at edges[0]."""
    return edges[0] - (lag + 2) * UI


def write_energy(wave, plan):
    """Energy per DQ pin: each DQ slice with its far termination, plus an eighth of the strobe and clock slice
    (DQS serves the byte's eight DQ). Window: whole PRBS7 periods after the settle time. ngspice's i(V) is
    negative where a supply delivers power, so each supply's delivered current is -i(V)."""
    t = wave["time"]
    t0 = T0 + (plan.settle_bits + 8) * UI
    t1 = t0 + plan.energy_periods * prbs.PERIOD * UI
    bits = plan.energy_periods * prbs.PERIOD

    def energy(source, kind):
        return measure.supply_energy(t, np.full_like(t, volts(kind)), -wave[f"i({source})"], t0, t1)

    per_pin = [measure.energy_per_bit({f"vdd_{dq}": energy(f"vdd_{dq}", "vdd"), f"vddq_{dq}": energy(f"vddq_{dq}", "vddq"),
                                       f"vtt_{dq}": energy(f"vtt_{dq}", "vddq")}, bits) for dq in SEEDS]
    shared = {"vdd_dqs": energy("vdd_dqs", "vdd"), "vddq_dqs": energy("vddq_dqs", "vddq"),
              "vtt_dqs_t": energy("vtt_dqs_t", "vddq"), "vtt_dqs_c": energy("vtt_dqs_c", "vddq")}
    strobe = measure.energy_per_bit(shared, bits) / 8
    return {"write_energy_pj_per_bit": (max(per_pin) + strobe) * 1e12,
            "write_energy_dq_pj_per_bit": max(per_pin) * 1e12, "write_energy_strobe_share_pj_per_bit": strobe * 1e12}


def volts(kind):
    _, vdd, vddq = corner_table()
    return vdd if kind == "vdd" else vddq


def strobe_offset(t, strobe, level, centre, start):
    """Mean time (s) from the eye centre to the delayed strobe's edges (both), folded into [-UI/2, UI/2):
    positive when the slicers sample after the centre. centre is an absolute eye-centre time."""
    edges = measure.crossings(t, strobe, level, "both")
    edges = edges[edges > start]
    if len(edges) < 8:
        raise measure.MeasureError(f"strobe offset: only {len(edges)} strobe edges after {start:.3e} s")
    folded = (edges - centre + UI / 2) % UI - UI / 2
    return float(np.mean(folded))


def judge_read(wave, sent, plan):
    """Bits after the des2 outputs, in capture order; and the eye at the slicer input."""
    t = wave["time"]
    start = T0 + plan.settle_bits * UI
    figures, errors, bits = {}, 0, 0
    half = TCK  # half the 300 MHz period: the middle of a des2 output's hold time
    vref = measure.sample(t, wave["v(vref)"], np.array([start, t[-1] - half])).mean()
    level = volts("vdd") / 2
    heights, widths = [], []
    for dq, launched in sent.items():
        captured = []
        for phase in ("r", "f"):
            clk = wave[f"v(clk300{phase})"]
            for q, edge in (("q0", "rise"), ("q1", "fall")):
                when = measure.crossings(t, clk, level, edge)
                when = when[(when > start) & (when + half < t[-1])]
                values = measure.sample(t, wave[f"v({q}_{dq}_{phase})"], when + half) > level
                captured += list(zip(when, values.astype(int)))
        captured.sort()
        got = np.array([value for _, value in captured], dtype=int)
        found = compare(launched, got, plan)
        figures[f"read_{dq}_lag"] = found.lag
        errors, bits = errors + found.errors, bits + found.bits
        eye = measure.eye(t, wave[f"v({dq}_core)"], launched, UI, T0, vref, settle_bits=plan.settle_bits)
        heights.append(eye.height_v)
        widths.append(eye.width_ui)
        figures[f"read_{dq}_eye_centre_ps"] = eye.centre_s * 1e12
        figures[f"read_{dq}_strobe_offset_ps"] = strobe_offset(t, wave["v(dqsd)"], level, T0 + eye.centre_s, start) * 1e12
    figures |= {"read_errors": errors, "read_bits": bits, "read_eye_height_mv": min(heights) * 1e3,
                "read_eye_width_ui": min(widths), "read_vref_mv": vref * 1e3}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER or tt)")
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR or build/lane/CORNER)")
    parser.add_argument("--only", choices=("write", "read"))
    parser.add_argument("--bits", type=int, default=Plan.bits)
    args = parser.parse_args(argv)
    if args.corner:
        os.environ["SIGNOFF_CORNER"] = args.corner
    corner, _, vddq = corner_table()
    folder = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "lane" / corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    plan = Plan(bits=args.bits)
    if plan.bits - plan.settle_bits - 16 < prbs.PERIOD:
        parser.error(f"--bits {plan.bits} leaves less than a PRBS7 period after settling")
    decks = {}
    if args.only != "read":
        decks["write"] = write_deck(folder, plan, CODES)
    if args.only != "write":
        decks["read"] = read_deck(folder, plan, CODES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(simulate, folder, name, deck) for name, (deck, _, _) in decks.items()}
        files = {name: job.result() for name, job in jobs.items()}
    figures = {}
    if "write" in files:
        wave = measure.read_wrdata(files["write"], decks["write"][2])
        figures |= judge_write(wave, decks["write"][1], plan, vddq)
        figures |= write_energy(wave, plan)
    if "read" in files:
        wave = measure.read_wrdata(files["read"], decks["read"][2])
        figures |= judge_read(wave, decks["read"][1], plan)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
