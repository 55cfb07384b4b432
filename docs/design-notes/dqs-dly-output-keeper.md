# dqs_dly: output keeper beat the detector

What failed: at code 31 the output stopped toggling (schematic, tt).
Cause: the detector (0.7/1.4 um) drove the splitter's pass gate directly, and the pass gate's
output is held by the cross-coupled pair (0.5/1 um); on a slow ramp the detector lost the fight.
Fix: the splitter is driven by a full inverter stage, never by a detector, and the keepers are
0.3/0.6 um.
