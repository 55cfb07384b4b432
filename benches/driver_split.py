"""The driver at split supplies: VDD and VDDQ each 1.2 V +/-5 %, independently (make driver-split).

For each corner's process and temperature (tt, slow, fast of the locked limits) and each supply pair
(the corner's own matched pair, VDD 1.14 / VDDQ 1.26, VDD 1.26 / VDDQ 1.14):
  1. the ZQ replica at those supplies (ospod.char.zq.measure) and the code the logic's search ends at;
  2. benches/driver_split.sp at those codes: off-leg leakage in hi-Z, seven-leg RON at 0.5 VDDQ, supply
     currents (DC);
  3. benches/slew_7leg.sp at those codes: D-to-pad delay and slew, seven legs into 25 ohm to VDDQ/2;
  4. the first-cut driver (the committed circuits of the commit before this issue's driver change,
     git show HEAD:..., kept under build/) with its fixed codes, for the leakage it had (DC).
Prints a table and writes it to build/driver_split/results.md. Any failed run exits non-zero.

With --drawn, steps 1 to 3 simulate the drawn blocks' extractions in place of their schematics (build/extracted/,
written first by `signoff extract`: pod_predrv and pod_legs of signoff/pod_predrv.toml, zq_replica of
signoff/zq_replica.toml): the replica's codes come from its extraction, and the DC and slew decks hold the extracted
pre-driver and array inside pod_driver; the pad is pad_esd's schematic, and the comparator mismatch deck of the
replica's bench holds zq_cmp's schematic alone. The table goes to build/driver_split/drawn/results.md.

    .venv/bin/python benches/driver_split.py [--jobs 2] [--drawn]
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ospod import spice                      # noqa: E402
from ospod.char import zq                    # noqa: E402

OUT = ROOT / "build" / "driver_split"
FIRST_CUT = ["pod_leg_pd", "pod_leg_pu", "pod_predrv", "pod_driver"]
FIRST_CUT_REV = "05a9850"                    # the commit whose driver is the first cut
FIRST_CUT_CODES = {"tt": (7, 7), "slow": (11, 12), "fast": (4, 5)}   # (pucal, pdcal) it was run with
CODE_LINE = re.compile(r"(?m)^\.param\s+pucode=\S+\s+pdcode=\S+\s*$")


def header(corner, vdd, vddq):
    text = spice.header(corner)
    text, n1 = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", text)
    text, n2 = re.subn(r"(?m)^\.param vddq=\S+$", f".param vddq={vddq}", text)
    if n1 != 1 or n2 != 1:
        raise RuntimeError("the corner header has no single .param vdd / .param vddq line")
    return text


def run_deck_file(deck, folder, head, circuits, pucal, pdcal):
    text = deck.read_text().replace("$ROOT/circuits", str(circuits))
    text, count = CODE_LINE.subn(f".param pucode={pucal} pdcode={pdcal}", text)
    if count != 1:
        raise RuntimeError(f"{deck.name}: no single code line")
    title, _, rest = text.partition("\n")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / deck.name
    path.write_text(f"{title}\n{head}{rest}")
    return spice.values(spice.run(path, folder, timeout=1200))


def first_cut():
    folder = OUT / "first_cut" / "circuits"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in FIRST_CUT:
        text = subprocess.run(["git", "show", f"{FIRST_CUT_REV}:circuits/{cell}.sp"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout
        (folder / f"{cell}.sp").write_text(text)
    # The DC deck includes pad_esd.sp and pod_legs.sp too: the first cut's pod_driver instantiates its legs itself and
    # never uses pod_legs, which only has to be there for the include (without it ngspice stops on the include).
    for cell in ("pad_esd", "pod_legs"):
        (folder / f"{cell}.sp").write_text((ROOT / "circuits" / f"{cell}.sp").read_text())
    return folder


def first_cut_dc_deck():
    """The DC deck for the first cut, whose pod_driver instance line is the same (same ports)."""
    return ROOT / "benches" / "driver_split.sp"


EXTRACTED = ROOT / "build" / "extracted"
DRAWN = {"pod_predrv": "pod_predrv.spice", "pod_legs": "pod_legs.spice"}   # circuits/ file -> its extraction


def drawn_circuits(out):
    """A copy of circuits/ with the drawn pre-driver's and array's files replaced by their extractions, and the
    netlist file the replica's bench reads (the extracted replica, and the schematics of the pad and of the comparator
    alone, which the replica's comparator-mismatch deck holds, as signoff/ospod.toml lists zq_cmp for it)."""
    folder = out / "circuits"
    folder.mkdir(parents=True, exist_ok=True)
    for path in (ROOT / "circuits").glob("*.sp"):
        (folder / path.name).write_text(path.read_text())
    for cell, name in DRAWN.items():
        source = EXTRACTED / name
        if not source.exists():
            raise RuntimeError(f"no {source}: run signoff extract signoff/pod_predrv.toml pod_predrv pod_legs first")
        (folder / f"{cell}.sp").write_text(source.read_text())
    replica = EXTRACTED / "zq_replica.spice"
    if not replica.exists():
        raise RuntimeError(f"no {replica}: run signoff extract signoff/zq_replica.toml zq_replica first")
    netlist = out / "replica_netlist.spice"
    netlist.write_text(f".include {replica}\n.include {ROOT / 'circuits' / 'pad_esd.sp'}\n"
                       f".include {ROOT / 'circuits' / 'zq_cmp.sp'}\n")   # the comparator alone: its mismatch deck
    return folder, netlist


