"""The logic's run through the kit's stock OpenROAD flow, and the judge of the routed result (sign-off bench flow).

    python -m ospod.flow build [--build build/flow] [--threads 4]   the flow (make flow; .ci/run's build step)
    python -m ospod.flow judge [--build build/flow] [--out DIR]     sign-off bench flow: judges the build
    python -m ospod.flow run   [--build build/flow] [--threads 4]   both, by hand

The build is the logic's layout, built from rtl/ like the leg array's GDS (make layout): it copies rtl/*.sv to
BUILD/rtl, runs the flow in BUILD/orfs and records each stage's time in BUILD/build.json. The judge refuses a
build whose RTL copy differs from rtl/ as it is (or a missing build, record or database), so a figure is never
that of older logic; it then times the routed database at each corner into DIR and reads the router's report.
The judge prints setup_slack_ns, hold_slack_ns (the worst of the slow and the fast corner), route_violations (the detailed
router's report), max_slew_violations and max_cap_violations (the worst corner's counts against the Liberty's and
the SDC's limits; the fanout count crashes this OpenROAD build and is not read), the worst slack over limit of slew and capacitance at each corner, and clocks,
cells, area_um2, flow_wall_s, flow_cpu_s, the slacks at each corner and each stage's wall time. It fails (exit 1, no
figure) on a corner with no clock, with untimed logic (check_setup: an unclocked register, an unconstrained endpoint,
a loop, a pin with two clocks, a generated clock off its source), with an infinite slack (nothing timed) or with no
slew or capacitance limit (their checks could not run); and after printing the figures (exit 1) when any slew or
capacitance violation is left.

The flow: make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=BUILD/orfs FLOW_VARIANT=base, stage by stage
(synth, floorplan, place, cts, route, then the final report that writes 6_final.odb; no GDS), on rtl/*.sv as they
are when the run starts (copied to BUILD/rtl), top ospod_byte; nothing is written under $FLOW_HOME. BUILD/orfs and
BUILD/rtl are removed first, so every run starts from the RTL.
The judge: flow/judge.tcl in a fresh openroad session for each corner, one corner's Liberty loaded: the routed
database extracted with the flow's OpenRCX rules, its R and C scaled to the corner (slow x 1.11, fast x 0.89,
the spread of about 11 % that sign-off's help gives for this kit's extraction), timed against flow/ospod_byte.sdc
(propagated clocks, port budgets at the mean clock arrival, 5 % derate early and late).

A build in progress: .ci/run holds an exclusive lock (flock) on BUILD/.lock over its `make flow`, which it starts
beside the sign-off runs; the judge takes that lock shared before it reads the build, so it waits for the build to
end (and then refuses it if it failed or is missing). With no lock file, or nobody holding it, the judge reads at once.

DIR is --out, else $SIGNOFF_DIR (under sign-off: the bench's folder), else the build folder. A failed make, a
missing or stale build, report or log, or a line that can't be parsed exits non-zero with the reason.
"""

import argparse
import fcntl
import json
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow"
CONFIG = FLOW_DIR / "config.mk"
SDC = FLOW_DIR / "ospod_byte.sdc"
JUDGE = FLOW_DIR / "judge.tcl"
PLATFORM = "ihp-sg13g2"
DESIGN = "ospod_byte"
VARIANT = "base"
STAGES = ["synth", "floorplan", "place", "cts", "route", "final"]
# Each corner: the kit's Liberty (the flow's SLOW_LIB_FILES and FAST_LIB_FILES) and the scale of R and C.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
def _ratio(value):
    """A slack over limit, or 'none' where no limit is set (None)."""
    return None if value == "none" else float(value)


UNTIMED = ("unclocked", "unconstrained", "loops", "multiple_clock", "generated_clocks")
JUDGE_FIGURES = {"setup_slack_ns": float, "hold_slack_ns": float, "cells": int, "area_um2": float, "clocks": int,
                 "async_endpoints": int,
                 **{f"untimed_{kind}": int for kind in UNTIMED},
                 "max_slew_violations": int, "max_cap_violations": int,
                 "max_slew_slack_ratio": _ratio, "max_cap_slack_ratio": _ratio}
