# vref_dac: 2 pF of decoupling let the first strobe edges pull VREF down 20 mV

- What failed: with one 2 pF cap_cmim at VREF and tree gates n 1u / p 2u, four slicers at
  600 MHz (benches/vref_kick_tt.sp, code 33, schematic, tt) pulled VREF about 20 mV below its
  unclocked value as soon as the clocks started, recovering with a time constant near 40 ns; the
  ripple in the lane's case (two slicers on each strobe phase) was 4 to 7.5 mV peak-to-peak, and
  about 41 mV with all four slicers on one phase.
- Cause: the INN devices (8u x 0.4u) go from about 10 fF (precharge) to about 40 fF (evaluate) of
  gate capacitance, and the internal nodes start the first cycles away from their periodic
  state, so the first edges take a net charge from VREF that only the DAC's output resistance
  (six gates in series plus the ladder) gives back. Opposite phases cancel most of the ripple later.
- Fix (first cut): 4 pF (two cap_cmim 36.5u x 36.5u) and tree gates n 2u / p 4u: start-up
  excursion about 10 mV, lane-case ripple 3 to 4.5 mV peak-to-peak, one-phase case 22 mV.
  Still open: the start-up excursion at the start of each read burst (see the block header).
