# ospod: the data-byte slice of a DDR4-style POD interface on IHP SG13G2.
# `make lane` runs the typical-corner lane (errors and bit counts); `make test` runs the project's own tests.
SHELL := bash
PY    := .venv/bin/python
CORNER ?= tt

.PHONY: all setup lane lane-all test channel plots signoff clean

all: test lane

# Python packages the project imports (numpy, scipy, matplotlib) and its test runner, in a project venv.
.venv/.done:
	python3 -m venv .venv
	$(PY) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

setup: .venv/.done
	@command -v ngspice >/dev/null || { echo "ngspice is not installed"; exit 1; }
	@test -d "$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2" || { echo "the IHP SG13G2 kit is not under PDK_ROOT"; exit 1; }

# The main job: the lane at one corner (default typical), write and read, printing errors and bit counts.
lane: setup
	$(PY) -m ospod.lane --corner $(CORNER)

# The lane at every corner of the locked limits file, one after another (a longer sweep; results in build/lane/).
lane-all: setup
	for c in tt slow fast; do $(PY) -m ospod.lane --corner $$c | tee build/lane-$$c.txt || exit 1; done

test: setup
	$(PY) -m pytest -q tests

# Regenerate the channel bench model and its loss plot (both generated files say so).
channel: setup
	$(PY) -m ospod.channel write
	$(PY) -m ospod.channel plot

# Plots of the lane's eyes from a lane run folder (default: the typical corner of the last sign-off run).
RUN ?= build/signoff/ospod/spec/lane/tt
plots: setup
	$(PY) -m ospod.plots --run $(RUN)

signoff: setup
	signoff run signoff/ospod.toml

clean:
	rm -rf build
