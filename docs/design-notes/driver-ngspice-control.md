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
