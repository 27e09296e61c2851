// fogrx_model_channel: pad differential voltage as the FIR of the channel's pulse response on the TX bits,
//     v_pad(t) = scale * sum_k s_k p(t - t_k),   s_k = 2 b_k - 1,
// p = chan_fir.txt (the pad's response to one +1 bit leaving at 0, sampled every DT from the bit's start; TX, channel,
// pads, term and the ffe's input load included), linearly interpolated at t - t_k, so a bit that leaves between steps
// (ppm offset, jitter) lands where it belongs. `scale` is the bench's channel scale (1 = the characterised channel).
// A self-contained parameter file (tests/cases/model_params_tt.txt) carries p as names chan.fir.0 .. chan.fir.<n-1>
// instead of the file beside it; the model takes those when chan.fir.0 is there.
//
// The sum, bit by bit (overlap-add). The model steps by exactly DT (tick), so at step n a bit that left at t_k sits at
//     (t_n - t_k) / DT = (n - n_k) + f_k,   n_k an integer, 0 <= f_k < 1 (both fixed when the bit arrives),
// and the equation at step n reads
//     v_pad(n) = scale * sum_k s_k (p[i] + f_k (p[i + 1] - p[i])),   i = n - n_k,   0 <= i <= np - 2
// (p's linear interpolation at (t - t_k) / DT, its floor taken once a bit instead of once a bit a step; the
// difference is the rounding of t - t_k, ~1e-10 of a sample). A bit's term is known for every step of its pulse
// when it arrives, so it is added then into the pad's samples ahead, y[n_k + i] for i from its arrival step to
// np - 2 (a bit adds nothing before it arrives, nor past the pulse's last sample), and v_pad(n) = scale * y[n].
// y[n] sums the bits in order of arrival, as a loop over the bits at step n would.
`timescale 1ps/1fs
module fogrx_model_channel import fogrx_model_pkg::*; (
  input  logic tick,
  input  logic bit_new,
  input  real  bit_t,
  input  logic bit_val,
  input  real  scale,
  output real  vpad
);
  localparam int NB = 256;         // UI of pulse allowed (a check below): the pulse must end within NB UI
  localparam int NP = NB * 32;     // samples kept: NB UI at DT = UI / 32; a power of 2, so y wraps by a mask
  real p[NP];                      // p[i], chan_fir
  real dp[NP];                     // p[i + 1] - p[i], the interpolation's slope a sample
  int  np;                         // samples of p
  real y[NP];                      // y[m mod NP]: the sum of the arrived bits' terms at step m (m >= n)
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
    for (i = 0; i < NP; i++) y[i] = 0.0;
  end

  // bit k's terms s_k (p[i] + f_k dp[i]) into the pad's samples ahead, y[n_k + i], i = i0 .. np - 2 (a function, so
  // that s_k, f_k and n_k are the simulator's locals)
  function automatic void add_pulse(int nk, int i0, real sk, real fk);
    for (int i = i0; i <= np - 2; i++) y[(nk + i) & (NP - 1)] += sk * (p[i] + fk * dp[i]);
  endfunction

  always @(posedge tick) begin
    real a;
    int ia;
    if (bit_new) begin
      // where the new bit sits now, in steps: a = (t_n - t_k) / DT = (n - n_k) + f_k
      a = (now_s() - bit_t) / DT;
      ia = int'($floor(a));
      if (np - 2 - ia >= NP) $fatal(1, "fogrx_model_channel: a bit %0d steps ahead of its time", -ia);
      add_pulse(n - ia, (ia > 0) ? ia : 0, bit_val ? 1.0 : -1.0, a - real'(ia));
    end
    vpad <= scale * y[n & (NP - 1)];
    y[n & (NP - 1)] = 0.0;         // free for step n + NP
    n <= n + 1;
  end
endmodule
