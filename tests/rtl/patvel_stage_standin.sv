// Stand-in for model/patvel.sv until the real model is in the tree: ideal stage, no parameter file, no noise
`timescale 1ns / 1ps

module patvel_stage (
  input  logic      phi1,
  input  logic      phi2,
  input  real       vin,
  output logic [6:1] t,
  output real       vres
);

  real gain = 4.0;
  real vref = 0.9;
  real threshold [1:6] = '{-0.5625, -0.3375, -0.1125, 0.1125, 0.3375, 0.5625};
  real offset = 0.0;
  real tau_ns = 10.0;
  real slew_v_per_ns = 2.0;
  real noise_uv = 0.0;
  int  seed = 1;
  real latch_delay_ns [1:6] = '{2.0, 2.0, 2.0, 2.0, 2.0, 2.0};
  real latch_tau_ns = 0.1;

  real sampled = 0.0;
  real target;
  string params;

  initial begin
    t = '0;
    vres = 0.0;
    if ($value$plusargs("model_params=%s", params))
      $fatal(1, "patvel_stage stand-in: +model_params is not supported, use model/patvel.sv");
  end

  // sample and decide as phi1 falls
  always @(negedge phi1) begin
    if (noise_uv != 0.0) $fatal(1, "patvel_stage stand-in: noise is not supported");
    sampled = vin;
  end

  for (genvar k = 1; k <= 6; k++) begin : comparator
    always @(negedge phi1) begin
      real overdrive, magnitude;
      overdrive = vin - threshold[k];
      magnitude = overdrive < 0.0 ? -overdrive : overdrive;
      if (magnitude < 1e-9) magnitude = 1e-9;
      #(latch_delay_ns[k] + latch_tau_ns * $ln(1.8 / magnitude));
      t[k] = overdrive > 0.0;
    end
  end

  // residue target follows the current decisions
  always @* begin
    int ones;
    ones = 0;
    for (int k = 1; k <= 6; k++) ones += t[k];
    target = gain * sampled - (ones - 3) * vref + offset;
  end

  // outputs shorted in phi1, settling in phi2, held after it
  always @(posedge phi1) vres = 0.0;

  always @(posedge phi2) begin
    while (phi2) begin
      #0.5;
      settle(0.5);
    end
  end

  task automatic settle(input real step_ns);
    real change;
    change = (target - vres) * (1.0 - $exp(-step_ns / tau_ns));
    if (change > slew_v_per_ns * step_ns) change = slew_v_per_ns * step_ns;
    if (change < -slew_v_per_ns * step_ns) change = -slew_v_per_ns * step_ns;
    vres = vres + change;
  endtask

endmodule
