// Reset-test case: the forced code is registered, so tail is unknown from the first test_en until a rising edge.

`timescale 1ns/1ps

module kosvel_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       flag,
  input  logic       test_en,
  input  logic [2:0] test_tail,
  output logic [2:0] tail,
  output logic       done,
  output logic       fail
);

  logic [2:0] forced;

  always_ff @(posedge clk)
    if (test_en) forced <= test_tail;

  assign tail = test_en ? forced : 3'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      done <= 1'b0;
      fail <= 1'b0;
    end else if (en) done <= 1'b1;

endmodule
