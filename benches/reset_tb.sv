// Reset test of the sequencer inside the channel model: unknown inputs until the first
// reset, then resets at random points of the line and across speed changes.

`timescale 1ns / 1ps

module reset_tb;

    localparam int RESETS = 200;
    localparam int SEED = 20261220;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic speed = 1'bx;
    real dtk = 0.0;
    real out, vint, hold;
    logic valid;

    haibdi_model dut (.*);

    always #50 clk = ~clk;

    int unknown_outputs = 0;
    int checks = 0;
    bit armed = 1'b0;

    // every output, in the middle of each cycle and just after each edge of rst_n
    task automatic check(input string when);
        logic [5:0] outputs = {dut.rst_sw, dut.pre_sw, dut.smp_sw, dut.mode_sw, dut.park_sw, valid};
        checks++;
        // Icarus gets $isunknown wrong on a concatenation, so reduce it instead.
        if ((^outputs) === 1'bx || out != out) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown output at %0t ns (%s): rst pre smp mode park valid %b, out %g", $time, when,
                         outputs, out);
        end
    endtask

    always @(negedge clk) if (armed) check("mid-cycle");
    always @(rst_n) if (armed) #1 check("after rst_n");

    // reset at the speed pin's sampling edge, where the mode and park switches move
    task automatic reset_at_speed_change(input bit to_slow);
        speed = to_slow;
        @(posedge dut.rst_sw);
        @(posedge clk);
        #3 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #7 rst_n = 1'b1;
    endtask

    int seed = SEED;
    int wait_cycles, low_cycles, phase_ns;

    initial begin
        // unknown inputs, clock running
        repeat (20) @(posedge clk);
        #13 rst_n = 1'b0;
        armed = 1'b1;
        repeat (3) @(posedge clk);
        speed = 1'b0;
        #29 rst_n = 1'b1;

        // both directions of a speed change, reset on the sampling edge
        reset_at_speed_change(1'b1);
        reset_at_speed_change(1'b0);
        reset_at_speed_change(1'b1);
        repeat (800) @(posedge clk);
        reset_at_speed_change(1'b0);

        // random points of fast and slow lines, with the speed pin moving between them
        for (int k = 0; k < RESETS; k++) begin
            wait_cycles = $unsigned($random(seed)) % 800;
            repeat (wait_cycles) @(posedge clk);
            phase_ns = 1 + $unsigned($random(seed)) % 98;
            #(phase_ns) rst_n = 1'b0;
            low_cycles = $unsigned($random(seed)) % 4;
            repeat (low_cycles) @(posedge clk);
            #(phase_ns) rst_n = 1'b1;
            if ($unsigned($random(seed)) % 3 == 0)
                speed = ~speed;
        end

        repeat (1400) @(posedge clk);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
