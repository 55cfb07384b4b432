"""merge_fingers -- the project's own extraction of a drawn block: sign-off's extraction (Magic: `signoff extract`,
build/pex/magic/CELL.spice; with the configuration's extracted key emptied where it has one) with the parallel fingers
of each transistor made into one instance with the kit's multiplier m. signoff/ospod.toml, and the block's own
configuration where it says so, read the result as the cell's extracted netlist (extracted = "build/pex/CELL.spice").

Why: Magic writes one device a finger (494 MOSFETs for the strobe delay line's 237 distinct ones, 587 for the
pre-driver's 312, 231 for the leg array's 70), and ngspice evaluates each; the delay line's 64-code deck is run
twenty times a CI run, and four leg arrays sit in each of the lane's decks. Fingers that share all four nets (drain
and source in either order), the model, W and L carry the same current and charge each, so one instance with m =
the finger count is the same circuit for the kit's model (sg13g2_moslv_mod.lib passes m to the PSP model as mult, and
as, ad, ps, pd as given, each a finger's):
- each net's junction area and perimeter is the sum over the fingers of what Magic gave that net (a finger's drain
  or source, whichever of the two lands there), divided by m; a finger whose drain and source are one net (a MOS
  capacitor) has that sum split half to each terminal;
- every capacitor and every other line is kept as Magic wrote it, in its order; a merged instance takes the place
  and the name of its first finger.
With wire resistance ("rc": resistors in the netlist) each finger lands on pieces of its nets of its own (Magic's
NET__... nodes, joined by the wire's resistors). A net is then the set of pieces that resistors join, and the fingers
of one transistor are those that agree in model, parameters, gate net, bulk net and the pair of drain and source
nets. Their pieces of each terminal are joined into one node (the first finger's piece, or the port where a piece is
one), so that the fingers share four nodes and merge as above: the resistors and capacitors between pieces so joined
are dropped (they join one node to itself), every other resistor and capacitor is kept on the joined node. This
shorts the few ohms of wiring between a transistor's own fingers (the array: one leg's current at 0.24, 0.6 and
0.96 V from DQ moved by at most 0.05 %, design note "CI cost: one instance for a transistor's parallel fingers").
Mismatch (the kit's mismatch corners): the threshold and mobility offsets scale as 1/sqrt(m * w * l), as for m
fingers drawn apart; the width and length offsets (4 nm and 2 nm sigma a device) are drawn once for the group
instead of once a finger, so a merged group varies slightly more than its fingers would (design note "CI cost:
one instance for a transistor's parallel fingers").

Run from the project's root: python3 layout/merge_fingers.py IN OUT (`make extract` runs it for dqs_dly, pod_predrv
and pod_legs on build/pex/magic/CELL.spice). Prints the device counts; exits 1 on a MOSFET, resistor or capacitor
line it cannot read, a continued line, a netlist with no subcircuit, or fingers whose joined pieces would join two
ports.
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


def node_span(fields):
    """The slice of an element line's fields that are its nodes: a resistor's or capacitor's two, a subcircuit
    instance's (a MOSFET, the kit's rppd or cap_cmim) up to its subcircuit's name, the field before the first
    name=value."""
    kind = fields[0][0].upper()
    if kind in "RC":
        if len(fields) < 4:
            raise MergeError(f"a {'resistor' if kind == 'R' else 'capacitor'} line with too few fields: {' '.join(fields)}")
        number(fields[3])
        return slice(1, 3)
    if kind == "X":
        end = next((k for k, item in enumerate(fields) if "=" in item), len(fields))
        return slice(1, end - 1)
    return slice(0, 0)


class Pieces:
    """Union-find over node names; a port is always its set's name."""

    def __init__(self, ports):
        self.ports = set(ports)
        self.parent = {}

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while self.parent.get(node, node) != root:
            self.parent[node], node = root, self.parent[node]
        return root

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        if a in self.ports and b in self.ports:
            raise MergeError(f"joining the pieces of one transistor's fingers would join the ports {a} and {b}")
        if b in self.ports:
            a, b = b, a
        self.parent[b] = a


