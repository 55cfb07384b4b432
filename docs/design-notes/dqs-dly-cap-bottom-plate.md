# dqs_dly: bottom-plate NMOS switch let the off cap load the node

What failed: first cut switched each cap_cmim by an NMOS from its bottom plate to VSS. With the
switch off the plate floated; when the node fell from VDD the plate was pushed below VSS, the
switch's junction and reverse channel clamped it, and the "off" cap loaded the node fully
(code 0 delay about 700 ps, slow tails on every falling edge).
Cause: a floating plate is only harmless if it never leaves the rails.
Fix: cap_cmim to VSS and a transmission gate (NMOS + PMOS) between the node and the cap; an off
gate leaves the cap floating inside the rails.  (Schematic, tt.)
