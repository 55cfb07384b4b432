# Gate training: the strobe gate placed in the preamble

**Cause (a design review's finding, issue 14's second part).** ospod_ctrl opened the strobe gate (dqs_en, a clk75
register, which was also dqs_rx EN) for read training, framing and mission reads at a time of its own, never placed
against the DRAM's strobe: opened early, the undriven receiver's toggling before the preamble would clock the read
dividers; late, the first strobe edges would be lost. The read dividers (clkdiv2) had no reset, so their start phase,
and with it the read FIFO's pairing of the rise and fall des2 pairs, could differ at each opening (the logic bench
drew it per case: rck_f one UI before or after rck_r). Nothing was trained.

**Protocol (the contract with the analog; the transistors are another part's).**
- The byte issues reads on `rd_req` (ospod_gate, a clk75 register): a burst of as many words as it is high. The DRAM
  answers after its round trip RL (read latency, flight, dqs_rx, to the receiver's output DQSU): DQS low for the
  1-tCK preamble (1.667 ns), eight strobe cycles a word, the 0.5-tCK postamble (the last cycle's low half), then
  undriven.
- dqs_rx: DQS_T DQS_C IBIAS EN GATE DQSR DQSU VDD VSS. EN is the receiver's bias (ospod_byte's `dqs_en`: the
  sequence's read level, held by ospod_gate's rx_hold until the last read's gate has closed and the dividers are
  reset). DQSR = the receiver's output AND a latch of GATE transparent only while that output is low; DQSU the
  output before the gate.
- GATE: `dqs_gate` (clk300 register, rd_req delayed by the coarse field + 2 clk300 cycles) retimed by the analog
  side onto one of the eight quarter phases of 600 MHz in a clk300 cycle (`gate_ph[2:0]`, 417 ps steps: kit
  flip-flops and a kit multiplexer). The sampler: one kit flip-flop clocked by GATE's rising edge, D = DQSU, its Q
  `gsamp` through a two-flop synchroniser on clk75.
- clkdiv2: CK CKB RN Q QB VDD VSS; the read dividers' RN is `div_rn` (clk300 register), high from one clk300
  cycle after dqs_gate rises to four clk300 cycles after it falls (two before the retimer's latency was measured:
  section "Since then" below); the write side's dividers tie RN high. In reset Q is low; the
  fall divider (CK = DQSD) then rises at the first DQSD rising edge and the rise divider (CK = DQSDB) at the first
  falling edge, so the read FIFO's pairing is the same at every opening (d = 1, the alignment select 8).

**Algorithm (rtl/ospod_gate.sv).** At the start of TRAIN, before read training, the gate's position (coarse x 8 +
fine, 0 to 255) sweeps from GATE_LIMITS.START to END; at each position eight one-word reads (GATE.READS), one every
16 word clocks, each sampled once by gsamp at GATE's opening. A position is a zero when all eight sampled 0, a one
when all sampled 1, else mixed. The strobe's first rising edge is the first one at most one mixed position after
three zeros or more; the gate is placed three fine steps before it (two, half a tCK, before the retimer's latency
was measured: section "Since then" below), and closes at the opening plus the burst's length (the same fine
phase).
- Why not on a burst's low half: a low half is 0.5 tCK, two positions of 417 ps; the preamble is 1 tCK, four.
  Three zeros in a row occur only in the preamble (or in an undriven receiver that stays low, whose zeros run into
  the preamble's and end at the same first edge).
- Why not on the glitches: before the preamble each sample is the undriven receiver's state at that instant; a
  position counts as a zero only if all eight reads sampled 0, so three zeros in a row by chance take 24 samples of
  0 (2^-24 for a fair coin) and then eight of 1.
- No such edge up to END (a strobe that never comes, a sampler stuck at 0 or 1): GATE_STATUS.FAIL and ospod_ctrl
  goes to FAIL; nothing is trained further.

**Windows, on the retimer modelled as gate_ph x 416.75 ps + 170 ps** (the figures of this branch; with the
measured retimer they are those of section "Since then" below) (the twin ospod.rtl.gate_expected at the bench's
round trips, RL = 18.33 ns of the DRAM + board + the corner's strobe path to DQSU; the strobe path to DQSU is the model's strobe_rise_s less dly.rise_s[0], models of run
CI ca5e4c1; no drift). The opening lies 417 to 834 ps before the first rising edge by construction (the edge is
found within a fine step after it, the gate two steps before), so 833 to 1250 ps after the preamble's start; the
close lies 834 to 1250 ps after the burst's last rising edge, in the 1667-ps window that ends with the postamble.

| corner | strobe path to DQSU | board 0 ns: position, after the preamble's start / before the first edge | board 3 ns | the coarse-step case (board) |
|---|---|---|---|---|
| tt | 648 ps | 32 (coarse 4, fine 0): 1193 / 474 ps | 39: 1110 / 557 ps | 38 (fine 6; 2.835 ns): 859 / 808 ps |
| slow | 714 ps | 32: 1127 / 540 ps | 39: 1044 / 623 ps | 38 (2.769 ns): 859 / 808 ps |
| fast | 608 ps | 32: 1233 / 434 ps | 39: 1150 / 517 ps | 38 (2.875 ns): 859 / 808 ps |

The close against the burst's last rising edge and the postamble's end takes the opening's two figures in turn
(at board 0 at tt: 1193 ps after the last rising edge, 474 ps before the end); the bench's drift of up to 300 ps
during a burst moves the close by that much (the least bench figures below).
- The read FIFO (rtl/ospod_rx_fifo.sv): D, from dqs_gate's clk300 edge to each divider's first edge, is the
  retimer's phase (0 to 2.92 ns), its flop (0.17 ns in the bench), 0.42 to 0.83 ns of preamble, the delay line at
  its code (1.21 ns at code 0 at fast to 3.07 ns at code 63 at slow), the divider (0.2 ns) and half a tCK more for
  the rise divider: 2.0 to 8.0 ns over every code and corner. With READ_LAT 2 the window was -3.3 to 8.7 ns (0.7 ns
  to spare at the late end); READ_LAT 3 makes it 0 to 12.0 ns, 2 ns and 4 ns to spare.
- The dividers' reset: the burst's last DQSD edge comes at most the retimer's phase and flop, the delay line and
  the divider after dqs_gate's fall, 6.36 ns at slow at code 63 and fine 7 (and the drift), against the reset at
  6.67 ns; an edge cut there would be the burst's last pair, which has no later edge to be written at anyway, and the
  next release is a word clock later at the soonest.

**A limit found, and its fix.** A burst's last four line bits (its last clk300 cycle) never reached the user: each
des2 pair is written into the read FIFO at its divider's next rising edge, and the last pairs have none, since the
0.5-tCK postamble stops the strobe; the user's last nibble of the burst came from the FIFO's held output (it matched
the data only by chance). The FIFO's read side also stopped at the gate's close, which lost three entries more (a
whole word of every burst, seen on the bench: 28 of 29 words on DQ0 in a burst of 33); it reads READ_LAT cycles past
the close since. The last pairs are now read from the des2 outputs themselves (rtl/ospod_rx_fifo.sv), READ_LAT + 1
cycles after the close: the des2s hold them once the strobe has stopped, they have settled 6.9 ns before that read
(the last divider edge at most 6.4 ns after dqs_gate's fall, at slow, code 63, fine phase 7) and hold 2.0 ns past it
(the next opening a word clock after the close at the soonest, and the first divider edge D after it); the SDC gives
the port-to-register path 3.0 ns. A read postamble with one more toggle (DDR4's 1.5-tCK option) would have served
too, at a strobe cycle of bus time a burst. The bench's case `gate_coarse_step` counts each DQ's words against the
DRAM's (`gate_bursts_words_in_order`: in order, none beyond those sent; `gate_bursts_every_word_delivered`: every
whole word the DRAM sent, which was a listed miss before the fix: model_tt:gate_coarse_step by hand after it, 39
checks, 0 failures).

**The bench (tests/logic/tb_byte.sv).** The DRAM answers rd_req after the case's round trip (ospod.rtl.round_trip_ps:
18.33 ns, the board 0 to 3 ns, the corner's strobe path to DQSU); undriven with the receiver on, DQSU toggles at
random (seeded, every 40 to 399 ps); dqs_rx's latch, the retimer (gate_ph x 416.75 ps + 170 ps), the sampler, the
delay line (the model's dly.rise_s / fall_s mean at the code, taken at each opening), the dividers with their reset
and the des2s are modelled edge by edge, and each des2 output carries the slicer decision of the strobe edge that
made it. Every full case checks the gate found against the twin, every opening after gate training in the preamble
and every close in the postamble window (tb_byte's measures against the DRAM's own edges), no undriven edge through
the gate, and D inside the FIFO's window; `gate_board_min`, `gate_board_max`, `gate_coarse_step` at each corner
(the last with ten mission bursts of 33 to 51 words: every word in order, the alignment select 8 after each);
at tt `gate_mixed` (the sampler's instant spread over 80 ps, the first edge in the middle of one position's spread:
that position mixed, taken by the one-mixed-position rule, the edge one position later) and `gate_override` (GATE's
override set before training: no sweep, COARSE_SWEPT 0, the override in force); `gate_no_strobe` and
`gate_stuck_sampler` (FAIL, GATE_STATUS.FAIL with 32 coarse steps swept, no delay-line
calibration or training, rd_req and dqs_en low).

**Not modelled, for the merger and the analog.** A delay-code change inside a continuous read (read training's
sweeps) moves the strobe's edges at once in the hardware, and a step of the delay line larger than the strobe's half
period could pass a runt to a divider and flip its phase for the rest of the read; the bench takes the delay at each
opening and holds it. Training's sel search would cope during training, but framing's opening resets the dividers
to the known phase, so a phase flipped during training's last sweep would not follow into mission; the bench cannot
show it. The retimer is modelled as the brief gives it, GATE = dqs_gate delayed by gate_ph x 417 ps from the clk300
edge that launched it; a retimer that takes dqs_gate on the next edge adds a fixed clk300 period, which gate
training calibrates with the rest of the round trip. dqs_rx's bias settling after EN rises: EN comes a word clock
before rd_req, 13.3 ns plus the round trip before the preamble; the receiver's settling time is the analog part's.

**What was run** (by hand, 2026-12-21, on this branch; the logic bench on Icarus under cocotb, the model's figures
from tests/cases/model_CORNER.json).
- `python -m ospod.rtl bench --corner tt / slow / fast`: 0 failures, 550 / 422 / 533 checks, 62 / 50 / 53 cases,
  425 / 410 / 477 s (two corners at a time on a shared machine; each on this branch's RTL and bench as committed,
  but for a comment of ospod_gate's header changed after); listed misses 3 / 5 / 1: the offset cases' known ones (model_synthetic's +-5 sigma at tt,
  model_slow's +-5 and +-6 sigma) and gate_bursts_every_word_delivered in each corner's gate_coarse_step (DQ0: 28
  of the 29 words the DRAM sent in a burst of 33, the four lost bits in the last word), since fixed (above).
- Over the corner models' cases (every opening and close after gate training; the cases' strobe drift up to 300 ps
  either way): openings at least 845 / 843 / 859 ps after the preamble's start and 457 / 428 / 427 ps before the first
  rising edge; closes at least 706 / 586 / 680 ps after the burst's last rising edge and 622 / 240 / 134 ps before
  the postamble's end; D 2.36 to 6.56 / 2.92 to 7.40 / 2.02 to 6.56 ns against the window's 0 to 12.0 ns; no undriven
  edge through the gate in any case; the edge and position equal the twin's in every full case; the ten bursts of
  each gate_coarse_step case (33 to 51 words) every word in order and select 8 after each.
- gate_no_strobe and gate_stuck_sampler at each corner's first model: FAIL, GATE_STATUS.FAIL with 32 coarse steps
  swept, no delay-line calibration, no training, rd_req and dqs_en low.
- tests/test_gate.py (the twin on known answers, and the planted fault tests/faults/gate_no_divider_reset.patch: the
  words still PRBS7, alignment_select flags it), tests/test_rx_fifo.py (D measured equal to the twin's target in
  all four cases; 300 ps and 100 ps under 4 T keep every word, 100 ps over and a drift of 600 ps across it fail
  mission_prbs7_words), `make lint` clean, the whole `pytest tests`: 839 passed.
- Not run: the half-rate bench (`make logic-half`: no half-speed model on this checkout), the flow with the new
  ports and SDC (OpenROAD: not this part's to run), any transistor bench of the gate.

**Since then: the retimer's measured latency** (design note "Gate retimer and sampler on transistors", section
"The logic reworked for the measured latency"). GATE now comes (10 + fine) eighths of a clk300 period and the
cells' 0.38 to 0.72 ns after dqs_gate's launching edge (4.54 to 7.80 ns on the rise, the fall 27 to 69 ps later),
and the sampler reads DQSU as it was its setup (70 to 138 ps) before GATE's edge; the logic bench plays both per
corner. The gate is placed three fine steps before the first edge (ospod_gate's BACK), the dividers' reset comes
four clk300 cycles after dqs_gate's fall and is released a cycle after its rise, and READ_LAT is 4. The twin's
windows at the bench's round trips (opening after the preamble's start / before the first edge; close after the
last rising edge / before the postamble's end; no drift):

| corner | board 0 ns: position | board 3 ns | the coarse-step case (board) |
|---|---|---|---|
| tt | 20 (coarse 2, fine 4): 698 / 969, close 747 / 920 ps | 27 (3, 3): 619 / 1048, 665 / 1002 ps | 21 (fine 5; 0.580 ns): 534 / 1133, 582 / 1085 ps |
| slow | 20: 839 / 828, 910 / 757 ps | 27: 762 / 905, 828 / 839 ps | 21 (0.681 ns): 574 / 1093, 644 / 1023 ps |
| fast | 20: 604 / 1063, 632 / 1035 ps | 27: 524 / 1143, 550 / 1117 ps | 21 (0.511 ns): 509 / 1158, 537 / 1130 ps |