INFINITE_NS = 1e6        # a worst slack this large is OpenSTA's infinity: no path of that kind is timed


class FlowError(RuntimeError):
    """The flow or its judge could not produce the figures."""


# ---------------------------------------------------------------- parsers

_JUDGE_LINE = re.compile(r"^judge (\w+) = (\S+)\s*$")


def parse_judge(text):
    """The figures of one corner from the judge's output: {'corner': NAME, 'setup_slack_ns': ..., ...}.

    Every figure of JUDGE_FIGURES and the corner must be there exactly once and parse; a 'judge error:' line,
    an unknown figure or a garbled value fails."""
    found = {}
    for line in text.splitlines():
        if line.startswith("judge error:"):
            raise FlowError(line)
        if not line.startswith("judge "):
            continue
        match = _JUDGE_LINE.match(line)
        if not match:
            raise FlowError(f"unparsed judge line: {line!r}")
        name, value = match.groups()
        if name in found:
            raise FlowError(f"judge printed {name} twice")
        if name == "corner":
            found[name] = value
            continue
        if name not in JUDGE_FIGURES:
            raise FlowError(f"unknown judge figure: {line!r}")
        try:
            found[name] = JUDGE_FIGURES[name](value)
        except ValueError:
            raise FlowError(f"unparsed judge value: {line!r}") from None
    missing = [name for name in ["corner", *JUDGE_FIGURES] if name not in found]
    if missing:
        raise FlowError(f"judge output lacks {', '.join(missing)}")
    return found


def check_timed(result):
    """A corner's judge result is of a timed design: at least one clock, no register clock pin that no clock
    reaches, no endpoint without a timed path, no combinational loop, no pin with two clocks, no generated clock off
    its source, finite setup and hold slacks (OpenSTA's infinite slack means nothing was timed), and slew and
    capacitance limits that exist (else their checks could not run). Returns the result; else FlowError."""
    corner = result.get("corner", "?")
    if result["clocks"] < 1:
        raise FlowError(f"the judge at {corner} finds no clock: nothing is timed")
    untimed = {kind: result[f"untimed_{kind}"] for kind in UNTIMED if result[f"untimed_{kind}"]}
    if untimed:
        raise FlowError(f"the judge at {corner} finds untimed logic (check_setup): "
                        + ", ".join(f"{count} {kind.replace('_', ' ')}" for kind, count in untimed.items()))
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not abs(result[name]) < INFINITE_NS:
            raise FlowError(f"the judge at {corner}: {name} = {result[name]:g}, infinite: no path is timed")
    for name in ("max_slew_slack_ratio", "max_cap_slack_ratio"):
        if result[name] is None:
            raise FlowError(f"the judge at {corner}: no {name.split('_')[1]} limit is set, its check could not run")
    return result


def drv_violations(results):
    """The worst count over the corners of each design-rule violation (max slew, max capacitance)."""
    return {name: max(r[name] for r in results) for name in ("max_slew_violations", "max_cap_violations")}


def worst_of(results):
    """The worst setup and hold slack over the corners' results, with the corner each came from.

    Needs one result for each corner of CORNERS, no more."""
    names = sorted(r["corner"] for r in results)
    if names != sorted(CORNERS):
        raise FlowError(f"judged corners {names}, expected {sorted(CORNERS)}")
    setup = min(results, key=lambda r: r["setup_slack_ns"])
    hold = min(results, key=lambda r: r["hold_slack_ns"])
    return {"setup_slack_ns": setup["setup_slack_ns"], "setup_corner": setup["corner"],
            "hold_slack_ns": hold["hold_slack_ns"], "hold_corner": hold["corner"]}


_DRC_HEAD = re.compile(r"^\s*violation type:\s*\S.*$")
_DRC_SRCS = re.compile(r"^\s*srcs:.*$")
_DRC_BBOX = re.compile(r"^\s*bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+\s*$")
_DRC_OTHER = re.compile(r"^\s*(congestion information|comment):.*$")


