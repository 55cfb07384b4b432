# slicer: directly driven SR latch lost its state on every edge

- What failed: an SR latch whose pull-ups were PMOS gated straight by OA/OB (and pull-downs by
  the inverted OA/OB), with latch devices at l = 0.3u / 0.25u, toggled Q fully on every clock
  edge with a constant +/-1 mV or +/-10 uV input (schematic, tt): the stored bit was lost.
- Cause: during the evaluation both OA and OB first fall together (the common-mode droop of a
  StrongARM) and, with the long-channel latch, sat near 0.5 V for about 300 ps. That turned on
  both pull-ups and both symmetric-threshold inverters, so both latch nodes were driven at once.
- Fix: minimum-length latch devices (4u NMOS, 3u PMOS) for fast regeneration; low-threshold
  inverters (n 1u, p 0.5u) that stay low through the droop; a latch of cross-coupled inverters
  set and reset by NMOS only, from those inverters. Constant-input runs then held Q steady.
