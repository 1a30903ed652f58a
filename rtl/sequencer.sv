// Wake-up sequencer for the sicchop channel.
// EN follows PD with no clock, so the bias starts as soon as PD falls. Everything else runs from
// CLK behind a two-flop reset synchroniser: RST holds the filters for the first 16 chop cycles,
// CHOP is CLK through a clock gate whose latch PD clears, and READY rises once the cycle count
// reaches 160. GAIN is synchronised to GAINQ; a change of GAIN drops READY at once and restarts
// the count when GAINQ takes the new value.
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
  logic gain_meta;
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
      GAINQ <= 1'b0;
    end else begin
      gain_meta <= GAIN;
      GAINQ <= gain_meta;
    end
  end

  // cycle count, restarted by each GAINQ change
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) count <= '0;
    else if (!run || gain_meta != GAINQ) count <= '0;
    else if (!counted) count <= count + 1'b1;
  end

  assign counted = (count == Width'(READY_CYCLES));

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