def parse_drc_report(text):
    """The count of violations in the detailed router's report (detailed_route -output_drc).

    Each violation is a 'violation type:' line followed by its 'srcs:' and 'bbox = ... on Layer' lines. An empty
    report is no violation; any other line, or a violation without its bounding box, fails."""
    count = 0
    open_entry = False
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if _DRC_HEAD.match(line):
            if open_entry:
                raise FlowError(f"route report line {number}: a violation without its bbox line")
            count += 1
            open_entry = True
        elif _DRC_SRCS.match(line) or _DRC_OTHER.match(line):
            if not open_entry:
                raise FlowError(f"route report line {number}: {line.strip()!r} outside a violation")
        elif _DRC_BBOX.match(line):
            if not open_entry:
                raise FlowError(f"route report line {number}: a bbox outside a violation")
            open_entry = False
        else:
            raise FlowError(f"route report line {number}: unparsed {line.strip()!r}")
    if open_entry:
        raise FlowError("route report ends inside a violation")
    return count


_ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def parse_route_log(text):
    """The violations left after the detailed router's last iteration (its log's last DRT-0199 line);
    the log must show the router's end (DRT-0198 'Complete detail routing')."""
    counts = [int(m.group(1)) for m in map(_ROUTE_COUNT.search, text.splitlines()) if m]
    if not counts:
        raise FlowError("the detailed router's log has no 'Number of violations' line")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        raise FlowError("the detailed router's log does not show the end of detailed routing")
    return counts[-1]


_ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.")


def parse_elapsed(text):
    """The seconds of an ORFS step log's 'Elapsed time: [H:]M:S.ss[h:]min:sec.' line."""
    for line in text.splitlines():
        match = _ELAPSED.match(line)
        if match:
            hours, minutes, seconds = match.groups()
            return int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
    raise FlowError("no 'Elapsed time' line")


# ---------------------------------------------------------------- the run

def _dirs(work):
    tail = pathlib.Path(PLATFORM) / DESIGN / VARIANT
    return {kind: work / kind / tail for kind in ("logs", "reports", "results")}


def flow_home():
    """ORFS's flow folder: $FLOW_HOME, else /opt/orfs/flow where it is installed."""
    return os.environ.get("FLOW_HOME") or ("/opt/orfs/flow" if pathlib.Path("/opt/orfs/flow").is_dir() else None)


def _make(work, target, threads, log, verilog=None):
    flow_home_dir = flow_home()
    if not flow_home_dir or not pathlib.Path(flow_home_dir, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home_dir}) holds no ORFS Makefile")
    command = ["make", "-C", flow_home_dir, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={threads}"]
    if verilog:
        command.append("VERILOG_FILES=" + " ".join(str(path) for path in verilog))
    command.append(target)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        # OpenMP's waiting threads sleep instead of spinning (OMP_WAIT_POLICY=PASSIVE): beside other jobs on the
        # same cores (CI runs the drawn blocks' sign-off and the tests beside the flow) spinning threads burned
        # the placer's CPU time fourfold (674 CPU-s against 176 alone, run CI ca5e4c1)
        env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=ROOT, env=env)
    if done.returncode != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"make {target} failed (exit {done.returncode}); {log} ends:\n" + "\n".join(tail))


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_flow(out, threads):
    """Run the stock flow in out/orfs; returns ({stage: (wall_s, cpu_s)}, the folders)."""
    work = out / "orfs"
    snapshot = out / "rtl"
    for folder in (work, snapshot):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    # rtl/*.sv as they are now, copied, so that an edit during the run neither mixes two versions nor makes a
    # later stage's make synthesise again
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise FlowError("rtl/ holds no *.sv")
    verilog = []
    for path in rtl:
        shutil.copy2(path, snapshot / path.name)
        verilog.append(snapshot / path.name)
    dirs = _dirs(work)
    times = {}
    for stage in STAGES:
        target = str(dirs["logs"] / "6_report.log") if stage == "final" else stage
        wall, cpu = time.monotonic(), _children_cpu()
        _make(work, target, threads, out / f"make_{stage}.log", verilog)
        times[stage] = (time.monotonic() - wall, _children_cpu() - cpu)
        print(f"# stage {stage}: {times[stage][0]:.1f} s wall, {times[stage][1]:.1f} s CPU", flush=True)
    return times, dirs


