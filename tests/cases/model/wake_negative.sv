// test input written for tests/test_model_tb.py, not a result: model/tb_read.sv's model
// with a negative WAKE_CYCLES, which the model must refuse
`timescale 1ns/1ps
module wake_negative;
  defparam tb_read.dut.WAKE_CYCLES = -1;
endmodule
