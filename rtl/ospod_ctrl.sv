// ospod_ctrl: the byte's sequence: reset -> ZQ calibration (pull-down, then pull-up) -> read training
// -> word framing -> mission; states reserved for idle and periodic ZQ (a later issue).
//
// Function (state codes are the STATUS register's bits 15:13)
//   0 RESET    sub-blocks cleared (clr for one cycle), eight cycles; then to ZQ if auto_start (register,
//              default 1) or a START command is pending, else it waits here for START.
//   1 ZQ       zq_start; waits for zq_done. zq_fail (open or shorted ZQ, time-out) -> FAIL.
//   2 TRAIN    the strobe gate open (dqs_en) for read training; tr_start; waits for tr_done.
//              tr_fail (no passing point, time-out) -> FAIL.
//   3 FRAME    the gate closed for 16 cycles (the DRAM's burst ends), then open with frame_hunt: each
//              DQ's gearbox finds the start of the new burst. All DQ framed -> MISSION; not within
//              1024 cycles -> frame_fail, FAIL.
//   4 MISSION  the gate open when rd_en and not wr_mode (a read); the checkers cleared once, four cycles
//              in (mis_clear), so that they count errors of the mission stream.
//   5 IDLE, 6 PZQ   reserved for idle (codes kept) and periodic short ZQ: no transition leads there yet;
//              were they reached, they return to MISSION.
//   7 FAIL     stays, gate closed, until START.
//   A START pulse in any state goes back to RESET and runs the sequence again.
//
// Ports
//   clk, rst_n          clk75, asynchronous active-low reset
//   start, auto_start, rd_en, wr_mode           from ospod_regs
//   zq_done, zq_fail, tr_done, tr_fail, framed_all   from the sub-blocks
//   sub_clr, zq_start, tr_start                 to ospod_zq_cal and ospod_train
//   dqs_en, frame_hunt, mis_clear, mission, frame_fail, state[2:0]
//
// Clock and reset: clk75; every flop has the asynchronous active-low reset.
// Design choices: a stop on the first failure (FAIL), so that a flagged failure is never followed by a
//   training or a mission on unknown codes; the state codes of idle and periodic ZQ are reserved now, so the
//   later issue adds transitions without recoding the states.
`default_nettype none

module ospod_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       auto_start,
    input  logic       rd_en,
    input  logic       wr_mode,
    input  logic       zq_done,
    input  logic       zq_fail,
    input  logic       tr_done,
    input  logic       tr_fail,
    input  logic       framed_all,
    output logic       sub_clr,
    output logic       zq_start,
    output logic       tr_start,
    output logic       dqs_en,
    output logic       frame_hunt,
    output logic       mis_clear,
    output logic       mission,
    output logic       frame_fail,
    output logic [2:0] state
);

    localparam logic [2:0] C_RESET = 3'd0, C_ZQ = 3'd1, C_TRAIN = 3'd2, C_FRAME = 3'd3,
                           C_MISSION = 3'd4, C_IDLE = 3'd5, C_PZQ = 3'd6, C_FAIL = 3'd7;

    logic [10:0] cnt;
    logic        pending;     // a START came: run the sequence even with auto_start off
    logic        first;       // the first cycle of a state

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= C_RESET; cnt <= '0; pending <= 1'b0; first <= 1'b1;
            sub_clr <= 1'b0; zq_start <= 1'b0; tr_start <= 1'b0; dqs_en <= 1'b0; frame_hunt <= 1'b0;
            mis_clear <= 1'b0; mission <= 1'b0; frame_fail <= 1'b0;
        end else begin
            sub_clr <= 1'b0; zq_start <= 1'b0; tr_start <= 1'b0; mis_clear <= 1'b0;
            first <= 1'b0;
            cnt <= cnt + 1'b1;
            if (start) begin
                state <= C_RESET; cnt <= '0; pending <= 1'b1; first <= 1'b1;
                dqs_en <= 1'b0; frame_hunt <= 1'b0; mission <= 1'b0; frame_fail <= 1'b0;
            end else case (state)
                C_RESET: begin
                    if (first) sub_clr <= 1'b1;
                    if (cnt >= 11'd8 && (auto_start || pending)) begin
                        pending <= 1'b0;
                        zq_start <= 1'b1;
                        state <= C_ZQ; cnt <= '0; first <= 1'b1;
                    end
                end
                C_ZQ: begin
                    if (!first && !zq_start && zq_done) begin
                        if (zq_fail) begin
                            state <= C_FAIL;
                        end else begin
                            dqs_en <= 1'b1;
                            tr_start <= 1'b1;
                            state <= C_TRAIN;
                        end
                        cnt <= '0; first <= 1'b1;
                    end
                end
                C_TRAIN: begin
                    if (!first && !tr_start && tr_done) begin
                        dqs_en <= 1'b0;
                        state <= tr_fail ? C_FAIL : C_FRAME;
                        cnt <= '0; first <= 1'b1;
                    end
                end
                C_FRAME: begin
                    if (cnt == 11'd16) begin
                        dqs_en <= 1'b1;
                        frame_hunt <= 1'b1;
                    end
                    if (cnt > 11'd20 && framed_all) begin
                        frame_hunt <= 1'b0;
                        mission <= 1'b1;
                        state <= C_MISSION; cnt <= '0; first <= 1'b1;
                    end else if (cnt == 11'd1040) begin
                        frame_hunt <= 1'b0; dqs_en <= 1'b0; frame_fail <= 1'b1;
                        state <= C_FAIL; cnt <= '0; first <= 1'b1;
                    end
                end
                C_MISSION: begin
                    dqs_en <= rd_en && !wr_mode;
                    if (cnt == 11'd4) mis_clear <= 1'b1;
                    if (cnt == 11'd8) cnt <= 11'd8;         // hold the count
                end
                C_IDLE, C_PZQ: begin                        // reserved (later issue)
                    state <= C_MISSION; cnt <= '0; first <= 1'b1;
                end
                default: begin                              // C_FAIL
                    dqs_en <= 1'b0; mission <= 1'b0;
                end
            endcase
        end
    end

endmodule

`default_nettype wire
