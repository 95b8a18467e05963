`timescale 1ns / 1ps

// one "name value" pair a line, in SI units, from the file named by +model=PATH; lines starting with # are skipped
package model_parameters;

  function automatic real value(string name);
    string path, key, line;
    real number;
    int file;

    if (!$value$plusargs("model=%s", path)) $fatal(1, "no +model=PATH for the model's parameters");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", key, number) == 2 && key == name) begin
        $fclose(file);
        return number;
      end
    end
    $fclose(file);
    $fatal(1, "%s holds no %s", path, name);
    return 0.0;
  endfunction

endpackage
