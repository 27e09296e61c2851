// fogrx_model_alex: the half-rate Alexander detector with its retiming, register for register as cells/fogrx_alex:
//   on ck0:   b0 <= e0, c0 <= d1
//   on ck180: a0 <= d0; bank A = a0 (d0(k)), B = b0 (e0(k)), C = c0 (d1(k)), D = e1 (e1(k)), N = d0 (d0(k+1))
//   up = pd_en & ((B == C != A) | (D == N != C))   late on either edge of the period
//   dn = pd_en & ((A == B != C) | (C == D != N))   early on either edge
//   do0 eo0 do1 eo1 = A B C D of the bank (the demuxes take them at the next ck0)
// up/dn reach the ring t_updn after the ck0 edge that samples the last bit a vote uses (N = d0(k+1); model/params.md),
// that is t_updn - UI after the ck180 edge that loads the bank: a delay line of whole steps from that edge.
// pd_en gates the last gate at once.
`timescale 1ps/1fs
module fogrx_model_alex import fogrx_model_pkg::*; (
  input  logic tick,
  input  logic ck0,
  input  logic ck180,
  input  logic d0, e0, d1, e1,
  input  logic pd_en,
  output logic up,
  output logic dn,
  output logic do0, eo0, do1, eo1
);
  localparam int NDMAX = 256;
  logic a0 = 0, b0 = 0, c0 = 0;
  logic A = 0, B = 0, C = 0, D = 0, N = 0;
  logic [NDMAX-1:0] up_line = '0, dn_line = '0;
  int nd;
  initial begin
    // from the ck180 edge: t_updn less the half period (UI at 625 MHz); the step after the edge reads the new bank
    nd = int'((par("alex.t_updn") - UI) / DT + 0.5) - 1;
    if (par("alex.t_updn") < UI) $fatal(1, "fogrx_model_alex: t_updn %g s is shorter than the ck0 -> ck180 half period",
                                       par("alex.t_updn"));
    if (nd < 0) nd = 0;
    if (nd >= NDMAX) $fatal(1, "fogrx_model_alex: t_updn longer than %0d steps", NDMAX);
  end

  always @(posedge ck0) begin
    b0 <= e0;
    c0 <= d1;
  end
  always @(posedge ck180) begin
    a0 <= d0;
    A <= a0; B <= b0; C <= c0; D <= e1; N <= d0;
  end
  assign do0 = A, eo0 = B, do1 = C, eo1 = D;

  wire up_b = ((B == C) && (C != A)) || ((D == N) && (N != C));
  wire dn_b = ((A == B) && (B != C)) || ((C == D) && (D != N));
  always @(posedge tick) begin
    up_line <= {up_line[NDMAX-2:0], up_b};
    dn_line <= {dn_line[NDMAX-2:0], dn_b};
  end
  assign up = pd_en & up_line[nd];
  assign dn = pd_en & dn_line[nd];
endmodule
