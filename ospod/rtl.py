"""The logic's runner and its self-checking bench: ospod_byte on Icarus Verilog under cocotb, with the model
in the loop (docs/interfaces.md, "The logic's runner").

    find_codes(model_json, folder) -> dict   reset, ZQ, training and framing on one model; the codes found
    find_zq(model_json, folder) -> dict      ZQ calibration only
    python -m ospod.rtl bench                the sign-off bench `logic`: prints failures = N and checks = M

The bench has two parts. First ospod_train alone (tests/logic/test_train.py, HDL top tests/logic/tb_train.sv)
on pass tables of known shape, one for each part of the window rule. Then ospod_byte (tests/logic/test_byte.py,
HDL top tests/logic/tb_byte.sv), whose analog ports the bench answers through the model only: the ZQ
comparator from Model.zq_cmp, the slicers' decisions from Model.slicer_bits at the Vref and delay codes on
the ports. Its cases are every tests/cases/model_*.json, and from each of them the derived
cases: an open ZQ resistor, ZQ shorted to VDDQ, a pull-up replica too weak to reach its target, a closed eye (the read pulse scaled down until no point
passes), a ZQ time-out and a training time-out (small limits written in the registers); and, on the first
model, the registers (read, write, override reaching the ports), the write path, a short ZQ calibration, and
a narrow Vref DAC (every Vref code passes: the window spans the whole range of codes).

This module also holds the bench's own reference computations (what the four-try search must give, whether
a point passes, the window centre), which tests/test_rtl.py tests on small known inputs.
A check that cannot run fails; a bench that cannot run at all (no simulator, a compile error, a crash)
raises RtlError, and the command then exits 1 and prints no figure.
"""

import argparse
import json
import os
import pathlib
import shutil
import sys
import time
import zlib

import numpy as np

from . import prbs

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL_FILES = ["ospod_prbs7.sv", "ospod_tx_gearbox.sv", "ospod_rx_gearbox.sv", "ospod_zq_cal.sv",
             "ospod_train.sv", "ospod_regs.sv", "ospod_ctrl.sv", "ospod_byte.sv"]
BENCH_DIR = ROOT / "tests" / "logic"
CASES_DIR = ROOT / "tests" / "cases"
VREF_CODES = 64
CAL_CODES = 16
PRE = 64                 # the burst's preamble of ones (bits), tb_byte's PRE
CLK75_S = 13.336e-9      # the bench's word clock period (s), tb_byte's clocks


class RtlError(RuntimeError):
    """The logic bench could not run (a missing simulator or file, a compile error, a crash)."""


# ---------------------------------------------------------------- reference computations


def dly_bits():
    """The strobe delay line's code width, from the `.subckt dqs_dly` line of its circuit (read each run)."""
    text = (ROOT / "circuits" / "dqs_dly.sp").read_text()
    import re
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"(?mi)^\.subckt\s+dqs_dly\s+(.*)$", joined)
    if not match:
        raise RtlError("circuits/dqs_dly.sp has no .subckt dqs_dly line")
    names = set(match[1].split())
    width = 0
    while f"DLY{width}" in names:
        width += 1
    if width == 0:
        raise RtlError("dqs_dly has no DLY0 pin")
    return width


def four_try_search(answer):
    """The RTL's search on a comparator function answer(code) -> 0/1: four tries, MSB first, keep the bit on 1."""
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if answer(trial):
            code = trial
    return code


def crossing_code(answers):
    """What the four-try search must give on a comparator table answers[0..15] (1 = above target, code up).

    The table must fall once from 1 to 0 as the code rises (1 for codes below k, 0 from k on); the search then
    ends on the highest code still above its target, k - 1 (0 when even code 0 answers 0, 15 when every code
    answers 1). Returns (code, saturated): saturated when the code is 0 or 15, which the RTL flags as a failure.
    Raises ValueError for a table that is not of that form (the expected code would not be defined)."""
    answers = [int(a) for a in answers]
    if len(answers) != CAL_CODES or any(a not in (0, 1) for a in answers):
        raise ValueError(f"a comparator table needs 16 answers of 0/1, got {answers}")
    k = answers.index(0) if 0 in answers else CAL_CODES
    if any(answers[k:]):
        raise ValueError(f"comparator table is not monotone (1s then 0s): {answers}")
    code = max(k - 1, 0)
    return code, code in (0, CAL_CODES - 1)


