// Shuttle core testbench
`timescale 1ns/1ps
module reaxt_shuttle_core_tb;
  reg clk = 1'b0;
  reg rst_n = 1'b0;
  reg [5:0] hold = 6'b0;
  reg scan_enable = 1'b0;
  reg scan_in = 1'b0;
  wire scan_out;
  wire [5:0] ring_out;
  integer period, clocks, hold_slot, hold_from, hold_to, k;

  // Keep every ring stopped: the kit's models have no delay, so an enabled kitfa ring would spin in zero time.
  reaxt_shuttle_core dut (.clk(clk), .rst_n(rst_n), .hold(hold), .scan_enable(scan_enable),
    .scan_in(scan_in), .scan_out(scan_out), .ring_enable(6'b0), .ring_out(ring_out));

  task report;
    input integer cycle;
    begin
      $display("CYCLE %0d source %0d dummy %0d %b%b fa10 %0d %b%b axa1 %0d %b%b axa2 %0d %b%b axa3 %0d %b%b kitfa %0d %b%b",
        cycle, dut.vector,
        dut.dummy.applied, dut.dummy.capture.capture_sum.Q, dut.dummy.capture.capture_cout.Q,
        dut.fa10.applied, dut.fa10.capture.capture_sum.Q, dut.fa10.capture.capture_cout.Q,
        dut.axa1.applied, dut.axa1.capture.capture_sum.Q, dut.axa1.capture.capture_cout.Q,
        dut.axa2.applied, dut.axa2.capture.capture_sum.Q, dut.axa2.capture.capture_cout.Q,
        dut.axa3.applied, dut.axa3.capture.capture_sum.Q, dut.axa3.capture.capture_cout.Q,
        dut.kitfa.applied, dut.kitfa.capture.capture_sum.Q, dut.kitfa.capture.capture_cout.Q);
    end
  endtask

  // period, clocks and an optional hold window from the plusargs
  initial begin
    if (!$value$plusargs("period_ns=%d", period)) period = 20;
    if (!$value$plusargs("clocks=%d", clocks)) clocks = 200;
    if (!$value$plusargs("hold_slot=%d", hold_slot)) hold_slot = -1;
    if (!$value$plusargs("hold_from=%d", hold_from)) hold_from = 0;
    if (!$value$plusargs("hold_to=%d", hold_to)) hold_to = 0;
    $display("PERIOD %0d", period);

    // reset, then one line a clock, read half a period after each edge
    #(period / 2) rst_n = 1'b1;
    report(0);
    for (k = 1; k <= clocks; k = k + 1) begin
      if (hold_slot >= 0) hold[hold_slot] = (k >= hold_from && k < hold_to);
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
      report(k);
    end

    // shift the chain out, the last slot's Cout first
    hold = 6'b111111;
    scan_enable = 1'b1;
    for (k = 0; k < 12; k = k + 1) begin
      $display("SCAN %0d %b", k, scan_out);
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
    end
    $display("DONE");
    $finish;
  end
endmodule
