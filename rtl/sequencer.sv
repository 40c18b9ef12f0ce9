// Kobalt-span frame sequencer.
// A frame starts when START is seen and runs 120 cycles of CLK: reset and CDS sampling, a 100-cycle
// integration window during which the range comparator may switch the integrator to gain 1, the flash
// decision, PGA amplify and the S/H hold. RANGE and OVR are updated at cycle 119, and VALID then stays
// high for a fixed read window or until the S/H tracks again in the next frame, whichever comes first.
// A START seen on the edge that ends cycle 119 begins the next frame at once, and LED marks the cycles in
// which a pulsed light source may be on.

module sequencer #(
    parameter int READ_CYCLES = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       force_range,
    input  logic [2:0] frange,
    input  logic       range_hit,
    input  logic [2:0] flash,
    output logic       int_reset,
    output logic       cmi_track,
    output logic       int_float,
    output logic       pga_reset,
    output logic       cc_connect,
    output logic [3:0] unit_out,
    output logic [3:0] unit_ref,
    output logic       sh_track,
    output logic [2:0] range_code,
    output logic       valid,
    output logic       overrange,
    output logic       led
);

  // Frame cycles
  localparam int CMI_HOLD = 6;
  localparam int INT_RELEASE = 7;
  localparam int WINDOW_START = 8;
  localparam int LED_ON = 10;
  localparam int LED_OFF = 96;
  localparam int LAST_DECISION = 99;
  localparam int LAST_FLAG = 107;
  localparam int WINDOW_END = 108;
  localparam int FLASH_LATCH = 109;
  localparam int UNITS_LEAVE = 110;
  localparam int UNITS_TO_REF = 111;
  localparam int HOLD = 119;

  logic       running;
  logic [6:0] cycle;
  logic       forced;
  logic [2:0] forced_range;
  logic       gain_one;
  logic       hit_sampled;
  logic [6:0] hit_cycle;
  logic       late_hit;
  logic [1:0] pga_code;
  logic [3:0] kept_units;
  logic [5:0] read_count;

  // Switch controls, reset state first
  typedef struct packed {
    logic       int_reset;
    logic       cmi_track;
    logic       int_float;
    logic       pga_reset;
    logic       cc_connect;
    logic [3:0] unit_out;
    logic [3:0] unit_ref;
    logic       sh_track;
  } controls_t;

  localparam controls_t RESET_CONTROLS = {1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 4'b0000, 4'b1111, 1'b0};

  controls_t controls;
  assign {int_reset, cmi_track, int_float, pga_reset, cc_connect, unit_out, unit_ref, sh_track} = controls;

  // Frame counter
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      cycle <= '0;
      forced <= 1'b0;
      forced_range <= '0;
    end else if (!running || cycle == 7'(HOLD)) begin
      running <= start;
      if (start) begin
        cycle <= '0;
        forced <= force_range;
        forced_range <= frange;
      end
    end else begin
      cycle <= cycle + 7'd1;
    end
  end

  // Range comparator sample
  // The comparator decides on the falling edge, so the value taken here belongs to the previous cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hit_sampled <= 1'b0;
      hit_cycle <= '0;
    end else begin
      hit_sampled <= running && range_hit;
      hit_cycle <= cycle;
    end
  end

  // Integrator gain and overrange
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_one <= 1'b1;
      late_hit <= 1'b0;
    end else if (running && cycle + 7'd1 == 7'(INT_RELEASE)) begin
      gain_one <= forced ? forced_range[2] : 1'b0;
      late_hit <= 1'b0;
    end else if (running && hit_sampled && !gain_one) begin
      if (!forced && hit_cycle >= 7'(WINDOW_START) && hit_cycle <= 7'(LAST_DECISION))
        gain_one <= 1'b1;
      else if (hit_cycle >= 7'(WINDOW_START) && hit_cycle <= 7'(LAST_FLAG))
        late_hit <= 1'b1;
    end
  end

  // Flash decision
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pga_code <= '0;
    end else if (running && cycle == 7'(WINDOW_END)) begin
      pga_code <= forced ? forced_range[1:0] : 2'(flash[0]) + 2'(flash[1]) + 2'(flash[2]);
    end
  end

  always_comb begin
    case (pga_code)
      2'd0: kept_units = 4'b0001;
      2'd1: kept_units = 4'b0011;
      2'd2: kept_units = 4'b1000;
      default: kept_units = 4'b1111;
    endcase
  end

  // Analog switch controls
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      controls <= RESET_CONTROLS;
    end else if (!running || cycle == 7'(HOLD)) begin
      if (start) controls <= RESET_CONTROLS;
    end else begin
      case (cycle + 7'd1)
        7'(CMI_HOLD): controls.cmi_track <= 1'b0;
        7'(INT_RELEASE): controls.int_reset <= 1'b0;
        // The units float on the edge of the first CDS sample. The PGA delays its release by a few ns
        // more than the integrator's float driver, so the float comes first and is common to both samples.
        7'(WINDOW_START): begin
          controls.pga_reset <= 1'b0;
          controls.unit_ref <= 4'b0000;
          controls.unit_out <= 4'b1111;
          controls.int_float <= !gain_one;
        end
        7'(WINDOW_END): controls.cc_connect <= 1'b0;
        7'(FLASH_LATCH): begin
          controls.int_reset <= 1'b1;
          controls.int_float <= 1'b0;
        end
        7'(UNITS_LEAVE): controls.unit_out <= kept_units;
        7'(UNITS_TO_REF): begin
          controls.unit_ref <= ~kept_units;
          controls.sh_track <= 1'b1;
        end
        7'(HOLD): controls.sh_track <= 1'b0;
        default: ;
      endcase

      // A range decision reconnects the floating units at once.
      if (hit_sampled && !forced && !gain_one && hit_cycle >= 7'(WINDOW_START)
          && hit_cycle <= 7'(LAST_DECISION))
        controls.int_float <= 1'b0;
    end
  end

  // Light window
  // LED ends three cycles before the last decision, so that light from a driver up to 500 ns late is
  // still seen by it and an LED's supply droop recovers before the second CDS sample.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      led <= 1'b0;
    end else if (running && cycle + 7'd1 == 7'(LED_ON)) begin
      led <= 1'b1;
    end else if (!running || cycle + 7'd1 == 7'(LED_OFF)) begin
      led <= 1'b0;
    end
  end

  // Outputs to the SAR
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      range_code <= '0;
      overrange <= 1'b0;
      valid <= 1'b0;
      read_count <= '0;
    end else if (running && cycle + 7'd1 == 7'(HOLD)) begin
      range_code <= {gain_one, pga_code};
      overrange <= late_hit;
      valid <= 1'b1;
      read_count <= 6'(READ_CYCLES - 1);
    end else if (running && cycle + 7'd1 == 7'(UNITS_TO_REF)) begin
      valid <= 1'b0;
      read_count <= '0;
    end else if (read_count != 0) begin
      read_count <= read_count - 6'd1;
    end else begin
      valid <= 1'b0;
    end
  end

endmodule
