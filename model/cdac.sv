// ============================================================================
// cdac.sv   charge on the floating top plate
// ============================================================================

module cdac (
  input  logic [9:0] code,
  input  real        held,
  output real        top
);

  import model_params::*;

  localparam logic [9:0] SAMPLE_CODE = 10'b10_0000_0000;
  localparam real        TOLERANCE   = 1.0e-6;
  localparam int         ITERATIONS  = 100;

  real held_charge;

  initial
    top = 0.0;

  // --------------------------------------------------------------------------
  // Capacitance
  // --------------------------------------------------------------------------

  function automatic real array_capacitance();
    real total;
    total = cap_dummy;
    foreach (cap_bit[k])
      total += cap_bit[k];
    return total;
  endfunction

  // Linear between the measured points, held at the end values outside them
  function automatic real top_capacitance(real voltage);
    int last;
    int segment;
    last = cap_top_volt.size() - 1;
    if (voltage <= cap_top_volt[0])
      return cap_top_farad[0];
    if (voltage >= cap_top_volt[last])
      return cap_top_farad[last];
    segment = 0;
    while (voltage > cap_top_volt[segment + 1])
      segment++;
    return cap_top_farad[segment]
         + (voltage - cap_top_volt[segment]) * (cap_top_farad[segment + 1] - cap_top_farad[segment])
         / (cap_top_volt[segment + 1] - cap_top_volt[segment]);
  endfunction

  // Integral of cap_top from the first point to the voltage
  function automatic real top_charge(real voltage);
    int  last;
    real total;
    real upper;
    last = cap_top_volt.size() - 1;
    if (voltage <= cap_top_volt[0])
      return cap_top_farad[0] * (voltage - cap_top_volt[0]);
    total = 0.0;
    for (int segment = 0; segment < last && voltage > cap_top_volt[segment]; segment++) begin
      upper   = voltage < cap_top_volt[segment + 1] ? voltage : cap_top_volt[segment + 1];
      total  += 0.5 * (top_capacitance(cap_top_volt[segment]) + top_capacitance(upper))
              * (upper - cap_top_volt[segment]);
    end
    if (voltage > cap_top_volt[last])
      total += cap_top_farad[last] * (voltage - cap_top_volt[last]);
    return total;
  endfunction

  // --------------------------------------------------------------------------
  // Charge
  // --------------------------------------------------------------------------
  // Q = sum_k C_k (top - b_k) + C_dummy top + Qp(top), with b_k at vref for a
  // set bit, and Qp the integral of Cp = cap_top - C_array.

  function automatic real parasitic_charge(real voltage);
    return top_charge(voltage) - array_capacitance() * (voltage - cap_top_volt[0]);
  endfunction

  function automatic real charge(real voltage, logic [9:0] bits);
    real total;
    total = cap_dummy * voltage + parasitic_charge(voltage);
    foreach (cap_bit[k])
      total += cap_bit[k] * (voltage - (bits[k] ? vref : 0.0));
    return total;
  endfunction

  // --------------------------------------------------------------------------
  // Top-plate voltage
  // --------------------------------------------------------------------------
  // Newton on Q(top) = Q_held, whose slope is cap_top and always positive,
  // inside a bracket that halves whenever a step would leave it.

  function automatic real top_voltage(real target_charge, logic [9:0] bits, real start);
    real lower;
    real upper;
    real voltage;
    real residual;
    real candidate;
    real step;
    real smallest;

    smallest = cap_top_farad[0];
    foreach (cap_top_farad[point])
      if (cap_top_farad[point] < smallest)
        smallest = cap_top_farad[point];
    lower = start - vref * array_capacitance() / smallest - 1.0;
    upper = start + vref * array_capacitance() / smallest + 1.0;

    voltage = start;
    for (int iteration = 0; iteration < ITERATIONS; iteration++) begin
      residual = charge(voltage, bits) - target_charge;
      if (residual == 0.0)
        return voltage;
      if (residual > 0.0)
        upper = voltage;
      else
        lower = voltage;
      candidate = voltage - residual / top_capacitance(voltage);
      if (candidate <= lower || candidate >= upper)
        candidate = 0.5 * (lower + upper);
      step    = candidate - voltage;
      voltage = candidate;
      if (step < TOLERANCE && step > -TOLERANCE)
        return voltage;
    end
    $fatal(1, "cdac: no top-plate voltage within %g V after %0d steps", TOLERANCE, ITERATIONS);
    return voltage;
  endfunction

  // held changes only as the switch opens, with the plates at the sampling
  // code, so that is where the charge is fixed.
  always @(held)
    if (loaded)
      held_charge = charge(held, SAMPLE_CODE);

  always @(held_charge or code)
    if (loaded)
      top = top_voltage(held_charge, code, held);

endmodule
