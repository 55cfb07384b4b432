// tb_byte: the logic bench's HDL top (bench code, not IP; simulation only, under cocotb on Icarus).
//
// It makes the two clocks (rising edges together, as in the hardware), the read dividers' clocks of the strobe's
// domain, instantiates ospod_byte, and plays back what the analog does, from tables
// that the Python bench (tests/logic/test_byte.py) computes with the model and writes here:
//   ZQ comparator: cmp_table[{swap, phase, pdcal, pucal}] is Model.zq_cmp for the replica's codes and the
//     SWAP state. The comparator answers at the rising edge of zq_clk for the codes (and SWAP) that have been
//     held for at least zq_settle_cycles clk75 cycles (the model's settle time): clocked too early, it answers
//     for the codes before the change.
//   Read data (see below) are computed by the bench from the model at the driver's codes and ODT legs on the
//     ports (Model.at_codes), rewritten whenever they change while the strobe gate is open.
//   Read data: the DRAM answers each read of the byte (rd_req) after the case's round trip rl with its strobe
//     (preamble, eight cycles a word, postamble; undriven before and after: seeded glitches), and its data: the
//     line idles high (the bench's PRE bits of ones), then PRBS7 from the seed. start_bits are the slicer
//     decisions of the preamble and the first PRBS7 period, per_bits one period of the steady stream, both from
//     Model.slicer_bits at the Vref and delay codes on the byte's ports (rewritten by the bench whenever
//     those codes change). The analog side's gate (dqs_rx's GATE latch, the retimer on gate_ph with its measured
//     latency, the sampler gsamp with its setup), the delay line and the read dividers with their reset div_rn are modelled edge by edge (below);
//     the slicers' decisions reach the des2 outputs at the dividers' edges from the strobe edge that made them:
//     the rise slicer has the even line bits E[2m], the fall slicer the odd ones E[2m + 1]. The same on all
//     eight DQ (one strobe, one pair of dividers), but for the stagger: DQ i's burst starts 16 x stagger x i
//     line bits after DQ0's (a longer preamble of ones), so that the eight DQ carry different words at any one
//     time and a DQ wired to another's place shows in the time of its first word. With the gate closed the
//     dividers are held in reset and the des2 outputs hold. The DBI_n pin (a ninth lane, rx_dbi, its slice a DQ
//     slice's copy on the same strobe) is not driven by the DRAM in these bursts (its read DBI off, as in a DDR4
//     DRAM's training pattern reads): it sits at the read termination's high level, decided 1.
//   Mission data (the bench's word tables): a burst that starts (the DRAM's answer to rd_req) with data_on set carries,
//     on each of the nine lanes (DQ0..DQ7, then DBI_n), the decisions data_dec[DL l + b] for burst bit b below
//     data_len: the preamble of ones, the lane's own words as the DRAM sends them (after its read DBI, if on),
//     a tail of ones, decided by the model (Model.slicer_bits, one call a lane) at the codes on the ports for
//     exactly those bits (written by the bench, rewritten with the other tables); from data_len on the idle line
//     (ones). No stagger: the DRAM drives a beat on all nine pins at once, and the words differ from DQ to DQ.
//   CKD (the port ckd: the write ser4s' clock, which clocks the write FIFO's read side and its output register,
//     tx_nib and dbi_nib): 300 MHz, its k-th rising edge theta ps after clk300's, theta = wl_ph quarter phases of
//     CK (HALF_PS / 4 each) + the DQ's write delay line at wl_dq_dly (ckd_tab: the model's dqs_dly table, rising
//     edge, in ps, written by the bench) + ckd_div (the divider's clock to output, ospod.rtl.CKD_DIV_PS) +
//     ckd_shift (the case's: CKD moved at the write FIFO's read side while the bits keep the place that the DQ's
//     clock path gives them, which the DRAM's model takes out; the write FIFO's phase and drift cases). theta is
//     taken at each rising edge from the ports as they are then (a setting change moves the next edge: one
//     period longer or shorter, never under 1.5 HALF_PS); a theta that would put the edge on clk300's falling
//     edge, where the write FIFO's restart is released, is taken 1 ps later, so that no order of two events at
//     one instant decides the FIFO's start. ckd_theta and ckd_shift_at: theta and ckd_shift at the last edge;
//     ckd_theta_s: theta at the edge where the FIFO's synchroniser took its last release (the twin's start phase,
//     ospod.rtl.tx_fifo_ps).
//   The DRAM's writes (write training's model; the rules are in the Python bench, Bench.dram_write and dram_take,
//     which reads the ports here): each rise of the byte's write enable (ospod_byte's drive, a user's write or write
//     training's) is a write command, sent by the controller at that clk75 edge (its command path is outside this
//     IP) and flying with CK: the DRAM's CK is WL_CK_FLIGHT_PS plus the case's fly-by skew after CK0 (as in write
//     leveling, below), and the DRAM expects the write's first bit on its strobe's rising edge at its CK edge
//     ospod.rtl.WT_CWL_CLOCKS clocks after the command (its write latency, counted from the byte's write start). Each
//     bit on tx_nib (nibble bit b of the CKD edge t, at which the nibble leaves the write FIFO's output register)
//     reaches the DRAM with its strobe edge at t - ckd_shift + b UI + a quarter clock + the strobe's write delay line
//     at wl_dly less the DQ's at wl_dq_dly (the model's dqs_dly table) + ospod.rtl.WL_FIXED_PS - CKD_DIV_PS: since
//     CKD's edge is theta after a clk300 edge t300, that is t300 + b UI + (wl_ph + 1) quarter clocks + the strobe's
//     line at wl_dly + WL_FIXED_PS, the terms of write leveling's model unfolded; the bits on the strobe's rising
//     edges are those where dqs_nib has a 1. The
//     rising edge nearest the expected one takes the burst's first bit, and the DRAM stores ospod.rtl.WT_BL (32) bits
//     of every DQ from it, each as its strobe samples it in a write eye of the lane's width: the DQ's arrival less
//     the strobe's is the model's delay at wl_dq_dly less that at wl_dly plus the case's mismatch of the two lines
//     (ospod.rtl.wc_error_ps, wc_sample: the bit whose eye the strobe lies in; between two eyes of differing bits a
//     seeded draw); with no mismatch and the lines at one code the bits as driven (its receiver's decisions are
//     Model.write_bits', checked by the write cases). A
//     write made while write training runs is returned on the byte's next read (rd_req, as the DRAM's other reads):
//     the mission data tables above carry the stored bits after the preamble of ones, DBI_n high; when the training
//     run ends the reads carry PRBS7 again. The case's wt_mode "no_write": the DRAM takes no write (its stored bits
//     read as the idle level). Not modelled: the DRAM's write preamble and postamble, its tDQSS window (any rising
//     edge is taken, the nearest to the expected edge), a write's CRC or data mask, and DBI on a training write.
//   Phase detector: pd_tab holds the four flip-flops' bits at every delay code (bits 4c+3 .. 4c: pd0, pd90,
//     pd180, pd270 at code c), from Model.dlycal_bits at the case's strobe phase; the byte's pd follows the
//     delay code on its port at once (the flip-flops on the 600 MHz phases would, within a few ns of the line
//     settling), and ospod_byte synchronises it.
//   The first 64 valid words of each DQ after rx_valid rises are recorded in rec (DQ i, word w at
//   bits (64 i + w) * 16), for the bench's check of the mission stream, and the clk75 edge of each DQ's first
//   recorded word in first_at; the record starts again at each reset (each case), with rec_clear (the idle
//   case's words after an exit) and, for a DQ, during each framing hunt until the DQ has framed (the sequence frames
//   again after write training).
`timescale 1ps/1ps
`default_nettype none

