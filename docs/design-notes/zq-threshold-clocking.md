# zq: the comparator's threshold was measured under another clocking than the logic's (ss 1.14 V 0 degC)

- What was seen: `make cal-cases` on commit 23c94eb failed the case ss 1.14 V 0 degC: the replica's bench
  could not measure its comparator's threshold (the offset ramp's first attempt read CMP = 1 from its start,
  the widened second one never read 1). Rerun on that commit's sources on 2026-12-20: the code sweep (one
  decision each 8 ns, as the logic's tries) turned between V(Z) - VDDQ/2 = -7.3 mV (code 10, CMP = 1) and
  -17.5 mV (code 11, CMP = 0), while the ramp, clocked every 2 ns, turned between +7 and +14 mV: the same
  comparator read about 20 mV apart under the two clockings.
- Cause: the old bench measured the threshold with a slow ramp and a clock every 2 ns, and the comparator (the
  slicer cell behind a transmission gate, no input cap) did not recover from each decision's kickback before the
  next one; how far it recovered depended on the corner (slowest at ss, cold, 1.14 V). The ramp's bracket came
  from the sweep's decisions, so where the two disagreed by more than the widened margin the ramp missed the
  turn. At the locked corners the two agreed within a code's step, which is why the replica's own bench passed
  there.
- Fix: the threshold is now found as the logic asks for decisions: each try is the replica settled at its code
  and one clock edge (ospod.char.zq.threshold_body, a binary search of the bench source over -/+ 0.2 VDDQ, 13
  halvings), and the comparator itself holds its inputs against the kickback (design note "zq: the comparator's
  kickback through two transmission gates moved its threshold by 17 mV") and has no memory of its last answer
  (design note "zq: the comparator's decision remembered its last answer"). At ss 1.14 V 0 degC (schematic,
  2026-12-20): thresholds -10.54 / -8.97 mV (SWAP 0 / 1), codes 10 / 11, and every decision at every code of
  both phases and states agreed with the DC node against its threshold (zq_flip_errors = 0).
- Also seen there: the settling is slowest at that case: 87 ns from EN's rise (the ladder and its MIMs start
  from off) and about 50 ns after a code step (the transmission gates at mid-rail are weak at ss, cold, on a
  1.14 V supply): inside the logic's settle wait of 16 word clocks (213 ns at reset).
