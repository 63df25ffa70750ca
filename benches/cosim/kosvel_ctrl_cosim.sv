// Single-vector wrapper of kosvel_ctrl for ngspice d_cosim.

`timescale 1ns/1ps

module kosvel_ctrl_cosim (
  input  logic [7:0] din,   // {test_tail[2:0], test_en, flag, en, rst_n, clk}
  output logic [4:0] dout   // {fail, done, tail[2:0]}
);

  kosvel_ctrl ctrl (
    .clk      (din[0]),
    .rst_n    (din[1]),
    .en       (din[2]),
    .flag     (din[3]),
    .test_en  (din[4]),
    .test_tail(din[7:5]),
    .tail     (dout[2:0]),
    .done     (dout[3]),
    .fail     (dout[4])
  );

endmodule