def short_fingers(lines):
    """With wire resistance: each transistor's fingers' pieces of a terminal joined into one node (the module's
    docstring). Returns (lines, resistors dropped, capacitors dropped); a netlist without resistors is returned
    as it is."""
    rows = [line.split() for line in lines]
    if not any(f and f[0][0] in "Rr" for f in rows):
        return list(lines), 0, 0
    ports = next((f[2:] for f in rows if f and f[0].lower() == ".subckt"), None)
    if ports is None:
        raise MergeError("no .subckt in the netlist")
    nets = Pieces(())                       # the nets themselves: pieces that resistors join
    for f in rows:
        if f and f[0][0] in "Rr":
            nets.join(*f[node_span(f)])
    net = {}
    fingers = {}
    for f, line in zip(rows, lines):
        if len(f) >= 6 and f[0][0] in "Xx" and f[5] in MOS:
            _, drain, gate, source, bulk, model, params = parse_mos(line)
            others = tuple(sorted((k, v) for k, v in params.items() if k not in GEOMETRY + ("m",)))
            for node in (drain, gate, source, bulk):
                net[node] = nets.find(node)
            key = (model, net[gate], net[bulk], tuple(sorted((net[drain], net[source]))), others)
            fingers.setdefault(key, []).append((drain, gate, source, bulk))
    joined = Pieces(ports)
    for group in fingers.values():
        d0, g0, s0, b0 = group[0]
        for drain, gate, source, bulk in group[1:]:
            joined.join(g0, gate)
            joined.join(b0, bulk)
            if net[drain] == net[d0]:
                joined.join(d0, drain)
                joined.join(s0, source)
            else:
                joined.join(d0, source)
                joined.join(s0, drain)
        if len(group) > 1 and net[d0] == net[s0]:   # a MOS capacitor: its drain and source pieces are one pair
            joined.join(d0, s0)
    out, dropped = [], Counter()
    for f, line in zip(rows, lines):
        span = node_span(f) if f else slice(0, 0)
        if span.stop <= span.start:
            out.append(line)
            continue
        nodes = [joined.find(node) for node in f[span]]
        if f[0][0] in "RrCc" and nodes[0] == nodes[1]:
            dropped[f[0][0].upper()] += 1
            continue
        out.append(" ".join(f[:span.start] + nodes + f[span.stop:]) + "\n")
    return out, dropped["R"], dropped["C"]


def check_lines(lines):
    """Refuse a continued line and a resistor or capacitor line that cannot be read (MergeError)."""
    for line in lines:
        fields = line.split()
        if fields and fields[0].startswith("+"):
            raise MergeError(f"a continued line (not written by Magic's extraction): {line.strip()}")
        if fields and fields[0][0] in "RrCc":
            node_span(fields)


def merge(lines):
    """The netlist's lines with parallel fingers merged (with wire resistance, after short_fingers); returns
    (lines, fingers, devices)."""
    check_lines(lines)
    joined, _, _ = short_fingers(lines)
    return merge_joined(joined)


def merge_joined(lines):
    """merge's second step, on a netlist whose fingers already share their nets (checked by check_lines)."""
    out = []
    groups = {}
    fingers = 0
    subckt = False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subckt = True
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
        check_lines(lines)
        shorted, resistors, capacitors = short_fingers(lines)
        text, fingers, devices = merge_joined(shorted)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    wires = (f"; wire resistance: {resistors} resistors and {capacitors} capacitors between a transistor's own fingers' "
             f"pieces dropped, the other resistors and capacitors on the joined pieces" if resistors else
             "; capacitors and other lines unchanged")
    head = (f"* generated by layout/merge_fingers.py from {source} (sign-off's extraction, Magic): "
            f"{fingers} MOSFET fingers as {devices} instances with m{wires}\n")
    with open(target, "w") as handle:
        handle.write(head)
        handle.writelines(text)
    print(f"merge_fingers: {source} -> {target}: {fingers} MOSFET fingers as {devices} instances"
          + (f", {resistors} resistors between fingers dropped" if resistors else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
