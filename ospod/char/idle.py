"""Idle and its exit on transistors, for the model: what idle leaves on, and how fast the Vref DAC comes back.

One deck at the corner in force (through `ospod.char.run_deck`: under sign-off its header and netlist) holds
the byte's blocks that draw static current on the receive side, at the codes the logic trained:

    vref_dac    at the trained Vref code, VREF loaded by a byte's sixteen slicer inputs (16 x 45 fF, by
                estimate as in benches/vref_tt.sp) and 100 fF of route: 0.82 pF besides its own decoupling
    dqs_rx      both strobe pins at VDDQ (the ODT legs hold them there while the DRAM drives nothing)
    dqs_dly     its input low, at the trained delay code
    zq_replica  no calibration running (PHASE 0, SWAP 0, EN low) with the calibrated codes kept on PDCAL and
                PUCAL (as the logic's registers hold them); one CLK pulse at T_CLK_S, so that its comparator's
                latch holds a state, as the last calibration left it; the board's 240 ohm from the ZQ pin to
                VDDQ, the pin's pad_esd in front of the replica
    bias        the bench's two 50 uA currents into IBIAS (dqs_rx and dqs_dly), drawn from VDD

Idle is the state the logic gives these pins (ospod_ctrl: IDLE): vref_dac EN, dqs_rx EN and zq_replica EN
low. The transient starts from idle's operating point; at T_EXIT_S the exit's enables rise (vref_dac EN at
the logic's vref_en, dqs_rx EN with it: the gate opens later in the logic, which moves nothing here) and it
runs to T_END_S. The deck prints

    idle_vdd_a, idle_vddq_a     the supplies' currents in idle (A, drawn: positive), averaged from
                                T_IDLE_FROM_S to 1 ns before T_EXIT_S (after the ZQ comparator's one clock)
    on_vdd_a, on_vddq_a         the same once on, averaged over the last 50 ns
and writes VREF against time (vref_wake.txt). `measure(folder, vref_code, dly_code)` returns

    {"t_s": [...], "vref_v": [...] (from T_EXIT_S: t = 0 is the enable's rise), "idle_w", "on_w",
     "idle_vdd_a", "idle_vddq_a", "on_vdd_a", "on_vddq_a", "vdd", "vddq"}

The model (Model.idle_exit_word_clocks) turns the waveform into the exit's count of word clocks. Not in the
deck: the drivers' and pre-drivers' leakage with ODT on (the DQ sit at VDDQ: no current through the legs),
the logic and the clocks (the SoC's, running in idle; the logic needs clk75 to see the exit). Until
2026-12-20 the deck tied every ZQ code to 0: with zq_replica's calibration FETs then taking the code directly,
that hid the 2.9 mA that the kept codes drew through the replica outside a calibration (design note
"zq: the replica drew current outside calibration through its kept codes").
A missing line, a waveform that does not start at the enable or a current that is not a number raises
SimulationError.
"""

import pathlib

import numpy as np

from .. import spice
from . import run_deck

CELLS = ["vref_dac", "dqs_rx", "dqs_dly", "zq_replica", "zq_cmp", "pod_leg_pd", "pod_leg_pu", "pad_esd"]
T_CLK_S = 2e-9            # the ZQ comparator's one clock (3 ns high), so that its latch holds a state
T_IDLE_FROM_S = 8e-9      # idle's currents averaged from here (after that clock) to 1 ns before the exit
T_EXIT_S = 20e-9          # the enables rise here (after 20 ns of idle from its operating point)
T_END_S = 820e-9          # 800 ns after the exit: 60 word clocks, past the 32 the specification allows
MAX_STEP_S = 0.5e-9
C_VREF_F = 16 * 45e-15 + 100e-15
BIAS_A = 50e-6
FIGURES = ("idle_vdd_a", "idle_vddq_a", "on_vdd_a", "on_vddq_a")


def code_pins(code, width, prefix):
    """Sources for a static code from the logic's register (0 or VDD), bit 0 first: (lines, node names)."""
    if not 0 <= int(code) < 2 ** width:
        raise ValueError(f"{prefix} code {code} does not fit {width} bits")
    nodes = [f"{prefix.lower()}{b}" for b in range(width)]
    lines = [f"V{prefix}{b} {node} 0 {{vdd * {(int(code) >> b) & 1}}}" for b, node in enumerate(nodes)]
    return lines, nodes


