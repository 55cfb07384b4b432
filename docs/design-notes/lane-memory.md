# Lane: each ngspice held about 2.2 GB

**Seen.** A lane direction's ngspice run grew to about 2.2 GB of resident memory; six at once took about
13 GB of the 24 GB machine, and a second lane run beside them was killed for lack of memory.

**Cause.** Without a `.save` line ngspice keeps every node voltage and branch current at every time point
(thousands of vectors over some 17,000 points), although the lane's measurements read 15 to 21 of them.

**Fix.** Each lane deck saves only the probes its measurements read (`.save` of the write deck's 14 and the
read deck's 15 vectors, ospod.lane.control). The lane reports each direction's peak resident memory
(write_peak_rss_mb, read_peak_rss_mb, from the kernel's record of the ngspice process).

**Measured after the change** (schematic, typical corner, 168 bits a pin, codes pdcal 7, pucal 7, dly 17,
vref 33, 2026-12-19): the write deck's ngspice peaked at 222 MB, the read deck's at 126 MB (the whole
`python -m ospod.lane` process with its ngspice child, by /usr/bin/time -v: 228 MB and 129 MB). Six lane
directions at once now take about 1 GB.
