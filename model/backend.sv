// Ideal 10-bit back end for the benches, LATENCY falling edges of phi2 from residue to code

module backend_ideal #(
  parameter int  LATENCY = 4,
  parameter real VREF = 0.9
) (
  input  logic       phi2,
  input  real        vres,
  output logic [9:0] code
);

  logic [9:0] pipe [LATENCY];

  initial begin
    if (LATENCY < 1) $fatal(1, "backend_ideal: LATENCY must be at least 1, got %0d", LATENCY);
  end

  function automatic logic [9:0] quantise(real v);
    real steps;
    steps = $floor((v + VREF) / (2.0 * VREF) * 1024.0);
    // a NaN residue (a broken stage model) gives X, never a valid code
    if (steps != steps) return 'x;
    if (steps < 0.0) return 10'd0;
    if (steps > 1023.0) return 10'd1023;
    return 10'($rtoi(steps));
  endfunction

  // The stage model sets its final residue on this same edge, so the read waits
  // one delta cycle to take that value, not the one before it.
  always @(negedge phi2) begin
    #0;
    pipe[0] <= quantise(vres);
    for (int stage = 1; stage < LATENCY; stage++) pipe[stage] <= pipe[stage - 1];
  end

  assign code = pipe[LATENCY - 1];

endmodule
