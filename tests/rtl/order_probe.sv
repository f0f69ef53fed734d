// Four-bit counter that shows how d_cosim (ivlng) maps node lists onto vector ports.

`timescale 1ns / 1ps

module order_probe (
    input  logic [1:0] in,
    output logic [3:0] out
);

    always_ff @(posedge in[0] or negedge in[1]) begin
        if (!in[1]) out <= 4'd0;
        else        out <= out + 4'd1;
    end

endmodule
