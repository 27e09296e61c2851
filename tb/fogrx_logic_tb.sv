// fogrx_logic_tb: the logic bench's Verilator top. fogrx_logic (rtl/) closed around the real-number lane
// fogrx_model_top (model/) on the lane's nets, a local 125 MHz reference and a reset. One case a run; the case's
// lane comes by plusargs (the model's own: +params, +ppm, +chan_scale) and these:
//   +max_cycles=N     the watchdog: refclk cycles before the run is stopped as hung (default 3000 = 24 us)
//   +hold_cycles=N    refclk cycles to run on after the first lock (default 500: 5000 bits)
//   +dead_lane=1      the logic sees all-zero words (samplers stuck low: design review R6)
//   +dead_ring=1      the logic sees no word clock
//   +ref_delay_ps=X   the reference starts X ps late: the count phase against the ring (design review R4)
//   +regs_test=1      after lock: register reads, a boost override, the loopback, a register restart
//   +regs_read=1      after the hold: the band (CODES), the hop count (HOPS) and the live icode read back
//   +trials=1         print each frequency count (`trial ...`)
//   (the model's drift plusargs, +dtemp_rate +drift_t0 +dtemp_span +dvdd_step +dvdd_t0, reach u_lane directly; the
//   bench prints the band-tracking hops, the largest frequency error across a hop and the codes' range in lock)
// The bench prints what it observed as `name = value`; benches/logic.py judges them. Monitors run every cycle:
// pd_en high while a frequency count runs or in any counting state (R5), lock with the checker out of sync.
`timescale 1ps/1fs
module fogrx_logic_tb;
  int max_cycles = 3000, hold_cycles = 500, dead_lane = 0, dead_ring = 0, regs_test = 0, trials = 0;
  real ref_delay_ps = 0.0, ppm = 0.0;

  logic refclk = 1'b0, rst_n = 1'b0, ref_run = 1'b0;
  always #4000 if (ref_run) refclk = ~refclk;  // 125 MHz

  logic [2:0] boost;
  logic [3:0] band, state;
  logic [7:0] icode, reg_rdata, reg_wdata = '0;
  logic [3:0] reg_addr = '0;
  logic       reg_we = 1'b0;
  logic [4:0] trim;
  logic pd_en, pc_sel, pc_cal, pcmp_ck, vco_start, pcmp_q, wclk_m, lock, band_fail, boost_unmet, counting;
  logic [9:0] d_m, e_m;
  logic [15:0] flags, err_count;

  fogrx_model_top u_lane (.boost, .band, .icode, .pd_en, .pc_sel, .pc_cal, .trim, .pcmp_ck, .vco_start,
                          .pcmp_q, .wclk(wclk_m), .d(d_m), .e(e_m));

  logic wclk;
  logic [9:0] d, e;
  assign wclk = (dead_ring != 0) ? 1'b0 : wclk_m;
  assign d    = (dead_lane != 0) ? 10'd0 : d_m;
  assign e    = (dead_lane != 0) ? 10'd0 : e_m;

  fogrx_logic u_logic (.refclk, .rst_n, .wclk, .d, .e, .pcmp_q, .boost, .band, .icode, .pd_en, .pc_sel, .pc_cal,
                       .trim, .pcmp_ck, .vco_start, .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
                       .lock, .band_fail, .boost_unmet, .flags, .state, .counting, .err_count);

  // ---------------------------------------------------------------- monitors
  int  cyc = 0, lock_cyc = -1, unlocks = 0, pd_viol = 0, pd_state_viol = 0, fail_cyc = -1, lock_insync_viol = 0;
  int  relock_cyc = -1, counting_cyc = 0;
  real f_verify = -1.0, f_sum = 0.0;
  int  f_n = 0, verify_delta = 99;
  logic lock_q = 1'b0;
  logic [3:0] st_q = '0;
  bit  in_regs_test = 1'b0;
  always @(posedge refclk) begin
    cyc <= cyc + 1;
    // R5: the proportional path is off while frequency is counted
    if (counting) counting_cyc <= counting_cyc + 1;
    if (counting && pd_en) pd_viol <= pd_viol + 1;
    if (state <= 4'd4 && pd_en) pd_state_viol <= pd_state_viol + 1;
    // lock is only held with the checker in sync (wclk-domain level, read through the logic's own flops)
    if (lock && !u_logic.u_seq.syn_s && !u_logic.u_seq.skip_prbs) lock_insync_viol <= lock_insync_viol + 1;
    if (lock && !lock_q && lock_cyc < 0) lock_cyc <= cyc;
    if (!lock && lock_q && !in_regs_test) unlocks <= unlocks + 1;
    if (state == 4'd8 && fail_cyc < 0) fail_cyc <= cyc;
    lock_q <= lock;
    st_q   <= state;
    // the verified frequency: the ring's code frequency when VERIFY passes
    if (st_q == 4'd4 && state == 4'd5) begin
      f_verify     <= u_lane.u_vco.f_code;
      verify_delta <= int'(u_logic.u_seq.delta);
    end
    // the locked frequency: mean code frequency over the hold (the integral path's aim is the data rate)
    if (lock && lock_cyc >= 0 && cyc > lock_cyc + hold_cycles / 2) begin
      f_sum <= f_sum + u_lane.u_vco.f_code;
      f_n   <= f_n + 1;
    end
    if (trials != 0 && state != st_q)
      $display("state t_us = %.3f %0d -> %0d icode = %0d preset = %0d prbs_synced = %0d err_any = %0d",
               $realtime * 1e-6, st_q, state, icode, u_logic.u_seq.preset, u_logic.u_prbs.synced,
               u_logic.u_prbs.err_any);
    if (trials != 0 && u_logic.u_seq.tp == 3'd4)
      $display("trial t_us = %.3f state = %0d band = %0d icode = %0d win = %0d delta = %0d f_mhz = %.3f",
               $realtime * 1e-6, state, u_logic.u_seq.band_r, icode, u_logic.u_seq.twin,
               u_logic.u_seq.delta, u_lane.u_vco.f_code * 1e-6);
  end

  // in lock (the hold's second half): the alex's up/dn periods at the ring against the logic's votes
  longint alex_up = 0, alex_dn = 0, alex_n = 0, lv_up = 0, lv_dn = 0;
  always @(posedge u_lane.ck[0])
    if (lock && lock_cyc >= 0 && cyc > lock_cyc + hold_cycles / 2 && !in_regs_test) begin
      alex_n <= alex_n + 1;
      if (u_lane.up && !u_lane.dn) alex_up <= alex_up + 1;
      if (u_lane.dn && !u_lane.up) alex_dn <= alex_dn + 1;
    end
  always @(posedge wclk)
    if (lock && lock_cyc >= 0 && cyc > lock_cyc + hold_cycles / 2 && !in_regs_test) begin
      lv_up <= lv_up + longint'(u_logic.u_cdr.n_up);
      lv_dn <= lv_dn + longint'(u_logic.u_cdr.n_dn);
    end


  `include "fogrx_hop_monitor.svh"

  // ---------------------------------------------------------------- register port
  task automatic reg_write(input logic [3:0] a, input logic [7:0] v);
    @(negedge refclk); reg_addr = a; reg_wdata = v; reg_we = 1'b1;
    @(negedge refclk); reg_we = 1'b0;
  endtask
  task automatic reg_read(input logic [3:0] a, output logic [7:0] v);
    @(negedge refclk); reg_addr = a;
    @(negedge refclk); v = reg_rdata;
  endtask

  // ---------------------------------------------------------------- the run
  logic [7:0] rv;
  int reg_id = -1, reg_codes_ok = 0, reg_status_ok = 0, reg_icode_diff = 99, boost_ovr_ok = 0, lpbk_ok = 0;
  int reg_err = -1, restart_seen = 0, regs_read = 0, reg_band_rb = -1, reg_band_own = -1, reg_hops = -1;
  string why = "end";
  initial begin
    void'($value$plusargs("max_cycles=%d", max_cycles));
    void'($value$plusargs("hold_cycles=%d", hold_cycles));
    void'($value$plusargs("dead_lane=%d", dead_lane));
    void'($value$plusargs("dead_ring=%d", dead_ring));
    void'($value$plusargs("regs_test=%d", regs_test));
    void'($value$plusargs("regs_read=%d", regs_read));
    void'($value$plusargs("trials=%d", trials));
    void'($value$plusargs("ref_delay_ps=%f", ref_delay_ps));
    void'($value$plusargs("ppm=%f", ppm));
    #(ref_delay_ps);
    ref_run = 1'b1;
    #100000 rst_n = 1'b1;  // 100 ns of reset
  end

  initial begin
    // run until the hold after lock is done, FAIL has held for 64 cycles, or the watchdog
    forever begin
      @(posedge refclk);
      if (cyc >= max_cycles) begin why = "watchdog"; break; end
      if (fail_cyc >= 0 && cyc >= fail_cyc + 64) begin why = "fail"; break; end
      if (lock_cyc >= 0 && cyc >= lock_cyc + hold_cycles) begin why = "hold"; break; end
    end
    if (regs_read != 0 && why == "hold") begin  // the read-back after tracking hops: band, hops, live icode
      reg_read(4'h5, rv); reg_band_rb = rv[3:0]; reg_band_own = rv[7];
      reg_read(4'hD, rv); reg_hops = rv;
      reg_read(4'h6, rv); reg_icode_diff = int'(rv) - int'(icode); if (reg_icode_diff < 0) reg_icode_diff = -reg_icode_diff;
    end
    if (regs_test != 0 && why == "hold") begin
      int t0;
      logic [15:0] e1;
      in_regs_test = 1'b1;
      reg_read(4'hF, rv); reg_id = rv;
      reg_read(4'h5, rv); reg_codes_ok = (rv[3:0] == band && rv[6:4] == boost);
      reg_read(4'h4, rv); reg_status_ok = (rv[3:0] == 4'd7 && rv[4] && rv[5]);
      reg_read(4'h6, rv); reg_icode_diff = int'(rv) - int'(icode); if (reg_icode_diff < 0) reg_icode_diff = -reg_icode_diff;
      reg_read(4'hA, rv); reg_err = rv; reg_read(4'hB, rv); reg_err += 256 * rv;
      reg_write(4'h2, 8'd5); reg_write(4'h0, 8'h02);
      repeat (3) @(posedge refclk);
      boost_ovr_ok = (boost == 3'd5);
      reg_write(4'h0, 8'h00);  // overrides off
      // loopback: the checker on its own generator, lock kept by skip_prbs through the switch of words; the
      // count must stop growing once in sync
      reg_write(4'h0, 8'h30);
      repeat (64) @(posedge refclk);
      e1 = err_count;
      repeat (64) @(posedge refclk);
      lpbk_ok = (lock && u_logic.u_prbs.synced && err_count == e1);
      reg_write(4'h0, 8'h10);  // back to the lane's words
      repeat (64) @(posedge refclk);
      reg_write(4'h0, 8'h00);
      repeat (8) @(posedge refclk);
      reg_write(4'h0, 8'h80);  // restart
      repeat (3) @(posedge refclk);  // lock is a flop after the state (rtl/fogrx_seq.sv): one cycle more
      restart_seen = (!lock);
      t0 = cyc;
      while (!lock && cyc < t0 + max_cycles) @(posedge refclk);
      if (lock) relock_cyc = cyc - t0;
    end
    $display("case_end = %s", why);
    $display("watchdog = %0d", why == "watchdog");
    $display("cycles = %0d", cyc);
    $display("lock = %0d", lock);
    $display("lock_time_us = %.4f", lock_cyc < 0 ? -1.0 : (real'(lock_cyc) * 8e-3 + ref_delay_ps * 1e-6));
    $display("unlocks = %0d", unlocks);
    $display("band = %0d", band);
    $display("boost = %0d", boost);
    $display("icode = %0d", icode);
    $display("trim = %0d", trim);
    $display("flags = %0d", flags);
    $display("band_fail = %0d", band_fail);
    $display("boost_unmet = %0d", boost_unmet);
    $display("restarts = %0d", u_logic.u_seq.restarts);
    $display("rails = %0d", u_logic.u_seq.rails);
    $display("state = %0d", state);
    $display("fail_cycle = %0d", fail_cyc);
    $display("err_count = %0d", err_count);
    $display("counting_cycles = %0d", counting_cyc);
    $display("pd_en_count_violations = %0d", pd_viol);
    $display("pd_en_state_violations = %0d", pd_state_viol);
    $display("lock_out_of_sync = %0d", lock_insync_viol);
    $display("verify_delta = %0d", verify_delta);
    $display("f_verify_err_pct = %.4f", f_verify < 0.0 ? 99.0 : (f_verify / 625e6 - 1.0) * 100.0);
    $display("alex_up_frac = %.4f", alex_n == 0 ? -1.0 : real'(alex_up) / real'(alex_n));
    $display("alex_dn_frac = %.4f", alex_n == 0 ? -1.0 : real'(alex_dn) / real'(alex_n));
    $display("logic_votes_up = %0d", lv_up);
    $display("logic_votes_dn = %0d", lv_dn);
    $display("hops_up = %0d", hops_up);
    $display("hops_dn = %0d", hops_dn);
    $display("hop_err_pct_max = %.4f", hop_err_max * 100.0);
    $display("icode_min_lock = %0d", icode_min_lk);
    $display("icode_max_lock = %0d", icode_max_lk);
    $display("band_min_lock = %0d", band_min_lk);
    $display("band_max_lock = %0d", band_max_lk);
    $display("dtemp_end = %.3f", u_lane.dtemp);
    $display("dvdd_end = %.4f", u_lane.dvdd);
    $display("f_lock_err_ppm = %.1f", f_n == 0 ? 1e6 : ((f_sum / f_n) / (625e6 * (1.0 + ppm * 1e-6)) - 1.0) * 1e6);
    if (regs_read != 0) begin
      $display("reg_band = %0d", reg_band_rb);
      $display("reg_band_own = %0d", reg_band_own);
      $display("reg_hops = %0d", reg_hops);
      $display("reg_icode_diff = %0d", reg_icode_diff);
    end
    if (regs_test != 0) begin
      $display("reg_id = %0d", reg_id);
      $display("reg_codes_ok = %0d", reg_codes_ok);
      $display("reg_status_ok = %0d", reg_status_ok);
      $display("reg_icode_diff = %0d", reg_icode_diff);
      $display("reg_err = %0d", reg_err);
      $display("boost_ovr_ok = %0d", boost_ovr_ok);
      $display("lpbk_ok = %0d", lpbk_ok);
      $display("restart_seen = %0d", restart_seen);
      $display("relock_us = %.4f", relock_cyc < 0 ? -1.0 : real'(relock_cyc) * 8e-3);
    end
    $finish;
  end
endmodule
