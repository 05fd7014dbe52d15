// Real-number model of the Patvel stage
//
// The stage samples vin as phi1 falls, and each of the six comparators decides
// after a delay that grows as its overdrive shrinks. With the fitted latch
// figures even a 1e-18 V overdrive decides within about 7 ns, inside the 12 to
// 15 ns gap, so the code is in place when phi2 rises; a decision that came later
// would restart the settling from the output of that moment. While phi2 is high
// the residue slews, then settles exponentially toward offset + gain*vin -
// dac_gain*D*vref + cubic*x^3 + memory*previous, where x = 4*vin - D*vref, D is
// the count of ones in the latches less three, and previous is the last residue.
// The residue holds after phi2 falls, and the output is shorted during phi1.

`timescale 1ns / 1ps

module patvel_stage (
  input  logic      phi1,
  input  logic      phi2,
  input  real       vin,
  output logic [6:1] t,
  output real       vres
);

  // parameters, ideal until a file or a bench sets them
  real gain = 4.0;
  real dac_gain = 1.0;
  real cubic = 0.0;
  real memory = 0.0;
  real vref = 0.9;
  real offset = 0.0;
  real tau_ns = 5.0;
  real slew_v_per_ns = 1.0;
  real noise_uv = 0.0;
  int  seed = 1;
  real threshold [1:6];
  real latch_delay_ns [1:6];
  real latch_tau_ns = 0.05;
  real tick_ns = 50.0;

  localparam real LATCH_SWING = 1.8;
  localparam real SMALLEST_OVERDRIVE = 1e-18;

  real sampled;
  real target;
  real settled;
  real since;
  real previous = 0.0;
  int  noise_state;

  initial begin
    string path;

    threshold[1] = -0.5625;
    threshold[2] = -0.3375;
    threshold[3] = -0.1125;
    threshold[4] = 0.1125;
    threshold[5] = 0.3375;
    threshold[6] = 0.5625;
    for (int k = 1; k <= 6; k++) latch_delay_ns[k] = 1.0;
    if ($value$plusargs("model_params=%s", path)) load(path);
    noise_state = seed;
    t = '0;
    vres = 0.0;
    settled = 0.0;
    target = 0.0;
    since = 0.0;
  end

  // parameter file: one "name value" a line, # starts a comment
  task automatic load(input string path);
    int file;
    string line;
    string name;
    real value;
    int index;
    int fields;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%s %f", name, value);
      if (fields != 2) $fatal(1, "model: garbled line in %s: %s", path, line);
      index = name.len() > 0 ? name[name.len() - 1] - "0" : 0;
      // if chains, because Icarus mis-compares strings in a case
      if (name == "gain") gain = value;
      else if (name == "dac_gain") dac_gain = value;
      else if (name == "cubic") cubic = value;
      else if (name == "memory") memory = value;
      else if (name == "vref") vref = value;
      else if (name == "offset") offset = value;
      else if (name == "tau_ns") tau_ns = value;
      else if (name == "slew_v_per_ns") slew_v_per_ns = value;
      else if (name == "noise_uv") noise_uv = value;
      else if (name == "seed") seed = int'(value);
      else if (name == "latch_tau_ns") latch_tau_ns = value;
      else if (name == "tick_ns") tick_ns = value;
      else if (name.len() == 10 && name.substr(0, 8) == "threshold" && index >= 1 && index <= 6)
        threshold[index] = value;
      else if (name.len() == 15 && name.substr(0, 13) == "latch_delay_ns" && index >= 1 && index <= 6)
        latch_delay_ns[index] = value;
      else $fatal(1, "model: unknown parameter %s in %s", name, path);
    end
    $fclose(file);
    if (tau_ns <= 0.0 || slew_v_per_ns <= 0.0 || tick_ns <= 0.0 || latch_tau_ns < 0.0)
      $fatal(1, "model: tau_ns, slew_v_per_ns and tick_ns must be positive in %s", path);
  endtask

  // DAC units as daclogic selects them: unit k adds t[3+k] + t[4-k] - 1 steps,
  // so D is the count of ones less three for a thermometer code
  function automatic int dac_code(input logic [6:1] bits);
    return $countones(bits) - 3;
  endfunction

  function automatic real residue_target(input real input_v, input int code);
    real ideal;
    ideal = 4.0 * input_v - code * vref;
    return offset + gain * input_v - dac_gain * code * vref + cubic * ideal * ideal * ideal + memory * previous;
  endfunction

  // slew at slew_v_per_ns until the error is slew*tau, then exponential
  function automatic real settle(input real start, input real goal, input real elapsed_ns);
    real error;
    real linear_ns;
    real knee;
    error = goal - start;
    knee = slew_v_per_ns * tau_ns;
    if (error > knee || error < -knee) begin
      linear_ns = ((error > 0 ? error : -error) - knee) / slew_v_per_ns;
      if (elapsed_ns <= linear_ns)
        return start + (error > 0 ? 1.0 : -1.0) * slew_v_per_ns * elapsed_ns;
      error = error > 0 ? knee : -knee;
      elapsed_ns -= linear_ns;
    end
    return goal - error * $exp(-elapsed_ns / tau_ns);
  endfunction

  function automatic real gaussian();
    return $dist_normal(noise_state, 0, 1000000) / 1.0e6;
  endfunction

  // sampling and decisions
  always @(negedge phi1) begin
    real overdrive;
    real delay_ns;
    sampled = vin + 1e-6 * noise_uv * gaussian();
    for (int k = 1; k <= 6; k++) begin
      overdrive = sampled - threshold[k];
      if (overdrive < 0.0) overdrive = -overdrive;
      if (overdrive < SMALLEST_OVERDRIVE) overdrive = SMALLEST_OVERDRIVE;
      delay_ns = latch_delay_ns[k] + latch_tau_ns * $ln(LATCH_SWING / overdrive);
      t[k] <= #(delay_ns) (sampled > threshold[k]);
    end
  end

  // amplification
  always @(posedge phi2) begin
    settled = 0.0;
    since = $realtime;
    target = residue_target(sampled, dac_code(t));
    vres = settled;
  end

  // the output as it settles, every tick_ns
  always begin
    #(tick_ns);
    if (phi2) vres = settle(settled, target, $realtime - since);
  end

  always @(t) begin
    if (phi2) begin
      settled = settle(settled, target, $realtime - since);
      since = $realtime;
      target = residue_target(sampled, dac_code(t));
      vres = settled;
    end
  end

  always @(negedge phi2) begin
    vres = settle(settled, target, $realtime - since);
    previous = vres;
  end

  // shorted output in phi1
  always @(posedge phi1) vres = 0.0;

endmodule
