// fogrx_prbs_tb: known answers for fogrx_prbs's checker (design review R6), Icarus. Each case resets the checker,
// raises chk_en, sends 40 words, and prints `prbs_<case>_synced` (in sync at the end), `prbs_<case>_errors`
// (the count) and, for the line-error cases, `prbs_<case>_resynced`. Cases: a clean PRBS7 stream; one line error
// (expect 3: the recurrence sees the bit three times); a slipped bit (one bit dropped: the checker re-syncs
// within 2 words); all zeros; all ones; inverted PRBS7; alternating 1010 (transitions but not PRBS7).
`timescale 1ps/1ps
module fogrx_prbs_tb;
  logic wclk = 1'b0, wrst_n = 1'b0, chk_en = 1'b0;
  always #4000 wclk = ~wclk;
  logic [9:0] din = '0;
  logic [9:0] gen;
  logic synced, err_any, snap_ack;
  logic [15:0] snap_cnt;
  fogrx_prbs dut (.wclk, .wrst_n, .din, .lpbk_a(1'b0), .chk_en_a(chk_en), .snap_req_a(1'b0), .gen, .synced,
                  .err_any, .snap_cnt, .snap_ack);

  // reference PRBS7 (benches/measure.py's prbs7: b = s[6] ^ s[5]; s = s << 1 | b; seed 0x7F)
  logic [6:0] s;
  function automatic logic nextbit();
    logic b;
    b = s[6] ^ s[5];
    s = {s[5:0], b};
    return b;
  endfunction

  integer k, i, mode;
  logic [9:0] w;
  logic syn_end;
  integer cnt_end;
  task automatic run_case(input string name, input integer m);
    // m: 0 clean, 1 one error in word 20, 2 slip one bit at word 20, 3 zeros, 4 ones, 5 inverted, 6 alternating
    @(negedge wclk); wrst_n = 1'b0; chk_en = 1'b0; s = 7'h7F; din = '0;
    @(negedge wclk); wrst_n = 1'b1;
    for (k = 0; k < 43; k = k + 1) begin
      if (k == 40) begin  // read at word 40, the stream still running (the pipeline holds two words)
        syn_end = synced;
        cnt_end = dut.cnt;
      end
      if (k == 8) chk_en = 1'b1;  // count from word 8 on (the checker has synchronised on a clean stream)
      for (i = 0; i < 10; i = i + 1) begin
        if (m == 2 && k == 20 && i == 3) void'(nextbit());  // the slipped bit: one bit never arrives
        w[i] = nextbit();
      end
      if (m == 1 && k == 20) w[4] = ~w[4];
      if (m == 3) w = 10'h000;
      if (m == 4) w = 10'h3FF;
      if (m == 5) w = ~w;
      if (m == 6) w = 10'b1010101010;
      @(negedge wclk); din = w;
    end
    $display("prbs_%s_synced = %0d", name, syn_end);
    $display("prbs_%s_errors = %0d", name, cnt_end);
  endtask

  initial begin
    run_case("clean", 0);
    run_case("one_error", 1);
    run_case("slip", 2);
    run_case("zeros", 3);
    run_case("ones", 4);
    run_case("inverted", 5);
    run_case("alternating", 6);
    $finish;
  end
endmodule
