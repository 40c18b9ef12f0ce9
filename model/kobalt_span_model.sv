// Real-number model of kobalt_span_analog.
// Each CLK edge closes a half cycle: the photodiode charge of that half cycle is moved onto the integrator
// feedback through a first-order loop lag, and the switch controls that the sequencer set on the edge then
// take effect. The PGA samples the integrator on its reset release and on the opening of Cc, amplifies when
// the switched-out units join VREF, and the S/H holds what the PGA drives; the comparators latch on the
// falling edge like the circuit's.

module kobalt_span_model (
    input  logic       clk,
    input  real        charge,
    input  logic       int_reset,
    input  logic       cmi_track,
    input  logic       int_float,
    input  logic       pga_reset,
    input  logic       cc_connect,
    input  logic [3:0] unit_out,
    input  logic [3:0] unit_ref,
    input  logic       sh_track,
    output logic       range_hit,
    output logic [2:0] flash,
    output real        out
);

  import kobalt_span_params::*;

  localparam real HALF_CYCLE = 125e-9;

  // Integrator state
  real transferred;
  real at_float;
  real pending;
  real first_half;
  logic counting_first_half;
  logic floating;
  logic floated;
  logic in_reset;

  // PGA and S/H state
  real sample1;
  real step;
  real acquired;
  real pga_out;
  logic acquiring;
  logic amplified;

  logic int_reset_was;
  logic int_float_was;
  logic pga_reset_was;
  logic cc_connect_was;
  real charge_was;

  function automatic real compress(real x, real gain, real quadratic);
    return gain * x * (1.0 - quadratic * x);
  endfunction

  // Integrator output above its reset level
  function automatic real integrator_rise();
    if (in_reset) return 0.0;
    if (floating)
      return at_float / p.int_c1 + compress(transferred - at_float, 1.0 / p.int_c8, p.int_a8 / p.int_c8);
    return compress(transferred, 1.0 / p.int_c1, p.int_a1 / p.int_c1);
  endfunction

  function automatic int pga_code(logic [3:0] kept);
    case (kept)
      4'b0001: return 0;
      4'b0011: return 1;
      4'b1000: return 2;
      default: return 3;
    endcase
  endfunction

  // Loop lag over one half cycle at constant current
  task automatic integrate(real arrived);
    real lag;
    real current;
    real pending_end;
    if (in_reset) begin
      pending = 0.0;
      return;
    end
    lag = floating ? p.int_lag8 : p.int_lag1;
    current = arrived / HALF_CYCLE;
    pending_end = (lag > 0.0) ? current * lag + (pending - current * lag) * $exp(-HALF_CYCLE / lag) : 0.0;
    transferred += arrived - (pending_end - pending);
    pending = pending_end;
    if (counting_first_half) first_half += arrived;
  endtask

  initial begin
    transferred = 0.0;
    at_float = 0.0;
    pending = 0.0;
    first_half = 0.0;
    counting_first_half = 1'b0;
    floating = 1'b0;
    floated = 1'b0;
    in_reset = 1'b1;
    sample1 = 0.0;
    step = 0.0;
    acquired = p.vref;
    pga_out = p.vref;
    acquiring = 1'b0;
    amplified = 1'b0;
    out = p.vref + p.sh_offset;
    range_hit = 1'b0;
    flash = 3'b000;
    int_reset_was = 1'b1;
    int_float_was = 1'b0;
    pga_reset_was = 1'b1;
    cc_connect_was = 1'b1;
    charge_was = 0.0;
  end

  // Every edge: the half cycle that ended, then the switches the sequencer set on it
  always @(clk) begin
    #1;
    integrate(charge_was);
    counting_first_half = 1'b0;
    charge_was = charge;

    // Integrator reset and release
    if (int_reset && !int_reset_was) begin
      transferred = 0.0;
      at_float = 0.0;
      pending = 0.0;
      floating = 1'b0;
      floated = 1'b0;
    end
    in_reset = int_reset;

    // Float before the first sample, reconnect on a decision
    if (int_float && !int_float_was && !int_reset) begin
      floating = 1'b1;
      floated = 1'b1;
      at_float = transferred;
    end
    if (!int_float && int_float_was) floating = 1'b0;

    // First CDS sample
    if (!pga_reset && pga_reset_was) begin
      sample1 = integrator_rise();
      first_half = 0.0;
      counting_first_half = 1'b1;
      acquiring = 1'b1;
      amplified = 1'b0;
    end
    if (pga_reset) begin
      acquiring = 1'b0;
      amplified = 1'b0;
      pga_out = p.vref;
    end

    // Second CDS sample, with the first half cycle of cycle 8 at its characterised weight
    if (acquiring) begin
      // A forced gain-1 frame never floats its units, so it has neither the float's nor the reconnect's step.
      step = integrator_rise() - sample1
          + (floating ? p.int_offset8 : floated ? p.int_offset1 : p.int_offset1_forced);
      if (!cc_connect && cc_connect_was) begin
        step += ((floating ? p.cycle8_weight8 : floated ? p.cycle8_weight1 : 1.0) - 1.0) * first_half
            / (floating ? p.int_c8 : p.int_c1);
        acquiring = 1'b0;
      end
      acquired = p.vref - p.pga_k_acq * step + p.pga_offset_acq;
      pga_out = acquired;
    end

    // Amplify when the switched-out units join VREF, on the edge where the S/H starts to track
    if (!pga_reset && !acquiring && !amplified && sh_track) begin
      int code;
      code = pga_code(~unit_ref);
      pga_out = p.vref + compress(acquired - p.vref, p.pga_gain[code], p.pga_quadratic[code])
          + p.pga_offset[code];
      amplified = 1'b1;
    end

    // S/H, read by the SAR
    if (sh_track) out = p.vref + compress(pga_out - p.vref, p.sh_gain, p.sh_quadratic) + p.sh_offset;

    // Comparators on the falling edge
    if (!clk) begin
      range_hit = !int_reset && integrator_rise() > p.range_trip;
      if (!cc_connect && !int_reset) begin
        flash[0] = pga_out < p.flash_t1;
        flash[1] = pga_out < p.flash_t2;
        flash[2] = pga_out < p.flash_t3;
      end
    end

    int_reset_was = int_reset;
    int_float_was = int_float;
    pga_reset_was = pga_reset;
    cc_connect_was = cc_connect;
  end

endmodule
