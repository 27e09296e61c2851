// fogrx_model_la: three limiting stages, one pole each; stage 3's swing is set by the cell's loop:
//     s1 = LPF(a1 tanh(v_ffe / v1), tau1),  s2 = LPF(a2 tanh(s1 / v2), tau2),  v_la = LPF(A tanh(s2 / v3), tau3)
//     dA/dt = k_sw (level - level_la)      A >= 0
// level is fogrx_model_bdet on the equaliser output (vsw), level_la the same chain on v_la through the dividers'
// ratio, read at its hold (the copy inside the cell). The error amplifier integrates their difference, so A
// settles where the two detectors read alike: on an 8/8 square wave at alpha times the input's level, on PRBS where
// the copy's reading of the limited waveform meets the bottom detector's reading of the equalised one.
// Outputs the present and the previous step's value, so a sampler can interpolate at its clock's exact time.
`timescale 1ps/1fs
module fogrx_model_la import fogrx_model_pkg::*; (
  input  logic tick,
  input  real  vffe,
  input  real  level,
  output real  vla,
  output real  vla_prev,
  output real  swing            // A, V peak differential
);
  real a1, v1, k1, a2, v2, k2, v3, k3, k_sw, level_la;
  real s1 = 0.0, s2 = 0.0;
  fogrx_model_bdet #(.COPY(1'b1)) u_copy (.tick, .vin(vla), .level(level_la));
  initial begin
    vla = 0.0; vla_prev = 0.0; swing = 0.0;
    a1 = par("la.a1"); v1 = par("la.v1"); k1 = kpole(par("la.tau1"));
    a2 = par("la.a2"); v2 = par("la.v2"); k2 = kpole(par("la.tau2"));
    v3 = par("la.v3"); k3 = kpole(par("la.tau3"));
    k_sw = par("la.k_sw") * DT;
    if (v1 <= 0.0 || v2 <= 0.0 || v3 <= 0.0) $fatal(1, "fogrx_model_la: input scale <= 0");
  end
  always @(posedge tick) begin
    s1 <= s1 + k1 * (a1 * $tanh(vffe / v1) - s1);
    s2 <= s2 + k2 * (a2 * $tanh(s1 / v2) - s2);
    swing <= (swing + k_sw * (level - level_la) > 0.0) ? swing + k_sw * (level - level_la) : 0.0;
    vla <= vla + k3 * (swing * $tanh(s2 / v3) - vla);
    vla_prev <= vla;
  end
endmodule
