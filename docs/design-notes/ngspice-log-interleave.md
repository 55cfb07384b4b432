# Benches: a note on ngspice's stderr split a printed figure in two

**Seen.** The ZQ replica's DC bench (ospod.char.legs.zq, phase 1) failed at tt with "ngspice printed no vm_9"
on 2026-12-19. Its log read `vz_9 = 0.908...`, then `v`, then twelve lines `Note: Starting dynamic gmin
stepping` / `Note: Dynamic gmin stepping completed`, then `m_9 = 0.6478`: the figure's line was cut in two.

**Cause.** ospod.spice ran ngspice with stdout and stderr into one file. Written to a file, ngspice's stdout
is block-buffered and its stderr is not, so the gmin-stepping notes of the next operating point (stderr) were
written while part of the last printed line still sat in stdout's buffer. Where the buffer's boundary falls
depends on the byte count of everything printed before, so any deck whose operating points need gmin
stepping can lose a figure this way; the replica's phase-1 points at codes 9 to 15 began to need it at tt
(the parse had worked on the same bench at slow an hour before).

**Fix.** ospod.spice.run_with_usage writes stdout and stderr to files of their own (DECK.log, DECK.err) and
returns stdout followed by stderr, so that a printed line is never cut and the error scan still reads both.
