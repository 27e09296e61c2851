// fogrx_model_lane: the model lane at fixed codes (no logic): boost, band, icode, trim from plusargs (+boost=N
// +band=N +icode=N +trim=N), the proportional path on (pd_en = 1) from +pd_t0=s, comparison idle, run to +t_stop=s.
// Used by benches/model.py and model/train.py to run the model by itself (phase acquisition with frozen icode,
// the eye at given codes); the words, eye and power go to the files fogrx_model_top's plusargs name.
`timescale 1ps/1fs
module fogrx_model_lane;
  int   boost_i = 0, band_i = 0, icode_i = 128, trim_i = 0;
  real  t_stop = 2e-6, pd_t0 = 0.0;
  logic [2:0] boost;
  logic [3:0] band;
  logic [7:0] icode;
  logic [4:0] trim;
  logic pd_en = 1'b0, pcmp_q, wclk;
  logic [9:0] d, e;
  initial begin
    void'($value$plusargs("boost=%d", boost_i));
    void'($value$plusargs("band=%d", band_i));
    void'($value$plusargs("icode=%d", icode_i));
    void'($value$plusargs("trim=%d", trim_i));
    void'($value$plusargs("t_stop=%f", t_stop));
    void'($value$plusargs("pd_t0=%f", pd_t0));
    boost = boost_i[2:0]; band = band_i[3:0]; icode = icode_i[7:0]; trim = trim_i[4:0];
    if (pd_t0 > 0.0) #(pd_t0 * 1e12);
    pd_en = 1'b1;
  end
  initial begin
    #(t_stop * 1e12);
    $display("t_stop = %g", t_stop);
    $finish;
  end
  fogrx_model_top u_top (.boost, .band, .icode, .pd_en, .pc_sel(1'b0), .pc_cal(1'b0), .trim, .pcmp_ck(1'b0),
                         .vco_start(1'b0), .pcmp_q, .wclk, .d, .e);
endmodule
