# Read deck: the slicers' latches at the operating point

- What failed: run CI fa02c03 (the CI run on record of that commit) ended SIGNOFF FAIL on ospod with no value
  for twelve rows at tt: the model stage's read step bench (ospod.char.pulse, rise run) stopped on its quiet
  gate, "the two pins differ by 3.74 mV before the edge (at most 1 mV)". `signoff sim signoff/ospod.toml model
  --corner tt` on the same commit gave the same figure. Slow and fast passed in the same run.
- Cause: at the deck's operating point the strobe is in its static preamble (DQSD low, DQSDB high). The slicers
  on DQSD are precharged, so their SR latch holds whatever the solver leaves: it left both latches at their
  metastable point, LQ = LQB = 0.621 V (Q and QB at 0.549 V, des2's master latch following). The slicers on
  DQSDB are evaluating, and their StrongARM sat with OA and OB at 0.546 and 0.587 V, between the rails. The
  transient resolves such a node by its own rounding, at a time and in a direction that need not be the same
  on two pins that carry different sources: DQ0's rising-phase slicer resolved differently from DQ1's, so at
  the first DQSD edge (5.30 ns) the two slicers kicked their pins by different amounts and DQ1_RX stood
  3.81 mV above DQ0_RX for about 50 ps (printed from the run's waveforms). Before 2.7 ns, where the gate does
  not look, DQ0_RX also moved 3 mV alone. A real slicer resolves on noise at power-up; the bench had no
  reason to leave it undecided.
- Fix: the read deck (ospod.lane.read_deck, used by the lane and by the read step bench) holds, through the
  operating point, every slicer's OA, OB, LQ and LQB at the decision its pin's level gives there (a 0: OB and
  LQ low; a 1: OA and LQB low), by `.ic` (ngspice releases it at t = 0; a `.nodeset` did not hold on the kit
  flip-flops, benches/dlycal_pd.sp). The lane takes each DQ's first PRBS bit, the step bench its run's start
  level. The names are circuits/slicer.sp's, which the drawn slicer's extraction keeps; tests/test_lane.py
  checks the line and that the schematic has the nodes.
- Result: the failing run's two read step decks with the `.ic` added (a first form, which also held the precharged
  slicers' OB low against their precharge; the committed form holds them at VDD), by hand at tt: DQ0_RX and DQ1_RX the same to
  0.000 mV from 2 UI to the edge in both runs (3.81 mV apart before), the step responses and DC levels as before
  (v0 473.72 mV, tail time constant 23.8 ns, the strobe's insertion 2541.1 / 2513.2 ps); `signoff sim
  signoff/ospod.toml model --corner tt` on the repair: every figure printed (idle_exit 18 word clocks, timing margin
  0.762 UI). Runs CI 557b52f and 750fa48: ospod SIGNOFF PASS, the lane and model benches measured at every corner.
  The slicers' kickback on the read node is about 80 mV peak to peak at tt behind pad_esd's secondary protection
  (within 1.0 mV at the sampling instants), for the record; ospod.char.pulse's docstring carried the figure from
  before the pad was drawn (8.5 mV) and now both.
