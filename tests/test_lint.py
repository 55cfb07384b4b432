"""The RTL's lint: verilator --lint-only -Wall on rtl/ must be clean (ospod.rtl.lint, make lint). The test fails where
verilator is not on the machine (a lint that can't run is no pass), and it checks that the lint does catch a planted
width mismatch in a copy of the RTL (a deliberate test bug in the copy, never in the product)."""

import shutil

import pytest

from ospod import rtl


def test_rtl_is_lint_clean():
    assert shutil.which("verilator"), "verilator is not on PATH: the RTL's lint cannot run"
    rtl.lint()


def test_lint_catches_a_width_mismatch(tmp_path):
    assert shutil.which("verilator"), "verilator is not on PATH: the RTL's lint cannot run"
    for name in rtl.RTL_FILES:
        shutil.copy(rtl.ROOT / "rtl" / name, tmp_path / name)
    path = tmp_path / "ospod_zq_cal.sv"
    text = path.read_text()
    planted = text.replace("wire [3:0] side_code = 4'(both >> 1);", "wire [3:0] side_code = both >> 1;")
    assert planted != text
    path.write_text(planted)
    with pytest.raises(rtl.RtlError, match="WIDTH"):
        rtl.lint(tmp_path)


def test_lint_without_verilator_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(rtl.RtlError, match="verilator is not on PATH"):
        rtl.lint()
