// Cycle model of the wake-up sequencer, for the self-checking testbench
`timescale 1ns / 1ps

module sequencer_model #(
    parameter int ResetCycles = 16,
    parameter int ReadyCycles = 160
) (
    input  logic clk,
    input  logic pd,
    input  logic gain,
    output logic en,
    output logic rst,
    output logic chop,
    output logic gainq,
    output logic ready
);

  int   edges;
  int   settled;
  logic gain_sampled, gain_middle;
  logic gate_open;
  bit   running, gain_moving;
  int   counted;

  assign en = !pd;
  assign chop = clk && gate_open;
  assign ready = (settled == ReadyCycles) && (gain == gainq);

  // The model takes every decision from the values held ahead of the edge, so the order of
  // the assignments below does not matter.
  always @(posedge clk or posedge pd) begin
    if (pd) begin
      edges = 0;
      settled = 0;
      gain_sampled = 1'b0;
      gain_middle = 1'b0;
      gainq = 1'b0;
      rst = 1'b1;
      gate_open = 1'b0;
    end else begin
      running = edges >= 2;
      gain_moving = gain_sampled != gain_middle || gain_middle != gainq;
      counted = settled;

      // the gate passes this high phase if the synchroniser was out before the edge
      gate_open = running;

      if (!running || gain_moving) settled = 0;
      else if (settled < ReadyCycles) settled = settled + 1;

      if (running && counted == ResetCycles - 1) rst = 1'b0;

      gainq = gain_middle;
      gain_middle = gain_sampled;
      gain_sampled = gain;
      if (edges < 2) edges = edges + 1;
    end
  end

endmodule
