# dqs_dly: binary weights not binary

What failed: steps alternated (bit 0 step 33 ps, 7 -> 8 step 16 ps at tt).
Causes, each found by its own run (schematic, tt):
1. pass gates drawn per bit with fingers: bit 0 (one finger) had more junction per unit width
   than bit 4 (16 fingers); fixed by unit cells with m = 2^b for both cap and pass gate;
2. wire loads per bit not proportional to the cells; fixed at 0.3 fF per unit cell;
3. one small code buffer for every bit: the big bits' pass-gate gates followed the swinging node
   through the channel charge; fixed by buffers scaled with 2^b.
4. the last stage's edge inverter drove the output splitter, a heavier load than the others, so
   bit 4's pair counted more; fixed by an inverter of the stage-switch size after it.
After these the steps at tt are 21.2-23.1 ps.
