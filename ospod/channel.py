"""The channel: a bench model (not IP) of a 40 ohm board trace with its package.

The specification (the channel paragraph of its description) asks for an RLGC model of a 40 ohm
board trace with its package, with 3 dB of loss at 600 MHz and 200 fF of pad and ESD capacitance
at each end. This is the project's own model; no channel file of any standard is used and no
compliance with a standard is claimed.

Physical definition (the "equations"), NEAR to FAR:

    200 fF (pad and ESD) | package line | board line | 200 fF (pad and ESD)

Each line has a characteristic impedance Z0, a length ell and a delay per length tpd, both taken
at f0 = 600 MHz (where the specification puts the loss), so that

    L' = Z0 * tpd,   C' = tpd / Z0                                 (at f0)
    Rs' = r0 * 2*pi*sqrt(f0) * L'                                  (skin resistance at f0 = r0 * 2*pi*f0*L')
    Z'(f) = Rdc' + Rs'*sqrt(f)*(1 + j) + j*2*pi*f*(1 - r0)*L'      (R(f) = Rdc' + Rs'*sqrt(f), skin)
    Y'(f) = G'(f) + j*2*pi*f*C',   G'(f) = 2*pi*f*C'*tan(delta)    (dielectric)
    gamma = sqrt(Z' Y'),  Zc = sqrt(Z'/Y'),  ABCD = [[cosh, Zc sinh], [sinh/Zc, cosh]] of gamma*ell

The skin term carries its equal reactance (the internal inductance), which is how a skin resistance
behaves causally and what an R-L ladder realises; at f0 that reactance is r0 * 2*pi*f0*L', so the
external inductance is (1 - r0)*L' and the line's inductance at f0 is L'. Rdc' comes from the copper
cross section (rho / (width * thickness)) and tan(delta) is a laminate value. The one number r0,
the same in both lines (the skin loss is spread in proportion to delay), is solved so that the whole
channel, pad capacitances included, has |S21| = -3.0 dB at 600 MHz in a 40 ohm reference. It comes
out at 0.457: a skin resistance of 46 % of the reactance at 600 MHz, about 22 times what smooth
copper of the board's width would give. The loss is set by the specification for a short channel,
so the impedance moves with frequency (|Zc| of the board 57, 42, 35 ohm at 0.1, 0.6, 3 GHz) and the
group delay at 600 MHz (about 366 ps) is below the phase delay (about 410 ps).

SPICE model (bench/channel.sp, written by `python -m ospod.channel write`): each line is cut into
segments (3 for the package, 12 for the board). A segment's loss is one lumped RLGC cell that
carries half of the segment's delay; the other half is lossless and lumped too, as two LC pi
sections (C/2, L, C/2 of the line's Z0) of a quarter of the segment's delay each, one on each side
of the cell, so that each cell sits at its segment's middle. The model has no T line at all. The
previous build had 17 lossless T lines of 5 to 14 ps between the cells; with the lane's largest step
of 10 ps, ngspice cut its steps to about 1.5 ps around them (14731 timepoints in a 20 ns PRBS
transient of the channel into the DRAM end, against 2061 with a resistor in its place) and its
result rang numerically by volts; the pi sections take 2117 timepoints and do not ring (design note
"Channel: short T lines limit the time step"). A pi section of 7 ps cuts off at 1/(pi*7 ps), about
45 GHz, and a cell of 10 to 14 ps at 23 GHz or more, far above the 5 GHz of the fits. Merging the
lossless delay into one long T line per line, or one in all behind the cells, does not fit: a cell's
skin resistance is 0.91 of its reactance at 600 MHz, twice the line's ratio, so cascaded cells are a
line of another impedance, and with one T line a line, placed three ways, the models were 0.26 to
0.33 dB off the equations at up to 2 GHz and 1.6 to 2.2 dB at up to 5 GHz (the pi sections: 0.021
and 0.035 dB). In a cell the series impedance is Rdc, a plain inductor and parallel R-L branches
fitted to the skin impedance Rs'*sqrt(f)*(1+j); the shunt admittance is a plain capacitor and series
R-C branches fitted to G'(f). The fits are least squares over 1 MHz to 5 GHz on relative error, from
log-spaced poles, with a fixed count of evaluations. The branches hold inductance and capacitance of
their own; the plain inductor and capacitor are what is left of the segment's share at 600 MHz, and
a cell with too little delay for that is refused. Most of a cell's inductance is the skin's internal
inductance, which is why a cell needs half of its segment's delay and not a small part. (One ladder
ahead of one T line, as first built, was up to 0.5 dB off the equations at 1.2 GHz: the design note
"Channel: lumped loss ahead of one T line" gives the cause.)

Ports of the subcircuit: NEAR (controller pad side), FAR (DRAM pin side), VSS (reference).
"""

