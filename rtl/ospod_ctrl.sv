// ospod_ctrl: the byte's sequence: reset -> ZQ calibration (pull-down, then pull-up) -> write leveling -> gate
// training -> read training -> word framing -> write training (with write centring, its third phase) -> word framing
// -> mission, with idle (every trained code kept), the periodic short ZQ calibration and write leveling again on
// command.
//
// Function (state codes are the STATUS register's bits 15:13)
//   0 RESET    sub-blocks cleared (clr for one cycle), eight cycles; then to ZQ if auto_start (register,
//              default 1) or a START command is pending, else it waits here for START.
//   1 ZQ       zq_start; waits for zq_done. zq_fail (open or shorted ZQ, orders too far apart, time-out) -> FAIL.
//   2 TRAIN    first write leveling (a sub-state, wl_run high: STATE reads 2, WL_STATUS.BUSY 1): wl_open high
//              (ospod_gate holds the strobe gate, the read dividers and the read FIFO open with no read issued: the
//              DRAM's feedback comes in on DQ through the read path, the strobe's receiver taking the byte's own
//              write strobe on the shared pin), wl_start; waits for wl_done. wl_fail (a stuck or noisy feedback, no
//              turn) -> FAIL, as a ZQ or training failure. Else wl_open low for 16 cycles (the DRAM leaves write
//              leveling; the dividers and the read FIFO's pointers reset), then gate training (gt_start to
//              ospod_gate, which issues its own short reads and places the strobe gate against the DRAM's
//              preamble); waits for gt_done. gt_fail (no strobe edge in the sweep's range) -> FAIL, nothing
//              trained further. Then the read gate open (dqs_en: the byte's reads, through ospod_gate's rd_req and
//              the trained gate) for read training; tr_start; waits for
//              tr_done. tr_fail (no passing point, time-out) -> FAIL.
//   3 FRAME    the gate closed for 16 cycles (the DRAM's burst ends), then open with frame_hunt: each
//              DQ's gearbox finds the start of the new burst (and ospod_wrtrain measures the read latency on it).
//              All DQ framed, the first time -> the gate closed, write training (wt_start to ospod_wrtrain, a
//              sub-state: STATE reads 3, WT_STATUS.BUSY 1; it writes and reads on its own, and its third phase, write
//              centring, sweeps the DQ line's offset: WC_STATUS.BUSY); wt_fail (no latency, a readback that matches
//              no offset, an offset beyond the slip, a failed centring) -> FAIL, as a leveling failure; else
//              the framing again from the gate's close (the burst that training cut is a new one). All DQ framed
//              the second time -> MISSION. Not framed within 1024 cycles -> frame_fail, FAIL.
//   4 MISSION  the gate open when rd_en and not wr_mode (a read); the checkers cleared once, four cycles
//              in (mis_clear), so that they count errors of the mission stream. idle_req -> IDLE. With
//              zq_interval not 0, every zq_interval x 1024 cycles of mission: pzq_start -> PZQ.
//              wl_cmd (CTRL.WRLVL): write leveling again, as a sub-state of mission (wl_run high, STATE still 4):
//              mission low (no user write reaches the bus), the gate open, wl_start; at wl_done the gate closed for
//              16 cycles, then (if the run succeeded) write training (wt_start; mission still low), then mission as
//              after an idle exit (the gate as in mission, the checkers cleared four cycles in). A failure of either
//              is flagged (WL_STATUS, WT_STATUS) and the byte keeps the setting it had, in mission: the last setting
//              was levelled and trained, and the reads do not depend on it. idle_req and the periodic count
//              wait for the run's end. wl_cmd in another state is ignored (the power-up sequence levels anyway).
//   5 IDLE     mission low (the driver off, and no read termination with the gate closed: every leg off, the
//              pins on the DRAM's own termination, no current), the gate closed, vref_en low (the Vref DAC's ladder off). Every
//              code stays where it is: the ZQ, Vref and delay codes are held in their registers (ospod_zq_cal,
//              ospod_train, the overrides in ospod_regs), which idle never clears, and so are the gearboxes'
//              alignment and framing (the clocks run). idle_req low: vref_en high at once; exit_wait cycles
//              later, MISSION (mission high, the gate as in mission, the checkers cleared four cycles in).
//              From the request's fall (the clock edge where idle_req is first low) vref_en is high one
//              cycle later and mission two cycles after exit_wait (ospod.rtl.IDLE_READY_CLOCKS, checked by
//              the logic bench). idle_req high again while exiting: back to idle, vref_en low.
//   6 PZQ      the periodic short calibration: pzq_start (one cycle) to ospod_zq_cal, mission and the gate
//              unchanged (the calibration works on the replica alone; its new codes, each a step at most,
//              are loaded at its end and applied to the driver by ospod_regs at the first quiet cycle of
//              the bus, between bursts), back to MISSION at zq_done with no new clearing of the checkers. A
//              failed short calibration (one answer at every try, a side's code at an end, or no successful long
//              calibration since the last failure: refused) loads nothing and leaves its flags in STATUS and
//              ZQ_STATUS; the sequence stays in mission on the codes it had, and every later periodic
//              calibration is refused until a START runs a long one. idle_req waits for the end of a
//              calibration.
//   7 FAIL     stays, gate closed, until START.
//   The periodic count runs only in MISSION; it holds through PZQ and IDLE (a calibration follows an
//   idle period of any length no sooner than the rest of its interval) and is cleared by START and reset.
//   A START pulse in any state goes back to RESET and runs the sequence again.
//
// Ports
//   clk, rst_n          clk75, asynchronous active-low reset
//   start, auto_start, rd_en, wr_mode           from ospod_regs
//   idle_req            the idle request (the IDLE register's REQ bit or the byte's idle_req pin), level
//   exit_wait[5:0]      cycles from vref_en's rise to mission on an exit (the IDLE register)
//   zq_interval[15:0]   the periodic calibration's interval in units of 1024 cycles, 0 = off (ZQ_INTERVAL)
//   zq_done, zq_fail, tr_done, tr_fail, framed_all   from the sub-blocks
//   wl_cmd              CTRL.WRLVL (one-cycle pulse, ospod_regs); wl_done, wl_fail from ospod_wrlvl
//   wt_start            to ospod_wrtrain (one-cycle pulse); wt_done, wt_fail from it
//   sub_clr, zq_start, pzq_start, tr_start      to ospod_zq_cal (long, short) and ospod_train
//   wl_start            to ospod_wrlvl (one-cycle pulse)
//   dqs_en, vref_en, frame_hunt, mis_clear, mission, frame_fail, state[2:0]
//                       dqs_en: the sequence's read level (ospod_gate makes rd_req and the timed gate from it,
//                       and ospod_byte keeps dqs_rx's bias enable on from it to the gate's close)
//   gt_start, gt_done, gt_fail   gate training (ospod_gate): start pulse, its end and failure
//   wl_open             write leveling's read path: ospod_gate holds the gate, the read dividers and the read FIFO
//                       open with no read issued (the receiver takes the byte's own write strobe): wl_run and not
//                       wl_gap, so it is high for the run and low in the gap after it
//
// Clock and reset: clk75; every flop has the asynchronous active-low reset.
// Design choices: a stop on the first failure (FAIL), so that a flagged failure is never followed by a
//   training or a mission on unknown codes; a failed periodic calibration is no such failure (the codes it
//   had stay in force, and STATUS shows it). A ZQ_SHORT command (from ospod_regs to ospod_zq_cal, not
//   through this block) runs in any state, FAIL too: after a failed long calibration it is refused (no
//   successful long one), flagged, and loads nothing. Idle powers down what comes back within the exit's 32 word
//   clocks: the strobe receiver's tail (gate closed; 200 uA) and the Vref DAC's ladder (40 uA; it settles
//   within exit_wait, from the vref_dac bench at each corner); the strobe delay line's bias stays on (its
//   decoupled bias lines need about 0.6 us to start, longer than the exit allows). The delay of an exit is
//   a register (exit_wait, reset 16), so that a slower supply or a longer idle can be given more time.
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
    input  logic       gt_done,
    input  logic       gt_fail,
    input  logic       framed_all,
    input  logic       idle_req,
    input  logic [5:0] exit_wait,
    input  logic [15:0] zq_interval,
    input  logic       wl_cmd,
    input  logic       wl_done,
    input  logic       wl_fail,
    output logic       wl_start,
    input  logic       wt_done,
    input  logic       wt_fail,
    output logic       wt_start,
    output logic       sub_clr,
    output logic       zq_start,
    output logic       pzq_start,
    output logic       tr_start,
    output logic       gt_start,
    output logic       dqs_en,
    output logic       wl_open,
    output logic       vref_en,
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
    logic        exiting;     // IDLE: the request has fallen, vref_en is high, mission follows
    logic        gating;      // TRAIN: gate training runs, read training follows
    logic [25:0] pzq_cnt;     // cycles of mission since the last periodic calibration
    logic        wl_run;      // the write-leveling sub-state: its run and the gap after it
    logic        wl_gap;      // wl_run: the run has ended, the gate is closed for 16 cycles
    logic        wl_ok;       // the leveling run from mission succeeded: write training follows
    logic        wt_run;      // write training runs (FRAME at power-up; within wl_run from mission)
    logic        wt_passed;   // FRAME: write training has passed, the framing runs again
    wire  [25:0] pzq_last = {zq_interval, 10'd0} - 26'd1;
    assign wl_open = wl_run && !wl_gap;            // a write-leveling run (not the gap after it)

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= C_RESET; cnt <= '0; pending <= 1'b0; first <= 1'b1; exiting <= 1'b0; pzq_cnt <= '0; gating <= 1'b0;
            wl_start <= 1'b0; wl_run <= 1'b0; wl_gap <= 1'b0; wl_ok <= 1'b0;
            wt_start <= 1'b0; wt_run <= 1'b0; wt_passed <= 1'b0;
            sub_clr <= 1'b0; zq_start <= 1'b0; pzq_start <= 1'b0; tr_start <= 1'b0; gt_start <= 1'b0; dqs_en <= 1'b0;
            vref_en <= 1'b1; frame_hunt <= 1'b0; mis_clear <= 1'b0; mission <= 1'b0; frame_fail <= 1'b0;
        end else begin
            sub_clr <= 1'b0; zq_start <= 1'b0; pzq_start <= 1'b0; tr_start <= 1'b0; gt_start <= 1'b0; mis_clear <= 1'b0;
            wl_start <= 1'b0; wt_start <= 1'b0;
            first <= 1'b0;
            cnt <= cnt + 1'b1;
            if (start) begin
                state <= C_RESET; cnt <= '0; pending <= 1'b1; first <= 1'b1; exiting <= 1'b0; pzq_cnt <= '0; gating <= 1'b0;
                wl_run <= 1'b0; wl_gap <= 1'b0; wt_run <= 1'b0; wt_passed <= 1'b0;
                dqs_en <= 1'b0; vref_en <= 1'b1; frame_hunt <= 1'b0; mission <= 1'b0; frame_fail <= 1'b0;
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
                            wl_start <= 1'b1; wl_run <= 1'b1; wl_gap <= 1'b0;
                            state <= C_TRAIN;
                        end
                        cnt <= '0; first <= 1'b1;
                    end
                end
                C_TRAIN: begin
                    if (wl_run) begin
                        if (wl_gap) begin
                            if (cnt == 11'd16) begin
                                gt_start <= 1'b1; gating <= 1'b1; wl_run <= 1'b0; wl_gap <= 1'b0;
                                cnt <= '0; first <= 1'b1;
                            end
                        end else if (!first && !wl_start && wl_done) begin
                            if (wl_fail) begin
                                wl_run <= 1'b0;
                                state <= C_FAIL;
                            end else begin
                                wl_gap <= 1'b1;
                            end
                            cnt <= '0; first <= 1'b1;
                        end
                    end else if (gating) begin
                        if (!first && !gt_start && gt_done) begin
                            gating <= 1'b0;
                            if (gt_fail) begin
                                state <= C_FAIL; cnt <= '0; first <= 1'b1;
                            end else begin
                                dqs_en <= 1'b1;
                                tr_start <= 1'b1;
                                first <= 1'b1;
                            end
                        end
                    end else if (!first && !tr_start && tr_done) begin
                        dqs_en <= 1'b0;
                        state <= tr_fail ? C_FAIL : C_FRAME; wt_passed <= 1'b0;
                        cnt <= '0; first <= 1'b1;
                    end
                end
                C_FRAME: begin
                    if (wt_run) begin                       // write training, between the two framings
                        if (!first && !wt_start && wt_done) begin
                            wt_run <= 1'b0;
                            if (wt_fail) state <= C_FAIL;
                            else         wt_passed <= 1'b1;
                            cnt <= '0; first <= 1'b1;
                        end
                    end else if (cnt == 11'd16) begin
                        dqs_en <= 1'b1;
                        frame_hunt <= 1'b1;
                    end else if (cnt > 11'd20 && framed_all) begin
                        frame_hunt <= 1'b0;
                        if (!wt_passed) begin
                            dqs_en <= 1'b0; wt_start <= 1'b1; wt_run <= 1'b1;
                        end else begin
                            mission <= 1'b1;
                            state <= C_MISSION;
                        end
                        cnt <= '0; first <= 1'b1;
                    end else if (cnt == 11'd1040) begin
                        frame_hunt <= 1'b0; dqs_en <= 1'b0; frame_fail <= 1'b1;
                        state <= C_FAIL; cnt <= '0; first <= 1'b1;
                    end
                end
                C_MISSION: begin
                    if (!wl_run) begin
                        dqs_en <= rd_en && !wr_mode;
                    end
                    if (cnt == 11'd4 && !wl_run) mis_clear <= 1'b1;
                    if (cnt >= 11'd8 && !wl_run) cnt <= 11'd8;         // hold the count
                    if (wl_run) begin                       // write leveling from mission (CTRL.WRLVL)
                        if (wt_run) begin
                            if (!first && !wt_start && wt_done) begin
                                mission <= 1'b1; dqs_en <= rd_en && !wr_mode;
                                wl_run <= 1'b0; wl_gap <= 1'b0; wt_run <= 1'b0;
                                cnt <= '0; first <= 1'b1;
                            end
                        end else if (wl_gap) begin
                            if (cnt == 11'd16 && wl_ok) begin
                                wt_start <= 1'b1; wt_run <= 1'b1;
                                cnt <= '0; first <= 1'b1;
                            end else if (cnt == 11'd16) begin
                                mission <= 1'b1; dqs_en <= rd_en && !wr_mode;
                                wl_run <= 1'b0; wl_gap <= 1'b0;
                                cnt <= '0; first <= 1'b1;
                            end
                        end else if (!first && !wl_start && wl_done) begin
                            wl_gap <= 1'b1; wl_ok <= !wl_fail;
                            cnt <= '0; first <= 1'b1;
                        end
                    end else if (wl_cmd) begin
                        mission <= 1'b0; dqs_en <= 1'b0;
                        wl_start <= 1'b1; wl_run <= 1'b1; wl_gap <= 1'b0;
                        cnt <= '0; first <= 1'b1;
                    end else if (idle_req) begin
                        mission <= 1'b0; dqs_en <= 1'b0; vref_en <= 1'b0; exiting <= 1'b0;
                        state <= C_IDLE; cnt <= '0; first <= 1'b1;
                    end else if (zq_interval != 16'd0) begin
                        if (pzq_cnt >= pzq_last) begin
                            pzq_cnt <= '0;
                            pzq_start <= 1'b1;
                            state <= C_PZQ; first <= 1'b1;
                        end else begin
                            pzq_cnt <= pzq_cnt + 1'b1;
                        end
                    end
                end
                C_IDLE: begin
                    if (idle_req) begin
                        vref_en <= 1'b0; exiting <= 1'b0; cnt <= '0;
                    end else if (!exiting) begin
                        vref_en <= 1'b1; exiting <= 1'b1; cnt <= '0;
                    end else if (cnt >= 11'(exit_wait)) begin
                        mission <= 1'b1; dqs_en <= rd_en && !wr_mode; exiting <= 1'b0;
                        state <= C_MISSION; cnt <= '0; first <= 1'b1;
                    end
                end
                C_PZQ: begin
                    dqs_en <= rd_en && !wr_mode;
                    if (!first && !pzq_start && zq_done) begin
                        state <= C_MISSION; cnt <= 11'd8; first <= 1'b1;
                    end
                end
                default: begin                              // C_FAIL
                    dqs_en <= 1'b0; mission <= 1'b0;
                end
            endcase
        end
    end

endmodule

`default_nettype wire
