// Encoder reset testbench

`timescale 1ns / 1ps

module tb_reset;

  localparam int N = 32;
  localparam int CLOCK_NS = 20;

  logic         clk;
  logic         rst_n;
  logic [9:0]   code;
  logic         rtc_en;
  logic         rtz_en;
  logic         test_en;
  logic [4:0]   test_sel;
  logic [N-1:0] unit_on;
  logic [4:0]   bin_on;
  logic         rtz_on;

  int unknown = 0;
  int samples = 0;
  int rtz_checks = 0;
  int rtz_failures = 0;
  logic rtz_expected;

  rtc_encoder dut (.*);

  // Count output bits that are x or z
  task automatic check(input string label);
    int bits = 0;
    for (int i = 0; i < N; i++)
      if ($isunknown(unit_on[i])) bits++;
    for (int i = 0; i < 5; i++)
      if ($isunknown(bin_on[i])) bits++;
    if ($isunknown(rtz_on)) bits++;
    if (bits != 0)
      $display("%0t %s: %0d unknown output bits", $time, label, bits);
    unknown += bits;
    samples++;
  endtask

  // Compare rtz_on with the value that the registers should hold
  task automatic check_rtz(input string label, input logic expected);
    if (rtz_on !== expected) begin
      $display("%0t %s: rtz_on is %b, expected %b", $time, label, rtz_on, expected);
      rtz_failures++;
    end
    rtz_checks++;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // Hold reset with every input unknown and the clock still unknown
    rst_n    = 1'b0;
    clk      = 1'bx;
    code     = 'x;
    rtc_en   = 1'bx;
    rtz_en   = 1'bx;
    test_en  = 1'bx;
    test_sel = 'x;
    #5 check("reset, clock unknown");
    check_rtz("reset, clock unknown", 1'b0);

    // Start the clock, still in reset with unknown inputs
    clk = 1'b0;
    repeat (8) begin
      #(CLOCK_NS / 2) clk = 1'b1;
      #1 check("reset, clock running");
      check_rtz("reset, clock running", 1'b0);
      #(CLOCK_NS / 2 - 1) clk = 1'b0;
    end
    $display("reset held 8 clocks with unknown inputs");

    // Release at CLK low with RTZ_EN high. The first edge loads the cleared
    // input register, so rtz_on stays low until the second.
    code     = '0;
    rtc_en   = 1'b1;
    rtz_en   = 1'b1;
    test_en  = 1'b0;
    test_sel = '0;
    rtz_expected = 1'b0;
    #(CLOCK_NS / 4) rst_n = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      #(CLOCK_NS / 4) clk = 1'b1;
      #1 check("after release");
      check_rtz("after release", rtz_expected);
      rtz_expected = rtz_en;
      #(CLOCK_NS / 4 - 1) clk = 1'b0;
      code     = $urandom_range(1023);
      rtc_en   = (cycle % 64) < 48;
      rtz_en   = (cycle % 7) < 3;
      test_en  = (cycle % 37) < 3;
      test_sel = $urandom_range(N - 1);
      #(CLOCK_NS / 2);
    end
    $display("ran 200 clocks after release");

    $display("reset_checks = %0d", samples);
    $display("reset_unknown = %0d", unknown);
    $display("reset_rtz_checks = %0d", rtz_checks);
    $display("reset_rtz_failures = %0d", rtz_failures);
    $finish;
  end

endmodule