import argparse
import dataclasses
import math
import pathlib
import re
import sys

import numpy as np
from scipy import optimize

from ospod import spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "channel.sp"
PLOT = ROOT / "docs" / "plots" / "channel_loss.png"
RUN = ROOT / "build" / "run" / "channel"

Z_REF = 40.0              # ohm, reference impedance of S21 and the bench terminations
C_PAD = 200e-15           # F, pad and ESD capacitance at each end (the specification)
F_SPEC = 600e6            # Hz, where the specification puts 3 dB of loss
LOSS_SPEC = 3.0           # dB
UI = 833.3e-12            # s, one unit interval at 1.2 Gb/s
MU0 = 4e-7 * math.pi
RHO_CU = 1.72e-8          # ohm m, copper
F_FIT = (1e6, 5e9)        # Hz, band of the branch fits
FIT_POINTS = 200
FIT_ITERATIONS = 200      # fixed count of function evaluations of each least-squares refinement
FIT_FLOOR = 2e-4          # relative error, weighted down to this fraction of the target at the top of the band
F_REF = 600e6             # Hz, where a ladder cell's inductance and capacitance are made the line's


@dataclasses.dataclass(frozen=True)
class Line:
    """A uniform line: impedance, length, delay per length, copper cross section and laminate."""
    name: str
    z0: float          # ohm
    length: float      # m
    tpd: float         # s/m
    width: float       # m, copper width (sets Rdc')
    thickness: float   # m, copper thickness
    tand: float        # loss tangent
    segments: int      # segments of the SPICE model, each a lumped RLGC cell between two lossless LC pi sections
    ladder_share: float  # part of a segment's delay carried by its cell (the pi sections have the rest)

    @property
    def delay(self):
        return self.length * self.tpd

    @property
    def segment_delay(self):
        return self.delay / self.segments

    @property
    def l_per_m(self):
        """L' = Z0 * tpd: the whole inductance per length at 600 MHz (external plus the skin's internal)."""
        return self.z0 * self.tpd

    def l_ext_per_m(self, r0):
        """External inductance per length: what the skin's internal inductance at 600 MHz leaves of L'."""
        return (1 - r0) * self.l_per_m

    @property
    def c_per_m(self):
        return self.tpd / self.z0

    @property
    def rdc_per_m(self):
        return RHO_CU / (self.width * self.thickness)

    def rs_per_m(self, r0):
        """Skin coefficient Rs', ohm/(m sqrt(Hz)): the skin resistance at 600 MHz is r0 times 2*pi*f*L'."""
        return r0 * 2 * math.pi * math.sqrt(F_SPEC) * self.l_per_m

    def smooth_copper_factor(self, r0):
        """How many times the skin loss of smooth copper of this width (both faces) Rs' is."""
        return self.rs_per_m(r0) / (math.sqrt(math.pi * MU0 * RHO_CU) / (2 * self.width))


# Package: 10 mm of 42 ohm substrate trace, 30 um x 15 um copper (Rdc), tan(delta) 0.015, 6.0 ps/mm.
# Rs' of both lines comes from the one solved skin ratio r0, not from their copper.
# Board: 50 mm of 40 ohm stripline, 150 um x 18 um copper (Rdc), tan(delta) 0.02, 6.7 ps/mm.
PACKAGE = Line("package", 42.0, 10e-3, 6.0e-9, 30e-6, 15e-6, 0.015, segments=3, ladder_share=0.5)
BOARD = Line("board", 40.0, 50e-3, 6.7e-9, 150e-6, 18e-6, 0.02, segments=12, ladder_share=0.5)
LINES = (PACKAGE, BOARD)


