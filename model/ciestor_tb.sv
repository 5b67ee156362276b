// Ciestor model testbench

`timescale 1ns/1ps

module ciestor_tb;

    `include `PARAMS_FILE

    localparam real PERIOD_NS = 20.0;
    localparam real HALF_NS = PERIOD_NS / 2;
    localparam real ACCESS_NS = T_WORDLINE_NS + T_BITLINE_NS + T_SENSE_NS;

    // Offset of a change from a window's edge, and the delay before DOUT is probed after a change
    localparam real MARGIN_NS = 0.010;
    localparam real PROBE_NS = 0.001;

    localparam int SIGNAL_A = 0;
    localparam int SIGNAL_WE = 1;
    localparam int SIGNAL_RE = 2;
    localparam int SIGNAL_DIN = 3;
    localparam logic [15:0] HIGH = 16'hffff;
    localparam logic [15:0] LOW = 16'h0000;
    localparam logic [15:0] UNKNOWN = 16'hxxxx;
    localparam int SHOWN_ERRORS = 20;

    logic clk = 1'b0;
    logic we = 1'b0;
    logic re = 1'b0;
    logic [3:0] address = 4'd0;
    logic [15:0] din = 16'h0000;
    logic sleep = 1'b0;
    wire [15:0] dout;

`ifdef USE_POWER_PINS
    logic vdd_level = 1'b1;
    logic vss_level = 1'b0;
    wire vdd = vdd_level;
    wire vss = vss_level;
