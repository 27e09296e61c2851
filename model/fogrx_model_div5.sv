// fogrx_model_div5: divide ckw by five, as cells/fogrx_div5. A count c = 0..4 on ck rising; load is high for the one
// ck period before the edge where c returns to 0 (the edge that takes the word), and wclk rises two ck periods after
// that edge (c = 2) and falls at the next taking edge (c = 0), so the words are stable across its rising edge.
`timescale 1ps/1fs
module fogrx_model_div5 (
  input  logic ck,
  output logic wclk,
  output logic load
);
  logic [2:0] c = 3'd0;
  initial begin wclk = 1'b0; load = 1'b0; end
  always @(posedge ck) begin
    logic [2:0] cn;
    cn = (c >= 3'd4) ? 3'd0 : c + 3'd1;   // self-starting: any state counts back into 0..4
    c <= cn;
    load <= (cn == 3'd4);
    wclk <= (cn >= 3'd2);
  end
endmodule