class ChannelError(RuntimeError):
    """A channel simulation's output is missing or unreadable, or the model cannot be built."""


# ----------------------------------------------------------------------------------------------
# The equations
# ----------------------------------------------------------------------------------------------

def abcd_shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def abcd_series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def abcd_line(z_per_m, y_per_m, length):
    gamma_l = np.sqrt(z_per_m * y_per_m) * length
    zc = np.sqrt(z_per_m / y_per_m)
    ch, sh = np.cosh(gamma_l), np.sinh(gamma_l)
    return np.array([[ch, zc * sh], [sh / zc, ch]])


def abcd_pi(z0, delay, f):
    """An LC pi section of a lossless line: C/2, series L, C/2, with L = z0*delay and C = delay/z0."""
    w = 2 * np.pi * np.asarray(f, dtype=float)
    c_half, l = delay / z0 / 2, z0 * delay
    return chain(abcd_shunt(1j * w * c_half), abcd_series(1j * w * l + 0j), abcd_shunt(1j * w * c_half))


def chain(*blocks):
    out = blocks[0]
    for block in blocks[1:]:
        out = np.einsum("ijf,jkf->ikf", out, block)
    return out


def s21_of(abcd, z_ref=Z_REF):
    a, b, c, d = abcd[0, 0], abcd[0, 1], abcd[1, 0], abcd[1, 1]
    return 2 / (a + b / z_ref + c * z_ref + d)


def line_zy(line, f, k):
    """Per-length series impedance and shunt admittance of the equations."""
    w = 2 * np.pi * f
    z = line.rdc_per_m + line.rs_per_m(k) * np.sqrt(f) * (1 + 1j) + 1j * w * line.l_ext_per_m(k)
    y = w * line.c_per_m * line.tand + 1j * w * line.c_per_m
    return z, y


def s21_equations(f, k=None):
    """S21 of the channel from the equations (40 ohm reference), pads included."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    f = np.where(f == 0, 1e-9, f)                       # the limit at DC; sqrt(Z/Y) needs f > 0
    k = skin_ratio() if k is None else k
    pad = abcd_shunt(2j * np.pi * f * C_PAD)
    parts = [pad]
    for line in LINES:
        parts.append(abcd_line(*line_zy(line, f, k), line.length))
    parts.append(pad)
    return s21_of(chain(*parts))


def db(x):
    return 20 * np.log10(np.abs(x))


_R0 = None


def skin_ratio():
    """r0, the skin resistance over 2*pi*f*L' at 600 MHz, that gives -3.0 dB there (Brent, fixed tolerance)."""
    global _R0
    if _R0 is None:
        _R0 = optimize.brentq(lambda k: db(s21_equations(F_SPEC, k))[0] + LOSS_SPEC, 1e-4, 0.95,
                             xtol=1e-12, maxiter=200)
    return _R0


# ----------------------------------------------------------------------------------------------
# The SPICE model: branch fits and the ladder
# ----------------------------------------------------------------------------------------------

def _branches(w, amplitude, pole):
    """Sum of a_k * (j w / p_k) / (1 + j w / p_k): R || L (a = R, p = R/L) or series R-C (a = 1/R, p = 1/RC)."""
    x = 1j * w[:, None] / pole[None, :]
    return (amplitude[None, :] * x / (1 + x)).sum(axis=1)


