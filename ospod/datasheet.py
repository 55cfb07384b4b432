"""The datasheet (docs/datasheet.md), generated from sign-off's own output of one run.

    python -m ospod.datasheet --signoff build/signoff --run "run CI <hash>" [--out docs/datasheet.md]
                              [--template docs/datasheet.in.md] [--root .]

For each configuration (signoff/ospod.toml and each drawn block's, signoff/NAME.toml under --root: configurations())
it reads the run's
build/signoff/NAME/: report.json, spec/table.md (every row, in the configuration's order), spec/values.csv
(each row's figure at each corner and its netlist), spec/BENCH/CORNER/command.log (the benches' printed figures,
`name = value`) and spec/BENCH/CORNER/cells.spice (sign-off's netlist, whose '* CELL, extracted by ...' lines name
the drawn cells that the bench simulated from their extraction); and signoff/pending (the open items). The
configuration gives each row's name and figure (BENCH.FIGURE), which table.md and values.csv lack.
The prose is the template's; its placeholders, {{...}}, are filled here:
    run, verdicts, rows, energy, eyes, margin, codes, idle, not_run: sections of this run; and NAME for each drawn
        block's configuration (pod_legs, zq_replica, ...: its checks, figures and rows), each of which the template
        must show;
    range KEY [/ N]: KEY's least-greatest over the corners (divided by N), KEY a row name (values.csv) or a
        bench figure BENCH.FIGURE (command.log); source ROW: that row's source.
Every image the template links (a .png) must exist beside the output. A missing input, a garbled line, a row of
table.md that values.csv lacks, or an unknown placeholder ends the run with a message and exit 1.
"""

import argparse
import csv
import fnmatch
import json
import pathlib
import re
import shlex
import sys
import tomllib

from . import spice
from .model import DJ_PP_S

MAIN = "ospod"                              # the configuration of every row of the specification


def configurations(root):
    """ospod first, then every other configuration in root/signoff (NAME.toml, not the included *.limits.toml), by
    name: the drawn blocks', each signed off alone."""
    found = sorted(p.stem for p in (pathlib.Path(root) / "signoff").glob("*.toml") if not p.name.endswith(".limits.toml"))
    if MAIN not in found:
        raise DatasheetError(f"{root}/signoff: no {MAIN}.toml")
    return [MAIN] + [name for name in found if name != MAIN]
LOGIC_BENCHES = ("logic", "flow")          # the logic's benches: their rows are RTL
NETLISTS = {"schematic": "schematic", "layout": "extracted", "extracted": "extracted", "configured": "configured"}


class DatasheetError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path.read_text()


def fmt(v):
    """Four significant figures (trailing zeros kept), whole numbers and 1000 or more as integers."""
    return f"{v:.0f}" if v == round(v) or abs(v) >= 1000 else f"{v:#.4g}".rstrip(".")


def load_config(root, name):
    """Its corners and rows (name, figure, about), the included files' first."""
    out = {"corner": [], "spec": []}

    def read(rel):
        data = tomllib.loads(need(root / rel))
        incs = data.get("include", [])
        for inc in [incs] if isinstance(incs, str) else incs:
            read(inc)
        for key in out:
            out[key] += data.get(key, [])
    read(f"signoff/{name}.toml")
    return out


def read_table(path):
    rows = []
    for n, line in enumerate(need(path).splitlines()[2:], 3):
        cells = [c.strip().replace("\\|", "|") for c in re.split(r"(?<!\\)\|", line)]
        if len(cells) != 10 or cells[0] or cells[-1]:
            raise DatasheetError(f"{path}:{n}: not a row of eight cells: {line!r}")
        rows.append(dict(zip(("about", "limit", "worst", "unit", "where", "least", "greatest", "status"), cells[1:-1])))
    if not rows:
        raise DatasheetError(f"{path}: no rows")
    return rows


