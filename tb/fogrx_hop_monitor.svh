// fogrx_hop_monitor.svh: band tracking's monitor, included by tb/fogrx_logic_tb.sv and tb/fogrx_train_tb.sv
// inside their module (it names their u_logic, u_lane, wclk, refclk, lock, icode and band).
  // ---- band tracking (design review L4): hops, the ring's set frequency across each hop, the codes after lock.
  // hop_err: |f_code 3 ns after the hop's edge / f_code 4 ns before it - 1| (the ring's code filter t_code ~1 ns
  // has then settled 95 %; the drift between is below 0.01 % at the fastest ramp simulated)
  int  hops_up = 0, hops_dn = 0, icode_min_lk = 999, icode_max_lk = -1, band_min_lk = 99, band_max_lk = -1;
  real hop_err_max = 0.0;
  initial forever begin
    real f0, er;
    @(negedge wclk);
    if (u_logic.u_cdr.hop_up || u_logic.u_cdr.hop_dn) begin
      if (u_logic.u_cdr.hop_up) hops_up++;
      else hops_dn++;
      f0 = u_lane.u_vco.f_code;
      @(posedge wclk);
      #3000;
      er = u_lane.u_vco.f_code / f0 - 1.0;
      if (er < 0.0) er = -er;
      if (er > hop_err_max) hop_err_max = er;
    end
  end
  always @(posedge refclk)
    if (lock) begin
      if (int'(icode) < icode_min_lk) icode_min_lk = int'(icode);
      if (int'(icode) > icode_max_lk) icode_max_lk = int'(icode);
      if (int'(band) < band_min_lk) band_min_lk = int'(band);
      if (int'(band) > band_max_lk) band_max_lk = int'(band);
    end
