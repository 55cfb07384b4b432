"""pad_esd_extract -- the project's own extraction of the drawn pad (ospod): the kit's ESD devices, the secondary
protection's devices, the PAD net's wire resistance and every net's wiring capacitance, as a SPICE subcircuit
pad_esd with the schematic's ports (PAD RX VDDQ VSS) that sign-off takes as the cell's extracted netlist
(signoff/pad_esd.toml and signoff/ospod.toml: extracted = "build/pex/pad_esd.spice").

Why its own: sign-off's extraction (Magic) does not take the kit's ESD diodes (diodevdd_2kv, diodevss_2kv);
the kit's KLayout LVS deck does.

Run from the project's root after layout/pad_esd.py: $PYTHON_EXE layout/pad_esd_extract.py [GDS] [OUT]
(default build/gds/pad_esd.gds, build/pex/pad_esd.spice; `make layout` runs both). Its steps:

1. Devices: the kit's LVS deck (its rule decks esd_*, res_*, diode_*, tap_* under the kit's klayout/tech/lvs, run
   flat by KLayout in batch, as sign-off runs it for its own check lvs) extracts the devices and names the nets
   by the layout's labels. Its terminal orders become the kit models' (diodevdd_2kv and diodevss_2kv: VDD PAD
   VSS; the deck gives C B E), a dantenna's or dpantenna's area and perimeter become its w and l, and an ntap1 or
   ptap1 is a wire (its well joins its net).
2. Wire resistance, on the PAD net alone (the row pad.r_ohm's path; the other nets carry no current that a row
   reads): the net's shapes on Metal1 .. TopMetal2 and its vias, traced by KLayout's LayoutToNetlist from the
   layout's labels, go to KLayout's R network extractor (klayout.pex, square counting) with the kit's typical sheet
   and via resistances (SG13G2 Process Specification, sections 2.13 and 2.14: RSMET1 110, RSMET2..5 88, RSTM1 18,
   RSTM2 11 mohm/sq; RVIA1..4 9, RTV1 2.2, RTV2 1.1 ohm a via, as areas times resistance). Its ports, each a
   node of the netlist: PAD, the bond pad's passivation opening (where the wire bonds); PAD_core, the landing
   under the label CORE, where the driver's strap lands; PAD_esd, the Metal2 bridge on both ESD diodes' PAD
   combs (their PAD terminals); PAD_rs, the rppd's upper head. The row's figure is the resistance from PAD to
   PAD_core.
3. Wiring capacitance, every net (the kit's Magic extraction coefficients, typical, aF/um^2 and aF/um, from its
   ihp-sg13g2-extract.tech): for each metal shape of a net, its area over no lower metal to the substrate, its
   area over a lower metal of another net to that net (the nearest lower layer that lies under it), its
   perimeter's fringe to the substrate, and its sidewall coupling to another net's shape on the same layer within
   2 um (the facing length over the separation plus the file's offset; inside the ESD diodes the PAD combs face
   the supply combs and rings 0.46 to 1.4 um apart). The devices' own junctions are in their models, so no diffusion capacitance is added.
   The PAD net's capacitance goes on its node PAD (its resistance is some tens of milliohms: the node does not
   matter to any figure).
It prints the resistances and the capacitance of each net, and fails (exit 1) on a deck that stopped, a device it
cannot map or a port the layout lacks.
"""

import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict

import klayout.db as db
import klayout.pex as pex
import numpy as np

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
DECK = os.path.join(KIT, "libs.tech/klayout/tech/lvs/sg13g2.lvs")
PORTS = ["PAD", "RX", "VDDQ", "VSS"]

# Metals bottom to top: (GDS layer, sheet resistance ohm/sq typical, area cap to substrate aF/um^2, fringe aF/um,
# sidewall coupling to a neighbour on the same layer: aF/um over (separation um + offset um)).
METALS = {"Metal1": ((8, 0), 0.110, 35.015, 39.585, 28.735, -0.057), "Metal2": ((10, 0), 0.088, 18.180, 34.798, 40.981, -0.033),
          "Metal3": ((30, 0), 0.088, 11.994, 31.352, 37.679, -0.045), "Metal4": ((50, 0), 0.088, 8.948, 29.083, 49.526, 0.004),
          "Metal5": ((67, 0), 0.088, 7.136, 27.527, 53.129, 0.021), "TopMetal1": ((126, 0), 0.018, 5.649, 37.383, 162.172, 0.343),
          "TopMetal2": ((134, 0), 0.011, 3.233, 31.175, 227.323, 1.893)}
