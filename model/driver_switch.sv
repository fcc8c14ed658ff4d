// ============================================================================
// driver_switch.sv   unity-gain driver and sampling switch
// ============================================================================

module driver_switch (
  input  logic sample,
  input  real  vin,
  output real  held
);

  timeunit 1ns;
  timeprecision 1ps;

  import model_params::*;
  import model_random::*;

  localparam int STREAM = 1;

  real         track_start;
  logic [63:0] state;
  bit          seeded_yet;

  initial begin
    held        = 0.0;
    track_start = 0.0;
    seeded_yet  = 0;
  end

  // --------------------------------------------------------------------------
  // Static sampled curve
  // --------------------------------------------------------------------------
  // Linear between the measured points, and along the end segments outside
  // them, so that inputs beyond the measured range keep the end slope.

  function automatic real static_curve(real input_voltage);
    int last;
    int segment;
    last    = held_vin.size() - 1;
    segment = 0;
    while (segment < last - 1 && input_voltage > held_vin[segment + 1])
      segment++;
    return held_top[segment]
         + (input_voltage - held_vin[segment]) * (held_top[segment + 1] - held_top[segment])
         / (held_vin[segment + 1] - held_vin[segment]);
  endfunction

  // --------------------------------------------------------------------------
  // Track
  // --------------------------------------------------------------------------
  // The loop slews while the error exceeds slew x tau, where the exponential
  // would ask for more than the slew rate, and settles with tau after that.

  function automatic real track(real start, real target, real duration);
    real error;
    real linear_limit;
    real slewing;
    real direction;

    error        = target - start;
    direction    = error < 0.0 ? -1.0 : 1.0;
    linear_limit = slew * tau;

    if (direction * error > linear_limit) begin
      slewing = (direction * error - linear_limit) / slew;
      if (duration <= slewing)
        return start + direction * slew * duration;
      error    = direction * linear_limit;
      duration = duration - slewing;
    end

    return target - error * $exp(-duration / tau);
  endfunction

  // --------------------------------------------------------------------------
  // Switch
  // --------------------------------------------------------------------------
  // Cycle 15 returns the bottom plates to the sampling code, so each track
  // starts from the last held voltage. sampled_noise is an estimate from
  // .noise, because ngspice has no periodic noise analysis.

  always @(posedge sample)
    track_start = $realtime;

  always @(negedge sample) begin
    real noise;
    if (!loaded)
      $fatal(1, "driver_switch: the switch opened before the parameters were read");
    if (!seeded_yet) begin
      state      = seeded(seed, STREAM);
      seeded_yet = 1;
    end
    noise = gaussian(state);
    state = advance(state);
    held  = track(held, static_curve(vin), ($realtime - track_start) * 1.0e-9)
          + sampled_noise * noise;
  end

endmodule
