// fogrx_model_pkg: the real-number model's time step and its parameter file (model/params.md is the contract).
// One file a corner, `model_params.txt`: a line each `name value` (SI units), `#` starts a comment line; beside it
// chan_fir.txt (pad response to one +1 bit, one value a line, the last field of a line is read) and vco_table.txt
// (`band icode f` lines). The path comes from `+params=PATH`; a name the model asks for and the file lacks stops
// the run ($fatal): a model never runs on a default.
`timescale 1ps/1fs
package fogrx_model_pkg;
  localparam real UI = 800e-12;         // s, 1.25 Gb/s
  localparam real DT = UI / 32.0;       // s, the model's fixed step (25 ps)
  localparam real DT_PS = DT * 1e12;    // the same in the time unit (1 ps)

  real   pv[string];
  bit    loaded = 1'b0;
  string params_path = "";

  function automatic void load();
    int fd, n;
    string line, name;
    real v;
    if (loaded) return;
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "fogrx model: no +params=PATH");
    fd = $fopen(params_path, "r");
    if (fd == 0) $fatal(1, "fogrx model: cannot open %s", params_path);
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n <= 0 || line.len() == 0 || line.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %f", name, v);
      if (n == 2) pv[name] = v;
    end
    $fclose(fd);
    loaded = 1'b1;
  endfunction

  // a parameter by name (model/params.md); missing -> stop
  function automatic real par(string name);
    load();
    if (!pv.exists(name)) $fatal(1, "fogrx model: %s has no `%s`", params_path, name);
    return pv[name];
  endfunction

  // a file beside the parameter file
  function automatic string beside(string file);
    int k;
    load();
    for (k = params_path.len() - 1; k >= 0; k--)
      if (params_path.substr(k, k) == "/") return {params_path.substr(0, k), file};
    return file;
  endfunction

  // one-pole low-pass per step, exact for a held input: y += (1 - exp(-dt/tau)) (x - y)
  function automatic real kpole(real tau);
    return (tau <= 0.0) ? 1.0 : 1.0 - $exp(-DT / tau);
  endfunction

  // lane time in seconds at the current tick
  function automatic real now_s();
    return $realtime * 1e-12;
  endfunction
endpackage
