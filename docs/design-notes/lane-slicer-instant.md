# Lane: at the slow corner the slicers decide before their clock's VDD/2 crossing (open)

**Seen.** The lane at the slow corner with the fixed codes (pdcal 7, pucal 7, dly 17, vref 33; schematic,
2026-12-19) read 0 errors in 290 bits, while the read eye taken at the slicers' instants (the rising VDD/2
crossings of DQSD and DQSDB, ospod.lane's definition) put those instants 38 ps past the late data edge
(read_dq0_strobe_before_late_edge_ps -38.4, offset +426 ps; rise slicer +441 ps, fall +409 ps) and the
height there at -142 mV. At tt the instants sit 12.8 ps before the eye centre (height 467 mV), at fast
329 ps before it (38 ps after the early edge, height 191 mV); both error-free.

**Cause (not yet measured).** A StrongARM starts to decide when its clock passes the tail device's
threshold, below VDD/2, and its decision integrates the input over a short window before that; so its
effective sampling instant lies some tens of picoseconds before the clock's VDD/2 crossing, more at the slow
corner (slower strobe edges, higher thresholds). The definition that the lane and the model share uses the
VDD/2 crossing, so the agreement rows compare like with like, but an eye judged there is pessimistic by the
slicer's aperture offset when the strobe sits near an edge, and the trained strobe (centred on real errors)
will read that offset as its distance from the eye centre.

**Not done.** The slicer's aperture offset is not measured (a slicer bench sweeping the input step against
the clock at each corner would give it); the definition is unchanged.
