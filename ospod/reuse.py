"""One simulation for each distinct deck: ngspice runs whose inputs are the same, byte for byte, are simulated once.

Several sign-off benches simulate the same decks at a corner: the benches `model` and `lane` both run the model
stage (the delay line's 64 codes, the read step runs, the ZQ replica, the slicer samples), and `ron` and `slew` the
ZQ replica and a leg's table. Each bench works in its own run folder, so the decks differ only in the folder's
path. `ospod.spice.run_with_usage` keys each run by what ngspice reads:
- the lines that ngspice reads: the deck's, each project file that an `.include` line names put in its place
  (followed the same way), continuations joined, whole-line comments and blank lines left out, the run folder's
  path written as <FOLDER>; the deck's first line (its title) as it is;
- of those, every line outside a `.subckt` block, and the blocks that the deck's instances reach (through the
  blocks' own instances): sign-off writes each bench's cells into one netlist, so two benches whose netlists
  differ in cells that a deck does not use still share its run;
- the kit's files under PDK_ROOT by path, size and modification time, a `.lib` line's section with them (the kit
  is installed, not edited);
- the start-up file (.spiceinit: one thread; the kit's compiled models, each by its stamp) and the ngspice
  program (path, size, modification time).
The first run of a key simulates and, if it succeeded, keeps the files that ngspice wrote in its folder (the log,
wrdata tables) under the cache folder; a later run of the same key, in any folder, gets copies of them and an
entry DECK.reused naming the run that simulated them. A failed run keeps nothing, so a later one simulates again.
A run that holds the key's lock (flock) simulates while the others of that key wait: two benches that reach the
same deck at once simulate it once.

A deck that names a file that is not there, a relative path or a `.lib` section of a project file is not keyed
(it is simulated as it is, and ngspice reports a missing file). The cache is build/simcache, or $OSPOD_SIM_CACHE; OSPOD_SIM_CACHE=off simulates every
run.
"""

import contextlib
import fcntl
import hashlib
import json
import os
import pathlib
import re
import shutil
import tempfile

# .include PATH, .inc PATH, .lib PATH SECTION (a one-word .lib line opens a section inside a library file)
INCLUDE = re.compile(r"^\s*\.(?:(include|inc)\s+(\"[^\"]+\"|'[^']+'|\S+)|(lib)\s+(\"[^\"]+\"|'[^']+'|\S+)\s+(\S+))\s*$",
                     re.I)
SKIPPED = (".spiceinit",)          # written by the runner before each run, not by ngspice
OWN = (".usage", ".reused")        # the runner's own entries beside a log


class NotKeyed(Exception):
    """A deck whose inputs cannot all be named (a missing or relative include)."""


def folder_of_cache(root):
    """The cache folder, or None when reuse is off."""
    given = os.environ.get("OSPOD_SIM_CACHE")
    if given == "off":
        return None
    return pathlib.Path(given) if given else pathlib.Path(root) / "build" / "simcache"


def _stat_key(path):
    info = path.stat()
    return f"{path} {info.st_size} {info.st_mtime_ns}"