`endif

    logic [15:0] reference [0:15];
    int seed = 1;
    int random_cycles = 10000;
    int cycles = 0;
    int march_cycles = 0;
    int reads = 0;
    int cases = 0;
    int errors = 0;
    int case_errors = 0;
    string phase = "start";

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

    // Report a mismatch
    task automatic error(input string message);
        errors++;
        if (errors <= SHOWN_ERRORS)
            $display("ERROR: %s at %0.3f ns: %s", phase, $realtime, message);
    endtask

    task automatic check(input string what, input logic [15:0] expected);
        if (dout !== expected)
            error($sformatf("DOUT is %b %s, expected %b", dout, what, expected));
    endtask

    // Random rows and words
    function automatic logic [3:0] random_row();
        return 4'($unsigned($random(seed)));
    endfunction

    function automatic logic [15:0] random_word();
        return 16'($unsigned($random(seed)));
    endfunction

    // Drive the inputs
    task automatic set_inputs(input logic write, input logic read, input logic [3:0] row, input logic [15:0] data);
        we = write;
        re = read;
        address = row;
        din = data;
    endtask

    task automatic change_input(input int signal, input logic [15:0] value);
        case (signal)
            SIGNAL_A: address = value[3:0];
            SIGNAL_WE: we = value[0];
            SIGNAL_RE: re = value[0];
            default: din = value;
        endcase
    endtask

    // Finish the high phase from a time after the rising edge, DOUT checked around the access time
    task automatic finish_high_phase(input real elapsed, input logic [15:0] early, input logic [15:0] expected);
        #(ACCESS_NS - elapsed - MARGIN_NS);
        check("before the access time", early);
        #(2 * MARGIN_NS);
        check("after the access time", expected);
        #(HALF_NS - ACCESS_NS - MARGIN_NS);
        check("at the falling edge", expected);
        clk = 1'b0;
    endtask

    // Run the high phase, DOUT checked before the access time and at the falling edge
    task automatic high_phase(input logic level, input logic [15:0] expected);
        check("before the rising edge", HIGH);
        clk = level;
        cycles++;
        finish_high_phase(0.0, HIGH, expected);
    endtask

    // Run the low phase up to its middle, DOUT checked on both sides of the output hold time
    task automatic low_phase(input logic [15:0] expected);
        #(T_OH_NS - MARGIN_NS);
        check("before the output hold time", expected);
        #(2 * MARGIN_NS);
        check("after the output hold time", HIGH);
        #(HALF_NS / 2 - T_OH_NS - MARGIN_NS);
        check("in the low phase", HIGH);
    endtask

    // Run one cycle from the middle of the low phase to the next
    task automatic run_cycle(input logic write, input logic read, input logic [3:0] row, input logic [15:0] data,
                             input logic [15:0] expected, input logic level = 1'b1);
        set_inputs(write, read, row, data);
        #(HALF_NS / 2);
        high_phase(level, expected);
        low_phase(expected);
    endtask

    // Write and read against the reference memory
    task automatic write_word(input logic [3:0] row, input logic [15:0] data);
        run_cycle(1'b1, 1'b0, row, data, HIGH);
        reference[row] = data;
    endtask

    task automatic read_word(input logic [3:0] row);
        run_cycle(1'b0, 1'b1, row, random_word(), reference[row]);
        reads++;
    endtask

    // Run the high phase with the inputs settling a delay after the rising edge
    // A change inside the window makes DOUT unknown at once, before the access time.
    task automatic late_high_phase(input logic write, input logic read, input logic [3:0] row,
                                   input logic [15:0] data, input real delay, input logic [15:0] early,
                                   input logic [15:0] expected);
        check("before the rising edge", HIGH);
        clk = 1'b1;
        cycles++;
        #(delay);
        set_inputs(write, read, row, data);
        finish_high_phase(delay, early, expected);
    endtask

    // Change one input just inside or just outside the setup time before the rising edge
    // A negative setup puts the change after the edge.
    task automatic setup_case(input logic write, input logic read, input logic [3:0] row, input logic [15:0] data,
                              input int signal, input logic [15:0] early, input bit violating,
                              input logic [15:0] expected);
        real lead;

        lead = violating ? T_SU_NS - MARGIN_NS : T_SU_NS + MARGIN_NS;
        set_inputs(write, read, row, data);
        change_input(signal, early);
        if (lead >= 0) begin
            #(HALF_NS / 2 - lead);
            set_inputs(write, read, row, data);
            #(lead);
            high_phase(1'b1, expected);
        end else begin
            #(HALF_NS / 2);
            late_high_phase(write, read, row, data, -lead, violating ? UNKNOWN : HIGH, expected);
        end
        low_phase(expected);
    endtask

    // Change one input just inside or just outside the hold time after the falling edge
    task automatic hold_case(input logic write, input logic read, input logic [3:0] row, input logic [15:0] data,
                             input int signal, input logic [15:0] late, input bit violating,
                             input logic [15:0] expected);
        real lag;
        logic [15:0] after_change;

        lag = violating ? T_H_NS - MARGIN_NS : T_H_NS + MARGIN_NS;
        after_change = violating ? UNKNOWN : lag + PROBE_NS < T_OH_NS ? expected : HIGH;
        set_inputs(write, read, row, data);
        #(HALF_NS / 2);
        if (lag >= 0) begin
            high_phase(1'b1, expected);
            #(lag);
            change_input(signal, late);
            #(PROBE_NS);
            check("after the late change", after_change);
            #(HALF_NS / 2 - lag - PROBE_NS);
        end else begin
            // Change the input before the falling edge for a negative hold
            check("before the rising edge", HIGH);
            clk = 1'b1;
            cycles++;
            #(ACCESS_NS - MARGIN_NS);
            check("before the access time", HIGH);
            #(2 * MARGIN_NS);
            check("after the access time", expected);
            #(HALF_NS - ACCESS_NS - MARGIN_NS + lag);
            change_input(signal, late);
            #(PROBE_NS);
            check("after the early change", after_change);
            #(-lag - PROBE_NS);
            clk = 1'b0;
            low_phase(after_change);
        end
        check("in the low phase", HIGH);
    endtask

    // Change one input in the middle of the high phase
    task automatic high_case(input logic write, input logic read, input logic [3:0] row, input logic [15:0] data,
                             input int signal, input logic [15:0] late);
        set_inputs(write, read, row, data);
        #(HALF_NS / 2);
        check("before the rising edge", HIGH);
        clk = 1'b1;
        cycles++;
        #(HALF_NS / 2);
        change_input(signal, late);
        #(PROBE_NS);
        check("after the change in the high phase", UNKNOWN);
        #(HALF_NS / 2 - PROBE_NS);
        check("at the falling edge", UNKNOWN);
        clk = 1'b0;
        low_phase(UNKNOWN);
    endtask

    // Spoil the reference words that an address with unknown bits can select
    task automatic spoil(input logic [3:0] first, input logic [3:0] second);
        logic [3:0] known;

        known = ~(first ^ second);
        for (int row = 0; row < 16; row++)
            if (((4'(row) ^ first) & known) === 4'b0000)
                reference[row] = UNKNOWN;
    endtask

    // Open and close a case, reading back every word and then rewriting them all
    task automatic begin_case(input string name);
        phase = name;
        case_errors = errors;
    endtask

    task automatic end_case();
        for (int row = 0; row < 16; row++)
            read_word(4'(row));
        cases++;
        $display("case %0s: %0s", phase, errors == case_errors ? "ok" : "failed");
        for (int row = 0; row < 16; row++)
            write_word(4'(row), random_word());
    endtask

    // Run one March C- pass over a data background
    function automatic logic [15:0] background(input logic [15:0] pattern, input bit alternate, input int row);
        return alternate && row % 2 == 1 ? ~pattern : pattern;
    endfunction

    task automatic march(input string name, input logic [15:0] pattern, input bit alternate);
        int start;

        phase = {"march ", name};
        start = cycles;
        for (int row = 0; row < 16; row++)
            write_word(4'(row), background(pattern, alternate, row));
        for (int row = 0; row < 16; row++) begin
            read_word(4'(row));
            write_word(4'(row), ~background(pattern, alternate, row));
        end
        for (int row = 0; row < 16; row++) begin
            read_word(4'(row));
            write_word(4'(row), background(pattern, alternate, row));
        end
        for (int row = 15; row >= 0; row--) begin
            read_word(4'(row));
            write_word(4'(row), ~background(pattern, alternate, row));
        end
        for (int row = 15; row >= 0; row--) begin
            read_word(4'(row));
            write_word(4'(row), background(pattern, alternate, row));
        end
        for (int row = 0; row < 16; row++)
            read_word(4'(row));
        march_cycles += cycles - start;
    endtask

    // Run seeded random writes, reads and idle cycles
    task automatic random_run();
        int choice;
        logic [3:0] row;

        phase = "random";
        for (int count = 0; count < random_cycles; count++) begin
            choice = $unsigned($random(seed)) % 10;
            row = random_row();
            if (choice < 4)
                write_word(row, random_word());
            else if (choice < 8)
                read_word(row);
            else
                run_cycle(1'b0, 1'b0, row, random_word(), HIGH);
        end
    endtask

    // Run the cases that must give an unknown DOUT
    task automatic unknown_cases();
        logic [3:0] row;
        logic [3:0] address_value;
        logic [15:0] data;

        begin_case("we_with_re");
        row = random_row();
        run_cycle(1'b1, 1'b1, row, random_word(), UNKNOWN);
        reference[row] = UNKNOWN;
        end_case();

        begin_case("unknown_address_read");
        row = random_row();
        run_cycle(1'b0, 1'b1, {row[3:2], 1'bx, row[0]}, random_word(), UNKNOWN);
        end_case();

        begin_case("unknown_address_write");
        row = random_row();
        address_value = {1'bx, row[2], 1'bx, row[0]};
        run_cycle(1'b1, 1'b0, address_value, random_word(), UNKNOWN);
        spoil(row, row ^ 4'b1010);
        end_case();

        begin_case("unknown_we");
        row = random_row();
        run_cycle(1'bx, 1'b0, row, random_word(), UNKNOWN);
        reference[row] = UNKNOWN;
        end_case();

        begin_case("unknown_re");
        row = random_row();
        run_cycle(1'b0, 1'bx, row, random_word(), UNKNOWN);
        end_case();

        begin_case("unknown_din");
        row = random_row();
        data = random_word();
        data[7] = 1'bx;
        run_cycle(1'b1, 1'b0, row, data, UNKNOWN);
        reference[row] = UNKNOWN;
        end_case();

        begin_case("unknown_clk_read");
        row = random_row();
        run_cycle(1'b0, 1'b1, row, random_word(), UNKNOWN, 1'bx);
        end_case();

        begin_case("unknown_clk_write");
        row = random_row();
        run_cycle(1'b1, 1'b0, row, random_word(), UNKNOWN, 1'bx);
        reference[row] = UNKNOWN;
        end_case();

        begin_case("high_address_read");
        row = random_row();
        high_case(1'b0, 1'b1, row, random_word(), SIGNAL_A, 16'(row ^ 4'b0001));
        end_case();

        begin_case("high_din_write");
        row = random_row();
        data = random_word();
        high_case(1'b1, 1'b0, row, data, SIGNAL_DIN, ~data);
        reference[row] = UNKNOWN;
        end_case();
    endtask

    // Run the setup and hold cases of every input, just inside and just outside the window
    task automatic window_cases(input bit violating);
        string side;
        logic [3:0] row;
        logic [15:0] data;

        side = violating ? "inside" : "outside";

        begin_case({"setup_address_read_", side});
        row = random_row();
        setup_case(1'b0, 1'b1, row, random_word(), SIGNAL_A, 16'(row ^ 4'b0100), violating,
                   violating ? UNKNOWN : reference[row]);
        end_case();

        begin_case({"setup_address_write_", side});
        row = random_row();
        data = random_word();
        setup_case(1'b1, 1'b0, row, data, SIGNAL_A, 16'(row ^ 4'b0101), violating, violating ? UNKNOWN : HIGH);
        if (violating)
            spoil(row, row ^ 4'b0101);
        else
            reference[row] = data;
        end_case();

        begin_case({"setup_we_write_", side});
        row = random_row();
        data = random_word();
        setup_case(1'b1, 1'b0, row, data, SIGNAL_WE, 16'h0000, violating, violating ? UNKNOWN : HIGH);
        reference[row] = violating ? UNKNOWN : data;
        end_case();

        begin_case({"setup_we_read_", side});
        row = random_row();
        setup_case(1'b0, 1'b1, row, random_word(), SIGNAL_WE, 16'h0001, violating,
                   violating ? UNKNOWN : reference[row]);
        if (violating)
            reference[row] = UNKNOWN;
        end_case();

        begin_case({"setup_re_", side});
        row = random_row();
        setup_case(1'b0, 1'b1, row, random_word(), SIGNAL_RE, 16'h0000, violating,
                   violating ? UNKNOWN : reference[row]);
        end_case();

        begin_case({"setup_din_write_", side});
        row = random_row();
        data = random_word();
        setup_case(1'b1, 1'b0, row, data, SIGNAL_DIN, ~data, violating, violating ? UNKNOWN : HIGH);
        reference[row] = violating ? UNKNOWN : data;
        end_case();

        begin_case({"setup_din_read_", side});
        row = random_row();
        data = random_word();
        setup_case(1'b0, 1'b1, row, data, SIGNAL_DIN, ~data, violating, violating ? UNKNOWN : reference[row]);
        end_case();

        begin_case({"hold_address_read_", side});
        row = random_row();
        hold_case(1'b0, 1'b1, row, random_word(), SIGNAL_A, 16'(row ^ 4'b0010), violating, reference[row]);
        end_case();

        begin_case({"hold_address_write_", side});
        row = random_row();
        data = random_word();
        hold_case(1'b1, 1'b0, row, data, SIGNAL_A, 16'(row ^ 4'b1010), violating, HIGH);
        reference[row] = data;
        if (violating)
            spoil(row, row ^ 4'b1010);
        end_case();

        begin_case({"hold_we_write_", side});
        row = random_row();
        data = random_word();
        hold_case(1'b1, 1'b0, row, data, SIGNAL_WE, 16'h0000, violating, HIGH);
        reference[row] = violating ? UNKNOWN : data;
        end_case();

        begin_case({"hold_we_read_", side});
        row = random_row();
        hold_case(1'b0, 1'b1, row, random_word(), SIGNAL_WE, 16'h0001, violating, reference[row]);
        if (violating)
            reference[row] = UNKNOWN;
        end_case();

        begin_case({"hold_re_", side});
        row = random_row();
        hold_case(1'b0, 1'b1, row, random_word(), SIGNAL_RE, 16'h0000, violating, reference[row]);
        end_case();

        begin_case({"hold_din_write_", side});
        row = random_row();
        data = random_word();
        hold_case(1'b1, 1'b0, row, data, SIGNAL_DIN, ~data, violating, HIGH);
        reference[row] = violating ? UNKNOWN : data;
        end_case();

        begin_case({"hold_din_read_", side});
        row = random_row();
        data = random_word();
        hold_case(1'b0, 1'b1, row, data, SIGNAL_DIN, ~data, violating, reference[row]);
        end_case();
    endtask

    // Enter sleep in the middle of the low phase, well after the output hold time
    task automatic enter_sleep();
        check("before SLEEP rises", HIGH);
        sleep = 1'b1;
        #(PROBE_NS);
        check("after SLEEP rises", LOW);
    endtask

    // Leave sleep, DOUT unknown until VDDP is back
    task automatic leave_sleep();
        sleep = 1'b0;
        #(PROBE_NS);
        check("after SLEEP falls", UNKNOWN);
        #(T_WAKE_NS - PROBE_NS - MARGIN_NS);
        check("just before the wake time", UNKNOWN);
        #(2 * MARGIN_NS);
        check("just after the wake time", HIGH);
    endtask

    // Stay asleep with CLK low and the other inputs changing at random
    task automatic doze(input int periods);
        for (int count = 0; count < periods; count++) begin
            set_inputs(1'($unsigned($random(seed))), 1'($unsigned($random(seed))), random_row(), random_word());
            #(HALF_NS);
            check("in sleep", LOW);
        end
    endtask

    // Clock a cycle while asleep, DOUT unknown from the rising edge to the output hold time
    task automatic sleep_access(input logic write, input logic read, input logic [3:0] row, input logic [15:0] data);
        enter_sleep();
        set_inputs(write, read, row, data);
        #(HALF_NS / 2 - PROBE_NS);
        check("before the rising edge in sleep", LOW);
        clk = 1'b1;
        cycles++;
        #(PROBE_NS);
        check("after the rising edge in sleep", UNKNOWN);
        #(HALF_NS - PROBE_NS);
        check("at the falling edge in sleep", UNKNOWN);
        clk = 1'b0;
        finish_in_sleep();
    endtask

    // Hold DOUT unknown for the output hold after a falling edge in sleep, then low, and wake
    task automatic finish_in_sleep();
        #(T_OH_NS - MARGIN_NS);
        check("before the output hold time in sleep", UNKNOWN);
        #(2 * MARGIN_NS);
        check("after the output hold time in sleep", LOW);
        #(HALF_NS / 2 - T_OH_NS - MARGIN_NS);
        leave_sleep();
    endtask

    // Clock a cycle just inside or just outside the wake time after SLEEP falls
    task automatic wake_access(input logic write, input logic read, input logic [3:0] row, input logic [15:0] data,
                               input bit early, input logic [15:0] expected);
        real lead;

        lead = early ? T_WAKE_NS - MARGIN_NS : T_WAKE_NS + MARGIN_NS;
        enter_sleep();
        set_inputs(write, read, row, data);
        #(HALF_NS / 2);
        sleep = 1'b0;
        #(lead - PROBE_NS);
        check("before the rising edge after the wake", early ? UNKNOWN : HIGH);
        #(PROBE_NS);
        clk = 1'b1;
        cycles++;
        finish_high_phase(0.0, early ? UNKNOWN : HIGH, expected);
        low_phase(expected);
    endtask

    // Raise SLEEP in the high phase of a cycle that started awake
    // With a negative setup SLEEP rises before the inputs are sampled, which the model handles apart.
    task automatic sleep_rise_in_high_phase(input logic write, input logic read, input logic [3:0] row,
                                            input logic [15:0] data);
        real delay;

        delay = T_SU_NS < 0 ? -T_SU_NS / 2 : HALF_NS / 2;
        set_inputs(write, read, row, data);
        #(HALF_NS / 2);
        check("before the rising edge", HIGH);
        clk = 1'b1;
        cycles++;
        #(delay);
        sleep = 1'b1;
        #(PROBE_NS);
        check("after SLEEP rises in the high phase", UNKNOWN);
        #(HALF_NS - delay - PROBE_NS);
        check("at the falling edge", UNKNOWN);
        clk = 1'b0;
        finish_in_sleep();
    endtask

    // Drop SLEEP in the high phase of a cycle that started asleep
    task automatic sleep_fall_in_high_phase(input logic write, input logic read, input logic [3:0] row,
                                            input logic [15:0] data);
        real settle;

        settle = T_WAKE_NS - HALF_NS / 2 > T_OH_NS ? T_WAKE_NS - HALF_NS / 2 : T_OH_NS;
        enter_sleep();
        set_inputs(write, read, row, data);
        #(HALF_NS / 2);
        clk = 1'b1;
        cycles++;
        #(HALF_NS / 2);
        sleep = 1'b0;
        #(PROBE_NS);
        check("after SLEEP falls in the high phase", UNKNOWN);
        #(HALF_NS / 2 - PROBE_NS);
        check("at the falling edge", UNKNOWN);
        clk = 1'b0;

        // DOUT is unknown until both the output hold and the wake have passed
        #(settle - MARGIN_NS);
        check("before the output hold and the wake time", UNKNOWN);
        #(2 * MARGIN_NS);
        check("after the output hold and the wake time", HIGH);
        if (settle + MARGIN_NS < HALF_NS / 2)
            #(HALF_NS / 2 - settle - MARGIN_NS);
    endtask

    // Run the retention cases
    task automatic sleep_cases();
        string side;
        logic [3:0] row;
        logic [15:0] data;

        begin_case("sleep_data_kept");
        enter_sleep();
        doze(6);
        leave_sleep();
        end_case();

        begin_case("sleep_dout_low");
        read_word(random_row());
        enter_sleep();
        doze(3);
        leave_sleep();
        end_case();

        begin_case("sleep_entry_inside_output_hold");
        row = random_row();

        // Clear bit 8, so that the read leaves a 0 on DOUT for SLEEP to cut short
        write_word(row, random_word() & 16'hfeff);
        set_inputs(1'b0, 1'b1, row, random_word());
        #(HALF_NS / 2);
        high_phase(1'b1, reference[row]);
        #(T_OH_NS - MARGIN_NS);
        sleep = 1'b1;
        #(PROBE_NS);
        check("after SLEEP rises inside the output hold time", UNKNOWN);
        #(2 * MARGIN_NS - PROBE_NS);
        check("after the output hold time in sleep", LOW);
        #(HALF_NS / 2 - T_OH_NS - MARGIN_NS);
        doze(1);
        leave_sleep();
        end_case();

        begin_case("sleep_unknown");
        sleep = 1'bx;
        #(PROBE_NS);
        check("with SLEEP unknown", UNKNOWN);
        #(HALF_NS);
        check("with SLEEP unknown", UNKNOWN);
        leave_sleep();
        end_case();

        begin_case("sleep_read");
        sleep_access(1'b0, 1'b1, random_row(), random_word());
        end_case();

        begin_case("sleep_write");
        row = random_row();
        sleep_access(1'b1, 1'b0, row, random_word());
        reference[row] = UNKNOWN;
        end_case();

        for (int early = 1; early >= 0; early--) begin
            side = early ? "inside" : "outside";

            begin_case({"wake_read_", side});
            row = random_row();
            wake_access(1'b0, 1'b1, row, random_word(), early, early ? UNKNOWN : reference[row]);
            end_case();

            begin_case({"wake_write_", side});
            row = random_row();
            data = random_word();
            wake_access(1'b1, 1'b0, row, data, early, early ? UNKNOWN : HIGH);
            reference[row] = early ? UNKNOWN : data;
            end_case();
        end

        sleep_edge_case("sleep_rise_high_read", 1'b1, 1'b0, 1'b1);
        sleep_edge_case("sleep_rise_high_write", 1'b1, 1'b1, 1'b0);
        sleep_edge_case("sleep_fall_high_read", 1'b0, 1'b0, 1'b1);
        sleep_edge_case("sleep_fall_high_idle", 1'b0, 1'b0, 1'b0);
    endtask

    // Move SLEEP while CLK is high; only the addressed word turns unknown
    task automatic sleep_edge_case(input string name, input bit rising, input logic write, input logic read);
        logic [3:0] row;
        begin_case(name);
        row = random_row();
        if (rising)
            sleep_rise_in_high_phase(write, read, row, random_word());
        else
            sleep_fall_in_high_phase(write, read, row, random_word());
        reference[row] = UNKNOWN;
        end_case();
    endtask

`ifdef USE_POWER_PINS
    // Take each supply away in the low phase
    task automatic power_case();
        begin_case("power");
        #(PROBE_NS);
        vdd_level = 1'b0;
        #(PROBE_NS);
        check("with VDD at 0", UNKNOWN);
        vdd_level = 1'bz;
        #(PROBE_NS);
        check("with VDD floating", UNKNOWN);
        vdd_level = 1'b1;
        vss_level = 1'b1;
        #(PROBE_NS);
        check("with VSS at 1", UNKNOWN);
        vss_level = 1'b0;
        #(PROBE_NS);
        check("with both supplies back", HIGH);
        run_cycle(1'b0, 1'b0, 4'd0, 16'h0000, HIGH);
        end_case();
    endtask
