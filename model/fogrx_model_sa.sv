// fogrx_model_sa: a StrongARM sampler. At its clock's rising edge, which falls a fraction `frac` into the last step,
// the input is interpolated there, v = v_prev + frac (v_now - v_prev), and
//     q = [v > offset - hyst/2]  if q was 1,   [v > offset + hyst/2]  if q was 0
// (the previous decision is favoured by the hysteresis, fogrx_sa's design notes). q holds until the next edge.
`timescale 1ps/1fs
module fogrx_model_sa import fogrx_model_pkg::*; (
  input  logic tick,
  input  logic edge_now,      // the clock rose within the last step
  input  real  frac,          // where: 0 = the previous step, 1 = this one
  input  real  v_prev,
  input  real  v_now,
  output logic q
);
  real off, hyst;
  initial begin
    q = 1'b0;
    off = par("sa.offset"); hyst = par("sa.hyst");
  end
  always @(posedge tick) begin
    real v;
    if (edge_now) begin
      v = v_prev + frac * (v_now - v_prev);
      q <= v > (off + (q ? -0.5 : 0.5) * hyst);
    end
  end
endmodule
