"""plot_layout -- renders a drawn block's GDS (the output of its script layout/BLOCK.py) to a small PNG (ospod).

Run from the project's root: $PYTHON_EXE layout/plot_layout.py BLOCK [GDS] [PNG], BLOCK one of pod_legs (the leg array),
zq_replica (the ZQ calibration's front end), pad_esd (the pad with its ESD diodes), slicer (the read slicer), pod_predrv (the pre-driver) and dqs_dly (the strobe delay line); the defaults are build/gds/BLOCK.gds and docs/plots/layout_BLOCK.png.
$PYTHON_EXE is a Python with the klayout module (klayout.lay's LayoutView draws without a display); build the GDS first
(make layout). The kit is found under $PDK_ROOT (default /opt/pdk); its layer colours
(libs.tech/klayout/tech/sg13g2.lyp) are used when the file is there, a fixed palette otherwise.

docs/plots/layout_BLOCK.png is a generated file, made by this script (make layout-plot): do not edit it, rerun the
script. The picture's two title lines name the block, the GDS it shows and its size, the GDS file's date, and the state
of layout/BLOCK.py in git (the commit that last changed it, or "with uncommitted changes" / "not yet committed" when the
work tree differs from git). Only the layers that show the floor plan are drawn (diffusion, poly, the resistor body,
NWell, Metal1, Metal2, Metal4, for zq_replica and dqs_dly also Metal5 and the MIM, for pod_predrv also Metal3 and Metal5, and the top
metals; contacts, vias, implants and
the PCells' own texts are hidden). The names in the picture are placed at the GDS's own port labels: for pod_legs the leg numbers (at
PD<k>G, PU<k>G) and the strap's and buses' nets (DQ, VDDQ, VSS); for pod_predrv the leg numbers and D, VDD, VDDQ, VSS;
for zq_replica its ports. They, the title and the
legend exist in the picture only and are never written into any GDS.
"""

import datetime
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 2 or sys.argv[1] not in ("pod_legs", "zq_replica", "pad_esd", "slicer", "pod_predrv", "dqs_dly"):
    sys.exit("usage: plot_layout.py pod_legs|zq_replica|pad_esd|slicer|pod_predrv|dqs_dly [GDS] [PNG]")
BLOCK = sys.argv[1]
GDS = sys.argv[2] if len(sys.argv) > 2 else f"build/gds/{BLOCK}.gds"
PNG = sys.argv[3] if len(sys.argv) > 3 else f"docs/plots/layout_{BLOCK}.png"
SCRIPT = f"layout/{BLOCK}.py"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1200            # pixels; the height follows the drawing's aspect

# The layers drawn, bottom to top: (GDS layer, datatype, legend text, fallback colour if the kit has no .lyp).
SHOWN = [
    (1, 0, "Activ", 0x00ff00),
    (31, 0, "NWell", 0x268c6b),
    (5, 0, "GatPoly", 0xbf4026),
    (128, 0, "rppd body", 0xff8080),
    (8, 0, "Metal1", 0x39bfff),
    (10, 0, "Metal2", 0xccccd9),
    (50, 0, "Metal4", 0x93e837),
    (126, 0, "TopMetal1", 0xffe6bf),
    (134, 0, "TopMetal2", 0xff8000),
]
if BLOCK in ("zq_replica", "dqs_dly"):   # Metal5 (long lines, MIM bottom plates) and the MIMs, under the top metals
    SHOWN[-2:-2] = [(67, 0, "Metal5", 0xd070ff), (36, 0, "MIM", 0x808080)]
if BLOCK == "slicer":                     # no resistor or top metal; its crossings and CLK lines on Metal3 and Metal4
    SHOWN[3:] = [(8, 0, "Metal1", 0x39bfff), (10, 0, "Metal2", 0xccccd9), (30, 0, "Metal3", 0xff4040),
                 (50, 0, "Metal4", 0x93e837)]
# The margins round the drawing (title, legend) in um, for a block of about 100 um; the slicer is a fifth of that.
S = 0.3 if BLOCK == "slicer" else 1.0
if BLOCK == "pod_predrv":                 # its tracks on Metal3 and the tree's lines to the strips on Metal5
    SHOWN[-3:-3] = [(30, 0, "Metal3", 0xd9cc00)]
    SHOWN[-2:-2] = [(67, 0, "Metal5", 0xd070ff)]
NOTE = (1000, 0)        # the picture's own texts (title, names, legend), in memory only


def git_state(path):
    """The state of a file in git: its last commit, or how the work tree differs from it; None without git."""
    try:
        run = lambda *a: subprocess.run(["git", *a], capture_output=True, text=True, check=True).stdout.strip()
        status = run("status", "--porcelain", "--", path)
        if status.startswith("??"):
            return f"{path} not yet committed"
        if status:
            return f"{path} with uncommitted changes"
        last = run("log", "-1", "--format=%h %cs", "--", path).split()
        return f"{path} as of commit {last[0]} ({last[1]})" if last else None
    except (OSError, subprocess.CalledProcessError):
        return None


