// Reading of the parameter folder shared by the calibration models, and their seeded draws.

package tura_model_params_pkg;

  function automatic int open_file(string model, string folder, string name);
    int fd;
    fd = $fopen({folder, "/", name}, "r");
    if (fd == 0) $fatal(1, "%s: cannot open %s/%s", model, folder, name);
    return fd;
  endfunction

  // A name given on more than one line takes its last value
  function automatic real param(string model, string folder, string name);
    int    fd;
    int    fields;
    real   value;
    bit    found;
    string line, key, rest;
    fd = open_file(model, folder, "params.txt");
    found = 1'b0;
    while ($fgets(line, fd) != 0) begin
      fields = $sscanf(line, "%s %s", key, rest);
      if (fields < 1 || key.substr(0, 0) == "#" || key != name) continue;
      if (fields != 2 || $sscanf(rest, "%f", value) != 1) begin
        $fatal(1, "%s: params.txt: no number for %s in '%s'", model, name, line);
      end
      found = 1'b1;
    end
    $fclose(fd);
    if (!found) $fatal(1, "%s: params.txt has no %s", model, name);
    return value;
  endfunction

  // Gaussian draws from a fixed seed (Park-Miller, Box-Muller)
  function automatic real uniform(inout int state);
    state = int'((longint'(state) * 48271) % 2147483647);
    return (real'(state) + 0.5) / 2147483647.0;
  endfunction

  function automatic real gaussian(inout int state);
    real first;
    first = uniform(state);
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * uniform(state));
  endfunction

endpackage
