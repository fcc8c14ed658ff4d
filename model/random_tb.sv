// ============================================================================
// random_tb.sv   prints Gaussian draws of the model's generator
// ============================================================================

module random_tb;

  import model_random::*;

  initial begin
    logic [63:0] state;
    real         value;
    int          seed;
    int          draws;

    if (!$value$plusargs("seed=%d", seed))
      seed = 1;
    if (!$value$plusargs("draws=%d", draws))
      draws = 1000;

    // Streams 1 to 3 are the switch, decision and reference noise
    for (int stream = 1; stream <= 3; stream++) begin
      state = seeded(64'(seed), stream);
      for (int draw = 0; draw < draws; draw++) begin
        value = gaussian(state);
        state = advance(state);
        $display("%0d %.17e", stream, value);
      end
    end
    $finish;
  end

endmodule
