# vref bench: a .param is not a vector in the .control loop

- What failed: the code loop of benches/vref_tt.sp used `let u0 = b0*vdd` to set the code
  sources; ngspice stopped with 'RHS "b0*vdd" invalid' and every code gave the same VREF.
- Cause: the corner's `.param vdd` is a netlist parameter, not a vector that `let` can read.
- Fix: `.csparam vddc={vdd}` copies it into the control section; the loop uses vddc.
