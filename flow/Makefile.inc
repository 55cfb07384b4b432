# The logic through the kit's stock OpenROAD flow and its judge at the slow and the fast corner (the sign-off
# bench `flow`, run by hand): prints setup_slack_ns, hold_slack_ns, route_violations, cells, area and times.
# About 13 minutes on 4 threads; ORFS's folders go to build/flow/orfs (removed first, so every run starts from
# rtl/*.sv as they are). FLOW_THREADS sets NUM_CORES.
FLOW_THREADS ?= 4
.PHONY: flow
flow: setup
	mkdir -p build/flow; set -o pipefail; $(PY) -m ospod.flow run --out build/flow --threads $(FLOW_THREADS) | tee build/flow/figures.txt
