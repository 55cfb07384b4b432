"""Characterisation of the read samplers for the model: the Vref DAC's staircase and the slicer's offset.

Both run through `ospod.char.run_deck`, so that under sign-off they simulate sign-off's own header and
netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) at the corner in force, and by hand the corner's header
and circuits/. Units are SI (V).

    from ospod.char import rx
    rx.vref(folder)                     -> {"v": [64 values]}
    rx.slicer_offset(folder, (1, 2))    -> {"offsets_v": [...], "mean_v": ..., "sigma_v": ...}

vref: one vref_dac, its code bits from bench sources at VDD, a DC sweep over codes 0..63 (VREF after
settling: the ladder and tree are static, so DC is VREF's settled value).

slicer_offset: the untrimmed input-referred offset from the kit's mismatch models, a short run with fixed
seeds. For each seed, one deck holds PER_SEED slicers, each with its own INP source against a shared INN
at 0.7 VDDQ; the corner header's low-voltage MOS section is swapped for its _mismatch section and the
seed fixed (ospod.char.header_text). All slicers are searched at once, as in sign-off's bench
benches/slicer_offset.sp: a bracket of -/+ BRACKET_V where Q must read 0 and 1, then TRIALS halvings
(a trial: three 600 MHz decisions from the same operating point, Q after the third). A slicer's offset
is the middle of its last bracket, the INP - INN at which Q turns from 0 to 1 (positive: INP must lie
above INN for a 1). Any slicer without that turn inside the bracket, or a log without every slicer's
line, raises SimulationError.
"""

import pathlib
import re

import numpy as np

from .. import spice
from . import run_deck

CODES = 64
PER_SEED = 4           # slicers in one deck (one mismatch seed)
BRACKET_V = 0.2        # the search starts at INP - INN = -/+ 0.2 V
TRIALS = 13            # 0.4 V / 2**13 = 0.05 mV last bracket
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
    log = run_deck(pathlib.Path(folder) / "vref", "vref_dac_codes", vref_body(), cells=["vref_dac"], timeout=600)
    return {"v": parse_vref(log)}


# ---------------------------------------------------------------- slicer offset

def offset_body(count=PER_SEED, bracket=BRACKET_V, trials=TRIALS):
    """The deck body: `count` slicers, each its own binary search of INP - INN; prints
    'slicer_offset_K = V' for each slicer whose Q turns inside the bracket, and 'slicer K: no turn ...'
    for one that does not."""
    lines = ["* slicers with the kit's mismatch (the header's _mismatch section and seed), INN at 0.7 VDDQ",
             ".param tper=1.666667n vcm={0.7*vddq}",
             "VDD vdd 0 {vdd}",
             "VSS vss 0 0",
             "VINN inn 0 {vcm}",
             "VCLK clk 0 PULSE(0 {vdd} 0.5n 30p 30p {tper/2-30p} {tper})"]
    for k in range(count):
        lines += [f"VINP{k} inp{k} 0 {{vcm}}",
                  f"XS{k} inp{k} inn clk q{k} qb{k} vdd vss slicer",
                  f"CQ{k} q{k} 0 5f",
                  f"CQB{k} qb{k} 0 5f"]
    lines += [".csparam vcmc={vcm}", ".csparam vth={vdd/2}", ".csparam tend={0.5n+2.5*tper}",
              ".control",
              "* the search's state is in the constant plot (each trial's plot is destroyed before the update);",
              "* each trial's decisions are carried across as shell variables"]
    for k in range(count):
        lines += [f"let lo{k} = {-bracket}", f"let hi{k} = {bracket}", f"let bad{k} = 0"]

    def trial(at):
        out = []
        for k in range(count):
            out += [f"let vp = vcmc + {at.format(k=k)}", f"alter vinp{k} dc = $&vp"]
        out.append("tran 5p $&tend")
        for k in range(count):
            out += [f"if v(q{k})[length(v(q{k})) - 1] > vth", f"  set d{k} = 1", "else", f"  set d{k} = 0", "end"]
        out.append("destroy all")
        return out

    lines += trial("lo{k}")
    for k in range(count):
        lines += [f"if $d{k} > 0.5", f"  let bad{k} = 1", "end"]
    lines += trial("hi{k}")
    for k in range(count):
        lines += [f"if $d{k} < 0.5", f"  let bad{k} = bad{k} + 2", "end"]
    lines += ["let trial = 0", f"dowhile trial < {trials}"]
    lines += ["  " + line for line in trial("(lo{k} + hi{k})/2")]
    for k in range(count):
        lines += [f"  if $d{k} > 0.5", f"    let hi{k} = (lo{k} + hi{k})/2", "  else",
                  f"    let lo{k} = (lo{k} + hi{k})/2", "  end"]
    lines += ["  let trial = trial + 1", "end"]
    for k in range(count):
        lines += [f"if bad{k} > 0",
                  f"  echo slicer {k}: no turn of Q inside -/+ {bracket} V (code $&bad{k})",
                  "else",
                  f"  let off = (lo{k} + hi{k})/2",
                  f"  echo slicer_offset_{k} = $&off",
                  "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_offsets(log, count=PER_SEED):
    """[offset (V) of slicers 0..count-1] from a log's 'slicer_offset_K = V' lines. Raises SimulationError
    for a slicer with no turn, a missing, repeated or garbled line, or a value that is not finite."""
    found = {}
    for line in log.splitlines():
        if line.startswith("slicer ") and "no turn" in line:
            raise spice.SimulationError(f"slicer_offset: {line.strip()}")
        if not line.startswith("slicer_offset_"):
            continue
        match = re.fullmatch(rf"slicer_offset_(\d+) = ({NUMBER})\s*", line)
        if not match:
            raise spice.SimulationError(f"slicer_offset: not 'slicer_offset_K = V': {line!r}")
        k, value = int(match[1]), float(match[2])
        if k in found or not 0 <= k < count:
            raise spice.SimulationError(f"slicer_offset: slicer {k} repeated or outside 0..{count - 1}")
        if not np.isfinite(value) or abs(value) > BRACKET_V:
            raise spice.SimulationError(f"slicer_offset: slicer {k} gives {value} V")
        found[k] = value
    if sorted(found) != list(range(count)):
        raise spice.SimulationError(f"slicer_offset: {count - len(found)} of {count} slicers missing from the log")
    return [found[k] for k in range(count)]


def summary(offsets):
    """{"offsets_v", "mean_v", "sigma_v"} of offsets (V); sigma is the sample standard deviation (n - 1)."""
    values = np.asarray(offsets, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"slicer_offset: needs at least two finite offsets, got {offsets!r}")
    return {"offsets_v": [float(v) for v in values], "mean_v": float(values.mean()), "sigma_v": float(values.std(ddof=1))}


def slicer_offset(folder, seeds=(1, 2), per_seed=PER_SEED):
    """Untrimmed slicer offset from a short fixed-seed mismatch run at the corner in force: one deck of
    per_seed slicers for each seed (in folder/slicer_seedN), all offsets (V) in seed order, their mean and
    sample sigma (V)."""
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise spice.SimulationError("slicer_offset: no seeds")
    offsets = []
    body = offset_body(per_seed)
    for seed in seeds:
        log = run_deck(pathlib.Path(folder) / f"slicer_seed{seed}", "slicer_offset", body, cells=["slicer"],
                       mismatch_seed=seed, timeout=600)
        offsets += parse_offsets(log, per_seed)
    return summary(offsets)