def read_values(path, corners):
    values = {}
    lines = need(path).splitlines()
    if not lines or lines[0] != "row,where,value,unit,netlist":
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    for n, rec in enumerate(csv.reader(lines[1:]), 2):
        try:
            row, where, value, unit, netlist = rec
            # sign-off's places: "tt", "tt, 3sigma of 16 samples" (a statistic over samples), "slow sample 3" (one
            # sample of a row judged in each sample)
            m = re.fullmatch(r"(\w+)(?:, (.+)| (sample [1-9]\d*))?", where)
            assert m and row and m[1] in corners and (netlist in NETLISTS or netlist == "")
            values.setdefault(row, []).append((m[1], (m[2] or m[3] or "").strip(), float(value), netlist))
        except (ValueError, AssertionError):
            raise DatasheetError(f"{path}:{n}: garbled line {','.join(rec)!r}") from None
    return values


def read_benches(spec):
    """{(bench, corner): {figure: value}} from command.log, and {bench: drawn cells it simulated extracted}."""
    logs, drawn = {}, {}
    for log in sorted(spec.glob("*/*/command.log")):
        figs = logs.setdefault((log.parent.parent.name, log.parent.name), {})
        for n, line in enumerate(log.read_text().splitlines(), 1):
            m = re.match(r"([A-Za-z_]\w*)\s*=(.*)$", line.strip())
            if m:
                try:
                    figs[m[1]] = float(m[2])
                except ValueError:
                    raise DatasheetError(f"{log}:{n}: garbled figure line {line!r}") from None
    for cells in spec.glob("*/*/cells.spice"):
        found = spice.extracted_cells(cells.read_text())
        drawn.setdefault(cells.parent.parent.name, set()).update(found)
    return logs, drawn


def load_run(signoff, root, name):
    folder, cfg = signoff / name, load_config(root, name)
    corners = [c["name"] for c in cfg["corner"]]
    try:
        report = json.loads(need(folder / "report.json"))
        assert isinstance(report["verdict"], str) and isinstance(report["checks"], dict)
    except (json.JSONDecodeError, KeyError, AssertionError) as e:
        raise DatasheetError(f"{folder / 'report.json'}: unreadable ({type(e).__name__} {e})") from None
    table = read_table(folder / "spec" / "table.md")
    values = read_values(folder / "spec" / "values.csv", corners)
    logs, drawn = read_benches(folder / "spec")
    if len(table) != len(cfg["spec"]):
        raise DatasheetError(f"{folder}/spec/table.md: {len(table)} rows, the configuration {len(cfg['spec'])}")
    rows = []
    for t, c in zip(table, cfg["spec"]):
        if t["about"] != c.get("about", c["name"]):
            raise DatasheetError(f"{folder}/spec/table.md: row {t['about']!r} is not the configuration's {c['name']}")
        row = dict(t, name=c["name"], figure=c["figure"], values=values.pop(c["name"], []))
        if (t["status"] == "not measured") == bool(row["values"]):
            raise DatasheetError(f"{folder}/spec/values.csv: row {c['name']} is {t['status']} in table.md but has "
                                 f"{len(row['values'])} values")
        bench = c["figure"].split(".")[0]
        nets = sorted({NETLISTS.get(v[3], "none given") for v in row["values"]})
        if bench in LOGIC_BENCHES:
            row["source"] = "RTL"
        elif c["figure"].startswith("model.") or re.search(r"\bmodel\b", t["about"]):
            row["source"] = "model"
        elif nets == ["schematic"] and drawn.get(bench):
            row["source"] = f"schematic, {', '.join(sorted(drawn[bench]))} extracted"
        else:
            row["source"] = ", ".join(nets) or "none"
        rows.append(row)
    if values:
        raise DatasheetError(f"{folder}/spec/values.csv: rows not in table.md: {', '.join(values)}")
    return dict(name=name, report=report, corners=corners, rows=rows, logs=logs, drawn=drawn)


