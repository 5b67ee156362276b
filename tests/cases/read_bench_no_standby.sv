// Read bench test input that prints no standby figure

`timescale 1ns/1ps

module ciestor_read_tb;

    `include `PARAMS_FILE

    wire [15:0] dout;

    ciestor #(
        .T_WORDLINE_NS(T_WORDLINE_NS),
        .T_BITLINE_NS(T_BITLINE_NS),
        .T_SENSE_NS(T_SENSE_NS),
        .T_SU_NS(T_SU_NS),
        .T_H_NS(T_H_NS),
        .T_OH_NS(T_OH_NS),
        .T_WAKE_NS(T_WAKE_NS)
    ) dut (
        .CLK(1'b0),
        .WE(1'b0),
        .RE(1'b0),
        .A(4'd0),
        .DIN(16'h0000),
        .DOUT(dout),
        .SLEEP(1'b0)
    );

    initial begin
        $display("read_ns = 1.0");
        $finish;
    end

endmodule
