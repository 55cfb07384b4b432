# dqs_dly: bias-line kicks moved the 15 -> 16 step

What failed: at the fast corner the 15 -> 16 step was 28-30 ps while the others were 20 ps.
Cause: every edge swings the current sources' source nodes by about 0.35 V, which couples into
the shared bias lines (IBIAS, PB) through Cgs; the kick's timing against the other stages' ramps
depends on the code, so pair X1/X2 (bits 0-3) and pair X3/X4 (bit 4) saw different currents.
Also: with L = 0.5 um sources the kick was larger (gate area four times larger).
Fix: L = 0.13 um sources and bias decoupling raised from 30 x 30 um to 60 x 60 um cap_cmim:
the step became 21.8 ps at fast (schematic).
