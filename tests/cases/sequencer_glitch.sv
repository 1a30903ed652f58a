// Sequencer that clears its count on the GAINQ edge, a READY hazard for the logic bench's tests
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

  // count and counted clear on the GAINQ edge itself
  always_ff @(posedge CLK or posedge PD) begin
    if (PD) begin
      count <= '0;
      counted <= 1'b0;
    end else if (!run || gain_sync != GAINQ) begin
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

  // counted reaches READY two gates late, as through a compare in a netlist
  wire counted_late, counted_later;
  buf (counted_late, counted);
  buf (counted_later, counted_late);
  assign READY = counted_later && (GAIN == GAINQ);

  // clock gate, latch open while CLK is low and cleared by PD
  always_latch begin
    if (PD) chop_enable <= 1'b0;
    else if (!CLK) chop_enable <= run;
  end

  assign CHOP = CLK & chop_enable;

endmodule
