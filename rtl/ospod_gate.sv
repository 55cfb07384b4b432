// ospod_gate: the strobe gate of the byte's reads, placed by training against the DRAM's strobe preamble.
//
// Function
//   Reads. The byte asks for reads on rd_req (a clk75 register): a read burst of as many words as rd_req is high
//   (the controller's command path turns it into read commands). rd_req is the sequence's read level (rd_lvl:
//   ospod_ctrl's read gate, high for read training, framing and mission reads) a clock later, or, while gate
//   training runs, this block's own short reads. The DRAM answers after its round trip RL (read latency, flight
//   and dqs_rx, at the receiver's output DQSU): its strobe low for the 1-tCK preamble, toggling for the burst
//   (eight strobe cycles a word, four clk300 cycles), low for the 0.5-tCK postamble, then undriven (the
//   receiver's output unknown: it may toggle at random).
//   The gate follows rd_req by the position in force P (8 bits: coarse C = P[7:3], fine F = P[2:0]):
//   - dqs_gate (a clk300 register) is rd_req delayed by C + 2 clk300 cycles: a shift register sr (sr[k] is rd_req
//     k + 1 cycles late) and dqs_gate <= sr[C]; it is open for exactly as many clk300 cycles as rd_req was high
//     (four a word, the burst's eight strobe cycles a word);
//   - gate_ph = F (a clk75 register, static while a read is in flight): the analog retimer (circuits/gate_retimer.sp)
//     takes dqs_gate at the clk300 edge after its launching one and moves it onto one of the eight quarter phases
//     of 600 MHz (417 ps steps): GATE rises (10 + F) x 416.7 ps and its cells' 375 to 721 ps after dqs_gate's
//     launching edge (4.54 to 7.80 ns over F and the corners, the transistor run: design note "Gate retimer and
//     sampler on transistors") and falls 27 to 69 ps later than that after dqs_gate's fall (up to 7.87 ns, slow);
//   - div_rn (a clk300 register): the read dividers' active-low reset, high from one clk300 cycle after dqs_gate
//     rises to RESET_AFTER = 4 clk300 cycles (13.3 ns) after it falls, so that a reset comes between any two
//     openings (rd_req is low for a word clock, four clk300 cycles, at the least: div_rn then low one cycle).
//     The burst's last delayed-strobe edge comes at most 11.65 ns after dqs_gate's fall: GATE's close against the
//     strobe (the first edge up to 8.91 ns after dqs_gate's rise: the retimer at F = 7 at slow, 7.80 ns, and the
//     gate placed up to 1251 ps less the sampler's setup before the edge), the strobe's drift (300 ps), the delay
//     line at code 63 at slow (3.07 ns) and the divider (0.2 ns); the reset 1.68 ns (half a cycle) after it. The
//     release comes 3.33 ns after dqs_gate's rise, at least 3.19 ns before the first delayed edge (6.52 ns at
//     the soonest: fast, F = 0, code 0). (Two cycles after the fall, as before the retimer was measured, would
//     cut the burst's last edges at slow.) fifo_rn is a second register of the same value, the read FIFO's write
//     pointers' reset (each copy is used in one way only: the dividers' reset, the FIFO's);
//   - rx_hold (a clk75 register): high while a read is in flight in this block (rd_req, the shift register up to
//     C, dqs_gate, div_rn) or gate training runs; ospod_byte keeps dqs_rx's bias enable (dqs_en) on with it, so
//     that the receiver is on from before the read (rd_lvl rises a clock before rd_req) to after it.
//   Position in force: the sweep's position while gate training runs; else the GATE register's override while its
//   enable is set; else the trained position.
//   Gate training (start, from ospod_ctrl at the start of TRAIN; clr returns it to idle): the position sweeps from
//   START to END (GATE_LIMITS). At each position the block issues READS short reads (one word each, one every
//   READ_PERIOD clk75 cycles, each read's gate at that position) and takes gsamp at the end of each read's period:
//   gsamp is DQSU sampled by a kit flip-flop on GATE's rising edge (analog side), through a two-flop synchroniser
//   here. A position is a zero when every read sampled 0, a one when every read sampled 1, else mixed. The
//   strobe's first rising edge is the first position that is a one (the sampler reads 1 where DQSU rose at least
//   its setup, 70 to 138 ps over the corners, before GATE's edge), with at most one mixed position between it
//   and a run of at least three zeros before it:
//   the preamble (1 tCK) holds four positions of zeros, a burst's low half (0.5 tCK) two, and the undriven
//   receiver before the preamble gives three zeros in a row with READS reads each only by chance (2^-24 at eight
//   reads, if each sample is a fair coin), or, if it stays low, zeros that run into the preamble's (the same first
//   rising edge). The trained position is that edge's position less BACK = 3 (GATE 834 to 1250 ps less the
//   sampler's setup s before the edge, 417 + s to 833 + s after the preamble's start); the close follows at the
//   opening plus the burst's length with the retimer's falling latency, longer than its rising one by d (27 to
//   69 ps), so it lies 417 + s + d to 833 + s + d after the burst's last rising edge and 834 - s - d to 1250 - s - d
//   before the postamble's end (the window between is 1667 ps: dqs_rx's gate latch closes only while the strobe
//   is low, so a close anywhere in it cuts no pulse): at least 627 ps before the end at slow (s 138, d 69) and
//   514 ps after the edge at fast (s 70, d 27), 327 and 214 ps with the strobe's drift of 300 ps. Less two, the
//   close would come 417 - s - d before the end at the soonest, 210 ps at slow, less than the drift. No such edge
//   up to END: fail (a strobe that never comes, a stuck sampler); the trained position is then 0 and ospod_ctrl goes to FAIL. With the override enabled at
//   the start, no sweep runs: done at once, the override in force (COARSE_SWEPT 0).
//   Read period: READ_PERIOD = 16 clk75 cycles (213 ns) from a read to the next; the gate at the last position
//   (C = 31: dqs_gate 33 clk300 cycles, 110 ns, after rd_req, GATE up to 7.80 ns later, 117.8 ns) has opened,
//   closed (131.2 ns) and reset the dividers (137 ns), and the sample (GATE's edge) has passed its synchroniser
//   (it must come before 147 ns) by cycle SAMPLE_AT = 14. Position 0's GATE comes 11.35 / 11.55 / 11.21 ns after
//   rd_req (tt / slow / fast), so the sweep finds a strobe whose preamble starts from about 11.6 ns to 117 ns
//   after rd_req (the logic bench's DRAM: 18.9 to 22.1 ns, first edges at positions 22 to 30).
//   A DRAM whose strobe comes later than one period after its read would be seen by the next read: RL plus a
//   word must stay under 16 clk75 cycles. Time: READS x READ_PERIOD clk75 cycles a position, 128 (1.7 us) at
//   reset; a whole sweep of 256 positions (a failure) 32768 cycles (437 us), an edge at position 30 from START 0
//   about 4000 (53 us).
//
// Registers (docs/registers.md; this block decodes its own three addresses and reads 0 at every other, so that
//   ospod_byte ORs its read data with ospod_regs', which reads 0 at these)
//   0x2A GATE         7:0 POS (read: the position in force; write: the override value), 11:8 READS (reads a
//                     position, 0 taken as 1; reset 8), 15 OVR (override enable)
//   0x2B GATE_LIMITS  7:0 START (reset 0), 15:8 END (reset 255): the sweep's first and last positions
//   0x2C GATE_STATUS  RO: 0 DONE, 1 FAIL, 7:2 COARSE_SWEPT (the coarse steps the sweep visited, 1 to 32; 0 when
//                     the override skipped the sweep), 15:8 EDGE (the first rising edge's position; 0 on failure)
//
// Ports
//   clk75, clk300, rst_n   word and nibble clocks (one source, rising edges aligned), the byte's synchronised reset
//   clr, start             ospod_ctrl: return to idle (flags cleared), start gate training (one-cycle pulses)
//   rd_lvl                 ospod_ctrl's read level (clk75 register)
//   hold_open              ospod_ctrl's wl_open (of two clk75 registers): write leveling's read path. While it is high,
//                          dqs_gate, div_rn and fifo_rn are held high and rx_hold with them, with no read issued:
//                          the receiver takes the byte's own write strobe on the shared pin, and the DRAM's
//                          write-leveling feedback, a static level on DQ, comes through the read FIFO whatever the
//                          strobe's phase against the FIFO's window (every entry holds the same level)
//   gsamp                  the gate-training sampler's Q (asynchronous: a flop on GATE's edge), synchronised here
//   addr, wdata, we, rdata the register bus (rdata one clock after addr, as ospod_regs')
//   rd_req, gate_ph, rx_hold   clk75 registers; dqs_gate, div_rn, fifo_rn clk300 registers (above)
//   done, fail             gate training ended, and failed (clk75 registers, cleared by clr and start)
//
// Clocks: clk75 and clk300 (every clk75 <-> clk300 path a single clk300 period: rd_req and the position into the
//   shift register and its mux, the clk300 registers into rx_hold). gsamp is asynchronous.
// Reset: every flop has the asynchronous active-low reset.
// Design choices: a shift register (32 flops) rather than counters, so that reads of any length and gaps of any
//   length (back to back too) each get their own gate without a state machine; the sampler is a flop on GATE's own
//   edge (analog side), so that what is trained is GATE's instant against DQSU, including the retimer's delay and
//   its phase (the retimer's latency of 4.5 to 7.8 ns is calibrated with the round trip); one word a training read,
//   the shortest burst. The dividers' reset after the close rather than at a fixed time before the next opening:
//   a read may follow the last a word clock after it, and the reset then falls between the two (one cycle low).
`default_nettype none

module ospod_gate (
    input  logic        clk75,
    input  logic        clk300,
    input  logic        rst_n,
    input  logic        clr,
    input  logic        start,
    input  logic        rd_lvl,
    input  logic        hold_open,
    input  logic        gsamp,
    input  logic [5:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    output logic        rd_req,
    output logic [2:0]  gate_ph,
    output logic        rx_hold,
    output logic        dqs_gate,
    output logic        div_rn,
    output logic        fifo_rn,
    output logic        done,
    output logic        fail
);

    localparam logic [5:0] A_GATE = 6'h2A, A_GATE_LIMITS = 6'h2B, A_GATE_STATUS = 6'h2C;
    localparam int         READ_PERIOD = 16;
    localparam int         SAMPLE_AT = 14;
    localparam int         DEPTH = 32;          // coarse positions (C = 0 .. 31)
    localparam int         RESET_AFTER = 4;     // clk300 cycles from dqs_gate's fall to the dividers' reset
    localparam logic [7:0] BACK = 8'd3;         // the trained position: the first rising edge's less BACK

    // ---------------- registers
    logic [7:0] ovr_pos, lim_start, lim_end;
    logic [3:0] reads;
    logic       ovr_en;
    always_ff @(posedge clk75 or negedge rst_n) begin
        if (!rst_n) begin
            ovr_pos <= '0; ovr_en <= 1'b0; reads <= 4'd8; lim_start <= 8'd0; lim_end <= 8'd255;
        end else if (we) begin
            if (addr == A_GATE)        begin ovr_pos <= wdata[7:0]; reads <= wdata[11:8]; ovr_en <= wdata[15]; end
            if (addr == A_GATE_LIMITS) begin lim_start <= wdata[7:0]; lim_end <= wdata[15:8]; end
        end
    end

    // ---------------- the sampler, two-flop synchroniser on clk75
    logic gs_m, gs_s;
    always_ff @(posedge clk75 or negedge rst_n) begin
        if (!rst_n) begin gs_m <= 1'b0; gs_s <= 1'b0; end
        else        begin gs_m <= gsamp; gs_s <= gs_m; end
    end

    // ---------------- the sweep (clk75)
    logic       busy, mixed_used;
    logic [7:0] pos, trained, edge_pos;
    logic [1:0] zrun;                 // zero positions in a row, saturating at 3
    logic [3:0] nread, ones;
    logic [5:0] swept;
    logic [4:0] tick;                 // cycles into the read's period
    logic       t_rd;                 // this block's read (one word)
    wire  [3:0] n_reads = (reads == 4'd0) ? 4'd1 : reads;
    wire  [3:0] ones_now = ones + {3'd0, gs_s};
    wire        last_read = (nread == n_reads - 4'd1);
    wire        all0 = (ones_now == 4'd0);
    wire        all1 = (ones_now == n_reads);

    always_ff @(posedge clk75 or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; mixed_used <= 1'b0;
            pos <= '0; trained <= '0; edge_pos <= '0; zrun <= '0; nread <= '0; ones <= '0; swept <= '0;
            tick <= '0; t_rd <= 1'b0;
        end else if (clr) begin
            busy <= 1'b0; done <= 1'b0; fail <= 1'b0; mixed_used <= 1'b0;
            trained <= '0; edge_pos <= '0; swept <= '0; t_rd <= 1'b0;
        end else if (start) begin
            done <= ovr_en; fail <= 1'b0; busy <= !ovr_en;
            mixed_used <= 1'b0; trained <= '0; edge_pos <= '0; swept <= '0;
            pos <= lim_start; zrun <= '0; nread <= '0; ones <= '0; tick <= '0; t_rd <= 1'b0;
        end else if (busy) begin
            tick <= (tick == 5'(READ_PERIOD - 1)) ? 5'd0 : tick + 5'd1;
            t_rd <= (tick == 5'd0);           // rd_req (a register of it) high for one cycle: a one-word read
            if (tick == 5'(SAMPLE_AT)) begin
                if (!last_read) begin
                    nread <= nread + 4'd1;
                    ones  <= ones_now;
                end else begin
                    nread <= '0;
                    ones  <= '0;
                    if (pos[2:0] == 3'd0 || pos == lim_start) swept <= swept + 6'd1;
                    if (all1 && zrun == 2'd3) begin
                        busy <= 1'b0; done <= 1'b1;
                        edge_pos <= pos; trained <= pos - BACK;
                    end else begin
                        if (all0) begin
                            zrun <= (zrun == 2'd3) ? zrun : zrun + 2'd1;
                            mixed_used <= 1'b0;
                        end else if (!all1 && zrun == 2'd3 && !mixed_used) begin
                            mixed_used <= 1'b1;       // one mixed position at the edge keeps the run armed
                        end else begin
                            zrun <= '0;
                            mixed_used <= 1'b0;
                        end
                        if (pos == lim_end) begin
                            busy <= 1'b0; done <= 1'b1; fail <= 1'b1;
                        end else begin
                            pos <= pos + 8'd1;
                        end
                    end
                end
            end
        end
    end

    // ---------------- the position in force, and the reads
    logic [7:0] use_pos;
    wire  [7:0] want_pos = busy ? pos : (ovr_en ? ovr_pos : trained);
    logic       pipe_busy;                    // clk300: a read in flight
    always_ff @(posedge clk75 or negedge rst_n) begin
        if (!rst_n) begin
            use_pos <= '0; rd_req <= 1'b0; rx_hold <= 1'b0;
        end else begin
            use_pos <= want_pos;
            rd_req  <= busy ? t_rd : rd_lvl;
            rx_hold <= busy || rd_req || pipe_busy || hold_open;
        end
    end
    assign gate_ph = use_pos[2:0];
    wire [4:0] coarse = use_pos[7:3];

    // ---------------- the gate (clk300)
    logic [DEPTH-1:0] sr;
    logic [RESET_AFTER-2:0] gate_d;           // gate_d[k]: dqs_gate k + 1 clk300 cycles ago
    wire              gate_nx = sr[coarse];
    wire              div_nx = dqs_gate || (|gate_d) || hold_open;
    always_ff @(posedge clk300 or negedge rst_n) begin
        if (!rst_n) begin
            sr <= '0; dqs_gate <= 1'b0; gate_d <= '0; div_rn <= 1'b0; fifo_rn <= 1'b0; pipe_busy <= 1'b0;
        end else begin
            sr       <= {sr[DEPTH-2:0], rd_req};
            dqs_gate <= gate_nx || hold_open;
            gate_d   <= {gate_d[RESET_AFTER-3:0], dqs_gate};
            div_rn   <= div_nx;
            fifo_rn  <= div_nx;
            pipe_busy <= rd_req || |(sr & ((DEPTH'(2) << coarse) - DEPTH'(1))) || dqs_gate || (|gate_d) || div_rn;
        end
    end

    // ---------------- register read (one clock of latency, as ospod_regs)
    always_ff @(posedge clk75 or negedge rst_n) begin
        if (!rst_n) rdata <= '0;
        else case (addr)
            A_GATE:        rdata <= {ovr_en, 3'd0, reads, use_pos};
            A_GATE_LIMITS: rdata <= {lim_end, lim_start};
            A_GATE_STATUS: rdata <= {edge_pos, swept, fail, done};
            default:       rdata <= '0;
        endcase
    end

endmodule

`default_nettype wire
