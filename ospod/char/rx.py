"""Characterisation of the read samplers for the model: the Vref DAC's staircase and the slicer's offset.

Both run through `ospod.char.run_deck`, so that under sign-off they simulate sign-off's own header and
netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) at the corner in force, and by hand the corner's header
and circuits/. Units are SI (V).

    from ospod.char import rx
    rx.vref(folder)                     -> {"v": [64 values]}
    rx.slicer_offset(folder, range(1, 17)) -> {"offsets_v": [...], "mean_v": ..., "sigma_v": ...}

vref: one vref_dac, its code bits from bench sources at VDD, a DC sweep over codes 0..63 (VREF after
settling: the ladder and tree are static, so DC is VREF's settled value).

slicer_offset: the untrimmed input-referred offset from the kit's mismatch models, the figure that sign-off's row
slicer_offset judges, measured the way sign-off measures it: sign-off's own deck benches/slicer_offset.sp (one
slicer, INN at 0.7 VDDQ, a bracket of -/+ 0.2 V where Q must read 0 and 1, then halvings down to 0.05 mV, a trial
being three 600 MHz decisions from the same operating point) once for each seed N, under the header sign-off writes
for its mismatch sample N (ospod.char.sample_header). At tt, seeds 1..16 give back sign-off's 16 samples
(design note "Model: the budget's slicer offset, from sign-off's own samples": the model stage's earlier run of
four seeds of four slicers a deck drew other mismatch than sign-off's samples, 5.74 against 8.22 mV sigma at tt).
A slicer's offset is the INP - INN at which Q turns from 0 to 1 (positive: INP must lie above INN for a 1). A
slicer without that turn inside the bracket, or a log without its figure, raises SimulationError.
"""

import pathlib
import re

import numpy as np

from .. import spice
from . import ROOT, deck_body, run_deck

CODES = 64
OFFSET_DECK = ROOT / "benches" / "slicer_offset.sp"   # sign-off's bench `slicer` (row slicer_offset)
BRACKET_V = 0.2        # that deck's search starts at INP - INN = -/+ 0.2 V
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ---------------------------------------------------------------- Vref DAC

def vref_body():
    """The deck body: one vref_dac on VDDQ, its code bits from bench sources at VDD set by a swept code
    voltage, a DC sweep over codes 0..63 (each point starts from the last one's solution, about a fifth of
    the CPU time of 64 separate operating points, which each needed gmin stepping; reltol 1e-6 makes the
    two agree to the printed digits), and a line 'code K vref V' for each code."""
    lines = ["* vref_dac alone, VREF unloaded at DC. The code bits are bench sources (the logic's register outputs,",
             "* 0 or VDD), bit b = VDD x (bit b of round(v(code))), from the swept source VCODE; EN at VDD (on)",
             "VDDQ vddq 0 {vddq}",
             "VSS vss 0 0",
             "VCODE code 0 0",
             "VEN ven 0 {vdd}"]
    for b in range(6):
        lines.append(f"BK{b} k{b} 0 V = {{vdd}}*(floor(floor(v(code)+0.5)/{2 ** b}) - 2*floor(floor(v(code)+0.5)/{2 ** (b + 1)}))")
    lines += ["XD k0 k1 k2 k3 k4 k5 ven vref vddq vss vref_dac",
              ".options reltol=1e-6 vntol=1e-8",
              ".control",
              f"dc vcode 0 {CODES - 1} 1",
              "let n = 0",
              f"dowhile n < {CODES}",
              "  let cc = v(code)[n]",
              "  let vv = v(vref)[n]",
              "  echo code $&cc vref $&vv",
              "  let n = n + 1",
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def parse_vref(log):
    """[VREF (V) at codes 0..63] from a log's lines 'code K vref V'. Raises SimulationError when a code is
    missing, repeated or out of range, a 'code' line is garbled, or a value is not finite."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("code"):
            continue
        match = re.fullmatch(rf"code (\d+) vref ({NUMBER})\s*", line)
        if not match:
            raise spice.SimulationError(f"vref: not 'code K vref V': {line!r}")
        code, value = int(match[1]), float(match[2])
        if code in found or not 0 <= code < CODES:
            raise spice.SimulationError(f"vref: code {code} repeated or outside 0..{CODES - 1}")
        if not np.isfinite(value):
            raise spice.SimulationError(f"vref: code {code} gives {value}")
        found[code] = value
    if sorted(found) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(found))
        raise spice.SimulationError(f"vref: {len(missing)} codes missing from the log (first {missing[:5]})")
    return [found[code] for code in range(CODES)]


def vref(folder):
    """VREF (V) at every code 0..63 at the corner in force: {"v": [64 values]}. Runs in folder/vref."""
    log = run_deck(pathlib.Path(folder) / "vref", "vref_dac_codes", vref_body(), cells=["vref_dac"])
    return {"v": parse_vref(log)}


# ---------------------------------------------------------------- slicer offset

OFFSET_LINE = re.compile(rf"offset_mv = ({NUMBER})\s*")


def offset_body():
    """The deck body: sign-off's own bench benches/slicer_offset.sp (one slicer, INN at 0.7 VDDQ, the binary search
    of INP - INN), its include of the slicer's cell dropped as sign-off drops it (ospod.char.deck_body)."""
    return deck_body(OFFSET_DECK)


