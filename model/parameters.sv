`timescale 1ns / 1ps

// "name value" pairs in SI units from the file named by +model=PATH, one a line, and lines starting
// with # skipped; a line "temperature T" opens the parameters characterised at T, in rising order,
// and a file without one holds a single set that stands at every temperature
package model_parameters;

  localparam int MOST_TEMPERATURES = 8;

  real numbers[string];
  real temperatures[MOST_TEMPERATURES];
  int sets = 0;
  string source = "";

  function automatic void load();
    string line, key;
    real number;
    int file;

    if (sets > 0) return;
    if (!$value$plusargs("model=%s", source)) $fatal(1, "no +model=PATH for the model's parameters");
    file = $fopen(source, "r");
    if (file == 0) $fatal(1, "cannot open %s", source);
    while ($fgets(line, file) > 0) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s %f", key, number) != 2) continue;
      if (key == "temperature") begin
        if (sets == MOST_TEMPERATURES) $fatal(1, "%s holds more than %0d temperatures", source, MOST_TEMPERATURES);
        if (sets > 0 && number <= temperatures[sets - 1]) $fatal(1, "%s: temperatures must rise", source);
        temperatures[sets] = number;
        sets++;
      end else begin
        if (sets == 0) begin
          temperatures[0] = 27.0;
          sets = 1;
        end
        numbers[$sformatf("%s@%0d", key, sets - 1)] = number;
      end
    end
    $fclose(file);
    if (sets == 0) $fatal(1, "%s holds no parameters", source);
  endfunction

  // the value at each characterised temperature, so a block can interpolate it every clock
  function automatic void series(string name, output real values[MOST_TEMPERATURES]);
    load();
    for (int set = 0; set < MOST_TEMPERATURES; set++) begin
      values[set] = 0.0;
      if (set >= sets) continue;
      if (!numbers.exists($sformatf("%s@%0d", name, set)))
        $fatal(1, "%s holds no %s at %0.1f C", source, name, temperatures[set]);
      values[set] = numbers[$sformatf("%s@%0d", name, set)];
    end
  endfunction

  // straight lines between the characterised temperatures, held flat beyond the ends
  function automatic real blend(real values[MOST_TEMPERATURES], real temperature);
    real share;
    if (sets == 1 || temperature <= temperatures[0]) return values[0];
    for (int set = 1; set < sets; set++)
      if (temperature <= temperatures[set]) begin
        share = (temperature - temperatures[set - 1]) / (temperatures[set] - temperatures[set - 1]);
        return values[set - 1] + share * (values[set] - values[set - 1]);
      end
    return values[sets - 1];
  endfunction

endpackage
