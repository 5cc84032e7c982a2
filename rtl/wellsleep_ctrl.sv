`timescale 1ns/1ps

// Wellsleep controller. It registers the host's requests for the macro, puts the
// macro to sleep after idle_cycles clock edges without a request and wakes it when a
// request arrives. The state machine (awake, asleep, waking) runs on the rising edge,
// and sleep and ready are registers of its state on the falling edge, so the host
// sees ready in the half period before each rising edge.
//
// The host holds req, we, addr and din until a rising edge at which ready is high,
// and the request is performed at exactly that edge. The controller stores no
// request. A request that arrives while the macro sleeps starts the wake and is
// performed at the first edge with ready high, so one held request gives one access.
//
// An idle_cycles of 0 disables sleep. Sleep falls on the falling edge after the
// request is seen, and ready rises on the falling edge after wake_cycles rising edges
// counted from that request edge, where a wake_cycles of 0 counts as 1. With
// wake_cycles of 1 at 100 MHz the first access edge comes 5 ns after the falling
// edge that releases sleep.
//
// bias_ok comes from the analog bias generator and is synchronised by two flops.
// While it reads low the idle count keeps running but the state stays awake, which
// keeps the macro out of sleep at power-up until its clamps hold. Once it reads high,
// a count that has already passed idle_cycles puts the macro to sleep at the next
// edge without a request. If it falls while the macro sleeps, the generator has lost
// its reference and the clamps no longer hold SramVSS, so the controller wakes the
// macro as a request would, without performing an access, and keeps it awake until
// bias_ok returns.
//
// rst_n clears the state, both counters, the synchroniser, sleep and ready at once,
// so ready is low through reset and rises on the first falling edge after release.
// The macro-facing registers (a_q, d_q, we_q, ce_q) clear only on a rising edge
// with rst_n low. An access in progress therefore finishes, and since ready is
// already low no further access can start.
module wellsleep_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        req,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [15:0] din,
  input  logic [7:0]  idle_cycles,
  input  logic [3:0]  wake_cycles,
  input  logic        bias_ok,
  output logic [3:0]  a_q,
  output logic [15:0] d_q,
  output logic        we_q,
  output logic        ce_q,
  output logic        sleep,
  output logic        ready
);

  typedef enum logic [1:0] {
    AWAKE  = 2'd0,
    ASLEEP = 2'd1,
    WAKING = 2'd2
  } state_t;

  state_t      state;
  logic [7:0]  idle_count;
  logic [3:0]  wake_count;
  logic [1:0]  bias_sync;

  logic [3:0]  wake_target;
  logic        wake_done;
  logic        awake_edge;
  logic        idle_reached;
  logic        access;

  assign wake_target  = (wake_cycles == 4'd0) ? 4'd1 : wake_cycles;
  assign wake_done    = (wake_count >= wake_target);
  assign awake_edge   = (state == AWAKE) || (state == WAKING && wake_done);
  assign idle_reached = (idle_cycles != 8'd0) && ({1'b0, idle_count} + 9'd1 >= {1'b0, idle_cycles});
  assign access       = req && ready;

  // state and counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= AWAKE;
      idle_count <= 8'd0;
      wake_count <= 4'd0;
      bias_sync  <= 2'b00;
    end else begin
      bias_sync <= {bias_sync[0], bias_ok};

      if (awake_edge) begin
        state <= AWAKE;
        if (req) begin
          idle_count <= 8'd0;
        end else if (idle_reached && bias_sync[1]) begin
          state      <= ASLEEP;
          idle_count <= 8'd0;
        end else if (idle_count != 8'hff) begin
          idle_count <= idle_count + 8'd1;
        end
      end else if (state == ASLEEP) begin
        if (req || !bias_sync[1]) begin
          state      <= WAKING;
          wake_count <= 4'd1;
        end
      end else if (state == WAKING) begin
        wake_count <= wake_count + 4'd1;
      end else begin
        state <= AWAKE;
      end
    end
  end

  // falling-edge outputs
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sleep <= 1'b0;
      ready <= 1'b0;
    end else begin
      sleep <= (state == ASLEEP);
      ready <= awake_edge;
    end
  end

  // Reset is sampled on the clock here, never applied asynchronously, so that a
  // write in progress keeps its address and data until its cycle ends.
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      a_q  <= 4'd0;
      d_q  <= 16'd0;
      we_q <= 1'b0;
      ce_q <= 1'b0;
    end else begin
      ce_q <= access;
      if (access) begin
        a_q  <= addr;
        d_q  <= din;
        we_q <= we;
      end
    end
  end

endmodule
