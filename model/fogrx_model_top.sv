// fogrx_model_top: the fogrx lane as a real-number model, pad to word, on the nets of docs/interfaces.md
// (the logic's top fogrx_logic closes around it unchanged). Every block updates once a step, dt = UI/32 = 25 ps:
//   tx -> channel -> ffe(boost) -> la(bdet level, its own detector copy) -> 4 samplers (ck0, ck90, ck180, ck270
//   of the vco) -> alex (up/dn to the vco, retimed samples) -> 4 demuxes (load from div5 on ckw = ck0)
//   -> d[9:0], e[9:0] at wclk;
//   ffe, la -> pcmp (pc_sel, pc_cal, trim, pcmp_ck) -> pcmp_q.
// Word: d[2k] from the d0 demux's q[k], d[2k+1] from d1's; e[2k] from e0's, e[2k+1] from e1's (d[0] oldest).
// Bench parameters (plusargs): +params=PATH (model_params.txt, required), the front end's (fogrx_model_fe: TX
// offset and jitter, channel scale, +pwr_file), +dtemp=degC +dvdd=V (ring drift inputs, default 0;
// +dtemp_rate=degC/s from +drift_t0=s ramps the temperature, for +dtemp_span=degC at most when given (then held);
// +dvdd_step=V steps the supply at +dvdd_t0=s, default drift_t0), +eye_file=PATH +eye_t0=s
// +eye_t1=s (equaliser and limiter outputs each step, the TX bits and the d samplers' exact sampling times over
// [t0, t1]), +word_file=PATH (every word at wclk).
// vco_start: the model's ring runs from time 0 (the ring's start is proven on transistors); the pin is accepted.
`timescale 1ps/1fs
module fogrx_model_top import fogrx_model_pkg::*; (
  input  logic [2:0] boost,
  input  logic [3:0] band,
  input  logic [7:0] icode,
  input  logic       pd_en,
  input  logic       pc_sel,
  input  logic       pc_cal,
  input  logic [4:0] trim,
  input  logic       pcmp_ck,
  input  logic       vco_start,
  output logic       pcmp_q,
  output logic       wclk,
  output logic [9:0] d,
  output logic [9:0] e
);
  // ---- step clock and bench parameters
  logic tick = 1'b0;
  always #(DT_PS / 2.0) tick = ~tick;

  real dtemp0 = 0.0, dvdd0 = 0.0;
  real dtemp_rate = 0.0, dvdd_step = 0.0, drift_t0 = 0.0, dtemp_span = -1.0, dvdd_t0 = -1.0, dtemp, dvdd;
  real eye_t0 = -1.0, eye_t1 = -1.0;
  string eye_path, word_path;
  int eye_fd = 0, word_fd = 0;
  initial begin
    void'($value$plusargs("dtemp=%f", dtemp0));
    void'($value$plusargs("dvdd=%f", dvdd0));
    void'($value$plusargs("dtemp_rate=%f", dtemp_rate));
    void'($value$plusargs("dvdd_step=%f", dvdd_step));
    void'($value$plusargs("drift_t0=%f", drift_t0));
    void'($value$plusargs("dtemp_span=%f", dtemp_span));
    if (!$value$plusargs("dvdd_t0=%f", dvdd_t0)) dvdd_t0 = drift_t0;
    if ($value$plusargs("eye_file=%s", eye_path)) begin
      if (!$value$plusargs("eye_t0=%f", eye_t0) || !$value$plusargs("eye_t1=%f", eye_t1))
        $fatal(1, "fogrx_model_top: +eye_file needs +eye_t0 and +eye_t1");
      eye_fd = $fopen(eye_path, "w");
      if (eye_fd == 0) $fatal(1, "fogrx_model_top: cannot write %s", eye_path);
      $fdisplay(eye_fd, {"# fogrx_model_top eye dump: `v t vffe vla level` each step, `b k t bit` each TX bit, ",
                         "`s t` each d sample; ppm %g"}, u_fe.ppm);
    end
    if ($value$plusargs("word_file=%s", word_path)) begin
      word_fd = $fopen(word_path, "w");
      if (word_fd == 0) $fatal(1, "fogrx_model_top: cannot write %s", word_path);
    end
  end

  // temperature ramp and supply step seen by the ring (L4: lock held through drift)
  always @(posedge tick) begin
    real t, r;
    t = now_s();
    r = (t > drift_t0) ? dtemp_rate * (t - drift_t0) : 0.0;
    if (dtemp_span >= 0.0 && r > dtemp_span) r = dtemp_span;
    if (dtemp_span >= 0.0 && r < -dtemp_span) r = -dtemp_span;
    dtemp <= dtemp0 + r;
    dvdd  <= dvdd0 + ((t > dvdd_t0) ? dvdd_step : 0.0);
  end

  // ---- data path
  logic bit_new, bit_val;
  real  bit_t, vffe, level, vla, vla_prev, f_now;
  longint bit_k;
  fogrx_model_fe u_fe (.tick, .boost, .pc_sel, .pc_cal, .trim, .pcmp_ck, .pcmp_q, .bit_new, .bit_val, .bit_t, .bit_k,
                       .vffe, .vla, .vla_prev, .level);

  // ---- clock and data recovery
  logic [3:0] ck, edge_now;
  real fr0, fr1, fr2, fr3;
  logic up, dn, sd0, se0, sd1, se1, do0, eo0, do1, eo1;
  fogrx_model_vco  u_vco (.tick, .band, .icode, .up, .dn, .dtemp, .dvdd, .ck, .edge_now,
                          .frac0(fr0), .frac1(fr1), .frac2(fr2), .frac3(fr3), .f_now);
  fogrx_model_sa   u_d0  (.tick, .edge_now(edge_now[0]), .frac(fr0), .v_prev(vla_prev), .v_now(vla), .q(sd0));
  fogrx_model_sa   u_e0  (.tick, .edge_now(edge_now[1]), .frac(fr1), .v_prev(vla_prev), .v_now(vla), .q(se0));
  fogrx_model_sa   u_d1  (.tick, .edge_now(edge_now[2]), .frac(fr2), .v_prev(vla_prev), .v_now(vla), .q(sd1));
  fogrx_model_sa   u_e1  (.tick, .edge_now(edge_now[3]), .frac(fr3), .v_prev(vla_prev), .v_now(vla), .q(se1));
  fogrx_model_alex u_alx (.tick, .ck0(ck[0]), .ck180(ck[2]), .d0(sd0), .e0(se0), .d1(sd1), .e1(se1), .pd_en,
                          .up, .dn, .do0, .eo0, .do1, .eo1);

  // ---- word
  logic load;
  logic [4:0] qd0, qd1, qe0, qe1;
  fogrx_model_div5  u_div (.ck(ck[0]), .wclk, .load);
  fogrx_model_demux u_md0 (.ck(ck[0]), .load, .d(do0), .q(qd0));
  fogrx_model_demux u_md1 (.ck(ck[0]), .load, .d(do1), .q(qd1));
  fogrx_model_demux u_me0 (.ck(ck[0]), .load, .d(eo0), .q(qe0));
  fogrx_model_demux u_me1 (.ck(ck[0]), .load, .d(eo1), .q(qe1));
  always_comb
    for (int k = 0; k < 5; k++) begin
      d[2 * k] = qd0[k]; d[2 * k + 1] = qd1[k];
      e[2 * k] = qe0[k]; e[2 * k + 1] = qe1[k];
    end

  // ---- dumps
  always @(posedge tick) begin
    real t;
    t = now_s();
    if (eye_fd != 0 && t >= eye_t0 && t <= eye_t1) begin
      $fdisplay(eye_fd, "v %.6e %.6e %.6e %.6e", t, vffe, vla, level);
      if (bit_new) $fdisplay(eye_fd, "b %0d %.9e %0d", bit_k, bit_t, bit_val);
      // a d sampler's clock rose fr of a step after the step whose limiter value this dump labels t - DT
      if (edge_now[0]) $fdisplay(eye_fd, "s %.9e", t - DT + fr0 * DT);
      if (edge_now[2]) $fdisplay(eye_fd, "s %.9e", t - DT + fr2 * DT);
    end
  end
  always @(posedge wclk)
    if (word_fd != 0) $fdisplay(word_fd, "%.6e %03x %03x", now_s(), d, e);
  final begin
    if (eye_fd != 0) $fclose(eye_fd);
    if (word_fd != 0) $fclose(word_fd);
  end
endmodule
