// fogrx_model_bdet: the bottom detector's level L of the equaliser output (V, peak differential), an envelope of
// |v_ffe| with separate attack (rising) and release (falling) time constants:
//     dL/dt = (|v_ffe| - L) / t_attack   when |v_ffe| > L,    (|v_ffe| - L) / t_release   otherwise.
// Both are tens of ns (many UI), so L settles near the long-run level, not the overshoot (architecture, R2).
`timescale 1ps/1fs
module fogrx_model_bdet import fogrx_model_pkg::*; (
  input  logic tick,
  input  real  vffe,
  output real  level
);
  real k_att, k_rel;
  initial begin
    level = 0.0;
    k_att = kpole(par("bdet.t_attack"));
    k_rel = kpole(par("bdet.t_release"));
  end
  always @(posedge tick) begin
    real x;
    x = (vffe < 0.0) ? -vffe : vffe;
    level <= level + ((x > level) ? k_att : k_rel) * (x - level);
  end
endmodule
