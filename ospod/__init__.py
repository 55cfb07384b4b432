"""ospod: the data-byte slice of a DDR4-style POD interface on IHP SG13G2 (model, benches and measurements)."""

import os

# One thread for numpy's and scipy's OpenBLAS in every process of the project (and in the simulators' embedded
# Python, which inherits it): its arrays are small, and OpenBLAS's idle threads spin on a core between calls (the
# logic bench at tt spent about 11 % of its CPU there, 2026-12-22). A value set outside is kept.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
