"""ngspice runs for the project's own benches and the lane.

The corners are read from the locked limits file, so a bench run here and the
sign-off run use the same process, supply, temperature and passive corners.
Under `signoff`, a command bench is given $SIGNOFF_HEADER and $SIGNOFF_NETLIST;
`header()` then returns that file's text and `cells()` the netlist's path.

Usage while designing a block:
    python -m ospod.spice DECK [--corner tt] [--out build/run/NAME]
The deck's first line is its title; the header (models, .temp, .param vdd and
vddq) is put after it, and the deck's own .include lines of circuits/ stay.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib


ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ospod.limits.toml"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
# KLU as the linear solver of the decks that hold the drawn arrays' and replica's wire resistance (a few thousand
# resistors an array): the same time points and every figure the same to 7 digits or more as with the default solver
# (SPARSE 1.3), by hand at tt on run CI 54ef14f's decks (2026-12-22): the leg table 7.5 -> 3.6 CPU-s, the idle deck
# 34.4 -> 19.0, the slew deck 36.2 -> 12.6, the pre-driver's bench 37.8 -> 16.6, the array's leg bench 40.5 -> 31.4,
# the pin capacitance 3.4 -> 1.5; the slicer's offset deck and the ZQ comparator's mismatch deck gain nothing.
KLU = ".options klu"

# ngspice prints these on a run whose results are worthless.
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error that voids its results."""


def corners():
    """{name: corner table} from the locked limits file."""
    with open(LIMITS, "rb") as stream:
        table = tomllib.load(stream)
    return {corner["name"]: corner for corner in table["corner"]}


def header(corner="tt"):
    """The model, temperature and supply lines of a corner."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return pathlib.Path(given).read_text()
    try:
        c = corners()[corner]
    except KeyError:
        raise SimulationError(f"no corner {corner!r}; there are {', '.join(corners())}") from None
    res, cap, hbt = (c.get(part, "typ") for part in ("res", "cap", "hbt"))
    return model_header(c["process"], res, cap, hbt, c["temp"], c["vdd"], c.get("params", {}))


def model_header(process, res, cap, hbt, temp, vdd, params):
    """The model, temperature and supply lines of any process, passive corners, temperature and supplies
    (params: more .param lines, vddq among them); the diodes follow the MOS corner where it is ss or ff."""
    dio = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
             f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".temp {temp}",
             f".param vdd={vdd}"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n"


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def use_corner(parser, corner):
    """A command's --corner, for runs by hand: it sets SIGNOFF_CORNER; under signoff (which gives the header)
    the corner is sign-off's, and a --corner is an error of the command line (parser.error exits)."""
    if os.environ.get("SIGNOFF_HEADER"):
        parser.error("--corner is for runs by hand; under signoff the header is sign-off's")
    os.environ["SIGNOFF_CORNER"] = corner


