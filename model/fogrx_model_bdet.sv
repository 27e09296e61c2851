// fogrx_model_bdet: the bottom detector's level L of the equaliser output (V, peak differential = Vppd / 2), as the
// cell builds it (cells/fogrx_bdet.spice): a low-pass of 1-2 UI, the held peak of its magnitude, a slew-limited
// release, an RC to vsw:
//     x = |LPF(v_ffe, T_LP)|                 the chain's preamp pole: a one-UI overshoot averages away
//     H = x                    when x > H    max follower: the hold follows a long run at once
//     dH/dt = -S_rel           otherwise     Irel / Ch: dips at transitions and short runs are held
//     L = LPF(H, t_attack)                   the RC after the hold (an upward step: the hold, then this pole)
// S_rel from the characterised release: a 300 -> 150 mVppd step (model/characterise.py, dL = 75 mV) is a ramp of
// T_s = dL / S_rel then the RC, whose one-pole fit is about t_attack + T_s / 2, so S_rel = dL / (2 (t_release -
// t_attack)), with T_s at least 10 ns (the cell's 4 mV/ns on the hold is ~3.5 mV/ns of L: T_s ~ 21 ns).
`timescale 1ps/1fs
module fogrx_model_bdet import fogrx_model_pkg::*; #(
  parameter real INIT = 0.0         // starting hold and level (1.0 for the limiter's unit-amplitude copy)
) (
  input  logic tick,
  input  real  vffe,
  output real  level
);
  localparam real T_LP = 1.6e-9;    // s, the detector chain's low-pass (preamp output pole, cell header)
  localparam real DL_STEP = 0.075;  // V peak, the release step of the characterisation (300 -> 150 mVppd)
  real k_lp, k_rc, s_rel;
  real lp = 0.0, h = INIT;
  initial begin
    real t_s;
    level = INIT;
    t_s = 2.0 * (par("bdet.t_release") - par("bdet.t_attack"));
    if (t_s < 10e-9) t_s = 10e-9;
    s_rel = DL_STEP / t_s;
    k_lp = kpole(T_LP); k_rc = kpole(par("bdet.t_attack"));
  end
  always @(posedge tick) begin
    real x, hn;
    x = (lp < 0.0) ? -lp : lp;
    hn = (x > h) ? x : ((h - s_rel * DT > x) ? h - s_rel * DT : x);
    lp <= lp + k_lp * (vffe - lp);
    h <= hn;
    level <= level + k_rc * (hn - level);
  end
endmodule
