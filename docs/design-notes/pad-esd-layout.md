# pad_esd: the pad drawn with its ESD diodes, the receivers' secondary protection, and the project's own extraction

The DQ (and ZQ) pad is drawn by one short script, layout/pad_esd.py, from the kit's own PCells (bondpad, esd with
the models diodevdd_2kv and diodevss_2kv, rppd, dantenna, dpantenna, ptap1, ntap1, via_stack). Its header gives the
floor plan; circuits/pad_esd.sp's header gives the sizes and their reasons. signoff/pad_esd.toml judges it alone
(kind analog): drc (the kit's KLayout deck), lvs (the kit's KLayout LVS deck, which sign-off runs for the ESD
devices), pex (the project's own netlist, below), the bench `pad` (benches/pad_esd.sp) and one layout fault.

## The drawing

- The bond pad: the kit's bondpad PCell, an 80 um octagon on TopMetal2 alone (stack nil): no lower metal and no
  TopVia2 under the passivation opening (SG13G2 Layout Rules, section 6.9, Pad.kR), no device under it (Pad.jR),
  and the nearest Activ 12.4 um from it (Pad.d1R recommends 11.2). TopMetal2 alone is also the smallest
  capacitance: the PCell's default stack (Metal3 to TopMetal2) would put a Metal3 grid some 1,000 um^2 large
  and its perimeter nearer the substrate.
- The strap: TopMetal2, 12 um wide (Pad.eR and Pad.fR ask at least 7 um), straight down from the pad over the two
  ESD diodes to the landing where the driver's strap (pod_legs' DQ, TopMetal2) lands, labelled CORE.
- The primary diodes: diodevdd_2kv as drawn and diodevss_2kv turned 180 degrees, side by side under the strap with
  their PAD combs facing each other; one Metal2 bridge on both PAD pins and one via stack up to the strap (40
  TopVia2, 216 TopVia1, 950 of each Via2..Via4). VSS and VDDQ are two TopMetal1 buses below the diodes, each fed
  from one diode's Metal2 comb and the other's outer Metal1 ring.
- The secondary protection, on the receivers' branch only: from the landing a via stack down to an rppd (w 4 um,
  l 2.8 um: 199.2 ohm by the PCell's own figure) whose far head is RX (Metal2), clamped by a dantenna (RX to VSS)
  and a dpantenna (RX to VDDQ, its NWell tied to VDDQ by an ntap1), each a 5 x 0.78 um strip, with a ptap1 tie
  beside them; TopMetal1 straps down the block's sides bring VSS and VDDQ to the ties.
- 80 x 173 um (13,840 um^2 in the bounding box, most of it the pad). docs/plots/layout_pad_esd.png shows it.

## The secondary protection's sizes (circuits/pad_esd.sp, by reasoning, not simulated)

- rppd about 199 ohm, 4 um wide: under a 2 kV HBM strike the primary diodes carry the 1.33 A and the pad rises by
  several volts; the small diode on RX then carries (V_PAD - V_RX) / R, about 45 mA at 10 V on the pad, and RX
  stays within a diode drop of its rail. Under CDM the small diodes tie RX to the receivers' local VSS and VDDQ
  while the rppd and the receivers' own capacitance delay what reaches the gates. 4 um of width: some 11 mA per
  um of width at 45 mA, a pulse, not a DC current (the DC rating, 1.2 mA/um, is not at stake: no DC current flows
  into the gates).