def spiceinit(folder):
    """Write the start-up file that loads the kit's compiled models, one thread a run."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(OSDI.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and "measure" not in line.lower()]


def run_with_usage(deck, folder, timeout=None):
    """Run a whole deck file in batch mode in folder. Returns (log, {"cpu_s", "max_rss_mb"}): the log is ngspice's
    stdout followed by its stderr (each written to a file of its own, DECK.log and DECK.err); the run's user and
    system CPU seconds and its peak resident memory, from the kernel's record of the ngspice process
    (os.wait4). Raises SimulationError on any error or a non-zero exit. No wall-clock limit by default: a run is
    bounded by its deck (its stop time and ngspice's iteration counts), and a run's wall time on a loaded machine says
    nothing of it (run CI 199267b lost its lane benches at tt and slow to a 1800-s limit on the delay line's deck,
    which takes about 500 CPU-s alone, with 25 runs sharing eight cores); timeout (s), for a test's own deck only,
    kills the run and raises SimulationError.
    Every call simulates: sign-off's benches share no results, and the project keeps no cache of runs."""
    deck, folder = pathlib.Path(deck), pathlib.Path(folder)
    spiceinit(folder)
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")
    return _simulate(deck, folder, timeout)


def _log_text(folder, deck):
    text = (folder / (deck.stem + ".log")).read_text(errors="replace")
    notes = (folder / (deck.stem + ".err")).read_text(errors="replace")
    return text + ("\n* ngspice's stderr:\n" + notes if notes.strip() else "")


def _simulate(deck, folder, timeout):
    """run_with_usage's simulation itself."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = folder / (deck.stem + ".log")
    err = folder / (deck.stem + ".err")
    # stdout and stderr to files of their own: ngspice's stdout to a file is block-buffered and its stderr is
    # not, so in one file a note on stderr (gmin stepping) can land inside a printed line ('v' ... 'm_9 = ...')
    with open(log, "w") as stream, open(err, "w") as errors_stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=stream,
                                       stderr=errors_stream, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed") from None
        started = time.monotonic()
        deadline = None if timeout is None else started + timeout
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if deadline is not None and time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise SimulationError(f"ngspice timed out after {timeout} s on {deck}")
            time.sleep(0.2)
    code = os.waitstatus_to_exitcode(status)
    process.returncode = code
    text = _log_text(folder, deck)
    spent = {"cpu_s": usage.ru_utime + usage.ru_stime, "max_rss_mb": usage.ru_maxrss / 1024,
             "wall_s": time.monotonic() - started}
    # the run's cost beside its log (DECK.usage, one line), so that a sign-off run's CPU time can be added up deck
    # by deck afterwards (what each bench and stage costs, for CI's budget)
    (folder / (deck.stem + ".usage")).write_text(
        f"cpu_s = {spent['cpu_s']:.2f}\nwall_s = {spent['wall_s']:.2f}\nmax_rss_mb = {spent['max_rss_mb']:.1f}\n")
    found = errors(text)
    if code != 0 or found:
        raise SimulationError(f"ngspice failed on {deck} (exit {code}): {'; '.join(found[:3]) or 'see ' + str(log)}")
    return text, {"cpu_s": spent["cpu_s"], "max_rss_mb": spent["max_rss_mb"]}


def run(deck, folder, timeout=None):
    """Run a whole deck file in batch mode in folder. Returns the log; raises SimulationError on any error."""
    return run_with_usage(deck, folder, timeout)[0]


def with_header(deck_text, corner="tt"):
    """Put the corner's header after the deck's title line."""
    title, _, rest = deck_text.partition("\n")
    return f"{title}\n{header(corner)}{rest}"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error:\s*measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+)\s.*\bfailed!?|"
                            r"([A-Za-z_][\w.]*)\s*=\s*failed)\s*.*$")


def values(text):
    """{name: value} of the lines 'name = number' in a log (names lower-cased; a name printed twice keeps its
    last value). Any failed measure raises SimulationError, whether or not the name also has a value: ngspice
    prints 'Error: measure NAME ...' and 'meas ... NAME ... failed!' and keeps the name's earlier value (a
    measure repeated in a .control loop), or 'NAME = failed'. A failed measure fails; it never leaves an
    earlier value standing."""
    failed = [next(name for name in match.groups() if name) for match in FAILED_MEASURE.finditer(text)]
    if failed:
        raise SimulationError(f"failed measure(s): {', '.join(dict.fromkeys(name.lower() for name in failed))}")
    found = {}
    for match in re.finditer(rf"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$", text):
        found[match[1].lower()] = float(match[2])
    return found


EXTRACTED = re.compile(r"^\* (\w+), extracted by", re.M)


def extracted_cells(netlist_text):
    """The cells that a sign-off netlist holds as extractions: its '* CELL, extracted by ...' lines."""
    return EXTRACTED.findall(netlist_text)


def deck_source(deck):
    """What a deck simulated, for a figure's label: "schematic" or "schematic, A, B extracted", from the
    '* CELL, extracted by' lines of the files that its .include lines name (every one of them must exist)."""
    deck = pathlib.Path(deck)
    drawn = []
    for line in deck.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = pathlib.Path(words[1])
            if not path.is_file():
                raise SimulationError(f"{deck}: its include {path} is not there")
            drawn += [cell for cell in extracted_cells(path.read_text()) if cell not in drawn]
    return "schematic" + (f", {', '.join(drawn)} extracted" if drawn else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", help="run folder (default build/run/DECKNAME-CORNER)")
    args = parser.parse_args(argv)
    deck = pathlib.Path(args.deck).resolve()
    folder = pathlib.Path(args.out or ROOT / "build" / "run" / f"{deck.stem}-{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text().replace("$ROOT", str(ROOT))
    full = folder / deck.name
    full.write_text(with_header(text, args.corner))
    try:
        log = run(full, folder)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    sys.stdout.write(log)
    return 0


if __name__ == "__main__":
    sys.exit(main())
