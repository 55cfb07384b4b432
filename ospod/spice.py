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
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ospod.limits.toml"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"
STDCELL = PDK / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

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
    process = c["process"]
    res, cap, hbt = (c.get(part, "typ") for part in ("res", "cap", "hbt"))
    dio = process if process in ("ss", "ff") else "tt"
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}",
             f".lib {MODELS}/cornerRES.lib res_{res}",
             f".lib {MODELS}/cornerCAP.lib cap_{cap}",
             f".lib {MODELS}/cornerHBT.lib hbt_{hbt}",
             f".lib {MODELS}/cornerDIO.lib dio_{dio}",
             f".include {MODELS}/sg13g2_bondpad.lib",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    lines += [f".param {name}={value}" for name, value in c.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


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


def run(deck, folder, timeout=3600):
    """Run a whole deck file in batch mode in folder. Returns the log; raises SimulationError on any error."""
    deck, folder = pathlib.Path(deck), pathlib.Path(folder)
    spiceinit(folder)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = folder / (deck.stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice timed out after {timeout} s on {deck}") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = errors(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"ngspice failed on {deck} (exit {done.returncode}): {'; '.join(found[:3]) or 'see ' + str(log)}")
    return text


def with_header(deck_text, corner="tt"):
    """Put the corner's header after the deck's title line."""
    title, _, rest = deck_text.partition("\n")
    return f"{title}\n{header(corner)}{rest}"


def values(text):
    """{name: last value} of the lines 'name = number' in a log."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text):
        found[match[1].lower()] = float(match[2])
    return found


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
