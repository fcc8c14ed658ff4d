// ============================================================================
// model_run.sv   converts a list of inputs with the model
// ============================================================================

module model_run;

  timeunit 1ns;
  timeprecision 1ps;

  import model_params::*;

  localparam real PERIOD       = 12.5;
  localparam int  RESET_CYCLES = 8;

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

  // 80 MHz
  initial begin
    clk = 1'b0;
    forever #(PERIOD / 2.0) clk = ~clk;
  end

  initial begin
    string  params_path;
    string  inputs_path;
    string  codes_path;
    string  message;
    reals_t inputs;
    int     codes;

    // Files
    if (!$value$plusargs("params=%s", params_path))
      $fatal(1, "model_run: no +params=FILE");
    if (!$value$plusargs("inputs=%s", inputs_path))
      $fatal(1, "model_run: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "model_run: no +codes=FILE");

    message = read(params_path);
    if (message != "")
      $fatal(1, "model_run: %s", message);
    message = read_inputs(inputs_path, inputs);
    if (message != "")
      $fatal(1, "model_run: %s", message);
    codes = $fopen(codes_path, "w");
    if (codes == 0)
      $fatal(1, "model_run: cannot write %s", codes_path);

    // Reset, tracking the first input
    rst_n = 1'b0;
    vin   = inputs[0];
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;

    // Conversions, each input applied as its track starts
    foreach (inputs[index]) begin
      if (index > 0) begin
        @(posedge sample);
        vin = inputs[index];
      end
      do
        @(negedge clk);
      while (!valid);
      $fwrite(codes, "%0d\n", dout);
    end

    $fclose(codes);
    $finish;
  end

endmodule
