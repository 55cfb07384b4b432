"""The logic bench's cocotb test: ospod_byte in tb_byte, its analog ports answered by the model.

Run by ospod.rtl (never by cocotb's Makefiles): the cases come from the JSON file $OSPOD_LOGIC_CASES,
the results go to $OSPOD_LOGIC_RESULTS. Every case starts from a reset. A check records its name, whether
it held and what was seen; a wait that runs out counts as a failed check, never as a pass.

In every case but find and zq the bench also checks that the driver's codes (pdcal, pucal) never change with a
leg enable or the strobe driver on in the cycle before or after (tb_byte's count), and the read and write answers
come from the model at the driver's codes and legs on the ports (Model.at_codes). The read decisions follow the
Vref DAC's settling: a new Vref code's decisions take effect only once the code has been held
ospod.rtl.VREF_STEP_SETTLE_S (a one-code step) or VREF_JUMP_SETTLE_S (more), the earlier settled code's until then
(every other answer of the model comes at once).

Kinds of case
  full           reset -> ZQ -> training -> framing -> mission: the ZQ codes and each side's two SWAP orders' codes
                 (ZQ_CHOP) equal the model's chopped search (ospod.rtl.expected_zq), ZQ_STATUS.LONG_OK set, 16
                 comparator clocks; the training's references on the model at the codes in force;
                 the delay-line calibration's H, H2 and H4 (H4 read inside ospod_train: no register holds it)
                 equal the reference rule's (ospod.rtl.dlycal on the phase detector's bits from
                 Model.dlycal_bits at the case's strobe phase, phase_s, default ospod.model.DLYCAL_PHASE_S), and
                 H4 / 4 lies within one code of the line's own half UI where the kept distances were measured
                 (ospod.rtl.half_ui_spans); the trained delay and Vref lie within one code of the reference
                 centres (ospod.rtl.centre: window, failing run + / - H, or clipped), their runs and flags equal
                 the reference's, the trained delay's sampling instants sit within one mean step of the
                 model's eye centre (Model.pda_eye: distances to the two edges equal within two steps), and the
                 trained delay is within one code of the code nearest that eye's centre (ospod.rtl.best_code);
                 the alignment select undoes the case's order, and the mission stream is PRBS7 from the
                 burst's first word, on every DQ, each DQ's first word the DRAM's stagger after DQ0's
                 (mission_dq_in_place: tb_byte starts DQ i's burst stagger x i words later). With pd = "stuck" the phase detector's bits never change (they hold
                 the code-0 value): dlycal_fail is flagged, H reads 0, and training still ends, on the
                 window rule alone (the reference with no H), in mission. A case's "settings" are written to
                 the registers right after reset, while ZQ runs (the phase and stuck cases: TRAIN_SETTLE 8 and
                 TRAIN_BITS 256, for the bench's time; they hold the Vref DAC's settling, and 256 bits hold two periods
                 of PRBS7)
  open_zq        the ZQ resistor open: ZQ fails (pull-down side, AT_END: both orders at 0), flagged; the codes are not
                 loaded; ZQ_SHORT in FAIL is refused. Its second part runs at the end of the model's full case, in mission (the bench's
                 time: no second training): the resistor opens, the periodic calibration fails by the short rule
                 (ospod.rtl.expected_short: flat, or at an end of the range), the next periodic one and a ZQ_SHORT are
                 refused; each flagged, every code (found, in force, ports, orders) unchanged, the sequence in mission
  short_zq       ZQ shorted to VDDQ: the same at reset, both orders at 15 (AT_END); then START with the resistor in
                 place and, once its long calibration has ended (training runs), the short again: a ZQ_SHORT fails
                 (flat: CMP 1 at every try), the next one is refused, codes unchanged
  zq_offset      ZQ alone with the comparator's own offset moved by +3, -3, +5, -5 or +20 sigma (ospod.rtl.offset_moved):
                 the codes, orders and flags (AT_END, APART) equal the model's chopped search and side rule; a
                 success's side codes lie within one code of the offset-free comparator's search on the same target
                 (the pull-up on the pull-down found), and both codes within one code of the offset-free comparator's
                 (a listed miss where the design does not reach, not a failure of the logic: the pull-up inherits
                 the pull-down's code). Where the case is aimed at an order kept at an end (5 sigma:
                 15 at slow, 0 at fast; ospod.rtl.OFFSET_CLIP) the orders show it with success, and a ZQ_SHORT from
                 there steps each order by the short rule (ospod.rtl.expected_short) with no failure; at +20 sigma the
                 orders lie beyond the bound: flagged (ZQ_FAIL, APART), nothing loaded, the sequence in FAIL
  weak_pu        the replica pull-up three times too weak: the pull-up side fails (AT_END), flagged, and neither code is
                 loaded (the driver's two codes are loaded together or not at all)
  closed_eye     the read swing scaled down until no point passes: training fails, flagged, codes back to init
                 (TRAIN_SETTLE 8, TRAIN_BITS 256 written right after reset, for the bench's time)
  zq_timeout     ZQ_TMO small: ZQ times out, flagged, codes not loaded
  train_timeout  TRAIN_TMO small: training times out, flagged
  regs           reset values, write and read back, read-only registers, overrides reaching the analog ports (the
                 driver's only once the bus is quiet: pending while reading), leg enables (every leg off with neither
                 a read nor a write), the write path's bit order (user words and PRBS7), a short ZQ calibration (8
                 comparator clocks, the orders kept) and its step after a one-code drift (ospod.rtl.expected_short)
  idle           after mission (TRAIN_SETTLE 8, TRAIN_BITS 256 for the bench's time, as in pzq and dbi): idle by the
                 register, then by the pin: the analog's enables, every leg and the
                 gate off, every code and the alignment kept on the ports and in the registers over 2000 cycles;
                 the exit's timing (vref_en and mission after ospod.rtl.VREF_EN_CLOCKS and IDLE_READY_CLOCKS
                 edges) and, after it, the new burst's words PRBS7 from its first word on every DQ with no
                 retraining; a request again while exiting goes back to idle
  dbi            mission write with CTRL.WR_DBI on sixteen sets of eight words (four made by hand, twelve random
                 with a fixed seed): the nine lanes (DQ0..DQ7, DBI_n) carry ospod.rtl.dbi_encode's words, no beat has
                 more than four pins low, WR_DBI off sends the words as given with DBI_n high
  rd_dbi         after mission (TRAIN_SETTLE 8, TRAIN_BITS 256 for the bench's time), read bursts whose nine lanes
                 carry words of their own (tb_byte's mission data tables: ospod.rtl.rd_dbi_word_times, 19 random word
                 times from a fixed seed around 5 made by hand, sent through the DRAM's read DBI, ospod.rtl.dbi_lanes),
                 the decisions Model.slicer_bits' for the bits sent at the codes in force: with CTRL.RD_DBI on every
                 DQ's words are its user's in order, none lost or repeated, at the same word time on every DQ (the
                 beats aligned); with RD_DBI off the words as sent on the wire (the inverted beats visible); no DQ's
                 words in another DQ's place; CTRL reads RD_DBI (bit 7) back; then a PRBS7 burst (the DRAM's read
                 DBI off, DBI_n high) with RD_DBI on arrives as PRBS7
  pzq            after mission, ZQ_INTERVAL 1: the replica's and the legs' tables driven through a drift of the
                 temperature over 0..95 degC from the model's and back (ospod.rtl.pzq_drift), one factor an
                 interval, while the bus carries read bursts (48 clocks) and PRBS7 write bursts (40 clocks) with
                 gaps of 16 between; after each periodic calibration (8 to 12 comparator clocks) the side codes and
                 the orders' codes moved by at most one, lie inside 1..14 and within one code of a long search on the
                 drifted replica (equal to it at the end), and are in force after the next gap (not pending); every
                 read burst's words PRBS7 from its first word, every write burst PRBS7 and decided right by the
                 DRAM's receiver (Model.write_bits), both on the model at the codes in force; mission undisturbed
  gate_fail      gate training with no strobe edge to find ("fault": no_strobe, the DRAM never drives its strobe and
                 the undriven receiver toggles; stuck_sampler, gsamp stuck at 1): FAIL, GATE_STATUS.FAIL over the whole
                 sweep, nothing trained further, no read requested and the receiver off
  find, zq       no checks: the codes found (ospod.rtl.find_codes / find_zq)
Every full case also checks gate training (gate_checks): the edge and the trained position equal the Python twin's
(ospod.rtl.gate_expected at the case's round trip, ospod.rtl.round_trip_ps), every opening of the gate after it lies
in the DRAM's preamble and every close between the burst's last rising edge and the postamble's end (tb_byte's
measures against the DRAM's own edges), no edge of the undriven receiver passes the gate, and the read FIFO's D lies
inside its window; with "bursts" it then reads in that many mission bursts (gate_bursts: every word in order, the
alignment select the dividers' known one after each, each DQ's words counted against the DRAM's).
  wrlvl          after mission (quick points): write leveling again by CTRL.WRLVL with the DRAM's fly-by skew at each of
                 the case's skews (ospod.rtl.wl_skews: 0 to about 1.5 clocks, one with the CK edge at a quarter-phase
                 boundary), each checked: the run ends without a failure, the strobe's rising edge lands at the DRAM
                 within one fine step of CK's rising edge (ospod.rtl.wl_phase_ps at the setting found: from
                 -3 WL_SIGMA_PS to the delay line's step there, Model.dly_step_s, + 3 WL_SIGMA_PS), WL_FOUND, WL (in
                 force) and the ports (wl_ph, wl_dly, the strobe's pattern: the slip's parity) hold the setting, a
                 write's DQ stream starts slip UI later than at slip 0 (the override), every DQ's write PRBS7 and
                 decided right by the DRAM's receiver (Model.write_bits), the byte back in mission with a read burst's
                 words PRBS7; the WL override (slip 5, CK270, fine 10) on the ports and a write's data 5 UI later
                 than at slip 0, and a run with the override on (its own points measured, the override in force
                 after it); then the failures, each flagged in WL_STATUS with the setting kept and the byte in
                 mission: CK absent at the DRAM (STUCK0), a DRAM not in write leveling (STUCK1: its DQ at the
                 termination's high level), a feedback that is noise at every point (NOISY). The skews end with 2.2
                 clocks, beyond the fly-by range: levelled modulo one clock and trained like the others (before write
                 training its check was that it is flagged, a listed miss). Write training at every skew (check_wt):
                 the run ends without a failure, its offset is the Python twin's (ospod.rtl.wt_offset at the
                 leveling's setting found), WT_FOUND is that setting with the offset added to the slip and is in force,
                 the DRAM's last training burst (the second pass) holds the pattern from its first bit, and a user's
                 write of a word of each DQ's own is stored by the DRAM from the edge it expects on every DQ
                 (wt_write_lands: Bench.dram_take); then write training's failures from CTRL.WRLVL, each flagged with
                 the setting in force kept and the byte back in mission: a DRAM that takes no write (NO_MATCH) and a
                 skew of ospod.rtl.WT_BEYOND_CLOCKS clocks, whose whole clocks the slip cannot hold (RANGE)
  wrcentre       write centring (ospod_wrtrain's third phase) against the two write delay lines' mismatch: the
                 power-up run at 0 ps, then CTRL.WRLVL at +90 and -90 ps (ospod.rtl.WC_MISMATCH_PS), each centred
                 (check_wc: WC_STATUS without a failure, the window and offset the Python twin's, ospod.rtl.wc_reference,
                 at the trained fine code, the pair of codes ospod.rtl.wc_codes' on the ports and in WC_CODES, the
                 residual error within the step at the code) and a user's write stored right on every DQ; then a
                 mismatch whose window passes the span's end (EDGE) and an eye of 200 ps (NARROW), each flagged with the
                 offset, the codes and the setting kept and the byte back in mission; the WC override on the ports.
                 Every full case's power-up run and each skew of wrlvl check the centring too (check_wc, no mismatch)
  txfifo         the write FIFO (ospod_tx_fifo) at each corner's model, after mission (quick points): CKD (tb_byte) shifted
                 to eight places evenly over one clk300 period (ospod.rtl.txfifo_shifts), each followed by CTRL.WRLVL
                 (the FIFO's restart at the new phase, then write training): the run back in mission, write training's
                 offset the twin's with the FIFO's latency at that start (check_wt: ospod.rtl.tx_fifo_ps at tb_byte's
                 ckd_theta_s), and a write of two distinct words a DQ stored by the DRAM in order from the edge it
                 expects (write_words); then CKD drifted with no restart by +T/2, -T and +T/2 (T the clk300 period;
                 drift_bursts write bursts a half period, each under the moving CKD) and one write after: every word
                 stored in order, none lost, repeated or reordered
  wc_fail        power-up with a write eye of 200 ps (under WC_MIN codes): write centring flags NARROW (its window
                 the twin's) and the sequence stops in FAIL after read training, the offset at reset (0)
  wl_fail        a DRAM that never enters write leveling at power-up: write leveling fails (STUCK1), the sequence
                 stops in FAIL before read training
  wt_fail        power-up at a skew of WT_BEYOND_CLOCKS clocks: leveling succeeds, write training flags RANGE (its
                 offset the twin's) and the sequence stops in FAIL after read training, WT_FOUND at reset
  find, zq       no checks: the codes found (ospod.rtl.find_codes / find_zq)

In every case the DRAM answers write leveling (Bench.dram_wl, tb_byte's last section) at the case's fly-by skew
(ospod.rtl.wl_case_skew unless the case sets it), and every case that reaches mission through the whole sequence
(full) checks the power-up run's setting (wl_powerup_levelled) and write training's (wt_powerup_trained). The DRAM
takes every write of the byte (Bench.dram_write, tb_byte's header), each DQ sampled by its strobe in a write eye of
the transistor lane's width at the model's corner (ospod.rtl.write_eye_ps) with the case's mismatch of the two write
delay lines (0 unless the case sets it), and returns write training's on its next read.
"""

import json
import math
import os
import pathlib
import random
import traceback
import zlib

import cocotb
from cocotb.triggers import Edge, FallingEdge, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from ospod import prbs
from ospod import rtl as ref
from ospod import model as om
from ospod.model import Model

T75_PS = 13336
A = {"ID": 0x00, "CTRL": 0x01, "STATUS": 0x02, "ZQ_CODES": 0x03, "TRAIN_CODES": 0x04, "IN_FORCE": 0x05,
     "WIN_DLY": 0x06, "WIN_VREF": 0x07, "D1": 0x08, "OVR_ZQ": 0x09, "OVR_VREF": 0x0A, "OVR_DLY": 0x0B,
     "LEGS": 0x0C, "ZQ_TMO": 0x0D, "ZQ_SETTLE": 0x0E, "TRAIN_TMO": 0x0F, "TRAIN_BITS": 0x10,
     "VREF_INIT": 0x11, "DLY_INIT": 0x12, "TRAIN_SETTLE": 0x13, "ALIGN_LO": 0x14, "ALIGN_HI": 0x15,
     "FRAME_LO": 0x16, "FRAME_HI": 0x17, "LOCK": 0x18, "DLYCAL": 0x19, "DLYCAL_H2": 0x1A, "ZQ_STATUS": 0x1B,
     "ZQ_CHOP": 0x1C, "ERR0": 0x20, "IDLE": 0x28, "ZQ_INTERVAL": 0x29, "GATE": 0x2A, "GATE_LIMITS": 0x2B,
     "GATE_STATUS": 0x2C, "WL": 0x2E, "WL_STATUS": 0x2F, "WL_FOUND": 0x30, "WT_STATUS": 0x31, "WT_FOUND": 0x32,
     "WT_LAT": 0x33, "WC": 0x34, "WC_STATUS": 0x35, "WC_WIN": 0x36, "WC_CODES": 0x37}
S_FRAME, S_MISSION, S_IDLE, S_PZQ, S_FAIL = 3, 4, 5, 6, 7
CTRL_DEFAULT = 0x22          # AUTO = 1, RD_EN = 1
QUICK = ref.QUICK_SETTINGS     # short training points (ospod.rtl: they hold the Vref DAC's settling)
DATA_DL = 1024                 # tb_byte's DL: the mission data tables' bits a lane
DATA_TAIL = 64                 # ones after a data burst's words (the line back at its idle level), decided too
CTRL_RD_DBI = 0x80
# word clocks from the end of the sequence's read level to the receiver off (dqs_en, and with it the read ODT): the
# last read's gate closes its trained delay after rd_req falls (a clock after the read level), and the dividers'
# reset two clk300 cycles later (ospod_gate: at most 33 clk300 cycles and the registers, 10 word clocks)
GATE_DRAIN = 12
WT_NIBBLES = 34                # CKD edges the DRAM's write model takes after a write command (Bench.dram_take): the
                               # 28 of the write path and the write FIFO's 6 at the most (ospod.rtl.tx_fifo_ps)


def prbs_words(count):
    """The first `count` 16-bit words of PRBS7 from the seed, bit 0 first (the DRAM's burst after its preamble)."""
    bits = prbs.prbs7(16 * count)
    return [sum(int(b) << k for k, b in enumerate(bits[16 * w: 16 * w + 16])) for w in range(count)]


def status_bits(s):
    return {"zq_done": s & 1, "zq_fail": (s >> 1) & 1, "zq_timeout": (s >> 2) & 1, "pd_fail": (s >> 3) & 1,
            "pu_fail": (s >> 4) & 1, "train_done": (s >> 5) & 1, "train_fail": (s >> 6) & 1,
            "train_timeout": (s >> 7) & 1, "clipped_dly": (s >> 8) & 1, "clipped_vref": (s >> 9) & 1,
            "framed": (s >> 10) & 1, "mission": (s >> 11) & 1, "frame_fail": (s >> 12) & 1, "state": s >> 13}


def zq_status_bits(r):
    """The ZQ_STATUS register's fields (docs/registers.md)."""
    return {"pending": r & 1, "long_ok": (r >> 1) & 1, "short": (r >> 2) & 1, "refused": (r >> 3) & 1,
            "flat": (r >> 4) & 1, "at_end": (r >> 5) & 1, "busy": (r >> 6) & 1, "apart": (r >> 7) & 1}


def chop_codes(r):
    """The ZQ_CHOP register: ((PD swap 0, PD swap 1), (PU swap 0, PU swap 1))."""
    return (r & 15, (r >> 4) & 15), ((r >> 8) & 15, r >> 12)


def popcount(x):
    return bin(int(x)).count("1")


def gate_status(r):
    """The GATE_STATUS register's fields (docs/registers.md)."""
    return {"done": bool(r & 1), "fail": bool((r >> 1) & 1), "coarse_swept": (r >> 2) & 63, "edge": r >> 8}


def wl_status_bits(r):
    """The WL_STATUS register's fields (docs/registers.md)."""
    return {"done": r & 1, "fail": (r >> 1) & 1, "busy": (r >> 2) & 1, "stuck0": (r >> 3) & 1, "stuck1": (r >> 4) & 1,
            "no_turn": (r >> 5) & 1, "noisy": (r >> 6) & 1, "points": r >> 8}


def wl_setting(r):
    """A WL, WL_FOUND or WT_FOUND register's setting: (slip, ph, fine)."""
    return ((r >> 10) & 15, (r >> 8) & 3, r & 0xFF)


def wt_status_bits(r):
    """The WT_STATUS register's fields (docs/registers.md); offset in UI, signed."""
    off = r >> 8
    return {"done": r & 1, "fail": (r >> 1) & 1, "busy": (r >> 2) & 1, "no_lat": (r >> 3) & 1,
            "no_match": (r >> 4) & 1, "range": (r >> 5) & 1, "offset": off - 256 if off >= 128 else off}


