// ============================================================================
// model_random.sv   fixed-seed Gaussian draws for the model
// ============================================================================

// xorshift64* with Box-Muller, in integer and real arithmetic only, so that
// every simulator draws the same numbers. $random, $urandom and $dist_normal
// differ between simulators and are not used.
package model_random;

  localparam real TWO_PI        = 6.283185307179586;
  localparam real TWO_TO_THE_53 = 9007199254740992.0;

  // --------------------------------------------------------------------------
  // Generator state
  // --------------------------------------------------------------------------
  // Each block draws from its own stream, seeded through splitmix64 from the
  // seed and the stream number, so that blocks sharing a seed stay
  // uncorrelated.

  function automatic logic [63:0] splitmix(input logic [63:0] value);
    logic [63:0] mixed;
    mixed = value + 64'h9E37_79B9_7F4A_7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58_476D_1CE4_E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D0_49BB_1331_11EB;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic logic [63:0] seeded(input logic [63:0] seed, input int stream);
    logic [63:0] state;
    state = splitmix(seed ^ splitmix(64'(stream)));
    if (state == '0)
      state = 64'h2545_F491_4F6C_DD1D;
    return state;
  endfunction

  // --------------------------------------------------------------------------
  // Draws
  // --------------------------------------------------------------------------
  // A draw takes the two states that follow the current one, and advance
  // moves past them. Both are plain functions of the state, because Icarus
  // takes no inout argument on a function, and a module variable passed to
  // a task as inout was lost between calls in a Verilator build.

  function automatic logic [63:0] next(input logic [63:0] state);
    logic [63:0] shifted;
    shifted = state ^ (state >> 12);
    shifted = shifted ^ (shifted << 25);
    shifted = shifted ^ (shifted >> 27);
    return shifted;
  endfunction

  function automatic logic [63:0] advance(input logic [63:0] state);
    return next(next(state));
  endfunction

  // Uniform in (0, 1], so that the logarithm below stays finite
  function automatic real uniform(input logic [63:0] state);
    logic [63:0] scrambled;
    scrambled = state * 64'h2545_F491_4F6C_DD1D;
    return (real'(scrambled >> 11) + 1.0) / TWO_TO_THE_53;
  endfunction

  // Unit normal by Box-Muller, one draw from each pair of uniforms
  function automatic real gaussian(input logic [63:0] state);
    real first;
    real second;
    first  = uniform(next(state));
    second = uniform(advance(state));
    return $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
  endfunction

endpackage
