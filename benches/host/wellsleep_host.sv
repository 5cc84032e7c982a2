`timescale 1ns/1ps

// Host of the transistor-level benches, run by ngspice's d_cosim through Icarus. It
// drives the controller as a host would and checks every read of the macro against
// the words that it wrote, one edge after the access. A plusarg picks the sequence
// (+function, +read, +wake or +power). The deck's clock runs while run is high. It
// stops while the host waits for bias_ok and while the macro sleeps, and each sleep
// ends once the deck's monitor has seen SramVSS rise and then settle. The host
// prints bit_errors only when every read of its sequence has been checked.
//
// The host has no delays of its own and acts only on its inputs, because d_cosim
// can't take back a step that Icarus has already run past.
module wellsleep_host (
  input  logic        clk_ctrl,
  input  logic        start,
  input  logic        bias_ok,
  input  logic        rising,
  input  logic [15:0] q,
  output logic        run,
  output logic [3:0]  a_q,
  output logic [15:0] d_q,
  output logic        we_q,
  output logic        ce_q,
  output logic        sleep,
  output logic        waiting,
  output logic        mark,
  output logic        done
);

  localparam logic [15:0] CHECKER = 16'haaaa;

  logic        rst_n = 1'b0;
  logic        req = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = 4'd0;
  logic [15:0] din = 16'd0;
  logic [7:0]  idle_cycles = 8'd0;
  logic [3:0]  wake_cycles = 4'd1;
  logic        ready;

  wellsleep_ctrl controller (
    .clk(clk_ctrl), .rst_n, .req, .we, .addr, .din, .idle_cycles, .wake_cycles, .bias_ok,
    .a_q, .d_q, .we_q, .ce_q, .sleep, .ready
  );

  // scoreboard
  logic [15:0] memory [16];
  bit   [15:0] written = '0;
  bit          check_due = 1'b0;
  logic [15:0] check_word;
  logic [3:0]  check_address;
  int          bit_errors = 0;
  int          reads_checked = 0;

  always @(posedge clk_ctrl) begin
    if (check_due) begin
      for (int i = 0; i < 16; i++)
        if (q[i] !== check_word[i])
          bit_errors++;
      if (q !== check_word)
        $display("host: word %0d read %h, expected %h at %0.3f ns",
                 check_address, q, check_word, $realtime);
      reads_checked++;
    end

    check_due <= 1'b0;
    if (rst_n && req && ready) begin
      if (we) begin
        memory[addr] <= din;
        written[addr] <= 1'b1;
      end else begin
        check_due <= 1'b1;
        check_word <= written[addr] ? memory[addr] : 16'hxxxx;
        check_address <= addr;
      end
    end
  end

  // One request, held until a rising edge with ready high performs it
  // req and ready are both stable at the rising edge, so the task and the
  // controller see the same decision without a race.
  task automatic access(input bit write, input logic [3:0] word, input logic [15:0] data);
    bit performed;

    req  <= 1'b1;
    we   <= write;
    addr <= word;
    din  <= data;
    do begin
      @(posedge clk_ctrl);
      performed = rst_n && req && ready;
    end while (!performed);
    req <= 1'b0;
  endtask

  task automatic write_word(input logic [3:0] word, input logic [15:0] data);
    access(1'b1, word, data);
  endtask

  task automatic read_word(input logic [3:0] word);
    access(1'b0, word, 16'h0000);
  endtask

  // row-alternating checkerboard, or its inverse
  function automatic logic [15:0] pattern(input logic [3:0] word, input bit inverse);
    return (word[0] ^ inverse) ? ~CHECKER : CHECKER;
  endfunction

  // Called only while the clock is low and still, or just after a rising edge at
  // the controller, when the deck's clock is high and its fall already due. Either
  // way a change of run can't cut a clock pulse short.
  task automatic start_clock();
    run = 1'b1;
  endtask

  task automatic stop_clock();
    run = 1'b0;
  endtask

  // Idle into sleep. The clock stops while the generator has not yet raised
  // bias_ok, because the power-up timer runs for many thousand cycles.
  task automatic idle_into_sleep();
    int edges = 0;

    while (!sleep) begin
      @(posedge clk_ctrl);
      edges++;
      if (!sleep && !bias_ok && edges >= 2) begin
        stop_clock();
        wait (bias_ok);
        start_clock();
      end
    end
    stop_clock();
  endtask

  // Hold the clock while asleep until SramVSS has risen and settled
  task automatic dwell();
    waiting = 1'b1;
    wait (rising === 1'b1);
    wait (rising === 1'b0);
    waiting = 1'b0;
    start_clock();
  endtask

  task automatic reset_controller(input logic [7:0] idle, input logic [3:0] wake);
    idle_cycles = idle;
    wake_cycles = wake;
    wait (start);
    start_clock();
    repeat (2) @(posedge clk_ctrl);
    rst_n <= 1'b1;
    @(posedge clk_ctrl);
  endtask

  task automatic finish(input int reads);
    repeat (2) @(posedge clk_ctrl);
    stop_clock();
    if (reads_checked != reads) begin
      $display("host: %0d of %0d reads checked, no figure", reads_checked, reads);
    end else begin
      $display("reads_checked = %0d", reads_checked);
      $display("bit_errors = %0d", bit_errors);
    end
    done = 1'b1;
  endtask

  // Both patterns through a sleep and a wake, every word
  task automatic run_function();
    reset_controller(8'd1, 4'd1);
    for (int inverse = 0; inverse < 2; inverse++) begin
      for (int word = 0; word < 16; word++)
        write_word(word, pattern(word, inverse));
      idle_into_sleep();
      dwell();
      for (int word = 0; word < 16; word++)
        read_word(word);
    end
    finish(32);
  endtask

  // Each read follows a write of the complementary word
  task automatic run_read();
    reset_controller(8'd0, 4'd1);
    write_word(0, CHECKER);
    write_word(1, ~CHECKER);
    read_word(0);
    write_word(2, CHECKER);
    mark <= 1'b1;
    read_word(1);
    write_word(3, ~CHECKER);
    read_word(0);
    mark <= 1'b0;
    finish(3);
  endtask

  // Asleep with q holding the inverse, so every bit of the first read toggles
  task automatic run_wake();
    reset_controller(8'd1, 4'd1);
    write_word(0, CHECKER);
    write_word(1, ~CHECKER);
    read_word(1);
    idle_into_sleep();
    mark <= 1'b1;
    dwell();
    read_word(0);
    read_word(1);
    mark <= 1'b0;
    finish(3);
  endtask

  // Alternating writes and reads of complementary words, then a measured stretch
  task automatic run_power();
    reset_controller(8'd0, 4'd1);
    for (int pass = 0; pass < 3; pass++) begin
      if (pass == 1)
        mark <= 1'b1;
      write_word(0, CHECKER);
      read_word(0);
      write_word(1, ~CHECKER);
      read_word(1);
    end
    mark <= 1'b0;
    finish(6);
  endtask

  initial begin
    run = 1'b0;
    waiting = 1'b0;
    mark = 1'b0;
    done = 1'b0;
    if ($test$plusargs("function"))
      run_function();
    else if ($test$plusargs("read"))
      run_read();
    else if ($test$plusargs("wake"))
      run_wake();
    else if ($test$plusargs("power"))
      run_power();
    else
      $display("host: no sequence given (+function, +read, +wake or +power)");
  end

endmodule
