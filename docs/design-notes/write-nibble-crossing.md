# Write path: the nibbles cross from clk300 into the levelled serialiser clock with no scheme (found, measured, repaired by a write FIFO)

**Seen (a reading of the write path's clocks against the flow's constraints, 2026-12-22; no simulation).** Each write
lane's nibble leaves the logic on clk300 (ospod_tx_slip's registers, port NAME_nib) and is taken by kit flip-flops on
CKD, the 300 MHz clock of its ser4's 4:2 stage (README, block diagram). CKD is clkdiv2 on the write clock that write
leveling places: the quarter phase that wl_sel picks, through the write delay line (a dqs_dly at wl_dly). The flow's
constraints (flow/ospod_byte.sdc, "clk300 side") hold every NAME_nib to 30 % of the nibble clock before the next
clk300 edge, as if ser4 took it on clk300; that holds only where CKD rises a fixed, known time after clk300, and write
leveling moves CKD by up to 1.25 clocks plus the line's codes. Neither bench sees the crossing: the transistor lane's
write deck clocks ser4 from the bench's CK0 and presents each nibble from a bench source at a CK falling edge (either
divider phase takes it cleanly), and the logic bench takes NAME_nib on clk300 edges (ospod.rtl's model of the write
path). The read side had the same gap, repaired by ospod_rx_fifo (design note "Read FIFO: the strobe's domain into clk300 at a fixed latency").

**Arithmetic** (clk300 aligned with CK0, as in the benches; figures of the drawn delay line's extraction at code 0
with 60 fF loads, signoff/dqs_dly.toml's run on a clean clone of 6db8eb6, as in design note "Gate retimer and sampler
on transistors", section "A whole burst"; wl_sel's delay from design note "Write leveling: the quarter-phase
select"; clkdiv2's CK to Q taken as about 0.1 ns, an estimate). CKD's rising edge after a clk300 edge, modulo the
clk300 period (3.333 ns), for the settings that leveling uses (PH 0 and 1, fine codes 0 to about 31, 0 to about
0.47 ns at tt), in each of the divider's two phases (A, and B = A + 1.667 ns; the write dividers start in either):

| corner | select + line at code 0 + divider (ns) | phase A (ns after clk300) | phase B (ns after clk300) |
|---|---|---|---|
| tt | 0.21 + 1.81 + 0.1 = 2.1 | 2.1 to 3.0 | 0.4 to 1.3 |
| slow | 0.30 + 2.44 + 0.1 = 2.8 | 2.8 to 3.3 and 0 to 0.4 | 1.2 to 2.1 |
| fast | 0.16 + 1.44 + 0.1 = 1.7 | 1.7 to 2.5 | 0 to 0.8 |

A nibble on NAME_nib changes from about 0.2 ns after its clk300 edge (the logic's clock tree and a flip-flop's clock
to output; the constraint's minimum is 0) to at most 1.0 ns after it (the constraint's budget). So at tt in phase B,
at slow in phase A and at fast in phase B, some of the settings that leveling can choose put CKD's edge inside the
interval where the nibble changes: the kit flip-flop then takes a nibble at its setup or hold, resolves late, or
takes the earlier or the later nibble depending on the part and its temperature. A capture a nibble early or late
moves the lane's data by 4 UI against its strobe; write leveling does not see it (the strobe's 1010 repeats every
clock), and write training, which finds whole clocks from a burst written and read back, sees only where the capture
stood while it ran: a drift across the boundary during a mission (the line's delay drifts with temperature, design
note "dqs strobe path: insertion delay spreads as much as the range") moves every word of that lane by a nibble.

