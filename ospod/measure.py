"""The lane's measurements: waveform reading, crossings, sampling, bit alignment, eye and energy.

Units are SI throughout: seconds, volts, amperes, joules. Every function checks
its inputs and raises MeasureError (a ValueError) rather than return a number
it cannot stand behind: a missing file or vector, a garbled row, a NaN, a
waveform too short for what was asked, or an ambiguous answer.
"""

from dataclasses import dataclass
import math
import numbers
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A measurement could not be made from the inputs given."""


# ---------------------------------------------------------------- checks


def _waveform(t, v, what="waveform"):
    """t and v as float arrays: 1-D, equal lengths, at least 2 samples, finite, t strictly increasing."""
    try:
        t = np.asarray(t, dtype=float)
        v = np.asarray(v, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: not numeric ({error})") from None
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError(f"{what}: t and v must be 1-D arrays (got shapes {t.shape} and {v.shape})")
    if len(t) != len(v):
        raise MeasureError(f"{what}: t has {len(t)} samples but v has {len(v)}")
    if len(t) < 2:
        raise MeasureError(f"{what}: needs at least 2 samples, has {len(t)}")
    if not np.all(np.isfinite(t)):
        raise MeasureError(f"{what}: time holds a NaN or infinity")
    if not np.all(np.isfinite(v)):
        raise MeasureError(f"{what}: values hold a NaN or infinity")
    if not np.all(np.diff(t) > 0):
        where = int(np.argmin(np.diff(t) > 0))
        raise MeasureError(f"{what}: time does not increase at sample {where + 1} ({t[where]!r} then {t[where + 1]!r})")
    return t, v


def _number(value, name, positive=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} must be finite, got {value!r}")
    if positive and value <= 0:
        raise MeasureError(f"{name} must be > 0, got {value!r}")
    return value


def _count(value, name, minimum):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise MeasureError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise MeasureError(f"{name} must be >= {minimum}, got {value}")
    return int(value)


def _bits(bits, name):
    """A 1-D, non-empty array of 0 and 1 (bool or numbers exactly 0 or 1) as int8."""
    array = np.asarray(bits)
    if array.dtype.kind not in "biuf":
        raise MeasureError(f"{name}: bits must be numbers 0 and 1, got dtype {array.dtype}")
    if array.ndim != 1:
        raise MeasureError(f"{name}: bits must be a 1-D array, got shape {array.shape}")
    if len(array) == 0:
        raise MeasureError(f"{name}: no bits")
    if not np.all((array == 0) | (array == 1)):
        bad = array[~((array == 0) | (array == 1))][0]
        raise MeasureError(f"{name}: bits must be 0 or 1, found {bad!r}")
    return array.astype(np.int8)


# ---------------------------------------------------------------- reading


def read_wrdata(path, names):
    """Read an ngspice `wrdata` file written with `set wr_singlescale` and `set wr_vecnames`.

    The file is a header line of vector names, the first of which is `time`,
    then one row per time point: the time (s) and one column per vector.
    Lines starting with '#' before the header are skipped (a generated test
    file says there that it is generated; ngspice writes none); a '#' line
    after the header is a garbled row like any other.
    `names` is a list of vector names as the header spells them (for example
    'v(a)', 'i(vx)', or a bare node name 'b'; matched without regard to case,
    as ngspice is case-blind); a single string is taken as one name.

    Returns {'time': array, name: array, ...} with the caller's spelling of the
    names, as float arrays (s, V, A as written).

    Raises MeasureError for: a missing or unreadable file; a header that does
    not start with `time` (no wr_vecnames, no wr_singlescale, or an AC file);
    a requested vector that is missing or appears twice (a complex vector
    writes its name twice); a row that is not all numbers or not finite; a row
    with a different number of columns than the header; fewer than 2 rows;
    time not strictly increasing.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header_line, header = lines[0]
    rows = lines[1:]
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: line {header_line} does not start with 'time' (is it written with "
                           f"wr_singlescale and wr_vecnames from a transient run?): {' '.join(header[:4])}")
    if any(word.lower() == "time" for word in header[1:]):
        raise MeasureError(f"{path}: 'time' appears more than once in the header (wr_singlescale not set?)")
    lowered = [word.lower() for word in header]
    columns = {}
    for name in names:
        if not isinstance(name, str):
            raise MeasureError(f"{path}: a vector name must be a string, got {name!r}")
        found = [index for index, word in enumerate(lowered) if word == name.lower()]
        if not found:
            raise MeasureError(f"{path}: no vector {name!r}; the file has {', '.join(header)}")
        if len(found) > 1:
            raise MeasureError(f"{path}: vector {name!r} appears {len(found)} times in the header (complex data?)")
        columns[name] = found[0]
    width = len(header)
    for number, words in rows:
        if len(words) != width:
            raise MeasureError(f"{path}: line {number} has {len(words)} columns, the header has {width}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data row(s); at least 2 are needed")
    try:
        data = np.array([words for _, words in rows], dtype=float)
    except ValueError:
        for number, words in rows:
            try:
                [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}: line {number} is not all numbers: {' '.join(words)[:120]}") from None
        raise  # pragma: no cover (numpy and float() disagree)
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = rows[int(np.argmin(finite))][0]
        raise MeasureError(f"{path}: line {number} holds a NaN or infinity")
    time = data[:, 0]
    steps = np.diff(time) > 0
    if not steps.all():
        index = int(np.argmin(steps))
        raise MeasureError(f"{path}: time does not increase at line {rows[index + 1][0]} "
                           f"({time[index]!r} then {time[index + 1]!r})")
    result = {"time": time.copy()}
    for name, column in columns.items():
        result[name] = data[:, column].copy()
    return result


