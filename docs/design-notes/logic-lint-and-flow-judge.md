# Logic review: Verilator's warnings, and a flow judge that passed an untimed design

## Verilator -Wall

- What was seen: `verilator --lint-only -Wall` on rtl/ (top ospod_byte) warned: WIDTHEXPAND in ospod_train's
  rq (a one-bit rounding term added to a CB+3-bit sum) and in ospod_rx_gearbox's word select (a 4-bit offset
  indexing a 32-bit window), PINCONNECTEMPTY (ospod_train's busy output left unconnected in ospod_byte), and
  UNUSEDSIGNAL (ospod_train's w_len, assigned and never read; the low four bits of bits_per_point, which a
  point takes in whole 16-bit words).
- Cause: widths left to the language's extension rules, a status output nobody reads, and a dead variable.
- Fix: the widths written out ({{(CB+2){1'b0}}, ...} and {1'b0, off} +: 16: the same logic); ospod_train's busy
  output and w_len removed; the unused low bits named unused_bits_low, Verilator's convention for bits left
  unused on purpose. `make lint` (python -m ospod.rtl lint) runs the lint and fails on any warning;
  tests/test_lint.py runs it, fails where verilator is not on the machine, and checks on a copy of the RTL
  with a planted width mismatch that the lint does catch one.

## The flow's judge

- What was seen (reading flow/judge.tcl and ospod/flow.py): the judge took the worst setup and hold slack as
  OpenSTA gave them. A design with no clock (or an SDC that defines none, or one that misses a clock) has no
  timed path, and OpenSTA's worst slack is then its infinity (1e30), which the judge printed as a huge positive
  slack: a pass. Registers that no clock reaches and endpoints with no timed path were not counted, and the
  Liberty's max-slew, max-capacitance and max-fanout limits were not read at all.
- Fix: judge.tcl counts the clocks and runs check_setup -verbose (unclocked register pins, unconstrained
  endpoints, combinational loops, pins with two clocks, generated clocks off their source), parsing each warning
  line and the names listed under it (an unparsed line, or a count that differs from its list, fails). An
  unconstrained endpoint whose every startpoint is one of the SDC's asynchronous inputs (its list async_inputs,
  whose paths it declares false) is the first stage of a two-flop synchroniser, and is counted apart
  (async_endpoints, printed for the record: 5 on ospod_byte, the four pd_m flops and ospod_zq_cal's cmp_s1); every
  other one counts as untimed. The judge prints the slew and capacitance violation counts and the worst slack
  over limit of each ('none' where no limit is set). ospod.flow.check_timed fails a corner with no clock, any
  untimed count above 0, an infinite slack, or no slew or capacitance limit (their checks could not run);
  judge_build prints the violation counts (the worst corner's) and then fails when either is above 0.
- Met on the way: sta::max_fanout_violation_count crashes this OpenROAD build (signal 11 in
  sta::CheckFanouts::check) on the routed ospod_byte: the fanout count is not read. The first judge of the new
  build failed with "5 unconstrained", the synchronisers' first stages, which led to the async_endpoints rule
  above.
- Checked: tests on fixtures (tests/cases/flow_judge_noclock.txt is the judge's own output on this branch's
  routed layout timed against an empty SDC, run by hand: no clock, 1962 unclocked register pins, 2198
  unconstrained endpoints, infinite slack; flow_judge_unconstrained.txt and flow_judge_drv.txt are written for
  the tests, with the two clean corners) and on a stand-in openroad (judge_build prints the violations and then
  fails). On the real build (`make flow FLOW_THREADS=3`, then `make flow-judge`): 2 clocks, 5 asynchronous
  endpoints, every untimed count 0, no slew or capacitance violation (worst slack over limit 0.475 / 0.601 at
  slow, 0.791 / 0.655 at fast).
