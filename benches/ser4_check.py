"""Check of the ser4 bench: does Q carry the sent PRBS7 bits in order, and how wide are its UIs.

Usage (from /work/main):
    .venv/bin/python benches/ser4_check.py pwl                 print the PWL sources of benches/ser4_tt.sp
    .venv/bin/python benches/ser4_check.py check WAVE [--vdd V] check a wrdata file of that bench
                                                               (vdd defaults to CK's high level)
    .venv/bin/python benches/ser4_check.py selftest            run the checks on synthetic waveforms
    .venv/bin/python benches/ser4_check.py windowpwl           print the PWL sources of benches/ser4_window_tt.sp
    .venv/bin/python benches/ser4_check.py window WAVE         errors against the data change time (that bench)

The bench writes (wr_singlescale, wr_vecnames) the columns
    time v(ck) v(q) v(qb) v(ckd) i(vdds) i(vddd) i(vddf) v(d0) v(d1) v(d2) v(d3)
The check takes CK's crossings of vdd/2 (both edges) as the UI boundaries, finds the CK-to-Q delay
from Q's crossings, samples Q in the middle of each delayed UI, finds the lag against the sent bits
and prints the errors and the number of bits compared. It exits non-zero when a bit is wrong, when
fewer than MIN_BITS bits were compared, or when the file is missing or garbled.
"""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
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
    """Characterisation, not a pass/fail check: errors for each data change time."""
    need = ["v(ck)"] + [f"v({n}{k})" for k in range(len(WINDOW_OFFSETS_PS)) for n in ("q", "qb")]
    t, cols = load(path, need)
    want = sent_bits()[4:4 * WINDOW_NIBBLES]
    print(f"offset_ps  errors  compared  (D change after CKD rise; PRBS7 nibbles 1..{WINDOW_NIBBLES - 1})")
    for k, off in enumerate(WINDOW_OFFSETS_PS):
        q, qb = cols[f"v(q{k})"], cols[f"v(qb{k})"]
        try:
            r = analyse(t, cols["v(ck)"], q, qb, vdd, want, t_start=3e-9)
            errors, n = r["errors"], r["compared"]
        except ValueError as error:
            errors, n = f"fail ({error})", 0
        print(f"{off:9d}  {errors}  {n}")
    return 0


