# pod_legs: the leg array's layout, what its first runs of the kit's checks found, and what the drawn legs add

The leg array (circuits/pod_legs.sp: seven pod_leg_pu and seven pod_leg_pd on one DQ) is drawn by one short
script, layout/pod_legs.py, from the kit's own PCells (rppd, sg13_lv_nmos, sg13_lv_pmos, ptap1, ntap1,
via_stack). Its header gives the floor plan, the current ratings of every wire and via (SG13G2 Process
Specification, sections 2.8, 2.13 and 2.15) and the strap resistance of each leg. signoff/pod_legs.toml judges
it alone (kind analog): drc (the kit's KLayout deck), lvs, pex (Magic, with wire resistance: parasitics "rc")
and the bench `legs` (ospod/array.py).

## Failures met on the way to a clean DRC (each fixed in the script)

| rule (count) | cause | fix |
|---|---|---|
| off-grid shapes on Metal2, Via1-Via3, Metal3 (112 each) | via stacks centred half way between two gate stubs, off the 5 nm grid | every via_stack centred on a 10 nm grid |
| M1.d (70) | the kit's GatPoly-to-Metal2 via_stack leaves too little Metal1 at a gate contact | a 0.30 x 0.36 um Metal1 pad under each gate stack |
| M2.d and M3.d (149 each) | source stacks on 0.68 um fingers and the tie strips' stacks left Metal2 / Metal3 islands under the minimum area (0.144 um^2) | islands of at least 0.15 um^2 |

Then (signoff run signoff/pod_legs.toml --only drc,lvs,pex, 2026-12-19): DRC no violation in the kit's main
and extra decks (latch-up rules LU.a/c/c1/d/d1 none); LVS a match, 84 devices (14 rppd, 70 FETs) and 73
ports; pex 500 fF and 2850 resistors of wiring; 3375 um^2 (121.0 x 27.9 um). The extraction is flat and
splits every FET into its fingers (280 devices where the schematic has 70 instances).

Left over the ratings (repaired on 2026-12-21: design note "pod_legs: the leg array's layout repairs", where the
NMOS fingers are drawn apart, the array has double guard rings and dummy resistors, and every FET is checked at
its own worst code): at the largest leg current (about 8 mA: fast corner, the whole VDDQ across the leg,
every calibration FET on) the kit PCell's own diffusion contacts on the NMOS main FET carry 0.32 mA each,
about 7 % over the 0.3 mA of a contact (SG13G2 Process Specification, section 2.15); every wire and via that
the script draws is inside its rating (the script's header). At the codes that calibration finds, the
whole-VDDQ current of a leg is at most 4.2 mA (design note "driver: rppd width of the legs, from the kit's
current ratings"), where the contacts carry about half of their rating.

## What the drawn legs add (extracted, the leg cells' own wiring and the strap)

Summed by hand from the extracted netlist: DQ 54 fF (the estimate in pod_driver was 40 fF); each leg's X node
18 fF (pull-down) and 28 fF (pull-up), against the 5 and 6 fF the leg cells estimated. From the DQ label to
each resistor head 1.873 ohm (leg 0, at the strap's middle) to 2.051 ohm (legs 5 and 6, three pitches out):
0.18 ohm apart, under 0.1 % of a leg.

A leg's RON at 0.5 VDDQ, schematic against extracted (a scratch deck at the logic's ZQ codes, leg 0):

| corner (PD / PU code) | pull-down | pull-up |
|---|---|---|
| tt (5 / 6) | 237.9 -> 244.5 ohm | 234.7 -> 238.7 ohm |
| slow (12 / 12) | 237.1 -> 242.2 ohm | 236.4 -> 239.9 ohm |
| fast (1 / 1) | 247.8 -> 256.3 ohm | 250.2 -> 255.6 ohm |

The 3.5 to 9 ohm come mostly from the kit's contact resistance and the single-via columns on the source side,
the most at code 0 (+9.5 ohm pull-down), where the main FET alone carries the current. The ZQ replica keeps
its own schematic legs (zq_replica), so its codes leave the drawn legs 2 to 3.5 % above 240 ohm: the margin
to the 264 ohm limit at the fast corner's pull-down is then about 8 ohm. The bench `legs` searches each drawn
leg's own code against the bench 240 ohm and so does not see this; the calibration cases (make cal-cases:
the replica's codes applied to the drawn legs over 45 PVT cases) count it.

## The calibration cases, schematic against extracted (make cal-cases, 2026-12-19)

45 PVT cases (process tt, ss, ff, sf, fs; VDD = VDDQ = 1.14, 1.2, 1.26 V; 0, 27, 95 degC; passives at their
slow corner with ss, fast with ff, typical otherwise): the ZQ replica and the logic's four-try search give the
codes, and the leg at those codes is judged against its three RON rows (0.2, 0.5, 0.8 VDDQ), on the schematic
leg and on every one of the seven legs of each side of the extracted array (the worst leg counts):

    pd: 44/45 schematic, 44/45 extracted
    pu: 43/45 schematic, 43/45 extracted

The failing cases: ss, 1.14 V, 0 degC on both sides, where the replica's own bench could not measure the
comparator's threshold (its offset ramp read CMP = 1 from the ramp's start, more than 8 mV below where the code sweep's
decisions put the threshold, on a second ramp with eight times the margin too), so no model and no codes; and
ff, 1.2 V, 27 degC on the pull-up side, on the schematic as after extraction: the pull-up search against the
pull-down replica at its code 2 (249.8 ohm) ends at pull-up code 1, 266.0 ohm at 0.5 VDDQ on the schematic and
271.7 ohm extracted (the limit is 264), because at that corner a pull-up step is about 20 ohm and the one-sided
search stops above its target. The extraction moves every leg up by 3 to 9 ohm and loses no case that the
schematic kept: the legs' sizing leaves room for it, unlike the design guide's array, which lost 62 of its 72
pull-down cases after extraction. (The first run of the sweep lost 7 more cases to the replica bench's offset
ramp, which a ramp mapped through the replica's DC gain missed by a few mV away from the locked corners; the
bench now runs the ramp once more with eight times the margin when it misses.)

## Back in the lane

signoff/ospod.toml lists pod_legs with its layout and parasitics "rc": every bench that holds the array (the
lane's four drivers and the read deck's ODT, the model stage's leg table, which is leg 6 of the array, one of
the two farthest from the pad end, and the ron, slew and cpin benches) simulates the extraction; pod_driver's
and the lane's 40 fF strap estimates are gone. By hand (without sign-off) the same decks simulate the
schematic pod_legs. The ZQ replica keeps its schematic legs (zq_replica), so after extraction the calibrated
legs sit 2 to 3.5 % above 240 ohm at the locked corners (the ron rows, for example pull-down 256.6 ohm at 0.5
VDDQ at fast against 264). Whether the replica's legs should carry the drawn legs' wiring (a replica drawn
like the array) is left open. The replica is now drawn with this leg and a stub of a mid-array leg's length
(layout/zq_replica.py; design note "zq_replica: the replica's layout, what its first runs of the kit's checks found,
and what the drawn legs add"); its benches, which would simulate that extraction, are not part of that work.
