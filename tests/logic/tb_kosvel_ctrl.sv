`timescale 1ns/1ps

module tb_kosvel_ctrl;

  localparam realtime PERIOD     = 31.25ns;
  localparam int      NEVER      = 8;    // no code trips the flag
  localparam int      MAX_CLOCKS = 31;   // search must end within this many clocks of en
  localparam int      TIMEOUT    = 60;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       en    = 1'b0;
  logic       flag;
  logic       test_en   = 1'b0;
  logic [2:0] test_tail = 3'd0;
  logic [2:0] tail;
  logic       done;
  logic       fail;

  kosvel_ctrl dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .en       (en),
    .flag     (flag),
    .test_en  (test_en),
    .test_tail(test_tail),
    .tail     (tail),
    .done     (done),
    .fail     (fail)
  );

  always #(PERIOD / 2) clk = ~clk;

  // OSCILLATOR STAND-IN
  int      trip_code  = NEVER;   // lowest code above the amplitude threshold
  realtime flag_delay = 10ns;    // tank, detector and comparator settling
  bit      early_flag = 1'b0;    // flag high while en is low and for 100 ns after
  logic    above      = 1'b0;
  logic    start_window = 1'b0;

  // Transport delay, so that every code change reaches the flag.
  always @(tail, en, trip_code)
    above <= #(flag_delay) en && (tail >= trip_code);

  always @(posedge en) begin
    start_window <= 1'b1;
    start_window <= #100ns 1'b0;
  end

  // The detector's hold nodes are pulled up while en is low, so the flag
  // falls with en and comes back only after RECOVERY. The inertial rise
  // delay keeps it low through any en pulse shorter than that.
  localparam realtime RECOVERY = 33ns;
  wire detector_ready;

  assign #(RECOVERY, 0) detector_ready = en;

  assign flag = (above && detector_ready) || (early_flag && (!en || start_window));

  // CLOCK COUNT
  int      edges = 0;
  realtime last_rise;
  realtime last_test_change = -1ns;

  always @(posedge clk) begin
    edges++;
    last_rise = $realtime;
  end

  always @(test_en) last_test_change = $realtime;

  // OUTPUT MONITORS
  bit armed           = 1'b0;   // set once rst_n has been asserted
  int unknown_count   = 0;
  int off_edge_count  = 0;
  int async_errors    = 0;
  int output_changes  = 0;

  // Reduction XOR is x when any bit is x or z. It stands in for $isunknown,
  // which reports a fully known concatenation as unknown in this Icarus.
  function automatic bit outputs_unknown();
    return (^{tail, done, fail}) === 1'bx;
  endfunction

  always @(posedge clk or negedge clk)
    if (armed && outputs_unknown()) begin
      unknown_count++;
      $display("  X or Z on outputs at %0t: tail=%b done=%b fail=%b", $realtime, tail, done, fail);
    end

  // Outputs may move only at a rising edge, while rst_n is low, or while
  // test_en is high and at the instant it falls.
  always @(tail, done, fail)
    if (armed) begin
      output_changes++;
      if (outputs_unknown()) begin
        unknown_count++;
        $display("  X or Z on outputs at %0t: tail=%b done=%b fail=%b", $realtime, tail, done, fail);
      end
      if (rst_n && !test_en && $realtime != last_rise && $realtime != last_test_change) begin
        off_edge_count++;
        $display("  outputs changed away from a rising edge at %0t", $realtime);
      end
    end

  // BOOKKEEPING
  int    passed = 0;
  int    failed = 0;
  bit    case_ok;
  string case_name;

  task automatic start_case(input string name);
    case_name = name;
    case_ok   = 1'b1;
  endtask

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      case_ok = 1'b0;
      $display("  %s: %s", case_name, message);
    end
  endtask

  task automatic end_case(input string summary);
    if (case_ok) passed++;
    else         failed++;
    $display("%s %s: %s", case_ok ? "PASS" : "FAIL", case_name, summary);
  endtask

  // HELPERS
  // Settled values one nanosecond after a rising edge.
  task automatic tick();
    @(posedge clk);
    #1ns;
  endtask

  // Clocks from en to the deciding edge. Inputs are sampled on the falling
  // edge, so en rising in the second half of a clock costs one more edge.
  function automatic int search_clocks(input realtime phase, input int decisions);
    return (phase < PERIOD / 2 ? 8 : 9) + 3 * (decisions - 1);
  endfunction

  task automatic configure(input int code, input realtime delay, input bit early);
    trip_code  = code;
    flag_delay = delay;
    early_flag = early;
  endtask

  // rst_n is asserted away from any edge and the outputs must clear at once.
  task automatic pulse_reset();
    @(posedge clk);
    #7ns;
    rst_n = 1'b0;
    #1ns;
    if (tail !== 3'd0 || done !== 1'b0 || fail !== 1'b0) begin
      async_errors++;
      $display("  outputs not cleared 1 ns after rst_n fell at %0t", $realtime);
    end
    armed = 1'b1;
    repeat (3) @(posedge clk);
    #11ns;
    rst_n = 1'b1;
  endtask

  task automatic raise_en(input realtime phase, output int start);
    @(posedge clk);
    #(phase);
    start = edges;
    en = 1'b1;
  endtask

  task automatic drop_en(input realtime phase);
    @(posedge clk);
    #(phase);
    en = 1'b0;
  endtask

  // Rising edges after start until done or fail is set.
  task automatic wait_end(input int start, output int clocks);
    clocks = -1;
    while (edges - start < TIMEOUT && !(done === 1'b1 || fail === 1'b1))
      tick();
    if (done === 1'b1 || fail === 1'b1)
      clocks = edges - start;
  endtask

  // As wait_end, with the code moving by at most one step at each edge.
  task automatic follow_search(input int start, output int clocks);
    logic [2:0] held;
    held = tail;
    clocks = -1;
    while (edges - start < TIMEOUT && done !== 1'b1 && fail !== 1'b1) begin
      tick();
      check(tail === held || tail === held + 3'd1, $sformatf("code jumped from %0d to %0d", held, tail));
      held = tail;
    end
    if (done === 1'b1 || fail === 1'b1)
      clocks = edges - start;
  endtask

  task automatic wait_code(input int start, input int code, output int clocks);
    clocks = -1;
    while (edges - start < TIMEOUT && tail !== 3'(code))
      tick();
    if (tail === 3'(code))
      clocks = edges - start;
  endtask

  task automatic check_result(input int code, input bit want_done, input bit want_fail);
    check(tail === 3'(code), $sformatf("tail %0d, expected %0d", tail, code));
    check(done === want_done, $sformatf("done %b, expected %b", done, want_done));
    check(fail === want_fail, $sformatf("fail %b, expected %b", fail, want_fail));
  endtask

  task automatic check_clocks(input int clocks, input int expected);
    check(clocks == expected, $sformatf("ended %0d clocks after en, expected %0d", clocks, expected));
    check(clocks > 0 && clocks <= MAX_CLOCKS, $sformatf("ended %0d clocks after en, limit %0d", clocks, MAX_CLOCKS));
  endtask

  // One search from reset: the stand-in trips at code and the search must
  // stop on it (or fail at the top code when nothing trips).
  task automatic plain_search(input string name, input int code, input realtime delay,
                              input bit early, input realtime phase);
    int start;
    int clocks;
    int final_code;

    final_code = code == NEVER ? 7 : code;
    start_case(name);
    en = 1'b0;
    configure(code, delay, early);
    pulse_reset();
    repeat (4) tick();
    raise_en(phase, start);
    wait_end(start, clocks);
    check_result(final_code, code != NEVER, code == NEVER);
    check_clocks(clocks, search_clocks(phase, final_code + 1));
    end_case($sformatf("tail=%0d done=%b fail=%b after %0d clocks", tail, done, fail, clocks));
  endtask

  // A search to code, with one en-low pulse of width that starts phase after
  // the rising edge offset clocks past the step to code. The controller must
  // hold its code through the pulse and restart the wait from it.
  task automatic en_pulse_search(input string name, input int code, input int offset,
                                 input realtime phase, input realtime width);
    int      start;
    int      clocks;
    int      changes;
    realtime back_phase;

    start_case(name);
    en = 1'b0;
    configure(code, 10ns, 1'b0);
    pulse_reset();
    repeat (4) tick();
    raise_en(3ns, start);
    wait_code(start, code, clocks);
    check(clocks == search_clocks(3ns, code), $sformatf("code %0d reached %0d clocks after en", code, clocks));
    #(offset * PERIOD + phase - 1ns);
    changes = output_changes;
    en = 1'b0;
    #(width);
    en = 1'b1;
    back_phase = $realtime - last_rise;
    start = edges;
    wait_end(start, clocks);
    check_result(code, 1'b1, 1'b0);
    check(output_changes - changes == 1, $sformatf("%0d output changes from the pulse to the end, expected 1",
                                                   output_changes - changes));
    check(clocks == search_clocks(back_phase, 1), $sformatf("decision %0d clocks after en returned, expected %0d",
                                                          clocks, search_clocks(back_phase, 1)));
    end_case($sformatf("%0.1f ns pulse at code %0d, tail=%0d done=%b %0d clocks after en returned",
                       width / 1ns, code, tail, done, clocks));
  endtask

  // SCENARIOS
  initial begin
    int         start;
    int         clocks;
    int         changes;
    logic [2:0] held_tail;

    // First flagged code
    plain_search("first flag at code 0", 0, 10ns, 1'b0, 3ns);
    plain_search("first flag at code 3", 3, 10ns, 1'b0, 20ns);
    plain_search("first flag at code 7", 7, 10ns, 1'b0, 9ns);
    plain_search("flag never set",       NEVER, 10ns, 1'b0, 26ns);

    // Flag delay after a code change
    plain_search("flag delay 0",          4, 0ns,        1'b0, 5ns);
    plain_search("flag delay half clock", 4, PERIOD / 2, 1'b0, 5ns);
    plain_search("flag delay one clock",  4, PERIOD,     1'b0, 5ns);
    plain_search("flag delay one clock, late en", 4, PERIOD, 1'b0, 24ns);
    plain_search("flag delay 1.4 clocks", 4, 1.4 * PERIOD, 1'b0, 5ns);

    // Flag high before en, low once the stand-in starts
    plain_search("early flag, trip at code 2", 2, 10ns, 1'b1, 4ns);
    plain_search("early flag, trip at code 0", 0, 10ns, 1'b1, 19ns);

    // en toggled after done
    start_case("en toggled after done");
    en = 1'b0;
    configure(5, 10ns, 1'b0);
    pulse_reset();
    repeat (4) tick();
    raise_en(2ns, start);
    wait_end(start, clocks);
    check_result(5, 1'b1, 1'b0);
    check_clocks(clocks, search_clocks(2ns, 6));
    repeat (2) tick();
    changes = output_changes;
    drop_en(13ns);
    repeat (12) tick();
    check_result(5, 1'b1, 1'b0);
    raise_en(21ns, start);
    repeat (40) tick();
    check_result(5, 1'b1, 1'b0);
    check(output_changes == changes, $sformatf("%0d output changes while en toggled", output_changes - changes));
    end_case($sformatf("done after %0d clocks, tail=%0d done=%b fail=%b held through en low and 40 clocks of en high",
                       clocks, tail, done, fail));

    start_case("en toggled after fail");
    en = 1'b0;
    configure(NEVER, 10ns, 1'b0);
    pulse_reset();
    repeat (4) tick();
    raise_en(6ns, start);
    wait_end(start, clocks);
    check_result(7, 1'b0, 1'b1);
    check_clocks(clocks, search_clocks(6ns, 8));
    repeat (2) tick();
    changes = output_changes;
    drop_en(13ns);
    repeat (12) tick();
    configure(0, 10ns, 1'b0);
    raise_en(21ns, start);
    repeat (40) tick();
    check_result(7, 1'b0, 1'b1);
    check(output_changes == changes, $sformatf("%0d output changes while en toggled", output_changes - changes));
    end_case($sformatf("fail after %0d clocks, tail=%0d done=%b fail=%b held, no new search",
                       clocks, tail, done, fail));

    // en dropped mid-search
    start_case("en dropped mid-search");
    en = 1'b0;
    configure(6, 10ns, 1'b0);
    pulse_reset();
    repeat (4) tick();
    raise_en(3ns, start);
    wait_code(start, 3, clocks);
    check(clocks == search_clocks(3ns, 3), $sformatf("code 3 reached %0d clocks after en", clocks));
    drop_en(8ns);
    held_tail = tail;
    changes = output_changes;
    repeat (20) tick();
    check(output_changes == changes, "outputs moved while en was low");
    check_result(3, 1'b0, 1'b0);
    raise_en(22ns, start);
    wait_code(start, 4, clocks);
    check(clocks == search_clocks(22ns, 1), $sformatf("first step %0d clocks after en rose again, expected %0d",
                                                    clocks, search_clocks(22ns, 1)));
    wait_end(start, clocks);
    check_result(6, 1'b1, 1'b0);
    check_clocks(clocks, search_clocks(22ns, 4));
    end_case($sformatf("paused at code %0d, resumed, tail=%0d done=%b after %0d clocks", held_tail, tail, done, clocks));

    // rst_n after done
    start_case("rst_n after done");
    en = 1'b0;
    configure(4, 10ns, 1'b0);
    pulse_reset();
    repeat (4) tick();
    raise_en(12ns, start);
    wait_end(start, clocks);
    check_result(4, 1'b1, 1'b0);
    repeat (3) tick();
    configure(2, 10ns, 1'b0);
    pulse_reset();
    start = edges;
    check_result(0, 1'b0, 1'b0);
    follow_search(start, clocks);
    check_result(2, 1'b1, 1'b0);
    // Reset release takes two edges, then en passes its synchroniser.
    check(clocks == 10 + 3 * 2, $sformatf("fresh search ended %0d clocks after rst_n rose, expected %0d",
                                          clocks, 10 + 3 * 2));
    end_case($sformatf("fresh search from code 0, tail=%0d done=%b after %0d clocks", tail, done, clocks));

    // rst_n in the middle of a search
    start_case("rst_n mid-search");
    en = 1'b0;
    configure(5, 10ns, 1'b0);
    pulse_reset();
    repeat (4) tick();
    raise_en(17ns, start);
    wait_code(start, 2, clocks);
    repeat (2) tick();
    pulse_reset();
    start = edges;
    check_result(0, 1'b0, 1'b0);
    wait_end(start, clocks);
    check_result(5, 1'b1, 1'b0);
    check(clocks == 10 + 3 * 5, $sformatf("search ended %0d clocks after rst_n rose, expected %0d",
                                          clocks, 10 + 3 * 5));
    end_case($sformatf("restarted from code 0, tail=%0d done=%b after %0d clocks", tail, done, clocks));

    // en-low pulses shorter than a clock, clear of every falling edge
    en_pulse_search("5 ns en-low pulse at the trip code", 2, 1, 2ns, 5ns);
    en_pulse_search("20 ns en-low pulse across a rising edge", 3, 0, 18ns, 20ns);

    // Forced code
    start_case("forced code");
    en = 1'b0;
    configure(4, 10ns, 1'b0);
    pulse_reset();
    repeat (4) tick();
    raise_en(5ns, start);
    wait_end(start, clocks);
    check_result(4, 1'b1, 1'b0);
    @(posedge clk);
    #9ns;
    test_tail = 3'd6;
    test_en   = 1'b1;
    #1ps;
    check_result(6, 1'b0, 1'b0);
    for (int index = 0; index < 8; index++) begin
      @(posedge clk);
      #(2ns + 3.5ns * index);
      test_tail = 3'((3 * index + 2) % 8);
      #1ps;
      check(tail === test_tail, $sformatf("tail %0d 1 ps after test_tail became %0d", tail, test_tail));
    end
    // A search running behind the forced code would set done on the flag,
    // or fail once the flag is gone.
    changes = output_changes;
    configure(0, 10ns, 1'b0);
    repeat (40) tick();
    check_result(7, 1'b0, 1'b0);
    configure(NEVER, 10ns, 1'b0);
    repeat (40) tick();
    check_result(7, 1'b0, 1'b0);
    check(output_changes == changes, $sformatf("%0d output changes while forced", output_changes - changes));
    test_en = 1'b0;
    end_case($sformatf("done cleared at once, tail followed 8 codes, tail=%0d done=%b fail=%b for 80 clocks",
                       tail, done, fail));

    start_case("forced code released into a search");
    en = 1'b0;
    configure(3, 10ns, 1'b0);
    pulse_reset();
    test_tail = 3'd6;
    test_en   = 1'b1;
    repeat (2) tick();
    raise_en(8ns, start);
    repeat (12) tick();
    check_result(6, 1'b0, 1'b0);
    @(posedge clk);
    #11ns;
    test_en = 1'b0;
    start = edges;
    #1ps;
    check_result(0, 1'b0, 1'b0);
    wait_code(start, 1, clocks);
    // Reset release takes two edges, then en passes its synchroniser.
    check(clocks == 10, $sformatf("first step %0d clocks after the release, expected 10", clocks));
    follow_search(start, clocks);
    check_result(3, 1'b1, 1'b0);
    check(clocks == 10 + 3 * 3, $sformatf("search ended %0d clocks after the release, expected %0d",
                                          clocks, 10 + 3 * 3));
    end_case($sformatf("from code 0, tail=%0d done=%b after %0d clocks", tail, done, clocks));

    start_case("forced code released with en low");
    en = 1'b0;
    configure(1, 10ns, 1'b0);
    pulse_reset();
    test_tail = 3'd5;
    test_en   = 1'b1;
    repeat (6) tick();
    check_result(5, 1'b0, 1'b0);
    @(posedge clk);
    #20ns;
    test_en = 1'b0;
    #1ps;
    changes = output_changes;
    repeat (20) tick();
    check_result(0, 1'b0, 1'b0);
    check(output_changes == changes, "outputs moved with en low after the release");
    raise_en(13ns, start);
    wait_end(start, clocks);
    check_result(1, 1'b1, 1'b0);
    check_clocks(clocks, search_clocks(13ns, 2));
    end_case($sformatf("no search until en, then tail=%0d done=%b after %0d clocks", tail, done, clocks));

    // Reset and output integrity over the whole run
    start_case("no X or Z after reset");
    check(unknown_count == 0, $sformatf("%0d X or Z samples", unknown_count));
    check(off_edge_count == 0, $sformatf("%0d output changes away from a rising edge", off_edge_count));
    check(async_errors == 0, $sformatf("%0d resets that did not clear the outputs at once", async_errors));
    check(armed, "rst_n never asserted");
    end_case($sformatf("%0d output changes checked, every clock edge sampled", output_changes));

    if (failed != 0)
      $fatal(1, "%0d of %0d cases failed", failed, passed + failed);
    $finish;
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
