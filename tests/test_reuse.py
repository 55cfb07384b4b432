"""ospod.reuse and the runner's reuse of a simulated deck (ospod.spice.run_with_usage), on small decks in ngspice:
the same deck in another folder is not simulated again and gives the same files; any changed input (the deck, an
included file's content, a nested include, a .lib section) simulates; a failed run keeps nothing; two runs of one
key at once simulate once; a garbled kept run fails."""

import concurrent.futures
import pathlib

import pytest

from ospod import reuse, spice

DECK = """* reuse test {title}
.include {cells}
V1 a 0 {volts}
Xr a 0 rdiv
.control
op
let d = v(a)*2
print d
wrdata {folder}/out.txt v(a)
.endc
.end
"""


def write_case(folder, cells, volts=1.0, title="deck"):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "case.sp"
    deck.write_text(DECK.format(title=title, cells=cells, volts=volts, folder=folder))
    return deck


@pytest.fixture()
def cells(tmp_path):
    path = tmp_path / "cells.sp"
    path.write_text("* stand-in cell\n.subckt rdiv a b\nR1 a b 1k\n.ends rdiv\n")
    return path


@pytest.fixture()
def cache(tmp_path, monkeypatch):
    folder = tmp_path / "cache"
    monkeypatch.setenv("OSPOD_SIM_CACHE", str(folder))
    return folder


def doubled(log):
    return spice.values(log)["d"]


def test_the_same_deck_in_another_folder_is_reused(tmp_path, cells, cache):
    first, usage1 = spice.run_with_usage(write_case(tmp_path / "one", cells, 0.7), tmp_path / "one")
    second, usage2 = spice.run_with_usage(write_case(tmp_path / "two", cells, 0.7), tmp_path / "two")
    assert doubled(first) == pytest.approx(1.4) and doubled(second) == pytest.approx(1.4)
    assert "reused" not in usage1 and usage2["reused"] is True
    assert usage2["cpu_s"] == usage1["cpu_s"]
    assert (tmp_path / "two" / "out.txt").read_text() == (tmp_path / "one" / "out.txt").read_text()
    assert "simulated in = " + str((tmp_path / "one").resolve()) in (tmp_path / "two" / "case.reused").read_text()
    assert "cpu_s = 0.00" in (tmp_path / "two" / "case.usage").read_text()
    assert not (tmp_path / "one" / "case.reused").exists()


def test_a_comment_in_an_include_does_not_count_but_its_content_does(tmp_path, cells, cache):
    spice.run_with_usage(write_case(tmp_path / "one", cells), tmp_path / "one")
    cells.write_text("* another comment line\n.subckt rdiv a b\nR1 a b 1k\n.ends rdiv\n")
    _, usage = spice.run_with_usage(write_case(tmp_path / "two", cells), tmp_path / "two")
    assert usage.get("reused")
    cells.write_text("* stand-in cell\n.subckt rdiv a b\nR1 a b 2k\n.ends rdiv\n")
    _, usage = spice.run_with_usage(write_case(tmp_path / "three", cells), tmp_path / "three")
    assert not usage.get("reused")


@pytest.mark.parametrize("change", ["value", "title", "nested"])
def test_a_changed_input_simulates(tmp_path, cells, cache, change):
    inner = tmp_path / "inner.sp"
    inner.write_text("R2 a 0 1meg\n")
    cells.write_text(f"* stand-in\n.include {inner}\n.subckt rdiv a b\nR1 a b 1k\n.ends rdiv\n")
    spice.run_with_usage(write_case(tmp_path / "one", cells, 0.5), tmp_path / "one")
    if change == "nested":
        inner.write_text("R2 a 0 2meg\n")
    log, usage = spice.run_with_usage(write_case(tmp_path / "two", cells, 0.6 if change == "value" else 0.5,
                                                 "other" if change == "title" else "deck"), tmp_path / "two")
    assert not usage.get("reused")
    assert doubled(log) == pytest.approx(1.2 if change == "value" else 1.0)


def kit_deck(tmp_path, section, models_text="* models\n"):
    kit = tmp_path / "kit"
    kit.mkdir(exist_ok=True)
    models = kit / "models.lib"
    if not models.exists() or models.read_text() != models_text:
        models.write_text(models_text)
    deck = tmp_path / "run" / "k.sp"
    deck.parent.mkdir(exist_ok=True)
    deck.write_text(f"* title\n.lib {models} {section}\nV1 a 0 1\n.end\n")
    return deck


