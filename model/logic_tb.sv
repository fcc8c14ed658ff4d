// ============================================================================
// logic_tb.sv   self-checking testbench of sar_ctrl in the model
// ============================================================================

module logic_tb;

  timeunit 1ns;
  timeprecision 1ps;

  import model_params::*;

  localparam real        PERIOD        = 12.5;
  localparam logic [9:0] SAMPLE_CODE   = 10'b10_0000_0000;
  localparam int         FULL_SCALE    = 1024;
  localparam int         SHOWN         = 20;
  localparam int         TRANSITIONS [21] = '{1, 2, 3, 127, 128, 255, 256, 257, 300, 384, 511,
                                             512, 513, 640, 700, 767, 768, 896, 1021, 1022, 1023};

  logic       clk;
  logic       rst_n;
  real        vin;
  logic       sample;
  logic       idle;
  logic [9:0] code;
  logic [9:0] dout;
  logic       valid;
  logic       dec;
  real        top;

  int         failures;
  int         checks;
  logic [9:0] last_dout;

  converter model (
    .clk    (clk),
    .rst_n  (rst_n),
    .vin    (vin),
    .sample (sample),
    .idle   (idle),
    .code   (code),
    .dout   (dout),
    .valid  (valid),
    .dec    (dec),
    .top    (top)
  );

  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  // --------------------------------------------------------------------------
  // Ideal result
  // --------------------------------------------------------------------------
  // With Cp = 0 the charge on the floating top plate is
  // C_array top - vref sum_k C_k b_k, so a code D moves the plate from the
  // held vin to vin + vref (C(D) - C(512)) / C_array. The SAR keeps a trial
  // bit while the plate stays at or below VCM, so it ends on the largest D
  // with that plate at or below VCM. For binary weights C(D) = D Cu and
  // C_array = 1024 Cu, that is D = floor((vcm - vin) 1024 / vref) + 512.

  function automatic int formula_code(real input_voltage);
    real scaled;
    int  result;
    scaled = (vcm - input_voltage) * FULL_SCALE / vref;
    if (scaled < -600.0)
      return 0;
    if (scaled > 600.0)
      return FULL_SCALE - 1;
    result = $rtoi($floor(scaled)) + FULL_SCALE / 2;
    if (result < 0)
      return 0;
    if (result > FULL_SCALE - 1)
      return FULL_SCALE - 1;
    return result;
  endfunction

  function automatic real plate_voltage(real input_voltage, int bits);
    real array;
    real switched;
    array    = cap_dummy;
    switched = 0.0;
    foreach (cap_bit[k]) begin
      array += cap_bit[k];
      if (bits[k])
        switched += cap_bit[k];
    end
    return input_voltage + vref * (switched - cap_bit[9]) / array;
  endfunction

  // The same result searched from the charge equation with the file's own
  // capacitors
  function automatic int searched_code(real input_voltage);
    for (int candidate = FULL_SCALE - 1; candidate >= 0; candidate--)
      if (plate_voltage(input_voltage, candidate) <= vcm)
        return candidate;
    return 0;
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------

  task automatic check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= SHOWN)
        $display("logic_tb: at %.3f ns, %s", $realtime, what);
    end
  endtask

  task automatic check_reset();
    check(sample === 1'b1 && idle === 1'b1 && code === SAMPLE_CODE && valid === 1'b0
          && dout === 10'd0,
          $sformatf("in reset sample %b idle %b bit %0d valid %b dout %0d",
                    sample, idle, code, valid, dout));
  endtask

  // Bit register in cycle 4 + step: decided bits above the trial, the trial
  // bit set, the bits below it clear
  function automatic logic [9:0] trial_code(int result, int step);
    logic [9:0] decided;
    decided = 10'(result) & ~((10'd1 << (10 - step)) - 10'd1);
    return decided | (10'd1 << (9 - step));
  endfunction

  task automatic check_cycle(int cycle, int result);
    logic [9:0] expected_code;
    logic       expected_sample;
    logic       expected_idle;
    logic       expected_valid;

    expected_sample = cycle <= 3;
    expected_idle   = cycle <= 3 || cycle >= 14;
    expected_valid  = cycle == 14;
    if (cycle >= 4 && cycle <= 13)
      expected_code = trial_code(result, cycle - 4);
    else if (cycle == 14)
      expected_code = 10'(result);
    else
      expected_code = SAMPLE_CODE;

    check(code === expected_code,
          $sformatf("cycle %0d bit %0d, expected %0d", cycle, code, expected_code));
    check(sample === expected_sample && idle === expected_idle && valid === expected_valid,
          $sformatf("cycle %0d sample %b idle %b valid %b, expected %b %b %b", cycle,
                    sample, idle, valid, expected_sample, expected_idle, expected_valid));
    if (cycle == 14) begin
      check(dout === 10'(FULL_SCALE - 1 - result),
            $sformatf("vin %.6f V dout %0d, expected %0d", vin, dout, FULL_SCALE - 1 - result));
      last_dout = 10'(FULL_SCALE - 1 - result);
    end else begin
      check(dout === last_dout,
            $sformatf("cycle %0d dout %0d moved from %0d", cycle, dout, last_dout));
    end
  endtask

  // One conversion from the rising edge of cycle 0, checked in every cycle
  // while CLK is low
  task automatic convert(real input_voltage);
    int result;
    result = formula_code(input_voltage);
    check(result == searched_code(input_voltage),
          $sformatf("vin %.6f V formula %0d, charge equation %0d", input_voltage,
                    result, searched_code(input_voltage)));
    @(posedge clk);
    vin = input_voltage;
    for (int cycle = 0; cycle < 16; cycle++) begin
      @(negedge clk);
      check_cycle(cycle, result);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    string  params_path;
    string  message;
    reals_t inputs;
    real    lsb;
    real    edge_voltage;

    failures  = 0;
    checks    = 0;
    last_dout = '0;

    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "logic_tb: no +params=FILE");
    message = read(params_path);
    if (message != "")
      $fatal(1, "logic_tb: %s", message);

    // Inputs: beyond both ends of the window, then a quarter LSB either
    // side of each transition, where D steps from code - 1 to code
    lsb = vref / FULL_SCALE;
    inputs = '{-0.3, 0.0, vcm - 0.5 * vref - 2.0 * lsb, vcm + 0.5 * vref + 2.0 * lsb, 1.2, 1.6};
    foreach (TRANSITIONS[index]) begin
      edge_voltage = vcm - (TRANSITIONS[index] - FULL_SCALE / 2) * lsb;
      inputs.push_back(edge_voltage + 0.25 * lsb);
      inputs.push_back(edge_voltage - 0.25 * lsb);
    end

    // Reset at power-up, with the first input tracked through it
    rst_n = 1'b0;
    vin   = inputs[0];
    repeat (4) @(negedge clk);
    check_reset();
    rst_n = 1'b1;
    foreach (inputs[index])
      convert(inputs[index]);

    // Reset again in the middle of the decisions of a conversion
    @(posedge clk);
    vin = inputs[2];
    repeat (7) @(negedge clk);
    #(PERIOD / 8.0);
    rst_n = 1'b0;
    #(PERIOD / 8.0);
    last_dout = '0;
    check_reset();
    repeat (2) @(negedge clk);
    check_reset();
    rst_n = 1'b1;
    for (int index = inputs.size() - 1; index >= 0; index--)
      convert(inputs[index]);

    $display("logic_tb: %0d checks over %0d conversions", checks, 2 * inputs.size());
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
