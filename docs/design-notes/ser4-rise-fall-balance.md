# ser4: UI-width error from unequal rise and fall delays

**What failed.** The first sizes of the output buffer were 0.8/1.6 um, then 1.6/3.2 um (NMOS/PMOS,
PMOS twice the NMOS) into 25 fF. In benches/ser4_tt.sp (160 PRBS7 bits, schematic, tt) the CK-to-Q
delay was 165 ps for a rising Q and 143 ps for a falling Q. The single-UI widths were therefore
811.5-854.8 ps, a UI-width error of 43.6 ps pk-pk. The aim is under 30 ps.

**Cause.** The output edges are set only by CK, and every UI boundary is the same path (CK edge,
mux TG, two inverters). The remaining error is therefore almost all rise/fall imbalance. A delay
difference d makes ones d shorter and zeros d longer, so the width error is 2d pk-pk. The
data-dependent spread was only 0.3 ps. A PMOS/NMOS ratio of 2 was too small for this load and
these edge rates (about 0.21 and 0.40 mA/um at tt).

**Fix.** The first-inverter NMOS went from 0.8 to 1.1 um (a faster qpb fall, so a faster Q rise) and
the output PMOS from 3.2 to 4.0 um. The delays are now 154.0-154.4 ps rising and 155.1-155.3 ps
falling. The UI widths are 832.1-834.4 ps, a width error of 2.5 ps pk-pk, and the Q/QB crossing
skew is -1.6 to -0.5 ps (schematic, tt). The balance is for 25 fF at tt: another load or corner
shifts it (see the ser4.sp header for slow and fast).
