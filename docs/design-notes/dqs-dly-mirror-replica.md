# dqs_dly: a rail-switch replica in the diode legs set the mirror ratio by its own drop

**Seen.** After the switch moved next to the ramp node (design note dqs-dly-source-cgs), the diode legs
still carried the five-bit line's replicas of the rail switch (0.5 um NMOS, 1 um PMOS, gates on). With the
sources' drains held at 0.6 V (schematic, a DC bench of the bias network and one source of each kind), the
sources gave 331 / 352 / 323 uA (NMOS) and 308 / 266 / 294 uA (PMOS) at tt / slow / fast, against 205 / 202 /
208 and 192 / 182 / 201 uA without the replicas: the PMOS current moved by 15 % across the corners.

**Cause.** The replicas matched a switch in the source's source, which is no longer there: each only
raised its diode's gate by its own drop (about 75 mV at 50 uA), which set the ratio and followed the
switch's corner, not the mirror's.

**Fix.** No replicas; the ratio is set by width alone at equal current density: NMOS diode 1.67/1.0 um
against sources 11.6/1.0 um, and XMB1 2.66/1.0 um feeding the PMOS diode 4.1/0.5 um with 80 uA against
sources 16.4/0.5 um. Same DC bench: 356 / 351 / 358 uA NMOS and 297 / 252 / 314 uA PMOS (the PMOS spread
is mostly this bench's fixed 0.6 V drain, which leaves the PMOS less headroom at slow than a ramp to VDD/2).
