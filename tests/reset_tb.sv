// Reset test of the sequencer: every output must be known after RST_N with unknown inputs, and stay known.
`timescale 1ns / 1ps

module reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'bx;
  logic force_range = 1'bx;
  logic [2:0] frange = 3'bxxx;
  logic range_hit = 1'bx;
  logic [2:0] flash = 3'bxxx;

  logic int_reset, cmi_track, int_float, pga_reset, cc_connect, sh_track, valid, overrange, led;
  logic [3:0] unit_out, unit_ref;
  logic [2:0] range_code;

  sequencer dut (.*);

  always #125 clk = ~clk;

  function automatic int unknown_bits();
    logic [19:0] outputs;
    int count = 0;
    outputs = {int_reset, cmi_track, int_float, pga_reset, cc_connect, unit_out, unit_ref, sh_track,
               range_code, valid, overrange, led};
    foreach (outputs[i]) if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  int worst = 0;

  initial begin
    // Two clock edges in reset with every input unknown
    repeat (2) @(posedge clk);
    #10 worst = unknown_bits();

    // Released with idle inputs
    start = 1'b0;
    force_range = 1'b0;
    frange = 3'd0;
    range_hit = 1'b0;
    flash = 3'd0;
    @(negedge clk) rst_n = 1'b1;
    repeat (5) begin
      @(posedge clk);
      #10 if (unknown_bits() > worst) worst = unknown_bits();
    end
    $display("unknown_outputs = %0d", worst);
    $finish;
  end

endmodule
