// ============================================================================
// reset_tb.sv   sar_ctrl outputs after reset, in Icarus
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

  import model_random::*;

  localparam real PERIOD      = 12.5;
  localparam int  CONVERSIONS = 3;
  localparam int  OUTPUTS     = 23;

  logic        clk;
  logic        rst_n;
  logic        dec;
  logic        sample;
  logic        idle;
  logic [9:0]  code;
  logic [9:0]  dout;
  logic        valid;

  logic [63:0] state;
  logic [22:0] unknown;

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

  // --------------------------------------------------------------------------
  // Unknown output bits
  // --------------------------------------------------------------------------
  // A bit counts once, however often it is found X or Z.

  task automatic look();
    logic [22:0] outputs;
    outputs = {sample, idle, code, dout, valid};
    for (int index = 0; index < OUTPUTS; index++)
      if ($isunknown(outputs[index]))
        unknown[index] = 1'b1;
  endtask

  task automatic random_decision();
    state = next(state);
    dec   = state[40];
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    int count;

    clk     = 1'bx;
    rst_n   = 1'bx;
    dec     = 1'bx;
    unknown = '0;
    state   = seeded(64'd7, 0);

    // Reset asserted with the clock and dec still unknown
    #5;
    rst_n = 1'b0;
    #1;
    look();

    // Clock running, dec unknown then random, reset still asserted
    repeat (4) begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      look();
    end
    repeat (4) begin
      random_decision();
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      look();
    end

    // Released between edges, then whole conversions on random decisions
    rst_n = 1'b1;
    repeat (16 * CONVERSIONS) begin
      random_decision();
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 4.0);
      look();
      #(PERIOD / 4.0) clk = 1'b0;
      look();
    end

    count = 0;
    for (int index = 0; index < OUTPUTS; index++)
      count += unknown[index];
    if (count > 0)
      $display("reset_tb: unknown output bits %b (sample, idle, bit[9:0], dout[9:0], valid)", unknown);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