def crossings(t, v, level):
    """Linearly interpolated times where v crosses level; +1 rising, -1 falling."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if len(idx) == 0:
        return np.array([]), np.array([], dtype=int)
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    tc = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    return tc, np.where(above[idx + 1], 1, -1)


def edge_delays(tck, tq):
    """For each crossing in tq, the time since the latest CK crossing before it."""
    pos = np.searchsorted(tck, tq) - 1
    ok = pos >= 0
    return tq[ok] - tck[pos[ok]], ok


def sample(t, v, boundaries, level):
    """Bits of v at the middle of each interval between consecutive boundaries."""
    mids = 0.5 * (boundaries[1:] + boundaries[:-1])
    mids = mids[(mids > t[0]) & (mids < t[-1])]
    return (np.interp(mids, t, v) > level).astype(np.int8), mids


def find_lag(got, want):
    """Lag (got index = want index + lag) with the fewest mismatches over the whole of want."""
    best = None
    for lag in range(0, len(got) - len(want) + 1):
        errors = int(np.count_nonzero(got[lag:lag + len(want)] != want))
        if best is None or errors < best[1]:
            best = (lag, errors)
    if best is None:
        raise ValueError(f"only {len(got)} UIs sampled, fewer than the {len(want)} bits to compare")
    return best


def widths(tq, ui):
    """Intervals between consecutive crossings, their UI counts and their errors from n*UI."""
    gaps = np.diff(tq)
    n = np.rint(gaps / ui).astype(int)
    if np.any(n < 1):
        raise ValueError("two crossings closer than half a UI: a glitch on the output")
    return gaps, n, gaps - n * ui


def analyse(t, ck, q, qb, vdd, want, t_start=None):
    level = vdd / 2
    tck, _ = crossings(t, ck, level)
    if len(tck) < 8:
        raise ValueError("CK has too few crossings: the waveform is not the bench's")
    tq, sq = crossings(t, q, level)
    tqb, _ = crossings(t, qb, level)
    if t_start is not None:
        keep = tq > t_start
        tq, sq = tq[keep], sq[keep]
        tqb = tqb[tqb > t_start]
    if len(tq) < 16:
        raise ValueError("Q has too few crossings: it is not switching")
    delays, ok = edge_delays(tck, tq)
    delay = float(np.median(delays))
    got, mids = sample(t, q, tck + delay, level)
    gotb, _ = sample(t, qb, tck + delay, level)
    lag, errors = find_lag(got, want)
    errors_b = int(np.count_nonzero(gotb[lag:lag + len(want)] != 1 - want))
    gaps, n, err = widths(tq, UI)
    # QB crossings paired with the nearest Q crossing
    pair = np.searchsorted(tq, tqb).clip(1, len(tq) - 1)
    near = np.where(np.abs(tq[pair] - tqb) < np.abs(tq[pair - 1] - tqb), tq[pair], tq[pair - 1])
    skew = tqb - near
    return dict(delay=delay, delay_rise=delays[sq[ok] > 0], delay_fall=delays[sq[ok] < 0],
                lag=lag, t_first=float(mids[lag]), errors=errors, errors_qb=errors_b, compared=len(want),
                ui1=gaps[n == 1], width_err=err, skew=skew)


def load(path, need=("v(ck)", "v(q)", "v(qb)")):
    with open(path) as stream:
        head = stream.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[0] < 100:
        raise ValueError(f"{path}: too few rows")
    cols = {name.lower(): data[:, k] for k, name in enumerate(head)}
    for name in need:
        if name not in cols:
            raise ValueError(f"{path}: no column {name} (has {', '.join(head)})")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise ValueError(f"{path}: time is not increasing")
    return t, cols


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
    t, cols = load(path)
    if vdd is None:   # the bench's CK swings rail to rail
        vdd = float(np.max(cols["v(ck)"]))
    want = sent_bits()[4 * GUARD:]
    # only Q crossings after the first data could have reached the output (3 ns) are used
    r = analyse(t, cols["v(ck)"], cols["v(q)"], cols["v(qb)"], vdd, want, t_start=3e-9)
    report(r)
    # supply currents over whole CKD periods inside the compared window
    t0 = r["t_first"]
    t1 = t0 + 2 * TCK * ((t[-1] - t0 - UI) // (2 * TCK))
    sel = (t >= t0) & (t <= t1)
    for name, label in (("i(vdds)", "ser4"), ("i(vddd)", "clkdiv2"), ("i(vddf)", "flops")):
        if name in cols:
            avg = -np.trapezoid(cols[name][sel], t[sel]) / (t[sel][-1] - t[sel][0])
            print(f"idd_{label}_uA = {avg * 1e6:.1f}  (average from VDD, {t0 * 1e9:.2f} to {t1 * 1e9:.2f} ns)")
    bad = r["errors"] or r["errors_qb"] or r["compared"] < MIN_BITS
    print("RESULT:", "FAIL" if bad else "PASS")
    return 1 if bad else 0


def synthetic(bits, delay, dcd, vdd=1.2, dt=2e-12, edge=50e-12):
    """CK and a Q that sends bits from CK edge 4 on with delay; rising Q edges late by dcd."""
    n_edges = len(bits) + 12
    tck = 0.52e-9 + UI * np.arange(n_edges)
    t = np.arange(0, tck[-1] + UI, dt)
    ck = np.zeros_like(t)
    for k, tc in enumerate(tck):
        ck = np.where(t >= tc, vdd if k % 2 == 0 else 0.0, ck)
    level = np.zeros_like(t)
    prev = 0
    for k, b in enumerate(bits):
        tb = tck[4 + k] + delay + (dcd if (b and not prev) else 0.0)
        level = np.where(t >= tb, b * vdd, level)
        prev = b
    kernel = np.ones(int(edge / dt)) / int(edge / dt)
    q = np.convolve(level, kernel, mode="same")
    return t, ck, q, vdd - q


def selftest():
    rng = np.random.default_rng(1)
    bits = rng.integers(0, 2, 200).astype(np.int8)
    want = bits[10:170]
    # 1: known delay, no distortion: lag 4 + 10, no errors, delay and widths as built
    t, ck, q, qb = synthetic(bits, 150e-12, 0.0)
    r = analyse(t, ck, q, qb, 1.2, want)
    assert r["lag"] == 14 and r["errors"] == 0 and r["errors_qb"] == 0, r
    assert abs(r["delay"] - 150e-12) < 5e-12, r["delay"]
    assert np.ptp(r["width_err"]) < 6e-12, np.ptp(r["width_err"])
    # 2: rising edges 20 ps late: single-UI ones 20 ps short, zeros 20 ps long -> pk-pk 40 ps
    t, ck, q, qb = synthetic(bits, 150e-12, 20e-12)
    r = analyse(t, ck, q, qb, 1.2, want)
    assert r["errors"] == 0
    assert 34e-12 < np.ptp(r["width_err"]) < 46e-12, np.ptp(r["width_err"])
    assert abs(r["ui1"].min() - (UI - 20e-12)) < 4e-12 and abs(r["ui1"].max() - (UI + 20e-12)) < 4e-12
    rise, fall = np.median(r["delay_rise"]), np.median(r["delay_fall"])
    assert abs(rise - 170e-12) < 5e-12 and abs(fall - 150e-12) < 5e-12, (rise, fall)
    # 3: one flipped bit is found as one error, in either direction
    flipped = bits.copy(); flipped[60] ^= 1
    t, ck, q, qb = synthetic(flipped, 150e-12, 0.0)
    assert analyse(t, ck, q, qb, 1.2, want)["errors"] == 1
    # 4: a stuck output and a too-short record must fail
    for bad in (lambda: analyse(t, ck, np.zeros_like(q), qb, 1.2, want),
                lambda: find_lag(np.zeros(50, np.int8), want)):
        try:
            bad()
        except ValueError:
            continue
        raise AssertionError("a stuck or short record was accepted")
    print("selftest: PASS")
    return 0


def main(argv):
    if len(argv) >= 1 and argv[0] == "pwl":
        print("\n".join(pwl_lines()))
        return 0
    if len(argv) >= 1 and argv[0] == "windowpwl":
        print("\n".join(window_pwl()))
        return 0
    if len(argv) >= 2 and argv[0] == "window":
        vdd = float(argv[argv.index("--vdd") + 1]) if "--vdd" in argv else 1.2
        return window(argv[1], vdd)
    if len(argv) >= 1 and argv[0] == "selftest":
        return selftest()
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
