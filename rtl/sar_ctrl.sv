// ============================================================================
// sar_ctrl.sv   successive-approximation control of the converter
// ============================================================================

// The CDAC port keeps the name bit of the analog netlists. It is written as
// the escaped identifier \bit because bit is a SystemVerilog keyword.
module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic       sample,
  output logic       idle,
  output logic [9:0] \bit ,
  output logic [9:0] dout,
  output logic       valid
);

  localparam logic [9:0] SAMPLE_CODE = 10'b10_0000_0000;
  localparam logic [3:0] FIRST_TRIAL = 4'd4;
  localparam logic [3:0] LAST_TRIAL  = 4'd13;
  localparam logic [3:0] LAST_PHASE  = 4'd15;

  logic [3:0] phase;
  logic [9:0] trial;
  logic [9:0] decided;

  // ---------------------------------------------------------------------------
  // Decision
  // ---------------------------------------------------------------------------
  // dec high means the top plate is above VCM, so the trial code is too
  // large and its bit is cleared. The next lower bit becomes the trial.

  always_comb begin
    if (phase >= FIRST_TRIAL && phase <= LAST_TRIAL)
      trial = 10'b1 << (LAST_TRIAL - phase);
    else
      trial = '0;
    decided = (dec ? \bit & ~trial : \bit ) | (trial >> 1);
  end

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  // Reset is asserted asynchronously and loads the last phase with the switch
  // closed, so the first rising edge with rst_n high starts cycle 0. idle
  // holds the comparator in reset in every cycle whose decision is not read.

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= LAST_PHASE;
      sample <= 1'b1;
      idle   <= 1'b1;
      \bit   <= SAMPLE_CODE;
      dout   <= '0;
      valid  <= 1'b0;
    end else begin
      phase  <= phase + 4'd1;
      sample <= phase == LAST_PHASE || phase < FIRST_TRIAL - 4'd1;
      idle   <= phase < FIRST_TRIAL - 4'd1 || phase >= LAST_TRIAL;
      valid  <= phase == LAST_TRIAL;

      if (trial != '0)
        \bit <= decided;
      else if (phase == LAST_TRIAL + 4'd1)
        \bit <= SAMPLE_CODE;

      if (phase == LAST_TRIAL)
        dout <= ~decided;
    end
  end

endmodule
