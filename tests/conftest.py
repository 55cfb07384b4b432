"""Fixtures shared by the tests."""

import shutil
import subprocess

import pytest

from ospod import rtl


@pytest.fixture
def patched_rtl(tmp_path):
    """A function that copies rtl/ into tmp_path/project, applies a planted-fault patch to the copy (patch -p1;
    no_fuzz: -F0, the patch's context must match exactly) and returns the copy's rtl folder; a patch that does not
    apply fails the test."""
    def apply(patch, no_fuzz=False):
        copy = tmp_path / "project"
        shutil.copytree(rtl.ROOT / "rtl", copy / "rtl")
        subprocess.run(["patch", "-p1", *(["-F0"] if no_fuzz else []), "-i", str(patch)], cwd=copy, check=True,
                       capture_output=True)
        return copy / "rtl"
    return apply
