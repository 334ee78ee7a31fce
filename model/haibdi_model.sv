// Real-number model of the haibdi channel, clocked by the real sequencer.
//
// The detectors, both injection loops, the integrator, the hold and the follower are
// written as the equations they obey, with every parameter taken from a block
// simulation of the transistors (scripts/model_bench.py). The state moves on a fixed
// 10 ns step, short against every window, and the switches follow the sequencer's own
// outputs, so the model's timing is the RTL's.

`timescale 1ns / 1ps

module haibdi_model (
    input  logic clk,
    input  logic rst_n,
    input  logic speed,
    input  real  dtk,
    output real  out,
    output real  vint,
    output real  hold,
    output logic valid
);

    localparam int LEVELS = 10;
    localparam int STEP_LEVELS = 7;
    localparam real STEP_NS = 10.0;

    // bench detectors
    localparam real R_DETECTOR = 100.0e3;
    localparam real TCR = -0.0316;

    logic rst_sw, pre_sw, smp_sw, mode_sw, park_sw;

    haibdi_seq seq (
        .clk(clk),
        .rst_n(rst_n),
        .speed(speed),
        .rst_sw(rst_sw),
        .pre_sw(pre_sw),
        .smp_sw(smp_sw),
        .mode_sw(mode_sw),
        .park_sw(park_sw),
        .valid(valid)
    );

    // tables over vint, one row each
    localparam int LEVEL = 0;
    localparam int C_VINT_FAST = 1;
    localparam int C_VINT_SLOW = 2;
    localparam int C_JOINED_FAST = 3;
    localparam int C_JOINED_SLOW = 4;
    localparam int C_HOLD = 5;
    localparam int EFFICIENCY_ACTIVE = 6;
    localparam int EFFICIENCY_BLIND = 7;
    localparam int I_LEAK = 8;
    localparam int FOLLOWER_OUT = 9;
    localparam int ROWS = 10;

    // sample step tables, over the level at which the sample opens
    localparam int STEP_LEVEL = 0;
    localparam int STEP_FAST = 1;
    localparam int STEP_SLOW = 2;

    // parameters from the block simulations
    real vrst;
    real det_a;
    real curve [ROWS][LEVELS];
    real step_curve [3][STEP_LEVELS];
    real clamp_low, clamp_high;

    function automatic real get(input string name);
        real value;
        if (!$value$plusargs({name, "=%g"}, value))
            $fatal(1, "model parameter %s is missing", name);
        return value;
    endfunction

    initial begin
        vrst = get("vrst");
        det_a = get("det_a");
        for (int k = 0; k < LEVELS; k++) begin
            curve[LEVEL][k] = get($sformatf("level_%0d", k));
            curve[C_VINT_FAST][k] = get($sformatf("c_vint_fast_%0d", k));
            curve[C_VINT_SLOW][k] = get($sformatf("c_vint_slow_%0d", k));
            curve[C_JOINED_FAST][k] = get($sformatf("c_joined_fast_%0d", k));
            curve[C_JOINED_SLOW][k] = get($sformatf("c_joined_slow_%0d", k));
            curve[C_HOLD][k] = get($sformatf("c_hold_%0d", k));
            curve[EFFICIENCY_ACTIVE][k] = get($sformatf("efficiency_active_%0d", k));
            curve[EFFICIENCY_BLIND][k] = get($sformatf("efficiency_blind_%0d", k));
            curve[I_LEAK][k] = get($sformatf("i_leak_%0d", k));
            curve[FOLLOWER_OUT][k] = get($sformatf("follower_out_%0d", k));
            if (curve[C_VINT_FAST][k] <= 0.0 || curve[C_VINT_SLOW][k] <= curve[C_VINT_FAST][k]
                || curve[C_HOLD][k] <= 0.0 || curve[C_JOINED_FAST][k] <= curve[C_VINT_FAST][k]
                || curve[C_JOINED_SLOW][k] <= curve[C_VINT_SLOW][k])
                $fatal(1, "model capacitances at level %0d are not physical", k);
            if (k > 0 && curve[LEVEL][k] <= curve[LEVEL][k - 1])
                $fatal(1, "model levels must rise");
        end
        for (int k = 0; k < STEP_LEVELS; k++) begin
            step_curve[STEP_LEVEL][k] = get($sformatf("step_level_%0d", k));
            step_curve[STEP_FAST][k] = get($sformatf("step_fast_%0d", k));
            step_curve[STEP_SLOW][k] = get($sformatf("step_slow_%0d", k));
            if (k > 0 && step_curve[STEP_LEVEL][k] <= step_curve[STEP_LEVEL][k - 1])
                $fatal(1, "sample step levels must rise");
        end
        clamp_low = get("clamp_low");
        clamp_high = get("clamp_high");
    end

    // Tables are piecewise linear in vint, and their end segments carry on beyond them.
    function automatic real at_level(input int row, input real v);
        int k = 0;
        while (k < LEVELS - 2 && v > curve[LEVEL][k + 1])
            k++;
        return curve[row][k] + (curve[row][k + 1] - curve[row][k]) * (v - curve[LEVEL][k])
               / (curve[LEVEL][k + 1] - curve[LEVEL][k]);
    endfunction

    // mean of a capacitance table between two levels, by Simpson's rule
    function automatic real mean_capacitance(input int row, input real from, input real to);
        return (at_level(row, from) + 4.0 * at_level(row, 0.5 * (from + to)) + at_level(row, to)) / 6.0;
    endfunction

    function automatic real sample_step(input logic slow, input real v);
        int row = slow ? STEP_SLOW : STEP_FAST;
        int k = 0;
        while (k < STEP_LEVELS - 2 && v > step_curve[STEP_LEVEL][k + 1])
            k++;
        return step_curve[row][k] + (step_curve[row][k + 1] - step_curve[row][k]) * (v - step_curve[STEP_LEVEL][k])
               / (step_curve[STEP_LEVEL][k + 1] - step_curve[STEP_LEVEL][k]);
    endfunction

    // active detector at its loop's level; a warmer one sinks more
    function automatic real active_current(input real dt);
        return det_a / (R_DETECTOR * (1.0 + TCR * dt));
    endfunction

    real i_blind, c_vint, c_hold, c_window, i_vint, v_joined;
    logic joined = 1'b0;

    initial begin
        vint = 0.0;
        hold = 0.0;
        out = 0.0;
        #0;
        vint = vrst;
        hold = vrst;

        // Column trim: the blind current is set so that a dark line integrates nothing
        // with vint at vrst, as the chip's per-column trim would set it.
        i_blind = (at_level(EFFICIENCY_ACTIVE, vrst) * active_current(0.0) + at_level(I_LEAK, vrst))
                  / at_level(EFFICIENCY_BLIND, vrst);

        forever begin
            #(STEP_NS);

            // Join: vint and the pre-charged hold share their charge. The jump is several
            // tenths of a volt, so each side's capacitance is its mean over its own swing.
            if (smp_sw && !joined) begin
                v_joined = vint;
                for (int pass = 0; pass < 4; pass++) begin
                    c_vint = mean_capacitance(mode_sw ? C_VINT_SLOW : C_VINT_FAST, vint, v_joined);
                    c_hold = mean_capacitance(C_HOLD, hold, v_joined);
                    v_joined = (c_vint * vint + c_hold * hold) / (c_vint + c_hold);
                end
                vint = v_joined;
                joined = 1'b1;
            end

            // release, with the sample switch's charge on the hold
            if (!smp_sw && joined) begin
                hold = hold + sample_step(mode_sw, hold);
                joined = 1'b0;
            end

            // integration on the window's capacitance
            if (joined)
                c_window = at_level(mode_sw ? C_JOINED_SLOW : C_JOINED_FAST, vint);
            else
                c_window = at_level(mode_sw ? C_VINT_SLOW : C_VINT_FAST, vint);
            i_vint = at_level(EFFICIENCY_ACTIVE, vint) * active_current(dtk)
                     - at_level(EFFICIENCY_BLIND, vint) * i_blind + at_level(I_LEAK, vint);
            if (rst_sw)
                vint = vrst;
            else
                vint = vint - i_vint * STEP_NS * 1.0e-9 / c_window;

            // vint clamps
            if (vint < clamp_low)
                vint = clamp_low;
            if (vint > clamp_high)
                vint = clamp_high;

            if (joined)
                hold = vint;
            else if (pre_sw)
                hold = vrst;

            out = at_level(FOLLOWER_OUT, hold);
        end
    end

endmodule
