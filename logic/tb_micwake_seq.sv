`timescale 1ns / 1ps

// Self-checking testbench of the wake-up sequencer. A monitor holds the outputs to the expected
// sequence for the whole run, while the tests below drive enable, rst_n and the clock.
module tb_micwake_seq;

  localparam realtime CLOCK_HIGH = 20.833;
  localparam realtime CLOCK_LOW = 20.834;
  localparam realtime PERIOD = CLOCK_HIGH + CLOCK_LOW;
  localparam int FS_CYCLES = 10;
  localparam int READY_DELAY = 2;

  // One gate delay is the most an output may trail enable falling. The RTL shows zero.
  localparam realtime GATE_DELAY = 0.1;
  localparam realtime PHASE_STEP = 0.01;

  // Run limits by count of port events and by simulated time, never by wall time
  localparam longint MAX_EVENTS = 2_000_000;
  localparam realtime MAX_TIME = 20_000_000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic enable = 1'b0;
  wire bias_en, fs, ready;

  micwake_seq dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .bias_en(bias_en),
      .fs(fs),
      .ready(ready)
  );

  int failures = 0;
  bit checking = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  // Watchdog
  longint events = 0;
  always @(clk or enable or rst_n or bias_en or fs or ready) begin
    events++;
    if (events > MAX_EVENTS) $fatal(1, "timeout: more than %0d port events", MAX_EVENTS);
  end

  initial begin
    #(MAX_TIME);
    $fatal(1, "timeout: simulated time passed %0.0f ns", MAX_TIME);
  end

  // Reference sequence
  // go is the clear as the sequencer sees it, and edges counts full rising clock edges while go is
  // high. bias_en and fs must rise together on the second full edge. When go rises with clk high,
  // or in the same instant as a clock edge, the AND passes a runt that may or may not arm the
  // synchroniser in silicon, so the first full edge is allowed as well.
  wire go = rst_n & enable;
  int edges = 0;
  int rise_edge = 0;
  bit runt = 0;
  bit ready_seen = 0;
  realtime go_rise = -1.0, go_fall = -1.0, clk_rise = -1.0, clk_fall = -1.0;
  realtime fs_rise = -1.0, fs_fall = -1.0, ready_rise = -1.0;
  int output_events = 0;

  always @(posedge go) begin
    go_rise = $realtime;
    edges = 0;
    rise_edge = 0;
    ready_seen = 0;
    runt = clk !== 1'b0 || clk_rise == $realtime || clk_fall == $realtime;
  end

  always @(negedge go) go_fall = $realtime;

  always @(posedge clk) begin
    clk_rise = $realtime;
    if (go) begin
      if ($realtime == go_rise) runt = 1;
      else edges++;
    end
  end

  always @(negedge clk) begin
    clk_fall = $realtime;
    if (go && $realtime == go_rise) runt = 1;
  end

  // Outputs change only on a rising clock edge with go high, or fall with go
  task automatic output_changed(input string name, input logic value);
    if (!checking) return;
    output_events++;
    if (value !== 1'b0 && value !== 1'b1) begin
      fail($sformatf("%s went unknown", name));
    end else if (value) begin
      if ($realtime != clk_rise || go_rise >= $realtime || !(go || go_fall == $realtime))
        fail($sformatf("%s rose away from a clock edge with enable high", name));
    end else if (go) begin
      if (name != "fs" || $realtime != clk_rise)
        fail($sformatf("%s fell with enable still high", name));
    end else if ($realtime - go_fall > GATE_DELAY) begin
      fail($sformatf("%s fell %0.3f ns after enable", name, $realtime - go_fall));
    end
  endtask

  always @(bias_en) output_changed("bias_en", bias_en);
  always @(fs) output_changed("fs", fs);
  always @(ready) output_changed("ready", ready);

  always @(posedge fs) fs_rise = $realtime;
  always @(negedge fs) fs_fall = $realtime;
  always @(posedge ready) begin
    ready_rise = $realtime;
    ready_seen = 1;
  end

  // Every output low one gate delay after go falls
  always @(negedge go) begin
    #(GATE_DELAY);
    if (checking && !go && {bias_en, fs, ready} !== 3'b000)
      fail($sformatf("outputs %b one gate delay after enable fell", {bias_en, fs, ready}));
  end

  // No flop may see a clock edge in power-down, to keep its current down. This is the one check
  // that looks inside the sequencer.
  realtime enable_fall = -1.0;
  always @(negedge enable) enable_fall = $realtime;
  always @(posedge dut.clk_gated)
    if (checking && !enable && enable_fall != $realtime) fail("the gated clock rose with enable low");

  // State one gate delay after each rising edge, while go stays high
  always @(posedge clk) begin : edge_check
    realtime edge_time;
    edge_time = $realtime;
    #(GATE_DELAY);
    if (checking && go && go_rise <= edge_time && go_fall < edge_time) expect_state();
  end

  task automatic expect_state();
    logic want_fs, want_ready;
    if ((^{bias_en, fs, ready}) === 1'bx) begin
      fail($sformatf("unknown outputs %b on edge %0d", {bias_en, fs, ready}, edges));
      return;
    end
    if (rise_edge == 0) begin
      if (bias_en) begin
        if (edges == 2 || (edges == 1 && runt)) rise_edge = edges;
        else fail($sformatf("bias_en rose on edge %0d after enable (runt %0d)", edges, runt));
      end else if (edges >= 2) begin
        fail($sformatf("bias_en still low on edge %0d after enable", edges));
      end
      if (rise_edge == 0 && (fs || ready)) fail($sformatf("fs or ready high before bias_en, edge %0d", edges));
    end
    if (rise_edge != 0) begin
      want_fs = edges < rise_edge + FS_CYCLES;
      want_ready = edges >= rise_edge + FS_CYCLES + READY_DELAY;
      if (bias_en !== 1'b1) fail($sformatf("bias_en low on edge %0d", edges));
      if (fs !== want_fs) fail($sformatf("fs %b on edge %0d, bias_en rose on edge %0d", fs, edges, rise_edge));
      if (ready !== want_ready)
        fail($sformatf("ready %b on edge %0d, bias_en rose on edge %0d", ready, edges, rise_edge));
    end
  endtask

  // Stimulus
  // Each test starts and ends with clk low just before a rising edge, unless it stops the clock.
  task automatic clock_cycles(input int count);
    repeat (count) begin
      clk = 1'b1;
      #(CLOCK_HIGH);
      clk = 1'b0;
      #(CLOCK_LOW);
    end
  endtask

  task automatic idle(input int count);
    enable = 1'b0;
    clock_cycles(count);
  endtask

  task automatic expect_idle(input string test);
    if ({bias_en, fs, ready} !== 3'b000) fail($sformatf("%s: outputs %b, not idle", test, {bias_en, fs, ready}));
  endtask

  // A whole sequence from enable rising with clk low, timed in ns from the output edges
  task automatic normal_run(input string test);
    fs_rise = -1.0;
    fs_fall = -1.0;
    ready_rise = -1.0;
    fork
      clock_cycles(FS_CYCLES + 6);
      #(CLOCK_HIGH + 5.0) enable = 1'b1;
    join
    if (fs_rise < 0 || fs_fall < 0 || ready_rise < 0) begin
      fail($sformatf("%s: sequence incomplete", test));
    end else begin
      if (fs_rise - go_rise < PERIOD || fs_rise - go_rise > 2 * PERIOD)
        fail($sformatf("%s: fs rose %0.3f ns after enable", test, fs_rise - go_rise));
      if (fs_fall - fs_rise > FS_CYCLES * PERIOD + 0.002 || fs_fall - fs_rise < FS_CYCLES * PERIOD - 0.002)
        fail($sformatf("%s: fs lasted %0.3f ns", test, fs_fall - fs_rise));
      if (ready_rise - fs_fall > READY_DELAY * PERIOD + 0.002 || ready_rise - fs_fall < READY_DELAY * PERIOD - 0.002)
        fail($sformatf("%s: ready rose %0.3f ns after fs fell", test, ready_rise - fs_fall));
    end
    if ({bias_en, fs, ready} !== 3'b101) fail($sformatf("%s: outputs %b at the end", test, {bias_en, fs, ready}));
    idle(2);
    expect_idle(test);
  endtask

  // Enable rises at a phase after a rising edge. With enable_first set it rises in the same
  // instant as that edge but ahead of it.
  int phases = 0;
  int first_edge_runs = 0;
  int second_edge_runs = 0;

  task automatic phase_run(input realtime phase, input bit enable_first);
    if (enable_first) begin
      enable = 1'b1;
      #0 clock_cycles(FS_CYCLES + 6);
    end else begin
      fork
        clock_cycles(FS_CYCLES + 6);
        #(phase) enable = 1'b1;
      join
    end
    phases++;
    if (rise_edge == 1) first_edge_runs++;
    else if (rise_edge == 2) second_edge_runs++;
    else fail($sformatf("phase %0.3f ns: bias_en never rose", phase));
    if (phase > CLOCK_HIGH && rise_edge != 2) fail($sformatf("phase %0.3f ns: clk low, bias_en not on edge 2", phase));
    if ({bias_en, fs, ready} !== 3'b101) fail($sformatf("phase %0.3f ns: outputs %b at the end", phase, {bias_en, fs, ready}));
    idle(2);
  endtask

  // Enable falls a given time after it rose, clock running
  task automatic fall_run(input realtime rise_phase, input realtime high_time, input string test);
    fork
      clock_cycles(FS_CYCLES + 6);
      begin
        #(rise_phase) enable = 1'b1;
        #(high_time) enable = 1'b0;
      end
    join
    expect_idle(test);
    if (high_time < (FS_CYCLES + 1) * PERIOD && ready_seen) fail($sformatf("%s: ready rose in a cut sequence", test));
    clock_cycles(2);
  endtask

  // Clock stopped high or low at an edge count, for a time, with enable left as it is
  task automatic stop_run(input int clock_count, input bit stop_high, input bit drop_enable, input string test);
    int events_before;
    logic [2:0] held;
    fork
      clock_cycles(clock_count);
      #(CLOCK_HIGH + 5.0) enable = 1'b1;
    join
    if (stop_high) begin
      clk = 1'b1;
      #(CLOCK_HIGH);
    end
    held = {bias_en, fs, ready};
    events_before = output_events;
    #(500.0);
    if (drop_enable) begin
      enable = 1'b0;
      #(500.0);
      expect_idle(test);
    end else begin
      if (output_events != events_before || {bias_en, fs, ready} !== held)
        fail($sformatf("%s: outputs moved from %b with the clock stopped", test, held));
    end
    if (stop_high) begin
      clk = 1'b0;
      #(CLOCK_LOW);
    end
    clock_cycles(FS_CYCLES + 6);
    if (!drop_enable && {bias_en, fs, ready} !== 3'b101)
      fail($sformatf("%s: outputs %b after the clock restarted", test, {bias_en, fs, ready}));
    if (drop_enable) expect_idle(test);
    idle(2);
  endtask

  // Enable rises and falls while the clock is stopped high or low, then the clock restarts
  task automatic stopped_low_enable_run(input bit stop_high, input string test);
    int events_before;
    idle(1);
    if (stop_high) clk = 1'b1;
    events_before = output_events;
    #(300.0) enable = 1'b1;
    #(300.0) enable = 1'b0;
    #(300.0) enable = 1'b1;
    #(300.0);
    if (output_events != events_before) fail($sformatf("%s: outputs moved with the clock stopped", test));
    expect_idle(test);
    if (stop_high) begin
      clk = 1'b0;
      #(CLOCK_LOW);
    end
    clock_cycles(FS_CYCLES + 6);
    if ({bias_en, fs, ready} !== 3'b101) fail($sformatf("%s: outputs %b after the clock restarted", test, {bias_en, fs, ready}));
    idle(2);
  endtask

  // Tests
  initial begin : tests
    int short_pulses, short_started;

    // Reset
    clock_cycles(3);
    rst_n = 1'b1;
    clock_cycles(2);
    checking = 1;
    expect_idle("after reset");

    // Normal sequence
    normal_run("normal");

    // Enable at every phase against the clock
    for (int step = 0; step * PHASE_STEP < PERIOD; step++) phase_run(step * PHASE_STEP, 0);
    phase_run(0.001, 0);
    phase_run(CLOCK_HIGH - 0.001, 0);
    phase_run(CLOCK_HIGH, 0);
    phase_run(CLOCK_HIGH + 0.001, 0);
    phase_run(PERIOD - 0.001, 0);
    phase_run(0.0, 1);
    $display("phase sweep: %0d phases, bias_en on the first full edge after enable in %0d, on the second in %0d",
             phases, first_edge_runs, second_edge_runs);

    // Enable falling, clock running, from the first edge to after ready
    for (int quarter = 1; quarter <= 4 * (FS_CYCLES + 4); quarter++)
      fall_run(CLOCK_HIGH + 5.0, quarter * PERIOD / 4 + 1.0, "enable falling");
    for (int index = 1; index <= FS_CYCLES + 4; index++) fall_run(CLOCK_HIGH + 5.0, index * PERIOD + CLOCK_LOW - 5.0, "enable falling on an edge");
    normal_run("after enable falling");

    // Enable pulses shorter than a period
    // A pulse that starts with clk high can span the runt and one full edge, which starts a
    // sequence. We accept that as long as the monitor sees bias_en and fs rise together on that
    // edge and every output fall with enable, and ready never rises.
    short_pulses = 0;
    short_started = 0;
    for (int phase = 0; phase < 16; phase++) begin
      for (int width = 0; width <= 16; width++) begin
        realtime pulse;
        pulse = width == 0 ? 0.001 : width == 16 ? PERIOD - 0.001 : width * PERIOD / 16;
        ready_seen = 0;
        fork
          clock_cycles(4);
          begin
            #(phase * PERIOD / 16 + 0.3) enable = 1'b1;
            #(pulse) enable = 1'b0;
          end
        join
        short_pulses++;
        if (rise_edge != 0) short_started++;
        if (ready_seen) fail($sformatf("short pulse %0.3f ns: ready rose", pulse));
        expect_idle("short pulse");
        clock_cycles(1);
      end
    end
    $display("short pulses: %0d tried, %0d started a sequence that enable then cleared", short_pulses, short_started);
    normal_run("after short pulses");

    // Enable falling during fs, clock running and stopped
    for (int index = 1; index < FS_CYCLES; index++) begin
      fall_run(CLOCK_HIGH + 5.0, (index + 1) * PERIOD + 1.0, "enable falling during fs, clk high");
      fall_run(CLOCK_HIGH + 5.0, (index + 1) * PERIOD + CLOCK_HIGH + 1.0, "enable falling during fs, clk low");
      normal_run("after enable falling during fs");
    end
    stop_run(6, 1, 1, "enable falling during fs, clock stopped high");
    normal_run("after a stop high");
    stop_run(6, 0, 1, "enable falling during fs, clock stopped low");
    normal_run("after a stop low");

    // Clock stopped with enable high
    for (int index = 1; index <= FS_CYCLES + 4; index++) begin
      stop_run(index, 0, 0, "clock stopped low, enable high");
      stop_run(index, 1, 0, "clock stopped high, enable high");
    end

    // Clock stopped with enable low
    stopped_low_enable_run(0, "enable toggled, clock stopped low");
    stopped_low_enable_run(1, "enable toggled, clock stopped high");
    normal_run("after the clock stopped");

    // rst_n released at phases against the clock, and pulsed during fs
    enable = 1'b1;
    for (int phase = 0; phase < 16; phase++) begin
      rst_n = 1'b0;
      fork
        clock_cycles(FS_CYCLES + 6);
        #(phase * PERIOD / 16 + 0.3) rst_n = 1'b1;
      join
      if ({bias_en, fs, ready} !== 3'b101) fail($sformatf("rst_n release: outputs %b at the end", {bias_en, fs, ready}));
    end
    fork
      clock_cycles(4);
      #(2 * PERIOD + 3.0) rst_n = 1'b0;
    join
    expect_idle("rst_n low during fs");
    rst_n = 1'b1;
    idle(2);
    normal_run("after rst_n");

    checking = 0;
    $display("port events %0d, output events %0d, simulated %0.1f us", events, output_events, $realtime / 1000.0);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