def expected_zq(model):
    """The codes the RTL must find on a model: pull-down first, then pull-up against that pull-down code.
    Returns {"pdcal", "pucal", "pd_fail", "pu_fail"} (pucal None when the pull-down fails)."""
    pd, pd_fail = crossing_code([model.zq_cmp(0, c, 7) for c in range(CAL_CODES)])
    if pd_fail:
        return {"pdcal": pd, "pucal": None, "pd_fail": True, "pu_fail": False}
    pu, pu_fail = crossing_code([model.zq_cmp(1, pd, c) for c in range(CAL_CODES)])
    return {"pdcal": pd, "pucal": pu, "pd_fail": False, "pu_fail": pu_fail}


def cmp_table(model):
    """The comparator's answers for tb_byte: bit {phase, pdcal, pucal} (phase * 256 + pdcal * 16 + pucal)."""
    value = 0
    for phase in (0, 1):
        for pd in range(CAL_CODES):
            for pu in range(CAL_CODES):
                if model.zq_cmp(phase, pd, pu):
                    value |= 1 << (phase * 256 + pd * 16 + pu)
    return value


PERIOD = prbs.prbs7(prbs.PERIOD)


def is_prbs7_period(decisions):
    """True if a 127-bit periodic stream is a cyclic shift of PRBS7: not all zeros, and
    b[n] = b[n - 7] ^ b[n - 6] at every n (cyclically). Every non-zero stream that obeys the recurrence is
    a shift of the one m-sequence, which is what the RTL's self-synchronising checker accepts."""
    d = np.asarray(decisions, dtype=np.int8)
    if d.shape != (prbs.PERIOD,):
        raise ValueError(f"a PRBS7 period has 127 bits, got shape {d.shape}")
    if not d.any():
        return False
    return bool(np.all(d == (np.roll(d, 7) ^ np.roll(d, 6))))


def point_passes(model, vref_code, dly_code):
    """Whether the model's slicers pass PRBS7 error-free at a pair of codes (one period, periodic)."""
    return is_prbs7_period(model.slicer_bits(PERIOD, vref_code, dly_code))


def window(passes):
    """The training's window rule on a list of pass flags (index = code).

    Runs of passing codes; the longest run that touches neither end (code 0, the last code) is chosen,
    else the longest run (clipped); among runs of one length the lowest. Returns
    (start, length, centre, clipped) with centre = start + (length - 1) // 2, or None when nothing passes."""
    flags = [bool(p) for p in passes]
    if len(flags) < 2:
        raise ValueError("a sweep needs at least two codes")
    last = len(flags) - 1
    runs, start = [], None
    for code, ok in enumerate(flags + [False]):
        if ok and start is None:
            start = code
        elif not ok and start is not None:
            runs.append((start, code - start))
            start = None
    if not runs:
        return None
    inner = [r for r in runs if r[0] != 0 and r[0] + r[1] - 1 != last]
    pool, clipped = (inner, False) if inner else (runs, True)
    best = max(pool, key=lambda r: (r[1], -r[0]))
    return best[0], best[1], best[0] + (best[1] - 1) // 2, clipped


