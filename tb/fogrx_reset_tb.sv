// fogrx_reset_tb: the Icarus reset test. fogrx_logic with both clocks running (refclk 125 MHz, wclk 125.3 MHz,
// unrelated phase), words and pcmp_q at fixed levels, reset asserted mid-run and released. From 1 ns after
// reset asserts, every output is sampled at each refclk and wclk edge for 300 refclk cycles after release: any
// x or z on any output is a failure. Prints `reset_samples = N` and `reset_unknown = N`.
`timescale 1ps/1ps
module fogrx_reset_tb;
  logic refclk = 1'b0, wclk = 1'b0, rst_n = 1'b1;
  always #4000 refclk = ~refclk;
  always #3990 wclk = ~wclk;
  logic [9:0] d = 10'b0110100111, e = 10'b1101001110;
  logic pcmp_q = 1'b0;
  logic [3:0] reg_addr = 4'h4;
  logic [7:0] reg_wdata = 8'h00;
  logic reg_we = 1'b0;

  logic [2:0] boost;
  logic [3:0] band, state;
  logic [7:0] icode, reg_rdata;
  logic pd_en, pc_sel, pc_cal, pcmp_ck, vco_start, lock, band_fail, boost_unmet, counting;
  logic [4:0] trim;
  logic [15:0] flags, err_count;

  fogrx_logic dut (.refclk, .rst_n, .wclk, .d, .e, .pcmp_q, .boost, .band, .icode, .pd_en, .pc_sel, .pc_cal,
                   .trim, .pcmp_ck, .vco_start, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .lock, .band_fail,
                   .boost_unmet, .flags, .state, .counting, .err_count);

  wire [89:0] outs = {boost, band, icode, pd_en, pc_sel, pc_cal, trim, pcmp_ck, vco_start, reg_rdata, lock,
                      band_fail, boost_unmet, flags, state, counting, err_count};
  integer samples = 0, unknown = 0, checking = 0;
  task automatic sample;
    if (checking) begin
      samples = samples + 1;
      if ($isunknown(outs)) begin
        unknown = unknown + 1;
        if (unknown <= 5) $display("unknown output at %0t ps: %b", $time, outs);
      end
    end
  endtask
  always @(posedge refclk) sample();
  always @(negedge refclk) sample();
  always @(posedge wclk) sample();

  initial begin
    #20000 rst_n = 1'b0;          // reset asserts while both clocks run (power-up flops are x until here)
    #1000 checking = 1;
    sample();
    #80000 rst_n = 1'b1;
    repeat (300) @(posedge refclk);
    pcmp_q = 1'b1;                // the comparison's output changes: outputs stay known
    repeat (100) @(posedge refclk);
    $display("reset_samples = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end
endmodule
