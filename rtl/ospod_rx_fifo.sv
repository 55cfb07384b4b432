// ospod_rx_fifo: the read FIFO of the byte, from the delayed strobe's divided clocks into clk300.
//
// Function
//   The des2 outputs change on the read dividers' clocks (rck_r for every DQ's rise slicer, rck_f for the fall
//   slicers: clk300r and clk300f of the receive slice, 300 MHz from the delayed strobe), whose phase against clk300
//   is the strobe path's delay: the DRAM's strobe, dqs_rx, dqs_dly at its trained code and clkdiv2, about 1.8 to
//   2.7 ns at code 0 over the locked corners plus up to the delay line's range, and one strobe period more when a
//   divider starts on the later edge. The FIFO takes them into clk300 at a latency fixed against the gate's
//   opening, whatever that phase (a phase-known scheme, as a DDR PHY's read FIFO with its read-enable latency):
//   - write side, one FIFO a divider: at each rising edge of rck_r, the eight rise pairs (Q0, Q1 of each DQ's rise
//     des2) go into entry wp_r, and wp_r steps; rck_f, the fall pairs and wp_f alike. A des2 takes Q0 on its clock's
//     rising edge and Q1 on the falling edge, so at the rising edge Q1 has been stable half a period and Q0 (taken at
//     that edge) still holds the last period's bit, which is the earlier of the pair: each entry's order is fixed
//     (Q0 the earlier bit). Both write pointers are held at 0 while the strobe gate is closed (the gate, a clk75
//     register, resets them asynchronously; the dividers' clocks run only while the gate is open, since dqs_rx's EN
//     is the gate, so the reset's release at the opening comes at least the strobe path's delay before the first
//     write edge);
//   - read side, clk300: the gate is seen at the first clk300 edge after it opens (a clk75 edge, which is a clk300
//     edge), counted there as cycle 1; at cycle READ_LAT + 1 the read of entry 0 goes into the output register,
//     and then one entry a cycle, in order, while the gate stays open. Entry 0 holds the des2 outputs as the last
//     burst left them (the first write edge takes Q0 and Q1 before the strobe has clocked either), so it is read
//     as the idle line (ones), as are the cycles from the opening to it: a framing hunt that starts with the gate
//     never sees the last burst's bits. With the gate closed the read pointer is held at 0 and the output holds
//     its last value (as the des2 outputs hold when the strobe stops).
//   Window: let D be the delay from the gate's opening (the clk75 edge) to the first rck_r or rck_f rising edge.
//   Entry n is written at D + n T (+ its flip-flop's clock-to-output) and read at (READ_LAT + 1 + n) T; it is
//   written again at D + (n + DEPTH) T. Safe while
//       (READ_LAT + 1 - DEPTH) T + t_hold  <  D  <  (READ_LAT + 1) T - t_path,
//   t_path the write flop's clock-to-output, the read mux and the output register's setup (held to a clk300 period
//   by the SDC). DEPTH 4 and READ_LAT 2, T = 3.333 ns: -3.3 ns < D < 10 ns - t_path. D is at least the strobe path
//   (about 1.8 ns) and at most about 5.7 ns (2.7 ns at code 0 at slow, about 1 ns of delay range, a strobe period
//   of 1.67 ns for a divider's late start, 0.2 ns of divider): 5 ns of margin to the early bound, about 3 ns to
//   the late one after t_path (1.3 ns held by the SDC). A temperature drift of the strobe path during a long read
//   (tens of ps) moves D inside the window and changes nothing: the read pointer steps once a clk300 cycle, the
//   write pointers once a strobe-domain cycle, at the same frequency (one source).
//   Which rise and fall pairs share an entry (the d of ospod_rx_gearbox's alignment select) follows from the
//   dividers' phases, as before the FIFO; the word start and the alignment are found by the logic as before.
//
// Ports
//   clk300, rst_n          nibble clock and the byte's synchronised reset (clk75 release, a clk300 edge)
//   gate, wr_gate          the strobe gate (dqs_en, for the read side) and its copy (ospod_ctrl's fifo_gate, set
//                          and cleared with it), the write pointers' asynchronous reset: clk75 registers, reset low
//   rck_r, rck_f           the read dividers' clocks (strobe domain; still while the gate is closed)
//   rx_bits[4i+3:4i]       DQ i's des2 bits: rise Q0, rise Q1 (rck_r domain), fall Q0, fall Q1 (rck_f domain)
//   rx_out[4i+3:4i]        the same bits, in clk300, to DQ i's ospod_rx_gearbox (reset: all ones, the idle line)
//
// Clocks: rck_r and rck_f are asynchronous to clk300 (mesochronous: the same frequency, the strobe path's phase).
//   The only paths across are the entries' flip-flops to the read mux and output register (held to a clk300
//   period by the SDC, no hold relation: the window above orders them) and the gate to the write pointers'
//   asynchronous resets (false in the SDC: released before the first write edge, above).
`default_nettype none

module ospod_rx_fifo #(
    parameter int NDQ = 8,
    parameter int DEPTH_BITS = 2,
    parameter int READ_LAT = 2
) (
    input  logic             clk300,
    input  logic             rst_n,
    input  logic             gate,
    input  logic             wr_gate,
    input  logic             rck_r,
    input  logic             rck_f,
    input  logic [4*NDQ-1:0] rx_bits,
    output logic [4*NDQ-1:0] rx_out
);

    localparam int DEPTH = 1 << DEPTH_BITS;
    localparam int CW = $clog2(READ_LAT + 2);

    // ---------------- the two write sides: the rise pairs and the fall pairs of every DQ
    logic [2*NDQ-1:0] rise_in, fall_in;
    for (genvar i = 0; i < NDQ; i++) begin : g_in
        assign rise_in[2*i +: 2] = rx_bits[4*i +: 2];
        assign fall_in[2*i +: 2] = rx_bits[4*i + 2 +: 2];
    end

    logic [DEPTH_BITS-1:0] wp_r, wp_f;
    logic [2*NDQ-1:0]      mem_r [DEPTH];
    logic [2*NDQ-1:0]      mem_f [DEPTH];

    always_ff @(posedge rck_r or negedge wr_gate) begin
        if (!wr_gate) wp_r <= '0;
        else       wp_r <= wp_r + 1'b1;
    end
    always_ff @(posedge rck_r) mem_r[wp_r] <= rise_in;

    always_ff @(posedge rck_f or negedge wr_gate) begin
        if (!wr_gate) wp_f <= '0;
        else       wp_f <= wp_f + 1'b1;
    end
    always_ff @(posedge rck_f) mem_f[wp_f] <= fall_in;

    // ---------------- the read side: a fixed latency from the gate's opening
    logic [CW-1:0]         count;      // clk300 cycles since the gate was seen open, held at READ_LAT
    logic                  count_first;  // the next read is entry 0 of the burst
    logic [DEPTH_BITS-1:0] rp;
    logic [2*NDQ-1:0]      rise_q, fall_q;
    logic [4*NDQ-1:0]      entry;      // the entry at rp, in rx_bits' order
    assign rise_q = mem_r[rp];
    assign fall_q = mem_f[rp];
    for (genvar i = 0; i < NDQ; i++) begin : g_out
        assign entry[4*i +: 4] = {fall_q[2*i +: 2], rise_q[2*i +: 2]};
    end

    always_ff @(posedge clk300 or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            rp     <= '0;
            rx_out <= '1;
        end else if (!gate) begin
            count <= '0;
            rp    <= '0;
        end else if (count != CW'(READ_LAT)) begin
            count  <= count + 1'b1;
            rx_out <= '1;
        end else begin
            rp     <= rp + 1'b1;
            rx_out <= (rp == '0 && count_first) ? '1 : entry;
        end
    end
    // entry 0 of a burst holds the des2 outputs as the last burst left them (the first write edge takes Q0 and Q1
    // before the strobe has clocked either): it is read as the idle line (ones), as are the cycles before it
    always_ff @(posedge clk300 or negedge rst_n) begin
        if (!rst_n)                        count_first <= 1'b1;
        else if (!gate)                    count_first <= 1'b1;
        else if (count == CW'(READ_LAT))   count_first <= 1'b0;
    end

endmodule

`default_nettype wire
