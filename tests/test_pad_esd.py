"""The pad's own extraction (layout/pad_esd_extract.py) and its bench deck (benches/pad_esd.sp): known answers for
the network reduction and the device mapping, the drawn pad's extraction end to end, and failures on a layout that
lacks what the extraction needs. The layout scripts run under the Python that has the klayout module ($PYTHON_EXE,
else /opt/eda/bin/python3); a machine without it fails these tests."""

import os
import pathlib
import subprocess
import textwrap

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
KLAYOUT_PY = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def _own_tmp():
    """The environment with a temporary folder of the run's own: the kit's PCell library writes and removes a fixed
    name there as it loads, so KLayout scripts started at once must not share one (the Makefile's KLAYOUT)."""
    import tempfile
    return dict(os.environ, TMPDIR=tempfile.mkdtemp())


def run(code, cwd=ROOT):
    """Run code under the klayout Python with layout/ importable; returns the completed process."""
    head = f"import sys\nsys.path.insert(0, {str(ROOT / 'layout')!r})\nimport pad_esd_extract as x\n"
    return subprocess.run(env=_own_tmp(), args=[KLAYOUT_PY, "-c", head + textwrap.dedent(code)], cwd=cwd, capture_output=True, text=True,
                          timeout=300)


def test_reduction_known_answer():
    # a-m 1 ohm, m-b 1 ohm, a-b 2 ohm, m-c 3 ohm. Seen from a and b alone: 2 || 2 = 1 ohm. From a to c: a to m is
    # 1 || (2 + 1) = 0.75 ohm, then 3 ohm: 3.75 ohm. Kron reduction to a, b, c keeps every such resistance.
    done = run("""
        r = x.reduced([("a", "m", 1.0), ("m", "b", 1.0), ("a", "b", 2.0)], ["a", "b"])
        assert len(r) == 1 and abs(r[0][2] - 1.0) < 1e-9, r
        wires = [("a", "m", 1.0), ("m", "b", 1.0), ("a", "b", 2.0), ("m", "c", 3.0)]
        assert abs(x.path_resistance(wires, "a", "c") - 3.75) < 1e-9
        kept = x.reduced(wires, ["a", "b", "c"])
        for p, q in (("a", "b"), ("a", "c"), ("b", "c")):
            assert abs(x.path_resistance(kept, p, q) - x.path_resistance(wires, p, q)) < 1e-9
        print("ok")
    """)
    assert done.returncode == 0 and "ok" in done.stdout, done.stderr


def test_device_mapping_known_answer():
    done = run("""
        found = [("diodevdd_2kv", ["VSS", "VDDQ", "PAD"], {}), ("diodevss_2kv", ["VDDQ", "VSS", "PAD"], {}),
                 ("rppd", ["RX", "PAD", "VSS"], {"w": "4u", "l": "2.8u", "b": "0"}),
                 ("dantenna", ["VSS", "RX"], {"A": "3.9p", "P": "11.56u"}),
                 ("dpantenna", ["RX", "w1"], {"A": "3.9p", "P": "11.56u"}), ("ntap1", ["VDDQ", "w1"], {})]
        lines = x.device_lines(found, lambda kind: "PAD_esd" if kind.startswith("diodev") else "PAD_rs")
        print("\\n".join(lines))
    """)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    assert "Xdiodevdd_2kv_1 VDDQ PAD_esd VSS diodevdd_2kv" in lines      # the models' VDD PAD VSS, from C B E
    assert "Xdiodevss_2kv_1 VDDQ PAD_esd VSS diodevss_2kv" in lines
    assert "Xrppd_1 RX PAD_rs VSS rppd w=4u l=2.8u b=0" in lines
    assert "Xdantenna_1 VSS RX dantenna w=5u l=0.78u" in lines           # area 3.9 um^2, perimeter 11.56 um
    assert "Xdpantenna_1 RX VDDQ dpantenna w=5u l=0.78u" in lines        # its well tied to VDDQ by the ntap1
    refused = run("""
        x.device_lines([("sg13_lv_nmos", ["a", "b", "c", "d"], {})], lambda kind: "PAD")
    """)
    assert refused.returncode != 0 and "does not map" in refused.stderr


