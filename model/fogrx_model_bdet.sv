// fogrx_model_bdet: the bottom detector's reading of a differential waveform (V), as the cell builds it
// (cells/fogrx_bdet.spice): the preamp's pole, the two max followers in weak inversion charging Ch against the
// fixed release current, the RC to vsw:
//     x = LPF(gain v, tau_pre)
//     dH/dt = s_rel (cosh(g x / n) exp(-H / n) - 1)     H, the hold above its no-input level
//     level = LPF(H, tau_rc)                            vsw
// On a square wave of amplitude A the hold settles at n ln cosh(g A / n): square-law below n / g, g A - n ln 2
// above, so on PRBS the reading leans toward the waveform's mean square where a peak hold would read its peaks.
// The limiter's copy of the chain (COPY = 1) reads the limiter's output through the dividers' ratio (gain
// 1 / la.alpha) and is read at its hold, as the cell's error amplifier reads it.
`timescale 1ps/1fs
module fogrx_model_bdet import fogrx_model_pkg::*; #(
  parameter bit COPY = 1'b0
) (
  input  logic tick,
  input  real  vin,
  output real  level
);
  real g, n, h, k_pre, k_rc, gain;
  real x = 0.0, hold = 0.0;
  initial begin
    level = 0.0;
    g = par("bdet.g"); n = par("bdet.n"); h = par("bdet.s_rel") * DT;
    k_pre = kpole(par("bdet.tau_pre")); k_rc = kpole(par("bdet.tau_rc"));
    gain = COPY ? 1.0 / par("la.alpha") : 1.0;
    if (n <= 0.0 || h <= 0.0) $fatal(1, "fogrx_model_bdet: bdet.n or bdet.s_rel <= 0");
  end
  always @(posedge tick) begin
    real c, y, e;
    x = x + k_pre * (gain * vin - x);
    c = $cosh((g * x / n > 50.0) ? 50.0 : (g * x / n < -50.0) ? -50.0 : g * x / n);

    // implicit step of the hold: Newton from the larger of its release and its charge limit
    y = (hold - h > n * $ln(c)) ? hold - h : n * $ln(c);
    for (int i = 0; i < 5; i++) begin
      e = h * c * $exp(-y / n);
      y = y - (y - hold - e + h) / (1.0 + e / n);
    end
    hold = y;
    level <= COPY ? hold : level + k_rc * (hold - level);
  end
endmodule
