// Reset test of kosvel_ctrl: every output is sampled after each clock edge once rst_n has been released.

`timescale 1ns/1ps

module tb_reset;

  localparam realtime PERIOD = 31.25ns;

  // rst_n starts low by its initialiser, so the controller sees no falling
  // edge of rst_n at power-up and must clear from the clock alone.
  logic       clk   = 1'b0;
  logic       rst_n = 1'b0;
  logic       en    = 1'b0;
  logic       flag  = 1'b0;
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
  int trip_code = 3;

  always @(tail, en, trip_code)
    flag <= #10ns en && (tail >= trip_code);

  // SAMPLING
  bit sampling = 1'b0;
  int samples  = 0;
  int samples_en_low = 0;
  int samples_test_en = 0;
  int unknown  = 0;

  always @(posedge rst_n) sampling = 1'b1;

  // Reduction XOR is x when any bit is x or z.
  always @(clk) begin
    #1ps;
    if (sampling) begin
      samples++;
      if (!en) samples_en_low++;
      if (test_en) samples_test_en++;
      if ((^{tail, done, fail}) === 1'bx) begin
        unknown++;
        $display("unknown output at %0t ps: tail %b done %b fail %b en %b rst_n %b test_en %b",
                 $realtime, tail, done, fail, en, rst_n, test_en);
      end
    end
  end

  // SEQUENCE
  initial begin
    // power-up reset, released away from a clock edge, en low
    #(3 * PERIOD + 7.3ns);
    rst_n = 1'b1;
    #(12 * PERIOD);

    // search to code 3, en dropped after done and raised again
    en = 1'b1;
    wait (done === 1'b1 || fail === 1'b1);
    #(4 * PERIOD + 3ns);
    en = 1'b0;
    #(10 * PERIOD);
    en = 1'b1;
    #(12 * PERIOD + 11ns);

    // rst_n after done, released with en high, then again mid-search
    rst_n = 1'b0;
    trip_code = 5;
    #(2 * PERIOD + 4ns);
    rst_n = 1'b1;
    #(14 * PERIOD);
    rst_n = 1'b0;
    #(PERIOD + 9ns);
    rst_n = 1'b1;
    wait (done === 1'b1 || fail === 1'b1);

    // en dropped, rst_n pulsed while en is low, flag stand-in never trips
    #(2 * PERIOD);
    en = 1'b0;
    trip_code = 8;
    #(3 * PERIOD + 5ns);
    rst_n = 1'b0;
    #(3 * PERIOD);
    rst_n = 1'b1;
    #(8 * PERIOD);
    en = 1'b1;
    wait (done === 1'b1 || fail === 1'b1);
    #(4 * PERIOD);
    en = 1'b0;
    #(6 * PERIOD);

    // code forced with en low, changed away from clock edges, released with en high
    trip_code = 2;
    #(2 * PERIOD + 8ns);
    test_tail = 3'd4;
    test_en = 1'b1;
    #(3 * PERIOD + 6ns);
    en = 1'b1;
    #(2 * PERIOD + 13ns);
    test_tail = 3'd1;
    #(5 * PERIOD + 3ns);
    test_tail = 3'd7;
    #(6 * PERIOD);
    test_en = 1'b0;
    wait (done === 1'b1 || fail === 1'b1);

    // test_en mid-search, en dropped while forced, released with en low
    #(2 * PERIOD + 5ns);
    trip_code = 5;
    test_en = 1'b1;
    #(PERIOD);
    test_en = 1'b0;
    #(14 * PERIOD + 10ns);
    test_tail = 3'd6;
    test_en = 1'b1;
    #(3 * PERIOD);
    en = 1'b0;
    #(4 * PERIOD + 17ns);
    test_en = 1'b0;
    #(6 * PERIOD);
    en = 1'b1;
    wait (done === 1'b1 || fail === 1'b1);
    #(4 * PERIOD);
    en = 1'b0;
    #(6 * PERIOD);

    $display("reset samples %0d en_low %0d test_en %0d unknown %0d", samples, samples_en_low, samples_test_en,
             unknown);
    $finish;
  end

  // A search that never ends would hang the wait statements.
  initial begin
    #20us;
    $display("reset test timed out");
    $fatal(1);
  end

endmodule