def fit_branches(target, count, complex_target):
    """Fit count first-order branches to target(f) over F_FIT; returns (amplitudes, poles in rad/s).

    Poles start log-spaced from a tenth of the band's bottom to four times its top, the amplitudes
    from a non-negative linear least squares, then both are refined in log form by least squares
    with a fixed count of evaluations (FIT_ITERATIONS). Error is relative to |target| with a floor.
    """
    f = np.geomspace(*F_FIT, FIT_POINTS)
    w = 2 * np.pi * f
    t = target(f)
    weight = 1 / np.maximum(np.abs(t), FIT_FLOOR * np.abs(t[-1]))
    pole0 = 2 * np.pi * np.geomspace(F_FIT[0] / 10, F_FIT[1] * 4, count)

    def columns(pole):
        x = 1j * w[:, None] / pole[None, :]
        return x / (1 + x)

    def stack(values):
        return np.concatenate([values.real, values.imag]) if complex_target else values.real

    a_matrix = stack(columns(pole0) * weight[:, None])
    amp0, _ = optimize.nnls(a_matrix, stack(t * weight), maxiter=50 * count)
    amp0 = np.maximum(amp0, 1e-6 * amp0.max())

    def residual(p):
        amp, pole = np.exp(p[:count]), np.exp(p[count:])
        return stack((_branches(w, amp, pole) - t) * weight)

    result = optimize.least_squares(residual, np.log(np.concatenate([amp0, pole0])),
                                    max_nfev=FIT_ITERATIONS, xtol=1e-12, ftol=1e-12, gtol=1e-12)
    amp, pole = np.exp(result.x[:count]), np.exp(result.x[count:])
    order = np.argsort(pole)
    return amp[order], pole[order]


SKIN_BRANCHES = 8
DIELECTRIC_BRANCHES = 7


@dataclasses.dataclass
class Cell:
    """One ladder cell: series Rdc + L + R||L branches, then shunt C + series R-C branches."""
    rdc: float
    l: float
    skin_r: np.ndarray
    skin_l: np.ndarray
    c: float
    diel_r: np.ndarray
    diel_c: np.ndarray


@dataclasses.dataclass
class Section:
    """A line of the SPICE model: segments x (pi section of lc_delay/2, cell, pi section of lc_delay/2)."""
    line: Line
    cell: Cell
    lc_delay: float    # s, lossless delay of one segment, carried by its two LC pi sections


def sections(k=None):
    """The SPICE model's element values, one Section a line."""
    k = skin_ratio() if k is None else k
    out = []
    for line in LINES:
        n = line.segments
        rs = line.rs_per_m(k) * line.length / n
        g_per_hz = 2 * np.pi * line.c_per_m * line.tand * line.length / n
        amp, pole = fit_branches(lambda f: rs * np.sqrt(f) * (1 + 1j), SKIN_BRANCHES, True)
        skin_r, skin_l = amp, amp / pole
        amp, pole = fit_branches(lambda f: g_per_hz * f + 0j, DIELECTRIC_BRANCHES, False)
        diel_r, diel_c = 1 / amp, amp / pole
        w = np.array([2 * np.pi * F_REF])
        c_branches = np.imag(_branches(w, amp, pole))[0] / w[0]
        l_branches = np.imag(_branches(w, skin_r, skin_r / skin_l))[0] / w[0]
        cell_delay = line.segment_delay * line.ladder_share
        c_cell, l_cell = cell_delay / line.z0, cell_delay * line.z0
        if c_cell <= c_branches or l_cell <= l_branches:
            raise ChannelError(f"{line.name}: the branches hold {c_branches*1e15:.0f} fF and {l_branches*1e12:.0f} pH, "
                               f"more than the cell's {c_cell*1e15:.0f} fF or {l_cell*1e12:.0f} pH; give the cells more delay")
        cell = Cell(rdc=line.rdc_per_m * line.length / n, l=l_cell - l_branches,
                    skin_r=skin_r, skin_l=skin_l, c=c_cell - c_branches, diel_r=diel_r, diel_c=diel_c)
        out.append(Section(line, cell, line.segment_delay - cell_delay))
    return out


def cell_zy(cell, f):
    w = 2 * np.pi * f
    z = cell.rdc + 1j * w * cell.l + _branches(w, cell.skin_r, cell.skin_r / cell.skin_l)
    y = 1j * w * cell.c + _branches(w, 1 / cell.diel_r, 1 / (cell.diel_r * cell.diel_c))
    return z, y


