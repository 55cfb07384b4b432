# zq: the comparator's kickback through two transmission gates moved its threshold by 17 mV

- What was seen (ospod.char.zq's threshold search on the first cut of the chopped replica, schematic, tt,
  2026-12-20): the decision turned at V(ZQ) - VDDQ/2 = +7.5 mV with SWAP 0 and +4.2 mV with SWAP 1, against the
  reference's -10.2 mV. A transient of one try showed why: at the clock's rise both comparator inputs fell by
  about 130 mV (from 0.599 / 0.591 V to 0.463 / 0.459 V) and were still recovering when the latch decided, and
  by then INN lay above INP though INP had started 8 mV above it.
- Cause: the inputs reach the StrongARM through two transmission gates in series (PHASE, then SWAP: about
  10 kohm at mid-rail) with nothing but the input pair's gates at the end: the pair's gate charge, pulled at the
  tail's fall, moves the inputs themselves, and they recover through the gates on a time scale close to the
  decision's. The slicer cell used before had one gate level and larger input devices, and showed a smaller
  shift (its threshold -7.7 mV at tt).
- Fix: a cap_cmim of 10 x 10 um (about 150 fF) on each comparator input (XCIP, XCIN): the kick is shared
  with the cap, alike on both sides, and the decision is made on the held difference. A standalone check of
  zq_cmp with 10 kohm and 150 fF in front of each input gave an offset of -0.003 mV (no mismatch). A cap of
  20 x 20 um moved the figures by under 0.5 mV, so 10 x 10 um stays (it slows the settling after a code step less).
