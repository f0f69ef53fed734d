`timescale 1ns / 1ps

// Prints the model's decision-noise draws, one a line.
module tb_model_noise;
  logic drv_clk = 0, lo_clk = 0, strobe = 0, round = 0, range = 0;
  logic [5:0] t = 0;
  wire comp;

  bilharm_model dut (.drv_clk, .lo_clk, .t, .round, .range, .strobe, .comp);

  initial begin
    dut.random_state = 17;
    repeat (4000) $display("draw %.6f", dut.gaussian());
    $finish;
  end
endmodule