def test_capacitance_known_answer():
    # Two Metal2 strips 10 x 1 um, 0.5 um apart, nets A and B: each 10 um^2 x 18.18 aF/um^2 = 0.1818 fF to the
    # substrate and 22 um x 34.798 aF/um = 0.7656 fF of fringe; facing 10 um: 40.981 x 10 / (0.5 - 0.033) aF =
    # 0.8775 fF from A to B. A Metal3 strip of net C over A adds 10 um^2 x 67.225 aF/um^2 = 0.6723 fF from C to A.
    done = run("""
        import klayout.db as db
        def strips(**boxes):
            return {metal: db.Region(boxes[metal]) if metal in boxes else db.Region() for metal in x.METALS}
        nets = {"A": strips(Metal2=db.Box(0, 0, 10000, 1000)), "B": strips(Metal2=db.Box(0, 1500, 10000, 2500)),
                "C": strips(Metal3=db.Box(0, 0, 10000, 1000))}
        c = x.capacitance(nets, 0.001)
        for key, fF in sorted(c.items()):
            print(key[0], key[1], round(fF * 1e15, 4))
    """)
    assert done.returncode == 0, done.stderr
    found = {tuple(line.split()[:2]): float(line.split()[2]) for line in done.stdout.splitlines()}
    assert abs(found["A", "B"] - 0.8775) < 0.002
    assert abs(found["A", "0"] - (0.1818 + 0.7656)) < 0.002
    assert abs(found["A", "C"] - 0.6723) < 0.002
    assert abs(found["C", "0"] - 22 * 31.352e-3) < 0.002      # C's own area lies over A: its fringe alone


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pad")
    gds = folder / "pad_esd.gds"
    made = subprocess.run(env=_own_tmp(), args=[KLAYOUT_PY, "layout/pad_esd.py", str(gds)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert made.returncode == 0, made.stderr
    return folder, gds


def test_drawn_pad_extraction(drawn):
    folder, gds = drawn
    out = folder / "pad_esd.spice"
    done = subprocess.run(env=_own_tmp(), args=[KLAYOUT_PY, "layout/pad_esd_extract.py", str(gds), str(out)], cwd=ROOT, capture_output=True,
                          text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert ".subckt pad_esd PAD RX VDDQ VSS" in text
    for device in ("diodevdd_2kv", "diodevss_2kv", "rppd", "dantenna", "dpantenna"):
        assert sum(device in line.split() for line in text.splitlines() if line.startswith("X")) == 1, device
    # The strap: 12 um of TopMetal2 (11 mohm/sq) over some 80 um from the bond opening to the landing, with the
    # pad's own spread: about 0.07 ohm; a factor of two either way is a wrong sheet value or port.
    line = next(line for line in done.stdout.splitlines() if line.startswith("PAD to PAD_core"))
    mohm = float(line.split()[5])
    assert 40 < mohm < 140, line
    # Wiring capacitance at PAD to ground: the 80 um octagon on TopMetal2 (about 17 fF area, 9 fF fringe), the strap
    # and the Metal2 bridge with its stack: some 40 to 80 fF.
    pad_fF = float(next(line for line in done.stdout.splitlines() if line.startswith("C PAD 0")).split()[3])
    assert 30 < pad_fF < 100


def test_layout_without_landing_label_fails(drawn, tmp_path):
    _, gds = drawn
    broken = tmp_path / "no_core.gds"
    done = run(f"""
        import klayout.db as db
        ly = db.Layout(); ly.read({str(gds)!r}); top = ly.top_cell()
        for shape in list(top.shapes(ly.layer(134, 25)).each()):
            if shape.is_text() and shape.text_string == "CORE":
                shape.delete()
        ly.write({str(broken)!r})
        print("ok")
    """)
    assert done.returncode == 0, done.stderr
    failed = subprocess.run(env=_own_tmp(), args=[KLAYOUT_PY, "layout/pad_esd_extract.py", str(broken), str(tmp_path / "x.spice")], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert failed.returncode == 1 and "CORE" in failed.stderr


def test_missing_layout_fails(tmp_path):
    failed = subprocess.run(env=_own_tmp(), args=[KLAYOUT_PY, "layout/pad_esd_extract.py", str(tmp_path / "none.gds"), str(tmp_path / "x.spice")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert failed.returncode != 0 and not (tmp_path / "x.spice").exists()


def test_bench_prints_both_figures():
    deck = (ROOT / "benches" / "pad_esd.sp").read_text()
    assert "print r_ohm" in deck and "print cap_ff" in deck and "v(xb.pad_core)" in deck