def s21_network(f, secs=None):
    """S21 of the SPICE model's network computed here (a check on ngspice's .ac)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    secs = sections() if secs is None else secs
    pad = abcd_shunt(2j * np.pi * f * C_PAD)
    parts = [pad]
    for sec in secs:
        z, y = cell_zy(sec.cell, f)
        half = abcd_pi(sec.line.z0, sec.lc_delay / 2, f)
        for n in range(sec.line.segments):
            parts += [half, abcd_series(z), abcd_shunt(y), half]
    parts.append(pad)
    return s21_of(chain(*parts))


def _num(x):
    return f"{x:.6g}"


def dc_resistance():
    """Series resistance of the channel at DC, ohm (the sum of the lines' Rdc)."""
    return sum(line.rdc_per_m * line.length for line in LINES)


def line_delay():
    """Delay of the lines' L'C', s (the pads and the skin reactance add a little more)."""
    return sum(line.delay for line in LINES)


def netlist(secs=None):
    """Text of bench/channel.sp."""
    secs = sections() if secs is None else secs
    k = skin_ratio()
    lines = [
        "* Generated by `python -m ospod.channel write` (ospod/channel.py); do not edit by hand.",
        "* Channel bench model (not IP): RLGC model of a 40 ohm board trace with its package, the",
        "* project's own model; no channel file of any standard is used, no compliance is claimed.",
        "* NEAR | 200 fF pad and ESD | package line | board line | 200 fF pad and ESD | FAR",
    ]
    for s in secs:
        ln = s.line
        lines.append(f"*   {ln.name}: {ln.z0:g} ohm, {ln.length*1e3:g} mm, {ln.tpd*1e9:g} ps/mm ({ln.delay*1e12:.1f} ps), "
                     f"Rdc' {ln.rdc_per_m:.4g} ohm/m, Rs' {ln.rs_per_m(k):.4g} ohm/(m sqrt(Hz)), tan(delta) {ln.tand:g}")
    lines += [
        f"* Skin ratio r0 = {k:.4f} (skin resistance over 2*pi*f*L' at 600 MHz, both lines), solved for",
        f"* |S21| = -{LOSS_SPEC} dB at 600 MHz in a 40 ohm reference; Z0 and delay are the lines' values at 600 MHz.",
        f"* Line delay {line_delay()*1e12:.1f} ps at 600 MHz, DC resistance {dc_resistance():.4f} ohm.",
        "* Each line is cut into segments; a segment's loss is one lumped cell (series Rdc + L + R||L skin",
        "* branches; shunt C + series R-C dielectric branches; branches fitted by least squares over",
        f"* {F_FIT[0]/1e6:g} MHz to {F_FIT[1]/1e9:g} GHz) carrying {PACKAGE.ladder_share:.0%} of the segment's delay; two lossless",
        "* LC pi sections (C/2, L, C/2 of the line's Z0), one on each side of the cell, carry a quarter each.",
        "* There is no T line: ngspice bounds its time step by the shortest T line delay, and the 5 to 14 ps",
        "* T lines of the previous build made its transients slow, and unstable at a 10 ps largest step",
        "* (design note \"Channel: short T lines limit the time step\").",
        "* Ports: NEAR (controller pad side), FAR (DRAM pin side), VSS (reference).",
        ".subckt channel NEAR FAR VSS",
        "* pad and ESD capacitance of the controller end",
        f"Cpad_near NEAR VSS {_num(C_PAD)}",
    ]
    node = "NEAR"
    for si, s in enumerate(secs):
        c, tag, n_seg, z0 = s.cell, s.line.name[0], s.line.segments, s.line.z0
        td = s.lc_delay / 2
        c_half, l_pi = td / z0 / 2, z0 * td
        lines.append(f"* {s.line.name}: {n_seg} segments, each a pi section of {td*1e12:.4g} ps, a cell of "
                     f"{s.line.segment_delay*s.line.ladder_share*1e12:.4g} ps, a pi section of {td*1e12:.4g} ps")
        for n in range(1, n_seg + 1):
            p = f"{tag}{n}"
            last = si == len(secs) - 1 and n == n_seg
            out = "FAR" if last else (f"{tag}{n}o" if n < n_seg else f"{tag}end")
            lines += [f"C{p}i1 {node} VSS {_num(c_half)}", f"L{p}i {node} {p}a {_num(l_pi)}",
                      f"C{p}i2 {p}a VSS {_num(c_half)}"]
            lines.append(f"R{p}dc {p}a {p}b {_num(c.rdc)}")
            lines.append(f"L{p} {p}b {p}s0 {_num(c.l)}")
            for b, (r, l) in enumerate(zip(c.skin_r, c.skin_l)):
                lines.append(f"R{p}s{b} {p}s{b} {p}s{b+1} {_num(r)}")
                lines.append(f"L{p}s{b} {p}s{b} {p}s{b+1} {_num(l)}")
            cell_out = f"{p}s{len(c.skin_r)}"
            lines.append(f"C{p} {cell_out} VSS {_num(c.c)}")
            for b, (r, cap) in enumerate(zip(c.diel_r, c.diel_c)):
                lines.append(f"R{p}d{b} {cell_out} {p}d{b} {_num(r)}")
                lines.append(f"C{p}d{b} {p}d{b} VSS {_num(cap)}")
            lines += [f"C{p}o1 {cell_out} VSS {_num(c_half)}", f"L{p}o {cell_out} {out} {_num(l_pi)}",
                      f"C{p}o2 {out} VSS {_num(c_half)}"]
            node = out
    lines += ["* pad and ESD capacitance of the DRAM end", f"Cpad_far FAR VSS {_num(C_PAD)}", ".ends channel", ""]
    return "\n".join(lines)


def t_lines(text):
    """[(name, delay in s)] of the T lines (lossless transmission lines) of a netlist text, continuation lines
    joined. A T line whose delay is not given as TD=<number> raises ChannelError (it cannot be judged)."""
    found = []
    for row in re.sub(r"\n\+", " ", text).splitlines():
        if row[:1].upper() != "T":
            continue
        match = re.search(r"\bTD\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", row, re.I)
        scale = {"": 1.0, "s": 1.0, "ms": 1e-3, "us": 1e-6, "u": 1e-6, "ns": 1e-9, "n": 1e-9, "ps": 1e-12, "p": 1e-12,
                 "fs": 1e-15, "f": 1e-15}
        unit = match[2].lower() if match else None
        if not match or unit not in scale:
            raise ChannelError(f"T line without a readable TD=: {row}")
        found.append((row.split()[0], float(match[1]) * scale[unit]))
    return found


def write(path=DECK):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist())
    return path