# ---------------------------------------------------------------- crossings and sampling


def crossings(t, v, level, edge):
    """Times (s) where v crosses level, linearly interpolated between samples, in time order.

    A sample with v >= level counts as above the level. A rising crossing lies
    between samples i and i+1 with v[i] below and v[i+1] above; a falling
    crossing the other way round. edge is 'rise', 'fall' or 'both'.
    Returns a float array, empty if there is no crossing (an empty result is an
    answer, not an error; a caller that needs crossings must check for them).
    Raises MeasureError for a bad waveform (see _waveform), a non-finite level
    or an unknown edge.
    """
    t, v = _waveform(t, v, "crossings")
    level = _number(level, "level")
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be 'rise', 'fall' or 'both', got {edge!r}")
    above = v >= level
    change = above[1:] != above[:-1]
    if edge == "rise":
        change &= above[1:]
    elif edge == "fall":
        change &= ~above[1:]
    index = np.nonzero(change)[0]
    t0, t1, v0, v1 = t[index], t[index + 1], v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(t, v, times):
    """v linearly interpolated at times (s). Returns an array of the shape of times (a float for a scalar).

    Raises MeasureError for a bad waveform, a non-finite time, or a time
    outside [t[0], t[-1]] (no extrapolation).
    """
    t, v = _waveform(t, v, "sample")
    try:
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"sample: times are not numbers: {times!r}") from None
    if times.size and not np.all(np.isfinite(times)):
        raise MeasureError("sample: a time is NaN or infinite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(f"sample: times span [{times.min()!r}, {times.max()!r}] s, "
                           f"outside the waveform's [{t[0]!r}, {t[-1]!r}] s")
    values = np.interp(times, t, v)
    return float(values) if values.ndim == 0 else values


# ---------------------------------------------------------------- bit alignment


@dataclass(frozen=True)
class Alignment:
    """Received bit k compared with sent bit k - lag over the bits both hold.

    lag: bits by which received trails sent; errors: bits that differ;
    bits: bits compared.
    """

    lag: int
    errors: int
    bits: int

    @property
    def error_rate(self):
        """errors / bits (a fraction, not a percentage)."""
        return self.errors / self.bits


