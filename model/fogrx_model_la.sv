// fogrx_model_la: three limiting stages, one pole each; stage 3's swing follows the bottom detector:
//     s1 = LPF(a1 tanh(v_ffe / v1), tau1),  s2 = LPF(a2 tanh(s1 / v2), tau2),  s3 = LPF(a3 tanh(s2 / v3), tau3)
//     a3 = LPF(alpha * L / kappa, tau_sw)   (the swing loop, L from fogrx_model_bdet on the equaliser output)
// The cell closes its loop on the same detector chain driven by its own output (cells/fogrx_bdet.spice header):
// it makes the detector's readings of both outputs equal (by the chains' dividers, alpha), not the la's amplitude
// and the ffe's long-run level. kappa is that chain's reading of the la output per volt of swing (a second
// fogrx_model_bdet on v_la, divided by a3: ~1 for long runs, less for PRBS and at small swings, where the hold's
// fixed slew droops more), so alpha * L / kappa is the amplitude at which the two readings agree. kappa is held in
// [0.5, 1.5] while the copy starts.
// Outputs the present and the previous step's value, so a sampler can interpolate at its clock's exact time.
`timescale 1ps/1fs
module fogrx_model_la import fogrx_model_pkg::*; (
  input  logic tick,
  input  real  vffe,
  input  real  level,
  input  real  kappa,
  output real  vla,
  output real  vla_prev,
  output real  swing            // a3, V peak differential
);
  real a1, v1, k1, a2, v2, k2, v3, k3, alpha, k_sw;
  real s1 = 0.0, s2 = 0.0;
  initial begin
    vla = 0.0; vla_prev = 0.0; swing = 0.0;
    a1 = par("la.a1"); v1 = par("la.v1"); k1 = kpole(par("la.tau1"));
    a2 = par("la.a2"); v2 = par("la.v2"); k2 = kpole(par("la.tau2"));
    v3 = par("la.v3"); k3 = kpole(par("la.tau3"));
    alpha = par("la.alpha"); k_sw = kpole(par("la.tau_sw"));
    if (v1 <= 0.0 || v2 <= 0.0 || v3 <= 0.0) $fatal(1, "fogrx_model_la: input scale <= 0");
  end
  always @(posedge tick) begin
    s1 <= s1 + k1 * (a1 * $tanh(vffe / v1) - s1);
    s2 <= s2 + k2 * (a2 * $tanh(s1 / v2) - s2);
    swing <= swing + k_sw * (alpha * level / ((kappa < 0.5) ? 0.5 : (kappa > 1.5) ? 1.5 : kappa) - swing);
    vla <= vla + k3 * (swing * $tanh(s2 / v3) - vla);
    vla_prev <= vla;
  end
endmodule
