// ospod_zq_cal: ZQ calibration with a chopped comparator: for each side (pull-down first, then pull-up against
// it) a binary search over 16 codes in four tries, run once with the comparator's inputs in one order and once
// exchanged, and the code between the two; a short (periodic) calibration that steps each order's code by at
// most one, and refuses to run without a successful long one.
//
// Function
//   Comparator sense (the interfaces page, "Ports that change in this issue"): CMP = 1 means the replica
//   under calibration is above its target resistance, so its code must go up (more calibration FETs on), in
//   both SWAP states: zq_replica exchanges the comparator's inputs with SWAP = 1 and takes its output from the
//   other latch side, so the sense is kept while the comparator's own offset enters with the opposite sign.
//   Long calibration (start): side 0 (phase 0, the replica pull-down against the bench 240 ohm on ZQ), then
//   side 1 (phase 1, the replica pull-up against the replica pull-down at side 0's result). Each side runs
//   two orders, swap = 0 then swap = 1, each a four-try search, MSB first: set the trial bit in the replica's
//   code, wait `settle` cycles for the replica node, give the comparator one clock (cmp_clk high for one
//   cycle), wait three cycles (two-flop synchroniser on cmp), keep the bit if CMP = 1. With CMP falling from 1
//   to 0 as the code rises, an order ends on the highest code whose replica is still above its target in that
//   order: R(c) > target >= R(c + 1); it ends on 0 when CMP = 0 at every try (its crossing at or below code 0)
//   and on 15 when CMP = 1 at every try (at or beyond 15). The side's code is the one between the two orders'
//   codes a and b, (a + b + 1) >> 1: the comparator's own offset moves a and b in opposite directions and
//   cancels to first order (design note "zq: the chopped search").
//   The side's rule (the same design note, "An order at an end of the range"): an order at 0 or 15 while the
//   other is not is kept as it is and takes part in the code between as usual (a large own offset pushes one
//   order past an end; its crossing lies at or beyond it). The side fails (pd_fail / pu_fail, fail = 1,
//   nothing loaded) when its code between is 0 or 15 (at_end: both orders at one end, as an open ZQ gives, CMP
//   0 at every try of both orders, or ZQ shorted to VDDQ, CMP 1 at every try, or orders at 14 and 15), or when
//   the two orders lie more than APART_CODES = 8 codes apart (apart): the orders differ by about 2 o / s (o
//   the comparator's own offset, s the step at the comparator) plus at most one code of quantisation, and a
//   spread of 9 codes needs o > 4 s = 27.5 mV on the design's finest step (6.9 mV: the pull-up at the slow
//   corner, 5.6 ohm), 5.4 sigma of the comparator's measured 5.06 mV (5e-8 of parts); wider is a broken
//   comparator or SWAP path (one latch side stuck far from the crossing, orders at 0 and 15), not an offset.
//   An open ZQ thus never ends in a code. On success the driver's codes (pdcal, pucal) and the four orders'
//   codes (pd_a, pd_b, pu_a, pu_b: side, then swap 0 / 1) are loaded together, and long_ok is set; until then
//   they keep their value (reset: 7).
//   Short calibration (short): per side and per order, from that order's kept code c (pd_a .. pu_b, 0..15),
//   the new code is the last code above the target within one step of c, an end of the range standing for a
//   crossing at or beyond it (as in the long search). First try c + 1: CMP = 1 there, the new code is 15 if
//   c + 1 = 15, else try c + 2 (CMP = 0: the new code is c + 1); CMP = 0 there, the new code is 0 if c = 0, else
//   try c (CMP = 1: the new code is c), and if CMP = 0 at c too, the new code is 0 if c = 1, else try c - 1
//   (CMP = 1: the new code is c - 1). An order at 15 has no c + 1: it starts at c (15, then 14). So an order's
//   code moves by at most one within 0..15, and so does the side's code between the two. A short calibration
//   fails, flags it and loads nothing (neither driver code nor order code) when an order sees one answer at
//   every try of its window with the crossing beyond it (CMP = 1 at c + 1 and c + 2; 0 at c + 1, c and c - 1;
//   at 15, 0 at 15 and 14: flat; an open or shorted ZQ, or a drift of two codes), or when a side's code between
//   the new orders' codes is 0 or 15 (at_end); never because one order sits at an end that the other does not.
//   The spread of the orders is the long calibration's to judge (a short one moves each order by one at most).
//   Side 1 runs against the pull-down replica at side 0's new code, as in the long calibration.
//   A short calibration needs a successful long one first: long_ok is set by a successful long calibration and
//   cleared by any failed calibration (long, short or time-out), by clr and by reset. A short taken with
//   long_ok clear ends at once with done = fail = refused = 1: no comparator clock, nothing loaded. So after
//   an open-ZQ failure no short or periodic calibration can load a code until a long one succeeds.
//   Time-out: a cycle count from start; if it reaches tmo_limit before the end, timeout = fail = 1, the
//   calibration stops, nothing is loaded and long_ok is cleared. tmo_limit = 0 fires at once.
//
// Ports
//   clk, rst_n          the word clock (clk75) and the asynchronous active-low reset
//   clr                 synchronous return to idle with every flag cleared, long_ok too (ospod_ctrl's restart)
//   start, short        start a long / short calibration (one-cycle pulses, taken when idle; start wins)
//   cmp                 the comparator's output (asynchronous to clk: synchronised here)
//   settle[7:0]         cycles from a code change to the comparator's clock (>= 1)
//   tmo_limit[15:0]     time-out in clk cycles
//   phase               0 = pull-down against ZQ, 1 = pull-up against the replica pull-down
//   swap                0 / 1 = the comparator's inputs in one order / exchanged (zq_replica SWAP)
//   cmp_clk             the comparator's clock (one-cycle high pulses)
//   rep_pd[3:0], rep_pu[3:0]   the replica's codes (the trial codes while calibrating)
//   pdcal[3:0], pucal[3:0]     the calibrated codes for the driver (loaded only on success)
//   pd_a, pd_b, pu_a, pu_b     each side's code in each order (swap 0: a, swap 1: b), loaded with pdcal, pucal
//   busy, done, fail, timeout, pd_fail, pu_fail   status (flags held until the next start, short or clr)
//   long_ok             a successful long calibration since the last failure, clr or reset
//   refused             the last calibration was a short one taken with long_ok clear
//   was_short           the last calibration was a short one
//   flat                the last short calibration failed on an order's window of one answer
//   at_end              the last calibration (long or short) failed on a side's code between at 0 or 15
//   apart               the last long calibration failed on a side's orders more than APART_CODES apart
//
// Clock and reset: one clock; every flop has the asynchronous active-low reset.
// Design choices: the driver's codes are loaded together and only on success, so the driver never runs a
//   half-calibrated pair (ospod_regs then applies them only on a quiet bus); the replica gets its own trial
//   codes (rep_pd, rep_pu) so that the driver's codes do not move during a search; CMP passes a two-flop
//   synchroniser and is read three cycles after the comparator's clock (the comparator's output is
//   asynchronous to clk75). The two orders are run one after the other (not interleaved try by try), so
//   that each is the four-try search of the long calibration as it was, and a short calibration can step
//   each order from its own code; the kept orders' codes, not the side's code between them, are what a
//   short calibration tracks, so that the offset's cancellation holds through every periodic step. A side is
//   judged on both orders together, not on each alone, so that an offset that clips one order at an end costs
//   no yield (about 3 % of parts at the slow corner under a rule that failed either order at an end).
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
    output logic        swap,
    output logic        cmp_clk,
    output logic [3:0]  rep_pd,
    output logic [3:0]  rep_pu,
    output logic [3:0]  pdcal,
    output logic [3:0]  pucal,
    output logic [3:0]  pd_a,
    output logic [3:0]  pd_b,
    output logic [3:0]  pu_a,
    output logic [3:0]  pu_b,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        timeout,
    output logic        pd_fail,
    output logic        pu_fail,
    output logic        long_ok,
    output logic        refused,
    output logic        was_short,
    output logic        flat,
    output logic        at_end,
    output logic        apart
);

    localparam logic [3:0] RESET_CODE = 4'd7;
    localparam logic [3:0] APART_CODES = 4'd8;    // the widest spread of a side's orders a comparator explains

    typedef enum logic [2:0] {S_IDLE, S_TRY, S_WAIT, S_CLK, S_HOLD, S_DECIDE} state_t;
    state_t     st;
    logic [1:0] bitidx;       // long: the bit under trial
    logic [3:0] code;         // long: the order's result so far
    logic [1:0] step;         // short: the try (0: c + 1, 1: c + 2, 2: c, 3: c - 1)
    logic [3:0] trial;
    logic [3:0] ord_a;        // the side's code in order 0 (swap 0), while order 1 runs
    logic [3:0] new_pd_a, new_pd_b;   // side 0's two orders' codes, loaded at the end
    logic [3:0] pd_res;       // side 0's result, used by side 1
    logic [7:0] cnt;
    logic [15:0] tcnt;
    logic       cmp_s1, cmp_s2;

    // the kept code of the order under way (short calibration)
    wire [3:0] kept = phase ? (swap ? pu_b : pu_a) : (swap ? pd_b : pd_a);
    // the try under way: an order kept at 15 has no c + 1 and starts at c
    wire [1:0] st_step = (step == 2'd0 && kept == 4'd15) ? 2'd2 : step;

    // the code to try next
    logic [3:0] trial_next;
    always_comb begin
        if (!was_short) trial_next = code | (4'd1 << bitidx);
        else begin
            case (st_step)
                2'd0:    trial_next = kept + 4'd1;
                2'd1:    trial_next = kept + 4'd2;
                2'd2:    trial_next = kept;
                default: trial_next = kept - 4'd1;
            endcase
        end
    end

    // the decision of a try (S_DECIDE): go on (another try of the order), end the order with res, or fail (flat)
    logic       go_on, ord_end, f_flat;
    logic [3:0] res, keep_code;
    logic [1:0] step_next;
    always_comb begin
        keep_code = cmp_s2 ? trial : code;        // CMP = 1: above target, the code must go up: keep the bit
        go_on = 1'b0; ord_end = 1'b0; f_flat = 1'b0;
        res = keep_code; step_next = step;
        if (!was_short) begin
            if (bitidx != 2'd0) go_on = 1'b1;
            else ord_end = 1'b1;                                     // 0 and 15 too: the side's rule judges
        end else begin
            case (st_step)
                2'd0: begin                                          // at c + 1 (c < 15)
                    if (cmp_s2) begin
                        if (kept == 4'd14) begin ord_end = 1'b1; res = 4'd15; end   // 15 still above: 15
                        else begin go_on = 1'b1; step_next = 2'd1; end
                    end else begin
                        if (kept == 4'd0) begin ord_end = 1'b1; res = 4'd0; end      // 1 below at 0: stays 0
                        else begin go_on = 1'b1; step_next = 2'd2; end
                    end
                end
                2'd1: begin                                          // at c + 2, after 1 at c + 1
                    if (cmp_s2) f_flat = 1'b1;
                    else begin ord_end = 1'b1; res = kept + 4'd1; end
                end
                2'd2: begin                                          // at c, after 0 at c + 1 (or c = 15)
                    if (cmp_s2) begin ord_end = 1'b1; res = kept; end
                    else if (kept == 4'd1) begin ord_end = 1'b1; res = 4'd0; end     // 1 below too: 0
                    else begin go_on = 1'b1; step_next = 2'd3; end
                end
                default: begin                                       // at c - 1, after 0 at c (and c + 1)
                    if (cmp_s2) begin ord_end = 1'b1; res = kept - 4'd1; end
                    else f_flat = 1'b1;
                end
            endcase
        end
    end
    // the side's code between its two orders' codes (order 1 ending now with res), and the side's rule
    wire [4:0] both = 5'(ord_a) + 5'(res) + 5'd1;
    wire [3:0] side_code = 4'(both >> 1);
    wire [3:0] spread = (ord_a > res) ? ord_a - res : res - ord_a;
    wire       side_end = (side_code == 4'd0) || (side_code == 4'd15);
    wire       side_apart = !was_short && (spread > APART_CODES);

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
            bitidx <= 2'd3; code <= '0; step <= 2'd0; trial <= '0; ord_a <= '0;
            new_pd_a <= RESET_CODE; new_pd_b <= RESET_CODE; pd_res <= RESET_CODE; cnt <= '0; tcnt <= '0;
            phase <= 1'b0; swap <= 1'b0; cmp_clk <= 1'b0;
            rep_pd <= RESET_CODE; rep_pu <= RESET_CODE;
            pdcal <= RESET_CODE; pucal <= RESET_CODE;
            pd_a <= RESET_CODE; pd_b <= RESET_CODE; pu_a <= RESET_CODE; pu_b <= RESET_CODE;
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; timeout <= 1'b0; pd_fail <= 1'b0; pu_fail <= 1'b0;
            long_ok <= 1'b0; refused <= 1'b0; was_short <= 1'b0; flat <= 1'b0; at_end <= 1'b0; apart <= 1'b0;
        end else if (clr) begin
            st <= S_IDLE;
            cmp_clk <= 1'b0; phase <= 1'b0; swap <= 1'b0;
            rep_pd <= pdcal; rep_pu <= pucal;
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; timeout <= 1'b0; pd_fail <= 1'b0; pu_fail <= 1'b0;
            long_ok <= 1'b0; refused <= 1'b0; was_short <= 1'b0; flat <= 1'b0; at_end <= 1'b0; apart <= 1'b0;
        end else begin
            if (st != S_IDLE) tcnt <= tcnt + 1'b1;
            if (expired) begin
                // the time-out stops the calibration: nothing is loaded
                st <= S_IDLE;
                cmp_clk <= 1'b0; phase <= 1'b0; swap <= 1'b0;
                rep_pd <= pdcal; rep_pu <= pucal;
                busy <= 1'b0; done <= 1'b1; fail <= 1'b1; timeout <= 1'b1; long_ok <= 1'b0;
            end else case (st)
                S_IDLE: begin
                    if (start || short) begin
                        was_short <= !start;
                        done <= 1'b0; fail <= 1'b0; timeout <= 1'b0; pd_fail <= 1'b0; pu_fail <= 1'b0;
                        refused <= 1'b0; flat <= 1'b0; at_end <= 1'b0; apart <= 1'b0;
                        if (!start && !long_ok) begin
                            // a short calibration without a successful long one: refused, nothing loaded
                            done <= 1'b1; fail <= 1'b1; refused <= 1'b1;
                        end else begin
                            st <= S_TRY;
                            bitidx <= 2'd3; code <= '0; step <= 2'd0;
                            phase <= 1'b0; swap <= 1'b0;
                            pd_res <= pdcal;
                            rep_pu <= pucal;
                            tcnt <= '0;
                            busy <= 1'b1;
                        end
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
                    if (go_on) begin
                        code <= keep_code;
                        bitidx <= bitidx - 1'b1;
                        step <= step_next;
                        st <= S_TRY;
                    end else if (!ord_end) begin                     // an order's window of one answer
                        st <= S_IDLE;
                        busy <= 1'b0; done <= 1'b1; fail <= 1'b1; long_ok <= 1'b0;
                        flat <= f_flat;
                        if (phase) pu_fail <= 1'b1; else pd_fail <= 1'b1;
                        rep_pd <= pdcal; rep_pu <= pucal; phase <= 1'b0; swap <= 1'b0;
                    end else if (!swap) begin                        // order 0 done: order 1 of the side
                        ord_a <= res;
                        swap <= 1'b1;
                        bitidx <= 2'd3; code <= '0; step <= 2'd0;
                        st <= S_TRY;
                    end else if (side_end || side_apart) begin       // the side's rule: the side fails
                        st <= S_IDLE;
                        busy <= 1'b0; done <= 1'b1; fail <= 1'b1; long_ok <= 1'b0;
                        at_end <= side_end; apart <= side_apart;
                        if (phase) pu_fail <= 1'b1; else pd_fail <= 1'b1;
                        rep_pd <= pdcal; rep_pu <= pucal; phase <= 1'b0; swap <= 1'b0;
                    end else if (!phase) begin                       // side 0 done: side 1
                        new_pd_a <= ord_a;
                        new_pd_b <= res;
                        pd_res <= side_code;
                        phase <= 1'b1; swap <= 1'b0;
                        bitidx <= 2'd3; code <= '0; step <= 2'd0;
                        st <= S_TRY;
                    end else begin                                   // both sides done: load together
                        pdcal <= pd_res;
                        pucal <= side_code;
                        pd_a <= new_pd_a; pd_b <= new_pd_b; pu_a <= ord_a; pu_b <= res;
                        long_ok <= 1'b1;
                        rep_pd <= pd_res; rep_pu <= side_code; phase <= 1'b0; swap <= 1'b0;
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
