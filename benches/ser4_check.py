"""Check of the ser4 bench: does Q carry the sent PRBS7 bits in order, and how wide are its UIs.

Usage (from /work/main):
    .venv/bin/python benches/ser4_check.py pwl                 print the PWL sources of benches/ser4_tt.sp
    .venv/bin/python benches/ser4_check.py check WAVE [--vdd V] check a wrdata file of that bench
                                                               (vdd defaults to CK's high level)
    .venv/bin/python benches/ser4_check.py windowpwl           print the PWL sources of benches/ser4_window_tt.sp
    .venv/bin/python benches/ser4_check.py window WAVE         errors against the data change time (that bench)

The bench writes (wr_singlescale, wr_vecnames) the columns
    time v(ck) v(q) v(qb) v(ckd) i(vdds) i(vddd) i(vddf) v(d0) v(d1) v(d2) v(d3)
The check takes CK's crossings of vdd/2 (both edges) as the UI boundaries, finds the CK-to-Q delay
from Q's crossings, samples Q in the middle of each delayed UI, finds the lag against the sent bits
and prints the errors and the number of bits compared. It exits non-zero when a bit is wrong, when
fewer than MIN_BITS bits were compared, or when the file is missing or garbled.
Reading, crossings, interpolation, the lag search and the supply integral are ospod.measure's;
the tests of what is particular to this bench are in tests/test_bench_checks.py.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from ospod import measure  # noqa: E402
from ospod.prbs import prbs7  # noqa: E402

SEED = 0x7F          # PRBS7 seed of the bench
NIBBLES = 40         # nibbles sent (160 bits)
GUARD = 1            # first nibble(s) not compared: captured or not depending on the divider's start phase
MIN_BITS = 128
TCK = 1.0 / 600e6    # CK period
UI = TCK / 2
T_FIRST_FALL = 0.5e-9 + 20e-12 + UI   # first CK falling crossing (CK rises 0.5 ns + 20 ps at mid-swing)
EDGE = 40e-12


def sent_bits():
    return prbs7(4 * NIBBLES, SEED)


def pwl_lines(vdd="{vdd}", bits=None, first=None, names=("VD{k} DIN{k}",)):
    """PWL sources for the four nibble lanes: nibble n is held for one CKD period (2 CK periods) and
    changes at first + (n - 1) * 2 * TCK, D0 carrying the first bit of the nibble. By default the
    bench's bits, changing on CK falling crossings."""
    bits = (sent_bits() if bits is None else np.asarray(bits)).reshape(-1, 4)
    first = T_FIRST_FALL if first is None else first
    lines = []
    for name in names:
        for lane in range(4):
            points = [(0.0, bits[0, lane])]
            for n in range(1, len(bits)):
                t = first + (n - 1) * 2 * TCK
                if bits[n, lane] != bits[n - 1, lane]:
                    points.append((t - EDGE / 2, bits[n - 1, lane]))
                    points.append((t + EDGE / 2, bits[n, lane]))
            pairs = [f"{t * 1e9:.4f}n {vdd if b else '0'}" for t, b in points]
            rows = [" ".join(pairs[k:k + 8]) for k in range(0, len(pairs), 8)]
            lines.append(name.format(k=lane) + " 0 PWL(" + rows[0])
            lines += ["+ " + row for row in rows[1:]]
            lines[-1] += ")"
    return lines


# data-window sweep (benches/ser4_window_tt.sp): ideal CKD crossing vdd/2 141 ps after each
# second CK rising crossing (as clkdiv2 gives at tt), D0..D3 changing at CKD rise + offset
WINDOW_CKD0 = 0.52e-9 + 141e-12
WINDOW_OFFSETS_PS = (-60, -30, 0, 30, 1500, 1560, 1620, 1680)
WINDOW_NIBBLES = 24


def window_pwl():
    bits = sent_bits()[:4 * WINDOW_NIBBLES]
    lines = []
    for k, off in enumerate(WINDOW_OFFSETS_PS):
        # the first change is one CKD period after the first CKD rise, plus the offset
        first = WINDOW_CKD0 + 2 * TCK + off * 1e-12
        lines.append(f"* instance {k}: D changes {off} ps after CKD rises")
        lines += pwl_lines(bits=bits, first=first, names=(f"VW{k}{{k}} W{k}D{{k}}",))
    return lines