def main():
    if not os.path.exists(GDS):
        sys.exit(f"no {GDS}: build it first with $PYTHON_EXE {SCRIPT} (make layout)")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    cv = view.active_cellview()
    ly, top = cv.layout(), cv.cell
    bb = top.dbbox()

    # Layer colours: the kit's, else the fixed palette; every layer not in SHOWN stays hidden.
    kit = {}
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
        it = view.begin_layers()
        while not it.at_end():
            node = it.current()
            kit[(node.source_layer, node.source_datatype)] = node.dup()
            it.next()
    view.clear_layers()
    for layer, datatype, _, colour in SHOWN:
        node = kit.get((layer, datatype)) or lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}"
        node.visible = True
        if (layer, datatype) not in kit:
            node.fill_color = node.frame_color = colour
            node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    note = lay.LayerPropertiesNode()
    note.source = f"{NOTE[0]}/{NOTE[1]}"
    note.fill_color = note.frame_color = 0xffffff
    view.insert_layer(view.end_layers(), note)

    # The PCells' own texts on the drawn layers (such as the ntap1's "well") are taken out of the in-memory layout.
    for layer, datatype, _, _ in SHOWN:
        idx = ly.find_layer(db.LayerInfo(layer, datatype))
        if idx is not None:
            for cell in ly.each_cell():
                cell.shapes(idx).clear(db.Shapes.STexts)

    # The picture's texts, on a layer of the in-memory layout only (the GDS file is only read).
    li = ly.layer(db.LayerInfo(*NOTE))
    texts = top.shapes(li)

    def text(s, x, y, halign=0):            # KLayout draws texts in its fixed screen font (about 13 px high)
        t = db.DText(s, db.DTrans(x, y))
        t.halign = halign
        texts.insert(t)

    # The GDS's own port labels (text on a metal's label purpose, 25), in the top cell.
    ports = {}
    for layer in (8, 10, 30, 50, 126, 134):
        idx = ly.find_layer(db.LayerInfo(layer, 25))
        if idx is None:
            continue
        for shape in top.shapes(idx).each():
            if shape.is_text():
                ports[shape.text_string] = shape.dtext.trans.disp
    if not ports:
        sys.exit(f"{GDS} has no port labels in its top cell")
    if BLOCK in ("pod_legs", "pod_predrv"):
        # Leg numbers from the main gates' labels: PD<k>G below the strap, PU<k>G above it (further out for the
        # pre-driver's strips, whose pins lie on the array's edge).
        below, above = (-2.4, 0.6) if BLOCK == "pod_legs" else (-3.0, 1.0)
        for k in range(7):
            for side in ("PD", "PU"):
                p = ports.get(f"{side}{k}G")
                if p is not None:
                    text(f"{side.lower()}{k}", p.x, p.y + (below if side == "PD" else above), 1)
    if BLOCK == "pod_predrv":
        # The data input and the supplies by name.
        for net in ("D", "VDD", "VDDQ", "VSS"):
            p = ports.get(net)
            if p is not None:
                text(net, p.x, p.y + 0.8, 1)
    elif BLOCK == "pod_legs":
        # The TopMetal1 lines' names, left of the drawing at their labels' height (DQ's label is the strap's pad end).
        for net in ("VDDQ", "DQ", "VSS"):
            p = ports.get(net)
            if p is not None:
                text(net, bb.left - 1.0, p.y - 0.6, 2)
    else:
        # Each port's name at its label; a code bus's four labels sit close together and get one name.
        for name, p in ports.items():
            if name[:-1] in ("PDCAL", "PUCAL"):
                if name.endswith("0"):
                    text(f"{name[:-1]}0..3", p.x, p.y + 0.6)
            else:
                text(name, p.x, p.y + 0.6 * S, 1)

    size = f"{bb.width():.0f} x {bb.height():.0f} um"
    made = datetime.datetime.fromtimestamp(os.path.getmtime(GDS), datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = git_state(SCRIPT)
    text(f"{BLOCK}, drawn layout ({GDS} from {SCRIPT}), {size}", bb.left - 7.0 * S, bb.top + 4.6 * S)
    text(f"GDS written {made}" + (f"; {state}" if state else ""), bb.left - 7.0 * S, bb.top + 2.6 * S)

    # The legend, under the drawing: a swatch of each shown layer and its name.
    y0 = bb.bottom - 5.0 * S
    x = bb.left - 7.0 * S
    per = bb.width() / len(SHOWN)
    for layer, datatype, name, _ in SHOWN:
        top.shapes(ly.layer(db.LayerInfo(layer, datatype))).insert(db.DBox(x, y0, x + 2.4 * S, y0 + 2.4 * S))
        text(name, x + 3.0 * S, y0 + 0.6 * S)
        x += per

    view.max_hier()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    box = db.DBox(bb.left - 7.5 * S, y0 - 1.5 * S, bb.right + 1.5 * S, bb.top + 6.8 * S)
    height = round(WIDTH * box.height() / box.width())
    view.zoom_box(box)
    os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
    view.save_image_with_options(PNG, WIDTH, height, 0, 1, 0, box, False)
    print(f"wrote {PNG} ({WIDTH} x {height}) from {GDS}")


main()