def step_times(dirs):
    """{ORFS step: wall seconds} from each step log's 'Elapsed time' line (synthesis's canonicalize, yosys and
    odb steps, each floorplan, place, cts, route and finish step), in the flow's order."""
    times = {}
    logs = sorted(dirs["logs"].glob("[0-9]_*.log"))
    if not logs:
        raise FlowError(f"no step logs in {dirs['logs']}")
    for log in logs:
        try:
            times[log.stem] = parse_elapsed(log.read_text(errors="replace"))
        except FlowError as error:
            raise FlowError(f"{log}: {error}") from None
    return times


def judge(out, dirs, corner):
    """Time the routed database at one corner (flow/judge.tcl); returns parse_judge's figures."""
    lib_name, scale = CORNERS[corner]
    home = flow_home()
    if not home:
        raise FlowError("FLOW_HOME is not set and /opt/orfs/flow is not there")
    flow_home_dir = pathlib.Path(home)
    env = dict(os.environ,
               OSPOD_CORNER=corner,
               OSPOD_LIB=str(flow_home_dir / "platforms" / PLATFORM / "lib" / lib_name),
               OSPOD_ODB=str(dirs["results"] / "6_final.odb"),
               OSPOD_SDC=str(SDC),
               OSPOD_RCX_RULES=str(flow_home_dir / "platforms" / PLATFORM / "rcx_patterns.rules"),
               OSPOD_RC_SCALE=f"{scale}",
               OSPOD_SPEF=str(out / f"judge_{corner}.spef"),
               OSPOD_REPORT=str(out / f"judge_{corner}_paths.rpt"))
    log = out / f"judge_{corner}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(JUDGE)],
                              stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=out)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-10:])
        raise FlowError(f"the judge at {corner} failed (exit {done.returncode}); {log} ends:\n{tail}")
    result = parse_judge(text)
    if result["corner"] != corner:
        raise FlowError(f"the judge at {corner} reports corner {result['corner']}")
    return check_timed(result)


def route_violations(dirs):
    """The detailed router's violations: its report, which must agree with its log's last count."""
    report = dirs["reports"] / "5_route_drc.rpt"
    log = dirs["logs"] / "5_2_route.log"
    for path in (report, log):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    count = parse_drc_report(report.read_text(errors="replace"))
    logged = parse_route_log(log.read_text(errors="replace"))
    if count != logged:
        raise FlowError(f"the route report lists {count} violations, its log {logged}")
    return count


def record_build(out, times, flow_wall):
    """Write the build's record (out/build.json): each stage's wall and CPU seconds and the flow's wall time."""
    record = {"stages": {stage: {"wall_s": wall, "cpu_s": cpu} for stage, (wall, cpu) in times.items()},
              "flow_wall_s": flow_wall}
    (out / "build.json").write_text(json.dumps(record, indent=1))
    return record


def wait_for_build(build):
    """Return once no build of `build` is in progress: a shared flock on BUILD/.lock, which .ci/run holds
    exclusively over its `make flow` (module docstring). No lock file: at once."""
    path = pathlib.Path(build) / ".lock"
    if not path.exists():
        return
    with open(path) as handle:
        fcntl.flock(handle, fcntl.LOCK_SH)
        fcntl.flock(handle, fcntl.LOCK_UN)


