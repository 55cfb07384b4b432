# slicer: SR latch loads on the comparator outputs gave a history-dependent offset

- What failed: the first cut drove a NAND2 SR latch straight from the StrongARM outputs OA/OB
  (tail 8u, pair 6u/0.35u). In benches/slicer_tt.sp every overdrive of 10 mV and less failed to
  toggle Q (schematic, tt): the same side won on every edge.
- Cause: the NAND inputs' gate capacitance depends on the latch state (a device with its source
  at VSS and its channel on, against one with a floating stack node), so OA and OB carried unequal
  loads that followed the last decision; and with a tail that strong the pair's integration phase
  was too short to give the input any gain over that imbalance.
- Fix: equal inverters on OA and OB before the latch (their loads do not depend on the stored bit)
  and a 3u tail. All overdrives from 10 uV resolved afterwards.
