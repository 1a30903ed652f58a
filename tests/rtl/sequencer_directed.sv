// Directed cases of the wake-up sequencer: EN without a clock, the RST and READY counts,
// and the GAIN change that drops READY at once and restarts the count.
`timescale 1ns / 1ps

module sequencer_directed;

  localparam real Period = 5000.0;

  logic clk = 1'b0, pd, gain = 1'b0;
  logic en, rst, chop, gainq, ready;
  int failures = 0, checks = 0;
  int chop_edges = 0;

  sequencer dut (
      .CLK(clk), .PD(pd), .GAIN(gain),
      .EN(en), .RST(rst), .CHOP(chop), .GAINQ(gainq), .READY(ready)
  );

  always @(posedge chop) chop_edges++;

  task automatic check(input logic actual, input logic wanted, input string what);
    checks++;
    if (actual !== wanted) begin
      failures++;
      $display("FAIL %s: got %b, want %b at %0t", what, actual, wanted, $time);
    end
  endtask

  task automatic cycles(input int n);
    repeat (n) begin
      #(Period / 2) clk = 1'b1;
      #(Period / 2) clk = 1'b0;
    end
  endtask

  int rst_cycles, ready_cycles;

  initial begin
    // power-down from an unknown start, then EN with the clock stopped
    #1 pd = 1'b1;
    #100;
    check(en, 1'b0, "EN low in power-down");
    check(ready, 1'b0, "READY low in power-down");
    check(rst, 1'b1, "RST high in power-down");
    check(chop, 1'b0, "CHOP low in power-down");
    pd = 1'b0;
    #10;
    check(en, 1'b1, "EN high as PD falls, no clock");
    #1000;
    check(rst, 1'b1, "RST held without a clock");
    check(chop, 1'b0, "CHOP quiet without a clock");

    // RST and READY counts from PD release
    rst_cycles = 0;
    while (rst === 1'b1 && rst_cycles < 40) begin
      cycles(1);
      rst_cycles++;
    end
    checks++;
    if (rst_cycles != 18) begin
      failures++;
      $display("FAIL RST lasted %0d cycles after PD fell, want 18", rst_cycles);
    end
    ready_cycles = rst_cycles;
    while (ready !== 1'b1 && ready_cycles < 400) begin
      cycles(1);
      ready_cycles++;
    end
    checks++;
    if (ready_cycles != 162) begin
      failures++;
      $display("FAIL READY after %0d cycles from PD release, want 162", ready_cycles);
    end
    checks++;
    if (chop_edges < 150) begin
      failures++;
      $display("FAIL only %0d CHOP edges before READY", chop_edges);
    end

    // GAIN change mid-period: READY drops before any clock edge
    #(Period / 4) gain = 1'b1;
    #1;
    check(ready, 1'b0, "READY low right after a GAIN change");
    check(gainq, 1'b0, "GAINQ still the old gain");
    ready_cycles = 0;
    while (ready !== 1'b1 && ready_cycles < 400) begin
      cycles(1);
      ready_cycles++;
      if (ready_cycles == 3) check(gainq, 1'b1, "GAINQ after the synchroniser");
    end
    checks++;
    if (ready_cycles != 162) begin
      failures++;
      $display("FAIL READY after %0d cycles from the GAIN change, want 162", ready_cycles);
    end
    check(rst, 1'b0, "a GAIN change does not reset the filters");

    // power-down again clears everything at once
    #(Period / 4) pd = 1'b1;
    #1;
    check(en, 1'b0, "EN low on PD");
    check(ready, 1'b0, "READY low on PD");
    check(rst, 1'b1, "RST high on PD");
    check(chop, 1'b0, "CHOP low on PD");
    check(gainq, 1'b0, "GAINQ cleared on PD");

    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

endmodule
