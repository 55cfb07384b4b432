// ospod_rx_gearbox: 4:16 gearbox of one DQ, the two des2s' bits at 300 MHz to 16-bit words at 75 MHz,
// with the bit order and the word start found by the logic.
//
// Function
//   Each clk300 edge takes four bits from the read FIFO (ospod_rx_fifo, one entry a cycle): rx[0] rise slicer's
//   des2 Q0, rx[1] its Q1, rx[2] fall slicer's des2 Q0, rx[3] its Q1. The rise slicer carries every other bit of the line (r[i]), the fall slicer the
//   bits between (f[i]); which of each des2's Q0/Q1 holds the earlier bit, and how the two des2s' pairs
//   sit against each other, depend on the phases in which the two read dividers started (no common
//   reset) and on where the strobe delay puts the sampling edge. The alignment select sel[3:0] picks
//   one of 16 orders:
//     sel[0]   rise pair order: 0 = Q0 holds the earlier rise bit, 1 = Q1 does
//     sel[1]   fall pair order, the same for the fall des2
//     sel[3:2] d + 1, d in {-1, 0, 1, 2}: the line carries r[i] f[i+d] r[i+1] f[i+1+d] ..., where
//              r and f are numbered two a cycle, the earlier bit of this cycle's pair being 2m
//   and forms one nibble of four consecutive line bits a cycle (nibble bit 0 first) from this cycle's and
//   the last cycle's pairs.
//   Why 16 orders are all there are: each des2 holds the two newest bits of its slicer (Q0 taken on its
//   clock's rising edge, Q1 on the falling one) in one of two orders, depending on which of the two edges
//   came last before the edge that takes them: one bit per des2. (The read FIFO takes each pair at its own
//   divider clock's rising edge, where Q0 holds the earlier bit, so sel[1:0] = 0 is the order it delivers; the
//   aligner keeps all 16, which cost a few gates.) Each des2
//   takes a slicer bit every 2 UI, so the newest bit it holds is less than 2 UI plus its capture latency
//   old; the two des2s are the same circuit on the one strobe, and their capture latencies differ by less
//   than one slicer bit (2 UI: their dividers may start on different strobe edges). The newest rise and
//   fall bits thus lie less than 4 UI apart on the line, at an odd distance: -3, -1, +1 or +3 UI, which are
//   the four pairings d = -1, 0, 1, 2 (the newest-bit distance is 1 - 2d UI). Which slicer takes the
//   line's even bits (a strobe moved by a UI) only shifts the whole stream by one bit and changes none of
//   these orders. 2 x 2 x 4 = 16; for every order the logic bench can pick, exactly one select gives
//   PRBS7 (tests/test_rtl.py, on the bench's Python twin of this aligner). The word start is found
//   separately (below).
//   Word start (framing): a 32-bit window of the last eight nibbles (oldest bit at index 0); at the first
//   clk300 edge after each clk75 edge the word win[off +: 16] is taken, so words are any 16 consecutive
//   line bits. While frame_hunt is high (a new read burst: the line idles high, then the DRAM's PRBS7
//   starts from the seed at a word's bit 0, so its first zero is bit 7 of the burst's first word), the
//   block waits for a 16-bit chunk of ones and then the first chunk with a zero, at index z: the burst
//   starts 7 bits before it, so off = (z + 9) mod 16; framed is then set and word_valid marks the words
//   from the burst's first word on. off stays until the next hunt; training uses any off (the checker is
//   self-synchronising).
//
// Ports
//   clk75, clk300, rst_n   word clock, bit-group clock (4x, one source, rising edges aligned), async reset
//   rx[3:0]                the des2 outputs, from the read FIFO (clk300 domain; registered on entry)
//   sel[3:0]               alignment select (clk75 domain, static while it is used)
//   frame_hunt             look for the start of a burst (clk75 level; a rising edge clears framed)
//   word[15:0], word_valid the framed word and its valid flag (clk75 domain, registered)
//   framed, frame_off[3:0] framing found, and its bit offset (clk75 registers: copies of the clk300
//                          search's framed300 and frame_off300, so that their readers, the register block's
//                          combinational read mux among them, start from clk75 registers)
//
// Clocks: clk75 toggles t75; clk300 sees the first edge after a clk75 edge as t75 != its copy (as in
//   ospod_tx_gearbox). clk75 -> clk300 (t75, sel, frame_hunt into hunt_q) and clk300 -> clk75 (word300, valid300,
//   framed300, frame_off300) are one-clk300-period paths timed as they stand; word300 changes only at the
//   first clk300 edge after a clk75 edge, three clk300 periods before clk75 takes it.
// Reset: all flops asynchronous active-low; sel, off reset to 0.
`default_nettype none

module ospod_rx_gearbox (
    input  logic        clk75,
    input  logic        clk300,
    input  logic        rst_n,
    input  logic [3:0]  rx,
    input  logic [3:0]  sel,
    input  logic        frame_hunt,
    output logic [15:0] word,
    output logic        word_valid,
    output logic        framed,
    output logic [3:0]  frame_off
);

    // ---------------- clk75: the word clock's toggle, the output word
    logic        t75;
    logic        framed300;
    logic [3:0]  frame_off300;
    logic [15:0] word300;
    logic        valid300;

    always_ff @(posedge clk75 or negedge rst_n) begin
        if (!rst_n) begin
            t75        <= 1'b0;
            word       <= '0;
            word_valid <= 1'b0;
            framed     <= 1'b0;
            frame_off  <= '0;
        end else begin
            framed     <= framed300;
            frame_off  <= frame_off300;
            t75        <= ~t75;
            word       <= word300;
            word_valid <= valid300;
        end
    end

    // ---------------- clk300: order, nibble, window, framing
    logic        t_s;
    wire         first = t75 ^ t_s;
    logic [3:0]  rx_q;
    logic        r1p, r2p, f2p;           // last cycle's ordered pairs (its first fall bit is never needed)
    logic [3:0]  nib_q;
    logic [31:0] win;
    logic        hunt_q, hunt_d, seen_ones;   // hunt_q: frame_hunt taken into clk300 (a register, so that the
                                              // search starts from one), hunt_d: hunt_q a cycle later

    logic r1, r2, f1, f2;
    logic [3:0] nib;
    always_comb begin
        r1 = sel[0] ? rx_q[1] : rx_q[0];
        r2 = sel[0] ? rx_q[0] : rx_q[1];
        f1 = sel[1] ? rx_q[3] : rx_q[2];
        f2 = sel[1] ? rx_q[2] : rx_q[3];
        case (sel[3:2])
            2'd0:    nib = {f1, r2, f2p, r1};    // d = -1: r[2m] f[2m-1] r[2m+1] f[2m]
            2'd1:    nib = {f2, r2, f1, r1};     // d =  0: r[2m] f[2m] r[2m+1] f[2m+1]
            2'd2:    nib = {f2, r1, f1, r2p};    // d = +1: r[2m-1] f[2m] r[2m] f[2m+1]
            default: nib = {f2, r2p, f1, r1p};   // d = +2: r[2m-2] f[2m] r[2m-1] f[2m+1]
        endcase
    end

    // framing search on the newest 16 bits of the window (win[31:16], the chunk)
    wire        hunting = hunt_q && hunt_d && !framed300;   // from the cycle after the hunt's start

    // index of the first zero of a chunk (0 if none)
    function automatic logic [3:0] first_zero(input logic [15:0] c);
        logic [3:0] z;
        z = 4'd0;
        for (int k = 15; k >= 0; k--) if (!c[k]) z = k[3:0];
        return z;
    endfunction
    // the next cycle's chunk is known a cycle ahead ({nib_q, win[31:20]}): its first zero and its all-ones
    // flag are registered, so that the search's decision at a first edge starts from registers
    wire [15:0] chunk_next = {nib_q, win[31:20]};
    // z, the chunk's first zero, is the burst's bit 7; the sum and the compare are registered with it, so that
    // the select of word300 starts from registers
    logic [3:0] off_q;        // z + 9: the burst's bit 0, in this window or the next (the offset a hit takes)
    logic       now_q;        // z <= 6: the burst's first word is already in the window
    logic       ones_q;       // the chunk is all ones
    wire        hit     = hunting && seen_ones && !ones_q;   // a burst's start, taken at a first edge

    always_ff @(posedge clk300 or negedge rst_n) begin
        if (!rst_n) begin
            t_s       <= 1'b0;
            rx_q      <= '0;
            {r1p, r2p, f2p} <= '0;
            nib_q     <= '0;
            win       <= '0;
            word300   <= '0;
            valid300  <= 1'b0;
            framed300    <= 1'b0;
            frame_off300 <= '0;
            hunt_q    <= 1'b0;
            hunt_d    <= 1'b0;
            seen_ones <= 1'b0;
            off_q     <= '0;
            now_q     <= 1'b0;
            ones_q    <= 1'b0;
        end else begin
            // only a hunt reads these (and Icarus then evaluates the search's function only during a hunt:
            // design note "Logic bench: loops in combinational blocks made Icarus Verilog 2.3 times slower")
            if (hunt_q) begin
                off_q  <= first_zero(chunk_next) + 4'd9;
                now_q  <= (first_zero(chunk_next) <= 4'd6);
                ones_q <= (chunk_next == 16'hFFFF);
            end
            t_s   <= t75;
            rx_q  <= rx;
            r1p   <= r1;
            r2p   <= r2;
            f2p   <= f2;
            nib_q <= nib;
            win   <= {nib_q, win[31:4]};
            hunt_q <= frame_hunt;
            hunt_d <= hunt_q;
            if (first) begin
                word300  <= hit ? win[{1'b0, off_q} +: 16] : win[{1'b0, frame_off300} +: 16];
                valid300 <= (framed300 && !(hunt_q && !hunt_d)) || (hit && now_q);
            end
            if (!hunt_q) begin
                seen_ones <= 1'b0;
            end else if (!hunt_d) begin           // a new hunt
                framed300    <= 1'b0;
                seen_ones <= 1'b0;
            end else if (first && hunting) begin
                if (ones_q) seen_ones <= 1'b1;
                else if (seen_ones) begin
                    framed300    <= 1'b1;
                    frame_off300 <= off_q;
                end
            end
        end
    end

endmodule

`default_nettype wire
