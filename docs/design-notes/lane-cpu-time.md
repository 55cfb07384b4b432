# Lane: CPU time a corner, against an aim of about 12 CPU minutes

**Aim.** One lane corner (write and read) in about 12 CPU minutes in all, still comparing at least 254 bits a
direction over DQ0 and DQ1, error-free.

**Measured** (schematic, codes pdcal 7, pucal 7, dly 17, vref 33, 168 bits launched a pin, largest step 10 ps,
`.options klu`, probes only saved; 2026-12-19, on the 8-core machine with other helpers' runs beside it, load
average about 7, which the lane's time-step note found to slow each run about twofold):

| corner | write CPU s | write s/bit | read CPU s | read s/bit | write + read CPU min | bits compared write / read |
|---|---|---|---|---|---|---|
| tt | 1653 | 9.8 | 766 | 4.6 | 40.3 | 300 / 292 |
| slow | 1380 | 8.2 | 719 | 4.3 | 35.0 | 306 / 290 |
| fast | 1719 | 10.2 | 786 | 4.7 | 41.7 | 304 / 290 |

(s/bit: CPU seconds per bit launched a pin, lane.write_cpu_s_per_bit and lane.read_cpu_s_per_bit.)

**What moved.** Transistors in the read deck 3288 -> 1276 (the static ODT pre-drivers as tie cells, design
note "Lane: the static ODT pre-driver as tie cells"; with the whole pod_drivers the same read took 1.8 times
the CPU); in the write deck 3184 -> 2544 (the pre-driver's static gating folded into three-input gates in
pod_predrv, not a lane change); KLU; 168 instead of 192 bits launched a pin (the comparison keeps 145 to 151
bits a pin). The three corners: 117 CPU minutes, all error-free.

**Not reached.** The write direction alone is about 27 CPU minutes: every one of its 2544 transistors
switches or sits in a switching stage (four drivers with their pre-drivers, three serialisers, eight flip-flops,
two dividers, the clock buffers), and ngspice holds the step at its 10 ps limit nearly throughout (16,566
points for 150 ns of read). A 20 ps step moved the delayed strobe by 10 ps (design note "Lane: ngspice held to
a 4-6 ps step", last section), so it is not taken. What is left: fewer transistors evaluated in the write deck
(a lighter model of the pre-driver's static part is not available without weakening the block), fewer time
points (a step of 12-15 ps, not checked), or the write direction split by DQ slice (same CPU in all).
