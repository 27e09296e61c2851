// fogrx_model_vco: the ring as a phase accumulator (phase in cycles, ck0 rising at whole cycles):
//     f_set = f(band, icode) * (1 + drift_per_c * dtemp + drift_per_v * dvdd)     (vco_table.txt, linear in icode)
//     f_code = LPF(f_set, t_code)                                                 (a code step settles)
//     f = f_code * (1 + kp_up * up - kp_dn * dn)                                  (up and dn together: no change)
//     phase += f * dt
// The four sampling phases rise at phase 0, 1/4, 1/2, 3/4 of a cycle (ck0, ck90, ck180, ck270; each high for half a
// cycle); for each, edge = 1 in the step where it rose and frac = where in that step (0..1), for the samplers'
// interpolation. dtemp, dvdd: temperature and supply relative to the corner the table was measured at.
// A self-contained parameter file carries the table as names vco.f.<band>.<icode> instead of vco_table.txt beside
// it; the model takes those when any is there.
`timescale 1ps/1fs
module fogrx_model_vco import fogrx_model_pkg::*; (
  input  logic       tick,
  input  logic [3:0] band,
  input  logic [7:0] icode,
  input  logic       up,
  input  logic       dn,
  input  real        dtemp,     // degC
  input  real        dvdd,      // V
  output logic [3:0] ck,        // ck[0] = ck0, [1] = ck90, [2] = ck180, [3] = ck270
  output logic [3:0] edge_now,
  output real        frac0, frac1, frac2, frac3,
  output real        f_now      // Hz, the ring's frequency this step
);
  localparam int NMAX = 256;
  real tab_f[16][$];
  int  tab_i[16][$];
  real kp_up, kp_dn, d_c, d_v, k_code;
  real ph = 0.0;
  real f_code = -1.0;

  initial begin
    int fd, n, b, ic;
    string line;
    real f;
    ck = 4'b1001;  // at phase 0: ck0 (high over [0, .5)) and ck270 (high over [.75, 1.25)) are high
    edge_now = 4'b0;
    frac0 = 0.0; frac1 = 0.0; frac2 = 0.0; frac3 = 0.0; f_now = 0.0;
    kp_up = par("vco.kp_up"); kp_dn = par("vco.kp_dn");
    d_c = par("vco.drift_per_c"); d_v = par("vco.drift_per_v");
    k_code = kpole(par("vco.t_code"));
    load();
    fd = 0;
    begin
      string nm;
      bit embedded = 0;
      if (pv.first(nm))
        do if (nm.len() > 6 && nm.substr(0, 5) == "vco.f.") embedded = 1; while (pv.next(nm));
      if (embedded) begin
        for (b = 0; b < 16; b++)
          for (ic = 0; ic < 256; ic++)
            if (pv.exists($sformatf("vco.f.%0d.%0d", b, ic))) begin
              tab_i[b].push_back(ic);
              tab_f[b].push_back(pv[$sformatf("vco.f.%0d.%0d", b, ic)]);
            end
      end else begin
        fd = $fopen(beside("vco_table.txt"), "r");
        if (fd == 0) $fatal(1, "fogrx_model_vco: cannot open %s", beside("vco_table.txt"));
      end
    end
    while (fd != 0 && !$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n <= 0 || line.substr(0, 0) == "#") continue;
      if ($sscanf(line, "%d %d %f", b, ic, f) != 3) continue;
      if (b < 0 || b > 15 || ic < 0 || ic > 255 || f <= 0.0) $fatal(1, "fogrx_model_vco: bad table line %s", line);
      // keep each band's points in icode order
      n = 0;
      while (n < tab_i[b].size() && tab_i[b][n] < ic) n++;
      tab_i[b].insert(n, ic);
      tab_f[b].insert(n, f);
    end
    if (fd != 0) $fclose(fd);
    for (b = 0; b < 16; b++)
      if (tab_i[b].size() < 2) $fatal(1, "fogrx_model_vco: band %0d has %0d table points", b, tab_i[b].size());
  end

  // f(band, icode): linear between the band's measured icodes, extrapolated from the end segments
  function automatic real f_table(int b, int ic);
    int j, n;
    n = tab_i[b].size();
    j = 0;
    while (j < n - 2 && tab_i[b][j + 1] < ic) j++;
    return tab_f[b][j] + (tab_f[b][j + 1] - tab_f[b][j]) * real'(ic - tab_i[b][j]) /
                         real'(tab_i[b][j + 1] - tab_i[b][j]);
  endfunction

  always @(posedge tick) begin
    real fs, fc, f, dph, x0;
    logic [3:0] e;
    real fr[4];
    fs = f_table(band, icode) * (1.0 + d_c * dtemp + d_v * dvdd);
    fc = (f_code < 0.0) ? fs : f_code + k_code * (fs - f_code);
    f = fc * (1.0 + ((up && !dn) ? kp_up : 0.0) - ((dn && !up) ? kp_dn : 0.0));
    dph = f * DT;
    for (int q = 0; q < 4; q++) begin
      x0 = ph - 0.25 * q;                       // phase past this clock's rising point
      if (x0 < 0.0) x0 += 1.0;
      e[q] = (x0 + dph >= 1.0);
      fr[q] = e[q] ? (1.0 - x0) / dph : 0.0;
    end
    ph = ph + dph;
    if (ph >= 1.0) ph -= 1.0;
    f_code <= fc;
    f_now <= f;
    edge_now <= e;
    frac0 <= fr[0]; frac1 <= fr[1]; frac2 <= fr[2]; frac3 <= fr[3];
    for (int q = 0; q < 4; q++) begin
      x0 = ph - 0.25 * q;
      if (x0 < 0.0) x0 += 1.0;
      ck[q] <= (x0 < 0.5);
    end
  end
endmodule
