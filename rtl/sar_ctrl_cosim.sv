// ============================================================================
// sar_ctrl_cosim.sv   one-vector wrapper of sar_ctrl for d_cosim
// ============================================================================

// The d_cosim shim maps node index 0 to the most significant bit of each
// vector, so the node lists of the instance read from left to right:
//
//   vector          bits     nodes
//   inputs          [2]      clk
//                   [1]      rst_n
//                   [0]      dec
//   outputs         [22]     sample
//                   [21]     idle
//                   [20:11]  bit[9] to bit[0]
//                   [10:1]   dout[9] to dout[0]
//                   [0]      valid
module sar_ctrl_cosim (
  input  logic [2:0]  inputs,
  output logic [22:0] outputs
);

  sar_ctrl control (
    .clk    (inputs[2]),
    .rst_n  (inputs[1]),
    .dec    (inputs[0]),
    .sample (outputs[22]),
    .idle   (outputs[21]),
    .\bit   (outputs[20:11]),
    .dout   (outputs[10:1]),
    .valid  (outputs[0])
  );

endmodule
