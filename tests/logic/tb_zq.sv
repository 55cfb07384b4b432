// tb_zq: HDL top of the logic bench's unit check of ospod_zq_cal (bench code, simulation only).
//
// ospod_zq_cal alone. The comparator answers at the rising edge of cmp_clk from cmp_tab, one bit per SWAP
// state and phase and the code under trial: bit {swap, phase, code} with code = rep_pd in phase 0 and rep_pu in
// phase 1 (the stand-in replica's answer in phase 1 does not depend on the pull-down's code). The bench
// (test_zq.py) writes the table, pulses start or short and checks the codes and flags against ospod.rtl's
// reference rules (expected_zq's chopped search and side rule, short_step).
`timescale 1ps/1ps
`default_nettype none

module tb_zq ();
    logic clk = 1'b0, rst_n = 1'b0, clr = 1'b0, start = 1'b0, short = 1'b0;
    always #6668 clk = ~clk;

    logic [63:0] cmp_tab = '0;
    logic        cmp = 1'b0;
    logic [7:0]  settle = 8'd2;
    logic [15:0] tmo_limit = 16'hFFFF;
    wire         phase, swap, cmp_clk, busy, done, fail, timeout, pd_fail, pu_fail, long_ok, refused, was_short,
                 flat, at_end, apart;
    wire  [3:0]  rep_pd, rep_pu, pdcal, pucal, pd_a, pd_b, pu_a, pu_b;
    integer      clocks = 0;

    ospod_zq_cal dut (
        .clk(clk), .rst_n(rst_n), .clr(clr), .start(start), .short(short), .cmp(cmp), .settle(settle),
        .tmo_limit(tmo_limit), .phase(phase), .swap(swap), .cmp_clk(cmp_clk), .rep_pd(rep_pd), .rep_pu(rep_pu),
        .pdcal(pdcal), .pucal(pucal), .pd_a(pd_a), .pd_b(pd_b), .pu_a(pu_a), .pu_b(pu_b), .busy(busy),
        .done(done), .fail(fail), .timeout(timeout), .pd_fail(pd_fail), .pu_fail(pu_fail), .long_ok(long_ok),
        .refused(refused), .was_short(was_short), .flat(flat), .at_end(at_end), .apart(apart));

    always @(posedge cmp_clk) begin
        cmp <= cmp_tab[{swap, phase, phase ? rep_pu : rep_pd}];
        clocks = clocks + 1;
    end
endmodule

`default_nettype wire
