`timescale 1ns / 1ps

// Reset test of the wake-up sequencer, for the RTL or its gate-level netlist. Each case has its
// own sequencer, which starts with every flop and input unknown, so one run covers every case.
module tb_micwake_seq_reset;

  localparam realtime RESET_START = 2.0;
  localparam realtime RESET_TIME = 250.0;
  localparam realtime END_TIME = 3500.0;

  // Run limits by count of port events and by simulated time, never by wall time
  localparam longint MAX_EVENTS = 100_000;
  localparam realtime MAX_TIME = 10_000.0;

  // Cases
  // clock 0 runs the clock through reset, 1 stops it low and 2 stops it high. use_rst_n 0 holds
  // rst_n high, so enable alone clears the sequencer.
  reset_case #(.ENABLE(0), .CLOCK(0), .USE_RST_N(1), .NAME("enable low, clock running")) low_running ();
  reset_case #(.ENABLE(1), .CLOCK(0), .USE_RST_N(1), .NAME("enable high, clock running")) high_running ();
  reset_case #(.ENABLE(0), .CLOCK(1), .USE_RST_N(1), .NAME("enable low, clock stopped low")) low_stopped_low ();
  reset_case #(.ENABLE(0), .CLOCK(2), .USE_RST_N(1), .NAME("enable low, clock stopped high")) low_stopped_high ();
  reset_case #(.ENABLE(1), .CLOCK(1), .USE_RST_N(1), .NAME("enable high, clock stopped low")) high_stopped_low ();
  reset_case #(.ENABLE(1), .CLOCK(2), .USE_RST_N(1), .NAME("enable high, clock stopped high")) high_stopped_high ();
  reset_case #(.ENABLE(0), .CLOCK(0), .USE_RST_N(0), .NAME("enable low alone, clock running")) enable_running ();
  reset_case #(.ENABLE(0), .CLOCK(2), .USE_RST_N(0), .NAME("enable low alone, clock stopped high")) enable_stopped ();

  initial begin
    #(MAX_TIME);
    $fatal(1, "timeout: simulated time passed %0.0f ns", MAX_TIME);
  end

  initial begin
    int unknown, unknown_before;
    longint events;
    #(END_TIME + 1.0);
    unknown = low_running.unknown + high_running.unknown + low_stopped_low.unknown + low_stopped_high.unknown +
        high_stopped_low.unknown + high_stopped_high.unknown + enable_running.unknown + enable_stopped.unknown;
    unknown_before = low_running.unknown_before + high_running.unknown_before + low_stopped_low.unknown_before +
        low_stopped_high.unknown_before + high_stopped_low.unknown_before + high_stopped_high.unknown_before +
        enable_running.unknown_before + enable_stopped.unknown_before;
    events = low_running.events + high_running.events + low_stopped_low.events + low_stopped_high.events +
        high_stopped_low.events + high_stopped_high.events + enable_running.events + enable_stopped.events;
    $display("reset test: 8 cases, %0d of 24 outputs unknown before reset, %0d port events", unknown_before, events);
    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule

module reset_case #(
    parameter bit ENABLE = 0,
    parameter int CLOCK = 0,
    parameter bit USE_RST_N = 1,
    parameter NAME = "case"
);

  localparam realtime CLOCK_HIGH = 20.833;
  localparam realtime CLOCK_LOW = 20.834;
  localparam realtime SETTLE = 1.0;

  logic clk;
  logic rst_n;
  logic enable;
  wire bias_en, fs, ready;

  micwake_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .bias_en(bias_en),
      .fs(fs),
      .ready(ready)
  );

  int unknown = 0;
  int unknown_before = 0;
  longint events = 0;
  bit acted = 0;
  bit [2:0] seen = 3'b000;

  task automatic check_outputs();
    logic [2:0] outputs;
    outputs = {bias_en, fs, ready};
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1 && !seen[bit_index]) begin
        seen[bit_index] = 1;
        unknown++;
        $display("UNKNOWN at %0.3f ns, %0s: %0s is %b", $realtime, NAME,
                 bit_index == 2 ? "bias_en" : bit_index == 1 ? "fs" : "ready", outputs[bit_index]);
      end
    end
  endtask

  always @(clk or rst_n or enable or bias_en or fs or ready) begin
    events++;
    if (events > tb_micwake_seq_reset.MAX_EVENTS) $fatal(1, "timeout: more than %0d port events in %0s", events - 1, NAME);
  end

  always @(bias_en or fs or ready) if (acted) check_outputs();

  // Clock
  bit clock_on = 0;
  always begin
    wait (clock_on);
    clk = 1'b1;
    #(CLOCK_HIGH);
    clk = 1'b0;
    #(CLOCK_LOW);
  end

  initial begin
    logic [2:0] start;
    #(tb_micwake_seq_reset.RESET_START - SETTLE);
    start = {bias_en, fs, ready};
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (start[bit_index] !== 1'b0 && start[bit_index] !== 1'b1) unknown_before++;

    // Reset
    #(SETTLE);
    rst_n = USE_RST_N ? 1'b0 : 1'b1;
    enable = ENABLE;
    if (CLOCK == 0) clock_on = 1;
    else clk = CLOCK == 2;
    #(SETTLE);
    acted = 1;
    check_outputs();
    #(tb_micwake_seq_reset.RESET_TIME);

    // Release and a wake-up, which must stay free of unknowns
    rst_n = 1'b1;
    #(200.0);
    clock_on = 1;
    #(300.0) enable = 1'b1;
    #(1000.0) enable = 1'b0;
    #(300.0) enable = 1'b1;
    #(300.0) rst_n = 1'b0;
    #(100.0) rst_n = 1'b1;
    #(700.0);
    check_outputs();
  end

endmodule
