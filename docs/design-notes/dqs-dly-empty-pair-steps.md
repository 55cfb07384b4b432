# dqs_dly: at slow, the first segment on an empty pair stepped by up to 30 ps (extracted)

**Seen.** With the loads drawn as unit columns (commit 0ea4f6f's drawing before its segment change) and the
thermometer segments placed as the schematic had them (T1, T2 on pair 1 with the binary bits, T3-T5 on pair 2,
T6, T7 on pair 3), benches/dqsdly.sp on the extraction (17 of the 64 codes at slow, by hand) gave steps of 15.5-18.0 ps
within pair 1 but 21.7 / 25.5 ps (rising / falling) at 23 -> 24, 19.8 / 25.6 ps at 31 -> 32 and 25.2 / 29.9 ps at
47 -> 48, where a segment lands on a pair that holds nothing or one segment while the binary group's seven units
leave a pair that holds 16 to 23: the row's 26 ps was missed at nominal, before any mismatch.

**Cause.** At slow a unit weighs more on a light node than on a heavy one: the detector's lag after the threshold
crossing grows slower than the node's load (design note "dqs_dly: a unit load's weight depended on how loaded its
node already was", cause 2). The drawing's own wiring (21-24 fF on X, 1.0 fF a unit on C) made the nodes slower and
the difference larger than on the schematic, whose largest step at slow was 22.8 ps.

**Fix.** Each segment's 8 units a node are spread over the three pairs, 2 or 3 on each (T1 2/3/3, T2 2/3/3,
T3 3/3/2, T4 2/3/3, T5 2/3/3, T6 3/2/3, T7 3/3/2 units a node on pairs 1/2/3; pair totals 17 + 7 binary = 24, 20 and
19, inside the 24 units a node that settling allows), so that the pairs fill together and a handover moves units
between nodes of about the same load. 42 load instances instead of 14, the same 126 unit cells; the thermometer
lines each reach all six nodes. On the extraction at slow (same 17 codes): the handover steps 17.4 / 18.2 (23 -> 24),
17.0 / 18.8 (31 -> 32), 18.7 / 20.8 (39 -> 40), 17.6 / 17.7 (47 -> 48) and 16.3 / 14.4 ps (55 -> 56); range 1056 ps
rising. The whole sweep at every corner is in the design note "dqs_dly: the drawn delay line".
