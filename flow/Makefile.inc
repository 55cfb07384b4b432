# The logic's layout through the kit's stock OpenROAD flow (ospod/flow.py build): ORFS's folders go to
# build/flow/orfs, the RTL it was built from to build/flow/rtl (removed first, so every run starts from rtl/*.sv
# as they are), each stage's time to build/flow/build.json. .ci/run builds it before sign-off, whose bench `flow`
# (ospod/flow.py judge) times the routed result at the slow and fast corners and refuses a build of other RTL.
# About 11-13 minutes on 4 threads; FLOW_THREADS sets NUM_CORES. `make flow-judge` runs the bench's judge by hand.
FLOW_THREADS ?= 4
.PHONY: flow flow-judge
flow: setup
	mkdir -p build/flow; set -o pipefail; $(PY) -m ospod.flow build --build build/flow --threads $(FLOW_THREADS) 2>&1 | tee build/flow/build.txt
flow-judge: setup
	$(PY) -m ospod.flow judge --build build/flow | tee build/flow/figures.txt
