# driver: ngspice control-language slips met on the driver benches

- A deck with both a `.tran` line and a `.control` block that says `run` was simulated twice in
  batch mode, and the second pass printed "failed" for the `param` measures (insertnumber fails).
  Cause: `ngspice -b` runs the netlist's analysis and then the control block's `run`. Fix: the
  analysis is given only once, as `tran` inside `.control` (benches/slew_7leg.sp).
- In benches/cpin_dq.sp a result stored as `let cpv[j] = c600` inside an AC plot left `cpv` at its
  initial `vector(3)` values (0, 1, 2) with no error message. Cause: `c600` comes from an AC plot
  and is complex; assigning a complex scalar into an element of a real vector of the const plot is
  silently dropped. Fix: `let cpv[j] = real(c600)`. A printed capacitance of exactly 0, 1 or 2 pF
  is the sign of this slip.
- `max(res)` is not the maximum of a vector: use `vecmax()`.
- zq_replica's offset ramp (ospod.char.legs.zq) stopped at the slow corner with "Timestep too small ...
  trouble with node vddq#branch" at 131 ns, where the StrongARM resolved a decision with a fraction of a
  millivolt of input (ngspice's default trapezoidal integration). Fix: the replica's transient decks run
  with `.options method=gear maxord=2` (legs.TRAN_OPTIONS); the same deck then ran at every corner.
- The first offset ramp was centred on the reference's design offset and spanned -/+ 20 mV; a reference
  ten times off (the planted fault zq_ladder_decimal) left the threshold outside it and the measurement
  failed instead of measuring. Fix: the ramp spans the interval between the two codes where the transient
  sweep's decisions change (legs.bracket), wherever that lies.