SIDE_HALO = 2.0   # um: neighbours farther apart than this on one layer are not coupled
ORDER = list(METALS)
# Vias: (GDS layer, below, above, ohm a via, the via's side um).
VIAS = {"Via1": ((19, 0), "Metal1", "Metal2", 9.0, 0.19), "Via2": ((29, 0), "Metal2", "Metal3", 9.0, 0.19),
        "Via3": ((49, 0), "Metal3", "Metal4", 9.0, 0.19), "Via4": ((66, 0), "Metal4", "Metal5", 9.0, 0.19),
        "TopVia1": ((125, 0), "Metal5", "TopMetal1", 2.2, 0.42), "TopVia2": ((133, 0), "TopMetal1", "TopMetal2", 1.1, 0.9)}
# Overlap capacitance of an upper metal over a lower one (aF/um^2), from the same file.
OVERLAP = {("Metal2", "Metal1"): 67.225, ("Metal3", "Metal1"): 22.0, ("Metal3", "Metal2"): 67.225,
           ("Metal4", "Metal1"): 13.962, ("Metal4", "Metal2"): 23.122, ("Metal4", "Metal3"): 67.225,
           ("Metal5", "Metal1"): 10.000, ("Metal5", "Metal2"): 13.962, ("Metal5", "Metal3"): 23.122,
           ("Metal5", "Metal4"): 67.225, ("TopMetal1", "Metal1"): 7.304, ("TopMetal1", "Metal2"): 9.214,
           ("TopMetal1", "Metal3"): 12.475, ("TopMetal1", "Metal4"): 19.309, ("TopMetal1", "Metal5"): 42.708,
           ("TopMetal2", "Metal1"): 3.716, ("TopMetal2", "Metal2"): 4.154, ("TopMetal2", "Metal3"): 4.708,
           ("TopMetal2", "Metal4"): 5.434, ("TopMetal2", "Metal5"): 6.425, ("TopMetal2", "TopMetal1"): 12.965}
LABEL_PURPOSE = 25
PASSIV = (9, 0)
RPPD_HEAD = (8, 2)   # the rppd PCell's Metal1 pin shapes: its two heads


class ExtractionError(Exception):
    pass


# ---------------------------------------------------------------- 1. devices, by the kit's deck

