// block figures written by benches/model.py, one "name = value" a line, read once
package parameters;

  string names[$];
  real numbers[$];

  function automatic void load();
    string path, line, key;
    int handle;
    real number;
    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "no +parameters=FILE given");
    handle = $fopen(path, "r");
    if (handle == 0) $fatal(1, "cannot open parameter file %s", path);
    while (!$feof(handle)) begin
      line = "";
      if ($fgets(line, handle) == 0) break;
      if ($sscanf(line, "%s = %f", key, number) != 2) $fatal(1, "garbled line in %s: %s", path, line);
      names.push_back(key);
      numbers.push_back(number);
    end
    $fclose(handle);
  endfunction

  function automatic real value(input string name);
    if (names.size() == 0) load();
    foreach (names[i]) if (names[i] == name) return numbers[i];
    $fatal(1, "parameter %s missing", name);
    return 0.0;
  endfunction

endpackage
