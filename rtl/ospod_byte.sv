// ospod_byte: the top of the byte's logic, eight DQ and the strobe.
//
// Function
//   Write: per DQ, the user's 16-bit word (or, with CTRL.TX_PRBS, the PRBS7 generator's word, the same
//   on every DQ) goes through ospod_tx_gearbox to a nibble for ser4 (nibble bit 0 = D0, first on the
//   wire). The driver drives only in mission with CTRL.WRITE set: there its legs are LEGS.WR (reset:
//   six legs = 40 ohm, both sides), with the strobe's driver (dqs_drive), from the word clock where the write
//   starts to two word clocks after it ends (the last word's nibbles and ser4's latency leave on an enabled
//   driver). Otherwise the nibbles are held at 1111, and the DQ is a read termination (the pull-up legs
//   LEGS.ODT, reset: four legs = 60 ohm; the pull-downs off) only while the byte reads, that is while the
//   receiver is enabled (dqs_en): in read training, framing and mission reads, and gate training's reads. Else every leg is off (idle,
//   a mission with neither a write nor a read, reset, ZQ, FAIL): the pins float on the DRAM's own
//   termination, and no current is lost in the controller's legs.
//   The strobe's nibble is the constant 1010 in time order (dqs_nib = 4'b0101, D0 = 1), 0101 (4'b1010) with an odd
//   write-leveling slip.
//   Write leveling (ospod_wrlvl; design note "Write leveling"): the write clock's placement, one setting for the
//   byte: every write lane's nibbles (eight DQ and DBI_n) slipped by wl_slip UI (ospod_tx_slip, behind the
//   gearboxes: one clk300 period of latency at any slip) and the strobe's pattern by the same (its parity); the
//   slipped nibbles then cross into the write ser4s' clock CKD (port ckd) through the write FIFO (ospod_tx_fifo: a
//   latency fixed at its start whatever CKD's phase, restarted by the reset and by each write-leveling run; write
//   training, which follows every leveling run, counts it in the whole clocks it finds); the
//   quarter phase wl_ph (which of CK0 / CK90 / CK180 / CK270 clocks the write ser4s, the strobe's one quarter
//   later) and the fine code wl_dly (a second dqs_dly on the selected clock) to the analog. The setting changes
//   only with no write burst and no write strobe on the bus (ospod_regs), the write legs and the strobe's driver
//   held off in the cycle after (wl_hold; a read's termination stays). A run drives the strobe (wl_drive, into dqs_drive) with DQ idle and reads the DRAM's feedback through
//   the read path: the vote of the eight DQ's first des2 bit on the read FIFO's output (more than four high).
//   Write training (ospod_wrtrain; design note "Write training") then finds the whole clocks: its write (wt_wr,
//   wt_word on every DQ, through the write path with DBI off) and its read (wt_rd, ORed into the sequence's read
//   level); the setting to ospod_regs is its own (the trial or trained one; write leveling's while that runs).
//   Write centring (ospod_wrtrain's third phase, the same run) then gives the DQ's write delay line a code of its
//   own (wl_dq_dly: the strobe line's plus an offset trained by a sweep of written and read-back bursts against the
//   DRAM's write eye), so that the two lines' mismatch (design note "Write leveling: the two write delay lines under
//   mismatch") is trained out; ospod_regs applies the offset with the setting, on the quiet write path.
//   The driver's codes (pdcal, pucal) come from ospod_regs, which changes them only in a quiet cycle (every
//   leg enable and the strobe driver off: bus_quiet) and raises code_hold for the cycle after, in which every
//   enable is held off here: every leg enable is off in the cycle before and the cycle after a code change,
//   so that the pre-driver (which gates every leg gate with its leg's enable, circuits/pod_predrv.sp) holds
//   every leg gate off while the four code lines switch, in whatever order (a binary step such as 7 to 8 could
//   else pass through 0 or 15 at the legs). A new code waits (ZQ_STATUS.PENDING) for the first quiet cycle.
//   Write data-bus inversion (CTRL.WR_DBI, the specification's later work): per beat (bit j of the eight DQ
//   words, one UI on the wire), when more than four of the eight bits are 0, all eight go out inverted and
//   the DBI_n pin (a ninth lane: dbi_nib, through its own tx gearbox, ser4 and driver like a DQ's) is 0 for
//   that beat, else 1: at most four of the nine pins are low in any beat, and a POD pin draws the far
//   termination's current only while low. Off, or not driving, DBI_n stays 1 (high: no current).
//   Read: the byte issues reads on rd_req (ospod_gate: a burst of as many words as it is high), and ospod_gate
//   opens the strobe gate (dqs_gate, gate_ph) its trained delay after it, inside the DRAM's preamble, and resets
//   the read dividers (div_rn) between openings, so that their phase is the same at every opening. The des2s'
//   bits, on the read dividers' clocks (rck_r, rck_f), enter clk300 through ospod_rx_fifo at a
//   latency fixed against the strobe gate's opening (a phase-known read FIFO: its window in that file); per DQ they
//   then go through ospod_rx_gearbox (order and framing found by the logic) to a 16-bit word and its valid flag, and into a PRBS7 checker (ospod_prbs7) used by training and,
//   in mission, as an error monitor (ERR registers).
//   Read data-bus inversion (CTRL.RD_DBI): the DBI_n pin's des2 bits (rx_dbi, a ninth receive slice, a DQ slice's
//   copy) go through the read FIFO as its ninth lane and a ninth ospod_rx_gearbox. In mission with RD_DBI set, every
//   beat whose DBI_n bit is 0 (the DRAM inverted its eight DQ bits, having more than four 0s) is inverted back in
//   every DQ's word (rx_word, and the error monitor's checker reads that word). Training and framing read a known
//   pattern with the DRAM's read DBI off, its DBI_n pin undriven on this side's read termination (high): the ninth
//   gearbox takes DQ0's alignment select and, while frame_hunt is high, DQ0's bits, so that it frames where DQ0
//   frames (its offset is DQ0's, and framing ends only when it too has framed); after the hunt it carries DBI_n.
//   Beat alignment: each DQ's framing puts bit 0 of its word at the first beat of the DRAM's burst on that pin,
//   and the DRAM drives a beat on all nine pins at once, so bit j of every DQ's word at one clk75 edge is the same
//   beat; the DBI_n lane takes DQ0's word start, so its bit j is that beat as long as DBI_n and DQ0 reach the FIFO
//   in the same UI (one strobe, one pair of dividers, no deskew: a UI or more between them would invert the wrong
//   beats).
//   Calibration and training: ospod_zq_cal drives the replica (zq_pdcal, zq_pucal, zq_phase, zq_swap,
//   zq_clk, zq_cmp; a chopped search: each side in both SWAP orders); ospod_train calibrates the delay line against the quarter clock phases (pd) and steps
//   vref_code and dly_code; ospod_gate places the strobe gate by gate training (at the start of TRAIN: a sweep
//   of the gate's position against gsamp, the sampled strobe); ospod_ctrl runs the sequence and asks for
//   reads (its read level) for read training, framing and mission reads; ospod_regs holds the settings, flags and overrides, and
//   every code to the analog passes its override mux.
//
// Ports (analog side)
//   tx_nib[4i+3:4i]    DQ i's nibble to ser4 (ckd: the write FIFO's output register)
//   dqs_nib[3:0]       strobe nibble: one of two constants by the slip's parity (a static code from a clk75 register)
//   dbi_nib[3:0]       the DBI_n pin's nibble to its ser4 (ckd, as tx_nib): 1111 unless a write inverts a beat
//   ckd                CKD, the clock of the nine write ser4s' 4:2 stage (clkdiv2 on the DQ's write clock: the
//                      quarter phase wl_ph through the DQ's write delay line at wl_dq_dly), 300 MHz at any phase
//                      against clk300; it clocks the write FIFO's read side and output register
//   dqs_drive          the strobe's driver is on (a mission write; otherwise the DRAM drives the strobe)
//   rx_bits[4i+3:4i]   DQ i's des2 bits: rise Q0, rise Q1 (rck_r domain), fall Q0, fall Q1 (rck_f domain)
//   rx_dbi[3:0]        the DBI_n pin's des2 bits, in a DQ's layout (its receive slice a DQ slice's copy)
//   rck_r, rck_f       the read dividers' clocks (the receive slice's clk300r and clk300f: 300 MHz from the delayed
//                      strobe, running only while the strobe gate is open), which clock the des2s and the FIFO's
//                      write side
//   pdcal, pucal       driver codes (registers, changed only on a quiet bus); zq_pdcal, zq_pucal the replica's
//   zq_phase, zq_clk, zq_cmp   replica phase (0 pull-down, 1 pull-up), comparator clock, its output
//   zq_swap            zq_replica SWAP: 1 = the comparator's inputs exchanged and its output taken from the other
//                      latch side (CMP keeps its sense; the comparator's own offset enters with the other sign)
//   zq_en              the replica's enable (zq_replica EN): high while a calibration runs (ospod_zq_cal busy),
//                      so that the ZQ pin's 240 ohm draws current only then
//   vref_code[5:0], dly_code[DLY_BITS-1:0], dqs_en (dqs_rx EN: its bias, a clk75 level: the sequence's read
//                      level or ospod_gate's rx_hold, on from a clock before rd_req to the gate's close and the
//                      dividers' reset), pu_en[6:0], pd_en[6:0] (leg enables: a write's LEGS.WR both sides, a
//                      read's LEGS.ODT on the pull-ups while dqs_en is on, else 0)
//   rd_req             the byte's reads (clk75 register): a read burst of as many words as it is high, turned into
//                      read commands by the controller's command path (outside this IP)
//   dqs_gate           the strobe gate (clk300 register), rd_req delayed by the trained coarse delay; gate_ph[2:0]
//                      its fine phase (clk75 register, static while a read is in flight): the analog side retimes
//                      dqs_gate with kit flip-flops (sg13g2_dfrbpq_1) on the eight quarter phases of 600 MHz in a
//                      clk300 cycle (ck0, ck90, ck180, ck270 of its two 600 MHz cycles, 417 ps steps) and a kit
//                      multiplexer (sg13g2_mux4_1, sg13g2_mux2_2) picks gate_ph's: dqs_rx GATE, (10 + gate_ph)
//                      eighths of a clk300 period and the cells' 0.38 to 0.72 ns after dqs_gate's launching edge
//                      (circuits/gate_retimer.sp: its first flop takes dqs_gate at the next clk300 edge). No 600 MHz
//                      clock enters this block
//   div_rn             the read dividers' active-low reset (clkdiv2 RN; clk300 register): high from one clk300 cycle
//                      after dqs_gate rises to four clk300 cycles after it falls (ospod_gate's header: the measured
//                      retimer's latency; the write side's dividers tie RN high)
//   gsamp              the gate-training sampler: one kit flip-flop (sg13g2_dfrbpq_1) clocked by GATE's rising edge
//                      with D = dqs_rx DQSU (the receiver's output before the gate); asynchronous, it enters through
//                      a two-flop synchroniser on clk75 in ospod_gate
//   vref_en            the Vref DAC's enable (vref_dac EN): low in idle, the ladder off
//   wl_ph[1:0]         write leveling's quarter phase: the write ser4s on CK0 / CK90 / CK180 / CK270 (0..3), the
//                      strobe's ser4 one quarter later (a static code, changed with the write path quiet)
//   wl_dly[DLY_BITS-1:0]  the strobe's write delay line's code (a dqs_dly on the quarter phase after the selected
//                      one, clocking the strobe's ser4): write leveling's fine code, but for the part of write
//                      centring's offset the DQ line cannot take (ospod_regs; static, as above)
//   wl_dq_dly[DLY_BITS-1:0]  the DQ's write delay line's code (a dqs_dly on the selected clock, clocking the nine
//                      write ser4s through their clock buffer): wl_dly plus write centring's trained offset, clipped
//                      to the code range (static, as above)
//   pd[3:0]            the phase detector: the delayed strobe OUT (DQSD) sampled by four kit flip-flops
//                      (sg13g2_dfrbpq_1) on the rising edges of ck0, ck90, ck180, ck270 (bit k on k x 90
//                      degrees); each bit enters through a two-flop synchroniser on clk75 (it changes only
//                      after a delay code change, and training waits before it samples)
// Ports (user side)
//   tx_word[16i+15:16i], rx_word[16i+15:16i], rx_valid[i]   words of DQ i at 75 MHz, bit 0 first
//   reg_addr, reg_wdata, reg_we, reg_rdata                    the register bus (clk75)
//   idle_req                                                  the idle request pin (clk75 domain, level),
//                          registered, then ORed with the IDLE register's REQ bit; idle and its exit: ospod_ctrl
//
// Clocks: clk75 (word clock) and clk300 (nibble clock, 4x, one source, rising edges aligned). Only the
//   gearboxes, the slip, the write FIFO's write side, the strobe gate's registers and the read FIFO's read side use
//   clk300; each clk75 <-> clk300 path is a single-period path at 3.33 ns (see the gearboxes), timed as it stands.
//   rck_r and rck_f (the strobe's domain) clock only the read FIFO's write side; its crossing into clk300 is ordered
//   by the FIFO's fixed read latency (ospod_rx_fifo). ckd (the write ser4s' CKD, asynchronous: the same frequency,
//   any phase) clocks only the write FIFO's read side and its output register, tx_nib and dbi_nib; the crossing
//   from clk300 is ordered by that FIFO's latency fixed at its start (ospod_tx_fifo: its window and its restart).
//   zq_cmp is asynchronous and synchronised in ospod_zq_cal; pd is asynchronous (the 600 MHz flops) and
//   synchronised here.
// Reset: rst_n is asynchronous, active low; it is released through a two-flop synchroniser on clk75
//   (its release is then a clk75 edge, which is also a clk300 edge: recovery is timed in both domains).
// Parameter: DLY_BITS, the strobe delay line's code width: it must equal the count of DLY pins on the
//   `.subckt dqs_dly` line of its circuit (the logic bench passes that count; the default is today's 6).
// Design choices: one PRBS7 checker per DQ serves training and the mission's error monitor; words leave
//   each DQ with their own valid flag (framing is per DQ; the byte does no deskew across DQ, which the
//   model's identical DQ do not need). The read termination follows the strobe gate, not the absence of a
//   write, so that the bus is quiet between bursts and a new driver code can be applied there; a code
//   change holds the enables off for one cycle (code_hold) instead of needing the enables' next value, so
//   that the enables keep their timing against the data in every other cycle.
`default_nettype none

module ospod_byte #(
    parameter int DLY_BITS = 6
) (
    input  logic                 clk75,
    input  logic                 clk300,
    input  logic                 rst_n,
    // user side
    input  logic [127:0]         tx_word,
    output logic [127:0]         rx_word,
    output logic [7:0]           rx_valid,
    input  logic [5:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    input  logic                 reg_we,
    output logic [15:0]          reg_rdata,
    input  logic                 idle_req,
    // analog side
    output logic [31:0]          tx_nib,
    output logic [3:0]           dqs_nib,
    output logic [3:0]           dbi_nib,
    output logic                 dqs_drive,
    input  logic [31:0]          rx_bits,
    input  logic [3:0]           rx_dbi,
    input  logic                 rck_r,
    input  logic                 rck_f,
    input  logic                 ckd,
    output logic [3:0]           pdcal,
    output logic [3:0]           pucal,
    output logic [3:0]           zq_pdcal,
    output logic [3:0]           zq_pucal,
    output logic                 zq_phase,
    output logic                 zq_swap,
    output logic                 zq_clk,
    output logic                 zq_en,
    input  logic                 zq_cmp,
    output logic [5:0]           vref_code,
    output logic [DLY_BITS-1:0]  dly_code,
    output logic                 dqs_en,
    output logic                 vref_en,
    output logic [6:0]           pu_en,
    output logic [6:0]           pd_en,
    input  logic [3:0]           pd,
    output logic                 rd_req,
    output logic                 dqs_gate,
    output logic [2:0]           gate_ph,
    output logic                 div_rn,
    input  logic                 gsamp,
    output logic [1:0]           wl_ph,
    output logic [DLY_BITS-1:0]  wl_dly,
    output logic [DLY_BITS-1:0]  wl_dq_dly
);

    localparam int NDQ = 8;

    // ---------------- reset release, synchronised to clk75
    logic rst_m, rst_s;
    always_ff @(posedge clk75 or negedge rst_n) begin
        if (!rst_n) begin
            rst_m <= 1'b0;
            rst_s <= 1'b0;
        end else begin
            rst_m <= 1'b1;
            rst_s <= rst_m;
        end
    end

    // ---------------- the idle request pin, registered (so that a pin and a register request are timed alike:
    // the request is the clock edge that takes it, and the exit counts from there)
    logic idle_pin_q;
    always_ff @(posedge clk75 or negedge rst_s) begin
        if (!rst_s) idle_pin_q <= 1'b0;
        else        idle_pin_q <= idle_req;
    end

    // ---------------- registers
    logic        start, zq_short, auto_start, tx_prbs, wr_mode, rd_en, wr_dbi, rd_dbi;
    logic [6:0]  wr_legs, odt_legs;
    logic        idle_reg;
    logic [5:0]  exit_wait;
    logic [15:0] zq_interval;
    logic [15:0] zq_tmo, train_tmo, train_bits;
    logic [7:0]  zq_settle, train_settle;
    logic [5:0]  vref_init;
    logic [DLY_BITS-1:0] dly_init;
    logic [3:0]  pd_found, pu_found;
    logic [5:0]  vref_found;
    logic [DLY_BITS-1:0] dly_found;
    logic [15:0] status;
    logic [DLY_BITS-1:0] win_dly_lo, win_dly_hi, d1;
    logic [5:0]  win_vref_lo, win_vref_hi;
    logic [4*NDQ-1:0] sel, frame_off;
    logic [NDQ-1:0] lock, framed, chk_err;
    logic [16*NDQ-1:0] errs;
    logic [DLY_BITS-1:0] h_codes;
    logic [DLY_BITS:0]   h2_codes;
    logic        dlycal_done, dlycal_fail, centred_fail;
    logic [3:0]  pd_changes;
    logic [15:0] dlycal_status;
    logic [3:0]  zq_pd_a, zq_pd_b, zq_pu_a, zq_pu_b;
    logic        zq_long_ok, zq_refused, zq_was_short, zq_flat, zq_at_end, zq_apart;
    logic        bus_quiet, code_hold, wl_hold;
    logic [15:0] regs_rdata, gate_rdata;      // ospod_regs' read data and ospod_gate's (0x2A .. 0x2C)
    logic        wl_cmd, wl_start, wl_drive, wl_busy, wl_done, wl_fail, wl_fb, wl_quiet;
    logic        wl_stuck0, wl_stuck1, wl_no_turn, wl_noisy;
    logic [7:0]  wl_points;
    logic [3:0]  wl_slip;
    logic [5+DLY_BITS:0] wl_setting, wl_found, wt_setting, wt_found;
    logic        wt_start, wt_wr, wt_rd, wt_busy, wt_done, wt_fail, wt_no_lat, wt_no_match, wt_range, wt_lat_ok;
    logic [15:0] wt_word;
    logic [7:0]  wt_offset;
    logic [5:0]  wt_lat;
    logic [6:0]  wc_off, wc_found, wc_lo, wc_hi;
    logic        wc_busy, wc_done, wc_fail, wc_none, wc_edge, wc_narrow, wc_wide;

    // ---------------- the phase detector's bits, two-flop synchronisers on clk75
    logic [3:0] pd_m, pd_s;
    always_ff @(posedge clk75 or negedge rst_s) begin
        if (!rst_s) begin
            pd_m <= '0;
            pd_s <= '0;
        end else begin
            pd_m <= pd;
            pd_s <= pd_m;
        end
    end

    ospod_regs #(.NDQ(NDQ), .DLY_BITS(DLY_BITS)) u_regs (
        .clk(clk75), .rst_n(rst_s), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(regs_rdata),
        .start(start), .zq_short(zq_short), .auto_start(auto_start), .tx_prbs(tx_prbs), .wr_dbi(wr_dbi),
        .rd_dbi(rd_dbi),
        .wr_mode(wr_mode), .rd_en(rd_en), .wr_legs(wr_legs), .odt_legs(odt_legs),
        .idle_req(idle_reg), .exit_wait(exit_wait), .zq_interval(zq_interval),
        .zq_tmo(zq_tmo), .zq_settle(zq_settle), .train_tmo(train_tmo), .train_bits(train_bits),
        .vref_init(vref_init), .dly_init(dly_init), .train_settle(train_settle),
        .pd_found(pd_found), .pu_found(pu_found), .vref_found(vref_found), .dly_found(dly_found),
        .pd_out(pdcal), .pu_out(pucal), .vref_out(vref_code), .dly_out(dly_code),
        .status(status), .win_dly_lo(win_dly_lo), .win_dly_hi(win_dly_hi),
        .win_vref_lo(win_vref_lo), .win_vref_hi(win_vref_hi), .d1(d1), .dlycal(dlycal_status),
        .dlycal_h2(8'(h2_codes)),
        .align(sel), .frame_off(frame_off), .lock(lock), .framed(framed), .errs(errs),
        .zq_chop({zq_pu_b, zq_pu_a, zq_pd_b, zq_pd_a}),
        .zq_stat({zq_apart, zq_en, zq_at_end, zq_flat, zq_refused, zq_was_short, zq_long_ok}),
        .quiet(bus_quiet), .code_hold(code_hold), .wl_hold(wl_hold),
        .wrlvl(wl_cmd), .wl_setting(wt_setting), .wl_found(wl_found), .wl_busy(wl_busy || wt_busy),
        .wl_status({wl_points, 1'b0, wl_noisy, wl_no_turn, wl_stuck1, wl_stuck0, wl_busy, wl_fail, wl_done}),
        .wl_quiet(wl_quiet), .wl_slip(wl_slip), .wl_ph(wl_ph), .wl_dly(wl_dly),
        .wt_status({wt_offset, 2'b0, wt_range, wt_no_match, wt_no_lat, wt_busy, wt_fail, wt_done}),
        .wt_found(wt_found), .wt_lat({7'd0, wt_lat_ok, 2'd0, wt_lat}),
        .wc_off(wc_off), .wc_status({1'b0, wc_found, 1'b0, wc_wide, wc_narrow, wc_edge, wc_none, wc_busy, wc_fail, wc_done}),
        .wc_win({1'b0, wc_hi, 1'b0, wc_lo}), .wl_dq_dly(wl_dq_dly));

    // ---------------- sequence
    logic sub_clr, zq_start, pzq_start, tr_start, frame_hunt, mis_clear, mission, frame_fail;
    logic rd_lvl, gt_start, gt_done, gt_fail, rx_hold, fifo_rn, wl_open;
    logic [2:0] cstate;
    logic zq_done, zq_fail, zq_timeout, zq_pd_fail, zq_pu_fail;
    logic tr_done, tr_fail, tr_timeout, clipped_dly, clipped_vref, tr_chk_clear;
    logic dbi_framed;
    wire  framed_all = (&framed) && dbi_framed;     // the DBI_n lane's gearbox too (it frames on DQ0's bits)

    ospod_ctrl u_ctrl (
        .clk(clk75), .rst_n(rst_s), .start(start), .auto_start(auto_start), .rd_en(rd_en),
        .wr_mode(wr_mode), .zq_done(zq_done), .zq_fail(zq_fail), .tr_done(tr_done), .tr_fail(tr_fail),
        .framed_all(framed_all), .idle_req(idle_reg || idle_pin_q), .exit_wait(exit_wait),
        .zq_interval(zq_interval), .wl_cmd(wl_cmd), .wl_done(wl_done), .wl_fail(wl_fail), .wl_start(wl_start),
        .wt_done(wt_done), .wt_fail(wt_fail), .wt_start(wt_start),
        .sub_clr(sub_clr), .zq_start(zq_start), .pzq_start(pzq_start),
        .gt_done(gt_done), .gt_fail(gt_fail), .gt_start(gt_start),
        .tr_start(tr_start), .dqs_en(rd_lvl), .wl_open(wl_open), .vref_en(vref_en), .frame_hunt(frame_hunt),
        .mis_clear(mis_clear), .mission(mission),
        .frame_fail(frame_fail), .state(cstate));

    // ---------------- the strobe gate: reads, the gate's timing, the dividers' reset, gate training (0x2A .. 0x2C)
    ospod_gate u_gate (
        .clk75(clk75), .clk300(clk300), .rst_n(rst_s), .clr(sub_clr), .start(gt_start), .rd_lvl(rd_lvl || wt_rd),
        .hold_open(wl_open), .gsamp(gsamp), .addr(reg_addr), .wdata(reg_wdata), .we(reg_we), .rdata(gate_rdata),
        .rd_req(rd_req),
        .gate_ph(gate_ph), .rx_hold(rx_hold), .dqs_gate(dqs_gate), .div_rn(div_rn), .fifo_rn(fifo_rn),
        .done(gt_done), .fail(gt_fail));
    assign reg_rdata = regs_rdata | gate_rdata;      // each reads 0 at the other's addresses
    // dqs_rx's bias: on with the sequence's read level and until ospod_gate's reads are over
    assign dqs_en = rd_lvl || wt_rd || rx_hold;

    ospod_zq_cal u_zq (
        .clk(clk75), .rst_n(rst_s), .clr(sub_clr), .start(zq_start), .short(zq_short || pzq_start), .cmp(zq_cmp),
        .settle(zq_settle), .tmo_limit(zq_tmo), .phase(zq_phase), .swap(zq_swap), .cmp_clk(zq_clk),
        .rep_pd(zq_pdcal), .rep_pu(zq_pucal), .pdcal(pd_found), .pucal(pu_found),
        .pd_a(zq_pd_a), .pd_b(zq_pd_b), .pu_a(zq_pu_a), .pu_b(zq_pu_b),
        .busy(zq_en), .done(zq_done), .fail(zq_fail), .timeout(zq_timeout),
        .pd_fail(zq_pd_fail), .pu_fail(zq_pu_fail), .long_ok(zq_long_ok), .refused(zq_refused),
        .was_short(zq_was_short), .flat(zq_flat), .at_end(zq_at_end), .apart(zq_apart));

    ospod_train #(.NDQ(NDQ), .DLY_BITS(DLY_BITS)) u_train (
        .clk(clk75), .rst_n(rst_s), .clr(sub_clr), .start(tr_start), .bits_per_point(train_bits),
        .vref_init(vref_init), .dly_init(dly_init), .settle(train_settle), .tmo_limit(train_tmo),
        .chk_lock(lock), .chk_err(chk_err), .pd(pd_s), .chk_clear(tr_chk_clear), .sel(sel),
        .vref_code(vref_found), .dly_code(dly_found), .done(tr_done), .fail(tr_fail),
        .timeout(tr_timeout), .clipped_dly(clipped_dly), .clipped_vref(clipped_vref), .d1(d1),
        .dly_lo(win_dly_lo), .dly_hi(win_dly_hi), .vref_lo(win_vref_lo), .vref_hi(win_vref_hi),
        .h_codes(h_codes), .h2_codes(h2_codes), .dlycal_done(dlycal_done), .dlycal_fail(dlycal_fail),
        .pd_changes(pd_changes), .centred_fail(centred_fail));

    ospod_wrlvl #(.DLY_BITS(DLY_BITS)) u_wl (
        .clk(clk75), .rst_n(rst_s), .clr(sub_clr), .start(wl_start), .fb(wl_fb), .drive(wl_drive),
        .busy(wl_busy), .done(wl_done), .fail(wl_fail), .setting(wl_setting), .found(wl_found),
        .stuck0(wl_stuck0), .stuck1(wl_stuck1), .no_turn(wl_no_turn), .noisy(wl_noisy), .points(wl_points));

    ospod_wrtrain #(.DLY_BITS(DLY_BITS)) u_wt (
        .clk(clk75), .rst_n(rst_s), .clr(sub_clr), .start(wt_start), .frame_hunt(frame_hunt), .rd_req(rd_req),
        .valid0(rx_valid[0]), .rx_word(rx_word), .lev(wl_found), .wl_busy(wl_busy), .setting_wl(wl_setting),
        .wr(wt_wr), .word(wt_word), .rd(wt_rd), .busy(wt_busy), .done(wt_done), .fail(wt_fail),
        .no_lat(wt_no_lat), .no_match(wt_no_match), .range_err(wt_range), .offset(wt_offset), .trained(wt_found),
        .lat(wt_lat), .lat_ok(wt_lat_ok), .setting(wt_setting),
        .wc_off(wc_off), .wc_busy(wc_busy), .wc_done(wc_done), .wc_fail(wc_fail), .wc_none(wc_none),
        .wc_edge(wc_edge), .wc_narrow(wc_narrow), .wc_wide(wc_wide), .wc_found(wc_found), .wc_lo(wc_lo), .wc_hi(wc_hi));

    assign dlycal_status = {pd_changes, 1'b0, centred_fail, dlycal_fail, dlycal_done, 8'(h_codes)};

    assign status = {cstate, frame_fail, mission, framed_all, clipped_vref, clipped_dly,
                     tr_timeout, tr_fail, tr_done, zq_pu_fail, zq_pd_fail, zq_timeout, zq_fail, zq_done};

    // ---------------- write path
    wire user_wr = mission && wr_mode;
    wire drive   = user_wr || wt_wr;                // a user's write or write training's
    logic [15:0] prbs_word;
    logic        unused_lock;
    logic [15:0] unused_err;

    ospod_prbs7 #(.W(16)) u_txprbs (
        .clk(clk75), .rst_n(rst_s), .gen_load(!tx_prbs), .gen_en(1'b1), .gen_word(prbs_word),
        .chk_clear(1'b1), .chk_en(1'b0), .chk_word(16'h0000), .lock(unused_lock), .err_count(unused_err));

    // the leg enables: a write's (LEGS.WR both sides, and the strobe's driver) from the word clock where drive
    // rises to two word clocks after it falls, so that the last word's four nibbles (the last one out of the slip
    // until 3.3 ns after the next word clock, on tx_nib the write FIFO's write edge and latency later, at most
    // 3.3 + 8.9 ns: 15.5 ns after that word clock, inside the two word clocks' 26.7 ns) and ser4's latency leave on
    // an enabled driver; the read
    // termination (LEGS.ODT on the pull-ups) only while the strobe gate is open (a training, framing or mission
    // read); else every leg off: the pins float on the DRAM's own termination and draw no current. code_hold
    // (ospod_regs) holds every enable off in the cycle after a change of the driver's codes, which ospod_regs
    // makes only in a quiet cycle: every enable is then off in the cycle before and the cycle after it.
    logic drive_d1, drive_d2;
    always_ff @(posedge clk75 or negedge rst_s) begin
        if (!rst_s) begin
            drive_d1 <= 1'b0;
            drive_d2 <= 1'b0;
        end else begin
            drive_d1 <= drive;
            drive_d2 <= drive_d1;
        end
    end
    // wl_hold (ospod_regs): the write enables held off in the cycle after a change of the write-leveling setting,
    // which ospod_regs makes only with no write burst and no write strobe (wl_quiet)
    wire wr_on = drive || drive_d1 || drive_d2;
    assign pu_en     = code_hold ? 7'd0 : (wr_on ? (wl_hold ? 7'd0 : wr_legs) : (dqs_en ? odt_legs : 7'd0));
    assign pd_en     = code_hold ? 7'd0 : ((wr_on && !wl_hold) ? wr_legs : 7'd0);
    assign dqs_drive = !code_hold && !wl_hold && (wr_on || wl_drive);
    assign bus_quiet = (pu_en == 7'd0) && (pd_en == 7'd0) && !dqs_drive;
    assign wl_quiet  = !wr_on && !wl_drive;
    assign dqs_nib = wl_slip[0] ? 4'b1010 : 4'b0101;

    // ---------------- write data-bus inversion: a beat's eight bits inverted when more than four are 0
    // (continuous assignments, no loops in a combinational block: design note "Logic bench: loops in
    // combinational blocks made Icarus Verilog 2.3 times slower")
    logic [15:0] dq_src [NDQ];
    logic [15:0] dbi_inv;
    for (genvar i = 0; i < NDQ; i++) begin : g_src
        assign dq_src[i] = wt_wr ? wt_word : !drive ? 16'hFFFF : (tx_prbs ? prbs_word : tx_word[16*i +: 16]);
    end
    for (genvar j = 0; j < 16; j++) begin : g_dbi
        wire [NDQ-1:0] beat = {dq_src[7][j], dq_src[6][j], dq_src[5][j], dq_src[4][j],
                               dq_src[3][j], dq_src[2][j], dq_src[1][j], dq_src[0][j]};
        assign dbi_inv[j] = user_wr && wr_dbi && ($countones(~beat) > 4);
    end

    // the write lanes' nibbles before the slip: DQ0..DQ7 in bits 31:0, DBI_n in 35:32
    logic [35:0] nib_g;
    ospod_tx_gearbox u_tx_dbi (
        .clk75(clk75), .clk300(clk300), .rst_n(rst_s), .word(~dbi_inv), .nib(nib_g[35:32]));

    logic [35:0] nib_s;
    ospod_tx_slip #(.L(NDQ + 1)) u_slip (
        .clk300(clk300), .rst_n(rst_s), .slip(wl_slip), .nib_in(nib_g), .nib_out(nib_s));

    // ---------------- the write FIFO: the nine write lanes' nibbles from clk300 into CKD (ospod_tx_fifo: its window,
    // its start and why only the reset and a write-leveling run restart it)
    ospod_tx_fifo #(.L(NDQ + 1)) u_tx_fifo (
        .clk300(clk300), .rst_n(rst_s), .restart(wl_busy), .ckd(ckd), .nib_in(nib_s), .nib_out({dbi_nib, tx_nib}));

    // ---------------- the read FIFO: the des2 bits from the strobe's domain into clk300, DBI_n its ninth lane
    logic [4*NDQ+3:0] rx_q;
    ospod_rx_fifo #(.NDQ(NDQ + 1)) u_rx_fifo (
        .clk300(clk300), .rst_n(rst_s), .gate(dqs_gate), .wr_rn(fifo_rn), .rck_r(rck_r), .rck_f(rck_f),
        .rx_bits({rx_dbi, rx_bits}), .rx_out(rx_q));

    // ---------------- the DBI_n lane: a ninth gearbox on DQ0's alignment select; during the framing hunt it reads
    // DQ0's bits (the DBI_n pin is not driven in training and framing), so that its word start is DQ0's
    logic [15:0] dbi_word;
    logic        unused_dbi_valid;
    logic [3:0]  unused_dbi_off;
    ospod_rx_gearbox u_rx_dbi (
        .clk75(clk75), .clk300(clk300), .rst_n(rst_s), .rx(frame_hunt ? rx_q[3:0] : rx_q[4*NDQ +: 4]),
        .sel(sel[3:0]), .frame_hunt(frame_hunt), .word(dbi_word), .word_valid(unused_dbi_valid),
        .framed(dbi_framed), .frame_off(unused_dbi_off));

    // read DBI: in mission with RD_DBI set, the beats whose DBI_n bit is 0 inverted back in every DQ's word
    wire [15:0] rd_inv = (mission && rd_dbi) ? ~dbi_word : 16'h0000;

    // write leveling's feedback: the eight DQ's first des2 bit, more than four high (a static level on every DQ;
    // the vote keeps one stuck DQ from deciding it), into ospod_wrlvl's clk75 flop
    assign wl_fb = $countones({rx_q[28], rx_q[24], rx_q[20], rx_q[16], rx_q[12], rx_q[8], rx_q[4], rx_q[0]}) > 4;

    // ---------------- per DQ
    wire chk_clear = tr_chk_clear || mis_clear;

    for (genvar i = 0; i < NDQ; i++) begin : g_dq
        logic [15:0] src;
        logic        unused_gen;
        logic [15:0] unused_gword;
        assign src = dq_src[i] ^ dbi_inv;
        logic [15:0] rx_raw;
        assign rx_word[16*i +: 16] = rx_raw ^ rd_inv;

        ospod_tx_gearbox u_tx (
            .clk75(clk75), .clk300(clk300), .rst_n(rst_s), .word(src), .nib(nib_g[4*i +: 4]));

        ospod_rx_gearbox u_rx (
            .clk75(clk75), .clk300(clk300), .rst_n(rst_s), .rx(rx_q[4*i +: 4]), .sel(sel[4*i +: 4]),
            .frame_hunt(frame_hunt), .word(rx_raw), .word_valid(rx_valid[i]),
            .framed(framed[i]), .frame_off(frame_off[4*i +: 4]));

        ospod_prbs7 #(.W(16)) u_chk (
            .clk(clk75), .rst_n(rst_s), .gen_load(1'b1), .gen_en(1'b0), .gen_word(unused_gword),
            .chk_clear(chk_clear), .chk_en(1'b1), .chk_word(rx_word[16*i +: 16]),
            .lock(lock[i]), .err_count(errs[16*i +: 16]));

        assign chk_err[i] = (errs[16*i +: 16] != 16'd0);
    end

endmodule

`default_nettype wire
