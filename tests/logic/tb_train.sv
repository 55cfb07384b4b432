// tb_train: HDL top of the logic bench's unit check of ospod_train (bench code, simulation only).
//
// ospod_train alone, with eight stand-in checkers instead of the gearboxes, checkers and model: DQ i's
// checker, cleared by chk_clear, answers two cycles later with lock (the point passes for it) or an error
// (it fails). A point passes for DQ i when pass_tab has a 1 at {vref_code, dly_code} (bit vref * 2^DLY_BITS
// + dly), its alignment select equals good_sel[4i+3:4i] and dead[i] is 0. The phase detector's bits follow
// the delay code at once: pd = pd_tab[4 dly_code + 3 : 4 dly_code] (already synchronised, as ospod_byte
// hands them over). The bench (test_train.py) writes the tables and checks the codes, windows and flags
// against ospod.rtl's reference rules (dlycal, centre, training).
`timescale 1ps/1ps
`default_nettype none

module tb_train #(
    parameter int DLY_BITS = 6
) ();
    localparam int NDLY = 1 << DLY_BITS;

    logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
    always #6668 clk = ~clk;

    logic [64*NDLY-1:0] pass_tab = '0;
    logic [4*NDLY-1:0]  pd_tab = '0;
    logic [31:0] good_sel = '0;
    logic [7:0]  dead = '0;
    logic [15:0] bits_per_point = 16'd32;
    logic [5:0]  vref_init = 6'd33;
    logic [DLY_BITS-1:0] dly_init = '0;
    logic [7:0]  settle = 8'd2;
    logic [15:0] tmo_limit = 16'hFFFF;

    logic [7:0]  chk_lock = '0, chk_err = '0;
    wire         chk_clear;
    wire  [31:0] sel;
    wire  [5:0]  vref_code;
    wire  [DLY_BITS-1:0] dly_code, d1, dly_lo, dly_hi, h_codes;
    wire  [DLY_BITS:0]   h2_codes;
    wire  [5:0]  vref_lo, vref_hi;
    wire         done, fail, timeout, clipped_dly, clipped_vref, dlycal_done, dlycal_fail, centred_fail;
    wire  [3:0]  pd_changes;
    wire  [3:0]  pd = pd_tab[4 * dly_code +: 4];

    ospod_train #(.NDQ(8), .DLY_BITS(DLY_BITS)) dut (
        .clk(clk), .rst_n(rst_n), .clr(1'b0), .start(start), .bits_per_point(bits_per_point),
        .vref_init(vref_init), .dly_init(dly_init), .settle(settle), .tmo_limit(tmo_limit),
        .chk_lock(chk_lock), .chk_err(chk_err), .pd(pd), .chk_clear(chk_clear), .sel(sel),
        .vref_code(vref_code), .dly_code(dly_code), .done(done), .fail(fail),
        .timeout(timeout), .clipped_dly(clipped_dly), .clipped_vref(clipped_vref), .d1(d1),
        .dly_lo(dly_lo), .dly_hi(dly_hi), .vref_lo(vref_lo), .vref_hi(vref_hi),
        .h_codes(h_codes), .h2_codes(h2_codes), .dlycal_done(dlycal_done), .dlycal_fail(dlycal_fail), .pd_changes(pd_changes),
        .centred_fail(centred_fail));

    integer age = 0;
    integer points = 0;
    always @(posedge clk) begin
        if (chk_clear) begin
            chk_lock <= '0;
            chk_err <= '0;
            age = 0;
            points = points + 1;
        end else begin
            age = age + 1;
            if (age == 2) begin
                for (int i = 0; i < 8; i++) begin
                    if (pass_tab[vref_code * NDLY + dly_code] && sel[4*i +: 4] == good_sel[4*i +: 4] && !dead[i])
                        chk_lock[i] <= 1'b1;
                    else
                        chk_err[i] <= 1'b1;
                end
            end
        end
    end

endmodule

`default_nettype wire