def test_a_kit_file_is_keyed_by_its_stamp_and_section(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    deck = kit_deck(tmp_path, "mos_tt")
    lines = reuse._logical_lines(deck, (tmp_path / "kit").resolve(), frozenset(), first_is_title=True)
    assert lines[1].startswith(".lib kit ") and lines[1].endswith(" mos_tt")
    tt = reuse.key(deck, deck.parent, "", "/bin/sh")
    assert reuse.key(kit_deck(tmp_path, "mos_ff"), deck.parent, "", "/bin/sh") != tt
    assert reuse.key(kit_deck(tmp_path, "mos_tt", "* models, another size\n"), deck.parent, "", "/bin/sh") != tt


def test_a_missing_or_relative_include_is_not_keyed(tmp_path, cells, cache):
    for line in (f".include {tmp_path / 'nothing.sp'}", ".include cells.sp"):
        (tmp_path / "d.sp").write_text(f"* title\n{line}\n.end\n")
        with pytest.raises(reuse.NotKeyed):
            reuse.key(tmp_path / "d.sp", tmp_path, "", "/bin/sh")
    # such a deck is simulated as it is, and ngspice's error fails the run
    deck = write_case(tmp_path / "one", tmp_path / "nothing.sp")
    with pytest.raises(spice.SimulationError):
        spice.run_with_usage(deck, tmp_path / "one")


NETLIST = """* The cells of bench {bench}
.subckt rdiv a b
Xi a m half
Xj m b half
.ends rdiv
.subckt half a b
R1 a b {r}
.ends half
.subckt unused a b
R9 a b {unused}
.ends unused
"""


def test_only_the_cells_that_a_deck_reaches_count(tmp_path, cache):
    def run(name, r="500", unused="1k"):
        netlist = tmp_path / f"{name}_cells.sp"
        netlist.write_text(NETLIST.format(bench=name, r=r, unused=unused))
        folder = tmp_path / name
        return spice.run_with_usage(write_case(folder, netlist, 0.4), folder)
    log, first = run("model")
    assert doubled(log) == pytest.approx(0.8)
    assert run("lane", unused="7k")[1].get("reused")               # another cell, not reached, changed
    assert not run("ron", r="600")[1].get("reused")                # a reached cell (through rdiv) changed
    # reached through another cell's instance; a cell that nothing reaches is left out
    lines = reuse._used([".subckt a x", "Xq x b", ".ends a", ".subckt b x", "R1 x 0 1", ".ends b",
                         ".subckt c x", ".ends c", "Xtop n a"])
    assert lines[0] == "Xtop n a" and ".subckt b x" in lines and ".subckt c x" not in lines
    # the continuation of an instance line counts as its line
    joined = reuse._used(reuse._logical_lines(_write(tmp_path / "j.sp", "* t\n.subckt a x\nXq x\n+ b\n.ends a\n"
                                                     ".subckt b x\nR1 x 0 1\n.ends b\nXtop n a\n"), None,
                                              frozenset(), first_is_title=True)[1:])
    assert ".subckt b x" in joined and "Xq x b" in joined


def _write(path, text):
    path.write_text(text)
    return path


def test_an_unclosed_block_is_not_keyed():
    with pytest.raises(reuse.NotKeyed):
        reuse._used([".subckt a x", "R1 x 0 1", "Xtop n a"])
    assert reuse._instance_cell("X1 a b cell w=1") == "cell"
    assert reuse._instance_cell("X1 a b Cell params: w=1") == "cell"


def test_a_failed_run_keeps_nothing(tmp_path, cells, cache):
    bad = tmp_path / "one" / "case.sp"
    write_case(tmp_path / "one", cells)
    bad.write_text(bad.read_text().replace("print d", "frobnicate d"))
    with pytest.raises(spice.SimulationError):
        spice.run_with_usage(bad, tmp_path / "one")
    assert not [p for p in cache.iterdir() if p.is_dir()]


def test_two_runs_of_one_key_at_once_simulate_once(tmp_path, cells, cache):
    decks = [write_case(tmp_path / name, cells, 0.9) for name in ("a", "b", "c")]
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(lambda deck: spice.run_with_usage(deck, deck.parent), decks))
    assert sum(not usage.get("reused") for _, usage in results) == 1
    assert all(doubled(log) == pytest.approx(1.8) for log, _ in results)


def test_a_kept_run_without_its_files_fails(tmp_path, cells, cache):
    spice.run_with_usage(write_case(tmp_path / "one", cells), tmp_path / "one")
    kept = next(p for p in cache.iterdir() if p.is_dir())
    (kept / "out.txt").unlink()
    with pytest.raises(FileNotFoundError):
        spice.run_with_usage(write_case(tmp_path / "two", cells), tmp_path / "two")


def test_reuse_off_simulates_every_run(tmp_path, cells, monkeypatch):
    monkeypatch.setenv("OSPOD_SIM_CACHE", "off")
    spice.run_with_usage(write_case(tmp_path / "one", cells), tmp_path / "one")
    _, usage = spice.run_with_usage(write_case(tmp_path / "two", cells), tmp_path / "two")
    assert not usage.get("reused")
    assert reuse.folder_of_cache(pathlib.Path("/x")) is None


def test_a_folder_whose_name_begins_another_path_keys_alike(tmp_path, cells):
    # the folder tmp/c and the include tmp/cells.sp: only the folder itself is written as <FOLDER>
    one = write_case(tmp_path / "c", cells)
    two = write_case(tmp_path / "d", cells)
    assert reuse.key(one, one.parent, "", "/bin/sh") == reuse.key(two, two.parent, "", "/bin/sh")
    assert reuse.key(one, one.parent, "", "/bin/sh") != reuse.key(one, one.parent, "set num_threads=2", "/bin/sh")
