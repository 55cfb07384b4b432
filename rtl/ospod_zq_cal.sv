// ospod_zq_cal: ZQ calibration, a binary search over 16 codes in four tries per side, pull-down first,
// then pull-up against it; a short (periodic) calibration that steps each code by at most one.
//
// Function
//   Comparator sense (the interfaces page, "Ports that change in this issue"): CMP = 1 means the replica
//   under calibration is above its target resistance, so its code must go up (more calibration FETs on).
//   Long calibration (start): side 0 (phase 0, the replica pull-down against the bench 240 ohm on ZQ),
//   then side 1 (phase 1, the replica pull-up against the replica pull-down at the code just found).
//   Four tries per side, MSB first: set the trial bit in the replica's code, wait `settle` cycles for the
//   replica node, give the comparator one clock (cmp_clk high for one cycle), wait three cycles (two-flop
//   synchroniser on cmp), keep the bit if CMP = 1. With CMP falling from 1 to 0 as the code rises, the
//   search ends on the highest code whose replica is still above its target: R(c) > target >= R(c + 1).
//   A search ending on 0 (CMP was 0 at every try: e.g. an open ZQ resistor) or on 15 (CMP was 1 at every
//   try: e.g. ZQ shorted to VDDQ) is saturated: the side fails (pd_fail / pu_fail), fail = 1 and no code is
//   loaded; an open ZQ thus never ends in a code. pdcal and pucal (the driver's codes) are loaded together,
//   only when both sides end inside 1..14; until then they keep their value (reset: 7).
//   Short calibration (short, after a long one): per side, one try at c + 1 (CMP = 1: the code steps up
//   to c + 1) and, if CMP = 0 there, one try at c (CMP = 0: the code steps down to c - 1; CMP = 1: it
//   stays). This keeps the long search's end point R(c) > target >= R(c + 1) without dithering, and moves
//   a code by at most one. A step to 0 or 15 fails like a saturated search and loads nothing.
//   (The periodic trigger, its interval and the idle state come in a later issue; here `short` is a
//   command input that ospod_ctrl does not raise yet, tested by the logic bench through the register
//   block's ZQ_SHORT bit.)
//   Time-out: a cycle count from start; if it reaches tmo_limit before the end, timeout = fail = 1, the
//   calibration stops and nothing is loaded. tmo_limit = 0 fires at once.
//
// Ports
//   clk, rst_n          the word clock (clk75) and the asynchronous active-low reset
//   clr                 synchronous return to idle with every flag cleared (ospod_ctrl's restart)
//   start, short        start a long / short calibration (one-cycle pulses, taken when idle)
//   cmp                 the comparator's output (asynchronous to clk: synchronised here)
//   settle[7:0]         cycles from a code change to the comparator's clock (>= 1)
//   tmo_limit[15:0]     time-out in clk cycles
//   phase               0 = pull-down against ZQ, 1 = pull-up against the replica pull-down
//   cmp_clk             the comparator's clock (one-cycle high pulses)
//   rep_pd[3:0], rep_pu[3:0]   the replica's codes (the trial codes while calibrating)
//   pdcal[3:0], pucal[3:0]     the calibrated codes for the driver (loaded only on success)
//   busy, done, fail, timeout, pd_fail, pu_fail   status (flags held until the next start or clr)
//
// Clock and reset: one clock; every flop has the asynchronous active-low reset.
// Design choices: the driver's codes are loaded together and only on success, so the driver never runs a
//   half-calibrated pair; the replica gets its own trial codes (rep_pd, rep_pu) so that the driver's codes
//   do not move during a search; CMP passes a two-flop synchroniser and is read three cycles after the
//   comparator's clock (the comparator's output is asynchronous to clk75).
`default_nettype none

module ospod_zq_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clr,
    input  logic        start,
    input  logic        short,
    input  logic        cmp,
    input  logic [7:0]  settle,
    input  logic [15:0] tmo_limit,
    output logic        phase,
    output logic        cmp_clk,
    output logic [3:0]  rep_pd,
    output logic [3:0]  rep_pu,
    output logic [3:0]  pdcal,
    output logic [3:0]  pucal,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        timeout,
    output logic        pd_fail,
    output logic        pu_fail
);

    localparam logic [3:0] RESET_CODE = 4'd7;

    typedef enum logic [2:0] {S_IDLE, S_TRY, S_WAIT, S_CLK, S_HOLD, S_DECIDE} state_t;
    state_t     st;
    logic       is_short;     // the running calibration is a short one
    logic       probe_c;      // short: the second try (at c itself)
    logic [1:0] bitidx;       // long: the bit under trial
    logic [3:0] code;         // long: the result so far; short: the side's code c
    logic [3:0] trial;
    logic [3:0] pd_res;       // side 0's result, used by side 1
    logic [7:0] cnt;
    logic [15:0] tcnt;
    logic       cmp_s1, cmp_s2;

    // the side's end code, from the decision in S_DECIDE
    logic [3:0] keep_code;    // long: code after this try
    logic       side_end;     // the side is finished after this try
    logic [3:0] side_code;    // its result
    always_comb begin
        keep_code = cmp_s2 ? trial : code;        // CMP = 1: above target, the code must go up: keep the bit
        side_end  = 1'b0;
        side_code = code;
        if (!is_short) begin
            side_end  = (bitidx == 2'd0);
            side_code = keep_code;
        end else if (!probe_c) begin              // try at c + 1
            side_end  = cmp_s2;
            side_code = trial;                    // c + 1
        end else begin                            // try at c
            side_end  = 1'b1;
            side_code = cmp_s2 ? code : code - 4'd1;
        end
    end
    wire saturated = (side_code == 4'd0) || (side_code == 4'd15);
    logic [3:0] trial_next;   // the code to try next
    always_comb begin
        if (!is_short)     trial_next = code | (4'd1 << bitidx);
        else if (!probe_c) trial_next = code + 4'd1;
        else               trial_next = code;
    end
    wire expired = (st != S_IDLE) && (tcnt >= tmo_limit);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cmp_s1 <= 1'b0;
            cmp_s2 <= 1'b0;
        end else begin
            cmp_s1 <= cmp;
            cmp_s2 <= cmp_s1;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= S_IDLE;
            is_short <= 1'b0; probe_c <= 1'b0; bitidx <= 2'd3; code <= '0; trial <= '0;
            pd_res <= RESET_CODE; cnt <= '0; tcnt <= '0;
            phase <= 1'b0; cmp_clk <= 1'b0;
            rep_pd <= RESET_CODE; rep_pu <= RESET_CODE;
            pdcal <= RESET_CODE; pucal <= RESET_CODE;
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; timeout <= 1'b0; pd_fail <= 1'b0; pu_fail <= 1'b0;
        end else if (clr) begin
            st <= S_IDLE;
            cmp_clk <= 1'b0; phase <= 1'b0;
            rep_pd <= pdcal; rep_pu <= pucal;
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; timeout <= 1'b0; pd_fail <= 1'b0; pu_fail <= 1'b0;
        end else begin
            if (st != S_IDLE) tcnt <= tcnt + 1'b1;
            if (expired) begin
                // the time-out stops the calibration: nothing is loaded
                st <= S_IDLE;
                cmp_clk <= 1'b0; phase <= 1'b0;
                rep_pd <= pdcal; rep_pu <= pucal;
                busy <= 1'b0; done <= 1'b1; fail <= 1'b1; timeout <= 1'b1;
            end else case (st)
                S_IDLE: begin
                    if (start || short) begin
                        st <= S_TRY;
                        is_short <= !start;
                        probe_c <= 1'b0;
                        bitidx <= 2'd3;
                        code <= start ? 4'd0 : pdcal;
                        phase <= 1'b0;
                        pd_res <= pdcal;
                        rep_pu <= pucal;
                        tcnt <= '0;
                        busy <= 1'b1; done <= 1'b0; fail <= 1'b0; timeout <= 1'b0;
                        pd_fail <= 1'b0; pu_fail <= 1'b0;
                    end
                end
                S_TRY: begin
                    trial <= trial_next;
                    if (phase) begin rep_pu <= trial_next; rep_pd <= pd_res; end
                    else       begin rep_pd <= trial_next; end
                    cnt <= (settle == 8'd0) ? 8'd1 : settle;
                    st <= S_WAIT;
                end
                S_WAIT: begin
                    cnt <= cnt - 1'b1;
                    if (cnt == 8'd1) begin
                        cmp_clk <= 1'b1;
                        st <= S_CLK;
                    end
                end
                S_CLK: begin
                    cmp_clk <= 1'b0;
                    cnt <= 8'd3;
                    st <= S_HOLD;
                end
                S_HOLD: begin
                    cnt <= cnt - 1'b1;
                    if (cnt == 8'd1) st <= S_DECIDE;
                end
                S_DECIDE: begin
                    if (!side_end) begin
                        if (!is_short) begin
                            code <= keep_code;
                            bitidx <= bitidx - 1'b1;
                        end else begin
                            probe_c <= 1'b1;
                        end
                        st <= S_TRY;
                    end else if (saturated) begin
                        st <= S_IDLE;
                        busy <= 1'b0; done <= 1'b1; fail <= 1'b1;
                        if (phase) pu_fail <= 1'b1; else pd_fail <= 1'b1;
                        rep_pd <= pdcal; rep_pu <= pucal; phase <= 1'b0;
                    end else if (!phase) begin
                        pd_res <= side_code;
                        phase <= 1'b1;
                        probe_c <= 1'b0;
                        bitidx <= 2'd3;
                        code <= is_short ? pucal : 4'd0;
                        st <= S_TRY;
                    end else begin
                        pdcal <= pd_res;
                        pucal <= side_code;
                        rep_pd <= pd_res; rep_pu <= side_code; phase <= 1'b0;
                        st <= S_IDLE;
                        busy <= 1'b0; done <= 1'b1;
                    end
                end
                default: st <= S_IDLE;
            endcase
        end
    end

endmodule

`default_nettype wire
