# dqs_dly: a unit load's weight depended on how loaded its node already was

**Seen.** (1) With 6.5 fF unit caps (2.03 um cap_cmim) behind 0.3/0.4 um transmission gates (six stages,
schematic, tt), the first thermometer segment on an empty pair (T3, T6) weighed 129-135 ps where the
others gave 145-151 ps: the 23 -> 24 and 47 -> 48 steps came out 5.5 and 5.3 ps; with a four-inverter
detector chain in each stage they went to -3 ps (not monotonic). (2) With 2.1 fF unit caps and a 7 um PMOS
switch, at slow, the binary units on a loaded node (16 -> 23 units) weighed 20-21 ps against 22.4 ps on a
light one, and the steps that hand them over to a segment reached 32-40 ps (falling edge).

**Causes.** (1) Transmission-gate lag: a unit cap follows its node through the gate's resistance (several
kohm at mid-rail), so at the threshold crossing it lags by tau x slope and holds back about C_u tau / C_node
of its delay: large on a light, fast node, small on a heavy one (the weight grows with the load). (2) The
detection lag after the crossing grows slower than linearly with the node's load (about as C^(2/3) for a
ramp into an inverter), most at slow (the weight falls with the load); and at slow the PMOS side left the
odd nodes 25 mV short of VDD (design note dqs-dly-switch-limit), which shortened their falling ramps.

**Fix.** The unit cap is the kit's smallest MIM (1.14 x 1.14 um, 2.1 fF with its strap), which cuts
C_u^2 R_TG by about ten with the same gates; the ramp current is scaled with it (about 300-350 uA). The PMOS
switch and bypass are larger (12 and 8 um). The detector is 2/4 um with a light output (edge inverter 1/2 um
and the bypass gates). After the fix (benches/dqsdly.sp, all codes): steps 8.9-16.2 ps tt, 12.2-22.6 ps slow,
8.0-14.8 ps fast. The first segment on an empty pair still gives the smallest steps (23 -> 24, 47 -> 48 at
tt and fast) and a segment added to a pair that holds 8 units the largest (31 -> 32, 55 -> 56 at slow), but
all stay inside 0 < step <= 26 ps. Spreading every segment over all three pairs would flatten this at the
cost of 28 more load instances (84 devices); it was not done.
