// Ciestor behavioural model

`timescale 1ns/1ps

module ciestor #(
    parameter real T_WORDLINE_NS = 0.0,
    parameter real T_BITLINE_NS = 0.0,
    parameter real T_SENSE_NS = 0.0,
    parameter real T_SU_NS = 0.0,
    parameter real T_H_NS = 0.0,
    parameter real T_OH_NS = 0.0,
    parameter real T_WAKE_NS = 0.0,
    parameter real I_CELL_NA = 0.0,
    parameter real I_COLUMN_NA = 0.0,
    parameter real I_ROW_NA = 0.0,
    parameter real I_CLOCK_NA = 0.0,
    parameter real I_COLUMN_SLEEP_NA = 0.0,
    parameter real I_ROW_SLEEP_NA = 0.0,
    parameter real I_CLOCK_SLEEP_NA = 0.0,
    parameter real I_HEADER_NA = 0.0
) (
`ifdef USE_POWER_PINS
    inout wire VDD,
    inout wire VSS,
`endif
    input wire CLK,
    input wire WE,
    input wire RE,
    input wire [3:0] A,
    input wire [15:0] DIN,
    output wire [15:0] DOUT,
    input wire SLEEP
);

    localparam real T_ACCESS_NS = T_WORDLINE_NS + T_BITLINE_NS + T_SENSE_NS;
    localparam real I_STANDBY_NA = 256 * I_CELL_NA + 16 * I_COLUMN_NA + 16 * I_ROW_NA + I_CLOCK_NA;
    localparam real I_SLEEP_NA = 256 * I_CELL_NA + 16 * I_COLUMN_SLEEP_NA + 16 * I_ROW_SLEEP_NA + I_CLOCK_SLEEP_NA
        + I_HEADER_NA;

    logic [15:0] memory [0:15];
    logic [15:0] out = '1;

    // Cycle state
    int cycle = 0;
    bit high = 0;
    bit bad = 0;
    bit reading = 0;
    bit write_possible = 0;
    bit released = 1;
    bit sampled = 0;
    logic [15:0] read_word;
    realtime rise_time = -1.0e9;
    realtime fall_time = -1.0e9;
    realtime last_high = -1.0;
    realtime early_change = -1.0;

    // Retention state
    // The macro starts awake, so SLEEP's first settling at 0 starts no wake.
    logic sleep_level = 1'b0;
    bit waking = 0;
    bit sleep_fault = 0;
    bit sleep_changed = 0;

    // Addresses the cycle can select, as a value and a mask of its known bits
    logic [3:0] span_value;
    logic [3:0] span_known;

    // Input history for the setup check
    logic [3:0] address_last = 'x;
    logic [3:0] address_before [$];
    realtime address_changes [$];
    realtime we_change = -1.0e9;
    realtime re_change = -1.0e9;
    realtime din_change = -1.0e9;

    // Output events carry a number, so that a newer release voids an older one still pending.
    int access_request = 0;
    int sample_request = 0;
    int release_request = 0;
    int release_token = 0;
    int wake_token = 0;
    int wake_request = 0;

    // Check the corner's parameters
    initial begin
        if (!(T_WORDLINE_NS > 0 && T_BITLINE_NS > 0 && T_SENSE_NS > 0))
            $fatal(1, "ciestor: a read path delay is not above 0; is the corner's parameter file included?");
        if (!(T_OH_NS > 0))
            $fatal(1, "ciestor: the output hold is not above 0");
        if (!(T_WAKE_NS > 0))
            $fatal(1, "ciestor: the wake time is not above 0");
        if (!(T_SU_NS + T_H_NS > -10.0))
            $fatal(1, "ciestor: the setup and hold leave no window in a 10 ns high phase");
        if (I_CELL_NA < 0 || I_COLUMN_NA < 0 || I_ROW_NA < 0 || I_CLOCK_NA < 0 || I_COLUMN_SLEEP_NA < 0
                || I_ROW_SLEEP_NA < 0 || I_CLOCK_SLEEP_NA < 0 || I_HEADER_NA < 0)
            $fatal(1, "ciestor: a current is below 0");
        for (int row = 0; row < 16; row++)
            memory[row] = 'x;
    end

    // Drive DOUT
`ifdef USE_POWER_PINS
    wire powered = VDD === 1'b1 && VSS === 1'b0;
