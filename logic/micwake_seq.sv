`timescale 1ns / 1ps

// The sequencer times the LNA wake-up from the 24 MHz system clock. While enable is low, the
// clock is gated off and every flop is held clear, so bias_en, fs and ready stay low without a
// clock edge. After enable rises, a two-flop reset synchroniser lifts the clear and asserts
// bias_en and fs on the same edge. fs falls FS_CYCLES periods later and ready rises two periods after that.
module micwake_seq (
    input  clk,
    input  rst_n,
    input  enable,
    output bias_en,
    output fs,
    output ready
);

  localparam int unsigned FS_CYCLES = 10;
  localparam logic [3:0] FS_LAST = 4'(FS_CYCLES - 1);
  localparam logic [3:0] READY_LAST = 4'(FS_CYCLES + 1);
  localparam logic [3:0] COUNT_STOP = 4'(FS_CYCLES + 2);

  logic clk_gated;
  logic clear_n;
  logic armed;
  logic running;
  logic fs_q;
  logic ready_q;
  logic [3:0] count;

  // Clock gate and clear
  // We use always_comb rather than assign because it runs once at time zero, after the flops wait
  // on their clear. A clear held low from power-up then still reaches them in simulation.
  // If enable rises while clk is high, the AND passes a short first edge as the clear lifts.
  // Only armed can change on that edge, and running samples it at the next full edge, half a
  // period to a period later.
  always_comb begin
    clk_gated = clk & enable;
    clear_n = rst_n & enable;
  end

  // Reset synchroniser
  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      armed   <= 1'b0;
      running <= 1'b0;
    end else begin
      armed   <= 1'b1;
      running <= armed;
    end
  end

  // fs rises on the same edge as running, so it is loaded from armed and shares the raw clear.
  // Its D input is still low when the clear lifts, which keeps the release safe.
  always_ff @(posedge clk_gated or negedge clear_n) begin
    if (!clear_n) begin
      fs_q <= 1'b0;
    end else if (!running) begin
      fs_q <= armed;
    end else if (count == FS_LAST) begin
      fs_q <= 1'b0;
    end
  end

  // Period counter
  always_ff @(posedge clk_gated or negedge running) begin
    if (!running) begin
      count <= 4'd0;
    end else if (count != COUNT_STOP) begin
      count <= count + 4'd1;
    end
  end

  // ready two periods after fs
  always_ff @(posedge clk_gated or negedge running) begin
    if (!running) begin
      ready_q <= 1'b0;
    end else if (count == READY_LAST) begin
      ready_q <= 1'b1;
    end
  end

  assign bias_en = running;
  assign fs = fs_q;
  assign ready = ready_q;

endmodule
