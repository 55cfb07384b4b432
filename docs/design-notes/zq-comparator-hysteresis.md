# zq: the comparator's decision remembered its last answer

- What was seen (ospod.char.zq, schematic, tt, 2026-12-20, after the input caps): the threshold with SWAP 1
  was -1.24 mV and with SWAP 0 -7.47 mV, a difference of 6 mV with no mismatch at all. Holding the inner node
  ZM at 0, 0.6 or 1.16 V gave -7.47 mV in both states; at 1.2 V, or floating (it sits at 1.15 V in PHASE 0), the
  SWAP 1 figure moved to -1.2 mV. What changed with ZM was only which operating point ngspice found for the
  comparator's SR latch at the try's start: resolved (Q = 1) or metastable (both outputs at 0.585 V).
- Cause: the first cut's SR latch was two NAND2s on the StrongARM's outputs OA and OB directly. The held
  decision loads OA and OB unequally (a NAND input's capacitance, with its Miller part, depends on the gate's
  output state), so the regeneration starts from a threshold that depends on the previous answer: hysteresis.
  Chopping does not cancel it (it moves with the last answer, not with the input order), and in the logic's
  search, where each try follows another answer, it would bias the found code.
- Fix: zq_cmp drives its SR latch through two inverters (IA = not OA, IB = not OB, one gate each on OA and OB,
  as the slicer isolates its latch), and the latch is a NOR pair (QB = NOR(IA, Q), Q = NOR(IB, QB)), which holds
  while IA = IB = 0 in the precharge. With that, the threshold was -9.19 mV in both SWAP states with ZM floating
  or held at 0.6 or 1.2 V, and -10.16 / -10.13 mV once the ladder's foot switch was compensated
  (design note "zq: the replica drew current outside calibration through its kept codes").
