# Write training: the whole clocks that write leveling cannot see

**What it is for.** Write leveling (design note "Write leveling") places the write strobe on a rising edge of the
DRAM's clock CK, but its feedback (the DRAM's sample of a periodic CK) repeats every clock, so it finds the fly-by
skew modulo one clock: it takes the first 0 -> 1 turn from its shortest placement. The DRAM takes a write's first bit
on the CK edge at which its write command (which flies with CK) lands, plus its write latency; a DRAM whose CK comes
1.2 clocks later than the nearest one is levelled to an edge a whole clock early, and its data would be taken a clock
late (two bits lost at the start of every burst). Write training writes a known burst, reads back what the DRAM
stored, finds the whole-clock offset at which the DRAM took it and adds it to the slip (2 UI a clock).

## Does the slip's old range (0..7 UI) hold it? No: widened to 0..15

The slip must hold the leveling's own coarse part (the sweep's coarse position q up to 7: slip up to 3) plus the
whole clocks, which are the fly-by skew (0 to about 1.5 clocks), the spread of the write path's fixed part over the
corners (the logic bench's models' delay line at code 0: 1214 ps at fast to 2002 ps at slow, 300 ps on the synthetic
model; the transistor runs of write leveling put the rest of the path 562 ps apart over the corners) and the
controller's write latency, which is a whole number of clocks chosen so that the slowest path at zero skew is not
late (up to one clock of rounding). That is 2 x (1.5 + 0.5 .. 1 + up to 1) clocks, up to 7 UI of whole clocks on top
of the leveling's 0..3: more than 7. On the bench's own numbers (ospod.rtl.wt_reference, the Python twin, at the
bench's write latency of 16 clocks) the trained slip at 1.5 clocks of skew (2500 ps) is 7 / 6 / 7 at tt / slow /
fast and 8 on the synthetic model, and at 2.2 clocks 8 / 8 / 9 and 10; with the latency one clock shorter (15, the
least that keeps the slow model's offset non-negative at zero skew) the synthetic model would still need 8 at 2.2
clocks. So SLIP is 4 bits (0..15 UI, 7.5 clocks), in WL, WL_FOUND and WT_FOUND (bits 13:10); ospod_tx_slip's
window is five nibbles (20 bits, read from bit 16 - slip) instead of three. The write enables, on from the word clock
where a write starts to two word clocks after it ends (26.7 ns), still hold the last word's bits slipped by 15 UI
(12.5 ns, 19.2 ns with the slip's register and the last nibble's 3.3 ns).

## The protocol (ospod_wrtrain, ospod_ctrl)

- **When.** At power-up after read training and the first framing (the read path is trusted: its Vref and delay
  trained, its words framed), as a sub-state of FRAME (STATUS.STATE 3, WT_STATUS.BUSY); then the framing runs again
  (the burst that training cut is a new one) and the sequence enters mission. From CTRL.WRLVL in mission, after a
  successful leveling run and its 16-clock gap (STATE 4, MISSION low). A leveling failure skips it.
- **Read latency.** While each framing hunt runs, ospod_wrtrain counts the clock edges from the first that sees
  rd_req high (k = 0) to the first that sees DQ0's word_valid (the gearbox marks the burst's first word): WT_LAT.
  The readback's words are taken at the same count from the training read's own rd_req, so nothing about the gate's
  position, the read FIFO or the DRAM's read latency needs to be known (11 clocks on every run of the bench).
- **Pattern.** Every DQ writes six words, FFFF, 00FF, 0000 x 4 (bit 0 first): 24 ones then 64 zeros, the line at
  ones before and after. The DRAM stores 32 bits from the edge it expects the first bit on. Data that come e UI early
  (e even: whole clocks) leave W[e .. e + 31] in it: 24 - e ones, then zeros, R = 2^(24 - e) - 1. Each whole-clock
  shift is a distinct word over e = -8 .. 24; the logic takes e = -6 .. 22 (2 to 30 ones), so that neither end (all
  ones: nothing taken, or data four clocks late; all zeros) reads as a shift, and up to 56 UI early the burst lies
  inside the zeros (all zeros) and later holds their end (zeros, then ones): no shift is mistaken for another.
- **A pass.** The trial setting to the analog (6 clocks for ospod_regs to apply it on the quiet bus), the write
  (6 words, through the write path, DBI off), 8 clocks, a read of 16 words (the bench's DRAM sends its data after 4
  words of the idle level, as its other reads do; the data stand 10 words before the read's end, below), the two
  words of every DQ at WT_LAT and WT_LAT + 1 taken (DQ0's 32 bits kept, the others compared with them), DQ0's bits
  scanned one a cycle (ones then zeros, the count of ones), 24 clocks for the gate to close and the termination to
  go off.
- **Two passes.** Pass 1 at the leveling's setting finds e; the candidate is its slip plus e. Pass 2 writes and
  reads at the candidate and must read back at offset 0. Success: WT_FOUND = the candidate, in force (WL reads it,
  unless its override is on). Failures (WT_STATUS): NO_LAT (no latency measured), NO_MATCH (a readback matching no
  offset, DQs that disagree, or pass 2 not at offset 0), RANGE (slip + e outside 0..15; OFFSET keeps e). At power-up
  a failure stops the sequence in FAIL, as a leveling failure does; from CTRL.WRLVL it is flagged and the setting in
  force stays (WL_FOUND then shows the new leveling result, WT_FOUND and WL the old trained one).
- **Write centring.** After a successful pass 2 the same run sweeps the DQ write delay line's offset from the strobe line's code (design note "Write leveling: the two write delay lines under mismatch", section "Repaired"); its failure fails the run (WT_STATUS.FAIL, the reason in WC_STATUS) and the setting and offset in force stay.
- **Cost.** About 95 clocks a pass plus the second framing: under 3.5 us at power-up. Logic (counted from the RTL):
  about 135 flip-flops in ospod_wrtrain (DQ0's 32 bits, the pattern's word, the candidate and trained settings, the
  counters) and seven 16-bit comparators, all on clk75 (13.3 ns); on clk300 the slip's window grows by two nibble
  registers a lane (72 flip-flops over the nine lanes) and its multiplexer from 8 to 16 inputs.

## The DRAM's model in the logic bench (tb_byte's header, Bench.dram_write / dram_take)

- A write command is each rise of the byte's write enable (ospod_byte's drive), sent at that clk75 edge and flying
  with CK: the DRAM's CK is WL_CK_FLIGHT_PS (1000 ps, an assumption) plus the case's skew after CK0, as in write
  leveling's model; the DRAM expects the first bit on its strobe's rising edge at its CK edge WT_CWL_CLOCKS = 16
  clocks after the command (the controller's write latency counted from the byte's write start: the least whole
  number for which the slowest model's path, 2002 ps at code 0, with a leveling turn up to 1.25 clocks past its
  shortest placement, is not later than that edge at zero skew).
- Each bit on tx_nib reaches the DRAM with its strobe edge at its clk300 edge + its place in the nibble x 1 UI +
  (wl_ph + 1) quarter clocks + the model's dqs_dly table at wl_dly + WL_FIXED_PS (write leveling's terms, unfolded);
  the rising edges are the bits where dqs_nib has a 1. The rising edge nearest the expected one takes the first bit;
  32 bits of every DQ are stored as driven. A training write is returned on the next read (the mission data tables,
  after the bench's preamble of ones), the reads carry PRBS7 again when training ends.
- Python twin: ospod.rtl.wt_offset (the offset at a setting) and wt_reference (leveling then training on the noiseless
  DRAM); the bench checks WT_STATUS.OFFSET against wt_offset at the leveling's setting that the RTL found.
- Not modelled: the DRAM's write preamble and postamble and its tDQSS window (the nearest rising edge is taken, however
  far), its receiver on the training burst (the bits are stored as driven; the write cases check Model.write_bits on
  PRBS7 writes), a write's CRC and data mask, DBI on a training write, the mode-register commands and the real burst
  length (32 bits stand for four BL8 bursts back to back), and any bit error on the readback (one error fails the
  run: a real PHY would repeat it). The read latency is measured on DQ0 alone (the DRAM drives all pins at once; the
  bench's stagger of the training reads does not reach DQ0). No transistor run: write training is logic.

## A design failure met on the way: the bench's mission record cut by the training

The first full run at tt failed `mission_prbs7_words` in every full case (10 failures): the bench records each DQ's
first 64 words from its rx_valid's rise in the framing hunt, which mission used to continue; write training now
closes the gate after that framing and writes and reads its own bursts, so the record held the framing burst's first
words, then the training's. Fix: the sequence frames again after write training (the burst it cut is a new one, as a
real DRAM's would be), and tb_byte's record of a DQ starts again while a framing hunt looks for that DQ's burst; the
record then holds the second framing's burst, which mission continues (the check unchanged).

## A second failure: an 8-word read at the read FIFO's window edge

`make test` on the first commit failed tests/test_rx_fifo.py's case fifo_inside (the strobe path made about 9 ns
slower than the hardware's, so that D, the gate's opening to the dividers' first edge, starts 300 ps under the FIFO's
bound of four clk300 periods and drifts away from it): write training flagged NO_MATCH at power-up and the sequence
ended in FAIL. Its first pass read the burst back with the last bit of the data's second word wrong and the line
frozen after it: at a D that large the read FIFO's handling of a burst's end (its entries read for READ_LAT cycles
after the gate's close, then the des2 outputs) no longer holds the burst's last two words, and the 8-word read had
put the data (words 4 and 5, after the bench's 4 words of preamble) right there. The hardware's D (2.0 to 8.0 ns
then; 6.7 to 13.0 ns against READ_LAT 4's 16.7 ns since the retimer's measured latency) is far from it, and the long reads of framing and mission never showed it. Fix: the training read is 16 words, the data
10 words before its end. Making it longer first left the read level high for good (it was lowered in the read's own
state, which the run leaves once the words are taken: at 8 words that came later, at 16 not); the read level now has
its own count (rd_left), whatever state the run is in. Both found by the bench before any commit of the fix; the
results below are the fixed logic's.

## What was run

**Logic bench** (`make logic CORNER=...`, Icarus under cocotb, three runs side by side; run by hand on 2026-12-21,
06:49-07:04 UTC, on the sources of the commit that fixes the read's length (the second failure above), other
helpers' work sharing the machine; the first commit's runs, 05:47-06:09 UTC, gave the same checks and figures):

| corner | checks | failures | listed misses | time (wall) |
|---|---|---|---|---|
| tt | 702 | 0 | 2 (the ZQ offset cases, model_synthetic +/-5 sigma) | 261 s bench, 4 min 22 s make |
| slow | 508 | 0 | 4 (the ZQ offset cases, +/-5 and +/-6 sigma) | 250 s bench, 4 min 11 s make |
| fast | 627 | 0 | 0 | 280 s bench, 4 min 41 s make |

Against the runs before write training (run CI 19d7d01, in the README: 650 / 479 / 594 checks, 4 / 5 / 1 listed
misses at tt / slow / fast) the listed miss wl_skew_beyond_range_flagged is gone at every corner: the 2.2-clock case
is now levelled modulo one clock and trained right (wt_trained_skew_3667ps, and its write lands on the expected
word), which is what the design does; its old expectation (flagged) no longer states it. Over the three corners 60
training runs ended without a failure (every full case's power-up run and each wrlvl skew): offsets 2 to 10 UI, each
equal to the Python twin's at the setting the leveling found; trained slips 3 to 10 (at most 8 at slow, 9 at fast, 8
on model_tt and 10 on the synthetic model at tt, both at 2.2 clocks); read latency 10 to 12 word clocks; the 28 user
writes after a run (wt_write_lands) stored by the DRAM from its expected edge on every DQ, the strobe 0.0 to +18.6
ps after it. Flagged with the setting kept at every corner: NO_MATCH (a DRAM that takes no write) and RANGE (7
clocks of skew: offsets 16 to 18 UI, slip 17 to 19); at power-up (`wt_beyond`, at tt on model_synthetic, at slow and
fast on their model) RANGE and FAIL after read training.

**Planted fault** tests/faults/wt_slip_bit3_dropped.patch (the slip's top bit dropped in ospod_tx_slip, as a slip left
3 bits wide would be): tests/test_wrtrain.py runs a short case (the synthetic model, power-up at zero skew, 2.2 clocks
from CTRL.WRLVL, NO_MATCH and RANGE) on a copy of rtl/ with it; the clean copy passes every check, the faulty one
fails wt_trained_skew_3667ps (the second pass reads back 8 UI off: NO_MATCH) and wt_write_lands_skew_3667ps. Not in
sign-off's fault list.

**Flow** (`make flow FLOW_THREADS=4`, then `make flow-judge`; run by hand on 2026-12-21, 07:04-07:31 UTC, on the
sources of commit cdc32e6, the read-length fix; other helpers' runs sharing the machine): setup slack +0.103 ns at
slow and +0.822 ns at fast, hold +0.140 / +0.035 ns, 0 routing violations, 0 slew and capacitance violations; 19,335
cells, 342,018 um^2; 1,272 s wall, 2,448 CPU-s. Before write training (run CI 19d7d01): 17,912 cells, 315,310 um^2,
setup +0.081 / +0.827 ns, hold +0.104 / +0.011 ns. On the first commit (59c29f1, 06:10-06:33 UTC): setup +0.063 /
+0.822 ns, hold +0.215 / +0.049 ns, 0 violations, 19,007 cells, 337,576 um^2: the two netlists differ by a counter and
a compare, so the 0.04 ns between their slow setups is placement (the known trap, in the notes of tool and kit
traps: a routed slack of 0.1 ns is a property of one netlist's placement). At slow the flow's own report (without
the derate) lists the worst paths of clk300 (a DQ gearbox's framing hunt into its word register, 0.16 ns) and of the
read FIFO's path delay (0.11 ns),
neither the new logic's; the slip's paths are clk300 paths and so have at least the former; ospod_wrtrain is on
clk75, whose worst path (0.89 ns) is write leveling's feedback from the read FIFO. The new logic's own slacks were not
listed.

**Tests:** `make test` on commit cdc32e6 (07:04-07:12 UTC): 862 passed (on the first commit it failed
tests/test_rx_fifo.py's fifo_inside: the second failure above).

**Not run:** a transistor run (write training is logic; the slip's effect on the analog write path is the nibble
stream's, which write leveling's transistor runs take at slip 0 only), and the half-rate bench with write training.