def case_config(name):
    """The unknown phases the bench picks for a case, from a fixed seed (the CRC-32 of the case's name):
    or_, of_ (the rise and fall des2 pairs' offsets, d = or_ - of_ in -1..2), qr, qf (Q1 holds the earlier
    bit), shift (line bits before burst bit 0: which slicer gets bit 0, and the DRAM's latency in bits),
    lat (clk300 cycles from the gate's opening to the burst)."""
    rng = np.random.default_rng(zlib.crc32(name.encode()))
    pairs = [(o, f) for o in (0, 1, 2) for f in (0, 1)]
    or_, of_ = pairs[int(rng.integers(len(pairs)))]
    return {"or_": or_, "of_": of_, "qr": int(rng.integers(2)), "qf": int(rng.integers(2)),
            "shift": int(rng.integers(4)), "lat": int(rng.integers(8))}


def expected_sel(cfg):
    """The alignment select that undoes a case's order: {d + 1, qf, qr} (ospod_rx_gearbox's sel)."""
    d = cfg["or_"] - cfg["of_"]
    return ((d + 1) << 2) | (cfg["qf"] << 1) | cfg["qr"]


def aligner_streams(cfg, bits, cycles):
    """The serial stream that ospod_rx_gearbox would form from tb_byte's des2 outputs, for every select:
    {sel: list of bits}, for line bits `bits` (a callable j -> 0/1) over `cycles` clk300 cycles.
    A Python twin of the RTL's aligner and of tb_byte's routing, for the bench's own tests."""
    def rx(m):
        R = lambda k: bits(2 * k)
        F = lambda k: bits(2 * k + 1)
        a, b = R(2 * m + cfg["or_"]), R(2 * m + cfg["or_"] + 1)
        c, d = F(2 * m + cfg["of_"]), F(2 * m + cfg["of_"] + 1)
        rq0, rq1 = (b, a) if cfg["qr"] else (a, b)
        fq0, fq1 = (d, c) if cfg["qf"] else (c, d)
        return rq0, rq1, fq0, fq1
    out = {}
    for sel in range(16):
        stream, prev = [], None
        for m in range(cycles):
            rq0, rq1, fq0, fq1 = rx(m)
            r1, r2 = (rq1, rq0) if sel & 1 else (rq0, rq1)
            f1, f2 = (fq1, fq0) if sel & 2 else (fq0, fq1)
            if prev is not None:
                r1p, r2p, f1p, f2p = prev
                dcode = sel >> 2
                nib = [[r1, f2p, r2, f1], [r1, f1, r2, f2], [r2p, f1, r1, f2], [r1p, f1, r2p, f2]][dcode]
                stream += nib
            prev = (r1, r2, f1, f2)
        out[sel] = stream
    return out


def closed_eye(data, model_cls, codes_dly):
    """A derived model whose read pulse is scaled down (halved each step) until no point of the Vref and
    delay codes passes. Returns (data, scale); raises RtlError if eight halvings do not close it."""
    scale = 1.0
    for _ in range(8):
        scale /= 2
        derived = json.loads(json.dumps(data))
        derived["read"]["p_v"] = [p * scale for p in data["read"]["p_v"]]
        derived["read"]["v1_v"] = data["read"]["v0_v"] + (data["read"]["v1_v"] - data["read"]["v0_v"]) * scale
        model = model_cls(derived)
        if not any(point_passes(model, v, d) for v in range(VREF_CODES) for d in range(codes_dly)):
            derived["generator"] = f"ospod.rtl closed_eye: {data.get('generator', '?')}, read pulse x {scale}"
            return derived, scale
    raise RtlError("the read pulse scaled by 1/256 still passes at some point: no closed-eye case")


# ---------------------------------------------------------------- the simulator


def _simulator_check():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RtlError("Icarus Verilog (iverilog, vvp) is not on PATH")
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise RtlError(f"cocotb is not installed in this Python ({error})") from None