def signed7(v):
    """A 7-bit two's complement field."""
    v &= 0x7F
    return v - 128 if v >= 64 else v


def wc_status_bits(r):
    """The WC_STATUS register's fields (docs/registers.md); found: the trained offset (codes, signed)."""
    return {"done": r & 1, "fail": (r >> 1) & 1, "busy": (r >> 2) & 1, "none": (r >> 3) & 1, "edge": (r >> 4) & 1,
            "narrow": (r >> 5) & 1, "wide": (r >> 6) & 1, "found": signed7(r >> 8)}


def dlycal_bits(r):
    """The DLYCAL register's fields (docs/registers.md)."""
    return {"h_codes": r & 0xFF, "dlycal_done": bool((r >> 8) & 1), "dlycal_fail": bool((r >> 9) & 1),
            "centred_fail": bool((r >> 10) & 1), "pd_changes": r >> 12}


class Bench:
    def __init__(self, dut, dly_bits, clock_scale=1):
        self.dut = dut
        self.dly_bits = dly_bits
        self.t75_ps = T75_PS * clock_scale          # the word clock's period on this run's clocks
        self.clk75_s = ref.CLK75_S * clock_scale
        self.checks = []
        self.case = "?"
        self.model = None
        self.cache = {}
        self.points = []
        self.cfg = None
        self.spec = {}
        self.pd_rows = None
        self.legs_model = None       # a model whose leg tables are in force (the pzq case's drift), else None
        self.vref_settled = None     # the Vref code whose level the DAC holds (its decisions in force), else None
        self.data_lanes = None       # the nine lanes' wire bits of the mission data bursts (tb_byte's data_on), or None
        self.half_ps = ref.HALF_PS * clock_scale    # tb_byte's HALF_PS: the strobe's tCK
        self.rl = ref.RL_DRAM_PS
        self.retimer = None          # the retimer's figures at the model's corner (ospod.rtl.Retimer), set_model's
        self.period_ps = self.t75_ps / 8             # CK (600 MHz at full rate): tb_byte's HALF_PS
        self.wl_skew = 0.0           # the DRAM's fly-by skew (ps) in write leveling
        self.wl_mode = "ok"          # "ok", "ck_absent", "not_in_wl" or "noise" (Bench.wl_sample)
        self.wl_rng = random.Random(0)
        self.wt_mode = "ok"          # "ok" or "no_write" (the DRAM takes no write: Bench.dram_take)
        self.dram_log = []           # the DRAM's writes (Bench.dram_take), the last one last
        self.wc_mismatch_ps = 0.0    # the two write delay lines' mismatch: the DQ's arrival less the strobe's (ps)
        self.wc_eye_ps = None        # the DRAM's write eye width (ps): ospod.rtl.write_eye_ps at the model's corner
        self.wc_rng = random.Random(0)

    # ------------------------------------------------ records
    def check(self, name, ok, detail, miss=False):
        """A check; miss=True marks one whose failure is a listed miss of a design limit (ospod.rtl: printed and
        counted apart, not a failure), never a check of the logic's own behaviour."""
        self.checks.append({"case": self.case, "name": name, "ok": bool(ok), "detail": str(detail), "miss": bool(miss)})
        self.dut._log.info("%s %s: %s: %s", "ok  " if ok else ("MISS" if miss else "FAIL"), self.case, name, detail)

    # ------------------------------------------------ the analog, through the model
    def set_model(self, model, cfg):
        self.model = model
        self.cfg = cfg
        self.cache = {}
        self.points = []
        dut = self.dut
        dut.cmp_table.value = ref.cmp_table(model)
        dut.cmp_clocks.value = 0
        dut.min_since.value = 1000000
        dut.code_changes.value = 0
        dut.code_bad.value = 0
        self.legs_model = None
        self.data_lanes = None
        dut.data_on.value = 0
        self.wl_skew = float(self.spec.get("wl_skew", ref.wl_case_skew(self.case)))
        self.wl_mode = self.spec.get("wl_mode", "ok")
        self.wl_rng = random.Random(zlib.crc32(f"{self.case}:wl".encode()))
        self.wt_mode = self.spec.get("wt_mode", "ok")
        self.dram_log = []
        self.wc_mismatch_ps = float(self.spec.get("wc_mismatch_ps", 0.0))
        self.wc_eye_ps = float(self.spec.get("wc_eye_ps", ref.write_eye_ps(getattr(model, "corner", None),
                                                                          self.period_ps / 2)))
        self.wc_rng = random.Random(zlib.crc32(f"{self.case}:wc".encode()))
        # tb_byte's own draws (the undriven strobe's glitches, the gate sampler's spread): the case's seeds, and the
        # glitch process started again, so that no draw of a case depends on the cases before it in its run
        dut.gseed.value = zlib.crc32(f"{self.case}:glitch".encode()) & 0x7FFFFFFF
        dut.jseed.value = zlib.crc32(f"{self.case}:sampler".encode()) & 0x7FFFFFFF
        dut.case_tick.value = 1 - int(dut.case_tick.value)
        # CKD (tb_byte): the DQ's write delay line's table (rising edge, ps); its shift 0 at every case's start (the
        # txfifo case moves it)
        table = getattr(model, "dly_rise_s", None)
        dut.ckd_tab.value = 0 if table is None else sum(int(round(float(v) * 1e12)) << (32 * c)
                                                      for c, v in enumerate(table[:1 << self.dly_bits]))
        dut.ckd_div.value = ref.CKD_DIV_PS
        dut.ckd_shift.value = 0
        code = dut.vref_code.value
        self.vref_settled = int(code) if code.is_resolvable else None    # the DAC settled at a case's start
        dut.zq_settle_cycles.value = max(1, math.ceil(model.zq_settle_s / self.clk75_s))
        for key in ("shift", "lat", "drift", "stagger", "path_extra", "dly_fixed", "gs_spread"):
            getattr(dut, key).value = cfg[key]
        # the DRAM's round trip at the case's board and the corner's strobe path (ospod.rtl.round_trip_ps), the
        # gate's measurements cleared, the faults of the gate's cases
        self.rl = ref.round_trip_ps(model, cfg, self.half_ps) if hasattr(model, "strobe_rise_s") else ref.RL_DRAM_PS
        dut.rl.value = self.rl
        # the retimer's and the sampler's figures at the model's corner (ospod.rtl.gate_retimer: its transistor run);
        # a model with no strobe (the ZQ part alone, whose runs check no read) has none: GATE stays low (tb_byte's
        # gt_set 2), so that any gate check would fail rather than pass on figures of another model
        self.retimer = ref.model_retimer(model) if hasattr(model, "strobe_rise_s") else None
        if self.retimer is not None:
            dut.gt_rise_tab.value = sum(v << (16 * f) for f, v in enumerate(self.retimer.rise_ps))
            dut.gt_fall_tab.value = sum(v << (16 * f) for f, v in enumerate(self.retimer.fall_ps))
            dut.gs_setup.value = self.retimer.setup_ps
        dut.gt_set.value = 1 if self.retimer is not None else 2
        for key, value in (("gm_n", 0), ("gm_closes", 0), ("gm_glitches", 0), ("gm_pre", 1000000),
                           ("gm_edge", 1000000), ("gm_last", 1000000), ("gm_post", 1000000), ("gm_d_min", 1000000),
                           ("gm_d_max", -1000000), ("gm_arm", 1), ("mixed_seen", 0)):
            getattr(dut, key).value = value
        dut.no_strobe.value = int(self.spec.get("fault") == "no_strobe")
        dut.gs_stuck.value = 1 if self.spec.get("fault") == "stuck_sampler" else -1
        # the phase detector: the model's bits at every delay code at the case's strobe phase (or stuck)
        self.pd_rows = None
        if hasattr(model, "dlycal_bits"):
            rows = ref.dlycal_rows(model, self.spec.get("phase_s", om.DLYCAL_PHASE_S))
            if self.spec.get("pd") == "stuck":
                rows = [rows[0]] * len(rows)
            self.pd_rows = rows
            dut.pd_tab.value = sum(b << (4 * c + k) for c, row in enumerate(rows) for k, b in enumerate(row))
        else:
            dut.pd_tab.value = 0
        self.load_point()

    def model_at(self, pdcal, pucal, write_legs, odt_legs):
        """The case's model at the driver's codes and legs in force (Model.at_codes), the legs' RON from
        self.legs_model where a case drifts them."""
        key = ("model", pdcal, pucal, write_legs, odt_legs, id(self.legs_model))
        if key not in self.cache:
            self.cache[key] = self.model.at_codes(pdcal, pucal, write_legs, odt_legs, legs=self.legs_model)
        return self.cache[key]

    def decisions(self, vref, dly, pdcal, pucal, odt_legs):
        key = (vref, dly, pucal, odt_legs, id(self.legs_model))
        if key not in self.cache:
            model = self.model_at(pdcal, pucal, 0, odt_legs)
            burst = [1] * ref.PRE + list(prbs.prbs7(2 * prbs.PERIOD))
            start = model.slicer_bits(burst, vref, dly)[: ref.PRE + prbs.PERIOD]
            period = model.slicer_bits(ref.PERIOD, vref, dly)
            self.cache[key] = (sum(int(b) << j for j, b in enumerate(start)),
                               sum(int(b) << j for j, b in enumerate(period)))
        return self.cache[key]

    def load_point(self):
        """The slicers' decisions at the Vref and delay codes, the pull-up code and the ODT legs on the ports, while
        the strobe gate is open (closed, the slicers are not clocked and the tables are left as they are)."""
        if not hasattr(self.model, "slicer_bits"):           # a ZQ-only model (find_zq): no read data
            return
        dut = self.dut
        ports = [dut.vref_code.value, dut.dly_code.value, dut.pdcal.value, dut.pucal.value, dut.pu_en.value,
                 dut.dqs_en.value]
        if not all(p.is_resolvable for p in ports):        # before the first reset
            return
        vref, dly, pdcal, pucal, pu_en, gate = (int(p) for p in ports)
        # the delay line at the code on the port (tb_byte takes it at each opening of the gate)
        dut.dly_ps.value = int(round((self.model.dly_rise_s[dly] + self.model.dly_fall_s[dly]) / 2 * 1e12))
        if self.vref_settled is None:
            self.vref_settled = vref
        vref = self.vref_settled          # the DAC's level is that of the last code it has settled at
        if not gate:
            return
        start, period = self.decisions(vref, dly, pdcal, pucal, popcount(pu_en))
        dut.start_bits.value = start
        dut.per_bits.value = period
        dut.per_lanes.value = self.period_lanes(period)
        if self.data_lanes is not None:
            dut.data_dec.value = self.data_decisions(vref, dly, pdcal, pucal, popcount(pu_en))
        self.points.append((vref, dly))

    def data_decisions(self, vref, dly, pdcal, pucal, odt_legs):
        """tb_byte's data_dec for the mission data bursts: lane l's decisions (Model.slicer_bits at the codes, one
        periodic stream a lane: the preamble's ones, the lane's wire bits, DATA_TAIL ones) in bits DL l + b."""
        key = ("data", vref, dly, pucal, odt_legs, id(self.legs_model), tuple(map(tuple, self.data_lanes)))
        if key not in self.cache:
            model = self.model_at(pdcal, pucal, 0, odt_legs)
            value = 0
            for lane, bits in enumerate(self.data_lanes):
                burst = [1] * ref.PRE + list(bits) + [1] * DATA_TAIL
                dec = model.slicer_bits(burst, vref, dly)
                value |= sum(int(b) << j for j, b in enumerate(dec)) << (DATA_DL * lane)
            self.cache[key] = value
        return self.cache[key]

    def period_lanes(self, period):
        """tb_byte's per_lanes for a steady period (an int, bit p the decision at place p): DQ i's bit at place p is
        the period's bit (p - 16 stagger i) mod 127, in bit 8 p + i."""
        key = ("lanes", period, self.cfg["stagger"])
        if key not in self.cache:
            shift = 16 * self.cfg["stagger"]
            self.cache[key] = sum(((period >> ((p - shift * i) % 127)) & 1) << (8 * p + i)
                                  for p in range(127) for i in range(8))
        return self.cache[key]

    async def vref_settling(self, code, settle_ps):
        """The Vref DAC moving to `code`: its decisions take effect once the code has been held settle_ps."""
        await Timer(settle_ps, unit="ps")
        value = self.dut.vref_code.value
        if value.is_resolvable and int(value) == code and self.vref_settled != code:
            self.vref_settled = code
            if self.model is not None:
                self.load_point()

    async def analog(self):
        dut = self.dut
        while True:
            await First(Edge(dut.vref_code), Edge(dut.dly_code), Edge(dut.pucal), Edge(dut.pu_en), Edge(dut.dqs_en))
            code = dut.vref_code.value
            if code.is_resolvable and self.vref_settled is not None and int(code) != self.vref_settled:
                step = abs(int(code) - self.vref_settled)
                settle = ref.VREF_STEP_SETTLE_S if step == 1 else ref.VREF_JUMP_SETTLE_S
                cocotb.start_soon(self.vref_settling(int(code), int(round(settle * 1e12))))
            if self.model is not None:
                self.load_point()

    def wl_sample(self):
        """The DRAM's sample of its CK at the write strobe's rising edge, from the ports (the strobe's pattern: the
        slip's parity; wl_ph, wl_dly) and the case's skew (ospod.rtl.wl_phase_ps, wl_p_one): a new draw each call."""
        if self.wl_mode == "not_in_wl":
            return 1                                     # no feedback: the DQ at the termination's high level
        if self.wl_mode == "ck_absent" or not hasattr(self.model, "dly_rise_s"):
            return 0
        if self.wl_mode == "noise":
            return int(self.wl_rng.random() < 0.5)
        dut = self.dut
        parity = 1 if int(dut.dqs_nib.value) == 0b1010 else 0
        phi = ref.wl_phase_ps(self.model.dly_rise_s, parity, int(dut.wl_ph.value), int(dut.wl_dly.value),
                              self.wl_skew, self.period_ps)
        return int(self.wl_rng.random() < ref.wl_p_one(phi, self.period_ps))

    async def dram_wl(self):
        """The DRAM in write leveling while the logic's run is on: at each clk75 edge with the strobe driven, a new
        sample on every DQ (tb_byte's wl_q); with the strobe stopped the level holds."""
        dut = self.dut
        while True:
            await RisingEdge(dut.dut.wl_busy)
            while int(dut.dut.wl_busy.value):
                await RisingEdge(dut.clk75)
                await Timer(100, unit="ps")
                if self.model is not None and int(dut.dqs_drive.value):
                    dut.wl_q.value = self.wl_sample()

    async def dram_write(self):
        """The DRAM's write path (tb_byte's header): every rise of the byte's write enable (ospod_byte's drive) is a
        write command, taken by Bench.dram_take."""
        dut = self.dut
        while True:
            await RisingEdge(dut.dut.drive)
            if self.model is not None and hasattr(self.model, "dly_rise_s"):
                cocotb.start_soon(self.dram_take(get_sim_time("ps"), bool(int(dut.dut.wt_busy.value)),
                                                 bool(int(dut.dut.wc_busy.value))))

    async def dram_take(self, t_cmd, training, centring=False):
        """One write at the DRAM: the nibbles on tx_nib from the command on (WT_NIBBLES CKD edges: the write FIFO's
        output register), each bit's strobe edge at the DRAM from the ports and the CKD edge (tb_byte's header: the
        edge less the case's shift, the strobe's pattern, wl_ph, wl_dly, wl_dq_dly: ospod.rtl.wl_phase_ps's terms,
        unfolded),
        the rising edge nearest the DRAM's expected one (WT_CWL_CLOCKS clocks after the command, its CK's flight and
        the case's skew) takes the burst's first bit and WT_BL bits are stored, each as the DRAM's strobe samples its
        DQ: the DQ's arrival less the strobe's is the two write delay lines' difference at wl_dq_dly and wl_dly plus
        the case's mismatch (ospod.rtl.wc_error_ps), and the bit is the one whose eye the strobe lies in
        (ospod.rtl.wc_sample, the eye self.wc_eye_ps wide), or between two eyes of differing bits a seeded draw. A
        write made by write training is returned on the next read (tb_byte's mission data tables) until the training
        ends."""
        dut = self.dut
        period, ui = self.period_ps, self.period_ps / 2
        nibs = []
        table = self.model.dly_rise_s
        for _ in range(WT_NIBBLES):
            await RisingEdge(dut.ckd)
            t_e = get_sim_time("ps") - int(dut.ckd_shift_at.value)
            await Timer(10, unit="ps")
            nibs.append((t_e, int(dut.tx_nib.value), int(dut.dqs_nib.value), int(dut.wl_ph.value), int(dut.wl_dly.value),
                         int(dut.wl_dq_dly.value)))
        t_x = t_cmd + ref.WT_CWL_CLOCKS * period + ref.WL_CK_FLIGHT_PS + self.wl_skew
        edges = [(4 * n + b, t_e + b * ui + period / 4 + (float(table[fine]) - float(table[dq])) * 1e12
                  + ref.WL_FIXED_PS - ref.CKD_DIV_PS)
                 for n, (t_e, _, dqs, ph, fine, dq) in enumerate(nibs) for b in range(4) if (dqs >> b) & 1]
        p0, t0 = min(edges, key=lambda e: abs(e[1] - t_x))
        if p0 + ref.WT_BL > 4 * len(nibs):
            raise RuntimeError(f"the DRAM's burst at bit {p0} lies past the {len(nibs)} nibbles it took")
        # the DRAM's strobe samples each DQ: the DQ's arrival against its strobe at the codes of the burst's first bit
        _, _, _, _, dqs_code, dq_code = nibs[p0 // 4]
        error = (float(table[dq_code]) - float(table[dqs_code])) * 1e12 + self.wc_mismatch_ps
        shift, inside, side = ref.wc_sample(error, ui, self.wc_eye_ps)
        line = lambda i, p: (nibs[p // 4][1] >> (4 * i + p % 4)) & 1 if 0 <= p < 4 * len(nibs) else 1  # noqa: E731
        lanes = [[line(i, p + shift) if inside or line(i, p + shift) == line(i, p + shift + side)
                  else int(self.wc_rng.random() < 0.5) for p in range(p0, p0 + ref.WT_BL)] for i in range(8)]
        if self.wt_mode == "no_write":
            lanes = [[1] * ref.WT_BL for _ in range(8)]          # nothing taken: its array reads the idle level
        self.dram_log.append({"t_ps": t_cmd, "training": training, "centring": centring, "bit": p0, "phi_ps": t0 - t_x,
                              "lanes": lanes,
                              "error_ps": error, "codes": (dq_code, dqs_code)})
        if training and int(dut.dut.wt_busy.value):
            self.data_lanes = lanes + [[1] * ref.WT_BL]            # DBI_n: not driven, the termination's high level
            dut.data_len.value = ref.PRE + ref.WT_BL + DATA_TAIL
            dut.data_on.value = 1
            self.load_point()

    def fifo_ps(self):
        """The write FIFO's part of the write latency, by the twin (ospod.rtl.tx_fifo_ps) at CKD's phase where the FIFO
        last started (tb_byte's ckd_theta_s)."""
        return ref.tx_fifo_ps(int(self.dut.ckd_theta_s.value), self.period_ps)

    async def wt_watch(self):
        """At the end of each write-training run the DRAM's reads carry PRBS7 again (its mission data tables off)."""
        dut = self.dut
        while True:
            await FallingEdge(dut.dut.wt_busy)
            dut.data_on.value = 0
            self.data_lanes = None

    # ------------------------------------------------ bus and time
    async def cycles(self, n):
        await Timer(int(n) * self.t75_ps, unit="ps")

    async def write(self, name, value):
        dut = self.dut
        await FallingEdge(dut.clk75)
        dut.reg_addr.value = A[name] if isinstance(name, str) else name
        dut.reg_wdata.value = value & 0xFFFF
        dut.reg_we.value = 1
        await RisingEdge(dut.clk75)
        await FallingEdge(dut.clk75)
        dut.reg_we.value = 0

    async def read(self, name):
        """A register read: the address at a falling edge, the data after the next rising edge (one clock of
        read latency, ospod_regs)."""
        dut = self.dut
        await FallingEdge(dut.clk75)
        dut.reg_addr.value = A[name] if isinstance(name, str) else name
        await RisingEdge(dut.clk75)
        await Timer(100, unit="ps")
        return int(dut.reg_rdata.value)

    async def status(self):
        return status_bits(await self.read("STATUS"))

    async def wait_state(self, states, max_cycles, step=128):
        """Poll STATUS until the sequence's state is one of `states`; returns the status or None."""
        waited = 0
        while waited <= max_cycles:
            s = await self.status()
            if s["state"] in states:
                return s
            await self.cycles(step)
            waited += step
        return None

    async def wait_zq_done(self, max_cycles, step=32):
        """Poll STATUS until ZQ_DONE or max_cycles have passed; returns the last status."""
        waited = 0
        while waited < max_cycles:
            s = await self.status()
            if s["zq_done"]:
                break
            await self.cycles(step)
            waited += step
        return s

    async def reset(self, model, cfg):
        dut = self.dut
        dut.rst_n.value = 0
        dut.rec_arm.value = 0
        dut.reg_we.value = 0
        dut.tx_word.value = 0
        await self.cycles(2)
        self.set_model(model, cfg)
        await self.cycles(2)
        dut.rst_n.value = 1
        await self.cycles(4)           # the byte's reset synchroniser releases two clock edges later

    # ------------------------------------------------ what the RTL shows
    async def codes(self):
        s = await self.status()
        zq = await self.read("ZQ_CODES")
        tr = await self.read("TRAIN_CODES")
        wd = await self.read("WIN_DLY")
        wv = await self.read("WIN_VREF")
        d1 = await self.read("D1")
        cal = dlycal_bits(await self.read("DLYCAL"))
        cal["h2_codes"] = await self.read("DLYCAL_H2")
        cal["h4"] = int(self.dut.dut.u_train.h4.value)      # ospod_train's H4 (no register: read inside)
        align = await self.read("ALIGN_LO") | (await self.read("ALIGN_HI")) << 16
        zs = zq_status_bits(await self.read("ZQ_STATUS"))
        pd_ab, pu_ab = chop_codes(await self.read("ZQ_CHOP"))
        centring = ("failing_region" if cal["centred_fail"] else "clipped" if s["clipped_dly"] else "window") \
            if s["train_done"] and not s["train_fail"] else "none"
        return {"pdcal": zq & 15, "pucal": (zq >> 4) & 15, "pdcal_in_force": (zq >> 8) & 15,
                "pucal_in_force": zq >> 12, "vref": tr & 63, "dly": tr >> 8,
                "zq_fail": bool(s["zq_fail"]), "zq_timeout": bool(s["zq_timeout"]),
                "pd_fail": bool(s["pd_fail"]), "pu_fail": bool(s["pu_fail"]),
                "train_fail": bool(s["train_fail"]), "train_timeout": bool(s["train_timeout"]),
                "train_done": bool(s["train_done"]),
                "clipped": bool(s["clipped_dly"] or s["clipped_vref"]),
                "clipped_dly": bool(s["clipped_dly"]), "clipped_vref": bool(s["clipped_vref"]),
                "d1": d1, "dly_window": [wd & 255, wd >> 8], "vref_window": [wv & 63, (wv >> 8) & 63],
                "state": s["state"], "mission": bool(s["mission"]),
                "sel": [(align >> (4 * i)) & 15 for i in range(8)], "pd_ab": pd_ab, "pu_ab": pu_ab,
                "zq_pending": bool(zs["pending"]), "zq_long_ok": bool(zs["long_ok"]), "zq_short": bool(zs["short"]),
                "zq_refused": bool(zs["refused"]), "zq_flat": bool(zs["flat"]), "zq_at_end": bool(zs["at_end"]),
                "zq_apart": bool(zs["apart"])} \
            | cal | {"centring": centring}

    # ------------------------------------------------ the cases
    async def case_find(self, spec):
        s = await self.wait_state({S_MISSION, S_FAIL}, 2_000_000, step=256)
        codes = await self.codes()
        codes["finished"] = s is not None
        return codes

    async def case_zq(self, spec):
        s = await self.wait_zq_done(200_000, 32)
        codes = await self.codes()
        keys = ("pdcal", "pucal", "zq_fail", "zq_timeout", "pd_fail", "pu_fail", "pd_ab", "pu_ab")
        out = {k: codes[k] for k in keys}
        out["finished"] = bool(s["zq_done"])
        return out

    async def check_zq(self, codes, exp):
        self.check("zq_pdcal", codes["pdcal"] == exp["pdcal"] and codes["pd_ab"] == exp["pd_ab"],
                   f"RTL {codes['pdcal']} from its orders {codes['pd_ab']} (ZQ_CHOP), the model's crossing codes in SWAP "
                   f"order 0 and 1 {exp['pd_ab']} and the code between {exp['pdcal']}")
        self.check("zq_pucal", codes["pucal"] == exp["pucal"] and codes["pu_ab"] == exp["pu_ab"],
                   f"RTL {codes['pucal']} from its orders {codes['pu_ab']}, the model's {exp['pu_ab']} and "
                   f"{exp['pucal']} against pull-down code {exp['pdcal']}")
        self.check("zq_long_ok", codes["zq_long_ok"] and not codes["zq_short"] and not codes["zq_pending"],
                   f"ZQ_STATUS: long_ok {codes['zq_long_ok']}, short {codes['zq_short']}, pending {codes['zq_pending']}")
        self.check("zq_no_fail", not codes["zq_fail"] and not codes["zq_timeout"],
                   f"zq_fail {codes['zq_fail']}, timeout {codes['zq_timeout']}")
        self.check("zq_codes_in_force", codes["pdcal_in_force"] == exp["pdcal"] and codes["pucal_in_force"] == exp["pucal"],
                   f"pdcal/pucal ports {int(self.dut.pdcal.value)}/{int(self.dut.pucal.value)}, registers "
                   f"{codes['pdcal_in_force']}/{codes['pucal_in_force']}")
        self.check("zq_replica_enable", int(self.dut.zq_en.value) == 0 and int(self.dut.cmp_clocks_off.value) == 0,
                   f"zq_en {int(self.dut.zq_en.value)} after the calibration (0: the ZQ branch off), "
                   f"{int(self.dut.cmp_clocks_off.value)} comparator clocks with it low")
        self.check("zq_cmp_clocks", int(self.dut.cmp_clocks.value) == 16,
                   f"{int(self.dut.cmp_clocks.value)} comparator clocks for four four-try searches (two sides, two orders)")
        settle = await self.read("ZQ_SETTLE")
        held = int(self.dut.min_since.value)
        self.check("zq_settle_wait", held >= settle and held * self.clk75_s >= self.model.zq_settle_s,
                   f"each replica code held at least {held} cycles before the comparator's clock (ZQ_SETTLE {settle}, "
                   f"the model's settle time {self.model.zq_settle_s * 1e9:.1f} ns = "
                   f"{self.model.zq_settle_s / self.clk75_s:.2f} cycles)")

    async def case_full(self, spec):
        model = self.model
        try:
            exp = ref.expected_zq(model)
        except ValueError as error:          # no defined crossing code: the ZQ checks cannot run, so they fail
            exp = {"pdcal": None, "pucal": None, "pd_fail": True, "pu_fail": True}
            self.check("model_zq_table", False, f"the model's comparator table has no single crossing: {error}")
        if exp["pd_fail"] or exp["pu_fail"]:
            self.check("model_zq_inside", False, f"the model's side rule fails a side or its codes are undefined: {exp}")
        for name, value in self.spec.get("settings", {}).items():     # written during ZQ, before training
            await self.write(name, value)
        self.dut.rec_arm.value = 1
        s = await self.wait_state({S_MISSION, S_FAIL}, 1_500_000, step=256)
        self.check("sequence_ends_in_mission", s is not None and s["state"] == S_MISSION,
                   f"state {None if s is None else s['state']} (4 = mission)")
        codes = await self.codes()
        await self.check_zq(codes, exp)
        # the training's references on the model at the driver's codes and legs in force (its read pulse scaled)
        legs = await self.read("LEGS")
        model = self.model_at(codes["pdcal_in_force"], codes["pucal_in_force"], popcount(legs & 0x7F),
                              popcount((legs >> 8) & 0x7F))
        # the delay-line calibration: the reference rule on the bits the bench gave, and the model's half UI
        rows = self.pd_rows
        cal = ref.dlycal(rows)
        stuck = self.spec.get("pd") == "stuck"
        if stuck:
            self.check("dlycal_fail_flagged", codes["dlycal_fail"] and codes["dlycal_done"] and codes["h_codes"] == 0
                       and cal["fail"], f"a phase detector that never changes: dlycal_fail {codes['dlycal_fail']}, "
                       f"H {codes['h_codes']}, the rule's {cal}")
        else:
            half = ref.half_ui_codes(model)
            self.check("dlycal_h", codes["h_codes"] == cal["h_codes"] and codes["h2_codes"] == cal["h2"]
                       and codes["h4"] == cal["h4"] and not codes["dlycal_fail"] and codes["pd_changes"] == cal["changes"],
                       f"RTL H {codes['h_codes']}, H2 {codes['h2_codes']}, H4 {codes['h4']} ({codes['pd_changes']} "
                       f"changes, fail {codes['dlycal_fail']}), the rule on the model's bits at phase "
                       f"{self.spec.get('phase_s', om.DLYCAL_PHASE_S) * 1e12:.0f} ps: {cal}")
            try:
                local = ref.half_ui_spans(model, cal["spans"])
                ok, seen = abs(codes["h4"] / 4 - local) <= 1, f"{local:.2f}"
            except ValueError as error:          # no span to compare with: a failed check
                ok, seen = False, f"not computed ({error})"
            self.check("dlycal_h_vs_model", ok,
                       f"RTL H4 / 4 = {codes['h4'] / 4} (H {codes['h_codes']}), the line's half UI over its steps "
                       f"where the {len(cal['gaps'])} distances were measured {seen} codes (within 1; over the "
                       f"mean step of the whole line {half:.2f})")
        h4 = None if cal["fail"] else cal["h4"]
        # the training's references, at the codes the RTL held fixed in each sweep
        ndly = 1 << self.dly_bits
        vref_init = await self.read("VREF_INIT")
        w1 = ref.centre([ref.point_passes(model, vref_init, d) for d in range(ndly)], h4)
        self.check("train_d1", w1 is not None and abs(codes["d1"] - w1[0]) <= 1,
                   f"RTL {codes['d1']}, the centring rule at Vref {vref_init} (code, lo, hi, mode): {w1}")
        wv = ref.window([ref.point_passes(model, v, codes["d1"]) for v in range(ref.VREF_CODES)])
        self.check("train_vref", wv is not None and abs(codes["vref"] - wv[2]) <= 1,
                   f"RTL {codes['vref']}, centre of the model's Vref window at delay {codes['d1']}: {wv}")
        wd = ref.centre([ref.point_passes(model, codes["vref"], d) for d in range(ndly)], h4)
        self.check("train_dly", wd is not None and abs(codes["dly"] - wd[0]) <= 1,
                   f"RTL {codes['dly']} ({codes['centring']}), the centring rule at Vref {codes['vref']} "
                   f"(code, lo, hi, mode): {wd}")
        if wv is not None and wd is not None:
            self.check("train_windows_equal_model",
                       codes["vref_window"] == [wv[0], wv[0] + wv[1] - 1] and codes["dly_window"] == [wd[1], wd[2]],
                       f"RTL Vref {codes['vref_window']} delay {codes['dly_window']}; model Vref "
                       f"{[wv[0], wv[0] + wv[1] - 1]} delay {[wd[1], wd[2]]} ({wd[3]})")
            self.check("train_mode_flags", codes["clipped_vref"] == wv[3] and codes["clipped_dly"] == (wd[3] == "clipped")
                       and codes["centred_fail"] == (wd[3] == "failing"),
                       f"RTL clipped Vref {codes['clipped_vref']} delay {codes['clipped_dly']} centred by the failing "
                       f"run {codes['centred_fail']}; the rule: Vref clipped {wv[3]}, delay {wd[3]}")
        if not stuck:
            step = (model.dly_rise_s[-1] - model.dly_rise_s[0]) / (model.dly_codes - 1)
            try:
                eye = model.pda_eye(codes["vref"], codes["dly"])
                ok = eye.left_s > 0 and eye.right_s > 0 and abs(eye.right_s - eye.left_s) <= 2 * step
                seen = (f"strobe {eye.left_s * 1e12:.1f} ps after the early edge, {eye.right_s * 1e12:.1f} ps before "
                        f"the late edge, offset {(eye.right_s - eye.left_s) / 2 * 1e12:+.1f} ps")
            except Exception as error:          # an eye the model cannot measure is a failed check
                ok, seen = False, f"the model's eye: {error}"
            self.check("train_dly_eye_centre", ok,
                       f"{seen} at Vref {codes['vref']}, delay {codes['dly']} (Model.pda_eye); within one mean step "
                       f"({step * 1e12:.1f} ps) of the centre")
            try:
                best, offs = ref.best_code(model, codes["vref"], codes["dly"])
                there = (model.dly_rise_s[min(best + 1, ndly - 1)] - model.dly_rise_s[max(best - 1, 0)]) \
                    / (min(best + 1, ndly - 1) - max(best - 1, 0))
                ok = abs(codes["dly"] - best) <= 1
                seen = (f"delay {codes['dly']} {offs[codes['dly']] * 1e12:+.1f} ps from the eye centre (+ late), the "
                        f"code nearest it {best} ({offs[best] * 1e12:+.1f} ps; the step there, the mean of its two sides, "
                        f"{there * 1e12:.1f} ps)")
            except Exception as error:          # an eye the model cannot measure is a failed check
                ok, seen = False, f"the model's eye: {error}"
            self.check("train_dly_best_code", ok, f"{seen} at Vref {codes['vref']} (Model.pda_eye); within one code")
        self.check("train_no_fail", not codes["train_fail"] and codes["train_done"],
                   f"train_done {codes['train_done']}, fail {codes['train_fail']}")
        self.check("codes_reach_ports",
                   int(self.dut.vref_code.value) == codes["vref"] and int(self.dut.dly_code.value) == codes["dly"],
                   f"ports vref {int(self.dut.vref_code.value)} dly {int(self.dut.dly_code.value)}")
        await self.check_wl("wl_powerup_levelled", self.wl_skew)
        await self.check_wt("wt_powerup_trained", self.wl_skew)
        await self.check_wc("wc_powerup_centred")
        good = ref.expected_sel(self.cfg)
        self.check("alignment_select", all(sel == good for sel in codes["sel"]),
                   f"RTL {codes['sel']}, the case's order {self.cfg} is undone by {good}")
        # mission: every DQ's valid words from the first are the DRAM's PRBS7 words from the burst's first
        waited = 0
        while int(self.dut.rec_count.value) < 8 * 64 and waited < 400:
            await self.cycles(16)
            waited += 16
        rec = int(self.dut.rec.value)
        want = prbs_words(64)
        bad = []
        for i in range(8):
            got = [(rec >> ((64 * i + w) * 16)) & 0xFFFF for w in range(64)]
            if got != want:
                first = next((w for w in range(64) if got[w] != want[w]), None)
                bad.append(f"DQ{i} word {first}: {got[first]:04x} for {want[first]:04x}")
        self.check("mission_prbs7_words", int(self.dut.rec_count.value) >= 8 * 64 and not bad,
                   f"{int(self.dut.rec_count.value)} words recorded (64 a DQ, 1024 bits a DQ); "
                   + ("all equal to PRBS7 from the burst's first word" if not bad else "; ".join(bad[:3])))
        # each DQ in its own place: its first word comes as many words after DQ0's as the DRAM staggered its burst
        first = [int(self.dut.first_at[i].value) for i in range(8)]
        stagger = self.cfg["stagger"]
        self.check("mission_dq_in_place", first[0] >= 0 and all(first[i] - first[0] == stagger * i for i in range(8)),
                   f"first words at clk75 edges {first}: DQ i {stagger} x i words after DQ0 as the DRAM sent them")
        await self.cycles(64)
        errs = [await self.read(A["ERR0"] + i) for i in range(8)]
        lock = await self.read("LOCK")
        self.check("mission_checker", errs == [0] * 8 and (lock & 0xFF) == 0xFF and (lock >> 8) == 0xFF,
                   f"error counts {errs}, lock {lock & 0xFF:02x}, framed {lock >> 8:02x}")
        await self.gate_checks()
        if self.spec.get("bursts"):
            await self.gate_bursts(int(self.spec["bursts"]))
        if self.spec.get("open_model"):
            # the ZQ resistor opens during mission (the open_zq case's second part, here where mission is reached):
            # the periodic calibration fails by the short rule, the next periodic one and a ZQ_SHORT are refused
            await self.fault_again("open_zq", Model.load(self.spec["open_model"]), await self.codes(),
                                   [("periodic", "fails"), ("periodic", "refused"), ("short", "refused")])
        return codes

    async def gate_checks(self, prefix="gate"):
        """The gate training's result against the Python twin (ospod.rtl.gate_expected at the case's round trip), and
        the gate's openings and closes since it ended (tb_byte's measurements against the DRAM's strobe): each
        opening inside the preamble, each close between the burst's last rising edge and the postamble's end, no
        edge of the undriven receiver through the gate, and D (the dividers' first edges after dqs_gate's clk300
        edge) inside the read FIFO's window."""
        dut = self.dut
        st = gate_status(await self.read("GATE_STATUS"))
        gate = await self.read("GATE")
        lim = await self.read("GATE_LIMITS")
        exp = ref.gate_expected(self.rl, self.retimer, self.half_ps, lim & 255, lim >> 8, self.cfg.get("gs_spread", 0))
        pos = gate & 255
        rx = ref.rx_path_ps(self.model) if hasattr(self.model, "strobe_rise_s") else None
        over = self.spec.get("gate_override")
        if over is not None:          # the override set before training: no sweep, the override in force
            self.check(f"{prefix}_override_skips_the_sweep", st["done"] and not st["fail"] and st["edge"] == 0
                       and st["coarse_swept"] == 0 and pos == over and gate >> 15 == 1,
                       f"GATE {gate:#06x} (the override {over}), GATE_STATUS {st}")
        self.check(f"{prefix}_edge_found", exp is not None and st["done"] and not st["fail"] and
                   (st["edge"] == exp["edge"] if over is None else st["edge"] == 0)
                   and pos == exp["pos"] and int(dut.gate_ph.value) == pos % 8,
                   f"round trip {self.rl} ps (the DRAM's {ref.dram_latency_ps(self.half_ps)}, board {self.cfg['board']}, strobe path to "
                   f"DQSU {rx}): GATE_STATUS edge {st['edge']} (done {st['done']}, fail {st['fail']}, "
                   f"{st['coarse_swept']} coarse steps swept), GATE position {pos} (coarse {pos >> 3}, fine {pos % 8}; "
                   f"gate_ph {int(dut.gate_ph.value)}); the twin's {exp}")
        if self.cfg.get("gs_spread", 0) > 0 and prefix == "gate":
            seen = int(dut.mixed_seen.value)
            self.check("gate_mixed_position_taken", seen >= 1,
                       f"the sampler's instant spread over {self.cfg['gs_spread']} ps: {seen} mixed positions taken "
                       "after the zeros (ospod_gate's one mixed position before the edge)")
        n, pre, edge = (int(getattr(dut, k).value) for k in ("gm_n", "gm_pre", "gm_edge"))
        tck = self.half_ps
        self.check(f"{prefix}_opens_in_preamble", n >= 1 and pre > 0 and edge > 0 and pre + edge <= tck,
                   f"{n} openings after gate training: GATE at least {pre} ps after the preamble's start and {edge} ps "
                   f"before the first rising edge (the preamble {tck} ps; the twin at no drift "
                   f"{None if exp is None else (exp['pre_ps'], exp['edge_ps'])})")
        closes, last, post = (int(getattr(dut, k).value) for k in ("gm_closes", "gm_last", "gm_post"))
        self.check(f"{prefix}_closes_in_postamble", closes >= 1 and last > 0 and post > 0,
                   f"{closes} closes: GATE closed at least {last} ps after the burst's last rising edge and {post} ps "
                   f"before the postamble's end (the window {tck} ps; drift {self.cfg['drift']} ps; the twin at no "
                   f"drift {None if exp is None else (exp['close_last_ps'], exp['close_post_ps'])})")
        glitches = int(dut.gm_glitches.value)
        self.check(f"{prefix}_no_glitch_through", glitches == 0 and n >= 1,
                   f"{glitches} edges of DQSR while the DRAM did not drive the strobe (the undriven receiver's toggling "
                   f"through the gate), over {n} openings")
        d_min, d_max = int(dut.gm_d_min.value), int(dut.gm_d_max.value)
        late = (ref.READ_LAT + 1) * 2 * self.half_ps - ref.FIFO_PATH_PS
        early = (ref.READ_LAT + 1 - 4) * 2 * self.half_ps
        self.check(f"{prefix}_read_fifo_window", early < d_min <= d_max < late,
                   f"D {d_min} to {d_max} ps (dqs_gate's clk300 edge to each divider's first edge, {n} openings), the "
                   f"window {early} to {late} ps (ospod_rx_fifo: READ_LAT {ref.READ_LAT}, the read path "
                   f"{ref.FIFO_PATH_PS} ps)")
        return st

    async def gate_bursts(self, count):
        """Mission read bursts of 32 to 51 words with gaps of 8 to 16 word clocks, each opening and closing the gate:
        every DQ's words of each burst PRBS7 from its first word with none repeated or reordered (the dividers reset
        at each opening: their phase, and so the FIFO's pairing, the same every time), the alignment select the
        dividers' known value after every burst, and the gate's openings and closes as gate_checks. The record runs
        on past each burst, so that the words delivered are counted against the whole PRBS7 words the DRAM sent on
        each DQ (its burst's line bits from PRBS7's start among the decisions + shift + 4 lat + 16 stagger i): every
        whole word the DRAM sent must be delivered in order, and none beyond those (the burst's last four line bits,
        whose des2 pairs have no later divider edge to be written at, come from the des2 outputs after the gate's
        close: rtl/ospod_rx_fifo.sv)."""
        dut = self.dut
        want = prbs_words(64)
        good = ref.expected_sel(self.cfg)
        # where PRBS7 starts among the slicers' decisions (Model.slicer_bits: decision n is made at the strobe edge
        # launched with bit n and holds a later bit when the strobe path's insertion exceeds a UI)
        decided = int(dut.start_bits.value)
        bits = [(decided >> j) & 1 for j in range(ref.PRE + prbs.PERIOD)]
        period = list(prbs.prbs7(64))
        start = next((n for n in range(ref.PRE + 1) if bits[n:n + 64] == period), None)
        await self.write("CTRL", CTRL_DEFAULT & ~0x20)          # the mission's read ends: bursts from here on
        await self.cycles(16)
        n0, c0 = int(dut.gm_n.value), int(dut.gm_closes.value)
        bad, sels, lengths, short = [], set(), [], []
        if start is None:
            bad.append("PRBS7 not found among the decisions")
            start = ref.PRE
        for k in range(count):
            length = 32 + 8 * (k % 3) + (k % 4)           # 32 to 51 words
            dut.rec_arm.value = 1
            dut.rec_clear.value = 1
            await self.write("CTRL", CTRL_DEFAULT)
            dut.rec_clear.value = 0
            await self.cycles(length)
            await self.write("CTRL", CTRL_DEFAULT & ~0x20)
            waited = 0
            while int(dut.rec_count.value) < 8 * 64 and waited < 64:
                await self.cycles(8)
                waited += 8
            dut.rec_arm.value = 0
            sent_words = int(dut.burst_words.value)
            lengths.append(sent_words)
            for i, (first, got) in enumerate(self.burst_words(want)):
                run = next((w for w in range(len(got)) if got[w] != want[w]), len(got))
                line = 16 * sent_words - start - self.cfg["shift"] - 4 * self.cfg["lat"] - 16 * self.cfg["stagger"] * i
                sent = line // 16
                if first is None or run < 16:
                    bad.append(f"burst {k} ({sent_words} words): DQ{i}: " + ("no PRBS7 start" if first is None else
                               f"{run} words in order from word {first}"))
                elif run > sent:
                    bad.append(f"burst {k} DQ{i}: {run} words in order, more than the {sent} sent")
                elif run < sent:
                    short.append(f"burst {k} DQ{i}: {run} of {sent}")
            align = await self.read("ALIGN_LO") | (await self.read("ALIGN_HI")) << 16
            sels.add(tuple((align >> (4 * i)) & 15 for i in range(8)))
            await self.cycles(8 + 4 * (k % 3))
        opened, closed = int(dut.gm_n.value) - n0, int(dut.gm_closes.value) - c0
        self.check("gate_bursts_words_in_order", not bad and opened == count and closed == count,
                   "; ".join(bad[:4]) or f"{count} bursts of {lengths} words ({opened} openings, {closed} closes): every "
                   "DQ's words PRBS7 from the burst's first word, none repeated or reordered, at most as many as were "
                   "sent (at least 16 a DQ)")
        self.check("gate_bursts_every_word_delivered", not short and not bad,
                   "; ".join(short[:6]) + (f" (and {len(short) - 6} more)" if len(short) > 6 else "")
                   or f"{count} bursts: every DQ's whole PRBS7 words, as many as the DRAM sent (the last four line bits "
                   "of each from the des2 outputs after the gate's close)")
        self.check("gate_bursts_same_alignment", sels == {(good,) * 8},
                   f"alignment selects after the bursts {sorted(sels)}, the dividers' known order {good} on every DQ")
        await self.write("CTRL", CTRL_DEFAULT)
        await self.gate_checks("gate_bursts")

    async def case_gate_fail(self, spec):
        """Gate training with no strobe edge to find (spec["fault"]: no_strobe, the DRAM never drives its strobe and
        the undriven receiver toggles at random; stuck_sampler, gsamp stuck at 1): the sweep runs to its end and
        fails, flagged in GATE_STATUS, the sequence in FAIL, nothing trained further (no delay-line calibration, no
        training), no read requested and the receiver off."""
        s = await self.wait_state({S_MISSION, S_FAIL}, 400_000, step=256)
        st = gate_status(await self.read("GATE_STATUS"))
        gate = await self.read("GATE")
        codes = await self.codes()
        await self.cycles(16)
        lim = await self.read("GATE_LIMITS")
        sweep = ((lim >> 8) >> 3) - ((lim & 255) >> 3) + 1
        self.check("gate_fail_flagged", s is not None and s["state"] == S_FAIL and st["done"] and st["fail"]
                   and st["edge"] == 0 and (gate & 255) == 0 and st["coarse_swept"] == sweep,
                   f"{spec['fault']}: state {None if s is None else s['state']} (7 = fail), GATE_STATUS {st} (the sweep's "
                   f"{sweep} coarse steps), GATE position {gate & 255}")
        self.check("gate_fail_nothing_trained", not codes["train_done"] and not codes["dlycal_done"]
                   and not codes["zq_fail"] and int(self.dut.rd_req.value) == 0 and int(self.dut.dqs_en.value) == 0,
                   f"train_done {codes['train_done']}, dlycal_done {codes['dlycal_done']}, zq_fail {codes['zq_fail']}, "
                   f"rd_req {int(self.dut.rd_req.value)}, dqs_en {int(self.dut.dqs_en.value)}")
        return codes | {"gate_status": st}

    async def case_zq_fail(self, spec):
        model = self.model
        exp_side = "pu_fail" if spec["kind"] == "weak_pu" else "pd_fail"
        other = "pd_fail" if exp_side == "pu_fail" else "pu_fail"
        s = await self.wait_state({S_MISSION, S_FAIL}, 100_000, step=64)
        codes = await self.codes()
        exp = ref.expected_zq(model)               # the side's rule: both orders at one end (at_end)
        self.check("zq_fail_flagged", codes["zq_fail"] and codes[exp_side] and not codes[other] and not codes["zq_timeout"]
                   and exp[exp_side] and exp["reason"] == "end" and codes["zq_at_end"] and not codes["zq_apart"]
                   and not codes["zq_flat"],
                   f"zq_fail {codes['zq_fail']}, pd_fail {codes['pd_fail']}, pu_fail {codes['pu_fail']}, "
                   f"timeout {codes['zq_timeout']}, at_end {codes['zq_at_end']}, apart {codes['zq_apart']}, flat "
                   f"{codes['zq_flat']} ({exp_side} and at_end expected; the rule: {exp})")
        self.check("zq_codes_not_loaded", codes["pdcal"] == 7 and codes["pucal"] == 7
                   and int(self.dut.pdcal.value) == 7 and int(self.dut.pucal.value) == 7,
                   f"found {codes['pdcal']}/{codes['pucal']}, ports {int(self.dut.pdcal.value)}/{int(self.dut.pucal.value)} (reset 7/7)")
        self.check("zq_fail_stops_sequence", s is not None and s["state"] == S_FAIL and not codes["train_done"]
                   and not codes["zq_long_ok"],
                   f"state {None if s is None else s['state']} (7 = fail), train_done {codes['train_done']}, "
                   f"long_ok {codes['zq_long_ok']}")
        if spec["kind"] == "weak_pu":
            return codes
        # a short calibration in FAIL, after the failed long one: refused, flagged, nothing loaded
        got = await self.short_cal()
        self.check("zq_short_refused_after_fail", got["zq_fail"] and got["zq_refused"] and got["zq_done"]
                   and got["clocks"] == 0 and got["state"] == S_FAIL and self.zq_kept(got, codes),
                   f"ZQ_SHORT in FAIL: fail {got['zq_fail']}, refused {got['zq_refused']}, {got['clocks']} comparator "
                   f"clocks, state {got['state']}, codes {self.zq_seen(got)} (before {self.zq_seen(codes)})")
        if spec["kind"] == "open_zq":
            return codes                           # the open resistor in mission: at the end of the model's full case
        # the resistor in place and a restart through a successful long calibration (the sequence then trains; a
        # ZQ_SHORT needs no mission), then the shorted ZQ again
        good = Model.load(spec["good"])
        found = await self.restart_long(good)
        exp = ref.expected_zq(good)
        self.check("zq_restart_codes", (found["pdcal"], found["pucal"], found["pd_ab"], found["pu_ab"])
                   == (exp["pdcal"], exp["pucal"], exp["pd_ab"], exp["pu_ab"]) and found["zq_long_ok"],
                   f"after START with the resistor in place: {self.zq_seen(found)}, the model's {exp}")
        await self.fault_again("short_zq", model, found, [("short", "fails"), ("short", "refused")])
        return codes

    async def fault_again(self, kind, fault, found, steps):
        """After a successful long calibration (codes `found`), the comparator on the fault's model, then each step
        (how: "periodic" or "short", want: "fails" or "refused"): the first calibration on the fault fails by the
        short rule (ospod.rtl.expected_short: one answer at every try, or an order at an end of the range), each later
        one is refused (no successful long one since); each flagged, every code unchanged, the state kept."""
        self.dut.cmp_table.value = ref.cmp_table(fault)
        first = ref.expected_short(fault, {"pd_ab": found["pd_ab"], "pu_ab": found["pu_ab"]})
        state = found["state"]                     # the sequence's state through the calibrations (mission, training)
        for how, want in steps:
            got = await (self.periodic_cal() if how == "periodic" else self.short_cal())
            if want == "fails":
                flagged = not first["ok"] and got["pd_fail"] == (first["side"] == "pd") and \
                    got["pu_fail"] == (first["side"] == "pu") and bool(got["zq_flat"]) == (first["reason"] == "flat") \
                    and bool(got["zq_at_end"]) == (first["reason"] == "end") and not got["zq_refused"] \
                    and got["clocks"] == first["tries"]
            else:
                flagged = got["zq_refused"] and not got["pd_fail"] and not got["pu_fail"] and got["clocks"] == 0
            self.check(f"{kind}_{how}_{want}_after_a_long_one", flagged and got["zq_fail"] and got["zq_done"]
                       and self.zq_kept(got, found) and got["state"] == state and not got["zq_long_ok"],
                       f"{kind}: {how} calibration: fail {got['zq_fail']}, pd_fail {got['pd_fail']}, pu_fail "
                       f"{got['pu_fail']}, flat {got['zq_flat']}, at_end {got['zq_at_end']}, refused {got['zq_refused']}, "
                       f"{got['clocks']} comparator clocks ({'the short rule: ' + str(first) if want == 'fails' else 'refused expected'}), "
                       f"state {got['state']}, long_ok {got['zq_long_ok']}, codes {self.zq_seen(got)} (found "
                       f"{self.zq_seen(found)})")
        await self.write("ZQ_INTERVAL", ref.ZQ_INTERVAL_RESET)

    @staticmethod
    def zq_seen(c):
        return {k: c[k] for k in ("pdcal", "pucal", "pdcal_in_force", "pucal_in_force", "pd_ab", "pu_ab")}

    def zq_kept(self, got, before):
        """The ZQ codes found, in force (registers and ports) and the orders' codes as they were."""
        return self.zq_seen(got) == self.zq_seen(before) and int(self.dut.pdcal.value) == before["pdcal_in_force"] \
            and int(self.dut.pucal.value) == before["pucal_in_force"]

    async def short_cal(self, wait=1200):
        """A short calibration through CTRL.ZQ_SHORT (the other CTRL bits as they are); its end (ZQ_DONE), the codes
        and flags then, and the comparator clocks it gave."""
        clocks = int(self.dut.cmp_clocks.value)
        ctrl = await self.read("CTRL")
        await self.write("CTRL", ctrl | 0x04)
        await self.cycles(2)
        s = await self.wait_zq_done(wait, 16)
        got = await self.codes()
        return got | {"zq_done": bool(s["zq_done"]), "clocks": int(self.dut.cmp_clocks.value) - clocks}

    async def periodic_cal(self, limit=2400):
        """One periodic calibration (ZQ_INTERVAL 1): from mission, the edges where PZQ starts and ends, then the codes
        and flags and the comparator clocks it gave. A calibration that does not run within the limit is reported
        with zq_done False."""
        dut = self.dut
        clocks = int(dut.cmp_clocks.value)
        await self.write("ZQ_INTERVAL", 1)
        ends = int(dut.pzq_ends.value)
        n = 0
        while int(dut.pzq_ends.value) == ends and n < limit:
            await self.cycles(8)
            n += 8
        await self.write("ZQ_INTERVAL", 0)
        ran = int(dut.pzq_ends.value) > ends
        await self.cycles(4)
        got = await self.codes()
        s = await self.status()
        return got | {"zq_done": ran and bool(s["zq_done"]), "clocks": int(dut.cmp_clocks.value) - clocks}

    async def restart_long(self, good):
        """The comparator on `good`, START, and the long calibration's end (the sequence then trains); returns the
        codes found, with a check that the calibration ended without a failure."""
        self.dut.cmp_table.value = ref.cmp_table(good)
        await self.write("CTRL", CTRL_DEFAULT | 1)
        await self.cycles(16)
        s = await self.wait_zq_done(4000, 16)
        self.check("zq_restart_long_ends", s["zq_done"] and not s["zq_fail"] and s["state"] == 2,
                   f"after START: zq_done {s['zq_done']}, zq_fail {s['zq_fail']}, state {s['state']} (2 = training)")
        return await self.codes()

    async def case_zq_offset(self, spec):
        """ZQ alone, the comparator's own offset moved by spec["sigmas"] sigma (ospod.rtl.offset_moved): the RTL's codes,
        orders and flags equal the model's chopped search and side rule (ospod.rtl.expected_zq); a success lies within
        one code of the offset-free comparator's (spec["free"]; a listed miss where it does not). spec["clip"] (0 or
        15): the case is aimed at an order kept at that end, which the RTL's orders must show, with success.
        spec["expect"] "apart": the case is aimed at orders beyond the bound, which the RTL must flag (APART),
        loading nothing."""
        s = await self.wait_zq_done(20_000, 32)
        codes = await self.codes()
        exp = ref.expected_zq(self.model)
        free = spec["free"]
        seen = (codes["pdcal"], codes["pucal"], codes["pd_ab"], codes["pu_ab"], codes["pd_fail"], codes["pu_fail"],
                codes["zq_at_end"], codes["zq_apart"])
        failed = exp["pd_fail"] or exp["pu_fail"]
        if failed:
            want = (7, 7, (7, 7), (7, 7), exp["pd_fail"], exp["pu_fail"],       # nothing loaded: the reset codes
                    exp["reason"] == "end", exp["reason"] == "apart")
        else:
            want = (exp["pdcal"], exp["pucal"], exp["pd_ab"], exp["pu_ab"], False, False, False, False)
        self.check("zq_offset_equals_model", s["zq_done"] and seen == want,
                   f"RTL codes {seen[:2]}, orders {seen[2:4]}, pd/pu fail {seen[4:6]}, at_end/apart {seen[6:]}; the "
                   f"model's chopped search {exp} (comparator thresholds {self.model.cmp_offset_v * 1e3:+.2f} / "
                   f"{self.model.cmp_offset_swap_v * 1e3:+.2f} mV)")
        if spec.get("clip") is not None:
            end = spec["clip"]
            at = [k for k in ("pd_ab", "pu_ab") if end in codes[k]]
            self.check("zq_offset_order_kept_at_end", at and not codes["zq_fail"] and codes["zq_long_ok"],
                       f"{spec['sigmas']:+g} sigma, aimed at an order at {end}: orders pd {codes['pd_ab']} pu "
                       f"{codes['pu_ab']} (ZQ_CHOP), fail {codes['zq_fail']}, long_ok {codes['zq_long_ok']}")
            # a short calibration from there on the same comparator: each order by the one-step rule, the order at
            # the end kept there (ospod.rtl.expected_short), no failure for it
            short = ref.expected_short(self.model, {"pd_ab": codes["pd_ab"], "pu_ab": codes["pu_ab"]})
            got = await self.short_cal()
            self.check("zq_offset_short_from_the_end", short["ok"] and got["zq_done"] and not got["zq_fail"]
                       and (got["pdcal"], got["pucal"], got["pd_ab"], got["pu_ab"])
                       == (short["pdcal"], short["pucal"], short["pd_ab"], short["pu_ab"]) and got["clocks"] == short["tries"],
                       f"ZQ_SHORT: RTL {self.zq_seen(got)}, fail {got['zq_fail']}, {got['clocks']} comparator clocks; "
                       f"the short rule {short}")
        if spec.get("expect") == "apart":
            s = await self.status()
            self.check("zq_offset_apart_flagged", exp["reason"] == "apart" and codes["zq_fail"] and codes["zq_apart"]
                       and not codes["zq_at_end"] and not codes["zq_long_ok"] and s["state"] == S_FAIL
                       and int(self.dut.pdcal.value) == 7 and int(self.dut.pucal.value) == 7,
                       f"{spec['sigmas']:+g} sigma: the rule {exp}; RTL fail {codes['zq_fail']}, apart {codes['zq_apart']}, "
                       f"at_end {codes['zq_at_end']}, long_ok {codes['zq_long_ok']}, state {s['state']} (7 = fail), "
                       f"ports {int(self.dut.pdcal.value)}/{int(self.dut.pucal.value)} (reset 7/7)")
            return codes
        ok = not codes["zq_fail"] and abs(codes["pdcal"] - free["pdcal"]) <= 1 and abs(codes["pucal"] - free["pucal"]) <= 1
        # for the record: the offset-free comparator's pull-up against the pull-down code the RTL found
        plain = Model(ref.offset_moved(self.model.data, None))
        pu_at = ref.crossing_code([plain.zq_cmp(1, codes["pdcal"], c, 0) for c in range(16)])[0]
        # each side against its own target: the pull-down as above, the pull-up against the pull-down the RTL found
        self.check("zq_offset_side_within_one_code", not codes["zq_fail"] and abs(codes["pdcal"] - free["pdcal"]) <= 1
                   and abs(codes["pucal"] - pu_at) <= 1,
                   f"{spec['sigmas']:+g} sigma: pull-down {codes['pdcal']} against the offset-free comparator's "
                   f"{free['pdcal']}; pull-up {codes['pucal']} against its {pu_at} on the pull-down {codes['pdcal']}")
        self.check("zq_offset_within_one_code", ok,
                   f"{spec['sigmas']:+g} sigma ({self.model.cmp_sigma_v * 1e3:.1f} mV a sigma): codes "
                   f"{codes['pdcal']}/{codes['pucal']} (fail {codes['zq_fail']}, orders pd {codes['pd_ab']} pu "
                   f"{codes['pu_ab']}), the offset-free comparator's {free['pdcal']}/{free['pucal']} (its pull-up "
                   f"against the found pull-down {codes['pdcal']}: {pu_at})", miss=True)
        return codes

    async def case_closed_eye(self, spec):
        for name, value in QUICK.items():          # short points (they hold the Vref DAC's settling): the bench's time
            await self.write(name, value)
        s = await self.wait_state({S_MISSION, S_FAIL}, 1_000_000, step=256)
        codes = await self.codes()
        self.check("closed_eye_train_fail", s is not None and s["state"] == S_FAIL and codes["train_fail"]
                   and not codes["train_timeout"] and not codes["zq_fail"],
                   f"state {None if s is None else s['state']}, train_fail {codes['train_fail']}, "
                   f"timeout {codes['train_timeout']}, read swing x {spec.get('scale')}")
        init_v, init_d = await self.read("VREF_INIT"), await self.read("DLY_INIT")
        self.check("closed_eye_codes_back_to_init", codes["vref"] == init_v and codes["dly"] == init_d,
                   f"vref {codes['vref']} dly {codes['dly']}, init {init_v} {init_d}")
        return codes

    async def case_zq_timeout(self, spec):
        await self.write("ZQ_TMO", spec["limit"])
        await self.write("CTRL", CTRL_DEFAULT | 1)
        s = await self.wait_state({S_MISSION, S_FAIL}, 20_000, step=32)
        codes = await self.codes()
        self.check("zq_timeout_fires", codes["zq_timeout"] and codes["zq_fail"] and s is not None and s["state"] == S_FAIL,
                   f"limit {spec['limit']} cycles: timeout {codes['zq_timeout']}, fail {codes['zq_fail']}, "
                   f"state {None if s is None else s['state']}")
        self.check("zq_timeout_codes_not_loaded", codes["pdcal"] == 7 and codes["pucal"] == 7,
                   f"found {codes['pdcal']}/{codes['pucal']} (reset 7/7)")
        return codes

    async def case_train_timeout(self, spec):
        await self.write("TRAIN_TMO", spec["limit"])
        await self.write("CTRL", CTRL_DEFAULT | 1)
        s = await self.wait_state({S_MISSION, S_FAIL}, 200_000, step=64)
        codes = await self.codes()
        self.check("train_timeout_fires", codes["train_timeout"] and codes["train_fail"] and s is not None
                   and s["state"] == S_FAIL and not codes["zq_fail"],
                   f"limit {spec['limit']} x 256 cycles: timeout {codes['train_timeout']}, fail {codes['train_fail']}, "
                   f"state {None if s is None else s['state']}")
        return codes

    async def case_frame_timeout(self, spec):
        """Training ends well, then the DRAM sends no burst (the lines stay at ones from the framing state on): no DQ
        finds a burst start, and ospod_ctrl ends the framing 1,040 cycles after it began with frame_fail and the gate
        closed."""
        for name, value in QUICK.items():          # short points (they hold the Vref DAC's settling): the bench's time
            await self.write(name, value)
        self.dut.no_burst.value = 1
        s = await self.wait_state({S_FRAME, S_MISSION, S_FAIL}, 1_000_000, step=64)
        framing = s is not None and s["state"] == S_FRAME
        s = await self.wait_state({S_MISSION, S_FAIL}, 1_200, step=16) if framing else s
        codes = await self.codes()
        status = await self.status()
        self.dut.no_burst.value = 0
        self.check("frame_timeout_fires", framing and s is not None and s["state"] == S_FAIL and status["frame_fail"]
                   and not status["framed"] and not codes["mission"],
                   f"framing reached {framing}, state {None if s is None else s['state']} (7 = fail), frame_fail "
                   f"{status['frame_fail']}, framed {status['framed']}, mission {codes['mission']}")
        self.check("frame_timeout_after_training", codes["train_done"] and not codes["train_fail"]
                   and not codes["zq_fail"], f"train_done {codes['train_done']}, train_fail {codes['train_fail']}, "
                   f"zq_fail {codes['zq_fail']}")
        self.check("frame_timeout_gate_closed", int(self.dut.dqs_en.value) == 0,
                   f"dqs_en {int(self.dut.dqs_en.value)} after the failed framing")
        return codes

    async def case_regs(self, spec):
        dut = self.dut
        # reset values (docs/registers.md)
        defaults = {"ID": 0x0D05, "CTRL": CTRL_DEFAULT, "LEGS": 0x0F3F, "ZQ_TMO": 4096, "ZQ_SETTLE": 16,
                    "TRAIN_TMO": 1024, "TRAIN_BITS": 512, "VREF_INIT": 33, "DLY_INIT": 1 << (self.dly_bits - 1),
                    "TRAIN_SETTLE": 16, "OVR_ZQ": 0x0707, "OVR_VREF": 33, "OVR_DLY": 0, "DLYCAL": 0, "DLYCAL_H2": 0,
                    "IDLE": ref.IDLE_EXIT_WAIT << 8, "ZQ_INTERVAL": ref.ZQ_INTERVAL_RESET, "ZQ_CHOP": 0x7777,
                    "GATE": 0x0800, "GATE_LIMITS": 0xFF00, "GATE_STATUS": 0, "WC": 0, "WC_STATUS": 0, "WC_WIN": 0,
                    "WC_CODES": 0}
        got = {k: await self.read(k) for k in defaults}
        self.check("reg_reset_values", got == defaults,
                   "all as the register page" if got == defaults else f"read {got}")
        # let the sequence finish, then write and read back every setting (restored afterwards)
        s = await self.wait_state({S_MISSION, S_FAIL}, 1_500_000, step=256)
        self.check("regs_sequence_done", s is not None and s["state"] == S_MISSION, f"state {None if s is None else s['state']}")
        found = await self.codes()
        rw = {"ZQ_TMO": 0xA5C3, "ZQ_SETTLE": 0x5A, "TRAIN_TMO": 0x3C96, "TRAIN_BITS": 0x1234, "VREF_INIT": 0x2A,
              "DLY_INIT": (1 << self.dly_bits) - 3, "TRAIN_SETTLE": 0x77, "LEGS": 0x2A55, "IDLE": 0x2A00,
              "ZQ_INTERVAL": 0x1234, "GATE_LIMITS": 0x3C96}
        bad = []
        for name, value in rw.items():
            await self.write(name, value)
            back = await self.read(name)
            if back != value:
                bad.append(f"{name} wrote {value:#x} read {back:#x}")
            await self.write(name, defaults[name])
        self.check("reg_write_read", not bad, f"{len(rw)} settings written and read back" if not bad else "; ".join(bad))
        before = {k: await self.read(k) for k in ("ID", "STATUS", "ZQ_CODES", "TRAIN_CODES", "DLYCAL", "DLYCAL_H2",
                                                  "ZQ_STATUS", "ZQ_CHOP", "GATE_STATUS", "WC_STATUS", "WC_WIN",
                                                  "WC_CODES")}
        for k in before:
            await self.write(k, 0xFFFF ^ before[k])
        after = {k: await self.read(k) for k in before}
        self.check("reg_read_only", after == before, f"before {before}, after writing their complement {after}")
        # overrides reach the analog ports; off, the found codes come back. The driver's codes wait for a quiet bus:
        # while the mission reads (the ODT on) the override is pending and the ports keep the codes in force
        opd, opu = (found["pdcal"] + 5) % 16, (found["pucal"] + 3) % 16
        ov, od = (found["vref"] + 17) % 64, (found["dly"] + 9) % (1 << self.dly_bits)
        await self.write("OVR_ZQ", (1 << 12) | (opu << 8) | (1 << 4) | opd)
        await self.write("OVR_VREF", 0x8000 | ov)
        await self.write("OVR_DLY", 0x8000 | od)
        await self.cycles(2)
        held = (int(dut.pdcal.value), int(dut.pucal.value), int(dut.pu_en.value))
        zs = zq_status_bits(await self.read("ZQ_STATUS"))
        self.check("override_waits_for_a_quiet_bus", held == (found["pdcal"], found["pucal"], 0x0F) and zs["pending"],
                   f"reading (pu_en {held[2]:#x}): ports {held[:2]}, the codes in force {found['pdcal']}/{found['pucal']}; "
                   f"ZQ_STATUS.PENDING {zs['pending']}")
        await self.write("CTRL", CTRL_DEFAULT & ~0x20)          # the read gate closed: the bus quiet
        await self.cycles(GATE_DRAIN)
        ports = (int(dut.pdcal.value), int(dut.pucal.value), int(dut.vref_code.value), int(dut.dly_code.value))
        zq = await self.read("ZQ_CODES")
        zs = zq_status_bits(await self.read("ZQ_STATUS"))
        self.check("override_reaches_ports", ports == (opd, opu, ov, od) and (zq & 0xFF) == (found["pucal"] << 4 | found["pdcal"])
                   and zq >> 8 == (opu << 4 | opd) and not zs["pending"],
                   f"ports {ports} for overrides {(opd, opu, ov, od)}; found codes still read {zq & 15}/{(zq >> 4) & 15}, "
                   f"in force {(zq >> 8) & 15}/{zq >> 12}; pending {zs['pending']}")
        await self.write("OVR_ZQ", (opu << 8) | opd)
        await self.write("OVR_VREF", ov)
        await self.write("OVR_DLY", od)
        await self.cycles(2)
        ports = (int(dut.pdcal.value), int(dut.pucal.value), int(dut.vref_code.value), int(dut.dly_code.value))
        self.check("override_off_restores", ports == (found["pdcal"], found["pucal"], found["vref"], found["dly"]),
                   f"ports {ports}, found {(found['pdcal'], found['pucal'], found['vref'], found['dly'])}")
        # the gate's override: GATE reads the position in force and gate_ph carries its fine phase; off, the trained
        # position comes back (the read gate is closed here: no read in flight)
        trained = await self.read("GATE")
        other = (trained & 0xFF) ^ 0x2D
        await self.write("GATE", 0x8000 | (trained & 0x0F00) | other)
        await self.cycles(2)
        with_ovr, ph = await self.read("GATE"), int(dut.gate_ph.value)
        await self.write("GATE", trained & 0x0F00)
        await self.cycles(2)
        back, ph_back = await self.read("GATE"), int(dut.gate_ph.value)
        self.check("gate_override_reaches_port", with_ovr == (0x8000 | (trained & 0x0F00) | other) and ph == other % 8
                   and back == trained and ph_back == trained % 8,
                   f"trained GATE {trained:#06x}; the override {other} reads {with_ovr:#06x}, gate_ph {ph}; off, "
                   f"{back:#06x}, gate_ph {ph_back}")
        # the leg enables with the gate closed and no write: every leg off
        await self.cycles(GATE_DRAIN)
        legs_off = (int(dut.pu_en.value), int(dut.pd_en.value), int(dut.dqs_drive.value), int(dut.dqs_en.value))
        self.check("legs_off_when_not_reading", legs_off == (0, 0, 0, 0),
                   f"mission, neither reading nor writing: pu_en {legs_off[0]:#x} pd_en {legs_off[1]:#x} strobe driver "
                   f"{legs_off[2]} gate {legs_off[3]} (the ODT only while the gate is open)")
        await self.write("CTRL", CTRL_DEFAULT)
        await self.cycles(4)
        # leg enables: read termination now (4 pull-up legs), then write mode (6 legs each side)
        legs_rd = (int(dut.pu_en.value), int(dut.pd_en.value), int(dut.tx_nib.value), int(dut.dqs_en.value),
                   int(dut.dqs_drive.value))
        self.check("legs_read_odt", legs_rd == (0x0F, 0, 0xFFFFFFFF, 1, 0),
                   f"pu_en {legs_rd[0]:#x} pd_en {legs_rd[1]:#x} tx_nib {legs_rd[2]:#x} gate {legs_rd[3]} "
                   f"strobe driver {legs_rd[4]}")
        # the write path: user words, then PRBS7, bit 0 first, nibble bit 0 first
        words = [(0x1234 * (i + 1) + 0x0F0F) & 0xFFFF for i in range(8)]
        dut.tx_word.value = sum(w << (16 * i) for i, w in enumerate(words))
        await self.write("CTRL", CTRL_DEFAULT | 0x10)
        await self.cycles(8)
        legs_wr = (int(dut.pu_en.value), int(dut.pd_en.value), int(dut.dqs_en.value), int(dut.dqs_nib.value),
                   int(dut.dqs_drive.value))
        strobe = 0b1010 if wl_setting(await self.read("WL"))[0] % 2 else 0b0101     # the write-leveling slip's parity
        self.check("legs_write", legs_wr == (0x3F, 0x3F, 0, strobe, 1),
                   f"pu_en {legs_wr[0]:#x} pd_en {legs_wr[1]:#x} gate {legs_wr[2]} dqs_nib {legs_wr[3]:#06b} "
                   f"strobe driver {legs_wr[4]}")
        nibs = await self.nibbles(16)
        ok = True
        for i in range(8):
            stream = [(n >> (4 * i + b)) & 1 for n in nibs for b in range(4)]
            want = [(words[i] >> k) & 1 for k in range(16)] * 4
            ok &= any(stream[o:o + 48] == want[:48] for o in range(16))
        self.check("tx_user_words", ok, "each DQ's nibbles carry its word, bit 0 first (16 nibbles looked at)")
        await self.write("CTRL", CTRL_DEFAULT | 0x10 | 0x08)
        await self.cycles(4)
        nibs = await self.nibbles(64)
        period = list(ref.PERIOD) * 3
        ok = True
        for i in range(8):
            stream = [(n >> (4 * i + b)) & 1 for n in nibs for b in range(4)]
            ok &= any(stream[:200] == period[o:o + 200] for o in range(127))
        self.check("tx_prbs7", ok, "each DQ's nibble stream is PRBS7 (x^7 + x^6 + 1) in order, 256 bits looked at")
        await self.write("CTRL", CTRL_DEFAULT)
        # a short ZQ calibration on the same model keeps the codes (the long search's end point)
        clocks = int(dut.cmp_clocks.value)
        await self.write("CTRL", CTRL_DEFAULT | 0x04)
        await self.cycles(400)
        zq = await self.read("ZQ_CODES")
        s = await self.status()
        n = int(dut.cmp_clocks.value) - clocks
        chop = chop_codes(await self.read("ZQ_CHOP"))
        self.check("zq_short_keeps_codes", (zq & 0xFF) == (found["pucal"] << 4 | found["pdcal"]) and s["zq_done"]
                   and not s["zq_fail"] and n == 8 and chop == (found["pd_ab"], found["pu_ab"]),
                   f"codes {zq & 15}/{(zq >> 4) & 15} for {found['pdcal']}/{found['pucal']}, orders {chop} for "
                   f"{(found['pd_ab'], found['pu_ab'])}, {n} comparator clocks (2 an order, two orders a side)")
        # drift: the replica's resistance tables moved up by one code (R'(c) = R(c - 1)); a short calibration
        # must step each code by one, to where a long search on the drifted replica would end
        data = json.loads(json.dumps(self.model.data))
        for key in ("pd_ohm", "pu_ohm"):
            table = data["zq"][key]
            data["zq"][key] = [table[0] * 1.1] + table[:-1]
        drifted = Model(data)
        exp = ref.expected_zq(drifted)
        short = ref.expected_short(drifted, {"pd_ab": found["pd_ab"], "pu_ab": found["pu_ab"]})
        dut.cmp_table.value = ref.cmp_table(drifted)
        clocks = int(dut.cmp_clocks.value)
        await self.write("CTRL", CTRL_DEFAULT | 0x04)
        await self.cycles(400)
        zq = await self.read("ZQ_CODES")
        s = await self.status()
        chop = chop_codes(await self.read("ZQ_CHOP"))
        got = (zq & 15, (zq >> 4) & 15)
        n = int(dut.cmp_clocks.value) - clocks
        self.check("zq_short_tracks_drift", got == (exp["pdcal"], exp["pucal"]) and s["zq_done"] and not s["zq_fail"]
                   and short["ok"] and got == (short["pdcal"], short["pucal"]) and chop == (short["pd_ab"], short["pu_ab"])
                   and n == short["tries"] and abs(got[0] - found["pdcal"]) <= 1 and abs(got[1] - found["pucal"]) <= 1,
                   f"codes {got[0]}/{got[1]} (orders {chop}, {n} comparator clocks) from {found['pdcal']}/{found['pucal']}; "
                   f"the short rule (ospod.rtl.expected_short) gives {short}; a long search on the drifted replica "
                   f"{exp['pdcal']}/{exp['pucal']}")
        dut.cmp_table.value = ref.cmp_table(self.model)
        return found

    async def mission(self, quick=False):
        """Wait for the sequence to end in mission (a failed check if not); return the codes found. quick: write
        TRAIN_SETTLE 8 and TRAIN_BITS 256 first (while ZQ runs, before training), for the bench's time, in a case
        whose checks do not rest on the training's own settings (they hold the Vref DAC's settling, and 256 bits hold two
        PRBS7 periods: every point passes or fails as at 512)."""
        if quick:
            for name, value in QUICK.items():
                await self.write(name, value)
        s = await self.wait_state({S_MISSION, S_FAIL}, 1_500_000, step=256)
        self.check("sequence_ends_in_mission", s is not None and s["state"] == S_MISSION,
                   f"state {None if s is None else s['state']} (4 = mission)")
        return await self.codes()

    def held(self):
        """What idle must keep: the codes on the analog ports and the replica's."""
        d = self.dut
        return {name: int(getattr(d, name).value) for name in ("pdcal", "pucal", "vref_code", "dly_code", "zq_pdcal", "zq_pucal")}

    async def kept(self):
        """The registers that hold what training and framing found."""
        return {k: await self.read(k) for k in ("ZQ_CODES", "TRAIN_CODES", "IN_FORCE", "WIN_DLY", "WIN_VREF", "D1",
                                                 "DLYCAL", "ALIGN_LO", "ALIGN_HI", "FRAME_LO", "FRAME_HI")}

    async def exit_timing(self, release):
        """Release the request (an awaitable that lowers it at a clock edge), then count the clock edges from
        that edge to vref_en high and to mission with the gate open. Returns (vref_edges, ready_edges)."""
        dut = self.dut
        await release()
        vref_at = ready_at = None
        for n in range(1, 65):
            await RisingEdge(dut.clk75)
            await Timer(100, unit="ps")
            if vref_at is None and int(dut.vref_en.value) == 1:
                vref_at = n
            if ready_at is None and int(dut.dqs_en.value) == 1 and (int(dut.dut.cstate.value) == S_MISSION):
                ready_at = n
            if ready_at is not None and vref_at is not None:
                break
        return vref_at, ready_at

    def idle_outputs(self):
        d = self.dut
        return {"state": int(d.dut.cstate.value), "vref_en": int(d.vref_en.value), "dqs_en": int(d.dqs_en.value),
                "zq_en": int(d.zq_en.value), "dqs_drive": int(d.dqs_drive.value), "pu_en": int(d.pu_en.value),
                "pd_en": int(d.pd_en.value), "tx_nib": int(d.tx_nib.value)}

    def burst_words(self, want, match=8, count=64):
        """The first `count` recorded words of each DQ: (index of the first word where `match` words of want[0:]
        begin, the words from there), per DQ; (None, []) where want's start is not found."""
        rec = int(self.dut.rec.value)
        out = []
        for i in range(8):
            got = [(rec >> ((64 * i + w) * 16)) & 0xFFFF for w in range(count)]
            first = next((w for w in range(count - match) if got[w:w + match] == want[:match]), None)
            out.append((first, got[first:] if first is not None else []))
        return out

    async def case_idle(self, spec):
        dut = self.dut
        await self.mission(quick=True)
        want_idle = {"state": S_IDLE, "vref_en": 0, "dqs_en": 0, "zq_en": 0, "dqs_drive": 0, "pu_en": 0, "pd_en": 0,
                     "tx_nib": 0xFFFFFFFF}
        want = prbs_words(64)
        idle_reg = await self.read("IDLE")
        for how in ("register", "pin"):
            ports, regs = self.held(), await self.kept()
            if how == "register":
                await self.write("IDLE", idle_reg | 1)
            else:
                await FallingEdge(dut.clk75)
                dut.idle_req.value = 1
            await self.cycles(GATE_DRAIN)
            seen = self.idle_outputs()
            self.check(f"idle_entry_{how}", seen == want_idle,
                       f"{seen}; idle wants {want_idle} (the Vref DAC, the gate and the ZQ branch off, every leg off: "
                       f"the pins on the DRAM's own termination)")
            await self.cycles(2000)
            after_ports, after_regs = self.held(), await self.kept()
            self.check(f"idle_keeps_codes_{how}", after_ports == ports and after_regs == regs
                       and int(dut.dut.cstate.value) == S_IDLE,
                       f"ports {after_ports} (before {ports}); registers {'as before' if after_regs == regs else after_regs} "
                       f"after 2000 cycles of idle")
            dut.rec_arm.value = 1
            dut.rec_clear.value = 1
            if how == "register":
                release = lambda: self.write("IDLE", idle_reg)       # noqa: E731
            else:
                async def release():
                    await FallingEdge(dut.clk75)
                    dut.idle_req.value = 0
                    await RisingEdge(dut.clk75)
            vref_at, ready_at = await self.exit_timing(release)
            dut.rec_clear.value = 0
            self.check(f"idle_exit_timing_{how}", vref_at == ref.VREF_EN_CLOCKS and ready_at == ref.IDLE_READY_CLOCKS,
                       f"vref_en after {vref_at} and mission with the gate open after {ready_at} clock edges from the "
                       f"request's fall (ospod.rtl: {ref.VREF_EN_CLOCKS} and {ref.IDLE_READY_CLOCKS})")
            waited = 0
            while int(dut.rec_count.value) < 8 * 64 and waited < 400:
                await self.cycles(16)
                waited += 16
            words = self.burst_words(want)
            bad = [f"DQ{i}: " + ("no PRBS7 start" if first is None else f"from word {first}, {len(got)} words, "
                                 f"first differing {next((w for w in range(len(got)) if got[w] != want[w]), None)}")
                   for i, (first, got) in enumerate(words) if first is None or got != want[:len(got)] or len(got) < 32]
            firsts = sorted({first for first, _ in words if first is not None})
            self.check(f"idle_exit_data_{how}", not bad and self.held() == ports,
                       f"after the exit, every DQ's words from the new burst's first on are PRBS7 from its first word "
                       f"to the end of the record (its first data word {firsts} words after mission: the DRAM's "
                       f"preamble and the pipeline), on the codes held: " + ("yes" if not bad else "; ".join(bad[:3])))
        # a request again while exiting: back to idle, the Vref DAC off again
        await self.write("IDLE", idle_reg | 1)
        await self.cycles(8)
        await self.write("IDLE", idle_reg)
        await self.cycles(4)
        midway = (int(dut.vref_en.value), int(dut.dut.cstate.value))
        await self.write("IDLE", idle_reg | 1)
        await self.cycles(2)
        back = self.idle_outputs()
        await self.write("IDLE", idle_reg)
        await self.cycles(ref.IDLE_READY_CLOCKS + 4)
        end = await self.status()
        self.check("idle_request_while_exiting", midway == (1, S_IDLE) and back == want_idle and end["state"] == S_MISSION,
                   f"exiting: vref_en {midway[0]} in state {midway[1]}; requested again: {back}; released: state {end['state']}")
        return await self.codes()

    async def read_burst(self, cycles, want, ctrl=CTRL_DEFAULT):
        """A mission read of `cycles` word clocks (CTRL = ctrl, RD_EN in it: the gate and the ODT on), the DRAM's
        burst recorded from the gate's opening; returns the DQ whose words from the burst's first on are not PRBS7
        from its first word (at least 16 words of each DQ looked at), with the reason."""
        dut = self.dut
        dut.rec_arm.value = 1
        dut.rec_clear.value = 1
        await self.write("CTRL", ctrl)
        dut.rec_clear.value = 0
        await self.cycles(cycles)
        dut.rec_arm.value = 0                                   # the record ends with the burst
        await self.cycles(1)
        count = int(dut.rec_count.value) // 8
        await self.write("CTRL", ctrl & ~0x20)                # the gate closed: a gap
        return [f"DQ{i}: " + ("no PRBS7 start" if first is None else f"from word {first}, {len(got)} words, first "
                              f"differing {next((w for w in range(len(got)) if got[w] != want[w]), None)}")
                for i, (first, got) in enumerate(self.burst_words(want, count=count))
                if first is None or got != want[:len(got)] or len(got) < 16]

    async def dq_streams(self, nibbles, each=None):
        """The eight DQ's bit streams on tx_nib over `nibbles` CKD cycles (10 ps after each edge, nibble bit 0
        first); each(), if given, is called at every nibble."""
        out = [[] for _ in range(8)]
        for _ in range(nibbles):
            await RisingEdge(self.dut.ckd)
            await Timer(10, unit="ps")
            n = int(self.dut.tx_nib.value)
            for i in range(8):
                out[i] += [(n >> (4 * i + b)) & 1 for b in range(4)]
            if each is not None:
                each()
        return out

    async def write_burst(self, cycles, skip=16, nibbles=40):
        """A mission write of `cycles` word clocks with CTRL.TX_PRBS (the driver on, LEGS.WR both sides), the nibbles
        taken from `skip` word clocks in; each DQ's 127 bits from the 16th of them must be a cyclic shift of PRBS7 and
        the DRAM's receiver (Model.write_bits at the driver's codes and legs on the ports, Model.at_codes) must
        decide each of them right. Returns the DQ that fail, with the reason."""
        dut = self.dut
        await self.write("CTRL", 0x02 | 0x10 | 0x08)            # AUTO, WRITE, TX_PRBS; RD_EN 0: no read gate
        await self.cycles(skip)
        ports = set()
        out = await self.dq_streams(nibbles, lambda: ports.add((int(dut.pdcal.value), int(dut.pucal.value),
                                                                 popcount(dut.pu_en.value), popcount(dut.pd_en.value))))
        await self.cycles(max(0, cycles - skip - nibbles // 4))
        await self.write("CTRL", 0x02)                          # a gap: neither a write nor a read gate
        bad = []
        if len(ports) != 1:
            return [f"the driver's codes or legs moved during the burst: {sorted(ports)}"]
        pdcal, pucal, pu_legs, pd_legs = ports.pop()
        model = self.model_at(pdcal, pucal, pd_legs, 0)
        for i, stream in enumerate(out):
            period = stream[16:16 + 127]
            if not ref.is_prbs7_period(period):
                bad.append(f"DQ{i}: not PRBS7")
            elif list(model.write_bits(period)) != period:
                wrong = sum(int(a != b) for a, b in zip(model.write_bits(period), period))
                bad.append(f"DQ{i}: {wrong} of 127 bits decided wrong at pdcal {pdcal}, {pd_legs} legs")
        return bad

    async def case_pzq(self, spec):
        """Periodic calibrations through the replica's drift, with the bus carrying read and write bursts: each
        calibration's new code waits for a gap between bursts (ZQ_STATUS.PENDING), every burst's data error-free
        on the model at the codes in force."""
        dut = self.dut
        found = await self.mission(quick=True)
        base = self.model.data
        drift = ref.pzq_drift(ref.model_temp(self.model))
        await self.cycles(64)
        want = prbs_words(64)
        prev = {"pdcal": found["pdcal"], "pucal": found["pucal"], "pd_ab": found["pd_ab"], "pu_ab": found["pu_ab"]}
        ends = (0, 15)
        steps, far, off_range, missed, disturbed, unapplied, rd_bad, wr_bad = [], [], [], [], [], [], [], []
        bursts = 0
        changes0 = int(dut.code_changes.value)
        await self.write("CTRL", CTRL_DEFAULT & ~0x20)          # the mission's read ends: bursts from here on
        await self.cycles(16)
        await self.write("ZQ_INTERVAL", 1)
        for j, factor in enumerate(drift + [drift[-1]] * 2):
            drifted = Model(ref.drifted(base, factor))
            exp = ref.expected_zq(drifted)
            dut.cmp_table.value = ref.cmp_table(drifted)
            self.legs_model = drifted
            clocks, pzq_ends = int(dut.cmp_clocks.value), int(dut.pzq_ends.value)
            # the comparator clocks a short calibration gives from the kept orders: 2 or 3 an order, 1 or 2 at an end
            orders = prev["pd_ab"] + prev["pu_ab"]
            lo, hi = sum(1 if c in ends else 2 for c in orders), sum(2 if c in ends else 3 for c in orders)
            ended = False
            for k in range(24):                       # bursts until the calibration has ended and a gap has passed
                bad = await self.read_burst(48, want)
                rd_bad += [f"interval {j} burst {k}: {b}" for b in bad]
                await self.cycles(16)
                bad = await self.write_burst(40)
                wr_bad += [f"interval {j} burst {k}: {b}" for b in bad]
                bursts += 2
                if ended:
                    break
                state = int(dut.dut.cstate.value)
                if state not in (S_MISSION, S_PZQ) or int(dut.dut.mission.value) != 1:
                    disturbed.append(f"interval {j}: state {state}")
                ended = int(dut.pzq_ends.value) > pzq_ends
                await self.cycles(16)
            n_clk = int(dut.cmp_clocks.value) - clocks
            if not ended or int(dut.pzq_ends.value) - pzq_ends != 1 or not lo <= n_clk <= hi:
                missed.append(f"interval {j}: {int(dut.pzq_ends.value) - pzq_ends} calibrations, {n_clk} comparator "
                              f"clocks (from the orders {orders}: {lo} to {hi})")
            got = await self.codes()
            steps.append(max(abs(got[k] - prev[k]) for k in ("pdcal", "pucal")))
            steps.append(max(abs(a - b) for k in ("pd_ab", "pu_ab") for a, b in zip(got[k], prev[k])))
            if not all(1 <= c <= 14 for c in (got["pdcal"], got["pucal"])):
                off_range.append(f"interval {j}: {got['pdcal']}/{got['pucal']}")
            if exp["pd_fail"] or exp["pu_fail"] or abs(got["pdcal"] - exp["pdcal"]) > 1 or abs(got["pucal"] - exp["pucal"]) > 1:
                far.append(f"x{factor:.2f}: {got['pdcal']}/{got['pucal']} against {exp['pdcal']}/{exp['pucal']}")
            if (got["pdcal_in_force"], got["pucal_in_force"]) != (got["pdcal"], got["pucal"]) or got["zq_pending"] \
                    or got["zq_fail"]:
                unapplied.append(f"interval {j}: found {got['pdcal']}/{got['pucal']}, in force {got['pdcal_in_force']}/"
                                 f"{got['pucal_in_force']}, pending {got['zq_pending']}, fail {got['zq_fail']}")
            prev = {k: got[k] for k in prev}
        await self.write("ZQ_INTERVAL", ref.ZQ_INTERVAL_RESET)
        await self.write("CTRL", CTRL_DEFAULT)
        end_exp = ref.expected_zq(Model(ref.drifted(base, drift[-1])))
        span = sorted({ref.expected_zq(Model(ref.drifted(base, f)))["pdcal"] for f in drift})
        changes = int(dut.code_changes.value) - changes0
        self.check("pzq_runs_each_interval", not missed, "; ".join(missed) or
                   f"{len(drift) + 2} periodic calibrations, one an interval of 1024 cycles, each with 2 or 3 comparator "
                   f"clocks an order (1 or 2 for an order at 0 or 15)")
        self.check("pzq_steps_at_most_one", max(steps) <= 1, f"code steps per calibration (side codes, orders' codes) {steps}")
        self.check("pzq_codes_inside", not off_range, "; ".join(off_range) or "every code inside 1..14")
        self.check("pzq_tracks_drift", not far and (prev["pdcal"], prev["pucal"]) == (end_exp["pdcal"], end_exp["pucal"]),
                   ("; ".join(far) + "; " if far else "") + f"drift x{min(drift):.3f}..x{max(drift):.3f} over "
                   f"{ref.TEMP_RANGE[0]:.0f}..{ref.TEMP_RANGE[1]:.0f} degC from the model's {ref.model_temp(self.model):.0f} "
                   f"(the long search's pull-down codes over it {span}, found {found['pdcal']}); at the end "
                   f"{prev['pdcal']}/{prev['pucal']}, the long search {end_exp['pdcal']}/{end_exp['pucal']}")
        self.check("pzq_codes_applied_between_bursts", not unapplied and changes > 0 and int(dut.code_bad.value) == 0,
                   ("; ".join(unapplied) + "; " if unapplied else "") + f"{changes} changes of the driver's codes over "
                   f"{bursts} bursts, {int(dut.code_bad.value)} with a leg enable on in the cycle before or after; each "
                   f"calibration's codes in force after the next gap")
        self.check("pzq_reads_error_free", not rd_bad, "; ".join(rd_bad[:4]) or f"{bursts // 2} read bursts: every DQ's "
                   "words PRBS7 from the burst's first word, on the model at the codes in force")
        self.check("pzq_writes_error_free", not wr_bad, "; ".join(wr_bad[:4]) or f"{bursts // 2} write bursts: every DQ "
                   "PRBS7, decided right by the DRAM's receiver on the model at the codes in force")
        self.check("pzq_mission_undisturbed", not disturbed, "; ".join(disturbed) or "in mission (or PZQ) throughout")
        dut.cmp_table.value = ref.cmp_table(self.model)
        self.legs_model = None
        return found

    async def lanes(self, words, ctrl):
        """Hold eight words on tx_word in mission write with CTRL = ctrl; return the nine lanes' bit streams
        (DQ0..DQ7, DBI_n) over 32 nibbles."""
        dut = self.dut
        dut.tx_word.value = sum(w << (16 * i) for i, w in enumerate(words))
        await self.write("CTRL", ctrl)
        await self.cycles(6)
        out = [[] for _ in range(9)]
        for _ in range(32):
            await RisingEdge(dut.ckd)
            await Timer(10, unit="ps")
            n, d = int(dut.tx_nib.value), int(dut.dbi_nib.value)
            for b in range(4):
                for i in range(8):
                    out[i].append((n >> (4 * i + b)) & 1)
                out[8].append((d >> b) & 1)
        return out

    async def case_dbi(self, spec):
        await self.mission(quick=True)
        rng = __import__("random").Random(7)
        sets = [[0] * 8, [0xFFFF] * 8, [0x00FF] * 4 + [0xFF00] * 4,          # all low, all high, four low a beat
                [0x0000] * 5 + [0xFFFF] * 3]                                 # five low a beat
        sets += [[rng.getrandbits(16) for _ in range(8)] for _ in range(12)]
        wrong, crowded, plain_bad = [], [], []
        z_off = z_on = 0.0
        for k, words in enumerate(sets):
            sent, dbi = ref.dbi_encode(words)
            streams = await self.lanes(words, CTRL_DEFAULT | 0x10 | 0x40)
            want = [[(w >> j) & 1 for j in range(16)] * 2 for w in sent + [dbi]]
            if not any(all(st[o:o + 32] == wt for st, wt in zip(streams, want)) for o in range(16)
                       if all(len(st) >= o + 32 for st in streams)):
                wrong.append(f"set {k}")
            most = max(sum(1 - st[t] for st in streams) for t in range(len(streams[0])))
            if most > 4:
                crowded.append(f"set {k}: {most} low")
            plain = await self.lanes(words, CTRL_DEFAULT | 0x10)
            want_plain = [[(w >> j) & 1 for j in range(16)] * 2 for w in words] + [[1] * 32]
            if not any(all(st[o:o + 32] == wt for st, wt in zip(plain, want_plain)) for o in range(16)):
                plain_bad.append(f"set {k}")
            if k >= 4:
                z_off += ref.zeros_per_bit(words) / (len(sets) - 4)
                z_on += ref.zeros_per_bit(sent, dbi) / (len(sets) - 4)
        await self.write("CTRL", CTRL_DEFAULT)
        self.check("dbi_encoding", not wrong, "; ".join(wrong) or f"{len(sets)} word sets: the nine lanes carry "
                   "ospod.rtl.dbi_encode's words and DBI_n, bit 0 first")
        self.check("dbi_at_most_four_low", not crowded, "; ".join(crowded) or "no beat has more than four of nine pins low")
        self.check("dbi_off_is_plain", not plain_bad, "; ".join(plain_bad) or "WR_DBI off: the words as given, DBI_n high")
        self.check("dbi_fewer_zeros", z_on < z_off, f"low pins a data bit on the {len(sets) - 4} random sets: "
                   f"{z_off:.3f} plain, {z_on:.3f} with DBI (DBI_n counted)")
        return {"zeros_plain": z_off, "zeros_dbi": z_on}

    async def data_burst(self, lanes, ctrl, cycles=48):
        """A mission read (CTRL = ctrl, RD_EN in it) whose burst carries the nine lanes' wire bits `lanes` (DQ0..DQ7,
        DBI_n; tb_byte's mission data tables); returns each DQ's first 64 words recorded from the gate's opening."""
        dut = self.dut
        if sum(1 for _ in lanes) != 9 or any(ref.PRE + len(b) + DATA_TAIL > DATA_DL for b in lanes):
            raise ValueError("a data burst has nine lanes of at most DATA_DL bits with the preamble and tail")
        self.data_lanes = [list(b) for b in lanes]
        dut.data_len.value = ref.PRE + len(lanes[0]) + DATA_TAIL
        dut.data_on.value = 1
        dut.rec_arm.value = 1
        dut.rec_clear.value = 1
        await self.write("CTRL", ctrl)                       # the gate opens: the burst (load_point writes data_dec)
        dut.rec_clear.value = 0
        await self.cycles(cycles)
        dut.rec_arm.value = 0
        await self.cycles(1)
        await self.write("CTRL", ctrl & ~0x20)               # the gate closed: a gap
        dut.data_on.value = 0
        self.data_lanes = None
        await self.cycles(16)
        rec = int(dut.rec.value)
        return [[(rec >> ((64 * i + w) * 16)) & 0xFFFF for w in range(64)] for i in range(8)]

    @staticmethod
    def find_run(got, want):
        """The index in `got` where the words `want` stand in order (all of them, none lost or repeated), or None."""
        return next((w for w in range(len(got) - len(want) + 1) if got[w:w + len(want)] == want), None)

    async def case_rd_dbi(self, spec):
        """Read DBI on words of each DQ's own (the kinds' list above)."""
        await self.mission(quick=True)
        await self.write("CTRL", CTRL_DEFAULT & ~0x20)         # the mission's first read (the framing burst) ends
        await self.cycles(16)
        times = ref.rd_dbi_word_times()
        user = [[t[i] for t in times] for i in range(8)]
        encoded = [ref.dbi_encode(t) for t in times]
        wire = [[sent[i] for sent, _ in encoded] for i in range(8)]
        inverted = sum(16 - bin(d).count("1") for _, d in encoded)
        lanes = ref.dbi_lanes(times)
        on = await self.data_burst(lanes, CTRL_DEFAULT | CTRL_RD_DBI)
        ctrl = await self.read("CTRL")
        self.check("rd_dbi_ctrl_reads_back", ctrl == (CTRL_DEFAULT | CTRL_RD_DBI) & ~0x20,
                   f"CTRL {ctrl:#06x} after writing RD_DBI (bit 7) with the gate closed, "
                   f"{(CTRL_DEFAULT | CTRL_RD_DBI) & ~0x20:#06x} expected")
        off = await self.data_burst(lanes, CTRL_DEFAULT)
        n = len(times)
        at_on = [self.find_run(on[i], user[i]) for i in range(8)]
        at_off = [self.find_run(off[i], wire[i]) for i in range(8)]
        self.check("rd_dbi_on_user_words", None not in at_on,
                   f"RD_DBI on: each DQ's {n} words ({sum(ref.RD_DBI_RANDOM)} random, 5 made by hand) found in order "
                   f"in its record at words {at_on} (None: not found)")
        self.check("rd_dbi_beats_aligned", None not in at_on and len(set(at_on)) == 1 and at_on == at_off,
                   f"the first user word at record words {at_on} (RD_DBI on) and {at_off} (off) on DQ0..DQ7: "
                   "one word time on every DQ, so each beat's bit j is the same beat on every lane")
        shown = sum(1 for i in range(8) for a, b in zip(user[i], wire[i]) if a != b)
        self.check("rd_dbi_off_wire_words", None not in at_off and inverted > 0 and shown > 0,
                   f"RD_DBI off: each DQ's {n} words as sent on the wire found at {at_off}; {inverted} of {16 * n} "
                   f"beats inverted by the DRAM (DBI_n low), visible in {shown} of {8 * n} words")
        foreign = [f"DQ{k}'s words in DQ{i}'s place ({how})"
                   for how, got, want in (("on", on, user), ("off", off, wire))
                   for i in range(8) for k in range(8) if k != i and self.find_run(got[i], want[k]) is not None]
        self.check("rd_dbi_dq_in_place", not foreign,
                   "; ".join(foreign[:4]) or f"no DQ's words (RD_DBI on: the user's; off: the wire's) in another DQ's "
                   f"record (random words of its own: {len({tuple(u) for u in user})} distinct tables of 8)")
        bad = await self.read_burst(48, prbs_words(64), CTRL_DEFAULT | CTRL_RD_DBI)
        await self.write("CTRL", CTRL_DEFAULT)
        self.check("rd_dbi_on_prbs7_dbi_n_high", not bad, "; ".join(bad[:3]) or "RD_DBI on, the DRAM's read DBI off "
                   "(DBI_n undriven, high): every DQ's words PRBS7 from the burst's first word, nothing inverted")
        return {"inverted_beats": inverted, "beats": 16 * n}

    # ------------------------------------------------ write leveling
    async def wl_regs(self):
        """WL_STATUS's fields, the setting found (WL_FOUND), the one in force (WL) and its override enable, and the
        ports (wl_ph, wl_dly, the strobe pattern's parity)."""
        st = wl_status_bits(await self.read("WL_STATUS"))
        found = await self.read("WL_FOUND")
        force = await self.read("WL")
        dut = self.dut
        nib = int(dut.dqs_nib.value)
        return st | {"found": wl_setting(found), "in_force": wl_setting(force), "ovr": force >> 15,
                     "ports": (int(dut.wl_ph.value), int(dut.wl_dly.value), nib)}

    def wl_lands(self, setting, skew):
        """(ok, text): the strobe's edge at the setting within one fine step of CK's rising edge at the DRAM."""
        slip, ph, fine = setting
        try:
            phi = ref.wl_phase_ps(self.model.dly_rise_s, slip, ph, fine, skew, self.period_ps)
            step = self.model.dly_step_s(fine) * 1e12
        except ValueError as error:                  # a setting outside the ranges: a failed check
            return False, f"setting {setting}: {error}"
        lo, hi = -3 * ref.WL_SIGMA_PS, step + 3 * ref.WL_SIGMA_PS
        return lo <= phi <= hi, (f"setting slip {slip} ph {ph} fine {fine}: the strobe's edge {phi:+.1f} ps from CK's "
                                 f"rising edge at the DRAM (skew {skew:.1f} ps; within {lo:.1f} .. {hi:.1f}: one step "
                                 f"{step:.1f} ps at the code, the DRAM's sigma {ref.WL_SIGMA_PS} ps x 3)")

    async def check_wl(self, name, skew):
        """The last run: ended without a failure, its setting found lands within one fine step of CK's edge and is in
        force (WL, ports)."""
        got = await self.wl_regs()
        ok, text = self.wl_lands(got["found"], skew)
        self.check(name, ok and got["done"] and not got["fail"] and not got["busy"],
                   f"{text}; WL_STATUS done {got['done']} fail {got['fail']} busy {got['busy']}, {got['points']} points")
        return got

    async def wt_regs(self):
        """WT_STATUS's fields, the trained setting (WT_FOUND), the read latency (WT_LAT) and WL (in force)."""
        st = wt_status_bits(await self.read("WT_STATUS"))
        lat = await self.read("WT_LAT")
        return st | {"trained": wl_setting(await self.read("WT_FOUND")), "lat": lat & 0x3F, "lat_ok": (lat >> 8) & 1,
                     "in_force": wl_setting(await self.read("WL")), "found": wl_setting(await self.read("WL_FOUND"))}

    async def check_wt(self, name, skew):
        """The last write-training run: ended without a failure, its offset the Python twin's at the leveling's setting
        found (ospod.rtl.wt_offset), the trained setting that plus the offset in slip and in force (WL); the DRAM's
        last whole-clock training write (the second pass, at the trained setting; the centring's writes follow it)
        taken from the pattern's first bit."""
        got = await self.wt_regs()
        slip, ph, fine = got["found"]
        want = ref.wt_offset(self.model.dly_rise_s, slip, ph, fine, skew, self.period_ps, self.fifo_ps())
        last = next((w for w in reversed(self.dram_log) if w["training"] and not w["centring"]), None)
        first = None if last is None else last["lanes"][0].index(0) if 0 in last["lanes"][0] else None
        self.check(name, got["done"] and not got["fail"] and not got["busy"] and got["offset"] == want
                   and got["trained"] == (slip + want, ph, fine) and got["in_force"] == got["trained"]
                   and first == ref.WT_ONES,
                   f"WT_STATUS done {got['done']} fail {got['fail']} (no_lat {got['no_lat']} no_match {got['no_match']} "
                   f"range {got['range']}), offset {got['offset']} UI (the twin's {want} at the leveling's {got['found']}, "
                   f"skew {skew:.1f} ps = {skew / self.period_ps:.2f} clocks); WT_FOUND {got['trained']}, in force "
                   f"{got['in_force']}; read latency {got['lat']} word clocks (measured {got['lat_ok']}); the DRAM's "
                   f"last training burst's first zero at bit {first} of DQ0's ({ref.WT_ONES}: the pattern's place)")
        return got

    async def wc_regs(self):
        """Write centring's registers: WC_STATUS's fields, the window (WC_WIN), the offset in force and its override
        enable (WC), the two lines' codes (WC_CODES) and on the ports, and the setting in force (WL)."""
        st = wc_status_bits(await self.read("WC_STATUS"))
        win = await self.read("WC_WIN")
        force = await self.read("WC")
        codes = await self.read("WC_CODES")
        dut = self.dut
        return st | {"lo": signed7(win), "hi": signed7(win >> 8), "in_force": signed7(force), "ovr": force >> 15,
                     "codes": (codes & 0xFF, codes >> 8), "ports": (int(dut.wl_dq_dly.value), int(dut.wl_dly.value)),
                     "setting": wl_setting(await self.read("WL"))}

    def wc_twin(self, fine):
        """The Python twin's centring at the strobe's fine code, the case's mismatch and eye (ospod.rtl.wc_reference)."""
        return ref.wc_reference(self.model.dly_rise_s, fine, self.wc_mismatch_ps, self.wc_eye_ps, self.period_ps / 2)

    async def check_wc(self, name):
        """The last run's write centring: ended without a failure, its window and offset the Python twin's at the
        trained setting's fine code, the offset in force, the two lines' codes ospod.rtl.wc_codes' on the ports and
        in WC_CODES; the residual error (the DQ's arrival less the strobe's at the offset found) printed."""
        got = await self.wc_regs()
        fine = got["setting"][2]
        want = self.wc_twin(fine)
        codes = ref.wc_codes(fine, got["found"])
        residual = ref.wc_error_ps(self.model.dly_rise_s, fine, got["found"], self.wc_mismatch_ps)
        step = self.model.dly_step_s(fine) * 1e12
        self.check(name, got["done"] and not got["fail"] and not got["busy"] and want["ok"]
                   and (got["found"], got["lo"], got["hi"], got["wide"]) == (want["offset"], want["lo"], want["hi"],
                                                                            int(want["wide"]))
                   and got["in_force"] == got["found"] and not got["ovr"] and got["ports"] == codes
                   and got["codes"] == codes and abs(residual) <= step,
                   f"WC_STATUS done {got['done']} fail {got['fail']} (none {got['none']} edge {got['edge']} narrow "
                   f"{got['narrow']} wide {got['wide']}); window {got['lo']} .. {got['hi']}, offset {got['found']} (the twin's {want['lo']} "
                   f".. {want['hi']}, {want['offset']}, at fine {fine}, mismatch {self.wc_mismatch_ps:+.1f} ps, eye "
                   f"{self.wc_eye_ps:.1f} ps); in force {got['in_force']} (override {got['ovr']}); codes DQ / strobe "
                   f"{got['ports']} on the ports, {got['codes']} in WC_CODES (wc_codes: {codes}); residual "
                   f"{residual:+.1f} ps (within the step at the code, {step:.1f} ps)")
        return got

    async def case_wrcentre(self, spec):
        """Write centring against the two lines' mismatch: the power-up run at 0 ps, then CTRL.WRLVL at each of the
        case's mismatches (the run's setting and offset the twins', a user's write stored right on every DQ); a
        mismatch whose window passes the span's end (EDGE) and an eye narrower than WC_MIN codes (NARROW), each
        flagged with the offset and codes kept and the byte back in mission; the WC override on the ports."""
        await self.mission(quick=True)
        await self.check_wc("wc_powerup_centred_0ps")
        for mismatch in spec["mismatches"]:
            self.wc_mismatch_ps = float(mismatch)
            tag = f"mismatch_{mismatch:+.0f}ps"
            got, back = await self.wrlvl_run()
            self.check(f"wc_run_back_{tag}", back and not got["fail"], f"leveling failed {got['fail']}, back in mission {back}")
            await self.check_wt(f"wt_trained_{tag}", self.wl_skew)
            await self.check_wc(f"wc_centred_{tag}")
            await self.write_lands(tag)
        kept = await self.wc_regs()
        for flag, mismatch, eye in (("edge", spec["beyond"], self.wc_eye_ps), ("narrow", spec["mismatches"][-1],
                                                                                 spec["narrow_eye"])):
            self.wc_mismatch_ps, saved, self.wc_eye_ps = float(mismatch), self.wc_eye_ps, float(eye)
            got, back = await self.wrlvl_run()
            wt = await self.wt_regs()
            wc = await self.wc_regs()
            want = self.wc_twin(wt["found"][2])           # the sweep ran at the leveling's fine code (WL_FOUND)
            self.check(f"wc_{flag}_flagged", back and not got["fail"] and wc["done"] and wc["fail"] and wc[flag]
                       and sum(wc[f] for f in ("none", "edge", "narrow")) == 1 and want["reason"] == flag
                       and (wc["lo"], wc["hi"]) == (want["lo"], want["hi"]) and wt["fail"] and not wt["no_match"]
                       and not wt["range"] and wc["in_force"] == kept["in_force"] and wc["found"] == kept["found"]
                       and wc["ports"] == kept["ports"] and wc["setting"] == kept["setting"],
                       f"mismatch {mismatch:+.1f} ps, eye {eye:.1f} ps: WC_STATUS fail {wc['fail']} none {wc['none']} "
                       f"edge {wc['edge']} narrow {wc['narrow']} ({flag} expected; the twin's {want['reason'] or 'ok'}), "
                       f"window {wc['lo']} .. {wc['hi']} (the twin's {want['lo']} .. {want['hi']}); WT_STATUS fail "
                       f"{wt['fail']}; offset in force {wc['in_force']}, found {wc['found']}, codes {wc['ports']}, "
                       f"setting {wc['setting']} (kept: {kept['in_force']}, {kept['found']}, {kept['ports']}, "
                       f"{kept['setting']}); back in mission {back}")
            self.wc_eye_ps = saved
        # the override: WC's value on the ports (the pair of codes), cleared: the trained offset back
        fine = kept["setting"][2]
        other = 5 if kept["found"] != 5 else -7
        await self.write("WC", 0x8000 | (other & 0x7F))
        await self.cycles(8)
        held = await self.wc_regs()
        await self.write("WC", 0)
        await self.cycles(8)
        back = await self.wc_regs()
        self.check("wc_override_reaches_ports", held["in_force"] == other and held["ovr"]
                   and held["ports"] == ref.wc_codes(fine, other) and held["found"] == kept["found"]
                   and back["in_force"] == kept["found"] and not back["ovr"] and back["ports"] == kept["ports"],
                   f"override {other}: in force {held['in_force']} (enable {held['ovr']}), codes DQ / strobe {held['ports']} "
                   f"(wc_codes at fine {fine}: {ref.wc_codes(fine, other)}); cleared: {back['in_force']}, {back['ports']} "
                   f"(trained {kept['found']}, {kept['ports']})")
        return got

    async def write_lands(self, tag):
        """A mission write of a word of each DQ's own (two word clocks): the DRAM takes its first bit on the edge it
        expects, so that each DQ's stored burst is that word twice, within a quarter clock of the edge."""
        dut = self.dut
        words = [(0x5A3C ^ (0x1111 * i) ^ (i << 13)) & 0xFFFF for i in range(8)]
        dut.tx_word.value = sum(w << (16 * i) for i, w in enumerate(words))
        count = len(self.dram_log)
        await self.write("CTRL", 0x02 | 0x10)                   # AUTO, WRITE (user words), no read gate
        await self.cycles(2)
        await self.write("CTRL", 0x02)
        await self.cycles(WT_NIBBLES // 4 + 4)
        dut.tx_word.value = 0
        took = self.dram_log[count] if len(self.dram_log) > count else None
        bad = ["no write taken"] if took is None else [
            f"DQ{i}: stored {sum(b << k for k, b in enumerate(took['lanes'][i][:16])):04x} "
            f"{sum(b << k for k, b in enumerate(took['lanes'][i][16:])):04x} for {w:04x}"
            for i, w in enumerate(words) if took["lanes"][i] != [(w >> k) & 1 for k in range(16)] * 2]
        ok = not bad and abs(took["phi_ps"]) <= self.period_ps / 4
        self.check(f"wt_write_lands_{tag}", ok, "; ".join(bad[:3]) + ("" if took is None else
                   f"; the DRAM's first bit at stream bit {took['bit']}, the strobe {took['phi_ps']:+.1f} ps from the edge it "
                   "expects (within a quarter clock)") if bad else
                   f"every DQ's word stored twice by the DRAM from the edge it expects (the strobe {took['phi_ps']:+.1f} ps "
                   f"from it, at stream bit {took['bit']})")
        await self.write("CTRL", CTRL_DEFAULT)
        await self.cycles(4)

    def wl_ports_hold(self, got, setting):
        slip, ph, fine = setting
        return got["ports"] == (ph, fine, 0b1010 if slip % 2 else 0b0101)

    async def wrlvl_run(self, limit=12000):
        """CTRL.WRLVL from mission; waits for the run's end and the byte back in mission. Returns (WL registers,
        back in mission)."""
        ctrl = await self.read("CTRL")
        await self.write("CTRL", ctrl | 0x100)
        await self.cycles(8)
        waited, back = 0, False
        while waited < limit:
            st = wl_status_bits(await self.read("WL_STATUS"))
            s = await self.status()
            if st["done"] and not st["busy"] and s["state"] == S_MISSION and s["mission"]:
                back = True
                break
            await self.cycles(32)
            waited += 32
        return await self.wl_regs(), back

    async def write_start(self, nibbles=24):
        """A write of zero words (CTRL.WRITE, user words, no read gate) from a register write: per DQ, the bit of its
        stream, counted from the CKD edge after the write took effect, where the data begin (the first 0: the
        line idles at ones before a write), or None."""
        self.dut.tx_word.value = 0
        await self.write("CTRL", 0x02 | 0x10)
        streams = await self.dq_streams(nibbles)
        await self.write("CTRL", 0x02)
        await self.cycles(4)
        return [st.index(0) if 0 in st else None for st in streams]

    async def wl_mission_writes(self, tag, setting):
        """After a run: the write's DQ stream slip UI later than at slip 0 (the WL override, then cleared), each DQ's
        PRBS7 write decided right by the DRAM's receiver, and a read burst's words PRBS7 on every DQ."""
        slip, ph, fine = setting
        at = await self.write_start()
        await self.write("WL", 0x8000 | (ph << 8) | fine)            # the same setting at slip 0 (override)
        await self.cycles(8)
        at0 = await self.write_start()
        await self.write("WL", 0)
        await self.cycles(8)
        back = await self.wl_regs()
        moved = [None if a is None or b is None else a - b for a, b in zip(at, at0)]
        self.check(f"wl_slip_moves_writes_{tag}", moved == [slip] * 8 and back["in_force"] == setting and not back["ovr"],
                   f"a write's data start at bits {at} of the eight DQ's streams at slip {slip}, at {at0} at slip 0 (the "
                   f"WL override): {moved} UI later; override cleared, in force {back['in_force']}")
        bad = await self.write_burst(40)
        self.check(f"wl_writes_decided_right_{tag}", not bad, "; ".join(bad[:3]) or
                   "every DQ's write PRBS7 and decided right by the DRAM's receiver (Model.write_bits) at the codes in force")
        rd = await self.read_burst(48, prbs_words(64))
        await self.write("CTRL", CTRL_DEFAULT)
        self.check(f"wl_reads_after_{tag}", not rd, "; ".join(rd[:3]) or "a read burst's words PRBS7 on every DQ")

    async def case_wrlvl(self, spec):
        await self.mission(quick=True)
        await self.check_wl("wl_powerup_levelled", self.wl_skew)
        await self.check_wt("wt_powerup_trained", self.wl_skew)
        await self.check_wc("wc_powerup_centred")
        for skew in spec["skews"]:
            self.wl_skew = skew
            tag = f"skew_{skew:.0f}ps"
            got, back = await self.wrlvl_run()
            ok, text = self.wl_lands(got["found"], skew)
            self.check(f"wl_levelled_{tag}", ok and back and got["done"] and not got["fail"],
                       f"{text}; fail {got['fail']}, {got['points']} points, back in mission {back}")
            wt = await self.check_wt(f"wt_trained_{tag}", skew)
            await self.check_wc(f"wc_centred_{tag}")
            self.check(f"wl_registers_hold_{tag}", got["in_force"] == wt["trained"] and not got["ovr"]
                       and self.wl_ports_hold(got, wt["trained"]),
                       f"WL_FOUND {got['found']}, WT_FOUND {wt['trained']}, WL {got['in_force']} (override {got['ovr']}), "
                       f"ports wl_ph / wl_dly / dqs_nib {got['ports'][0]} / {got['ports'][1]} / {got['ports'][2]:04b}")
            await self.write_lands(tag)
            await self.wl_mission_writes(tag, got["in_force"])
        kept, kept_found = got["in_force"], got["found"]
        # the override: slip 5, CK270, fine 10 on the ports and in WL; a write's data 5 UI later than at slip 0; a run
        # with the override on measures its own points and leaves the override in force, WL_FOUND the run's setting
        ovr = (5, 3, 10)
        await self.write("WL", 0x8000 | (ovr[0] << 10) | (ovr[1] << 8) | ovr[2])
        await self.cycles(8)
        held = await self.wl_regs()
        at = await self.write_start()
        await self.write("WL", 0x8000 | (ovr[1] << 8) | ovr[2])
        await self.cycles(8)
        at0 = await self.write_start()
        await self.write("WL", 0x8000 | (ovr[0] << 10) | (ovr[1] << 8) | ovr[2])
        await self.cycles(8)
        moved = [None if a is None or b is None else a - b for a, b in zip(at, at0)]
        run, back = await self.wrlvl_run()
        await self.write("WL", 0)
        await self.cycles(8)
        after = await self.wl_regs()
        wt = await self.wt_regs()
        self.check("wl_override_reaches_ports", held["in_force"] == ovr and held["ovr"] and self.wl_ports_hold(held, ovr)
                   and held["found"] == kept_found and moved == [ovr[0]] * 8,
                   f"override {ovr}: WL {held['in_force']} (enable {held['ovr']}), ports wl_ph / wl_dly / dqs_nib "
                   f"{held['ports'][0]} / {held['ports'][1]} / {held['ports'][2]:04b}, WL_FOUND {held['found']} (found "
                   f"{kept_found}); a write's data {moved} UI later than at slip 0")
        ok, text = self.wl_lands(run["found"], self.wl_skew)
        self.check("wl_run_under_override", ok and back and not run["fail"] and run["in_force"] == ovr and run["ovr"]
                   and not wt["fail"] and after["in_force"] == wt["trained"] and not after["ovr"]
                   and self.wl_ports_hold(after, wt["trained"]),
                   f"a run with the override on: {text}; WL after it {run['in_force']} (the override), cleared "
                   f"{after['in_force']} (WL_FOUND {run['found']}, WT_FOUND {wt['trained']}, training failed {wt['fail']})")
        kept, kept_found = after["in_force"], run["found"]
        for mode, flag in (("ck_absent", "stuck0"), ("not_in_wl", "stuck1"), ("noise", "noisy")):
            self.wl_mode = mode
            got, back = await self.wrlvl_run()
            self.wl_mode = "ok"
            self.check(f"wl_{mode}_flagged", got["done"] and got["fail"] and got[flag] and back
                       and got["found"] == kept_found and got["in_force"] == kept and self.wl_ports_hold(got, kept),
                       f"WL_STATUS fail {got['fail']} stuck0 {got['stuck0']} stuck1 {got['stuck1']} no_turn "
                       f"{got['no_turn']} noisy {got['noisy']} ({flag} expected), {got['points']} points; setting "
                       f"found {got['found']} (kept: {kept_found}), in force {got['in_force']} (kept: {kept}); back in "
                       f"mission {back}")
        # write training's failures from CTRL.WRLVL, each flagged with the setting in force kept: a DRAM that takes
        # no write (the readback matches no offset), and a skew whose whole clocks the slip cannot hold (RANGE)
        self.wt_mode = "no_write"
        got, back = await self.wrlvl_run()
        self.wt_mode = "ok"
        wt = await self.wt_regs()
        self.check("wt_no_write_flagged", back and not got["fail"] and wt["done"] and wt["fail"] and wt["no_match"]
                   and not wt["range"] and got["in_force"] == kept and self.wl_ports_hold(got, kept),
                   f"leveling failed {got['fail']}; WT_STATUS fail {wt['fail']} no_match {wt['no_match']} range "
                   f"{wt['range']}; in force {got['in_force']} (kept: {kept}); back in mission {back}")
        beyond = float(spec["beyond"])
        self.wl_skew = beyond
        got, back = await self.wrlvl_run()
        wt = await self.wt_regs()
        ok, text = self.wl_lands(got["found"], beyond)
        slip, ph, fine = got["found"]
        want = ref.wt_offset(self.model.dly_rise_s, slip, ph, fine, beyond, self.period_ps, self.fifo_ps())
        self.check("wt_beyond_slip_flagged", ok and back and not got["fail"] and wt["fail"] and wt["range"]
                   and not wt["no_match"] and wt["offset"] == want and slip + want > ref.WT_SLIP_MAX
                   and got["in_force"] == kept and self.wl_ports_hold(got, kept),
                   f"skew {beyond / self.period_ps:.2f} clocks: levelled modulo one clock ({text}); WT_STATUS fail "
                   f"{wt['fail']} range {wt['range']} no_match {wt['no_match']}, offset {wt['offset']} UI (the twin's "
                   f"{want}: slip {slip + want} beyond {ref.WT_SLIP_MAX}); in force {got['in_force']} (kept: {kept}); "
                   f"back in mission {back}")
        return got

    async def write_words(self, tag, seed):
        """A mission write of two word clocks whose words are each DQ's own and differ from clock to clock (a third
        follows, which the DRAM's burst of WT_BL bits leaves out): the DRAM stores, from the edge it expects, every DQ's
        two words in order, none lost, repeated or reordered, and no nibble moved (Bench.dram_take). Returns the list of
        what differed (empty: every word stored)."""
        dut = self.dut
        rng = random.Random(seed)
        words = [[rng.randrange(1 << 16) for _ in range(8)] for _ in range(3)]
        count = len(self.dram_log)
        dut.tx_word.value = sum(w << (16 * i) for i, w in enumerate(words[0]))
        await self.write("CTRL", 0x02 | 0x10)                   # AUTO, WRITE (user words), no read gate
        for k in (1, 2):                                        # the next words, one a word clock
            await RisingEdge(dut.clk75)
            await FallingEdge(dut.clk75)
            dut.tx_word.value = sum(w << (16 * i) for i, w in enumerate(words[k]))
        await self.write("CTRL", 0x02)
        await self.cycles(WT_NIBBLES // 4 + 4)
        dut.tx_word.value = 0
        took = self.dram_log[count] if len(self.dram_log) > count else None
        if took is None:
            return [f"{tag}: no write taken"]
        bad = []
        for i in range(8):
            stored = [sum(b << k for k, b in enumerate(took["lanes"][i][16 * w:16 * w + 16])) for w in range(2)]
            if stored != [words[0][i], words[1][i]]:
                bad.append(f"{tag} DQ{i}: stored {stored[0]:04x} {stored[1]:04x} for {words[0][i]:04x} {words[1][i]:04x}")
        if abs(took["phi_ps"]) > self.period_ps / 4:
            bad.append(f"{tag}: the strobe {took['phi_ps']:+.1f} ps from the edge the DRAM expects")
        await self.write("CTRL", CTRL_DEFAULT)
        await self.cycles(4)
        return bad

    async def ckd_ramp(self, values):
        """CKD's shift set to each of `values` (ps) in turn, one a word clock (a drift of CKD at the write FIFO's read
        side)."""
        dut = self.dut
        for value in values:
            await RisingEdge(dut.clk75)
            dut.ckd_shift.value = int(value)

    async def case_txfifo(self, spec):
        """The write FIFO (ospod_tx_fifo) at CKD's phases over a whole clk300 period and under a drift: after mission
        (quick points), for each of the case's shifts of CKD (ckd_shifts, ps) a write-leveling run (CTRL.WRLVL: the
        FIFO restarts at the new phase, write training follows): write training's offset the twin's with the FIFO's
        latency at that start (check_wt, ospod.rtl.tx_fifo_ps) and a write of distinct words stored by the DRAM in
        order (write_words); then, with no restart, CKD drifted by + half a clk300 period, - a whole one and + half
        one again (drift_bursts bursts a leg, each word stored in order while CKD moves under it) and a last write
        at the end."""
        dut = self.dut
        await self.mission(quick=True)
        t300 = 2 * self.period_ps
        for shift in spec["ckd_shifts"]:
            tag = f"ckd_{shift:+d}ps"
            dut.ckd_shift.value = int(shift)
            await self.cycles(4)
            got, back = await self.wrlvl_run()
            self.check(f"txfifo_levelled_{tag}", back and got["done"] and not got["fail"],
                       f"CKD shifted {shift:+d} ps: leveling done {got['done']} fail {got['fail']}, back in mission {back}; "
                       f"CKD's phase at the FIFO's start {int(dut.ckd_theta_s.value)} ps (the FIFO's latency "
                       f"{self.fifo_ps():.0f} ps by the twin)")
            await self.check_wt(f"txfifo_trained_{tag}", self.wl_skew)
            bad = await self.write_words(tag, zlib.crc32(f"{self.case}:{tag}".encode()))
            self.check(f"txfifo_words_{tag}", not bad, "; ".join(bad[:3]) or
                       f"every DQ's two words stored in order from the edge the DRAM expects (CKD {shift:+d} ps, "
                       f"its phase at the start {int(dut.ckd_theta_s.value)} ps)")
        legs = int(spec["drift_bursts"])
        start = int(dut.ckd_shift.value)
        ends = [start, start + round(t300 / 2), start - round(t300 / 2), start]
        bad, burst = [], 0
        for leg in range(3):
            n = legs * (2 if leg == 1 else 1)          # bursts a leg: the middle leg twice as long
            steps = 16 * n                             # one step a word clock, 16 a burst
            values = [round(ends[leg] + (ends[leg + 1] - ends[leg]) * j / steps) for j in range(1, steps + 1)]
            for k in range(n):
                ramp = cocotb.start_soon(self.ckd_ramp(values[16 * k:16 * k + 16]))
                bad += await self.write_words(f"drift_{burst}", zlib.crc32(f"{self.case}:drift_{burst}".encode()))
                await ramp
                burst += 1
        end = int(dut.ckd_shift.value)
        bad += await self.write_words("drift_end", zlib.crc32(f"{self.case}:drift_end".encode()))
        self.check("txfifo_words_under_drift", not bad and end == start, "; ".join(bad[:3]) or
                   f"CKD drifted from {start:+d} ps by +{t300 / 2:.0f}, -{t300:.0f} and +{t300 / 2:.0f} ps with no restart "
                   f"(back at {end:+d} ps): every DQ's words stored in order in all {burst + 1} bursts, {burst} of them "
                   f"while CKD moved")

    async def case_wl_fail(self, spec):
        s = await self.wait_state({S_MISSION, S_FAIL}, 200_000, step=64)
        codes = await self.codes()
        got = await self.wl_regs()
        self.check("wl_fail_stops_sequence", s is not None and s["state"] == S_FAIL and got["fail"] and got["stuck1"]
                   and got["done"] and not codes["zq_fail"] and not codes["train_done"] and int(self.dut.dqs_en.value) == 0
                   and got["found"] == (0, 0, 0),
                   f"state {None if s is None else s['state']} (7 = fail), WL_STATUS fail {got['fail']} stuck1 "
                   f"{got['stuck1']} ({got['points']} points), zq_fail {codes['zq_fail']}, train_done "
                   f"{codes['train_done']}, gate {int(self.dut.dqs_en.value)}, setting {got['found']} (reset 0, 0, 0)")
        return codes

    async def powerup_end(self):
        """The case's settings written after reset, then the sequence's end (mission or FAIL): (status, codes)."""
        for name, value in self.spec.get("settings", {}).items():
            await self.write(name, value)
        s = await self.wait_state({S_MISSION, S_FAIL}, 1_500_000, step=256)
        return s, await self.codes()

    async def case_wt_fail(self, spec):
        """Power-up with a skew whose whole clocks the slip cannot hold: write training flags RANGE and the sequence
        stops in FAIL, as a leveling failure does."""
        s, codes = await self.powerup_end()
        wl = await self.wl_regs()
        wt = await self.wt_regs()
        slip, ph, fine = wl["found"]
        want = ref.wt_offset(self.model.dly_rise_s, slip, ph, fine, self.wl_skew, self.period_ps, self.fifo_ps())
        ok, text = self.wl_lands(wl["found"], self.wl_skew)
        self.check("wt_beyond_slip_stops_sequence", s is not None and s["state"] == S_FAIL and ok and not wl["fail"]
                   and codes["train_done"] and not codes["train_fail"] and wt["done"] and wt["fail"] and wt["range"]
                   and wt["offset"] == want and not s["mission"] and wt["trained"] == (0, 0, 0),
                   f"state {None if s is None else s['state']} (7 = fail), mission {None if s is None else s['mission']}; "
                   f"skew {self.wl_skew / self.period_ps:.2f} clocks levelled ({text}); read training done "
                   f"{codes['train_done']}; WT_STATUS fail {wt['fail']} range {wt['range']} offset {wt['offset']} (the "
                   f"twin's {want}), WT_FOUND {wt['trained']} (reset 0, 0, 0)")
        return codes

    async def case_wc_fail(self, spec):
        """Power-up with a write eye narrower than WC_MIN codes: leveling and write training's passes succeed, write
        centring flags NARROW and the sequence stops in FAIL after read training, the offset at reset (0) and the two
        lines at one code."""
        s, codes = await self.powerup_end()
        wt = await self.wt_regs()
        wc = await self.wc_regs()
        want = self.wc_twin(wt["found"][2])               # the sweep ran at the leveling's fine code (WL_FOUND)
        self.check("wc_narrow_stops_sequence", s is not None and s["state"] == S_FAIL and not s["mission"]
                   and codes["train_done"] and not codes["train_fail"] and wt["done"] and wt["fail"]
                   and not (wt["no_lat"] or wt["no_match"] or wt["range"]) and wc["done"] and wc["fail"] and wc["narrow"]
                   and want["reason"] == "narrow" and (wc["lo"], wc["hi"]) == (want["lo"], want["hi"])
                   and wc["found"] == 0 and wc["in_force"] == 0 and wc["ports"][0] == wc["ports"][1],
                   f"state {None if s is None else s['state']} (7 = fail), mission {None if s is None else s['mission']}; "
                   f"read training done {codes['train_done']}; WT_STATUS fail {wt['fail']} (no_lat {wt['no_lat']} "
                   f"no_match {wt['no_match']} range {wt['range']}); WC_STATUS fail {wc['fail']} narrow {wc['narrow']} "
                   f"edge {wc['edge']} none {wc['none']}, window {wc['lo']} .. {wc['hi']} (the twin's {want['lo']} .. "
                   f"{want['hi']}, {want['reason'] or 'ok'}, at fine {wt['found'][2]}, eye {self.wc_eye_ps:.0f} ps); "
                   f"offset found {wc['found']}, in "
                   f"force {wc['in_force']} (reset 0), codes DQ / strobe {wc['ports']}")
        return codes

    async def nibbles(self, count):
        """tx_nib at `count` CKD edges (10 ps after each)."""
        out = []
        for _ in range(count):
            await RisingEdge(self.dut.ckd)
            await Timer(10, unit="ps")
            out.append(int(self.dut.tx_nib.value))
        return out


@cocotb.test()
async def logic_bench(dut):
    spec = json.loads(pathlib.Path(os.environ["OSPOD_LOGIC_CASES"]).read_text())
    out_path = pathlib.Path(os.environ["OSPOD_LOGIC_RESULTS"])
    bench = Bench(dut, int(spec["dly_bits"]), int(spec["clock_scale"]))
    cocotb.start_soon(bench.analog())
    cocotb.start_soon(bench.dram_wl())
    cocotb.start_soon(bench.dram_write())
    cocotb.start_soon(bench.wt_watch())
    results = {"complete": False, "cases": [], "checks": bench.checks}
    run = {"find": bench.case_find, "zq": bench.case_zq, "full": bench.case_full, "open_zq": bench.case_zq_fail,
           "short_zq": bench.case_zq_fail, "weak_pu": bench.case_zq_fail, "closed_eye": bench.case_closed_eye, "zq_timeout": bench.case_zq_timeout,
           "train_timeout": bench.case_train_timeout, "frame_timeout": bench.case_frame_timeout, "regs": bench.case_regs, "idle": bench.case_idle,
           "pzq": bench.case_pzq, "dbi": bench.case_dbi, "rd_dbi": bench.case_rd_dbi, "zq_offset": bench.case_zq_offset,
           "gate_fail": bench.case_gate_fail, "wrlvl": bench.case_wrlvl, "wl_fail": bench.case_wl_fail,
           "wt_fail": bench.case_wt_fail, "wrcentre": bench.case_wrcentre, "wc_fail": bench.case_wc_fail,
           "txfifo": bench.case_txfifo}
    stop = os.environ.get("OSPOD_LOGIC_STOP") == "1"      # ospod.rtl.run_cases' stop_after_failure
    try:
        for index, case in enumerate(spec["cases"]):
            bench.case = case["name"]
            model = ref.ZqPart.load(case["model"]) if case["kind"] == "zq" else Model.load(case["model"])
            cfg = ref.case_config(case["name"]) | case.get("strobe", {})
            bench.spec = case
            await bench.reset(model, cfg)
            codes = await run[case["kind"]](case)
            if case["kind"] not in ("find", "zq"):
                changes, bad = int(dut.code_changes.value), int(dut.code_bad.value)
                bench.check("codes_change_on_a_quiet_bus", bad == 0,
                            f"{changes} changes of pdcal / pucal, {bad} of them with a leg enable or the strobe driver on "
                            f"in the cycle before or after")
            results["cases"].append({"name": case["name"], "kind": case["kind"], "config": cfg, "codes": codes,
                                     "points": len(set(bench.points)), "sim_time_ns": get_sim_time("ns")})
            out_path.write_text(json.dumps(results, indent=1))
            if stop and any(c["case"] == case["name"] and ref.failed(c) for c in bench.checks):
                results["stopped"] = case["name"]
                results["not_run"] = [later["name"] for later in spec["cases"][index + 1:]]
                break
        results["complete"] = True
    except Exception as error:                 # a crash of the bench: the runner reports it, no figure
        results["error"] = f"{type(error).__name__}: {error}\n{traceback.format_exc()}"
    out_path.write_text(json.dumps(results, indent=1))
    assert results["complete"], results.get("error")
