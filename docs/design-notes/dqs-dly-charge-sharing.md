# dqs_dly: charge sharing and triode made the delay super-linear in the code

What failed: with the switch next to the node and a wide current source at the rail, the
intermediate node (source drain, about 30 fF) was at the rail when the switch turned on and dumped
its charge onto the node; at low codes this alone carried the node past the detector threshold,
and the PMOS source went into triode near the crossing.  Per-unit delay grew from 3 to 9 ps
across codes 0-15 (schematic, tt).
Fix: switch at the rail, current source next to the node (its drain is then part of the fixed
load), L = 0.13 um sources with a replica of the rail switch in each diode leg so the switch drop
is matched.  The ramp current then depends on the node voltage only, and the delay is linear in C.

**Later (six-bit line).** The order is back to the switch next to the node, with the source at the rail
(design note dqs-dly-source-cgs): a matched, long-channel source put its gate capacitance on the node in the
other order. The shared charge is now small against the node (source drain about 10 fF, estimated, against about 40 fF
fixed and up to 90 fF with all cells on X) and comes from a node that sits at the rail where X starts its ramp, so it moves X by a fixed
charge and the delay stays linear in the load; steps 8.0-22.6 ps over all codes and corners
(benches/dqsdly.sp, schematic).
