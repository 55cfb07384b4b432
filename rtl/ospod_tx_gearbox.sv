// ospod_tx_gearbox: 16:4 gearbox of one DQ, 16-bit words at 75 MHz to nibbles at 300 MHz for ser4.
//
// Function
//   word[15:0] is taken at each clk75 edge; its four nibbles leave on the next four clk300 edges,
//   word[3:0] first. Word bit 0 goes first on the wire, and nibble bit 0 (ser4's D0) is the first bit
//   of a nibble, so nib = word[4k+3:4k] in the k-th clk300 cycle of the word. Latency: the first nibble
//   is on nib one clk300 period after the clk75 edge that took the word.
//
// Ports
//   clk75, clk300    word clock and nibble clock (4x, one source, rising edges aligned)
//   rst_n            active-low asynchronous reset (released synchronously to clk75 by ospod_byte)
//   word[15:0]       the word (clk75 domain)
//   nib[3:0]         the nibble to ser4 (clk300 domain, registered: D0 = nib[0])
//
// Clocks and the crossing: clk75 toggles t75 every cycle; clk300 keeps the copy t_s of t75 that it saw at
//   its last edge. t75 != t_s holds between a clk75 edge and the next clk300 edge, so the clk300 edge that
//   sees it (`first`) is the first one after a clk75 edge. There the held word (registered at clk75)
//   is loaded: every path clk75 -> clk300 is a plain one-clk300-period path (3.33 ns) that static timing
//   checks as it stands, with no synchroniser and no multicycle exception; no path is captured on the
//   clk300 edge that coincides with the clk75 edge that launches it.
// Reset: every flop has the asynchronous active-low reset; after reset nib is 0 until the first word.
`default_nettype none

module ospod_tx_gearbox (
    input  logic        clk75,
    input  logic        clk300,
    input  logic        rst_n,
    input  logic [15:0] word,
    output logic [3:0]  nib
);

    logic        t75;
    logic [15:0] word_q;

    always_ff @(posedge clk75 or negedge rst_n) begin
        if (!rst_n) begin
            t75    <= 1'b0;
            word_q <= '0;
        end else begin
            t75    <= ~t75;
            word_q <= word;
        end
    end

    logic        t_s;
    logic [11:0] sh;
    wire         first = t75 ^ t_s;

    always_ff @(posedge clk300 or negedge rst_n) begin
        if (!rst_n) begin
            t_s <= 1'b0;
            sh  <= '0;
            nib <= '0;
        end else begin
            t_s <= t75;
            if (first) begin
                nib <= word_q[3:0];
                sh  <= word_q[15:4];
            end else begin
                nib <= sh[3:0];
                sh  <= {4'b0, sh[11:4]};
            end
        end
    end

endmodule

`default_nettype wire
