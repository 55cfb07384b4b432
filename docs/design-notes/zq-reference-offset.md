# zq: the comparator's reference a fraction of a step below VDDQ/2, and its sign in each phase

- What was seen: with the reference at VDDQ/2 the search ends between 240 ohm and one step above it
  (up to 15-18 ohm at the fast corner after the leg resizing), and the pull-up, searched the same way
  against that pull-down, adds its own step: up to about 240 + 33 ohm, outside 216-264 ohm.
- Cause: the search is one-sided (it keeps a bit while CMP = 1, the replica above its target), so its
  error is 0 to +1 step, never centred.
- Fix: zq_replica's rppd ladder gives VL = VDDQ/2 - 0.0085 VDDQ for PHASE 0 and VH = VDDQ/2 + 0.0085 VDDQ
  for PHASE 1 (VH - VL from one 344 ohm rppd between two 10 kohm ones). PHASE 0 then targets about
  234 ohm, PHASE 1 about 0.97 x the pull-down replica. Found (zq_replica's bench, schematic): pull-down
  237.4 / 236.5 / 249.2 ohm and pull-up 233.2 / 235.6 / 252.6 ohm at tt / slow / fast. The phase-1 reference goes above VDDQ/2 because there the node falls as
  the pull-up's resistance rises.
- Sign for the model: with the comparator's inputs swapped by PHASE (INP = Z, INN = VL; then INP = VH,
  INN = M), one offset figure describes both phases, but with opposite signs on the node:
  PHASE 0: CMP = 1 when V(Z) > VDDQ/2 + cmp_offset_v; PHASE 1: CMP = 1 when V(M) < VDDQ/2 - cmp_offset_v
  (cmp_offset_v -7.7 / -7.2 / -6.7 mV at tt / slow / fast: the design's -0.0085 VDDQ plus the
  comparator's own, +2.5 / +2.4 / +4.0 mV). A first reading of the interface took the offset as one level
  on the node in both phases (VDDQ/2 + V_os), which with the swap would move the pull-up's target the
  wrong way by twice the offset; the model's zq_cmp (ospod/model.py) now uses the two senses above, and
  the replica's own bench checks them: at every code of both phases the transient decision agrees with
  the DC crossing of the target computed from cmp_offset_v this way (zq_flip_errors = 0 at tt, slow, fast).
