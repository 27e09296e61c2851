// fogrx_replay_tb: words captured from the transistor lane replayed through the real fogrx_cdr and fogrx_prbs
// (Icarus; driven by tb/replay.py). +words=PATH: one word a line, `d e` in hex (bit i = d[i], d[0] oldest).
// +out=PATH: the RTL's votes per word (`k e_up e_dn n_up n_dn`: edge votes, then the half-rate periods' votes
// the integral path adds), for every word but the first (whose edge before d[0] lies in the previous, unrecorded
// word). The checker counts from its first sync on (chk_en raised then).
// Prints replay_words, replay_prbs_synced (at the last word), replay_prbs_errors, replay_prbs_sync_word.
`timescale 1ps/1ps
module fogrx_replay_tb;
  logic wclk = 1'b0, wrst_n = 1'b0, chk_en = 1'b0;
  always #4000 wclk = ~wclk;
  logic [9:0] d = '0, e = '0;
  logic [7:0] icode, icode_gray;
  logic [3:0] n_up, n_dn, e_up, e_dn;
  logic preset_ack, synced, err_any, snap_ack;
  logic [9:0] gen;
  logic [15:0] snap_cnt;
  fogrx_cdr u_cdr (.wclk, .wrst_n, .d, .e, .int_en_a(1'b0), .preset_tgl_a(1'b0), .preset_a(8'd128), .preset_ack,
                   .icode, .icode_gray, .n_up, .n_dn, .e_up, .e_dn);
  fogrx_prbs u_prbs (.wclk, .wrst_n, .din(d), .lpbk_a(1'b0), .chk_en_a(chk_en), .snap_req_a(1'b0), .gen, .synced,
                     .err_any, .snap_cnt, .snap_ack);

  logic [9:0] wd [0:65535];
  logic [9:0] we [0:65535];
  integer n, k, fd, fo, r, sync_word;
  logic [9:0] a, b;
  string path, opath;
  initial begin
    if (!$value$plusargs("words=%s", path)) $fatal(1, "fogrx_replay_tb: no +words=PATH");
    if (!$value$plusargs("out=%s", opath)) $fatal(1, "fogrx_replay_tb: no +out=PATH");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fogrx_replay_tb: cannot open %s", path);
    n = 0;
    while (!$feof(fd) && n < 65536) begin
      r = $fscanf(fd, "%h %h\n", a, b);
      if (r == 2) begin wd[n] = a; we[n] = b; n = n + 1; end
      else if (r != -1) $fatal(1, "fogrx_replay_tb: bad line %0d in %s", n + 1, path);
    end
    $fclose(fd);
    fo = $fopen(opath, "w");
    sync_word = -1;
    @(negedge wclk); @(negedge wclk); wrst_n = 1'b1;
    // word k enters at negedge k, is registered at the next posedge; its votes are n_up/n_dn one edge later
    for (k = 0; k < n + 2; k = k + 1) begin
      @(negedge wclk);
      if (k >= 2 && k - 2 >= 1) $fdisplay(fo, "%0d %0d %0d %0d %0d", k - 2, e_up, e_dn, n_up, n_dn);
      if (k < n) begin d = wd[k]; e = we[k]; end
      if (synced && sync_word < 0) begin sync_word = k; chk_en = 1'b1; end
    end
    $fclose(fo);
    $display("replay_words = %0d", n);
    $display("replay_prbs_synced = %0d", synced);
    $display("replay_prbs_errors = %0d", u_prbs.cnt);
    $display("replay_prbs_sync_word = %0d", sync_word);
    $finish;
  end
endmodule
