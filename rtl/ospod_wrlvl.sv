// ospod_wrlvl: write leveling of the byte: the write strobe's placement against the DRAM's clock CK, found from
// the DRAM's write-leveling feedback (the DRAM samples its CK at each rising edge of the write strobe and drives
// the sample on its DQ as a static level, as DDR4's write-leveling mode does).
//
// Function
//   The placement has three parts, one setting for the whole byte (DQ and DQS move together, so the write eye's
//   DQ-to-DQS centring stays): a slip of whole UIs in the logic (slip, 0..15: every write lane's nibble stream and
//   the strobe's pattern moved by slip UI, ospod_tx_slip), a quarter phase of the 600 MHz clock (ph: the write
//   ser4s on CK0 / CK90 / CK180 / CK270, the strobe's ser4 one quarter later, an analog-side clock select) and
//   a fine code (fine: a second dqs_dly on the selected clock). The coarse position q counts quarter phases
//   (417 ps, half a UI): slip = q / 2, ph = q mod 2 (the sweep keeps the analog select to CK0 / CK90, so that
//   the write ser4s' nibble sampling moves by at most a quarter phase against clk300; CK180 / CK270 are the same
//   placements as CK0 / CK90 with one UI more slip and are reached only by the WL register's override).
//   A run (start, one cycle) measures points with the strobe driven (drive: the 1010 pattern, continuous) and DQ
//   idle (its drivers off; the read termination on, since ospod_ctrl holds the strobe gate open for the
//   feedback's read path); its first point waits START_WAIT cycles after the strobe starts (the DRAM's tWLMRD of
//   40 clocks from its entry into write leveling, and margin) where the others wait SETTLE. At each point the
//   strobe is stopped, the trial setting changed QUIET cycles later (no strobe edge while the clock select and
//   the delay line move: the setting reaches the analog only with no write strobe and no write burst on the bus,
//   ospod_regs), the strobe restarted HOLD cycles after that, and after SETTLE cycles (the DRAM's tWLO of at most
//   9.5 ns, the read FIFO's latency and margin) N_SAMPLES samples of the feedback are taken, one a cycle, each a
//   new draw of the DRAM's sample (the strobe toggles every 1.67 ns). A point reads 1 when more than half of its
//   samples are 1; it is clean when at most NOISE_SLACK of them disagree with that.
//   Coarse sweep: q = 0, 1, .. Q_MAX at fine code 0. The first point reading 1 after a point reading 0 is the
//   turn: the CK edge lies between q - 1 and q. A sweep that ends without one fails: STUCK0 (no point read 1),
//   STUCK1 (no point read 0), else NO_TURN. Fine sweep: at qb = q - 1, fine = 0, 1, .. the last code; the edge
//   is the first code of the first run of RUN points reading 1 (a noisy point near the edge, which can read 1
//   and then 0, does not end it). None by the last code fails (NO_TURN). The fine line's range covers a quarter
//   phase at every corner (dqs_dly: 903 / 937 / 1072 ps at fast / tt / slow against 417 ps), so a real edge is
//   always found in it. A run with more than NOISY_MAX unclean points fails too (NOISY): a real edge makes one or
//   two points unclean near it and one near CK's falling edge; a feedback that is noise at every point makes them
//   all unclean. On success the setting found is (slip, ph, fine) = (qb / 2, qb mod 2, edge); on a failure it
//   keeps its last value (reset: 0, 0, 0). The strobe is stopped before done rises, and the outputs go from the
//   trial setting back to the one found (or to the override, ospod_regs) with the strobe still off.
//   What the sweep finds is the CK edge modulo one clock (the feedback repeats every clock, 1.67 ns): the first
//   0 -> 1 turn from the start position. The whole clocks of a fly-by skew of more than one clock are not seen by
//   write leveling; write training (ospod_wrtrain) finds them from a burst written and read back and adds them to
//   the slip (design note "Write training").
//
// Ports
//   clk, rst_n            clk75 and the byte's synchronised reset
//   clr                   ospod_ctrl's sub_clr (RESET): the flags cleared, the setting found kept
//   start                 one-cycle pulse: a run (ospod_ctrl: after ZQ at power-up, and on CTRL.WRLVL)
//   fb                    the DRAM's feedback level: the vote of the eight DQ (more than four high) on the read
//                         FIFO's output (ospod_byte), a clk300 register read on clk75 (a timed single-period path)
//   drive                 the strobe's driver on (ospod_byte ORs it into dqs_drive)
//   busy, done, fail      a run is on; the last run has ended; it failed (flags below)
//   setting[5+DLY_BITS:0] {slip[3:0], ph[1:0], fine[DLY_BITS-1:0]} to the analog (through ospod_regs' override mux):
//                         the trial setting while busy, else the one found
//   found[5+DLY_BITS:0]   the setting found (the last successful run's)
//   stuck0, stuck1, no_turn, noisy   why the last run failed (WL_STATUS)
//   points[7:0]           points measured by the last run (saturating)
//
// Clock and reset: clk75; every flop has the asynchronous active-low reset.
// Design choices: a majority of N_SAMPLES = 16 at each point, so that a single noisy sample near the edge does
//   not move the turn, and a run of RUN = 3 points for the fine edge, so that a point flipping near the edge does
//   not end the sweep a code early by more than the noise's own width; the coarse sweep goes to Q_MAX = 7 (two
//   clocks of coarse positions), so that a turn is seen whatever the skew's phase (one clock is four positions),
//   with a margin for a noisy point at each CK edge.
`default_nettype none

module ospod_wrlvl #(
    parameter int DLY_BITS = 6
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 clr,
    input  logic                 start,
    input  logic                 fb,
    output logic                 drive,
    output logic                 busy,
    output logic                 done,
    output logic                 fail,
    output logic [5+DLY_BITS:0]  setting,
    output logic [5+DLY_BITS:0]  found,
    output logic                 stuck0,
    output logic                 stuck1,
    output logic                 no_turn,
    output logic                 noisy,
    output logic [7:0]           points
);

    localparam int          N_SAMPLES   = 16;
    localparam logic [4:0]  NOISE_SLACK = 5'd2;      // disagreeing samples a clean point may hold
    localparam logic [1:0]  RUN         = 2'd3;
    localparam logic [3:0]  NOISY_MAX   = 4'd4;
    localparam logic [2:0]  Q_MAX       = 3'd7;
    localparam logic [7:0]  START_WAIT  = 8'd64;     // 853 ns: the DRAM's tWLMRD (40 clocks = 67 ns) and margin
    localparam logic [7:0]  QUIET       = 8'd2;
    localparam logic [7:0]  HOLD        = 8'd4;
    localparam logic [7:0]  SETTLE      = 8'd16;     // 213 ns: tWLO (9.5 ns at most), the FIFO's latency, margin
    localparam logic [DLY_BITS-1:0] LAST = '1;

    typedef enum logic [2:0] {W_IDLE, W_OFF, W_SET, W_ON, W_SAMPLE, W_END} wstate_t;
    wstate_t st;

    logic [7:0]          cnt;
    logic                fine_phase;                  // 0: the coarse sweep, 1: the fine sweep
    logic [2:0]          q;
    logic [DLY_BITS-1:0] c;
    logic                seen0, seen1;
    logic [1:0]          run;
    logic [3:0]          unclean;
    logic [4:0]          ones, taken;
    logic                fb_q;
    logic                ok;
    logic                first_pt;                    // the run's first point: it waits START_WAIT
    logic [3:0]          t_slip;
    logic [1:0]          t_ph;
    logic [DLY_BITS-1:0] t_c;
    logic [5+DLY_BITS:0] found_prev;                  // the setting before this run (a run failed on noise keeps it)
    wire  [2:0]          qsel = fine_phase ? q - 3'd1 : q;

    // the point's value and cleanliness from its samples (ones of N_SAMPLES)
    wire       v     = ones > 5'(N_SAMPLES / 2);
    wire [4:0] minor = v ? 5'(N_SAMPLES) - ones : ones;
    wire       clean = minor <= NOISE_SLACK;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) fb_q <= 1'b0;
        else        fb_q <= fb;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= W_IDLE; cnt <= '0; fine_phase <= 1'b0; q <= '0; c <= '0; seen0 <= 1'b0; seen1 <= 1'b0;
            run <= '0; unclean <= '0; ones <= '0; taken <= '0; ok <= 1'b0; first_pt <= 1'b0; t_slip <= '0; t_ph <= '0; t_c <= '0;
            drive <= 1'b0; busy <= 1'b0; done <= 1'b0; fail <= 1'b0; found <= '0; found_prev <= '0;
            stuck0 <= 1'b0; stuck1 <= 1'b0; no_turn <= 1'b0; noisy <= 1'b0; points <= '0;
        end else if (clr) begin
            st <= W_IDLE; drive <= 1'b0; busy <= 1'b0; done <= 1'b0; fail <= 1'b0;
            stuck0 <= 1'b0; stuck1 <= 1'b0; no_turn <= 1'b0; noisy <= 1'b0; points <= '0;
        end else begin
            cnt <= cnt + 1'b1;
            case (st)
                W_IDLE: begin
                    if (start) begin
                        busy <= 1'b1; done <= 1'b0; fail <= 1'b0; ok <= 1'b0;
                        stuck0 <= 1'b0; stuck1 <= 1'b0; no_turn <= 1'b0; noisy <= 1'b0; points <= '0;
                        fine_phase <= 1'b0; q <= '0; c <= '0; seen0 <= 1'b0; seen1 <= 1'b0; run <= '0;
                        unclean <= '0; t_slip <= '0; t_ph <= '0; t_c <= '0; found_prev <= found;
                        first_pt <= 1'b1; cnt <= '0; st <= W_OFF;
                    end
                end
                W_OFF:  if (cnt == QUIET) begin                    // the strobe has been off QUIET cycles
                            t_slip <= {2'b0, qsel[2:1]};
                            t_ph   <= {1'b0, qsel[0]};
                            t_c    <= c;
                            cnt <= '0; st <= W_SET;
                        end
                W_SET:  if (cnt == HOLD) begin drive <= 1'b1; cnt <= '0; st <= W_ON; end
                W_ON:   if (cnt == (first_pt ? START_WAIT : SETTLE)) begin
                            ones <= '0; taken <= '0; first_pt <= 1'b0; st <= W_SAMPLE;
                        end
                W_SAMPLE: begin
                    if (taken != 5'(N_SAMPLES)) begin
                        ones <= ones + 5'(fb_q);
                        taken <= taken + 1'b1;
                    end else begin
                        // the point is measured: decide, then the next point (or the end)
                        drive <= 1'b0; cnt <= '0; st <= W_OFF;
                        if (points != 8'hFF) points <= points + 1'b1;
                        if (!clean && unclean != 4'hF) unclean <= unclean + 1'b1;
                        if (!fine_phase) begin
                            if (v && seen0) begin                           // the turn: the edge lies in (q - 1, q]
                                fine_phase <= 1'b1; c <= '0; run <= '0;
                            end else begin
                                seen0 <= seen0 || !v;
                                seen1 <= seen1 || v;
                                if (q == Q_MAX) begin
                                    stuck0 <= !(seen1 || v);
                                    stuck1 <= !(seen0 || !v);
                                    no_turn <= (seen1 || v) && (seen0 || !v);
                                    st <= W_END;
                                end else begin
                                    q <= q + 1'b1;
                                end
                            end
                        end else begin
                            if (v && run == RUN - 2'd1) begin               // the run is complete: its first code
                                ok <= 1'b1;
                                found <= {t_slip, t_ph, t_c - DLY_BITS'(RUN - 2'd1)};
                                st <= W_END;
                            end else if (c == LAST) begin
                                no_turn <= 1'b1;
                                st <= W_END;
                            end else begin
                                run <= v ? run + 1'b1 : 2'd0;
                                c <= c + 1'b1;
                            end
                        end
                    end
                end
                default: begin                                      // W_END: the strobe off QUIET cycles, then done
                    drive <= 1'b0;
                    if (cnt == QUIET) begin
                        busy <= 1'b0; done <= 1'b1; st <= W_IDLE;
                        // more unclean points than a real edge makes: noise, not an edge (the found setting, if
                        // any, is taken back to the last one)
                        if (unclean > NOISY_MAX) begin
                            noisy <= 1'b1; fail <= 1'b1;
                            if (ok) found <= found_prev;
                        end else begin
                            fail <= !ok;
                        end
                    end
                end
            endcase
        end
    end

    assign setting = busy ? {t_slip, t_ph, t_c} : found;

endmodule

`default_nettype wire
