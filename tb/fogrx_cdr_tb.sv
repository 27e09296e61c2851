// fogrx_cdr_tb: known answers for fogrx_cdr's band tracking (design review L4), Icarus. The words are synthetic:
// alternating data, e = ~d (every edge late: five up periods a word, +5/8 code) or e = d (every edge early). The
// refclk-side controls (int_en_a, trk_a, preset) are driven as levels and toggles away from the wclk edge. Cases:
//   up      preset band 5 icode 200, late words: icode reaches 240, 16 words there (the hop's own included),
//           then one hop on one edge: band 6 (band_own), icode down by step_up(5) = 87 less the word's own
//           +5/8 (86 or 87); the read-back Gray copies change one bit a word throughout (the band's while owned)
//   down    then early words: icode falls to 15, 16 words, one hop: band 5, icode up by step_dn(6) = 92 (91, 92)
//   hold    int_en_a low at a threshold: icode frozen, no hop, the tracked band kept
//   trk_off trk_a low: band_own falls, the band is the sequencer's again
//   top     band 15 (the sequencer's) at icode 255: no hop past the last band
// Prints `cdr_<figure> = value`; benches/logic.py judges them.
`timescale 1ps/1ps
module fogrx_cdr_tb;
  logic wclk = 1'b0, wrst_n = 1'b0;
  always #4000 wclk = ~wclk;
  logic [9:0] d = 10'b0101010101, e = 10'b1010101010;
  logic int_en = 1'b0, tgl = 1'b0, trk = 1'b0;
  logic [7:0] preset = 8'd128;
  logic [3:0] band_seq = 4'd5;
  logic ack, own, hup, hdn;
  logic [7:0] icode, igray, hgray;
  logic [3:0] n_up, n_dn, e_up, e_dn, btrk, bgray;
  fogrx_cdr dut (.wclk, .wrst_n, .d, .e, .int_en_a(int_en), .preset_tgl_a(tgl), .preset_a(preset),
                 .preset_ack(ack), .icode, .icode_gray(igray), .n_up, .n_dn, .e_up, .e_dn, .trk_a(trk),
                 .band_seq_a(band_seq), .band_trk(btrk), .band_own(own), .band_gray(bgray), .hops_gray(hgray),
                 .hop_up(hup), .hop_dn(hdn));

  // the read-back copy: Gray bits changed a word, and the copy against icode
  logic [7:0] ig_q = 8'd128 ^ 8'd64;
  logic [3:0] bg_q = 4'd8 ^ 4'd4;
  integer gray_multi = 0, band_gray_multi = 0, hops = 0, words = 0;
  function automatic integer pop8(input logic [7:0] v);
    integer n;
    n = 0;
    for (int i = 0; i < 8; i++) n += v[i];
    return n;
  endfunction
  function automatic logic [7:0] g2b(input logic [7:0] g);
    logic [7:0] b;
    for (int i = 0; i < 8; i++) b[i] = ^(g >> i);
    return b;
  endfunction
  always @(posedge wclk) begin
    #1;
    if (pop8(igray ^ ig_q) > 1) gray_multi = gray_multi + 1;
    if (own && pop8({4'd0, bgray ^ bg_q}) > 1) band_gray_multi = band_gray_multi + 1;  // read back while owned
    ig_q = igray;
    bg_q = bgray;
    words = words + 1;
  end

  // wait up to n words for a hop; returns the words waited (-1: none). The icode and band just before and after.
  integer w_hop;
  logic [7:0] ic_before, ic_after;
  logic [3:0] b_before, b_after;
  task automatic wait_hop(input integer n);
    w_hop = -1;
    for (int k = 0; k < n && w_hop < 0; k++) begin
      @(negedge wclk);
      if (hup || hdn) begin
        ic_before = icode;
        b_before = own ? btrk : band_seq;
        @(negedge wclk);
        ic_after = icode;
        b_after = own ? btrk : band_seq;
        hops = hops + 1;
        w_hop = k;
      end
    end
  endtask
  task automatic late();
    d = 10'b0101010101; e = ~d;
  endtask
  task automatic early();
    d = 10'b0101010101; e = d;
  endtask
  task automatic load(input logic [7:0] ic);
    @(negedge wclk); preset = ic; tgl = ~tgl;
    while (ack != tgl) @(negedge wclk);
  endtask

  integer words_at_240, i, hold_hops;
  logic [7:0] ic_hold;
  initial begin
    #20000 wrst_n = 1'b1;
    // ---- up
    load(8'd200);
    int_en = 1'b1; trk = 1'b1;
    late();
    words_at_240 = -1;
    for (i = 0; i < 400 && icode < 8'd240; i++) @(negedge wclk);
    wait_hop(40);
    $display("cdr_up_hop_words = %0d", w_hop + 2);       // words at icode >= 240, the hop's own included (16)
    $display("cdr_up_icode_before = %0d", ic_before);
    $display("cdr_up_icode_step = %0d", int'(ic_before) - int'(ic_after));
    $display("cdr_up_band_before = %0d", b_before);
    $display("cdr_up_band_after = %0d", b_after);
    $display("cdr_up_own = %0d", own);
    // ---- down
    early();
    for (i = 0; i < 400 && icode > 8'd15; i++) @(negedge wclk);
    wait_hop(40);
    $display("cdr_dn_hop_words = %0d", w_hop + 2);
    $display("cdr_dn_icode_step = %0d", int'(ic_after) - int'(ic_before));
    $display("cdr_dn_band_before = %0d", b_before);
    $display("cdr_dn_band_after = %0d", b_after);
    // ---- hold at a threshold: frozen, no hop
    for (i = 0; i < 400 && icode > 8'd15; i++) @(negedge wclk);
    int_en = 1'b0;
    repeat (3) @(negedge wclk);  // int_en_a's two synchroniser flops
    ic_hold = icode;
    hold_hops = hops;
    wait_hop(64);
    $display("cdr_hold_hops = %0d", hops - hold_hops);
    $display("cdr_hold_icode_moved = %0d", icode != ic_hold);
    $display("cdr_hold_own = %0d", own);
    $display("cdr_hold_band = %0d", btrk);
    // the read-back copy has reached icode (it walks after each hop)
    repeat (120) @(negedge wclk);
    $display("cdr_readback_equal = %0d", g2b(igray) == icode);
    $display("cdr_hops_readback = %0d", g2b(hgray));
    // ---- tracking off: the band is the sequencer's again
    trk = 1'b0;
    repeat (4) @(negedge wclk);
    $display("cdr_trk_off_own = %0d", own);
    // ---- the top band: no hop past 15
    band_seq = 4'd15;
    repeat (4) @(negedge wclk);
    trk = 1'b1; int_en = 1'b1;
    load(8'd250);
    late();
    hold_hops = hops;
    wait_hop(64);
    $display("cdr_top_hops = %0d", hops - hold_hops);
    $display("cdr_top_icode = %0d", icode);
    $display("cdr_gray_multi = %0d", gray_multi);        // words whose icode read-back changed more than one bit
    $display("cdr_words = %0d", words);
    $display("cdr_band_gray_multi = %0d", band_gray_multi);
    $finish;
  end
endmodule