def window(path, vdd):
    """Characterisation, not a pass/fail check of the bench's errors: errors for each data change time.
    Errors at an offset are a result; an instance that cannot be analysed (no switching, too few
    crossings) is not, so any such instance makes the command fail (returns 1) after every instance
    is printed, and so does a file with no instance analysed."""
    need = ["v(ck)"] + [f"v({n}{k})" for k in range(len(WINDOW_OFFSETS_PS)) for n in ("q", "qb")]
    t, cols = load(path, need)
    want = sent_bits()[4:4 * WINDOW_NIBBLES]
    print(f"offset_ps  errors  compared  (D change after CKD rise; PRBS7 nibbles 1..{WINDOW_NIBBLES - 1})")
    failed = 0
    for k, off in enumerate(WINDOW_OFFSETS_PS):
        q, qb = cols[f"v(q{k})"], cols[f"v(qb{k})"]
        try:
            r = analyse(t, cols["v(ck)"], q, qb, vdd, want, t_start=3e-9)
            errors, n = r["errors"], r["compared"]
        except ValueError as error:
            errors, n = f"fail ({error})", 0
            failed += 1
        print(f"{off:9d}  {errors}  {n}")
    if failed:
        print(f"RESULT: FAIL ({failed} of {len(WINDOW_OFFSETS_PS)} instances could not be analysed)")
        return 1
    print("RESULT: PASS (every instance analysed)")
    return 0


def edge_delays(tck, tq):
    """For each crossing in tq after the first CK crossing, the time since the latest CK crossing before it."""
    pos = np.searchsorted(tck, tq) - 1
    ok = pos >= 0
    return tq[ok] - tck[pos[ok]]


def sample_bits(t, v, boundaries, level):
    """Bits of v at the middle of each interval between consecutive boundaries inside the waveform."""
    mids = 0.5 * (boundaries[1:] + boundaries[:-1])
    mids = mids[(mids > t[0]) & (mids < t[-1])]
    return (measure.sample(t, v, mids) > level).astype(np.int8), mids


def find_lag(got, want):
    """Lag (got index = want index + lag) with the fewest mismatches over the whole of want: (lag, errors)."""
    if len(got) < len(want):
        raise measure.MeasureError(f"only {len(got)} UIs sampled, fewer than the {len(want)} bits to compare")
    # every lag in 0..len(got) - len(want) overlaps all of want, so the lowest rate is the fewest errors
    best = measure.align(want, got, max_lag=len(got) - len(want), min_bits=len(want))
    return best.lag, best.errors


def widths(tq, ui):
    """Intervals between consecutive crossings, their UI counts and their errors from n*UI."""
    gaps = np.diff(tq)
    n = np.rint(gaps / ui).astype(int)
    if np.any(n < 1):
        raise ValueError("two crossings closer than half a UI: a glitch on the output")
    return gaps, n, gaps - n * ui


def analyse(t, ck, q, qb, vdd, want, t_start=None):
    level = vdd / 2
    tck = measure.crossings(t, ck, level, "both")
    if len(tck) < 8:
        raise ValueError("CK has too few crossings: the waveform is not the bench's")
    rise = measure.crossings(t, q, level, "rise")
    fall = measure.crossings(t, q, level, "fall")
    tqb = measure.crossings(t, qb, level, "both")
    if t_start is not None:
        rise, fall, tqb = rise[rise > t_start], fall[fall > t_start], tqb[tqb > t_start]
    tq = np.sort(np.concatenate([rise, fall]))
    if len(tq) < 16:
        raise ValueError("Q has too few crossings: it is not switching")
    delay_rise, delay_fall = edge_delays(tck, rise), edge_delays(tck, fall)
    delay = float(np.median(np.concatenate([delay_rise, delay_fall])))
    got, mids = sample_bits(t, q, tck + delay, level)
    gotb, _ = sample_bits(t, qb, tck + delay, level)
    lag, errors = find_lag(got, want)
    errors_b = int(np.count_nonzero(gotb[lag:lag + len(want)] != 1 - want))
    gaps, n, err = widths(tq, UI)
    # QB crossings paired with the nearest Q crossing
    pair = np.searchsorted(tq, tqb).clip(1, len(tq) - 1)
    near = np.where(np.abs(tq[pair] - tqb) < np.abs(tq[pair - 1] - tqb), tq[pair], tq[pair - 1])
    skew = tqb - near
    return dict(delay=delay, delay_rise=delay_rise, delay_fall=delay_fall,
                lag=lag, t_first=float(mids[lag]), errors=errors, errors_qb=errors_b, compared=len(want),
                ui1=gaps[n == 1], width_err=err, skew=skew)


