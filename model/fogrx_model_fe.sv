// fogrx_model_fe: the model's front end, pad to the power comparison: tx -> channel -> ffe(boost) -> la (bdet
// level; the la holds its own detector copy) and ffe, la -> pcmp (pc_sel, pc_cal, trim, pcmp_ck) -> pcmp_q. Used by
// fogrx_model_top (the whole lane) and fogrx_model_pdet (the boost decision alone).
// Plusargs: +ppm=X (TX offset, default 0), +tx_t0=s (when bit 0 leaves, default 0), +chan_scale=X (default 1),
// +sj_amp=UIpk +sj_freq=Hz +sj_t0=s +rj=UIrms (TX jitter, default 0, SJ from sj_t0), +pwr_file=PATH (the
// comparison at each decision).
`timescale 1ps/1fs
module fogrx_model_fe import fogrx_model_pkg::*; (
  input  logic       tick,
  input  logic [2:0] boost,
  input  logic       pc_sel,
  input  logic       pc_cal,
  input  logic [4:0] trim,
  input  logic       pcmp_ck,
  output logic       pcmp_q,
  output logic       bit_new,
  output logic       bit_val,
  output real        bit_t,
  output longint     bit_k,
  output real        vffe,
  output real        vla,
  output real        vla_prev,
  output real        level
);
  real ppm = 0.0, tx_t0 = 0.0, chan_scale = 1.0, sj_amp = 0.0, sj_freq = 1e6, sj_t0 = 0.0, rj = 0.0;
  string pwr_path;
  int pwr_fd = 0;
  initial begin
    void'($value$plusargs("ppm=%f", ppm));
    void'($value$plusargs("chan_scale=%f", chan_scale));
    void'($value$plusargs("tx_t0=%f", tx_t0));
    void'($value$plusargs("sj_amp=%f", sj_amp));
    void'($value$plusargs("sj_freq=%f", sj_freq));
    void'($value$plusargs("sj_t0=%f", sj_t0));
    void'($value$plusargs("rj=%f", rj));
    if ($value$plusargs("pwr_file=%s", pwr_path)) begin
      pwr_fd = $fopen(pwr_path, "w");
      if (pwr_fd == 0) $fatal(1, "fogrx_model_fe: cannot write %s", pwr_path);
      $fdisplay(pwr_fd, "# t boost pc_cal trim hold_a hold_b q  (at each pcmp_ck rising edge, before its decision)");
    end
  end

  real vpad, swing, hold_a, hold_b, pwr;
  fogrx_model_tx      u_tx  (.tick, .ppm, .sj_amp_ui(sj_amp), .sj_freq, .sj_t0, .rj_ui(rj), .t_tx0(tx_t0),
                             .bit_new, .bit_t, .bit_val, .bit_k);
  fogrx_model_channel u_ch  (.tick, .bit_new, .bit_t, .bit_val, .scale(chan_scale), .vpad);
  fogrx_model_ffe     u_ffe (.tick, .vpad, .boost, .vffe);
  fogrx_model_bdet    u_bd  (.tick, .vin(vffe), .level);
  fogrx_model_la      u_la  (.tick, .vffe, .level, .vla, .vla_prev, .swing);
  fogrx_model_pcmp    u_pc  (.tick, .vffe, .vla, .pc_sel, .pc_cal, .trim, .pcmp_ck, .pcmp_q, .hold_a, .hold_b, .pwr);

  // the comparison at each decision
  always @(posedge pcmp_ck)
    if (pwr_fd != 0) $fdisplay(pwr_fd, "%.6e %0d %0d %0d %.6e %.6e %0d", now_s(), boost, pc_cal, trim, hold_a, hold_b,
                       (hold_a - hold_b + u_pc.off - real'(trim) * u_pc.lsb + (pc_cal ? 0.0 : u_pc.resid - u_pc.centre)) > 0.0);
  final if (pwr_fd != 0) $fclose(pwr_fd);
endmodule
