# ospod registers

The register block of the byte's logic (ospod_regs, inside ospod_byte). A simple bus on the word clock
(clk75, 75 MHz): `reg_addr[5:0]`, `reg_wdata[15:0]`, `reg_we`, `reg_rdata[15:0]`. A write takes `reg_wdata`
at the clock edge with `reg_we = 1`; `reg_rdata` shows, after each clock edge, the register that `reg_addr`
named at that edge (one clock of read latency). Writes to
read-only and reserved addresses are ignored; reserved addresses read 0. Registers are 16 bits; unused bits
read 0. Reset values apply after `rst_n`. RW = read and write, RO = read only, W1P = write 1 for a
one-cycle pulse (reads 0).

Every code that goes to the analog (PDCAL, PUCAL, VREF, DLY) is the one the logic found, unless its
override enable is set: the override value then goes to the analog port, and the found value stays
readable. The driver's codes (PDCAL, PUCAL) change only on a quiet bus: a new pair (a calibration's, or
OVR_ZQ's) is applied at the first clock where every leg enable and the strobe driver are off, and every
enable is then held off for the clock after, so that every leg enable is off in the cycle before and the
cycle after the change (the pre-driver holds every leg gate off across it); until then ZQ_STATUS.PENDING
is set and ZQ_CODES shows the codes still applied. DLY is `DLY_BITS` wide: the strobe delay line's code width, which the logic takes as a parameter
and its bench reads from the `.subckt dqs_dly` line of the circuit at each run (fields below allow 8).

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | ID | RO | 15:0 | 0x0D05 | block identifier |
| 0x01 | CTRL | RW / W1P | 0 START (W1P) | 0 | restart the sequence: RESET, ZQ, write leveling, gate and read training, framing, write training, framing again, mission |
| | | | 1 AUTO | 1 | run the sequence after reset without START |
| | | | 2 ZQ_SHORT (W1P) | 0 | one short ZQ calibration: each order's code (ZQ_CHOP) steps by at most one within 0..15, where the comparator's answer changes between two adjacent codes (an end of the range standing for a crossing at or beyond it); one answer at every try of an order's window, or a side's code between its two orders at 0 or 15, fails it, nothing loaded (one order at an end while the other is not fails nothing); taken in any state, and refused (flagged, nothing loaded) without a successful long calibration since the last failure, START or reset |
| | | | 3 TX_PRBS | 0 | write data = PRBS7 (x^7 + x^6 + 1, seed 0x7F, the same on all DQ) instead of the user's words |
| | | | 4 WRITE | 0 | mission direction: 1 = write (driver on, legs LEGS.WR both sides, until two clocks after it ends), 0 = read |
| | | | 5 RD_EN | 1 | in a mission read, the strobe gate (dqs_rx EN) is open, and with it the read termination (LEGS.ODT); RD_EN 0 and WRITE 0: the bus is quiet, every leg off |
| | | | 6 WR_DBI | 0 | write data-bus inversion: in a mission write, each beat whose eight DQ bits hold more than four 0s goes out inverted with DBI_n (the ninth lane, dbi_nib) low; at most four of the nine pins are low in a beat |
| | | | 7 RD_DBI | 0 | read data-bus inversion: in mission, every beat whose DBI_n bit (the ninth read lane, rx_dbi) is 0 is inverted back in all eight DQ words (rx_word, and the error monitor's checkers); set it only while the DRAM's own read DBI is on. Training and framing read with the DRAM's read DBI off and are not changed by it |
| | | | 8 WRLVL (W1P) | 0 | write leveling again, taken in mission only (the power-up sequence levels after ZQ by itself): mission low, the run (WL_STATUS.BUSY), the strobe gate closed 16 clocks, then, if it succeeded, write training (WT_STATUS.BUSY), then mission as after an idle exit. Issue it between bursts (WRITE 0). A failure of either is flagged in WL_STATUS or WT_STATUS and the setting it had stays in force, in mission |
| 0x02 | STATUS | RO | 0 ZQ_DONE, 1 ZQ_FAIL, 2 ZQ_TIMEOUT, 3 ZQ_PD_FAIL, 4 ZQ_PU_FAIL | 0 | ZQ calibration ended; failed (a side's code between its two SWAP orders at 0 or 15, both orders at one end as an open or shorted ZQ gives; a long calibration's two orders more than 8 codes apart; a short calibration saw one answer at every try of an order's window; a short calibration was refused; or a time-out: ZQ_STATUS tells which); time-out; which side failed. One order at 0 or 15 while the other is not is no failure: it is kept, and the code between taken as usual |
| | | | 5 TRAIN_DONE, 6 TRAIN_FAIL, 7 TRAIN_TIMEOUT | 0 | training ended; failed (no passing code in a sweep, or time-out); time-out |
| | | | 8 CLIPPED_DLY, 9 CLIPPED_VREF | 0 | the chosen window of the last delay sweep / of the Vref sweep touches an end of its range |
| | | | 10 FRAMED | 0 | every DQ has found the word start |
| | | | 11 MISSION, 12 FRAME_FAIL | 0 | in mission; framing not found within 1024 cycles |
| | | | 15:13 STATE | 0 | ospod_ctrl: 0 RESET, 1 ZQ, 2 TRAIN, 3 FRAME, 4 MISSION, 5 IDLE (also while an exit waits), 6 PZQ (a periodic short calibration, in mission), 7 FAIL |
| 0x03 | ZQ_CODES | RO | 3:0 PD found, 7:4 PU found, 11:8 PD to the analog, 15:12 PU to the analog | 7, 7, 7, 7 | calibrated codes (loaded only when both sides succeed: each side's code between its two SWAP orders' codes, ZQ_CHOP) and the codes applied to the driver (found or override, changed only on a quiet bus) |
| 0x04 | TRAIN_CODES | RO | 5:0 VREF found, 15:8 DLY found | 33, 2^(DLY_BITS-1) | trained codes (back to VREF_INIT / DLY_INIT when training fails) |
| 0x05 | IN_FORCE | RO | 5:0 VREF, 15:8 DLY | | the codes on the analog ports (after override) |
| 0x06 | WIN_DLY | RO | 7:0 low, 15:8 high | 0 | the run the last delay sweep's centre was taken from (codes): its passing window, or, with DLYCAL.CENTRED_FAIL, its whole failing run (the data's crossing between two eyes) |
| 0x07 | WIN_VREF | RO | 5:0 low, 13:8 high | 0 | the Vref sweep's chosen window |
| 0x08 | D1 | RO | 7:0 | 0 | the first delay sweep's centre (the delay of the Vref sweep) |
| 0x09 | OVR_ZQ | RW | 3:0 PD value, 4 PD enable, 11:8 PU value, 12 PU enable | 7, 0, 7, 0 | driver code overrides (applied on a quiet bus, as a calibration's codes) |
| 0x0A | OVR_VREF | RW | 5:0 value, 15 enable | 33, 0 | Vref code override |
| 0x0B | OVR_DLY | RW | 7:0 value, 15 enable | 0, 0 | strobe delay code override |
| 0x0C | LEGS | RW | 6:0 WR, 14:8 ODT | 0x3F, 0x0F | leg enables: write drive (six legs = 40 ohm, pull-up and pull-down); read termination (four pull-up legs = 60 ohm), on only while the strobe gate is open (read training, framing, mission reads); otherwise every leg is off and the pins float on the DRAM's own termination (no current in the controller's legs) |
| 0x0D | ZQ_TMO | RW | 15:0 | 4096 | ZQ time-out, clk75 cycles (0 fires at once) |
| 0x0E | ZQ_SETTLE | RW | 7:0 | 16 | cycles from a replica code change to the comparator's clock (0 is taken as 1) |
| 0x0F | TRAIN_TMO | RW | 15:0 | 1024 | training time-out, in units of 256 clk75 cycles |
| 0x10 | TRAIN_BITS | RW | 15:0 | 512 | bits per DQ that a training point must pass error-free (taken in 16-bit words, at least one) |
| 0x11 | VREF_INIT | RW | 5:0 | 33 | Vref code of the first delay sweep and after a failed training (33 = 0.84 V = 0.70 VDDQ at tt) |
| 0x12 | DLY_INIT | RW | 7:0 | 2^(DLY_BITS-1) | delay code before training and after a failed one |
| 0x13 | TRAIN_SETTLE | RW | 7:0 | 16 | cycles from a code change to the checkers' start (four times that at each sweep's first point, which follows a jump of the swept code: the Vref DAC settles to half a step 16 ns after a one-code step and up to 361 ns after a jump), and in the delay-line calibration to its first sample of the phase detector (at least 4 there: the synchronisers' two cycles and margin) |
| 0x14 | ALIGN_LO | RO | 4 bits a DQ, DQ0 in 3:0 .. DQ3 | 0 | alignment select found per DQ (ospod_rx_gearbox: bit 0 rise order, 1 fall order, 3:2 pairing) |
| 0x15 | ALIGN_HI | RO | DQ4 .. DQ7 | 0 | |
| 0x16 | FRAME_LO | RO | 4 bits a DQ, DQ0 .. DQ3 | 0 | word-start bit offset found per DQ |
| 0x17 | FRAME_HI | RO | DQ4 .. DQ7 | 0 | |
| 0x18 | LOCK | RO | 7:0 checker lock per DQ, 15:8 framed per DQ | 0 | |
| 0x19 | DLYCAL | RO | 7:0 H | 0 | the delay-line calibration's half UI in delay codes, H4 / 4 rounded to the nearest code, (H4 + 2) / 4 rounded down, where H4 = round(4 S / n) is four times the mean of the n quarter-period distances found (S their sum) (0 when DLYCAL_FAIL) |
| | | | 8 DLYCAL_DONE | 0 | the calibration (before the sweeps of a training) has ended |
| | | | 9 DLYCAL_FAIL | 0 | it found no quarter-period distance (a phase detector that does not change, or no pair of changes that fits): training centres by the window rule alone |
| | | | 10 CENTRED_FAIL | 0 | the last delay sweep had no passing run inside its range and was centred by its whole failing run: its centre plus or minus H (WIN_DLY holds that run) |
| | | | 15:12 PD_CHANGES | 0 | changes of the phase detector's bits seen over the calibration, bounces left out (saturating at 15) |
| 0x1A | DLYCAL_H2 | RO | 7:0 | 0 | H2, twice the half UI in codes: H4 / 2 rounded to the nearest code, (H4 + 1) / 2 rounded down. The centring adds H4 / 4 to the failing run's centre (or takes it off) and rounds once, a tie to the even code; H4 itself is in no register (ospod_train's h4) |
| 0x1B | ZQ_STATUS | RO | 0 PENDING | 0 | a new driver code (calibration or OVR_ZQ) waits for a quiet bus (ZQ_CODES shows the codes still applied). The ZQ calibration's status beyond STATUS's five ZQ bits is here: STATUS's 16 bits are all taken |
| | | | 1 LONG_OK | 0 | a long calibration succeeded since the last failed calibration, START or reset: a short one may run |
| | | | 2 SHORT | 0 | the last calibration was a short one (ZQ_SHORT or periodic) |
| | | | 3 REFUSED | 0 | the last short calibration was refused (LONG_OK clear): no comparator clock, nothing loaded |
| | | | 4 FLAT | 0 | the last short calibration saw one answer at every try of an order's window, with the crossing beyond it (an open or shorted ZQ, or a drift of two codes): failed, nothing loaded |
| | | | 5 AT_END | 0 | the last calibration, long or short, failed on a side whose code between its two orders is 0 or 15 (both orders at one end: an open or shorted ZQ; or orders at 14 and 15): nothing loaded. Before the side's rule (design note "zq: the chopped search") it meant a short calibration that would have moved an order to 0 or 15, which is now allowed |
| | | | 6 BUSY | 0 | a calibration runs (the replica's enable, zq_en) |
| | | | 7 APART | 0 | the last long calibration failed on a side whose two orders' codes lie more than 8 codes apart, which no offset of the comparator explains (design note "zq: the chopped search"): nothing loaded |
| 0x1C | ZQ_CHOP | RO | 3:0 PD swap 0, 7:4 PD swap 1, 11:8 PU swap 0, 15:12 PU swap 1 | 7, 7, 7, 7 | each side's code in each SWAP order (the chopped search's two orders; the side's code is (a + b + 1) >> 1), loaded with ZQ_CODES on success; a short calibration steps each from here |
| 0x20 .. 0x27 | ERR0 .. ERR7 | RO | 15:0 | 0 | PRBS7 checker error count of DQ0 .. DQ7 (saturating; cleared at each training point and once in mission) |
| 0x28 | IDLE | RW | 0 REQ | 0 | idle request (ORed with the byte's idle_req pin, registered): from mission, idle keeps every code, the alignment and framing; every leg is off (the pins float on the DRAM's own termination), the strobe gate, the Vref DAC (vref_en) and the ZQ branch (zq_en) are off. Cleared: vref_en high one clock later, mission EXIT_WAIT + 2 clocks after the clock edge that took the request's fall |
| | | | 13:8 EXIT_WAIT | 16 | clocks from vref_en's rise to mission on an exit (16 = 213 ns: the Vref DAC's wake-up into the eye's error-free band takes at most 5 clocks over the corners, to within half a step 17-27: the model bench's idle figures) |
| 0x29 | ZQ_INTERVAL | RW | 15:0 | 256 | periodic short ZQ calibration every ZQ_INTERVAL x 1024 clocks of mission (256: 3.5 ms); 0 = off. The count holds in idle and in a calibration, and restarts with START |
| 0x2A | GATE | RW | 7:0 POS | 0 | the strobe gate's position: coarse 7:3 (dqs_gate rises coarse + 2 clk300 cycles after rd_req), fine 2:0 (gate_ph: the retimer's quarter phase of 600 MHz, 417 ps steps). Reads the position in force (the sweep's while gate training runs, else the override while OVR is set, else the trained one: the first rising edge's position less three, three fine steps before it); a write sets the override value (ospod_gate) |
| | | | 11:8 READS | 8 | short reads (one word each) at each position of the sweep (0 is taken as 1) |
| | | | 15 OVR | 0 | override enable: the position in force is POS as written; set at the start of gate training, no sweep runs (done at once) |
| 0x2B | GATE_LIMITS | RW | 7:0 START, 15:8 END | 0, 255 | the sweep's first and last positions; a read every 16 clocks, so the DRAM's round trip plus a word must stay under 213 ns |
| 0x2C | GATE_STATUS | RO | 0 DONE | 0 | gate training (at the start of TRAIN, before read training) has ended |
| | | | 1 FAIL | 0 | no strobe edge in the range (no position whose every read sampled 1 at most one mixed position after three whose every read sampled 0: a strobe that never comes, a stuck sampler): the sequence goes to FAIL, nothing is trained further, the trained position is 0 |
| | | | 7:2 COARSE_SWEPT | 0 | the coarse steps the sweep visited (1 to 32; 0 when the override skipped it) |
| | | | 15:8 EDGE | 0 | the first rising edge's position (0 on failure) |
| 0x2E | WL | RW | 7:0 FINE, 9:8 PH, 13:10 SLIP | 0, 0, 0 | write leveling's setting: reads the one in force (the one trained, WT_FOUND, or the override); a write sets the override's value. FINE: the write delay line's code (wl_dly; DLY_BITS wide), PH: the quarter phase (wl_ph: the write ser4s on CK0 / CK90 / CK180 / CK270, the strobe's a quarter later), SLIP: whole UIs by which every write lane and the strobe's pattern are delayed (0..15: leveling's coarse part and write training's whole clocks). Applied only with no write burst and no write strobe on the bus, the write legs and the strobe driver held off in the clock after (the read termination untouched) |
| | | | 15 OVR_EN | 0 | the override in force (outside a run: a run measures its own points, and the override is in force again after it) |
| 0x2F | WL_STATUS | RO | 0 DONE, 1 FAIL, 2 BUSY | 0 | the last run ended; failed (one of the flags below); a run is on (ospod_ctrl's write-leveling sub-state: STATUS.STATE reads 2 at power-up, 4 from CTRL.WRLVL, with STATUS.MISSION low) |
| | | | 3 STUCK0, 4 STUCK1 | 0 | the coarse sweep's points all read 0 (the DRAM's CK absent, its feedback stuck low) / all read 1 (the DRAM not in write leveling: its DQ at the termination's high level) |
| | | | 5 NO_TURN | 0 | both values seen but no 0 -> 1 turn in the coarse sweep, or none in the fine sweep by the last code |
| | | | 6 NOISY | 0 | more than four points with more than two of their 16 samples against their majority (a real edge makes two or three): a feedback that is noise; the setting found stays the last one |
| | | | 15:8 POINTS | 0 | points the last run measured (coarse and fine, saturating at 255) |
| 0x30 | WL_FOUND | RO | 7:0 FINE, 9:8 PH, 13:10 SLIP | 0, 0, 0 | the last successful run's setting (the 0 -> 1 position: the coarse position SLIP x 2 + PH and the fine code of the first of three points reading 1); kept by a failed run. Modulo one clock: write training adds the whole clocks (WT_FOUND) |
| 0x31 | WT_STATUS | RO | 0 DONE, 1 FAIL, 2 BUSY | 0 | write training (ospod_wrtrain: after the first framing at power-up, STATUS.STATE 3; after a successful leveling run from CTRL.WRLVL, STATE 4 with MISSION low): the last run ended; failed (a flag below: at power-up the sequence stops in FAIL; from CTRL.WRLVL the setting in force is kept); a run is on |
| | | | 3 NO_LAT | 0 | no read latency measured (no first word within 62 clocks of the framing hunt's read): nothing written |
| | | | 4 NO_MATCH | 0 | the readback matches no whole-clock offset (DQ0's 32 bits not ones then zeros with an even count of ones from 2 to 30, or a DQ's bits not DQ0's), or the second pass, at the new setting, did not read back at offset 0 |
| | | | 5 RANGE | 0 | the offset found would put SLIP outside 0..15 (a skew whose whole clocks the slip cannot hold) |
| | | | 15:8 OFFSET | 0 | the first pass's offset in UI (two's complement, even: 2 UI a clock), the DRAM's expected edge less the write's first bit; 0 before a match |
| 0x32 | WT_FOUND | RO | 7:0 FINE, 9:8 PH, 13:10 SLIP | 0, 0, 0 | the trained setting: WL_FOUND with OFFSET added to SLIP, in force outside a run unless WL's override is on; kept by a failed run |
| 0x33 | WT_LAT | RO | 5:0 LAT, 8 LAT_OK | 0, 0 | the read latency that write training takes its readback at: clocks from the first clock edge that sees rd_req high to the first that sees DQ0's first word of the framing hunt's burst (measured at each hunt); LAT_OK: measured |
| 0x34 | WC | RW | 6:0 OFFSET | 0 | write centring's offset of the DQ's write delay line from the strobe's, in codes (two's complement): reads the offset in force (the one trained, or the override); a write sets the override's value. The two lines' codes (WC_CODES, the ports wl_dq_dly and wl_dly) are made from it and WL's FINE: s = FINE + OFFSET, the DQ line at s clipped to 0 .. 2^DLY_BITS - 1, the strobe line at FINE raised by what s lies below 0 and lowered by what it lies above the top code, so that the lines differ by OFFSET. Applied with WL's setting, only with the write path quiet |
| | | | 15 OVR_EN | 0 | the override in force (outside a run: a run sweeps its own offsets, and the override is in force again after it) |
| 0x35 | WC_STATUS | RO | 0 DONE, 1 FAIL, 2 BUSY | 0 | write centring (ospod_wrtrain's third phase, after write training's two passes in the same run: at power-up and after CTRL.WRLVL): it ended in this run (0 when the run failed before it); it failed (a flag below: WT_STATUS.FAIL is set too, at power-up the sequence stops in FAIL, from CTRL.WRLVL the setting and the offset in force are kept); its sweep is on |
| | | | 3 NONE, 4 EDGE, 5 NARROW | 0 | no offset of the sweep (-40 .. +39) read its burst back right; the window (the widest run of passing offsets) holds -40 or +39 but not both (its edge may lie beyond the span); the window is narrower than 16 codes |
| | | | 6 WIDE | 0 | no failure: the window was the whole span (an eye wider than 80 codes, as in the half-speed mode), the offset its centre, 0 |
| | | | 14:8 FOUND | 0 | the offset trained: the window's centre, (LO + HI) / 2 rounded toward zero (two's complement); kept by a failed run |
| 0x36 | WC_WIN | RO | 6:0 LO, 14:8 HI | 0, 0 | the last centring's window (offsets, two's complement) |
| 0x37 | WC_CODES | RO | 7:0 DQ, 15:8 DQS | 0, 0 | the two write delay lines' codes on the ports: wl_dq_dly (the DQ ser4s' line) and wl_dly (the strobe's line) |
| 0x1D .. 0x1F, 0x2D, 0x38 .. 0x3F | | reserved | | 0 | |

The logic bench (`python -m ospod.rtl bench`, case `regs`) reads every RW register's reset value (and
DLYCAL's, DLYCAL_H2's and ZQ_CHOP's before they are loaded), writes and reads back the settings, writes the
read-only registers' complements (DLYCAL, DLYCAL_H2, ZQ_STATUS and ZQ_CHOP among them) and reads them
unchanged, and checks that each override reaches its analog port (the driver's codes only once the read gate
closes: while reading, ZQ_STATUS.PENDING and the ports unchanged) and that clearing it brings the found code
back, and that every leg is off in mission with neither a read nor a write. The training's
calibration and centring rules are those of ospod_train's header (rtl/ospod_train.sv) and of the design note
"Training: half a UI in delay codes from the quarter clock phases".

Write leveling (rtl/ospod_wrlvl.sv; design note "Write leveling") is checked by the logic bench's cases `wrlvl` (at
every corner: CTRL.WRLVL at skews across the fly-by range, the setting's strobe edge against the DRAM's CK, the
registers and ports, the slip's effect on a write's DQ, the writes decided right and reads after it; the override;
the flagged failures STUCK0, STUCK1 and NOISY with the setting kept; 2.2 clocks, levelled modulo one clock and
trained) and `wl_stuck` (a failure at power-up stops the sequence in FAIL), and the power-up run in every full case.
Write training (WT_STATUS, WT_FOUND, WT_LAT; rtl/ospod_wrtrain.sv; design note "Write training") is checked in the
same case at each skew (the offset the Python twin's, ospod.rtl.wt_offset, WT_FOUND in force, a user's write stored by
the DRAM from the edge it expects on every DQ), with NO_MATCH (a DRAM that takes no write) and RANGE (7 clocks of
skew) flagged with the setting kept, by `wt_beyond` (RANGE at power-up: FAIL) and in every full case's power-up run.
Write centring (WC, WC_STATUS, WC_WIN, WC_CODES; rtl/ospod_wrtrain.sv; design note "Write leveling: the two write
delay lines under mismatch", section "Repaired") is checked in every full case's power-up run and at each skew of
`wrlvl` (no mismatch: the window and offset the Python twin's, ospod.rtl.wc_reference, and the codes on the ports),
and by the case `wrcentre` of every model (mismatches of +90 and -90 ps between the lines: centred, the twin's window
and offset, a user's write stored right; EDGE and NARROW flagged with the offset kept; the override on the ports),
and by `wc_narrow` (a 200 ps write eye at power-up: NARROW, the sequence in FAIL).

Idle and the periodic calibration are checked by the logic bench's cases `idle` (entry by the register and by
the pin, the enables and the driver in idle: every leg off, every code and register kept over 2000 clocks, the
exit's timing, the new burst's words error-free after it, a request again while exiting) and `pzq` (ZQ_INTERVAL
= 1 with the replica's and the legs' resistance driven through an 8 % drift and back while the bus carries read
and write bursts: each calibration moves each order's code and each side's code by at most one, keeps them
inside 1..14 and within one code of a long search on the drifted replica; each new code is applied in a gap
between bursts; every read burst's words and every write burst error-free on the model at the codes in force).
The ZQ failure paths (ZQ_STATUS) are checked by the cases `open_zq` and `short_zq` of every model (the open
resistor in mission at the end of each model's full case, AT_END at reset), by the offset cases (`offset_+5sigma`
and `offset_-5sigma`: an order kept at 15 at the slow corner, at 0 at the fast one, with success and a ZQ_SHORT
from there; `offset_+20sigma`: APART) and by
ospod_zq_cal's unit bench (design note "zq: the failure paths of the short and periodic calibrations"); in
every case the bench checks that the driver's codes never change with a leg enable on in the cycle before or
after.

Gate training (GATE, GATE_LIMITS, GATE_STATUS; rtl/ospod_gate.sv and the design note "Gate training: the strobe
gate placed in the preamble") is checked by the logic bench in every full case (the edge and position equal the
Python twin's, ospod.rtl.gate_expected, at the case's round trip; every opening after it inside the preamble, every
close between the burst's last rising edge and the postamble's end, no undriven edge through the gate, the read
FIFO's D inside its window), by the cases `gate_board_min`, `gate_board_max` and `gate_coarse_step` of each corner's
model (the last with ten mission bursts: every word in order, the alignment select the same), at tt by `gate_mixed`
(a mixed position at the edge) and `gate_override` (GATE.OVR set before training: no sweep, COARSE_SWEPT 0), by
`gate_no_strobe` and `gate_stuck_sampler` (FAIL, GATE_STATUS.FAIL, nothing trained further), and in the case `regs`
(reset values, GATE_LIMITS written and read back, GATE_STATUS read-only, GATE's override on gate_ph).
