"""Block characterisation: the short transistor benches whose figures the model is built from.

Each module here measures one block at the corner in force (SIGNOFF_CORNER, default tt) and returns a
dict of plain numbers (SI units) for the model. Every run goes through `run_deck`, so that under
`signoff` the block is simulated from sign-off's own $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and by hand
from the corner's header and the project's circuits/ (the same files the lane uses).

    from ospod import char
    log = char.run_deck(folder, "legs_pd", body_text, cells=["pod_leg_pd"])

A deck body is ngspice text without a title line and without model or cell includes; a deck file of
benches/ that sign-off also runs as a bench is read with `deck_body`, which drops its includes of
circuits/ leaf cells (sign-off drops them too) and keeps those of levels above (pod_driver.sp).
Any ngspice error raises spice.SimulationError (ospod.spice.run).
"""

import os
import pathlib
import re

from .. import spice

ROOT = spice.ROOT
LEVELS_ABOVE = {"pod_driver"}   # circuits/ files that are not leaf cells: a deck includes them itself


SEED_LINE = re.compile(r"(?im)^\s*\.options?\s+seed\s*=\s*\S+\s*\n?")


def without_seed(text):
    """The header with every `.option seed=` / `.options seed=` line taken out. Sign-off's own header carries one
    (seed 1) in every run; ngspice keeps the first seed it reads, so a seed added after it would be ignored and
    every 'sample' would draw sample 1's mismatch (as the model stage's 16 slicer samples once did: all 16 the same
    offset, sigma 0)."""
    return SEED_LINE.sub("", text)


def header_text(mismatch_seed=None):
    """The corner's model header: sign-off's file under signoff, else built from the locked corners.
    With mismatch_seed, the low-voltage MOS section is swapped for its _mismatch section and the seed fixed (the
    header's own seed line, if any, taken out)."""
    text = spice.header(spice.corner_name())
    if mismatch_seed is None:
        return text
    text, count = re.subn(r"(cornerMOSlv\.lib\s+mos_\w\w)\b(?!_mismatch)", rf"\1_mismatch\n.options seed={int(mismatch_seed)}",
                          without_seed(text))
    if count != 1:
        raise spice.SimulationError(f"{count} low-voltage MOS sections in the corner header; one is needed to swap for mismatch")
    return text


# The kit's sections that sign-off swaps for their _mismatch twins in a mismatch sample's header (read from its
# sample decks, build/signoff/<configuration>/spec/<bench>/tt_sample_N/run.sp): each section's file and name pattern.
SAMPLE_SECTIONS = (("cornerMOSlv", r"mos_\w\w"), ("cornerMOShv", r"mos_\w\w"), ("cornerRES", r"res_\w+"),
                   ("cornerCAP", r"cap_\w+"), ("cornerHBT", r"hbt_\w+"))


def sample_header(seed):
    """The corner's model header as sign-off writes it for its mismatch sample N (a row with samples): every section
    of SAMPLE_SECTIONS swapped for its _mismatch section and `.option seed=N` after the model lines, before .temp
    (any seed line the header had taken out first: without_seed).
    Sign-off's sample N runs with seed N (its decks show it), so a deck run under sample_header(N) repeats sign-off's
    sample N of the same deck. A header without each section once, or without a .temp line, raises SimulationError."""
    seed = int(seed)
    if seed < 1:
        raise spice.SimulationError(f"a mismatch sample's seed is 1 or more, got {seed}")
    text = without_seed(spice.header(spice.corner_name()))
    for library, section in SAMPLE_SECTIONS:
        text, count = re.subn(rf"({library}\.lib\s+{section}?)(?<!_mismatch)(?=\s|$)", r"\1_mismatch", text)
        if count != 1:
            raise spice.SimulationError(f"{count} {library} sections in the corner header; one is needed to swap for mismatch")
    text, count = re.subn(r"(?m)^(\.temp\b)", f".option seed={seed}\n\\1", text)
    if count != 1:
        raise spice.SimulationError(f"{count} .temp lines in the corner header; one is needed")
    return text


def netlist_path(folder, cells):
    """sign-off's netlist of the configuration's cells under signoff; by hand, a file including circuits/CELL.sp
    for each cell asked (and the kit's standard cells)."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return pathlib.Path(given)
    folder = pathlib.Path(folder)
    path = folder / "cells.spice"
    lines = [f".include {ROOT}/circuits/{cell}.sp" for cell in cells if not cell.startswith("sg13g2_")]
    lines.append(f".include {spice.STDCELL}")
    path.write_text("\n".join(lines) + "\n")
    return path


def deck_body(path):
    """A benches/ deck file as a body: title line dropped, $ROOT filled in, includes of leaf cells dropped."""
    text = pathlib.Path(path).read_text().replace("$ROOT", str(ROOT))
    _, _, rest = text.partition("\n")
    keep = []
    for line in rest.splitlines():
        match = re.match(r"\s*\.include\s+\S*/circuits/(\w+)\.sp\s*$", line, re.I)
        if match and match[1] not in LEVELS_ABOVE:
            continue
        keep.append(line)
    return "\n".join(keep) + "\n"


def run_deck(folder, name, body, cells, mismatch_seed=None, timeout=None, sample=None):
    """Write folder/NAME.sp (title, header, cells, body) and run it in folder; return ngspice's log. The header is
    the corner's (header_text, with mismatch_seed: its low-voltage MOS mismatch), or with sample = N sign-off's
    header of mismatch sample N (sample_header); not both."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if sample is not None and mismatch_seed is not None:
        raise spice.SimulationError("run_deck: a mismatch seed or a sign-off sample, not both")
    header = folder / f"{name}.header.spice"
    header.write_text(header_text(mismatch_seed) if sample is None else sample_header(sample))
    netlist = netlist_path(folder, cells)
    deck = folder / f"{name}.sp"
    deck.write_text(f"* ospod characterisation: {name}, corner {spice.corner_name()}\n"
                    f".include {header}\n.include {netlist}\n{body}")
    return spice.run(deck, folder, timeout=timeout)


def ports(cell):
    """The port names of circuits/CELL.sp's `.subckt CELL` line (continuation lines joined)."""
    text = (ROOT / "circuits" / f"{cell}.sp").read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?mi)^\.subckt\s+{cell}\s+(.*)$", joined)
    if not match:
        raise spice.SimulationError(f"circuits/{cell}.sp has no .subckt {cell} line")
    return [name for name in match[1].split() if "=" not in name]


def code_width(cell, prefix):
    """How many code pins PREFIX0, PREFIX1, ... the cell has (dqs_dly's DLY pins, for one)."""
    names = set(ports(cell))
    width = 0
    while f"{prefix}{width}" in names:
        width += 1
    if width == 0:
        raise spice.SimulationError(f"{cell} has no {prefix}0 pin")
    return width
