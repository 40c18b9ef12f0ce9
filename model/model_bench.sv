// Model bench: the sequencer RTL and the channel model over a file of frames, one step a half cycle of CLK.

module model_bench;

  import kobalt_span_params::*;

  localparam int FRAME_CYCLES = 124;
  // Half cycles from the edge that starts cycle 0: steady light from 1 us before the first CDS sample to
  // 1 us after the window, LED-timed light from 500 ns after LED rises to 500 ns after it falls, and the read
  // at the end of the SAR's 1 us after VALID.
  localparam int STEADY_FIRST = 8;
  localparam int STEADY_COUNT = 216;
  localparam int LED_FIRST = 24;
  localparam int LED_COUNT = 172;
  localparam int READ_HALF_CYCLE = 246;
  localparam real WINDOW_HALF_CYCLES = 200.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic force_range = 1'b0;
  logic [2:0] frange = 3'd0;
  real charge = 0.0;

  logic int_reset, cmi_track, int_float, pga_reset, cc_connect, sh_track;
  logic [3:0] unit_out, unit_ref;
  logic [2:0] range_code;
  logic valid, overrange, led;
  logic range_hit;
  logic [2:0] flash;
  real out;

  sequencer sequencer (
      .clk, .rst_n, .start, .force_range, .frange, .range_hit, .flash,
      .int_reset, .cmi_track, .int_float, .pga_reset, .cc_connect, .unit_out, .unit_ref, .sh_track,
      .range_code, .valid, .overrange, .led);

  kobalt_span_model channel (
      .clk, .charge, .int_reset, .cmi_track, .int_float, .pga_reset, .cc_connect, .unit_out, .unit_ref,
      .sh_track, .range_hit, .flash, .out);

  typedef struct {
    real charge_pc;
    string light;
    int force_range;
    int frange;
  } frame_t;

  frame_t frames[$];

  function automatic int column(string header[$], string name, string file);
    foreach (header[i]) if (header[i] == name) return i;
    fail($sformatf("%s: no column %s", file, name));
    return -1;
  endfunction

  function automatic int to_int(string text, int low, int high, string what);
    int value;
    bit digits = text.len() > 0;
    foreach (text[i]) if (text[i] < "0" || text[i] > "9") digits = 0;
    if (!digits) fail($sformatf("%s is not an integer: '%s'", what, text));
    void'($sscanf(text, "%d", value));
    if (value < low || value > high) fail($sformatf("%s is out of range %0d to %0d: %0d", what, low, high, value));
    return value;
  endfunction

  function automatic void read_frames(string file);
    int handle;
    int line_number = 1;
    string line;
    string header[$];
    string fields[$];
    int charge_column, light_column, force_column, frange_column;
    frame_t frame;
    string where;
    handle = $fopen(file, "r");
    if (handle == 0) fail($sformatf("cannot open frames file %s", file));
    if ($fgets(line, handle) <= 0) fail($sformatf("%s: empty frames file", file));
    split(trim(line), header);
    charge_column = column(header, "charge_pc", file);
    light_column = column(header, "light", file);
    force_column = column(header, "force", file);
    frange_column = column(header, "frange", file);
    while ($fgets(line, handle) > 0) begin
      line_number++;
      line = trim(line);
      if (line.len() == 0) continue;
      where = $sformatf("%s line %0d", file, line_number);
      split(line, fields);
      if (fields.size() != header.size())
        fail($sformatf("%s: %0d fields for %0d columns", where, fields.size(), header.size()));
      if (!is_number(fields[charge_column]))
        fail($sformatf("%s: charge_pc is not a number: '%s'", where, fields[charge_column]));
      frame.charge_pc = to_real(fields[charge_column]);
      if (frame.charge_pc < 0.0) fail($sformatf("%s: charge_pc is negative", where));
      frame.light = fields[light_column];
      if (frame.light != "steady" && frame.light != "led")
        fail($sformatf("%s: light is neither steady nor led: '%s'", where, frame.light));
      frame.force_range = to_int(fields[force_column], 0, 1, {where, ": force"});
      frame.frange = to_int(fields[frange_column], 0, 7, {where, ": frange"});
      frames.push_back(frame);
    end
    $fclose(handle);
    if (frames.size() == 0) fail($sformatf("%s: no frames", file));
  endfunction

  function automatic real light_of(frame_t frame, int half_cycle);
    real total = frame.charge_pc * 1e-12;
    if (frame.light == "steady") begin
      if (half_cycle >= STEADY_FIRST && half_cycle < STEADY_FIRST + STEADY_COUNT)
        return total / WINDOW_HALF_CYCLES;
    end else if (half_cycle >= LED_FIRST && half_cycle < LED_FIRST + LED_COUNT) begin
      return total / LED_COUNT;
    end
    return 0.0;
  endfunction

  task automatic half_cycle(real light);
    charge = light;
    clk = ~clk;
    #125;
  endtask

  initial begin
    string params_file, frames_file, records_file;
    int records;
    if (!$value$plusargs("params=%s", params_file)) fail("no +params=FILE");
    if (!$value$plusargs("frames=%s", frames_file)) fail("no +frames=FILE");
    if (!$value$plusargs("records=%s", records_file)) fail("no +records=FILE");
    read_params(params_file);
    read_frames(frames_file);
    records = $fopen(records_file, "w");
    if (records == 0) fail($sformatf("cannot write records file %s", records_file));
    $fdisplay(records, "frame,charge_pc,light,force,frange,range,ovr,out_v,vref_v");

    // Reset, then frames back to back, START seen on the edge that starts cycle 0
    repeat (8) half_cycle(0.0);
    rst_n = 1'b1;
    repeat (8) half_cycle(0.0);
    foreach (frames[f]) begin
      force_range = frames[f].force_range[0];
      frange = frames[f].frange[2:0];
      start = 1'b1;
      for (int h = 0; h < 2 * FRAME_CYCLES; h++) begin
        if (h == 2) start = 1'b0;
        if (h == READ_HALF_CYCLE) begin
          if (!valid) fail($sformatf("frame %0d: VALID is low at the read", f));
          $fdisplay(records, "%0d,%g,%s,%0d,%0d,%0d,%0d,%.6f,%.6f", f, frames[f].charge_pc, frames[f].light,
                    frames[f].force_range, frames[f].frange, range_code, overrange, out, p.vref);
        end
        half_cycle(light_of(frames[f], h));
      end
    end
    $fclose(records);
    $finish;
  end

endmodule
