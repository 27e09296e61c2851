// fogrx_model_tx: the far-end transmitter, PRBS7 (x^7 + x^6 + 1, seed 0x7F, as benches/measure.py's prbs7) at
// 1.25 Gb/s x (1 + ppm). Bit k leaves at
//     t_k = t_tx0 + k * UI_tx + A_sj * UI * sin(2 pi f_sj k UI_tx) + RJ_k,   UI_tx = UI / (1 + ppm)
// (A_sj in UIpk from sj_t0 on, zero before; RJ_k Gaussian with rms rj_ui * UI from a fixed-seed generator).
// One bit at most a step (UI = 32 steps): at the step where t_k has passed, bit_new = 1 with bit_t = t_k and
// bit_val = b_k.
`timescale 1ps/1fs
module fogrx_model_tx import fogrx_model_pkg::*; (
  input  logic tick,
  input  real  ppm,         // 1e-6 units: +200 means the data is 200 ppm fast
  input  real  sj_amp_ui,   // sinusoidal jitter amplitude, UI peak
  input  real  sj_freq,     // Hz
  input  real  sj_t0,       // s, the sinusoidal jitter starts here (e.g. after lock)
  input  real  rj_ui,       // random jitter rms, UI
  input  real  t_tx0,       // s, when bit 0 leaves (a bench aligns the pattern with its own windows)
  output logic bit_new,
  output real  bit_t,
  output logic bit_val,
  output longint bit_k
);
  logic [6:0] s = 7'h7F;
  longint k = 0;
  int unsigned seed = 32'h1234_5678;  // fixed seed: every run sees the same random jitter

  // uniform (0,1) from a 32-bit LCG, and a Gaussian by Box-Muller
  function automatic real urand();
    seed = seed * 32'd1664525 + 32'd1013904223;
    return (real'(seed) + 0.5) / 4294967296.0;
  endfunction
  function automatic real gauss();
    real u1, u2;
    u1 = urand();
    u2 = urand();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real t_of(longint kk);
    real ui_tx, tn;
    ui_tx = UI / (1.0 + ppm * 1e-6);
    tn = real'(kk) * ui_tx;
    return t_tx0 + tn + ((tn >= sj_t0) ? sj_amp_ui * UI * $sin(6.283185307179586 * sj_freq * (tn - sj_t0)) : 0.0);
  endfunction

  real t_next;
  initial t_next = t_tx0;

  always @(posedge tick) begin
    logic b;
    if (t_next <= now_s()) begin
      b = s[6] ^ s[5];
      s <= {s[5:0], b};
      bit_new <= 1'b1;
      bit_t <= t_next;
      bit_val <= b;
      bit_k <= k;
      k <= k + 1;
      t_next <= t_of(k + 1) + ((rj_ui > 0.0) ? rj_ui * UI * gauss() : 0.0);
    end else
      bit_new <= 1'b0;
  end
endmodule