- dantenna and dpantenna 5 x 0.78 um: 11.6 um of junction perimeter each for the 45 mA, and about 3 to 4 fF each.
- The read input: the rppd against the receivers' load (two slicers' 8/0.4 um input pairs, their wire, the small
  diodes: about 60 fF) is R C = 12 ps, a 10-90 % rise of 26 ps, 3 % of the 833 ps UI. A scratch AC deck (not a
  sign-off bench; tt, 2026-12-21; the drawn pad's extraction, two schematic slicers on RX and 20 fF of estimated
  wire) measured it: with the slicers' CLK low, RX follows PAD to -3 dB at 18.4 GHz (R C = 8.7 ps), with 9.3 ps of
  group delay and 0.997 of the amplitude at 600 MHz; with CLK high, linearised at the balanced latch (the
  metastable point's Miller capacitance, an upper bound), 7.3 GHz, 20.3 ps and 0.992: 1.1 to 2.4 % of the UI. It
  was not simulated in the lane (the lane was not run on this branch).
- The kit's dantenna and dpantenna models describe the reverse direction only (their own remarks) and the esd
  models' high-current behaviour is not calibrated either, so no ESD event is simulated: the clamping is the
  reasoning above. In the benches the small diodes are junction capacitance and leakage on RX.

## The ZQ pin

The ZQ pin uses the same cell: the board's 240 ohm, the replica's legs and its comparator take PAD; its RX is left
unconnected (ospod.char.zq and ospod.char.idle), so its rppd and small diodes hang idle on the pin, about 3 fF more.
The ZQ comparator's gates are therefore behind the primary diodes only (they sit inside zq_replica, on ZQ itself).
signoff/zq_replica.toml's bench zqrep still holds no pad (pending, zqrep-pad): the drawn pad adds 0.071 ohm to the
board's 240 ohm (0.03 %) and nA of leakage; putting it in that bench means listing pad_esd there and rerunning its
19 runs, not done here.

## The extraction (layout/pad_esd_extract.py, built by `make layout`, never committed)

Sign-off's Magic path does not take the kit's ESD devices, so the pad's netlist is the project's own
(`extracted = "build/pex/pad_esd.spice"` in signoff/pad_esd.toml and signoff/ospod.toml). Sign-off checks that it
matches the schematic and holds at least half of Magic's wiring capacitance (its check pex passed: 189.2 fF of
wiring, against Magic's 127.1 fF, which takes VSS as the substrate and so has no VSS-to-ground term; at PAD alone
76.1 fF against Magic's 74.7). It is built in three steps:

1. Devices: the kit's KLayout LVS deck, run flat in batch as sign-off runs it, its terminal orders turned into the
   kit models' (diodevdd_2kv and diodevss_2kv: VDD PAD VSS), a diode's area and perimeter back into w and l, a tie
   a wire.
2. Wire resistance on the PAD net, which sets the row pad.r_ohm: the net's metal and via shapes (KLayout's
   LayoutToNetlist, from the labels) into KLayout's R network extractor (klayout.pex, square counting) with the
   kit's typical sheet and via resistances (SG13G2 Process Specification, sections 2.13 and 2.14), ports at the
   bond opening (PAD), the landing under CORE (PAD_core), the Metal2 bridge on the ESD diodes (PAD_esd) and the
   rppd's head (PAD_rs); the network reduced to those four nodes (exact at DC). The other nets carry no current
   that a row reads and are one node each.
3. Wiring capacitance, every net: each metal shape's area over no lower metal to the substrate, over a lower metal
   of another net to that net, its perimeter's fringe, and its sidewall coupling to another net's shape on the same
   layer within 2 um, with the kit's Magic coefficients (typical). A first cut left the sidewall coupling out and
   held 67.8 fF at PAD against Magic's 74.7: inside the ESD diodes the PAD combs face the supply combs and rings
   0.46 to 1.4 um apart (PAD to VDDQ 5.2 fF without it, 9.7 with it, Magic 18.4 with VSS 56.0 against 66.5).

Its resistances: PAD to PAD_core 71.4 mohm, PAD to PAD_esd 108 mohm, PAD to PAD_rs 1.47 ohm (the landing's small
via stack down to Metal1, in series with 199 ohm of rppd). At the maximum sheet and via resistances and 95 degC the
strap would be about 1.6 times higher, some 0.12 ohm: the extraction is typical, as sign-off's own Magic path is.
Its wiring capacitance: PAD 57.6 fF to ground, 9.7 fF to VDDQ, 8.8 fF to VSS; RX 2.9 fF; VDDQ 47.9 fF to ground and
17.3 fF to VSS; VSS 44.9 fF to ground.

## Figures (extracted; signoff run signoff/pad_esd.toml, 2026-12-21, branch pad)

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| pad_capacitance (pad.cap_ff, 600 MHz, PAD at 0.5 VDDQ, RX open) | at most 200 fF | 137.5 | 139.9 | 136.1 |
| pad_series_resistance (pad.r_ohm, bond pad to the landing) | at most 2 ohm | 0.0714 | 0.0714 | 0.0714 |