def align(sent, received, max_lag, min_bits=127):
    """The lag in 0..max_lag at which received best matches sent, and the errors there.

    At lag L, received[k] is compared with sent[k - L] for every k with
    0 <= k - L < len(sent) and 0 <= k < len(received) (the overlap, of
    min(len(received), len(sent) + L) - L bits). The best lag is the one with
    the lowest error rate (errors / overlap; the smallest lag on an exact tie).
    Polarity is not searched: an inverted stream shows as errors (about half of
    the bits for PRBS, as no lag then matches).

    Returns Alignment(lag, errors, bits).
    Raises MeasureError if either array is empty, not 1-D, or holds values
    other than 0 and 1; if max_lag or min_bits is not a whole number >= 0 / 1;
    if the overlap at any lag in 0..max_lag is shorter than min_bits; or if two
    different lags tie for the lowest error rate while that rate is below 1/4
    (ambiguous: for example max_lag >= 127 on a PRBS7 stream longer than its
    period).
    """
    sent = _bits(sent, "align: sent")
    received = _bits(received, "align: received")
    max_lag = _count(max_lag, "max_lag", 0)
    min_bits = _count(min_bits, "min_bits", 1)
    results = []
    for lag in range(max_lag + 1):
        end = min(len(received), len(sent) + lag)
        overlap = end - lag
        if overlap < min_bits:
            raise MeasureError(f"align: at lag {lag} only {max(overlap, 0)} bits overlap; at least {min_bits} are needed "
                               f"(sent {len(sent)}, received {len(received)}, max_lag {max_lag})")
        errors = int(np.count_nonzero(received[lag:end] != sent[:overlap]))
        results.append(Alignment(lag, errors, overlap))
    best = results[0]
    for candidate in results[1:]:
        # candidate.errors / candidate.bits < best.errors / best.bits, in exact integers
        if candidate.errors * best.bits < best.errors * candidate.bits:
            best = candidate
    if 4 * best.errors < best.bits:
        ties = [r.lag for r in results if r.lag != best.lag and r.errors * best.bits == best.errors * r.bits]
        if ties:
            raise MeasureError(f"align: ambiguous: lags {best.lag} and {ties[0]} both give {best.errors} errors "
                               f"in {best.bits} bits")
    return best


# ---------------------------------------------------------------- eye


@dataclass(frozen=True)
class Eye:
    """The eye of a bit stream at a node (volts, seconds, UI).

    height_v: the largest vertical opening over the searched sampling offsets,
        inner_high_v - inner_low_v at peak_s (<= 0 for a closed eye).
    width_ui: the horizontal opening at vref, in UI (0 if closed at vref).
    centre_s: the sampling offset of the eye's middle: the midpoint of the
        opening at vref if width_ui > 0, else peak_s. Bit k is best sampled
        at t_launch + k*ui + centre_s.
    delay_s: centre_s - ui/2, the node's delay d estimated from the eye's
        middle (exact for an eye symmetric in its bit).
    peak_s: the grid offset where the height is largest (first one on a tie).
    inner_high_v: min over the '1' bits of their samples at peak_s.
    inner_low_v: max over the '0' bits of their samples at peak_s.
    bits: how many bits were sampled at every offset.
    """

    height_v: float
    width_ui: float
    centre_s: float
    delay_s: float
    peak_s: float
    inner_high_v: float
    inner_low_v: float
    bits: int


def _runs_end(values, index, step):
    """The last index from index in direction step (+1/-1) where values stay > 0."""
    while 0 <= index + step < len(values) and values[index + step] > 0:
        index += step
    return index


