"""What a sign-off run's simulations cost, deck by deck: the DECK.usage lines that ospod.spice.run_with_usage
writes beside each ngspice log (cpu_s, wall_s, max_rss_mb), added up by the folders they lie in.

    python -m ospod.cost build/signoff [--depth 4]

prints one line a group, the path's first DEPTH parts below the given folder (for build/signoff at depth 4:
configuration, 'spec' or the fault, bench, corner), its deck count, CPU seconds and the largest run's resident
memory, the costliest first, then the total. Only ngspice runs that went through the project's own runner have a
usage file (sign-off's own deck benches, Magic, netgen and the flow are not counted); the total says so. A usage
file that is not three 'name = number' lines, or a folder without one, is an error (exit 1), never a zero.
"""

import argparse
import pathlib
import re
import sys

FIELDS = ("cpu_s", "wall_s", "max_rss_mb")
LINE = re.compile(r"(\w+) = ([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)")


class CostError(ValueError):
    """A usage file could not be read, or there is none."""


def read_usage(path):
    """{cpu_s, wall_s, max_rss_mb} of one DECK.usage file; anything else in it, or a field missing, raises."""
    found = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = LINE.fullmatch(line.strip())
        if not match or match[1] not in FIELDS or match[1] in found:
            raise CostError(f"{path}: not a usage line: {line!r}")
        found[match[1]] = float(match[2])
    if set(found) != set(FIELDS):
        raise CostError(f"{path}: {sorted(set(FIELDS) - set(found))} missing")
    if found["cpu_s"] < 0 or found["wall_s"] < 0:
        raise CostError(f"{path}: a negative time")
    return found


def groups(folder, depth):
    """{group: {"decks", "cpu_s", "max_rss_mb"}} of every *.usage under folder, grouped by their first depth path
    parts below it (a file above that depth is its own folder's group). Raises CostError when there is none."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        raise CostError(f"{folder} is not a folder")
    found = {}
    for path in sorted(folder.rglob("*.usage")):
        parts = path.relative_to(folder).parts[:-1]
        key = "/".join(parts[:depth]) or "."
        usage = read_usage(path)
        entry = found.setdefault(key, {"decks": 0, "cpu_s": 0.0, "max_rss_mb": 0.0})
        entry["decks"] += 1
        entry["cpu_s"] += usage["cpu_s"]
        entry["max_rss_mb"] = max(entry["max_rss_mb"], usage["max_rss_mb"])
    if not found:
        raise CostError(f"no *.usage file under {folder}")
    return found


def report(found):
    """The printed table: the costliest group first, then the total."""
    lines = [f"{'group':60s} {'decks':>5s} {'CPU min':>8s} {'max MB':>7s}"]
    for key, entry in sorted(found.items(), key=lambda item: (-item[1]["cpu_s"], item[0])):
        lines.append(f"{key:60s} {entry['decks']:5d} {entry['cpu_s'] / 60:8.2f} "
                     f"{entry['max_rss_mb']:7.0f}")
    total = sum(entry["cpu_s"] for entry in found.values())
    decks = sum(entry["decks"] for entry in found.values())
    label = "total (the project runner's ngspice runs only)"
    lines.append(f"{label:60s} {decks:5d} {total / 60:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("folder")
    parser.add_argument("--depth", type=int, default=4)
    args = parser.parse_args(argv)
    if args.depth < 1:
        parser.error("--depth must be 1 or more")
    try:
        print(report(groups(args.folder, args.depth)))
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