def deck_devices(gds, top):
    """[(kind, [nets], {parameters})] from the kit's LVS deck, nets named by the layout's labels."""
    with tempfile.TemporaryDirectory() as folder:
        netlist = os.path.join(folder, "layout.cir")
        values = {"input": gds, "topcell": top, "target_netlist": netlist, "report": os.path.join(folder, "deck.lvsdb"),
                  "run_mode": "flat", "thr": 1, "no_simplify": "true", "top_lvl_pins": "true", "net_only": "true"}
        argv = ["klayout", "-b", "-r", DECK, *(w for key, value in values.items() for w in ("-rd", f"{key}={value}"))]
        run = subprocess.run(argv, capture_output=True, text=True)
        if "LVS Total Run time" not in run.stdout or not os.path.exists(netlist):
            raise ExtractionError(f"the kit's LVS deck stopped early:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        text = open(netlist).read().replace("\n+", " ")
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        found.append((plain[-1], [net_name(net) for net in plain[:-1]], params))
    return found


def net_name(net):
    """The deck's name of a net: its labels joined by commas (CORE,PAD), or $n for an unlabelled one."""
    names = sorted(set(re.split(r"[,|]", net.replace("\\", ""))))
    if "CORE" in names:
        names.remove("CORE")   # the landing's label lies on PAD
    return names[0] if len(names) == 1 else ",".join(names)


def number(text):
    scale = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([a-z]?)", text)
    if not match:
        raise ExtractionError(f"cannot read the value {text}")
    return float(match[1]) * scale.get(match[2], 1)


def device_lines(found, pad_node):
    """The kit's instances in the models' terminal order. pad_node(kind) is the PAD net's node for that device."""
    wells = {}
    for kind, nets, _ in found:
        if kind in ("ntap1", "ptap1"):          # a tie: its well or substrate is its supply's net
            wells[nets[1]] = nets[0]

    def net(name, kind):
        name = wells.get(name, name)
        return pad_node(kind) if name == "PAD" else name

    lines, counts = [], defaultdict(int)
    for kind, nets, params in found:
        counts[kind] += 1
        name = f"X{kind}_{counts[kind]}"
        if kind in ("ntap1", "ptap1"):
            continue
        if kind == "diodevdd_2kv":              # deck: C (p+ ring, VSS) B (n+ ring, VDD) E (p+ strip, PAD)
            lines.append(f"{name} {net(nets[1], kind)} {net(nets[2], kind)} {net(nets[0], kind)} diodevdd_2kv")
        elif kind == "diodevss_2kv":            # deck: C (n+ ring, VDD) B (p+ ring, VSS) E (n+ strip, PAD)
            lines.append(f"{name} {net(nets[0], kind)} {net(nets[2], kind)} {net(nets[1], kind)} diodevss_2kv")
        elif kind == "rppd":
            lines.append(f"{name} {net(nets[0], kind)} {net(nets[1], kind)} {net(nets[2], kind)} rppd "
                         f"w={params['w']} l={params['l']} b={params['b']}")
        elif kind in ("dantenna", "dpantenna"):  # area and perimeter back to the PCell's w and l
            area, half = number(params["A"]) * 1e12, number(params["P"]) * 1e6 / 2
            root = max(half * half - 4 * area, 0) ** 0.5
            w, l = (half + root) / 2, (half - root) / 2
            lines.append(f"{name} {net(nets[0], kind)} {net(nets[1], kind)} {kind} w={w:.4g}u l={l:.4g}u")
        else:
            raise ExtractionError(f"the deck found a {kind}, which this extraction does not map")
    return lines


# ---------------------------------------------------------------- 2 and 3. wires

def trace(gds):
    """(layout, top cell, LayoutToNetlist, {layer name: its Region in the L2N}) over the metals and vias alone."""
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    regions = {}
    for name, (gds_layer, *_) in {**METALS, **VIAS}.items():
        regions[name] = l2n.make_layer(ly.layer(*gds_layer), name)
    for name, (gds_layer, *_) in METALS.items():
        text = l2n.make_text_layer(ly.layer(gds_layer[0], LABEL_PURPOSE), name + "_label")
        l2n.connect(regions[name])
        l2n.connect(regions[name], text)
    for name, (_, below, above, *_) in VIAS.items():
        l2n.connect(regions[name])
        l2n.connect(regions[below], regions[name])
        l2n.connect(regions[name], regions[above])
    l2n.extract_netlist()
    return ly, top, l2n, regions


def nets_by_name(l2n):
    circuit = next(l2n.netlist().each_circuit_top_down())
    found = {}
    for net in circuit.each_net():
        names = {n for n in net.name.split(",") if n} if net.name else set()
        names.discard("CORE")
        if len(names) > 1:
            raise ExtractionError(f"labels {sorted(names)} lie on one net")
        if names:
            found[names.pop()] = net
    if missing := [port for port in PORTS if port not in found]:
        raise ExtractionError(f"the layout has no label for {missing}")
    return circuit, found


def shapes(l2n, regions, net):
    return {name: l2n.shapes_of_net(net, region, True) for name, region in regions.items()}


def label_box(ly, top, layer, text):
    """The pin shape (purpose 2) under the label text on a metal layer."""
    for found in top.shapes(ly.layer(layer[0], LABEL_PURPOSE)).each():
        if found.is_text() and found.text_string == text:
            point = found.text.trans.disp
            pins = db.Region(top.shapes(ly.layer(layer[0], 2))).interacting(db.Region(db.Box(point, point).enlarged(1)))
            if not pins.is_empty():
                return pins
    raise ExtractionError(f"no pin shape under the label {text}")


def resistance(ly, top, pad_shapes):
    """The PAD net's R network among its four ports: [(node, node, ohms)]."""
    tech, ids = pex.RExtractorTech(), {name: k for k, name in enumerate([*METALS, *VIAS])}
    for name, (_, sheet, *_) in METALS.items():
        conductor = pex.RExtractorTechConductor()
        conductor.layer, conductor.resistance = ids[name], sheet
        tech.add_conductor(conductor)
    for name, (_, below, above, ohms, side) in VIAS.items():
        via = pex.RExtractorTechVia()
        via.cut_layer, via.bottom_conductor, via.top_conductor = ids[name], ids[below], ids[above]
        via.resistance = ohms * side * side          # ohm um^2: a via's resistance times its area
        via.merge_distance = 0.0
        tech.add_via(via)
    bond = db.Region(top.begin_shapes_rec(ly.layer(*PASSIV))) & pad_shapes["TopMetal2"]
    landing = label_box(ly, top, METALS["TopMetal2"][0], "CORE") & pad_shapes["TopMetal2"]
    bridge = label_bridge(pad_shapes)
    head = (db.Region(top.begin_shapes_rec(ly.layer(*RPPD_HEAD))) & pad_shapes["Metal1"])
    if head.is_empty() or bond.is_empty() or landing.is_empty():
        raise ExtractionError("a port of the PAD net's resistance is missing (bond opening, landing or rppd head)")
    ports = {"PAD": (ids["TopMetal2"], bond), "PAD_core": (ids["TopMetal2"], landing),
             "PAD_esd": (ids["Metal2"], bridge), "PAD_rs": (ids["Metal1"], head)}
    by_layer = defaultdict(list)
    names = []
    for name, (layer, region) in ports.items():
        by_layer[layer].append(next(region.merged().each()))
        names.append((layer, len(by_layer[layer]) - 1, name))
    geo = {ids[name]: region.merged() for name, region in pad_shapes.items() if not region.is_empty()}
    network = pex.RNetExtractor(ly.dbu).extract(tech, geo, {}, dict(by_layer))
    node_name = {}
    for node in network.each_node():
        if node.type() == pex.RNodeType.PolygonPort:
            node_name[node.object_id()] = next(n for layer, index, n in names if layer == node.layer() and index == node.port_index())
        else:
            node_name[node.object_id()] = f"PAD__n{len(node_name)}"
    wires = [(node_name[e.a().object_id()], node_name[e.b().object_id()], e.resistance()) for e in network.each_element()]
    return reduced(wires, list(ports))


def reduced(wires, kept):
    """The same network seen from the kept nodes alone (Kron reduction, exact at DC): [(node, node, ohms)]."""
    nodes = kept + sorted({n for a, b, _ in wires for n in (a, b)} - set(kept))
    index = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in wires:
        i, j, s = index[a], index[b], 1 / max(ohms, 1e-9)
        g[i, i] += s
        g[j, j] += s
        g[i, j] -= s
        g[j, i] -= s
    p = len(kept)
    inner = g[p:, p:]
    g_kept = g[:p, :p] - g[:p, p:] @ np.linalg.solve(inner, g[p:, :p]) if len(nodes) > p else g[:p, :p]
    return [(kept[i], kept[j], -1 / g_kept[i, j]) for i in range(p) for j in range(i + 1, p) if -g_kept[i, j] > 1e-12]


def label_bridge(pad_shapes):
    """The Metal2 bridge on the ESD diodes' PAD combs: the PAD net's largest Metal2 shape."""
    pieces = sorted(pad_shapes["Metal2"].merged().each(), key=lambda polygon: polygon.area(), reverse=True)
    if not pieces:
        raise ExtractionError("the PAD net has no Metal2")
    return db.Region(pieces[0].bbox()).__and__(db.Region(pieces[0]))


def capacitance(net_shapes, dbu):
    """{(net, other net or '0'): farads}: area to the substrate, overlap to a lower metal of another net, fringe."""
    found = defaultdict(float)
    um2, um = dbu * dbu, dbu
    for net, layers in net_shapes.items():
        for k, upper in enumerate(ORDER):
            region = layers[upper].merged()
            if region.is_empty():
                continue
            left = region
            for lower in reversed(ORDER[:k]):            # the nearest lower layer first shields what lies under it
                for other, its in net_shapes.items():
                    under = left & its[lower]
                    if not under.is_empty() and other != net:
                        found[tuple(sorted((net, other)))] += under.area() * um2 * OVERLAP[upper, lower] * 1e-18
                    left = left - its[lower]
            found[(net, "0")] += left.area() * um2 * METALS[upper][2] * 1e-18
            found[(net, "0")] += region.perimeter() * um * METALS[upper][3] * 1e-18
    names = sorted(net_shapes)
    for layer, (_, _, _, _, side, offset) in METALS.items():
        for i, net in enumerate(names):
            for other in names[i + 1:]:
                a, b = net_shapes[net][layer].merged(), net_shapes[other][layer].merged()
                if a.is_empty() or b.is_empty():
                    continue
                pairs = a.separation_check(b, round(SIDE_HALO / dbu), False, db.Metrics.Projection)
                for pair in pairs.each():
                    facing = (pair.first.length() + pair.second.length()) / 2 * um
                    found[(net, other)] += side * facing / (pair.distance() * um + offset) * 1e-18
    return found


def extract(gds, out):
    ly, top, l2n, regions = trace(gds)
    _, nets = nets_by_name(l2n)
    net_shapes = {name: shapes(l2n, regions, net) for name, net in nets.items()}
    wires = resistance(ly, top, net_shapes["PAD"])
    caps = capacitance({name: {metal: s for metal, s in sh.items() if metal in METALS} for name, sh in net_shapes.items()},
                       ly.dbu)
    pad_node = {"diodevdd_2kv": "PAD_esd", "diodevss_2kv": "PAD_esd", "rppd": "PAD_rs"}
    found = deck_devices(gds, top.name)
    lines = device_lines(found, lambda kind: pad_node.get(kind, "PAD"))
    if not any(kind.startswith("diodev") for kind, *_ in found):
        raise ExtractionError("the deck found no ESD diode")
    lines += [f"Rw{k} {a} {b} {max(ohms, 1e-4):.6g}" for k, (a, b, ohms) in enumerate(wires)]
    lines += [f"Cw{k} {a} {b} {farads:.6g}" for k, ((a, b), farads) in enumerate(sorted(caps.items())) if farads > 0]
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(f"* pad_esd: the project's extraction of {gds} (layout/pad_esd_extract.py; generated, not committed):\n"
                     "* devices by the kit's KLayout LVS deck, the PAD net's wire resistance by klayout.pex, wiring\n"
                     "* capacitance from the kit's Magic coefficients (typical)\n"
                     f".subckt pad_esd {' '.join(PORTS)}\n" + "\n".join(lines) + "\n.ends pad_esd\n")
    return wires, caps, lines


def path_resistance(wires, a, b):
    """The resistance between two nodes of a resistor network: the network reduced to those two."""
    if not {a, b} <= {n for x, y, _ in wires for n in (x, y)}:
        raise ExtractionError(f"{a} or {b} is not in the PAD net's network")
    return reduced(wires, [a, b])[0][2]


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/gds/pad_esd.gds"
    out = argv[2] if len(argv) > 2 else "build/pex/pad_esd.spice"
    try:
        wires, caps, lines = extract(gds, out)
        r_core = path_resistance(wires, "PAD", "PAD_core")
    except ExtractionError as error:
        print(f"pad_esd extraction failed: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}: {sum(1 for line in lines if line.startswith('X'))} devices, {len(wires)} wire resistors")
    print(f"PAD to PAD_core (the landing) {r_core * 1e3:.1f} mohm; PAD to PAD_esd "
          f"{path_resistance(wires, 'PAD', 'PAD_esd') * 1e3:.1f} mohm; PAD to PAD_rs {path_resistance(wires, 'PAD', 'PAD_rs') * 1e3:.1f} mohm")
    for (a, b), farads in sorted(caps.items()):
        print(f"C {a} {b} {farads * 1e15:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
