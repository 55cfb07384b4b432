"""The ZQ replica's drawn double rings (layout/zq_replica.py): the GDS the script writes, probed on its metals (Metal1
up to TopMetal2 with their vias, the ports' texts naming the nets) and its Activ and NWell shapes. The kit's LVS takes
ntap1 and ptap1 as wires, so an isolator ring tied to nothing, or a gate row's rail on a guard ring's strip, would
still match: these tests hold the ties and the separations. The layout script runs under the Python that has the
klayout module ($PYTHON_EXE, else /opt/eda/bin/python3); a machine without it fails these tests."""

import json
import os
import pathlib
import subprocess
import tempfile
import textwrap

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KLAYOUT_PY = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"

# Under the klayout Python: probe(GDS, points) -> {name: net or None} for each (name, layer, x, y), and
# same(GDS, layer, a, b): whether the points a and b lie in one merged polygon of the layer.
PROBE = """
import json, sys
sys.path.insert(0, "layout")
import klayout.db as db
import pod_legs as pl
import zq_replica as zr
METALS = dict(M1=(8, 0), V1=(19, 0), M2=(10, 0), V2=(29, 0), M3=(30, 0), V3=(49, 0), M4=(50, 0), V4=(66, 0),
              M5=(67, 0), TV1=(125, 0), TM1=(126, 0), TV2=(133, 0), TM2=(134, 0))
TEXTS = dict(M1=8, M2=10, M3=30, TM1=126, TM2=134)

def probe(gds, points):
    ly = db.Layout()
    ly.read(gds)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, ly.top_cell(), []))
    layer = {k: l2n.make_layer(ly.layer(*v), k) for k, v in METALS.items()}
    chain = list(METALS)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(layer[a])
        l2n.connect(layer[a], layer[b])
    for k, n in TEXTS.items():
        l2n.connect(layer[k], l2n.make_text_layer(ly.layer(n, 25), k + "_text"))
    l2n.extract_netlist()
    out = {}
    for name, lay, x, y in points:
        net = l2n.probe_net(layer[lay], db.DPoint(x, y))
        out[name] = net.expanded_name() if net is not None else None
    return out

def same(gds, spec, a, b):
    ly = db.Layout()
    ly.read(gds)
    region = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*spec))).merged()
    pa, pb = (db.Region(db.DBox(x - 0.005, y - 0.005, x + 0.005, y + 0.005).to_itype(ly.dbu)) for x, y in (a, b))
    hit = region.interacting(pa)
    if hit.is_empty():
        raise SystemExit(f"no shape of {spec} at {a}")
    return not hit.interacting(pb).is_empty()
"""


def klayout(code):
    done = subprocess.run([KLAYOUT_PY, "-c", PROBE + textwrap.dedent(code)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR=tempfile.mkdtemp()), timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    return json.loads(done.stdout.strip().splitlines()[-1])


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("zq") / "zq_replica.gds"
    made = subprocess.run([KLAYOUT_PY, "layout/zq_replica.py", str(out)], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, TMPDIR=tempfile.mkdtemp()), timeout=300)
    assert made.returncode == 0 and out.exists(), made.stderr[-2000:]
    return str(out)


def test_isolators_and_row_rails_are_tied(gds):
    got = klayout(f"""
        T = pl.TAP
        pts = [("pd_guard_out", "M1", -10, pl.Y_TAP_OUT + T / 2), ("pu_guard_out", "M1", 5, -pl.Y_TAP_OUT - T / 2),
               ("nw_iso_in", "M1", 0, pl.Y_ISO_IN + T / 2), ("nw_iso_out", "M1", -10, pl.Y_ISO_OUT + T / 2),
               ("nw_iso_left", "M1", -pl.PITCH - T - pl.ISO_GAP - T / 2, (pl.Y_ISO_IN + pl.Y_ISO_OUT) / 2),
               ("p_iso_in", "M1", 5, -pl.Y_ISO_IN - T / 2), ("p_iso_out", "M1", 5, -pl.Y_ISO_OUT - T / 2),
               ("p_iso_right", "M1", zr.XM + pl.PITCH / 2 + T + pl.ISO_GAP + T / 2, -(pl.Y_ISO_IN + pl.Y_ISO_OUT) / 2),
               ("pd_row_vss", "M1", -25, zr.Y_TIE_PD + T / 2), ("pd_row_vdd", "M1", -25, zr.Y_VDD_TAP + T / 2),
               ("pu_row_vddq", "M1", 5, zr.Y_TIE_PU + T / 2), ("pu_row_vss", "M1", 5, zr.Y_VSS_TAP_PU + T / 2)]
        print(json.dumps(probe({gds!r}, pts)))
    """)
    assert got == {"pd_guard_out": "VSS", "pu_guard_out": "VDDQ", "nw_iso_in": "VDDQ", "nw_iso_out": "VDDQ",
                   "nw_iso_left": "VDDQ", "p_iso_in": "VSS", "p_iso_out": "VSS", "p_iso_right": "VSS",
                   "pd_row_vss": "VSS", "pd_row_vdd": "VDD", "pu_row_vddq": "VDDQ", "pu_row_vss": "VSS"}


def test_rows_rails_are_apart_from_the_rings(gds):
    # Each row's rail, its side's isolator and guard ring are separate Activ shapes; the pull-up row's NWell is not the
    # pull-up ring's (the P+ isolator lies between them).
    got = klayout(f"""
        T, A, NW = pl.TAP, (1, 0), (31, 0)
        pd_row, pd_iso, pd_guard = (5, zr.Y_TIE_PD + T / 2), (5, pl.Y_ISO_OUT + T / 2), (5, pl.Y_TAP_OUT + T / 2)
        pu_row, pu_iso, pu_guard = (5, zr.Y_TIE_PU + T / 2), (5, -pl.Y_ISO_OUT - T / 2), (5, -pl.Y_TAP_OUT - T / 2)
        print(json.dumps([same({gds!r}, A, pd_row, pd_iso), same({gds!r}, A, pd_row, pd_guard),
                          same({gds!r}, A, pd_iso, pd_guard), same({gds!r}, A, pu_row, pu_iso),
                          same({gds!r}, A, pu_row, pu_guard), same({gds!r}, NW, pu_row, pu_guard),
                          same({gds!r}, A, pd_guard, (-pl.PITCH - T / 2, pl.Y_TAP_IN + T / 2))]))
    """)
    assert got == [False, False, False, False, False, False, True]   # the last: the guard ring's own strips, one ring


def test_probe_off_every_shape_names_no_net(gds):
    got = klayout(f"""
        print(json.dumps(probe({gds!r}, [("nowhere", "M1", 500.0, 500.0)])))
    """)
    assert got == {"nowhere": None}
