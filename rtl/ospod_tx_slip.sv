// ospod_tx_slip: the write lanes' bit slip of write leveling: every lane's nibble stream delayed by slip UI.
//
// Function
//   Each lane's nibbles (from its ospod_tx_gearbox, clk300, nibble bit 0 first on the wire) form a bit stream;
//   the output nibble at clk300 cycle n carries that stream's bits 4n - slip .. 4n + 3 - slip, that is the window
//   {nib(n), nib(n - 1), .. nib(n - 4)} (20 bits, bit 0 the oldest) read from bit 16 - slip. slip 0..15 (UI: write
//   leveling's coarse part, 0..3, and write training's whole clocks, 2 UI each; design note "Write training"); the
//   output is registered, so every lane gains one clk300 period of latency whatever the slip (the strobe's
//   pattern, a constant, needs none: ospod_byte takes the slip's parity for it). slip is a static code (ospod_regs
//   changes it only with no write burst and no write strobe on the bus); the bits the slip brings in at a
//   burst's start are the last nibbles before it, the idle line's ones.
//
// Ports
//   clk300, rst_n        nibble clock and the byte's synchronised reset
//   slip[3:0]            the slip in UI (ospod_regs, clk75 register: a timed single-period path into clk300)
//   nib_in[4L-1:0]       the L lanes' nibbles (lane l in bits 4l+3..4l)
//   nib_out[4L-1:0]      the same, slipped, to the lanes' ser4s (registered; reset 0, as the gearboxes')
//
// Clock and reset: clk300; every flop has the asynchronous active-low reset.
// Design choices: the slip sits behind the gearboxes, in clk300, so that the gearboxes and the DBI encoding stay
//   as they are and the slip moves whole lanes; the output register keeps every nibble port on a flop, as
//   before (the SDC's clk300 output budget).
`default_nettype none

module ospod_tx_slip #(
    parameter int L = 9
) (
    input  logic           clk300,
    input  logic           rst_n,
    input  logic [3:0]     slip,
    input  logic [4*L-1:0] nib_in,
    output logic [4*L-1:0] nib_out
);

    for (genvar l = 0; l < L; l++) begin : g_lane
        logic [3:0]  p1, p2, p3, p4;
        wire  [19:0] win = {nib_in[4*l +: 4], p1, p2, p3, p4};
        always_ff @(posedge clk300 or negedge rst_n) begin
            if (!rst_n) begin
                p1 <= '0;
                p2 <= '0;
                p3 <= '0;
                p4 <= '0;
                nib_out[4*l +: 4] <= '0;
            end else begin
                p1 <= nib_in[4*l +: 4];
                p2 <= p1;
                p3 <= p2;
                p4 <= p3;
                nib_out[4*l +: 4] <= win[5'd16 - {1'b0, slip} +: 4];
            end
        end
    end

endmodule

`default_nettype wire
