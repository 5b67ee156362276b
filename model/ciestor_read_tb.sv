// Ciestor model read timing

`timescale 1ns/1ps

module ciestor_read_tb;

    `include `PARAMS_FILE

    localparam real PERIOD_NS = 20.0;
    localparam logic [3:0] ROW = 4'd15;
    localparam logic [15:0] WORD = 16'h5a3c;

    logic clk = 1'b0;
    logic we = 1'b0;
    logic re = 1'b0;
    logic [3:0] address = 4'd0;
    logic [15:0] din = 16'h0000;
    logic sleep = 1'b0;
    wire [15:0] dout;
    realtime rise_time;
    realtime fall_time;
    logic [15:0] captured;
    realtime fall_of_dout = -1.0;
    realtime wake_start;
`ifdef USE_POWER_PINS
    wire vdd = 1'b1;
    wire vss = 1'b0;
`endif

    ciestor #(
        .T_WORDLINE_NS(T_WORDLINE_NS),
        .T_BITLINE_NS(T_BITLINE_NS),
        .T_SENSE_NS(T_SENSE_NS),
        .T_SU_NS(T_SU_NS),
        .T_H_NS(T_H_NS),
        .T_OH_NS(T_OH_NS),
        .T_WAKE_NS(T_WAKE_NS),
        .I_CELL_NA(I_CELL_NA),
        .I_COLUMN_NA(I_COLUMN_NA),
        .I_ROW_NA(I_ROW_NA),
        .I_CLOCK_NA(I_CLOCK_NA),
        .I_COLUMN_SLEEP_NA(I_COLUMN_SLEEP_NA),
        .I_ROW_SLEEP_NA(I_ROW_SLEEP_NA),
        .I_CLOCK_SLEEP_NA(I_CLOCK_SLEEP_NA),
        .I_HEADER_NA(I_HEADER_NA)
    ) dut (
`ifdef USE_POWER_PINS
        .VDD(vdd),
        .VSS(vss),
`endif
        .CLK(clk),
        .WE(we),
        .RE(re),
        .A(address),
        .DIN(din),
        .DOUT(dout),
        .SLEEP(sleep)
    );

    task automatic fail(input string message);
        $display("ERROR: %s", message);
        $fatal(1, "read bench failed");
    endtask

    // Run one cycle with its inputs set in the middle of the low phase
    task automatic run_cycle(input logic write, input logic read, input logic [15:0] data);
        #(PERIOD_NS / 4);
        we = write;
        re = read;
        address = ROW;
        din = data;
        #(PERIOD_NS / 4);
        if (dout !== 16'hffff)
            fail($sformatf("DOUT is %h, not high, before the rising edge", dout));
        clk = 1'b1;
        rise_time = $realtime;
        #(PERIOD_NS / 2);
        captured = dout;
        clk = 1'b0;
        fall_time = $realtime;
    endtask

    // Time DOUT[15] from the rising edge
    initial begin
        fork
            begin
                @(negedge dout[15]);
                fall_of_dout = $realtime;
            end
        join_none

        run_cycle(1'b1, 1'b0, ~WORD);
        run_cycle(1'b1, 1'b0, WORD);
        if (fall_of_dout >= 0)
            fail("DOUT[15] fell in a write cycle");
        run_cycle(1'b0, 1'b1, WORD);

        if (fall_of_dout < rise_time || fall_of_dout > fall_time)
            fail("DOUT[15] did not fall in the read cycle's high phase");
        $display("read_ns = %.4f", fall_of_dout - rise_time);
        $display("standby_na = %.6g", dut.I_STANDBY_NA);
        $display("sleep_na = %.6g", dut.I_SLEEP_NA);

        if (captured !== WORD)
            fail($sformatf("read %h from row %0d, wrote %h", captured, ROW, WORD));
        #(PERIOD_NS / 2);
        if (dout !== 16'hffff)
            fail($sformatf("DOUT is %h, not high, in the low phase after the read", dout));

        // Time DOUT's return to high after a sleep
        sleep = 1'b1;
        #(PERIOD_NS / 2);
        if (dout !== 16'h0000)
            fail($sformatf("DOUT is %h, not low, in sleep", dout));
        sleep = 1'b0;
        wake_start = $realtime;
        wait (dout === 16'hffff);
        $display("wake_ns = %.4f", $realtime - wake_start);
        $finish;
    end

endmodule
