// Reset-test case: tail[1] is never driven.

`timescale 1ns/1ps

module kosvel_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       flag,
  input  logic       test_en,
  input  logic [2:0] test_tail,
  output wire  [2:0] tail,
  output logic       done,
  output logic       fail
);

  assign tail = {1'b0, 1'bz, 1'b0};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      done <= 1'b0;
      fail <= 1'b0;
    end else if (en) done <= 1'b1;

endmodule
