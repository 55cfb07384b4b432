"""merge_fingers -- the project's own extraction of a drawn block with capacitance only: sign-off's extraction
(Magic: `signoff extract` with the configuration's extracted key emptied, build/pex/magic/CELL.spice) with the parallel fingers of each transistor made
into one instance with the kit's multiplier m. signoff/ospod.toml and the block's own configuration read the result
as the cell's extracted netlist (extracted = "build/pex/CELL.spice").

Why: Magic writes one device a finger (494 MOSFETs for the strobe delay line's 237 distinct ones, 587 for the
pre-driver's 312), and ngspice evaluates each; the delay line's 64-code deck is run twenty times a CI run. Fingers
that share all four nets (drain and source in either order), the model, W and L carry the same current and charge
each, so one instance with m = the finger count is the same circuit for the kit's model (sg13g2_moslv_mod.lib passes
m to the PSP model as mult, and as, ad, ps, pd as given, each a finger's):
- each net's junction area and perimeter is the sum over the fingers of what Magic gave that net (a finger's drain
  or source, whichever of the two lands there), divided by m; a finger whose drain and source are one net (a MOS
  capacitor) has that sum split half to each terminal;
- every capacitor and every other line is kept as Magic wrote it, in its order; a merged instance takes the place
  and the name of its first finger.
Mismatch (the kit's mismatch corners): the threshold and mobility offsets scale as 1/sqrt(m * w * l), as for m
fingers drawn apart; the width and length offsets (4 nm and 2 nm sigma a device) are drawn once for the group
instead of once a finger, so a merged group varies slightly more than its fingers would (design note "CI cost:
one instance for a transistor's parallel fingers").
Use it only on a capacitance-only extraction: with wire resistance each finger lands on nets of its own, and the
script refuses a netlist with resistors.

Run from the project's root: python3 layout/merge_fingers.py IN OUT (`make extract` runs it for dqs_dly and
pod_predrv on build/pex/magic/CELL.spice). Prints the device counts; exits 1 on a MOSFET line it cannot read, a resistor, a continued line or a
netlist with no subcircuit.
"""

import re
import sys
from collections import Counter

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
GEOMETRY = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix (3.8p, 20.38u, 1e-12)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)", text.strip(), re.IGNORECASE)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, {param: text}) of an extracted MOSFET instance line."""
    fields = line.split()
    if len(fields) < 6:
        raise MergeError(f"a MOSFET line with too few fields: {line.strip()}")
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise MergeError(f"a MOSFET parameter without '=': {item!r} in {line.strip()}")
        key, value = item.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise MergeError(f"a MOSFET without {key}: {line.strip()}")
    return name, drain, gate, source, bulk, model, params


def merge(lines):
    """The netlist's lines with parallel fingers merged; returns (lines, fingers, devices)."""
    out = []
    groups = {}
    fingers = 0
    subckt = False
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("+"):
            raise MergeError(f"a continued line (not written by Magic's extraction): {line.strip()}")
        if fields and fields[0].lower() == ".subckt":
            subckt = True
        if fields and fields[0][0] in "Rr":
            raise MergeError(f"a resistor in the netlist (wire resistance: fingers do not share nets): {line.strip()}")
        if len(fields) >= 6 and fields[0][0] in "Xx" and fields[5] in MOS:
            name, drain, gate, source, bulk, model, params = parse_mos(line)
            mult = number(params.get("m", "1"))
            a, b = sorted((drain, source))
            others = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY + ("m",)))
            key = (model, gate, bulk, a, b, others)
            group = groups.get(key)
            if group is None:
                group = {"name": name, "m": 0.0, "area": Counter(), "perim": Counter()}
                groups[key] = group
                out.append(key)
            group["m"] += mult
            group["area"][drain] += mult * number(params["ad"])
            group["perim"][drain] += mult * number(params["pd"])
            group["area"][source] += mult * number(params["as"])
            group["perim"][source] += mult * number(params["ps"])
            fingers += 1
        else:
            out.append(line)
    if not subckt:
        raise MergeError("no .subckt in the netlist")
    text = []
    for item in out:
        if isinstance(item, tuple):
            model, gate, bulk, a, b, others = item
            group = groups[item]
            m = group["m"]
            share = 2.0 if a == b else 1.0   # drain and source on one net: each terminal half of the net's sum
            extra = "".join(f" {k}={v}" for k, v in others)
            text.append(f"{group['name']} {a} {gate} {b} {bulk} {model}"
                        f" ad={group['area'][a] / m / share:.6g} pd={group['perim'][a] / m / share:.6g}"
                        f" as={group['area'][b] / m / share:.6g} ps={group['perim'][b] / m / share:.6g}"
                        f"{extra} m={m:g}\n")
        else:
            text.append(item)
    return text, fingers, len(groups)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: merge_fingers.py IN OUT", file=sys.stderr)
        return 2
    source, target = argv
    try:
        with open(source) as handle:
            lines = handle.readlines()
        text, fingers, devices = merge(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    head = (f"* generated by layout/merge_fingers.py from {source} (sign-off's extraction, Magic): "
            f"{fingers} MOSFET fingers as {devices} instances with m; capacitors and other lines unchanged\n")
    with open(target, "w") as handle:
        handle.write(head)
        handle.writelines(text)
    print(f"merge_fingers: {source} -> {target}: {fingers} MOSFET fingers as {devices} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
