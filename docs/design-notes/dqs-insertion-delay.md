# dqs strobe path: insertion delay spreads as much as the range (open)

Measured (schematic): dqs_rx 184 / 240 / 149 ps and dqs_dly code 0 1504 / 1861 / 1261 ps at
tt / slow / fast, so the strobe path spans 1688-2385 ps at tt, 2101-2850 ps at slow and
1411-2040 ps at fast.  A read eye centre sits at 0.5 UI + k UI (417 + k*833 ps) after the edge.
The centre at 2083 ps (k = 2) is inside the range at tt (code about 18), 18 ps before the first
code at slow and 43 ps past the last code at fast: training there would centre on a clipped
window, about 130 ps off.
Cause: the code-0 delay is mostly inverters and the fixed node load (62 pass-gate junctions per
pair, the current sources' drains, bypass devices), which do not track C*VDD/I.
Not fixed in this first cut.  Ways out: cut the fixed load (smaller unit pass gates, shared
diffusions), or make the fixed part a ramp too (fixed cap_cmim on each node, so it tracks like the
step), or let the lane pick the eye centre at another k per corner.
