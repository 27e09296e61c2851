// fogrx_model_pdet: the model's power comparison over the whole boost search, for the pdet bench (model against
// transistors, decision by decision). The window of docs/interfaces.md on a 125 MHz reference: W = 64 cycles, the
// code changes at cycle 0, pc_sel = 0 in cycles 0..24 and 1 in 25..63, pcmp_ck high in cycle 63, pcmp_q read at the
// next window's start (rtl/fogrx_seq.sv WIN_CYC, PB_CYC). First the trim search (pc_cal = 1, boost 0, a settling
// window with no decision, then 5 windows MSB first, a bit kept at pcmp_q = 1), then one window per boost code
// 0..7 in order (past the code training would hold: every decision is logged by fogrx_model_fe's +pwr_file).
// The front end alone: no ring, samplers or words.
`timescale 1ps/1fs
module fogrx_model_pdet;
  import fogrx_model_pkg::*;
  int   W = 64, PB = 25;             // the window and phase B's first cycle (+win=, +pb=: for studies only)
  real  t_settle = 1e-6;             // s before the first window: the bottom detector and swing loop settle
  logic refclk = 1'b0, tick = 1'b0;
  always #4000 refclk = ~refclk;
  always #(DT_PS / 2.0) tick = ~tick;
  logic [2:0] boost = 3'd0;
  logic [4:0] trim = 5'd0;
  logic pc_sel = 1'b0, pc_cal = 1'b0, pcmp_ck = 1'b0, pcmp_q, bit_new, bit_val;
  real bit_t, vffe, vla, vla_prev, level;
  longint bit_k;

  task automatic window(input bit decide = 1'b1);
    for (int c = 0; c < W; c++) begin
      pc_sel  <= (c >= PB);
      pcmp_ck <= (c == W - 1) && decide;
      @(posedge refclk);
    end
    pcmp_ck <= 1'b0;
  endtask

  initial begin
    void'($value$plusargs("t_settle=%f", t_settle));
    void'($value$plusargs("win=%d", W));
    void'($value$plusargs("pb=%d", PB));
    pc_cal = 1'b1;
    #(t_settle * 1e12);
    @(posedge refclk);
    trim[4] <= 1'b1;
    window(1'b0);                      // the settling window: both phases, no decision (rtl/fogrx_seq.sv)
    for (int b = 4; b >= 0; b--) begin
      trim[b] <= 1'b1;                 // at cycle 0 of its window
      window();
      if (!pcmp_q) trim[b] <= 1'b0;     // read at the next window's first edge
    end
    pc_cal <= 1'b0;
    for (int k = 0; k < 8; k++) begin
      boost <= 3'(k);
      window();
      $display("decision %0d = %0d", k, pcmp_q);
    end
    $display("trim = %0d", trim);
    $finish;
  end

  fogrx_model_fe u_fe (.tick, .boost, .pc_sel, .pc_cal, .trim, .pcmp_ck, .pcmp_q, .bit_new, .bit_val, .bit_t, .bit_k,
                       .vffe, .vla, .vla_prev, .level);
endmodule
