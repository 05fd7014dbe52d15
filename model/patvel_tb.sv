// Model bench: held inputs from a file, held inputs with forced codes, or a sine into an ideal 10-bit back end

`timescale 1ns / 1ps

module patvel_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam real SAMPLE_NS = 485.0;
  localparam real AMPLIFY_NS = 500.0;
  localparam real PI = 3.14159265358979;

  logic       phi1 = 1'b0;
  logic       phi2 = 1'b0;
  real        vin = 0.0;
  logic [6:1] t;
  real        vres;

  patvel_stage stage (.phi1(phi1), .phi2(phi2), .vin(vin), .t(t), .vres(vres));

  // one period but its last gap: the advanced phases, which sample and read
  task automatic cycle();
    phi1 = 1'b1;
    #(SAMPLE_NS) phi1 = 1'b0;
    #(AMPLIFY_NS - SAMPLE_NS) phi2 = 1'b1;
    #(SAMPLE_NS) phi2 = 1'b0;
  endtask

  function automatic int backend_code(input real residue);
    real scaled;
    scaled = $floor((residue + stage.vref) / (2.0 * stage.vref) * 1024.0);
    if (scaled < 0.0) return 0;
    if (scaled > 1023.0) return 1023;
    return int'(scaled);
  endfunction

  function automatic logic [6:1] pattern(input int code);
    logic [6:1] bits;
    for (int k = 1; k <= 6; k++) bits[k] = (code + 3 >= k);
    return bits;
  endfunction

  function automatic bit thermometer(input logic [6:1] bits);
    for (int k = 1; k < 6; k++)
      if (bits[k + 1] && !bits[k]) return 1'b0;
    return 1'b1;
  endfunction

  initial begin
    string inputs_path;
    string out_path;
    int inputs;
    int out;
    int samples;
    int tone_cycles;
    real amplitude;
    real value;
    int code;
    string steps_path;
    int steps;
    real early_ns;
    real late_ns;
    real early;
    real late;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bench: +out=FILE missing");
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "bench: cannot write %s", out_path);

    // held inputs: one line a cycle, input, code and residue
    if ($value$plusargs("inputs=%s", inputs_path)) begin
      inputs = $fopen(inputs_path, "r");
      if (inputs == 0) $fatal(1, "bench: cannot open %s", inputs_path);
      while ($fscanf(inputs, "%f\n", value) == 1) begin
        vin = value;
        cycle();
        #(PERIOD_NS - AMPLIFY_NS - SAMPLE_NS);
        if (!thermometer(t)) $fatal(1, "bench: decisions %b are not a thermometer code", t);
        $fwrite(out, "%.9f %0d %.9f\n", vin, $countones(t) - 3, vres);
      end
      if (!$feof(inputs)) $fatal(1, "bench: garbled line in %s", inputs_path);
      $fclose(inputs);
    end

    // forced codes: one line a cycle, input, code and the residue early_ns and late_ns into
    // phase 2 and at its end; the latches are overridden, as the step bench forces the stage's
    else if ($value$plusargs("steps=%s", steps_path)) begin
      if (!$value$plusargs("early_ns=%f", early_ns) || !$value$plusargs("late_ns=%f", late_ns))
        $fatal(1, "bench: forced codes need +early_ns and +late_ns");
      if (!(early_ns > 0.0 && late_ns > early_ns && late_ns < SAMPLE_NS))
        $fatal(1, "bench: probe times %f and %f ns do not fit phase 2", early_ns, late_ns);
      steps = $fopen(steps_path, "r");
      if (steps == 0) $fatal(1, "bench: cannot open %s", steps_path);
      while ($fscanf(steps, "%f %d\n", value, code) == 2) begin
        if (code < -3 || code > 3) $fatal(1, "bench: code %0d in %s is out of range", code, steps_path);
        vin = value;
        force stage.t = pattern(code);
        phi1 = 1'b1;
        #(SAMPLE_NS) phi1 = 1'b0;
        #(AMPLIFY_NS - SAMPLE_NS) phi2 = 1'b1;
        #(early_ns) early = vres;
        #(late_ns - early_ns) late = vres;
        #(SAMPLE_NS - late_ns) phi2 = 1'b0;
        #(PERIOD_NS - AMPLIFY_NS - SAMPLE_NS);
        $fwrite(out, "%.9f %0d %.9f %.9f %.9f\n", vin, code, early, late, vres);
      end
      if (!$feof(steps)) $fatal(1, "bench: garbled line in %s", steps_path);
      $fclose(steps);
    end

    // sine: 12-bit codes, 512*(D + 3) + B
    else if ($value$plusargs("samples=%d", samples)) begin
      if (!$value$plusargs("tone_cycles=%d", tone_cycles) || !$value$plusargs("amplitude=%f", amplitude))
        $fatal(1, "bench: a sine needs +tone_cycles and +amplitude");
      for (int n = 0; n < samples; n++) begin
        vin = amplitude * $sin(2.0 * PI * tone_cycles * n / samples);
        cycle();
        #(PERIOD_NS - AMPLIFY_NS - SAMPLE_NS);
        code = 512 * (stage.dac_code(t) + 3) + backend_code(vres);
        $fwrite(out, "%0d\n", code);
      end
    end
    else $fatal(1, "bench: give +inputs=FILE or +samples=N");

    $fclose(out);
    $finish;
  end

endmodule
