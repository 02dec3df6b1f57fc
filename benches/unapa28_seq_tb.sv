// Self-checking testbench of unapa28_seq against a cycle model of its modes and self-test.
`timescale 1ns / 1ps

module unapa28_seq_tb;

  // Comparator patterns {lo, hi} with both stages off, the driver alone and the output stage alone
  localparam logic [5:0] HEALTHY = 6'b00_10_10;
  localparam logic [5:0] OFF_LEAK = 6'b10_10_10;
  localparam logic [5:0] DRIVER_LOW = 6'b00_00_10;
  localparam logic [5:0] DRIVER_HIGH = 6'b00_11_10;
  localparam logic [5:0] OUTPUT_LOW = 6'b00_10_00;
  localparam logic [5:0] OUTPUT_HIGH = 6'b00_10_11;
  localparam logic [5:0] STUCK_LOW = 6'b00_00_00;
  localparam logic [5:0] STUCK_HIGH = 6'b11_11_11;
  localparam logic [47:0] PATTERNS = {
      STUCK_HIGH, STUCK_LOW, OUTPUT_HIGH, OUTPUT_LOW, DRIVER_HIGH, DRIVER_LOW, OFF_LEAK, HEALTHY
  };

  localparam int SYNC_DEPTH = 2;

  // PINS
  logic clk = 1'b0;
  logic tx_en, rx_en, test_en, st_start;
  logic cmp_lo, cmp_hi;
  wire en_drv, en_out, sw_on;
  wire [6:0] st_word;
  wire [9:0] outputs = {en_drv, en_out, sw_on, st_word};

  unapa28_seq dut (
      .clk(clk),
      .tx_en(tx_en),
      .rx_en(rx_en),
      .test_en(test_en),
      .st_start(st_start),
      .cmp_lo(cmp_lo),
      .cmp_hi(cmp_hi),
      .en_drv(en_drv),
      .en_out(en_out),
      .sw_on(sw_on),
      .st_word(st_word)
  );

  // POWER-UP COPIES
  // Two more sequencers share the pins and power up with their clock held low and high.
  wire [9:0] held_low, held_high;

  unapa28_seq dut_held_low (
      .clk(1'b0),
      .tx_en(tx_en),
      .rx_en(rx_en),
      .test_en(test_en),
      .st_start(st_start),
      .cmp_lo(cmp_lo),
      .cmp_hi(cmp_hi),
      .en_drv(held_low[9]),
      .en_out(held_low[8]),
      .sw_on(held_low[7]),
      .st_word(held_low[6:0])
  );

  unapa28_seq dut_held_high (
      .clk(1'b1),
      .tx_en(tx_en),
      .rx_en(rx_en),
      .test_en(test_en),
      .st_start(st_start),
      .cmp_lo(cmp_lo),
      .cmp_hi(cmp_hi),
      .en_drv(held_high[9]),
      .en_out(held_high[8]),
      .sw_on(held_high[7]),
      .st_word(held_high[6:0])
  );

  // CLOCK
  int settle;  // the design's SETTLE
  realtime settle_delay;
  realtime period = 1000.0 / 90;
  bit running = 1'b0;

  always begin
    wait (running);
    #(period / 2);
    if (running) clk = ~clk;
  end

  task automatic start_clock(input real mhz);
    period = 1000.0 / mhz;
    settle_delay = (settle - SYNC_DEPTH - 0.5) * period;
    running = 1'b1;
  endtask

  // The clock stops right after its edge to the given level.
  task automatic stop_clock(input logic level);
    while (clk !== level) @(clk);
    running = 1'b0;
  endtask

  // Pins change half a period after the active edge, or at once with no clock.
  task automatic away_from_edge();
    if (running) @(negedge clk);
  endtask

  task automatic wait_cycles(input int cycles);
    if (running) repeat (cycles) @(posedge clk);
    else #(cycles * period);
  endtask

  // COMPARATOR
  // A pure delay on the stage currents: each output keeps its previous value until
  // settle_delay after an enable or pattern change. The sequencer samples at count
  // SETTLE - 1 from the second synchroniser flop, so it reads the comparator as it was at
  // the edge SETTLE - 2 periods after the enable changed. settle_delay is half a period
  // less, so the comparator settles between two edges and a sample one edge early reads
  // the previous value.
  logic [5:0] health = HEALTHY;

  function automatic logic [1:0] trip(input logic [5:0] pattern, input logic drive, input logic out);
    if ((drive ^ out) === 1'bx) return 2'bxx;
    case ({drive, out})
      2'b00:   return pattern[5:4];
      2'b10:   return pattern[3:2];
      2'b01:   return pattern[1:0];
      default: return 2'b11;
    endcase
  endfunction

  always @(en_drv, en_out, health) {cmp_lo, cmp_hi} <= #(settle_delay) trip(health, en_drv, en_out);

  // REFERENCE MODEL
  // The model takes each sampled bit from the settled pattern, never from cmp_lo and cmp_hi.
  int edges_in_test;
  logic [2:0] start_history;  // st_start at the last three edges, newest first
  int position;  // edges since the run began, -1 with no run
  int starts;
  logic [4:0] result;  // {off_ok, out_hi_ok, out_lo_ok, drv_hi_ok, drv_lo_ok}

  always @(posedge clk or negedge test_en)
    if (!test_en) begin
      edges_in_test = 0;
      start_history = '0;
      position = -1;
      result = '0;
    end else if (edges_in_test < SYNC_DEPTH) edges_in_test++;
    else begin
      if (position < 0 || position == 3 * settle) begin
        if (start_history[1] && !start_history[2]) begin
          position = 0;
          result   = '0;
          starts++;
        end
      end else begin
        position++;
        if (position == settle) result[4] = ~health[5];
        if (position == 2 * settle) result[1:0] = {~health[2], health[3]};
        if (position == 3 * settle) result[3:2] = {~health[0], health[1]};
      end
      start_history = {start_history[1:0], st_start};
    end

  function automatic logic [9:0] expected();
    logic drive, out, done;
    if (!test_en)
      case ({tx_en, rx_en})
        2'b10:   return 10'b111_0000000;  // TX
        2'b01:   return 10'b000_0000000;  // RX
        default: return 10'b001_0000000;  // safe
      endcase
    drive = position >= settle && position < 2 * settle;
    out = position >= 2 * settle && position < 3 * settle;
    done = position == 3 * settle;
    return {drive, out, 1'b1, done, done & (&result), result};
  endfunction

  // SCOREBOARD
  int failures, checks, runs;
  bit checking;
  string scene = "power-up";
  logic [6:0] seen_set, seen_clear;

  task automatic check();
    logic [9:0] want;
    want = expected();
    checks++;
    if (outputs !== want) begin
      failures++;
      $display("fail at %0.3f ns, %s: en_drv en_out sw_on st_word %b %b %b %b, expected %b %b %b %b",
               $realtime, scene, en_drv, en_out, sw_on, st_word, want[9], want[8], want[7],
               want[6:0]);
    end else if (test_en) begin
      seen_set[6]   |= st_word[6];
      seen_clear[6] |= ~st_word[6];
      if (st_word[6]) begin
        seen_set[5:0]   |= st_word[5:0];
        seen_clear[5:0] |= ~st_word[5:0];
      end
    end
  endtask

  always @(posedge clk) begin
    #(period / 4);
    if (checking) check();
  end

  always @(tx_en, rx_en, test_en) begin
    #1;
    if (checking) check();
  end

  // RESET TEST
  // test_en low is the sequencer's clear, and it has no other reset. After reset is any
  // time once test_en has been low, from power-up on: the ten outputs must be known both
  // while test_en stays low (the mode outputs are gates) and after it rises, whether or
  // not the clock runs.
  int x_after_reset;

  task automatic count_unknown(input logic [9:0] value, input string copy);
    int unknown = 0;
    for (int bit_index = 0; bit_index < 10; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) unknown++;
    if (unknown > 0) begin
      x_after_reset += unknown;
      $display("unknown at %0.3f ns, %s, %s: en_drv en_out sw_on st_word %b %b %b %b", $realtime,
               scene, copy, value[9], value[8], value[7], value[6:0]);
    end
  endtask

  task automatic reset_check(input bit with_copies);
    #1;
    count_unknown(outputs, "clock as run");
    if (with_copies) begin
      count_unknown(held_low, "clock held low");
      count_unknown(held_high, "clock held high");
    end
    check();
  endtask

  // STIMULUS
  task automatic set_pins(input logic [2:0] modes, input int cycles);  // {tx_en, rx_en, test_en}
    away_from_edge();
    {tx_en, rx_en, test_en} = modes;
    wait_cycles(cycles);
  endtask

  task automatic mode_sweep();
    for (int from = 0; from < 8; from++)
      for (int to = 0; to < 8; to++)
        if (from != to) begin
          set_pins(from[2:0], 3);
          set_pins(to[2:0], 3);
        end
  endtask

  // The model must have started exactly the runs that the scene meant to start.
  task automatic expect_runs(input bit done);
    if (starts != runs || (done && position != 3 * settle)) begin
      failures++;
      $display("fail at %0.3f ns, %s: %0d runs modelled against %0d meant", $realtime, scene,
               starts, runs);
    end
  endtask

  // st_start rises half a period before an edge and stays high over the whole run.
  task automatic run_held(input logic [5:0] pattern);
    away_from_edge();
    health   = pattern;
    st_start = 1'b1;
    runs++;
    wait_cycles(3 * settle + 6);
    expect_runs(1);
    away_from_edge();
    st_start = 1'b0;
    wait_cycles(4);
  endtask

  // A pulse from lead to lead + width periods after the falling clock edge.
  task automatic pulse_start(input real lead, input real width);
    away_from_edge();
    #(lead * period) st_start = 1'b1;
    #(width * period) st_start = 1'b0;
  endtask

  task automatic run_pulsed(input logic [5:0] pattern, input real lead, input real width);
    away_from_edge();
    health = pattern;
    pulse_start(lead, width);
    runs++;
    wait_cycles(3 * settle + 6);
    expect_runs(1);
  endtask

  // test_en falls a given number of cycles after st_start, with other mode pins set.
  task automatic drop_test(input int after, input logic [1:0] modes);
    away_from_edge();
    health   = HEALTHY;
    st_start = 1'b1;
    runs++;
    wait_cycles(after);
    away_from_edge();
    {tx_en, rx_en} = modes;
    test_en = 1'b0;
    reset_check(0);
    wait_cycles(3);
    reset_check(0);
    away_from_edge();
    st_start = 1'b0;
    test_en  = 1'b1;
    reset_check(0);
    wait_cycles(4);
    reset_check(0);
    run_held(HEALTHY);
  endtask

  // The clock stops during the driver phase, and test_en falls and rises with no clock.
  task automatic stop_in_run(input logic level);
    away_from_edge();
    health   = DRIVER_HIGH;
    st_start = 1'b1;
    runs++;
    wait_cycles(settle + settle / 2);
    stop_clock(level);
    #100 check();
    {tx_en, rx_en} = 2'b10;
    test_en = 1'b0;
    reset_check(0);
    #100 st_start = 1'b0;
    test_en = 1'b1;
    reset_check(0);
    #100 {tx_en, rx_en} = 2'b00;
    reset_check(0);
    running = 1'b1;
    wait_cycles(4);
    reset_check(0);
    run_held(HEALTHY);
  endtask

  task automatic self_tests(input real mhz);
    $sformat(scene, "%0.0f MHz, entering test from TX", mhz);
    set_pins(3'b100, 4);
    set_pins(3'b101, 4);

    for (int index = 0; index < 8; index++) begin
      $sformat(scene, "%0.0f MHz, pattern %b, st_start held", mhz, PATTERNS[6*index+:6]);
      run_held(PATTERNS[6*index+:6]);
    end

    $sformat(scene, "%0.0f MHz, one-period st_start", mhz);
    run_pulsed(STUCK_LOW, 0.0, 1.0);
    $sformat(scene, "%0.0f MHz, short st_start over an edge", mhz);
    run_pulsed(HEALTHY, 0.2, 0.6);
    $sformat(scene, "%0.0f MHz, short st_start between edges", mhz);
    away_from_edge();
    health = STUCK_HIGH;
    pulse_start(0.8, 0.4);
    wait_cycles(3 * settle + 6);
    expect_runs(0);

    $sformat(scene, "%0.0f MHz, st_start again during a run", mhz);
    run_pulsed(DRIVER_HIGH, 0.0, 1.0);
    pulse_start(0.0, 1.0);
    runs++;
    wait_cycles(settle + 4);
    pulse_start(0.0, 1.0);
    wait_cycles(3 * settle);
    expect_runs(1);

    $sformat(scene, "%0.0f MHz, st_start high on entering test", mhz);
    set_pins(3'b000, 4);
    st_start = 1'b1;
    health   = OUTPUT_HIGH;
    runs++;
    set_pins(3'b001, 3 * settle + 8);
    expect_runs(1);
    away_from_edge();
    st_start = 1'b0;
    wait_cycles(4);

    $sformat(scene, "%0.0f MHz, test_en falling with both stages off", mhz);
    drop_test(settle / 2, 2'b10);
    $sformat(scene, "%0.0f MHz, test_en falling in the driver phase", mhz);
    drop_test(settle + settle / 2, 2'b01);
    $sformat(scene, "%0.0f MHz, test_en falling in the output phase", mhz);
    drop_test(2 * settle + settle / 2, 2'b10);
    $sformat(scene, "%0.0f MHz, test_en falling after done", mhz);
    drop_test(3 * settle + 6, 2'b11);
  endtask

  initial begin
    settle = dut.SETTLE;
    start_clock(90);

    // POWER-UP
    // The pins stay unknown for the first 20 ns, and the clock runs from the start.
    #20;
    away_from_edge();
    {tx_en, rx_en, test_en, st_start} = '0;
    checking = 1'b1;
    reset_check(1);
    for (int modes = 0; modes < 4; modes++) begin
      away_from_edge();
      {tx_en, rx_en} = modes[1:0];
      reset_check(1);
    end
    away_from_edge();
    test_en = 1'b1;
    reset_check(1);
    wait_cycles(4);
    reset_check(1);
    away_from_edge();
    test_en = 1'b0;
    reset_check(1);
    away_from_edge();
    {tx_en, rx_en, test_en} = 3'b111;
    reset_check(1);
    wait_cycles(30);
    set_pins(3'b000, 4);

    // MODE PINS
    scene = "mode pins at 90 MHz";
    mode_sweep();
    stop_clock(1'b0);
    scene = "mode pins with the clock stopped low";
    mode_sweep();
    start_clock(30);
    scene = "mode pins at 30 MHz";
    mode_sweep();
    stop_clock(1'b1);
    scene = "mode pins with the clock stopped high";
    mode_sweep();

    // SELF-TEST
    start_clock(90);
    self_tests(90);
    scene = "90 MHz, clock stopped high in a run";
    stop_in_run(1'b1);
    scene = "90 MHz, clock stopped low in a run";
    stop_in_run(1'b0);
    stop_clock(1'b0);
    #100;
    start_clock(30);
    self_tests(30);

    // COVERAGE
    for (int bit_index = 0; bit_index < 7; bit_index++) begin
      if (!seen_set[bit_index]) begin
        failures++;
        $display("fail: st_word[%0d] never seen set", bit_index);
      end
      if (!seen_clear[bit_index]) begin
        failures++;
        $display("fail: st_word[%0d] never seen cleared", bit_index);
      end
    end

    $display("%0d checks over %0d self-test runs, %0.1f us simulated", checks, runs, $realtime / 1000);
    $display("failures = %0d", failures);
    $display("x_after_reset = %0d", x_after_reset);
    $finish(0);
  end

  // A bench that hangs prints no figures, so its run fails.
  initial begin
    #5ms;
    $display("bench stopped at its 5 ms limit");
    $finish(0);
  end

endmodule
