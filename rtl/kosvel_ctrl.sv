// Tail-current search that raises the oscillator code until the amplitude flag trips.

`timescale 1ns/1ps

module kosvel_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       flag,
  output logic [2:0] tail,
  output logic       done,
  output logic       fail
);

  localparam int         WAIT_CLOCKS = 7;  // start-up wait after en
  localparam int         STEP_CLOCKS = 3;  // clocks between decisions
  localparam logic [2:0] TOP_CODE    = 3'd7;

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // INPUT SYNCHRONISERS
  // Both inputs are sampled on the falling edge. The flag of a new code then
  // has one and a half clocks to arrive before the sample that feeds the next
  // decision, and en and flag always come from the same sampling instant.
  logic [1:0] en_pipe;
  logic [1:0] flag_pipe;
  logic       en_sync;
  logic       flag_sync;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      en_pipe   <= '0;
      flag_pipe <= '0;
    end else begin
      en_pipe   <= {en_pipe[0], en};
      flag_pipe <= {flag_pipe[0], flag};
    end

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
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      tail <= '0;
      done <= 1'b0;
      fail <= 1'b0;
    end else if (decide) begin
      if (flag_sync)             done <= 1'b1;
      else if (tail == TOP_CODE) fail <= 1'b1;
      else                       tail <= tail + 3'd1;
    end

endmodule
