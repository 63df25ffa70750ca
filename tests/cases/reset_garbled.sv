// Reset-test case: not valid SystemVerilog.

module kosvel_ctrl (
  input  logic clk,
  output logic [2:0] tail
  always_ff @(posedge clk) tail <=
endmodule