def check_build(build):
    """The build in `build` is of the RTL as it is now: its copy (build/rtl) holds the same *.sv files, byte for
    byte, as rtl/, and its record and routed database are there. Returns (record, folders); else FlowError."""
    snapshot = build / "rtl"
    now = {path.name: path.read_bytes() for path in sorted((ROOT / "rtl").glob("*.sv"))}
    built = {path.name: path.read_bytes() for path in sorted(snapshot.glob("*.sv"))} if snapshot.is_dir() else {}
    if not built:
        raise FlowError(f"no flow build in {build} (make flow builds it from rtl/)")
    stale = sorted(name for name in set(now) | set(built) if now.get(name) != built.get(name))
    if stale:
        raise FlowError(f"the flow build in {build} is not of rtl/ as it is now ({', '.join(stale)} differ): run make flow")
    try:
        record = json.loads((build / "build.json").read_text())
        stages = {stage: (float(v["wall_s"]), float(v["cpu_s"])) for stage, v in record["stages"].items()}
        flow_wall = float(record["flow_wall_s"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"{build / 'build.json'}: unreadable ({error})") from None
    if list(stages) != STAGES:
        raise FlowError(f"{build / 'build.json'}: stages {list(stages)}, not {STAGES}")
    dirs = _dirs(build / "orfs")
    if not (dirs["results"] / "6_final.odb").is_file():
        raise FlowError(f"no routed database {dirs['results'] / '6_final.odb'}")
    return (stages, flow_wall), dirs


def judge_build(build, out):
    """The bench: the build checked against rtl/, timed at each corner into out; prints the figures."""
    (times, flow_wall), dirs = check_build(build)
    start = time.monotonic()
    results = [judge(out, dirs, corner) for corner in CORNERS]
    worst = worst_of(results)
    violations = route_violations(dirs)
    steps = step_times(dirs)
    by_corner = {r["corner"]: r for r in results}
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_violations = {violations}")
    for corner, r in by_corner.items():
        print(f"setup_slack_{corner}_ns = {r['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {r['hold_slack_ns']:.4f}")
    drv = drv_violations(results)
    for name, count in drv.items():
        print(f"{name} = {count}")
    for corner, r in by_corner.items():
        print(f"max_slew_slack_ratio_{corner} = {r['max_slew_slack_ratio']:.4f}")
        print(f"max_cap_slack_ratio_{corner} = {r['max_cap_slack_ratio']:.4f}")
    print(f"clocks = {by_corner['slow']['clocks']}")
    print(f"async_endpoints = {by_corner['slow']['async_endpoints']}")
    print(f"cells = {by_corner['slow']['cells']}")
    print(f"area_um2 = {by_corner['slow']['area_um2']:.1f}")
    print(f"flow_wall_s = {flow_wall:.1f}")
    print(f"flow_cpu_s = {sum(cpu for _, cpu in times.values()):.1f}")
    for stage, (wall, _) in times.items():
        print(f"flow_{stage}_s = {wall:.1f}")
    print(f"judge_wall_s = {time.monotonic() - start:.1f}")
    for step, seconds in steps.items():
        print(f"# step {step}: {seconds:.1f} s wall")
    bad = {name: count for name, count in drv.items() if count}
    if bad:
        raise FlowError("design-rule violations in the routed layout: "
                        + ", ".join(f"{name} = {count}" for name, count in bad.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", choices=["build", "judge", "run"])
    parser.add_argument("--build", default=str(ROOT / "build" / "flow"),
                        help="the flow's build folder (default build/flow)")
    parser.add_argument("--out", help="judge: its folder (default $SIGNOFF_DIR, else the build folder)")
    parser.add_argument("--threads", type=int, default=4, help="NUM_CORES for the flow (default 4)")
    args = parser.parse_args(argv)
    build = pathlib.Path(args.build).resolve()
    out = pathlib.Path(args.out or os.environ.get("SIGNOFF_DIR") or build).resolve()
    try:
        if args.command in ("build", "run"):
            build.mkdir(parents=True, exist_ok=True)
            start = time.monotonic()
            times, _ = run_flow(build, args.threads)
            record_build(build, times, time.monotonic() - start)
        if args.command in ("judge", "run"):
            out.mkdir(parents=True, exist_ok=True)
            wait_for_build(build)
            judge_build(build, out)
    except FlowError as error:
        print(f"ospod.flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
