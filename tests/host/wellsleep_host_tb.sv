`timescale 1ns/1ps

// Host sequences against a behavioural macro: every sequence must finish with
// no bit error, and a macro that loses one bit or one word must be counted.
module wellsleep_host_tb;

  localparam realtime HALF = 5.0;
  localparam realtime START = 300.0;
  localparam realtime CLOCK_DELAY = 0.3;
  localparam realtime TREE_DELAY = 0.8;
  localparam realtime ACCESS = 2.5;
  localparam realtime BIAS_OK_AT = 2000.0;
  localparam realtime SETTLE = 1000.0;

  logic        clk_ctrl;
  logic        start = 1'b0;
  logic        bias_ok = 1'b0;
  logic        rising = 1'b0;
  logic [15:0] q = 16'h0000;
  wire         run;
  logic        clk_root = 1'b0;
  wire [3:0]   a_q;
  wire [15:0]  d_q;
  wire         we_q;
  wire         ce_q;
  wire         sleep;
  wire         waiting;
  wire         mark;
  wire         done;

  wellsleep_host host (
    .clk_ctrl, .start, .bias_ok, .rising, .q, .run, .a_q, .d_q, .we_q, .ce_q, .sleep,
    .waiting, .mark, .done
  );

  // the deck's clock, a gate that inverts its own output after half a period
  always @(run, clk_root) clk_root <= #(HALF) run & ~clk_root;

  // macro clock at its pin, and the controller's clock behind its tree
  logic clk_macro;
  always @(clk_root) clk_macro <= #(CLOCK_DELAY) clk_root;
  always @(clk_macro) clk_ctrl <= #(TREE_DELAY) clk_macro;

  // macro: registers land after the clock tree, the access settles in ACCESS
  logic [15:0] memory [16];
  int          flip_bit = -1;
  int          lose_word = -1;
  int          dwell_edges = 0;
  int          wakes = 0;

  always @(posedge clk_macro)
    if (waiting)
      dwell_edges++;

  always @(posedge clk_macro) begin
    #(TREE_DELAY + 0.5);
    if (!sleep && ce_q) begin
      if (we_q) begin
        if (a_q != lose_word)
          memory[a_q] = d_q;
      end else begin
        #(ACCESS - TREE_DELAY - 0.5);
        q = memory[a_q];
        if (flip_bit >= 0)
          q[flip_bit] = ~q[flip_bit];
      end
    end
  end

  initial begin
    #(START);
    start = 1'b1;
  end

  initial begin
    #(BIAS_OK_AT);
    bias_ok = 1'b1;
  end

  // SramVSS rises from the sleep edge until it settles
  always @(posedge sleep) begin
    rising = 1'b1;
    #(SETTLE);
    rising = 1'b0;
  end

  always @(negedge waiting)
    wakes++;

  int failures = 0;

  task automatic expect_result(input string name, input int errors, input int reads,
                               input int dwells, input realtime limit);
    fork
      wait (done);
      #(limit);
    join_any
    disable fork;
    if (!done) begin
      failures++;
      $display("FAIL %s: not done within %0.0f ns", name, limit);
    end else if (host.bit_errors != errors || host.reads_checked != reads || wakes != dwells) begin
      failures++;
      $display("FAIL %s: %0d bit errors, %0d reads, %0d wakes; expected %0d, %0d, %0d",
               name, host.bit_errors, host.reads_checked, wakes, errors, reads, dwells);
    end
    if (dwell_edges != 0) begin
      failures++;
      $display("FAIL %s: %0d clock edges in the dwell", name, dwell_edges);
    end
  endtask

  initial begin
    if ($test$plusargs("flip"))
      flip_bit = 5;
    if ($test$plusargs("lose"))
      lose_word = 7;

    if ($test$plusargs("function"))
      expect_result("function", (flip_bit >= 0 || lose_word >= 0) ? 32 : 0, 32, 2, 20000.0);
    else if ($test$plusargs("read"))
      expect_result("read", (flip_bit >= 0) ? 3 : 0, 3, 0, 2000.0);
    else if ($test$plusargs("wake"))
      expect_result("wake", (flip_bit >= 0) ? 3 : 0, 3, 1, 20000.0);
    else if ($test$plusargs("power"))
      expect_result("power", (flip_bit >= 0) ? 6 : 0, 6, 0, 2000.0);
    else begin
      failures++;
      $display("FAIL: no sequence given");
    end
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
