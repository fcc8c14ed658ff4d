// ============================================================================
// comparator.sv   clocked comparator against VCM
// ============================================================================

module comparator (
  input  logic clk,
  input  logic idle,
  input  logic sample,
  input  real  top,
  output logic dec
);

  import model_params::*;
  import model_random::*;

  localparam int DECISION_STREAM  = 2;
  localparam int REFERENCE_STREAM = 3;

  logic [63:0] decision_state;
  logic [63:0] reference_state;
  bit          seeded_yet;
  real         reference;

  initial begin
    dec        = 1'b0;
    reference  = 0.0;
    seeded_yet = 0;
  end

  // --------------------------------------------------------------------------
  // Reference
  // --------------------------------------------------------------------------
  // The VCM divider's noise is slow next to a conversion, so it is drawn
  // once as the switch opens and held for the ten decisions.
  // reference_noise is an estimate from .noise, because ngspice has no
  // periodic noise analysis.

  always @(negedge sample) begin
    real noise;
    if (!seeded_yet) begin
      decision_state  = seeded(seed, DECISION_STREAM);
      reference_state = seeded(seed, REFERENCE_STREAM);
      seeded_yet      = 1;
    end
    noise           = gaussian(reference_state);
    reference_state = advance(reference_state);
    reference       = vcm + reference_noise * noise;
  end

  // --------------------------------------------------------------------------
  // Decision
  // --------------------------------------------------------------------------
  // It evaluates while CLK is low and idle is low, and is in reset, with dec
  // low, while CLK is high. comparator_noise is an estimate from .noise,
  // because ngspice has no periodic noise analysis.

  always @(posedge clk or negedge clk)
    if (clk) begin
      dec <= 1'b0;
    end else if (!idle) begin
      real noise;
      noise          = gaussian(decision_state);
      decision_state = advance(decision_state);
      dec <= top - reference - comparator_offset + comparator_noise * noise > 0.0;
    end

endmodule
