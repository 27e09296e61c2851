// fogrx_model_ffe: the feed-forward equaliser at boost code K (0..7), two tanh branches summed through the output
// pole (fitted per code by model/characterise.py to the eq bench's large-signal runs, model/params.md):
//     flat:   y_f = a_flat.K * tanh(v_pad / v_flat.K)
//     boost:  h = v_pad - LPF(v_pad, tau_hp),   y_h = a_hp.K * tanh(h / v_hp.K)
//     out:    v_ffe = LPF(y_f + y_h, tau_out)
// The code acts at once (the DAC steers its tails in well under a UI); the output pole smooths the step.
`timescale 1ps/1fs
module fogrx_model_ffe import fogrx_model_pkg::*; (
  input  logic       tick,
  input  real        vpad,
  input  logic [2:0] boost,
  output real        vffe
);
  real a_flat[8], v_flat[8], a_hp[8], v_hp[8];
  real k_hp, k_out;
  real lp = 0.0;                     // the high-pass branch's RC, as a low-pass of the pad
  initial begin
    vffe = 0.0;
    for (int k = 0; k < 8; k++) begin
      a_flat[k] = par($sformatf("ffe.a_flat.%0d", k));
      v_flat[k] = par($sformatf("ffe.v_flat.%0d", k));
      a_hp[k]   = par($sformatf("ffe.a_hp.%0d", k));
      v_hp[k]   = par($sformatf("ffe.v_hp.%0d", k));
      if (v_flat[k] <= 0.0 || v_hp[k] <= 0.0) $fatal(1, "fogrx_model_ffe: input scale <= 0 at code %0d", k);
    end
    k_hp  = kpole(par("ffe.tau_hp"));
    k_out = kpole(par("ffe.tau_out"));
  end

  always @(posedge tick) begin
    real h, y;
    h = vpad - lp;
    y = a_flat[boost] * $tanh(vpad / v_flat[boost]) + a_hp[boost] * $tanh(h / v_hp[boost]);
    lp   <= lp + k_hp * (vpad - lp);
    vffe <= vffe + k_out * (y - vffe);
  end
endmodule
