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
zq_replica) could not be merged as they stood: each finger lands on nodes of its own (the section below, for the leg
array).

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

## With wire resistance: the leg array (2026-12-22)

**Seen.** The leg array is extracted with its wire resistance ("rc": 231 MOSFET fingers for its 70 transistors, 18
rppd, about 2,900 resistors and 1,168 capacitors), and four arrays sit in each of the lane's decks (the drivers of the
write deck, the ODT of the read deck) and in each read step bench of the model stages. By hand (run CI 56b8ebc's
netlists at tt, one ngspice run a core) the read step bench took 116.2 CPU-s as extracted, 70.1 with the array's
schematic and 120.3 with the array's capacitance only but its fingers apart: the resistors cost little, the fingers
most of the difference.

**Cause.** With wire resistance Magic splits each net at the devices' terminals: a finger's drain, gate, source and
bulk are pieces of their own (NET__... nodes) joined by the wire's resistors, so no two fingers share four nets and
the merge of the section above finds nothing to merge.

**Fix.** layout/merge_fingers.py first joins each transistor's fingers' pieces (short_fingers): a net is the set of
pieces that resistors join; fingers that agree in model, parameters, gate net, bulk net and the pair of drain and
source nets are one transistor, and their pieces of each terminal become one node (a port where a piece is one), the
resistors and capacitors between pieces so joined dropped and every other one kept on the joined node; then the
merge as above. This shorts the wiring between a transistor's own fingers and nothing else. `make extract` builds
build/pex/pod_legs.spice from Magic's netlist (`signoff extract signoff/pod_legs.toml pod_legs`): 231 fingers into
70 instances, 264 of 2,906 resistors dropped, every capacitor kept. signoff/ospod.toml and signoff/pod_predrv.toml
read it as the array's extracted netlist; signoff/pod_legs.toml judges the array alone on Magic's own netlist, as
before. The ZQ replica stays as Magic writes it (185 fingers into 141 would cut little, and its codes rest on
comparator decisions at thresholds).

**Measured (by hand, 2026-12-22, this machine, the GDS of `make layout` at commit 4d06ee0 and the change).**

| what | as Magic writes it | fingers merged |
|---|---|---|
| one pull-up leg on, DC, DQ at 0.24 / 0.6 / 0.96 V (tt) | 5.0591 / 3.3096 / 1.3618 mA | 5.0615 / 3.3110 / 1.3623 mA (+0.05 %) |
| one pull-down leg on, the same | 1.40230 / 3.35322 / 4.90643 mA | the same to six digits |
| all seven pull-up legs on, the same | 35.175 / 23.005 / 9.464 mA | 35.192 / 23.014 / 9.467 mA (+0.05 %) |
| bench ron at tt (`signoff sim`): pu 0.2 / 0.5 / 0.8 | 272.07 / 239.80 / 222.08 ohm | 271.85 / 239.65 / 221.96 ohm |
| bench ron at tt: pd 0.2 / 0.5 / 0.8, mismatch | 213.37 / 244.14 / 306.07 ohm, -1.811 % | 213.37 / 244.14 / 306.07 ohm, -1.874 % |
| bench slew at tt: rise / fall | 5.8698 / 5.9334 V/ns | 5.8736 / 5.9347 V/ns |
| bench cpin at tt | 0.84511 pF | 0.84511 pF |
| pod_predrv's bench predrv at tt: slew rise / fall, duty, shoot-through | 5.87059 / 5.93151 V/ns, 15.2088 ps, 1.55424 % (run CI 56b8ebc) | 5.87334 / 5.93183 V/ns, 15.2271 ps, 1.55434 % |
| the read step bench at tt (run CI 56b8ebc's deck) | 116.2 CPU-s | 86.9 CPU-s; DQ at the receiver within 1.35 mV, the delayed strobe's edges within 0.32 ps |
| the lane's read deck at tt (the same run's deck, 141 ns) | 541.4 CPU-s | 432.3 CPU-s |
| the lane's write deck at tt (the same) | 670.3 CPU-s | 554.7 CPU-s |

The read step bench's figures above came from a first form of the same rule (run CI 56b8ebc's netlist, 2,912
resistors, 292 dropped); the ron, slew, cpin and predrv figures from the script as committed. In the lane's decks the
clock dividers (clkdiv2, RN tied high) came out of the operating point in the other phase with the merged arrays: the
write deck's data and strobe launched one clk300 period (2 UI) later at the DRAM, and the read deck's rise divider a
strobe period apart; the delayed strobe's edges agreed within 0.35 ps. The lane finds its alignment by its lag search
(ospod.lane), so the start phase moves which bits are compared, not whether they are right; the lane's figures with
the merged arrays are those of the run CI that the design note "Lane: CPU time a corner" records next.
