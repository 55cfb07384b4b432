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

## The comparator's slow decisions near its threshold (2026-12-20, `make cal-cases` on the issue's work tree)

- What was seen: the first run of the 45 cases and four splits with the drawn replica failed ten cases in the
  comparator's own mismatch deck (ospod.char.zq.cmp_body, 16 zq_cmp instances, each its own binary search of
  INP - INN): a try read CMP between 0.2 and 0.8 VDD (0.25 to 0.94 V) at ss 1.14 and 1.20 V (all temperatures),
  at the split ss 95 degC VDD 1.14 / VDDQ 1.26, at sf 1.14 V 0 and 95 degC and fs 1.14 V 27 degC. The locked
  corners had passed.
- Cause: every try of that deck was read 0.9 ns after CLK's rise, while CLK was still high; a search ends within
  0.12 mV of the comparator's turn, where the StrongARM's regeneration starts from a tiny difference and takes
  longer (about a time constant more for each factor of e less input), and at the slow, low-supply cases the
  decision had not reached the SR latch by then. The replica's own tries read CMP at 1.5 ns, after CLK's fall at
  1.3 ns: a decision that had not resolved by that fall would have left the latch at its previous answer, a silent
  wrong try rather than an undecided one.
- Fix: one try for every deck (ospod.char.zq.clock and the TRIAL_* constants, the comparator's deck, the
  replica's threshold searches and the sign-off bench zqrep alike): CLK high 2.3 ns, CMP read at 2.9 ns, after
  CLK's fall, so a try has about twice the slowest clear decision's time before the precharge, and a try still
  undecided at the read is an error (zqundecided), never an answer. zqrep's EN now falls at 3 ns, after that
  pulse. The sign-off figures at tt on the extracted replica did not move (pd 244.21 ohm, pu 239.72 ohm, codes
  5 / 6, by hand with ospod.zqrep on the extraction). In the product ospod_zq_cal holds cmp_clk high for one word
  clock (13.3 ns at 75 MHz), far longer than a try here.
