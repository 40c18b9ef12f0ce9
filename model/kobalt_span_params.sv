// Parameters of the channel model and the readers of its text files.

package kobalt_span_params;

  typedef struct {
    real vref;
    real int_c8;
    real int_c1;
    real int_a8;
    real int_a1;
    real int_offset8;
    real int_offset1;
    real int_offset1_forced;
    real int_lag8;
    real int_lag1;
    real cycle8_weight8;
    real cycle8_weight1;
    real range_trip;
    real pga_k_acq;
    real pga_offset_acq;
    real pga_gain[4];
    real pga_quadratic[4];
    real pga_offset[4];
    real flash_t1;
    real flash_t2;
    real flash_t3;
    real sh_gain;
    real sh_quadratic;
    real sh_offset;
  } params_t;

  params_t p;

  localparam int PARAM_COUNT = 33;
  localparam string PARAM_NAMES[PARAM_COUNT] = '{
      "vref", "int_c8", "int_c1", "int_a8", "int_a1", "int_offset8", "int_offset1", "int_offset1_forced",
      "int_lag8", "int_lag1", "cycle8_weight8", "cycle8_weight1", "range_trip", "pga_k_acq", "pga_offset_acq",
      "pga_g0", "pga_g1", "pga_g2", "pga_g3", "pga_b0", "pga_b1", "pga_b2", "pga_b3",
      "pga_offset0", "pga_offset1", "pga_offset2", "pga_offset3",
      "flash_t1", "flash_t2", "flash_t3", "sh_g", "sh_c", "sh_offset"};

  function automatic string trim(string text);
    int first = 0;
    int last = text.len() - 1;
    while (first <= last && (text[first] == " " || text[first] == "\t" || text[first] == "\n"
                             || text[first] == "\r"))
      first++;
    while (last >= first && (text[last] == " " || text[last] == "\t" || text[last] == "\n"
                             || text[last] == "\r"))
      last--;
    return (first > last) ? "" : text.substr(first, last);
  endfunction

  // A decimal number with an optional exponent and nothing else
  function automatic bit is_number(string text);
    int i = 0;
    int digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real to_real(string text);
    real value;
    void'($sscanf(text, "%g", value));
    return value;
  endfunction

  function automatic void split(string line, ref string fields[$]);
    int start = 0;
    fields.delete();
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == ",") begin
        fields.push_back(trim(line.substr(start, i - 1)));
        start = i + 1;
      end
    end
  endfunction

  function automatic void fail(string message);
    $display("kobalt_span_model: %s", message);
    $fatal(1);
  endfunction

  function automatic bit known(string name);
    foreach (PARAM_NAMES[i]) if (PARAM_NAMES[i] == name) return 1;
    return 0;
  endfunction

  function automatic void set(string name, real value);
    case (name)
      "vref": p.vref = value;
      "int_c8": p.int_c8 = value;
      "int_c1": p.int_c1 = value;
      "int_a8": p.int_a8 = value;
      "int_a1": p.int_a1 = value;
      "int_offset8": p.int_offset8 = value;
      "int_offset1": p.int_offset1 = value;
      "int_offset1_forced": p.int_offset1_forced = value;
      "int_lag8": p.int_lag8 = value;
      "int_lag1": p.int_lag1 = value;
      "cycle8_weight8": p.cycle8_weight8 = value;
      "cycle8_weight1": p.cycle8_weight1 = value;
      "range_trip": p.range_trip = value;
      "pga_k_acq": p.pga_k_acq = value;
      "pga_offset_acq": p.pga_offset_acq = value;
      "pga_g0": p.pga_gain[0] = value;
      "pga_g1": p.pga_gain[1] = value;
      "pga_g2": p.pga_gain[2] = value;
      "pga_g3": p.pga_gain[3] = value;
      "pga_b0": p.pga_quadratic[0] = value;
      "pga_b1": p.pga_quadratic[1] = value;
      "pga_b2": p.pga_quadratic[2] = value;
      "pga_b3": p.pga_quadratic[3] = value;
      "pga_offset0": p.pga_offset[0] = value;
      "pga_offset1": p.pga_offset[1] = value;
      "pga_offset2": p.pga_offset[2] = value;
      "pga_offset3": p.pga_offset[3] = value;
      "flash_t1": p.flash_t1 = value;
      "flash_t2": p.flash_t2 = value;
      "flash_t3": p.flash_t3 = value;
      "sh_g": p.sh_gain = value;
      "sh_c": p.sh_quadratic = value;
      "sh_offset": p.sh_offset = value;
      default: ;
    endcase
  endfunction

  // name = value lines with # comments; every name once
  function automatic void read_params(string file);
    int handle;
    int line_number = 0;
    string line;
    string name;
    string value;
    int equals;
    bit seen[string];
    handle = $fopen(file, "r");
    if (handle == 0) fail($sformatf("cannot open params file %s", file));
    while ($fgets(line, handle) > 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = (i == 0) ? "" : line.substr(0, i - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;
      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=") begin
          equals = i;
          break;
        end
      if (equals <= 0) fail($sformatf("%s line %0d: no name = value in '%s'", file, line_number, line));
      name = trim(line.substr(0, equals - 1));
      value = (equals == line.len() - 1) ? "" : trim(line.substr(equals + 1, line.len() - 1));
      if (!known(name))
        fail($sformatf("%s line %0d: unknown parameter %s", file, line_number, name));
      if (seen.exists(name)) fail($sformatf("%s line %0d: parameter %s given twice", file, line_number, name));
      if (!is_number(value))
        fail($sformatf("%s line %0d: parameter %s is not a number: '%s'", file, line_number, name, value));
      seen[name] = 1;
      set(name, to_real(value));
    end
    $fclose(handle);
    foreach (PARAM_NAMES[i])
      if (!seen.exists(PARAM_NAMES[i])) fail($sformatf("%s: missing parameter %s", file, PARAM_NAMES[i]));
    if (p.int_c8 <= 0.0 || p.int_c1 <= 0.0) fail($sformatf("%s: int_c8 and int_c1 must be positive", file));
    if (p.int_lag8 < 0.0 || p.int_lag1 < 0.0) fail($sformatf("%s: int_lag8 and int_lag1 must not be negative", file));
  endfunction

endpackage
