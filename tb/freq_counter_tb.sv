// ============================================================================
// freq_counter_tb.sv    Self-checking testbench for freq_counter
// ============================================================================
`timescale 1ns/1ps

// ============================================================================
// Serial word receiver
// ============================================================================
module sdo_receiver (
    input  logic        clk,
    input  logic        clear,
    input  logic        sdo,
    input  logic        sdo_valid,
    input  logic        done,
    output logic [15:0] word,
    output int          bits,
    output int          bursts,
    output logic        done_at_end,
    output logic        done_in_word
);

  logic valid_last;

  always @(negedge clk or posedge clear)
    if (clear) begin
      word         <= 16'd0;
      bits         <= 0;
      bursts       <= 0;
      done_at_end  <= 1'b0;
      done_in_word <= 1'b0;
      valid_last   <= 1'b0;
    end else begin
      if (sdo_valid === 1'b1) begin
        word <= {word[14:0], sdo};
        bits <= bits + 1;
        if (valid_last !== 1'b1) bursts <= bursts + 1;
        if (done !== 1'b0) done_in_word <= 1'b1;
      end else if (valid_last === 1'b1) begin
        done_at_end <= done;
      end
      valid_last <= sdo_valid;
    end

endmodule

// ============================================================================
// Testbench
// ============================================================================
module freq_counter_tb;

  localparam real CLOCK_PERIOD    = 100.0;
  localparam int  WIDE_TIMEOUT    = 16383;
  localparam int  CASE_CLOCKS     = 120000;
  localparam int  WATCHDOG_CLOCKS = 2000000;

  logic clk   = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic osc   = 1'b0;
  logic clear = 1'b0;

  logic sdo, sdo_valid, done;
  logic wide_sdo, wide_sdo_valid, wide_done;

  logic [15:0] word, wide_word;
  int          bits, wide_bits, bursts, wide_bursts;
  logic        done_at_end, wide_done_at_end, done_in_word, wide_done_in_word;

  int      failures        = 0;
  int      checks          = 0;
  int      unknown_outputs = 0;
  int      osc_generation  = 0;
  int      clock_count     = 0;
  string   case_name       = "reset";
  realtime start_time, done_time, wide_done_time;

  // ==========================================================================
  // Clock and watchdog
  // ==========================================================================
  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // Ends the run without the figure lines, so a hung bench reads as a failure.
  always @(posedge clk) begin
    clock_count <= clock_count + 1;
    if (clock_count > WATCHDOG_CLOCKS) begin
      $display("ERROR: watchdog expired in case '%s'", case_name);
      $fatal(1);
    end
  end

  // ==========================================================================
  // Devices under test
  // ==========================================================================
  // The second counter has a longer timeout, which is the only way to reach
  // the overflow limit of eight periods.
  freq_counter dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .osc       (osc),
    .sdo       (sdo),
    .sdo_valid (sdo_valid),
    .done      (done)
  );

  freq_counter #(.TIMEOUT(WIDE_TIMEOUT)) wide_dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .osc       (osc),
    .sdo       (wide_sdo),
    .sdo_valid (wide_sdo_valid),
    .done      (wide_done)
  );

  sdo_receiver receiver (
    .clk          (clk),
    .clear        (clear),
    .sdo          (sdo),
    .sdo_valid    (sdo_valid),
    .done         (done),
    .word         (word),
    .bits         (bits),
    .bursts       (bursts),
    .done_at_end  (done_at_end),
    .done_in_word (done_in_word)
  );

  sdo_receiver wide_receiver (
    .clk          (clk),
    .clear        (clear),
    .sdo          (wide_sdo),
    .sdo_valid    (wide_sdo_valid),
    .done         (wide_done),
    .word         (wide_word),
    .bits         (wide_bits),
    .bursts       (wide_bursts),
    .done_at_end  (wide_done_at_end),
    .done_in_word (wide_done_in_word)
  );

  // ==========================================================================
  // Checks
  // ==========================================================================
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t in '%s': %s", $time, case_name, what);
    end
  endtask

  task automatic check_known(input string where);
    int unknown;
    unknown = int'($isunknown(sdo)) + int'($isunknown(sdo_valid)) + int'($isunknown(done))
            + int'($isunknown(wide_sdo)) + int'($isunknown(wide_sdo_valid))
            + int'($isunknown(wide_done));
    unknown_outputs += unknown;
    check(unknown == 0, $sformatf("%0d outputs unknown %s", unknown, where));
  endtask

  task automatic check_quiet(input string where);
    check(sdo === 1'b0 && sdo_valid === 1'b0 && done === 1'b0
          && wide_sdo === 1'b0 && wide_sdo_valid === 1'b0 && wide_done === 1'b0,
          $sformatf("outputs not all low %s", where));
  endtask

  function automatic bit near(input int value, input real expected, input real tolerance);
    real difference;
    difference = value - expected;
    if (difference < 0.0) difference = -difference;
    return difference <= tolerance + 1.0e-6;
  endfunction

  // ==========================================================================
  // Stimulus
  // ==========================================================================
  task automatic wait_until(input realtime target);
    if (target > $realtime) #(target - $realtime);
  endtask

  // Square wave with its first rising edge first_rise after the call. A
  // negative rises runs until the next case. The wave starts at level and, if
  // high, falls half a period before the first rising edge.
  task automatic drive_osc(input real period, input real first_rise, input int rises,
                           input logic level);
    int      generation;
    int      n;
    realtime origin;
    generation = osc_generation;
    origin     = $realtime;
    osc        = level;
    if (level) begin
      wait_until(origin + first_rise - period / 2);
      if (generation != osc_generation) return;
      osc = 1'b0;
    end
    for (n = 0; rises < 0 || n < rises; n++) begin
      wait_until(origin + first_rise + n * period);
      if (generation != osc_generation) return;
      osc = 1'b1;
      wait_until(origin + first_rise + (n + 0.5) * period);
      if (generation != osc_generation) return;
      osc = 1'b0;
    end
  endtask

  task automatic glitch(input real delay, input real width);
    int generation;
    generation = osc_generation;
    #(delay);
    if (generation != osc_generation) return;
    osc = ~osc;
    #(width);
    if (generation != osc_generation) return;
    osc = ~osc;
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    osc_generation++;
    osc   = 1'b0;
    start = 1'b0;
    repeat (20) @(posedge clk);
    clear = 1'b1;
    #1 clear = 1'b0;
  endtask

  task automatic press_start(input real offset);
    @(posedge clk);
    #(offset);
    start      = 1'b1;
    start_time = $realtime;
  endtask

  // Only a rising done counts, because done from the previous case stays
  // high until the new start has passed the synchroniser.
  task automatic wait_done();
    int   n;
    logic done_last, wide_done_last;
    done_time      = 0;
    wide_done_time = 0;
    done_last      = 1'b1;
    wide_done_last = 1'b1;
    for (n = 0; n < CASE_CLOCKS && (done_time == 0 || wide_done_time == 0); n++) begin
      @(negedge clk);
      if (done === 1'b1 && done_last === 1'b0 && done_time == 0) done_time = $realtime;
      if (wide_done === 1'b1 && wide_done_last === 1'b0 && wide_done_time == 0)
        wide_done_time = $realtime;
      done_last      = done;
      wide_done_last = wide_done;
    end
    #1;
  endtask

  task automatic finish_case(input real expected, input real wide_expected, input real tolerance);
    wait_done();
    $display("%-34s words %5d and %5d, expected %8.2f and %8.2f", case_name, word, wide_word,
             expected, wide_expected);
    check(done_time > 0, "done never rose");
    check(bits == 16 && bursts == 1,
          $sformatf("%0d bits in %0d bursts on sdo_valid", bits, bursts));
    check(done_at_end === 1'b1 && done_in_word === 1'b0, "done not raised just after the word");
    check(!$isunknown(word) && near(word, expected, tolerance),
          $sformatf("word %0d, expected %.2f +- %.0f", word, expected, tolerance));

    check(wide_done_time > 0, "done never rose (long timeout)");
    check(wide_bits == 16 && wide_bursts == 1,
          $sformatf("%0d bits in %0d bursts on sdo_valid (long timeout)", wide_bits, wide_bursts));
    check(wide_done_at_end === 1'b1 && wide_done_in_word === 1'b0,
          "done not raised just after the word (long timeout)");
    check(!$isunknown(wide_word) && near(wide_word, wide_expected, tolerance),
          $sformatf("word %0d, expected %.2f +- %.0f (long timeout)", wide_word, wide_expected,
                    tolerance));

    repeat (10) @(negedge clk);
    check(done === 1'b1 && sdo_valid === 1'b0 && sdo === 1'b0
          && wide_done === 1'b1 && wide_sdo_valid === 1'b0 && wide_sdo === 1'b0,
          "outputs not held after the word");
    check_known("at the end of the case");
  endtask

  // Eight periods in clocks, the figure the counter should return
  function automatic real periods_in_clocks(input real period);
    return 8.0 * period / CLOCK_PERIOD;
  endfunction

  // ==========================================================================
  // Cases
  // ==========================================================================
  initial begin
    real period;

    $timeformat(-9, 1, " ns", 0);

    // Reset with the clock running
    #1 rst_n = 1'b0;
    #1 check_known("just after reset");
    check_quiet("just after reset");
    repeat (5) @(posedge clk);
    check_known("during reset");
    check_quiet("during reset");
    #37.5 rst_n = 1'b1;
    repeat (50) @(posedge clk);
    check_quiet("after reset without start");

    // Frequencies and phases
    period = 10000.0;
    begin_case("100 kHz, phase 1");
    fork drive_osc(period, 3217.4, -1, 1'b0); join_none
    press_start(37.3);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("100 kHz, phase 2");
    fork drive_osc(period, 5099.95, -1, 1'b0); join_none
    press_start(99.9);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("100 kHz, phase 3");
    fork drive_osc(period, 1650.001, -1, 1'b0); join_none
    press_start(0.0);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    period = 12500.0;
    begin_case("80 kHz, phase 1");
    fork drive_osc(period, 2741.7, -1, 1'b0); join_none
    press_start(61.9);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("80 kHz, phase 2");
    fork drive_osc(period, 9050.02, -1, 1'b0); join_none
    press_start(12.0);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    period = 1.0e6 / 120.0;
    begin_case("120 kHz, phase 1");
    fork drive_osc(period, 4433.3, -1, 1'b0); join_none
    press_start(80.2);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("120 kHz, phase 2");
    fork drive_osc(period, 777.777, -1, 1'b0); join_none
    press_start(49.99);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    period = 1.0e6 / 60.0;
    begin_case("60 kHz");
    fork drive_osc(period, 6123.45, -1, 1'b0); join_none
    press_start(23.4);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    period = 1.0e6 / 160.0;
    begin_case("160 kHz");
    fork drive_osc(period, 2222.2, -1, 1'b0); join_none
    press_start(91.0);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    // Start handling
    period = 10000.0;
    begin_case("start while osc is high");
    fork drive_osc(period, 9300.5, -1, 1'b1); join_none
    repeat (20) @(posedge clk);
    check(dut.osc_level === 1'b1, "osc not seen high before start");
    press_start(44.4);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("start pulse of three clocks");
    fork drive_osc(period, 4000.3, -1, 1'b0); join_none
    press_start(70.0);
    #300 start = 1'b0;
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("first edge 250 us after start");
    fork drive_osc(period, 250000.7, -1, 1'b0); join_none
    press_start(5.5);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("first edge 450 us after start");
    fork drive_osc(period, 450000.7, -1, 1'b0); join_none
    press_start(5.5);
    finish_case(0.0, periods_in_clocks(period), 1.0);

    period = 1.0e6 / 120.0;
    begin_case("second start during a count");
    fork drive_osc(period, 2000.0, -1, 1'b0); join_none
    press_start(50.0);
    #30000 start = 1'b0;
    repeat (3) @(posedge clk);
    press_start(71.1);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);
    check(done_time - start_time >= 8.0 * period,
          "word finished too early to come from the second start");

    // Missing, stopped and decaying oscillation
    period = 10000.0;
    begin_case("osc never starts, low");
    press_start(33.0);
    finish_case(0.0, 0.0, 0.0);

    begin_case("osc never starts, high");
    osc = 1'b1;
    press_start(66.0);
    finish_case(0.0, 0.0, 0.0);

    begin_case("osc stops after 3 periods");
    fork drive_osc(period, 3000.1, 4, 1'b0); join_none
    press_start(18.0);
    finish_case(0.0, 0.0, 0.0);

    begin_case("osc stops after 7 periods");
    fork drive_osc(period, 3000.1, 8, 1'b0); join_none
    press_start(18.0);
    finish_case(0.0, 0.0, 0.0);

    // Glitches of 150 ns
    begin_case("high glitch in a low half period");
    fork
      drive_osc(period, 3141.6, -1, 1'b0);
      glitch(3141.6 + 2.75 * period - 75.0, 150.0);
    join_none
    press_start(20.0);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("low glitch in a high half period");
    fork
      drive_osc(period, 2718.3, -1, 1'b0);
      glitch(2718.3 + 4.25 * period - 75.0, 150.0);
    join_none
    press_start(75.0);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    begin_case("high glitch before the first edge");
    fork
      drive_osc(period, 20000.0, -1, 1'b0);
      glitch(10000.0, 150.0);
    join_none
    press_start(40.0);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    // Overflow, reachable only with the long timeout
    period = 900000.0;
    begin_case("overflow with 900 us period");
    fork drive_osc(period, 5000.0, -1, 1'b0); join_none
    press_start(10.0);
    finish_case(0.0, 65535.0, 0.0);

    // Reset in the middle of a count, with start held high through it
    period = 10000.0;
    begin_case("reset during a count");
    fork drive_osc(period, 1234.5, -1, 1'b0); join_none
    press_start(12.5);
    #40000 rst_n = 1'b0;
    #1 check_known("just after reset during a count");
    check_quiet("just after reset during a count");
    repeat (10) @(posedge clk);
    check_quiet("during reset in a count");
    #33.3 rst_n = 1'b1;
    repeat (2000) @(negedge clk);
    check(bits == 0 && wide_bits == 0, "word sent after reset without a new start");
    check_quiet("after reset with start held");
    check_known("after reset with start held");
    start = 1'b0;
    repeat (5) @(posedge clk);
    press_start(57.0);
    finish_case(periods_in_clocks(period), periods_in_clocks(period), 1.0);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
