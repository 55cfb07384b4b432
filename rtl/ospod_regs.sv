// ospod_regs: the register block of the byte: codes readable and overridable, status and failure flags,
// the delay-line calibration's half a UI in codes (H) and its flags, the ZQ calibration's orders' codes and
// its status, time-out limits, ZQ settle cycles, training bits per point, leg enables, the idle request with
// its exit delay, and the periodic ZQ interval. The map is the register page (docs/registers.md).
//
// Function
//   A simple bus on clk75: a write takes wdata into the register at addr on a clock edge with we = 1;
//   rdata is the register that addr named at the last clock edge (one clock of read latency: set addr, read
//   rdata after the next edge). Read-only and reserved addresses ignore writes;
//   reserved addresses read 0. CTRL's START and ZQ_SHORT bits are write-one pulses (one cycle, read 0);
//   ZQ_SHORT is taken in any state (ospod_zq_cal refuses it without a successful long calibration).
//   Overrides: each code that goes to the analog (PDCAL, PUCAL, VREF, DLY) is the value found by the
//   logic, or, with its override enable set, the override value; the found value stays readable.
//   The driver's codes (pd_out, pu_out) are registers: a new pair (a calibration's, or OVR_ZQ's) is wanted at
//   once but applied only in a cycle with quiet = 1 (ospod_byte: every leg enable and the strobe driver off),
//   both codes at one edge; code_hold is high in the cycle after that edge, and ospod_byte holds every leg
//   enable off in it, so that every enable is off in the cycle before and the cycle after a code change and
//   the pre-driver (which gates every leg gate with its enable) keeps every leg gate off across it, whatever
//   order the four code lines switch in. ZQ_STATUS.PENDING is high while the wanted pair
//   differs from the applied one.
//   Write leveling (WL, WL_STATUS, WL_FOUND; CTRL's WRLVL bit, a write-one pulse): the setting in force (wl_slip,
//   wl_ph, wl_dly) is a register too, the trial points of a run, or outside one the override (WL with its enable)
//   or the setting found, applied in a cycle with no write burst and no write strobe (wl_quiet), wl_hold high
//   in the cycle after; WL reads the setting in force and the override's enable, WL_FOUND the one found.
//   Write training (WT_STATUS, WT_FOUND, WT_LAT: ospod_wrtrain, read-only here): the setting "found" above is then
//   write training's (its trial points while it runs, else the trained one), which ospod_wrtrain passes on.
//
// Ports
//   clk, rst_n              clk75 and the asynchronous active-low reset
//   addr[5:0], wdata[15:0], we, rdata[15:0]   the bus
//   start, zq_short         one-cycle command pulses (CTRL bits 0 and 2)
//   auto_start, tx_prbs, wr_mode, rd_en       CTRL bits 1, 3, 4, 5
//   wr_dbi                                    CTRL bit 6: write data-bus inversion (ospod_byte)
//   rd_dbi                                    CTRL bit 7: read data-bus inversion (ospod_byte, in mission)
//   wr_legs[6:0], odt_legs[6:0]               leg enables (LEGS)
//   idle_req, exit_wait[5:0]                  the IDLE register: REQ (level), EXIT_WAIT (cycles)
//   zq_interval[15:0]                         ZQ_INTERVAL: the periodic calibration's interval, x 1024 cycles
//   zq_tmo, zq_settle, train_tmo, train_bits, vref_init, dly_init, train_settle   limits and settings
//   pd_found .. dly_found   codes found by ZQ and training; pd_out .. dly_out the codes to the analog
//   status[15:0], win_dly_lo/hi, win_vref_lo/hi, d1, dlycal[15:0], dlycal_h2, align, frame_off, lock, framed,
//                           errs: read-only (dlycal: the delay-line calibration's H and flags, register
//                           DLYCAL; dlycal_h2: its H2 = (H4 + 1) / 2 rounded down, register DLYCAL_H2)
//   zq_chop[15:0]           the ZQ calibration's orders' codes (ZQ_CHOP: PD swap 0, PD swap 1, PU swap 0,
//                           PU swap 1, four bits each from bit 0)
//   zq_stat[6:0]            ospod_zq_cal's long_ok, was_short, refused, flat, at_end, busy, apart (ZQ_STATUS 7:1)
//   quiet                   no leg enable and no strobe driver on in this cycle (ospod_byte)
//   code_hold               high in the cycle after the driver's codes changed (ospod_byte holds the enables off)
//   wl_hold                 high in the cycle after the write-leveling setting changed (ospod_byte holds the write
//                           enables off: the write legs and the strobe's driver; the read termination stays)
//   wrlvl                   CTRL bit 8 WRLVL: a one-cycle pulse, a write-leveling run (ospod_ctrl, in mission)
//   wl_setting, wl_found    the setting ({slip[3:0], ph[1:0], fine[DLY_BITS-1:0]}: ospod_wrtrain's, the trial one
//                           while a leveling or training run is on, else the trained one) and leveling's found
//                           one; wl_busy a leveling or training run; wl_status[15:0] the WL_STATUS register
//   wt_status[15:0], wt_found, wt_lat[15:0]   the WT_STATUS, WT_FOUND and WT_LAT registers (ospod_wrtrain)
//   wl_quiet                no write burst and no write strobe in this cycle (ospod_byte)
//   wl_slip, wl_ph, wl_dly  the write-leveling setting in force (a register: the wanted one, ospod_wrlvl's or the
//                           WL register's override outside a run, applied only in a wl_quiet cycle); wl_dly is the
//                           strobe line's code (below)
//   wc_off[6:0]             write centring's offset of the DQ line from the strobe line's code (ospod_wrtrain: the
//                           trial one while the centring sweeps, else the trained one); two's complement
//   wc_status[15:0], wc_win[15:0]   the WC_STATUS and WC_WIN registers (ospod_wrtrain)
//   wl_dq_dly               the DQ line's code (the write DQ ser4s' dqs_dly), a register applied with the setting:
//                           with s = fine + offset (the offset in force: WC's override outside a run, else wc_off),
//                           wl_dq_dly = s clipped to 0 .. 2^DLY_BITS - 1 and wl_dly = fine raised by what s lies
//                           below 0 and lowered by what it lies above the top code (clipped), so that the two
//                           lines differ by the offset in codes wherever one line alone cannot (ospod_wrtrain's
//                           header)
//
// Clock and reset: clk75; every flop has the asynchronous active-low reset; reset values are the
//   register page's defaults.
// Design choices: the override multiplexers sit here, next to their enables, so that every code that
//   reaches an analog port has passed one; the driver's codes are applied here too, as registers, so that they
//   change only at a clock edge chosen for a quiet bus; the read data is registered (one clock of latency), so
//   that the bus's input and output budgets each meet a register: combinational, the path from addr to rdata
//   had 20 % of the clock between the two budgets and missed by 0.62 ns at the kit's slow library (the flow).
`default_nettype none

module ospod_regs #(
    parameter int NDQ      = 8,
    parameter int DLY_BITS = 6
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [5:0]           addr,
    input  logic [15:0]          wdata,
    input  logic                 we,
    output logic [15:0]          rdata,
    output logic                 start,
    output logic                 zq_short,
    output logic                 auto_start,
    output logic                 tx_prbs,
    output logic                 wr_dbi,
    output logic                 rd_dbi,
    output logic                 wr_mode,
    output logic                 rd_en,
    output logic [6:0]           wr_legs,
    output logic [6:0]           odt_legs,
    output logic                 idle_req,
    output logic [5:0]           exit_wait,
    output logic [15:0]          zq_interval,
    output logic [15:0]          zq_tmo,
    output logic [7:0]           zq_settle,
    output logic [15:0]          train_tmo,
    output logic [15:0]          train_bits,
    output logic [5:0]           vref_init,
    output logic [DLY_BITS-1:0]  dly_init,
    output logic [7:0]           train_settle,
    input  logic [3:0]           pd_found,
    input  logic [3:0]           pu_found,
    input  logic [5:0]           vref_found,
    input  logic [DLY_BITS-1:0]  dly_found,
    output logic [3:0]           pd_out,       // registers: applied on a quiet bus
    output logic [3:0]           pu_out,
    output logic [5:0]           vref_out,
    output logic [DLY_BITS-1:0]  dly_out,
    input  logic [15:0]          status,
    input  logic [DLY_BITS-1:0]  win_dly_lo,
    input  logic [DLY_BITS-1:0]  win_dly_hi,
    input  logic [5:0]           win_vref_lo,
    input  logic [5:0]           win_vref_hi,
    input  logic [DLY_BITS-1:0]  d1,
    input  logic [15:0]          dlycal,
    input  logic [7:0]           dlycal_h2,
    input  logic [4*NDQ-1:0]     align,
    input  logic [4*NDQ-1:0]     frame_off,
    input  logic [NDQ-1:0]       lock,
    input  logic [NDQ-1:0]       framed,
    input  logic [16*NDQ-1:0]    errs,
    input  logic [15:0]          zq_chop,
    input  logic [6:0]           zq_stat,
    input  logic                 quiet,
    output logic                 code_hold,
    output logic                 wl_hold,
    output logic                 wrlvl,
    input  logic [5+DLY_BITS:0]  wl_setting,
    input  logic [5+DLY_BITS:0]  wl_found,
    input  logic                 wl_busy,
    input  logic [15:0]          wl_status,
    input  logic                 wl_quiet,
    output logic [3:0]           wl_slip,
    output logic [1:0]           wl_ph,
    output logic [DLY_BITS-1:0]  wl_dly,
    input  logic [15:0]          wt_status,
    input  logic [5+DLY_BITS:0]  wt_found,
    input  logic [15:0]          wt_lat,
    input  logic [6:0]           wc_off,
    input  logic [15:0]          wc_status,
    input  logic [15:0]          wc_win,
    output logic [DLY_BITS-1:0]  wl_dq_dly
);

    localparam logic [15:0] ID = 16'h0D05;

    // addresses (docs/registers.md)
    localparam logic [5:0] A_ID = 6'h00, A_CTRL = 6'h01, A_STATUS = 6'h02, A_ZQ_CODES = 6'h03,
        A_TRAIN_CODES = 6'h04, A_IN_FORCE = 6'h05, A_WIN_DLY = 6'h06, A_WIN_VREF = 6'h07, A_D1 = 6'h08,
        A_OVR_ZQ = 6'h09, A_OVR_VREF = 6'h0A, A_OVR_DLY = 6'h0B, A_LEGS = 6'h0C, A_ZQ_TMO = 6'h0D,
        A_ZQ_SETTLE = 6'h0E, A_TRAIN_TMO = 6'h0F, A_TRAIN_BITS = 6'h10, A_VREF_INIT = 6'h11,
        A_DLY_INIT = 6'h12, A_TRAIN_SETTLE = 6'h13, A_ALIGN_LO = 6'h14, A_ALIGN_HI = 6'h15,
        A_FRAME_LO = 6'h16, A_FRAME_HI = 6'h17, A_LOCK = 6'h18, A_DLYCAL = 6'h19, A_DLYCAL_H2 = 6'h1A,
        A_ZQ_STATUS = 6'h1B, A_ZQ_CHOP = 6'h1C, A_ERR0 = 6'h20, A_IDLE = 6'h28, A_ZQ_INTERVAL = 6'h29,
        A_WL = 6'h2E, A_WL_STATUS = 6'h2F, A_WL_FOUND = 6'h30, A_WT_STATUS = 6'h31, A_WT_FOUND = 6'h32,
        A_WT_LAT = 6'h33, A_WC = 6'h34, A_WC_STATUS = 6'h35, A_WC_WIN = 6'h36, A_WC_CODES = 6'h37;

    // reset values: an exit waits 16 cycles (213 ns) for the Vref DAC, about twice its slowest settling to the
    // eye's margin over the corners (the vref_dac bench through the model); the periodic calibration every
    // 256 x 1024 cycles (3.5 ms)
    localparam logic [5:0]  EXIT_WAIT_RESET = 6'd16;
    localparam logic [15:0] ZQ_INTERVAL_RESET = 16'd256;

    logic [3:0]          ovr_pd_v, ovr_pu_v;
    logic                ovr_pd_en, ovr_pu_en, ovr_vref_en, ovr_dly_en;
    logic [5:0]          ovr_vref_v;
    logic [DLY_BITS-1:0] ovr_dly_v;
    logic [5+DLY_BITS:0] ovr_wl_v;
    logic                ovr_wl_en;
    logic [6:0]          ovr_wc_v;
    logic                ovr_wc_en;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start <= 1'b0; zq_short <= 1'b0; wrlvl <= 1'b0; ovr_wl_v <= '0; ovr_wl_en <= 1'b0;
            ovr_wc_v <= '0; ovr_wc_en <= 1'b0;
            auto_start <= 1'b1; tx_prbs <= 1'b0; wr_mode <= 1'b0; rd_en <= 1'b1; wr_dbi <= 1'b0; rd_dbi <= 1'b0;
            wr_legs <= 7'h3F; odt_legs <= 7'h0F;
            idle_req <= 1'b0; exit_wait <= EXIT_WAIT_RESET; zq_interval <= ZQ_INTERVAL_RESET;
            zq_tmo <= 16'd4096; zq_settle <= 8'd16; train_tmo <= 16'd1024; train_bits <= 16'd512;
            vref_init <= 6'd33; dly_init <= DLY_BITS'(1 << (DLY_BITS - 1)); train_settle <= 8'd16;
            ovr_pd_v <= 4'd7; ovr_pu_v <= 4'd7; ovr_pd_en <= 1'b0; ovr_pu_en <= 1'b0;
            ovr_vref_v <= 6'd33; ovr_vref_en <= 1'b0; ovr_dly_v <= '0; ovr_dly_en <= 1'b0;
        end else begin
            start <= 1'b0;
            zq_short <= 1'b0;
            wrlvl <= 1'b0;
            if (we) begin
                case (addr)
                    A_CTRL: begin
                        start <= wdata[0]; auto_start <= wdata[1]; zq_short <= wdata[2];
                        tx_prbs <= wdata[3]; wr_mode <= wdata[4]; rd_en <= wdata[5]; wr_dbi <= wdata[6];
                        rd_dbi <= wdata[7];
                        wrlvl <= wdata[8];
                    end
                    A_OVR_ZQ: begin
                        ovr_pd_v <= wdata[3:0]; ovr_pd_en <= wdata[4];
                        ovr_pu_v <= wdata[11:8]; ovr_pu_en <= wdata[12];
                    end
                    A_OVR_VREF:     begin ovr_vref_v <= wdata[5:0]; ovr_vref_en <= wdata[15]; end
                    A_OVR_DLY:      begin ovr_dly_v <= wdata[DLY_BITS-1:0]; ovr_dly_en <= wdata[15]; end
                    A_LEGS:         begin wr_legs <= wdata[6:0]; odt_legs <= wdata[14:8]; end
                    A_ZQ_TMO:       zq_tmo <= wdata;
                    A_ZQ_SETTLE:    zq_settle <= wdata[7:0];
                    A_TRAIN_TMO:    train_tmo <= wdata;
                    A_TRAIN_BITS:   train_bits <= wdata;
                    A_VREF_INIT:    vref_init <= wdata[5:0];
                    A_DLY_INIT:     dly_init <= wdata[DLY_BITS-1:0];
                    A_TRAIN_SETTLE: train_settle <= wdata[7:0];
                    A_IDLE:         begin idle_req <= wdata[0]; exit_wait <= wdata[13:8]; end
                    A_ZQ_INTERVAL:  zq_interval <= wdata;
                    A_WL:           begin ovr_wl_v <= {wdata[13:8], wdata[DLY_BITS-1:0]}; ovr_wl_en <= wdata[15]; end
                    A_WC:           begin ovr_wc_v <= wdata[6:0]; ovr_wc_en <= wdata[15]; end
                    default: ;
                endcase
            end
        end
    end

    // the driver's codes: the wanted pair (found, or the override) is applied only on a quiet bus (every leg
    // enable and the strobe driver off in this cycle: quiet, from ospod_byte), and code_hold keeps every enable
    // off in the cycle after the change, so that the legs' gates are held off across it by the pre-driver
    wire  [3:0] want_pd = ovr_pd_en ? ovr_pd_v : pd_found;
    wire  [3:0] want_pu = ovr_pu_en ? ovr_pu_v : pu_found;
    wire        code_pending = (want_pd != pd_out) || (want_pu != pu_out);
    // the write-leveling setting: ospod_wrlvl's while it runs (its trial points), else the override when enabled,
    // else the one found; applied only in a cycle with no write burst and no write strobe (wl_quiet), with the write
    // enables held off in the cycle after (wl_hold), so that the clock select and the write delay line move with the
    // write path quiet (a read's termination is not touched: the read path does not use the write clock)
    // with it the DQ line's offset from the strobe line (write centring's, or WC's override outside a run) and the
    // two lines' codes made from the pair (the header: they differ by the offset wherever one line alone cannot)
    wire  [5+DLY_BITS:0] want_wl = (ovr_wl_en && !wl_busy) ? ovr_wl_v : wl_setting;
    wire  [6:0]          want_wc = (ovr_wc_en && !wl_busy) ? ovr_wc_v : wc_off;
    localparam int       SW = DLY_BITS + 3;                       // fine + offset and the codes' arithmetic, signed
    localparam logic [SW-1:0] TOP = SW'((1 << DLY_BITS) - 1);
    wire  [SW-1:0]       fine_w = SW'(want_wl[DLY_BITS-1:0]);
    wire  [SW-1:0]       sum_w  = fine_w + {{(SW-7){want_wc[6]}}, want_wc};
    wire                 below  = sum_w[SW-1];                     // s < 0
    wire                 above  = !below && (sum_w > TOP);         // s > the top code
    wire  [DLY_BITS-1:0] dq_w   = below ? '0 : above ? TOP[DLY_BITS-1:0] : sum_w[DLY_BITS-1:0];
    wire  [SW-1:0]       dqs_s  = below ? fine_w - sum_w : above ? fine_w - (sum_w - TOP) : fine_w;   // never negative
    wire  [DLY_BITS-1:0] dqs_w  = (dqs_s > TOP) ? TOP[DLY_BITS-1:0] : dqs_s[DLY_BITS-1:0];
    logic [5+DLY_BITS:0] wl_out;
    logic [6:0]          wc_out;
    wire                 wl_apply = ((want_wl != wl_out) || (want_wc != wc_out)) && wl_quiet;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_out <= 4'd7; pu_out <= 4'd7; code_hold <= 1'b0; wl_out <= '0; wl_hold <= 1'b0;
            wc_out <= '0; wl_dly <= '0; wl_dq_dly <= '0;
        end else begin
            code_hold <= code_pending && quiet;
            wl_hold <= wl_apply;
            if (code_pending && quiet) begin
                pd_out <= want_pd;
                pu_out <= want_pu;
            end
            if (wl_apply) begin
                wl_out <= want_wl;
                wc_out <= want_wc;
                wl_dly <= dqs_w;
                wl_dq_dly <= dq_w;
            end
        end
    end
    assign {wl_slip, wl_ph} = wl_out[5+DLY_BITS:DLY_BITS];
    assign vref_out = ovr_vref_en ? ovr_vref_v : vref_found;
    assign dly_out  = ovr_dly_en  ? ovr_dly_v  : dly_found;

    // the read: the register at addr, taken into rdata at each clock edge (one clock of read latency), so that
    // the bus's input (addr) and output (rdata) budgets each meet a register, not each other through the mux
    logic [15:0] rd_mux;
    always_comb begin
        rd_mux = 16'h0000;
        case (addr)
            A_ID:           rd_mux = ID;
            A_CTRL:         rd_mux = {8'd0, rd_dbi, wr_dbi, rd_en, wr_mode, tx_prbs, 1'b0, auto_start, 1'b0};   // 8 WRLVL reads 0
            A_STATUS:       rd_mux = status;
            A_ZQ_CODES:     rd_mux = {pu_out, pd_out, pu_found, pd_found};
            A_TRAIN_CODES:  rd_mux = {8'(dly_found), 2'd0, vref_found};
            A_IN_FORCE:     rd_mux = {8'(dly_out), 2'd0, vref_out};
            A_WIN_DLY:      rd_mux = {8'(win_dly_hi), 8'(win_dly_lo)};
            A_WIN_VREF:     rd_mux = {2'd0, win_vref_hi, 2'd0, win_vref_lo};
            A_D1:           rd_mux = 16'(d1);
            A_OVR_ZQ:       rd_mux = {3'd0, ovr_pu_en, ovr_pu_v, 3'd0, ovr_pd_en, ovr_pd_v};
            A_OVR_VREF:     rd_mux = {ovr_vref_en, 9'd0, ovr_vref_v};
            A_OVR_DLY:      rd_mux = {ovr_dly_en, 7'd0, 8'(ovr_dly_v)};
            A_LEGS:         rd_mux = {1'b0, odt_legs, 1'b0, wr_legs};
            A_ZQ_TMO:       rd_mux = zq_tmo;
            A_ZQ_SETTLE:    rd_mux = {8'd0, zq_settle};
            A_TRAIN_TMO:    rd_mux = train_tmo;
            A_TRAIN_BITS:   rd_mux = train_bits;
            A_VREF_INIT:    rd_mux = {10'd0, vref_init};
            A_DLY_INIT:     rd_mux = 16'(dly_init);
            A_TRAIN_SETTLE: rd_mux = {8'd0, train_settle};
            A_ALIGN_LO:     rd_mux = align[15:0];
            A_ALIGN_HI:     rd_mux = align[31:16];
            A_FRAME_LO:     rd_mux = frame_off[15:0];
            A_FRAME_HI:     rd_mux = frame_off[31:16];
            A_LOCK:         rd_mux = {framed, lock};
            A_DLYCAL:       rd_mux = dlycal;
            A_DLYCAL_H2:    rd_mux = {8'd0, dlycal_h2};
            A_ZQ_STATUS:    rd_mux = {8'd0, zq_stat, code_pending};
            A_ZQ_CHOP:      rd_mux = zq_chop;
            A_IDLE:         rd_mux = {2'd0, exit_wait, 7'd0, idle_req};
            A_ZQ_INTERVAL:  rd_mux = zq_interval;
            A_WL:           rd_mux = {ovr_wl_en, 1'd0, wl_out[5+DLY_BITS:DLY_BITS], 8'(wl_out[DLY_BITS-1:0])};
            A_WL_STATUS:    rd_mux = wl_status;
            A_WL_FOUND:     rd_mux = {2'd0, wl_found[5+DLY_BITS:DLY_BITS], 8'(wl_found[DLY_BITS-1:0])};
            A_WT_STATUS:    rd_mux = wt_status;
            A_WT_FOUND:     rd_mux = {2'd0, wt_found[5+DLY_BITS:DLY_BITS], 8'(wt_found[DLY_BITS-1:0])};
            A_WT_LAT:       rd_mux = wt_lat;
            A_WC:           rd_mux = {ovr_wc_en, 8'd0, wc_out};
            A_WC_STATUS:    rd_mux = wc_status;
            A_WC_WIN:       rd_mux = wc_win;
            A_WC_CODES:     rd_mux = {8'(wl_dly), 8'(wl_dq_dly)};
            default: begin
                if (addr[5:3] == A_ERR0[5:3]) rd_mux = errs[16*addr[2:0] +: 16];   // ERR0 .. ERR7: 0x20 .. 0x27
            end
        endcase
    end


    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rdata <= 16'h0000;
        else        rdata <= rd_mux;
    end

endmodule

`default_nettype wire