SUPPLIES = (("i(vdds)", "ser4"), ("i(vddd)", "clkdiv2"), ("i(vddf)", "flops"))


def load(path, need=("v(ck)", "v(q)", "v(qb)")):
    """time and {name: column} of a wrdata file (ospod.measure.read_wrdata, which fails on a bad file)."""
    wave = measure.read_wrdata(path, list(need))
    return wave["time"], wave


def report(r, name="Q"):
    dr, df = r["delay_rise"], r["delay_fall"]
    print(f"bits compared = {r['compared']} (PRBS7 seed 0x{SEED:02X}, nibbles {GUARD}..{NIBBLES - 1})")
    print(f"errors = {r['errors']}")
    print(f"errors_qb = {r['errors_qb']}")
    print(f"lag_ui = {r['lag']}  (first compared bit centred at {r['t_first'] * 1e9:.3f} ns)")
    print(f"ck_to_q_delay_ps = {r['delay'] * 1e12:.1f}")
    print(f"ck_to_q_rise_ps min/max = {dr.min() * 1e12:.1f} / {dr.max() * 1e12:.1f}")
    print(f"ck_to_q_fall_ps min/max = {df.min() * 1e12:.1f} / {df.max() * 1e12:.1f}")
    print(f"ui_width_ps min/max = {r['ui1'].min() * 1e12:.1f} / {r['ui1'].max() * 1e12:.1f}  ({len(r['ui1'])} single UIs)")
    e = r["width_err"]
    print(f"width_error_ps pk-pk = {(e.max() - e.min()) * 1e12:.1f}  (over {len(e)} intervals, each minus n*UI)")
    print(f"q_qb_skew_ps min/max = {r['skew'].min() * 1e12:.1f} / {r['skew'].max() * 1e12:.1f}")


def check(path, vdd=None):
    t, cols = load(path, ("v(ck)", "v(q)", "v(qb)") + tuple(name for name, _ in SUPPLIES))
    if vdd is None:   # the bench's CK swings rail to rail
        vdd = float(np.max(cols["v(ck)"]))
    want = sent_bits()[4 * GUARD:]
    # only Q crossings after the first data could have reached the output (3 ns) are used
    r = analyse(t, cols["v(ck)"], cols["v(q)"], cols["v(qb)"], vdd, want, t_start=3e-9)
    report(r)
    # supply currents over whole CKD periods inside the compared window
    t0 = r["t_first"]
    t1 = t0 + 2 * TCK * ((t[-1] - t0 - UI) // (2 * TCK))
    for name, label in SUPPLIES:
        # i(V) is negative when the source delivers: -i(V) is the current drawn from VDD
        avg = measure.supply_energy(t, vdd, -cols[name], t0, t1) / (vdd * (t1 - t0))
        print(f"idd_{label}_uA = {avg * 1e6:.1f}  (average from VDD, {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns)")
    bad = r["errors"] or r["errors_qb"] or r["compared"] < MIN_BITS
    print("RESULT:", "FAIL" if bad else "PASS")
    return 1 if bad else 0


def main(argv):
    if len(argv) >= 1 and argv[0] == "pwl":
        print("\n".join(pwl_lines()))
        return 0
    if len(argv) >= 1 and argv[0] == "windowpwl":
        print("\n".join(window_pwl()))
        return 0
    if len(argv) >= 2 and argv[0] == "window":
        vdd = float(argv[argv.index("--vdd") + 1]) if "--vdd" in argv else 1.2
        try:
            return window(argv[1], vdd)
        except (OSError, ValueError) as error:
            print(f"RESULT: FAIL ({error})")
            return 1
    if len(argv) >= 2 and argv[0] == "check":
        vdd = float(argv[argv.index("--vdd") + 1]) if "--vdd" in argv else None
        try:
            return check(argv[1], vdd)
        except (OSError, ValueError) as error:
            print(f"RESULT: FAIL ({error})")
            return 1
    print(__doc__)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
