`timescale 1ns / 1ps

// Prints the model's IF gain, the transimpedance times the mixer's conductance.
module tb_ifamp;
  reg low = 0;
  wire comp;

  bilharm_model dut (.drv_clk(low), .lo_clk(low), .t(6'd0), .round(low), .range(low), .strobe(low), .comp);

  task automatic show(input int megahertz);
    real zr, zi, gain;
    dut.if_response(megahertz * 1e6, zr, zi);
    gain = $sqrt(zr * zr + zi * zi) * dut.p("mixer_us") * 1e-6;
    $display("if_gain %0d %.9g", megahertz, 20.0 * $log10(gain));
  endtask

  initial begin
    #1;
    if (!dut.loaded) $fatal(1, "tb_ifamp: no +model_params");
    show(5);
    show(15);
    show(25);
    $finish;
  end
endmodule