# ----------------------------------------------------------------------------------------------
# ngspice runs of bench/channel.sp between 40 ohm terminations
# ----------------------------------------------------------------------------------------------

T_START = 100e-12         # s, start of the source pulse in the transient
T_EDGE = 10e-12           # s, its rise and fall times (the 50 % width is one UI)
T_STOP = 14e-9            # s, end of the transient
T_STEP = 1e-12            # s, largest transient step
AC_STEP = 5e6             # Hz, grid of the .ac used for the IFFT (a 200 ns period)
AC_STOP = 20e9            # Hz, top of that grid; the spectrum is zero above it (no window)
DT = 1e-12                # s, time grid of the pulse responses


def _bench(kind, deck):
    """A deck that drives the channel from 1 V behind 40 ohm into 40 ohm and writes v(far)."""
    pw = UI - T_EDGE
    if kind == "ac":
        source, analysis = "DC 0 AC 1", f"ac lin {round(AC_STOP / AC_STEP) + 1} 0 {AC_STOP:g}"
    elif kind == "tran":
        source = f"PULSE(0 1 {T_START:g} {T_EDGE:g} {T_EDGE:g} {pw:g} 1)"
        analysis = f"tran {T_STEP:g} {T_STOP:g} 0 {T_STEP:g}"
    else:
        raise ValueError(kind)
    return "\n".join([
        f"channel {kind} bench: 1 V behind 40 ohm -> channel -> 40 ohm (written by ospod.channel)",
        f".include {deck}",
        f"Vsrc src 0 {source}",
        "Rsrc src near 40",
        "Xch near far 0 channel",
        "Rload far 0 40",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata {kind}.txt v(far)",
        ".endc",
        ".end",
        ""])


