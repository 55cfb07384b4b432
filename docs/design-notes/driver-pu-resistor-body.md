# driver: the pull-up leg's resistor has no VSS to tie its substrate terminal to

- What: the convention writes rppd as `XRn a b VSS rppd ...`, but pod_leg_pu's ports were
  DQ G CAL0..3 VDDQ, with no VSS.
- First fix (superseded): the pull-up leg's rppd third terminal went to VDDQ, and its Cw_X returned to
  VDDQ, on the idea that the resistor would sit over the pull-up's n-well. In the kit's rppd model
  this terminal only carries the resistor's capacitance (its depletion term is negligible at these
  voltages), so the schematic figures do not depend on the choice (checked at tt: 123.699 ohm with the
  terminal at 0 V, 123.698 ohm at 1.2 V, for w=18u l=8.3u at 0.6 V).
- Fix now: the resistor lies over the p-substrate, which is VSS. pod_leg_pu has VSS as its last port
  (DQ G CAL0 CAL1 CAL2 CAL3 VDDQ VSS); the rppd's third terminal and Cw_X go to VSS, as in pod_leg_pd
  and the convention. pod_driver passes VSS to its seven pull-up legs, benches/ron_leg.sp passes
  ground; the port table in docs/circuit-conventions.md has the new row.
- Check (tt, before and after): every RON and current of benches/ron_leg.sp and every figure of
  benches/slew_7leg.sp agree to 0.0002 %
  (pull-up RON at code 7: 272.59 / 239.12 / 220.62 ohm before, 272.59 / 239.12 / 220.62 ohm after;
  slew 6.032 / 8.171 V/ns both). benches/driver_6leg.sp agrees except the average VDDQ current,
  0.704 mA before and 0.705 mA after (+0.15 %, 0.845 to 0.846 mW; energy per bit +0.015 %). That is
  bookkeeping, not a change of the driver: the measuring window (1 to 21 ns) is not balanced (DQ and
  the legs' X nodes are at 0.466 V at 1 ns and 0.606 V at 21 ns, in the last falling edge), and the
  charge of the legs' resistor-body and Cw_X capacitance over those 0.14 V, about 7 x (16 + 6) fF x
  0.14 V = 22 fC, or 1.1 uA over 20 ns, now returns through VSS instead of the VDDQ source. Runs with
  only the rppd terminal or only Cw_X back on VDDQ split the 1.09 uA as 0.79 uA (113 fF) and 0.29 uA
  (42 fF = 7 x 6 fF). All other figures of the bench agree to 0.0001 %.
