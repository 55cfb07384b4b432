// ospod_train: read training: a calibration of the DQS delay line against the quarter clock phases, then a
// DQS-delay sweep and a Vref sweep with the PRBS7 checkers, each centred on its eye; one delay code and one
// Vref code for the whole byte.
//
// Function
//   Sequence (start): (C) delay-line calibration, every code 0 .. 2^DLY_BITS - 1: H, half a UI in codes;
//   (0) delay sweep, every code at Vref = vref_init, centre -> d1; (1) Vref sweep, codes 0 .. 63 at delay
//   d1, centre -> the trained Vref; (2) delay sweep again at the trained Vref, centre -> the trained delay.
//   The DRAM sends PRBS7 on every DQ meanwhile, and its strobe toggles at 600 MHz.
//   Calibration: pd[k] is the delayed strobe OUT sampled on the quarter phase k x 90 degrees of the 600 MHz
//   clock (kit flip-flops, then two-flop synchronisers in ospod_byte). At each code the block waits
//   `settle` cycles (at least CAL_WAIT_MIN, the synchronisers' latency and more), samples pd PD_SAMPLES
//   times on consecutive cycles and takes each bit's majority; then, one bit a cycle, a bit that differs
//   from its value at the code below is a change, of direction its new value (0: OUT's rising edge
//   crossed that quarter's sampling edge, 1: its falling edge). A change of the same bit and direction as the
//   last change of that direction, fewer than GAP_MIN codes after it, is a bounce (the first is kept).
//   Otherwise, when the last change of that direction was at the quarter before (k - 1 mod 4), the code
//   distance between them is a quarter period T/4 = half a UI, whatever the strobe's phase and duty; it is
//   kept if within GAP_MIN .. GAP_MAX (N/8 .. N/2 codes, N = 2^DLY_BITS: a line whose range is 1 to 3.9 UI).
//   Every kept distance of both directions is summed (S) and counted (n; 2 to 4 in a line of 1.05 to 1.3 UI,
//   at most 14: each direction's kept distances are disjoint spans of at least N/8 codes). At the end a
//   sequential long division (one numerator bit a cycle, CB + 4 cycles) gives H in quarter codes,
//   H4 = round(4 S / n) = floor((8 S + n) / (2 n)): the mean of the distances. In one direction the distances
//   follow one another, so their sum is the last change's code less the first's: the changes between
//   cancel, and the mean's quantisation error is that of two changes (each within a code of its crossing)
//   over the quarters between them, where one distance alone carries up to a code. For the registers,
//   h_codes = (H4 + 2) / 4 and H2 = (H4 + 1) / 2 rounded down (H4 / 4 and H4 / 2 to the nearest code: H to a
//   code and to half a code); the centring uses H4. No kept distance: dlycal_fail = 1 (H4, H2, h_codes = 0), and the sweeps centre by the
//   window rule alone.
//   A point (a pair of codes) passes when every DQ is error-free over `words` compared words
//   (bits_per_point / 16, at least 1) at some alignment select of its ospod_rx_gearbox: after the codes
//   change the block waits `settle` cycles (four times that at each sweep's first point, code 0, which follows a
//   jump of the swept code: Vref from VREF_INIT to 0, and from the Vref sweep's end to its centre before the last
//   delay sweep; the Vref DAC comes within half a step 16 ns after a one-code step and 357 ns after a step from
//   code 34 to 0 at tt, 223 to 361 ns in its wake-up over the corners: vref_dac's header), clears the checkers and
//   runs them; a DQ that is locked with no
//   error keeps its select, one that is not tries its next select (16 in turn, starting from the last
//   good one, so at a good point the first try passes). The checkers' words are cleared again after a
//   six-cycle flush of the gearbox's pipeline. A try ends early once every DQ still searching has an
//   error. The point fails once a DQ has tried all 16 selects.
//   Centre of a sweep: the passing codes form runs, and so do the failing codes. (a) A passing run that
//   touches neither end of the range (codes 0 and max): the middle of the longest such run,
//   start + (length - 1) / 2 rounded down (the first of equal runs). (b) Else, for a delay sweep whose
//   calibration did not fail, a failing run that touches neither end (lo .. hi, the data's crossing between
//   two eyes, whose eye centres lie half a UI either side; there is at most one, as two would enclose a
//   passing run that touches neither end; the block keeps the longest, the first of equal ones): its
//   codes lo .. hi fail and lo - 1, hi + 1 pass, so its edges lie within half a code of lo - 1/2 and
//   hi + 1/2 and its centre is (lo + hi) / 2; the eye centres are (lo + hi) / 2 + H and (lo + hi) / 2 - H,
//   i.e. y / 4 with y = 2 (lo + hi) + H4 or 2 (lo + hi) - H4, each rounded once to the nearest code, a
//   tie (y / 4 a half code) to the even code. The tie is the rule's own: lo + hi and H4 are whole numbers,
//   so with n = 2 (H4 even) y / 4 is a half code for half of the runs, and a fixed direction would move
//   all of them the same way (a quarter code on the mean); the even code goes either way. The one whose code
//   lies in the range is taken, and if both do, the one nearer the middle of the range (+ on a tie);
//   centred_fail = 1 for the last delay sweep. (c) Else the middle of the longest passing run, which
//   touches an end: the sweep's clipped flag (clipped_dly for the last delay sweep, clipped_vref for the
//   Vref sweep).
//   No passing code in a sweep: fail = 1, training stops, and the codes go back to vref_init / dly_init.
//   Time-out: tmo_limit x 256 cycles from start (the calibration included): timeout = fail = 1, codes
//   back to init.
//
// Ports
//   clk, rst_n, clr     clk75, asynchronous active-low reset, synchronous return to idle (flags cleared)
//   start               one-cycle pulse
//   bits_per_point, vref_init, dly_init, settle, tmo_limit   from ospod_regs
//   chk_lock, chk_err   per DQ: the checker's lock, and its error count is not zero
//   pd[3:0]             the phase detector's bits, synchronised to clk: bit k = OUT on ck(k x 90)
//   chk_clear           to every checker (combinational from the state register)
//   sel                 per DQ alignment select, DQ i in sel[4i+3:4i]
//   vref_code, dly_code the codes in force (the sweep's point while training; the trained codes after)
//   done, fail, timeout, clipped_dly, clipped_vref
//   d1                  the first delay sweep's centre
//   dly_lo/hi, vref_lo/hi   the runs the last delay sweep's and the Vref sweep's centres were taken from
//                       (the failing run when centred_fail)
//   h_codes, h2_codes, dlycal_done, dlycal_fail, pd_changes   the calibration's H (H4 / 4 to a code) and H2
//                       (H4 / 2 to a code), its end, its failure, the count of changes that were not
//                       bounces (saturating at 15); H4 itself is the register h4 (no port)
//   centred_fail        the last delay sweep was centred by its failing run (rule b)
//
// Clock and reset: one clock (clk75); every flop has the asynchronous active-low reset.
// Design choices: one sweep engine for both codes (a phase register says which code it steps); run
//   tracking and the calibration's change tracking in a single pass (no table of results), so the block's
//   size does not grow with the range; H kept in quarter codes (H4) so that the mean of up to four distances
//   (a third or a quarter of a code) and the failing run's centre (a half code when its length is even)
//   add with one rounding; the division runs once, after the calibration, on a shift register (no divider
//   array).
`default_nettype none

module ospod_train #(
    parameter int NDQ      = 8,
    parameter int DLY_BITS = 6
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  clr,
    input  logic                  start,
    input  logic [15:0]           bits_per_point,
    input  logic [5:0]            vref_init,
    input  logic [DLY_BITS-1:0]   dly_init,
    input  logic [7:0]            settle,
    input  logic [15:0]           tmo_limit,
    input  logic [NDQ-1:0]        chk_lock,
    input  logic [NDQ-1:0]        chk_err,
    input  logic [3:0]            pd,
    output logic                  chk_clear,
    output logic [4*NDQ-1:0]      sel,
    output logic [5:0]            vref_code,
    output logic [DLY_BITS-1:0]   dly_code,
    output logic                  done,
    output logic                  fail,
    output logic                  timeout,
    output logic                  clipped_dly,
    output logic                  clipped_vref,
    output logic [DLY_BITS-1:0]   d1,
    output logic [DLY_BITS-1:0]   dly_lo,
    output logic [DLY_BITS-1:0]   dly_hi,
    output logic [5:0]            vref_lo,
    output logic [5:0]            vref_hi,
    output logic [DLY_BITS-1:0]   h_codes,
    output logic [DLY_BITS:0]     h2_codes,
    output logic                  dlycal_done,
    output logic                  dlycal_fail,
    output logic [3:0]            pd_changes,
    output logic                  centred_fail
);

    localparam int CB = (DLY_BITS > 6) ? DLY_BITS : 6;     // width of a sweep code
    localparam logic [CB-1:0] DMAX = CB'((1 << DLY_BITS) - 1);
    localparam logic [CB-1:0] VMAX = CB'(63);
    localparam logic [7:0] FLUSH = 8'd6;
    localparam logic [7:0] CAL_WAIT_MIN = 8'd4;            // synchroniser (2) + flop + margin, cycles
    localparam logic [1:0] PD_SAMPLES = 2'd3;              // samples a code; majority = 2 of 3
    localparam logic [CB-1:0] GAP_MIN = CB'((1 << DLY_BITS) / 8);
    localparam logic [CB-1:0] GAP_MAX = CB'((1 << DLY_BITS) / 2);
    localparam int NUMW = CB + 4;                          // 8 S + n < 2^(CB+4): S <= 2 (N - 1), n <= 14

    typedef enum logic [3:0] {T_IDLE, T_SET, T_SETTLE, T_CLEAR, T_RUN, T_EVAL, T_FLUSH, T_NEXT, T_END,
                              T_CSET, T_CWAIT, T_CSAMP, T_CBIT, T_CEND, T_CDIV} state_t;
    state_t st;

    logic [1:0]     phase;        // 0: delay sweep at vref_init, 1: Vref sweep, 2: delay sweep again
    logic [CB-1:0]  code;         // the swept code (and the calibration's code)
    logic [9:0]     cnt;          // settle (up to 4 x 255 cycles), samples, division steps, flush
    logic [15:0]    wcnt;
    logic [NDQ-1:0] passed;
    logic [4*NDQ-1:0] tries;      // failed tries per DQ at this point
    logic           point_pass;
    logic [CB-1:0]  run_start, in_start, any_start;
    logic [CB:0]    run_len, in_len, any_len;          // a run may cover the whole range (2^CB codes)
    logic [CB-1:0]  frun_start, fin_start;             // failing runs: the current one, the longest inner one
    logic [CB:0]    frun_len, fin_len;
    logic [7:0]     pre;          // time-out prescaler (256 cycles)
    logic [15:0]    tunits;

    // calibration
    logic [7:0]     ones;         // per bit k, ones[2k+1:2k]: the samples at 1 at this code
    logic [3:0]     pd_prev;      // each bit's majority at the code below
    logic [1:0]     kbit;         // the bit examined in T_CBIT
    logic [CB-1:0]  lc0, lc1;     // the code of the last change to 0 / to 1
    logic [1:0]     lk0, lk1;     // its bit (quarter)
    logic           lv0, lv1;     // there was one
    logic [CB:0]    gsum;         // S, the kept distances' sum (at most 2 (N - 1): see the header)
    logic [3:0]     gn;           // n, how many were kept (at most 14)
    logic [NUMW-1:0] dq;          // the division: numerator bits shifting out, quotient bits shifting in
    logic [4:0]     drem;         // its remainder (below the divisor 2 n <= 28)
    logic [CB+1:0]  h4;           // H4: four times half a UI in codes, at most 4 GAP_MAX (0: calibration failed)

    assign h2_codes = (DLY_BITS+1)'((h4 + 1'b1) >> 1);

    wire [CB-1:0] cmax = (phase == 2'd1) ? VMAX : DMAX;
    wire [15:0]   words = (bits_per_point[15:4] == 12'd0) ? 16'd1 : {4'd0, bits_per_point[15:4]};
    wire          unused_bits_low = ^bits_per_point[3:0];   // a point is taken in whole 16-bit words

    assign chk_clear = (st == T_CLEAR);

    // per DQ: this try passes; every DQ still searching has an error; some DQ has tried all selects
    logic [NDQ-1:0] ok_now;
    logic           all_err, all_ok, exhausted;
    always_comb begin
        all_err = 1'b1;
        exhausted = 1'b0;
        for (int i = 0; i < NDQ; i++) begin
            ok_now[i] = chk_lock[i] && !chk_err[i];
            if (!passed[i] && !chk_err[i]) all_err = 1'b0;
            if (!passed[i] && !ok_now[i] && tries[4*i +: 4] == 4'd15) exhausted = 1'b1;
        end
        all_ok = &(passed | ok_now);
    end

    // run tracking for the point just evaluated (used in T_NEXT)
    logic [CB-1:0] r_start, r_end;
    logic [CB:0]   r_len;
    logic          r_close, r_touch;
    always_comb begin
        r_start = (run_len == '0) ? code : run_start;
        r_len   = point_pass ? run_len + 1'b1 : run_len;
        r_close = (point_pass && code == cmax) || (!point_pass && run_len != '0);
        r_end   = CB'(r_start + r_len - 1'b1);
        r_touch = (r_start == '0) || (r_end == cmax);
    end

    // the calibration's bit kbit at this code (used in T_CBIT)
    logic [1:0]    k_ones;
    logic          k_new, k_chg, k_dir_ok, k_bounce, k_adjacent;
    logic [CB-1:0] k_last, k_dist;
    logic [1:0]    k_lastk;
    logic          k_gap;
    always_comb begin
        k_ones   = ones[2*kbit +: 2];
        k_new    = (k_ones >= 2'd2);                        // majority of three
        k_chg    = (code != '0) && (k_new != pd_prev[kbit]);
        k_last   = k_new ? lc1 : lc0;
        k_lastk  = k_new ? lk1 : lk0;
        k_dir_ok = k_new ? lv1 : lv0;
        k_dist   = CB'(code - k_last);
        k_bounce = k_dir_ok && (k_lastk == kbit) && (k_dist < GAP_MIN);
        k_adjacent = k_dir_ok && (kbit == k_lastk + 2'd1);   // the quarter after the last one (mod 4)
        k_gap    = k_chg && !k_bounce && k_adjacent && (k_dist >= GAP_MIN) && (k_dist <= GAP_MAX);
    end

    // one step of the long division (T_CDIV): the next numerator bit into the remainder, compared with 2 n
    logic [5:0] d_try;
    logic [4:0] d_den;
    logic       d_fits;
    always_comb begin
        d_den  = {gn, 1'b0};
        d_try  = {drem, dq[NUMW-1]};
        d_fits = (d_try >= {1'b0, d_den});
    end

    // the centre chosen at the end of a sweep
    // rq(y): the nearest whole number to y / 4, a tie (y mod 4 = 2) to the even one
    function automatic logic [CB+2:0] rq(input logic [CB+4:0] y);
        rq = (CB+3)'(y >> 2) + {{(CB+2){1'b0}}, y[1] & (y[0] | y[2])};
    endfunction
    logic          w_ok, w_clip, w_fail;
    logic [CB-1:0] w_start, w_centre, w_hi;
    logic [CB+4:0] f_y2, f_up_y, f_dn_y8;               // 2 (lo + hi); + H4; - H4 + 8 (two codes, kept >= 0)
    logic [CB+2:0] f_up_r, f_dn_r8;                     // rq of each: the codes (the down one two codes up)
    logic [CB-1:0] f_lo, f_hi, f_up_c, f_dn_c;
    logic          f_up_ok, f_dn_ok, f_take_up;
    logic [CB+1:0] f_up_mid, f_dn_mid;                  // distances to the middle, x2
    always_comb begin
        f_lo    = fin_start;
        f_hi    = CB'(fin_start + fin_len - 1'b1);
        f_y2    = ((CB+5)'(f_lo) + (CB+5)'(f_hi)) << 1;
        f_up_y  = f_y2 + (CB+5)'(h4);
        f_dn_y8 = f_y2 + (CB+5)'(8) - (CB+5)'(h4);    // used only when f_y2 + 8 >= H4
        f_up_r  = rq(f_up_y);
        f_dn_r8 = rq(f_dn_y8);
        f_up_ok = (f_up_r <= (CB+3)'(DMAX));
        f_dn_ok = (f_y2 + (CB+5)'(8) >= (CB+5)'(h4)) && (f_dn_r8 >= (CB+3)'(2));
        f_up_c  = CB'(f_up_r);
        f_dn_c  = CB'(f_dn_r8 - (CB+3)'(2));
        f_up_mid = ((CB+2)'(f_up_c) << 1 >= (CB+2)'(DMAX)) ? ((CB+2)'(f_up_c) << 1) - (CB+2)'(DMAX)
                                                           : (CB+2)'(DMAX) - ((CB+2)'(f_up_c) << 1);
        f_dn_mid = ((CB+2)'(f_dn_c) << 1 >= (CB+2)'(DMAX)) ? ((CB+2)'(f_dn_c) << 1) - (CB+2)'(DMAX)
                                                           : (CB+2)'(DMAX) - ((CB+2)'(f_dn_c) << 1);
        f_take_up = f_up_ok && (!f_dn_ok || f_up_mid <= f_dn_mid);

        w_ok = 1'b1; w_clip = 1'b0; w_fail = 1'b0; w_start = in_start;
        w_centre = CB'(in_start + ((in_len - 1'b1) >> 1));
        w_hi     = CB'(in_start + in_len - 1'b1);
        if (in_len == '0) begin
            if (any_len == '0) begin
                w_ok = 1'b0;
            end else if (phase != 2'd1 && !dlycal_fail && fin_len != '0 && (f_up_ok || f_dn_ok)) begin
                w_fail = 1'b1; w_start = f_lo; w_hi = f_hi;
                w_centre = f_take_up ? f_up_c : f_dn_c;
            end else begin
                w_clip = 1'b1; w_start = any_start;
                w_centre = CB'(any_start + ((any_len - 1'b1) >> 1));
                w_hi     = CB'(any_start + any_len - 1'b1);
            end
        end
    end

    wire expired = (st != T_IDLE) && (tunits >= tmo_limit);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= T_IDLE; phase <= 2'd0; code <= '0; cnt <= '0; wcnt <= '0;
            passed <= '0; tries <= '0; sel <= '0; point_pass <= 1'b0;
            run_start <= '0; run_len <= '0; in_start <= '0; in_len <= '0; any_start <= '0; any_len <= '0;
            frun_start <= '0; frun_len <= '0; fin_start <= '0; fin_len <= '0;
            pre <= '0; tunits <= '0;
            ones <= '0; pd_prev <= '0; kbit <= '0;
            lc0 <= '0; lc1 <= '0; lk0 <= '0; lk1 <= '0; lv0 <= 1'b0; lv1 <= 1'b0; gsum <= '0; gn <= '0; h4 <= '0; dq <= '0; drem <= '0;
            vref_code <= 6'd33; dly_code <= DLY_BITS'(1 << (DLY_BITS - 1));
            done <= 1'b0; fail <= 1'b0; timeout <= 1'b0;
            clipped_dly <= 1'b0; clipped_vref <= 1'b0;
            d1 <= '0; dly_lo <= '0; dly_hi <= '0; vref_lo <= '0; vref_hi <= '0;
            h_codes <= '0; dlycal_done <= 1'b0; dlycal_fail <= 1'b0; pd_changes <= '0; centred_fail <= 1'b0;
        end else if (clr) begin
            st <= T_IDLE;
            vref_code <= vref_init; dly_code <= dly_init;
            done <= 1'b0; fail <= 1'b0; timeout <= 1'b0;
            clipped_dly <= 1'b0; clipped_vref <= 1'b0;
            h_codes <= '0; h4 <= '0; dlycal_done <= 1'b0; dlycal_fail <= 1'b0; pd_changes <= '0; centred_fail <= 1'b0;
        end else begin
            if (st != T_IDLE) begin
                pre <= pre + 1'b1;
                if (pre == 8'hFF) tunits <= tunits + 1'b1;
            end
            if (expired) begin
                st <= T_IDLE;
                vref_code <= vref_init; dly_code <= dly_init;
                done <= 1'b1; fail <= 1'b1; timeout <= 1'b1;
            end else case (st)
                T_IDLE: if (start) begin
                    st <= T_CSET; phase <= 2'd0; code <= '0; sel <= '0;
                    run_len <= '0; in_len <= '0; any_len <= '0; in_start <= '0; any_start <= '0;
                    frun_len <= '0; fin_len <= '0; fin_start <= '0;
                    lv0 <= 1'b0; lv1 <= 1'b0; gsum <= '0; gn <= '0; h4 <= '0;
                    pre <= '0; tunits <= '0;
                    vref_code <= vref_init; dly_code <= dly_init;
                    done <= 1'b0; fail <= 1'b0; timeout <= 1'b0;
                    clipped_dly <= 1'b0; clipped_vref <= 1'b0;
                    h_codes <= '0; dlycal_done <= 1'b0; dlycal_fail <= 1'b0; pd_changes <= '0; centred_fail <= 1'b0;
                end
                // ---- calibration: every code, settle, PD_SAMPLES samples, then one bit a cycle
                T_CSET: begin
                    dly_code <= code[DLY_BITS-1:0];
                    ones <= '0;
                    cnt <= (settle < CAL_WAIT_MIN) ? 10'(CAL_WAIT_MIN) : 10'(settle);
                    st <= T_CWAIT;
                end
                T_CWAIT: begin
                    cnt <= cnt - 1'b1;
                    if (cnt <= 10'd1) begin cnt <= {8'd0, PD_SAMPLES}; st <= T_CSAMP; end
                end
                T_CSAMP: begin
                    for (int k = 0; k < 4; k++) ones[2*k +: 2] <= ones[2*k +: 2] + {1'b0, pd[k]};
                    cnt <= cnt - 1'b1;
                    if (cnt <= 10'd1) begin kbit <= 2'd0; st <= T_CBIT; end
                end
                T_CBIT: begin
                    pd_prev[kbit] <= k_new;
                    if (k_chg && !k_bounce) begin
                        if (k_gap) begin gsum <= gsum + (CB+1)'(k_dist); gn <= gn + 1'b1; end
                        if (k_new) begin lc1 <= code; lk1 <= kbit; lv1 <= 1'b1; end
                        else       begin lc0 <= code; lk0 <= kbit; lv0 <= 1'b1; end
                        if (pd_changes != 4'hF) pd_changes <= pd_changes + 1'b1;
                    end
                    kbit <= kbit + 1'b1;
                    if (kbit == 2'd3) begin
                        if (code == DMAX) st <= T_CEND;
                        else begin code <= code + 1'b1; st <= T_CSET; end
                    end
                end
                T_CEND: begin
                    // H4 = floor((8 S + n) / (2 n)): the numerator into the shift register, then T_CDIV
                    dq   <= NUMW'({gsum, 3'b000}) + NUMW'(gn);
                    drem <= '0;
                    cnt  <= 10'(NUMW);
                    if (gn == 4'd0) begin
                        h4 <= '0; h_codes <= '0;
                        dlycal_fail <= 1'b1; dlycal_done <= 1'b1;
                        code <= '0;
                        st <= T_SET;
                    end else begin
                        st <= T_CDIV;
                    end
                end
                T_CDIV: begin
                    drem <= d_fits ? 5'(d_try - {1'b0, d_den}) : d_try[4:0];
                    dq   <= {dq[NUMW-2:0], d_fits};
                    cnt  <= cnt - 1'b1;
                    if (cnt == 10'd1) begin
                        // the last quotient bit is d_fits; H4 <= 4 GAP_MAX, so its upper bits are 0
                        h4 <= (CB+2)'({dq[NUMW-2:0], d_fits});
                        h_codes <= DLY_BITS'(((CB+3)'({dq[NUMW-2:0], d_fits}) + (CB+3)'(2)) >> 2);
                        dlycal_fail <= 1'b0; dlycal_done <= 1'b1;
                        code <= '0;
                        st <= T_SET;
                    end
                end
                // ---- the sweeps
                T_SET: begin
                    if (phase == 2'd1) vref_code <= code[5:0];
                    else               dly_code  <= code[DLY_BITS-1:0];
                    passed <= '0; tries <= '0;
                    // a sweep's first point follows a jump of its code: four times the wait
                    cnt <= (settle == 8'd0) ? 10'd1 : (code == '0) ? {settle, 2'b00} : 10'(settle);
                    st <= T_SETTLE;
                end
                T_SETTLE, T_FLUSH: begin
                    cnt <= cnt - 1'b1;
                    if (cnt <= 10'd1) st <= T_CLEAR;
                end
                T_CLEAR: begin
                    wcnt <= words + 16'd1;
                    st <= T_RUN;
                end
                T_RUN: begin
                    wcnt <= wcnt - 1'b1;
                    if (wcnt == 16'd1 || all_err) st <= T_EVAL;
                end
                T_EVAL: begin
                    for (int i = 0; i < NDQ; i++) begin
                        if (!passed[i]) begin
                            if (ok_now[i]) passed[i] <= 1'b1;
                            else begin
                                sel[4*i +: 4]   <= sel[4*i +: 4] + 1'b1;
                                tries[4*i +: 4] <= tries[4*i +: 4] + 1'b1;
                            end
                        end
                    end
                    if (all_ok) begin
                        point_pass <= 1'b1; st <= T_NEXT;
                    end else if (exhausted) begin
                        point_pass <= 1'b0; st <= T_NEXT;
                    end else begin
                        cnt <= 10'(FLUSH); st <= T_FLUSH;
                    end
                end
                T_NEXT: begin
                    run_len <= (r_close || !point_pass) ? '0 : r_len;
                    if (point_pass && run_len == '0) run_start <= code;
                    if (r_close) begin
                        if (!r_touch && r_len > in_len) begin in_start <= r_start; in_len <= r_len; end
                        if (r_len > any_len) begin any_start <= r_start; any_len <= r_len; end
                    end
                    // failing runs: one that ends at a passing code touches the top end only if it began at 0
                    if (!point_pass) begin
                        if (frun_len == '0) frun_start <= code;
                        frun_len <= frun_len + 1'b1;
                    end else begin
                        if (frun_len != '0 && frun_start != '0 && frun_len > fin_len) begin
                            fin_start <= frun_start; fin_len <= frun_len;
                        end
                        frun_len <= '0;
                    end
                    if (code == cmax) st <= T_END;
                    else begin code <= code + 1'b1; st <= T_SET; end
                end
                T_END: begin
                    if (!w_ok) begin
                        st <= T_IDLE;
                        vref_code <= vref_init; dly_code <= dly_init;
                        done <= 1'b1; fail <= 1'b1;
                    end else begin
                        if (phase == 2'd1) begin
                            vref_code <= w_centre[5:0]; vref_lo <= w_start[5:0]; vref_hi <= w_hi[5:0];
                            clipped_vref <= w_clip;
                        end else begin
                            dly_code <= w_centre[DLY_BITS-1:0];
                            dly_lo <= w_start[DLY_BITS-1:0]; dly_hi <= w_hi[DLY_BITS-1:0];
                            clipped_dly <= w_clip;
                            centred_fail <= w_fail;
                            if (phase == 2'd0) d1 <= w_centre[DLY_BITS-1:0];
                        end
                        run_len <= '0; in_len <= '0; any_len <= '0; in_start <= '0; any_start <= '0;
                        frun_len <= '0; fin_len <= '0; fin_start <= '0;
                        code <= '0;
                        if (phase == 2'd2) begin
                            st <= T_IDLE; done <= 1'b1;
                        end else begin
                            phase <= phase + 1'b1; st <= T_SET;
                        end
                    end
                end
                default: st <= T_IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
