# zq: the chopped search (the comparator's own offset cancelled by design)

- What was seen: the ZQ comparator's own offset (a StrongARM's input-pair mismatch) moves the code the
  four-try search ends on, and the logic could not tell it from the replica's resistance. The slicer cell's
  untrimmed offset, of the same kind, has a sigma of 8.22 mV at tt (sign-off bench `slicer`, 16 fixed-seed
  samples). At the balance node the pull-down's phase sees V = VDDQ R / (R + Rzq), so dV/dR = VDDQ / (4 Rzq) =
  1.25 mV/ohm at R = Rzq = 240 ohm: a sigma of 8 mV is 6.4 ohm on the pull-down. The pull-up's target is the
  pull-down replica at the code just found: its own comparator error (VDDQ / (4 R) on the node M, 6.4 ohm) and
  the pull-down's error (the target moves with it, 6.4 ohm) add with one sign, since the comparator's offset
  moves both targets up (or both down) in the sense of the interfaces page: about 12.8 ohm a sigma on the
  pull-up, against a 216-264 ohm window.
- Cause: one comparator, one input order: its offset enters every decision with one sign.
- Fix (circuit, zq_replica's header): a SWAP input exchanges the comparator's inputs and takes its output from
  the other latch side, so CMP keeps its sense while the comparator's own offset enters with the opposite sign.
  (logic, ospod_zq_cal): each side is searched twice, SWAP = 0 then SWAP = 1, each exactly the four-try search
  of before (MSB first, a bit kept while CMP = 1, the settle wait before each comparator clock, the two-flop
  synchroniser), and the side takes the code between the two orders' codes a and b, (a + b + 1) >> 1. The
  reference's built-in offset (VL and VH, 0.0085 VDDQ either side of VDDQ/2: design note "zq: the comparator's
  reference a fraction of a step below VDDQ/2, and its sign in each phase") is the same in both states and
  stays; the comparator's own offset o moves the two orders' crossings by about +o and -o (in codes) and
  cancels in their mean to within the codes' quantisation: the side's code lies within a code of the
  offset-free comparator's. A long calibration takes 16 comparator clocks (was 8). Both orders' codes of each
  side are kept (register ZQ_CHOP) and a short calibration steps each order from its own code (design note
  "zq: the failure paths of the short and periodic calibrations"), so the cancellation holds through every
  periodic step.
- The model: zq section fields cmp_offset_v (the threshold with SWAP = 0) and cmp_offset_swap_v (with SWAP =
  1), both in the sense of the interfaces page, and cmp_sigma_v, all required; Model.zq_cmp(phase, pdcal,
  pucal, swap) takes each state's own threshold, and Model.zq_search and ospod.rtl.expected_zq do the chopped
  search as the logic does, with its side's rule (ospod.model.zq_side, below).
- Checked (logic bench, `make logic` on this branch's models, the stand-ins below): at every model the RTL's
  orders' codes and side codes equal the model's chopped search; the cases offset_+3sigma and offset_-3sigma
  move the comparator's own offset by +3 and -3 cmp_sigma_v (the SWAP 0 threshold up, the SWAP 1 threshold down,
  or the other way round) and check that the codes stay within one code of the offset-free comparator's (both
  thresholds at their mean). tt holds (5 / 6 at both, as the offset-free comparator's; the pull-down's orders
  4 / 6 at +3 sigma and 6 / 4 at -3 sigma, the pull-up's 5 / 7 and 7 / 5), and so do fast (2 / 2 against 1 / 1)
  and the synthetic model (7 / 7 against 6 / 6).
- Stand-ins: until `make model-cases` regenerates tests/cases/model_{tt,slow,fast}.json with the rewritten
  replica bench, their cmp_offset_swap_v = 2 x (-0.0085 VDDQ) - cmp_offset_v (the reference's designed offset
  with the comparator's own, as measured before, reversed: own +2.49 / +2.45 / +4.05 mV at tt / slow / fast) and
  cmp_sigma_v = 5 mV are stand-ins written by `python -m ospod.model stand-ins`, which says so in each file's
  generator line. The codes the logic finds on them: 5 / 6 at tt (as before), 12 / 13 at slow (12 / 12 before:
  the pull-up's orders 12 and 13), 2 / 2 at fast (1 / 1 before: the pull-down's orders 1 and 2).
- Met next (before the rule below; the logic bench on this branch's models): at the slow corner's model the
  pull-up's codes sit at 12 to 13 of 15, where the legs' steps are small, and the cases offset_+3sigma and
  offset_-3sigma failed the pull-up side (an order at 15), flagged, nothing loaded: the two listed misses
  zq_offset_within_one_code at slow. The rule then was that a side whose search in either order ends at 0 or 15
  fails. Its replacement is the next part of this note.

## An order at an end of the range (the side's rule)

- What was seen: the comparator's own offset has a sigma of 5.06 mV at tt (ospod.char.zq's 16-comparator
  mismatch deck of zq_cmp, schematic). On the resized legs (design note "driver: the legs' code range over
  supply, temperature and process") the drawn leg's pull-up crosses its target at 13.13 at the slow corner (its
  band for any pull-down landing 12.40..13.45) with a step of 5.6 ohm: 6.9 mV at the comparator (V_m moves by
  VDDQ / (4 R) = 1.23 mV/ohm at 1.14 V and R = 232 ohm). An own offset o moves one of the two orders up by o / s
  codes whichever its sign, so that order ends at 15 once o > (15 - x) s: 12.9 mV (2.55 sigma) at x = 13.13,
  10.7 mV (2.1 sigma) at the band's top, less where the steps shrink above code 13. Under the rule of then (a
  side fails when either order ends at 0 or 15) that is 1.1 % to 3.6 % of parts (a normal own offset beyond 2.55
  and 2.1 sigma), about 3 %, failing calibration at the slow corner: a yield loss, and not what the rule was for.
- Cause: the rule judged each order alone. An end of the range is there to catch an open ZQ (CMP = 0 at every try
  of both orders) and ZQ shorted to VDDQ (CMP = 1 at every try of both): both orders at one end. One order at an
  end while the other is inside is what a large own offset does: that order's crossing lies at or beyond the end,
  and the code between is still defined.
- Fix (ospod_zq_cal; its twins ospod.model.zq_side and chopped_search, ospod.rtl.expected_zq, short_step and
  expected_short; ospod.char.zq.chopped computes the code between only and judges nothing):
  - Long calibration: each order's code is kept as its search ends, 0 and 15 included, and the side's code is
    (a + b + 1) >> 1 as before. The side fails (PD_FAIL / PU_FAIL, nothing loaded) when that code is 0 or 15
    (ZQ_STATUS.AT_END: both orders at one end, or orders at 14 and 15), or when the orders lie more than 8 codes
    apart (ZQ_STATUS.APART, new).
  - The bound, 8 codes: each order's code is the floor of its crossing and the offset moves the two crossings by
    about +o / s and -o / s, so |a - b| is 2 o / s plus at most one code of quantisation, and a spread of 9 or more
    needs 2 o / s > 8: o > 4 s. On the finest step at a crossing over the 49 cases of the design note named above
    (the slow pull-up, 6.9 mV) that is o > 27.5 mV, 5.4 sigma of 5.06 mV: 5e-8 of parts, and more at any other
    place (at tt the steps are 9 to 10 ohm, about 12 mV, so 47 mV or 9.3 sigma; at fast 17 to 22 ohm, 22 to 28 mV,
    so 88 mV or more). A sigma from 16 samples is known to about +/-35 % (95 %); at 1.5 times 5.06 mV, 27.5 mV
    is still 3.6 sigma (3e-4), and only where the finest steps lie on both sides of the crossing, which at the
    slow corner they do not: there the upper order stops at 15 first and the spread is 15 less the lower order,
    which moves on the coarser steps below the crossing. A spread of 9 or more is thus no offset of this
    comparator but a broken one: one latch side (so one SWAP state) stuck far from the crossing, the two states'
    senses crossed (orders at 0 and 15).
  - Short calibration: each order steps by at most one within 0..15 from its kept code c, the new code the last
    code above the target within one step, an end of the range standing for a crossing at or beyond it (as in
    the long search): try c + 1; 1 there: 15 if c + 1 = 15, else try c + 2 (0: c + 1); 0 there: 0 if c = 0, else
    try c (1: c; 0: 0 if c = 1, else try c - 1, 1 there: c - 1). An order at 15 has no c + 1 and tries 15 (1: it
    stays) and then 14 (1: 14). It fails (flagged, nothing loaded) where an order's window gave one answer at
    every try with the crossing beyond it (1 at c + 1 and c + 2; 0 at c + 1, c and c - 1; at 15, 0 at 15 and 14;
    at 0, 1 at 1 and 2: ZQ_STATUS.FLAT, an open or shorted ZQ or a drift of two codes), or where a side's code
    between the new orders is 0 or 15 (AT_END); never because one order sits at an end that the other does not.
    The bound is not applied there: the spread is the comparator's, which the long calibration judged, and a
    short one moves each order by one at most. An order at an end costs one or two comparator clocks (2 or 3
    elsewhere).
  - Yield: a side now fails on the comparator's offset only through the bound (above 27.5 mV at the finest step,
    5e-8 of parts) or through its code between at an end, which an offset alone cannot reach while the crossing x
    lies inside 1..14: the offset moves the orders apart, the lower one stays at or below floor(x), so the code
    between is at most 14 for x < 14, and the upper one at or above floor(x), at least 1 for x >= 1 (the drawn
    leg's crossings lie inside 2.61..13.45). The calibration's loss to the comparator's offset at the slow corner
    goes from about 3 % to below 1e-7.
  - What it costs: a clipped order reads its crossing as 15, so the code between is low by (x + o / s - 15) / 2
    codes; it stays within a code of the unclipped one while o <= (17 - x) s: 26.6 mV (5.3 sigma) at x = 13.13 on
    6.9 mV steps. An order of one stuck SWAP state inside the bound (its end less than 9 codes from the crossing)
    is not told from a large offset: the code between is then off by up to half the spread, 4 codes.
- Checked: ospod_zq_cal alone (tests/logic/test_zq.py, comparator tables of known shape, against ospod.rtl's rules
  and answers worked by hand): one order at 15 or at 0 while the other is not (a success, the order kept in
  ZQ_CHOP), orders 8 apart (a success), both at 15, both at 0, at 14 and 15 (AT_END), 9 and 15 apart (APART),
  each failure with nothing loaded and LONG_OK cleared; short calibrations that step an order to 15 and to 0, keep
  it there and step it back (successes, 7, 6 and 8 comparator clocks), from 15 and from 0 with the crossing two
  codes away (FLAT), both orders to one end (AT_END). The byte on every model (tests/logic/test_byte.py; the
  models are still the stand-ins above: the former legs, sigma 5 mV): the open and the shorted ZQ and the weak
  pull-up fail by AT_END; the offset cases (ospod.rtl.offset_moved: the SWAP 0 threshold up by the sigmas given,
  the SWAP 1 threshold down) against the model's chopped search with its side's rule, and the codes against the
  offset-free comparator's (`signoff sim signoff/ospod.toml logic` at each corner, run by hand on 2026-12-20,
  not a sign-off run):

  | model | offset | pull-down orders, code | pull-up orders, code | offset-free | result |
  |---|---|---|---|---|---|
  | slow | +3 sigma | 10 / 14, 12 | 11 / 15, 13 | 12 / 12 | within one; before: the pull-up failed (a listed miss) |
  | slow | -3 sigma | 14 / 11, 13 | 15 / 12, 14 | 12 / 12 | a success, but the pull-up 2 above: still a listed miss (below) |
  | slow | +5 sigma | 9 / 15, 12 | 10 / 15, 13 | 12 / 12 | within one, orders kept at 15; a ZQ_SHORT from there: the same, 6 clocks |
  | slow | -5 sigma | 15 / 10, 13 | 15 / 11, 13 | 12 / 12 | within one, orders kept at 15; ZQ_SHORT the same, 6 clocks |
  | slow | +20 sigma | 5 / 15 | - | - | APART on the pull-down, nothing loaded, FAIL |
  | fast | +3 / -3 sigma | 1 / 2, 2 and 2 / 1, 2 | 1 / 2, 2 and 2 / 1, 2 | 1 / 1 | within one |
  | fast | +5 sigma | 0 / 3, 2 | 1 / 3, 2 | 1 / 1 | within one, an order kept at 0; ZQ_SHORT the same, 7 clocks |
  | fast | -5 sigma | 3 / 1, 2 | 3 / 1, 2 | 1 / 1 | within one |
  | fast | +20 sigma | 0 / 10 | - | - | APART, nothing loaded, FAIL |
  | tt | +3 / -3 / +5 / -5 sigma | 4 / 6, 6 / 4, 3 / 7, 7 / 4 | 5 / 7, 7 / 5, 4 / 8, 8 / 5 | 5 / 6 | 5 / 6, 5 / 6, 5 / 6, 6 / 7: within one |
  | tt | +20 sigma | 0 / 15 | - | - | APART |
  | synthetic | +3 / -3 / +5 / -5 sigma | 6 / 7, 8 / 6, 5 / 8, 8 / 5 | 6 / 8, 8 / 6, 6 / 8, 9 / 5 | 6 / 6 | 7 / 7 each: within one |
  | synthetic | +20 sigma | 3 / 15 | - | - | APART |

  The -5 sigma case at fast keeps no order at 0 (the model's own offset, +4.05 mV, adds to +5 sigma and takes from
  -5 sigma), so the bench aims only the offset of the own offset's sign there (ospod.rtl.OFFSET_CLIP). Every
  success also has each side within one code of the offset-free comparator's search on the same target (the
  pull-up against the pull-down found). The figures of the whole bench are in the README's logic part.
