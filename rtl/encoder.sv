// The encoder merges the stage's decision with the back end's 10-bit code into
// out = 512*(D + 3) + B, where D is the number of ones in t[6:1] minus three.
// That is the step the DAC takes too: daclogic drives mdac's unit k up on
// t[3+k] and down on not t[4-k], so each unit adds t[3+k] + t[4-k] - 1
// reference steps, and in a bubble a unit with both selects closed sits
// between refp and refn, near refc, which keeps the same sum. Sample n's t is
// captured on falling edge n of phi2 and its count goes down a delay line of
// LATENCY stages, to be merged with the back end's code for sample n, which
// must be on `backend` at edge n + LATENCY. The result is on `code` from just
// after that edge until the next one.

module encoder #(
  parameter int LATENCY = 4
) (
  input  logic        phi2,
  input  logic        rst_n,
  input  logic [6:1]  t,
  input  logic [9:0]  backend,
  output logic [11:0] code
);

  logic [2:0] ones;
  logic [2:0] level [LATENCY];

  initial begin
    if (LATENCY < 1) $fatal(1, "encoder: LATENCY must be at least 1, got %0d", LATENCY);
  end

  // ones in t, bubbles included
  always_comb begin
    ones = '0;
    for (int k = 1; k <= 6; k++) ones += 3'(t[k]);
  end

  // capture on the falling edge of phi2
  always_ff @(negedge phi2 or negedge rst_n) begin
    if (!rst_n) level[0] <= '0;
    else        level[0] <= ones;
  end

  // delay line matching the back end
  for (genvar stage = 1; stage < LATENCY; stage++) begin : delay
    always_ff @(negedge phi2 or negedge rst_n) begin
      if (!rst_n) level[stage] <= '0;
      else        level[stage] <= level[stage - 1];
    end
  end

  // merge, D + 3 in the top three bits
  always_ff @(negedge phi2 or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else        code <= {level[LATENCY - 1], 9'b0} + {2'b0, backend};
  end

endmodule