def run_cases(cases, folder, rtl_dir=None, top="tb_byte", module="test_byte", rtl_files=RTL_FILES):
    """Build an HDL top of tests/logic (tb_byte with the whole RTL, or tb_train with ospod_train) and run its
    cocotb test on a list of cases (dicts: name, kind, model, and what the kind needs). Returns the bench's
    results (dict with 'cases' and 'checks'). Raises RtlError if the bench could not run or did not finish
    every case."""
    _simulator_check()
    from cocotb_tools.runner import get_runner
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    rtl_dir = pathlib.Path(rtl_dir) if rtl_dir else ROOT / "rtl"
    sources = [rtl_dir / name for name in rtl_files] + [BENCH_DIR / f"{top}.sv"]
    for path in sources:
        if not path.is_file():
            raise RtlError(f"missing HDL source {path}")
    width = dly_bits()
    case_file = folder / "cases.json"
    result_file = folder / "results.json"
    case_file.write_text(json.dumps({"dly_bits": width, "cases": cases}, indent=1))
    if result_file.exists():
        result_file.unlink()
    runner = get_runner("icarus")
    build_log = folder / "build.log"
    try:
        runner.build(sources=[str(p) for p in sources], hdl_toplevel=top, parameters={"DLY_BITS": width},
                     build_dir=str(folder / "sim_build"), timescale=("1ps", "1ps"), always=True,
                     build_args=["-Wno-sensitivity-entire-vector", "-Wno-sensitivity-entire-array"],
                     log_file=str(build_log))
    except Exception as error:                      # the runner raises on a compile error
        log = build_log.read_text()[-3000:] if build_log.exists() else ""
        raise RtlError(f"the RTL or bench did not compile: {error}\n{log}") from None
    env = {"OSPOD_LOGIC_CASES": str(case_file), "OSPOD_LOGIC_RESULTS": str(result_file)}
    test_log = folder / "sim.log"
    for path in (str(ROOT), str(BENCH_DIR)):      # the runner hands sys.path to the simulator's Python
        if path not in sys.path:
            sys.path.insert(0, path)
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=str(folder / "sim_build"),
                    test_dir=str(folder), extra_env=env, log_file=str(test_log),
                    results_xml=str(folder / "results.xml"), seed=1)
    except Exception as error:
        raise RtlError(f"the bench did not run: {error}") from None
    if not result_file.is_file():
        tail = test_log.read_text()[-3000:] if test_log.exists() else ""
        raise RtlError(f"the bench wrote no results (crash?): see {test_log}\n{tail}")
    results = json.loads(result_file.read_text())
    if not results.get("complete"):
        raise RtlError(f"the bench stopped before its last case: {results.get('error', '?')} (see {test_log})")
    return results


def _model_data(model_json):
    from .model import Model, ModelError
    path = pathlib.Path(model_json)
    try:
        Model.load(path)
    except ModelError as error:
        raise RtlError(str(error)) from None
    return path


class ZqPart:
    """The zq part of a model JSON alone, for find_zq: ospod.ron writes a model file with only its legs and
    zq sections. The comparator is the model's own equation (Model.zq_cmp) on these fields; the fields are
    checked as the model checks them (a missing or garbled one raises ModelError)."""

    def __init__(self, data):
        from . import model as om
        if not isinstance(data, dict):
            raise om.ModelError("model: the JSON is not an object")
        self.data = data
        self.vddq = om._num(om._field(data, "vddq", "model"), "vddq", positive=True)
        zq = om._group(data, "zq")
        self.rzq_ohm = om._num(om._field(zq, "rzq_ohm", "zq"), "zq.rzq_ohm", positive=True)
        self.zq_pd_ohm = om._vec(om._field(zq, "pd_ohm", "zq"), "zq.pd_ohm", om.CAL_CODES, positive=True)
        self.zq_pu_ohm = om._vec(om._field(zq, "pu_ohm", "zq"), "zq.pu_ohm", om.CAL_CODES, positive=True)
        self.cmp_offset_v = om._num(om._field(zq, "cmp_offset_v", "zq"), "zq.cmp_offset_v")
        self.zq_settle_s = om._num(om._field(zq, "settle_s", "zq"), "zq.settle_s", nonneg=True)

    def zq_cmp(self, phase, pdcal, pucal):
        """Model.zq_cmp (ospod/model.py), on this part's fields."""
        from .model import Model
        return Model.zq_cmp(self, phase, pdcal, pucal)

    @classmethod
    def load(cls, path):
        from .model import ModelError
        path = pathlib.Path(path)
        try:
            data = json.loads(path.read_text())
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror or error})") from None
        except json.JSONDecodeError as error:
            raise ModelError(f"{path}: not JSON ({error})") from None
        try:
            return cls(data)
        except ModelError as error:
            raise ModelError(f"{path}: {error}") from None