def _logical_lines(path, kit, seen, first_is_title=False):
    """The lines that ngspice reads from a file: continuations ('+') joined, whole-line comments and blank lines
    out, each project include replaced in place by its file's lines, a kit include kept as '.lib kit PATH SIZE
    MTIME SECTION'. The first line of the deck itself is its title, kept as it is."""
    path = pathlib.Path(path)
    if path in seen:
        raise NotKeyed(f"{path} includes itself")
    joined = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines()):
        if first_is_title and number == 0:
            joined.append(("title", line))
        elif line.lstrip().startswith("+") and joined and joined[-1][0] == "line":
            joined[-1] = ("line", joined[-1][1] + " " + line.lstrip()[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(("line", line))
    out = []
    for kind, line in joined:
        match = INCLUDE.match(line) if kind == "line" else None
        if not match:
            out.append(line)
            continue
        what, name, section = (match[1] or match[3]).lower(), (match[2] or match[4]).strip("\"'"), match[5] or ""
        target = pathlib.Path(name)
        if not target.is_absolute():
            raise NotKeyed(f"a relative include {name!r} in {path}")
        if not target.is_file():
            raise NotKeyed(f"{target} is not there")
        target = target.resolve()
        if kit is not None and target.is_relative_to(kit):
            out.append(f".{what} kit {_stat_key(target)} {section}")
        elif what == "lib":
            raise NotKeyed(f"{target}: a .lib section of a project file")   # the project's decks name none
        else:
            out.extend(_logical_lines(target, kit, seen | {path}))
    return out


def _instance_cell(line):
    """The subcircuit that an X line instantiates: its last word before any parameter (name=value, params:)."""
    words = []
    for word in line.split()[1:]:
        if word.lower() == "params:" or "=" in word:
            break
        words.append(word)
    return words[-1].lower() if words else ""


def _used(lines):
    """The lines of a deck that bear on its run: every line outside a .subckt block, in order, then each block
    that an instance reaches from there (through the blocks' own instances), by name. A netlist file holding
    more cells than the deck uses (sign-off writes each bench's cells into one file) keys as the cells it uses."""
    top, blocks, current, depth = [], {}, None, 0
    for line in lines:
        head = line.split()[0].lower()
        if head == ".subckt":
            if depth == 0:
                current = [line]
                blocks.setdefault(line.split()[1].lower(), []).append(current)
            else:
                current.append(line)
            depth += 1
        elif head == ".ends" and depth:
            current.append(line)
            depth -= 1
        elif depth:
            current.append(line)
        else:
            top.append(line)
    if depth:
        raise NotKeyed("a .subckt block without its .ends")
    reached, todo = set(), [_instance_cell(line) for line in top if line.split()[0][:1] in "xX"]
    while todo:
        name = todo.pop()
        if name in reached or name not in blocks:
            continue                        # a cell of the kit's: its file is keyed by its stamp
        reached.add(name)
        todo += [_instance_cell(line) for block in blocks[name] for line in block[1:] if line.split()[0][:1] in "xX"]
    used = list(top)
    for name in sorted(reached):
        for block in blocks[name]:
            used += block
    return used


def key(deck, folder, spiceinit_text, program):
    """The run's key (hex), from the deck in its run folder, the start-up file's text and the ngspice program's
    path. Raises NotKeyed when an input cannot be named."""
    deck, folder = pathlib.Path(deck), pathlib.Path(folder).resolve()
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    inside = re.compile(re.escape(str(folder)) + r"(?=/|\s|$)")     # the folder itself, not a longer name
    digest = hashlib.sha256()
    digest.update(f"ngspice {_stat_key(pathlib.Path(program).resolve())}\n".encode())
    digest.update(spiceinit_text.encode())
    for line in spiceinit_text.splitlines():        # the compiled models that it loads, by their stamps
        words = line.split()
        if len(words) == 2 and words[0] == "osdi":
            digest.update(f"osdi {_stat_key(pathlib.Path(words[1]))}\n".encode())
    digest.update(f"deck {deck.name}\n".encode())     # the log and tables are named after it
    lines = _logical_lines(deck, kit, frozenset(), first_is_title=True)
    if not lines:
        raise NotKeyed(f"{deck} is empty")
    title, *rest = lines
    for line in [title, *_used(rest)]:
        digest.update(inside.sub("<FOLDER>", line).encode() + b"\n")
    return digest.hexdigest()


@contextlib.contextmanager
def locked(cache, run_key):
    """Hold the key's lock (blocking) while the body runs."""
    cache.mkdir(parents=True, exist_ok=True)
    with open(cache / f"{run_key}.lock", "w") as stream:
        fcntl.flock(stream, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(stream, fcntl.LOCK_UN)


def snapshot(folder):
    """{name: (size, mtime_ns)} of the files in a run folder."""
    return {path.name: (path.stat().st_size, path.stat().st_mtime_ns)
            for path in pathlib.Path(folder).iterdir() if path.is_file()}


def written(folder, before):
    """The files that a run wrote in its folder: new or changed since the snapshot, the runner's own left out."""
    after = snapshot(folder)
    return sorted(name for name, stamp in after.items()
                  if before.get(name) != stamp and name not in SKIPPED and not name.endswith(OWN))


def store(cache, run_key, folder, names, usage):
    """Keep a successful run's files and its cost under the key (written whole, then renamed into place)."""
    target = cache / run_key
    if target.exists():
        return
    staging = pathlib.Path(tempfile.mkdtemp(prefix=f"{run_key}.", dir=cache))
    for name in names:
        shutil.copy2(pathlib.Path(folder) / name, staging / name)
    record = {"folder": str(pathlib.Path(folder).resolve()), "files": names, "usage": usage}
    (staging / "record.json").write_text(json.dumps(record, indent=1) + "\n")
    os.rename(staging, target)


def restore(cache, run_key, folder):
    """Copy a kept run's files into folder; returns its record ({folder, files, usage}), or None when the key has
    none. A record whose files are not all there is an error."""
    target = cache / run_key
    if not (target / "record.json").is_file():
        return None
    record = json.loads((target / "record.json").read_text())
    missing = [name for name in record["files"] if not (target / name).is_file()]
    if missing:
        raise FileNotFoundError(f"{target}: the kept run lacks {', '.join(missing)}")
    for name in record["files"]:
        shutil.copy2(target / name, pathlib.Path(folder) / name)
    return record