**Measured on transistors** (`make wr-nibble CORNER=tt / slow / fast`, ospod.wrnib, run by hand on 2026-12-22 on
commit 24169ae's sources, the three corners side by side, 10 runs of about 19 CPU-s each a corner; results in
build/wr-nibble/CORNER/results.md). Each run: the bench's quadrature clocks and clk300 (sines squared by kit inverters,
clk300's rising crossing on CK0's), the DQ's select wl_sel at PH, the write delay line at FINE (the drawn line's
extraction, make extract), clkdiv2 (RN tied high) making CKD and CKDB, a kit flip-flop on clk300 toggling a nibble bit
through a kit buffer and 20 fF of estimated wire (the logic's register, its output buffer and the route), and a kit
flip-flop taking that bit on CKD and another on CKDB (the ser4's nibble register in either divider phase); the
settled part from 20 to 40 ns (five or six edges a clock). The bit reaches the register 281 / 390 / 207 ps after
clk300's edge at tt / slow / fast. Settings: PH 0 and 1, FINE 0, 8, 16, 24, 31 (those leveling uses). The captures
whose window is under sg13g2_dfrbpq_1's need (0.40 / 0.095 ns setup / hold at slow and at tt, 0.20 / 0.057 ns at
fast, its Liberty as design note "Read FIFO: ..." reads it) or whose Q does not follow the bit:

| corner | setting, phase | edge after clk300 (ps) | setup / hold (ps) | what the register did |
|---|---|---|---|---|
| tt | PH 0 FINE 0, CKDB | 478.4 | 197.1 / 3123.9 | followed (clock to Q 177.0 ps, as elsewhere): under the Liberty's need |
| tt | PH 0 FINE 8, CKDB | 595.8 | 314.6 / 3006.4 | followed: under the need |
| slow | PH 1 FINE 24, CKDB | 412.2 | 22.1 / 3294.8 | followed, clock to Q 275.0 ps against 246.3 elsewhere: a late resolution |
| slow | PH 1 FINE 31, CKDB | 531.0 | 140.9 / 3175.9 | **Q stayed at 0 at every edge** (the bit read as 0 whichever way it changed there) |
| fast | PH 0 FINE 16, CKDB | 252.0 | 45.4 / 3283.2 | **Q stayed at 0 at every edge** |
| fast | PH 0 FINE 24, CKDB | 362.8 | 155.8 / 3171.8 | followed: under the need |

Two of the twenty pairs of setting and divider phase at each corner are under the need; at slow and fast one of them
loses the bit altogether (a register whose output never moves: the lane would send a constant on that nibble bit).
The others meet the need with little to spare at some settings: the least setup 431 / 860 / 231 ps at tt / slow /
fast, the least hold 582 / 98 / 64 ps (slow PH 1 FINE 16, CKDB: 3.4 ps over the need; fast PH 0 FINE 8, CKDB: 7 ps). The edge's place moves by 14.6 / 17.2 / 14.2 ps a fine code and 416.75 ps a quarter phase, as
the delay line's tables give; where leveling lands depends on the board's skew, so any of these settings can be the
trained one, and the line's drift with temperature after training moves the edge by tens to hundreds of picoseconds
(design note "dqs strobe path: insertion delay spreads as much as the range") into or across the bit's change.
Not in these runs: the logic's clock tree (clk300 reaches the launching register from the bench's buffers), the
route's own length, mismatch, supply noise, PH 2 and 3 (the override's), the divider's start (both phases are read at
once). The places measured agree with the arithmetic above within 0.1 ns (the two divider phases' labels aside).

**The same runs' power** (the select, the delay line with its 50 uA bias and the divider on a supply of their own,
rerun on commit 077a81f's sources with the same windows to the digit): 1215-1418 / 1077-1267 / 1373-1595 uW a path at
tt / slow / fast over the ten settings; the byte has two such paths (the DQ lanes' and the strobe's), which the lane's
write deck does not hold, so the lane's write energy leaves out 0.25-0.30 / 0.22-0.26 / 0.29-0.33 pJ a DQ bit (shared
by eight DQ; the strobe's path taken equal; an estimate, given in the datasheet's section "Energy per bit").

