// rnm_pkg: shared helpers of the Adsteer real-number model.
//
// Every block model reads its parameters from one params text file, named by the
// +params=FILE plusarg: 'name value' lines, SI units, the unit in the name, '#'
// comments, arrays as name_<i>. The file is written by benches/model.py from the
// block simulations of the run's corner (or model/params_tt.txt, generated). A
// missing name, a missing file or a garbled line stops the simulation ($fatal):
// a model never runs on a silent default. reload() reads a second file mid-run.
`timescale 1ps/1ps
package rnm_pkg;
  real   tab_q[string];
  string stab_q[string];
  bit    loaded_q = 1'b0;

  bit    reload_q[string];   // the names the last reload() read

  // Read a params file into the table: each name read replaces its value.
  function automatic void read_file(string fn, bit is_reload);
    int fd;
    string line, key, sval;
    real v;
    int n, lineno;
    fd = $fopen(fn, "r");
    if (fd == 0) $fatal(1, "rnm: cannot open params file %s", fn);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      if (line.len() < 2 || line[0] == "#" || line[0] == "\n") continue;
      n = $sscanf(line, "%s %s", key, sval);
      if (n != 2) $fatal(1, "rnm: %s:%0d: expected 'name value'", fn, lineno);
      stab_q[key] = sval;
      if (is_reload) reload_q[key] = 1'b1;
      if (key.len() > 5 && key.substr(key.len() - 5, key.len() - 1) == "_file") continue;
      n = $sscanf(sval, "%f", v);
      if (n != 1) $fatal(1, "rnm: %s:%0d: not a number: %s", fn, lineno, sval);
      tab_q[key] = v;
    end
    $fclose(fd);
  endfunction

  // Load the params file once (first call of any getter).
  function automatic void load();
    string fn;
    if (loaded_q) return;
    if (!$value$plusargs("params=%s", fn)) $fatal(1, "rnm: no +params=FILE given");
    read_file(fn, 1'b0);
    loaded_q = 1'b1;
  endfunction

  // A second params file read in the middle of a run (the model harness's mode track):
  // its names replace the first file's values; the blocks that read them must be told
  // to read them again (their load_params()). reloaded(name) says whether this file
  // gave the name, so that a caller can refuse a file that lacks one (a value kept
  // from the first file would be a silent default).
  function automatic void reload(string fn);
    load();
    reload_q.delete();
    read_file(fn, 1'b1);
  endfunction

  function automatic bit reloaded(string name);
    return reload_q.exists(name);
  endfunction

  // A real parameter by name.
  function automatic real get(string name);
    load();
    if (!tab_q.exists(name)) $fatal(1, "rnm: parameter %s missing from the params file", name);
    return tab_q[name];
  endfunction

  // A real parameter of an array, name_<i>.
  function automatic real geti(string name, int i);
    return get($sformatf("%s_%0d", name, i));
  endfunction

  // A file name parameter (names ending in _file).
  function automatic string gets(string name);
    load();
    if (!stab_q.exists(name)) $fatal(1, "rnm: parameter %s missing from the params file", name);
    return stab_q[name];
  endfunction

  // Check that a real lies in [lo, hi]; reals are tested against ranges, never for
  // equality. A value outside stops the run.
  function automatic void check_range(string what, real v, real lo, real hi);
    if (!(v >= lo && v <= hi))
      $fatal(1, "rnm: %s = %g outside %g .. %g", what, v, lo, hi);
  endfunction

  // First-order lag over one step dt: y += (x - y) (1 - exp(-dt / tau)).
  // Hazard: tau <= 0 would divide by zero; it is checked where tau is read, and
  // the exact exponential form is stable for any dt / tau (no forward Euler).
  function automatic real lag_alpha(real dt_s, real tau_s);
    return 1.0 - $exp(-dt_s / tau_s);
  endfunction

  // tanh without overflow: exp of a large argument is clipped at |x| = 20
  // (tanh(20) = 1 to 17 digits).
  function automatic real tanh_safe(real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction
endpackage
