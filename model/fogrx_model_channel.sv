// fogrx_model_channel: pad differential voltage as the FIR of the channel's pulse response on the TX bits,
//     v_pad(t) = scale * sum_k s_k p(t - t_k),   s_k = 2 b_k - 1,
// p = chan_fir.txt (the pad's response to one +1 bit leaving at 0, sampled every DT from the bit's start; TX, channel,
// pads, term and the ffe's input load included), linearly interpolated at t - t_k, so a bit that leaves between steps
// (ppm offset, jitter) lands where it belongs. `scale` is the bench's channel scale (1 = the characterised channel).
// A self-contained parameter file (tests/cases/model_params_tt.txt) carries p as names chan.fir.0 .. chan.fir.<n-1>
// instead of the file beside it; the model takes those when chan.fir.0 is there.
`timescale 1ps/1fs
module fogrx_model_channel import fogrx_model_pkg::*; (
  input  logic tick,
  input  logic bit_new,
  input  real  bit_t,
  input  logic bit_val,
  input  real  scale,
  output real  vpad
);
  localparam int NB = 256;         // bits kept: the pulse must end within NB UI
  real p[$];                       // chan_fir
  real bt[NB];
  real bs[NB];
  int  head = 0;
  int  nuse;                       // bits that can still reach the pad: pulse length / UI + 3

  initial begin
    int fd, n, i, last;
    string line, tok;
    real v;
    load();
    if (pv.exists("chan.fir.0")) begin
      for (i = 0; i < int'(par("chan.n")); i++) p.push_back(par($sformatf("chan.fir.%0d", i)));
      fd = 0;
    end else begin
      fd = $fopen(beside("chan_fir.txt"), "r");
      if (fd == 0) $fatal(1, "fogrx_model_channel: cannot open %s", beside("chan_fir.txt"));
    end
    while (fd != 0 && !$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n <= 0 || line.substr(0, 0) == "#") continue;
      // last whitespace-separated field of the line
      last = -1;
      for (i = line.len() - 1; i >= 0; i--)
        if (line.substr(i, i) != " " && line.substr(i, i) != "\n" && line.substr(i, i) != "\t" &&
            line.substr(i, i) != "\r") begin last = i; break; end
      if (last < 0) continue;
      for (i = last; i > 0; i--)
        if (line.substr(i - 1, i - 1) == " " || line.substr(i - 1, i - 1) == "\t") break;
      tok = line.substr(i, last);
      if ($sscanf(tok, "%f", v) == 1) p.push_back(v);
    end
    if (fd != 0) $fclose(fd);
    if (p.size() < 32) $fatal(1, "fogrx_model_channel: chan_fir.txt has %0d samples", p.size());
    if (pv.exists("chan.n") && int'(par("chan.n")) != p.size())
      $fatal(1, "fogrx_model_channel: chan.n = %0d but chan_fir.txt has %0d", int'(par("chan.n")), p.size());
    if (real'(p.size()) * DT > 0.95 * real'(NB) * UI)
      $fatal(1, "fogrx_model_channel: pulse longer than %0d UI", NB);
    for (i = 0; i < NB; i++) begin bt[i] = -1.0; bs[i] = 0.0; end
    nuse = int'($ceil(real'(p.size()) * DT / (0.95 * UI))) + 3;
  end

  always @(posedge tick) begin
    real t, a, fr, acc;
    int j, idx, h;
    h = head;
    if (bit_new) begin
      bt[h] = bit_t;
      bs[h] = bit_val ? 1.0 : -1.0;
      h = (h + 1) % NB;
      head <= h;
    end
    t = now_s();
    acc = 0.0;
    for (int m = 1; m <= nuse; m++) begin
      j = (h - m + NB) % NB;
      if (bs[j] == 0.0) continue;
      a = (t - bt[j]) / DT;
      if (a < 0.0 || a >= real'(p.size() - 1)) continue;
      idx = int'($floor(a));
      fr = a - real'(idx);
      acc += bs[j] * (p[idx] + fr * (p[idx + 1] - p[idx]));
    end
    vpad <= scale * acc;
  end
endmodule
