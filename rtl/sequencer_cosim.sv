// Sequencer as seen by ngspice's d_cosim: one input and one output vector, most significant bit first.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [10:0] pins_in,
    output logic [19:0] pins_out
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
      .int_reset(pins_out[19]),
      .cmi_track(pins_out[18]),
      .int_float(pins_out[17]),
      .pga_reset(pins_out[16]),
      .cc_connect(pins_out[15]),
      .unit_out(pins_out[14:11]),
      .unit_ref(pins_out[10:7]),
      .sh_track(pins_out[6]),
      .range_code(pins_out[5:3]),
      .valid(pins_out[2]),
      .overrange(pins_out[1]),
      .led(pins_out[0])
  );

endmodule