- Open (the logic bench's listed miss, slow, -3 sigma): the pull-up inherits the pull-down's rounding. On the slow
  model the pull-down's offset-free crossing lies at 12.63, so a small spread of the orders gives them 12 and 13
  (or 14 and 11) and the code between rounds the half up to 13; against the pull-down at 13 the pull-up crosses at
  13.94, and its own orders round up again to 14, two codes from the offset-free comparator's 12 / 12 (each side
  within one code of its own offset-free search: pull-down 13 against 12, pull-up 14 against 13). A sweep of the
  own offset in steps of 0.01 sigma over +/-8 sigma on the committed slow model (the rule above, run by hand on
  2026-12-20 from a scratch script in build/, not kept) gives the pull-up two codes high for an own offset within
  0.65..1.11 sigma or 2.22..3.07 sigma of either sign: 27 % of parts, with or without the clipping (the -3 sigma
  case's own offset is -2.51 sigma: the model's own +2.45 mV and -15 mV), and every side within one code of its
  own search over the whole sweep; at tt the same happens only between 6.7 and 7.7 sigma, never at fast. It comes from the
  code between, (a + b + 1) >> 1, which this change keeps; whether the driver's RON at the codes found meets its
  rows is the ron bench's to say on regenerated models. Also open: the models are the stand-ins (former legs);
  the figures on the resized legs wait for `make model-cases`. A stuck SWAP state whose order ends within 8 codes
  of the crossing is not flagged (above).
