# Lane: the strobe offset folded at half a UI

**Seen.** The lane's strobe-offset figure took the mean of every delayed-strobe edge's distance to the
nearest eye centre, folded into [-UI/2, UI/2). A strobe 408 ps late with 12 ps of duty distortion (rise
edges 396 ps, fall edges 420 ps after their centres; UI/2 is 416.7 ps) read as about -8 ps: the fall edges
folded to -413 ps and averaged with the rise edges' +396 ps. The figure said "centred" for a strobe that sat
on the data edges. The read eye was measured apart, by a phase sweep at the slicer input, so neither figure
was the eye that the slicers see.

**Cause.** An edge was measured against whichever eye was nearest, not the one its slicer decides; the two
slicers were mixed before the fold.

**Fix.** The read eye is measured at the slicers' own sampling instants (ospod.lane, its docstring gives the
definition, which the model's peak-distortion eye shares): the rising crossings of DQSD (rise slicer) and
DQSDB (fall slicer), each held to the bit of its own parity (the DRAM's strobe rises at even bits) whose
eye centre is nearest, so that an edge reads its offset up to a whole UI either way. The width is the span
around the instants over which every bit stays on its side of Vref, and the strobe's distances to the
early and late data edges are printed a DQ (negative when the strobe sits outside the opening), with the
rise and fall slicers' offsets apart. Tests: the case above reads +396, +420 and +408 ps
(tests/test_lane.py, test_read_strobe_offset_at_the_fold; tests/test_measure.py, test_slicer_eye_at_the_fold).