def parse_offset(log):
    """The offset (V) from a log of benches/slicer_offset.sp: its one 'offset_mv = X' line (mV). Raises
    SimulationError for the deck's 'no 0-to-1 turn' line, no line, two lines, a garbled line or a value that is not
    finite or lies outside the deck's bracket."""
    if "no 0-to-1 turn" in log:
        line = next(line for line in log.splitlines() if "no 0-to-1 turn" in line)
        raise spice.SimulationError(f"slicer_offset: {line.strip()}")
    lines = [line for line in log.splitlines() if line.startswith("offset_mv")]
    if len(lines) != 1:
        raise spice.SimulationError(f"slicer_offset: {len(lines)} 'offset_mv = X' lines in the log; one is needed")
    match = OFFSET_LINE.fullmatch(lines[0])
    if not match:
        raise spice.SimulationError(f"slicer_offset: not 'offset_mv = X': {lines[0]!r}")
    value = float(match[1]) * 1e-3
    if not np.isfinite(value) or abs(value) > BRACKET_V:
        raise spice.SimulationError(f"slicer_offset: {lines[0].strip()} is not an offset inside -/+ {BRACKET_V} V")
    return value


def summary(offsets):
    """{"offsets_v", "mean_v", "sigma_v"} of offsets (V); sigma is the sample standard deviation (n - 1)."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"slicer_offset: needs at least two finite offsets, got {offsets!r}")
    return {"offsets_v": [float(v) for v in values], "mean_v": float(values.mean()), "sigma_v": float(values.std(ddof=1))}


def slicer_offset(folder, seeds):
    """Untrimmed slicer offset at the corner in force, as sign-off's row slicer_offset measures it: sign-off's deck
    (offset_body) once for each seed, one slicer a run, under sign-off's header of that mismatch sample
    (ospod.char.sample_header: the kit's MOS, resistor, capacitor and HBT mismatch sections and `.option seed=N`),
    each in folder/sample_N. With seeds 1..16 at tt these are sign-off's 16 samples of the row, run again.
    Returns all offsets (V) in seed order, their mean and sample sigma (V)."""
    seeds = [int(seed) for seed in seeds]
    if len(seeds) < 2 or len(set(seeds)) != len(seeds):
        raise spice.SimulationError(f"slicer_offset: two or more different seeds are needed, got {seeds}")
    body = offset_body()
    offsets = [parse_offset(run_deck(pathlib.Path(folder) / f"sample_{seed}", "slicer_offset", body, cells=["slicer"],
                                     sample=seed)) for seed in seeds]
    return summary(offsets)
