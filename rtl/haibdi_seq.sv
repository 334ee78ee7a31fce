// Line sequencer of the haibdi channel.
//
// One counter walks through each line of 104 cycles (10 us window) or 694 cycles
// (64 us window) and every switch control is decoded from the counter's next value
// into its own flip-flop. The speed pin is sampled once a line, on the edge that
// ends the first reset cycle, and the new mode takes effect from the next window.
// The mode and park switches move inside that reset phase, one cycle apart.

`timescale 1ns / 1ps

module haibdi_seq (
    input  logic clk,
    input  logic rst_n,
    input  logic speed,
    output logic rst_sw,
    output logic pre_sw,
    output logic smp_sw,
    output logic mode_sw,
    output logic park_sw,
    output logic valid
);

    localparam int FAST_WINDOW = 100;
    localparam int SLOW_WINDOW = 640;
    localparam int FAST_PRECHARGE = 60;
    localparam int SLOW_PRECHARGE = 384;
    localparam int FAST_LAST = FAST_WINDOW + 3;
    localparam int SLOW_LAST = SLOW_WINDOW + 53;
    localparam int SETTLE = 5;

    logic [9:0] count;
    logic       line_slow;
    logic       speed_held;
    logic [2:0] settle;

    // current line
    logic [9:0] window;
    logic [9:0] last;

    // line of the next cycle
    logic [9:0] count_next;
    logic       next_slow;
    logic [9:0] window_next;
    logic [9:0] precharge_next;

    always_comb begin
        window = line_slow ? 10'(SLOW_WINDOW) : 10'(FAST_WINDOW);
        last = line_slow ? 10'(SLOW_LAST) : 10'(FAST_LAST);

        // The >= keeps the counter inside the line whatever state it wakes up in.
        if (count >= last) begin
            count_next = '0;
            next_slow = speed_held;
        end else begin
            count_next = count + 10'd1;
            next_slow = line_slow;
        end

        window_next = next_slow ? 10'(SLOW_WINDOW) : 10'(FAST_WINDOW);
        precharge_next = next_slow ? 10'(SLOW_PRECHARGE) : 10'(FAST_PRECHARGE);
    end

    // counter and line mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= 10'(FAST_WINDOW + 1);
            line_slow <= 1'b0;
        end else begin
            count <= count_next;
            line_slow <= next_slow;
        end
    end

    // integrator reset, pre-charge and sample
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_sw <= 1'b1;
            pre_sw <= 1'b0;
            smp_sw <= 1'b0;
        end else begin
            rst_sw <= count_next > window_next;
            // Three cycles of pre-charge: after a line clamped at the floor, the follower
            // takes most of the third to slew up at ss and -20 C, and released any sooner,
            // the level shifter's overlap to out lifts the hold by 40 mV.
            pre_sw <= count_next >= precharge_next && count_next < precharge_next + 10'd3;
            smp_sw <= count_next >= precharge_next + 10'd4 && count_next < window_next;
        end
    end

    // speed sample and mode switches
    // The switch that opens is decoded from the speed pin on the sampling edge itself,
    // so the other one can close a cycle later and still fall inside a 104-cycle line.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            speed_held <= 1'b0;
            mode_sw <= 1'b0;
            park_sw <= 1'b1;
        end else if (count == window + 10'd1) begin
            speed_held <= speed;
            if (speed)
                park_sw <= 1'b0;
            else
                mode_sw <= 1'b0;
        end else if (count == window + 10'd2) begin
            if (speed_held)
                mode_sw <= 1'b1;
            else
                park_sw <= 1'b1;
        end
    end

    // sample valid
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle <= '0;
            valid <= 1'b0;
        end else begin
            if (count_next == window_next)
                settle <= 3'(SETTLE);
            else if (settle != '0)
                settle <= settle - 3'd1;

            if (count_next == precharge_next)
                valid <= 1'b0;
            else if (settle == 3'd1)
                valid <= 1'b1;
        end
    end

endmodule