drc no violation, lvs 5 devices and 4 ports match, pex 189.2 fF and 4 resistors, faults 1 of 1 caught (the
planted slip pad_esd_diode_decimal: LVS finds diodevss_2kv off every port): SIGNOFF PASS. The run took 39 s wall,
38 CPU-s (-j 2), of which the bench `pad` is about a CPU-second a corner. (The first cut of the extraction, without
sidewall coupling, read 129.0 / 131.4 / 127.6 fF.) lock passed only where the other blocks' locked limits files
were copied into the worktree (CI copies them).

The former schematic held an estimated 80 fF pad and 0.5 ohm of metal; the drawn pad's wiring (pad, strap, bridge,
stacks and the diodes' own combs) is 76 fF at PAD and its resistance 0.071 ohm.

In signoff/ospod.toml (pad_esd's layout and extraction listed), by hand, each row alone:

| row | corner | before (run CI 19d7d01, schematic pad) | with the drawn pad's extraction |
|---|---|---|---|
| dq_pin_capacitance (cpin.dq_pf, stretch; `signoff sim signoff/ospod.toml cpin --corner C`, about 12 CPU-s a corner) | tt / slow / fast | 0.7527 / 0.7617 / 0.7467 pF | 0.7585 / 0.7677 / 0.7524 pF |
| slew_rise (slew.rise_v_per_ns; `signoff run signoff/ospod.toml --only =spec --items=slew_rise`) | tt / slow / fast | 7.329 / 6.128 / 9.348 V/ns | 7.362 / 6.152 / 9.401 V/ns (fall 9.261 / 7.002 / 11.94, against 9.19 / 6.96 / 11.83; codes 5/6, 11/12, 2/2; 6.1 CPU-minutes for the three corners with -j 2, 4.9 minutes wall; the first cut of the extraction read 7.364 / 6.152 / 9.416) |

The pin capacitance rises by about 6 fF: the drawn pad's wiring and small diodes (about 86 fF with RX's) are a
little over the 80 fF estimate (the first cut of the extraction, without sidewall coupling, read 0.7499 / 0.7592 /
0.7439 pF, 3 fF under). The slew rises by 0.4 to 0.8 %: 0.07 ohm of strap where the schematic had 0.5 ohm, with about as much capacitance at
the pad. Both runs hold the schematic pre-driver (pod_predrv is not drawn on this
branch) and the extracted leg array and replica, so sign-off still labels the rows "met on the schematic". The lane and model benches were not run (the lead runs the lane after the join).

## Failures met on the way (each fixed)

| check | what it said | cause | fix |
|---|---|---|---|
| drc M1.c1 (8) | Metal1 endcap enclosure of Cont | the dantenna and dpantenna PCells' Metal1 is no larger than their contacts (a known trap of the kit) | 0.05 um more Metal1 round each |
| lvs | "the ports PAD and CORE are shorted in the layout" | the bond pad and the landing are one metal net; sign-off's LVS takes no two ports on one net, and a schematic can't join two ports without an element (the kit's metal resistor devices are not in sign-off's device list) | one port PAD; the landing keeps the label CORE on the PAD net, and the extraction names its node PAD_core for the row |
| spec | "the deck of bench pad never uses {vdd}" | the pad has no VDD supply | RX of the resistance run sits at 0.5 vdd (VDD = VDDQ at every corner), said so in the deck |

## What changed for the port list

pad_esd's ports were PAD CORE VDDQ VSS; they are PAD RX VDDQ VSS. Every deck follows (commit "pad_esd's new ports in
every deck"): the driver, its ODT legs and the channel on PAD; the slicers and dqs_rx on RX, `{pin}_rx`, where the
lane's read eye and the model's read pulses are now measured (the slicers' input); the ZQ pin's RX unconnected;
cpin_dq, slew_7leg and driver_6leg with the driver on PAD and RX open. tests/cases/model_{tt,slow,fast}.json still
name the read node dq_core: they are generated by `make model-cases`, which was not rerun.

## Pending

- zqrep-pad: signoff/zq_replica.toml's bench does not hold the drawn pad (above).
- Not simulated: any ESD event (the kit's models do not describe it), the lane and model benches with the drawn pad
  and the secondary protection's RC on the read input (to be seen in the lane's eye after the join).
