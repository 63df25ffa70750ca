// Reset-test case: fail stays unknown until the first rising clock edge with en high.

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

  assign tail = 3'd0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)  done <= 1'b0;
    else if (en) done <= 1'b1;

  always_ff @(posedge clk)
    if (en) fail <= 1'b0;

endmodule
