// Self-checking bench of the encoder behind the stage model and the ideal back end
`timescale 1ns / 1ps

module encoder_tb;

  localparam int LATENCY = 4;
  localparam real VREF = 0.9;
  localparam int MAX_SAMPLES = 4096;
  localparam int MAX_CASES = 32;

  // phi1 high 0..488 ns, phi2 high 500..988 ns of every 1 us
  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic rst_n;
  real vin = 0.0;

  always begin
    phi1 = 1'b1;
    #488 phi1 = 1'b0;
    #12  phi2 = 1'b1;
    #488 phi2 = 1'b0;
    #12;
  end

  // stage, ideal back end, encoder
  logic [6:1] t;
  real vres;
  logic [9:0] backend;
  logic [11:0] code;

  patvel_stage u_stage (.phi1, .phi2, .vin, .t, .vres);
  backend_ideal #(.LATENCY(LATENCY), .VREF(VREF)) u_backend (.phi2, .vres, .code(backend));
  encoder #(.LATENCY(LATENCY)) u_encoder (.phi2, .rst_n, .t, .backend, .code);

  // second encoder driven directly, for bubbles
  logic [6:1] direct_t = '0;
  logic [9:0] direct_backend = '0;
  logic [11:0] direct_code;

  encoder #(.LATENCY(LATENCY)) u_direct (.phi2, .rst_n, .t(direct_t), .backend(direct_backend), .code(direct_code));

  // cases and samples
  typedef enum {IDEAL, OFFSETS, LATE} case_kind_t;

  string case_name [MAX_CASES];
  int case_samples [MAX_CASES];
  int case_failures [MAX_CASES];
  int case_redundancy [MAX_CASES];
  int case_late [MAX_CASES];
  case_kind_t case_kind [MAX_CASES];
  int cases = 0;

  real sample_vin [MAX_SAMPLES];
  int sample_case [MAX_SAMPLES];
  int sample_expected [MAX_SAMPLES];
  real sample_threshold [MAX_SAMPLES][1:6];
  real sample_delay [MAX_SAMPLES][1:6];
  int samples = 0;

  real IDEAL_THRESHOLD [1:6] = '{-0.5625, -0.3375, -0.1125, 0.1125, 0.3375, 0.5625};
  real default_delay [1:6];
  int seed = 20261;

  function automatic real code_centre(int value);
    return VREF * (real'(value) + 0.5 - 2048.0) / 2048.0;
  endfunction

  function automatic int expected_code(real input_v);
    real value;
    value = $floor(2048.0 * input_v / VREF + 2048.0);
    if (value < 0.0) return 0;
    if (value > 4095.0) return 4095;
    return $rtoi(value);
  endfunction

  function automatic int ideal_ones(real input_v);
    int ones = 0;
    for (int k = 1; k <= 6; k++) if (input_v > IDEAL_THRESHOLD[k]) ones++;
    return ones;
  endfunction

  function automatic int uniform(int low, int high);
    return low + ($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic int popcount(logic [6:1] bits);
    int ones = 0;
    for (int k = 1; k <= 6; k++) ones += bits[k];
    return ones;
  endfunction

  // case set-up
  real offsets [1:6];
  real delays [1:6];

  task automatic open_case(string name, case_kind_t kind);
    case_name[cases] = name;
    case_kind[cases] = kind;
    case_samples[cases] = 0;
    case_failures[cases] = 0;
    case_redundancy[cases] = 0;
    case_late[cases] = 0;
    cases++;
    for (int k = 1; k <= 6; k++) begin
      offsets[k] = 0.0;
      delays[k] = default_delay[k];
    end
  endtask

  task automatic add_sample(int centre);
    if (samples >= MAX_SAMPLES) $fatal(1, "encoder_tb: more than %0d samples", MAX_SAMPLES);
    sample_vin[samples] = code_centre(centre);
    sample_case[samples] = cases - 1;
    sample_expected[samples] = expected_code(sample_vin[samples]);
    for (int k = 1; k <= 6; k++) begin
      sample_threshold[samples][k] = IDEAL_THRESHOLD[k] + offsets[k];
      sample_delay[samples][k] = delays[k];
    end
    case_samples[cases - 1]++;
    samples++;
  endtask

  function automatic int centre_of(real input_v);
    return $rtoi($floor(2048.0 * input_v / VREF + 2048.0));
  endfunction

  task automatic add_uniform(int count);
    for (int i = 0; i < count; i++) add_sample(uniform(0, 4095));
  endtask

  // samples within width volts of one threshold
  task automatic add_near(int k, real width, int count);
    int low, high;
    low = centre_of(IDEAL_THRESHOLD[k] - width);
    high = centre_of(IDEAL_THRESHOLD[k] + width);
    if (low < 0) low = 0;
    if (high > 4095) high = 4095;
    for (int i = 0; i < count; i++) add_sample(uniform(low, high));
  endtask

  task automatic build_cases();
    int boundary;

    // whole range, ideal thresholds, a few inputs beyond full scale
    open_case("full_range", IDEAL);
    for (int i = 0; i < 512; i++) add_sample(8 * i + (5 * i) % 8);
    add_sample(-227);
    add_sample(-20);
    add_sample(4115);
    add_sample(4323);

    // offsets inside the redundancy
    open_case("all_thresholds_plus_100mV", OFFSETS);
    for (int k = 1; k <= 6; k++) offsets[k] = 0.100;
    add_uniform(256);

    open_case("all_thresholds_minus_100mV", OFFSETS);
    for (int k = 1; k <= 6; k++) offsets[k] = -0.100;
    add_uniform(256);

    open_case("alternating_100mV_odd_up", OFFSETS);
    for (int k = 1; k <= 6; k++) offsets[k] = (k % 2) ? 0.100 : -0.100;
    add_uniform(256);

    open_case("alternating_100mV_even_up", OFFSETS);
    for (int k = 1; k <= 6; k++) offsets[k] = (k % 2) ? -0.100 : 0.100;
    add_uniform(256);

    for (int set = 0; set < 2; set++) begin
      open_case(set == 0 ? "random_offsets_a" : "random_offsets_b", OFFSETS);
      for (int k = 1; k <= 6; k++) offsets[k] = real'(uniform(-100, 100)) * 1e-3;
      add_uniform(256);
    end

    for (int k = 1; k <= 6; k++) begin
      open_case($sformatf("threshold_%0d_plus_110mV", k), OFFSETS);
      offsets[k] = 0.110;
      add_near(k, 0.150, 48);
      open_case($sformatf("threshold_%0d_minus_110mV", k), OFFSETS);
      offsets[k] = -0.110;
      add_near(k, 0.150, 48);
    end

    // one comparator decides 20 ns after phi2 rises, its decision toggling every sample
    for (int k = 1; k <= 6; k++) begin
      open_case($sformatf("late_comparator_%0d", k), LATE);
      delays[k] = 20.0;
      boundary = centre_of(IDEAL_THRESHOLD[k]);
      for (int i = 0; i < 40; i++) begin
        if (i % 2) add_sample(boundary + uniform(23, 680));
        else add_sample(boundary - uniform(23, 680));
      end
    end
  endtask

  // decisions seen by the stage: at phi2 rising and falling
  logic [6:1] t_at_rise;
  int current = -1;
  int ones_at_fall [MAX_SAMPLES];
  logic late_flip [MAX_SAMPLES];

  always @(posedge phi2) t_at_rise = t;

  always @(negedge phi2) begin
    if (current >= 0 && current < samples) begin
      ones_at_fall[current] = popcount(t);
      late_flip[current] = t !== t_at_rise;
    end
  end

  // direct bubble case: every t with four back-end codes
  localparam int DIRECT = 256;
  int direct_values [4] = '{0, 511, 512, 1023};
  int direct_failures = 0;

  // drive, then check each code LATENCY + 1 periods later
  int failures = 0;
  int checked = 0;
  int direct_checked = 0;

  initial begin
    int n, s;

    // the model loads its parameters at time 0
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    for (int k = 1; k <= 6; k++) default_delay[k] = u_stage.latch_delay_ns[k];
    build_cases();
    #20 rst_n = 1'b1;

    for (int m = 0; m < samples + LATENCY + 2; m++) begin
      @(posedge phi1);

      // stage parameters and input for sample m, sampled as phi1 falls
      #100;
      current = m;
      if (m < samples) begin
        for (int k = 1; k <= 6; k++) begin
          u_stage.threshold[k] = sample_threshold[m][k];
          u_stage.latch_delay_ns[k] = sample_delay[m][k];
        end
        vin = sample_vin[m];
      end
      if (m < DIRECT) direct_t = m[5:0];
      if (m >= LATENCY && m - LATENCY < DIRECT) direct_backend = 10'(direct_values[(m - LATENCY) / 64]);

      // code of sample m - LATENCY - 1 is held until the next falling edge
      #150;
      n = m - LATENCY - 1;
      if (n >= 0 && n < samples) begin
        s = sample_case[n];
        if (code !== 12'(sample_expected[n])) begin
          failures++;
          case_failures[s]++;
          if (case_failures[s] <= 3)
            $display("mismatch: %s sample %0d vin %.6f V code %0d expected %0d",
                     case_name[s], n, sample_vin[n], code, sample_expected[n]);
        end
        if (ones_at_fall[n] != ideal_ones(sample_vin[n])) case_redundancy[s]++;
        if (late_flip[n]) case_late[s]++;
        checked++;
      end
      if (n >= 0 && n < DIRECT) begin
        if (direct_code !== 12'(512 * popcount(n[5:0]) + direct_values[n / 64])) begin
          direct_failures++;
          if (direct_failures <= 3)
            $display("mismatch: bubbles_direct t %b code %0d", n[5:0], direct_code);
        end
        direct_checked++;
      end
    end

    report();
    $finish;
  end

  // a case that never used what it tests is a broken bench, not a pass
  task automatic report();
    bit broken = 1'b0;

    for (int s = 0; s < cases; s++) begin
      $display("case %s: %0d samples, %0d failures, %0d decisions off ideal, %0d late flips",
               case_name[s], case_samples[s], case_failures[s], case_redundancy[s], case_late[s]);
      if (case_kind[s] == LATE && case_late[s] < case_samples[s] - 1) begin
        $display("encoder_tb: %s flipped late in %0d of %0d samples", case_name[s], case_late[s],
                 case_samples[s]);
        broken = 1'b1;
      end
      if (case_kind[s] == OFFSETS && case_redundancy[s] == 0) begin
        $display("encoder_tb: %s never moved a decision", case_name[s]);
        broken = 1'b1;
      end
    end
    $display("case bubbles_direct: %0d samples, %0d failures", DIRECT, direct_failures);

    if (checked != samples || direct_checked != DIRECT) begin
      $display("encoder_tb: checked %0d of %0d samples and %0d of %0d direct", checked, samples,
               direct_checked, DIRECT);
      broken = 1'b1;
    end
    if (broken) $fatal(1, "encoder_tb: the bench did not exercise its cases");

    $display("failures = %0d", failures + direct_failures);
  endtask

endmodule