module tb_byte #(
    parameter int DLY_BITS = 6,
    parameter int PRE = 64,
    parameter int HALF_PS = 1667      // clk300's half period (ps); twice that for the half-rate mode
) ();
    localparam int SL = PRE + 127;

    logic clk75 = 1'b0, clk300 = 1'b0, rst_n = 1'b0;
    // 3.334 ns and 13.336 ns at HALF_PS = 1667 (four clk300 periods, rising edges together), toggled in one process so that both
    // edges of a time step come before any flip-flop's update in it: a register of one clock that changes at a
    // common edge is seen by the other clock's flip-flops at their next edge, as the hardware's single-period
    // paths between them are timed (with two processes Icarus let clk300's flip-flops at a common edge see clk75's
    // new values, a period early)
    integer clk_half = 0;
    always #(HALF_PS) begin
        clk300 = ~clk300;
        if (clk_half % 4 == 0) clk75 = ~clk75;
        clk_half = clk_half + 1;
    end

    logic [127:0] tx_word = '0;
    wire  [127:0] rx_word;
    wire  [7:0]   rx_valid;
    logic [5:0]   reg_addr = '0;
    logic [15:0]  reg_wdata = '0;
    logic         reg_we = 1'b0;
    wire  [15:0]  reg_rdata;
    wire  [31:0]  tx_nib;
    wire  [3:0]   dqs_nib, dbi_nib;
    wire          dqs_drive;
    wire  [31:0]  rx_bits;
    wire  [3:0]   rx_dbi;
    logic         rck_r = 1'b0, rck_f = 1'b0;     // the read dividers' clocks (below)
    wire          rd_req, dqs_gate, div_rn, gsamp;
    wire  [2:0]   gate_ph;
    wire  [3:0]   pdcal, pucal, zq_pdcal, zq_pucal;
    wire          zq_phase, zq_swap, zq_clk, zq_en;
    logic         zq_cmp = 1'b0;
    wire  [5:0]   vref_code;
    wire  [DLY_BITS-1:0] dly_code;
    wire          dqs_en;
    wire          vref_en;
    logic         idle_req = 1'b0;
    wire  [6:0]   pu_en, pd_en;
    logic [4*(1 << DLY_BITS)-1:0] pd_tab = '0;
    wire  [3:0]   pd = pd_tab[4 * dly_code +: 4];
    wire  [1:0]   wl_ph;
    wire  [DLY_BITS-1:0] wl_dly, wl_dq_dly;
    logic         ckd = 1'b0;                     // CKD (the header and its section below)

    ospod_byte #(.DLY_BITS(DLY_BITS)) dut (
        .clk75(clk75), .clk300(clk300), .rst_n(rst_n),
        .tx_word(tx_word), .rx_word(rx_word), .rx_valid(rx_valid),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
        .idle_req(idle_req), .tx_nib(tx_nib), .dqs_nib(dqs_nib), .dbi_nib(dbi_nib), .dqs_drive(dqs_drive), .rx_bits(rx_bits), .rx_dbi(rx_dbi),
        .rck_r(rck_r), .rck_f(rck_f), .ckd(ckd),
        .pdcal(pdcal), .pucal(pucal), .zq_pdcal(zq_pdcal), .zq_pucal(zq_pucal),
        .zq_phase(zq_phase), .zq_swap(zq_swap), .zq_clk(zq_clk), .zq_en(zq_en), .zq_cmp(zq_cmp),
        .vref_code(vref_code), .dly_code(dly_code), .dqs_en(dqs_en), .vref_en(vref_en), .pu_en(pu_en), .pd_en(pd_en), .pd(pd),
        .rd_req(rd_req), .dqs_gate(dqs_gate), .gate_ph(gate_ph), .div_rn(div_rn), .gsamp(gsamp),
        .wl_ph(wl_ph), .wl_dly(wl_dly), .wl_dq_dly(wl_dq_dly));

    // ---------------- CKD, the write ser4s' clock (the header)
    logic [32*(1 << DLY_BITS)-1:0] ckd_tab = '0;
    integer ckd_div = 100, ckd_shift = 0, ckd_theta = 0, ckd_shift_at = 0, ckd_theta_s = 0, ckd_k = 0;
    // (the edge times in 64 bits: a case list's simulated time passes the 2.1 ms of a 32-bit count of ps)
    always begin : ckd_gen
        integer th;
        longint t_next, t_now;
        if (^{wl_ph, wl_dq_dly} === 1'bx) th = ckd_div + ckd_shift;       // before the reset's first edge
        else th = (wl_ph * HALF_PS + 2) / 4 + ckd_tab[32 * wl_dq_dly +: 32] + ckd_div + ckd_shift;
        if ((((th + HALF_PS) % (2 * HALF_PS)) + 2 * HALF_PS) % (2 * HALF_PS) == 0) th = th + 1;
        t_now = $time;
        t_next = (2 * longint'(ckd_k) + 1) * HALF_PS + th;
        if (t_next < t_now + HALF_PS / 2) t_next = t_now + HALF_PS / 2;
        #(t_next - t_now);
        ckd_theta = th;
        ckd_shift_at = ckd_shift;
        ckd_k = ckd_k + 1;
        ckd = 1'b1;
        #(HALF_PS);
        ckd = 1'b0;
    end
    always @(posedge ckd) if (dut.u_tx_fifo.rs_n === 1'b0 && dut.u_tx_fifo.s1 === 1'b0) ckd_theta_s = ckd_theta;

    // ---------------- ZQ comparator
    logic [1023:0] cmp_table = '0;
    integer       zq_settle_cycles = 1;
    logic [9:0]   cur_idx, last_idx = '0, settled_idx = '0;
    integer       since = 0;
    integer       cmp_clocks = 0;
    integer       cmp_clocks_off = 0;           // comparator clocks with the replica's enable low
    integer       min_since = 1000000;          // fewest cycles a code was held before a comparator clock
    always @(posedge clk75) begin
        cur_idx = {zq_swap, zq_phase, zq_pdcal, zq_pucal};
        if (cur_idx != last_idx) since = 1;     // the codes changed at the last edge: held one cycle now
        else if (since < 1000000) since = since + 1;
        last_idx = cur_idx;
        if (since >= zq_settle_cycles) settled_idx = cur_idx;
    end
    always @(posedge zq_clk) begin
        zq_cmp <= cmp_table[settled_idx];
        cmp_clocks = cmp_clocks + 1;
        if (!zq_en) cmp_clocks_off = cmp_clocks_off + 1;
        if (since < min_since) min_since = since;
    end

    // ---------------- read data, in the strobe's domain
    // The DRAM answers the byte's reads (rd_req: a burst of as many words as rd_req is high at clk75 edges) after its
    // round trip rl (ps, from the clk75 edge where rd_req rises to the start of the preamble at the receiver's output
    // DQSU: the DRAM's read latency, the board's flight and dqs_rx): the strobe low for the preamble (1 tCK = HALF_PS),
    // eight strobe cycles a word (high HALF_PS / 2, low the rest; the word's existence taken from rd_req delayed by rl,
    // at the word's start), low for the postamble (0.5 tCK after the last falling edge: the last cycle's low half),
    // then undriven. Undriven, with the receiver enabled
    // (dqs_en), its output toggles at random (a seeded generator, one toggle every 40 to 399 ps: glitches), so that a
    // gate open outside the preamble shows; disabled, the output is low. The strobe drifts by drift ps during a burst
    // (each of its first 2 |drift| strobe cycles 1 ps longer every other cycle, or shorter, drift < 0). no_strobe
    // (the bench's no_strobe case): the DRAM never drives the strobe.
    // dqs_rx: DQSR = DQSU AND a latch of GATE that is transparent only while DQSU is low; DQSU is also the ungated
    // output. GATE is the analog retimer's output: dqs_gate delayed by the retimer's latency at gate_ph, rising and
    // falling apart (417 ps steps; its transistor run's figures at the case's corner, below). The gate-training
    // sampler: a flop clocked by GATE's rising edge, D = DQSU taken with its setup, Q = gsamp (gs_stuck 0 or 1: its
    // Q stuck there, the bench's stuck-sampler case).
    // dqs_dly: DQSD = DQSR delayed by dly_ps (the delay line at its code, set by the bench from Model.dly_rise_s and
    // dly_fall_s, their mean; or dly_fixed ps, if not negative, whatever the code: the read FIFO's window test) and
    // path_extra (a slower strobe path, for that test), taken at each
    // opening of the gate (div_rn's rise) and held through the burst (a code change inside a burst moves the strobe's
    // edges by the code's step in the hardware; the bench leaves that out).
    // clkdiv2 (the read dividers, RN = div_rn): held low in reset; the fall divider (rck_f) toggles at DQSD's rising
    // edges, the rise divider (rck_r) at its falling edges, DIV_PS after the edge.
    // The des2s: the burst's strobe edge index m (m = 0 the first rising edge after the preamble; from the edge's
    // time) gives the bits: the rise slicer decides line bit E[2m] at DQSD's rising edge m and the fall slicer E[2m + 1]
    // at its falling edge m; the rise des2 takes the rise slicer's output at each edge of rck_r (Q0 on its rising,
    // Q1 on its falling edge: at DQSD falling edge m, E[2m]) and the fall des2 the fall slicer's at each edge of rck_f
    // (at DQSD rising edge m, E[2m - 1]), each output TCQ ps after its clock's edge. E[j] is line bit j - 4 lat of
    // each DQ (lat, shift: the DRAM's data offsets in its burst, bits of the line's idle level first); DQ i's burst
    // starts 16 x stagger x i line bits after DQ0's (below). With the dividers reset at every opening the fall
    // divider's first edge is DQSD's first rising edge and the rise divider's its first falling edge, so the pairs
    // are those of ospod.rtl's or_ = 0, of_ = -1 at every opening (d = 1).
    localparam int TCQ = 170;          // the des2s' clock-to-output
    localparam int DIV_PS = 200;
    logic [SL-1:0] start_bits = '1;
    logic [126:0]  per_bits = '1;
    integer shift = 0, lat = 0, drift = 0, rl = 20000, dly_ps = 1500, path_extra = 0, dly_fixed = -1, no_strobe = 0;
    integer gs_stuck = -1;
    // stagger: DQ i's burst starts 16 x stagger x i line bits after DQ0's (its preamble of ones that much longer),
    // so that at any one time the eight DQ carry different words (every burst starts from the seed on every DQ:
    // the framing finds a burst's start from it)
    integer stagger = 0;
    logic [8:0] rq0 = '1, rq1 = '1, fq0 = '1, fq1 = '1;      // DQ0..DQ7, DBI_n in bit 8

    function automatic logic dec(input integer j);      // the decision for burst bit j
        if (j < 0) return 1'b1;
        if (j < SL) return start_bits[j];
        return per_bits[(j - SL) % 127];
    endfunction
    // no_burst (set by the bench's frame_timeout case): from the framing state on (ospod_ctrl's C_FRAME, 3) the
    // DRAM sends no data, the line stays at its idle level (ones) on every DQ: a read that the DRAM never answers
    integer no_burst = 0;
    logic   burst_off = 1'b0;
    always @(posedge clk75) if (!rst_n) burst_off <= 1'b0; else if (no_burst != 0 && dut.cstate == 3'd3) burst_off <= 1'b1;
    // per_lanes: the steady stream's eight DQ bits at each place p of the PRBS7 period, DQ i's bit per_bits[(p - 16
    // stagger i) mod 127] in bit 8 p + i (written by the bench with per_bits), so that once every DQ's burst is past
    // its start a line bit of the eight DQ is one look-up
    logic [127*8-1:0] per_lanes = '1;
    // the mission data's tables (above): DL bits a lane at most; data_burst is data_on taken as the DRAM starts a burst
    localparam int DL = 1024;
    logic [9*DL-1:0] data_dec = '1;
    integer data_on = 0, data_len = 0;
    logic   data_burst = 1'b0;
    function automatic logic [8:0] lines(input integer j);     // line bit j of each lane (DQ0 in bit 0, DBI_n in 8)
        integer b;
        if (burst_off) return '1;
        if (data_burst) begin
            b = j - shift;
            for (int l = 0; l < 9; l++) lines[l] = (b < 0 || b >= data_len) ? 1'b1 : data_dec[DL * l + b];
            return lines;
        end
        if (j - shift - 16 * stagger * 7 >= SL) return {1'b1, per_lanes[8 * ((j - shift - SL) % 127) +: 8]};
        for (int i = 0; i < 8; i++) lines[i] = dec(j - shift - 16 * stagger * i);
        lines[8] = 1'b1;                                       // DBI_n undriven: the termination's high level
    endfunction

    // the DRAM's strobe
    logic   rd_dly = 1'b0;
    always @(rd_req) rd_dly <= #(rl) rd_req;
    logic   dqs_drv = 1'b0, dqs_val = 1'b0, glitch = 1'b0;
    always @(posedge dqs_drv) data_burst = (data_on != 0);    // the mission data's tables, above
    integer pre_t = 0, first_t = 0, last_rise_t = 0, post_end_t = 0;
    integer bursts = 0;                      // bursts the DRAM has sent since the reset
    integer burst_words = 0;                 // the words of the last burst it ended
    always begin : dram
        integer n;
        wait (rd_dly === 1'b1 && no_strobe == 0);
        pre_t = $time; dqs_drv = 1'b1; dqs_val = 1'b0;
        #(HALF_PS);
        first_t = $time; n = 0;
        while (rd_dly === 1'b1) begin
            repeat (8) begin
                dqs_val = 1'b1; last_rise_t = $time;
                #(HALF_PS / 2);
                dqs_val = 1'b0;
                #(HALF_PS - HALF_PS / 2 + ((n % 2 == 1 && n / 2 < (drift < 0 ? -drift : drift)) ? (drift < 0 ? -1 : 1) : 0));
                n = n + 1;
            end
        end
        dqs_drv = 1'b0; post_end_t = $time; bursts = bursts + 1;   // the last cycle's low half is the postamble
        burst_words = n / 8;
    end
    // gseed and jseed (the gate sampler's, below): each case's own, written by the bench at the case's reset
    // (Bench.set_model, from the case's name), which also toggles case_tick: the glitch process starts again, so
    // that no draw or wait of the case before carries into this one (with one seed for a whole run, a case's
    // glitches, and through the read FIFO's write pointers in write leveling its checks, depended on the cases run
    // before it in its run: on how the bench split its cases, and so on the cores)
    integer gseed = 20261221;
    logic   case_tick = 1'b0;
    always begin : undriven
        integer wait_ps;
        wait (!dqs_drv && dqs_en);
        wait_ps = 40 + (($random(gseed) & 32'h7FFFFFFF) % 360);
        #(wait_ps);
        glitch = dqs_en ? ~glitch : 1'b0;
    end
    always @(case_tick) begin
        disable undriven;
        glitch = 1'b0;
    end
    // the byte's own write strobe as the receiver sees it on the shared pin while the byte drives it and the DRAM
    // does not (write leveling, ospod_wrlvl's run: its strobe pulses at 600 MHz), with the receiver enabled; it
    // toggles at each clk300 edge and HALF_PS / 2 after it, so its phase against the clocks is the same in every case
    // (a free-running HALF_PS / 2 timer, 833 ps against clk300's 1667, drifted 1 ps a clk300 half period and put
    // each case's strobe at a phase set by the case's start time)
    logic own_dqs = 1'b0;
    always @(clk300) begin
        own_dqs = (dut.dqs_drive && dqs_en) ? ~own_dqs : 1'b0;
        #(HALF_PS / 2);
        own_dqs = (dut.dqs_drive && dqs_en) ? ~own_dqs : 1'b0;
    end
    wire dqsu = dqs_drv ? dqs_val : (dut.dqs_drive && dqs_en) ? own_dqs : (dqs_en && glitch);

    // dqs_rx's gate: the retimed GATE, its latch, DQSR; the gate-training sampler. The retimer (circuits/gate_retimer.sp,
    // its transistor run at the case's corner, written by the bench from ospod.rtl.gate_retimer): GATE's edge comes
    // (10 + gate_ph) x 2 HALF_PS / 8 after the clk300 edge that launched dqs_gate's (S1 on the next clk300 edge, F0
    // on CK180 a quarter period later, gate_ph quarter phases of 600 MHz; rounded to the ps) and the cells' part
    // at that phase, gt_rise_tab[16 gate_ph +: 16] on a rising edge, gt_fall_tab's on a falling one (ps). The
    // sampler reads DQSU as it was gs_setup ps before GATE's rising edge (its setup: it reads 1 where DQSU rose at
    // least that long before). gt_set: 1, the bench wrote the figures; 2, the case's model has no strobe (the ZQ part
    // alone: no read is checked), GATE stays low; 0, nothing written: dqs_gate's rise stops the bench.
    logic [8*16-1:0] gt_rise_tab = '0, gt_fall_tab = '0;
    integer gs_setup = 0, gt_set = 0;
    logic gate_rt = 1'b0, gate_l = 1'b0, gs_ff = 1'b0, dqsu_s = 1'b0;
    always @(dqs_gate) begin
        if (gt_set == 0 && dqs_gate === 1'b1) $fatal(1, "tb_byte: dqs_gate rose before the bench wrote the retimer's figures");
        if (gt_set == 1)
            gate_rt <= #(((10 + gate_ph) * 2 * HALF_PS + 4) / 8
                         + (dqs_gate ? gt_rise_tab[16 * gate_ph +: 16] : gt_fall_tab[16 * gate_ph +: 16])) dqs_gate;
    end
    always @(dqsu or gate_rt) if (!dqsu) gate_l = gate_rt;
    wire dqsr = dqsu && gate_l;
    always @(dqsu) dqsu_s <= #(gs_setup) dqsu;        // DQSU as the sampler sees it at its clock's edge
    // gs_spread (the case gate_mixed): the sampler takes DQSU at a random instant 0..gs_spread ps after GATE's edge
    // (its aperture and the strobe's jitter), seeded
    integer gs_spread = 0, jseed = 7;                // jseed: each case's own (gseed's comment above)
    always @(posedge gate_rt) begin : sampler
        integer u;
        u = (gs_spread > 0) ? (($random(jseed) & 32'h7FFFFFFF) % (gs_spread + 1)) : 0;
        if (u > 0) #(u);
        gs_ff <= dqsu_s;
    end
    integer mixed_seen = 0;                  // gate training took a mixed position at the edge (ospod_gate's rule)
    always @(posedge dut.u_gate.mixed_used) mixed_seen = mixed_seen + 1;
    assign gsamp = (gs_stuck < 0) ? gs_ff : gs_stuck[0];

    // dqs_dly and the read dividers
    integer dly_use = 1500;
    // the dividers' power-up state: the fall divider high, not the reset state, so that dividers never reset would
    // start in the other phase (tests/faults/gate_no_divider_reset.patch); div_rn's reset clears it at once
    logic   dqsd = 1'b0, qf_i = 1'b1, qr_i = 1'b0;
    always @(posedge div_rn) dly_use = (dly_fixed >= 0 ? dly_fixed : dly_ps) + path_extra;
    always @(dqsr) dqsd <= #(dly_use) dqsr;
    function automatic integer edge_m(input integer fall);  // the burst's strobe edge index of this DQSD edge
        integer t;
        t = $time - dly_use - first_t - (fall != 0 ? HALF_PS / 2 : 0);
        return (t >= 0 ? t + HALF_PS / 2 : t - HALF_PS / 2) / HALF_PS;
    endfunction
    always @(posedge dqsd or negedge div_rn) begin
        if (!div_rn) qf_i <= 1'b0;
        else begin
            qf_i <= ~qf_i;
            if (!qf_i) fq0 <= #(DIV_PS + TCQ) lines(2 * edge_m(0) - 1 - 4 * lat);
            else       fq1 <= #(DIV_PS + TCQ) lines(2 * edge_m(0) - 1 - 4 * lat);
        end
    end
    always @(negedge dqsd or negedge div_rn) begin
        if (!div_rn) qr_i <= 1'b0;
        else begin
            qr_i <= ~qr_i;
            if (!qr_i) rq0 <= #(DIV_PS + TCQ) lines(2 * edge_m(1) - 4 * lat);
            else       rq1 <= #(DIV_PS + TCQ) lines(2 * edge_m(1) - 4 * lat);
        end
    end
    always @(qf_i) rck_f <= #(DIV_PS) qf_i;
    always @(qr_i) rck_r <= #(DIV_PS) qr_i;

    // ---------------- the gate's placement against the DRAM's strobe, measured (armed by the bench with gm_arm):
    // at each burst's first rising edge, the last opening of GATE against the preamble's start (gm_pre) and the
    // edge (gm_edge); at each burst's postamble end, GATE's last close against the burst's last rising edge
    // (gm_last) and the postamble's end (gm_post; -1000000 if GATE is still open); the least of each over the armed
    // bursts, their count (gm_n), the edges of DQSR while the DRAM does not drive the strobe (gm_glitches: a glitch
    // through the gate), and D, from the clk300 edge where dqs_gate rises to the first edge of each divider
    // (gm_d_min over both dividers' first edges, gm_d_max)
    integer gm_arm = 0, gm_n = 0, gm_closes = 0, gm_glitches = 0;
    // counted only once gate training has ended well (its sweep's reads put the gate everywhere)
    wire    gm_on = (gm_arm != 0) && dut.gt_done && !dut.gt_fail && !dut.u_gate.busy;
    integer gm_pre = 1000000, gm_edge = 1000000, gm_last = 1000000, gm_post = 1000000;
    integer gm_d_min = 1000000, gm_d_max = -1000000;
    integer open_t = -1000000, close_t = -1000000, gate_t = 0, d_f = 0, d_r = 0;
    always @(posedge gate_rt) open_t = $time;
    always @(negedge gate_rt) close_t = $time;
    always @(posedge dqs_gate) begin gate_t = $time; d_f = 0; d_r = 0; end
    always @(posedge dqs_drv) begin : gm_open
        #(HALF_PS);
        if (gm_on) begin
            gm_n = gm_n + 1;
            if (open_t - pre_t < gm_pre) gm_pre = open_t - pre_t;
            if (first_t - open_t < gm_edge) gm_edge = first_t - open_t;
        end
    end
    always @(negedge dqs_drv) begin
        if (gm_on) begin
            gm_closes = gm_closes + 1;
            if (gate_rt) gm_post = -1000000;
            else begin
                if (post_end_t - close_t < gm_post) gm_post = post_end_t - close_t;
                if (close_t - last_rise_t < gm_last) gm_last = close_t - last_rise_t;
            end
        end
    end
    always @(dqsr) if (gm_on && !dqs_drv && !dut.dqs_drive) gm_glitches = gm_glitches + 1;
    always @(posedge rck_f) if (d_f == 0) begin
        d_f = $time - gate_t;
        if (gm_on && d_f < gm_d_min) gm_d_min = d_f;
        if (gm_on && d_f > gm_d_max) gm_d_max = d_f;
    end
    always @(posedge rck_r) if (d_r == 0) begin
        d_r = $time - gate_t;
        if (gm_on && d_r < gm_d_min) gm_d_min = d_r;
        if (gm_on && d_r > gm_d_max) gm_d_max = d_r;
    end
    // (rx_bits and rx_dbi: the des2 outputs, or in write leveling the DRAM's feedback: the section at the end)

    // ---------------- record of the first valid words
    logic [64*16*8-1:0] rec = '0;
    integer rec_n [8];
    initial for (int i = 0; i < 8; i++) rec_n[i] = 0;
    integer rec_arm = 0;                      // set by the bench: record from the next rising rx_valid
    integer rec_clear = 0;                    // set by the bench for a cycle: record again from the next word
    // a DQ's record starts again while a framing hunt looks for its burst (the sequence frames twice, before and
    // after write training: the record holds the words from the second framing's burst, which mission continues)
    always @(posedge clk75) begin
        for (int i = 0; i < 8; i++) begin
            if (rec_clear != 0 || !rst_n || (dut.frame_hunt && !dut.framed[i])) rec_n[i] = 0;      // each case (a reset) records its own words
            else if (rec_arm != 0 && rx_valid[i] && rec_n[i] < 64) begin
                rec[(64 * i + rec_n[i]) * 16 +: 16] <= rx_word[16 * i +: 16];
                rec_n[i] = rec_n[i] + 1;
            end
        end
    end
    integer clocks75 = 0;                     // clk75 edges since the reset
    integer first_at [8];                     // the clk75 edge of each DQ's first recorded word (-1: none yet)
    initial for (int i = 0; i < 8; i++) first_at[i] = -1;
    always @(posedge clk75) begin
        clocks75 = rst_n ? clocks75 + 1 : 0;
        for (int i = 0; i < 8; i++) begin
            if (rec_clear != 0 || !rst_n || (dut.frame_hunt && !dut.framed[i])) first_at[i] = -1;
            else if (rec_arm != 0 && rx_valid[i] && first_at[i] < 0) first_at[i] = clocks75;
        end
    end
    integer rec_count = 0;                    // words recorded over all DQ
    always @(posedge clk75) rec_count = rec_n[0] + rec_n[1] + rec_n[2] + rec_n[3] + rec_n[4] + rec_n[5] + rec_n[6] + rec_n[7];

    // ---------------- the driver's codes against the leg enables: after each clk75 edge, a change of pdcal or
    // pucal since the last edge counts in code_changes, and in code_bad if any leg enable (pu_en, pd_en) or the
    // strobe driver was on in the cycle before the change or is on in the cycle after it (the bench zeroes both
    // for each case and checks code_bad at its end)
    logic [7:0] code_prev = '0;
    logic       en_prev = 1'b0;
    integer     code_changes = 0, code_bad = 0;
    always @(posedge clk75) begin
        logic en_now;
        #100;
        en_now = (|pu_en) || (|pd_en) || dqs_drive;
        if ({pdcal, pucal} !== code_prev) begin
            code_changes = code_changes + 1;
            if (en_prev || en_now) code_bad = code_bad + 1;
        end
        code_prev = {pdcal, pucal};
        en_prev = en_now;
    end

    // ---------------- periodic calibrations ended (ospod_ctrl leaving PZQ), counted for the bench
    integer pzq_ends = 0;
    logic   pzq_was = 1'b0;
    always @(posedge clk75) begin
        #100;
        if (pzq_was && dut.cstate != 3'd6) pzq_ends = pzq_ends + 1;
        pzq_was = (dut.cstate == 3'd6);
    end

    // ---------------- the DRAM in write leveling (its feedback on DQ)
    // While the logic's write leveling runs (ospod_wrlvl's busy: the DRAM is in write-leveling mode, standing for
    // the mode-register commands a controller's command path would send; the byte has none), the DRAM samples its
    // own clock CK at each rising edge of the write strobe as it arrives, and drives the sample on every DQ as a
    // static level: wl_q on every des2 bit of every DQ, which the logic reads through its read path (the gate open,
    // the read FIFO, the vote of the eight DQ). The bench (tests/logic/test_byte.py, Bench.dram_wl) computes the
    // sample at each clk75 edge from the ports (the strobe's pattern dqs_nib: the slip's parity, wl_ph, wl_dly,
    // dqs_drive), the case's fly-by skew and the model's delay table (ospod.rtl.wl_phase_ps), a new draw near the
    // edge each time, and writes it here; with the strobe stopped the level holds.
    logic wl_q = 1'b0;
    wire  wl_mode = dut.wl_busy;
    for (genvar i = 0; i < 8; i++) begin : g_rx
        assign rx_bits[4 * i +: 4] = wl_mode ? {4{wl_q}} : {fq1[i], fq0[i], rq1[i], rq0[i]};
    end
    assign rx_dbi = {fq1[8], fq0[8], rq1[8], rq0[8]};      // the DBI_n pin carries no write-leveling feedback

endmodule

`default_nettype wire