`endif

    // Check that the cycle leaves room for the corner's times
    initial begin
        if (!(ACCESS_NS + MARGIN_NS < HALF_NS && T_SU_NS + MARGIN_NS < HALF_NS / 2
                && T_H_NS + T_OH_NS + 2 * MARGIN_NS < HALF_NS / 2 && T_OH_NS + MARGIN_NS < HALF_NS / 2
                && -T_SU_NS + 2 * MARGIN_NS < ACCESS_NS
                && -T_H_NS + MARGIN_NS + PROBE_NS < HALF_NS - ACCESS_NS - MARGIN_NS
                && T_WAKE_NS > MARGIN_NS + PROBE_NS)) begin
            $display("ERROR: the parameters do not fit a %0.1f ns cycle", PERIOD_NS);
            $fatal(1, "model testbench stopped");
        end
    end

    // Run the bench
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", random_cycles));
        $display("seed %0d, %0d random cycles", seed, random_cycles);
        #(HALF_NS / 2);

        phase = "fill";
        for (int row = 0; row < 16; row++)
            write_word(4'(row), random_word());

        random_run();
        $display("random cycles done at %0d errors", errors);

        march("solid", 16'h0000, 1'b0);
        march("stripes 5555", 16'h5555, 1'b0);
        march("stripes 3333", 16'h3333, 1'b0);
        march("stripes 0f0f", 16'h0f0f, 1'b0);
        march("stripes 00ff", 16'h00ff, 1'b0);
        march("checkerboard", 16'h5555, 1'b1);
        march("row stripes", 16'h0000, 1'b1);
        $display("march done at %0d errors", errors);

        unknown_cases();
        window_cases(1'b1);
        window_cases(1'b0);
        sleep_cases();
`ifdef USE_POWER_PINS
        power_case();
`endif

        $display("summary: cycles = %0d, random = %0d, march = %0d, reads = %0d, cases = %0d, errors = %0d",
                 cycles, random_cycles, march_cycles, reads, cases, errors);
        if (errors > 0) begin
            $display("ERROR: %0d mismatches", errors);
            $fatal(1, "model testbench failed");
        end
        $finish;
    end

endmodule
