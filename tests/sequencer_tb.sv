// Frame-order tests of the sequencer in Icarus.
`timescale 1ns / 1ps

module sequencer_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic force_range = 1'b0;
  logic [2:0] frange = 3'd0;
  logic range_hit = 1'b0;
  logic [2:0] flash = 3'b000;

  logic int_reset, cmi_track, int_float, pga_reset, cc_connect, sh_track, valid, overrange, led;
  logic [3:0] unit_out, unit_ref;
  logic [2:0] range_code;

  int failures = 0;
  int checks = 0;
  int cycle_of_start;
  int now_cycle = 0;

  sequencer dut (.*);

  always #125 clk = ~clk;
  always @(posedge clk) now_cycle <= now_cycle + 1;

  // Holds and the clock cycle of each, for frames that follow each other
  int holds = 0;
  int hold_cycle[$];
  always @(negedge sh_track) begin
    holds++;
    hold_cycle.push_back(now_cycle);
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at frame cycle %0d: %s", now_cycle - cycle_of_start, what);
    end
  endtask

  // Frame cycle k begins at the rising edge on which START is seen plus k cycles; sample mid-cycle.
  task automatic to_cycle(input int k);
    while (now_cycle - cycle_of_start < k) begin
      @(posedge clk);
      #1;
    end
    #10;
  endtask

  // A START in the last cycle of a frame is ignored, so wait for the frame to end.
  task automatic begin_frame(input bit forced, input logic [2:0] forced_range);
    repeat (2) @(posedge clk);
    @(negedge clk);
    force_range = forced;
    frange = forced_range;
    start = 1'b1;
    @(posedge clk);
    cycle_of_start = now_cycle + 1;
    #1 start = 1'b0;
  endtask

  // The comparator decides on the falling edge inside cycle k.
  task automatic hit_from(input int k);
    fork
      begin
        while (now_cycle - cycle_of_start < k) begin
          @(posedge clk);
          #1;
        end
        @(negedge clk);
        #2 range_hit = 1'b1;
      end
    join_none
  endtask

  task automatic frame_phases(input bit gain_eight);
    to_cycle(5);
    check(int_reset && pga_reset && cmi_track && cc_connect, "reset phase at cycle 5");
    check(unit_ref == 4'b1111 && unit_out == 4'b0000, "PGA units on VREF in reset");
    to_cycle(6);
    check(!cmi_track && int_reset, "V_CMI held at cycle 6, integrator still in reset");
    to_cycle(7);
    check(!int_reset && pga_reset && !int_float, "integrator released at 7 with all units");
    to_cycle(8);
    check(!pga_reset && unit_out == 4'b1111 && unit_ref == 4'b0000, "first CDS sample at 8");
    check(int_float == gain_eight, "units float on the edge of the first CDS sample, only at gain 8");
    to_cycle(9);
    check(int_float == gain_eight, "units still floating at 9 only at gain 8");
  endtask

  task automatic led_window();
    to_cycle(9);
    check(!led, "LED low up to cycle 9");
    to_cycle(10);
    check(led, "LED high from the start of cycle 10");
    to_cycle(95);
    check(led, "LED high through cycle 95");
    to_cycle(96);
    check(!led, "LED low from the start of cycle 96");
    to_cycle(119);
    check(!led, "LED low at the hold");
  endtask

  // START pulses, each seen on the edge that ends cycle 119 of the frame before
  task automatic back_to_back(input int frames);
    begin_frame(1'b0, 3'd0);
    for (int k = 1; k < frames; k++) begin
      to_cycle(119);
      @(negedge clk) start = 1'b1;
      @(posedge clk);
      cycle_of_start = now_cycle + 1;
      #1 start = 1'b0;
    end
    to_cycle(119);
  endtask

  initial begin
    #300 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // Frame with no decision, flash code 2
    flash = 3'b011;
    begin_frame(1'b0, 3'd0);
    frame_phases(1'b1);
    to_cycle(107);
    check(cc_connect && int_float, "window still open at 107");
    to_cycle(108);
    check(!cc_connect && !int_reset, "Cc opens at 108 before the integrator reset");
    to_cycle(109);
    check(int_reset && !int_float, "integrator reset and units joined at 109");
    to_cycle(110);
    check(unit_out == 4'b1000 && unit_ref == 4'b0000, "x2 keeps unit 3; the others leave at 110");
    to_cycle(111);
    check(unit_ref == 4'b0111 && sh_track, "switched-out units on VREF and S/H tracking at 111");
    to_cycle(118);
    check(sh_track && !valid, "S/H tracks up to 118");
    to_cycle(119);
    check(!sh_track && valid && range_code == 3'd2 && !overrange, "hold at 119, range 2");
    to_cycle(119 + 39);
    check(valid, "VALID held for the read window");
    to_cycle(119 + 40);
    check(!valid && range_code == 3'd2, "VALID cleared after 40 cycles, RANGE kept");

    // Decision inside the window, flash code 0
    flash = 3'b000;
    begin_frame(1'b0, 3'd0);
    hit_from(50);
    to_cycle(51);
    check(int_float, "decision at 50 not acted on before 52");
    to_cycle(52);
    check(!int_float, "decision at 50 reconnects the units at 52");
    range_hit = 1'b0;
    to_cycle(119);
    check(range_code == 3'd4 && !overrange, "switched frame reads range 4");

    // Decision at the deadline
    begin_frame(1'b0, 3'd0);
    hit_from(99);
    to_cycle(100);
    check(int_float, "decision at 99 waits one cycle");
    to_cycle(101);
    check(!int_float, "decision at 99 acted on at 101");
    range_hit = 1'b0;
    to_cycle(119);
    check(range_code == 3'd4 && !overrange, "deadline frame reads range 4 without OVR");

    // Decision after the deadline, flash code 3
    flash = 3'b111;
    begin_frame(1'b0, 3'd0);
    hit_from(100);
    to_cycle(108);
    check(int_float, "decision at 100 is not acted on");
    range_hit = 1'b0;
    to_cycle(119);
    check(range_code == 3'd3 && overrange, "late decision raises OVR at range 3");

    // LED window, edge by edge
    begin_frame(1'b0, 3'd0);
    led_window();

    // Ten STARTs 120 cycles apart give ten frames
    holds = 0;
    hold_cycle.delete();
    back_to_back(10);
    #10;
    check(holds == 10, $sformatf("ten back-to-back STARTs gave %0d frames", holds));
    for (int k = 1; k < hold_cycle.size(); k++)
      check(hold_cycle[k] - hold_cycle[k - 1] == 120,
            $sformatf("hold %0d came %0d cycles after the one before", k, hold_cycle[k] - hold_cycle[k - 1]));
    check(valid && !sh_track, "last back-to-back frame held and valid");

    // START ignored while a frame runs
    begin_frame(1'b0, 3'd0);
    to_cycle(60);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    to_cycle(119);
    check(!sh_track && valid, "frame kept its timing through a second START");
    check(!overrange, "OVR cleared by the next frame");

    // Forced gain 1 and PGA code 3
    flash = 3'b000;
    begin_frame(1'b1, 3'd7);
    frame_phases(1'b0);
    to_cycle(119);
    check(range_code == 3'd7, "forced range 7");

    // Forced gain 8, PGA code 1: a decision is not acted on and raises OVR
    begin_frame(1'b1, 3'd1);
    hit_from(30);
    to_cycle(40);
    check(int_float, "forced gain 8 ignores the range comparator");
    range_hit = 1'b0;
    to_cycle(110);
    check(unit_out == 4'b0011, "x4 keeps units 0 and 1");
    to_cycle(119);
    check(range_code == 3'd1 && overrange, "forced range 1 with OVR");

    // Reset during a frame
    begin_frame(1'b0, 3'd0);
    to_cycle(40);
    check(led, "LED high at cycle 40");
    #3 rst_n = 1'b0;
    #20;
    check(int_reset && pga_reset && !int_float && cc_connect && !valid && !sh_track && !led,
          "reset returns every switch to its reset state and LED low");
    #200 rst_n = 1'b1;
    begin_frame(1'b0, 3'd0);
    frame_phases(1'b1);

    $display("sequencer: %0d checks, %0d failures", checks, failures);
    $display("%0d passed, %0d failed", checks - failures, failures);
    if (failures != 0) $fatal(1, "sequencer: frame checks failed");
    $finish;
  end

  initial begin
    #4_000_000;
    $display("sequencer: time-out");
    $display("0 passed, 1 failed");
    $fatal(1, "sequencer: time-out");
  end

endmodule
