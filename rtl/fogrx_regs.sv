// fogrx_regs: control and status registers (refclk). A small synchronous port: reg_we writes reg_wdata to
// reg_addr on the refclk edge; reg_rdata shows reg_addr's register one edge later.
//
//  addr  name       access  bits
//  0x0   CTRL       rw      [0] ovr_band [1] ovr_boost [2] ovr_icode [3] hold (integral path frozen)
//                           [4] skip_prbs (lock without the PRBS check) [5] lpbk (checker on its own generator)
//                           [7] restart (write 1: train again; reads 0)
//  0x1   BAND_OVR   rw      [3:0]
//  0x2   BOOST_OVR  rw      [2:0]
//  0x3   ICODE_OVR  rw      [7:0]
//  0x4   STATUS     ro      [3:0] sequencer state [4] lock [5] PRBS in sync [7:6] restarts used
//  0x5   CODES      ro      [3:0] band (the lane's: fogrx_cdr's after a tracking hop, in Gray through two flops)
//                           [6:4] boost [7] the band is the tracking's
//  0x6   ICODE      ro      the CDR's icode (Gray through two flops of a copy that moves a code a word at most:
//                           exact while tracking; after a hop or a preset it walks to the new value, < 1 us)
//  0x7   TRIM       ro      [4:0] the comparison's trim
//  0x8   FLAGS_LO   ro      flags[7:0]  (fogrx_seq: band_fail, boost_unmet, verify_fail, prbs_fail, lock_lost,
//  0x9   FLAGS_HI   ro      flags[15:8]  restart_limit, then the time-outs, no_wclk)
//  0xA   ERR_LO     ro      PRBS error count [7:0] (counted from the PRBS check on; a snapshot at most ~12
//  0xB   ERR_HI     ro      [15:8]          cycles old, taken whole through a toggle handshake)
//  0xC   ICODE_SEQ  ro      the sequencer's last icode preset
//  0xD   HOPS       ro      band-tracking hops since reset, mod 256 (Gray through two flops)
//  0xF   ID         ro      0xF5
module fogrx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    // status from fogrx_seq (refclk)
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic [15:0] flags,
    input  logic [3:0]  band,
    input  logic [2:0]  boost,
    input  logic [4:0]  trim,
    input  logic [7:0]  icode_seq,
    input  logic [1:0]  restarts,
    // from the wclk domain
    input  logic [7:0]  icode_gray_a,
    input  logic        synced_a,
    input  logic [15:0] snap_cnt_a,
    input  logic        snap_ack_a,
    output logic        snap_req,
    input  logic [3:0]  band_gray_a,   // fogrx_cdr's band (one Gray bit a hop)
    input  logic        band_own_a,    // the band is the tracking's
    input  logic [7:0]  hops_gray_a,
    // controls
    output logic        ovr_band,
    output logic [3:0]  band_ovr,
    output logic        ovr_boost,
    output logic [2:0]  boost_ovr,
    output logic        ovr_icode,
    output logic [7:0]  icode_ovr,
    output logic        hold,
    output logic        skip_prbs,
    output logic        lpbk,
    output logic        restart,
    output logic [15:0] err_count
);
    // wclk -> refclk
    logic [7:0] ig_s1, ig_s2, icode_live, hg_s1, hg_s2, hops_live;
    logic [3:0] bg_s1, bg_s2, band_live;
    logic       sy_s1, sy_s2, ak_s1, ak_s2, bo_s1, bo_s2;
    always_comb begin
        for (int i = 0; i < 8; i++) icode_live[i] = ^(ig_s2 >> i);  // Gray to binary
        for (int i = 0; i < 8; i++) hops_live[i] = ^(hg_s2 >> i);
        for (int i = 0; i < 4; i++) band_live[i] = ^(bg_s2 >> i);
    end
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {ig_s1, ig_s2, sy_s1, sy_s2, ak_s1, ak_s2, hg_s1, hg_s2, bg_s1, bg_s2, bo_s1, bo_s2} <= '0;
        else begin
            hg_s1 <= hops_gray_a;
            hg_s2 <= hg_s1;
            bg_s1 <= band_gray_a;
            bg_s2 <= bg_s1;
            bo_s1 <= band_own_a;
            bo_s2 <= bo_s1;
            ig_s1 <= icode_gray_a;
            ig_s2 <= ig_s1;
            sy_s1 <= synced_a;
            sy_s2 <= sy_s1;
            ak_s1 <= snap_ack_a;
            ak_s2 <= ak_s1;
        end

    // the lane's band is the tracking's while it owns it and the sequencer is in LOCK without a band override
    // (fogrx_logic's band mux)
    logic own_rb;
    assign own_rb = bo_s2 && state == 4'd7 && !ovr_band;

    // error-count snapshots, one after another: when the ack matches the request, the snapshot is stable
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            snap_req  <= 1'b0;
            err_count <= '0;
        end else if (ak_s2 == snap_req) begin
            err_count <= snap_cnt_a;
            snap_req  <= ~snap_req;
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {ovr_band, ovr_boost, ovr_icode, hold, skip_prbs, lpbk, restart} <= '0;
            band_ovr  <= 4'd8;
            boost_ovr <= 3'd0;
            icode_ovr <= 8'd128;
        end else begin
            restart <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    4'h0: begin
                        {lpbk, skip_prbs, hold, ovr_icode, ovr_boost, ovr_band} <= reg_wdata[5:0];
                        restart <= reg_wdata[7];
                    end
                    4'h1: band_ovr  <= reg_wdata[3:0];
                    4'h2: boost_ovr <= reg_wdata[2:0];
                    4'h3: icode_ovr <= reg_wdata;
                    default: ;
                endcase
            end
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reg_rdata <= '0;
        else case (reg_addr)
            4'h0: reg_rdata <= {2'b00, lpbk, skip_prbs, hold, ovr_icode, ovr_boost, ovr_band};
            4'h1: reg_rdata <= {4'h0, band_ovr};
            4'h2: reg_rdata <= {5'h00, boost_ovr};
            4'h3: reg_rdata <= icode_ovr;
            4'h4: reg_rdata <= {restarts, sy_s2, lock, state};
            4'h5: reg_rdata <= {own_rb, boost, own_rb ? band_live : band};
            4'h6: reg_rdata <= icode_live;
            4'h7: reg_rdata <= {3'b000, trim};
            4'h8: reg_rdata <= flags[7:0];
            4'h9: reg_rdata <= flags[15:8];
            4'hA: reg_rdata <= err_count[7:0];
            4'hB: reg_rdata <= err_count[15:8];
            4'hC: reg_rdata <= icode_seq;
            4'hD: reg_rdata <= hops_live;
            4'hF: reg_rdata <= 8'hF5;
            default: reg_rdata <= 8'h00;
        endcase
endmodule
