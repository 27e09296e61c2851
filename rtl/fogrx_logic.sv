// fogrx_logic: the receiver slice's logic (sky130hd, 125 MHz). Ports: the lane's nets (docs/interfaces.md, the
// logic and the model), a small register port (fogrx_regs) and the status flags.
// Two clock domains: refclk (fogrx_seq, fogrx_regs, fogrx_fcount's read side) and wclk (fogrx_cdr, fogrx_prbs,
// fogrx_fcount's counter). Crossings: the Gray count (fcount), toggle handshakes for the icode preset and the
// error-count snapshot, two-flop synchronisers for levels; each in the receiving module.
// The ring's band: the sequencer's through training; after lock fogrx_cdr's band tracking owns it from its first
// hop (band_own), so the band changes on the same wclk edge as icode (design review L4; fogrx_cdr's header).
module fogrx_logic (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        wclk,
    input  logic [9:0]  d,
    input  logic [9:0]  e,
    input  logic        pcmp_q,
    output logic [2:0]  boost,
    output logic [3:0]  band,
    output logic [7:0]  icode,
    output logic        pd_en,
    output logic        pc_sel,
    output logic        pc_cal,
    output logic [4:0]  trim,
    output logic        pcmp_ck,
    output logic        vco_start,
    // register port (refclk)
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_we,
    output logic [7:0]  reg_rdata,
    // status
    output logic        lock,
    output logic        band_fail,
    output logic        boost_unmet,
    output logic [15:0] flags,
    output logic [3:0]  state,
    output logic        counting,
    output logic [15:0] err_count
);
    logic rrst_n, wrst_n;
    fogrx_rsync u_rs_ref (.clk(refclk), .rst_n(rst_n), .rst_n_sync(rrst_n));
    fogrx_rsync u_rs_w   (.clk(wclk),   .rst_n(rst_n), .rst_n_sync(wrst_n));

    logic [9:0]  count;
    logic [7:0]  preset, icode_gray, icode_seq, hops_gray;
    logic [3:0]  band_seq, band_trk, band_gray;
    logic        band_own, trk;
    /* verilator lint_off UNUSEDSIGNAL */
    logic        hop_up, hop_dn;          // the hop strobes: for the benches (hierarchical), not used here
    /* verilator lint_on UNUSEDSIGNAL */
    logic        preset_tgl, preset_ack, int_en, chk_en, synced, err_any, snap_req, snap_ack;
    logic [15:0] snap_cnt;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [3:0]  n_up, n_dn, e_up, e_dn;  // votes: for the benches (hierarchical), not used here
    logic [9:0]  gen;                     // the generator's words: fogrx_prbs checks them itself in loopback
    /* verilator lint_on UNUSEDSIGNAL */
    logic        ovr_band, ovr_boost, ovr_icode, hold, skip_prbs, lpbk, restart;
    logic [3:0]  band_ovr;
    logic [2:0]  boost_ovr;
    logic [7:0]  icode_ovr;
    logic [1:0]  restarts;

    fogrx_fcount u_fcount (.wclk(wclk), .wrst_n(wrst_n), .refclk(refclk), .rst_n(rrst_n), .count(count));

    fogrx_cdr u_cdr (
        .wclk(wclk), .wrst_n(wrst_n), .d(d), .e(e), .int_en_a(int_en), .preset_tgl_a(preset_tgl),
        .preset_a(preset), .preset_ack(preset_ack), .icode(icode), .icode_gray(icode_gray),
        .n_up(n_up), .n_dn(n_dn), .e_up(e_up), .e_dn(e_dn), .trk_a(trk), .band_seq_a(band_seq),
        .band_trk(band_trk), .band_own(band_own), .band_gray(band_gray), .hops_gray(hops_gray), .hop_up(hop_up),
        .hop_dn(hop_dn));

    // trk (refclk) as well as band_own (wclk): a restart, FAIL or a band override returns the band to the sequencer
    // at once, with or without a word clock
    assign band = (band_own && trk) ? band_trk : band_seq;

    fogrx_prbs u_prbs (
        .wclk(wclk), .wrst_n(wrst_n), .din(d), .lpbk_a(lpbk), .chk_en_a(chk_en), .snap_req_a(snap_req),
        .gen(gen), .synced(synced), .err_any(err_any), .snap_cnt(snap_cnt), .snap_ack(snap_ack));

    fogrx_seq u_seq (
        .clk(refclk), .rst_n(rrst_n), .count(count), .pcmp_q(pcmp_q), .preset_ack_a(preset_ack),
        .synced_a(synced), .err_any_a(err_any),
        .ovr_band(ovr_band), .band_ovr(band_ovr), .ovr_boost(ovr_boost), .boost_ovr(boost_ovr),
        .ovr_icode(ovr_icode), .icode_ovr(icode_ovr), .hold(hold), .skip_prbs(skip_prbs), .restart(restart),
        .band(band_seq), .boost(boost), .pd_en(pd_en), .pc_sel(pc_sel), .pc_cal(pc_cal), .trim(trim),
        .pcmp_ck(pcmp_ck), .vco_start(vco_start), .preset(preset), .preset_tgl(preset_tgl), .int_en(int_en),
        .chk_en(chk_en), .lock(lock), .flags(flags), .state(state), .counting(counting),
        .icode_seq(icode_seq), .restarts(restarts), .trk(trk));

    fogrx_regs u_regs (
        .clk(refclk), .rst_n(rrst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(reg_rdata), .state(state), .lock(lock), .flags(flags), .band(band_seq), .boost(boost),
        .trim(trim), .icode_seq(icode_seq), .restarts(restarts), .icode_gray_a(icode_gray), .synced_a(synced),
        .snap_cnt_a(snap_cnt), .snap_ack_a(snap_ack), .snap_req(snap_req), .band_gray_a(band_gray),
        .band_own_a(band_own), .hops_gray_a(hops_gray),
        .ovr_band(ovr_band), .band_ovr(band_ovr), .ovr_boost(ovr_boost), .boost_ovr(boost_ovr),
        .ovr_icode(ovr_icode), .icode_ovr(icode_ovr), .hold(hold), .skip_prbs(skip_prbs), .lpbk(lpbk),
        .restart(restart), .err_count(err_count));

    assign band_fail   = flags[0];
    assign boost_unmet = flags[1];
endmodule
