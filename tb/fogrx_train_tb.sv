// fogrx_train_tb: training on the model. The logic's top fogrx_logic (rtl/) closed around fogrx_model_top (model/)
// on the lane's nets (docs/interfaces.md), with the local 125 MHz reference and a reset; the TX's offset and the
// model's parameters come by plusargs (fogrx_model_top). Runs to +t_stop=s (default 26 us), writes the training
// trace (+trace_file=PATH: a line at every change of codes, state or lock) and prints its figures as `name = value`.
//   +stop_on_fail=1   end the run 200 UI after the sequencer enters FAIL (state 8). FAIL is left only on reset or a
//                     register restart, which this bench drives neither, so the lane cannot lock after it; the
//                     model's eye dump window (+eye_t0, +eye_t1) is moved to those last 200 UI. t_end_s says when
//                     the run ended.
//   +sj_file=PATH     a staircase of sinusoidal jitter after training (model/train.py jtol): the file's lines are
//                     `t_s amp_uipk eye_t0_s eye_t1_s`; from t_s on the TX's jitter amplitude is amp_uipk (the
//                     model's +sj_freq and +sj_t0 set its frequency and phase) and the eye dump covers
//                     [eye_t0_s, eye_t1_s]. Steps begin at whole periods of the jitter, where its phase is zero.
//   +stop_on_unlock=1 end the run when lock falls after it rose (a staircase ends at the step that lost lock).
// Band tracking (design review L4): the run also prints the hops up and down, the largest frequency error across a
// hop and the codes' range in lock; the model's drift plusargs (+dtemp_rate, +dtemp_span, +dvdd_step, ...) set the
// ramp and the supply steps.
`timescale 1ps/1fs
module fogrx_train_tb;
  real t_stop = 26e-6;
  logic refclk = 1'b0, rst_n = 1'b0;
  always #4000 refclk = ~refclk;                  // 125 MHz, the local reference

  logic [2:0] boost;
  logic [3:0] band, state;
  logic [7:0] icode, reg_rdata;
  logic [4:0] trim;
  logic pd_en, pc_sel, pc_cal, pcmp_ck, vco_start, pcmp_q, wclk, lock, band_fail, boost_unmet, counting;
  logic [9:0] d, e;
  logic [15:0] flags, err_count;

  fogrx_model_top u_lane (.boost, .band, .icode, .pd_en, .pc_sel, .pc_cal, .trim, .pcmp_ck, .vco_start,
                          .pcmp_q, .wclk, .d, .e);
  fogrx_logic u_logic (.refclk, .rst_n, .wclk, .d, .e, .pcmp_q, .boost, .band, .icode, .pd_en, .pc_sel, .pc_cal,
                       .trim, .pcmp_ck, .vco_start, .reg_addr(4'd0), .reg_wdata(8'd0), .reg_we(1'b0), .reg_rdata,
                       .lock, .band_fail, .boost_unmet, .flags, .state, .counting, .err_count);

  // ---- trace and lock time
  string trace_path;
  int tfd = 0;
  real t_lock = -1.0, t_unlock = -1.0, t_fail = -1.0;
  logic [31:0] last = '1;
  initial begin
    void'($value$plusargs("t_stop=%f", t_stop));
    if ($value$plusargs("trace_file=%s", trace_path)) begin
      tfd = $fopen(trace_path, "w");
      if (tfd == 0) $fatal(1, "fogrx_train_tb: cannot write %s", trace_path);
      $fdisplay(tfd, "# t_s band boost icode trim lock state flags pd_en pc_cal");
    end
    #100000 rst_n = 1'b1;                           // 100 ns of reset
  end
  always @(posedge refclk) begin
    logic [31:0] now;
    now = {band, boost, icode, trim, lock, state, pd_en, pc_cal, 4'd0};
    if (now != last && tfd != 0)
      $fdisplay(tfd, "%.6e %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime * 1e-12, band, boost, icode, trim,
                lock, state, flags, pd_en, pc_cal);
    last <= now;
    if (lock && t_lock < 0.0) t_lock = $realtime * 1e-12;
    if (!lock && t_lock >= 0.0 && t_unlock < 0.0) t_unlock = $realtime * 1e-12;
    if (state == 4'd8 && t_fail < 0.0) t_fail = $realtime * 1e-12;
  end


  `include "fogrx_hop_monitor.svh"

  // ---- ends of the run: t_stop, FAIL (+stop_on_fail), a loss of lock (+stop_on_unlock)
  int stop_on_fail = 0, stop_on_unlock = 0;
  real t_end = -1.0;
  event run_end;
  initial begin
    void'($value$plusargs("stop_on_fail=%d", stop_on_fail));
    void'($value$plusargs("stop_on_unlock=%d", stop_on_unlock));
    #(t_stop * 1e12);
    ->run_end;
  end
  initial begin
    if (stop_on_fail != 0) begin
      wait (state == 4'd8);
      if ($realtime + 200.0 * 800.0 + 8000.0 < t_stop * 1e12) begin  // else t_stop ends the run as usual
        u_lane.eye_t0 = $realtime * 1e-12;
        u_lane.eye_t1 = $realtime * 1e-12 + 200.0 * 800e-12;
        #(200.0 * 800.0 + 8000.0);
        ->run_end;
      end
    end
  end
  initial begin
    if (stop_on_unlock != 0) begin
      wait (t_lock >= 0.0);
      wait (!lock);
      #8000;
      ->run_end;
    end
  end

  // ---- the jitter staircase (+sj_file)
  string sj_path;
  initial begin
    int fd, n;
    real ts, amp, e0, e1;
    if ($value$plusargs("sj_file=%s", sj_path)) begin
      fd = $fopen(sj_path, "r");
      if (fd == 0) $fatal(1, "fogrx_train_tb: cannot read %s", sj_path);
      while (!$feof(fd)) begin
        n = $fscanf(fd, "%f %f %f %f\n", ts, amp, e0, e1);
        if (n != 4) break;
        if (ts * 1e12 > $realtime) #(ts * 1e12 - $realtime);
        u_lane.u_fe.sj_amp = amp;
        u_lane.eye_t0 = e0;
        u_lane.eye_t1 = e1;
      end
      $fclose(fd);
    end
  end

  initial begin
    @(run_end);
    t_end = $realtime * 1e-12;
    $display("t_end_s = %.6e", t_end);
    $display("band = %0d", band);
    $display("boost = %0d", boost);
    $display("icode = %0d", icode);
    $display("trim = %0d", trim);
    $display("lock = %0d", lock);
    $display("lock_time_s = %.6e", t_lock);
    $display("unlock_time_s = %.6e", t_unlock);
    $display("fail_time_s = %.6e", t_fail);
    $display("flags = %0d", flags);
    $display("band_fail = %0d", band_fail);
    $display("boost_unmet = %0d", boost_unmet);
    $display("state = %0d", state);
    $display("err_count = %0d", err_count);
    $display("hops_up = %0d", hops_up);
    $display("hops_dn = %0d", hops_dn);
    $display("hop_err_pct_max = %.4f", hop_err_max * 100.0);
    $display("icode_min_lock = %0d", icode_min_lk);
    $display("icode_max_lock = %0d", icode_max_lk);
    $display("band_min_lock = %0d", band_min_lk);
    $display("band_max_lock = %0d", band_max_lk);
    $display("dtemp_end = %.3f", u_lane.dtemp);
    $display("dvdd_end = %.4f", u_lane.dvdd);
    if (tfd != 0) $fclose(tfd);
    $finish;
  end
endmodule
