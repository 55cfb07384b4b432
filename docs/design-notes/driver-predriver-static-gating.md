# driver: the pre-driver's static gating cost a third of the write deck's transistors

- What was seen: the lane's write deck held 3184 MOSFETs, of which 1176 were the four drivers' static
  enable gating: in each pre-driver, per leg, four AND (NAND2 + inverter) or NAND2 gates combining the
  leg's enable with each code bit, and an inverter, 294 transistors a driver, which never switch but sit
  in ngspice's matrix (device evaluation is most of a lane's run time).
- Cause: each leg's five output gates (NAND2 / NOR2 of data and a static enable) took their static input
  from a separate gate that combined EN<k> and CAL<i>.
- Fix: the static combination is folded into the output gate: pull-up C<i> = NAND3(D, EN<k>, CAL<i>),
  pull-down C<i> = NOR3(D, NOT EN<k>, NOT CAL<i>) with the two inversions done once per leg and once per
  code bit in the top cell. In each stack the static devices are on and carry the edge's current, so they
  are sized twice the data device (the stack keeps the first cut's strength and the data net's load is
  unchanged), and where they only hold a disabled gate they are of minimum size. Function, ports of
  pod_driver and the drive edges are kept.
- Result: 424 transistors a pre-driver instead of 584; the lane's write deck (two DQ and the DQS pair,
  counted with ospod.lane.transistors on the deck ospod.lane.write_deck writes): 3184 before, 2544 after.
  The supply crossing for split supplies (design note driver-split-supplies) added no transistor.
  Slew and delay at the calibrated codes are in pod_driver's header (schematic, three corners).
