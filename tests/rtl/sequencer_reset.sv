// Power-up test of the sequencer: no output bit may be X or Z once PD has reset it
`timescale 1ns / 1ps

module sequencer_reset;

  localparam real Period = 5000.0;
  localparam int Starts = 4;

  // Each start powers up from unknown state in its own way:
  //   0  PD high from power-up, CLK running
  //   1  PD high from power-up, CLK stopped high and started later
  //   2  PD unknown for 1 us, then high, CLK stopped low and started later
  //   3  PD low at power-up, CLK running, then one PD pulse shorter than a half period
  logic [Starts-1:0] clk, pd, gain;
  logic [Starts-1:0] en, rst, chop, gainq, ready;
  bit   [Starts-1:0] armed = '0;
  bit   [Starts-1:0] clock_on;

  int reset_unknowns = 0, samples = 0;

  for (genvar i = 0; i < Starts; i++) begin : start
    sequencer dut (
        .CLK(clk[i]), .PD(pd[i]), .GAIN(gain[i]),
        .EN(en[i]), .RST(rst[i]), .CHOP(chop[i]), .GAINQ(gainq[i]), .READY(ready[i])
    );

    always #(Period / 2) if (clock_on[i]) clk[i] = !clk[i];

    // reset has acted 1 ns after PD rises
    always @(posedge pd[i]) #1 armed[i] = 1'b1;
  end

  // output sampling
  task automatic sample(input int i);
    logic [4:0] pins;
    pins = {en[i], rst[i], chop[i], gainq[i], ready[i]};
    samples++;
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      if ($isunknown(pins[bit_index])) begin
        reset_unknowns++;
        if (reset_unknowns <= 20)
          $display("UNKNOWN start %0d, pins EN RST CHOP GAINQ READY %b at %t", i, pins, $realtime);
      end
    end
  endtask

  always #50 for (int i = 0; i < Starts; i++) if (armed[i]) sample(i);

  for (genvar i = 0; i < Starts; i++) begin : edges
    always @(clk[i] or pd[i] or gain[i]) #1 if (armed[i]) sample(i);
  end

  initial begin
    $timeformat(-6, 3, " us", 0);
    clock_on = 4'b1001;

    // inputs settle 1 ns after power-up, so that every edge from X is seen
    #1;
    gain = '0;
    clk = 4'b0010;
    pd = {1'b0, 1'bx, 1'b1, 1'b1};

    #1000 pd[2] = 1'b1;
    #1000 pd[3] = 1'b1;
    #(Period / 8) pd[3] = 1'b0;
    #(20 * Period);
    clock_on[1] = 1'b1;
    clock_on[2] = 1'b1;
    #(10 * Period + Period / 3);
    pd[2:0] = '0;

    // through READY, a GAIN change and back to power-down
    #(200 * Period);
    gain = '1;
    #(170 * Period);
    pd = '1;
    #(Period);

    if (samples == 0 || armed != '1) begin
      $display("ERROR reset test sampled nothing on some start");
      $fatal(1);
    end
    $display("reset_samples %0d", samples);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
