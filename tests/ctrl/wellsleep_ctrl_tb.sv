`timescale 1ns/1ps

// Event-table bench of wellsleep_ctrl against a reference model of the table
module wellsleep_ctrl_tb;

  localparam real HALF    = 5.0;
  localparam real QUARTER = 2.5;
  localparam real SETTLE  = 0.1;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
  logic [7:0]  idle_cycles = 8'd4;
  logic [3:0]  wake_cycles = 4'd1;
  logic        bias_ok = 1'b0;

  wire [3:0]   a_q;
  wire [15:0]  d_q;
  wire         we_q;
  wire         ce_q;
  wire         sleep;
  wire         ready;

  wellsleep_ctrl dut (
    .clk, .rst_n, .req, .we, .addr, .din, .idle_cycles, .wake_cycles, .bias_ok,
    .a_q, .d_q, .we_q, .ce_q, .sleep, .ready
  );

  int failures = 0;
  int accesses = 0;
  bit reset_seen = 1'b0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endtask

  // Reference model of the event table
  typedef enum {M_AWAKE, M_ASLEEP, M_WAKING} mode_t;

  mode_t       m_mode = M_AWAKE;
  int          m_idle = 0;
  int          m_since_release = 0;
  bit          m_sleep = 1'b0;
  bit          m_ready = 1'b0;
  bit [1:0]    m_bias_history = 2'b00;
  logic [3:0]  m_a = 'x;
  logic [15:0] m_d = 'x;
  logic        m_we = 'x;
  logic        m_ce = 'x;
  bit          m_performed = 1'b0;

  function automatic int wake_edges();
    return (wake_cycles < 1) ? 1 : int'(wake_cycles);
  endfunction

  function automatic bit m_is_ready();
    return m_mode == M_AWAKE || (m_mode == M_WAKING && m_since_release >= wake_edges());
  endfunction

  task automatic model_reset();
    m_mode = M_AWAKE;
    m_idle = 0;
    m_since_release = 0;
    m_sleep = 1'b0;
    m_ready = 1'b0;
    m_bias_history = 2'b00;
  endtask

  task automatic model_rise();
    bit bias_seen;

    m_performed = 1'b0;
    if (!rst_n) begin
      {m_a, m_d, m_we, m_ce} = '0;
      return;
    end

    // two-flop synchroniser: the edge acts on bias_ok as sampled two edges earlier
    bias_seen = m_bias_history[1];
    m_bias_history = {m_bias_history[0], bias_ok};

    m_performed = req && m_ready;
    m_ce = m_performed;
    if (m_performed) begin
      m_a  = addr;
      m_d  = din;
      m_we = we;
    end

    if (m_is_ready()) begin
      m_mode = M_AWAKE;
      if (req) begin
        m_idle = 0;
      end else begin
        m_idle++;
        if (idle_cycles != 0 && m_idle >= idle_cycles && bias_seen) begin
          m_mode = M_ASLEEP;
          m_idle = 0;
        end
      end
    end else if (m_mode == M_ASLEEP) begin
      if (req || !bias_seen) begin
        m_mode = M_WAKING;
        m_since_release = 1;
      end
    end else begin
      m_since_release++;
    end
  endtask

  task automatic model_fall();
    if (!rst_n)
      return;
    m_sleep = (m_mode == M_ASLEEP);
    m_ready = m_is_ready();
  endtask

  // checks after each edge
  task automatic check_known();
    if (reset_seen && $isunknown({a_q, d_q, we_q, ce_q, sleep, ready}))
      fail($sformatf("unknown output a_q=%b d_q=%h we_q=%b ce_q=%b sleep=%b ready=%b",
                     a_q, d_q, we_q, ce_q, sleep, ready));
  endtask

  task automatic check_rise();
    check_known();
    if (ce_q !== m_ce || (m_ce === 1'b1 && (a_q !== m_a || d_q !== m_d || we_q !== m_we)))
      fail($sformatf("registers a_q=%h d_q=%h we_q=%b ce_q=%b, table gives %h %h %b %b",
                     a_q, d_q, we_q, ce_q, m_a, m_d, m_we, m_ce));
    else if (reset_seen && (a_q !== m_a || d_q !== m_d || we_q !== m_we))
      fail($sformatf("held registers a_q=%h d_q=%h we_q=%b changed, table gives %h %h %b",
                     a_q, d_q, we_q, m_a, m_d, m_we));
    if (ce_q === 1'b1)
      accesses++;
  endtask

  task automatic check_fall();
    check_known();
    if (sleep !== m_sleep || ready !== m_ready)
      fail($sformatf("sleep=%b ready=%b, table gives %b %b", sleep, ready, m_sleep, m_ready));
  endtask

  // Stimulus changes at mid-low, a quarter period before each rising edge
  realtime last_sleep_fall = -1.0;
  realtime last_access = -1.0;
  bit      performed_at_edge;

  task automatic cycle();
    bit sleep_before;
    bit reset_throughout;

    reset_throughout = !rst_n;
    #(QUARTER);
    clk = 1'b1;
    performed_at_edge = req && ready && rst_n;
    if (performed_at_edge)
      last_access = $realtime;
    model_rise();
    #(SETTLE);
    check_rise();

    #(HALF - SETTLE);
    sleep_before = sleep;
    clk = 1'b0;
    model_fall();
    #(SETTLE);
    check_fall();
    if (sleep_before && !sleep)
      last_sleep_fall = $realtime - SETTLE;
    #(QUARTER - SETTLE);
    if (reset_throughout && !rst_n)
      reset_seen = 1'b1;
  endtask

  task automatic idle(input int edges);
    req = 1'b0;
    repeat (edges) cycle();
  endtask

  // One held request: exactly one access must result, with its own address and data
  int last_wait;

  task automatic request(input bit write, input logic [3:0] word, input logic [15:0] data,
                         input int limit = 400);
    int start_count;

    req  = 1'b1;
    we   = write;
    addr = word;
    din  = data;
    start_count = accesses;
    last_wait = 0;
    do begin
      cycle();
      last_wait++;
    end while (!performed_at_edge && last_wait < limit);
    if (!performed_at_edge)
      fail($sformatf("request to word %0d not performed after %0d edges", word, limit));
    if (a_q !== word || d_q !== data || we_q !== write)
      fail($sformatf("access registered a_q=%h d_q=%h we_q=%b, host held %h %h %b",
                     a_q, d_q, we_q, word, data, write));
    if (accesses - start_count != 1)
      fail($sformatf("held request to word %0d gave %0d accesses", word, accesses - start_count));

    // the fields are free once the request is taken, and must not reach the registers
    req  = 1'b0;
    we   = $urandom;
    addr = $urandom;
    din  = $urandom;
  endtask

  task automatic wait_for_sleep(input int limit);
    int waited = 0;
    while (!sleep && waited < limit) begin
      cycle();
      waited++;
    end
    if (!sleep)
      fail($sformatf("no sleep within %0d edges", limit));
  endtask

  // Wake with a read and check the time from sleep falling to the access edge
  task automatic wake_and_time(input logic [3:0] word, input realtime expected);
    if (!sleep)
      fail("wake requested while awake");
    request(1'b0, word, 16'h0000);
    if (last_wait != wake_edges() + 1)
      fail($sformatf("wake_cycles %0d: request performed at edge %0d after it was raised",
                     wake_cycles, last_wait));
    if (last_access - last_sleep_fall != expected)
      fail($sformatf("wake_cycles %0d: access %0.3f ns after sleep fell, expected %0.3f ns",
                     wake_cycles, last_access - last_sleep_fall, expected));
  endtask

  // idle edges until sleep, counted from the last access
  task automatic check_sleep_edge(input int expected);
    int edges = 0;
    req = 1'b0;
    while (!sleep && edges < expected + 10) begin
      cycle();
      edges++;
    end
    if (edges != expected)
      fail($sformatf("idle_cycles %0d: sleep after %0d idle edges", idle_cycles, edges));
  endtask

  initial begin
    #100000;
    $display("wellsleep_ctrl_tb did not finish");
    $fatal(1, "watchdog");
  end

  initial begin
    int word;
    int count_before;

    // power-up with unknown registers, reset with the clock running
    bias_ok = 1'b1;
    model_reset();
    repeat (3) cycle();
    rst_n = 1'b1;
    cycle();

    // idle_cycles 4, wake_cycles 1
    idle_cycles = 8'd4;
    wake_cycles = 4'd1;
    for (word = 0; word < 16; word++)
      request(1'b1, word[3:0], (word % 2) ? 16'h5555 : 16'haaaa);
    check_sleep_edge(4);
    wake_and_time(4'd3, 5.0);

    // idle_cycles 1: sleep at the first edge without a request
    idle_cycles = 8'd1;
    request(1'b1, 4'd2, 16'h1234);
    check_sleep_edge(1);

    // a request one edge after sleep started wakes the macro
    wake_and_time(4'd2, 5.0);

    // a request at the edge where sleep would start keeps it awake
    request(1'b1, 4'd5, 16'h0f0f);
    if (last_wait != 1 || sleep)
      fail("idle_cycles 1: write at the sleep edge not performed while awake");
    request(1'b0, 4'd5, 16'h0000);
    if (last_wait != 1 || sleep)
      fail("idle_cycles 1: read at the sleep edge not performed while awake");
    check_sleep_edge(1);
    wake_and_time(4'd5, 5.0);

    // idle_cycles 0 disables sleep
    idle_cycles = 8'd0;
    request(1'b1, 4'd7, 16'hbeef);
    idle(300);
    if (sleep)
      fail("idle_cycles 0: macro went to sleep");

    // idle_cycles 255, with requests at the sleep edge and one edge later
    idle_cycles = 8'd255;
    request(1'b1, 4'd8, 16'hcafe);
    idle(254);
    if (sleep)
      fail("idle_cycles 255: asleep before 255 idle edges");
    request(1'b0, 4'd8, 16'h0000);
    if (last_wait != 1 || sleep)
      fail("idle_cycles 255: request at the sleep edge did not keep the macro awake");
    check_sleep_edge(255);
    wake_and_time(4'd8, 5.0);

    // wake_cycles 0 counts as 1, 2 gives 15 ns and 15 gives 145 ns
    idle_cycles = 8'd2;
    wake_cycles = 4'd0;
    request(1'b1, 4'd1, 16'h00ff);
    check_sleep_edge(2);
    wake_and_time(4'd1, 5.0);
    wake_cycles = 4'd15;
    check_sleep_edge(2);
    wake_and_time(4'd1, 145.0);
    wake_cycles = 4'd2;
    check_sleep_edge(2);
    wake_and_time(4'd1, 15.0);

    // bias_ok low blocks sleep, and its release is seen through two flops. The idle
    // count runs past 256 edges meanwhile, so it must saturate.
    wake_cycles = 4'd1;
    idle_cycles = 8'd200;
    bias_ok = 1'b0;
    request(1'b1, 4'd4, 16'h4444);
    idle(300);
    if (sleep)
      fail("asleep with bias_ok low");
    bias_ok = 1'b1;
    cycle();
    if (sleep)
      fail("bias_ok seen without synchronisation");
    cycle();
    if (sleep)
      fail("bias_ok seen after one flop");
    cycle();
    if (!sleep)
      fail("not asleep three edges after bias_ok rose");
    wake_and_time(4'd4, 5.0);

    // bias_ok falling while asleep wakes the macro with no request, ready follows
    // wake_cycles later, and the macro stays awake until bias_ok is back
    wake_cycles = 4'd2;
    idle_cycles = 8'd1;
    request(1'b1, 4'd5, 16'h5a5a);
    check_sleep_edge(1);
    idle(20);
    if (!sleep)
      fail("not asleep before bias_ok fell");
    bias_ok = 1'b0;
    count_before = accesses;
    repeat (2) cycle();
    if (!sleep)
      fail("bias_ok loss seen without synchronisation");
    cycle();
    if (sleep)
      fail("still asleep three edges after bias_ok fell");
    if (ready)
      fail("ready before wake_cycles edges after a bias_ok wake");
    cycle();
    if (!ready)
      fail("not ready wake_cycles edges after a bias_ok wake");
    idle(50);
    if (sleep)
      fail("asleep again while bias_ok is low");
    if (accesses != count_before)
      fail("a bias_ok wake performed an access");
    bias_ok = 1'b1;
    idle(3);
    if (!sleep)
      fail("not asleep three edges after bias_ok returned");
    wake_and_time(4'd5, 15.0);

    // reset in the middle of a write, with the next write request held through it
    idle_cycles = 8'd0;
    request(1'b1, 4'd9, 16'h9999);
    req = 1'b1; we = 1'b1; addr = 4'd10; din = 16'haaaa;
    #(QUARTER);
    clk = 1'b1;
    model_rise();
    #(SETTLE);
    check_rise();
    if (!(ce_q && we_q && a_q == 4'd10 && d_q == 16'haaaa))
      fail("second write did not start before reset");
    #(QUARTER - SETTLE);
    rst_n = 1'b0;
    model_reset();
    #(SETTLE);
    if (ready || sleep)
      fail("ready or sleep not cleared at once by reset");
    if (!(ce_q && we_q && a_q == 4'd10 && d_q == 16'haaaa))
      fail("reset changed the registers of a write in progress");
    #(QUARTER - SETTLE);
    clk = 1'b0;
    #(SETTLE);
    if (!(ce_q && we_q && a_q == 4'd10 && d_q == 16'haaaa))
      fail("registers of a write in progress changed before the next rising edge");
    #(QUARTER - SETTLE);
    req = 1'b1; we = 1'b1; addr = 4'd11; din = 16'h5555;
    count_before = accesses;
    repeat (3) cycle();
    if (accesses != count_before)
      fail("an access started during reset");
    if (ce_q || we_q || a_q != 4'd0 || d_q != 16'd0)
      fail("registers not cleared by a rising edge in reset");
    rst_n = 1'b1;
    request(1'b1, 4'd11, 16'h5555);
    if (last_wait != 2)
      fail($sformatf("held request across reset performed at edge %0d after release", last_wait));
    cycle();

    // reset while asleep
    idle_cycles = 8'd1;
    request(1'b1, 4'd12, 16'h1111);
    check_sleep_edge(1);
    #(QUARTER);
    rst_n = 1'b0;
    model_reset();
    #(SETTLE);
    if (sleep || ready)
      fail("reset did not wake the macro at once");
    #(QUARTER - SETTLE);
    repeat (2) cycle();
    rst_n = 1'b1;
    cycle();

    // random traffic, settings and bias against the model
    repeat (3000) begin
      if ($urandom_range(0, 99) < 3)
        idle_cycles = $urandom_range(0, 6);
      if ($urandom_range(0, 99) < 3)
        wake_cycles = $urandom_range(0, 4);
      if ($urandom_range(0, 99) < 2)
        bias_ok = !bias_ok;
      if (!req && $urandom_range(0, 99) < 30) begin
        req = 1'b1; we = $urandom; addr = $urandom; din = $urandom;
      end
      cycle();
      if (performed_at_edge) begin
        req = 1'b0; we = $urandom; addr = $urandom; din = $urandom;
      end
    end

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "wellsleep_ctrl_tb failed");
    $finish;
  end

endmodule
