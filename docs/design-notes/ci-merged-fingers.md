# CI cost: one instance for a transistor's parallel fingers

**Seen.** Sign-off's extraction (Magic) writes one device a finger: the drawn strobe delay line's netlist holds
494 MOSFETs for 237 distinct ones, the pre-driver's 587 for 312. ngspice evaluates every instance at every
iteration (device evaluation is about 85 % of a deck's time, design note "Lane: CPU time a corner", sixth attempt),
and the delay line's 64-code deck is run twenty times a CI run (eleven in signoff/dqs_dly.toml, three in the bench
dqsdly, one in each of the six model stages): about 230 of run CI b806612's 468 ngspice CPU-minutes. The design note
"Lane: CPU time a corner, against an aim of about 12 CPU minutes" names the extractions' one device a finger as the
lever left.

**Cause.** A drawn transistor of several fingers is one device in the circuit; the extraction keeps the fingers
apart because each has its own drain and source geometry, not because they differ electrically: with capacitance
only, every finger of a transistor lands on the same four nets.

**Fix.** The project's own extraction of dqs_dly and pod_predrv (`make extract`, run by .ci/run after `make layout`):
`signoff extract` with the configuration's `extracted` key emptied (`-D extracted=`, so that it writes Magic's netlist
and not the project's; it matches the layout against the schematic first), then layout/merge_fingers.py, which makes
the fingers that share the four nets, the model, W and L into one instance with m, each net's junction area and
perimeter the fingers' sum over m (the kit's model passes m to PSP as mult, and as, ad, ps, pd as a finger's). Every
capacitor is kept as Magic wrote it. signoff/dqs_dly.toml, signoff/pod_predrv.toml and signoff/ospod.toml read the
result (`extracted = "build/pex/CELL.spice"`), and sign-off's lvs still matches Magic's extraction of the GDS against
the schematic, so a layout fault that LVS catches is caught as before; the fault dqs_dly_swapped_weights (a slip that
LVS does not see) rebuilds the merged netlist (`make -B layout extract`). The slicer is left as Magic wrote it: its
rows are mismatch figures over 32 samples, and its 36 MOSFETs cost little. Resistive extractions (pod_legs,
zq_replica) cannot be merged: each finger lands on nodes of its own; the script refuses a netlist with resistors.

**Mismatch.** The kit's mismatch model scales a device's threshold and mobility offsets by 1/sqrt(m w l), as for m
fingers drawn apart; its width and length offsets (4 nm and 2 nm sigma a device) are drawn once for a merged group
instead of once a finger, so a group varies a little more than its fingers would (about 1 % of W for a 0.4 um finger,
shared instead of averaged). The samples' draws differ from before (fewer instances draw), so each sample's figures
move; the rows are judged on the new draws.

**Measured (by hand on this machine, 2026-12-21, one ngspice run a core, the netlists of run CI b806612).**

| deck | corner | before | merged | figures |
|---|---|---|---|---|
| benches/dqsdly.sp, codes 0-7 | tt | 47.2 CPU-s | 22.1 CPU-s | every code's rise, fall and skew the same to the printed digit |
| benches/dqsdly.sp, all 64 codes | slow | 648-701 CPU-s inside run CI b806612 | 187 CPU-s | step max 19.475 ps, step min 11.035, range 1033.65, duty 19.477, skew 16.174: the same to the printed digit |
| benches/dqsdly.sp, all 64 codes | slow, mismatch sample 1 | 692 CPU-s in run CI b806612 (step max 19.635, range 1033.79) | 180 CPU-s | step max 19.825, range 1016.96, monotonic (new draws) |
| the lane's write deck, cut to 40 ns | tt | 302 CPU-s | 235 CPU-s | the DRAM pins' voltages within 0.5 mV and the supplies' currents within 0.06 mA over the run; the same 2,338 time points |

Twenty-four copies of the merged 8-code deck at once on the eight cores took 27.2 CPU-s each against 26.5 alone:
a small deck does not slow its neighbours; the doubling of a run's CPU seen inside CI runs (design note "Lane: CPU time
a corner", last sections) comes with the large decks and the flow beside it.
