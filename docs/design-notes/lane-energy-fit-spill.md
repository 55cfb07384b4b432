# Lane: the per-UI energy fit and a low bit's energy drawn in the next UI

**Seen.** After the drawn pre-driver, the drawn pad and the drawn slicer were joined (commit a46e25f and the write
training merge 6005a25), `signoff sim signoff/ospod.toml lane --corner slow` (by hand, 2026-12-21, 07:14-07:42 UTC)
ended with exit 1: "bit_energies: no offset gives a physical fit (E_0 > E_1, E_t >= 0) near the best: 2.822 pJ of
residual against 1.532". Every row of the bench `lane` had no value at slow. The write and read decks themselves had
run: on their waveforms, write 0 errors in 278 bits (eye 509.7 mV, 0.773 UI), read 0 errors in 268 bits (451.1 mV,
0.935 UI), write energy 8.55 pJ/bit.

**Cause.** The fit `e_k = E_1 + (E_0 - E_1) [b_k = 0] + E_t [b_k != b_(k-1)]` gives each UI the energy of its own
bit. A slice's energy is the driver's supplies and the far termination's, and the termination's current at a low
bit comes a channel flight after the driver's (the flight is close to a UI), while the drawn pre-driver's slower
edges at slow (falling slew 2.98 V/ns into 25 ohm with the pad) put more of an edge's current past its UI. So a
part of each low bit's energy lands in the next UI whatever the offset, and the three-term fit at the true offset
read it as a worse residual than the PRBS7 alias (E_t < 0) six UI away.

**Fix.** One term more, the level of the bit before: `e_k = E_1 + (E_0 - E_1 - S) [b_k = 0] + S [b_(k-1) = 0] +
E_t [b_k != b_(k-1)]`, S the part of a low bit's energy drawn in the next UI, held to 0 <= S <= E_0 - E_1 with the
earlier physical conditions and residual bound. A fraction of a UI of offset and S describe the same stream, so of
the fits close to the least residual the one with the least S is taken (each bit's energy in its own UI as far as
the stream allows). The lane prints S (lane.write_energy_spill_pj). Tests (tests/test_lane.py): the old known answer
(no spill: S = 0 at the true offset), a stream with 4 pJ of spill (E_0, E_1, E_t and S recovered), the levels swapped
(no physical fit), a missing waveform.

**Measured on stored waveforms** (the same fit applied by hand to each run's write.txt):

| run | E_1 | E_0 | E_t | S | residual | offset |
|---|---|---|---|---|---|---|
| slow, the joined blocks (this note's run) | 1.006 | 10.910 | 1.393 | 6.964 | 0.790 | 6.25 UI |
| run CI 19d7d01, tt (three-term fit then: 2.422, 11.477, 0.190, residual 1.394) | 1.158 | 12.177 | 0.773 | 6.292 | 0.808 | 5.875 UI |
| run CI 19d7d01, slow | 1.100 | 11.012 | 0.795 | 5.935 | 0.761 | 6.125 UI |
| run CI 19d7d01, fast | 1.193 | 12.973 | 1.054 | 7.401 | 0.785 | 7.625 UI |

(pJ.) The stream's mean energy is the same either way (run CI 19d7d01 at tt: 7.06 pJ a DQ bit on random data by
both fits), but the split moves: E_1 falls (a high POD pin draws almost no DC current) and E_t rises toward a
pin capacitance's charge. The write-DBI estimate on random data therefore changes (run CI 19d7d01 at tt: 8.53 pJ/bit
by the three-term fit, about 8.24 by this one); the datasheet takes the new fit's figure from the run that it names.