def job(corner, vdd, vddq, old_circuits, drawn=None):
    tag = f"{corner}-vdd{vdd}-vddq{vddq}"
    folder = (OUT if drawn is None else OUT / "drawn") / tag
    folder.mkdir(parents=True, exist_ok=True)
    head = header(corner, vdd, vddq)
    head_path = folder / "header.spice"
    head_path.write_text(head)
    os.environ["SIGNOFF_HEADER"] = str(head_path)
    os.environ["SIGNOFF_CORNER"] = corner
    if drawn is not None:
        os.environ["SIGNOFF_NETLIST"] = str(drawn[1])
    z = zq.measure(folder / "zq")
    pdcal, pucal = z["pdcal"], z["pucal"]
    del os.environ["SIGNOFF_HEADER"]
    os.environ.pop("SIGNOFF_NETLIST", None)
    circuits = ROOT / "circuits" if drawn is None else drawn[0]
    dc = run_deck_file(ROOT / "benches" / "driver_split.sp", folder / "dc", head, circuits, pucal, pdcal)
    sl = run_deck_file(ROOT / "benches" / "slew_7leg.sp", folder / "slew", head, circuits, pucal, pdcal)
    opu, opd = FIRST_CUT_CODES[corner]
    old = run_deck_file(first_cut_dc_deck(), folder / "first_cut_dc", head, old_circuits, opu, opd)
    row = {"corner": corner, "vdd": vdd, "vddq": vddq, "pdcal": pdcal, "pucal": pucal}
    for key in ("leak_pu_d0_na", "leak_pu_d1_na", "leak_pd_na", "iddq_hiz_d0_na", "iddq_hiz_d1_na",
                "idd_hiz_d0_na", "ron_pu7_ohm", "ron_pd7_ohm"):
        row[key] = dc[key]
    for key in ("rise_v_per_ns", "fall_v_per_ns", "tpd_r", "tpd_f"):
        row[key] = sl[key]
    row["first_cut_leak_pu_na"] = old["leak_pu_d0_na"]
    row["first_cut_iddq_hiz_na"] = old["iddq_hiz_d0_na"]
    return row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--corners", default="tt,slow,fast")
    parser.add_argument("--drawn", action="store_true", help="the extracted pre-driver, array and replica")
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    old = first_cut()
    drawn = drawn_circuits(OUT / "drawn") if args.drawn else None
    table = spice.corners()
    jobs = []
    for corner in args.corners.split(","):
        c = table[corner]
        pairs = [(c["vdd"], c["params"]["vddq"]), (1.14, 1.26), (1.26, 1.14)]
        jobs += [(corner, vdd, vddq) for vdd, vddq in pairs]
    with concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(job, *zip(*jobs), [old] * len(jobs), [drawn] * len(jobs)))
    lines = ["| corner | VDD | VDDQ | PUCAL / PDCAL | off PU leak at DQ = 0 (nA), D 0 / 1 | first cut (nA) | "
             "off PD leak (nA) | hi-Z IDDQ (nA) | first cut hi-Z IDDQ (nA) | RON 7 legs PU / PD (ohm) | "
             "delay rise / fall (ps) | slew rise / fall (V/ns) |", "|" + "---|" * 12]
    for r in rows:
        lines.append(f"| {r['corner']} | {r['vdd']} | {r['vddq']} | {r['pucal']} / {r['pdcal']} | "
                     f"{r['leak_pu_d0_na']:.2f} / {r['leak_pu_d1_na']:.2f} | {r['first_cut_leak_pu_na']:.2f} | "
                     f"{r['leak_pd_na']:.2f} | {r['iddq_hiz_d0_na']:.1f} | {r['first_cut_iddq_hiz_na']:.1f} | "
                     f"{r['ron_pu7_ohm']:.2f} / {r['ron_pd7_ohm']:.2f} | {r['tpd_r'] * 1e12:.0f} / {r['tpd_f'] * 1e12:.0f} | "
                     f"{r['rise_v_per_ns']:.2f} / {r['fall_v_per_ns']:.2f} |")
    text = "\n".join(lines) + "\n"
    (OUT / "results.md" if drawn is None else OUT / "drawn" / "results.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
