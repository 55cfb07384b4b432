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
readable. DLY is `DLY_BITS` wide: the strobe delay line's code width, which the logic takes as a parameter
and its bench reads from the `.subckt dqs_dly` line of the circuit at each run (fields below allow 8).

| addr | name | access | bits | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | ID | RO | 15:0 | 0x0D05 | block identifier |
| 0x01 | CTRL | RW / W1P | 0 START (W1P) | 0 | restart the sequence: RESET, ZQ, training, framing, mission |
| | | | 1 AUTO | 1 | run the sequence after reset without START |
| | | | 2 ZQ_SHORT (W1P) | 0 | one short ZQ calibration (each code steps by at most one) |
| | | | 3 TX_PRBS | 0 | write data = PRBS7 (x^7 + x^6 + 1, seed 0x7F, the same on all DQ) instead of the user's words |
| | | | 4 WRITE | 0 | mission direction: 1 = write (driver on, legs LEGS.WR both sides), 0 = read (ODT) |
| | | | 5 RD_EN | 1 | in a mission read, the strobe gate (dqs_rx EN) is open |
| | | | 6 WR_DBI | 0 | write data-bus inversion: in a mission write, each beat whose eight DQ bits hold more than four 0s goes out inverted with DBI_n (the ninth lane, dbi_nib) low; at most four of the nine pins are low in a beat. Read DBI is not built |
| 0x02 | STATUS | RO | 0 ZQ_DONE, 1 ZQ_FAIL, 2 ZQ_TIMEOUT, 3 ZQ_PD_FAIL, 4 ZQ_PU_FAIL | 0 | ZQ calibration ended; failed (saturated search or time-out); time-out; which side saturated |
| | | | 5 TRAIN_DONE, 6 TRAIN_FAIL, 7 TRAIN_TIMEOUT | 0 | training ended; failed (no passing code in a sweep, or time-out); time-out |
| | | | 8 CLIPPED_DLY, 9 CLIPPED_VREF | 0 | the chosen window of the last delay sweep / of the Vref sweep touches an end of its range |
| | | | 10 FRAMED | 0 | every DQ has found the word start |
| | | | 11 MISSION, 12 FRAME_FAIL | 0 | in mission; framing not found within 1024 cycles |
| | | | 15:13 STATE | 0 | ospod_ctrl: 0 RESET, 1 ZQ, 2 TRAIN, 3 FRAME, 4 MISSION, 5 IDLE (also while an exit waits), 6 PZQ (a periodic short calibration, in mission), 7 FAIL |
| 0x03 | ZQ_CODES | RO | 3:0 PD found, 7:4 PU found, 11:8 PD to the analog, 15:12 PU to the analog | 7, 7, 7, 7 | calibrated codes (loaded only when both sides succeed) and the codes in force |
| 0x04 | TRAIN_CODES | RO | 5:0 VREF found, 15:8 DLY found | 33, 2^(DLY_BITS-1) | trained codes (back to VREF_INIT / DLY_INIT when training fails) |
| 0x05 | IN_FORCE | RO | 5:0 VREF, 15:8 DLY | | the codes on the analog ports (after override) |
| 0x06 | WIN_DLY | RO | 7:0 low, 15:8 high | 0 | the run the last delay sweep's centre was taken from (codes): its passing window, or, with DLYCAL.CENTRED_FAIL, its whole failing run (the data's crossing between two eyes) |
| 0x07 | WIN_VREF | RO | 5:0 low, 13:8 high | 0 | the Vref sweep's chosen window |
| 0x08 | D1 | RO | 7:0 | 0 | the first delay sweep's centre (the delay of the Vref sweep) |
| 0x09 | OVR_ZQ | RW | 3:0 PD value, 4 PD enable, 11:8 PU value, 12 PU enable | 7, 0, 7, 0 | driver code overrides |
| 0x0A | OVR_VREF | RW | 5:0 value, 15 enable | 33, 0 | Vref code override |
| 0x0B | OVR_DLY | RW | 7:0 value, 15 enable | 0, 0 | strobe delay code override |
| 0x0C | LEGS | RW | 6:0 WR, 14:8 ODT | 0x3F, 0x0F | leg enables: write drive (six legs = 40 ohm, pull-up and pull-down); read termination (four pull-up legs = 60 ohm) |
| 0x0D | ZQ_TMO | RW | 15:0 | 4096 | ZQ time-out, clk75 cycles (0 fires at once) |
| 0x0E | ZQ_SETTLE | RW | 7:0 | 16 | cycles from a replica code change to the comparator's clock (0 is taken as 1) |
| 0x0F | TRAIN_TMO | RW | 15:0 | 1024 | training time-out, in units of 256 clk75 cycles |
| 0x10 | TRAIN_BITS | RW | 15:0 | 512 | bits per DQ that a training point must pass error-free (taken in 16-bit words, at least one) |
| 0x11 | VREF_INIT | RW | 5:0 | 33 | Vref code of the first delay sweep and after a failed training (33 = 0.84 V = 0.70 VDDQ at tt) |
| 0x12 | DLY_INIT | RW | 7:0 | 2^(DLY_BITS-1) | delay code before training and after a failed one |
| 0x13 | TRAIN_SETTLE | RW | 7:0 | 16 | cycles from a code change to the checkers' start, and in the delay-line calibration to its first sample of the phase detector (at least 4 there: the synchronisers' two cycles and margin) |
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
| 0x20 .. 0x27 | ERR0 .. ERR7 | RO | 15:0 | 0 | PRBS7 checker error count of DQ0 .. DQ7 (saturating; cleared at each training point and once in mission) |
| 0x28 | IDLE | RW | 0 REQ | 0 | idle request (ORed with the byte's idle_req pin, registered): from mission, idle keeps every code, the alignment and framing; the driver is a read termination (LEGS.ODT), the strobe gate, the Vref DAC (vref_en) and the ZQ branch (zq_en) are off. Cleared: vref_en high one clock later, mission EXIT_WAIT + 2 clocks after the clock edge that took the request's fall |
| | | | 13:8 EXIT_WAIT | 16 | clocks from vref_en's rise to mission on an exit (16 = 213 ns: the Vref DAC's wake-up into the eye's error-free band takes at most 5 clocks over the corners, to within half a step 17-27: the model bench's idle figures) |
| 0x29 | ZQ_INTERVAL | RW | 15:0 | 256 | periodic short ZQ calibration every ZQ_INTERVAL x 1024 clocks of mission (256: 3.5 ms); 0 = off. The count holds in idle and in a calibration, and restarts with START |
| 0x1B .. 0x1F, 0x2A .. 0x3F | | reserved | | 0 | |

The logic bench (`python -m ospod.rtl bench`, case `regs`) reads every RW register's reset value (and
DLYCAL's and DLYCAL_H2's, 0 before a training), writes and reads back the settings, writes the read-only
registers' complements (DLYCAL and DLYCAL_H2 among them) and reads them unchanged, and checks that each
override reaches its analog port and that clearing it brings the found code back. The training's
calibration and centring rules are those of ospod_train's header (rtl/ospod_train.sv) and of the design note
"Training: half a UI in delay codes from the quarter clock phases".

Idle and the periodic calibration are checked by the logic bench's cases `idle` (entry by the register and by
the pin, the enables and the driver in idle, every code and register kept over 2000 clocks, the exit's timing,
the new burst's words error-free after it, a request again while exiting) and `pzq` (ZQ_INTERVAL = 1 with the
replica's resistance driven through an 8 % drift and back: each calibration moves a code by at most one, keeps
it inside 1..14 and within one code of a long search on the drifted replica, with no error on the data).
