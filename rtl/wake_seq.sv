`timescale 1ns/1ps

// Wake-up sequencer for the six integrators of the filter. While pd is high or
// rst_n is low every integrator is held shorted and ready is low, without
// waiting for a clock. After pd falls, and a two-flop synchroniser has seen it,
// the integrators stay shorted for a precharge count, are then released one per
// cycle from I6 down to I1, and ready rises after a settle count.
module wake_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  output logic [5:0] short,
  output logic       ready
);

  localparam int PrechargeCycles = 8;
  localparam int SettleCycles    = 19;
  localparam int LastRelease     = PrechargeCycles + 5;
  localparam int ReadyCount      = LastRelease + SettleCycles;

  logic       clear_n;
  logic [1:0] pd_sync;
  logic [5:0] count;
  logic [5:0] next_count;
  logic       counting;
  logic [5:0] short_q;
  logic       ready_q;

  // pd acts at once
  assign clear_n = rst_n & ~pd;

  // pd synchroniser
  // The flops are set while pd is high, so only the fall of pd crosses into
  // the clock domain.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) pd_sync <= 2'b11;
    else          pd_sync <= {pd_sync[0], 1'b0};
  end

  // sequence counter
  assign counting   = !pd_sync[1] && (count != 6'(ReadyCount));
  assign next_count = counting ? count + 6'd1 : count;

  // registered outputs
  // Outputs are decoded from the next count and registered, so that no
  // decoding glitch reaches the integrator switches.
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count   <= '0;
      short_q <= '1;
      ready_q <= 1'b0;
    end else begin
      count <= next_count;
      for (int i = 0; i < 6; i++)
        short_q[i] <= next_count < 6'(LastRelease - i);
      ready_q <= next_count == 6'(ReadyCount);
    end
  end

  // clear overrides the flops
  // The asynchronous clear only acts on an edge in simulation, so a clear held
  // from time zero would leave the flops unknown until the first clock. Gating
  // the outputs with the clear level keeps them defined, and is monotonic.
  assign short = short_q | {6{~clear_n}};
  assign ready = ready_q & clear_n;

endmodule