**Fix (built since: section "Repaired" below).** What DDR PHYs have there: a small write FIFO from clk300 into the levelled clock, its write
side on clk300, its read side and output register on CKD (the kit flip-flops that are there now become its last
stage), the read pointer started a fixed count behind the write pointer by a reset synchronised into CKD's domain,
so that each entry is read one to three clk300 periods after it was written whatever CKD's phase (depth four, a
separation of two: a cycle of uncertainty at the start and a cycle of drift either way); its latency and the cycle
of uncertainty at each start are whole nibbles, which write training already takes out at each training. It needs:
CKD (the DQ's and DBI_n's, one clock) as a clock port of ospod_byte, declared in the constraints asynchronous to
clk300 with the crossing constrained as the read FIFO's is; the logic bench driving that clock at the phase that the
leveling setting, the corner's delay-line table and the divider's phase give, with its phase moved over the whole
period and drifted during a mission, and taking the nibbles on it; the write training's twin and the DRAM model's
write latency counting the FIFO's; the flow rerun.

The alternative weighed, without a FIFO: the nibble taken either on CKD (path A) or on CKDB and then again on CKD
(path B), a static choice made at training from a phase detector (a kit flip-flop on CKD sampling clk300, read by the
logic through a synchroniser). By the measured figures the bit changes 0.21-0.39 ns after clk300's edge, so with the
register's need the captures to avoid lie about 0.1 to 0.8 ns after it; CKD and CKDB are half a period (1.667 ns)
apart, so one of the two always lies 0.48 ns or more from that interval on both sides, and the best choice keeps at
least that much drift margin. But a choice that changes as the phase drifts moves the data by a nibble at one of its
two boundaries (the two paths' latencies differ by a period there), so the choice has to be held from training to
training, and the 0.48 ns has to cover the line's drift with temperature over that time (its insertion is 1.4 to
2.4 ns at code 0 over the corners, so a change of a fifth over 0-95 degC would be 0.3-0.5 ns: not shown to hold). The
FIFO holds a period of drift either way and needs no detector: it is the one built (below).

**Not run (before the repair).** The crossing in the transistor lane's write deck or in the logic bench (neither
held it, above).

## Repaired: a write FIFO from clk300 into CKD (ospod_tx_fifo)

**What was built.** rtl/ospod_tx_fifo.sv, between ospod_tx_slip and the nibble ports: depth four, nine lanes of four
bits; its write side on clk300 (an entry at every clk300 edge, the write pointer held at 0 while restart is high), its
read side and output register on CKD, a new clock input of ospod_byte (port ckd: the DQ lanes' and DBI_n's
serialiser clock, one clock for the nine lanes), which now drives tx_nib and dbi_nib. The read pointer is held at 0
until a two-flop synchroniser on CKD takes the restart's release, which is the restart register again on clk300's
falling edge (rs_n), so that the start's range lies in the middle of the window. restart is ospod_wrlvl's busy: the
FIFO is held at its start through the byte's reset and each write-leveling run, and starts again at leveling's last
point; write training (which ospod_ctrl runs after every leveling run) then measures the whole clocks with the
FIFO's latency in them. The strobe's dqs_nib stays a constant pattern chosen by the slip's parity: a static code of a
clk75 register that changes only with no write strobe on the bus, taken by the strobe's ser4 at whatever phase its
clock has, and timed as one of the clk75 static codes.

