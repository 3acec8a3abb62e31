package model_parameters;

  // every block reads its own figures, by name, from the file given as +parameters=PATH
  function automatic real parameter_search(input string name, input real fallback, input bit required);
    string path, key;
    real value;
    int file;

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: no +parameters= file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: can't open %s", path);
    while ($fscanf(file, "%s %f\n", key, value) == 2)
      if (key == name) begin
        $fclose(file);
        return value;
      end
    $fclose(file);
    if (required) $fatal(1, "model: %s is missing from %s", name, path);
    return fallback;
  endfunction

  function automatic real parameter_value(input string name);
    return parameter_search(name, 0.0, 1);
  endfunction

  // a parameter that older parameter files may lack
  function automatic real parameter_or(input string name, input real fallback);
    return parameter_search(name, fallback, 0);
  endfunction

  // unit normal value from two uniform draws (Box and Muller)
  function automatic real gaussian(input int first, input int second);
    real u1, u2;

    u1 = ($unsigned(first) + 1.0) / 4294967297.0;
    u2 = ($unsigned(second) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // noise stays off under +noiseless, for the residue comparison with the transistors
  function automatic bit noisy();
    return !$test$plusargs("noiseless");
  endfunction

  function automatic int seed(input int stream);
    int value;

    if (!$value$plusargs("seed=%d", value)) value = 1;
    return value * 7919 + stream;
  endfunction

endpackage