def read_wrdata(path, columns):
    """The numeric table that ngspice's wrdata wrote (one header line); raises ChannelError if missing or garbled."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChannelError(f"no ngspice output {path}: {error}") from None
    rows = text.strip().splitlines()
    if len(rows) < 3:
        raise ChannelError(f"ngspice output {path} has {len(rows)} lines, too few")
    try:
        table = np.array([[float(x) for x in row.split()] for row in rows[1:]])
    except ValueError:
        raise ChannelError(f"ngspice output {path} is not a numeric table") from None
    if table.ndim != 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise ChannelError(f"ngspice output {path} does not have {columns} finite columns")
    return table


def _run(kind, folder, deck):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{kind}.txt"
    out.unlink(missing_ok=True)
    bench = folder / f"channel_{kind}.sp"
    bench.write_text(_bench(kind, pathlib.Path(deck).resolve()))
    spice.run(bench, folder)
    return out


def ngspice_h(folder=RUN / "ac", deck=DECK):
    """(f, H) with H = v(far) for 1 V AC behind 40 ohm, from ngspice's .ac; S21 = 2 H. Grid 0..20 GHz by 5 MHz."""
    table = read_wrdata(_run("ac", folder, deck), 3)
    f, h = table[:, 0], table[:, 1] + 1j * table[:, 2]
    if f[0] != 0 or not np.allclose(np.diff(f), AC_STEP, rtol=1e-6):
        raise ChannelError("the .ac grid is not 0, 5 MHz, ... as asked")
    return f, h


def pulse_ngspice(folder=RUN / "tran", deck=DECK):
    """(t, v): ngspice's transient response at FAR to a one-UI 1 V pulse through 40 ohm, on a 1 ps grid."""
    table = read_wrdata(_run("tran", folder, deck), 2)
    t = np.arange(0, T_STOP, DT)
    if table[-1, 0] < T_STOP * (1 - 1e-9) or np.any(np.diff(table[:, 0]) <= 0):
        raise ChannelError("the transient did not reach its end or its time is not increasing")
    return t, np.interp(t, table[:, 0], table[:, 1])


def source_spectrum(f):
    """Spectrum of the transient's source pulse: a trapezoid of 50 % width UI and edges T_EDGE (1 V)."""
    centre = T_START + T_EDGE + (UI - T_EDGE) / 2
    return UI * np.sinc(f * UI) * np.sinc(f * T_EDGE) * np.exp(-2j * np.pi * f * centre)


