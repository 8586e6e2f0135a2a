// Reset test of sar_ctrl: unknown inputs before reset, no unknown output after it

`timescale 1ns / 10ps

module reset_test;

  localparam real PeriodNs = 100.0;
  localparam int ClocksInReset = 5;
  localparam int ClocksAfterRelease = 45;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic fast = 1'bx;
  logic comp = 1'bx;

  wire track, integrate_en, compare_en, decision, fast_bias, eoc;
  wire [7:0] data;

  sar_ctrl ctrl (
      .clk, .rst_n, .fast, .comp, .track, .integrate_en, .compare_en, .decision, .fast_bias,
      .data, .eoc
  );

  int unknown_outputs = 0;
  int checks = 0;

  task automatic check_port(input string name, input logic value);
    checks = checks + 1;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown_outputs = unknown_outputs + 1;
      $display("UNKNOWN at %0t: %s is %b", $realtime, name, value);
    end
  endtask

  // FAST_BIAS has no reset and is only checked once a rising edge in reset has loaded it.
  task automatic check_outputs(input bit with_fast_bias);
    check_port("TRACK", track);
    check_port("INTEGRATE_EN", integrate_en);
    check_port("COMPARE_EN", compare_en);
    check_port("DECISION", decision);
    for (int k = 7; k >= 0; k--) check_port($sformatf("DATA[%0d]", k), data[k]);
    check_port("EOC", eoc);
    if (with_fast_bias) check_port("FAST_BIAS", fast_bias);
  endtask

  // checks at every edge, on the values settled in the half period before it
  bit checking = 0;
  bit fast_bias_loaded = 0;
  int rising_edges = 0;

  always @(posedge clk or negedge clk) begin
    if (checking) check_outputs(fast_bias_loaded);
    if (clk === 1'b1) begin
      rising_edges = rising_edges + 1;
      fast_bias_loaded = 1;
    end
  end

  // COMP changes a few nanoseconds after the falling edge, as the comparator's does
  integer seed = 3;

  always @(negedge clk) begin
    #3 comp = $random(seed) & 1;
  end

  initial begin
    $timeformat(-9, 2, " ns", 0);
    #100 rst_n = 1'b0;

    // The cells of the gate netlist take 1 ns each, so the reset has acted within 10 ns.
    #10 check_outputs(0);
    checking = 1;

    #10;
    fast = 1'b1;
    comp = 1'b0;
    clk = 1'b0;
    fork
      forever #(PeriodNs / 2.0) clk = ~clk;
    join_none

    wait (rising_edges == ClocksInReset);
    #(PeriodNs / 4.0) rst_n = 1'b1;
    wait (rising_edges == ClocksInReset + ClocksAfterRelease);
    #1;

    $display("%0d checks of the outputs", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
