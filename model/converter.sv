// ============================================================================
// converter.sv   real-number model of the converter
// ============================================================================

module converter (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin,
  output logic       sample,
  output logic       idle,
  output logic [9:0] code,
  output logic [9:0] dout,
  output logic       valid,
  output logic       dec,
  output real        top
);

  real held;

  driver_switch driver (
    .sample (sample),
    .vin    (vin),
    .held   (held)
  );

  cdac array (
    .code (code),
    .held (held),
    .top  (top)
  );

  comparator compare (
    .clk    (clk),
    .idle   (idle),
    .sample (sample),
    .top    (top),
    .dec    (dec)
  );

  sar_ctrl control (
    .clk    (clk),
    .rst_n  (rst_n),
    .dec    (dec),
    .sample (sample),
    .idle   (idle),
    .\bit   (code),
    .dout   (dout),
    .valid  (valid)
  );

endmodule