def eye(t, v, bits, ui, t_launch, vref, settle_bits=8, max_delay_ui=4, phases=64):
    """The eye of `bits`, launched at t_launch + k*ui, at a node with waveform (t, v).

    Bit k is expected at the node over [t_launch + k*ui + d, t_launch + (k+1)*ui + d)
    for an unknown delay d in [0, max_delay_ui*ui). Definition:

    - Sampling offsets s_j = j*ui/phases, for j from -phases/2 to
      (max_delay_ui + 1.5)*phases - 1: the grid covers every such bit with
      half a UI to spare on each side.
    - The bits sampled are those k >= settle_bits whose samples at every s_j
      lie inside the waveform; the same bits at every offset. Bit k's sample
      at offset s is v(t_launch + k*ui + s), linearly interpolated.
    - inner_high(s) = min over '1' bits, inner_low(s) = max over '0' bits;
      height(s) = inner_high(s) - inner_low(s).
    - height_v = max height(s) over the grid, at peak_s.
    - margin(s) = min(inner_high(s) - vref, vref - inner_low(s)), positive
      where the eye is open at vref. The opening at vref is the contiguous run
      of grid offsets with margin > 0 that holds the largest margin; its ends
      are found by linear interpolation of margin to zero between grid points.
      width_ui is its length in UI, centre_s its midpoint. If no offset has
      margin > 0, width_ui = 0 and centre_s = peak_s.

    A closed eye is a valid result (height_v <= 0, width_ui = 0).
    Returns Eye (see its fields).
    Raises MeasureError for: a bad waveform (unequal lengths, NaN, time not
    increasing); bits not all 0 or 1; a non-positive ui, a non-finite
    t_launch or vref; phases not an even integer >= 8; max_delay_ui*phases
    not a whole number or max_delay_ui < 0; fewer than 32 bits that can be
    sampled; sampled bits that are all '1' or all '0'; an open eye (height > 0,
    or open at vref) that reaches the first or last grid offset (delay outside
    the searched range).
    """
    t, v = _waveform(t, v, "eye")
    bits = _bits(bits, "eye")
    ui = _number(ui, "ui", positive=True)
    t_launch = _number(t_launch, "t_launch")
    vref = _number(vref, "vref")
    settle_bits = _count(settle_bits, "settle_bits", 0)
    phases = _count(phases, "phases", 8)
    if phases % 2:
        raise MeasureError(f"phases must be even, got {phases}")
    max_delay_ui = _number(max_delay_ui, "max_delay_ui")
    if max_delay_ui < 0:
        raise MeasureError(f"max_delay_ui must be >= 0, got {max_delay_ui}")
    steps = max_delay_ui * phases
    if abs(steps - round(steps)) > 1e-9:
        raise MeasureError(f"max_delay_ui * phases must be a whole number, got {max_delay_ui} * {phases}")
    first = -phases // 2
    count = int(round(steps)) + 2 * phases
    offsets = (first + np.arange(count)) * (ui / phases)

    k = np.arange(len(bits))
    starts = t_launch + k * ui
    usable = (k >= settle_bits) & (starts + offsets[0] >= t[0]) & (starts + offsets[-1] <= t[-1])
    k = k[usable]
    if len(k) < 32:
        raise MeasureError(f"eye: only {len(k)} bits can be sampled at every offset (32 needed): "
                           f"{len(bits)} bits, settle_bits {settle_bits}, waveform [{t[0]!r}, {t[-1]!r}] s")
    value = bits[k]
    if value.min() == value.max():
        raise MeasureError(f"eye: all {len(k)} sampled bits are {int(value[0])}; an eye needs both values")
    samples = np.interp(starts[k][:, None] + offsets[None, :], t, v)
    high = samples[value == 1].min(axis=0)
    low = samples[value == 0].max(axis=0)
    height = high - low
    peak = int(np.argmax(height))
    if height[peak] > 0:
        left, right = _runs_end(height, peak, -1), _runs_end(height, peak, +1)
        if left == 0 or right == count - 1:
            raise MeasureError(f"eye: the eye reaches the edge of the searched offsets "
                               f"[{offsets[0]!r}, {offsets[-1]!r}] s; is the delay outside [0, {max_delay_ui}) UI?")

    margin = np.minimum(high - vref, vref - low)
    best = int(np.argmax(margin))
    if margin[best] > 0:
        left, right = _runs_end(margin, best, -1), _runs_end(margin, best, +1)
        if left == 0 or right == count - 1:
            raise MeasureError("eye: the opening at vref reaches the edge of the searched offsets")
        step = ui / phases
        s_left = offsets[left - 1] + step * (-margin[left - 1]) / (margin[left] - margin[left - 1])
        s_right = offsets[right] + step * margin[right] / (margin[right] - margin[right + 1])
        width_ui = (s_right - s_left) / ui
        centre = 0.5 * (s_left + s_right)
    else:
        width_ui = 0.0
        centre = float(offsets[peak])
    return Eye(height_v=float(height[peak]), width_ui=float(width_ui), centre_s=float(centre),
               delay_s=float(centre - ui / 2), peak_s=float(offsets[peak]),
               inner_high_v=float(high[peak]), inner_low_v=float(low[peak]), bits=int(len(k)))


