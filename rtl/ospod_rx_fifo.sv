// ospod_rx_fifo: the read FIFO of the byte, from the delayed strobe's divided clocks into clk300.
//
// Function
//   The des2 outputs change on the read dividers' clocks (rck_r for every DQ's rise slicer, rck_f for the fall
//   slicers: clk300r and clk300f of the receive slice, 300 MHz from the delayed strobe), whose phase against clk300
//   is set by the trained strobe gate (ospod_gate) and the strobe path after it: the gate's retiming phase, the
//   preamble's half that the gate leaves before the first strobe edge, dqs_dly at its code and clkdiv2. The
//   dividers are reset while the gate is closed (ospod_gate's div_rn), so the fall divider (CK = DQSD) starts at
//   the first rising edge of the delayed strobe and the rise divider (CK = DQSDB) half a strobe period later, at
//   every opening. The FIFO takes them into clk300 at a latency fixed against the gate's opening, whatever that
//   phase (a phase-known scheme, as a DDR PHY's read FIFO with its read-enable latency):
//   - write side, one FIFO a divider: at each rising edge of rck_r, the eight rise pairs (Q0, Q1 of each DQ's rise
//     des2) go into entry wp_r, and wp_r steps; rck_f, the fall pairs and wp_f alike. A des2 takes Q0 on its clock's
//     rising edge and Q1 on the falling edge, so at the rising edge Q1 has been stable half a period and Q0 (taken at
//     that edge) still holds the last period's bit, which is the earlier of the pair: each entry's order is fixed
//     (Q0 the earlier bit). Both write pointers are held at 0 while wr_rn is low (ospod_gate's fifo_rn, a clk300
//     register equal to the dividers' reset div_rn: released a clk300 cycle after dqs_gate rises, at least 3.19
//     ns before the first write edge, and asserted four clk300 cycles after dqs_gate falls, at least 1.68 ns after
//     the delayed strobe's last edges: ospod_gate's header);
//   - read side, clk300: the gate (dqs_gate, a clk300 register) is seen at the first clk300 edge after it opens,
//     counted there as cycle 1; at cycle READ_LAT + 1 the read of entry 0 goes into the output register,
//     and then one entry a cycle, in order, while the gate stays open and for READ_LAT cycles after it closes (the
//     burst's last entries, written before the close), and then the burst's last pairs from the des2 outputs
//     themselves: those pairs (its last clk300 cycle's four line bits) have no divider edge after them to be
//     written at (the DRAM's 0.5-tCK postamble gives no more edges), and the des2s hold them once the strobe has
//     stopped, so the read READ_LAT + 1 cycles after the close takes rx_bits as its entry. They have settled by
//     then: the last divider edge comes at most 11.65 ns after dqs_gate's fall (slow, code 63, fine phase 7, the
//     strobe's drift; ospod_gate's header), the read 16.67 ns after it (4.8 ns after the des2s settle, 0.17 ns after
//     that edge); and they hold past it: the
//     next opening comes no sooner than a word clock after the close (rd_req low for a word clock at least), a
//     clk300 cycle before that read, and the des2s change at least D (6.72 ns) after it, 3.39 ns after the read.
//     So a burst of W words delivers all 16 W line bits.
//     Entry 0 holds the des2 outputs as the last
//     burst left them (the first write edge takes Q0 and Q1 before the strobe has clocked either), so it is read
//     as the idle line (ones), as are the cycles from the opening to it: a framing hunt that starts with the gate
//     never sees the last burst's bits. With the gate closed (and the tail read) the output holds its last value
//     (as the des2 outputs hold when the strobe stops).
//   Window: let D be the delay from the gate's opening (the clk300 edge where dqs_gate rises) to the first rck_r or rck_f rising edge.
//   Entry n is written at D + n T (+ its flip-flop's clock-to-output) and read at (READ_LAT + 1 + n) T; it is
//   written again at D + (n + DEPTH) T. Safe while
//       (READ_LAT + 1 - DEPTH) T + t_hold  <  D  <  (READ_LAT + 1) T - t_path,
//   t_path the write flop's clock-to-output, the read mux and the output register's setup (held to a clk300 period
//   by the SDC). DEPTH 4 and READ_LAT 4, T = 3.333 ns: 3.33 ns < D < 16.7 ns - t_path. D (from dqs_gate's clk300
//   edge) = the retimer's latency at its phase F (4.54 to 7.80 ns over F and the corners: a clk300 cycle and a
//   quarter of it, F x 417 ps and its cells' 0.38 to 0.72 ns; the transistor run, design note "Gate retimer and
//   sampler on transistors"), the gate's lead on the first edge (0.76 to 1.18 ns: ospod_gate places the gate
//   3 fine steps before it, less the sampler's setup), the delay line at its code (dly.rise_s: 1.21 ns at code 0
//   at fast to 3.07 ns at code 63 at slow, the models of run CI ca5e4c1) and the divider (about 0.2 ns), and half
//   a strobe period more (0.83 ns) for the rise divider: 6.72 to 13.02 ns over every code and corner, 3.39 ns of
//   margin to the early bound and 2.35 ns to the late one after t_path (1.3 ns held by the SDC). READ_LAT was 2
//   while the dividers were not reset (D from the clk75 gate: 1.8 to 5.7 ns), 3 with the gate trained on a
//   retimer modelled as F x 417 ps and a flop (D 2.0 to 8.0 ns); the measured retimer's clk300 cycle and a
//   quarter more put D past READ_LAT 3's late end (12.0 ns) at slow, and 4 centres it. A temperature drift of the strobe path during a long read
//   (tens of ps) moves D inside the window and changes nothing: the read pointer steps once a clk300 cycle, the
//   write pointers once a strobe-domain cycle, at the same frequency (one source).
//   Which rise and fall pairs share an entry (the d of ospod_rx_gearbox's alignment select) follows from the
//   dividers' phases, now the same at every opening (d = 1: the fall divider's pair at its edge holds the fall
//   bits before and after the rise pair's first bit); the word start and the alignment are still found by the
//   logic.
//
// Ports
//   clk300, rst_n          nibble clock and the byte's synchronised reset (clk75 release, a clk300 edge)
//   gate                   the strobe gate (ospod_gate's dqs_gate, a clk300 register), for the read side
//   wr_rn                  the write pointers' asynchronous reset (ospod_gate's fifo_rn, a clk300 register)
//   rck_r, rck_f           the read dividers' clocks (strobe domain; still while the gate is closed)
//   rx_bits[4i+3:4i]       DQ i's des2 bits: rise Q0, rise Q1 (rck_r domain), fall Q0, fall Q1 (rck_f domain)
//   rx_out[4i+3:4i]        the same bits, in clk300, to DQ i's ospod_rx_gearbox (reset: all ones, the idle line)
//
// Clocks: rck_r and rck_f are asynchronous to clk300 (mesochronous: the same frequency, the strobe path's phase).
//   The only paths across are the entries' flip-flops to the read mux and output register (held to a clk300
//   period by the SDC, no hold relation: the window above orders them), rx_bits to the output register (the
//   burst's last pairs: read at least 4.8 ns after they settle and 3.39 ns before they change, above; a path of its
//   own in the SDC) and wr_rn to the write pointers' asynchronous resets (false in the SDC: released before the
//   first write edge, asserted after the last, above).
`default_nettype none

module ospod_rx_fifo #(
    parameter int NDQ = 8,
    parameter int DEPTH_BITS = 2,
    parameter int READ_LAT = 4
) (
    input  logic             clk300,
    input  logic             rst_n,
    input  logic             gate,
    input  logic             wr_rn,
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

    always_ff @(posedge rck_r or negedge wr_rn) begin
        if (!wr_rn) wp_r <= '0;
        else       wp_r <= wp_r + 1'b1;
    end
    always_ff @(posedge rck_r) mem_r[wp_r] <= rise_in;

    always_ff @(posedge rck_f or negedge wr_rn) begin
        if (!wr_rn) wp_f <= '0;
        else       wp_f <= wp_f + 1'b1;
    end
    always_ff @(posedge rck_f) mem_f[wp_f] <= fall_in;

    // ---------------- the read side: a fixed latency from the gate's opening
    logic [CW-1:0]         count;      // clk300 cycles since the gate was seen open, held at READ_LAT
    logic                  count_first;  // the next read is entry 0 of the burst
    logic [DEPTH_BITS-1:0] rp;
    logic [CW-1:0]         tail;       // reads still due after the gate closed: the burst's last READ_LAT
                                       // entries, then its last pair from the des2 outputs themselves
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
            tail   <= '0;
            rx_out <= '1;
        end else begin
            if (!gate)                       count <= '0;
            else if (count != CW'(READ_LAT)) count <= count + 1'b1;
            if (gate && count == CW'(READ_LAT)) begin              // a read of the open burst
                rp     <= count_first ? DEPTH_BITS'(1) : rp + 1'b1;
                tail   <= CW'(READ_LAT + 1);
                rx_out <= count_first ? '1 : entry;
            end else if (tail != '0) begin                          // the closed burst's last reads
                rp     <= rp + 1'b1;
                tail   <= tail - 1'b1;
                rx_out <= (tail == CW'(1)) ? rx_bits : entry;
            end else if (gate) begin
                rx_out <= '1;                                       // the cycles before a burst's first read
            end
        end
    end
    // entry 0 of a burst holds the des2 outputs as the last burst left them (the first write edge takes Q0 and Q1
    // before the strobe has clocked either): it is read as the idle line (ones), as are the cycles before it
    always_ff @(posedge clk300 or negedge rst_n) begin
        if (!rst_n)                                 count_first <= 1'b1;
        else if (!gate)                             count_first <= 1'b1;
        else if (count == CW'(READ_LAT))            count_first <= 1'b0;
    end

endmodule

`default_nettype wire
