// ospod_wrtrain: write training of the byte: the whole clocks of the write path's placement, which write leveling
// cannot see (its feedback repeats every clock), found from a known burst written to the DRAM and read back; then
// write centring: the DQ's write delay line given a code of its own, its offset from the strobe line's code trained
// against the DRAM's write eye by a sweep of written and read-back bursts.
//
// Function
//   Write leveling (ospod_wrlvl) places the write strobe on an edge of the DRAM's clock CK modulo one clock; the DRAM
//   takes a write's first bit on the CK edge where its write command (which flies with CK) lands plus its write
//   latency, so a fly-by skew of more than the leveling's own span leaves the data whole clocks early. This block
//   finds those clocks and adds them to the slip (2 UI a clock).
//   Read latency. While a framing hunt runs (ospod_ctrl's frame_hunt), the clock edges from the first one at which
//   rd_req is seen high (k = 0) to the first at which DQ0's word_valid is seen high (the burst's first word on
//   rx_word) are counted: lat (at most LAT_MAX; none by then: no latency, lat_ok low). The training read below takes
//   its words at the same count from its own rd_req, so it needs no knowledge of the gate's position or the FIFO.
//   A run (start, one cycle; ospod_ctrl: after the first framing at power-up, and after a write-leveling run from
//   CTRL.WRLVL): no latency measured -> failed at once (NO_LAT). Else two passes, each: the trial setting to the
//   analog (pass 1: the leveling's setting lev; pass 2: the candidate, lev's slip plus the offset found), SET
//   cycles for ospod_regs to apply it (a quiet bus: it applies it at once, with wl_hold), then a write of N_WR
//   words on every DQ (wr, word: the pattern below, the byte's write path with DBI off), GAP cycles (the last bits
//   leave the slip and the serialisers, the DRAM's write-to-read turnaround), a read of N_RD words (rd: the read
//   level, into ospod_gate as the sequence's is), the words of every DQ at counts lat and lat + 1 from the read's
//   rd_req taken (R, 32 bits, bit 0 first on the wire), then DRAIN cycles (the gate closes, the receiver and the
//   termination off) before the next pass.
//   Pattern: 24 bits of ones, then 64 zeros (words FFFF, 00FF, 0000 x 4, bit 0 first), the line at ones before and
//   after. The DRAM stores the 32 bits of its burst from the edge it expects the first one on; data that arrive e UI
//   early (e even: whole clocks) put W[e .. e + 31] in it: 24 - e ones, then zeros. So each whole-clock shift of the
//   pattern reads back as a distinct word, R = 2^(24 - e) - 1, for e = -8 .. 24; e = -6 .. 22 are taken (R holds 2 to
//   30 ones), so that neither end (all ones: the DRAM took nothing or the data came 4 clocks late; all zeros) is
//   read as a shift. Up to 56 UI early the burst lies inside the zeros (all zeros) and later it holds the zeros'
//   end (zeros, then ones): no shift, so nothing within reach is taken for another shift.
//   A readback matches offset e when DQ0's R has the form ones-then-zeros (no one after a zero, scanned bit by bit)
//   with an even count n of ones, 2 <= n <= 30, and every DQ's R equals DQ0's (one setting for the byte: the DQs
//   fly with the strobe); e = 24 - n. Pass 1: no match -> NO_MATCH; a match whose slip lev.slip + e lies outside
//   0 .. 15 -> RANGE (the offset is kept in OFFSET); else the candidate is set and pass 2 runs, whose readback must
//   match offset 0 (else NO_MATCH: the new setting did not place the burst on the DRAM's expected edge). On success
//   the run goes on to write centring (below); on a failure the trained setting keeps its value (reset: 0). The
//   setting to ospod_regs: write leveling's own (setting_wl, its trial points) while it runs, the trial one while
//   this block runs, else the trained one.
//   Write centring (the run's third phase, after pass 2; design note "Write leveling: the two write delay lines
//   under mismatch", section "Repaired"). Two dqs_dly instances place the write: the DQ's (wl_dq_dly) clocks the
//   nine write ser4s, the strobe's (wl_dly) the strobe's ser4 a quarter phase later; their delays at one code
//   differ under mismatch (the DQ-to-DQS centring error: mean -/+ 3 sigma 72-89 ps at tt). The DQ line's code is
//   the strobe line's plus a signed offset (wc_off, two's complement; ospod_regs maps the pair of codes, below).
//   At the candidate setting the offset k is swept over WC_LO .. WC_HI, one point each: SET, the write of N_WR
//   words (CPAT's two words, then the idle ones: the DRAM stores 32 bits from the edge write training placed the
//   first bit on), GAP, the read of N_RD words, the 32 bits of every DQ at lat and lat + 1 taken, one cycle to judge
//   (the point passes when DQ0's 32 bits equal CPAT and every DQ's equal DQ0's), DRAIN. The window is the widest
//   run of passing points (the first of equal ones): LO, HI. The offset found is its centre, (LO + HI) / 2 rounded
//   toward zero. Failures (flags below, with the run's fail): NONE (no point passed), EDGE (the window holds WC_LO
//   or WC_HI but not both: its true edge may lie beyond the span), NARROW (fewer than WC_MIN points). A window of
//   the whole span (WIDE, no failure: an eye wider than 80 codes, as at the half-speed mode's 1.67 ns UI, where the
//   lines' mismatch is a few % of it) gives the span's centre, offset 0. On success the trained
//   setting and the offset found are in force together; on any failure of the run both keep their values (the pair
//   that was trained together; reset: offset 0). The offset to ospod_regs: the trial k during the sweep, else the
//   trained one (the passes use the trained one), and 0 while write leveling runs (its points are the strobe line's
//   codes as they are: no DQ is written then).
//   The pair of codes (ospod_regs): s = fine + offset; the DQ line at s clipped to 0 .. 2^DLY_BITS - 1, and the
//   strobe line at fine, raised by what the DQ line could not go below 0 and lowered by what it could not go above
//   the top code, so that the two lines always differ by the offset in codes: the sweep needs the DQ to move about
//   the eye's half width plus the mismatch either way (up to 32 codes), more than the strobe's code (leveling
//   levels to 2 .. 30) leaves below it. The strobe then moves against CK at the sweep's early points only (by up to
//   -WC_LO - fine codes; up to the window's early edge within DDR4's tDQSS of a quarter clock: design note).
//
// Ports
//   clk, rst_n            clk75 and the byte's synchronised reset
//   clr                   ospod_ctrl's sub_clr (RESET): the flags cleared, the trained setting and the latency kept
//   start                 one-cycle pulse: a run
//   frame_hunt            ospod_ctrl's framing hunt (the latency is measured during each)
//   rd_req                the byte's read request (ospod_gate's clk75 register)
//   valid0                DQ0's word_valid (ospod_rx_gearbox, clk75 register)
//   rx_word[127:0]        the eight DQ's words (clk75 registers, DQ i in bits 16i+15 .. 16i)
//   lev                   write leveling's setting found (WL_FOUND: {slip[3:0], ph[1:0], fine})
//   wl_busy, setting_wl   write leveling's run and its setting (its trial points while busy)
//   wr, word[15:0]        the training's write (ospod_byte: the write path's enable and every DQ's word)
//   rd                    the training's read level (ospod_byte ORs it into the sequence's)
//   busy, done, fail      a run is on; the last run has ended; it failed (flags below)
//   no_lat, no_match, range_err   why (WT_STATUS)
//   offset[7:0]           pass 1's offset e in UI (two's complement; 0 before a match)
//   wc_off[6:0]           the DQ line's offset from the strobe line's code, to ospod_regs (two's complement)
//   wc_busy, wc_done, wc_fail, wc_none, wc_edge, wc_narrow   the centring runs; it ended (this run); it failed; why
//   wc_wide               the last centring's window was the whole span (no failure: offset 0)
//   wc_found[6:0]         the offset trained (WC_STATUS), wc_lo[6:0], wc_hi[6:0] the last centring's window (WC_WIN)
//   trained               the trained setting (WT_FOUND)
//   lat[5:0], lat_ok      the read latency measured (WT_LAT)
//   setting               to ospod_regs' override mux (above)
//
// Clock and reset: clk75; every flop has the asynchronous active-low reset.
// Design choices: one write and one read find the offset, a second pair checks it (a wrong offset, or a slip that
//   does not move the data as it should, fails here rather than in mission); the compare keeps only DQ0's 32 bits
//   and a flag of equality for the others (not 256 bits), and scans them one bit a cycle (32 cycles) instead of a
//   32-bit population count; the read is N_RD = 16 words, so that the burst's data (after the DRAM's preamble of the
//   idle level) stand well before its end, where the read FIFO's tail is read (an 8-word read lost its last words in
//   the FIFO's window test at a strobe path far slower than the hardware's: design note "Write training"); the
//   latency is measured on the framing hunt's burst, whose first word the gearbox marks,
//   rather than derived from the gate's position and the FIFO's depth, so that it follows them by construction.
//   Centring's sizes: the span WC_LO .. WC_HI = -40 .. +39 codes (7-bit offset) holds the passing window, which is
//   the write eye's width (the transistor lane's 0.84 / 0.75 / 0.88 UI at tt / slow / fast: 47 / 37 / 51 codes of
//   14-17 ps) shifted by the mismatch (+/- 90 ps: 6 codes), with 5 codes of margin at fast, the widest; WC_MIN = 16
//   codes (240-350 ps, under half the narrowest eye): a narrower window is no write eye to trust. CPAT (5555, AAAA,
//   bit 0 first) toggles at every bit but one, so that a sample outside the eye reads wrong wherever it lands, and
//   a sample in the next bit's eye reads its complement. A linear sweep (80 points, about 60 clocks each: 64 us)
//   rather than a search from the middle: it needs no assumption that the window holds offset 0 and sees a window
//   of any place in the span; 35 flip-flops for the sweep and its window, 35 for the offsets and flags kept.
`default_nettype none

module ospod_wrtrain #(
    parameter int DLY_BITS = 6
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 clr,
    input  logic                 start,
    input  logic                 frame_hunt,
    input  logic                 rd_req,
    input  logic                 valid0,
    input  logic [127:0]         rx_word,
    input  logic [5+DLY_BITS:0]  lev,
    input  logic                 wl_busy,
    input  logic [5+DLY_BITS:0]  setting_wl,
    output logic                 wr,
    output logic [15:0]          word,
    output logic                 rd,
    output logic                 busy,
    output logic                 done,
    output logic                 fail,
    output logic                 no_lat,
    output logic                 no_match,
    output logic                 range_err,
    output logic [7:0]           offset,
    output logic [5+DLY_BITS:0]  trained,
    output logic [5:0]           lat,
    output logic                 lat_ok,
    output logic [5+DLY_BITS:0]  setting,
    output logic [6:0]           wc_off,
    output logic                 wc_busy,
    output logic                 wc_done,
    output logic                 wc_fail,
    output logic                 wc_none,
    output logic                 wc_edge,
    output logic                 wc_narrow,
    output logic                 wc_wide,
    output logic [6:0]           wc_found,
    output logic [6:0]           wc_lo,
    output logic [6:0]           wc_hi
);

    localparam logic [7:0] SET = 8'd6, N_WR = 8'd6, GAP = 8'd8, N_RD = 8'd16, DRAIN = 8'd24,
                           RD_TMO = 8'd120;       // cycles: the latency's largest (62) and margin
    localparam logic [5:0] LAT_MAX = 6'd62;
    localparam logic [5:0] ONES = 6'd24;                 // the pattern's ones before its zeros
    // write centring: the span of the DQ line's offset, the least window, the pattern (bit 0 first)
    localparam logic [6:0] WC_LO = 7'h58, WC_HI = 7'd39;  // -40 .. +39 codes (two's complement)
    localparam logic [6:0] WC_MIN = 7'd16;
    localparam logic [31:0] CPAT = 32'hAAAA_5555;
    localparam logic [1:0] P_FIND = 2'd0, P_CHECK = 2'd1, P_CENTRE = 2'd2;

    typedef enum logic [2:0] {T_IDLE, T_SET, T_WR, T_GAP, T_RD, T_SCAN, T_DRAIN, T_END} tstate_t;
    tstate_t st;

    logic [7:0]  cnt;
    logic [1:0]  phase;                                 // pass 1 (find), pass 2 (check), centring
    wire         pass2 = (phase != P_FIND);
    // the centring's sweep and window: the trial offset k, the current run of passing points and the widest
    logic [6:0]  k, run_lo, run_len, best_lo, best_len;
    logic [6:0]  wc_val;                                // the offset to ospod_regs but while leveling runs
    logic [5+DLY_BITS:0] cand;
    // the read latency's measurement
    logic        hunt_q, lat_run;
    logic [5:0]  lat_cnt;
    // the readback
    logic        rd_seen;
    logic [7:0]  rd_left;                               // clocks of the read level still to come
    logic [6:0]  rcnt;
    logic [31:0] r0;
    logic        same;
    logic [5:0]  n_ones;
    logic        seen0, bad;

    // every DQ's word equals DQ0's
    logic [7:1]  eq;
    for (genvar i = 1; i < 8; i++) begin : g_eq
        assign eq[i] = (rx_word[16*i +: 16] == rx_word[15:0]);
    end
    wire         all_eq = &eq;

    // the pattern's word n (bit 0 first): FFFF, 00FF, then zeros; the centring's CPAT's two words, then ones
    function automatic logic [15:0] pat(input logic [7:0] n, input logic centre);
        if (centre) return (n == 8'd0) ? CPAT[15:0] : (n == 8'd1) ? CPAT[31:16] : 16'hFFFF;
        return (n == 8'd0) ? 16'hFFFF : (n == 8'd1) ? 16'h00FF : 16'h0000;
    endfunction

    // the centring's result: the window's last point, its centre (rounded toward zero), the failures
    wire [6:0]  best_hi = best_lo + best_len - 7'd1;
    wire [7:0]  lo_hi   = {best_lo[6], best_lo} + {best_hi[6], best_hi};
    wire [6:0]  centre  = lo_hi[7:1] + {6'd0, lo_hi[7] & lo_hi[0]};      // floor of the half, +1 when negative, odd
    wire        c_none  = (best_len == 7'd0);
    wire        c_wide  = (best_len == WC_HI - WC_LO + 7'd1);         // the whole span passed
    wire        c_edge  = !c_none && !c_wide && (best_lo == WC_LO || best_hi == WC_HI);
    wire        c_narrow = !c_none && (best_len < WC_MIN);
    wire        c_pass  = same && (r0 == CPAT);

    // the match: ones then zeros, an even count of 2 .. 30, every DQ equal; e = ONES - n
    wire        match = same && !bad && !n_ones[0] && (n_ones >= 6'd2) && (n_ones <= 6'd30);
    wire [7:0]  e     = 8'(ONES) - 8'(n_ones);
    wire [7:0]  slip_new = 8'(lev[5+DLY_BITS:2+DLY_BITS]) + e;        // two's complement: negative reads >= 128

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hunt_q <= 1'b0; lat_run <= 1'b0; lat_cnt <= '0; lat <= '0; lat_ok <= 1'b0;
        end else begin
            hunt_q <= frame_hunt;
            if (frame_hunt && !hunt_q) begin
                lat_run <= 1'b0; lat_cnt <= '0; lat_ok <= 1'b0;
            end else if (frame_hunt && !lat_ok && lat_cnt != LAT_MAX) begin
                if (lat_run && valid0) begin
                    lat <= lat_cnt; lat_ok <= 1'b1;
                end else if (lat_run || rd_req) begin
                    lat_run <= 1'b1; lat_cnt <= lat_cnt + 1'b1;
                end
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= T_IDLE; cnt <= '0; phase <= P_FIND; cand <= '0; trained <= '0;
            k <= '0; run_lo <= '0; run_len <= '0; best_lo <= '0; best_len <= '0;
            wc_val <= '0; wc_found <= '0; wc_lo <= '0; wc_hi <= '0;
            wc_busy <= 1'b0; wc_done <= 1'b0; wc_fail <= 1'b0; wc_none <= 1'b0; wc_edge <= 1'b0; wc_narrow <= 1'b0;
            wc_wide <= 1'b0;
            wr <= 1'b0; word <= 16'hFFFF; rd <= 1'b0; busy <= 1'b0; done <= 1'b0; fail <= 1'b0;
            no_lat <= 1'b0; no_match <= 1'b0; range_err <= 1'b0; offset <= '0;
            rd_seen <= 1'b0; rcnt <= '0; r0 <= '1; same <= 1'b1; n_ones <= '0; seen0 <= 1'b0; bad <= 1'b0;
            rd_left <= '0;
        end else if (clr) begin
            st <= T_IDLE; wr <= 1'b0; word <= 16'hFFFF; rd <= 1'b0; busy <= 1'b0; done <= 1'b0; fail <= 1'b0;
            rd_left <= '0;
            no_lat <= 1'b0; no_match <= 1'b0; range_err <= 1'b0; offset <= '0;
            wc_val <= wc_found; wc_busy <= 1'b0; wc_done <= 1'b0; wc_fail <= 1'b0;
            wc_none <= 1'b0; wc_edge <= 1'b0; wc_narrow <= 1'b0; wc_wide <= 1'b0;
        end else begin
            cnt <= cnt + 1'b1;
            // the read level: N_RD clocks from its start, whatever state the run has reached meanwhile
            if (rd_left != 8'd0) rd_left <= rd_left - 1'b1;
            else                 rd <= 1'b0;
            case (st)
                T_IDLE: if (start) begin
                    busy <= 1'b1; done <= 1'b0; fail <= 1'b0; no_lat <= 1'b0; no_match <= 1'b0; range_err <= 1'b0;
                    offset <= '0; phase <= P_FIND; cnt <= '0;
                    wc_done <= 1'b0; wc_fail <= 1'b0; wc_none <= 1'b0; wc_edge <= 1'b0; wc_narrow <= 1'b0;
                    wc_wide <= 1'b0;
                    if (!lat_ok) begin
                        no_lat <= 1'b1; st <= T_END;
                    end else begin
                        st <= T_SET;
                    end
                end
                T_SET: if (cnt == SET) begin cnt <= '0; st <= T_WR; end
                T_WR: begin
                    wr <= (cnt < N_WR);
                    word <= (cnt < N_WR) ? pat(cnt, phase == P_CENTRE) : 16'hFFFF;
                    if (cnt == N_WR) begin cnt <= '0; st <= T_GAP; end
                end
                T_GAP: if (cnt == GAP) begin
                    rd <= 1'b1; rd_left <= N_RD - 8'd1; rd_seen <= 1'b0; rcnt <= '0; same <= 1'b1; cnt <= '0; st <= T_RD;
                end
                T_RD: begin
                    if (cnt == RD_TMO) begin                // no word at the latency: a read that never came
                        no_match <= 1'b1; cnt <= '0; st <= T_DRAIN;
                    end
                    // the count from the first edge that sees the read's rd_req (k = 0), as the latency's
                    if (rd_seen || rd_req) begin
                        rd_seen <= 1'b1;
                        rcnt <= rcnt + 1'b1;
                        if (rd_seen && rcnt == 7'(lat)) begin
                            r0[15:0] <= rx_word[15:0]; same <= all_eq;
                        end
                        if (rd_seen && rcnt == 7'(lat) + 7'd1) begin
                            r0[31:16] <= rx_word[15:0]; same <= same && all_eq;
                            n_ones <= '0; seen0 <= 1'b0; bad <= 1'b0; cnt <= '0; st <= T_SCAN;
                        end
                    end
                end
                T_SCAN: if (phase == P_CENTRE) begin
                    // the centring's point: passed or not, the runs of passing points tracked
                    cnt <= '0; st <= T_DRAIN;
                    if (c_pass) begin
                        run_len <= run_len + 1'b1;
                        if (run_len == 7'd0) run_lo <= k;
                        if (run_len + 7'd1 > best_len) begin
                            best_len <= run_len + 1'b1;
                            best_lo  <= (run_len == 7'd0) ? k : run_lo;
                        end
                    end else begin
                        run_len <= '0;
                    end
                end else begin
                    // DQ0's 32 bits, bit 0 first: count the ones, flag a one after a zero
                    if (cnt != 8'd32) begin
                        r0 <= {1'b1, r0[31:1]};
                        if (r0[0]) begin
                            n_ones <= n_ones + 1'b1;
                            if (seen0) bad <= 1'b1;
                        end else begin
                            seen0 <= 1'b1;
                        end
                    end else begin
                        cnt <= '0; st <= T_DRAIN;
                        if (!pass2) begin
                            if (!match) begin
                                no_match <= 1'b1;
                            end else begin
                                offset <= e;
                                if (slip_new > 8'd15) range_err <= 1'b1;
                                else cand <= {slip_new[3:0], lev[1+DLY_BITS:0]};
                            end
                        end else if (!(match && e == 8'd0)) begin
                            no_match <= 1'b1;
                        end
                    end
                end
                T_DRAIN: if (cnt == DRAIN) begin
                    cnt <= '0;
                    if (no_match || range_err) begin
                        st <= T_END;
                    end else if (phase == P_FIND) begin
                        phase <= P_CHECK; st <= T_SET;
                    end else if (phase == P_CHECK) begin           // pass 2 passed: the centring's sweep
                        phase <= P_CENTRE; st <= T_SET; wc_busy <= 1'b1;
                        k <= WC_LO; wc_val <= WC_LO; run_len <= '0; best_len <= '0; best_lo <= '0; run_lo <= '0;
                    end else if (k != WC_HI) begin
                        k <= k + 1'b1; wc_val <= k + 1'b1; st <= T_SET;
                    end else begin
                        st <= T_END;
                    end
                end
                default: begin                                      // T_END
                    busy <= 1'b0; done <= 1'b1; st <= T_IDLE; wc_busy <= 1'b0;
                    if (phase == P_CENTRE) begin
                        wc_done <= 1'b1; wc_none <= c_none; wc_edge <= c_edge; wc_narrow <= c_narrow; wc_wide <= c_wide;
                        wc_lo <= best_lo; wc_hi <= c_none ? best_lo : best_hi;
                    end
                    if (no_lat || no_match || range_err || phase != P_CENTRE || c_none || c_edge || c_narrow) begin
                        fail <= 1'b1; wc_val <= wc_found;
                        if (phase == P_CENTRE) wc_fail <= 1'b1;
                    end else begin
                        trained <= cand; wc_found <= centre; wc_val <= centre;
                    end
                end
            endcase
        end
    end

    assign setting = wl_busy ? setting_wl : busy ? (pass2 ? cand : lev) : trained;
    // offset 0 while write leveling runs: its trial points are the strobe line's own codes (no DQ is written)
    assign wc_off  = wl_busy ? 7'd0 : wc_val;

endmodule

`default_nettype wire