# ---------------------------------------------------------------- energy


def supply_energy(t, volts, delivered_amps, t0, t1):
    """The energy (J) a supply delivers over [t0, t1]: the integral of volts * delivered_amps dt.

    t in s; volts (V) and delivered_amps (A) are arrays on t, or a scalar for a
    constant. delivered_amps is the current the supply drives into the circuit,
    positive when it supplies power. ngspice's i(Vsource) is the current
    through the source from its + node to its - node, which is negative when a
    supply delivers power: pass -i(Vsource).

    The power p = volts * delivered_amps at the samples is integrated by the
    trapezoid rule; p at t0 and t1 is linearly interpolated between the
    neighbouring samples, so a window may start and end mid-sample.
    Raises MeasureError for a bad time axis, lengths that do not match t,
    non-finite values, t0 >= t1, or a window outside [t[0], t[-1]].
    """
    try:
        volts = np.broadcast_to(np.asarray(volts, dtype=float), np.shape(t))
        amps = np.broadcast_to(np.asarray(delivered_amps, dtype=float), np.shape(t))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"supply_energy: volts and amps must be numbers on t ({error})") from None
    t, power = _waveform(t, volts * amps, "supply_energy")
    t0, t1 = _number(t0, "t0"), _number(t1, "t1")
    if not t0 < t1:
        raise MeasureError(f"supply_energy: window [{t0!r}, {t1!r}] s is empty or reversed")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"supply_energy: window [{t0!r}, {t1!r}] s is outside the waveform's [{t[0]!r}, {t[-1]!r}] s")
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    p = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    return float(np.sum(0.5 * (p[1:] + p[:-1]) * np.diff(times)))


def energy_per_bit(energies, bits):
    """The energy per bit (J/bit): the sum of the supplies' energies (J) divided by bits.

    energies is {supply name: J} or a sequence of J, each from supply_energy
    over the same window in which `bits` bits were moved.
    Raises MeasureError for no energies, a non-finite energy, bits not a whole
    number > 0, a total that is not positive, or a supply whose energy is
    negative by more than 1 % of the total (a sign slip: i(V) passed where
    -i(V) was meant).
    """
    if isinstance(energies, dict):
        items = list(energies.items())
    else:
        try:
            items = [(f"supply {index}", value) for index, value in enumerate(energies)]
        except TypeError:
            raise MeasureError(f"energy_per_bit: energies must be a mapping or a sequence, got {energies!r}") from None
    if not items:
        raise MeasureError("energy_per_bit: no energies")
    bits = _count(bits, "bits", 1)
    values = [(name, _number(value, f"energy of {name}")) for name, value in items]
    total = sum(value for _, value in values)
    if not total > 0:
        raise MeasureError(f"energy_per_bit: the supplies' total energy is {total!r} J, not positive (a sign slip?)")
    for name, value in values:
        if value < -0.01 * total:
            raise MeasureError(f"energy_per_bit: {name} delivers {value!r} J, negative beyond 1 % of the total "
                               f"{total!r} J (pass -i(V) as the delivered current)")
    return total / bits


