// ospod_prbs7: PRBS7 (x^7 + x^6 + 1) word generator and self-synchronising word checker.
//
// Function
//   The sequence is the project's PRBS7 (the Python reference ospod.prbs.prbs7): a 7-bit register s,
//   bit n of the stream is s[6] before step n, and a step is s <= {s[5:0], s[6] ^ s[5]}. So s holds the
//   next seven bits, s[6] first, and the stream obeys b[n + 7] = b[n] ^ b[n + 1].
//   A word carries W consecutive bits, word bit 0 first (the bit that goes first on the wire).
//   Generator: gen_load puts the seed 7'h7F in the register (the stream then starts 1111111 0...);
//     each cycle with gen_en the register steps W times and gen_word is the W bits it gives.
//   Checker: chk_clear empties it. The first word with chk_en after that loads the register from the
//     received bits (its last seven bits are the stream's state, stepped on by seven to the next word),
//     then each following word is compared with the register's own prediction (the register runs on by
//     itself: one wrong bit counts once) and err_count adds the number of differing bits, saturating at
//     all ones. lock is set by the first compared word with no error and held until chk_clear.
//     A loaded state of zero (a stream of zeros: PRBS7's lock-up state, e.g. a slicer that never
//     fires) is refused: it counts one error and the checker loads again from the next word, so a dead
//     input never looks error-free.
//
// Ports
//   clk, rst_n                 clock and active-low asynchronous reset
//   gen_load, gen_en           generator: restart at the seed / step one word
//   gen_word[W-1:0]            generator output word (registered), bit 0 first
//   chk_clear, chk_en          checker: empty (unlock, zero the count) / a received word is valid
//   chk_word[W-1:0]            received word, bit 0 first
//   lock                       the checker predicts the stream (sticky until chk_clear)
//   err_count[CW-1:0]          differing bits since the load (saturating)
//
// Clocks and reset: one clock (clk); every flop has the asynchronous active-low reset rst_n.
// Design choices: the W-step lookahead is the recurrence written out as XOR chains (one assign a bit);
//   the checker's load continues the received word by the same recurrence (its bits W .. W+6 are the
//   state at the next word). An unused generator (output unconnected) is removed by synthesis.
//   (Loops in always_comb blocks are what made Icarus slow here: design note "Logic bench: loops in
//   combinational blocks made Icarus Verilog 2.3 times slower".)
`default_nettype none

module ospod_prbs7 #(
    parameter int W  = 16,
    parameter int CW = 16
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          gen_load,
    input  logic          gen_en,
    output logic [W-1:0]  gen_word,
    input  logic          chk_clear,
    input  logic          chk_en,
    input  logic [W-1:0]  chk_word,
    output logic          lock,
    output logic [CW-1:0] err_count
);

    localparam logic [6:0] SEED = 7'h7F;

    // The stream ahead of a state s: e[k] = s[6 - k] for k < 7, e[k] = e[k - 7] ^ e[k - 6] after that
    // (b[n + 7] = b[n] ^ b[n + 1]); a word is e[W-1:0] and the state W steps on is e[W .. W+6], e[W] in
    // bit 6. Written as one assign a bit (XOR chains), for the generator and for the checker's prediction.
    logic [6:0]   gen_s, chk_s;
    logic [W+6:0] gen_e, chk_e, rx_e;
    for (genvar k = 0; k < W + 7; k++) begin : g_ahead
        if (k < 7) begin : g_head
            assign gen_e[k] = gen_s[6 - k];
            assign chk_e[k] = chk_s[6 - k];
        end else begin : g_tail
            assign gen_e[k] = gen_e[k - 7] ^ gen_e[k - 6];
            assign chk_e[k] = chk_e[k - 7] ^ chk_e[k - 6];
        end
        // the received word continued by the recurrence: its bits W .. W+6 are the state at the next word
        if (k < W) begin : g_rx_head
            assign rx_e[k] = chk_word[k];
        end else begin : g_rx_tail
            assign rx_e[k] = rx_e[k - 7] ^ rx_e[k - 6];
        end
    end
    logic [6:0] gen_next, chk_next, rx_state;
    for (genvar k = 0; k < 7; k++) begin : g_state
        assign gen_next[6 - k] = gen_e[W + k];
        assign chk_next[6 - k] = chk_e[W + k];
        assign rx_state[6 - k] = rx_e[W + k];
    end

    // Number of ones in a word.
    function automatic logic [$clog2(W+1)-1:0] ones(input logic [W-1:0] v);
        logic [$clog2(W+1)-1:0] c;
        c = '0;
        for (int k = 0; k < W; k++) c = c + v[k];
        return c;
    endfunction

    // ---------------- generator
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gen_s    <= SEED;
            gen_word <= '0;
        end else if (gen_load) begin
            gen_s    <= SEED;
        end else if (gen_en) begin
            gen_word <= gen_e[W-1:0];
            gen_s    <= gen_next;
        end
    end

    // ---------------- checker
    logic loaded;
    wire [W-1:0] diff = chk_e[W-1:0] ^ chk_word;

    // err_count plus the errors of a word, saturating at all ones
    function automatic logic [CW-1:0] add_errors(input logic [CW-1:0] count, input logic [W-1:0] d);
        logic [CW:0] sum;
        sum = {1'b0, count} + CW'(ones(d));
        return sum[CW] ? {CW{1'b1}} : sum[CW-1:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chk_s     <= '0;
            loaded    <= 1'b0;
            lock      <= 1'b0;
            err_count <= '0;
        end else if (chk_clear) begin
            chk_s     <= '0;
            loaded    <= 1'b0;
            lock      <= 1'b0;
            err_count <= '0;
        end else if (chk_en) begin
            if (!loaded) begin
                if (rx_state == 7'd0) begin
                    if (err_count != {CW{1'b1}}) err_count <= err_count + 1'b1;
                end else begin
                    chk_s  <= rx_state;
                    loaded <= 1'b1;
                end
            end else begin
                chk_s <= chk_next;
                err_count <= add_errors(err_count, diff);
                if (diff == '0) lock <= 1'b1;
            end
        end
    end

endmodule

`default_nettype wire
