// fogrx_model_pcmp: the power comparison, one squarer time-shared within the window (docs/interfaces.md):
//     x = v_la if (pc_sel | pc_cal) else v_ffe;   g = gain (1 + path_mismatch) on the equaliser path, gain on the la
//     pwr = LPF(g x^2, sqr.tau);   hold A tracks pwr while pc_sel = 0, hold B while pc_sel = 1 (each keeps its value
//     through the other phase);  at pcmp_ck rising:  q = [A - B + offset - trim * trim_lsb + e > 0]
// with e = pcmp.resid - pcmp.centre outside calibration (the mismatch-run residual the trim cannot see, and the half
// unit the cell adds to phase B then, which centres the 0 to 1 LSB the trim search leaves) and 0 while pc_cal = 1,
// where both phases see the same signal and the trim is searched. q holds until the next decision.
`timescale 1ps/1fs
module fogrx_model_pcmp import fogrx_model_pkg::*; (
  input  logic       tick,
  input  real        vffe,
  input  real        vla,
  input  logic       pc_sel,
  input  logic       pc_cal,
  input  logic [4:0] trim,
  input  logic       pcmp_ck,
  output logic       pcmp_q,
  output real        hold_a,
  output real        hold_b,
  output real        pwr
);
  real gain, k_s, pm, lsb, off, resid, centre;
  logic ck_d = 1'b0;
  initial begin
    pcmp_q = 1'b0; hold_a = 0.0; hold_b = 0.0; pwr = 0.0;
    gain = par("sqr.gain"); k_s = kpole(par("sqr.tau")); pm = par("sqr.path_mismatch");
    lsb = par("pcmp.trim_lsb"); off = par("pcmp.offset"); resid = par("pcmp.resid");
    centre = par("pcmp.centre");
  end
  always @(posedge tick) begin
    real x, g, p;
    if (pc_sel || pc_cal) begin x = vla;  g = gain; end
    else                  begin x = vffe; g = gain * (1.0 + pm); end
    p = pwr + k_s * (g * x * x - pwr);
    pwr <= p;
    if (!pc_sel) hold_a <= p; else hold_b <= p;
    ck_d <= pcmp_ck;
    if (pcmp_ck && !ck_d)
      pcmp_q <= (hold_a - hold_b + off - real'(trim) * lsb + (pc_cal ? 0.0 : resid - centre)) > 0.0;
  end
endmodule