def pulse_from_h(f, h):
    """(t, v): the same pulse response from H by an inverse FFT on the 1 ps grid.

    H is on the uniform grid f = 0, df, ..., 20 GHz; it is multiplied by the source's spectrum and
    zero-padded to 500 GHz (no window: the product is 65 dB down at 20 GHz); the period is 1/df.
    """
    df = f[1] - f[0]
    n = int(round(1 / (df * DT)))
    y = np.zeros(n // 2 + 1, dtype=complex)
    y[:len(f)] = h * source_spectrum(f)
    v = np.fft.irfft(y, n) * n * df
    t = np.arange(n) * DT
    keep = t < T_STOP
    return t[keep], v[keep]


def pulse_ifft(folder=RUN / "ac", deck=DECK):
    """(t, v): the pulse response from ngspice's own .ac of the subcircuit, by pulse_from_h."""
    return pulse_from_h(*ngspice_h(folder, deck))


def compare(t, v_tran, v_ifft, ui_count=10):
    """Peak ratio - 1, peak-time difference (s) and RMS difference over ui_count UI from the pulse's start, per peak."""
    window = (t >= T_START) & (t < T_START + ui_count * UI)
    i, j = np.argmax(v_tran), np.argmax(v_ifft)
    rms = np.sqrt(np.mean((v_tran[window] - v_ifft[window]) ** 2))
    return {"peak": v_ifft[j] / v_tran[i] - 1, "peak_time": t[j] - t[i], "rms": rms / v_tran[i]}


def cursors(t, v):
    """Peak, its time, and the samples one UI before and after it (and two after)."""
    i = int(np.argmax(v))
    at = lambda s: float(np.interp(t[i] + s * UI, t, v))
    return {"peak": float(v[i]), "t_peak": float(t[i]), "pre1": at(-1), "post1": at(1), "post2": at(2)}


def plot(path=PLOT, folder=RUN / "plot"):
    """|S21| in dB from the equations and from ngspice's .ac of bench/channel.sp."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f, h = ngspice_h(folder)
    fe = np.linspace(1e6, 6e9, 600)
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.plot(fe / 1e9, db(s21_equations(fe)), lw=2, label="equations (ospod.channel)")
    sel = (f > 0) & (f <= 6e9)
    ax.plot(f[sel] / 1e9, db(2 * h[sel]), "--", lw=1.2, label="ngspice .ac of bench/channel.sp")
    ax.axhline(-LOSS_SPEC, color="grey", lw=0.6)
    ax.axvline(F_SPEC / 1e9, color="grey", lw=0.6)
    ax.plot([F_SPEC / 1e9], [-LOSS_SPEC], "ko", ms=5, label="-3 dB at 600 MHz (specification)")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB, 40 ohm reference)")
    ax.set_xlim(0, 6)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title("Channel loss, from the model (not measured)", fontsize=10)
    fig.text(0.01, 0.01, "made by: python -m ospod.channel plot", fontsize=7, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
    return path


def figures(folder=RUN / "figures"):
    """The channel's figures for the lane, from the equations and from ngspice."""
    f, h = ngspice_h(folder / "ac")
    t, v = pulse_ngspice(folder / "tran")
    pick = lambda x: 2 * h[int(round(x / AC_STEP))]
    out = {"skin_ratio": skin_ratio(), "dc_resistance": dc_resistance(), "line_delay": line_delay()}
    for fx in (300e6, 600e6, 1200e6):
        out[f"loss_eq_{fx/1e6:.0f}M"] = -db(s21_equations(fx))[0]
        out[f"loss_ng_{fx/1e6:.0f}M"] = -db(pick(fx))
    for line in LINES:
        out[f"smooth_copper_factor_{line.name}"] = line.smooth_copper_factor(out["skin_ratio"])
        z, y = line_zy(line, np.array([F_SPEC]), out["skin_ratio"])
        out[f"zc_{line.name}_600M"] = float(np.abs(np.sqrt(z / y))[0])
    phase = np.unwrap(np.angle(h[1:201]))                      # 5 MHz .. 1 GHz
    group = -np.gradient(phase, 2 * np.pi * f[1:201])
    out["group_delay_100M"] = group[19]
    out["group_delay_600M"] = group[119]
    out["phase_delay_600M"] = -phase[119] / (2 * np.pi * f[120])
    c = cursors(t, v)
    out.update({f"pulse_{k}": x for k, x in c.items()})
    launch = T_START + T_EDGE / 2                          # 50 % of the source's rising edge
    rise = np.flatnonzero(v >= c["peak"] / 2)[0]
    out["pulse_rise50_delay"] = t[rise] - launch           # to 50 % of the peak on the rising side
    out["pulse_peak_after_launch"] = c["t_peak"] - launch
    out.update({f"ifft_{k}": x for k, x in compare(t, v, pulse_from_h(f, h)[1]).items()})
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="The channel bench model.")
    parser.add_argument("what", choices=["write", "plot", "figures"])
    args = parser.parse_args(argv)
    if args.what == "write":
        print(write())
    elif args.what == "plot":
        print(plot())
    else:
        for name, value in figures().items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
