// Self-checking testbench of the sequencer around the channel model

`timescale 1ns / 1ps

module logic_tb;

    localparam int MAX_LINES = 20;
    localparam real DT_FULL_SCALE = 0.126078;
    localparam real FULL_SCALE_V = 1.0;
    localparam real TOLERANCE_V = 0.05;

    logic clk = 1'b0;
    logic rst_n;
    logic speed = 1'b0;
    real dtk = 0.0;
    real out, vint, hold;
    logic valid;
    logic rst_sw, pre_sw, smp_sw, mode_sw, park_sw;

    haibdi_model dut (.*);

    assign {rst_sw, pre_sw, smp_sw, mode_sw, park_sw} = {dut.rst_sw, dut.pre_sw, dut.smp_sw, dut.mode_sw, dut.park_sw};

    always #50 clk = ~clk;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 40)
            $display("FAIL at %0d ns: %s", $time, what);
    endtask

    function automatic int window_of(input bit slow);
        return slow ? 640 : 100;
    endfunction

    function automatic int length_of(input bit slow);
        return slow ? 694 : 104;
    endfunction

    function automatic int precharge_of(input bit slow);
        return window_of(slow) * 6 / 10;
    endfunction

    // Reference model
    // cycle is the position in the line, and it moves on at every rising edge.
    int cycle;
    bit line_slow;
    bit speed_seen;
    int since_open;
    bit precharged;

    task automatic model_reset();
        cycle = 101;
        line_slow = 1'b0;
        speed_seen = 1'b0;
        since_open = -1;
        precharged = 1'b0;
    endtask

    initial model_reset();

    always @(negedge rst_n) model_reset();

    always @(posedge clk) if (rst_n) begin
        if (cycle == window_of(line_slow) + 1)
            speed_seen = speed;
        cycle++;
        if (cycle == length_of(line_slow)) begin
            cycle = 0;
            line_slow = speed_seen;
        end

        if (cycle == window_of(line_slow)) begin
            since_open = 0;
            precharged = 1'b0;
        end else if (since_open >= 0) begin
            since_open++;
        end
        if (cycle == precharge_of(line_slow))
            precharged = 1'b1;
    end

    // Cycle by cycle comparison
    // Outputs are compared in the middle of each cycle, where speed is also driven.
    bit [5:0] expected;

    always @(negedge clk) begin
        int window, precharge;
        bit mode, park;

        window = window_of(line_slow);
        precharge = precharge_of(line_slow);
        if (cycle < window + 2) begin
            mode = line_slow;
            park = !line_slow;
        end else if (cycle == window + 2 && speed_seen != line_slow) begin
            mode = 1'b0;
            park = 1'b0;
        end else begin
            mode = speed_seen;
            park = !speed_seen;
        end

        expected = {cycle >= window + 1, cycle >= precharge && cycle < precharge + 3, cycle >= precharge + 4 && cycle < window,
                    mode, park, since_open >= 5 && !precharged};

        // Icarus gets $isunknown wrong on a concatenation, so reduce it instead.
        if ((^{rst_sw, pre_sw, smp_sw, mode_sw, park_sw, valid}) === 1'bx)
            fail($sformatf("unknown output %b", {rst_sw, pre_sw, smp_sw, mode_sw, park_sw, valid}));
        else if ({rst_sw, pre_sw, smp_sw, mode_sw, park_sw, valid} !== expected)
            fail($sformatf("cycle %0d of a %0d line: rst pre smp mode park valid %b, expected %b",
                           cycle, length_of(line_slow), {rst_sw, pre_sw, smp_sw, mode_sw, park_sw, valid}, expected));
    end

    // Event checks
    // These look only at the outputs, so they catch a fault that the model shares.
    int edges = 0;
    int window_start = -1;
    int released_at = -1;
    int precharge_at = -1;
    int sample_close_at = -1;
    int line = 0;
    int position = 0;
    int lengths [1:MAX_LINES];
    int expected_length [1:MAX_LINES];
    int expected_window [1:MAX_LINES];
    bit previous_rst = 1'b1, previous_pre, previous_smp, previous_mode, previous_park = 1'b1, previous_valid;

    // held output of each line, with its detector step and window
    real line_dt [1:MAX_LINES];
    bit line_slow_seen [1:MAX_LINES];
    real held [1:MAX_LINES];
    int sampled_line = 0;

    always @(posedge clk) if (rst_n) edges++;

    always @(posedge rst_n) begin
        released_at = edges;
        window_start = -1;
    end

    // switches that share a node: one closes only after the other has been open a whole cycle
    task automatic check_idle(input string name_a, input bit a, input bit previous_a,
                              input string name_b, input bit b, input bit previous_b);
        if (a && !previous_a && (b || previous_b))
            fail($sformatf("%s closed without an idle cycle after %s", name_a, name_b));
        if (b && !previous_b && (a || previous_a))
            fail($sformatf("%s closed without an idle cycle after %s", name_b, name_a));
    endtask

    always @(negedge clk) begin
        if (mode_sw && park_sw)
            fail("mode and park switches closed together");

        if (rst_n) begin
            check_idle("sample", smp_sw, previous_smp, "reset", rst_sw, previous_rst);
            check_idle("sample", smp_sw, previous_smp, "pre-charge", pre_sw, previous_pre);
            check_idle("mode", mode_sw, previous_mode, "park", park_sw, previous_park);
        end

        if ((mode_sw != previous_mode || park_sw != previous_park) && rst_n && !(rst_sw && previous_rst))
            fail("mode or park switch moved outside the reset phase");

        if (rst_n && previous_rst && !rst_sw) begin
            if (window_start >= 0) begin
                lengths[line] = edges - window_start;
                if (expected_length[line] != 0 && lengths[line] != expected_length[line])
                    fail($sformatf("line %0d lasted %0d cycles, expected %0d", line, lengths[line], expected_length[line]));
            end else if (edges - released_at != 3) begin
                fail($sformatf("first window began %0d cycles after reset, expected 3", edges - released_at));
            end
            window_start = edges;
            line++;
            position = 0;
            line_dt[line] = dtk;
            line_slow_seen[line] = mode_sw;
        end else begin
            position++;
        end

        if (pre_sw && !previous_pre) begin
            precharge_at = edges;
            if (expected_window[line] != 0 && edges - window_start != expected_window[line] * 6 / 10)
                fail($sformatf("pre-charge of line %0d at cycle %0d", line, edges - window_start));
        end
        if (!pre_sw && previous_pre && edges - precharge_at != 3)
            fail($sformatf("pre-charge lasted %0d cycles", edges - precharge_at));
        if (smp_sw && !previous_smp && edges - precharge_at != 4)
            fail($sformatf("sample closed %0d cycles after pre-charge, expected 4", edges - precharge_at));

        if (!smp_sw && previous_smp && rst_n) begin
            sample_close_at = edges;
            sampled_line = line;
            if (expected_window[line] != 0 && edges - window_start != expected_window[line])
                fail($sformatf("window of line %0d lasted %0d cycles, expected %0d", line, edges - window_start,
                               expected_window[line]));
        end
        if (rst_sw && !previous_rst && rst_n && edges - sample_close_at != 1)
            fail($sformatf("reset closed %0d cycles after the sample opened, expected 1", edges - sample_close_at));

        if (valid && !previous_valid && edges - sample_close_at != 5)
            fail($sformatf("valid rose %0d cycles after the sample opened, expected 5", edges - sample_close_at));
        if (valid && !previous_valid && sampled_line >= 1)
            held[sampled_line] = out;
        if (rst_n && !(out > 0.0 && out < 3.45))
            fail($sformatf("model output at %g V", out));
        if (!valid && previous_valid && rst_n && !pre_sw)
            fail("valid fell without a pre-charge");

        {previous_rst, previous_pre, previous_smp, previous_mode, previous_park, previous_valid}
            = {rst_sw, pre_sw, smp_sw, mode_sw, park_sw, valid};
    end

    // Stimulus
    // Each step waits for a middle of cycle, in a given line at a given position.
    task automatic at(input int target_line, input int target_position);
        int count = 0;
        do begin
            @(negedge clk);
            #1;
            count++;
        end while (!(line == target_line && position == target_position) && count < 5000);
        if (count >= 5000)
            fail($sformatf("line %0d never reached cycle %0d", target_line, target_position));
    endtask

    // detector step for a difference current, from the bench's detector model
    function automatic real dt_for(input real current);
        return (1.0 - 1.0 / (1.0 + current * 100.0e3 / 0.5)) / 0.0316;
    endfunction

    // a known current's line against a dark line of the same window, in the held output
    task automatic check_output(input int number, input int dark, input real current);
        real step, expected;
        if (line_slow_seen[number] != line_slow_seen[dark] || line_dt[dark] != 0.0
            || line_dt[number] != dt_for(current))
            fail($sformatf("line %0d is not a %g nA line beside dark line %0d", number, 1e9 * current, dark));
        step = held[dark] - held[number];
        expected = FULL_SCALE_V * current / 20.0e-9;
        $display("line %0d, %g nA in the %s window: out moved by %.4f V", number, 1e9 * current,
                 line_slow_seen[number] ? "64 us" : "10 us", step);
        if (step < expected - TOLERANCE_V || step > expected + TOLERANCE_V)
            fail($sformatf("line %0d, %g nA in the %s window, moved out by %.4f V, expected %.3f V", number,
                           1e9 * current, line_slow_seen[number] ? "64 us" : "10 us", step, expected));
    endtask

    task automatic expect_line(input int number, input int window);
        expected_window[number] = window;
        expected_length[number] = window == 640 ? 694 : 104;
    endtask

    task automatic check_reset_values(input string when);
        if ({rst_sw, pre_sw, smp_sw, mode_sw, park_sw, valid} !== 6'b100010)
            fail($sformatf("%s: outputs %b, expected 100010", when, {rst_sw, pre_sw, smp_sw, mode_sw, park_sw, valid}));
    endtask

    task automatic reset_now(input bit speed_after);
        #17 rst_n = 1'b0;
        #1 check_reset_values("just after reset");
        repeat (3) @(posedge clk);
        #1 check_reset_values("in reset");
        @(negedge clk);
        speed = speed_after;
        #20 rst_n = 1'b1;
    endtask

    initial begin
        for (int i = 1; i <= MAX_LINES; i++) begin
            expected_length[i] = 0;
            expected_window[i] = 0;
        end

        // 1 and 2 fast, a speed pulse in line 2 clear of the sampling edge
        rst_n = 1'b0;
        expect_line(1, 100);
        expect_line(2, 100);
        repeat (4) @(posedge clk);
        #1 check_reset_values("in the first reset");
        #30 rst_n = 1'b1;
        at(1, 102);
        dtk = dt_for(20.0e-9);
        at(2, 10);
        speed = 1'b1;
        at(2, 90);
        speed = 1'b0;
        at(2, 102);
        dtk = 0.0;

        // fast to slow: line 3 keeps 104 cycles
        expect_line(3, 100);
        expect_line(4, 640);
        expect_line(5, 640);
        at(3, 50);
        speed = 1'b1;
        at(4, 100);
        speed = 1'b0;
        at(4, 600);
        speed = 1'b1;
        at(4, 642);
        dtk = dt_for(10.0e-9);

        // slow to fast: line 5 keeps 694 cycles
        expect_line(6, 100);
        expect_line(7, 100);
        at(5, 300);
        speed = 1'b0;
        at(5, 642);
        dtk = 0.0;

        // speed set one cycle late in line 6, then one cycle early in lines 8 and 9
        at(6, 102);
        speed = 1'b1;
        dtk = dt_for(10.0e-9);
        at(7, 102);
        dtk = 0.0;
        expect_line(8, 640);
        expect_line(9, 100);
        at(8, 641);
        speed = 1'b0;
        at(9, 101);
        speed = 1'b1;

        // reset in the middle of a slow line, with the sample switch closed
        expected_window[10] = 640;
        at(10, 390);
        if (!(smp_sw && mode_sw))
            fail("line 10 is not in its slow sample phase");
        reset_now(1'b1);

        // back to slow straight after reset, a known current in the second line
        expect_line(11, 640);
        expect_line(12, 640);
        at(11, 642);
        dtk = dt_for(10.0e-9);
        at(12, 200);
        speed = 1'b0;
        at(12, 642);
        dtk = 0.0;

        // reset while valid is high
        expected_window[13] = 100;
        at(13, 30);
        if (!valid)
            fail("valid is low before the second reset");
        reset_now(1'b0);
        expect_line(14, 100);
        expect_line(15, 100);
        at(14, 102);
        dtk = dt_for(20.0e-9);
        at(15, 102);
        dtk = 0.0;
        at(16, 5);

        // known currents in both windows
        check_output(2, 1, 20.0e-9);
        check_output(5, 4, 10.0e-9);
        check_output(7, 6, 10.0e-9);
        check_output(12, 11, 10.0e-9);
        check_output(15, 14, 20.0e-9);

        for (int i = 1; i <= 15; i++)
            if (expected_length[i] != 0 && lengths[i] != expected_length[i])
                fail($sformatf("line %0d measured %0d cycles, expected %0d", i, lengths[i], expected_length[i]));

        $finish;
    end

    final $display("failures = %0d", failures);

endmodule
