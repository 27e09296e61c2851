// fogrx_model_demux: 1:5 demultiplexer of one sample stream, registers as cells/fogrx_demux: a 5-bit shift register on
// ck rising (the newest bit enters q4's place, q0 holds the oldest), and a parallel register that takes the shift
// register's content at the ck rising edge where load = 1; q changes only then.
`timescale 1ps/1fs
module fogrx_model_demux (
  input  logic       ck,
  input  logic       load,
  input  logic       d,
  output logic [4:0] q
);
  logic [4:0] sr = '0;
  initial q = '0;
  always @(posedge ck) begin
    if (load) q <= sr;
    sr <= {d, sr[4:1]};
  end
endmodule