# ---------------------------------------------------------------- the eye at the slicers' sampling instants


@dataclass(frozen=True)
class SlicerEye:
    """The eye as the slicers see it at their sampling instants (volts, seconds, UI).

    height_v: min over '1' bits of x at their instants minus max over '0' bits (<= 0 when closed).
    width_ui: the opening at the threshold around the instants (tau_right - tau_left), in UI.
    early_s: -tau_left, the time from the early data edge to the instants (< 0: the instants sit before
        the opening).
    late_s: tau_right, the time from the instants to the late data edge (< 0: after the opening).
    offset_s: -(tau_left + tau_right) / 2, the instants' place after the opening's centre.
    inner_high_v, inner_low_v: the two terms of height_v.
    bits: instants used.
    """

    height_v: float
    width_ui: float
    early_s: float
    late_s: float
    offset_s: float
    inner_high_v: float
    inner_low_v: float
    bits: int


def slicer_eye(t, x, instants, bits, ui, span_ui=1.5, steps=256):
    """The eye of a slicer's input x (its differential input, for the lane v(dq_rx) - v(vref)) at the
    instants where it samples, each instant j given the bit it is meant to decide, bits[j].

    Definition: x_j(tau) = x(instants[j] + tau), linearly interpolated; s_j = +1 for a '1', -1 for a '0';
    m(tau) = min_j s_j x_j(tau), on a grid of tau from -span_ui to +span_ui UI in steps of ui/steps.
    - height_v = min over '1' bits of x_j(0) - max over '0' bits of x_j(0).
    - The opening is the run of grid points with m > 0 that holds tau = 0, or when m(0) <= 0 (the instants
      outside the eye) the run nearest tau = 0 (the earlier one on a tie). Its ends tau_left < tau_right
      are where m crosses zero, interpolated linearly between grid points; width_ui = (tau_right -
      tau_left) / ui, early_s = -tau_left, late_s = tau_right, offset_s = -(tau_left + tau_right) / 2.
      If m > 0 nowhere on the grid, width_ui = 0 and early_s, late_s, offset_s are NaN.
    Returns SlicerEye. Raises MeasureError for: a bad waveform; instants and bits of different lengths,
    fewer than 16 instants, a non-finite instant, instants not increasing; an instant whose span
    (+/- span_ui UI) leaves the waveform; bits not 0/1 or all one value; a non-positive ui; span_ui not in
    (0, 4]; steps not an integer >= 16; an opening that reaches the end of the span (nothing bounds it).
    """
    t, x = _waveform(t, x, "slicer_eye")
    ui = _number(ui, "ui", positive=True)
    span_ui = _number(span_ui, "span_ui", positive=True)
    if span_ui > 4:
        raise MeasureError(f"slicer_eye: span_ui must be at most 4, got {span_ui}")
    steps = _count(steps, "steps", 16)
    try:
        instants = np.asarray(instants, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("slicer_eye: instants are not numbers") from None
    bits = _bits(bits, "slicer_eye")
    if instants.ndim != 1 or len(instants) != len(bits):
        raise MeasureError(f"slicer_eye: {instants.shape} instants for {len(bits)} bits")
    if len(instants) < 16:
        raise MeasureError(f"slicer_eye: {len(instants)} instants; at least 16 are needed")
    if not np.all(np.isfinite(instants)) or not np.all(np.diff(instants) > 0):
        raise MeasureError("slicer_eye: instants must be finite and increasing")
    if bits.min() == bits.max():
        raise MeasureError(f"slicer_eye: every bit is {int(bits[0])}; an eye needs both values")
    span = span_ui * ui
    if instants[0] - span < t[0] or instants[-1] + span > t[-1]:
        raise MeasureError(f"slicer_eye: instants +/- {span_ui} UI reach outside the waveform [{t[0]!r}, {t[-1]!r}] s")
    half = int(round(span_ui * steps))
    tau = np.arange(-half, half + 1) * (ui / steps)
    samples = np.interp(instants[:, None] + tau[None, :], t, x)
    sign = 2.0 * bits - 1.0
    at = np.interp(instants, t, x)
    high, low = float(at[bits == 1].min()), float(at[bits == 0].max())
    margin = (sign[:, None] * samples).min(axis=0)
    open_ = margin > 0
    nan = float("nan")
    if not open_.any():
        return SlicerEye(high - low, 0.0, nan, nan, nan, high, low, int(len(bits)))
    centre = half
    if open_[centre]:
        pick = centre
    else:
        where = np.nonzero(open_)[0]
        pick = int(where[np.argmin(np.abs(where - centre))])
    left, right = _runs_end(margin, pick, -1), _runs_end(margin, pick, +1)
    if left == 0 or right == len(tau) - 1:
        raise MeasureError(f"slicer_eye: the opening reaches the end of the +/- {span_ui} UI span")
    step = ui / steps
    tau_left = tau[left - 1] + step * (-margin[left - 1]) / (margin[left] - margin[left - 1])
    tau_right = tau[right] + step * margin[right] / (margin[right] - margin[right + 1])
    return SlicerEye(height_v=high - low, width_ui=float((tau_right - tau_left) / ui), early_s=float(-tau_left),
                     late_s=float(tau_right), offset_s=float(-(tau_left + tau_right) / 2), inner_high_v=high,
                     inner_low_v=low, bits=int(len(bits)))


@dataclass(frozen=True)
class CaptureWindow:
    setup_s: float
    hold_s: float
    setup_at_s: float
    hold_at_s: float
    edges: int
    transitions: int


def capture_window(t, clock, data, level, t_start=0.0):
    """The timing window that a flip-flop on clock's rising edges would see on data (a list of waveforms): for each
    rising crossing of level by clock after t_start, the time since the last crossing of level by each data
    waveform before it (setup) and the time to the first one at or after it (hold), each over the edges where
    such a crossing exists. Returns CaptureWindow(setup_s, hold_s: the smallest of each (s); setup_at_s,
    hold_at_s: the clock edges where they occur; edges: the clock edges counted; transitions: the data crossings
    counted). Raises MeasureError for a bad waveform, no clock edge after t_start, or data that never crosses
    level after t_start (no window can be read from it)."""
    t, clock = _waveform(t, clock, "capture_window: clock")
    level = _number(level, "level")
    t_start = _number(t_start, "t_start")
    edges = crossings(t, clock, level, "rise")
    edges = edges[edges > t_start]
    if not len(edges):
        raise MeasureError(f"capture_window: the clock has no rising edge after {t_start!r} s")
    if not isinstance(data, (list, tuple)) or not data:
        raise MeasureError("capture_window: no data waveform given")
    setup = (math.inf, None)
    hold = (math.inf, None)
    count = 0
    for index, wave in enumerate(data):
        _, wave = _waveform(t, wave, f"capture_window: data {index}")
        moves = crossings(t, wave, level, "both")
        moves = moves[moves > t_start]
        if not len(moves):
            raise MeasureError(f"capture_window: data {index} never crosses {level!r} after {t_start!r} s")
        count += len(moves)
        after = np.searchsorted(moves, edges, side="left")      # the first crossing at or after each edge
        for edge, k in zip(edges, after):
            if k > 0 and edge - moves[k - 1] < setup[0]:
                setup = (edge - moves[k - 1], edge)
            if k < len(moves) and moves[k] - edge < hold[0]:
                hold = (moves[k] - edge, edge)
    if setup[1] is None or hold[1] is None:
        raise MeasureError("capture_window: no data crossing before or after any clock edge")
    return CaptureWindow(setup[0], hold[0], setup[1], hold[1], len(edges), count)


@dataclass(frozen=True)
class StartDrift:
    launch_s: np.ndarray      # the launches matched, in order (s)
    drift_s: np.ndarray       # each matched edge's delay less the settled delay (s): < 0 is early
    settled_s: float          # the settled delay: the mean of the matched delays from settled_from on (s)
    rejected: int             # crossings matched to no launch (a start-up pulse of the path, say)


def start_drift(t, v, level, first_launch, period, expected, settled_from):
    """A clock path's drift from its start: the rising crossings of level by v (the path's output), each matched
    with the launch first_launch + j * period (j >= 0) for which its delay lies within a quarter period of
    `expected` (s, the path's delay known to that accuracy); crossings matched to no launch are rejected. The
    drift of each matched edge is its delay less the mean delay of the edges launched from settled_from (s) on.
    Returns StartDrift. Raises MeasureError for a bad waveform, a non-positive period, an expected delay that is not
    a number, fewer than four matched edges before or after settled_from, or two crossings on one launch."""
    t, v = _waveform(t, v, "start_drift")
    level, first_launch = _number(level, "level"), _number(first_launch, "first_launch")
    period, expected = _number(period, "period", positive=True), _number(expected, "expected")
    settled_from = _number(settled_from, "settled_from")
    edges = crossings(t, v, level, "rise")
    j = np.round((edges - first_launch - expected) / period)
    delay = edges - (first_launch + j * period)
    keep = (j >= 0) & (np.abs(delay - expected) < period / 4)
    if len(np.unique(j[keep])) != int(np.count_nonzero(keep)):
        raise MeasureError("start_drift: two crossings match one launch (a glitch on the path?)")
    launch, delay = first_launch + j[keep] * period, delay[keep]
    late = launch >= settled_from
    if np.count_nonzero(late) < 4 or np.count_nonzero(~late) < 4:
        raise MeasureError(f"start_drift: {np.count_nonzero(~late)} matched edges before {settled_from!r} s and "
                           f"{np.count_nonzero(late)} after (at least four each are needed)")
    settled = float(np.mean(delay[late]))
    return StartDrift(launch, delay - settled, settled, int(len(edges) - np.count_nonzero(keep)))


def period_means(t, v, t0, period, settled_from):
    """A node's slow part: its mean over each period from t0 (the periods that the waveform holds whole) less its mean
    over the periods from settled_from on, with each period's middle. Returns (middles (s), means (V)). Raises
    MeasureError for a bad waveform, a non-positive period, or fewer than four whole periods before or after
    settled_from."""
    t, v = _waveform(t, v, "period_means")
    t0, period = _number(t0, "t0"), _number(period, "period", positive=True)
    settled_from = _number(settled_from, "settled_from")
    count = int(np.floor((t[-1] - t0) / period + 1e-9))
    if count < 1:
        raise MeasureError("period_means: no whole period after t0")
    means = []
    for k in range(count):
        grid = np.linspace(t0 + k * period, t0 + (k + 1) * period, 65)
        means.append(float(np.mean(sample(t, v, grid[:-1] + period / 128))))
    middles = t0 + (np.arange(count) + 0.5) * period
    late = middles >= settled_from
    if np.count_nonzero(late) < 4 or np.count_nonzero(~late) < 4:
        raise MeasureError(f"period_means: {np.count_nonzero(~late)} periods before {settled_from!r} s and "
                           f"{np.count_nonzero(late)} after (at least four each are needed)")
    means = np.array(means)
    return middles, means - float(np.mean(means[late]))
