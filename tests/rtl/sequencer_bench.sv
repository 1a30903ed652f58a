// Self-checking testbench of the wake-up sequencer against its cycle model
`timescale 1ns / 1ps

module sequencer_bench;

  localparam real Period = 5000.0;

  // PD and GAIN never move closer than this to a CLK edge, where the RTL and the model would
  // race in the simulator
  localparam real EdgeMargin = 20.0;

  logic clk = 1'b0, pd, gain = 1'b0;
  bit clock_on = 1'b1;

  logic dut_en, dut_rst, dut_chop, dut_gainq, dut_ready;
  logic model_en, model_rst, model_chop, model_gainq, model_ready;

  int checks = 0, failures = 0;
  int chop_edges = 0;
  int stimulus_seed = 1;
  int wakeups = 100;

  sequencer dut (
      .CLK(clk), .PD(pd), .GAIN(gain),
      .EN(dut_en), .RST(dut_rst), .CHOP(dut_chop), .GAINQ(dut_gainq), .READY(dut_ready)
  );

  sequencer_model model (
      .clk(clk), .pd(pd), .gain(gain),
      .en(model_en), .rst(model_rst), .chop(model_chop), .gainq(model_gainq), .ready(model_ready)
  );

  // chop clock, stopping low
  always #(Period / 2) if (clock_on || clk) clk = !clk;

  always @(posedge dut_chop) chop_edges++;

  // stimulus coverage, printed at the end
  int ready_rises = 0, ready_drops_by_gain = 0, short_powerdowns = 0;
  always @(posedge dut_ready) ready_rises++;
  always @(negedge dut_ready) if (pd === 1'b0) ready_drops_by_gain++;

  // READY high pulses shorter than a period that the model does not have. A delay-free gate
  // netlist shows a glitch as a pulse of zero width, which the compares 1 ns after each edge
  // never see, so we count them on the edges themselves.
  int ready_pulses = 0;
  realtime ready_rise_time;
  bit ready_pulse_open = 1'b0, model_ready_seen;

  always @(posedge dut_ready) begin
    ready_rise_time = $realtime;
    ready_pulse_open = 1'b1;
    model_ready_seen = model_ready === 1'b1;
  end

  always @(posedge model_ready) if (ready_pulse_open) model_ready_seen = 1'b1;

  always @(negedge dut_ready) begin
    if (ready_pulse_open && $realtime - ready_rise_time < Period && !model_ready_seen) begin
      ready_pulses++;
      if (ready_pulses <= 20) $display("PULSE READY high for %0.3f ns at %t",
                                       $realtime - ready_rise_time, ready_rise_time);
    end
    ready_pulse_open = 1'b0;
  end

  // comparison with the model
  task automatic report(input string what, input string detail);
    failures++;
    if (failures <= 20) $display("FAIL %s: %s at %t", what, detail, $realtime);
  endtask

  task automatic compare_pin(input string name, input logic actual, input logic wanted,
                             input string where);
    checks++;
    if (actual !== wanted)
      report({name, " after ", where}, $sformatf("RTL %b, model %b", actual, wanted));
  endtask

  task automatic compare(input string where);
    compare_pin("EN", dut_en, model_en, where);
    compare_pin("RST", dut_rst, model_rst, where);
    compare_pin("CHOP", dut_chop, model_chop, where);
    compare_pin("GAINQ", dut_gainq, model_gainq, where);
    compare_pin("READY", dut_ready, model_ready, where);
  endtask

  always @(posedge clk) #1 compare("rising CLK");
  always @(negedge clk) #1 compare("falling CLK");
  always @(pd) #1 compare("a PD edge");
  always @(gain) #1 compare("a GAIN edge");

  // directed expectations, independent of the model
  task automatic expect_pin(input string what, input logic actual, input logic wanted);
    checks++;
    if (actual !== wanted) report(what, $sformatf("got %b, want %b", actual, wanted));
  endtask

  task automatic expect_count(input string what, input int actual, input int wanted);
    checks++;
    if (actual != wanted) report(what, $sformatf("got %0d, want %0d", actual, wanted));
  endtask

  // fixed-seed stimulus
  function automatic int draw(input int low, input int high);
    return low + ($unsigned($random(stimulus_seed)) % (high - low + 1));
  endfunction

  // a random point in the half period after the next rising or falling edge, at least
  // EdgeMargin from both of its edges, with the time left until its end
  task automatic wait_phase(input real reserve, output real remaining);
    real offset;
    @(posedge clk);
    if (draw(0, 1)) @(negedge clk);
    offset = EdgeMargin + draw(0, 1000) / 1000.0 * (Period / 2 - 2 * EdgeMargin - reserve);
    #(offset);
    remaining = Period / 2 - offset;
  endtask

  task automatic gain_event();
    real remaining;

    // one event in four is a glitch that no edge samples
    if (draw(0, 3) == 0) begin
      wait_phase(2 * EdgeMargin, remaining);
      gain = !gain;
      #(EdgeMargin + draw(0, 100) / 100.0 * EdgeMargin);
      gain = !gain;
    end else begin
      wait_phase(0.0, remaining);
      gain = !gain;
    end
  endtask

  int cycles, gain_odds, rst_cycles, ready_cycles;
  real remaining;

  initial begin
    void'($value$plusargs("seed=%d", stimulus_seed));
    void'($value$plusargs("wakeups=%d", wakeups));
    $timeformat(-6, 3, " us", 0);

    // power-down from an unknown start, then EN with the clock stopped
    clock_on = 1'b0;
    #1 pd = 1'b1;
    #100;
    expect_pin("EN low in power-down", dut_en, 1'b0);
    expect_pin("READY low in power-down", dut_ready, 1'b0);
    expect_pin("RST high in power-down", dut_rst, 1'b1);
    expect_pin("CHOP low in power-down", dut_chop, 1'b0);
    pd = 1'b0;
    #10;
    expect_pin("EN high as PD falls, no clock", dut_en, 1'b1);
    #1000;
    expect_pin("RST held without a clock", dut_rst, 1'b1);
    expect_pin("CHOP quiet without a clock", dut_chop, 1'b0);

    // RST and READY counts from PD release
    clock_on = 1'b1;
    rst_cycles = 0;
    while (dut_rst === 1'b1 && rst_cycles < 40) begin
      @(posedge clk) #1;
      rst_cycles++;
    end
    expect_count("RST cycles after PD fell", rst_cycles, 18);
    ready_cycles = rst_cycles;
    while (dut_ready !== 1'b1 && ready_cycles < 400) begin
      @(posedge clk) #1;
      ready_cycles++;
    end
    expect_count("READY cycles after PD fell", ready_cycles, 162);
    expect_pin("CHOP running before READY", chop_edges >= 150, 1'b1);

    // GAIN change mid-period drops READY before any clock edge
    @(posedge clk) #(Period / 4);
    gain = 1'b1;
    #1;
    expect_pin("READY low right after a GAIN change", dut_ready, 1'b0);
    expect_pin("GAINQ still the old gain", dut_gainq, 1'b0);
    ready_cycles = 0;
    while (dut_ready !== 1'b1 && ready_cycles < 400) begin
      @(posedge clk) #1;
      ready_cycles++;
      if (ready_cycles == 2) expect_pin("GAINQ held for two edges", dut_gainq, 1'b0);
      if (ready_cycles == 3) expect_pin("GAINQ after the synchroniser", dut_gainq, 1'b1);
    end
    expect_count("READY cycles after the GAIN change", ready_cycles, 163);
    expect_pin("a GAIN change leaves RST low", dut_rst, 1'b0);

    // power-down clears everything at once
    @(posedge clk) #(Period / 4);
    pd = 1'b1;
    #1;
    expect_pin("EN low on PD", dut_en, 1'b0);
    expect_pin("READY low on PD", dut_ready, 1'b0);
    expect_pin("RST high on PD", dut_rst, 1'b1);
    expect_pin("CHOP low on PD", dut_chop, 1'b0);
    expect_pin("GAINQ cleared on PD", dut_gainq, 1'b0);

    // random wake-ups: short, medium and long power-downs and runs, GAIN moving at any phase
    wait_phase(0.0, remaining);
    repeat (wakeups) begin
      case (draw(0, 4))
        0: begin
          #(5.0 + draw(0, 1000) / 1000.0 * (remaining - EdgeMargin - 5.0));
          pd = 1'b0;
          short_powerdowns++;
        end
        1: repeat (draw(1, 5)) @(posedge clk);
        2: repeat (draw(20, 300)) @(posedge clk);
        3: begin
          clock_on = 1'b0;
          #(draw(1, 20) * Period);
          clock_on = 1'b1;
        end
        default: ;
      endcase
      if (pd) begin
        if (draw(0, 2) == 0) gain = !gain;
        wait_phase(0.0, remaining);
        pd = 1'b0;
      end

      case (draw(0, 2))
        0: cycles = draw(1, 30);
        1: cycles = draw(30, 170);
        default: cycles = draw(170, 500);
      endcase
      case (draw(0, 2))
        0: gain_odds = 0;
        1: gain_odds = 300;
        default: gain_odds = 20;
      endcase
      repeat (cycles) begin
        if (gain_odds > 0 && draw(1, gain_odds) == 1) gain_event();
        else @(posedge clk);
      end

      // a GAIN change late in the run, often with READY high, and power-down soon after
      if (draw(0, 1)) begin
        gain_event();
        repeat (draw(0, 3)) @(posedge clk);
      end
      wait_phase(0.0, remaining);
      pd = 1'b1;
    end

    #(Period);
    $display("coverage: %0d READY rises, %0d READY drops on GAIN, %0d power-downs within a half period",
             ready_rises, ready_drops_by_gain, short_powerdowns);
    $display("checks = %0d", checks);
    $display("ready_pulses = %0d", ready_pulses);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