**The window** (T = 3.333 ns, clk300's period and CKD's; b = rs_n's clock to output, the wire and the synchroniser's
first flop's setup, about 0.2 to 0.6 ns, an estimate). Write n goes into entry n mod 4 one clk300 period after it
leaves the slip; the synchroniser takes the release at the first CKD edge e1 that is b or more after rs_n's fall, and
the read of write n comes 2 + n CKD edges after e1. Its latency from write to read is L = 1.5 T + phi with phi =
e1 - rs_n's fall in (b, T + b]: L lies in (5.0 ns + b, 8.3 ns + b] whatever CKD's phase; a CKD edge at the release
itself may be taken one edge later (the start's cycle of uncertainty), which gives L = 2.5 T + b, inside the same
range. The entry is read safely while 1.3 ns (the SDC's bound on the entry flop's clock to output, the read mux and
the output register's setup) < L < 4 T - t_hold (13.2 ns). After the start a change d of CKD's phase (the delay
line's drift with temperature, estimated above at 0.3-0.5 ns over 0-95 degC; write centring's sweep, at most 40 codes
or 0.6-0.7 ns; a setting forced without a restart) moves L by d, and the FIFO holds d from -(3.7 ns + b) to
+(4.9 ns - b): more than a clk300 period either way for b of 0.2 to 0.6 ns (at least 3.9 ns or 1.17 T early, at
b = 0.2 ns, and 4.3 ns or 1.29 T late, at b = 0.6 ns). A release on clk300's rising edge would have put the start's
range at (T + b, 2 T + b] or (2 T + b, 3 T + b], 2.3 or 2.9 ns from one end at b = 0.3 ns.

**Idle, reset and the restart.** Nothing but the reset and a leveling run restarts the FIFO. Idle stops neither
clk300 nor CKD: the write clock path (wl_sel, dqs_dly, clkdiv2 with RN tied high) has no enable pin, and idle switches
off only the legs, the strobe gate, the Vref DAC and the ZQ branch; so an idle exit keeps the FIFO's count and the
latency that write training measured, and no start's uncertainty arises there. A system that stops the byte's 600
MHz clocks needs a leveling run (the FIFO's restart) and write training after they run again (the write dividers
may also start in the other phase then, which moves the DQ by a clock). A write-leveling setting forced by the WL
register outside a run moves CKD without a restart: the FIFO follows it inside the window above, and the write
latency needs write training as after any setting change.

**The logic bench.** tb_byte drives ckd at 300 MHz, its edges theta after clk300's: theta = wl_ph quarter phases
plus the DQ line's delay at wl_dq_dly (the corner's model, dly.rise_s) plus the divider's clock to output
(ospod.rtl.CKD_DIV_PS, 100 ps, the estimate above) plus the case's shift; every sample of tx_nib and dbi_nib (the
DRAM's take, the bit-stream captures, the DBI lanes, the nibble reads) is taken 10 ps after a CKD edge. The DRAM's
model places each bit from the CKD edge that launched it, less the case's shift (the shift moves CKD at the FIFO's
read side while the bits keep the place that the DQ's clock path gives them, so a lost, repeated or reordered
nibble shows as wrong bits at the DRAM). Write training's twin counts the FIFO: ospod.rtl.tx_fifo_ps (2.5 T + phi -
theta at the start, a whole count of clk300 periods: 1, 2 or 3) in wt_offset, from CKD's phase at the edge where the
FIFO's synchroniser took its last release (tb_byte's ckd_theta_s); WT_CWL_CLOCKS rose from 16 to 22 (the FIFO's
three clk300 periods at the most), so that training still only adds clocks. The new case txfifo at each corner's
model: after mission, eight shifts of CKD evenly over one clk300 period (-1667 to +1250 ps), each with a leveling run
(the FIFO's restart) and write training, checked against the twin (check_wt) and by a write of two distinct words a
DQ, which the DRAM must store in order from the edge it expects; then, with no restart, CKD drifted by +T/2, -T and
+T/2 (16 word clocks a burst, eight write bursts under the drift and one after it), every word stored in order.


**What was run** (by hand on 2026-12-22, branch wfifo; the figures come from these runs).
- `make lint` (Verilator -Wall, 14 files): clean.
- The logic bench at each corner (`make logic CORNER=tt`, then `python -m ospod.rtl bench --corner slow` and
  `--corner fast`, each on two cores under taskset beside the flow, timed by /usr/bin/time): 0 failures at every
  corner; 785 / 566 / 689 checks in 71 / 57 / 60 cases at tt / slow / fast; the listed misses as before (2 / 4 / 0:
  the ZQ offset cases' zq_offset_within_one_code); 6.5 / 5.0 / 6.1 minutes of wall time, 755 / 550 / 614 CPU-s (the
  case txfifo alone at tt, run by itself before: 79 s of wall time, 82 CPU-s; the bench's earlier figure of about 9
  CPU-minutes at tt was taken on three cores with the machine less loaded, so the two are not compared here). The
  three runs were made before changes of comments only in rtl/ospod_tx_fifo.sv's header (the tt run before its
  idle paragraph's, all three before its drift margins' figures were corrected), on the same logic; the tt and slow
  runs' bench set CKD's shift at each case's start from a case key that no
  case sets (0), which the bench now sets to 0 plainly (the same value). The tt bench again on the RTL and bench as committed
  (after the flow's last build, alone on two cores): 0 failures, 785 checks, 71 cases, the same 2 listed misses,
  5.8 minutes, 663 CPU-s. In the case txfifo the FIFO started at CKD phases (tb_byte's ckd_theta_s) of 785 to 3687
  ps at tt, 485 to 3402 at slow and 406 to 3323 at fast, eight a corner 417 ps apart (a whole clk300 period each);
  write training found the twin's offset at every one (the FIFO's part 3 clk300 periods below a phase of 1667 ps, 2
  above it, as ospod.rtl.tx_fifo_ps gives), every write's two words a DQ were stored in order, and every word of the
  nine bursts of the drift (8 while CKD moved by +1667, -3334 and +1667 ps with no restart, one after) was stored in
  order at each corner. Every case of the bench before the FIFO (write leveling at its skews, write training and
  centring, DBI, idle, the regs case's bit order) passes with the nibbles taken on CKD.
- tests/test_tx_fifo.py: the txfifo case shortened (one phase, one burst a half period) on model_synthetic, clean
  (every check passes) and on a copy of rtl/ with tests/faults/tx_fifo_bypassed.patch (the nibbles straight from
  the slip, past the FIFO): the drift's words and write training's twin both fail there.
- The flow (`make flow FLOW_THREADS=3`, built three times as the RTL's comments changed, the last on the RTL as
  committed: 14.4 minutes and 33 CPU-minutes, beside the logic benches) and its judge (`python -m ospod.flow judge`,
  the same figures on each of the three builds): routed, 0 routing violations, 0 max-slew and 0 max-capacitance violations, five
  clocks, 21,039 cells and 372,799 um^2; worst setup slack +0.130 ns at slow and +0.832 ns at fast (the read FIFO's
  crossing, as before), worst hold slack +0.186 ns at slow and +0.041 ns at fast. A query of the same routed build on
  the judge's parasitics (OpenSTA, by hand, not part of the judge): the write FIFO's crossing from an entry to the
  output register takes 0.70 ns of its 1.3 ns at slow (0.380 ns of slack with the register's setup) and leaves 0.947
  ns at fast; the nibble ports' output budget on ckd holds with +1.784 / +2.047 ns (setup) and +0.314 / +0.102 ns
  (hold) at slow / fast; the restart's release to the synchroniser's resets is unconstrained (false), and nothing
  else launched on clk300's falling edge reaches ckd.
- `make test` (pytest, the worktree): 1017 passed in 8.6 minutes (533 CPU-s), beside the flow.

**What stands instead of the pending row.** The crossing has a scheme, built, simulated at RTL and timed by the flow
at both corners; the row write-nibble-crossing is removed from signoff/pending. What the figures above assume and
no run shows: b (the release's clock to output and the synchroniser's setup) is an estimate; the ser4s' nibble
registers are taken to be on the same balanced CKD tree as the FIFO's output register (the output budget counts
from ckd's mean arrival, as the read side's des2s from their divider's), and the write delay lines' clock buffers
that would make that tree are not built (README); the FIFO has not run on transistors (the lane's write deck in its
leveling variant presents the nibbles as the FIFO's output register would, from the DQ's delayed clock); the
logic bench's CKD is the model's line and an estimated divider delay, the shift cases a bench parameter.

**Then run whole** (merged with the logic bench's stop at its first failing case): run CI T2 66b85ce and run CI
66b85ce (the whole `.ci/run` on a clean clone, two and eight cores): every configuration SIGNOFF PASS; the logic
bench 0 failures and 785 / 566 / 689 checks at tt / slow / fast, the flow routed with 0 violations, setup slack
+0.130 ns (slow) and hold slack +0.041 ns (fast), the same figures as the runs by hand above.

**Not run.** The half-rate logic bench (`make logic-half`); the wr-nibble and lane-wl transistor benches again
(nothing in them changed).