def find_codes(model_json, folder):
    """Run ospod_byte from reset through ZQ, training and framing on a model; return what its registers show:
    {"pdcal", "pucal", "vref", "dly", "zq_fail", "train_fail", "clipped", "clipped_dly", "clipped_vref",
     "zq_timeout", "train_timeout", "d1", "dly_window", "vref_window", "state", "mission"}."""
    path = _model_data(model_json)
    results = run_cases([{"name": f"find:{path.name}", "kind": "find", "model": str(path.resolve())}], folder)
    codes = results["cases"][0]["codes"]
    if not codes.pop("finished"):
        raise RtlError(f"the logic did not reach mission or a flagged failure on {path} within the bench's wait")
    return codes


def find_zq(model_json, folder):
    """Run ospod_byte's ZQ calibration alone on a model: {"pdcal", "pucal", "zq_fail", "zq_timeout",
    "pd_fail", "pu_fail"} as its registers show them. The model file needs only its zq part (and vddq):
    ospod.ron's model_zq.json. pdcal and pucal are the registers' codes, which keep their reset value (7)
    when the calibration fails (zq_fail)."""
    from .model import ModelError
    path = pathlib.Path(model_json)
    try:
        ZqPart.load(path)
    except ModelError as error:
        raise RtlError(str(error)) from None
    results = run_cases([{"name": f"zq:{path.name}", "kind": "zq", "model": str(path.resolve())}], folder)
    codes = results["cases"][0]["codes"]
    if not codes.pop("finished"):
        raise RtlError(f"the logic's ZQ calibration did not end on {path} within the bench's wait")
    return codes


