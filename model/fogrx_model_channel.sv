// fogrx_model_channel: pad differential voltage as the FIR of the channel's pulse response on the TX bits,
//     v_pad(t) = scale * sum_k s_k p(t - t_k),   s_k = 2 b_k - 1,
// p = chan_fir.txt (the pad's response to one +1 bit leaving at 0, sampled every DT from the bit's start; TX, channel,
// pads, term and the ffe's input load included), linearly interpolated at t - t_k, so a bit that leaves between steps
// (ppm offset, jitter) lands where it belongs. `scale` is the bench's channel scale (1 = the characterised channel).
// A self-contained parameter file (tests/cases/model_params_tt.txt) carries p as names chan.fir.0 .. chan.fir.<n-1>
// instead of the file beside it; the model takes those when chan.fir.0 is there.
//
// The sum, step by step. The model steps by exactly DT (tick), so at step n a bit that left at t_k sits at
//     (t_n - t_k) / DT = (n - n_k) + f_k,   n_k an integer, 0 <= f_k < 1 (both fixed when the bit arrives),
// and the equation at step n reads
//     v_pad(n) = scale * sum_k s_k (p[i_k] + f_k (p[i_k + 1] - p[i_k])),   i_k = n - n_k,   0 <= i_k <= np - 2,
// the same interpolation as (t - t_k) / DT with its floor, done once a bit instead of once a bit a step (the
// difference is the rounding of t - t_k, ~1e-10 of a sample). A bit outside 0 <= i_k <= np - 2 adds nothing (not
// yet left, or past the pulse's last sample); since i_k only grows, the oldest such bits leave the sum for good.
`timescale 1ps/1fs
module fogrx_model_channel import fogrx_model_pkg::*; (
  input  logic tick,
  input  logic bit_new,
  input  real  bit_t,
  input  logic bit_val,
  input  real  scale,
  output real  vpad
);
  localparam int NB = 256;         // bits kept (a power of 2: the ring's index wraps by a mask): the pulse must end within NB UI
  localparam int NP = NB * 32;     // pulse samples kept: NB UI at DT = UI / 32
  real p[NP];                      // p[i], chan_fir
  real dp[NP];                     // p[i + 1] - p[i], the interpolation's slope a sample
  int  np;                         // samples of p
  real bs[NB];                     // s_k = +-1 (0: no bit in this slot yet)
  real bf[NB];                     // f_k, the bit's fraction of a step
  int  bn[NB];                     // n_k, the step at which i_k = 0
  int  head = 0;                   // slot of the next bit
  int  tail = 0;                   // slot of the oldest bit still inside the pulse
  int  n = 0;                      // step count

  initial begin
    int fd, nr, i, last;
    string line, tok;
    real v;
    real q[$];                     // the pulse as read, then held in p
    load();
    if (pv.exists("chan.fir.0")) begin
      for (i = 0; i < int'(par("chan.n")); i++) q.push_back(par($sformatf("chan.fir.%0d", i)));
      fd = 0;
    end else begin
      fd = $fopen(beside("chan_fir.txt"), "r");
      if (fd == 0) $fatal(1, "fogrx_model_channel: cannot open %s", beside("chan_fir.txt"));
    end
    while (fd != 0 && !$feof(fd)) begin
      line = "";
      nr = $fgets(line, fd);
      if (nr <= 0 || line.substr(0, 0) == "#") continue;
      // last whitespace-separated field of the line
      last = -1;
      for (i = line.len() - 1; i >= 0; i--)
        if (line.substr(i, i) != " " && line.substr(i, i) != "\n" && line.substr(i, i) != "\t" &&
            line.substr(i, i) != "\r") begin last = i; break; end
      if (last < 0) continue;
      for (i = last; i > 0; i--)
        if (line.substr(i - 1, i - 1) == " " || line.substr(i - 1, i - 1) == "\t") break;
      tok = line.substr(i, last);
      if ($sscanf(tok, "%f", v) == 1) q.push_back(v);
    end
    if (fd != 0) $fclose(fd);
    if (q.size() < 32) $fatal(1, "fogrx_model_channel: chan_fir.txt has %0d samples", q.size());
    if (pv.exists("chan.n") && int'(par("chan.n")) != q.size())
      $fatal(1, "fogrx_model_channel: chan.n = %0d but chan_fir.txt has %0d", int'(par("chan.n")), q.size());
    if (real'(q.size()) * DT > 0.95 * real'(NB) * UI)
      $fatal(1, "fogrx_model_channel: pulse longer than %0d UI", NB);
    np = q.size();
    for (i = 0; i < NP; i++) begin
      p[i] = (i < np) ? q[i] : 0.0;
      dp[i] = (i < np - 1) ? q[i + 1] - q[i] : 0.0;
    end
    for (i = 0; i < NB; i++) begin bs[i] = 0.0; bf[i] = 0.0; bn[i] = 0; end
  end

  always @(posedge tick) begin
    real a, acc;
    int h, tl, i, ia;
    h = head;
    tl = tail;
    if (bit_new) begin
      // where the new bit sits now, in steps: a = (t_n - t_k) / DT = (n - n_k) + f_k
      a = (now_s() - bit_t) / DT;
      ia = int'($floor(a));
      bs[h] = bit_val ? 1.0 : -1.0;
      bf[h] = a - real'(ia);
      bn[h] = n - ia;
      h = (h + 1) & (NB - 1);
      if (h == tl) $fatal(1, "fogrx_model_channel: more than %0d bits inside the pulse", NB - 1);
      head <= h;
    end
    // the oldest bits past the pulse's last sample leave the sum
    while (tl != h && n - bn[tl] > np - 2) tl = (tl + 1) & (NB - 1);
    tail <= tl;
    acc = 0.0;
    for (int j = tl; j != h; j = (j + 1) & (NB - 1)) begin
      i = n - bn[j];
      if (i >= 0 && i <= np - 2) acc += bs[j] * (p[i] + bf[j] * dp[i]);
    end
    vpad <= scale * acc;
    n <= n + 1;
  end
endmodule