def read_pending(path):
    items = []
    for n, line in enumerate(need(path).splitlines(), 1):
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            if not reason.strip():
                raise DatasheetError(f"{path}:{n}: a key with no reason: {line!r}")
            items.append((key, reason.strip()))
    return items


def table(head, lines):
    return "\n".join(["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
                     + ["| " + " | ".join(c.replace("|", "\\|") for c in line) + " |" for line in lines])


def rows_table(run):
    lines = []
    for r in run["rows"]:
        cells = []
        for corner in run["corners"]:
            here = [v for v in r["values"] if v[0] == corner]
            notes = sorted({v[1] for v in here if v[1]})
            cells.append(" / ".join(fmt(v[2]) for v in here) + (f" ({', '.join(notes)})" if notes else "") or "-")
        lines.append([f"`{r['name']}`", r["about"], r["limit"], r["unit"]] + cells + [r["source"], r["status"]])
    return table(["row", "what it holds", "limit", "unit"] + run["corners"] + ["source", "status"], lines)


# The bench `model`'s idle figures that come from elsewhere than the model (ospod.corner.idle_figures): the
# idle deck's transistors (ospod.char.idle, schematic blocks) and the logic's exit count (ospod.rtl).
IDLE_DECK = "transistors, schematic (ospod.char.idle)"
IDLE_SOURCES = {"idle_power_uw": IDLE_DECK, "idle_rx_on_power_uw": IDLE_DECK, "idle_vref_from_mv": IDLE_DECK,
                "idle_vref_settle_half_step_ns": IDLE_DECK,
                "idle_exit_ready_clocks": "RTL (ospod_ctrl's exit, ospod.rtl.IDLE_READY_CLOCKS)"}


def bench_source(run, bench):
    if bench == "model":
        return "model"
    drawn = run["drawn"].get(bench)
    return "transistors" + (f", {', '.join(sorted(drawn))} extracted" if drawn else "")


def figures_table(run, lines, absent):
    """lines: (label, bench, [figures]) or (label, bench, [figures], source), source standing for the bench's own
    (bench_source); a cell joins the figures with ', '. A line with no figure at any corner is named below the
    table; `absent` stands for a table with none."""
    out, missing = [], []
    for label, bench, names, *given in lines:
        logs = [run["logs"].get((bench, corner)) for corner in run["corners"]]
        if not any(n in (log or {}) for log in logs for n in names):
            missing.append(f"{label} (`{bench}`: {', '.join(names)})")
            continue
        cells = ["not run" if log is None else ", ".join(fmt(log[n]) if n in log else "not printed" for n in names)
                 for log in logs]
        source = given[0] if given else bench_source(run, bench)
        out.append([label] + cells + [source + f" (`{bench}`: {', '.join(names)})"])
    if not out:
        return absent
    return table(["figure"] + run["corners"] + ["source"], out) + (
        f"\n\nNot in the run: {'; '.join(missing)}." if missing else "")


def not_run(runs, pending, missing_plots):
    out, used = [], set()
    for run in runs:
        for r in run["rows"]:
            if r["status"] == "not measured":
                keys = [k for k, _ in pending if fnmatch.fnmatchcase(f"{run['name']}:spec:{r['name']}", k)]
                used.update(keys)
                why = "; ".join(f"pending ({k}): {reason}" for k, reason in pending if k in keys)
                out.append(f"- {run['name']} row `{r['name']}` ({r['about']}): not measured; "
                           + (why or "no line of signoff/pending names it"))
        for item in run["report"].get("not_run", []):
            out.append(f"- {run['name']}: not run: {item}")
        for check, c in run["report"]["checks"].items():
            if c["status"] == "n/a":
                out.append(f"- {run['name']} check {check}: nothing to judge ({'; '.join(c['notes']) or 'no note'})")
    out += [f"- {k}: {reason}" for k, reason in pending if k not in used]
    out += [f"- {p}: not made" for p in missing_plots]
    return "\n".join(out)


def verdicts(runs):
    out = []
    for run in runs:
        checks = []
        for name, c in run["report"]["checks"].items():
            if c["status"] != "n/a":
                passed = sum(i["status"] == "pass" for i in c["items"])
                checks.append(f"{name} {c['status']} ({passed} of {len(c['items'])} items passed)")
        out.append(f"- `signoff run signoff/{run['name']}.toml`: **SIGNOFF {run['report']['verdict']}**; "
                   + "; ".join(checks))
    return "\n".join(out)


def drawn_block(run):
    """A drawn block's own configuration: each check that judged something, its figures and its rows."""
    figs = ", ".join(f"{k} = {fmt(v)}" for k, v in run["report"]["figures"].items() if not k.startswith("spec."))
    items = [f"- {check} {c['status']}: " + "; ".join(f"{i['name']}: {i['text']}" for i in c["items"])
             for check, c in run["report"]["checks"].items() if c["status"] != "n/a"]
    return "\n".join(items + [f"- figures: {figs or 'none'}", "", rows_table(run)])


def sections(runs, ospod):
    codes = [(label, b, [f]) for label, f in (("PDCAL", "pdcal"), ("PUCAL", "pucal"), ("VREF", "vref_code"),
                                             ("DLY", "dly_code")) for b in ("model", "lane")]
    idle = sorted({n for (b, _), figs in ospod["logs"].items() if b == "model" for n in figs if n.startswith("idle_")})
    return {
        "verdicts": verdicts(runs),
        "rows": rows_table(ospod),
        **{run["name"]: drawn_block(run) for run in runs[1:]},
        "energy": figures_table(ospod, [
            ("write energy per DQ pin, far termination and an eighth of the strobe slice included (pJ/bit)", "lane",
             ["write_energy_pj_per_bit"]),
            ("of which the DQ slice with its far termination (pJ/bit)", "lane", ["write_energy_dq_pj_per_bit"]),
            ("of which the DQ pin's eighth of the strobe and clock slice (pJ/bit)", "lane",
             ["write_energy_strobe_share_pj_per_bit"])], "The lane's energy figures were not in the run."),
        "eyes": figures_table(ospod, [
            ("write eye at the DRAM pin (mV, UI)", "lane", ["write_eye_height_mv", "write_eye_width_ui"]),
            ("read eye at the slicers, trained Vref (mV, UI)", "lane", ["read_eye_height_mv", "read_eye_width_ui"]),
            ("peak-distortion read eye (mV, UI)", "model", ["pda_height_mv", "pda_width_ui"]),
            ("read eye after the budget (mV, UI)", "model", ["budget_height_mv", "budget_width_ui"]),
            ("strobe after the read eye's early edge, before its late edge (ps)", "model",
             ["pda_strobe_after_early_edge_ps", "pda_strobe_before_late_edge_ps"]),
            ("strobe from the read eye centre, DQ0, DQ1 (ps)", "lane",
             ["read_dq0_strobe_offset_ps", "read_dq1_strobe_offset_ps"]),
            ("slew, seven legs into 25 ohm, rise, fall (V/ns)", "slew", ["rise_v_per_ns", "fall_v_per_ns"])],
            "The eye figures were not in the run."),
        "margin": figures_table(ospod, [
            ("timing margin at BER 1e-12 (UI)", "model", ["margin_ui_1e12"]),
            ("random jitter sigma assumed (ps)", "model", ["rj_sigma_ps"])],
            "The timing margin figures were not in the run.")
        + f"\n\nAn estimate: the model's dual-Dirac bathtub with DJ {DJ_PP_S * 1e12:.0f} ps pk-pk assumed and the "
          "random jitter sigma that the model printed (assumed, not sized from .noise).",
        "codes": figures_table(ospod, codes + [("H, half a UI in delay codes", "model", ["dlycal_h_codes"])],
                               "The codes were not in the run."),
        "idle": figures_table(ospod, [(n, "model", [n], IDLE_SOURCES.get(n, "model")) for n in idle],
                              "Idle figures (the model's idle_*) were not in the run."),
    }


def fill(text, runs, run_name, pending, missing_plots):
    ospod = runs[0]
    found = sections(runs, ospod)
    found["run"] = run_name
    found["not_run"] = not_run(runs, pending, missing_plots)
    rows = {r["name"]: r for run in runs for r in run["rows"]}

    def values(key):
        if key in rows:
            return [v[2] for v in rows[key]["values"]]
        bench, _, fig = key.partition(".")
        return [f[fig] for run in runs for (b, _), f in run["logs"].items() if b == bench and fig in f]

    def one(m):
        word, *args = m[1].split()
        if word in found and not args:
            return found[word]
        if word == "source" and len(args) == 1 and args[0] in rows:
            return rows[args[0]]["source"]
        if word == "range" and len(args) in (1, 3) and (len(args) == 1 or args[1] == "/"):
            got = values(args[0])
            if not got:
                raise DatasheetError(f"{{{{{m[1]}}}}}: no figure {args[0]} in the run")
            div = float(args[2]) if len(args) == 3 else 1.0
            lo, hi = fmt(min(got) / div), fmt(max(got) / div)
            return lo if lo == hi else f"{lo}-{hi}"
        raise DatasheetError(f"unknown placeholder {{{{{m[1]}}}}}")
    out = re.sub(r"\{\{([^{}]*)\}\}", one, text)
    if "{{" in out or "}}" in out:
        raise DatasheetError("a garbled placeholder ({{ or }} left over)")
    return out


def build(signoff, root, template, out, run_name, command):
    runs = [load_run(signoff, root, name) for name in configurations(root)]
    pending = read_pending(root / "signoff" / "pending")
    text = need(template)
    for run in runs[1:]:
        if "{{" + run["name"] + "}}" not in text:
            raise DatasheetError(f"{template}: no section {{{{{run['name']}}}}} for signoff/{run['name']}.toml")
    if text.startswith("<!--"):
        text = text[text.index("-->") + 3:].lstrip("\n")
    links = re.findall(r"\]\(([^)\s]+\.png)\)", text)
    for link in links:
        if not (out.parent / link).is_file():
            raise DatasheetError(f"{template}: links {link}, which is not at {out.parent / link}")
    missing = []
    for link in links:
        m = re.fullmatch(r"(.*)_(" + "|".join(runs[0]["corners"]) + r")\.png", link)
        if m:
            missing += [p for p in (f"{m[1]}_{c}.png" for c in runs[0]["corners"]) if not (out.parent / p).is_file()]
    head = f"_Generated by `{command}` from {run_name}'s sign-off output; edit {template}, not this page._\n\n"
    return head + fill(text, runs, run_name, pending, sorted(set(missing)))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    p = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    p.add_argument("--signoff", required=True, help="sign-off's output folder (holds ospod/, pod_legs/, zq_replica/)")
    p.add_argument("--run", required=True, help='the run that made it, e.g. "run CI 3a07701"')
    p.add_argument("--root", default=".", help="the project's root (signoff/NAME.toml, signoff/pending)")
    p.add_argument("--template", help="default ROOT/docs/datasheet.in.md")
    p.add_argument("--out", help="default ROOT/docs/datasheet.md")
    args = p.parse_args(argv)
    root = pathlib.Path(args.root)
    out = pathlib.Path(args.out) if args.out else root / "docs" / "datasheet.md"
    template = pathlib.Path(args.template) if args.template else root / "docs" / "datasheet.in.md"
    try:
        text = build(pathlib.Path(args.signoff), root, template, out, args.run,
                     "python -m ospod.datasheet " + shlex.join(argv))
    except (DatasheetError, OSError, tomllib.TOMLDecodeError) as e:
        print(f"datasheet: {e}", file=sys.stderr)
        return 1
    except KeyError as e:
        print(f"datasheet: an input lacks the key {e}", file=sys.stderr)
        return 1
    out.write_text(text)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
