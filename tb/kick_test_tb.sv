// ---------------------------------------------------------------------------
// kick_test_tb.sv: self-checking testbench of kick_test
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module kick_test_tb;

  localparam real PERIOD  = 10.0;
  localparam int  FULL    = 1023;
  localparam int  HISTORY = 1 << 17;

  logic tclk   = 1'b0;
  logic trst_n;
  logic test   = 1'b0;
  logic shift  = 1'b0;
  logic sdi    = 1'b0;
  logic start  = 1'b0;
  logic pg_t   = 1'b0;
  logic done;
  logic pass;
  logic sdo;

  kick_test dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // Edge record
  // ---------------------------------------------------------------------------
  // Edge n is at n * PERIOD + PERIOD / 2. The tester drives every input 2 ns
  // after an edge, so the value read here is the one the flops sample.
  int   cycle = 0;
  logic sampled [0:HISTORY-1];

  always @(posedge tclk) begin
    sampled[cycle] = pg_t;
    cycle = cycle + 1;
  end

  function automatic real edge_time(input int index);
    return index * PERIOD + PERIOD / 2;
  endfunction

  // ---------------------------------------------------------------------------
  // Tally
  // ---------------------------------------------------------------------------
  int failures = 0;
  int checks   = 0;

  task automatic check(input string name, input string what, input integer got, input integer want);
    checks = checks + 1;
    if (got !== want) begin
      failures = failures + 1;
      $display("FAIL %s: %s %0d, expected %0d", name, what, got, want);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // The synchronised pg_t seen at edge n is pg_t sampled at edge n - 2. A
  // start is refused when that value is high at the start edge s. Otherwise
  // the count is the number of edges after s up to and including the first
  // one that samples pg_t high, plus one, and the measurement ends two edges
  // after that sample. A count that would exceed 1022 ends as a time-out of
  // 1023 at edge s + 1023.
  task automatic reference(input int s, input int low, input int high,
                           output int finish, output int count, output int passed);
    if (sampled[s - 2]) begin
      finish = s;
      count  = 0;
      passed = 0;
      return;
    end

    for (int index = s - 1; index <= s + FULL - 2; index++) begin
      if (sampled[index]) begin
        count  = index - s + 1;
        finish = index + 2;
        passed = (count >= low) && (count <= high);
        return;
      end
    end

    finish = s + FULL;
    count  = FULL;
    passed = 0;
  endtask

  // ---------------------------------------------------------------------------
  // Tester actions
  // ---------------------------------------------------------------------------
  task automatic tick(input int edges = 1);
    repeat (edges) @(posedge tclk);
    #2;
  endtask

  // One frame of 30 shifts, count first and least significant bit first, in
  // both directions. The frame shifts in the next window as it reads the old.
  task automatic frame(input int low, input int high,
                       output integer count_read, output integer low_read, output integer high_read);
    logic [29:0] outgoing;
    logic [29:0] incoming;

    outgoing = {high[9:0], low[9:0], 10'd0};
    for (int bit_index = 0; bit_index < 30; bit_index++) begin
      incoming[bit_index] = sdo;
      sdi   = outgoing[bit_index];
      shift = 1'b1;
      tick();
    end
    shift = 1'b0;
    sdi   = 1'b0;

    count_read = incoming[9:0];
    low_read   = incoming[19:10];
    high_read  = incoming[29:20];
  endtask

  task automatic load(input int low, input int high);
    integer count_read, low_read, high_read;
    frame(low, high, count_read, low_read, high_read);
  endtask

  int pg_token = 0;

  task automatic pg_low();
    pg_token = pg_token + 1;
    pg_t = 1'b0;
  endtask

  // Schedules pg_t high at a time given in tclk periods after edge s. A later
  // pg_low() or reset cancels it.
  task automatic pg_rise(input int s, input real after);
    int  token;
    real delay;
    token = pg_token;
    delay = edge_time(s) + after * PERIOD - $realtime;
    fork
      begin
        #(delay);
        if (pg_token == token) pg_t = 1'b1;
      end
    join_none
  endtask

  task automatic pg_pulse(input int s, input real from, input real to);
    int  token;
    real rise_delay;
    real fall_delay;
    token = pg_token;
    rise_delay = edge_time(s) + from * PERIOD - $realtime;
    fall_delay = edge_time(s) + to * PERIOD - $realtime;
    fork
      begin
        #(rise_delay);
        if (pg_token == token) pg_t = 1'b1;
      end
      begin
        #(fall_delay);
        if (pg_token == token) pg_t = 1'b0;
      end
    join_none
  endtask

  // Raises start 2 ns after an edge, so that edge s samples it, and holds it
  // for the given number of edges.
  task automatic start_run(output int s, input int hold = 2);
    start = 1'b1;
    s = cycle;
    fork
      begin
        repeat (hold) @(posedge tclk);
        #2 start = 1'b0;
      end
    join_none
  endtask

  // Watches done and pass until the end of the measurement, then checks the
  // end edge, pass, the count and the window read back through the chain.
  task automatic finish_run(input string name, input int s, input int low, input int high,
                            input int settle);
    int done_edge = -1;
    int early_pass = 0;
    int finish, count, passed;
    integer count_read, low_read, high_read;

    while (cycle <= s + FULL + 8) begin
      tick();
      if (!done && pass) early_pass = 1;
      if (done) begin
        done_edge = cycle - 1;
        break;
      end
    end

    while (cycle <= s + settle) tick();

    reference(s, low, high, finish, count, passed);

    check(name, "done raised", done_edge >= 0, 1);
    if (done_edge >= 0) check(name, "done edge after start", done_edge - s, finish - s);
    check(name, "pass high before done", early_pass, 0);
    check(name, "pass", pass, passed);
    check(name, "done held", done, 1);

    frame(low, high, count_read, low_read, high_read);
    check(name, "count", count_read, count);
    check(name, "window low read back", low_read, low);
    check(name, "window high read back", high_read, high);
    check(name, "done after frame", done, 1);
    check(name, "pass after frame", pass, passed);

    pg_low();
    tick(4);
  endtask

  task automatic measure(input string name, input int low, input int high, input real after);
    int s;
    load(low, high);
    tick(2);
    start_run(s);
    pg_rise(s, after);
    finish_run(name, s, low, high, $rtoi(after) + 4);
  endtask

  task automatic reset_pulse();
    #3 trst_n = 1'b0;
    pg_low();
    #1 trst_n = 1'b1;
    tick();
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------
  int s;
  integer count_read, low_read, high_read;
  int seed = 20261;
  int low, high;
  real after;

  initial begin
    #1 trst_n = 1'b0;
    test = 1'b1;
    tick(3);
    trst_n = 1'b1;
    tick(4);

    // normal count inside the window, 42.3 periods to pg_t gives 44
    load(30, 60);
    tick(2);
    start_run(s);
    pg_rise(s, 42.3);
    finish_run("inside", s, 30, 60, 50);
    load(30, 60);
    start_run(s);
    pg_rise(s, 42.3);
    tick();
    while (!done && cycle < s + 100) tick();
    frame(30, 60, count_read, low_read, high_read);
    check("inside_fixed", "count", count_read, 44);
    check("inside_fixed", "pass", pass, 1);
    pg_low();
    tick(4);

    // below and above the window
    measure("below", 50, 90, 20.5);
    measure("above", 5, 30, 60.5);

    // start with pg_t already high
    load(0, FULL);
    pg_t = 1'b1;
    tick(6);
    start_run(s);
    finish_run("refused", s, 0, FULL, 8);

    // pg_t rising just ahead of the start edge, still low at the synchroniser
    load(0, 40);
    pg_rise(cycle, -0.6);
    start_run(s);
    finish_run("pg_half_before", s, 0, 40, 8);

    load(0, 40);
    pg_rise(cycle + 1, -1.6);
    tick();
    start_run(s);
    finish_run("pg_one_and_half_before", s, 0, 40, 8);

    // pg_t never rising
    load(0, FULL);
    tick(2);
    start_run(s);
    finish_run("never", s, 0, FULL, FULL + 4);

    // saturation boundary
    measure("last_count", 1000, FULL, 1020.5);
    measure("first_timeout", 1000, FULL, 1021.5);

    // window edges, 98.5 periods to pg_t gives 100
    measure("low_edge_at", 100, 120, 98.5);
    measure("low_edge_below", 101, 120, 98.5);
    measure("high_edge_at", 80, 100, 98.5);
    measure("high_edge_above", 80, 99, 98.5);
    measure("low_above_high", 200, 100, 150.5);
    measure("single_count_window", 100, 100, 98.5);

    // reset in mid-count
    load(30, 300);
    tick(2);
    start_run(s);
    pg_rise(s, 200.5);
    tick(150);
    reset_pulse();
    check("reset_mid", "done", done, 0);
    check("reset_mid", "pass", pass, 0);
    frame(30, 300, count_read, low_read, high_read);
    check("reset_mid", "count", count_read, 0);
    check("reset_mid", "window low", low_read, 0);
    check("reset_mid", "window high", high_read, 0);
    tick(300);
    check("reset_mid", "done after old pg_t time", done, 0);
    measure("after_reset", 30, 300, 120.5);

    // test low in mid-count
    load(30, 300);
    tick(2);
    start_run(s);
    pg_rise(s, 200.5);
    tick(100);
    test = 1'b0;
    tick();
    check("test_low_mid", "done", done, 0);
    check("test_low_mid", "pass", pass, 0);
    check("test_low_mid", "sdo", sdo, 0);
    tick(150);
    check("test_low_mid", "done with pg_t high", done, 0);
    pg_low();
    test = 1'b1;
    tick(4);
    frame(30, 300, count_read, low_read, high_read);
    check("test_low_mid", "count cleared", count_read, 0);
    check("test_low_mid", "window low cleared", low_read, 0);
    check("test_low_mid", "window high cleared", high_read, 0);
    measure("after_test_low", 30, 300, 77.5);

    // quiet with test low while every other input toggles
    test = 1'b0;
    begin
      int raised;
      raised = 0;
      for (int index = 0; index < 200; index++) begin
        {shift, sdi, start, pg_t} = $random(seed);
        tick();
        if (done || pass || sdo) raised = raised + 1;
      end
      check("test_low_quiet", "edges with an output high", raised, 0);
    end
    {shift, sdi, start} = 3'b000;
    pg_low();
    test = 1'b1;
    tick(4);

    // pg_t glitches
    load(10, 100);
    tick(2);
    start_run(s);
    pg_pulse(s, 20.3, 20.6);
    pg_rise(s, 60.5);
    finish_run("glitch_between_edges", s, 10, 100, 64);

    load(10, 100);
    tick(2);
    start_run(s);
    pg_pulse(s, 20.8, 21.3);
    pg_rise(s, 60.5);
    finish_run("glitch_across_edge", s, 10, 100, 64);

    // start held, and a second start during the count
    load(10, 100);
    tick(2);
    start_run(s, 80);
    pg_rise(s, 50.5);
    finish_run("start_held", s, 10, 100, 90);

    load(10, 100);
    tick(2);
    start_run(s, 1);
    pg_rise(s, 50.5);
    tick(10);
    start = 1'b1;
    tick();
    start = 1'b0;
    finish_run("second_start", s, 10, 100, 55);

    // shift during the count is ignored
    load(10, 100);
    tick(2);
    start_run(s);
    pg_rise(s, 50.5);
    tick(10);
    sdi   = 1'b1;
    shift = 1'b1;
    tick(5);
    shift = 1'b0;
    sdi   = 1'b0;
    finish_run("shift_while_counting", s, 10, 100, 55);

    // a second measurement straight from done, without a new window
    start_run(s);
    pg_rise(s, 33.7);
    finish_run("restart_from_done", s, 10, 100, 40);

    // random pg_t phase and window
    for (int trial = 0; trial < 40; trial++) begin
      after = 2.0 + ($unsigned($random(seed)) % 90000) / 100.0;
      low   = $unsigned($random(seed)) % 700;
      high  = low + $unsigned($random(seed)) % 300;
      measure($sformatf("random_%0d", trial), low, high, after);
    end

    if (cycle >= HISTORY) begin
      failures = failures + 1;
      $display("FAIL history: %0d edges overran the record", cycle);
    end

    $display("kick_test_tb: %0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