def body(vref_code, dly_code, dly_width, pdcal, pucal):
    """The deck body (no title, no includes) for the trained and calibrated codes."""
    vlines, vnodes = code_pins(vref_code, 6, "VC")
    dlines, dnodes = code_pins(dly_code, dly_width, "DC")
    plines, pnodes = code_pins(pdcal, 4, "PD")
    ulines, unodes = code_pins(pucal, 4, "PU")
    t_on = T_EXIT_S
    lines = ["* idle and exit: the receive side's static blocks at the trained codes (ospod.char.idle)",
             "VVDD vdd 0 {vdd}", "VVDDQ vddq 0 {vddq}",
             *vlines, *dlines, *plines, *ulines,
             f"VEN en 0 PWL(0 0 {t_on:.4e} 0 {t_on + 100e-12:.4e} {{vdd}})",
             "VZERO lo 0 0",
             # vref_dac: the byte's sixteen slicer inputs and their route
             f"XVREF {' '.join(vnodes)} en vref vddq 0 vref_dac",
             f"CLVREF vref 0 {C_VREF_F:.4e}",
             # dqs_rx: both pins at VDDQ (ODT), its bias from the bench, the strobe gate GATE closed (the logic's
             # idle), DQSU into the gate-training sampler's D (about 5 fF)
             f"IBRX vdd ibias_rx {BIAS_A:.4e}",
             "XRX vddq vddq ibias_rx en lo dqsr dqsu vdd 0 dqs_rx",
             "CDQSU dqsu 0 5f",
             # dqs_dly: the input low (the receiver's output with the gate closed), its bias from the bench
             f"IBDLY vdd ibias_dly {BIAS_A:.4e}",
             f"XDLY lo {' '.join(dnodes)} dqsd dqsdb ibias_dly vdd 0 dqs_dly",
             # zq_replica: no calibration (PHASE 0, SWAP 0, EN low), the calibrated codes kept, the board's 240 ohm
             # to VDDQ on the ZQ pin and its pad; its comparator clocked once at the start, as the last calibration
             # left it (a DC operating point can put its latch at its metastable point, both outputs at VDD/2,
             # with a crowbar current that no real latch holds)
             "RZQ zq vddq 240",
             "XZQPAD zq zqrx vddq 0 pad_esd",   # its receivers' branch unconnected, as on the chip
             f"VZQCLK zqclk 0 PWL(0 0 {T_CLK_S:.4e} 0 {T_CLK_S + 100e-12:.4e} {{vdd}} {T_CLK_S + 3e-9:.4e} {{vdd}} "
             f"{T_CLK_S + 3.1e-9:.4e} 0)",
             f"XZQ zq zm {' '.join(unodes)} {' '.join(pnodes)} lo lo lo zqclk zqcmp vdd vddq 0 zq_replica",
             spice.KLU, ".control",
             f"tran 0.1n {T_END_S:.4e} 0 {MAX_STEP_S:.4e}",
             f"meas tran idle_vdd_a avg i(vvdd) from={T_IDLE_FROM_S:.4e} to={T_EXIT_S - 1e-9:.4e}",
             f"meas tran idle_vddq_a avg i(vvddq) from={T_IDLE_FROM_S:.4e} to={T_EXIT_S - 1e-9:.4e}",
             f"meas tran on_vdd_a avg i(vvdd) from={T_END_S - 50e-9:.4e} to={T_END_S:.4e}",
             f"meas tran on_vddq_a avg i(vvddq) from={T_END_S - 50e-9:.4e} to={T_END_S:.4e}",
             *(f"print {name}" for name in FIGURES),
             "set wr_singlescale",
             "wrdata vref_wake.txt v(vref)",
             ".endc"]
    return "\n".join(lines) + "\n"


def parse(log, wave_text, vdd, vddq):
    """The figures from the deck's log and its VREF file (see the module's docstring)."""
    found = spice.values(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"idle deck: no {', '.join(missing)} in the log")
    # ngspice gives a source's current flowing into its + node: a supply that delivers reads negative
    currents = {name: -found[name] for name in FIGURES}
    try:
        data = np.loadtxt(wave_text.splitlines(), ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"idle deck: VREF file unreadable ({error})") from None
    if data.shape[1] < 2 or len(data) < 10:
        raise spice.SimulationError(f"idle deck: VREF file has {data.shape} values")
    t, v = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
        raise spice.SimulationError("idle deck: VREF file has non-finite values or times out of order")
    if t[0] > T_EXIT_S or t[-1] < T_END_S * (1 - 1e-6):
        raise spice.SimulationError(f"idle deck: VREF from {t[0]:.3e} to {t[-1]:.3e} s, "
                                    f"not over {T_EXIT_S:.1e}..{T_END_S:.1e} s")
    keep = t >= T_EXIT_S
    out = {"t_s": (t[keep] - T_EXIT_S).tolist(), "vref_v": v[keep].tolist(),
           "idle_w": vdd * currents["idle_vdd_a"] + vddq * currents["idle_vddq_a"],
           "on_w": vdd * currents["on_vdd_a"] + vddq * currents["on_vddq_a"], "vdd": vdd, "vddq": vddq}
    return out | currents


def measure(folder, vref_code, dly_code, dly_width, pdcal, pucal):
    """Run the idle deck at the corner in force in folder at the trained and calibrated codes; return its figures."""
    folder = pathlib.Path(folder)
    corner = spice.corners()[spice.corner_name()]
    log = run_deck(folder, "idle", body(vref_code, dly_code, dly_width, pdcal, pucal), cells=CELLS)
    wave = folder.resolve() / "vref_wake.txt"
    if not wave.exists():
        raise spice.SimulationError(f"idle deck: {wave} was not written")
    return parse(log, wave.read_text(), float(corner["vdd"]), float(corner["params"]["vddq"]))
