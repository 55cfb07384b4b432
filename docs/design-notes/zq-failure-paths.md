# zq: the failure paths of the short and periodic calibrations

- What was seen (reading ospod_zq_cal and ospod_regs as they were): an open ZQ resistor ended in a flagged
  failure on the long calibration only. The short calibration (ZQ_SHORT, and the periodic one in mission)
  tried c + 1 and c and, when the comparator never answered "up" (an open ZQ: CMP = 0 at every code), loaded
  c - 1: each periodic run walked the codes down by one, to 1, with ZQ_FAIL clear. ZQ_SHORT was taken in FAIL
  too, and after an open-ZQ failure it loaded codes and cleared the flag, since a short calibration cleared
  the flags at its start and ended in a load whatever it saw.
- Cause: the short rule took "no up" for "one step down" without seeing the answer change, and nothing tied a
  short calibration to a successful long one.
- Fix (ospod_zq_cal):
  - a short calibration steps each order's code (design note "zq: the chopped search") by at most one and only
    where it sees the answer change between two adjacent codes: from the kept code c it tries c + 1; on 1 there
    it tries c + 2 (0: the new code is c + 1); on 0 it tries c (1: the new code is c) and then c - 1 (1: c - 1).
    The new code is the last code above the target, as the long search's. 2 or 3 comparator clocks an order,
    8 to 12 a calibration.
  - one answer at every try (1 at c + 1 and c + 2, or 0 at c + 1, c and c - 1: an open or shorted ZQ, or a
    drift of two codes since the last calibration) fails it (ZQ_STATUS.FLAT), and so did, as first built, a code
    that would reach an end of the range (1 at c + 1 = 15, 0 at c = 1: ZQ_STATUS.AT_END); either way ZQ_FAIL and
    the side's PD_FAIL / PU_FAIL are set and nothing is loaded (neither the driver's codes nor the orders' codes).
  - Changed since (design note "zq: the chopped search", part "An order at an end of the range"): an order may
    now step to 0 or 15 and stay there (an order at 15 tries 15, then 14; one at 0 tries 1, then 2), and AT_END
    means a side's code between its two orders at 0 or 15, in a short calibration as in a long one (both orders
    at one end: an open or shorted ZQ); one order at an end while the other is not fails nothing. FLAT is as
    above, an order at an end counting the end as the crossing's place.
  - a flag long_ok (ZQ_STATUS.LONG_OK) is set by a successful long calibration and cleared by any failed one
    (long, short, time-out), by ospod_ctrl's restart (clr) and by reset. A short calibration with long_ok clear
    ends at once, flagged (ZQ_FAIL, ZQ_STATUS.REFUSED), with no comparator clock and nothing loaded. ZQ_SHORT is
    still taken in any state (ospod_regs passes it on), FAIL too, where it is now refused.
- Met on the way: the fast corner's pull-down keeps an order at code 1, so an open ZQ there failed by AT_END (0 at
  c + 1 and at c = 1; under the later rule that order steps to 0 and the side's other order, at 2, fails by FLAT:
  0 at 3, 2 and 1), not by FLAT: the bench first expected FLAT at every model, and now takes the reason from
  the reference rule (ospod.rtl.expected_short) on the case's own codes.
- Checked (logic bench): ospod_zq_cal alone (tests/logic/test_zq.py, comparator tables of known shape): orders
  that stay, step up and step down by one; flat 0, flat 1, the end at 15 and at 0, each flagged with nothing
  loaded and long_ok cleared; a refusal after a failure, after clr, after reset and after a time-out. The byte
  (tests/logic/test_byte.py) on every model: the open and the shorted ZQ at reset fail the long calibration
  (PD_FAIL, nothing loaded, FAIL) and ZQ_SHORT in FAIL is then refused. At the end of each model's full case, in
  mission, the resistor opens: the periodic calibration fails (FLAT at every model under the later rule; AT_END at
  fast as first built), the next periodic one and a ZQ_SHORT are refused. In the shorted case, after a START's successful long calibration (training then runs), ZQ
  shorts again: ZQ_SHORT fails (FLAT) and the next one is refused. Every one ends flagged, with the codes found,
  the codes in force, the ports and the orders' codes unchanged, and the sequence where it was (mission,
  training). (The open case's mission part sits in the full case so that the bench trains once a model: a second
  training for it cost about 130 us of simulated time a model, some 10 % of the bench.) A one-code drift is followed by a
  short calibration (the regs case) and the periodic drift over 0 to 95 degC (the pzq case) as before.
