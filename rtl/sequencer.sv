// Wake-up sequencer for the sicchop channel.
// EN follows PD with no clock, so the bias starts as soon as PD falls. Everything else runs from
// CLK behind a two-flop reset synchroniser: RST holds the filters for the first 16 chop cycles,
// CHOP is CLK through a clock gate whose latch PD clears, and READY rises once the cycle count
// reaches 160. GAIN passes three flops to GAINQ, and a change of GAIN drops READY at once and
// clears the count one edge before GAINQ takes the new value.
`timescale 1ns / 1ps

module sequencer #(
    parameter int RESET_CYCLES = 16,
    parameter int READY_CYCLES = 160
) (
    input  logic CLK,
    input  logic PD,
    input  logic GAIN,
    output logic EN,
    output logic RST,
    output logic CHOP,
    output logic GAINQ,
    output logic READY
);

  localparam int Width = $clog2(READY_CYCLES + 1);

  logic sync_meta, run;
  logic gain_meta, gain_sync;
  logic [Width-1:0] count;
  logic counted;
  logic chop_enable;

  assign EN = ~PD;

  // reset synchroniser
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      sync_meta <= 1'b0;
      run <= 1'b0;
    end else begin
      sync_meta <= 1'b1;
      run <= sync_meta;
    end
  end

  // gain synchroniser
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      gain_meta <= 1'b0;
      gain_sync <= 1'b0;
      GAINQ <= 1'b0;
    end else begin
      gain_meta <= GAIN;
      gain_sync <= gain_meta;
      GAINQ <= gain_sync;
    end
  end

  // Counted is a flop, and it clears with the count on the edge before GAINQ moves and stays
  // clear on the GAINQ edge. A combinational compare, or a clear on the GAINQ edge itself, lets
  // READY glitch high in the routed netlist.
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      count <= '0;
      counted <= 1'b0;
    end else if (!run || gain_meta != gain_sync || gain_sync != GAINQ) begin
      count <= '0;
      counted <= 1'b0;
    end else if (!counted) begin
      count <= count + 1'b1;
      counted <= (count == Width'(READY_CYCLES - 1));
    end
  end

  // filter reset, once per wake-up
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) RST <= 1'b1;
    else if (run && count == Width'(RESET_CYCLES - 1)) RST <= 1'b0;
  end

  // READY falls with GAIN itself, ahead of the synchroniser
  assign READY = counted && (GAIN == GAINQ);

  // clock gate, latch open while CLK is low and cleared by PD
  always_latch begin
    if (PD) chop_enable <= 1'b0;
    else if (!CLK) chop_enable <= run;
  end

  assign CHOP = CLK & chop_enable;

endmodule