`else
    wire powered = 1'b1;
`endif

    // The NOR2 holds DOUT at 0 in sleep, unless an access or a late entry leaves the stage undriven.
    // DOUT follows VDDP up after SLEEP falls, so it is unknown until t_wake has passed.
    // The level is taken from sleep_level, which changes together with waking, so that DOUT never
    // shows the awake value for a delta cycle as SLEEP falls.
    wire [15:0] asleep_out = out === '1 ? '0 : 'x;
    wire [15:0] awake_out = waking ? 'x : out;
    wire sleep_known = SLEEP === 1'b0 || SLEEP === 1'b1;
    assign DOUT = !powered || !sleep_known ? 'x : sleep_level === 1'b1 ? asleep_out
        : sleep_level === 1'b0 ? awake_out : 'x;

    // Times are compared to half the 1 ps resolution because every delay is rounded to it.
    function automatic bit in_window(input realtime elapsed, input real window);
        return elapsed < window - 0.0005;
    endfunction

    // Widen the address span by one value
    task automatic merge(input logic [3:0] address);
        for (int bit_index = 0; bit_index < 4; bit_index++)
            if (address[bit_index] !== 1'b0 && address[bit_index] !== 1'b1
                    || address[bit_index] !== span_value[bit_index])
                span_known[bit_index] = 1'b0;
    endtask

    // Spoil every word the span can select
    task automatic corrupt();
        for (int row = 0; row < 16; row++)
            if (((row[3:0] ^ span_value) & span_known) == 4'b0)
                memory[row] = 'x;
    endtask

    // Schedule the return of DOUT to high
    task automatic release_after(input real delay);
        release_token++;
        release_request <= #(delay) release_token;
    endtask

    // Start a cycle at the rising edge
    // A negative setup lets the inputs settle after the edge, so they are taken that much later.
    task automatic start_cycle();
        cycle++;
        high = 1;
        released = 0;
        sampled = 0;
        rise_time = $realtime;
        early_change = -1.0;

        // An access in sleep or before VDDP is back leaves the periphery unpowered
        sleep_fault = SLEEP !== 1'b0 || waking;
        sleep_changed = 0;
        if (sleep_fault) begin
            out = 'x;
            release_token++;
        end

        if (T_SU_NS >= 0)
            sample_inputs();
        else
            sample_request <= #(-T_SU_NS) cycle;
    endtask

    // Take the cycle's inputs at the start of the window
    task automatic sample_inputs();
        bit setup_violation;
        real remaining;

        sampled = 1;
        span_value = A;
        span_known = 4'b1111;
        merge(A);
        setup_violation = in_window($realtime - we_change, T_SU_NS) || in_window($realtime - re_change, T_SU_NS)
            || in_window($realtime - din_change, T_SU_NS);
        foreach (address_changes[index])
            if (in_window($realtime - address_changes[index], T_SU_NS)) begin
                merge(address_before[index]);
                setup_violation = 1;
            end

        write_possible = WE !== 1'b0 || in_window($realtime - we_change, T_SU_NS);
        bad = CLK !== 1'b1 || ^{A, WE, RE, DIN} === 1'bx || WE === 1'b1 && RE === 1'b1 || setup_violation
            || sleep_fault;
        reading = !bad && RE === 1'b1;

        // Store or spoil the word
        if (bad) begin
            if (write_possible || sleep_changed)
                corrupt();
        end else if (WE === 1'b1) begin
            memory[A] = DIN;
        end
        read_word = memory[A];

        remaining = T_ACCESS_NS - ($realtime - rise_time);
        access_request <= #(remaining > 0 ? remaining : 0.0) cycle;
    endtask

    // End the high phase at the falling edge
    // A change let through by a negative hold is judged again here, against the real edge.
    task automatic end_cycle();
        high = 0;
        fall_time = $realtime;
        last_high = fall_time - rise_time;
        release_after(T_OH_NS);
        if (early_change >= 0 && early_change < fall_time + T_H_NS - 0.0005)
            disturb();
    endtask

    // Disturb the cycle in its high phase or hold window
    task automatic disturb();
        if (WE !== 1'b0)
            write_possible = 1;
        merge(A);
        if (write_possible)
            corrupt();
        bad = 1;
        out = 'x;

        // A disturbance after the falling edge keeps DOUT unknown for the output hold time after it.
        if (high)
            release_token++;
        else
            release_after(T_OH_NS);
    endtask

    // A negative hold lets an input change this close to the falling edge, which is taken as one
    // high phase after the rising edge, as long as the last one was.
    function automatic bit hold_allows(input realtime now);
        return T_H_NS < 0 && last_high > 0 && now >= rise_time + last_high + T_H_NS - 0.0005;
    endfunction

    // Check an input change against the window
    task automatic input_changed();
        if (high && !sampled) begin
            // The cycle takes the new value when it samples
        end else if (high && hold_allows($realtime)) begin
            if (early_change < 0)
                early_change = $realtime;
        end else if (high || in_window($realtime - fall_time, T_H_NS))
            disturb();
    endtask

    // Follow the clock
    always @(CLK)
        if (CLK === 1'b0) begin
            if (high)
                end_cycle();
        end else if (!high) begin
            start_cycle();
        end else if (CLK !== 1'b1) begin
            disturb();
        end

    // Record the inputs' changes
    always @(A) begin
        while (address_changes.size() > 0 && !in_window($realtime - address_changes[0], T_SU_NS)) begin
            void'(address_changes.pop_front());
            void'(address_before.pop_front());
        end
        address_changes.push_back($realtime);
        address_before.push_back(address_last);
        address_last = A;
        input_changed();
    end

    always @(WE) begin
        we_change = $realtime;
        input_changed();
    end

    always @(RE) begin
        re_change = $realtime;
        input_changed();
    end

    always @(DIN) begin
        din_change = $realtime;
        input_changed();
    end

    // Follow SLEEP
    // A change in the high phase collapses or restores VDDP under the access, so the addressed word
    // is spoiled whatever the cycle. A cycle that has not sampled yet spoils it when it does.
    always @(SLEEP) begin
        if (high) begin
            sleep_fault = 1;
            sleep_changed = 1;
            if (sampled) begin
                write_possible = 1;
                disturb();
            end else begin
                out = 'x;
                release_token++;
            end
        end
        if (SLEEP === 1'b0 && sleep_level !== 1'b0) begin
            waking = 1;
            wake_token++;
            wake_request <= #(T_WAKE_NS) wake_token;
        end else if (SLEEP !== 1'b0) begin
            waking = 0;
            wake_token++;
        end
        sleep_level = SLEEP;
    end

    // End the wake once VDDP is back
    always @(wake_request)
        if (wake_request == wake_token)
            waking = 0;

    // Take the inputs late for a negative setup
    always @(sample_request)
        if (sample_request == cycle && high && !sampled)
            sample_inputs();

    // Drive the read word at the access time
    always @(access_request)
        if (access_request == cycle && !released)
            out = bad ? 'x : reading ? read_word : '1;

    // Return DOUT high
    always @(release_request)
        if (release_request == release_token) begin
            out = '1;
            released = 1;
        end

endmodule
