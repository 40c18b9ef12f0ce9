// Sequencer as seen by ngspice's d_cosim: one input and one output vector, most significant bit first.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [10:0] pins_in,
    output logic [18:0] pins_out
);

  logic       clk, rst_n, start, force_range, range_hit;
  logic [2:0] frange, flash;

  assign {clk, rst_n, start, force_range, frange, range_hit, flash} = pins_in;

  sequencer u_sequencer (
      .clk(clk),
      .rst_n(rst_n),
      .start(start),
      .force_range(force_range),
      .frange(frange),
      .range_hit(range_hit),
      .flash(flash),
      .int_reset(pins_out[18]),
      .cmi_track(pins_out[17]),
      .int_float(pins_out[16]),
      .pga_reset(pins_out[15]),
      .cc_connect(pins_out[14]),
      .unit_out(pins_out[13:10]),
      .unit_ref(pins_out[9:6]),
      .sh_track(pins_out[5]),
      .range_code(pins_out[4:2]),
      .valid(pins_out[1]),
      .overrange(pins_out[0])
  );

endmodule