def bench_cases(folder, case_dir=None):
    """The logic bench's cases: every model_*.json of tests/cases and the cases derived from each."""
    from .model import Model, ModelError
    case_dir = pathlib.Path(case_dir) if case_dir else CASES_DIR
    models = sorted(case_dir.glob("model_*.json"))
    if not models:
        raise RtlError(f"no model_*.json in {case_dir}: the logic bench has no case")
    folder = pathlib.Path(folder)
    derived_dir = folder / "derived"
    derived_dir.mkdir(parents=True, exist_ok=True)
    codes_dly = 1 << dly_bits()
    cases = []
    for index, path in enumerate(models):
        try:
            data = json.loads(path.read_text())
            model = Model(data)
        except (OSError, ValueError, ModelError) as error:
            raise RtlError(f"{path}: {error}") from None
        if model.dly_codes < codes_dly:
            raise RtlError(f"{path}: the model has {model.dly_codes} delay codes, the delay line "
                           f"(circuits/dqs_dly.sp) {codes_dly}: the model is older than the circuit")
        stem = path.stem
        cases.append({"name": stem, "kind": "full", "model": str(path.resolve())})
        for kind, change in (("open_zq", 1e12), ("short_zq", 1e-3)):
            derived = json.loads(json.dumps(data))
            derived["zq"]["rzq_ohm"] = change
            derived["generator"] = f"ospod.rtl bench_cases: {stem} with rzq_ohm = {change}"
            out = derived_dir / f"{stem}_{kind}.json"
            out.write_text(json.dumps(derived))
            cases.append({"name": f"{stem}:{kind}", "kind": kind, "model": str(out.resolve())})
        weak = json.loads(json.dumps(data))       # a pull-up replica three times too weak: only its side fails
        weak["zq"]["pu_ohm"] = [3 * r for r in data["zq"]["pu_ohm"]]
        weak["generator"] = f"ospod.rtl bench_cases: {stem} with the replica pull-up x 3"
        out = derived_dir / f"{stem}_weak_pu.json"
        out.write_text(json.dumps(weak))
        cases.append({"name": f"{stem}:weak_pu", "kind": "weak_pu", "model": str(out.resolve())})
        closed, scale = closed_eye(data, Model, codes_dly)
        out = derived_dir / f"{stem}_closed_eye.json"
        out.write_text(json.dumps(closed))
        cases.append({"name": f"{stem}:closed_eye", "kind": "closed_eye", "model": str(out.resolve()), "scale": scale})
        cases.append({"name": f"{stem}:zq_timeout", "kind": "zq_timeout", "model": str(path.resolve()), "limit": 40})
        cases.append({"name": f"{stem}:train_timeout", "kind": "train_timeout", "model": str(path.resolve()), "limit": 2})
        if index == 0:
            cases.append({"name": f"{stem}:regs", "kind": "regs", "model": str(path.resolve())})
            # a narrow Vref DAC (64 codes over +/- 20 mV about the middle of the swing): every Vref code
            # passes, so the Vref window spans the whole range (a run of 64 codes, clipped at both ends)
            narrow = json.loads(json.dumps(data))
            middle = 0.5 * (data["read"]["v0_v"] + data["read"]["v1_v"])
            narrow["vref"]["v"] = [middle - 0.02 + 0.04 * k / (VREF_CODES - 1) for k in range(VREF_CODES)]
            narrow["generator"] = f"ospod.rtl bench_cases: {stem} with Vref codes over +/- 20 mV about {middle:.3f} V"
            out = derived_dir / f"{stem}_narrow_vref.json"
            out.write_text(json.dumps(narrow))
            cases.append({"name": f"{stem}:narrow_vref", "kind": "full", "model": str(out.resolve())})
    return cases


def bench(folder, case_dir=None, rtl_dir=None):
    """The whole logic bench: ospod_train's unit check (tb_train, pass tables of known shape), then the byte
    with the model in the loop (tb_byte, every case of bench_cases). Returns (failures, checks, results)."""
    folder = pathlib.Path(folder)
    cases = bench_cases(folder, case_dir)
    unit = run_cases([], folder / "train_unit", rtl_dir, top="tb_train", module="test_train",
                     rtl_files=["ospod_train.sv"])
    results = run_cases(cases, folder / "byte", rtl_dir)
    results["cases"] = unit["cases"] + results["cases"]
    results["checks"] = unit["checks"] + results["checks"]
    checks = results["checks"]
    if not checks:
        raise RtlError("the bench made no check")
    failures = [c for c in checks if not c["ok"]]
    return len(failures), len(checks), results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    b = sub.add_parser("bench", help="the self-checking logic bench (sign-off bench `logic`)")
    b.add_argument("--folder", default=None, help="work folder (default $SIGNOFF_DIR or build/rtl/bench)")
    f = sub.add_parser("find", help="find_codes on one model")
    f.add_argument("model")
    f.add_argument("--folder", default=str(ROOT / "build" / "rtl" / "find"))
    args = parser.parse_args(argv)
    if args.command == "find":
        print(json.dumps(find_codes(args.model, args.folder), indent=1))
        return 0
    folder = pathlib.Path(args.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "bench")
    started = time.monotonic()
    failures, checks, results = bench(folder)
    for check in results["checks"]:
        status = "ok  " if check["ok"] else "FAIL"
        detail = str(check["detail"]).replace("=", ":")       # only the two figures below carry ' = '
        print(f"# {status} {check['case']}: {check['name']}: {detail}")
    print(f"# {len(results['cases'])} cases, {time.monotonic() - started:.0f} s")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RtlError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
