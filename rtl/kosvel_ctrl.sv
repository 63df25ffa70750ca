// Tail-current search that raises the oscillator code until the amplitude flag trips.

`timescale 1ns/1ps

module kosvel_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       flag,
  input  logic       test_en,    // production trim: tail follows test_tail
  input  logic [2:0] test_tail,
  output logic [2:0] tail,
  output logic       done,
  output logic       fail
);

  localparam int         WAIT_CLOCKS = 7;  // start-up wait after en
  localparam int         STEP_CLOCKS = 3;  // clocks between decisions
  localparam logic [2:0] TOP_CODE    = 3'd7;

  // RESET SYNCHRONISER
  // test_en holds the search cleared like rst_n, so that its release starts a
  // new search from code 0 after the wait.
  logic [1:0] reset_pipe;
  logic       clear_n;
  logic       reset_n;

  assign clear_n = rst_n && !test_en;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) reset_pipe <= '0;
    else          reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // INPUT SYNCHRONISERS
  // Both inputs are sampled on the falling edge. The flag of a new code then
  // has one and a half clocks to arrive before the sample that feeds the next
  // decision, and en and flag always come from the same sampling instant.
  // en low clears its synchroniser at once: the detector resets on any en-low
  // pulse, however short, so the wait must start again after every one.
  logic [1:0] en_pipe;
  logic [1:0] flag_pipe;
  logic       en_clear_n;
  logic       en_sync;
  logic       flag_sync;

  assign en_clear_n = reset_n && en;

  always_ff @(negedge clk or negedge en_clear_n)
    if (!en_clear_n) en_pipe <= '0;
    else             en_pipe <= {en_pipe[0], 1'b1};

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) flag_pipe <= '0;
    else          flag_pipe <= {flag_pipe[0], flag};

  assign en_sync   = en_pipe[1];
  assign flag_sync = flag_pipe[1];

  // DECISION TIMER
  logic [2:0] count;
  logic       searching;
  logic       decide;

  assign searching = en_sync && !done && !fail;
  assign decide    = searching && (count == 3'(WAIT_CLOCKS - 1));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)        count <= '0;
    else if (!searching) count <= '0;
    else if (decide)     count <= 3'(WAIT_CLOCKS - STEP_CLOCKS);
    else                 count <= count + 3'd1;

  // CODE AND STATUS
  logic [2:0] code;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      code <= '0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (decide) begin
      if (flag_sync)             done <= 1'b1;
      else if (code == TOP_CODE) fail <= 1'b1;
      else                       code <= code + 3'd1;
    end

  // The forced code reaches the macro without a clock, so the trim's first
  // step can hold it from the operating point on.
  assign tail = test_en ? test_tail : code;

endmodule
