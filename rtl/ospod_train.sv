// ospod_train: read training, a DQS-delay sweep and a Vref sweep with the PRBS7 checkers, each picking
// the centre of its passing window; one delay code and one Vref code for the whole byte.
//
// Function
//   Sequence (start): (0) delay sweep, every code 0 .. 2^DLY_BITS - 1 at Vref = vref_init, centre -> d1;
//   (1) Vref sweep, codes 0 .. 63 at delay d1, centre -> the trained Vref; (2) delay sweep again at the
//   trained Vref, centre -> the trained delay. The DRAM sends PRBS7 on every DQ meanwhile.
//   A point (a pair of codes) passes when every DQ is error-free over `words` compared words
//   (bits_per_point / 16, at least 1) at some alignment select of its ospod_rx_gearbox: after the codes
//   change the block waits `settle` cycles, clears the checkers and runs them; a DQ that is locked with no
//   error keeps its select, one that is not tries its next select (16 in turn, starting from the last
//   good one, so at a good point the first try passes). The checkers' words are cleared again after a
//   six-cycle flush of the gearbox's pipeline. A try ends early once every DQ still searching has an
//   error. The point fails once a DQ has tried all 16 selects.
//   Window centre: the passing codes form runs; the middle of the longest run, start + (length - 1) / 2
//   rounded down, is taken, preferring a run that touches neither end of the range (codes 0 and max);
//   when the chosen run touches an end the sweep's clipped flag is set (clipped_dly for the last delay
//   sweep, clipped_vref for the Vref sweep). Among runs of one length the first (lowest) is kept.
//   No passing code in a sweep: fail = 1, training stops, and the codes go back to vref_init / dly_init.
//   Time-out: tmo_limit x 256 cycles from start: timeout = fail = 1, codes back to init.
//
// Ports
//   clk, rst_n, clr     clk75, asynchronous active-low reset, synchronous return to idle (flags cleared)
//   start               one-cycle pulse
//   bits_per_point, vref_init, dly_init, settle, tmo_limit   from ospod_regs
//   chk_lock, chk_err   per DQ: the checker's lock, and its error count is not zero
//   chk_clear           to every checker (combinational from the state register)
//   sel                 per DQ alignment select, DQ i in sel[4i+3:4i]
//   vref_code, dly_code the codes in force (the sweep's point while training; the trained codes after)
//   busy, done, fail, timeout, clipped_dly, clipped_vref
//   d1                  the first delay sweep's centre
//   dly_lo/hi, vref_lo/hi   the chosen windows of the last delay sweep and of the Vref sweep
//
// Clock and reset: one clock (clk75); every flop has the asynchronous active-low reset.
// Design choices: one sweep engine for both codes (a phase register says which code it steps); run
//   tracking in a single pass (no table of results), so the block's size does not grow with the range.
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
    output logic                  chk_clear,
    output logic [4*NDQ-1:0]      sel,
    output logic [5:0]            vref_code,
    output logic [DLY_BITS-1:0]   dly_code,
    output logic                  busy,
    output logic                  done,
    output logic                  fail,
    output logic                  timeout,
    output logic                  clipped_dly,
    output logic                  clipped_vref,
    output logic [DLY_BITS-1:0]   d1,
    output logic [DLY_BITS-1:0]   dly_lo,
    output logic [DLY_BITS-1:0]   dly_hi,
    output logic [5:0]            vref_lo,
    output logic [5:0]            vref_hi
);

    localparam int CB = (DLY_BITS > 6) ? DLY_BITS : 6;     // width of a sweep code
    localparam logic [CB-1:0] DMAX = CB'((1 << DLY_BITS) - 1);
    localparam logic [CB-1:0] VMAX = CB'(63);
    localparam logic [7:0] FLUSH = 8'd6;

    typedef enum logic [3:0] {T_IDLE, T_SET, T_SETTLE, T_CLEAR, T_RUN, T_EVAL, T_FLUSH, T_NEXT, T_END} state_t;
    state_t st;

    logic [1:0]     phase;        // 0: delay sweep at vref_init, 1: Vref sweep, 2: delay sweep again
    logic [CB-1:0]  code;         // the swept code
    logic [7:0]     cnt;
    logic [15:0]    wcnt;
    logic [NDQ-1:0] passed;
    logic [4*NDQ-1:0] tries;      // failed tries per DQ at this point
    logic           point_pass;
    logic [CB-1:0]  run_start, in_start, any_start;
    logic [CB:0]    run_len, in_len, any_len;          // a run may cover the whole range (2^CB codes)
    logic [7:0]     pre;          // time-out prescaler (256 cycles)
    logic [15:0]    tunits;

    wire [CB-1:0] cmax = (phase == 2'd1) ? VMAX : DMAX;
    wire [15:0]   words = (bits_per_point[15:4] == 12'd0) ? 16'd1 : {4'd0, bits_per_point[15:4]};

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

    // the window chosen at the end of a sweep
    logic          w_ok, w_clip;
    logic [CB-1:0] w_start, w_centre, w_hi;
    logic [CB:0]   w_len;
    always_comb begin
        w_ok = 1'b1; w_clip = 1'b0; w_start = in_start; w_len = in_len;
        if (in_len == '0) begin
            w_clip = 1'b1; w_start = any_start; w_len = any_len;
            if (any_len == '0) w_ok = 1'b0;
        end
        w_centre = CB'(w_start + ((w_len - 1'b1) >> 1));
        w_hi     = CB'(w_start + w_len - 1'b1);
    end

    wire expired = (st != T_IDLE) && (tunits >= tmo_limit);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= T_IDLE; phase <= 2'd0; code <= '0; cnt <= '0; wcnt <= '0;
            passed <= '0; tries <= '0; sel <= '0; point_pass <= 1'b0;
            run_start <= '0; run_len <= '0; in_start <= '0; in_len <= '0; any_start <= '0; any_len <= '0;
            pre <= '0; tunits <= '0;
            vref_code <= 6'd33; dly_code <= DLY_BITS'(1 << (DLY_BITS - 1));
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; timeout <= 1'b0;
            clipped_dly <= 1'b0; clipped_vref <= 1'b0;
            d1 <= '0; dly_lo <= '0; dly_hi <= '0; vref_lo <= '0; vref_hi <= '0;
        end else if (clr) begin
            st <= T_IDLE;
            vref_code <= vref_init; dly_code <= dly_init;
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; timeout <= 1'b0;
            clipped_dly <= 1'b0; clipped_vref <= 1'b0;
        end else begin
            if (st != T_IDLE) begin
                pre <= pre + 1'b1;
                if (pre == 8'hFF) tunits <= tunits + 1'b1;
            end
            if (expired) begin
                st <= T_IDLE;
                vref_code <= vref_init; dly_code <= dly_init;
                busy <= 1'b0; done <= 1'b1; fail <= 1'b1; timeout <= 1'b1;
            end else case (st)
                T_IDLE: if (start) begin
                    st <= T_SET; phase <= 2'd0; code <= '0; sel <= '0;
                    run_len <= '0; in_len <= '0; any_len <= '0; in_start <= '0; any_start <= '0;
                    pre <= '0; tunits <= '0;
                    vref_code <= vref_init; dly_code <= dly_init;
                    busy <= 1'b1; done <= 1'b0; fail <= 1'b0; timeout <= 1'b0;
                    clipped_dly <= 1'b0; clipped_vref <= 1'b0;
                end
                T_SET: begin
                    if (phase == 2'd1) vref_code <= code[5:0];
                    else               dly_code  <= code[DLY_BITS-1:0];
                    passed <= '0; tries <= '0;
                    cnt <= (settle == 8'd0) ? 8'd1 : settle;
                    st <= T_SETTLE;
                end
                T_SETTLE, T_FLUSH: begin
                    cnt <= cnt - 1'b1;
                    if (cnt <= 8'd1) st <= T_CLEAR;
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
                        cnt <= FLUSH; st <= T_FLUSH;
                    end
                end
                T_NEXT: begin
                    run_len <= (r_close || !point_pass) ? '0 : r_len;
                    if (point_pass && run_len == '0) run_start <= code;
                    if (r_close) begin
                        if (!r_touch && r_len > in_len) begin in_start <= r_start; in_len <= r_len; end
                        if (r_len > any_len) begin any_start <= r_start; any_len <= r_len; end
                    end
                    if (code == cmax) st <= T_END;
                    else begin code <= code + 1'b1; st <= T_SET; end
                end
                T_END: begin
                    if (!w_ok) begin
                        st <= T_IDLE;
                        vref_code <= vref_init; dly_code <= dly_init;
                        busy <= 1'b0; done <= 1'b1; fail <= 1'b1;
                    end else begin
                        if (phase == 2'd1) begin
                            vref_code <= w_centre[5:0]; vref_lo <= w_start[5:0]; vref_hi <= w_hi[5:0];
                            clipped_vref <= w_clip;
                        end else begin
                            dly_code <= w_centre[DLY_BITS-1:0];
                            dly_lo <= w_start[DLY_BITS-1:0]; dly_hi <= w_hi[DLY_BITS-1:0];
                            clipped_dly <= w_clip;
                            if (phase == 2'd0) d1 <= w_centre[DLY_BITS-1:0];
                        end
                        run_len <= '0; in_len <= '0; any_len <= '0; in_start <= '0; any_start <= '0;
                        code <= '0;
                        if (phase == 2'd2) begin
                            st <= T_IDLE; busy <= 1'b0; done <= 1'b1;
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
