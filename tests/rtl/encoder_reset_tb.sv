// Reset test of the encoder: unknown inputs in reset, valid ones after it
`timescale 1ns / 1ps

module encoder_reset_tb;

  localparam int LATENCY = 4;
  // one falling edge in reset, so a register without its own reset stays unknown
  localparam int RESET_PERIODS = 1;
  localparam int RUN_PERIODS = 2 * LATENCY + 8;

  logic phi1 = 1'b0;
  logic phi2 = 1'b0;
  logic rst_n;
  logic [6:1] t;
  logic [9:0] backend;
  logic [11:0] code;

  always begin
    phi1 = 1'b1;
    #488 phi1 = 1'b0;
    #12  phi2 = 1'b1;
    #488 phi2 = 1'b0;
    #12;
  end

  encoder #(.LATENCY(LATENCY)) u_encoder (.phi2, .rst_n, .t, .backend, .code);

  // every phi2 edge from the first one in reset on
  int unknown = 0;
  int edges = 0;

  always @(phi2) begin
    if (edges > 0 || rst_n === 1'b0) begin
      for (int bit_index = 0; bit_index < 12; bit_index++)
        if ($isunknown(code[bit_index])) unknown++;
      edges++;
    end
  end

  initial begin
    rst_n = 1'bx;
    t = 'x;
    backend = 'x;
    #1 rst_n = 1'b0;

    repeat (RESET_PERIODS) @(posedge phi1);

    // valid inputs, then release in the middle of phi1
    #100;
    t = 6'b000111;
    backend = 10'd300;
    #100 rst_n = 1'b1;

    for (int period = 0; period < RUN_PERIODS; period++) begin
      @(posedge phi1);
      #100;
      t = (6'b111111 << (period % 7)) ^ 6'b111111;
      backend = 10'(37 * period + 5);
    end

    @(posedge phi1);
    if (edges != 2 * (RESET_PERIODS + RUN_PERIODS + 1))
      $fatal(1, "encoder_reset_tb: %0d phi2 edges checked", edges);
    $display("phi2 edges checked: %0d", edges);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
