// ospod_tx_fifo: the write FIFO of the byte, from clk300 into the DQ lanes' serialiser clock CKD.
//
// Function
//   Each write lane's nibble (the eight DQ and DBI_n, from ospod_tx_slip's clk300 registers) is taken by its ser4's
//   kit flip-flops on CKD: clkdiv2 (300 MHz) on the 600 MHz write clock that write leveling places (the quarter
//   phase wl_ph, the DQ's write delay line at wl_dq_dly), one clock for the nine lanes. CKD's phase against clk300
//   is any (0 to 3.3 ns over the settings, the corners and the divider's two start phases: design note "Write path:
//   the nibbles cross from clk300 into the levelled serialiser clock with no scheme", its arithmetic and its
//   transistor runs, where a direct capture lost the bit at slow and fast). The FIFO takes the nibbles into CKD at a latency fixed at its
//   start, whatever that phase (a DDR PHY's write FIFO):
//   - write side, clk300: at every clk300 edge the nine lanes' nibble (nib_in) goes into entry wp, and wp steps;
//     while restart is high (rs_p, a clk300 register of the input restart) wp is held at 0;
//   - read side, CKD: a two-flop synchroniser on CKD (s1, s2; both reset at once while rs_n is high) takes the
//     restart's release, rs_n, which is rs_p again on clk300's falling edge; rp is held at 0 while s2 is low and
//     then steps at every CKD edge; the output register (nib_out, to the ser4s) takes entry rp at every CKD edge.
//   So entry n's write and read stay a fixed count of edges apart from the start on: the read of write n comes at
//   the CKD edge that is the n-th after the start, whatever CKD's phase then, as long as the phase stays inside the
//   window below (the drift).
//   Window: T = 3.333 ns (clk300's period, CKD's too). rs_p falls at clk300 edge r; write n (n = 0, 1, ..) goes
//   into entry n mod 4 at edge r + 1 + n, at (r + 1 + n) T. rs_n falls at (r + 1/2) T; s1 takes it at the first CKD
//   edge e1 later than that by b (rs_n's clock to output and wire, and s1's setup: about 0.2 to 0.6 ns), s2 at
//   e1 + T, and the read of entry 0 is at e1 + 2 T, that of write n at e1 + (2 + n) T. So its latency L (read edge
//   less write edge) is
//       L = 1.5 T + phi,   phi = e1 - (r + 1/2) T  in  (b, T + b],
//   that is L in (1.5 T + b, 2.5 T + b] = (5.0 ns + b, 8.33 ns + b] whatever CKD's phase. Near phi = b (CKD's edge
//   at the release) s1 may take the release one edge later: L is then 2.5 T + b instead of 1.5 T + b, one whole
//   nibble more, inside the same range: the start's cycle of uncertainty, which write training takes out (below).
//   The read of an entry is safe while
//       t_path  <  L  <  4 T - t_hold,
//   t_path the entry flop's clock to output, the read mux and the output register's setup (held to 1.3 ns by the
//   SDC, as the read FIFO's), t_hold the output register's hold (about 0.1 ns): 1.3 ns < L < 13.2 ns. After its
//   start, a change of CKD's phase by d (the line's drift with temperature, write centring's codes, a setting
//   changed without a restart) changes L by d: the FIFO holds it for d from -(3.7 ns + b) to +(4.9 ns - b), more
//   than a clk300 period either way for b of 0.2 to 0.6 ns (at least 3.9 ns or 1.17 T early, at b = 0.2 ns, and
//   4.3 ns or 1.29 T late, at b = 0.6 ns). The line's drift over 0 to 95 degC is estimated at 0.3 to 0.5 ns (the
//   design note above) and write centring's sweep moves the DQ line by at most 40 codes (0.6 to 0.7 ns) around its
//   start: both well inside.
//   Latency: the nibble on nib_in at clk300 edge E is written at E + T and leaves on nib_out at the CKD edge
//   E + T + L: a whole count of CKD edges after E that is set at the start by CKD's phase there (ospod.rtl's
//   tx_fifo_ps, the logic bench's twin), and stays that count after it.
//   Restart and idle: restart (ospod_byte: the byte's reset and the write-leveling run, ospod_wrlvl's busy) holds the
//   FIFO at its start; its release starts it again with a new L. While write leveling runs the DQ lanes are idle
//   (their nibbles all ones), and the leveling sweep moves CKD by up to a quarter phase and the fine codes it walks:
//   the restart held through the run makes the start come at leveling's last point, near the setting found, so
//   that the mission's setting (leveling's, the slip and centring's offset of write training after it) lies a few
//   hundred ps from the start's phase, in the middle of the window. Write training, which runs after every leveling
//   run (ospod_ctrl), measures the whole clocks of the write latency with the FIFO's L in it. Nothing else restarts
//   the FIFO: idle stops neither clk300 nor CKD (the write clock path, wl_sel, dqs_dly and clkdiv2 with RN tied
//   high, has no enable pin; idle switches off the legs, the gate, the Vref DAC and the ZQ branch), so an idle exit
//   keeps the FIFO's count and the latency that training measured. A start's one-cycle uncertainty is met only at a
//   restart, which is always followed by write training in the sequence. A system that stops the byte's 600 MHz
//   clocks needs a leveling run (the FIFO's restart) and write training once they run again (the write dividers may
//   start in their other phase then). A write-leveling setting forced by the WL register outside a run moves CKD
//   without a restart (the FIFO follows it inside the window above; a change past the window needs a leveling run,
//   which restarts the FIFO, and write training).
//
// Ports
//   clk300, rst_n        nibble clock and the byte's synchronised reset (clk75 release, a clk300 edge)
//   restart              the FIFO held at its start while high (a clk75 level: a single-period path into clk300)
//   ckd                  CKD, the DQ lanes' and DBI_n's serialiser clock (300 MHz, any phase against clk300)
//   nib_in[4L-1:0]       the L lanes' nibbles (ospod_tx_slip's registers, clk300; lane l in bits 4l+3..4l)
//   nib_out[4L-1:0]      the same on CKD, to the lanes' ser4s (registered on CKD; no reset: entry 0 of the start,
//                        which the slip's reset value of 0 fills at the first clk300 edges of the reset)
//
// Clocks: ckd is asynchronous to clk300 (mesochronous: the same frequency, any phase). The only paths across are the
//   entries' flip-flops to the output register through the read mux (held to 1.3 ns of data path by the SDC, no hold
//   relation: the window above orders them) and rs_n to the synchroniser's reset pins (false in the SDC: s1's
//   metastability is resolved by s2; the release reaches rp and the output register only through s2, a CKD flop).
// Design choices: the release's half period (rs_n on clk300's falling edge) centres the start's range in the
//   window (a release on the rising edge would give L in (T + b, 2 T + b] or (2 T + b, 3 T + b], 2.3 or 2.9 ns of
//   margin on one side at b = 0.3 ns); the write pointer holds at 0 through the restart, so that the start is the
//   same after a reset and after a leveling run; the output register has no reset, so that nothing on CKD needs a
//   reset released in its domain but the synchroniser's own.
`default_nettype none

module ospod_tx_fifo #(
    parameter int L = 9
) (
    input  logic           clk300,
    input  logic           rst_n,
    input  logic           restart,
    input  logic           ckd,
    input  logic [4*L-1:0] nib_in,
    output logic [4*L-1:0] nib_out
);

    localparam int DEPTH = 4;

    // ---------------- write side, clk300
    logic           rs_p, rs_n;
    logic [1:0]     wp;
    logic [4*L-1:0] mem [DEPTH];

    always_ff @(posedge clk300 or negedge rst_n) begin
        if (!rst_n) begin
            rs_p <= 1'b1;
            wp   <= '0;
        end else begin
            rs_p <= restart;
            wp   <= rs_p ? 2'd0 : wp + 2'd1;
        end
    end
    always_ff @(posedge clk300) mem[wp] <= nib_in;
    // the restart's release half a period later, on clk300's falling edge (the window's centring, above)
    always_ff @(negedge clk300 or negedge rst_n) begin
        if (!rst_n) rs_n <= 1'b1;
        else        rs_n <= rs_p;
    end

    // ---------------- read side, CKD
    logic       s1, s2;
    logic [1:0] rp;
    always_ff @(posedge ckd or posedge rs_n) begin
        if (rs_n) begin
            s1 <= 1'b0;
            s2 <= 1'b0;
        end else begin
            s1 <= 1'b1;
            s2 <= s1;
        end
    end
    always_ff @(posedge ckd) begin
        rp      <= s2 ? rp + 2'd1 : 2'd0;
        nib_out <= mem[rp];
    end

endmodule

`default_nettype wire
