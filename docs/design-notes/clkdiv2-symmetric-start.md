# clkdiv2: the symmetric divider starts only from numerical noise

**What failed.** The first cut of clkdiv2 had two identical halves (a differential master-slave
toggle flip-flop). ngspice's operating point landed on the symmetric equilibrium, Q = QB = 0.82 V
and S = SB = 0.58 V (schematic, tt). The transient stayed there for about 2.5 ns (1.5 CK periods)
and then left it only because the two halves differed by about 1e-10 V of rounding. A different
solver state could keep the divider stuck for longer, and a bench would then depend on luck.

**Cause.** A fully symmetric differential loop has an invariant state with Q = QB. It is unstable,
but only an asymmetry can push it off.

**Fix.** The slave keeper is now deliberately asymmetric: the PMOS of KS1 (S -> SB) is 0.4 um and
that of KS2 0.3 um. The operating point is still close to symmetric (Q = 0.69 V, QB = 0.65 V),
but the divider now resolves at the first CK rising edge. It also resolves there when all its
nodes are forced to 0.6 V, or to the illegal state M = MB = high and S = SB = low
(benches/ser4_clkdiv2_tt.sp, X2 and X3, schematic, tt). In silicon, mismatch does the same job;
the deliberate offset makes the simulation do it every time.

**Also met.** With a 1.2 um output NMOS, Q and QB rose in 145 ps and fell in 165-171 ps, which left
26 ps between a Q edge and the matching QB edge. A 1.6 um NMOS gives 149-163 ps, an offset of at most
14 ps. The bench's first measurements counted edges from t = 0 and broke when the start phase
changed. They now measure from a fixed time (td) to the next crossing.
