# Logic bench: a case's draws depended on the cases before it

**Seen (a helper's trace on branch vl2, 2026-12-23; then by hand on main).** The bench splits its cases over two
Icarus runs on two cores and three on eight (ospod.rtl.byte_workers), and a case's check text depended on the
split: at tt, model_tt:wrlvl's wl_noise_flagged reported 20 points in run CI T2 98dd9ec (two runs) and 38 in run CI
98dd9ec (three), both passing; the helper's runs gave 20 for the case alone and 38 for it inside one run of the 48
cases. run_byte's docstring said that a case's checks do not depend on the run that holds it.

**Cause.** tb_byte's two seeded generators, the undriven strobe's glitches (gseed) and the gate sampler's spread
(jseed), took one seed at time 0 for the whole run, and the glitch process kept its pending wait across a reset. In
write leveling the gate stays open while ospod_wrlvl stops the strobe between points, so the glitches clock the
read dividers and the read FIFO's write pointers a number of times that the draws set; the FIFO's latency against
fb_q's samples then moved by a clk75 sample, and the noise run's 16-sample windows covered other draws. The bench's
own Python draws were already seeded by the case's name (CRC-32 of the name and a tag).

**Fix.** Bench.set_model (at each case's reset) writes gseed and jseed from the CRC-32 of the case's name with the
tags ":glitch" and ":sampler", and toggles case_tick, on which tb_byte disables the glitch process (it starts
again, its pending wait dropped) and clears the glitch. The byte's own write strobe as the receiver sees it
(own_dqs, write leveling) toggles at each clk300 edge and HALF_PS / 2 after it, instead of on a free-running
HALF_PS / 2 timer whose 833 ps drifted 1 ps a clk300 half period against the clocks. By hand at tt (2026-12-23,
`python -m ospod.rtl bench --corner tt --all` under taskset on six and on two cores, three and two runs): 785
checks each, 0 failures, 2 listed misses; the three-run text is run CI 98dd9ec's line for line, the two-run text is
run CI T2 98dd9ec's but wl_noise_flagged (38 points, as in three runs). At slow and fast (the same command without
--all, on four cores each: two runs): 566 and 689 checks, 0 failures, 4 and 0 listed misses, each text run CI T2
98dd9ec's line for line.

**Left.** Six printed figures still differ between two and three runs by 0.1 ps, before the fix and after it:
wt_write_lands_skew_1667ps and _2100ps of model_synthetic:wrlvl (the strobe +14.7 / +14.6 and +15.2 / +15.1 ps from
the edge it expects, three / two runs) and _0ps and _600ps of model_tt:wrlvl (+11.2 / +11.1, +5.7 / +5.6 ps), and
at fast _0ps and _600ps of model_fast:wrlvl (+9.2 / +9.1, +9.7 / +9.6 ps, run CI 98dd9ec against the run by hand);
every other check's text is the same. They pass in both with a quarter clock of room; the cause (a term of the
DRAM's expected edge in Bench.dram_take that depends on the case's start) was not found. No test of its own: the
check is the comparison of the two splits above, which costs two whole corner runs.
**In CI.** Run CI 239816f (a clean clone, eight cores, three runs a corner): the logic bench's check text at every
corner run CI 98dd9ec's line for line, 0 failures.
